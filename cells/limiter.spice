* =============================================================================
* limiter.spice    Three-stage CML limiter with input termination
* =============================================================================
.subckt limiter IN_P IN_N D_P D_N IB VDD VSS

* -----------------------------------------------------------------------------
* Input termination and coupling
* -----------------------------------------------------------------------------
* The termination midpoint floats, so the source common mode sets no current.
XRT1 IN_P TERM VSS rsil w=4u l=26.82u b=0
XRT2 IN_N TERM VSS rsil w=4u l=26.82u b=0
XCC1 IN_P G1_P cap_cmim w=36u l=36u
XCC2 IN_N G1_N cap_cmim w=36u l=36u
XRB1 G1_P VCM VSS rsil w=0.5u l=141.57u b=0
XRB2 G1_N VCM VSS rsil w=0.5u l=141.57u b=0

* -----------------------------------------------------------------------------
* Bias and gate common mode
* -----------------------------------------------------------------------------
* Mirror units are 13.3/0.5 rather than 0.3 um long, because the tails sit near
* 0.2 V while the diode sits near 0.45 V and the shorter unit lost 20 % at ss.
XMD  IB  IB VSS VSS sg13_lv_nmos w=13.3u l=0.5u ng=1 as=4.52p ad=4.52p ps=27.28u pd=27.28u
XMR  VCM IB VSS VSS sg13_lv_nmos w=26.6u l=0.5u ng=2 as=9.04p ad=4.52p ps=54.56u pd=27.28u
* VCM sits about 0.11 V below VDD and biases every stage. Higher, the pairs
* leave saturation at ff, 105 C and lose 4 dB. Lower, the tails lose their
* 100 mV at ss, -40 C.
XRR  VDD VCM VSS rsil w=0.5u l=78u b=0
XCV  VCM VSS cap_cmim w=12u l=12u

* -----------------------------------------------------------------------------
* Stage 1
* -----------------------------------------------------------------------------
XR1P VDD O1_P VSS rsil w=1u l=60.74u b=0
XR1N VDD O1_N VSS rsil w=1u l=60.74u b=0
XM1P O1_N G1_P S1 VSS sg13_lv_nmos w=24u l=0.2u ng=16 as=4.59p ad=4.08p ps=33.12u pd=29.44u
XM1N O1_P G1_N S1 VSS sg13_lv_nmos w=24u l=0.2u ng=16 as=4.59p ad=4.08p ps=33.12u pd=29.44u
XM1T S1 IB VSS VSS sg13_lv_nmos w=425.6u l=0.5u ng=32 as=76.87p ad=72.35p ps=463.8u pd=436.5u
* Cross pair on source resistors. The 640 ohm rsil to VSS bounds each side's
* gm below 1/R of the load at every corner, so the stage never latches, and
* XRX1 and XCX1 degenerate and peak the differential gain. Current-source
* tails here sat 30 to 120 mV in triode, since their gates are the outputs.
XM1CP O1_N O1_P T1P VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM1CN O1_P O1_N T1N VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XR1UP T1P VSS VSS rsil w=1u l=90u b=0
XR1UN T1N VSS VSS rsil w=1u l=90u b=0
XRX1 T1P T1N VSS rsil w=1u l=34.09u b=0
XCX1 T1P T1N cap_cmim w=12u l=12u
Cwire_o1_p O1_P VSS 5f    $ route to stage 2
Cwire_o1_n O1_N VSS 5f

* -----------------------------------------------------------------------------
* Coupling 1 to 2
* -----------------------------------------------------------------------------
* 300 fF and 2.5 kohm put the high-pass near 210 MHz. AC coupling blocks the
* offset of stage 1 and lets stage 2 sit at VCM instead of the stage 1 level.
XCC12P O1_P G2_P cap_cmim w=14.14u l=14.14u
XCC12N O1_N G2_N cap_cmim w=14.14u l=14.14u
XRB2P  G2_P VCM VSS rsil w=0.5u l=180.83u b=0
XRB2N  G2_N VCM VSS rsil w=0.5u l=180.83u b=0
Cwire_g2_p G2_P VSS 4f    $ bottom plate and route
Cwire_g2_n G2_N VSS 4f

* -----------------------------------------------------------------------------
* Stage 2
* -----------------------------------------------------------------------------
XR2P VDD O2_P VSS rsil w=1u l=60.74u b=0
XR2N VDD O2_N VSS rsil w=1u l=60.74u b=0
XM2P O2_N G2_P S2 VSS sg13_lv_nmos w=14u l=0.13u ng=10 as=2.86p ad=2.38p ps=20.88u pd=17.4u
XM2N O2_P G2_N S2 VSS sg13_lv_nmos w=14u l=0.13u ng=10 as=2.86p ad=2.38p ps=20.88u pd=17.4u
XM2T S2 IB VSS VSS sg13_lv_nmos w=425.6u l=0.5u ng=32 as=76.87p ad=72.35p ps=463.8u pd=436.5u
XM2CP O2_N O2_P T2P VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM2CN O2_P O2_N T2N VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XR2UP T2P VSS VSS rsil w=1u l=90u b=0
XR2UN T2N VSS VSS rsil w=1u l=90u b=0
XRX2 T2P T2N VSS rsil w=1u l=34.09u b=0
XCX2 T2P T2N cap_cmim w=12u l=12u
Cwire_o2_p O2_P VSS 5f    $ route to stage 3
Cwire_o2_n O2_N VSS 5f

* -----------------------------------------------------------------------------
* Coupling 2 to 3
* -----------------------------------------------------------------------------
XCC23P O2_P G3_P cap_cmim w=14.14u l=14.14u
XCC23N O2_N G3_N cap_cmim w=14.14u l=14.14u
XRB3P  G3_P VCM VSS rsil w=0.5u l=180.83u b=0
XRB3N  G3_N VCM VSS rsil w=0.5u l=180.83u b=0
Cwire_g3_p G3_P VSS 4f    $ bottom plate and route
Cwire_g3_n G3_N VSS 4f

* -----------------------------------------------------------------------------
* Stage 3
* -----------------------------------------------------------------------------
* The load sets the output swing, 0.32 V single-ended at ss, 0.39 V at tt and
* 0.28 V at ff.
XR3P VDD D_P VSS rsil w=1u l=48u b=0
XR3N VDD D_N VSS rsil w=1u l=48u b=0
XM3P D_N G3_P S3 VSS sg13_lv_nmos w=16u l=0.13u ng=12 as=3.17p ad=2.72p ps=23.43u pd=20.08u
XM3N D_P G3_N S3 VSS sg13_lv_nmos w=16u l=0.13u ng=12 as=3.17p ad=2.72p ps=23.43u pd=20.08u
XM3T S3 IB VSS VSS sg13_lv_nmos w=425.6u l=0.5u ng=32 as=76.87p ad=72.35p ps=463.8u pd=436.5u
XM3CP D_N D_P T3P VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XM3CN D_P D_N T3N VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XR3UP T3P VSS VSS rsil w=1u l=150u b=0    $ higher, as the stage 3 pair runs at a higher output level
XR3UN T3N VSS VSS rsil w=1u l=150u b=0
XRX3 T3P T3N VSS rsil w=1u l=34.09u b=0
XCX3 T3P T3N cap_cmim w=12u l=12u
Cwire_d_p D_P VSS 10f    $ route to the sampler
Cwire_d_n D_N VSS 10f

.ends limiter
