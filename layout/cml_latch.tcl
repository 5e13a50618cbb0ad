# =============================================================================
# cml_latch.tcl    CML latch layout, mirrored about its centre
# =============================================================================
# Coordinates are taken from the block's vertical centre line. The left half
# carries the P devices, and every P net has its N twin at -x.

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# {w nf} of each pair, the load as {w segment lengths}
set sense_size {12 6}
set hold_size  {12 6}
set clock_size {10 5}
set tail_size  {96 24}
set load_size  {1 {11.88 11.88 11.88 11.88 11.88}}

load cml_latch

# -----------------------------------------------------------------------------
# Devices and loads
# -----------------------------------------------------------------------------
set cell [mirror::compact {XMDP XMDN} $sense_size {XMHP XMHN} $hold_size {XMCS XMCH} $clock_size \
    XMT $tail_size $load_size {N P}]
dict with cell {}
set mhp [dict get $devices XMHP]
set mhn [dict get $devices XMHN]

# -----------------------------------------------------------------------------
# Cross-coupling
# -----------------------------------------------------------------------------
# Under the input row, each output leaves its trunk on a track of its own
# (Q_N low, Q_P high), steps onto the shared middle track past the other
# trunk and rises to the far hold gate, so that both lines are equally long.
set x_step [expr {$x_q + 0.65}]
set x_hold [expr {$x_in + 0.4}]
set y_cross_n 1.05
set y_cross   1.6
set y_cross_p 2.15
mirror::gate_low $mhp -$x_hold
mirror::gate_low $mhn $x_hold
foreach sign {-1 1} y_own [list $y_cross_n $y_cross_p] {
    set trunk [expr {$sign * $x_q}]
    set step [expr {-$sign * $x_step}]
    set gate [expr {-$sign * $x_hold}]
    mirror::v3 $trunk $y_own
    mirror::m3 $trunk $step $y_own
    mirror::m3v $step $y_own $y_cross
    mirror::m3 $step $gate $y_cross
    mirror::m3v $gate $y_cross $y_gate_in
}

# -----------------------------------------------------------------------------
# Pins
# -----------------------------------------------------------------------------
foreach sign {-1 1} tag {P N} other {N P} {
    mirror::input CK_$tag [expr {$sign * $x_sw}] $y_pin $y_gate_sw
    mirror::input D_$tag [expr {$sign * $x_out}] $y_pin $y_gate_out
    mirror::output Q_$other [expr {$sign * $x_q}] $y_pin [list $y_q]
}

core::finish
