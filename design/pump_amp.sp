* =============================================================================
* pump_amp.sp    Loop gain of the pump's replica amplifier
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and static drive
* -----------------------------------------------------------------------------
* REF asserted and ERR idle at CML levels. VC is held by a source, as the
* tester holds it through VTUNE and the loop holds it below its crossover.
Vdd    VDD   0     {vdd}
Ibias  VDD   IB    {0.5*iref}
Vref_p REF_P 0     {vdd}
Vref_n REF_N 0     {vdd-0.35}
Verr_p ERR_P 0     {vdd-0.35}
Verr_n ERR_N 0     {vdd}
Vtrim2 TR2   0     {vdd}
Vtrim1 TR1   0     0
Vtrim0 TR0   0     0
Vvc    VC    0     {vdd/2}

Xcp    ERR_P ERR_N REF_P REF_N TR2 TR1 TR0 VC IB VDD VDD 0 charge_pump

* -----------------------------------------------------------------------------
* Loop break at the amplifier inputs
* -----------------------------------------------------------------------------
* The input devices on R inside the pump are shrunk to nothing in the control
* block, and these copies take their place with their gates on RX. The
* inductor closes the loop at DC, so the operating point is the closed-loop
* one, and the capacitor injects the test signal above a few hertz. Breaking
* here keeps the Miller capacitor around the replica sink inside the loop.
XMn1x   xcp.up RX   xcp.ta 0    sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMp1x   xcp.dn RX   xcp.pt VDD  sg13_lv_pmos w=32u l=1u ng=4 as=5.44p ad=5.44p ps=36u pd=36u
Lbreak  xcp.r  RX   1e3
Cinject RX     INJ  1
Vinject INJ    0    dc 0 ac 1

.control
set failed = 0
alter @n.xcp.xmn1a.nsg13_lv_nmos[w] = 0.15u
alter @n.xcp.xmn1a.nsg13_lv_nmos[l] = 10u
alter @n.xcp.xmp1a.nsg13_lv_pmos[w] = 0.15u
alter @n.xcp.xmp1a.nsg13_lv_pmos[l] = 10u
op
let level = v(VDD)
let top = level - 0.3
let middle = level/2
set vtop = "$&top"
set vmid = "$&middle"
destroy

* -----------------------------------------------------------------------------
* Loop gain at both ends and the middle of the fine range
* -----------------------------------------------------------------------------
let index = 0
foreach vc 0.3 $vmid $vtop
  if index = 0
    set point = low
  end
  if index = 1
    set point = mid
  end
  if index = 2
    set point = high
  end
  alter Vvc dc=$vc
  op
  set opplot = $curplot
  let offset_mv = (v(xcp.r) - v(VC))*1e3
  echo "amp_offset_mv_$point = $&offset_mv"
  setplot const
  let index = index + 1
  destroy $opplot

  ac dec 40 1k 20G
  let gain = -v(xcp.r)/v(RX)
  let gain_db = db(gain)
  let phase = cph(gain)*180/pi
  let dc_db = gain_db[0]
  let dc_real = real(gain[0])
  let dc_phase = phase[0]
  let lag_curve = phase - dc_phase

* Gain and phase fall monotonically over the sweep, so the number of points
* above each threshold gives the crossing, found by linear interpolation.
  let npoint = length(gain_db)
  let count = mean(gain_db gt 0)*npoint
  let count180 = mean(lag_curve gt -180)*npoint
  if count < 1 or count > npoint - 1 or count180 < 1 or count180 > npoint - 1
    echo "ERROR: no unity-gain or -180 degree crossing at $point"
    quit 1
  end
  let fraction = gain_db[count-1]/(gain_db[count-1] - gain_db[count])
  let ugf_hz = frequency[count-1] + fraction*(frequency[count] - frequency[count-1])
  let lag = lag_curve[count-1] + fraction*(lag_curve[count] - lag_curve[count-1])
  let margin = 180 + real(lag)
  let fraction = (lag_curve[count180-1] + 180)/(lag_curve[count180-1] - lag_curve[count180])
  let gain_180_db = gain_db[count180-1] + fraction*(gain_db[count180] - gain_db[count180-1])
  let gain_margin = -real(gain_180_db)
  let gain_mhz = real(ugf_hz)/1e6
  echo "amp_dc_gain_db_$point = $&dc_db"
  echo "amp_ugf_mhz_$point = $&gain_mhz"
  echo "amp_pm_deg_$point = $&margin"
  echo "amp_gm_db_$point = $&gain_margin"
  if dc_real < 0
    echo "ERROR: replica loop feedback is positive at $point"
    set failed = 1
  end
  if dc_db < 20 or margin < 45 or gain_margin < 10
    echo "ERROR: replica loop gain or margin short at $point"
    set failed = 1
  end
  wrdata loop_{$point}.dat gain_db phase
  destroy
end

if $failed = 1
  echo "ERROR: pump_amp failed"
  quit 1
end
.endc
