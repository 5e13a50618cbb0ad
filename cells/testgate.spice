* =============================================================================
* testgate.spice    Fine-control test gate to the VTUNE pin
* =============================================================================
.subckt testgate VC VTUNE TEST VDD VSS

* -----------------------------------------------------------------------------
* TEST inverter
* -----------------------------------------------------------------------------
XMIN TEST_B TEST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP TEST_B TEST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -----------------------------------------------------------------------------
* Transmission gate
* -----------------------------------------------------------------------------
* Equal gate area (W*L) on both devices balances the injected charge. The NMOS
* carries the current at mid-rail at the slow corner, where the PMOS is nearly off.
* The VC side takes the drain strips, which are fewer, to keep its capacitance down.
XMN VC TEST VTUNE VSS sg13_lv_nmos w=360u l=0.5u ng=44 as=63.98p ad=61.2p ps=392u pd=375u
XMP VC TEST_B VTUNE VDD sg13_lv_pmos w=180u l=1u ng=22 as=33.38p ad=30.6p ps=204.5u pd=187.5u

.ends testgate
