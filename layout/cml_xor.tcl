# =============================================================================
# cml_xor.tcl    CML exclusive-or layout, mirrored about its centre
# =============================================================================
# Coordinates below are taken from the block's vertical centre line, and
# shifted by x0 when drawn. Mirroring swaps OUT_P with OUT_N, B_P with B_N
# and S1 with S2, and maps each A net onto itself.
load cml_xor

namespace eval cml_xor {
    variable x0 21.0
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
proc cml_xor::mos {name w l nf cx cy} {
    variable x0
    set finger [expr {double($w) / $nf}]
    set half_w [expr {$nf / 2.0 * ($l + 0.38) + 0.51}]
    set half_h [expr {$finger / 2.0 + 0.59}]
    set x [expr {$x0 + $cx - $half_w}]
    set y [expr {$cy - $half_h}]
    if {$l < 0.5} {
        set dev [core::mos $name nmos $w $l $nf $x $y]
    } else {
        # At l = 0.5 um and 4 um fingers the full via column brings the
        # finger's metal2 within 0.15 um of the gate bar (M2.b), so the
        # drain and source vias cover 90% of the finger.
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::sg13_lv_nmos $name w $finger l $l nf $nf \
            conn_gates 1 guard 1 viasrc 90 viadrn 90
        set dev [core::origin $name [dict create type nmos w $finger l $l nf $nf \
            pitch [expr {$l + 0.38}]]]
    }
    if {abs([dict get $dev x] - $x0 - $cx) > 0.004 || abs([dict get $dev y] - $cy) > 0.004} {
        error "$name placed off its centre"
    }
    return $dev
}

proc cml_xor::resistor {name w l cx cy} {
    variable x0
    return [core::resistor $name $w $l [expr {$x0 + $cx - $w / 2.0}] [expr {$cy - $l / 2.0 - 0.35}]]
}

proc cml_xor::m3 {x1 x2 y} {
    variable x0
    core::wire metal3 0.3 [expr {$x0 + $x1}] $y [expr {$x0 + $x2}] $y
}

proc cml_xor::m3v {x y1 y2} {
    variable x0
    core::wire metal3 0.3 [expr {$x0 + $x}] $y1 [expr {$x0 + $x}] $y2
}

proc cml_xor::m4 {x y1 y2} {
    variable x0
    core::wire metal4 0.3 [expr {$x0 + $x}] $y1 [expr {$x0 + $x}] $y2
}

# via3 with a metal3 pad of the minimum area
proc cml_xor::v3 {x y} {
    variable x0
    set ax [expr {$x0 + $x}]
    core::via via3 $ax $y
    core::rect metal3 [expr {$ax - 0.3}] [expr {$y - 0.15}] [expr {$ax + 0.3}] [expr {$y + 0.15}]
}

# gate via at centred x, returns its y
proc cml_xor::gate {dev x} {
    variable x0
    lassign [core::gate_via $dev [expr {$x0 + $x}]] gx gy
    return $gy
}

# guard ring to metal3, the pad run outward to a metal4 drop at x_drop
proc cml_xor::ring {dev side dy x_drop} {
    variable x0
    lassign [core::ring_tap $dev $side $dy] rx ry
    set out [expr {$side eq "left" ? -0.3 : 0.3}]
    core::wire metal3 0.3 [expr {$rx + $out}] $ry [expr {$x0 + $x_drop}] $ry
    core::via via3 [expr {$x0 + $x_drop}] $ry
    return $ry
}

proc cml_xor::label {name x y} {
    variable x0
    core::label $name metal3 [expr {$x0 + $x}] $y
}

# input or output pin: a metal3 pad at the edge, via3 to its metal4 trunk
proc cml_xor::pin {name x y} {
    variable x0
    set ax [expr {$x0 + $x}]
    core::rect metal3 [expr {$ax - 0.25}] [expr {$y - 0.3}] [expr {$ax + 0.25}] [expr {$y + 0.3}]
    core::via via3 $ax $y
    cml_xor::label $name $x $y
}

# gate via on the bottom bar, for a gate line below the device
proc cml_xor::gate_low {dev x} {
    variable x0
    set y [expr {[dict get $dev y] - [dict get $dev w] / 2.0 - 0.22}]
    core::via via2 [expr {$x0 + $x}] $y 0.3 0.2
    return $y
}

# sources tied to the guard ring's right side, the mirror of core::tie
proc cml_xor::tie_right {dev dy} {
    lassign [core::strap $dev S $dy] x1 x2 y
    lassign [core::ring_tap $dev right $dy] ring
    core::wire metal3 0.3 $x2 $y $ring $y
    return [list $x1 $ring $y]
}

proc cml_xor::capacitor {name w l cx cy} {
    variable x0
    return [core::capacitor $name $w $l [expr {$x0 + $cx - $w / 2.0 - 0.6}] [expr {$cy - $l / 2.0 - 0.6}]]
}

# the mirror of core::cap_top: the top plate leaves to the left
proc cml_xor::cap_top_left {dev} {
    set xc [dict get $dev x]
    set y [dict get $dev y]
    set x [expr {$xc - [dict get $dev half_w] - 1.4}]
    core::rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$xc + 0.82}] [expr {$y + 0.82}]
    core::rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    core::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    core::via via4 $x $y
    core::via via3 $x $y
    core::rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    return [list $x $y]
}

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
# Rails
# -----------------------------------------------------------------------------
core::rect metal3 0 [expr {$y_vss - 0.5}] [expr {2 * $half}] [expr {$y_vss + 0.5}]
core::rect metal3 0 [expr {$y_vdd - 0.5}] [expr {2 * $half}] [expr {$y_vdd + 0.5}]
cml_xor::label VSS [expr {-$half + 0.3}] $y_vss
cml_xor::label VDD [expr {-$half + 0.3}] $y_vdd

