* =============================================================================
* cml_mux.spice      Two-level CML 2:1 select
* =============================================================================
.subckt cml_mux A_P A_N B_P B_N SEL_P SEL_N OUT_P OUT_N VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=64u b=0    $ 0.55 V swing at 1.2 mA, 0.36 V at ss for outbuf
XRN    VDD    OUT_N  VSS  rsil w=1u l=64u b=0

* -----------------------------------------------------------------------------
* Input pairs
* -----------------------------------------------------------------------------
XMAP   OUT_N  A_P    SA     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMAN   OUT_P  A_N    SA     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMBP   OUT_N  B_P    SB     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMBN   OUT_P  B_N    SB     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u

* -----------------------------------------------------------------------------
* Select pair
* -----------------------------------------------------------------------------
* Switched sources on the latch clock, as in cml_latch.
XMSA   SA     SEL_P  VSS    VSS  sg13_lv_nmos w=16u l=0.13u ng=16 as=3.74p ad=3.4p ps=27.48u pd=24.64u
XMSB   SB     SEL_N  VSS    VSS  sg13_lv_nmos w=16u l=0.13u ng=16 as=3.74p ad=3.4p ps=27.48u pd=24.64u
.ends cml_mux
