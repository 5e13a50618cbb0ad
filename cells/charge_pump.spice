* =============================================================================
* charge_pump.spice    ERR and REF charge pump onto the fine-control net
* =============================================================================

.subckt charge_pump ERR_P ERR_N REF_P REF_N TRIM2 TRIM1 TRIM0 VC IB VDDR VDD VSS
+ erra_units=16 errb_units=18

* -----------------------------------------------------------------------------
* Unit counts
* -----------------------------------------------------------------------------
* Every switched sink is built of one unit finger (2u x 0.5u, 25 uA at
* 50 uA on IB). REF is 32 units (I_R = 0.8 mA), the replica 8 units and the
* trim LSB 2 units. The discharger counts alone set the discharger ratio.
* 34 units put code 4 near the middle of the untrimmed null over the corners
* and mismatch seeds, which 36 units left 5 % of REF high.
*
* REF and ERR reach VC through the same PMOS mirror. ERR and the idle side of
* REF charge VC, and a static sink of I_R takes the current back, so the net
* is I_R (2 ERR - REF). The static sink copies a replica of the mirror held at
* VC by an amplifier, so it follows the mirror's output as VC moves.

* -----------------------------------------------------------------------------
* Sink bias
* -----------------------------------------------------------------------------
* 50 uA into 2 units
XMbias  IB    IB    VSS  VSS  sg13_lv_nmos w=4u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u

* -----------------------------------------------------------------------------
* REF sink
* -----------------------------------------------------------------------------
* XMrefp carries the REF current while REF is asserted, so its drain current
* is the switched REF current that the benches read.
XMref   NREF  IB    VSS  VSS  sg13_lv_nmos w=64u l=0.5u ng=32 as=11.22p ad=11.22p ps=77.22u pd=77.22u
XMrefp  RDMP  REF_P NREF VSS  sg13_lv_nmos w=9u l=0.13u ng=3 as=2.04p ad=2.04p ps=13.36u pd=13.36u    $ 0.09 mA/um, like ERR
XMrefn  PIN   REF_N NREF VSS  sg13_lv_nmos w=9u l=0.13u ng=3 as=2.04p ad=2.04p ps=13.36u pd=13.36u

* -----------------------------------------------------------------------------
* ERR dischargers
* -----------------------------------------------------------------------------
* Two separate sinks so that each mismatches on its own draw.
XMerra  NERR  IB    VSS  VSS  sg13_lv_nmos w={erra_units*2u} l=0.5u ng={erra_units}
+ as={(erra_units+1)*0.34p} ad={(erra_units+1)*0.34p} ps={(erra_units+1)*2.34u} pd={(erra_units+1)*2.34u}
XMerrb  NERR  IB    VSS  VSS  sg13_lv_nmos w={errb_units*2u} l=0.5u ng={errb_units}
+ as={(errb_units+1)*0.34p} ad={(errb_units+1)*0.34p} ps={(errb_units+1)*2.34u} pd={(errb_units+1)*2.34u}

* trim units, enabled by static switches
XMt0    T0    IB    VSS  VSS  sg13_lv_nmos w=4u  l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u  pd=7.02u
XMt1    T1    IB    VSS  VSS  sg13_lv_nmos w=8u  l=0.5u ng=4 as=1.7p  ad=1.7p  ps=11.7u  pd=11.7u
XMt2    T2    IB    VSS  VSS  sg13_lv_nmos w=16u l=0.5u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMe0    NERR  TRIM0 T0   VSS  sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMe1    NERR  TRIM1 T1   VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMe2    NERR  TRIM2 T2   VSS  sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* one gate input of the XOR, about 30 fF a side
XMerrp  PIN   ERR_P NERR VSS  sg13_lv_nmos w=18u l=0.13u ng=6 as=3.57p ad=3.57p ps=23.38u pd=23.38u
XMerrn  EDMP  ERR_N NERR VSS  sg13_lv_nmos w=18u l=0.13u ng=6 as=3.57p ad=3.57p ps=23.38u pd=23.38u

* -----------------------------------------------------------------------------
* Mirror to VC
* -----------------------------------------------------------------------------
* Wide so that the diode node stays high and the off switches stay below
* threshold. Short, because at 0.8 um the gate line took 3 ns to settle from
* the operating point, longer than a tester window. The replica makes up for
* the lower output resistance.
XMpd    PIN   PIN   VDD  VDD  sg13_lv_pmos w=108u l=0.4u ng=12 as=19.9p ad=19.9p ps=121.4u pd=121.4u
XMpo    VC    PIN   VDD  VDD  sg13_lv_pmos w=108u l=0.4u ng=12 as=19.9p ad=19.9p ps=121.4u pd=121.4u