# -----------------------------------------------------------------------------
# Tail and level-shift sinks
# -----------------------------------------------------------------------------
set mt [cml_xor::mos XMT 64 0.5 16 0 $y_tail]
lassign [core::tie $mt S -1.5] - tie_x2 y_tie
lassign [core::ring_tap $mt right -1.5] ring_x
core::wire metal3 0.3 $tie_x2 $y_tie $ring_x $y_tie
lassign [core::strap $mt D 1.5] - - y_tl_low

set msp [cml_xor::mos XMSP 12 0.5 3 -$x_shift $y_tail]
set msn [cml_xor::mos XMSN 12 0.5 3 $x_shift $y_tail]
core::tie $msp S -1.5
cml_xor::tie_right $msn -1.5
lassign [core::strap $msp D 1.5] - bl_x2 y_sink
lassign [core::strap $msn D 1.5] bl_x1
cml_xor::m3 -$x_bl [expr {$bl_x2 - $cml_xor::x0}] $y_sink
cml_xor::m3 [expr {$bl_x1 - $cml_xor::x0}] $x_bl $y_sink

# one NB line across the three gate bars, out to the left edge
set y_nb [cml_xor::gate $mt 0]
cml_xor::gate $msp -$x_shift
cml_xor::gate $msn $x_shift
cml_xor::m3 [expr {-$half + 0.15}] $x_shift $y_nb
cml_xor::label NB [expr {-$half + 0.3}] $y_nb

# -----------------------------------------------------------------------------
# Lower pair
# -----------------------------------------------------------------------------
set ml1 [cml_xor::mos XML1 24 0.13 12 -$x_low $y_low]
set ml2 [cml_xor::mos XML2 24 0.13 12 $x_low $y_low]
foreach dev [list $ml1 $ml2] sign {-1 1} {
    lassign [core::strap $dev S -0.6] - - y_tl_high
    lassign [core::strap $dev D 0.6] - - y_low_d
    set y_bl [cml_xor::gate $dev [expr {$sign * $x_gate_low}]]
    cml_xor::ring $dev [expr {$sign < 0 ? "left" : "right"}] 0 [expr {$sign * $x_vss_low}]

    cml_xor::v3 [expr {$sign * $x_tl}] $y_tl_low
    cml_xor::v3 [expr {$sign * $x_tl}] $y_tl_high
    cml_xor::m4 [expr {$sign * $x_tl}] $y_tl_low $y_tl_high

    # shifted B to the gate
    cml_xor::m3 [expr {$sign * $x_bl}] [expr {$sign * $x_gate_low}] $y_bl
    cml_xor::v3 [expr {$sign * $x_bl}] $y_bl
}

