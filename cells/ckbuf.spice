* =============================================================================
* ckbuf.spice        Clock select and latch clock driver
* =============================================================================
.subckt ckbuf LC_P LC_N TCLK_P TCLK_N LO_SEL CK_P CK_N IB VDD VSS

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
XRSP   VDD    SO_P   VSS  rsil w=1u l=85.07u b=0    $ gain of about 4 on a 0.15 V test clock
XRSN   VDD    SO_N   VSS  rsil w=1u l=85.07u b=0
XMVP   SO_N   GV_P   SV     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMVN   SO_P   GV_N   SV     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMTP   SO_N   GT_P   ST     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMTN   SO_P   GT_N   ST     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
* static select switches, driven rail to rail
XMSV   SV     SELB   TS     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMST   ST     LO_SEL TS     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMTS   TS     IB     VSS    VSS  sg13_lv_nmos w=80u l=0.5u ng=20 as=14.3p ad=14.3p ps=91.14u pd=91.14u    $ 20 units, 1 mA

* -----------------------------------------------------------------------------
* Clock driver
* -----------------------------------------------------------------------------
* The loads hang from a common resistor that holds the clock high level
* 0.26 V below VDD. The clock's level sets where the latches sample against
* where ERR ends, and it moves the two apart differently at each corner. This
* level puts the untrimmed pump null of ss, tt and ff within 16 % of REF of
* one another, against 31 % with the high level 50 mV below VDD. It costs the
* latch tails drain room at ss, -40 C, where the latch, MUX and REF outputs
* swing only 0.18 V to 0.28 V single-ended.
XRCM   VDD    CKTOP  VSS  rsil w=10u l=138.5u b=0    $ 100 ohm, 0.26 V at 2.6 mA

* The level follows rsil's temperature coefficient. At the fast corner it
* grew by 72 mV from 27 C to 105 C and moved the pump null by -11 % of REF
* against the 27 C trim. XMCL, a quarter of VDD under VDD at its gate, stays
* below threshold except where the threshold is low and the die hot. It takes
* 0.6 mA of the tail at ff, 105 C, 0.16 mA at ff, 27 C and under 0.03 mA at
* tt, 27 C and ss, -40 C.
XMCL   CKTOP  VCL    VDD    VDD  sg13_lv_pmos w=500u l=0.13u ng=125 as=85p ad=85p ps=585u pd=585u
XRCL1  VDD    VCL    VSS  rsil w=0.5u l=357u b=0    $ 5 kohm
XRCL2  VCL    VSS    VSS  rsil w=0.5u l=1071u b=0    $ 15 kohm
XCCL   VCL    VDD    cap_cmim w=14.14u l=14.14u

XRCP   CKTOP  CK_P   VSS  rsil w=2u l=65.7u b=0    $ 233 ohm, 0.6 V swing
XRCN   CKTOP  CK_N   VSS  rsil w=2u l=65.7u b=0
XMDP   CK_N   SO_P   SD     VSS  sg13_lv_nmos w=28u l=0.13u ng=14 as=5.1p ad=5.1p ps=35.1u pd=35.1u    $ 0.09 mA/um
XMDN   CK_P   SO_N   SD     VSS  sg13_lv_nmos w=28u l=0.13u ng=14 as=5.1p ad=5.1p ps=35.1u pd=35.1u
XMTD   SD     IB     VSS    VSS  sg13_lv_nmos w=208u l=0.5u ng=52 as=36.04p ad=36.04p ps=230.02u pd=230.02u    $ 52 units, 2.6 mA, an 84 ps edge into five clock pairs
.ends ckbuf
