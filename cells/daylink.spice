* =============================================================================
* daylink.spice    DAYLINK macro top level
* =============================================================================
.subckt daylink VDD VSS IN_P IN_N OUT_P OUT_N LC_P LC_N IREF
+ COARSE3 COARSE2 COARSE1 COARSE0 TRIM2 TRIM1 TRIM0 TEST VTUNE LO_SEL TCLK_P TCLK_N

* bias distribution
Xbias   IREF ib_lim ib_ckb ib_pd ib_cp ib_vco ib_out VDD VSS bias

* signal path
Xlim    IN_P IN_N d_p d_n ib_lim VDD VSS limiter
Xckbuf  LC_P LC_N TCLK_P TCLK_N LO_SEL ck_p ck_n ib_ckb VDD VSS ckbuf
Xcore   d_p d_n ck_p ck_n TRIM2 TRIM1 TRIM0 vc q_p q_n ib_pd ib_cp vddr VDD VSS pd_core
* The pump's REF diode is fed through a zero-volt ammeter, so that the tester
* benches read the switched REF current on the schematic and on the drawn
* core alike. It stands for the metal that joins VDDR to VDD.
Vrefsense VDD vddr 0
Xout    q_p q_n OUT_P OUT_N ib_out VDD VSS outbuf

* loop
Xvco    LC_P LC_N vc COARSE3 COARSE2 COARSE1 COARSE0 LO_SEL ib_vco VDD VSS vco
Xfilter vc VSS loop_filter
Xgate   vc VTUNE TEST VDD VSS testgate

* wire estimates between blocks
Cwire_ck_p  ck_p VSS 8f     $ ckbuf to core, about 50 um
Cwire_ck_n  ck_n VSS 8f
Cwire_q_p   q_p  VSS 8f     $ core to output driver
Cwire_q_n   q_n  VSS 8f
Cwire_vc    vc   VSS 15f    $ fine-control net across the core, filter and tank
Cwire_lc_p  LC_P VSS 10f    $ tank pins to ckbuf coupling
Cwire_lc_n  LC_N VSS 10f
.ends daylink
