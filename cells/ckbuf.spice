* =============================================================================
* ckbuf.spice        Clock select and latch clock driver
* =============================================================================
.subckt ckbuf LC_P LC_N TCLK_P TCLK_N LO_SEL CK_P CK_N IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMB IB IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ bias unit, 50 uA
XMBI VBI IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRBI VDD VBI VSS rsil w=0.5u l=144.40u b=0    $ input gates sit 0.1 V below VDD
XCBI VBI VSS cap_cmim w=14.14u l=14.14u

* clock common-mode replica
XMRS PR IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRP PR PR VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMRO VB PR VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMRD VB VB VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u    $ scaled copy of the latch clock device
XCVB VB VSS cap_cmim w=16.33u l=16.33u

* -----------------------------------------------------------------------------
* Select control
* -----------------------------------------------------------------------------
XMIP SELB LO_SEL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN SELB LO_SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail gates of the oscillator and test-clock pairs
XMGVN TGV SELB IB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGVP TGV LO_SEL IB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGVD TGV LO_SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGTN TGT LO_SEL IB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGTP TGT SELB IB VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGTD TGT SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* Small coupling capacitors keep the tank load low. The tank swing is large.
XCVP LC_P GV_P cap_cmim w=5.16u l=5.16u
XCVN LC_N GV_N cap_cmim w=5.16u l=5.16u
XRVP VBI GV_P VSS rsil w=0.5u l=144.40u b=0
XRVN VBI GV_N VSS rsil w=0.5u l=144.40u b=0

* test clock, 50 ohm per side to a floating midpoint
XRTP TCLK_P TTERM VSS rsil w=4u l=27.35u b=0
XRTN TCLK_N TTERM VSS rsil w=4u l=27.35u b=0
XCTT TTERM VSS cap_cmim w=25.82u l=25.82u
XCTP TCLK_P GT_P cap_cmim w=11.55u l=11.55u
XCTN TCLK_N GT_N cap_cmim w=11.55u l=11.55u
XRTBP VBI GT_P VSS rsil w=0.5u l=144.40u b=0
XRTBN VBI GT_N VSS rsil w=0.5u l=144.40u b=0

* -----------------------------------------------------------------------------
* Select stage
* -----------------------------------------------------------------------------
XRSP VDD SO_P VSS rsil w=1u l=99.70u b=0
XRSN VDD SO_N VSS rsil w=1u l=99.70u b=0
XMVP SO_N GV_P SV VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMVN SO_P GV_N SV VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMTP SO_N GT_P ST VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMTN SO_P GT_N ST VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMVT SV TGV VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMTT ST TGT VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------
XROP VDD OB_P VSS rsil w=1u l=41.99u b=0
XRON VDD OB_N VSS rsil w=1u l=41.99u b=0
XMOP OB_N SO_P SO VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMON OB_P SO_N SO VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMOT SO IB VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u

* AC coupling to the latch clock pairs, common mode from the replica
XCOP OB_P CK_P cap_cmim w=23.09u l=23.09u
XCON OB_N CK_N cap_cmim w=23.09u l=23.09u
XRBP VB CK_P VSS rsil w=0.5u l=144.40u b=0
XRBN VB CK_N VSS rsil w=0.5u l=144.40u b=0
Cwire_ob_p OB_P VSS 10f    $ coupling capacitor plates
Cwire_ob_n OB_N VSS 10f
.ends ckbuf
