* =============================================================================
* outbuf_tran.sp    Output driver swing at 1.6 Gb/s into 100 fF
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, bias and CML data at 1.6 Gb/s
* -----------------------------------------------------------------------------
* The input stands in for Q_P/Q_N, 0.3 V below VDD when low, 25 ps edges.
VDD   VDD   0     dc {vdd}
IIB   VDD   IB    dc {0.5*iref}
VQP   QP    0     pulse({vdd-0.3} {vdd} 0.1n 25p 25p 600p 1.25n)
VQN   QN    0     pulse({vdd} {vdd-0.3} 0.1n 25p 25p 600p 1.25n)
RQP   QP    IN_P  50
RQN   QN    IN_N  50

XDUT  IN_P  IN_N  OUT_P  OUT_N  IB  VDD  0  outbuf
CLP   OUT_P 0     100f
CLN   OUT_N 0     100f

.option method=gear reltol=1e-4
.control
save OUT_P OUT_N VDD#branch
tran 1p 5n 0 1p
let vd = v(out_p) - v(out_n)
meas tran p_max max v(out_p) from=3n to=5n
meas tran p_min min v(out_p) from=3n to=5n
meas tran t_lo when vd=-0.15 rise=3
meas tran t_hi when vd=0.15 rise=3
meas tran idd_avg avg VDD#branch from=3n to=5n
let outbuf_swing_se_v = p_max - p_min
let outbuf_transit_ps = 1e12*(t_hi - t_lo)
let outbuf_idd_ma = -1000*idd_avg
print outbuf_swing_se_v outbuf_transit_ps outbuf_idd_ma
.endc
