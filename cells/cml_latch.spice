* =============================================================================
* cml_latch.spice    Two-level CML latch, clock pair as switched source
* =============================================================================
.subckt cml_latch D_P D_N CK_P CK_N Q_P Q_N VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    Q_P    VSS  rsil w=1u l=58.5u b=0    $ 0.5 V swing at 1.2 mA, 0.33 V at ss
XRN    VDD    Q_N    VSS  rsil w=1u l=58.5u b=0

* -----------------------------------------------------------------------------
* Sense and hold pairs
* -----------------------------------------------------------------------------
XMDP   Q_N    D_P    SD     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u    $ 120 uA/um keeps SD near 0.26 V at ss
XMDN   Q_P    D_N    SD     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMHP   Q_N    Q_P    SH     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u    $ gm R near 2 holds the state
XMHN   Q_P    Q_N    SH     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u

* -----------------------------------------------------------------------------
* Clock pair
* -----------------------------------------------------------------------------
* No tail. The clock common mode comes from the core's replica, which sets
* about 0.48 mA in each clock device at the clock crossing.
XMCS   SD     CK_P   VSS    VSS  sg13_lv_nmos w=16u l=0.13u ng=16 as=3.74p ad=3.4p ps=27.48u pd=24.64u
XMCH   SH     CK_N   VSS    VSS  sg13_lv_nmos w=16u l=0.13u ng=16 as=3.74p ad=3.4p ps=27.48u pd=24.64u
.ends cml_latch
