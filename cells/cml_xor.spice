* =============================================================================
* cml_xor.spice      CML exclusive-or, Gilbert quad
* =============================================================================
.subckt cml_xor A_P A_N B_P B_N OUT_P OUT_N NB VDD VSS

* -----------------------------------------------------------------------------
* Level shift of B
* -----------------------------------------------------------------------------
* B is shifted down by about 0.25 V so that the lower pair stays out of
* triode under the quad. The caps carry the edges past the resistors.
XRSP   B_P    BL_P   VSS  rsil w=0.5u l=118.64u b=0
XRSN   B_N    BL_N   VSS  rsil w=0.5u l=118.64u b=0
XCSP   B_P    BL_P   cap_cmim w=6u l=6u
XCSN   B_N    BL_N   cap_cmim w=6u l=6u
XMSP   BL_P   NB     VSS    VSS  sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u    $ 3 units, 150 uA
XMSN   BL_N   NB     VSS    VSS  sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=35.4u b=0    $ 0.4 V swing at 1.6 mA
XRN    VDD    OUT_N  VSS  rsil w=1u l=35.4u b=0

* -----------------------------------------------------------------------------
* Switching quad
* -----------------------------------------------------------------------------
XMQ1   OUT_P  A_P    S1     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMQ2   OUT_N  A_N    S1     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMQ3   OUT_N  A_P    S2     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMQ4   OUT_P  A_N    S2     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u

* -----------------------------------------------------------------------------
* Lower pair and tail
* -----------------------------------------------------------------------------
XML1   S1     BL_P   TL     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
XML2   S2     BL_N   TL     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=128u l=0.5u ng=32 as=22.9p ad=22.9p ps=143.9u pd=143.9u    $ 32 units, 1.6 mA
.ends cml_xor
