* =============================================================================
* cml_mux.spice      Two-level CML 2:1 select, select devices as switched sources
* =============================================================================
* Each input pair has its own select device at VSS, sized as a latch's sense
* stack so that the core's clock replica sets its current (about 1.2 mA).
.subckt cml_mux A_P A_N B_P B_N SEL_P SEL_N OUT_P OUT_N VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=49.36u b=0    $ 0.42 V swing at 1.2 mA into the output driver
XRN    VDD    OUT_N  VSS  rsil w=1u l=49.36u b=0

* -----------------------------------------------------------------------------
* Input pairs
* -----------------------------------------------------------------------------
XMAP   OUT_N  A_P    SA     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMAN   OUT_P  A_N    SA     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMBP   OUT_N  B_P    SB     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMBN   OUT_P  B_N    SB     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u

* -----------------------------------------------------------------------------
* Switched sources
* -----------------------------------------------------------------------------
XMSA   SA     SEL_P  VSS    VSS  sg13_lv_nmos w=14u l=0.13u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMSB   SB     SEL_N  VSS    VSS  sg13_lv_nmos w=14u l=0.13u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u
.ends cml_mux
