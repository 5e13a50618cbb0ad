* =============================================================================
* headroom_loop.sp    Saturation margins of VCO tail and pump mirrors
* =============================================================================

.include $ROOT/benches/coil.spice

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
Vdd    VDD   0     {vdd}
Ivco   VDD   IBV   {0.5*iref}
Icp    VDD   IBC   {0.5*iref}
Vcode  CODE  0     0
Vlo    LOSEL 0     0
Vfine  VCV   0     {vdd/2}
Vpump  VCP   0     {vdd/2}

* -----------------------------------------------------------------------------
* Oscillator with coil and clock buffer input load
* -----------------------------------------------------------------------------
Xcoil  LC_P LC_N VDD coil
Xvco   LC_P LC_N VCV CODE CODE CODE CODE LOSEL IBV VDD 0 vco
Cload_p LC_P 0 30f
Cload_n LC_N 0 30f
Ikick  LC_N LC_P pulse(0 0.5m 0.1n 20p 20p 100p 1)

* -----------------------------------------------------------------------------
* Charge pump with static CML levels
* -----------------------------------------------------------------------------
Verrp  ERR_P 0 {vdd}
Verrn  ERR_N 0 {vdd-0.3}
Vrefp  REF_P 0 {vdd}
Vrefn  REF_N 0 {vdd-0.3}
Vtrim2 TRIM2 0 {vdd}
Vtrim1 TRIM1 0 0
Vtrim0 TRIM0 0 0
Xcp    ERR_P ERR_N REF_P REF_N TRIM2 TRIM1 TRIM0 VCP IBC VDD VDD 0 charge_pump

.option method=gear reltol=1e-4

.control
save VDD LC_P LC_N @n.xvco.xmtail.nsg13_lv_nmos[vds] @n.xvco.xmtail.nsg13_lv_nmos[vdss] @n.xvco.xmref.nsg13_lv_nmos[vds] @n.xvco.xmref.nsg13_lv_nmos[vdss] @n.xvco.xmtail.nsg13_lv_nmos[ids]
save @n.xcp.xmbias.nsg13_lv_nmos[vds] @n.xcp.xmbias.nsg13_lv_nmos[vdss] @n.xcp.xmref.nsg13_lv_nmos[vds] @n.xcp.xmref.nsg13_lv_nmos[vdss] @n.xcp.xmerra.nsg13_lv_nmos[vds] @n.xcp.xmerra.nsg13_lv_nmos[vdss] @n.xcp.xmerrb.nsg13_lv_nmos[vds] @n.xcp.xmerrb.nsg13_lv_nmos[vdss] @n.xcp.xmt2.nsg13_lv_nmos[vds] @n.xcp.xmt2.nsg13_lv_nmos[vdss] @n.xcp.xmrnd.nsg13_lv_nmos[vds] @n.xcp.xmrnd.nsg13_lv_nmos[vdss] @n.xcp.xmrno.nsg13_lv_nmos[vds] @n.xcp.xmrno.nsg13_lv_nmos[vdss] @n.xcp.xmrpd.nsg13_lv_pmos[vds] @n.xcp.xmrpd.nsg13_lv_pmos[vdss] @n.xcp.xmrpo.nsg13_lv_pmos[vds] @n.xcp.xmrpo.nsg13_lv_pmos[vdss] @n.xcp.xmpd.nsg13_lv_pmos[vds] @n.xcp.xmpd.nsg13_lv_pmos[vdss] @n.xcp.xmpo.nsg13_lv_pmos[vds] @n.xcp.xmpo.nsg13_lv_pmos[vdss]
set failed = 0
op
let level = v(VDD)
set vs = "$&level"
destroy
setplot const
let supply = $vs

* -----------------------------------------------------------------------------
* VCO tail and mirror while oscillating
* -----------------------------------------------------------------------------
* Codes 0 and 15 bound the swing. The worst point of the last 2 ns counts,
* because the tail node dips at twice the tank frequency.
foreach code 0 15
  if $code > 0
    alter Vcode dc=$vs
  else
    alter Vcode dc=0
  end
  tran 2p 8n 0 2p
  let tail = @n.xvco.xmtail.nsg13_lv_nmos[vds] - @n.xvco.xmtail.nsg13_lv_nmos[vdss]
  let mirror = @n.xvco.xmref.nsg13_lv_nmos[vds] - @n.xvco.xmref.nsg13_lv_nmos[vdss]
  let current = @n.xvco.xmtail.nsg13_lv_nmos[ids]
  let tm = -1
  let mm = -1
  let im = -1
  let pk = -1
  meas tran tm min tail from=6n to=8n
  meas tran mm min mirror from=6n to=8n
  meas tran im avg current from=6n to=8n
  meas tran pk max v(LC_P) from=6n to=8n
  if pk < 0 or im < 0
    echo "ERROR: VCO did not settle at code $code"
    set failed = 1
  end
  let tail_mv = tm*1e3
  let mirror_mv = mm*1e3
  let tail_ma = im*1e3
  let swing = pk - supply
  echo "vco_tail_margin_mv_code$code = $&tail_mv"
  echo "vco_mirror_margin_mv_code$code = $&mirror_mv"
  echo "vco_tail_ma_code$code = $&tail_ma"
  echo "vco_swing_v_code$code = $&swing"
  destroy
end

* -----------------------------------------------------------------------------
* Charge pump sinks and mirrors
* -----------------------------------------------------------------------------
* The sinks are taken with their pairs steered to the output and to VDD, and
* the smaller margin is printed. The mirrors carry current only in the first
* state, so only that state counts for them.
let points = vector(3)
let points[0] = 0.3
let points[1] = supply/2
let points[2] = supply - 0.3
let worst = vector(11)
let low = supply - 0.3
set vlow = "$&low"
foreach point 0 1 2
  let level = points[$point]
  set level = "$&level"
  alter Vpump dc=$level
  let worst = vector(11)*0 + 10
  foreach state 0 1
    if $state > 0
      alter Verrp dc=$vlow
      alter Verrn dc=$vs
      alter Vrefp dc=$vlow
      alter Vrefn dc=$vs
    else
      alter Verrp dc=$vs
      alter Verrn dc=$vlow
      alter Vrefp dc=$vs
      alter Vrefn dc=$vlow
    end
    op
    let slot = 0
    foreach device xmbias xmref xmerra xmerrb xmt2 xmrnd xmrno
      let margin = @n.xcp.{$device}.nsg13_lv_nmos[vds] - @n.xcp.{$device}.nsg13_lv_nmos[vdss]
      if margin < worst[slot] and (slot < 5 or $state = 0)
        let worst[slot] = margin
      end
      let slot = slot + 1
    end
    if $state = 0
      foreach device xmrpd xmrpo xmpd xmpo
        let margin = abs(@n.xcp.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xcp.{$device}.nsg13_lv_pmos[vdss])
        if margin < worst[slot]
          let worst[slot] = margin
        end
        let slot = slot + 1
      end
    end
    destroy
  end
  let column = 0
  foreach device xmbias xmref xmerra xmerrb xmt2 xmrnd xmrno xmrpd xmrpo xmpd xmpo
    let margin_mv = worst[column]*1e3
    if worst[column] > 5
      echo "ERROR: margin of $device not measured"
      set failed = 1
    end
    echo "cp_{$device}_margin_mv_vc$point = $&margin_mv"
    let column = column + 1
  end
end

if $failed = 1
  echo "ERROR: headroom_loop failed"
  quit 1
end
.endc
