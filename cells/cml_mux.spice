* =============================================================================
* cml_mux.spice      CML 2:1 multiplexer, select pair at VSS
* =============================================================================
.subckt cml_mux A_P A_N B_P B_N SEL_P SEL_N OUT_P OUT_N VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP VDD OUT_P VSS rsil w=1u l=41.99u b=0
XRN VDD OUT_N VSS rsil w=1u l=41.99u b=0

* -----------------------------------------------------------------------------
* Data pairs
* -----------------------------------------------------------------------------
XMAP OUT_N A_P SA VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMAN OUT_P A_N SA VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMBP OUT_N B_P SB VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMBN OUT_P B_N SB VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* -----------------------------------------------------------------------------
* Select pair
* -----------------------------------------------------------------------------
* Same clock device as the latches, so the replica bias holds here too
XMSA SA SEL_P VSS VSS sg13_lv_nmos w=8u l=0.13u ng=6 as=1.92p ad=1.52p ps=13.55u pd=10.28u
XMSB SB SEL_N VSS VSS sg13_lv_nmos w=8u l=0.13u ng=6 as=1.92p ad=1.52p ps=13.55u pd=10.28u
.ends cml_mux