# -----------------------------------------------------------------------------
# Switching quad
# -----------------------------------------------------------------------------
# A_N gates form the lower row and A_P gates the upper one, so that both A
# lines share the channel between them. Each side's drains are one output.
set mq4 [cml_xor::mos XMQ4 10 0.13 4 -$x_quad $y_quad_n]
set mq2 [cml_xor::mos XMQ2 10 0.13 4 $x_quad $y_quad_n]
set mq1 [cml_xor::mos XMQ1 10 0.13 4 -$x_quad $y_quad_p]
set mq3 [cml_xor::mos XMQ3 10 0.13 4 $x_quad $y_quad_p]

foreach dev [list $mq4 $mq2 $mq1 $mq3] {
    lassign [core::strap $dev S -0.5] - - y_src
    lassign [core::strap $dev D 0.5] - - y_drn
    dict set rows [dict get $dev y] [list $y_src $y_drn]
}
lassign [dict get $rows $y_quad_n] y_src_n y_drn_n
lassign [dict get $rows $y_quad_p] y_src_p y_drn_p

foreach dev [list $mq4 $mq1] side {left left} {
    cml_xor::ring $dev $side -1.0 -$x_vss_quad
}
foreach dev [list $mq2 $mq3] side {right right} {
    cml_xor::ring $dev $side -1.0 $x_vss_quad
}

# A lines in the channel, met by short jogs from the gate bars. The two
# heights make A_P and A_N equally long from their pins (26.2 um).
foreach sign {-1 1} {
    set x [expr {$sign * $x_quad}]
    set y_gate_n [cml_xor::gate [expr {$sign < 0 ? $mq4 : $mq2}] $x]
    cml_xor::m3v $x $y_gate_n $y_a_n
    set y_gate_p [cml_xor::gate_low [expr {$sign < 0 ? $mq1 : $mq3}] $x]
    cml_xor::m3v $x $y_a_p $y_gate_p
}
cml_xor::m3 -$x_quad $x_quad $y_a_n
cml_xor::m3 -$x_quad $x_quad $y_a_p

# -----------------------------------------------------------------------------
# Lower pair drains to the quad
# -----------------------------------------------------------------------------
# S1 rises on the left to XMQ1 and crosses low to XMQ2, and S2 is its
# mirror crossing high. Both step onto the middle track before their drops,
# so that the two are equally long.
foreach sign {-1 1} y_cross [list $y_s1 $y_s2] {
    set rise [expr {$sign * $x_rise}]
    set drop [expr {-$sign * $x_drop}]
    cml_xor::v3 $rise $y_low_d
    cml_xor::v3 $rise $y_cross
    cml_xor::v3 $rise $y_src_p
    cml_xor::m4 $rise $y_low_d $y_src_p
    cml_xor::m3 $rise $drop $y_cross
    cml_xor::m3v $drop $y_cross $y_s
    cml_xor::v3 $drop $y_s
    cml_xor::v3 $drop $y_src_n
    cml_xor::m4 $drop $y_s $y_src_n
}

