* =============================================================================
* bias_out.sp    Bias output currents over load voltage
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, reference and loads
* -----------------------------------------------------------------------------
VDD   VDD     0   dc {vdd}
IREF  VDD     RSNS dc {iref}
VSNS  RSNS    IREF dc 0
VLIM  IB_LIM  0   dc 0.45
VCKB  IB_CKB  0   dc 0.45
VPD   IB_PD   0   dc 0.45
VCP   IB_CP   0   dc 0.45
VVCO  IB_VCO  0   dc 0.45
VOUT  IB_OUT  0   dc 0.80

XDUT  IREF  IB_LIM  IB_CKB  IB_PD  IB_CP  IB_VCO  IB_OUT  VDD  0  bias

.control
save all
op
let nominal = i(vsns)/2
let bias_lim_045_err_pct = 100*(i(vlim)/nominal - 1)
let bias_out_080_err_pct = 100*(i(vout)/nominal - 1)
let bias_idd_ma = -1000*i(vdd)
print bias_lim_045_err_pct bias_out_080_err_pct bias_idd_ma
alter VLIM dc = 0.80
alter VOUT dc = 0.45
op
let nominal = i(vsns)/2
let bias_lim_080_err_pct = 100*(i(vlim)/nominal - 1)
let bias_out_045_err_pct = 100*(i(vout)/nominal - 1)
print bias_lim_080_err_pct bias_out_045_err_pct
.endc
