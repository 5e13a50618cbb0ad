* =============================================================================
* pd_core.spice      Half-rate linear phase detector and pump
* =============================================================================
.subckt pd_core D_P D_N CK_P CK_N TRIM2 TRIM1 TRIM0 VC Q_P Q_N IB IB_CP VDDR VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* IB is the gate line of every gate tail in the core.
XMB  IB IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ unit, 50 uA

* -----------------------------------------------------------------------------
* Samplers
* -----------------------------------------------------------------------------
XL1  D_P D_N CK_P CK_N X_P X_N IB VDD VSS cml_latch      $ open while CK high
XL2  D_P D_N CK_N CK_P Y_P Y_N IB VDD VSS cml_latch      $ open while CK low

* -----------------------------------------------------------------------------
* Retimers
* -----------------------------------------------------------------------------
XL3  X_P X_N CK_N CK_P X3_P X3_N IB VDD VSS cml_latch
XL4  Y_P Y_N CK_P CK_N Y4_P Y4_N IB VDD VSS cml_latch

* -----------------------------------------------------------------------------
* Error and reference
* -----------------------------------------------------------------------------
XERR Y_P Y_N X_P X_N ERR_P ERR_N IB VDD VSS cml_xor
XREF Y4_P Y4_N X3_P X3_N REF_P REF_N IB VDD VSS cml_xor

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------
* The MUX reads the retimers, which hold each bit for a whole period, so X and
* Y drive two gate inputs each. X3 passes while CK is high and Y4 enters
* crossed while CK is low, so the bits that L2 takes on the rising edge come
* out inverted.
XMUX X3_P X3_N Y4_N Y4_P CK_P CK_N Q_P Q_N IB VDD VSS cml_mux

* -----------------------------------------------------------------------------
* Charge pump
* -----------------------------------------------------------------------------
XCP ERR_P ERR_N REF_P REF_N TRIM2 TRIM1 TRIM0 VC IB_CP VDDR VDD VSS charge_pump

.ends pd_core
