* =============================================================================
* latch.sp    Latch delays and node time constant
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param per=304.414p
VDD  vdd 0 dc {vdd}
ICK  vdd ib_ck dc {0.5*iref}
IPD  vdd ib_pd dc {0.5*iref}
XMB  ib_pd ib_pd 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VSEL lo_sel 0 dc {vdd}

* -----------------------------------------------------------------------------
* Test clock, 50 ohm per side
* -----------------------------------------------------------------------------
VTP tp 0 pulse(0.2 1.0 0 25p 25p {per/2-25p} {per})
VTN tn 0 pulse(1.0 0.2 0 25p 25p {per/2-25p} {per})
RTP tp tclk_p 50
RTN tn tclk_n 50
XCKB 0 0 tclk_p tclk_n lo_sel ck_p ck_n ib_ck vdd 0 ckbuf

* -----------------------------------------------------------------------------
* Data, 50 ohm per side, 25 ps edges
* -----------------------------------------------------------------------------
* Edges 1 and 4 fall in the closed phase (clock-to-output), 2 and 3 in the
* open phase (data-to-output). The clock buffer delay is near 45 ps.
.param hi={vdd} lo={vdd-0.35} t1={10.75*per+30p} t2={12.25*per+30p}
.param t3={14.25*per+30p} t4={16.75*per+30p} ts={18.25*per+30p}
VDP dp 0 pwl(0 {lo} {t1} {lo} {t1+25p} {hi} {t2} {hi} {t2+25p} {lo} {t3} {lo} {t3+25p} {hi} {t4} {hi} {t4+25p} {lo})
VDN dn 0 pwl(0 {hi} {t1} {hi} {t1+25p} {lo} {t2} {lo} {t2+25p} {hi} {t3} {hi} {t3+25p} {lo} {t4} {lo} {t4+25p} {hi})
RDP dp d_p 50
RDN dn d_n 50

* -----------------------------------------------------------------------------
* Latch under test and its fanout
* -----------------------------------------------------------------------------
XDUT d_p d_n ck_p ck_n x_p x_n ib_pd vdd 0 cml_latch
XRET x_p x_n ck_n ck_p r_p r_n ib_pd vdd 0 cml_latch
XMUX hi_p hi_n x_p x_n ck_p ck_n q_p q_n ib_pd vdd 0 cml_mux
XXOR hi_p hi_n x_p x_n e_p e_n ib_pd vdd 0 cml_xor
Cwire_x_p x_p 0 10f
Cwire_x_n x_n 0 10f
VHP hi_p 0 dc {vdd}
VHN hi_n 0 dc {vdd-0.35}

* A fast differential current step in the open phase, with the data pair at
* rest, shows the output node alone. Its 20-80 % time over ln 4 is tau.
ITP x_p 0 pulse(0 200u {ts} 1p 1p 120p 10n)
ITN 0 x_n pulse(0 200u {ts} 1p 1p 120p 10n)

* remaining clock loads of the core
XLD1 hi_p hi_n ck_n ck_p l1_p l1_n ib_pd vdd 0 cml_latch
XLD2 hi_p hi_n ck_p ck_n l2_p l2_n ib_pd vdd 0 cml_latch
Cwire_ck_p ck_p 0 20f
Cwire_ck_n ck_n 0 20f

.ic v(x_p)={vdd-0.35} v(x_n)={vdd}

.option method=gear reltol=1e-4
.control
save ck_p ck_n d_p d_n x_p x_n @itp[current]
tran 0.5p 5.8n
let ckd = v(ck_p) - v(ck_n)
let dd  = v(d_p) - v(d_n)
let xd  = v(x_p) - v(x_n)

* clock-to-output, one edge of each polarity
meas tran tc1 when ckd=0 rise=1 from=3.3n
meas tran tq1 when xd=0 rise=1 from=3.3n
meas tran tc4 when ckd=0 rise=1 from=5.2n
meas tran tq4 when xd=0 fall=1 from=5.2n

* data-to-output
meas tran td2 when dd=0 fall=1 from=3.7n
meas tran tq2 when xd=0 fall=1 from=3.7n
meas tran td3 when dd=0 rise=1 from=4.3n
meas tran tq3 when xd=0 rise=1 from=4.3n

* output swing in the open phase
meas tran xhi max xd from=3.6n to=3.9n
meas tran xlo min xd from=3.9n to=4.2n

* node response to the current step
let istep = @itp[current]
meas tran ts when istep=100u rise=1
let tsa = ts - 1p
let tsb = ts + 100p
meas tran v0 find xd at=$&tsa
meas tran v1 find xd at=$&tsb
let x20 = v0 + 0.2 * (v1 - v0)
let x80 = v0 + 0.8 * (v1 - v0)
meas tran t20 when xd=$&x20 cross=1 from=$&ts
meas tran t80 when xd=$&x80 cross=1 from=$&ts

let tcq_ps   = 0.5e12 * (tq1 - tc1 + tq4 - tc4)
let tdq_ps   = 0.5e12 * (tq2 - td2 + tq3 - td3)
let delta_ps = tcq_ps - tdq_ps
let tau_ps   = 1e12 * (t80 - t20) / ln(4)
let swing_mv = 0.5e3 * (xhi - xlo)
print tcq_ps tdq_ps delta_ps tau_ps swing_mv
.endc
