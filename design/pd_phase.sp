* =============================================================================
* pd_phase.sp    Detector output against the carrier's phase
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param per=304.414p lag=55p shift=0
VDD  vdd 0 dc {vdd}
ICK  vdd ib_ck dc {0.5*iref}
IPD  vdd ib_pd dc {0.5*iref}
ICP  vdd ib_cp dc {0.5*iref}
IOB  vdd ib_ob dc {0.5*iref}
VSEL lo_sel 0 dc {vdd}
VT2  trim2 0 dc {vdd}
VT1  trim1 0 dc 0
VT0  trim0 0 dc 0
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
* Steady carrier, 50 ohm per side, 25 ps edges
* -----------------------------------------------------------------------------
* With shift=0 the carrier's edges fall midway between the clock edges at the
* latch pins. lag is the delay from the test clock to those pins, and shift
* moves the carrier earlier, as a late clock would.
VSQ  sq 0 pulse(-1 1 {lag-per/4-shift} 25p 25p {per/2-25p} {per})
BDP  dp 0 v={vdd-0.175+0.175*v(sq)}
BDN  dn 0 v={vdd-0.175-0.175*v(sq)}
RDP  dp d_p 50
RDN  dn d_n 50

* -----------------------------------------------------------------------------
* Core with its real fanout, output driver into 100 fF
* -----------------------------------------------------------------------------
* The REF diode is fed through an ammeter, so that the pump current can be
* given as a share of the mean REF current.
XCORE d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib_pd ib_cp vddr vdd 0 pd_core
VRS   vdd vddr 0
.include $ROOT/design/core_wires.sp
XOUT  q_p q_n out_p out_n ib_ob vdd 0 outbuf
CLOP  out_p 0 100f
CLON  out_n 0 100f

.option method=gear reltol=1e-4
.control
save xcore.x_p xcore.x_n xcore.err_p xcore.err_n xcore.ref_p xcore.ref_n vvc#branch vrs#branch

* -----------------------------------------------------------------------------
* Steady carrier stepped in 19 ps steps
* -----------------------------------------------------------------------------
* Trim code 4 and VC at VDD/2. Each step prints the pump current into VC over
* the last three periods, also as a share of the mean REF current, the share
* of that time for which ERR and REF are asserted, the range of X and ERR
* differential and the mean of REF's.
foreach sh -76e-12 -57e-12 -38e-12 -19e-12 0 19e-12 38e-12 57e-12 76e-12
  alterparam shift=$sh
  reset
  tran 0.5p 4n
  let xd = v(xcore.x_p) - v(xcore.x_n)
  let ed = v(xcore.err_p) - v(xcore.err_n)
  let rd = v(xcore.ref_p) - v(xcore.ref_n)
  let edig = ed gt 0
  let rdig = rd gt 0
  meas tran ivc avg vvc#branch from=3.0438n to=3.9571n
  meas tran iref avg vrs#branch from=3.0438n to=3.9571n
  meas tran err_on avg edig from=3.0438n to=3.9571n
  meas tran ref_on avg rdig from=3.0438n to=3.9571n
  meas tran x_min min xd from=3.0438n to=3.9571n
  meas tran x_max max xd from=3.0438n to=3.9571n
  meas tran err_min min ed from=3.0438n to=3.9571n
  meas tran err_max max ed from=3.0438n to=3.9571n
  meas tran ref_avg avg rd from=3.0438n to=3.9571n
  let shift_ps = 1e12 * $sh
  let net_ua = 1e6 * ivc
  let net_pct = 100 * ivc / iref
  print shift_ps net_ua net_pct err_on ref_on ref_avg
end
.endc
