* =============================================================================
* cml_xor_sym.spice  Symmetric two-level CML exclusive-or
* =============================================================================
.subckt cml_xor_sym A_P A_N B_P B_N OUT_P OUT_N VS VDD VSS

* -----------------------------------------------------------------------------
* Level shifts
* -----------------------------------------------------------------------------
* Every input is shifted down by the same kind of network. The sinks share VS
* from the core's replica, which puts the shifted high level where a lower
* device carries half the gate current. The caps carry the edges past the
* resistors and are about five times the lower gate, so that the slow part of
* the shift stays small.
XRAP   A_P    AL_P   VSS  rsil w=0.5u l=220u b=0    $ 3 kohm
XRAN   A_N    AL_N   VSS  rsil w=0.5u l=220u b=0
XRBP   B_P    BL_P   VSS  rsil w=0.5u l=220u b=0
XRBN   B_N    BL_N   VSS  rsil w=0.5u l=220u b=0
XCAP   A_P    AL_P   cap_cmim w=6u l=6u
XCAN   A_N    AL_N   cap_cmim w=6u l=6u
XCBP   B_P    BL_P   cap_cmim w=6u l=6u
XCBN   B_N    BL_N   cap_cmim w=6u l=6u
XMSAP  AL_P   VS     VSS    VSS  sg13_lv_nmos w=16u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.06u pd=21.06u    $ low density, the shifted low level nears 0.25 V at ff
XMSAN  AL_N   VS     VSS    VSS  sg13_lv_nmos w=16u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMSBP  BL_P   VS     VSS    VSS  sg13_lv_nmos w=16u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.06u pd=21.06u
XMSBN  BL_N   VS     VSS    VSS  sg13_lv_nmos w=16u l=0.5u ng=4 as=3.06p ad=3.06p ps=21.06u pd=21.06u

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
XRP    VDD    OUT_P  VSS  rsil w=1u l=53.2u b=0    $ 0.55 V swing at 1.5 mA, fast into the pump switches
XRN    VDD    OUT_N  VSS  rsil w=1u l=53.2u b=0

* -----------------------------------------------------------------------------
* Half cell with A on the quad, B on the lower level
* -----------------------------------------------------------------------------
XMQ1A  OUT_P  A_P    S1A    VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ2A  OUT_N  A_N    S1A    VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ3A  OUT_N  A_P    S2A    VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ4A  OUT_P  A_N    S2A    VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XML1A  S1A    BL_P   VSS    VSS  sg13_lv_nmos w=8u l=0.13u ng=8 as=1.87p ad=1.7p ps=13.74u pd=12.32u    $ switched source, 0.75 mA when on
XML2A  S2A    BL_N   VSS    VSS  sg13_lv_nmos w=8u l=0.13u ng=8 as=1.87p ad=1.7p ps=13.74u pd=12.32u

* -----------------------------------------------------------------------------
* Half cell with B on the quad, A on the lower level
* -----------------------------------------------------------------------------
XMQ1B  OUT_P  B_P    S1B    VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ2B  OUT_N  B_N    S1B    VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ3B  OUT_N  B_P    S2B    VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XMQ4B  OUT_P  B_N    S2B    VSS  sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u
XML1B  S1B    AL_P   VSS    VSS  sg13_lv_nmos w=8u l=0.13u ng=8 as=1.87p ad=1.7p ps=13.74u pd=12.32u
XML2B  S2B    AL_N   VSS    VSS  sg13_lv_nmos w=8u l=0.13u ng=8 as=1.87p ad=1.7p ps=13.74u pd=12.32u
.ends cml_xor_sym
