* =============================================================================
* cml_mux.spice      CML 2:1 select with tail
* =============================================================================
.subckt cml_mux A_P A_N B_P B_N SEL_P SEL_N OUT_P OUT_N NB VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=59.4u b=0    $ 420 ohm, as the latch
XRN    VDD    OUT_N  VSS  rsil w=1u l=59.4u b=0

* -----------------------------------------------------------------------------
* Input pairs
* -----------------------------------------------------------------------------
* X3 and Y4 swing about 0.33 V at -40 C, too little to steer 1.2 mA through
* a 10 um pair. They hold each bit for a whole period, so they can afford the
* wider pair.
XMAP   OUT_N  A_P    SA     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMAN   OUT_P  A_N    SA     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMBP   OUT_N  B_P    SB     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMBN   OUT_P  B_N    SB     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u

* -----------------------------------------------------------------------------
* Select pair and tail
* -----------------------------------------------------------------------------
XMSA   SA     SEL_P  TL     VSS  sg13_lv_nmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u    $ same clock load as a latch
XMSB   SB     SEL_N  TL     VSS  sg13_lv_nmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=96u l=0.5u ng=24 as=17p ad=17p ps=108.5u pd=108.5u    $ 24 units, 1.2 mA
.ends cml_mux
