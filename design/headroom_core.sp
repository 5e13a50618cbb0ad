* =============================================================================
* headroom_core.sp    saturation margin of the core and clock tails
* =============================================================================

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
* ckbuf on a 3.285 GHz test clock and pd_core on a steady CML carrier, with
* the fine-control net held at VDD/2. Every tail and sink must keep 100 mV.
.param per=304.414p lag=45p
VDD  vdd 0 dc {vdd}
ICK  vdd ib_ck dc {0.5*iref}
IPD  vdd ib_pd dc {0.5*iref}
ICP  vdd ib_cp dc {0.5*iref}
VSEL lo_sel 0 dc {vdd}
VT2  trim2 0 dc {vdd}
VT1  trim1 0 dc 0
VT0  trim0 0 dc 0
VVC  vc 0 dc {vdd/2}

VTP tp 0 pulse(0.2 1.0 0 25p 25p {per/2-25p} {per})
VTN tn 0 pulse(1.0 0.2 0 25p 25p {per/2-25p} {per})
RTP tp tclk_p 50
RTN tn tclk_n 50
VDP dp 0 pulse({vdd-0.4} {vdd} {lag-per/4} 25p 25p {per/2-25p} {per})
VDN dn 0 pulse({vdd} {vdd-0.4} {lag-per/4} 25p 25p {per/2-25p} {per})
RDP dp d_p 50
RDN dn d_n 50

XCKB  0 0 tclk_p tclk_n lo_sel ck_p ck_n ib_ck vdd 0 ckbuf
XCORE d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib_pd ib_cp vdd vdd 0 pd_core
CLQP q_p 0 20f
CLQN q_n 0 20f
.include $ROOT/design/core_wires.sp

.option method=gear reltol=1e-4
.control
save @n.xckb.xmts.nsg13_lv_nmos[vds] @n.xckb.xmts.nsg13_lv_nmos[vdss] @n.xckb.xmtd.nsg13_lv_nmos[vds] @n.xckb.xmtd.nsg13_lv_nmos[vdss] @n.xcore.xl1.xmt.nsg13_lv_nmos[vds] @n.xcore.xl1.xmt.nsg13_lv_nmos[vdss] @n.xcore.xl2.xmt.nsg13_lv_nmos[vds] @n.xcore.xl2.xmt.nsg13_lv_nmos[vdss] @n.xcore.xl3.xmt.nsg13_lv_nmos[vds] @n.xcore.xl3.xmt.nsg13_lv_nmos[vdss] @n.xcore.xl4.xmt.nsg13_lv_nmos[vds] @n.xcore.xl4.xmt.nsg13_lv_nmos[vdss] @n.xcore.xmux.xmt.nsg13_lv_nmos[vds] @n.xcore.xmux.xmt.nsg13_lv_nmos[vdss] @n.xcore.xerr.xmt.nsg13_lv_nmos[vds] @n.xcore.xerr.xmt.nsg13_lv_nmos[vdss] @n.xcore.xref.xmt.nsg13_lv_nmos[vds] @n.xcore.xref.xmt.nsg13_lv_nmos[vdss] @n.xcore.xerr.xmsp.nsg13_lv_nmos[vds] @n.xcore.xerr.xmsp.nsg13_lv_nmos[vdss] @n.xcore.xerr.xmsn.nsg13_lv_nmos[vds] @n.xcore.xerr.xmsn.nsg13_lv_nmos[vdss] @n.xcore.xref.xmsp.nsg13_lv_nmos[vds] @n.xcore.xref.xmsp.nsg13_lv_nmos[vdss] @n.xcore.xref.xmsn.nsg13_lv_nmos[vds] @n.xcore.xref.xmsn.nsg13_lv_nmos[vdss]
tran 1p 3n

let m = 1000*(@n.xckb.xmts.nsg13_lv_nmos[vds] - @n.xckb.xmts.nsg13_lv_nmos[vdss])
meas tran ckbuf_select_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xckb.xmtd.nsg13_lv_nmos[vds] - @n.xckb.xmtd.nsg13_lv_nmos[vdss])
meas tran ckbuf_driver_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xl1.xmt.nsg13_lv_nmos[vds] - @n.xcore.xl1.xmt.nsg13_lv_nmos[vdss])
meas tran l1_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xl2.xmt.nsg13_lv_nmos[vds] - @n.xcore.xl2.xmt.nsg13_lv_nmos[vdss])
meas tran l2_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xl3.xmt.nsg13_lv_nmos[vds] - @n.xcore.xl3.xmt.nsg13_lv_nmos[vdss])
meas tran l3_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xl4.xmt.nsg13_lv_nmos[vds] - @n.xcore.xl4.xmt.nsg13_lv_nmos[vdss])
meas tran l4_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xmux.xmt.nsg13_lv_nmos[vds] - @n.xcore.xmux.xmt.nsg13_lv_nmos[vdss])
meas tran mux_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xerr.xmt.nsg13_lv_nmos[vds] - @n.xcore.xerr.xmt.nsg13_lv_nmos[vdss])
meas tran err_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xref.xmt.nsg13_lv_nmos[vds] - @n.xcore.xref.xmt.nsg13_lv_nmos[vdss])
meas tran ref_tail_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xerr.xmsp.nsg13_lv_nmos[vds] - @n.xcore.xerr.xmsp.nsg13_lv_nmos[vdss])
meas tran err_shift_sink_p_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xerr.xmsn.nsg13_lv_nmos[vds] - @n.xcore.xerr.xmsn.nsg13_lv_nmos[vdss])
meas tran err_shift_sink_n_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xref.xmsp.nsg13_lv_nmos[vds] - @n.xcore.xref.xmsp.nsg13_lv_nmos[vdss])
meas tran ref_shift_sink_p_margin_mv min m from=2n to=3n
let m = 1000*(@n.xcore.xref.xmsn.nsg13_lv_nmos[vds] - @n.xcore.xref.xmsn.nsg13_lv_nmos[vdss])
meas tran ref_shift_sink_n_margin_mv min m from=2n to=3n
.endc
