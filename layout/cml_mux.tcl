# =============================================================================
# cml_mux.tcl    CML 2:1 select layout, mirrored about its centre
# =============================================================================
# The floor plan is the latch's, with the A pair in place of the sense pair
# and the B pair in place of the hold pair. Coordinates are taken from the
# vertical centre line and shifted by x0 when drawn.
load cml_mux

namespace eval cml_mux {
    variable x0 11.4
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
proc cml_mux::mos {name w l nf cx cy} {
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

proc cml_mux::resistor {name w l cx cy} {
    variable x0
    return [core::resistor $name $w $l [expr {$x0 + $cx - $w / 2.0}] [expr {$cy - $l / 2.0 - 0.35}]]
}

proc cml_mux::m3 {x1 x2 y} {
    variable x0
    core::wire metal3 0.3 [expr {$x0 + $x1}] $y [expr {$x0 + $x2}] $y
}

proc cml_mux::m4 {x y1 y2} {
    variable x0
    core::wire metal4 0.3 [expr {$x0 + $x}] $y1 [expr {$x0 + $x}] $y2
}

# via3 with a metal3 pad of the minimum area
proc cml_mux::v3 {x y} {
    variable x0
    set ax [expr {$x0 + $x}]
    core::via via3 $ax $y
    core::rect metal3 [expr {$ax - 0.3}] [expr {$y - 0.15}] [expr {$ax + 0.3}] [expr {$y + 0.15}]
}

# gate via at centred x, returns its y
proc cml_mux::gate {dev x} {
    variable x0
    lassign [core::gate_via $dev [expr {$x0 + $x}]] gx gy
    return $gy
}

# guard ring to metal3, the pad run outward to a metal4 drop at x_drop
proc cml_mux::ring {dev side dy x_drop} {
    variable x0
    lassign [core::ring_tap $dev $side $dy] rx ry
    set out [expr {$side eq "left" ? -0.3 : 0.3}]
    core::wire metal3 0.3 [expr {$rx + $out}] $ry [expr {$x0 + $x_drop}] $ry
    core::via via3 [expr {$x0 + $x_drop}] $ry
    return $ry
}

proc cml_mux::label {name x y} {
    variable x0
    core::label $name metal3 [expr {$x0 + $x}] $y
}

# input or output pin: a metal3 pad at the edge, via3 to its metal4 trunk
proc cml_mux::pin {name x y} {
    variable x0
    set ax [expr {$x0 + $x}]
    core::rect metal3 [expr {$ax - 0.25}] [expr {$y - 0.3}] [expr {$ax + 0.25}] [expr {$y + 0.3}]
    core::via via3 $ax $y
    cml_mux::label $name $x $y
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
set half    11.4
set y_vss   1.5
set y_tail  5.0
set y_sel   10.4
set y_apair 14.85
set y_bpair 19.35
set y_res   28.9
set y_vdd   36.6
set y_in    0.3
set y_out   37.8

set x_b      5.5
set x_sel    4.7
set x_b_gate 4.3
set x_sa     4.0
set x_tl     3.3
set x_out    3.0
set x_a_gate 2.7
set x_a      2.2
set x_pair   3.55
set x_vss    6.1

# -----------------------------------------------------------------------------
# Rails
# -----------------------------------------------------------------------------
core::rect metal3 0 [expr {$y_vss - 0.5}] [expr {2 * $half}] [expr {$y_vss + 0.5}]
core::rect metal3 0 [expr {$y_vdd - 0.5}] [expr {2 * $half}] [expr {$y_vdd + 0.5}]
cml_mux::label VSS [expr {-$half + 0.3}] $y_vss
cml_mux::label VDD [expr {-$half + 0.3}] $y_vdd

# -----------------------------------------------------------------------------
# Tail
# -----------------------------------------------------------------------------
set mt [cml_mux::mos XMT 96 0.5 24 0 $y_tail]
lassign [core::tie $mt S -1.5] - tie_x2 y_tie
lassign [core::ring_tap $mt right -1.5] ring_x
core::wire metal3 0.3 $tie_x2 $y_tie $ring_x $y_tie
lassign [core::strap $mt D 1.5] - - y_tl_low
set y_nb [cml_mux::gate $mt -10.0]
cml_mux::m3 -10.0 [expr {-$half + 0.15}] $y_nb
cml_mux::label NB [expr {-$half + 0.3}] $y_nb

# -----------------------------------------------------------------------------
# Select pair
# -----------------------------------------------------------------------------
set msa [cml_mux::mos XMSA 12 0.13 6 -$x_pair $y_sel]
set msb [cml_mux::mos XMSB 12 0.13 6 $x_pair $y_sel]
foreach dev [list $msa $msb] sign {-1 1} {
    lassign [core::strap $dev S -0.6] - - y_tl_high
    lassign [core::strap $dev D 0.6] - - y_sel_d
    set y_sel_gate [cml_mux::gate $dev [expr {$sign * $x_sel}]]
    cml_mux::ring $dev [expr {$sign < 0 ? "left" : "right"}] 0 [expr {$sign * $x_vss}]

    cml_mux::v3 [expr {$sign * $x_tl}] $y_tl_low
    cml_mux::v3 [expr {$sign * $x_tl}] $y_tl_high
    cml_mux::m4 [expr {$sign * $x_tl}] $y_tl_low $y_tl_high
}

# -----------------------------------------------------------------------------
# Input pairs
# -----------------------------------------------------------------------------
# The A pair sits over the select pair and the B pair over the A pair, so
# that SA and SB are alike. OUT_N drains are on the left, OUT_P on the right.
set map [cml_mux::mos XMAP 10 0.13 4 -$x_pair $y_apair]
set man [cml_mux::mos XMAN 10 0.13 4 $x_pair $y_apair]
set mbp [cml_mux::mos XMBP 10 0.13 4 -$x_pair $y_bpair]
set mbn [cml_mux::mos XMBN 10 0.13 4 $x_pair $y_bpair]

foreach left [list $map $mbp] right [list $man $mbn] {
    lassign [core::strap $left S -0.5] x1 - y
    lassign [core::strap $right S -0.5] - x2
    core::wire metal3 0.3 $x1 $y $x2 $y
    lappend y_src $y
    lassign [core::strap $left D 0.5] - - y
    core::strap $right D 0.5
    lappend y_drn $y
    cml_mux::ring $left left -1.0 -$x_vss
    cml_mux::ring $right right -1.0 $x_vss
}
lassign $y_src y_sa y_sb
lassign $y_drn y_drn_a y_drn_b

# The A gate bar ends short of the A trunk, so a short line reaches it.
set y_a [cml_mux::gate $map -$x_a_gate]
cml_mux::gate $man $x_a_gate
set y_b [cml_mux::gate $mbp -$x_b_gate]
cml_mux::gate $mbn $x_b_gate
foreach sign {-1 1} {
    cml_mux::m3 [expr {$sign * $x_a_gate}] [expr {$sign * $x_a}] $y_a
    cml_mux::m3 [expr {$sign * $x_b_gate}] [expr {$sign * $x_b}] $y_b
}

# -----------------------------------------------------------------------------
# Select pair drains
# -----------------------------------------------------------------------------
foreach sign {-1 1} y_bar [list $y_sa $y_sb] {
    set x [expr {$sign * $x_sa}]
    cml_mux::v3 $x $y_sel_d
    cml_mux::v3 $x $y_bar
    cml_mux::m4 $x $y_sel_d $y_bar
}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
# Each 49.36 um load is folded into four 12.34 um segments in series. The
# outer segment takes VDD, and the inner one meets the output trunk.
foreach sign {-1 1} tag {N P} {
    set ends {}
    foreach k {0 1 2 3} x {9.0 7.0 5.0 3.0} {
        set seg [cml_mux::resistor XR${tag}$k 1 12.34 [expr {$sign * $x}] $y_res]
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
foreach sign {-1 1} tag {P N} other {N P} {
    # inputs from the bottom edge
    set x [expr {$sign * $x_sel}]
    cml_mux::pin SEL_$tag $x $y_in
    cml_mux::v3 $x $y_sel_gate
    cml_mux::m4 $x $y_in $y_sel_gate
    set x [expr {$sign * $x_a}]
    cml_mux::pin A_$tag $x $y_in
    cml_mux::v3 $x $y_a
    cml_mux::m4 $x $y_in $y_a
    set x [expr {$sign * $x_b}]
    cml_mux::pin B_$tag $x $y_in
    cml_mux::v3 $x $y_b
    cml_mux::m4 $x $y_in $y_b

    # output to the top edge, through both drains and the load
    set x [expr {$sign * $x_out}]
    cml_mux::pin OUT_$other $x $y_out
    cml_mux::v3 $x $y_drn_a
    cml_mux::v3 $x $y_drn_b
    cml_mux::v3 $x $y_out_top
    cml_mux::m4 $x $y_drn_a $y_out

    # ring drops to the VSS rail
    set x [expr {$sign * $x_vss}]
    cml_mux::v3 $x $y_vss
    cml_mux::v3 $x $y_tie
    cml_mux::m4 $x $y_vss [expr {$y_bpair - 1.0}]
}

core::finish
