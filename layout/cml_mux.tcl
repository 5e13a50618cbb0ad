# =============================================================================
# cml_mux.tcl    CML 2:1 select layout, mirrored about its centre
# =============================================================================
# The floor plan is the latch's, with the A pair in place of the sense pair
# and the B pair in place of the hold pair. Coordinates are taken from the
# vertical centre line.

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# {w nf} of each pair, the load as {w segment lengths}
set a_size      {16 8}
set b_size      {16 8}
set select_size {10 5}
set tail_size   {96 24}
set load_size   {1 {11.88 11.88 11.88 11.88 11.88}}

load cml_mux

# -----------------------------------------------------------------------------
# Devices and loads
# -----------------------------------------------------------------------------
set cell [mirror::compact {XMAP XMAN} $a_size {XMBP XMBN} $b_size {XMSA XMSB} $select_size \
    XMT $tail_size $load_size {N P}]
dict with cell {}
set mbp [dict get $devices XMBP]
set mbn [dict get $devices XMBN]

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------
mirror::gate_low $mbp -$x_in
mirror::gate_low $mbn $x_in
foreach sign {-1 1} tag {P N} other {N P} {
    mirror::input SEL_$tag [expr {$sign * $x_sw}] $y_pin $y_gate_sw
    mirror::input A_$tag [expr {$sign * $x_out}] $y_pin $y_gate_out
    mirror::input B_$tag [expr {$sign * $x_in}] $y_pin $y_gate_in
    mirror::output OUT_$other [expr {$sign * $x_q}] $y_pin [list $y_q]
}

core::finish
