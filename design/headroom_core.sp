* =============================================================================
* headroom_core.sp    Saturation margins of tails, mirrors and clock pairs
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, bias and control pins
* -----------------------------------------------------------------------------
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

* -----------------------------------------------------------------------------
* Test clock and steady carrier, 50 ohm per side
* -----------------------------------------------------------------------------
VTP tp 0 pulse(0.2 1.0 0 25p 25p {per/2-25p} {per})
VTN tn 0 pulse(1.0 0.2 0 25p 25p {per/2-25p} {per})
RTP tp tclk_p 50
RTN tn tclk_n 50
VDP dp 0 pulse({vdd-0.35} {vdd} {lag-per/4} 25p 25p {per/2-25p} {per})
VDN dn 0 pulse({vdd} {vdd-0.35} {lag-per/4} 25p 25p {per/2-25p} {per})
RDP dp d_p 50
RDN dn d_n 50

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------
XCKB  0 0 tclk_p tclk_n lo_sel ck_p ck_n ib_ck vdd 0 ckbuf
XCORE d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib_pd ib_cp vdd 0 pd_core
CLQP q_p 0 20f
CLQN q_n 0 20f

.option method=gear reltol=1e-4
.control
save ck_p ck_n xcore.xerr.bl_p xcore.xerr.bl_n xcore.xref.bl_p xcore.xref.bl_n @n.xckb.xmot.nsg13_lv_nmos[vds] @n.xckb.xmot.nsg13_lv_nmos[vdss] @n.xckb.xmtt.nsg13_lv_nmos[vds] @n.xckb.xmtt.nsg13_lv_nmos[vdss] @n.xckb.xmbi.nsg13_lv_nmos[vds] @n.xckb.xmbi.nsg13_lv_nmos[vdss] @n.xckb.xmrs.nsg13_lv_nmos[vds] @n.xckb.xmrs.nsg13_lv_nmos[vdss] @n.xckb.xmro.nsg13_lv_pmos[vds] @n.xckb.xmro.nsg13_lv_pmos[vdss] @n.xcore.xerr.xmsp.nsg13_lv_nmos[vds] @n.xcore.xerr.xmsp.nsg13_lv_nmos[vdss] @n.xcore.xerr.xmsn.nsg13_lv_nmos[vds] @n.xcore.xerr.xmsn.nsg13_lv_nmos[vdss] @n.xcore.xref.xmsp.nsg13_lv_nmos[vds] @n.xcore.xref.xmsp.nsg13_lv_nmos[vdss] @n.xcore.xref.xmsn.nsg13_lv_nmos[vds] @n.xcore.xref.xmsn.nsg13_lv_nmos[vdss] @n.xcore.xl1.xmcs.nsg13_lv_nmos[vds] @n.xcore.xl1.xmcs.nsg13_lv_nmos[vdss] @n.xcore.xl2.xmch.nsg13_lv_nmos[vds] @n.xcore.xl2.xmch.nsg13_lv_nmos[vdss] @n.xcore.xl3.xmch.nsg13_lv_nmos[vds] @n.xcore.xl3.xmch.nsg13_lv_nmos[vdss] @n.xcore.xl4.xmcs.nsg13_lv_nmos[vds] @n.xcore.xl4.xmcs.nsg13_lv_nmos[vdss] @n.xcore.xmux.xmsa.nsg13_lv_nmos[vds] @n.xcore.xmux.xmsa.nsg13_lv_nmos[vdss] @n.xcore.xl1.xmch.nsg13_lv_nmos[vds] @n.xcore.xl1.xmch.nsg13_lv_nmos[vdss] @n.xcore.xl2.xmcs.nsg13_lv_nmos[vds] @n.xcore.xl2.xmcs.nsg13_lv_nmos[vdss] @n.xcore.xl3.xmcs.nsg13_lv_nmos[vds] @n.xcore.xl3.xmcs.nsg13_lv_nmos[vdss] @n.xcore.xl4.xmch.nsg13_lv_nmos[vds] @n.xcore.xl4.xmch.nsg13_lv_nmos[vdss] @n.xcore.xmux.xmsb.nsg13_lv_nmos[vds] @n.xcore.xmux.xmsb.nsg13_lv_nmos[vdss] @n.xcore.xerr.xml1.nsg13_lv_nmos[vds] @n.xcore.xerr.xml1.nsg13_lv_nmos[vdss] @n.xcore.xerr.xml2.nsg13_lv_nmos[vds] @n.xcore.xerr.xml2.nsg13_lv_nmos[vdss] @n.xcore.xref.xml1.nsg13_lv_nmos[vds] @n.xcore.xref.xml1.nsg13_lv_nmos[vdss] @n.xcore.xref.xml2.nsg13_lv_nmos[vds] @n.xcore.xref.xml2.nsg13_lv_nmos[vdss]
tran 1p 3n
let ckd = v(ck_p) - v(ck_n)
meas tran ckmax max ckd from=2n to=3n
meas tran ckmin min ckd from=2n to=3n
let ckhi = 0.95 * ckmax
let cklo = 0.95 * ckmin

