* =============================================================================
* ck_level.sp    Clock high level and swing over temperature
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
.param per=304.414p
VDD  vdd 0 dc {vdd}
ICK  vdd ib_ck dc {0.5*iref}
IPD  vdd ib_pd dc {0.5*iref}
ICP  vdd ib_cp dc {0.5*iref}
VSEL lo_sel 0 dc {vdd}
VT2  trim2 0 dc {vdd}
VT1  trim1 0 dc 0
VT0  trim0 0 dc 0
VVC  vc 0 dc {vdd/2}

* -----------------------------------------------------------------------------
* Test clock, 50 ohm per side, and data at rest
* -----------------------------------------------------------------------------
VTP tp 0 pulse(0.2 1.0 0 25p 25p {per/2-25p} {per})
VTN tn 0 pulse(1.0 0.2 0 25p 25p {per/2-25p} {per})
RTP tp tclk_p 50
RTN tn tclk_n 50
XCKB 0 0 tclk_p tclk_n lo_sel ck_p ck_n ib_ck vdd 0 ckbuf
VDP  d_p 0 dc {vdd}
VDN  d_n 0 dc {vdd-0.35}

* -----------------------------------------------------------------------------
* Core as the clock's load
* -----------------------------------------------------------------------------
XCORE d_p d_n ck_p ck_n trim2 trim1 trim0 vc q_p q_n ib_pd ib_cp vdd vdd 0 pd_core
.include $ROOT/design/core_wires.sp

.option method=gear reltol=1e-4
.control
save ck_p ck_n xckb.cktop vdd

* -----------------------------------------------------------------------------
* Both temperature ends and 27 C
* -----------------------------------------------------------------------------
* level under VDD, swing and top-node drop
foreach t -40 27 105
  option temp=$t
  tran 0.5p 3n
  meas tran ckh max v(ck_p) from=2n to=3n
  meas tran ckl min v(ck_p) from=2n to=3n
  meas tran top avg v(xckb.cktop) from=2n to=3n
  meas tran supply avg v(vdd) from=2n to=3n
  let temp_c = $t
  let ck_level_mv = 1e3 * (supply - ckh)
  let ck_swing_mv = 1e3 * (ckh - ckl)
  let top_drop_mv = 1e3 * (supply - top)
  print temp_c ck_level_mv ck_swing_mv top_drop_mv
end
.endc
