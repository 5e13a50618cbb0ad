# =============================================================================
# cml_xor.tcl    CML exclusive-or layout, mirrored about its centre
# =============================================================================
# The quad is drawn as the two pairs of the compact gate. The outer pair
# (XMQ1, XMQ2) shares S1 and the inner pair (XMQ4, XMQ3) shares S2, so each
# A net takes one outer and one inner gate on opposite sides. The lower pair
# stands in for the switch pair and takes the shifted B (BL) from the side,
# where each level shift is a resistor bank with its bypass cap above it.
# Coordinates are taken from the block's vertical centre line.

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
# {w nf} of each pair, the loads and shifters as {w segment lengths}, the
# bypass cap as {w l}
set quad_size   {12 6}
set lower_size  {24 12}
set tail_size   {128 32}
set sink_size   {12 3}
set load_size   {1 {11.28 11.28 11.28 11.28 11.3}}
set shift_size  {0.5 {8.945 8.945 8.945 8.945}}
set cap_size    {12 12}

# -----------------------------------------------------------------------------
# Side columns
# -----------------------------------------------------------------------------
set shift_gap   2.0
set shift_pitch 1.5
set x_a_pin     3.0
set x_b_pin     4.5
set y_a_n       1.6
set y_a_p       2.15

load cml_xor

lassign $shift_size w_shift shift_lengths
lassign $cap_size w_cap l_cap
set n_shift [llength $shift_lengths]
set shift_span [expr {$shift_pitch * ($n_shift - 1)}]
set margin [expr {$shift_gap + $shift_span + 1.0 - 0.8}]

# -----------------------------------------------------------------------------
# Quad, lower pair, tail and loads
# -----------------------------------------------------------------------------
set cell [mirror::compact {XMQ1 XMQ2} $quad_size {XMQ4 XMQ3} $quad_size {XML1 XML2} $lower_size \
    XMT $tail_size $load_size {P N} $margin]
dict with cell {}

set x_bl  [expr {$x_bank_end + $shift_gap}]
set x_bin [expr {$x_bl + $shift_span}]
set x_cap [expr {$x_bin - $w_cap / 2.0 + 0.5}]
set y_cap $y_gate_sw
set y_shift [expr {$y_q - 0.6}]

# -----------------------------------------------------------------------------
# A to the quad
# -----------------------------------------------------------------------------
# A_P takes the outer left and inner right gates, A_N the mirror. Each runs
# on its own track under the row and rises on metal4, so that both cross
# the other's track only on another layer.
foreach dev {XMQ4 XMQ3} sign {-1 1} {
    mirror::gate_low [dict get $devices $dev] [expr {$sign * $x_in}]
}
foreach tag {P N} sign {-1 1} y_track [list $y_a_p $y_a_n] {
    set x_pin [expr {$sign * $x_a_pin}]
    set outer [expr {$sign * $x_out}]
    set inner [expr {-$sign * $x_in}]
    mirror::pin A_$tag $x_pin $y_pin
    mirror::v3 $x_pin $y_track
    mirror::m4 $x_pin $y_pin $y_track
    mirror::m3 $outer $inner $y_track
    foreach x [list $outer $inner] y_gate [list $y_gate_out $y_gate_in] {
        mirror::v3 $x $y_track
        mirror::v3 $x $y_gate
        mirror::m4 $x $y_track $y_gate
    }
}

# -----------------------------------------------------------------------------
# Level shift of B
# -----------------------------------------------------------------------------
# Each shifter is a bank of segments beside the load, linked high after an
# even segment and low after an odd one, so that both ends are at the
# bottom: B at the outer segment, BL at the inner one. The sinks stand in
# the tail row above the banks.
foreach sign {-1 1} tag {P N} {
    set ends {}
    for {set k 0} {$k < $n_shift} {incr k} {
        set x [expr {$sign * ($x_bin - $shift_pitch * $k)}]
        set length [lindex $shift_lengths $k]
        set seg [mirror::resistor XRS${tag}$k $w_shift $length $x [expr {$y_shift + $length / 2.0 + 0.2}]]
        set pair [concat [core::res_end $seg R1] [core::res_end $seg R2]]
        lappend ends $pair

        # a 0.5 um end alone is short of the metal2 minimum area
        foreach {ex ey} $pair {
            core::rect metal2 [expr {$ex - 0.3}] [expr {$ey - 0.15}] [expr {$ex + 0.3}] [expr {$ey + 0.15}]
        }
    }
    core::serpentine $ends high
    set y_end [lindex $ends 0 3]

    # Bypass cap over the banks, BL on the top plate. The bottom plate is
    # taken down at the outer edge onto the B trunk, and the top plate at the
    # inner side, where the BL line from the lower pair's gate meets it.
    set cap [mirror::capacitor XCS$tag $w_cap $l_cap [expr {$sign * $x_cap}] $y_cap]
    core::cap_bottom $cap [expr {$sign * ($w_cap / 2.0 - 0.5)}]
    lassign [core::cap_top $cap [expr {$sign < 0 ? "right" : "left"}]] x_plate
    foreach x [list [expr {$x_plate - $mirror::x0}] [expr {$sign * $x_bin}]] {
        mirror::m3 [expr {$x - 0.15}] [expr {$x + 0.15}] $y_cap
    }

    # B along the pin edge, up the outer side to the bank and the cap
    set x [expr {$sign * $x_bin}]
    mirror::pin B_$tag [expr {$sign * $x_b_pin}] $y_pin
    mirror::m3 [expr {$sign * $x_b_pin}] $x $y_pin
    mirror::v3 $x $y_pin
    mirror::v3 $x $y_end
    mirror::m4 $x $y_pin $y_cap

    # BL from the lower pair's gate across to the cap, and up the inner
    # side from the bank's end to the sink
    set x [expr {$sign * $x_bl}]
    set sink [mirror::mos XMS$tag [lindex $sink_size 0] 0.5 [lindex $sink_size 1] $x $y_tail]
    lassign [core::strap $sink D -1.5] x_d1 x_d2 y_sink
    core::wire metal3 0.3 $x_d1 $y_sink $x_d2 $y_sink
    core::wire metal3 0.3 [expr {$mirror::x0 + $x}] $y_sink $x_d1 $y_sink
    mirror::gate_low $sink $x
    mirror::v3 $x $y_end
    mirror::v3 $x $y_sink
    mirror::m4 $x $y_end $y_sink
    mirror::v3 [expr {$sign * $x_sw}] $y_gate_sw
    set x_far [expr {$sign * max($sign * ($x_plate - $mirror::x0), $x_bl)}]
    mirror::m4h [expr {$sign * $x_sw}] $x_far $y_cap

    # sink sources and ring to VSS
    lassign [core::tie $sink S 1.5] ring_left x_tie y_tie
    lassign [core::ring_tap $sink right 1.5] ring_right
    core::wire metal3 0.3 $x_tie $y_tie $ring_right $y_tie
    foreach ring_x [list $ring_left $ring_right] {
        core::wire metal3 0.3 $ring_x $y_tie $ring_x $y_vss
    }
}
mirror::m3 -$x_bl $x_bl $y_nb

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
foreach sign {-1 1} tag {P N} {
    mirror::output OUT_$tag [expr {$sign * $x_q}] $y_pin [list $y_q]
}

core::finish
