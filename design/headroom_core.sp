* =============================================================================
* headroom_core.sp    saturation margin of the core and clock tails
* =============================================================================

* -----------------------------------------------------------------------------
* Bench
* -----------------------------------------------------------------------------
* ckbuf on a 3.285 GHz test clock and pd_core on a steady CML carrier, with
* the fine-control net held at VDD/2. Every tail, sink, mirror and replica
* must keep 100 mV above saturation. A switched source is read at the instant
* its gate is highest in the last period of the window, which is the middle of
* its on phase.
.param per=304.414p lag=67p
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
XCORE d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib_pd ib_cp vdd 0 pd_core
CLQP q_p 0 20f
CLQN q_n 0 20f

.option method=gear reltol=1e-4
.control
save @n.xckb.xmtt.nsg13_lv_nmos[vds] @n.xckb.xmtt.nsg13_lv_nmos[vdss] @n.xckb.xmtd.nsg13_lv_nmos[vds] @n.xckb.xmtd.nsg13_lv_nmos[vdss] @n.xcore.xmbn.nsg13_lv_nmos[vds] @n.xcore.xmbn.nsg13_lv_nmos[vdss]
save @n.xcore.xmpc.nsg13_lv_pmos[vds] @n.xcore.xmpc.nsg13_lv_pmos[vdss] @n.xcore.xmpx.nsg13_lv_pmos[vds] @n.xcore.xmpx.nsg13_lv_pmos[vdss] @n.xcore.xmxp.nsg13_lv_pmos[vds] @n.xcore.xmxp.nsg13_lv_pmos[vdss]
save @n.xcore.xmxs.nsg13_lv_nmos[vds] @n.xcore.xmxs.nsg13_lv_nmos[vdss] @n.xcore.xmxq.nsg13_lv_nmos[vds] @n.xcore.xmxq.nsg13_lv_nmos[vdss] @n.xcore.xmxl.nsg13_lv_nmos[vds] @n.xcore.xmxl.nsg13_lv_nmos[vdss]
save @n.xcore.xerr.xmsap.nsg13_lv_nmos[vds] @n.xcore.xerr.xmsap.nsg13_lv_nmos[vdss] @n.xcore.xerr.xmsan.nsg13_lv_nmos[vds] @n.xcore.xerr.xmsan.nsg13_lv_nmos[vdss]
save @n.xcore.xerr.xmsbp.nsg13_lv_nmos[vds] @n.xcore.xerr.xmsbp.nsg13_lv_nmos[vdss] @n.xcore.xerr.xmsbn.nsg13_lv_nmos[vds] @n.xcore.xerr.xmsbn.nsg13_lv_nmos[vdss] @n.xcore.xref.xmsap.nsg13_lv_nmos[vds] @n.xcore.xref.xmsap.nsg13_lv_nmos[vdss]
save @n.xcore.xref.xmsan.nsg13_lv_nmos[vds] @n.xcore.xref.xmsan.nsg13_lv_nmos[vdss] @n.xcore.xref.xmsbp.nsg13_lv_nmos[vds] @n.xcore.xref.xmsbp.nsg13_lv_nmos[vdss] @n.xcore.xref.xmsbn.nsg13_lv_nmos[vds] @n.xcore.xref.xmsbn.nsg13_lv_nmos[vdss]
save @n.xcore.xl1.xmcs.nsg13_lv_nmos[vds] @n.xcore.xl1.xmcs.nsg13_lv_nmos[vdss] @n.xcore.xl1.xmcs.nsg13_lv_nmos[vgs] @n.xcore.xl1.xmch.nsg13_lv_nmos[vds] @n.xcore.xl1.xmch.nsg13_lv_nmos[vdss] @n.xcore.xl1.xmch.nsg13_lv_nmos[vgs]
save @n.xcore.xl2.xmcs.nsg13_lv_nmos[vds] @n.xcore.xl2.xmcs.nsg13_lv_nmos[vdss] @n.xcore.xl2.xmcs.nsg13_lv_nmos[vgs] @n.xcore.xl2.xmch.nsg13_lv_nmos[vds] @n.xcore.xl2.xmch.nsg13_lv_nmos[vdss] @n.xcore.xl2.xmch.nsg13_lv_nmos[vgs]
save @n.xcore.xl3.xmcs.nsg13_lv_nmos[vds] @n.xcore.xl3.xmcs.nsg13_lv_nmos[vdss] @n.xcore.xl3.xmcs.nsg13_lv_nmos[vgs] @n.xcore.xl3.xmch.nsg13_lv_nmos[vds] @n.xcore.xl3.xmch.nsg13_lv_nmos[vdss] @n.xcore.xl3.xmch.nsg13_lv_nmos[vgs]
save @n.xcore.xl4.xmcs.nsg13_lv_nmos[vds] @n.xcore.xl4.xmcs.nsg13_lv_nmos[vdss] @n.xcore.xl4.xmcs.nsg13_lv_nmos[vgs] @n.xcore.xl4.xmch.nsg13_lv_nmos[vds] @n.xcore.xl4.xmch.nsg13_lv_nmos[vdss] @n.xcore.xl4.xmch.nsg13_lv_nmos[vgs]
save @n.xcore.xmux.xmsa.nsg13_lv_nmos[vds] @n.xcore.xmux.xmsa.nsg13_lv_nmos[vdss] @n.xcore.xmux.xmsa.nsg13_lv_nmos[vgs] @n.xcore.xmux.xmsb.nsg13_lv_nmos[vds] @n.xcore.xmux.xmsb.nsg13_lv_nmos[vdss] @n.xcore.xmux.xmsb.nsg13_lv_nmos[vgs]
save @n.xcore.xmrc.nsg13_lv_nmos[vds] @n.xcore.xmrc.nsg13_lv_nmos[vdss] @n.xcore.xmri.nsg13_lv_nmos[vds] @n.xcore.xmri.nsg13_lv_nmos[vdss]
save @n.xcore.xerr.xml1a.nsg13_lv_nmos[vds] @n.xcore.xerr.xml1a.nsg13_lv_nmos[vdss] @n.xcore.xerr.xml1a.nsg13_lv_nmos[vgs] @n.xcore.xerr.xml2a.nsg13_lv_nmos[vds] @n.xcore.xerr.xml2a.nsg13_lv_nmos[vdss] @n.xcore.xerr.xml2a.nsg13_lv_nmos[vgs]
save @n.xcore.xerr.xml1b.nsg13_lv_nmos[vds] @n.xcore.xerr.xml1b.nsg13_lv_nmos[vdss] @n.xcore.xerr.xml1b.nsg13_lv_nmos[vgs] @n.xcore.xerr.xml2b.nsg13_lv_nmos[vds] @n.xcore.xerr.xml2b.nsg13_lv_nmos[vdss] @n.xcore.xerr.xml2b.nsg13_lv_nmos[vgs]
save @n.xcore.xref.xml1a.nsg13_lv_nmos[vds] @n.xcore.xref.xml1a.nsg13_lv_nmos[vdss] @n.xcore.xref.xml1a.nsg13_lv_nmos[vgs] @n.xcore.xref.xml2a.nsg13_lv_nmos[vds] @n.xcore.xref.xml2a.nsg13_lv_nmos[vdss] @n.xcore.xref.xml2a.nsg13_lv_nmos[vgs]
save @n.xcore.xref.xml1b.nsg13_lv_nmos[vds] @n.xcore.xref.xml1b.nsg13_lv_nmos[vdss] @n.xcore.xref.xml1b.nsg13_lv_nmos[vgs] @n.xcore.xref.xml2b.nsg13_lv_nmos[vds] @n.xcore.xref.xml2b.nsg13_lv_nmos[vdss] @n.xcore.xref.xml2b.nsg13_lv_nmos[vgs]
tran 1p 4n

