* =============================================================================
* loop_filter.spice    Series RC loop filter on the fine-control net
* =============================================================================

.subckt loop_filter VC VSS

* -----------------------------------------------------------------------------
* Zero resistor and integrating capacitor
* -----------------------------------------------------------------------------
XR1     VC    MID   VSS  rsil w=2u l=79u b=0    $ 280 ohm, for the measured detector gain
* C1 of 56 pF as eight 7 pF plates
XC1a    MID   VSS   cap_cmim w=68.27u l=68.27u
XC1b    MID   VSS   cap_cmim w=68.27u l=68.27u
XC1c    MID   VSS   cap_cmim w=68.27u l=68.27u
XC1d    MID   VSS   cap_cmim w=68.27u l=68.27u
XC1e    MID   VSS   cap_cmim w=68.27u l=68.27u
XC1f    MID   VSS   cap_cmim w=68.27u l=68.27u
XC1g    MID   VSS   cap_cmim w=68.27u l=68.27u
XC1h    MID   VSS   cap_cmim w=68.27u l=68.27u

* -----------------------------------------------------------------------------
* Ripple capacitor
* -----------------------------------------------------------------------------
* Small because the VCO varactors already put most of C2 on this net.
XC2     VC    VSS   cap_cmim w=10.5u l=10.5u

.ends loop_filter
