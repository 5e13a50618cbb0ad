* =============================================================================
* latch.sp    Latch delays, node time constant and gate swings
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param per=304.414p lag=55p carrier=0 shift=0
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
* Data, 300 ohm per side, 25 ps edges
* -----------------------------------------------------------------------------
* The source stands for the last limiter stage, whose load resistor sets its
* output resistance. With carrier=0, edges 1 and 4 fall in the closed phase of
* L1 (clock-to-output) and 2 and 3 in its open phase (data-to-output). With
* carrier=1 a steady carrier with its edges midway between clock edges gives X
* and Y their 25 % duty pulses. lag is the delay from the test clock to the
* latch clock pins, and shift moves the carrier earlier, as a late clock would.
.param t1={10.75*per+lag} t2={12.25*per+lag} t3={14.25*per+lag} t4={16.75*per+lag}
.param ts={18.25*per+lag}
VPAT pat 0 pwl(0 -1 {t1} -1 {t1+25p} 1 {t2} 1 {t2+25p} -1 {t3} -1 {t3+25p} 1 {t4} 1 {t4+25p} -1)
VSQ  sq 0 pulse(-1 1 {lag-per/4-shift} 25p 25p {per/2-25p} {per})
BDP  dp 0 v={vdd-0.175+0.175*(carrier*v(sq)+(1-carrier)*v(pat))}
BDN  dn 0 v={vdd-0.175-0.175*(carrier*v(sq)+(1-carrier)*v(pat))}
RDP  dp d_p 300
RDN  dn d_n 300

* -----------------------------------------------------------------------------
* Core with its real fanout, output driver into 100 fF
* -----------------------------------------------------------------------------
XCORE d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib_pd ib_cp vdd vdd 0 pd_core
XOUT  q_p q_n out_p out_n ib_ob vdd 0 outbuf
CLOP  out_p 0 100f
CLON  out_n 0 100f
.include $ROOT/design/core_wires.sp

* A fast differential current step into X in the open phase, with the data at
* rest, shows the output node alone. Its 20-80 % time over ln 4 is tau.
ITP xcore.x_p 0 pulse(0 200u {ts} 1p 1p 120p 10n)
ITN 0 xcore.x_n pulse(0 200u {ts} 1p 1p 120p 10n)

.option method=gear reltol=1e-4
.control
save ck_p ck_n d_p d_n xcore.x_p xcore.x_n xcore.y_p xcore.y_n
+ xcore.x3_p xcore.x3_n xcore.y4_p xcore.y4_n q_p q_n out_p out_n
+ xcore.err_p xcore.err_n xcore.ref_p xcore.ref_n @itp[current]

* -----------------------------------------------------------------------------
* Delays and node time constant
* -----------------------------------------------------------------------------
* edge times of the data, as in the .param lines above
let per = 304.414e-12
let lag = 67e-12
let w1 = 10.65 * per + lag
let w2 = 12.15 * per + lag
let w3 = 14.15 * per + lag
let w4 = 16.65 * per + lag

tran 0.5p 6.2n
let ckd = v(ck_p) - v(ck_n)
let dd  = v(d_p) - v(d_n)
let xd  = v(xcore.x_p) - v(xcore.x_n)

* clock-to-output, one edge of each polarity
meas tran tc1 when ckd=0 rise=1 from=$&w1
meas tran tq1 when xd=0 rise=1 from=$&w1
meas tran tc4 when ckd=0 rise=1 from=$&w4
meas tran tq4 when xd=0 fall=1 from=$&w4

* data-to-output
meas tran td2 when dd=0 fall=1 from=$&w2
meas tran tq2 when xd=0 fall=1 from=$&w2
meas tran td3 when dd=0 rise=1 from=$&w3
meas tran tq3 when xd=0 rise=1 from=$&w3

* node response to the current step
let istep = @itp[current]
meas tran tstep when istep=100u rise=1
let tsa = tstep - 1p
let tsb = tstep + 100p
meas tran v0 find xd at=$&tsa
meas tran v1 find xd at=$&tsb
let x20 = v0 + 0.2 * (v1 - v0)
let x80 = v0 + 0.8 * (v1 - v0)
meas tran t20 when xd=$&x20 cross=1 from=$&tstep
meas tran t80 when xd=$&x80 cross=1 from=$&tstep

