* =============================================================================
* bias.spice    Reference mirror, six 50 uA block currents
* =============================================================================
.subckt bias IREF IB_LIM IB_CKB IB_PD IB_CP IB_VCO IB_OUT VDD VSS

* -----------------------------------------------------------------------------
* NMOS input mirror
* -----------------------------------------------------------------------------
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u    $ short enough to settle within 1 ns
XMN1 PG IREF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* -----------------------------------------------------------------------------
* PMOS output mirrors
* -----------------------------------------------------------------------------
* Wide enough that Vdsat stays near 0.1 V and the output holds its current with
* only 0.34 V across it (1.14 V supply, 0.8 V load). L is 0.5 um, not longer,
* because the gate line must charge within the oscillator's start-up time.
XMP0 PG PG VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMP1 IB_LIM PG VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP2 IB_CKB PG VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP3 IB_PD PG VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP4 IB_CP PG VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP5 IB_VCO PG VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP6 IB_OUT PG VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* -----------------------------------------------------------------------------
* Gate line
* -----------------------------------------------------------------------------
Cwire_pg PG VSS 20f    $ gate line to six outputs

.ends bias
