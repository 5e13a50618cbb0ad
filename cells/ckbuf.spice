* =============================================================================
* ckbuf.spice        Clock select and latch clock driver
* =============================================================================
.subckt ckbuf LC_P LC_N TCLK_P TCLK_N LO_SEL CK_P CK_N IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMB    IB     IB     VSS    VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=1.7p ad=1.36p ps=11.36u pd=8.68u    $ unit, 50 uA at half the usual density, for tail margin
XMBI   VBI    IB     VSS    VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=1.7p ad=1.36p ps=11.36u pd=8.68u
XRBI   VDD    VBI    VSS  rsil w=0.5u l=214u b=0    $ input gates 0.15 V below VDD, for the select tails
XCBI   VBI    VSS    cap_cmim w=14.14u l=14.14u

* -----------------------------------------------------------------------------
* Select control
* -----------------------------------------------------------------------------
XMSN   SELB   LO_SEL VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP   SELB   LO_SEL VDD    VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail gates switched between IB and VSS, so that no switch sits in the stack
XMGVN  NV     SELB   IB     VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGVP  NV     LO_SEL IB     VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGVO  NV     LO_SEL VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGTN  NT     LO_SEL IB     VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGTP  NT     SELB   IB     VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGTO  NT     SELB   VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* The tank sees the coupling caps in series with the pair's gates, about
* 25 fF a side.
XCVP   LC_P   GV_P   cap_cmim w=7.3u l=7.3u
XRVP   VBI    GV_P   VSS  rsil w=0.5u l=356.50u b=0
XCVN   LC_N   GV_N   cap_cmim w=7.3u l=7.3u
XRVN   VBI    GV_N   VSS  rsil w=0.5u l=356.50u b=0
* test clock, 50 ohm per side to a floating midpoint
XRTP   TCLK_P TTERM  VSS  rsil w=4u l=27.93u b=0
XRTN   TCLK_N TTERM  VSS  rsil w=4u l=27.93u b=0
XCTT   TTERM  VSS    cap_cmim w=25.82u l=25.82u
XCTP   TCLK_P GT_P   cap_cmim w=11.55u l=11.55u
XRTPB  VBI    GT_P   VSS  rsil w=0.5u l=356.50u b=0
XCTN   TCLK_N GT_N   cap_cmim w=11.55u l=11.55u
XRTNB  VBI    GT_N   VSS  rsil w=0.5u l=356.50u b=0

* -----------------------------------------------------------------------------
* CML select
* -----------------------------------------------------------------------------
XRSP   VDD    SO_P   VSS  rsil w=1u l=85.07u b=0    $ gain of about 4 on a 0.15 V test clock
XRSN   VDD    SO_N   VSS  rsil w=1u l=85.07u b=0
XMVP   SO_N   GV_P   SV     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMVN   SO_P   GV_N   SV     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMTP   SO_N   GT_P   ST     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMTN   SO_P   GT_N   ST     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMTV   SV     NV     VSS    VSS  sg13_lv_nmos w=160u l=0.5u ng=40 as=27.9p ad=27.9p ps=177.9u pd=177.9u    $ 20 units, 1 mA
XMTT   ST     NT     VSS    VSS  sg13_lv_nmos w=160u l=0.5u ng=40 as=27.9p ad=27.9p ps=177.9u pd=177.9u

* -----------------------------------------------------------------------------
* Clock driver
* -----------------------------------------------------------------------------
* The core couples the clock through cmim and sets its own common mode, so the
* loads go to VDD and the swing is wide enough to turn the switched sources off.
XRCP   VDD    CK_P   VSS  rsil w=2u l=70.9u b=0    $ 250 ohm, the 0.3 pF clock spine holds the swing near 0.45 V
XRCN   VDD    CK_N   VSS  rsil w=2u l=70.9u b=0
XMDP   CK_N   SO_P   SD     VSS  sg13_lv_nmos w=48u l=0.13u ng=24 as=8.84p ad=8.16p ps=60.84u pd=56.16u    $ wide, so that SD keeps the tail saturated at ss
XMDN   CK_P   SO_N   SD     VSS  sg13_lv_nmos w=48u l=0.13u ng=24 as=8.84p ad=8.16p ps=60.84u pd=56.16u
XMTD   SD     IB     VSS    VSS  sg13_lv_nmos w=320u l=0.5u ng=80 as=55.1p ad=55.1p ps=351.4u pd=351.4u    $ 40 units, 2 mA
.ends ckbuf
