* =============================================================================
* limiter_tran.sp    Limiter output swing and edges at 40 mV
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, bias and 40 mV carrier from 50 ohm per side
* -----------------------------------------------------------------------------
* The open-circuit amplitude is twice vin because vin is defined into a matched load.
.param vin=0.040
VDD   VDD   0     dc {vdd}
IIB   VDD   IB    dc {0.5*iref}
VCMS  SRC   0     dc 0.6
VSP   SP    SRC   dc 0 sin(0  {vin}  3.285e9)
VSN   SN    SRC   dc 0 sin(0 {-vin}  3.285e9)
RSP   SP    IN_P  50
RSN   SN    IN_N  50

* -----------------------------------------------------------------------------
* Limiter and sampler stand-in load
* -----------------------------------------------------------------------------
XDUT  IN_P  IN_N  D_P  D_N  IB  VDD  0  limiter
CLP   D_P   0     25f
CLN   D_N   0     25f

.option method=gear reltol=1e-4
.control
save D_P D_N IN_P IN_N VDD#branch
tran 1p 6n 0 1p
let vd = v(d_p) - v(d_n)
meas tran dp_max max v(d_p) from=4n to=6n
meas tran dp_min min v(d_p) from=4n to=6n
meas tran vd_max max vd from=4n to=6n
meas tran vd_min min vd from=4n to=6n
meas tran edge trig vd val=-0.1 td=4n rise=1 targ vd val=0.1 td=4n rise=1
meas tran idd_avg avg VDD#branch from=4n to=6n
let limiter_swing_se_v = dp_max - dp_min
let limiter_swing_diff_v = vd_max - vd_min
let limiter_rise_ps = 1e12*edge
let limiter_idd_ma = -1000*idd_avg
print limiter_swing_se_v limiter_swing_diff_v limiter_rise_ps limiter_idd_ma
.endc
