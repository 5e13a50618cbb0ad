* =============================================================================
* cml_latch.spice    CML latch with clock pair and tail
* =============================================================================
.subckt cml_latch D_P D_N CK_P CK_N Q_P Q_N NB VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    Q_P    VSS  rsil w=1u l=62u b=0    $ 0.5 V swing at 1.15 mA for the two-level XORs
XRN    VDD    Q_N    VSS  rsil w=1u l=62u b=0

* -----------------------------------------------------------------------------
* Sense and hold pairs
* -----------------------------------------------------------------------------
XMDP   Q_N    D_P    SD     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMDN   Q_P    D_N    SD     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMHP   Q_N    Q_P    SH     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u    $ gm R near 2 holds the state
XMHN   Q_P    Q_N    SH     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u

* -----------------------------------------------------------------------------
* Clock pair and tail
* -----------------------------------------------------------------------------
XMCS   SD     CK_P   TL     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMCH   SH     CK_N   TL     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=96u l=0.5u ng=24 as=17p ad=17p ps=108.5u pd=108.5u    $ 24 units, 1.2 mA
.ends cml_latch
