# =============================================================================
# cml_xor.tcl    CML exclusive-or layout, mirrored about its centre
# =============================================================================
# Coordinates below are taken from the block's vertical centre line, and
# shifted by x0 when drawn. Mirroring swaps OUT_P with OUT_N, B_P with B_N
# and S1 with S2, and maps each A net onto itself.
load cml_xor

mirror::axis 21.0

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
set half     21.0
set y_in     0.3
set y_b      1.2
set y_vss    2.5
set y_tail   6.4
set y_low    11.8
set y_s1     13.8
set y_s      14.5
set y_s2     15.2
set y_quad_n 16.6
set y_a_n    18.875
set y_a_p    19.575
set y_quad_p 21.5
set y_shift  18.68
set y_load   33.7
set y_cap    38.0
set y_vdd    44.0
set y_out    45.2

set x_a_p       2.0
set x_a_n       1.2
set x_b         0.4
set x_rise      2.55
set x_drop      3.45
set x_quad      3.0
set x_out       4.0
set x_vss_quad  4.53
set x_tl        5.1
set x_low       4.57
set x_gate_low  7.3
set x_vss_tail  7.55
set x_vss_low   8.14
set x_shift     10.0
set x_vss_shift 11.83
set x_bl        13.0
set x_cap       15.0
set x_bin       20.0

# -----------------------------------------------------------------------------
# Rails, tail and level-shift sinks
# -----------------------------------------------------------------------------
mirror::rails $half $y_vss $y_vdd
lassign [mirror::tail XMT 64 16 $y_tail] mt y_tie y_tl_low

set msp [mirror::mos XMSP 12 0.5 3 -$x_shift $y_tail]
set msn [mirror::mos XMSN 12 0.5 3 $x_shift $y_tail]
core::tie $msp S -1.5
mirror::tie_right $msn -1.5
lassign [core::strap $msp D 1.5] - bl_x2 y_sink
lassign [core::strap $msn D 1.5] bl_x1
mirror::m3 -$x_bl [expr {$bl_x2 - $mirror::x0}] $y_sink
mirror::m3 [expr {$bl_x1 - $mirror::x0}] $x_bl $y_sink

# one NB line across the three gate bars, out to the left edge
set y_nb [mirror::gate $mt 0]
mirror::gate $msp -$x_shift
mirror::gate $msn $x_shift
mirror::m3 [expr {-$half + 0.15}] $x_shift $y_nb
mirror::label NB [expr {-$half + 0.3}] $y_nb

# -----------------------------------------------------------------------------
# Lower pair
# -----------------------------------------------------------------------------
lassign [mirror::switch_pair {XML1 XML2} 24 12 $x_low $y_low $x_gate_low $x_vss_low $x_tl $y_tl_low] \
    y_low_d y_bl

# shifted B to the gates
foreach sign {-1 1} {
    mirror::m3 [expr {$sign * $x_bl}] [expr {$sign * $x_gate_low}] $y_bl
    mirror::v3 [expr {$sign * $x_bl}] $y_bl
}

# -----------------------------------------------------------------------------
# Switching quad
# -----------------------------------------------------------------------------
# A_N gates form the lower row and A_P gates the upper one, so that both A
# lines share the channel between them. Each side's drains are one output.
set mq4 [mirror::mos XMQ4 10 0.13 4 -$x_quad $y_quad_n]
set mq2 [mirror::mos XMQ2 10 0.13 4 $x_quad $y_quad_n]
set mq1 [mirror::mos XMQ1 10 0.13 4 -$x_quad $y_quad_p]
set mq3 [mirror::mos XMQ3 10 0.13 4 $x_quad $y_quad_p]

foreach dev [list $mq4 $mq2 $mq1 $mq3] {
    lassign [core::strap $dev S -0.5] - - y_src
    lassign [core::strap $dev D 0.5] - - y_drn
    dict set rows [dict get $dev y] [list $y_src $y_drn]
}
lassign [dict get $rows $y_quad_n] y_src_n y_drn_n
lassign [dict get $rows $y_quad_p] y_src_p y_drn_p

foreach dev [list $mq4 $mq1] side {left left} {
    mirror::ring $dev $side -1.0 -$x_vss_quad
}
foreach dev [list $mq2 $mq3] side {right right} {
    mirror::ring $dev $side -1.0 $x_vss_quad
}

# A lines in the channel, met by short jogs from the gate bars. The two
# heights make A_P and A_N equally long from their pins (26.2 um).
foreach sign {-1 1} {
    set x [expr {$sign * $x_quad}]
    set y_gate_n [mirror::gate [expr {$sign < 0 ? $mq4 : $mq2}] $x]
    mirror::m3v $x $y_gate_n $y_a_n
    set y_gate_p [mirror::gate_low [expr {$sign < 0 ? $mq1 : $mq3}] $x]
    mirror::m3v $x $y_a_p $y_gate_p
}
mirror::m3 -$x_quad $x_quad $y_a_n
mirror::m3 -$x_quad $x_quad $y_a_p