* bias devices, worst point of the last nanosecond
let m = abs(@n.xckb.xmot.nsg13_lv_nmos[vds]) - abs(@n.xckb.xmot.nsg13_lv_nmos[vdss])
meas tran ckb_out_tail min m from=2n to=3n
let m = abs(@n.xckb.xmtt.nsg13_lv_nmos[vds]) - abs(@n.xckb.xmtt.nsg13_lv_nmos[vdss])
meas tran ckb_tclk_tail min m from=2n to=3n
let m = abs(@n.xckb.xmbi.nsg13_lv_nmos[vds]) - abs(@n.xckb.xmbi.nsg13_lv_nmos[vdss])
meas tran ckb_vbi_sink min m from=2n to=3n
let m = abs(@n.xckb.xmrs.nsg13_lv_nmos[vds]) - abs(@n.xckb.xmrs.nsg13_lv_nmos[vdss])
meas tran ckb_rep_sink min m from=2n to=3n
let m = abs(@n.xckb.xmro.nsg13_lv_pmos[vds]) - abs(@n.xckb.xmro.nsg13_lv_pmos[vdss])
meas tran ckb_rep_src min m from=2n to=3n
let m = abs(@n.xcore.xerr.xmsp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xerr.xmsp.nsg13_lv_nmos[vdss])
meas tran err_shift_p min m from=2n to=3n
let m = abs(@n.xcore.xerr.xmsn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xerr.xmsn.nsg13_lv_nmos[vdss])
meas tran err_shift_n min m from=2n to=3n
let m = abs(@n.xcore.xref.xmsp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xref.xmsp.nsg13_lv_nmos[vdss])
meas tran ref_shift_p min m from=2n to=3n
let m = abs(@n.xcore.xref.xmsn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xref.xmsn.nsg13_lv_nmos[vdss])
meas tran ref_shift_n min m from=2n to=3n

