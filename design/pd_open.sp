* =============================================================================
* pd_open.sp    Open-loop phase detector with a steady carrier
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, bias and control pins
* -----------------------------------------------------------------------------
.param per=304.414p lag=45p phase=0 tflip=6.4n
VDD  vdd 0 dc {vdd}
ICK  vdd ib_ck dc {0.5*iref}
IPD  vdd ib_pd dc {0.5*iref}
ICP  vdd ib_cp dc {0.5*iref}
VSEL lo_sel 0 dc {vdd}
VT2  trim2 0 dc {vdd}
VT1  trim1 0 dc 0
VT0  trim0 0 dc 0

* fine-control net held at mid-rail, its current is the pump output
VVC  vc 0 dc {vdd/2}

* -----------------------------------------------------------------------------
* Test clock, 50 ohm per side
* -----------------------------------------------------------------------------
VTP tp 0 pulse(0.2 1.0 0 25p 25p {per/2-25p} {per})
VTN tn 0 pulse(1.0 0.2 0 25p 25p {per/2-25p} {per})
RTP tp tclk_p 50
RTN tn tclk_n 50
XCKB 0 0 tclk_p tclk_n lo_sel ck_p ck_n ib_ck vdd 0 ckbuf

* -----------------------------------------------------------------------------
* Carrier at CML levels, 50 ohm per side
* -----------------------------------------------------------------------------
* lag is the clock buffer delay, so phase=0 puts the clock edges midway between
* carrier edges at the core pins. The carrier inverts at tflip.
VSQ sq 0 pulse(-1 1 {lag-per/4-phase} 25p 25p {per/2-25p} {per})
VSG sg 0 pwl(0 1 {tflip} 1 {tflip+25p} -1)
BDP dp 0 v={vdd-0.175+0.175*v(sq)*v(sg)}
BDN dn 0 v={vdd-0.175-0.175*v(sq)*v(sg)}
RDP dp d_p 50
RDN dn d_n 50

* -----------------------------------------------------------------------------
* Core and its data load
* -----------------------------------------------------------------------------
XCORE d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib_pd ib_cp vdd vdd 0 pd_core
CLQP q_p 0 20f
CLQN q_n 0 20f

.option method=gear reltol=1e-4
.control
save ck_p ck_n d_p d_n q_p q_n xcore.err_p xcore.err_n xcore.ref_p xcore.ref_n i(vvc)
foreach ph 0 -38e-12 38e-12
  alterparam phase = $ph
  reset
  tran 0.5p 8n

  let ckd = v(ck_p) - v(ck_n)
  let dd  = v(d_p) - v(d_n)
  let qd  = v(q_p) - v(q_n)
  let err = (v(xcore.err_p) - v(xcore.err_n)) gt 0
  let ref = (v(xcore.ref_p) - v(xcore.ref_n)) gt 0
  let ivc = i(vvc)

  * phase at the pins, positive for a late clock
  meas tran tck when ckd=0 rise=1 from=4n
  meas tran tdd when dd=0 cross=LAST from=3.5n to=$&tck
  let phase_ps = 1e12 * (tck - tdd - 76.1035p)

  meas tran errd avg err from=3n to=6n
  meas tran refd avg ref from=3n to=6n
  meas tran inet avg ivc from=3n to=6n
  let err_duty_pct = 100 * errd
  let ref_duty_pct = 100 * refd
  let inet_ua      = 1e6 * inet
  print phase_ps err_duty_pct ref_duty_pct inet_ua

  * recovered data before and after the carrier inversion
  meas tran qmin1 min qd from=4n to=6.3n
  meas tran qmax1 max qd from=4n to=6.3n
  meas tran qmin2 min qd from=7n to=8n
  meas tran qmax2 max qd from=7n to=8n
  let q_before_mv_min = 1e3 * qmin1
  let q_before_mv_max = 1e3 * qmax1
  let q_after_mv_min  = 1e3 * qmin2
  let q_after_mv_max  = 1e3 * qmax2
  print q_before_mv_min q_before_mv_max q_after_mv_min q_after_mv_max
end
.endc
