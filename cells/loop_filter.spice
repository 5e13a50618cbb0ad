* =============================================================================
* loop_filter.spice    Series RC loop filter on the fine-control net
* =============================================================================

.subckt loop_filter VC VSS

* -----------------------------------------------------------------------------
* Zero resistor and integrating capacitor
* -----------------------------------------------------------------------------
XR1     VC    MID   VSS  rsil w=2u l=84u b=0
* C1 of 30 pF as four 7.5 pF plates
XC1a    MID   VSS   cap_cmim w=70.66u l=70.66u
XC1b    MID   VSS   cap_cmim w=70.66u l=70.66u
XC1c    MID   VSS   cap_cmim w=70.66u l=70.66u
XC1d    MID   VSS   cap_cmim w=70.66u l=70.66u

* -----------------------------------------------------------------------------
* Ripple capacitor
* -----------------------------------------------------------------------------
* Small because the VCO varactors already put most of C2 on this net.
XC2     VC    VSS   cap_cmim w=10.5u l=10.5u

.ends loop_filter
