* =============================================================================
* cml_latch.spice    CML latch with clock pair and tail
* =============================================================================
.subckt cml_latch D_P D_N CK_P CK_N Q_P Q_N NB VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    Q_P    VSS  rsil w=1u l=59.4u b=0    $ 420 ohm, 0.3 V at ff -40 C where rsil is 0.68 of typical
XRN    VDD    Q_N    VSS  rsil w=1u l=59.4u b=0

* -----------------------------------------------------------------------------
* Sense and hold pairs
* -----------------------------------------------------------------------------
* The hold pair matches the sense pair. At 8 um it needs so much gate drive
* at -40 C that the closed clock device leaks enough to flip the held state.
XMDP   Q_N    D_P    SD     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u    $ 0.1 mA/um, two of these per fast node
XMDN   Q_P    D_N    SD     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMHP   Q_N    Q_P    SH     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMHN   Q_P    Q_N    SH     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u

* -----------------------------------------------------------------------------
* Clock pair and tail
* -----------------------------------------------------------------------------
XMCS   SD     CK_P   TL     VSS  sg13_lv_nmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u    $ five of these load each clock phase
XMCH   SH     CK_N   TL     VSS  sg13_lv_nmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=96u l=0.5u ng=24 as=17p ad=17p ps=108.5u pd=108.5u    $ 24 units, 1.2 mA
.ends cml_latch
