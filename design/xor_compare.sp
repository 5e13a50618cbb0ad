* =============================================================================
* xor_compare.sp    ERR at the pump pins for each XOR form
* =============================================================================

* -----------------------------------------------------------------------------
* Candidate forms
* -----------------------------------------------------------------------------
* first: the first core's cell, for reference
.subckt xor_first A_P A_N B_P B_N OUT_P OUT_N NB VDD VSS
XRSP   B_P    BL_P   VSS  rsil w=0.5u l=118.64u b=0
XRSN   B_N    BL_N   VSS  rsil w=0.5u l=118.64u b=0
XCSP   B_P    BL_P   cap_cmim w=6u l=6u
XCSN   B_N    BL_N   cap_cmim w=6u l=6u
XMSP   BL_P   NB     VSS    VSS  sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMSN   BL_N   NB     VSS    VSS  sg13_lv_nmos w=12u l=0.5u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XRP    VDD    OUT_P  VSS  rsil w=1u l=70.79u b=0
XRN    VDD    OUT_N  VSS  rsil w=1u l=70.79u b=0
XMQ1   OUT_P  A_P    S1     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMQ2   OUT_N  A_N    S1     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMQ3   OUT_N  A_P    S2     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XMQ4   OUT_P  A_N    S2     VSS  sg13_lv_nmos w=10u l=0.13u ng=4 as=2.12p ad=2.12p ps=14.2u pd=14.2u
XML1   S1     BL_P   TL     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
XML2   S2     BL_N   TL     VSS  sg13_lv_nmos w=24u l=0.13u ng=12 as=4.42p ad=4.42p ps=30.42u pd=30.42u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=64u l=0.5u ng=16 as=11.6p ad=11.6p ps=73.78u pd=73.78u
.ends xor_first

* buffer: the lower input through a CML shift stage whose loads hang from a
* common rsil of 0.15 V
.subckt xor_buffer A_P A_N B_P B_N OUT_P OUT_N NB VDD VSS
XRBC   VDD    BT     VSS  rsil w=2u l=52.55u b=0    $ 0.15 V at 0.8 mA
XRBP   BT     BL_N   VSS  rsil w=1u l=63.63u b=0    $ 0.36 V swing
XRBN   BT     BL_P   VSS  rsil w=1u l=63.63u b=0
XMBP   BL_N   B_P    SB     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMBN   BL_P   B_N    SB     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMBT   SB     NB     VSS    VSS  sg13_lv_nmos w=64u l=0.5u ng=16 as=11.6p ad=11.6p ps=73.78u pd=73.78u
XRP    VDD    OUT_P  VSS  rsil w=1u l=56.42u b=0
XRN    VDD    OUT_N  VSS  rsil w=1u l=56.42u b=0
XMQ1   OUT_P  A_P    S1     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ2   OUT_N  A_N    S1     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ3   OUT_N  A_P    S2     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ4   OUT_P  A_N    S2     VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XML1   S1     BL_P   TL     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XML2   S2     BL_N   TL     VSS  sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMT    TL     NB     VSS    VSS  sg13_lv_nmos w=80u l=0.5u ng=20 as=13.6p ad=13.6p ps=96.6u pd=96.6u
.ends xor_buffer

* bypass: the chosen form, in its own cell file

* -----------------------------------------------------------------------------
* Harness around one XOR
* -----------------------------------------------------------------------------
* ckbuf on the test clock, the samplers L1 and L2, the retimers as the other
* gate input of X and Y, and the charge pump on ERR. Wire is 15 fF a side on
* X, Y and ERR.
.subckt xor_harness TP TN DP DN CK_P CK_N X_P X_N Y_P Y_N ERR_P ERR_N REF_P REF_N VC NB VDD VSS
ICK    VDD    IBCK   {0.5*iref}
IPD    VDD    NB     {0.5*iref}
ICP    VDD    IBCP   {0.5*iref}
XMB    NB     NB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

RTP    TP     TCLK_P 50
RTN    TN     TCLK_N 50
XCKB   VSS VSS TCLK_P TCLK_N VDD CK_P CK_N IBCK VDD VSS ckbuf