# -----------------------------------------------------------------------------
# Level shift of B
# -----------------------------------------------------------------------------
# Each 118.64 um shifter is four 29.66 um segments in series, with both
# ends at the bottom: B at the outer one, BL at the inner one.
foreach sign {-1 1} tag {P N} {
    set ends {}
    foreach k {0 1 2 3} x {17.5 16.0 14.5 13.0} {
        set seg [cml_xor::resistor XRS${tag}$k 0.5 29.66 [expr {$sign * $x}] $y_shift]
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

    cml_xor::m3 [expr {$sign * $x_bin}] [expr {$bx0 - $cml_xor::x0}] $y_shift_end
    cml_xor::v3 [expr {$sign * $x_bin}] $y_shift_end

    # coupling cap, B on the top plate
    set cap [cml_xor::capacitor XCS$tag 6 6 [expr {$sign * $x_cap}] $y_cap]
    core::cap_bottom $cap [expr {-$sign * 2.0}]
    if {$sign < 0} {cml_xor::cap_top_left $cap} else {core::cap_top $cap}
    cml_xor::v3 [expr {$sign * $x_bl}] $y_cap
    cml_xor::v3 [expr {$sign * $x_bin}] $y_cap

    # BL trunk: shifter end, sink drain, gate line, cap bottom
    set x [expr {$sign * $x_bl}]
    cml_xor::v3 $x $y_shift_end
    cml_xor::v3 $x $y_sink
    cml_xor::m4 $x $y_shift_end $y_cap
}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
# Each 70.79 um load is four segments in series (three of 17.70 um and one
# of 17.69 um). The outer segment takes VDD, and the inner one meets OUT.
foreach sign {-1 1} tag {P N} {
    set ends {}
    foreach k {0 1 2 3} x {10.0 8.0 6.0 4.0} l {17.7 17.7 17.7 17.69} {
        set seg [cml_xor::resistor XR${tag}$k 1 $l [expr {$sign * $x}] $y_load]
        lappend ends [concat [core::res_end $seg R1] [core::res_end $seg R2]]
    }
    lassign [lindex $ends 0] tx0 ty0 bx0 by0
    lassign [lindex $ends 1] tx1 ty1 bx1 by1
    lassign [lindex $ends 2] tx2 ty2 bx2 by2
    lassign [lindex $ends 3] tx3 ty3 bx3 by3
    core::wire metal3 0.3 $tx0 $ty0 $tx0 $y_vdd
    core::wire metal3 0.3 $bx0 $by0 $bx1 $by1
    core::wire metal3 0.3 $tx1 $ty1 $tx2 $ty2
    core::wire metal3 0.3 $bx2 $by2 $bx3 $by3
    set y_out_top $ty3
}

# -----------------------------------------------------------------------------
# Trunks and pins
# -----------------------------------------------------------------------------
cml_xor::pin A_P -$x_a_p $y_in
cml_xor::v3 -$x_a_p $y_a_p
cml_xor::m4 -$x_a_p $y_in $y_a_p
cml_xor::pin A_N -$x_a_n $y_in
cml_xor::v3 -$x_a_n $y_a_n
cml_xor::m4 -$x_a_n $y_in $y_a_n

foreach sign {-1 1} tag {P N} {
    # B along the bottom to the shifter and the cap
    set x [expr {$sign * $x_b}]
    cml_xor::pin B_$tag $x $y_in
    core::via via3 [expr {$cml_xor::x0 + $x}] $y_b
    cml_xor::m4 $x $y_in $y_b
    cml_xor::m3 $x [expr {$sign * $x_bin}] $y_b
    cml_xor::v3 [expr {$sign * $x_bin}] $y_b
    cml_xor::m4 [expr {$sign * $x_bin}] $y_b $y_cap

    # output through the drains and the load
    set x [expr {$sign * $x_out}]
    cml_xor::pin OUT_$tag $x $y_out
    cml_xor::v3 $x $y_drn_n
    cml_xor::v3 $x $y_drn_p
    cml_xor::v3 $x $y_out_top
    cml_xor::m4 $x $y_drn_n $y_out

    # ring drops to the VSS rail
    foreach x [list $x_vss_quad $x_vss_low $x_vss_tail $x_vss_shift] \
            top [list [expr {$y_quad_p - 1.0}] $y_low $y_tie $y_tie] {
        cml_xor::v3 [expr {$sign * $x}] $y_vss
        cml_xor::m4 [expr {$sign * $x}] $y_vss $top
    }
    cml_xor::v3 [expr {$sign * $x_vss_tail}] $y_tie
    cml_xor::v3 [expr {$sign * $x_vss_shift}] $y_tie
}

core::finish
