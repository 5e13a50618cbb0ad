* =============================================================================
* pump_compliance.sp    charge pump currents at the fine-range ends
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and static drive
* -----------------------------------------------------------------------------
* CML levels are VDD and VDD - 0.3 V. One pump copy a state and fine voltage,
* so a single operating point gives every current. The pump is a sub-block of
* the listed cell pd_core, so its file is included here.
.include $ROOT/cells/charge_pump.spice
Vdd     vdd    0   {vdd}
Vhigh   cml_h  0   {vdd}
Vlow    cml_l  0   {vdd-0.3}
Vtrim   trim2  0   {vdd}

Vref_l  vc_rl  0   0.3
Vref_m  vc_rm  0   {vdd/2}
Vref_h  vc_rh  0   {vdd-0.3}
Verr_m  vc_em  0   {vdd/2}
Verr_h  vc_eh  0   {vdd-0.3}

* -----------------------------------------------------------------------------
* REF asserted alone, then ERR asserted with REF
* -----------------------------------------------------------------------------
* REF reaches VC as a static sink, so the ERR source current is the rise of
* the net current when ERR is asserted beside REF at the same VC.
Iref_l  vdd ib_rl {0.5*iref}
Iref_m  vdd ib_rm {0.5*iref}
Iref_h  vdd ib_rh {0.5*iref}
Ierr_m  vdd ib_em {0.5*iref}
Ierr_h  vdd ib_eh {0.5*iref}
Xref_l  cml_l cml_h cml_h cml_l trim2 0 0 vc_rl ib_rl vdd vdd 0 charge_pump
Xref_m  cml_l cml_h cml_h cml_l trim2 0 0 vc_rm ib_rm vdd vdd 0 charge_pump
Xref_h  cml_l cml_h cml_h cml_l trim2 0 0 vc_rh ib_rh vdd vdd 0 charge_pump
Xerr_m  cml_h cml_l cml_h cml_l trim2 0 0 vc_em ib_em vdd vdd 0 charge_pump
Xerr_h  cml_h cml_l cml_h cml_l trim2 0 0 vc_eh ib_eh vdd vdd 0 charge_pump

.control
op
* REF sinks from VC, so its current leaves through the source's minus side
let ref_low = -i(Vref_l)
let ref_middle = -i(Vref_m)
let ref_high = -i(Vref_h)
let err_middle = i(Verr_m) + ref_middle
let err_high = i(Verr_h) + ref_high
if ref_middle <= 0 or err_middle <= 0
  echo "ERROR: pump currents have the wrong sign"
  quit 1
end
let ref_ua = 1e6*ref_middle
let err_ua = 1e6*err_middle
let ref_low_pct = 100*ref_low/ref_middle
let err_high_pct = 100*err_high/err_middle
echo "ref_ua = $&ref_ua"
echo "err_ua = $&err_ua"
echo "ref_low_pct = $&ref_low_pct"
echo "err_high_pct = $&err_high_pct"
.endc
