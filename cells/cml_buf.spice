* =============================================================================
* cml_buf.spice      CML buffer into the pump switches
* =============================================================================
.subckt cml_buf IN_P IN_N OUT_P OUT_N IB VDD VSS

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=49.36u b=0    $ 0.42 V swing at 1.2 mA
XRN    VDD    OUT_N  VSS  rsil w=1u l=49.36u b=0

* -----------------------------------------------------------------------------
* Pair and tail
* -----------------------------------------------------------------------------
XMP    OUT_N  IN_P   S      VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMN    OUT_P  IN_N   S      VSS  sg13_lv_nmos w=12u l=0.13u ng=6 as=2.38p ad=2.38p ps=16.38u pd=16.38u
XMT    S      IB     VSS    VSS  sg13_lv_nmos w=96u l=0.5u ng=24 as=17p ad=17p ps=108.5u pd=108.5u    $ 24 units, 1.2 mA
.ends cml_buf