* The idle sides of the ERR and REF pairs dump into diodes like the mirror's
* input, which carry the same mean current in lock. Both drains of each pair
* then sit at one voltage, so its common source holds still as it switches.
* With the idle sides at VDD the common source moved on every ERR edge, and
* the null of a 50 % ERR sat 6 % of REF lower.
* The REF diode's source is the pin VDDR, joined to VDD outside the core, so
* that a tester bench reads the switched REF current as a pin current on the
* drawn core too, where device currents can't be probed.
XMedd   EDMP  EDMP  VDD  VDD  sg13_lv_pmos w=108u l=0.4u ng=12 as=19.9p ad=19.9p ps=121.4u pd=121.4u
XMrdd   RDMP  RDMP  VDDR VDD  sg13_lv_pmos w=108u l=0.4u ng=12 as=19.9p ad=19.9p ps=121.4u pd=121.4u

* Static REF sink at VC, four replica sinks wide. Its gate GS takes G through
* a pass device, which with the sink's own gate is a low-pass at 2 MHz to
* 7 MHz. Within the replica loop's bandwidth G follows VC, and a sink on G
* would copy four times the replica node's charging current onto the net, a
* negative conductance in the CDR loop's crossover band. The low-pass is no
* slower, because a sink held at its preset value after release pulls the
* net back toward the preset and stalls acquisition at the slow corner.
XMrno   VC    GS    VSS  VSS  sg13_lv_nmos w=96u l=1u ng=16 as=15.3p ad=15.3p ps=110.04u pd=110.04u
XMgf    G     VDD   GS   VSS  sg13_lv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* -----------------------------------------------------------------------------
* Replica at a quarter scale
* -----------------------------------------------------------------------------
* The replica sink sits behind an always-on switch like those of REF, so its
* unit sees the same drain voltage as the REF and ERR sinks.
XMrep   NRP   IB    VSS  VSS  sg13_lv_nmos w=16u l=0.5u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMreps  RIN   VDD   NRP  VSS  sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.77p ad=0.77p ps=5.18u pd=5.18u
XMrpd   RIN   RIN   VDD  VDD  sg13_lv_pmos w=27u l=0.4u ng=3 as=5.44p ad=5.44p ps=33.1u pd=33.1u
XMrpo   R     RIN   VDD  VDD  sg13_lv_pmos w=27u l=0.4u ng=3 as=5.44p ad=5.44p ps=33.1u pd=33.1u
XMrnd   R     G     VSS  VSS  sg13_lv_nmos w=24u l=1u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u

* -----------------------------------------------------------------------------
* Replica amplifier
* -----------------------------------------------------------------------------
* Holds R at VC by driving G. An NMOS pair covers VC from about 0.5 V up and a
* PMOS pair from 0.3 V to about 0.5 V. Each pair's two currents reach G through
* mirrors, one pushing and one pulling, so G can sit anywhere in the supply.
XMab    PB    IB    VSS  VSS  sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMapd   PB    PB    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pairs, wide for a low gate-source voltage
XMn1a   UP    R     TA   VSS  sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMn1b   NBD   VC    TA   VSS  sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMt1a   TA    IB    VSS  VSS  sg13_lv_nmos w=10u l=0.5u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u    $ 5 units, 94 uA
XMp1a   DN    R     PT   VDD  sg13_lv_pmos w=32u l=1u ng=4 as=5.44p ad=5.44p ps=36u pd=36u
XMp1b   PBD   VC    PT   VDD  sg13_lv_pmos w=32u l=1u ng=4 as=5.44p ad=5.44p ps=36u pd=36u
XMpt    PT    PB    VDD  VDD  sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mirrors into G
XMua    UP    UP    VDD  VDD  sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMub    G     UP    VDD  VDD  sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMnbd   NBD   NBD   VDD  VDD  sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMnbo   DN    NBD   VDD  VDD  sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XMda    DN    DN    VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdb    G     DN    VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpbd   PBD   PBD   VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpbo   UP    PBD   VSS  VSS  sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller compensation across the replica sink. The series rsil (1.5 kohm)
* moves the zero of the feed-forward path into the left half-plane.
* The 36u x 36u plate is drawn as four 18u x 18u plates in parallel, because
* the kit's generator stops at 30u a side.
XCc0    G     CZ    cap_cmim w=18u l=18u
XCc1    G     CZ    cap_cmim w=18u l=18u
XCc2    G     CZ    cap_cmim w=18u l=18u
XCc3    G     CZ    cap_cmim w=18u l=18u
XRz     CZ    R     VSS   rsil w=0.5u l=105u b=0

.ends charge_pump
