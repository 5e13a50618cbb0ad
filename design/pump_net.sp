* =============================================================================
* pump_net.sp    Charge pump admittance on the fine-control net
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and static drive
* -----------------------------------------------------------------------------
* REF asserted and ERR split evenly, so the mirror carries about I_R, its
* mean in lock. VC is held at VDD/2 and carries the AC test voltage.
Vdd    VDD   0     {vdd}
Ibias  VDD   IB    {0.5*iref}
Vref_p REF_P 0     {vdd}
Vref_n REF_N 0     {vdd-0.35}
Verr_p ERR_P 0     {vdd-0.175}
Verr_n ERR_N 0     {vdd-0.175}
Vtrim2 TR2   0     {vdd}
Vtrim1 TR1   0     0
Vtrim0 TR0   0     0
Vvc    VC    0     dc {vdd/2} ac 1 pwl(0 {vdd/2} 2n {vdd/2} 4n {vdd/2-0.04})

Xcp    ERR_P ERR_N REF_P REF_N TR2 TR1 TR0 VC IB VDD VDD 0 charge_pump

* a current into the amplifier's output, for the sink gate's low-pass
Iinj   0     xcp.g dc 0 ac 0

.control
set failed = 0
op
let offset_uv = (v(xcp.gs) - v(xcp.g))*1e6
echo "sink_gate_offset_uv = $&offset_uv"

* -----------------------------------------------------------------------------
* Admittance into VC
* -----------------------------------------------------------------------------
* The CDR loop's zero lies between 7 MHz and 17 MHz and its crossover between
* 12 MHz and 60 MHz. A conductance under -0.1 mS, 3 % of the filter
* resistor's, is counted as a fault.
ac dec 40 1Meg 200Meg
let y = -i(Vvc)
let g_ms = real(y)*1e3
let c_pf = imag(y)/(2*pi*frequency)*1e12
meas ac pump_g_ms_10mhz find g_ms at=10e6
meas ac pump_g_ms_30mhz find g_ms at=30e6
meas ac pump_g_ms_50mhz find g_ms at=50e6
meas ac pump_c_pf_10mhz find c_pf at=10e6
meas ac pump_c_pf_30mhz find c_pf at=30e6
meas ac pump_c_pf_50mhz find c_pf at=50e6
let g_low = vecmin(g_ms)
let g_real = real(g_low)
echo "pump_g_min_ms = $&g_real"
if g_real < -0.1
  echo "ERROR: the pump's conductance on the net is negative"
  set failed = 1
end
destroy

* -----------------------------------------------------------------------------
* Sink gate low-pass
* -----------------------------------------------------------------------------
* VC held still and G moved from its own node, so that GS over G is the
* low-pass alone.
alter Vvc ac=0
alter Iinj ac=1
ac dec 40 1k 1G
let ratio = abs(v(xcp.gs)/v(xcp.g))
meas ac sink_gate_pole_hz when ratio=0.7071 fall=1
let pole = sink_gate_pole_hz/1e6
echo "sink_gate_pole_mhz = $&pole"
destroy

* -----------------------------------------------------------------------------
* Leak after a step of the net
* -----------------------------------------------------------------------------
* VC falls by 40 mV at 2 ns to 4 ns, about as far as the loop moves it from
* the preset. Until the sink's gate follows, the pump pushes the net back
* toward the preset, and the acquisition must overcome that current.
tran 10p 60n
let push = i(Vvc)*1e6
meas tran push_before avg push from=1n to=2n
meas tran push_14 find push at=14n
meas tran push_24 find push at=24n
let leak_10 = push_14 - push_before
let leak_20 = push_24 - push_before
echo "leak_ua_10ns = $&leak_10"
echo "leak_ua_20ns = $&leak_20"

if $failed = 1
  echo "ERROR: pump_net failed"
  quit 1
end
.endc