RDP    DP     D_P    50
RDN    DN     D_N    50
XL1    D_P D_N CK_P CK_N X_P X_N NB VDD VSS cml_latch
XL2    D_P D_N CK_N CK_P Y_P Y_N NB VDD VSS cml_latch
XL3    X_P X_N CK_N CK_P X3_P X3_N NB VDD VSS cml_latch
XL4    Y_P Y_N CK_P CK_N Y4_P Y4_N NB VDD VSS cml_latch

CXP    X_P    VSS    15f
CXN    X_N    VSS    15f
CYP    Y_P    VSS    15f
CYN    Y_N    VSS    15f
CEP    ERR_P  VSS    15f
CEN    ERR_N  VSS    15f

XCP    ERR_P ERR_N REF_P REF_N VDD VSS VSS VC IBCP VDD VDD VSS charge_pump
.ends xor_harness

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------
* Test clock and a steady carrier, 25 ps edges. lag is the delay from the
* test clock to the latch clock pins, set by the first run so that the
* carrier's edges fall midway between clock edges. shift moves the carrier
* earlier, as a late clock would.
.param per=304.414p lag=45p shift=0
VDD    vdd    0      {vdd}
VTP    tp     0      pulse(0.2 1.0 0 25p 25p {per/2-25p} {per})
VTN    tn     0      pulse(1.0 0.2 0 25p 25p {per/2-25p} {per})
VSQ    sq     0      pulse(-1 1 {lag-per/4-shift} 25p 25p {per/2-25p} {per})
BDP    dp     0      v={vdd-0.175+0.175*v(sq)}
BDN    dn     0      v={vdd-0.175-0.175*v(sq)}
VREFP  ref_p  0      {vdd}
VREFN  ref_n  0      {vdd-0.35}
VVC    vc     0      {vdd/2}

* -----------------------------------------------------------------------------
* One harness per form
* -----------------------------------------------------------------------------
* Each XOR has its own supply source, so that its current, shift stage
* included, is read alone.
XHF    tp tn dp dn ck_p_first ck_n_first x_p_first x_n_first y_p_first y_n_first
+      err_p_first err_n_first ref_p ref_n vc nb_first vdd 0 xor_harness
XXfirst y_p_first y_n_first x_p_first x_n_first err_p_first err_n_first nb_first vx_first 0 xor_first
VXfirst vx_first 0 {vdd}

XHB    tp tn dp dn ck_p_buffer ck_n_buffer x_p_buffer x_n_buffer y_p_buffer y_n_buffer
+      err_p_buffer err_n_buffer ref_p ref_n vc nb_buffer vdd 0 xor_harness
XXbuffer y_p_buffer y_n_buffer x_p_buffer x_n_buffer err_p_buffer err_n_buffer nb_buffer vx_buffer 0 xor_buffer
VXbuffer vx_buffer 0 {vdd}

XHP    tp tn dp dn ck_p_bypass ck_n_bypass x_p_bypass x_n_bypass y_p_bypass y_n_bypass
+      err_p_bypass err_n_bypass ref_p ref_n vc nb_bypass vdd 0 xor_harness
XXbypass y_p_bypass y_n_bypass x_p_bypass x_n_bypass err_p_bypass err_n_bypass nb_bypass vx_bypass 0 cml_xor
VXbypass vx_bypass 0 {vdd}

.option method=gear reltol=1e-4
.control
set failed = 0
let per = 304.414e-12
set forms = ( first buffer bypass )

* tail saturation voltages from the operating point
op
set oplot = $curplot
foreach form $forms
  let vdss = @n.xx{$form}.xmt.nsg13_lv_nmos[vdss]
  set value = "$&vdss"
  setplot const
  let vdss_{$form} = $value
  setplot $oplot
end
let vdss = @n.xxbuffer.xmbt.nsg13_lv_nmos[vdss]
set value = "$&vdss"
setplot const
let vdss_shift = $value
destroy all

