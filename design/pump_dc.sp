* =============================================================================
* pump_dc.sp    Charge pump currents and null against VC
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------
* CML levels are VDD and VDD - 0.35 V from 50 ohm sources. The pulse sources
* hold their first value in the DC sweeps and toggle ERR at 6.57 GHz in the
* transients.
.param low = {vdd-0.35}
.param half = {76.1p}

Vdd    VDD  0    {vdd}
Ibias  VDD  IB   {0.5*iref}
Verr_p ERR_PS 0  pulse({low} {vdd} 0.2n 20p 20p {half-20p} {2*half})
Verr_n ERR_NS 0  pulse({vdd} {low} 0.2n 20p 20p {half-20p} {2*half})
Vref_p REF_PS 0  {vdd}
Vref_n REF_NS 0  {low}
Rerr_p ERR_PS ERR_P 50
Rerr_n ERR_NS ERR_N 50
Rref_p REF_PS REF_P 50
Rref_n REF_NS REF_N 50
Vtrim2 TR2  0    {vdd}
Vtrim1 TR1  0    0
Vtrim0 TR0  0    0
Vvc    VC   0    {vdd/2}

* -----------------------------------------------------------------------------
* Pump and the core's wire load on its inputs
* -----------------------------------------------------------------------------
Xcp    ERR_P ERR_N REF_P REF_N TR2 TR1 TR0 VC  IB  VDD VDD 0 charge_pump
Cerr_p ERR_P 0 8f
Cerr_n ERR_N 0 8f
Cref_p REF_P 0 8f
Cref_n REF_N 0 8f

.option method=gear reltol=1e-4

.control
save VDD VC i(Vvc) i(Vdd) @n.xcp.xmrefp.nsg13_lv_nmos[ids]
set failed = 0
op
let level = v(VDD)
set vs = "$&level"
let cml = level - 0.35
set vl = "$&cml"
let top = level - 0.3
set vtop = "$&top"
let middle_vc = level/2
set vmid = "$&middle_vc"
destroy

* -----------------------------------------------------------------------------
* Static states over VC
* -----------------------------------------------------------------------------
* i(Vvc) is the current that the pump drives into VC. With REF and ERR both
* idle the mirror carries the REF current, which the static sink takes back,
* so the idle current is the replica's tracking error.
alter Vref_p dc=$vl
alter Vref_n dc=$vs
alter Verr_p pulse = [ $vl $vl 0 20p 20p 1n 2n ]
alter Verr_n pulse = [ $vs $vs 0 20p 20p 1n 2n ]
dc Vvc 0.3 $vtop 0.01
let idle_max_ua = vecmax(abs(i(Vvc)))*1e6
echo "idle_ua_max = $&idle_max_ua"
destroy

* REF asserted, ERR idle
alter Vref_p dc=$vs
alter Vref_n dc=$vl
dc Vvc 0.3 $vtop 0.01
set refplot = $curplot
let ref_sweep = -i(Vvc)*1e6
let npoint = length(ref_sweep)
let middle = ref_sweep[floor(npoint/2)]
let spread = (vecmax(ref_sweep) - vecmin(ref_sweep))/middle*100
let at_low = ref_sweep[0]
let at_high = ref_sweep[npoint-1]
echo "ref_ua_mid = $&middle"
echo "ref_ua_vc_low = $&at_low"
echo "ref_ua_vc_high = $&at_high"
echo "ref_spread_pct = $&spread"
set ref_mid = "$&middle"
if npoint < 10
  echo "ERROR: DC sweep too short"
  set failed = 1
end

* REF and ERR asserted; the ERR source current is the rise over REF alone
alter Verr_p pulse = [ $vs $vs 0 20p 20p 1n 2n ]
alter Verr_n pulse = [ $vl $vl 0 20p 20p 1n 2n ]
dc Vvc 0.3 $vtop 0.01
let err_sweep = i(Vvc)*1e6 + {$refplot}.ref_sweep
let npoint = length(err_sweep)
let middle = err_sweep[floor(npoint/2)]
let spread = (vecmax(err_sweep) - vecmin(err_sweep))/middle*100
let at_low = err_sweep[0]
let at_high = err_sweep[npoint-1]
let ratio = middle/$ref_mid
echo "err_ua_mid = $&middle"
echo "err_ua_vc_low = $&at_low"
echo "err_ua_vc_high = $&at_high"
echo "err_spread_pct = $&spread"
echo "err_to_ref_ratio = $&ratio"
destroy all

* -----------------------------------------------------------------------------
* Null against VC
* -----------------------------------------------------------------------------
* ERR at 50 % duty and 6.57 GHz with REF asserted, as a steady carrier gives
* in lock. The mean net current over ten ERR periods is taken in % of the
* mean REF current, at 0.30 V, VDD/2 and VDD - 0.30 V. The window starts
* 4.5 ns after ERR, because the mirror's gate line must first settle from
* the operating point.
alter Verr_p pulse = [ $vl $vs 0.2n 20p 20p 56.1p 152.2p ]
alter Verr_n pulse = [ $vs $vl 0.2n 20p 20p 56.1p 152.2p ]

alter Vvc dc=0.3
tran 1p 6.288n 0 1p
meas tran inet avg i(Vvc) from=4.766n to=6.288n
meas tran iref avg @n.xcp.xmrefp.nsg13_lv_nmos[ids] from=4.766n to=6.288n
let share = inet/iref*100
set null_low = "$&share"
echo "null_pct_vc_low = $&share"
if iref < 100u
  echo "ERROR: REF current missing at VC = 0.3 V"
  set failed = 1
end
destroy all

alter Vvc dc=$vmid
tran 1p 6.288n 0 1p
meas tran inet avg i(Vvc) from=4.766n to=6.288n
meas tran iref avg @n.xcp.xmrefp.nsg13_lv_nmos[ids] from=4.766n to=6.288n
meas tran isupply avg i(Vdd) from=4.766n to=6.288n
let share = inet/iref*100
let supply = -isupply*1e3
set null_mid = "$&share"
echo "null_pct_vc_mid = $&share"
echo "supply_ma = $&supply"
if iref < 100u
  echo "ERROR: REF current missing at VC = VDD/2"
  set failed = 1
end
destroy all

alter Vvc dc=$vtop
tran 1p 6.288n 0 1p
meas tran inet avg i(Vvc) from=4.766n to=6.288n
meas tran iref avg @n.xcp.xmrefp.nsg13_lv_nmos[ids] from=4.766n to=6.288n
let share = inet/iref*100
set null_high = "$&share"
echo "null_pct_vc_high = $&share"
if iref < 100u
  echo "ERROR: REF current missing at VC = VDD - 0.3 V"
  set failed = 1
end
let drift = ($null_high - $null_low)/($vtop - 0.3)
echo "null_drift_pct_per_v = $&drift"

if $failed = 1
  echo "ERROR: pump_dc failed"
  quit 1
end
.endc
