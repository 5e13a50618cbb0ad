* =============================================================================
* ckbuf.spice        Clock select and latch clock driver
* =============================================================================
.subckt ckbuf LC_P LC_N TCLK_P TCLK_N LO_SEL CK_P CK_N CKT IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMB    IB     IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ unit, 50 uA
XMBI   VBI    IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRBI   VDD    VBI    VSS  rsil w=0.5u l=356.50u b=0    $ input gates 0.25 V below VDD
XCBI   VBI    VSS    cap_cmim w=14.14u l=14.14u

* -----------------------------------------------------------------------------
* Select control
* -----------------------------------------------------------------------------
XMSN   SELB   LO_SEL VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP   SELB   LO_SEL VDD    VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
XRSP   VDD    SO_P   VSS  rsil w=1u l=72u b=0    $ 500 ohm: gain of about 3 on the test clock, 45 ps into the driver gates
XRSN   VDD    SO_N   VSS  rsil w=1u l=72u b=0
XMVP   SO_N   GV_P   SV     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
XMVN   SO_P   GV_N   SV     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
XMTP   SO_N   GT_P   ST     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
XMTN   SO_P   GT_N   ST     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
* static select switches, driven rail to rail
XMSV   SV     SELB   TS     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMST   ST     LO_SEL TS     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMTS   TS     IB     VSS    VSS  sg13_lv_nmos w=120u l=0.5u ng=30 as=20.9p ad=20.9p ps=133.4u pd=133.4u    $ 30 units, 1.5 mA

* -----------------------------------------------------------------------------
* Clock driver
* -----------------------------------------------------------------------------
* The loads hang from CKT, which pd_core's replica holds where a latch clock
* device carries the gate current, so the clock's high level is that level
* and its low level 0.35 V below. The driver gates are coupled from the
* select stage and biased at CKB, 0.3 of the way from CKT to VDD,
* which keeps the driver's common source 0.2 V or more above VSS and 0.1 V or
* more below the clock's low level at every corner.
XRCP   CKT    CK_P   VSS  rsil w=4u l=85.8u b=0    $ 150 ohm: 0.35 V at 2.3 mA (ss, -40 C), 30 ps into 0.2 pF
XRCN   CKT    CK_N   VSS  rsil w=4u l=85.8u b=0
XCGP   SO_P   DG_P   cap_cmim w=14u l=14u    $ 0.3 pF, eight times the driver gate
XCGN   SO_N   DG_N   cap_cmim w=14u l=14u
XRB1   VDD    CKB    VSS  rsil w=0.5u l=1000u b=0    $ 14 kohm
XRB2   CKB    CKT    VSS  rsil w=0.5u l=428u b=0    $ 6 kohm
XCKB   CKB    VSS    cap_cmim w=18u l=18u
XRGP   CKB    DG_P   VSS  rsil w=0.5u l=356.50u b=0
XRGN   CKB    DG_N   VSS  rsil w=0.5u l=356.50u b=0
XMDP   CK_N   DG_P   SD     VSS  sg13_lv_nmos w=48u l=0.13u ng=24 as=8.5p ad=8.5p ps=58.1u pd=58.1u    $ 75 uA/um, steers on +-0.17 V
XMDN   CK_P   DG_N   SD     VSS  sg13_lv_nmos w=48u l=0.13u ng=24 as=8.5p ad=8.5p ps=58.1u pd=58.1u
XMTD   SD     IB     VSS    VSS  sg13_lv_nmos w=240u l=0.5u ng=60 as=41.7p ad=41.7p ps=266.7u pd=266.7u    $ 60 units, 3.0 mA
.ends ckbuf