* tails, sinks, mirrors and replicas that always conduct
let m = 1000*(abs(@n.xckb.xmtt.nsg13_lv_nmos[vds]) - abs(@n.xckb.xmtt.nsg13_lv_nmos[vdss]))
meas tran ckbuf_select_tail_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xckb.xmtd.nsg13_lv_nmos[vds]) - abs(@n.xckb.xmtd.nsg13_lv_nmos[vdss]))
meas tran ckbuf_driver_tail_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xmbn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xmbn.nsg13_lv_nmos[vdss]))
meas tran core_bias_mirror_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xmpc.nsg13_lv_pmos[vds]) - abs(@n.xcore.xmpc.nsg13_lv_pmos[vdss]))
meas tran clock_replica_source_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xmpx.nsg13_lv_pmos[vds]) - abs(@n.xcore.xmpx.nsg13_lv_pmos[vdss]))
meas tran shift_replica_source_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xmxp.nsg13_lv_pmos[vds]) - abs(@n.xcore.xmxp.nsg13_lv_pmos[vdss]))
meas tran shift_replica_pmos_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xmxs.nsg13_lv_nmos[vds]) - abs(@n.xcore.xmxs.nsg13_lv_nmos[vdss]))
meas tran shift_replica_sink_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xmxq.nsg13_lv_nmos[vds]) - abs(@n.xcore.xmxq.nsg13_lv_nmos[vdss]))
meas tran shift_replica_quad_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xmxl.nsg13_lv_nmos[vds]) - abs(@n.xcore.xmxl.nsg13_lv_nmos[vdss]))
meas tran shift_replica_lower_margin_mv min m from=3n to=4n
let m = 1000*(@n.xcore.xmri.nsg13_lv_nmos[vds] - @n.xcore.xmri.nsg13_lv_nmos[vdss])
meas tran clock_replica_input_margin_mv min m from=3n to=4n
let m = 1000*(@n.xcore.xmrc.nsg13_lv_nmos[vds] - @n.xcore.xmrc.nsg13_lv_nmos[vdss])
meas tran clock_replica_device_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xerr.xmsap.nsg13_lv_nmos[vds]) - abs(@n.xcore.xerr.xmsap.nsg13_lv_nmos[vdss]))
meas tran err_shift_sink_ap_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xerr.xmsan.nsg13_lv_nmos[vds]) - abs(@n.xcore.xerr.xmsan.nsg13_lv_nmos[vdss]))
meas tran err_shift_sink_an_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xerr.xmsbp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xerr.xmsbp.nsg13_lv_nmos[vdss]))
meas tran err_shift_sink_bp_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xerr.xmsbn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xerr.xmsbn.nsg13_lv_nmos[vdss]))
meas tran err_shift_sink_bn_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xref.xmsap.nsg13_lv_nmos[vds]) - abs(@n.xcore.xref.xmsap.nsg13_lv_nmos[vdss]))
meas tran ref_shift_sink_ap_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xref.xmsan.nsg13_lv_nmos[vds]) - abs(@n.xcore.xref.xmsan.nsg13_lv_nmos[vdss]))
meas tran ref_shift_sink_an_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xref.xmsbp.nsg13_lv_nmos[vds]) - abs(@n.xcore.xref.xmsbp.nsg13_lv_nmos[vdss]))
meas tran ref_shift_sink_bp_margin_mv min m from=3n to=4n
let m = 1000*(abs(@n.xcore.xref.xmsbn.nsg13_lv_nmos[vds]) - abs(@n.xcore.xref.xmsbn.nsg13_lv_nmos[vdss]))
meas tran ref_shift_sink_bn_margin_mv min m from=3n to=4n

