* =============================================================================
* cml_xor.spice      CML exclusive-or, Gilbert quad
* =============================================================================
.subckt cml_xor A_P A_N B_P B_N OUT_P OUT_N NB VDD VSS

* -----------------------------------------------------------------------------
* Level shift of B
* -----------------------------------------------------------------------------
* B is shifted down by about 0.15 V so that the lower pair keeps some drain
* voltage under the quad. Each plate is about seven times the lower gate, so
* most of a 76 ps pulse passes at once, and its bottom plate sits on the
* driver's side, where its parasitic loads the latch and not the gate.
XRSP   B_P    BL_P   VSS  rsil w=0.5u l=71.55u b=0    $ 1.0 kohm, 0.15 V at 150 uA
XRSN   B_N    BL_N   VSS  rsil w=0.5u l=71.55u b=0
XCSP   BL_P   B_P    cap_cmim w=12u l=12u                $ 218 fF
XCSN   BL_N   B_N    cap_cmim w=12u l=12u
XMSP   BL_P   NB     VSS    VSS  sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u    $ 3 units, 150 uA
XMSN   BL_N   NB     VSS    VSS  sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=56.42u b=0    $ 0.4 V swing at 1.0 mA
XRN    VDD    OUT_N  VSS  rsil w=1u l=56.42u b=0

* -----------------------------------------------------------------------------
* Switching quad
* -----------------------------------------------------------------------------
* 16u of gate on each side of A, the same as the lower pair puts on B
XMQ1   OUT_P  A_P    S1     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ2   OUT_N  A_N    S1     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ3   OUT_N  A_P    S2     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ4   OUT_P  A_N    S2     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u

* -----------------------------------------------------------------------------
* Lower pair and tail
* -----------------------------------------------------------------------------
XML1   S1     BL_P   TL     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XML2   S2     BL_N   TL     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=80u l=0.5u ng=20 as=13.6p ad=13.6p ps=96.6u pd=96.6u    $ 20 units, 1.0 mA
.ends cml_xor
