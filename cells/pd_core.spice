* =============================================================================
* pd_core.spice      Half-rate linear phase detector and pump
* =============================================================================
* Every gate has at most two devices between its load and VSS. The latch and
* MUX clock devices are switched sources whose on-current follows the clock's
* high level, which is ckbuf's load top CKT. CKT is held here by a replica of
* one latch sense stack, so that the drawn core sets its own gate currents.
.subckt pd_core D_P D_N CK_P CK_N CKT TRIM2 TRIM1 TRIM0 VC Q_P Q_N IB IB_CP VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMB    IB     IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ unit, 50 uA
XMBN   PB     IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBP   PB     PB     VDD    VDD  sg13_lv_pmos w=8u l=0.5u ng=2 as=1.7p ad=1.36p ps=11.36u pd=8.68u
XMPX   XD     PB     VDD    VDD  sg13_lv_pmos w=15u l=0.5u ng=3 as=2.89p ad=2.89p ps=19.88u pd=19.88u    $ shift replica, 94 uA

* -----------------------------------------------------------------------------
* Clock level replica and CKT regulator
* -----------------------------------------------------------------------------
* XMRI and XMRC are a twelfth of a latch sense stack: XMRI stands for the on
* input device (gate at VDD), XMRC for the clock device, whose gate is CKR
* itself. With 100 uA forced in, CKR settles where a latch clock or MUX
* select device under a switched pair carries 1.2 mA. The amplifier holds CKT at CKR through XMPK,
* which carries ckbuf's driver current (3.0 mA) and the damping stack's.
XMPR   CKR    PB     VDD    VDD  sg13_lv_pmos w=16u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.06u pd=21.06u    $ 2 units, 100 uA
XMRI   CKR    VDD    CRS    VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ 12u sense device / 12
XMRC   CRS    CKR    VSS    VSS  sg13_lv_nmos w=1.17u l=0.13u ng=1 as=0.4p ad=0.4p ps=3.02u pd=3.02u    $ 14u clock device / 12
XCKR   CKR    VSS    cap_cmim w=10u l=10u

* amplifier: CKT on the side of the mirror diode, so that a high CKT raises G
XMAT   AT     IB     VSS    VSS  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ 50 uA
XMA1   AD     CKT    AT     VSS  sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=13.8u pd=13.8u    $ low density, AT stays near 0.15 V at ss, -40 C
XMA2   G      CKR    AT     VSS  sg13_lv_nmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=13.8u pd=13.8u
XMA3   AD     AD     VDD    VDD  sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMA4   G      AD     VDD    VDD  sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCG    G      VDD    cap_cmim w=40u l=40u    $ 2.4 pF: the dominant pole, well below CKT's

* pass device and damping stack
XMPK   CKT    G      VDD    VDD  sg13_lv_pmos w=400u l=0.13u ng=50 as=69.8p ad=69.8p ps=442.8u pd=442.8u    $ 4 mA with G near 0.5 V and 0.25 V across at ss, -40 C
XMQI   CKT    VDD    CQS    VSS  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ an eighth of a latch stack, about 0.15 mA
XMQC   CQS    CKT    VSS    VSS  sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.18u pd=4.18u
XCKT   CKT    VSS    cap_cmim w=36u l=36u    $ 1.9 pF holds CKT through the clock edges

* -----------------------------------------------------------------------------
* Level-shift replica
* -----------------------------------------------------------------------------
* A latch load and a shift resistor carry the sink current to XH, the shifted
* high level. XD compares one 1 um finger of an XOR lower device (1/5) at XH,
* under a quad replica, with 94 uA, and the PMOS turns the error into sink
* current on VS. XCXD makes XD the dominant pole of that loop.
XRXL   VDD    XT     VSS  rsil w=1u l=58u b=0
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
XL1  D_P D_N CK_P CK_N X_P X_N VDD VSS cml_latch      $ open while CK high
XL2  D_P D_N CK_N CK_P Y_P Y_N VDD VSS cml_latch      $ open while CK low

* -----------------------------------------------------------------------------
* Retimers
* -----------------------------------------------------------------------------
XL3  X_P X_N CK_N CK_P X3_P X3_N VDD VSS cml_latch
XL4  Y_P Y_N CK_P CK_N Y4_P Y4_N VDD VSS cml_latch

* -----------------------------------------------------------------------------
* Error and reference
* -----------------------------------------------------------------------------
XERR Y_P Y_N X_P X_N ERR_P ERR_N VS VDD VSS cml_xor
XREF Y4_P Y4_N X3_P X3_N REF_P REF_N VS VDD VSS cml_xor

* -----------------------------------------------------------------------------
* Data
* -----------------------------------------------------------------------------
* The MUX reads the retimers, so that the samplers drive only a retimer and
* the ERR XOR. X3 holds while CK is high and passes then; Y4 enters crossed
* and passes while CK is low, so the bits taken on the falling edge come out
* inverted.
XMUX X3_P X3_N Y4_N Y4_P CK_P CK_N Q_P Q_N VDD VSS cml_mux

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
Cwire_ck_p  CK_P  VSS 20f    $ clock spine to five gates
Cwire_ck_n  CK_N  VSS 20f
Cwire_vs    VS    VSS 10f
Cwire_err_p ERR_P VSS 8f     $ into the pump array
Cwire_err_n ERR_N VSS 8f
Cwire_ref_p REF_P VSS 8f
Cwire_ref_n REF_N VSS 8f
.ends pd_core
