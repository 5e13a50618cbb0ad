* =============================================================================
* pd_core.spice      Half-rate linear phase detector and pump
* =============================================================================
.subckt pd_core D_P D_N CK_P CK_N TRIM2 TRIM1 TRIM0 VC Q_P Q_N IB IB_CP VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* IB is the gate line of every gate tail in the core.
XMB    IB     IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ unit, 50 uA
XMBN   PB     IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBP   PB     PB     VDD    VDD  sg13_lv_pmos w=8u l=0.5u ng=2 as=1.7p ad=1.36p ps=11.36u pd=8.68u
XMPX   XD     PB     VDD    VDD  sg13_lv_pmos w=15u l=0.5u ng=3 as=2.89p ad=2.89p ps=19.88u pd=19.88u    $ shift replica, 94 uA

* -----------------------------------------------------------------------------
* Level-shift replica of the XORs
* -----------------------------------------------------------------------------
* A latch load and a shift resistor carry the sink current to XH, the shifted
* high level. XD compares one 1 um finger of an XOR lower device (1/8) at XH,
* under a quad replica, with 94 uA, and the PMOS turns the error into sink
* current on VS. XCXD makes XD the dominant pole of that loop.
XRXL   VDD    XT     VSS  rsil w=1u l=62u b=0
XRXS   XT     XH     VSS  rsil w=0.5u l=220u b=0
XMXS   XH     VS     VSS    VSS  sg13_lv_nmos w=16u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMXQ   XD     XT     XQ     VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXL   XQ     XH     VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXP   VS     XD     VDD    VDD  sg13_lv_pmos w=40u l=0.5u ng=8 as=7.48p ad=6.8p ps=52.68u pd=48.4u    $ wide, so XD sits high enough for the replica
XMXD   VS     VS     VSS    VSS  sg13_lv_nmos w=16u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XCXD   XD     VDD    cap_cmim w=32u l=32u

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
XERR Y_P Y_N X_P X_N ERR_P ERR_N VS VDD VSS cml_xor
XREF Y4_P Y4_N X3_P X3_N REF_P REF_N VS VDD VSS cml_xor

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------
* X passes while CK is low. Y enters crossed and passes while CK is high, so the
* bits taken on the falling edge come out inverted.
XMUX X_P X_N Y_N Y_P CK_N CK_P Q_P Q_N IB VDD VSS cml_mux

* -----------------------------------------------------------------------------
* Charge pump
* -----------------------------------------------------------------------------
XCP ERR_P ERR_N REF_P REF_N TRIM2 TRIM1 TRIM0 VC IB_CP VDD VSS charge_pump

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------
Cwire_x_p   X_P   VSS 10f    $ sampler to XOR, retimer and MUX
Cwire_x_n   X_N   VSS 10f
Cwire_y_p   Y_P   VSS 10f
Cwire_y_n   Y_N   VSS 10f
Cwire_ck_p  CK_P  VSS 20f    $ clock spine to five pairs
Cwire_ck_n  CK_N  VSS 20f
Cwire_vs    VS    VSS 10f
Cwire_err_p ERR_P VSS 8f     $ into the pump array
Cwire_err_n ERR_N VSS 8f
Cwire_ref_p REF_P VSS 8f
Cwire_ref_n REF_N VSS 8f
.ends pd_core
