* =============================================================================
* pd_core.spice      Half-rate linear phase detector and pump
* =============================================================================
.subckt pd_core D_P D_N CK_P CK_N TRIM2 TRIM1 TRIM0 VC Q_P Q_N IB IB_CP VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMB    IB     IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ unit, 50 uA
XMBN   PB     IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBP   PB     PB     VDD    VDD  sg13_lv_pmos w=8u l=0.5u ng=2 as=1.7p ad=1.36p ps=11.36u pd=8.68u
XMPC   CKB    PB     VDD    VDD  sg13_lv_pmos w=10u l=0.5u ng=2 as=2.38p ad=2.04p ps=15.68u pd=12.68u    $ clock replica, 62 uA
XMPX   XD     PB     VDD    VDD  sg13_lv_pmos w=12u l=0.5u ng=3 as=2.38p ad=2.38p ps=16.38u pd=16.38u    $ shift replica, 75 uA

* -----------------------------------------------------------------------------
* Clock coupling and replica
* -----------------------------------------------------------------------------
* The clock reaches the switched sources through cmim, biased from CKB. The
* replica is one 1 um finger of a latch (input device on, clock pair on the
* real clock), fed 62 uA rather than 1/16 of 1.2 mA because the gates ran
* 24 % above the replica with the full fanout. CKB is the dominant pole of
* that loop, and the bias resistors keep the clock-side pole near 130 MHz.
XCCP   CK_P   CKL_P  cap_cmim w=22u l=22u
XCCN   CK_N   CKL_N  cap_cmim w=22u l=22u
XRBP   CKB    CKL_P  VSS  rsil w=0.5u l=146u b=0    $ 2 kohm
XRBN   CKB    CKL_N  VSS  rsil w=0.5u l=146u b=0
XMRI   CKB    VDD    CKS    VSS  sg13_lv_nmos w=0.63u l=0.13u ng=1 as=0.21p ad=0.21p ps=1.94u pd=1.94u
XMRP   CKS    CKL_P  VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN   CKS    CKL_N  VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCKB   CKB    VSS    cap_cmim w=32u l=32u

* -----------------------------------------------------------------------------
* Level-shift replica
* -----------------------------------------------------------------------------
* A latch load and a shift resistor carry the sink current to XH, the shifted
* high level. XD compares one 1 um finger of a lower device (1/8) at XH,
* under a quad replica, with 75 uA, and the PMOS turns the error into sink current on VS.
XRXL   VDD    XT     VSS  rsil w=1u l=53.2u b=0
XRXS   XT     XH     VSS  rsil w=0.5u l=220u b=0
XMXS   XH     VS     VSS    VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=1.7p ad=1.36p ps=11.36u pd=8.68u
XMXQ   XD     XT     XQ     VSS  sg13_lv_nmos w=0.63u l=0.13u ng=1 as=0.21p ad=0.21p ps=1.94u pd=1.94u
XMXL   XQ     XH     VSS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXP   VS     XD     VDD    VDD  sg13_lv_pmos w=8u l=0.5u ng=2 as=1.7p ad=1.36p ps=11.36u pd=8.68u
XMXD   VS     VS     VSS    VSS  sg13_lv_nmos w=8u l=0.5u ng=2 as=1.7p ad=1.36p ps=11.36u pd=8.68u
XCXD   XD     VDD    cap_cmim w=32u l=32u

* -----------------------------------------------------------------------------
* Samplers
* -----------------------------------------------------------------------------
XL1  D_P D_N CKL_P CKL_N X_P X_N VDD VSS cml_latch      $ open while CK high
XL2  D_P D_N CKL_N CKL_P Y_P Y_N VDD VSS cml_latch      $ open while CK low

* -----------------------------------------------------------------------------
* Retimers
* -----------------------------------------------------------------------------
XL3  X_P X_N CKL_N CKL_P X3_P X3_N VDD VSS cml_latch
XL4  Y_P Y_N CKL_P CKL_N Y4_P Y4_N VDD VSS cml_latch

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
XMUX X_P X_N Y_N Y_P CKL_N CKL_P Q_P Q_N VDD VSS cml_mux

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
Cwire_ck_p  CKL_P VSS 20f    $ clock spine to five pairs
Cwire_ck_n  CKL_N VSS 20f
Cwire_vs    VS    VSS 10f
Cwire_err_p ERR_P VSS 8f     $ into the pump array
Cwire_err_n ERR_N VSS 8f
Cwire_ref_p REF_P VSS 8f
Cwire_ref_n REF_N VSS 8f
.ends pd_core
