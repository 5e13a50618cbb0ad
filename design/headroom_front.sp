* =============================================================================
* headroom_front.sp    Saturation margin of front-end tails and mirrors
* =============================================================================

* -----------------------------------------------------------------------------
* Supply and reference
* -----------------------------------------------------------------------------
VDD   VDD     0     dc {vdd}
IREF  VDD     IREF  dc {iref}

* -----------------------------------------------------------------------------
* Bias into the real limiter and outbuf diodes
* -----------------------------------------------------------------------------
* Unused outputs sit at 0.8 V, the top of the load range, to give the PMOS its least room.
XBIAS IREF  IB_LIM  IB_CKB  IB_PD  IB_CP  IB_VCO  IB_OUT  VDD  0  bias
VCKB  IB_CKB  0     dc 0.8
VPD   IB_PD   0     dc 0.8
VCP   IB_CP   0     dc 0.8
VVCO  IB_VCO  0     dc 0.8

* -----------------------------------------------------------------------------
* Limiter, quiet 50 ohm source
* -----------------------------------------------------------------------------
VCMS  SRC     0     dc 0.6
RSP   SRC     IN_P  50
RSN   SRC     IN_N  50
XLIM  IN_P  IN_N  D_P  D_N  IB_LIM  VDD  0  limiter
CLP   D_P     0     25f
CLN   D_N     0     25f

* -----------------------------------------------------------------------------
* Outbuf, balanced input at the CML common mode
* -----------------------------------------------------------------------------
VQ    Q       0     dc {vdd-0.15}
XOUT  Q  Q  OUT_P  OUT_N  IB_OUT  VDD  0  outbuf
CLOP  OUT_P   0     100f
CLON  OUT_N   0     100f

.control
op
let limiter_tail1_margin_mv  = 1000*(@n.xlim.xm1t.nsg13_lv_nmos[vds]  - @n.xlim.xm1t.nsg13_lv_nmos[vdss])
let limiter_tail2_margin_mv  = 1000*(@n.xlim.xm2t.nsg13_lv_nmos[vds]  - @n.xlim.xm2t.nsg13_lv_nmos[vdss])
let limiter_tail3_margin_mv  = 1000*(@n.xlim.xm3t.nsg13_lv_nmos[vds]  - @n.xlim.xm3t.nsg13_lv_nmos[vdss])
let limiter_replica_margin_mv = 1000*(@n.xlim.xmr.nsg13_lv_nmos[vds]  - @n.xlim.xmr.nsg13_lv_nmos[vdss])
let outbuf_tail_margin_mv    = 1000*(@n.xout.xmt.nsg13_lv_nmos[vds]   - @n.xout.xmt.nsg13_lv_nmos[vdss])
let bias_nmirror_margin_mv   = 1000*(@n.xbias.xmn1.nsg13_lv_nmos[vds] - @n.xbias.xmn1.nsg13_lv_nmos[vdss])
let bias_lim_margin_mv       = 1000*(abs(@n.xbias.xmp1.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp1.nsg13_lv_pmos[vdss]))
let bias_vco_margin_mv       = 1000*(abs(@n.xbias.xmp5.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp5.nsg13_lv_pmos[vdss]))
let bias_out_margin_mv       = 1000*(abs(@n.xbias.xmp6.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmp6.nsg13_lv_pmos[vdss]))
print limiter_tail1_margin_mv limiter_tail2_margin_mv limiter_tail3_margin_mv
print limiter_replica_margin_mv
print outbuf_tail_margin_mv bias_nmirror_margin_mv bias_lim_margin_mv bias_vco_margin_mv bias_out_margin_mv
.endc