* switched sources in their on phase
meas tran on_l1_clock_sense max_at @n.xcore.xl1.xmcs.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xl1.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xl1.xmcs.nsg13_lv_nmos[vdss])
meas tran l1_clock_sense_margin_mv find m at=on_l1_clock_sense
meas tran on_l1_clock_hold max_at @n.xcore.xl1.xmch.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xl1.xmch.nsg13_lv_nmos[vds] - @n.xcore.xl1.xmch.nsg13_lv_nmos[vdss])
meas tran l1_clock_hold_margin_mv find m at=on_l1_clock_hold
meas tran on_l2_clock_sense max_at @n.xcore.xl2.xmcs.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xl2.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xl2.xmcs.nsg13_lv_nmos[vdss])
meas tran l2_clock_sense_margin_mv find m at=on_l2_clock_sense
meas tran on_l2_clock_hold max_at @n.xcore.xl2.xmch.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xl2.xmch.nsg13_lv_nmos[vds] - @n.xcore.xl2.xmch.nsg13_lv_nmos[vdss])
meas tran l2_clock_hold_margin_mv find m at=on_l2_clock_hold
meas tran on_l3_clock_sense max_at @n.xcore.xl3.xmcs.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xl3.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xl3.xmcs.nsg13_lv_nmos[vdss])
meas tran l3_clock_sense_margin_mv find m at=on_l3_clock_sense
meas tran on_l3_clock_hold max_at @n.xcore.xl3.xmch.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xl3.xmch.nsg13_lv_nmos[vds] - @n.xcore.xl3.xmch.nsg13_lv_nmos[vdss])
meas tran l3_clock_hold_margin_mv find m at=on_l3_clock_hold
meas tran on_l4_clock_sense max_at @n.xcore.xl4.xmcs.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xl4.xmcs.nsg13_lv_nmos[vds] - @n.xcore.xl4.xmcs.nsg13_lv_nmos[vdss])
meas tran l4_clock_sense_margin_mv find m at=on_l4_clock_sense
meas tran on_l4_clock_hold max_at @n.xcore.xl4.xmch.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xl4.xmch.nsg13_lv_nmos[vds] - @n.xcore.xl4.xmch.nsg13_lv_nmos[vdss])
meas tran l4_clock_hold_margin_mv find m at=on_l4_clock_hold
meas tran on_mux_select_a max_at @n.xcore.xmux.xmsa.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xmux.xmsa.nsg13_lv_nmos[vds] - @n.xcore.xmux.xmsa.nsg13_lv_nmos[vdss])
meas tran mux_select_a_margin_mv find m at=on_mux_select_a
meas tran on_mux_select_b max_at @n.xcore.xmux.xmsb.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xmux.xmsb.nsg13_lv_nmos[vds] - @n.xcore.xmux.xmsb.nsg13_lv_nmos[vdss])
meas tran mux_select_b_margin_mv find m at=on_mux_select_b
meas tran on_err_lower_1a max_at @n.xcore.xerr.xml1a.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xerr.xml1a.nsg13_lv_nmos[vds] - @n.xcore.xerr.xml1a.nsg13_lv_nmos[vdss])
meas tran err_lower_1a_margin_mv find m at=on_err_lower_1a
meas tran on_err_lower_2a max_at @n.xcore.xerr.xml2a.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xerr.xml2a.nsg13_lv_nmos[vds] - @n.xcore.xerr.xml2a.nsg13_lv_nmos[vdss])
meas tran err_lower_2a_margin_mv find m at=on_err_lower_2a
meas tran on_err_lower_1b max_at @n.xcore.xerr.xml1b.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xerr.xml1b.nsg13_lv_nmos[vds] - @n.xcore.xerr.xml1b.nsg13_lv_nmos[vdss])
meas tran err_lower_1b_margin_mv find m at=on_err_lower_1b
meas tran on_err_lower_2b max_at @n.xcore.xerr.xml2b.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xerr.xml2b.nsg13_lv_nmos[vds] - @n.xcore.xerr.xml2b.nsg13_lv_nmos[vdss])
meas tran err_lower_2b_margin_mv find m at=on_err_lower_2b
meas tran on_ref_lower_1a max_at @n.xcore.xref.xml1a.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xref.xml1a.nsg13_lv_nmos[vds] - @n.xcore.xref.xml1a.nsg13_lv_nmos[vdss])
meas tran ref_lower_1a_margin_mv find m at=on_ref_lower_1a
meas tran on_ref_lower_2a max_at @n.xcore.xref.xml2a.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xref.xml2a.nsg13_lv_nmos[vds] - @n.xcore.xref.xml2a.nsg13_lv_nmos[vdss])
meas tran ref_lower_2a_margin_mv find m at=on_ref_lower_2a
meas tran on_ref_lower_1b max_at @n.xcore.xref.xml1b.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xref.xml1b.nsg13_lv_nmos[vds] - @n.xcore.xref.xml1b.nsg13_lv_nmos[vdss])
meas tran ref_lower_1b_margin_mv find m at=on_ref_lower_1b
meas tran on_ref_lower_2b max_at @n.xcore.xref.xml2b.nsg13_lv_nmos[vgs] from=3n to=4n
let m = 1000*(@n.xcore.xref.xml2b.nsg13_lv_nmos[vds] - @n.xcore.xref.xml2b.nsg13_lv_nmos[vdss])
meas tran ref_lower_2b_margin_mv find m at=on_ref_lower_2b
.endc