* clock pairs and XOR lower pairs, at the top of their gate drive
let m = @n.xcore.xl1.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xl1.xmcs.nsg13_lv_nmos[vdss]
meas tran l1_clock find m when ckd=$&ckhi fall=1 from=2n
let m = @n.xcore.xl2.xmch.nsg13_lv_nmos[vds] - @n.xcore.xl2.xmch.nsg13_lv_nmos[vdss]
meas tran l2_clock find m when ckd=$&ckhi fall=1 from=2n
let m = @n.xcore.xl3.xmch.nsg13_lv_nmos[vds] - @n.xcore.xl3.xmch.nsg13_lv_nmos[vdss]
meas tran l3_clock find m when ckd=$&ckhi fall=1 from=2n
let m = @n.xcore.xl4.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xl4.xmcs.nsg13_lv_nmos[vdss]
meas tran l4_clock find m when ckd=$&ckhi fall=1 from=2n
let m = @n.xcore.xmux.xmsa.nsg13_lv_nmos[vds] - @n.xcore.xmux.xmsa.nsg13_lv_nmos[vdss]
meas tran mux_select find m when ckd=$&ckhi fall=1 from=2n
let m = @n.xcore.xl1.xmch.nsg13_lv_nmos[vds] - @n.xcore.xl1.xmch.nsg13_lv_nmos[vdss]
meas tran l1_hold find m when ckd=$&cklo rise=1 from=2n
let m = @n.xcore.xl2.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xl2.xmcs.nsg13_lv_nmos[vdss]
meas tran l2_open find m when ckd=$&cklo rise=1 from=2n
let m = @n.xcore.xl3.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xl3.xmcs.nsg13_lv_nmos[vdss]
meas tran l3_open find m when ckd=$&cklo rise=1 from=2n
let m = @n.xcore.xl4.xmch.nsg13_lv_nmos[vds] - @n.xcore.xl4.xmch.nsg13_lv_nmos[vdss]
meas tran l4_hold find m when ckd=$&cklo rise=1 from=2n
let m = @n.xcore.xmux.xmsb.nsg13_lv_nmos[vds] - @n.xcore.xmux.xmsb.nsg13_lv_nmos[vdss]
meas tran mux_select_b find m when ckd=$&cklo rise=1 from=2n
let m = @n.xcore.xerr.xml1.nsg13_lv_nmos[vds] - @n.xcore.xerr.xml1.nsg13_lv_nmos[vdss]
meas tran gmax max v(xcore.xerr.bl_p) from=2n to=3n
let gtop = gmax - 0.02
meas tran err_lower_p find m when v(xcore.xerr.bl_p)=$&gtop cross=1 from=2n
let m = @n.xcore.xerr.xml2.nsg13_lv_nmos[vds] - @n.xcore.xerr.xml2.nsg13_lv_nmos[vdss]
meas tran gmax max v(xcore.xerr.bl_n) from=2n to=3n
let gtop = gmax - 0.02
meas tran err_lower_n find m when v(xcore.xerr.bl_n)=$&gtop cross=1 from=2n
let m = @n.xcore.xref.xml1.nsg13_lv_nmos[vds] - @n.xcore.xref.xml1.nsg13_lv_nmos[vdss]
meas tran gmax max v(xcore.xref.bl_p) from=2n to=3n
let gtop = gmax - 0.02
meas tran ref_lower_p find m when v(xcore.xref.bl_p)=$&gtop cross=1 from=2n
let m = @n.xcore.xref.xml2.nsg13_lv_nmos[vds] - @n.xcore.xref.xml2.nsg13_lv_nmos[vdss]
meas tran gmax max v(xcore.xref.bl_n) from=2n to=3n
let gtop = gmax - 0.02
meas tran ref_lower_n find m when v(xcore.xref.bl_n)=$&gtop cross=1 from=2n


* margins in mV and the worst of them
let ckb_out_tail_mv = 1e3 * ckb_out_tail
let ckb_tclk_tail_mv = 1e3 * ckb_tclk_tail
let ckb_vbi_sink_mv = 1e3 * ckb_vbi_sink
let ckb_rep_sink_mv = 1e3 * ckb_rep_sink
let ckb_rep_src_mv = 1e3 * ckb_rep_src
let err_shift_p_mv = 1e3 * err_shift_p
let err_shift_n_mv = 1e3 * err_shift_n
let ref_shift_p_mv = 1e3 * ref_shift_p
let ref_shift_n_mv = 1e3 * ref_shift_n
let l1_clock_mv = 1e3 * l1_clock
let l2_clock_mv = 1e3 * l2_clock
let l3_clock_mv = 1e3 * l3_clock
let l4_clock_mv = 1e3 * l4_clock
let mux_select_mv = 1e3 * mux_select
let l1_hold_mv = 1e3 * l1_hold
let l2_open_mv = 1e3 * l2_open
let l3_open_mv = 1e3 * l3_open
let l4_hold_mv = 1e3 * l4_hold
let mux_select_b_mv = 1e3 * mux_select_b
let err_lower_p_mv = 1e3 * err_lower_p
let err_lower_n_mv = 1e3 * err_lower_n
let ref_lower_p_mv = 1e3 * ref_lower_p
let ref_lower_n_mv = 1e3 * ref_lower_n
print ckb_out_tail_mv ckb_tclk_tail_mv ckb_vbi_sink_mv ckb_rep_sink_mv ckb_rep_src_mv err_shift_p_mv err_shift_n_mv ref_shift_p_mv ref_shift_n_mv l1_clock_mv l2_clock_mv l3_clock_mv l4_clock_mv mux_select_mv l1_hold_mv l2_open_mv l3_open_mv l4_hold_mv mux_select_b_mv err_lower_p_mv err_lower_n_mv ref_lower_p_mv ref_lower_n_mv
.endc