# -----------------------------------------------------------------------------
# Lower pair drains to the quad
# -----------------------------------------------------------------------------
# S1 rises on the left to XMQ1 and crosses low to XMQ2, and S2 is its
# mirror crossing high. Both step onto the middle track before their drops,
# so that the two are equally long.
foreach sign {-1 1} y_cross [list $y_s1 $y_s2] {
    set rise [expr {$sign * $x_rise}]
    set drop [expr {-$sign * $x_drop}]
    mirror::v3 $rise $y_low_d
    mirror::v3 $rise $y_cross
    mirror::v3 $rise $y_src_p
    mirror::m4 $rise $y_low_d $y_src_p
    mirror::m3 $rise $drop $y_cross
    mirror::m3v $drop $y_cross $y_s
    mirror::v3 $drop $y_s
    mirror::v3 $drop $y_src_n
    mirror::m4 $drop $y_s $y_src_n
}

# -----------------------------------------------------------------------------
# Level shift of B
# -----------------------------------------------------------------------------
# Each 118.64 um shifter is four 29.66 um segments in series, with both
# ends at the bottom: B at the outer one, BL at the inner one.
foreach sign {-1 1} tag {P N} {
    set ends {}
    foreach k {0 1 2 3} x {17.5 16.0 14.5 13.0} {
        set seg [mirror::resistor XRS${tag}$k 0.5 29.66 [expr {$sign * $x}] $y_shift]
        set pair [concat [core::res_end $seg R1] [core::res_end $seg R2]]
        lappend ends $pair

        # a 0.5 um end alone is short of the metal2 minimum area
        foreach {ex ey} $pair {
            core::rect metal2 [expr {$ex - 0.3}] [expr {$ey - 0.15}] [expr {$ex + 0.3}] [expr {$ey + 0.15}]
        }
    }
    lassign [lindex $ends 0] tx0 ty0 bx0 by0
    lassign [lindex $ends 1] tx1 ty1 bx1 by1
    lassign [lindex $ends 2] tx2 ty2 bx2 by2
    lassign [lindex $ends 3] tx3 ty3 bx3 by3
    core::wire metal3 0.3 $tx0 $ty0 $tx1 $ty1
    core::wire metal3 0.3 $bx1 $by1 $bx2 $by2
    core::wire metal3 0.3 $tx2 $ty2 $tx3 $ty3
    set y_shift_end $by0

    mirror::m3 [expr {$sign * $x_bin}] [expr {$bx0 - $mirror::x0}] $y_shift_end
    mirror::v3 [expr {$sign * $x_bin}] $y_shift_end

    # coupling cap, B on the top plate
    set cap [mirror::capacitor XCS$tag 6 6 [expr {$sign * $x_cap}] $y_cap]
    core::cap_bottom $cap [expr {-$sign * 2.0}]
    if {$sign < 0} {core::cap_top $cap left} else {core::cap_top $cap}
    mirror::v3 [expr {$sign * $x_bl}] $y_cap
    mirror::v3 [expr {$sign * $x_bin}] $y_cap

    # BL trunk: shifter end, sink drain, gate line, cap bottom
    set x [expr {$sign * $x_bl}]
    mirror::v3 $x $y_shift_end
    mirror::v3 $x $y_sink
    mirror::m4 $x $y_shift_end $y_cap
}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
# Each 70.79 um load is four segments in series (three of 17.70 um and one
# of 17.69 um). The outer segment takes VDD, and the inner one meets OUT.
set y_out_top [mirror::loads $y_load $y_vdd {10.0 8.0 6.0 4.0} {17.7 17.7 17.7 17.69} {P N}]

# -----------------------------------------------------------------------------
# Trunks and pins
# -----------------------------------------------------------------------------
mirror::pin A_P -$x_a_p $y_in
mirror::v3 -$x_a_p $y_a_p
mirror::m4 -$x_a_p $y_in $y_a_p
mirror::pin A_N -$x_a_n $y_in
mirror::v3 -$x_a_n $y_a_n
mirror::m4 -$x_a_n $y_in $y_a_n

foreach sign {-1 1} tag {P N} {
    # B along the bottom to the shifter and the cap
    set x [expr {$sign * $x_b}]
    mirror::pin B_$tag $x $y_in
    core::via via3 [expr {$mirror::x0 + $x}] $y_b
    mirror::m4 $x $y_in $y_b
    mirror::m3 $x [expr {$sign * $x_bin}] $y_b
    mirror::v3 [expr {$sign * $x_bin}] $y_b
    mirror::m4 [expr {$sign * $x_bin}] $y_b $y_cap

    # output through the drains and the load
    set x [expr {$sign * $x_out}]
    mirror::pin OUT_$tag $x $y_out
    mirror::v3 $x $y_drn_n
    mirror::v3 $x $y_drn_p
    mirror::v3 $x $y_out_top
    mirror::m4 $x $y_drn_n $y_out

    # ring drops to the VSS rail
    foreach x [list $x_vss_quad $x_vss_low $x_vss_tail $x_vss_shift] \
            top [list [expr {$y_quad_p - 1.0}] $y_low $y_tie $y_tie] {
        mirror::v3 [expr {$sign * $x}] $y_vss
        mirror::m4 [expr {$sign * $x}] $y_vss $top
    }
    mirror::v3 [expr {$sign * $x_vss_tail}] $y_tie
    mirror::v3 [expr {$sign * $x_vss_shift}] $y_tie
}

core::finish
