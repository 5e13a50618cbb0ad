* =============================================================================
* charge_pump.spice    ERR and REF charge pump onto the fine-control net
* =============================================================================

.subckt charge_pump ERR_P ERR_N REF_P REF_N TRIM2 TRIM1 TRIM0 VC IB VDD VSS
+ ref_units=32 err_units=19

* -----------------------------------------------------------------------------
* Unit counts
* -----------------------------------------------------------------------------
* Every sink is built from one unit finger (2u x 0.5u, 18.75 uA), so REF is
* 32 units (I_R = 0.6 mA) and the trim LSB is 2 units. Each discharger holds
* err_units. The value is set so that code 4 nulls the pump at typical with the
* simulated latch delay difference, which covers the loss of pulse area in the
* ERR mirror as well as Delta.

* -----------------------------------------------------------------------------
* Sink bias
* -----------------------------------------------------------------------------
* 50 uA into 2.67 units
XMbias  IB    IB    VSS  VSS  sg13_lv_nmos w=5.33u l=0.5u ng=3 as=1.21p ad=1.21p ps=8.2u pd=8.2u

* -----------------------------------------------------------------------------
* REF sink
* -----------------------------------------------------------------------------
* REF is steered into a PMOS diode and reaches VC through a PMOS and an NMOS
* mirror. A switch pair sinking from VC directly lets its off side conduct at
* the fast corner once VC nears 0.3 V, because the pair's common source follows
* VC down while the off gate stays at VDD - 0.3 V.
XMref   NREF  IB    VSS  VSS  sg13_lv_nmos w={ref_units*2u} l=0.5u ng={ref_units}
+ as={(ref_units+1)*0.34p} ad={(ref_units+1)*0.34p} ps={(ref_units+1)*2.34u} pd={(ref_units+1)*2.34u}
XMrefp  RIN   REF_P NREF VSS  sg13_lv_nmos w=24u l=0.13u ng=6 as=4.42p ad=4.42p ps=31.04u pd=31.04u
XMrefn  VDD   REF_N NREF VSS  sg13_lv_nmos w=24u l=0.13u ng=6 as=4.42p ad=4.42p ps=31.04u pd=31.04u

* REF mirrors, 1:1 each, long for output resistance over the VC range
XMrpd   RIN   RIN   VDD  VDD  sg13_lv_pmos w=108u l=0.8u ng=12 as=19.9p ad=19.9p ps=121.4u pd=121.4u
XMrpo   RMID  RIN   VDD  VDD  sg13_lv_pmos w=108u l=0.8u ng=12 as=19.9p ad=19.9p ps=121.4u pd=121.4u
XMrnd   RMID  RMID  VSS  VSS  sg13_lv_nmos w=108u l=0.8u ng=12 as=19.9p ad=19.9p ps=121.4u pd=121.4u    $ Vdsat near 0.15 V keeps VC = 0.3 V in compliance
XMrno   VC    RMID  VSS  VSS  sg13_lv_nmos w=108u l=0.8u ng=12 as=19.9p ad=19.9p ps=121.4u pd=121.4u

* -----------------------------------------------------------------------------
* ERR dischargers
* -----------------------------------------------------------------------------
* Two separate sinks so that each mismatches on its own draw.
XMerra  NERR  IB    VSS  VSS  sg13_lv_nmos w={err_units*2u} l=0.5u ng={err_units}
+ as={(err_units+1)*0.34p} ad={(err_units+1)*0.34p} ps={(err_units+1)*2.34u} pd={(err_units+1)*2.34u}
XMerrb  NERR  IB    VSS  VSS  sg13_lv_nmos w={err_units*2u} l=0.5u ng={err_units}
+ as={(err_units+1)*0.34p} ad={(err_units+1)*0.34p} ps={(err_units+1)*2.34u} pd={(err_units+1)*2.34u}

* trim units, enabled by static switches
XMt0    T0    IB    VSS  VSS  sg13_lv_nmos w=4u  l=0.5u ng=2 as=1.02p ad=1.02p ps=7.02u  pd=7.02u
XMt1    T1    IB    VSS  VSS  sg13_lv_nmos w=8u  l=0.5u ng=4 as=1.7p  ad=1.7p  ps=11.7u  pd=11.7u
XMt2    T2    IB    VSS  VSS  sg13_lv_nmos w=16u l=0.5u ng=8 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMe0    NERR  TRIM0 T0   VSS  sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMe1    NERR  TRIM1 T1   VSS  sg13_lv_nmos w=4u  l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XMe2    NERR  TRIM2 T2   VSS  sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u

XMerrp  PIN   ERR_P NERR VSS  sg13_lv_nmos w=40u l=0.13u ng=10 as=7.48p ad=7.48p ps=51.48u pd=51.48u
XMerrn  VDD   ERR_N NERR VSS  sg13_lv_nmos w=40u l=0.13u ng=10 as=7.48p ad=7.48p ps=51.48u pd=51.48u

* -----------------------------------------------------------------------------
* ERR mirror to VC
* -----------------------------------------------------------------------------
* Wide so that the diode node stays high and the ERR pair keeps its off side
* below threshold.
XMpd    PIN   PIN   VDD  VDD  sg13_lv_pmos w=180u l=0.8u ng=20 as=32.1p ad=32.1p ps=196.1u pd=196.1u
XMpo    VC    PIN   VDD  VDD  sg13_lv_pmos w=180u l=0.8u ng=20 as=32.1p ad=32.1p ps=196.1u pd=196.1u

.ends charge_pump
