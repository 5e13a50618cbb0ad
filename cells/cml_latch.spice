* =============================================================================
* cml_latch.spice    Two-level CML latch, clock devices as switched sources
* =============================================================================
* Two devices between load and VSS. The clock devices carry the gate current
* themselves: with the clock high they sit at the level that the core's
* replica sets (pd_core, CKT), so each carries about 1.2 mA under a pair
* whose higher input is at VDD. With the clock low they are off.
.subckt cml_latch D_P D_N CK_P CK_N Q_P Q_N VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    Q_P    VSS  rsil w=1u l=58u b=0    $ 0.46 V swing at 1.2 mA, 0.4 V at ss: steers the XOR quads and the MUX fully
XRN    VDD    Q_N    VSS  rsil w=1u l=58u b=0

* -----------------------------------------------------------------------------
* Sense and hold pairs
* -----------------------------------------------------------------------------
XMDP   Q_N    D_P    SD     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u    $ 100 uA/um keeps SD near 0.25 V at ss, -40 C
XMDN   Q_P    D_N    SD     VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMHP   Q_N    Q_P    SH     VSS  sg13_lv_nmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=13.74u pd=13.74u    $ gm R above 2, holds before the sampler ahead moves
XMHN   Q_P    Q_N    SH     VSS  sg13_lv_nmos w=10u l=0.13u ng=5 as=2.04p ad=2.04p ps=13.74u pd=13.74u

* -----------------------------------------------------------------------------
* Switched sources
* -----------------------------------------------------------------------------
XMCS   SD     CK_P   VSS    VSS  sg13_lv_nmos w=14u l=0.13u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u    $ replica ratio 14:1.17 (pd_core)
XMCH   SH     CK_N   VSS    VSS  sg13_lv_nmos w=14u l=0.13u ng=7 as=2.72p ad=2.72p ps=18.72u pd=18.72u
.ends cml_latch