* single-ended swing of every gate output while the data moves
meas tran xh max v(xcore.x_p) from=3n to=5.5n
meas tran xl min v(xcore.x_p) from=3n to=5.5n
meas tran yh max v(xcore.y_p) from=3n to=5.5n
meas tran yl min v(xcore.y_p) from=3n to=5.5n
meas tran x3h max v(xcore.x3_p) from=3n to=5.5n
meas tran x3l min v(xcore.x3_p) from=3n to=5.5n
meas tran y4h max v(xcore.y4_p) from=3n to=5.5n
meas tran y4l min v(xcore.y4_p) from=3n to=5.5n
meas tran qh max v(q_p) from=3n to=5.5n
meas tran ql min v(q_p) from=3n to=5.5n
meas tran eh max v(xcore.err_p) from=3n to=5.5n
meas tran el min v(xcore.err_p) from=3n to=5.5n
meas tran rh max v(xcore.ref_p) from=3n to=5.5n
meas tran rl min v(xcore.ref_p) from=3n to=5.5n
meas tran oh max v(out_p) from=3n to=5.5n
meas tran ol min v(out_p) from=3n to=5.5n

let tcq_ps   = 0.5e12 * (tq1 - tc1 + tq4 - tc4)
let tdq_ps   = 0.5e12 * (tq2 - td2 + tq3 - td3)
let delta_ps = tcq_ps - tdq_ps
let tau_ps   = 1e12 * (t80 - t20) / ln(4)
print tcq_ps tdq_ps delta_ps tau_ps

let x_swing_mv   = 1e3 * (xh - xl)
let y_swing_mv   = 1e3 * (yh - yl)
let x3_swing_mv  = 1e3 * (x3h - x3l)
let y4_swing_mv  = 1e3 * (y4h - y4l)
let q_swing_mv   = 1e3 * (qh - ql)
let out_swing_mv = 1e3 * (oh - ol)
print x_swing_mv y_swing_mv x3_swing_mv y4_swing_mv q_swing_mv out_swing_mv

* -----------------------------------------------------------------------------
* Settled swings and edges in the data run
* -----------------------------------------------------------------------------
* Every node has been at rest for 2 ns at w1, so twice its differential level
* there is its full settled swing. The XORs are symmetric, so this holds for
* ERR and REF too, although only their deasserted state settles here.
let vd_ck  = ckd
let vd_d   = dd
let vd_x   = xd
let vd_y   = v(xcore.y_p) - v(xcore.y_n)
let vd_x3  = v(xcore.x3_p) - v(xcore.x3_n)
let vd_y4  = v(xcore.y4_p) - v(xcore.y4_n)
let vd_err = v(xcore.err_p) - v(xcore.err_n)
let vd_ref = v(xcore.ref_p) - v(xcore.ref_n)
let vd_q   = v(q_p) - v(q_n)
meas tran xw1 find vd_x at=$&w1
meas tran xw2 find vd_x at=$&w2
meas tran yw1 find vd_y at=$&w1
meas tran yw2 find vd_y at=$&w2
meas tran ew1 find vd_err at=$&w1
let x_settled_swing_mv   = 1e3 * abs(xw2 - xw1)
let y_settled_swing_mv   = 1e3 * abs(yw2 - yw1)
let err_settled_swing_mv = 2e3 * abs(ew1)
print x_settled_swing_mv y_settled_swing_mv err_settled_swing_mv
set x_full   = "$&x_settled_swing_mv"
set y_full   = "$&y_settled_swing_mv"
set err_full = "$&err_settled_swing_mv"

* Edge: 10-90 % of the excursion between the extremes of the window, rising
* and falling, the slower one printed in ps. Between w1 and w3 the data moves
* twice, so every node makes at least one edge each way. Q and REF toggle
* there without settling, so theirs are edges of 76 ps and 152 ps pulses.
set edge = _edge_data_ps
foreach name ck d x y x3 y4 ref q
  let sig = vd_$name
  meas tran lo min sig from=$&w1 to=$&w3
  meas tran hi max sig from=$&w1 to=$&w3
  let l10 = lo + 0.1 * (hi - lo)
  let l90 = lo + 0.9 * (hi - lo)
  meas tran r10 when sig=$&l10 rise=1 from=$&w1
  meas tran r90 when sig=$&l90 rise=1 from=$&r10
  meas tran f90 when sig=$&l90 fall=1 from=$&w1
  meas tran f10 when sig=$&l10 fall=1 from=$&f90
  let er = r90 - r10
  let ef = f10 - f90
  let $name$edge = 0.5e12 * (er + ef + abs(er - ef))
end
print ck_edge_data_ps d_edge_data_ps x_edge_data_ps y_edge_data_ps x3_edge_data_ps
+ y4_edge_data_ps ref_edge_data_ps q_edge_data_ps

* low levels of ERR and REF, kept for the runs below
set err_low = "$&el"
set ref_low = "$&rl"

* -----------------------------------------------------------------------------
* Steady carrier: pulse widths at the XOR pins
* -----------------------------------------------------------------------------
alterparam carrier=1
reset
tran 0.5p 4n
let ckd = v(ck_p) - v(ck_n)
let dd  = v(d_p) - v(d_n)
let xd  = v(xcore.x_p) - v(xcore.x_n)
let yd  = v(xcore.y_p) - v(xcore.y_n)
let ed  = v(xcore.err_p) - v(xcore.err_n)
let rd  = v(xcore.ref_p) - v(xcore.ref_n)

