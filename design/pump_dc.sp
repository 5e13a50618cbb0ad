* =============================================================================
* pump_dc.sp    Charge pump currents against VC
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
* CML levels are VDD and VDD - 0.35 V. The pulse sources hold their first
* value in the DC sweeps and toggle ERR at 6.57 GHz in the transient.
.param low = {vdd-0.35}
.param half = {76.1p}

Vdd    VDD  0    {vdd}
Ibias  VDD  IB   {0.5*iref}
Verr_p ERR_PS 0  pulse({low} {vdd} 0.2n 20p 20p {half-20p} {2*half})
Verr_n ERR_NS 0  pulse({vdd} {low} 0.2n 20p 20p {half-20p} {2*half})
Vref_p REF_PS 0  {low}
Vref_n REF_NS 0  {vdd}
Rerr_p ERR_PS ERR_P 50
Rerr_n ERR_NS ERR_N 50
Rref_p REF_PS REF_P 50
Rref_n REF_NS REF_N 50
Vtrim2 TR2  0    {vdd}
Vtrim1 TR1  0    0
Vtrim0 TR0  0    0
Vvc    VC   0    {vdd/2}

* -----------------------------------------------------------------------------
* Pump
* -----------------------------------------------------------------------------
Xcp    ERR_P ERR_N REF_P REF_N TR2 TR1 TR0 VC  IB  VDD 0 charge_pump

.option reltol=1e-4

.control
save VDD VC i(Vvc)
set failed = 0
op
let level = v(VDD)
set vs = "$&level"
let cml = level - 0.35
set vl = "$&cml"
let top = level - 0.3
set vtop = "$&top"
destroy

* -----------------------------------------------------------------------------
* Static states over VC
* -----------------------------------------------------------------------------
* i(Vvc) is the current that the pump drives into VC.
alter Verr_p pulse = [ $vl $vl 0 20p 20p 1n 2n ]
alter Verr_n pulse = [ $vs $vs 0 20p 20p 1n 2n ]

dc Vvc 0.3 $vtop 0.01
let leak_max_ua = vecmax(abs(i(Vvc)))*1e6
echo "leak_ua_max = $&leak_max_ua"
destroy

alter Vref_p dc=$vs
alter Vref_n dc=$vl
dc Vvc 0.3 $vtop 0.01
let current = -i(Vvc)*1e6
let npoint = length(current)
let middle = current[floor(npoint/2)]
let spread = (vecmax(current) - vecmin(current))/middle*100
let at_low = current[0]
let at_high = current[npoint-1]
echo "ref_ua_mid = $&middle"
echo "ref_ua_vc_low = $&at_low"
echo "ref_ua_vc_high = $&at_high"
echo "ref_spread_pct = $&spread"
set ref_mid = "$&middle"
if npoint < 10
  echo "ERROR: DC sweep too short"
  set failed = 1
end
destroy

alter Vref_p dc=$vl
alter Vref_n dc=$vs
alter Verr_p pulse = [ $vs $vs 0 20p 20p 1n 2n ]
alter Verr_n pulse = [ $vl $vl 0 20p 20p 1n 2n ]
dc Vvc 0.3 $vtop 0.01
let current = i(Vvc)*1e6
let npoint = length(current)
let middle = current[floor(npoint/2)]
let spread = (vecmax(current) - vecmin(current))/middle*100
let at_low = current[0]
let at_high = current[npoint-1]
let ratio = middle/$ref_mid
echo "err_ua_mid = $&middle"
echo "err_ua_vc_low = $&at_low"
echo "err_ua_vc_high = $&at_high"
echo "err_spread_pct = $&spread"
echo "err_to_ref_ratio = $&ratio"
destroy

* -----------------------------------------------------------------------------
* Dynamic null at VC = VDD/2
* -----------------------------------------------------------------------------
* An ideal 50 % ERR from the bench. The dischargers are sized for the wider
* ERR of the macro, so this figure sits well below zero by design.
alter Vref_p dc=$vs
alter Vref_n dc=$vl
alter Verr_p pulse = [ $vl $vs 0.2n 20p 20p 56.1p 152.2p ]
alter Verr_n pulse = [ $vs $vl 0.2n 20p 20p 56.1p 152.2p ]
tran 1p 3.244n 0 1p
meas tran inet avg i(Vvc) from=1.7222n to=3.244n
let net_pct = inet/($ref_mid*1e-6)*100
echo "net_pct_code4 = $&net_pct"

if $failed = 1
  echo "ERROR: pump_dc failed"
  quit 1
end
.endc
