* =============================================================================
* vco.spice    Cross-coupled NMOS LC oscillator core
* =============================================================================

.subckt vco LC_P LC_N VC COARSE3 COARSE2 COARSE1 COARSE0 LO_SEL IB VDD VSS

* -----------------------------------------------------------------------------
* Tail mirror
* -----------------------------------------------------------------------------
* The tail is a plain 1:60 copy of the reference device, 50 uA to 3 mA.
* Minimum length keeps the gate line charge near 0.1 pC, which the 50 uA input
* delivers within about 2 ns of the supply ramp. A longer mirror starts late.
XMref   IB    IB     VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMtail  TAIL  IB     VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  m=60
* LO_SEL pulls the shared gate to VSS, which also takes the IB current.
XMoff   IB    LO_SEL VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* -----------------------------------------------------------------------------
* Cross-coupled pair
* -----------------------------------------------------------------------------
* Near weak inversion for gm/Id of about 15, which sets the start-up growth.
XM1     LC_P  LC_N   TAIL VSS  sg13_lv_nmos w=480u l=0.13u ng=120 as=82.3p ad=82.3p ps=525u  pd=525u
XM2     LC_N  LC_P   TAIL VSS  sg13_lv_nmos w=480u l=0.13u ng=120 as=82.3p ad=82.3p ps=525u  pd=525u

* -----------------------------------------------------------------------------
* Fine varactors
* -----------------------------------------------------------------------------
* NMOS inversion devices tune above mid-rail and PMOS accumulation devices
* (n-well on VC) below it, so the pair keeps K_VCO up over the whole range.
XMV1    VC    LC_P   VC   VSS  sg13_lv_nmos w=240u l=0.3u  ng=48 as=41.65p ad=41.65p ps=261.7u pd=261.7u
XMV2    VC    LC_N   VC   VSS  sg13_lv_nmos w=240u l=0.3u  ng=48 as=41.65p ad=41.65p ps=261.7u pd=261.7u
XMW1    VC    LC_P   VC   VC   sg13_lv_pmos w=285u l=0.3u  ng=57 as=49.3p  ad=49.3p  ps=309.7u pd=309.7u
XMW2    VC    LC_N   VC   VC   sg13_lv_pmos w=285u l=0.3u  ng=57 as=49.3p  ad=49.3p  ps=309.7u pd=309.7u

* -----------------------------------------------------------------------------
* Fixed tank capacitor
* -----------------------------------------------------------------------------
* Small because the wide pair supplies most of the fixed capacitance. It only
* trims the band, and the bottom code sits about 7 MHz under 3.02 GHz at tt.
XCF     LC_P  LC_N   cap_cmim w=5u     l=5u

* -----------------------------------------------------------------------------
* Coarse bank
* -----------------------------------------------------------------------------
* Each bit is a cmim pair around a series switch, so the switch sits at the
* differential virtual ground. The small pull-downs set the switch source to
* VSS when the bit is on. When it is off the plates float and self-bias one
* threshold below the tank swing, which keeps every junction reverse biased.

* bit 0
XCP0    LC_P  A0     cap_cmim w=7.528u  l=7.528u
XCN0    LC_N  B0     cap_cmim w=7.528u  l=7.528u
XMS0    A0    COARSE0 B0  VSS  sg13_lv_nmos w=18u  l=0.13u ng=4  as=3.825p ad=3.825p ps=24.2u  pd=24.2u
XMA0    A0    COARSE0 VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMB0    B0    COARSE0 VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* bit 1
XCP1    LC_P  A1     cap_cmim w=10.646u l=10.646u
XCN1    LC_N  B1     cap_cmim w=10.646u l=10.646u
XMS1    A1    COARSE1 B1  VSS  sg13_lv_nmos w=36u  l=0.13u ng=9  as=6.8p   ad=6.8p   ps=43.4u  pd=43.4u
XMA1    A1    COARSE1 VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMB1    B1    COARSE1 VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* bit 2
XCP2    LC_P  A2     cap_cmim w=15.055u l=15.055u
XCN2    LC_N  B2     cap_cmim w=15.055u l=15.055u
XMS2    A2    COARSE2 B2  VSS  sg13_lv_nmos w=72u  l=0.13u ng=18 as=12.92p ad=12.92p ps=82.46u pd=82.46u
XMA2    A2    COARSE2 VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMB2    B2    COARSE2 VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* bit 3
XCP3    LC_P  A3     cap_cmim w=21.292u l=21.292u
XCN3    LC_N  B3     cap_cmim w=21.292u l=21.292u
XMS3    A3    COARSE3 B3  VSS  sg13_lv_nmos w=144u l=0.13u ng=36 as=25.16p ad=25.16p ps=160.6u pd=160.6u
XMA3    A3    COARSE3 VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMB3    B3    COARSE3 VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* tank rails run across the bank to the pads
Cwire_lcp LC_P VSS 20f
Cwire_lcn LC_N VSS 20f
* fine-control net along the varactor rows
Cwire_vc  VC   VSS 10f

.ends vco