* phase of the clock at the latch pins from midway, positive when late
meas tran tck when ckd=0 rise=1 from=3n
meas tran tdd when dd=0 cross=LAST from=2.5n to=$&tck

* short pulses of X and Y over the last two periods, at the differential zero
meas tran xs when xd=0 fall=LAST from=3.2n to=3.7n
meas tran xe when xd=0 rise=1 from=$&xs
meas tran ys when yd=0 fall=LAST from=3.2n to=3.7n
meas tran ye when yd=0 rise=1 from=$&ys
meas tran xa when xd=0 rise=LAST from=3.2n to=3.7n
meas tran xb when xd=0 fall=1 from=$&xa
meas tran ya when yd=0 rise=LAST from=3.2n to=3.7n
meas tran yb when yd=0 fall=1 from=$&ya
let errdig = ed gt 0
let refdig = rd gt 0
meas tran errd avg errdig from=2.78234n to=4n
meas tran refd avg refdig from=2.78234n to=4n

let phase_ps = 1e12 * (tck - tdd) - 76.1035
let x_low_ps  = 1e12 * (xe - xs)
let x_high_ps = 1e12 * (xb - xa)
let y_low_ps  = 1e12 * (ye - ys)
let y_high_ps = 1e12 * (yb - ya)
let err_duty_pct = 100 * errd
let ref_duty_pct = 100 * refd
print phase_ps x_low_ps x_high_ps y_low_ps y_high_ps err_duty_pct ref_duty_pct

* Pulse fraction: the excursion of a node over one period, from the settled
* level it leaves to the crest of its short pulse, over its full settled swing
* from the data run. X and Y are read at the XOR pins, ERR at the pump pins.
* ERR's crest is its highest asserted differential level.
let vd_ck  = ckd
let vd_d   = dd
let vd_x   = xd
let vd_y   = yd
let vd_err = ed
let wa = 3.5e-9
let wb = wa + 304.414e-12
meas tran xmax max xd from=$&wa to=$&wb
meas tran xmin min xd from=$&wa to=$&wb
meas tran ymax max yd from=$&wa to=$&wb
meas tran ymin min yd from=$&wa to=$&wb
meas tran emax max ed from=$&wa to=$&wb
meas tran emin min ed from=$&wa to=$&wb
let x_pulse_fraction   = 1e3 * (xmax - xmin) / $x_full
let y_pulse_fraction   = 1e3 * (ymax - ymin) / $y_full
let err_pulse_fraction = 1e3 * (emax - emin) / $err_full
let err_crest_mv       = 1e3 * emax
print x_pulse_fraction y_pulse_fraction err_pulse_fraction err_crest_mv

* Q holds one level with a steady carrier, apart from the select glitches
let qd = v(q_p) - v(q_n)
meas tran qmax max qd from=$&wa to=$&wb
meas tran qmin min qd from=$&wa to=$&wb
let q_settled_swing_mv = 1e3 * 0.5 * (abs(qmax) + abs(qmin) + abs(abs(qmax) - abs(qmin)))
let q_glitch_mv        = 1e3 * (qmax - qmin)
print q_settled_swing_mv q_glitch_mv

set edge = _edge_ps
let wa = 3.2e-9
let wb = wa + 608.828e-12
foreach name ck d x y err
  let sig = vd_$name
  meas tran lo min sig from=$&wa to=$&wb
  meas tran hi max sig from=$&wa to=$&wb
  let l10 = lo + 0.1 * (hi - lo)
  let l90 = lo + 0.9 * (hi - lo)
  meas tran r10 when sig=$&l10 rise=1 from=$&wa
  meas tran r90 when sig=$&l90 rise=1 from=$&r10
  meas tran f90 when sig=$&l90 fall=1 from=$&wa
  meas tran f10 when sig=$&l10 fall=1 from=$&f90
  let er = r90 - r10
  let ef = f10 - f90
  let $name$edge = 0.5e12 * (er + ef + abs(er - ef))
end
print ck_edge_ps d_edge_ps x_edge_ps y_edge_ps err_edge_ps

* REF stays asserted here, so its high level is settled
meas tran rch min v(xcore.ref_p) from=3n to=4n
let ref_high_v   = rch
let ref_swing_mv = 1e3 * (rch - $ref_low)
print ref_high_v ref_swing_mv

* -----------------------------------------------------------------------------
* Clock 50 ps late: ERR asserted for most of each period
* -----------------------------------------------------------------------------
alterparam shift=50p
reset
tran 0.5p 4n
meas tran ech max v(xcore.err_p) from=3n to=4n
let err_high_v   = ech
let err_swing_mv = 1e3 * (ech - $err_low)
print err_high_v err_swing_mv
.endc
