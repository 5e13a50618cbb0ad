* =============================================================================
* cml_xor.spice      CML exclusive-or, two levels
* =============================================================================
.subckt cml_xor A_P A_N B_P B_N OUT_P OUT_N NB VDD VSS

* -----------------------------------------------------------------------------
* Level shift of B
* -----------------------------------------------------------------------------
* The lower pair sits at VSS without a tail, so B is shifted down by a fixed
* drop. The bypass capacitors carry the edges past the shift resistors.
XRSP B_P BL_P VSS rsil w=0.5u l=122.55u b=0
XRSN B_N BL_N VSS rsil w=0.5u l=122.55u b=0
XCSP B_P BL_P cap_cmim w=10.00u l=10.00u
XCSN B_N BL_N cap_cmim w=10.00u l=10.00u
XMSP BL_P NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u    $ 3 bias units
XMSN BL_N NB VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP VDD OUT_P VSS rsil w=1u l=41.99u b=0
XRN VDD OUT_N VSS rsil w=1u l=41.99u b=0

* -----------------------------------------------------------------------------
* Switching quad
* -----------------------------------------------------------------------------
XMQ1 OUT_P A_P S1 VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XMQ2 OUT_N A_N S1 VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XMQ3 OUT_N A_P S2 VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XMQ4 OUT_P A_N S2 VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u

* -----------------------------------------------------------------------------
* Lower pair
* -----------------------------------------------------------------------------
XML1 S1 BL_P VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XML2 S2 BL_N VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
.ends cml_xor
