* =============================================================================
* cml_xor.spice      CML exclusive-or, Gilbert quad
* =============================================================================
.subckt cml_xor A_P A_N B_P B_N OUT_P OUT_N NB VDD VSS

* -----------------------------------------------------------------------------
* Level shift of B
* -----------------------------------------------------------------------------
* B is shifted down by only 75 mV. At ss, -40 C the quad leaves the lower
* pair about 0.3 V, and a larger shift drops the tail deep into triode.
* Each plate is about five times the lower gate, so most of a 76 ps pulse
* passes at once. Its bottom plate sits on the driver's side.
XRSP   B_P    BL_P   VSS  rsil w=0.5u l=35.78u b=0    $ 500 ohm, 75 mV at 150 uA
XRSN   B_N    BL_N   VSS  rsil w=0.5u l=35.78u b=0
XCSP   BL_P   B_P    cap_cmim w=12u l=12u                $ 218 fF
XCSN   BL_N   B_N    cap_cmim w=12u l=12u
XMSP   BL_P   NB     VSS    VSS  sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u    $ 3 units, 150 uA
XMSN   BL_N   NB     VSS    VSS  sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=56.42u b=0    $ 400 ohm
XRN    VDD    OUT_N  VSS  rsil w=1u l=56.42u b=0

* -----------------------------------------------------------------------------
* Switching quad
* -----------------------------------------------------------------------------
* 12 um for a low gate-source voltage, so that the lower pair keeps drain room
XMQ1   OUT_P  A_P    S1     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMQ2   OUT_N  A_N    S1     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMQ3   OUT_N  A_P    S2     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMQ4   OUT_P  A_N    S2     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u

* -----------------------------------------------------------------------------
* Lower pair and tail
* -----------------------------------------------------------------------------
XML1   S1     BL_P   TL     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u    $ 0.05 mA/um
XML2   S2     BL_N   TL     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=128u l=0.5u ng=32 as=21.76p ad=21.76p ps=151.36u pd=151.36u    $ 32 units, sized for the current it gives in triode at ss
.ends cml_xor
