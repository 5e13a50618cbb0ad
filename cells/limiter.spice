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
* Bias and common-mode replica
* -----------------------------------------------------------------------------
XMD IB IB VSS VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMR VCM IB VSS VSS sg13_lv_nmos w=16u l=0.3u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
XRR VDD VCM VSS rsil w=0.5u l=141.57u b=0
XCV VCM VSS cap_cmim w=12u l=12u

* -----------------------------------------------------------------------------
* Stage 1
* -----------------------------------------------------------------------------
XR1P VDD O1_P VSS rsil w=1u l=50.84u b=0
XR1N VDD O1_N VSS rsil w=1u l=50.84u b=0
* Input pair is 24/0.2 to hold the offset sigma near 2.5 mV.
XM1P O1_N G1_P S1 VSS sg13_lv_nmos w=24u l=0.2u ng=16 as=4.59p ad=4.08p ps=33.12u pd=29.44u
XM1N O1_P G1_N S1 VSS sg13_lv_nmos w=24u l=0.2u ng=16 as=4.59p ad=4.08p ps=33.12u pd=29.44u
XM1T S1 IB VSS VSS sg13_lv_nmos w=208u l=0.3u ng=26 as=38.08p ad=35.36p ps=233.5u pd=216.8u
* Cross pair with split tails. XRX1 keeps its negative conductance below 1/R
* so the stage never latches, and XCX1 cancels part of the node capacitance.
XM1CP O1_N O1_P T1P VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM1CN O1_P O1_N T1N VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM1UP T1P IB VSS VSS sg13_lv_nmos w=48u l=0.3u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
XM1UN T1N IB VSS VSS sg13_lv_nmos w=48u l=0.3u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
XRX1 T1P T1N VSS rsil w=1u l=34.09u b=0
XCX1 T1P T1N cap_cmim w=12u l=12u
Cwire_o1_p O1_P VSS 5f    $ route to stage 2
Cwire_o1_n O1_N VSS 5f

* -----------------------------------------------------------------------------
* Stage 2
* -----------------------------------------------------------------------------
XR2P VDD O2_P VSS rsil w=1u l=50.84u b=0
XR2N VDD O2_N VSS rsil w=1u l=50.84u b=0
XM2P O2_N O1_P S2 VSS sg13_lv_nmos w=12u l=0.13u ng=8 as=2.55p ad=2.04p ps=18.4u pd=14.72u
XM2N O2_P O1_N S2 VSS sg13_lv_nmos w=12u l=0.13u ng=8 as=2.55p ad=2.04p ps=18.4u pd=14.72u
XM2T S2 IB VSS VSS sg13_lv_nmos w=208u l=0.3u ng=26 as=38.08p ad=35.36p ps=233.5u pd=216.8u
* Cross pair with split tails. XRX2 keeps its negative conductance below 1/R
* so the stage never latches, and XCX2 cancels part of the node capacitance.
XM2CP O2_N O2_P T2P VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM2CN O2_P O2_N T2N VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XM2UP T2P IB VSS VSS sg13_lv_nmos w=48u l=0.3u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
XM2UN T2N IB VSS VSS sg13_lv_nmos w=48u l=0.3u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
XRX2 T2P T2N VSS rsil w=1u l=34.09u b=0
XCX2 T2P T2N cap_cmim w=12u l=12u
Cwire_o2_p O2_P VSS 5f    $ route to stage 3
Cwire_o2_n O2_N VSS 5f

* -----------------------------------------------------------------------------
* Stage 3
* -----------------------------------------------------------------------------
XR3P VDD D_P VSS rsil w=1u l=27.02u b=0
XR3N VDD D_N VSS rsil w=1u l=27.02u b=0
XM3P D_N O2_P S3 VSS sg13_lv_nmos w=16u l=0.13u ng=12 as=3.173p ad=2.72p ps=23.43u pd=20.08u
XM3N D_P O2_N S3 VSS sg13_lv_nmos w=16u l=0.13u ng=12 as=3.173p ad=2.72p ps=23.43u pd=20.08u
XM3T S3 IB VSS VSS sg13_lv_nmos w=208u l=0.3u ng=26 as=38.08p ad=35.36p ps=233.5u pd=216.8u
* Cross pair with split tails. XRX3 keeps its negative conductance below 1/R
* so the stage never latches, and XCX3 cancels part of the node capacitance.
XM3CP D_N D_P T3P VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XM3CN D_P D_N T3N VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XM3UP T3P IB VSS VSS sg13_lv_nmos w=56u l=0.3u ng=8 as=11.9p ad=9.52p ps=73.4u pd=58.72u
XM3UN T3N IB VSS VSS sg13_lv_nmos w=56u l=0.3u ng=8 as=11.9p ad=9.52p ps=73.4u pd=58.72u
XRX3 T3P T3N VSS rsil w=1u l=34.09u b=0
XCX3 T3P T3N cap_cmim w=12u l=12u
Cwire_d_p D_P VSS 10f    $ route to the sampler
Cwire_d_n D_N VSS 10f

.ends limiter
