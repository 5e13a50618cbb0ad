* =============================================================================
* cml_latch.spice    CML latch, clock pair at VSS
* =============================================================================
.subckt cml_latch D_P D_N CK_P CK_N Q_P Q_N VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP VDD Q_P VSS rsil w=1u l=37.66u b=0
XRN VDD Q_N VSS rsil w=1u l=37.66u b=0

* -----------------------------------------------------------------------------
* Sense and hold pairs
* -----------------------------------------------------------------------------
XMDP Q_N D_P SD VSS sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMDN Q_P D_N SD VSS sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u
XMHP Q_N Q_P SH VSS sg13_lv_nmos w=14u l=0.13u ng=6 as=3.36p ad=2.66p ps=21.55u pd=16.28u
XMHN Q_P Q_N SH VSS sg13_lv_nmos w=14u l=0.13u ng=6 as=3.36p ad=2.66p ps=21.55u pd=16.28u

* -----------------------------------------------------------------------------
* Clock pair
* -----------------------------------------------------------------------------
* No tail below this pair. Its current follows the clock common mode, which
* the clock buffer sets from a replica of these devices.
XMCS SD CK_P VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMCH SH CK_N VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
.ends cml_latch
