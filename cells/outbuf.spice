* =============================================================================
* outbuf.spice    CML output driver, 100 fF per side
* =============================================================================
.subckt outbuf IN_P IN_N OUT_P OUT_N IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMD IB IB VSS VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMT TAIL IB VSS VSS sg13_lv_nmos w=304u l=0.3u ng=38 as=54.4p ad=51.68p ps=333.6u pd=316.9u    $ 38 x the diode, 1.9 mA

* -----------------------------------------------------------------------------
* Driver
* -----------------------------------------------------------------------------
XRP VDD OUT_P VSS rsil w=2u l=55.04u b=0    $ 200 ohm keeps 0.25 V at the slow corner
XRN VDD OUT_N VSS rsil w=2u l=55.04u b=0
XMP OUT_N IN_P TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u
XMN OUT_P IN_N TAIL VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u
Cwire_out_p OUT_P VSS 15f    $ route to the pad
Cwire_out_n OUT_N VSS 15f

.ends outbuf