save ck_p_first ck_n_first ck_p_buffer ck_n_buffer ck_p_bypass ck_n_bypass
+ err_p_first err_n_first err_p_buffer err_n_buffer err_p_bypass err_n_bypass
+ vxfirst#branch vxbuffer#branch vxbypass#branch
+ xxfirst.tl xxbuffer.tl xxbypass.tl xxbuffer.sb

* -----------------------------------------------------------------------------
* Clock 60 ps late: settled ERR level and the clock delay
* -----------------------------------------------------------------------------
alterparam shift=60p
reset
tran 0.5p 4n
let ckd = v(ck_p_first) - v(ck_n_first)
let tck = -1
meas tran tck when ckd=0 rise=1 from=3n
if tck < 0
  echo "ERROR: no clock edge at the latch pins"
  quit 1
end
let delay = tck - 12.5e-12 - floor((tck - 12.5e-12)/per)*per
let delay_ps = delay*1e12
echo "clock_delay_ps = $&delay_ps"
set lag = "$&delay"
foreach form $forms
  let ed = v(err_p_{$form}) - v(err_n_{$form})
  meas tran settled max ed from=2.78234n to=4n
  echo "err_settled_v_$form = $&settled"
  set value = "$&settled"
  set tranplot = $curplot
  setplot const
  let settled_{$form} = $value
  setplot $tranplot
end
destroy all

* -----------------------------------------------------------------------------
* Zero phase error
* -----------------------------------------------------------------------------
alterparam shift=0
alterparam lag=$lag
reset
tran 0.5p 4n
foreach form $forms
  let ed  = v(err_p_{$form}) - v(err_n_{$form})
  let ckd = v(ck_p_{$form}) - v(ck_n_{$form})

* crest, trough and duty over four LO periods
  meas tran crest max ed from=2.78234n to=4n
  meas tran trough min ed from=2.78234n to=4n
  let asserted = ed gt 0
  meas tran duty avg asserted from=2.78234n to=4n
  let fraction = (crest - trough)/(2*settled_{$form})
  let crest_v = crest
  let duty_pct = 100*duty
  echo "err_fraction_$form = $&fraction"
  echo "err_crest_v_$form = $&crest_v"
  echo "err_duty_pct_$form = $&duty_pct"

* An ERR pulse that starts while CK is high starts on X, and one that starts
* while CK is low starts on Y.
  let tr = -1
  let xs = -1
  let xe = -1
  let tf = -1
  let ys = -1
  let ye = -1
  meas tran tr when ckd=0 rise=1 from=3n
  meas tran xs when ed=0 rise=1 from=$&tr
  meas tran xe when ed=0 fall=1 from=$&xs
  meas tran tf when ckd=0 fall=1 from=$&tr
  meas tran ys when ed=0 rise=1 from=$&tf
  meas tran ye when ed=0 fall=1 from=$&ys
  if tr < 0 or xs < 0 or xe < 0 or tf < 0 or ys < 0 or ye < 0
    echo "ERROR: ERR does not deassert for $form"
    set failed = 1
  else
    let width_x_ps = 1e12*(xe - xs)
    let width_y_ps = 1e12*(ye - ys)
    echo "err_width_x_ps_$form = $&width_x_ps"
    echo "err_width_y_ps_$form = $&width_y_ps"
  end

* tail saturation margin and supply current
  meas tran tail_min min v(xx{$form}.tl) from=2.78234n to=4n
  let tail_mv = 1e3*(tail_min - vdss_{$form})
  echo "tail_margin_mv_$form = $&tail_mv"
  meas tran supply avg i(vx{$form}) from=2.78234n to=4n
  let supply_ma = -1e3*supply
  echo "supply_ma_$form = $&supply_ma"
end
meas tran shift_min min v(xxbuffer.sb) from=2.78234n to=4n
let shift_mv = 1e3*(shift_min - vdss_shift)
echo "shift_tail_margin_mv_buffer = $&shift_mv"

if $failed = 1
  echo "ERROR: xor_compare failed"
  quit 1
end
.endc
