* =============================================================================
* limiter_ac.sp    Limiter small-signal gain and bandwidth
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, bias and source
* -----------------------------------------------------------------------------
VDD   VDD   0     dc {vdd}
IIB   VDD   IB    dc {0.5*iref}
VCMS  SRC   0     dc 0.6
VSP   SP    SRC   dc 0 ac 0.5
VSN   SN    SRC   dc 0 ac -0.5
RSP   SP    IN_P  50
RSN   SN    IN_N  50

* -----------------------------------------------------------------------------
* Limiter and sampler stand-in load
* -----------------------------------------------------------------------------
XDUT  IN_P  IN_N  D_P  D_N  IB  VDD  0  limiter
CLP   D_P   0     25f
CLN   D_N   0     25f

.control
save VDD#branch IN_P IN_N D_P D_N
op
let limiter_idd_ma = -1000*i(vdd)
let limiter_dcm_v = (v(d_p)+v(d_n))/2
print limiter_idd_ma limiter_dcm_v
ac dec 40 1e6 40e9
let gain = db((v(d_p)-v(d_n))/(v(in_p)-v(in_n)))
meas ac limiter_gain_db find gain at=3.285e9
meas ac limiter_peak_db max gain
let edge = limiter_peak_db - 3
meas ac limiter_fhigh_hz when gain=edge fall=last
meas ac limiter_flow_hz when gain=edge rise=1
.endc
