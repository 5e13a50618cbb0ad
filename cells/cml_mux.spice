* =============================================================================
* cml_mux.spice      CML 2:1 select with tail
* =============================================================================
.subckt cml_mux A_P A_N B_P B_N SEL_P SEL_N OUT_P OUT_N NB VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=49.36u b=0
XRN    VDD    OUT_N  VSS  rsil w=1u l=49.36u b=0

* -----------------------------------------------------------------------------
* Input pairs
* -----------------------------------------------------------------------------
XMAP   OUT_N  A_P    SA     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMAN   OUT_P  A_N    SA     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMBP   OUT_N  B_P    SB     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMBN   OUT_P  B_N    SB     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u

* -----------------------------------------------------------------------------
* Select pair and tail
* -----------------------------------------------------------------------------
XMSA   SA     SEL_P  TL     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMSB   SB     SEL_N  TL     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=96u l=0.5u ng=24 as=17p ad=17p ps=108.5u pd=108.5u    $ 24 units, 1.2 mA
.ends cml_mux
