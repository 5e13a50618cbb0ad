* =============================================================================
* vco_tune.sp    VCO coarse bank and fine tuning
* =============================================================================

.include $ROOT/benches/coil.spice

* -----------------------------------------------------------------------------
* Supplies and controls
* -----------------------------------------------------------------------------
Vdd    VDD  0    {vdd}
Ibias  VDD  IB   {0.5*iref}
Vfine  VC   0    {vdd/2}
Vbit3  C3   0    0
Vbit2  C2   0    0
Vbit1  C1   0    0
Vbit0  C0   0    0

* -----------------------------------------------------------------------------
* Oscillator, coil and load
* -----------------------------------------------------------------------------
Xcoil  LC_P LC_N VDD coil
Xvco   LC_P LC_N VC C3 C2 C1 C0 0 IB VDD 0 vco
* stand-in for the clock buffer input
Cload_p LC_P 0 30f
Cload_n LC_N 0 30f

* A short kick starts the tank, so each run settles in a few nanoseconds.
Ikick  LC_N LC_P pulse(0 0.5m 0.1n 20p 20p 100p 1)

.option method=gear reltol=1e-4

.control
save VDD LC_P LC_N VC i(Vfine)
set failed = 0
op
let level = v(VDD)
set vs = "$&level"
destroy
setplot const
let supply = $vs
let mid = supply/2
set vmid = "$&mid"
let freq = vector(16)*0
let fine = vector(5)*0
let fine_vc = vector(5)*0

* -----------------------------------------------------------------------------
* Frequency against code
* -----------------------------------------------------------------------------
* The frequency is taken from eight periods of the differential
* tank voltage after 6 ns.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  foreach k 0 1 2 3
    let bit = floor(value/2^$k) - 2*floor(value/2^($k+1))
    if bit > 0.5
      alter Vbit$k dc=$vs
    else
      alter Vbit$k dc=0
    end
  end
  tran 2p 10n 0 2p
  let vd = v(LC_P) - v(LC_N)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 from=6n
  meas tran tb when vd=0 rise=9 from=6n
  if ta < 0 or tb <= ta
    echo "ERROR: no oscillation at code $code"
    set failed = 1
  else
    let freq[$code] = 8/(tb - ta)
  end
  let ghz = freq[$code]/1e9
  echo "freq_ghz_$code = $&ghz"
  destroy
end

* -----------------------------------------------------------------------------
* Coarse span and step
* -----------------------------------------------------------------------------
let target = 3.285e9
let span = (freq[0] - freq[15])/1e6
let largest = 0
let chosen = 0
let best = 1e12
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let next = $code + 1
  let step = freq[$code] - freq[next]
  if step <= 0
    echo "ERROR: coarse bank not monotonic at code $code"
    set failed = 1
  end
  if abs(freq[$code] - target) <= 0.2e9 and abs(freq[next] - target) <= 0.2e9 and step > largest
    let largest = step
  end
end
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if abs(freq[$code] - target) < best
    let best = abs(freq[$code] - target)
    let chosen = $code
  end
end
let largest_step_mhz = largest/1e6
echo "span_mhz = $&span"
echo "largest_step_mhz = $&largest_step_mhz"
echo "chosen_code = $&chosen"

* -----------------------------------------------------------------------------
* Fine range at the chosen code
* -----------------------------------------------------------------------------
set chosen = "$&chosen"
foreach k 0 1 2 3
  let bit = floor(chosen/2^$k) - 2*floor(chosen/2^($k+1))
  if bit > 0.5
    alter Vbit$k dc=$vs
  else
    alter Vbit$k dc=0
  end
end

let fine_vc[0] = 0.3
let fine_vc[1] = mid - 0.05
let fine_vc[2] = mid
let fine_vc[3] = mid + 0.05
let fine_vc[4] = supply - 0.3
foreach point 0 1 2 3 4
  let level = fine_vc[$point]
  set level = "$&level"
  alter Vfine dc=$level
  tran 2p 10n 0 2p
  let vd = v(LC_P) - v(LC_N)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 from=6n
  meas tran tb when vd=0 rise=9 from=6n
  if ta < 0 or tb <= ta
    echo "ERROR: no oscillation at VC = $level"
    set failed = 1
  else
    let fine[$point] = 8/(tb - ta)
  end
  destroy
end

let below_mhz = (fine[2] - fine[0])/1e6
let above_mhz = (fine[4] - fine[2])/1e6
let kvco_mhz_per_v = (fine[3] - fine[1])/0.1/1e6
let fine_mid_ghz = fine[2]/1e9
let top_ghz = freq[0]/1e9
let bottom_ghz = freq[15]/1e9
echo "top_ghz = $&top_ghz"
echo "bottom_ghz = $&bottom_ghz"
echo "fine_mid_ghz = $&fine_mid_ghz"
echo "fine_below_mhz = $&below_mhz"
echo "fine_above_mhz = $&above_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"

* -----------------------------------------------------------------------------
* Fine-control capacitance while oscillating
* -----------------------------------------------------------------------------
* VC ramps by 20 mV in 2 ns after the tank settles. The charge drawn over a
* whole number of cycles, less the flat-line leakage, gives the capacitance.
let raised = mid + 0.02
set vraised = "$&raised"
alter Vfine pwl = [ 0 $vmid 7n $vmid 9n $vraised 12n $vraised ]
tran 2p 12n 0 2p
let vd = v(LC_P) - v(LC_N)
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when vd=0 rise=1 from=4.5n
meas tran t2 when vd=0 rise=5 from=4.5n
meas tran t3 when vd=0 rise=1 from=7.2n
meas tran t4 when vd=0 rise=5 from=7.2n
if t1 < 0 or t2 <= t1 or t3 < 0 or t4 <= t3 or t4 > 9n
  echo "ERROR: capacitance windows not found"
  set failed = 1
else
  meas tran leak avg i(Vfine) from=t1 to=t2
  meas tran ramp avg i(Vfine) from=t3 to=t4
  let cvc_pf = -(ramp - leak)/(0.02/2n)*1e12
  let leak_ua = leak*1e6
  meas tran vc_start find v(VC) at=6n
  meas tran vc_end find v(VC) at=11n
  let vc_step_mv = (vc_end - vc_start)*1e3
  echo "vc_step_mv = $&vc_step_mv"
  echo "vc_cap_pf = $&cvc_pf"
  echo "vc_leak_ua = $&leak_ua"
end

if $failed = 1
  echo "ERROR: vco_tune failed"
  quit 1
end
.endc
