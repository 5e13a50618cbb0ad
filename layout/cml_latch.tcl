# =============================================================================
# cml_latch.tcl    CML latch layout, mirrored about its centre
# =============================================================================
# Coordinates below are taken from the block's vertical centre line, and
# shifted by x0 when drawn. The left half carries the P devices, and every
# P net has its N twin at -x.
load cml_latch

namespace eval cml_latch {
    variable x0 11.4
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
proc cml_latch::mos {name w l nf cx cy} {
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

proc cml_latch::resistor {name w l cx cy} {
    variable x0
    return [core::resistor $name $w $l [expr {$x0 + $cx - $w / 2.0}] [expr {$cy - $l / 2.0 - 0.35}]]
}

proc cml_latch::m3 {x1 x2 y} {
    variable x0
    core::wire metal3 0.3 [expr {$x0 + $x1}] $y [expr {$x0 + $x2}] $y
}

proc cml_latch::m3v {x y1 y2} {
    variable x0
    core::wire metal3 0.3 [expr {$x0 + $x}] $y1 [expr {$x0 + $x}] $y2
}

proc cml_latch::m4 {x y1 y2} {
    variable x0
    core::wire metal4 0.3 [expr {$x0 + $x}] $y1 [expr {$x0 + $x}] $y2
}

# via3 with a metal3 pad of the minimum area
proc cml_latch::v3 {x y} {
    variable x0
    set ax [expr {$x0 + $x}]
    core::via via3 $ax $y
    core::rect metal3 [expr {$ax - 0.3}] [expr {$y - 0.15}] [expr {$ax + 0.3}] [expr {$y + 0.15}]
}

# gate via at centred x, returns its y
proc cml_latch::gate {dev x} {
    variable x0
    lassign [core::gate_via $dev [expr {$x0 + $x}]] gx gy
    return $gy
}

# guard ring to metal3, the pad run outward to a metal4 drop at x_drop
proc cml_latch::ring {dev side dy x_drop} {
    variable x0
    lassign [core::ring_tap $dev $side $dy] rx ry
    set out [expr {$side eq "left" ? -0.3 : 0.3}]
    core::wire metal3 0.3 [expr {$rx + $out}] $ry [expr {$x0 + $x_drop}] $ry
    core::via via3 [expr {$x0 + $x_drop}] $ry
    return $ry
}

proc cml_latch::label {name x y} {
    variable x0
    core::label $name metal3 [expr {$x0 + $x}] $y
}

# input or output pin: a metal3 pad at the edge, via3 to its metal4 trunk
proc cml_latch::pin {name x y} {
    variable x0
    set ax [expr {$x0 + $x}]
    core::rect metal3 [expr {$ax - 0.25}] [expr {$y - 0.3}] [expr {$ax + 0.25}] [expr {$y + 0.3}]
    core::via via3 $ax $y
    cml_latch::label $name $x $y
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
set half    11.4
set y_vss   1.5
set y_tail  5.0
set y_clk   10.4
set y_sense 14.6
set y_hold  19.0
set y_res   29.8
set y_vdd   37.6
set y_in    0.3
set y_out   38.8

set x_ck    4.7
set x_sd    4.0
set x_step  3.7
set x_tl    3.3
set x_q     3.0
set x_d     2.2
set x_pair  3.55
set x_cross 4.3
set x_vss   6.1

# -----------------------------------------------------------------------------
# Rails
# -----------------------------------------------------------------------------
core::rect metal3 0 [expr {$y_vss - 0.5}] [expr {2 * $half}] [expr {$y_vss + 0.5}]
core::rect metal3 0 [expr {$y_vdd - 0.5}] [expr {2 * $half}] [expr {$y_vdd + 0.5}]
cml_latch::label VSS [expr {-$half + 0.3}] $y_vss
cml_latch::label VDD [expr {-$half + 0.3}] $y_vdd

# -----------------------------------------------------------------------------
# Tail
# -----------------------------------------------------------------------------
# One 24-finger device on the centre line is symmetric by itself.
set mt [cml_latch::mos XMT 96 0.5 24 0 $y_tail]
lassign [core::tie $mt S -1.5] - tie_x2 y_tie
lassign [core::ring_tap $mt right -1.5] ring_x
core::wire metal3 0.3 $tie_x2 $y_tie $ring_x $y_tie
lassign [core::strap $mt D 1.5] - - y_tl_low
set y_nb [cml_latch::gate $mt -10.0]
cml_latch::m3 -10.0 [expr {-$half + 0.15}] $y_nb
cml_latch::label NB [expr {-$half + 0.3}] $y_nb

# -----------------------------------------------------------------------------
# Clock pair
# -----------------------------------------------------------------------------
set mcs [cml_latch::mos XMCS 12 0.13 6 -$x_pair $y_clk]
set mch [cml_latch::mos XMCH 12 0.13 6 $x_pair $y_clk]
foreach dev [list $mcs $mch] sign {-1 1} {
    lassign [core::strap $dev S -0.6] - - y_tl_high
    lassign [core::strap $dev D 0.6] - - y_clk_d
    set y_ck [cml_latch::gate $dev [expr {$sign * $x_ck}]]
    cml_latch::ring $dev [expr {$sign < 0 ? "left" : "right"}] 0 [expr {$sign * $x_vss}]

    # tail to the pair's sources
    cml_latch::v3 [expr {$sign * $x_tl}] $y_tl_low
    cml_latch::v3 [expr {$sign * $x_tl}] $y_tl_high
    cml_latch::m4 [expr {$sign * $x_tl}] $y_tl_low $y_tl_high
}

# -----------------------------------------------------------------------------
# Sense and hold pairs
# -----------------------------------------------------------------------------
# The sense pair sits over the clock pair and the hold pair over the sense
# pair, so that SD and SH are alike: a riser from one clock device to a bar
# across its pair's sources. Q_N drains are on the left, Q_P on the right.
set mdp [cml_latch::mos XMDP 16 0.13 8 -$x_pair $y_sense]
set mdn [cml_latch::mos XMDN 16 0.13 8 $x_pair $y_sense]
set mhp [cml_latch::mos XMHP 10 0.13 4 -$x_pair $y_hold]
set mhn [cml_latch::mos XMHN 10 0.13 4 $x_pair $y_hold]

foreach left [list $mdp $mhp] right [list $mdn $mhn] {
    lassign [core::strap $left S -0.5] x1 - y
    lassign [core::strap $right S -0.5] - x2
    core::wire metal3 0.3 $x1 $y $x2 $y
    lappend y_src $y
    lassign [core::strap $left D 0.5] - - y
    core::strap $right D 0.5
    lappend y_drn $y
    cml_latch::ring $left left -1.0 -$x_vss
    cml_latch::ring $right right -1.0 $x_vss
}
lassign $y_src y_sd y_sh
lassign $y_drn y_drn_sense y_drn_hold

set y_d [cml_latch::gate $mdp -$x_d]
cml_latch::gate $mdn $x_d
set y_hold_gate [cml_latch::gate $mhp -$x_cross]
cml_latch::gate $mhn $x_cross

# -----------------------------------------------------------------------------
# Clock pair drains
# -----------------------------------------------------------------------------
foreach sign {-1 1} y_bar [list $y_sd $y_sh] {
    set x [expr {$sign * $x_sd}]
    cml_latch::v3 $x $y_clk_d
    cml_latch::v3 $x $y_bar
    cml_latch::m4 $x $y_clk_d $y_bar
}

# -----------------------------------------------------------------------------
# Cross-coupling
# -----------------------------------------------------------------------------
# Each line leaves its trunk on a track of its own (Q_N below, Q_P above),
# steps onto the shared track past the other trunk and ends in a jog from
# the far hold gate, so that both are equally long.
set y_cross_n 21.4
set y_cross   22.1
set y_cross_p 22.8
foreach sign {-1 1} y_own [list $y_cross_n $y_cross_p] {
    set trunk [expr {$sign * $x_q}]
    set step [expr {-$sign * $x_step}]
    set gate [expr {-$sign * $x_cross}]
    cml_latch::v3 $trunk $y_own
    cml_latch::m3 $trunk $step $y_own
    cml_latch::m3v $step $y_own $y_cross
    cml_latch::m3 $step $gate $y_cross
    cml_latch::m3v $gate $y_hold_gate $y_cross
}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
# Each 49.36 um load is folded into four 12.34 um segments in series. The
# outer segment takes VDD, and the inner one meets the Q trunk.
foreach sign {-1 1} tag {N P} {
    set ends {}
    foreach k {0 1 2 3} x {9.0 7.0 5.0 3.0} {
        set seg [cml_latch::resistor XR${tag}$k 1 12.34 [expr {$sign * $x}] $y_res]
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
    set y_q_top $ty3
}

# -----------------------------------------------------------------------------
# Trunks and pins
# -----------------------------------------------------------------------------
foreach sign {-1 1} tag {P N} other {N P} {
    # inputs from the bottom edge
    set x [expr {$sign * $x_ck}]
    cml_latch::pin CK_$tag $x $y_in
    cml_latch::v3 $x $y_ck
    cml_latch::m4 $x $y_in $y_ck
    set x [expr {$sign * $x_d}]
    cml_latch::pin D_$tag $x $y_in
    cml_latch::v3 $x $y_d
    cml_latch::m4 $x $y_in $y_d

    # output to the top edge, through both drains and the load
    set x [expr {$sign * $x_q}]
    cml_latch::pin Q_$other $x $y_out
    cml_latch::v3 $x $y_drn_sense
    cml_latch::v3 $x $y_drn_hold
    cml_latch::v3 $x $y_q_top
    cml_latch::m4 $x $y_drn_sense $y_out

    # ring drops to the VSS rail
    set x [expr {$sign * $x_vss}]
    cml_latch::v3 $x $y_vss
    cml_latch::v3 $x $y_tie
    cml_latch::m4 $x $y_vss [expr {$y_hold - 1.0}]
}

core::finish
