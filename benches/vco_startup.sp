* =============================================================================
* vco_startup.sp    VCO start-up from a supply ramp
* =============================================================================

.include $ROOT/benches/coil.spice

* -----------------------------------------------------------------------------
* Supply, reference and controls
* -----------------------------------------------------------------------------
Vdd     VDD   0     pwl(0 0 1n {vdd})
Iref    VDD   IREF  {iref}
Vfine   VC    0     {vdd/2}
Vcode   CODE  0     pwl(0 0 1n {vdd})
Vtclk   TCLK  0     pwl(0 0 1n {vdd})

* -----------------------------------------------------------------------------
* Circuit
* -----------------------------------------------------------------------------
Xbias   IREF IB_LIM IB_CKB IB_PD IB_CP IB_VCO IB_OUT VDD 0 bias
Xvco    LC_P LC_N VC CODE CODE CODE CODE 0 IB_VCO VDD 0 vco
Xckbuf  LC_P LC_N TCLK TCLK 0 CK_P CK_N CKT IB_CKB VDD 0 ckbuf
* CKT stands for pd_core's clock replica: 2.0 mA in, held 0.35 V below VDD
RCKT    VDD CKT 175
Xcoil   LC_P LC_N VDD coil

* unused bias outputs
Vlim    IB_LIM 0 0
Vpd     IB_PD  0 0
Vcp     IB_CP  0 0
Vout    IB_OUT 0 0

* About 1 fC across the tank, a 1 mV differential imbalance at t = 0.
Ikick   LC_N  LC_P  pulse(0 10u 0 10p 10p 80p 1)

.option method=gear reltol=1e-4

.control
save LC_P LC_N
set failed = 0
tran 2p 25n 0 2p
let tank = abs(v(LC_P) - v(LC_N))

* -----------------------------------------------------------------------------
* Envelope in 0.4 ns windows
* -----------------------------------------------------------------------------
* Each window holds at least one whole cycle, so its peak is the envelope.
let count = 62
let peak = vector(62)*0
let index = 0
while index < count
  let start = index*0.4n
  let stop = start + 0.4n
  set from = "$&start"
  set to = "$&stop"
  let pk = -1
  meas tran pk max tank from=$from to=$to
  if pk < 0
    echo "ERROR: envelope window $&index not measured"
    set failed = 1
  end
  let peak[index] = pk
  let index = index + 1
end

* -----------------------------------------------------------------------------
* Final amplitude and settling
* -----------------------------------------------------------------------------
* The last eight windows must agree within 3 %. A tank that has not started or
* settled by then is reported at the record length, a lower bound that fails.
set unsettled = 0
let final = mean(peak[54,61])
if final < 0.05
  echo "tank did not start within the record"
  set unsettled = 1
else
  let ripple = (vecmax(peak[54,61]) - vecmin(peak[54,61]))/final
  if ripple > 0.03
    echo "amplitude still moving at the end of the record"
    set unsettled = 1
  end
end

let last = -1
let index = 0
while index < count
  if peak[index] < 0.9*final or peak[index] > 1.1*final
    let last = index
  end
  let index = index + 1
end
let settle = (last + 1)*0.4
if $unsettled = 1
  let settle = count*0.4
end

if $failed = 1
  echo "ERROR: vco_startup failed"
  quit 1
end
echo "final_amplitude_v = $&final"
echo "settle_ns = $&settle"
.endc
