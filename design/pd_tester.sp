* =============================================================================
* pd_tester.sp    Core and clock buffer on the tester clock
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies, bias and control pins
* -----------------------------------------------------------------------------
.param lo=3.285e9 delay=0 vin=0.04
VDD  vdd  0 dc {vdd}
VDDC vddc 0 dc {vdd}
VDDK vddk 0 dc {vdd}
ILM  vdd ib_lm dc {0.5*iref}
ICK  vdd ib_ck dc {0.5*iref}
IPD  vdd ib_pd dc {0.5*iref}
ICP  vdd ib_cp dc {0.5*iref}
VSEL lo_sel 0 dc {vdd}
VT2  trim2 0 dc {vdd}
VT1  trim1 0 dc 0
VT0  trim0 0 dc 0
VVC  vc 0 dc {vdd/2}

* -----------------------------------------------------------------------------
* Steady carrier through the limiter, test clock 0.3 V per side
* -----------------------------------------------------------------------------
* Both sources are 50 ohm per side. A positive delay makes the clock late.
VIP sp 0 dc 0.6 sin(0.6 {vin} {lo} 0 0 0)
VIN sn 0 dc 0.6 sin(0.6 {-vin} {lo} 0 0 0)
RIP sp in_p 50
RIN sn in_n 50
VTP tp 0 dc {vdd/2} sin({vdd/2} 0.3 {lo} 0 0 {-360*lo*delay})
VTN tn 0 dc {vdd/2} sin({vdd/2} -0.3 {lo} 0 0 {-360*lo*delay})
RTP tp tclk_p 50
RTN tn tclk_n 50

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------
XLIM  in_p in_n d_p d_n ib_lm vdd 0 limiter
XCKB  0 0 tclk_p tclk_n lo_sel ck_p ck_n ib_ck vddk 0 ckbuf
XCORE d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib_pd ib_cp vddc 0 pd_core
Cwire_d_p  d_p  0 12f    $ limiter to core
Cwire_d_n  d_n  0 12f
Cwire_ck_p ck_p 0 8f     $ clock buffer to core
Cwire_ck_n ck_n 0 8f
CLQP q_p 0 20f
CLQN q_n 0 20f

.option method=gear reltol=1e-4
.control
save ck_p ck_n xcore.x_p xcore.x_n xcore.y_p xcore.y_n xcore.err_p xcore.err_n
+ xcore.ref_p xcore.ref_n q_p q_n i(vvc) i(vddc) i(vddk)
foreach dly 0 76e-12 152e-12
  alterparam delay = $dly
  reset
  tran 1p 3.33n 0 2p
  let t0 = 1.5n
  let t1 = 3.33n
  let xd = v(xcore.x_p) - v(xcore.x_n)
  let yd = v(xcore.y_p) - v(xcore.y_n)
  let ed = v(xcore.err_p) - v(xcore.err_n)
  let ec = 0.5 * (v(xcore.err_p) + v(xcore.err_n))
  let rd = v(xcore.ref_p) - v(xcore.ref_n)
  let eon = ed gt 0
  let ron = rd gt 0

  meas tran ck_p_min min v(ck_p) from=$&t0 to=$&t1
  meas tran ck_p_max max v(ck_p) from=$&t0 to=$&t1
  meas tran ck_n_min min v(ck_n) from=$&t0 to=$&t1
  meas tran ck_n_max max v(ck_n) from=$&t0 to=$&t1
  meas tran x_min min xd from=$&t0 to=$&t1
  meas tran x_max max xd from=$&t0 to=$&t1
  meas tran y_min min yd from=$&t0 to=$&t1
  meas tran y_max max yd from=$&t0 to=$&t1
  meas tran err_min min ed from=$&t0 to=$&t1
  meas tran err_max max ed from=$&t0 to=$&t1
  meas tran err_cm avg ec from=$&t0 to=$&t1
  meas tran ref_min min rd from=$&t0 to=$&t1
  meas tran ref_max max rd from=$&t0 to=$&t1
  meas tran err_duty avg eon from=$&t0 to=$&t1
  meas tran ref_duty avg ron from=$&t0 to=$&t1

  * pump output into VC is the current out of VVC
  let ivc = i(vvc)
  meas tran inet avg ivc from=$&t0 to=$&t1

  * core supply, pump included
  let icore = -i(vddc)
  let ickb = -i(vddk)
  meas tran core_a avg icore from=$&t0 to=$&t1
  meas tran ckbuf_a avg ickb from=$&t0 to=$&t1

  let delay_ps = $dly * 1e12
  let inet_ua = 1e6 * inet
  let core_ma = 1e3 * core_a
  let ckbuf_ma = 1e3 * ckbuf_a
  print delay_ps err_duty ref_duty inet_ua core_ma ckbuf_ma
end
.endc
