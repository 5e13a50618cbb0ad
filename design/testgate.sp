* =============================================================================
* testgate.sp    Test gate hold error and off capacitance
* =============================================================================

* -----------------------------------------------------------------------------
* Supply, force and pump stand-in
* -----------------------------------------------------------------------------
VDD   VDD    0      dc {vdd}
VTST  TEST   0      dc {vdd}
VFRC  FORCE  0      dc {vdd/2}
RFRC  FORCE  VTUNE  50
IPMP  0      VC     dc 0

XDUT  VC  VTUNE  TEST  VDD  0  testgate

.control
save VC VTUNE

* hold error, pump current into and out of VC
alter IPMP dc = 0.6e-3
op
let testgate_dv_pos_mv = 1000*(v(vc) - v(vtune))
print testgate_dv_pos_mv
alter IPMP dc = -0.6e-3
op
let testgate_dv_neg_mv = 1000*(v(vc) - v(vtune))
print testgate_dv_neg_mv

* off capacitance on VC, gate open
alter IPMP dc = 0
alter IPMP ac = 1
alter VTST dc = 0
ac lin 1 100e6 100e6
let testgate_coff_ff = 1e15*imag(1/v(vc))/(2*pi*100e6)
print testgate_coff_ff
.endc
