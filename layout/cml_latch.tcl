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
        # finger's metal2 within 0.11 um of the gate bar (M2.b), so the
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
set half   11.4
set y_vss  1.5
set y_tail 5.0
set y_clk  10.4
set y_pair 15.35
set y_res  26.0
set y_vdd  33.8
set y_in   0.3
set y_out  35.0

set x_ck      4.7
set x_sd      4.0
set x_tl      3.3
set x_q       3.0
set x_d       2.2
set x_sense   3.55
set x_hold    9.13
set x_vss_in  6.1
set x_vss_out 10.66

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
lassign [core::tie $mt S -1.5] tie_x1 tie_x2 y_tie
lassign [core::ring_tap $mt right -1.5] ring_x
core::wire metal3 0.3 $tie_x2 $y_tie $ring_x $y_tie
lassign [core::strap $mt D 1.5] - - y_tl_low
set y_nb [cml_latch::gate $mt -10.0]
cml_latch::m3 -10.0 [expr {-$half + 0.15}] $y_nb
cml_latch::label NB [expr {-$half + 0.3}] $y_nb

# -----------------------------------------------------------------------------
# Clock pair
# -----------------------------------------------------------------------------
set mcs [cml_latch::mos XMCS 12 0.13 6 -$x_sense $y_clk]
set mch [cml_latch::mos XMCH 12 0.13 6 $x_sense $y_clk]
foreach dev [list $mcs $mch] sign {-1 1} {
    lassign [core::strap $dev S -0.6] - - y_tl_high
    lassign [core::strap $dev D 0.6] - - y_clk_d
    set y_ck [cml_latch::gate $dev [expr {$sign * $x_ck}]]
    cml_latch::ring $dev [expr {$sign < 0 ? "left" : "right"}] 0 [expr {$sign * $x_vss_in}]

    # tail to the pair's sources
    cml_latch::v3 [expr {$sign * $x_tl}] $y_tl_low
    cml_latch::v3 [expr {$sign * $x_tl}] $y_tl_high
    cml_latch::m4 [expr {$sign * $x_tl}] $y_tl_low $y_tl_high
}

# -----------------------------------------------------------------------------
# Sense and hold pairs
# -----------------------------------------------------------------------------
set mdp [cml_latch::mos XMDP 16 0.13 8 -$x_sense $y_pair]
set mdn [cml_latch::mos XMDN 16 0.13 8 $x_sense $y_pair]
set mhp [cml_latch::mos XMHP 10 0.13 4 -$x_hold $y_pair]
set mhn [cml_latch::mos XMHN 10 0.13 4 $x_hold $y_pair]

# SD joins the sense sources across the centre
lassign [core::strap $mdp S -0.5] sd_x1 - y_src
lassign [core::strap $mdn S -0.5] - sd_x2
core::wire metal3 0.3 $sd_x1 $y_src $sd_x2 $y_src
core::strap $mhp S -0.5
core::strap $mhn S -0.5

# Q_N on the left drains, Q_P on the right
lassign [core::strap $mhp D 0.5] qn_x1 - y_drn
lassign [core::strap $mdp D 0.5] - qn_x2
core::wire metal3 0.3 $qn_x1 $y_drn $qn_x2 $y_drn
lassign [core::strap $mdn D 0.5] qp_x1
lassign [core::strap $mhn D 0.5] - qp_x2
core::wire metal3 0.3 $qp_x1 $y_drn $qp_x2 $y_drn

set y_d [cml_latch::gate $mdp -$x_d]
cml_latch::gate $mdn $x_d
set y_hold [cml_latch::gate $mhp -$x_hold]
cml_latch::gate $mhn $x_hold

foreach dev [list $mhp $mdp $mdn $mhn] side {left left right right} \
        drop [list -$x_vss_out -$x_vss_in $x_vss_in $x_vss_out] {
    cml_latch::ring $dev $side -1.0 $drop
}

# -----------------------------------------------------------------------------
# Clock pair drains
# -----------------------------------------------------------------------------
# SD rises from the left clock device to the sense sources. SH leaves the
# right one for a line under the pair row that reaches both hold sources.
set y_sh 12.6
cml_latch::v3 -$x_sd $y_clk_d
cml_latch::v3 -$x_sd $y_src
cml_latch::m4 -$x_sd $y_clk_d $y_src

cml_latch::v3 $x_sd $y_clk_d
cml_latch::v3 $x_sd $y_sh
cml_latch::m4 $x_sd $y_clk_d $y_sh
cml_latch::m3 -$x_hold $x_hold $y_sh
foreach x [list -$x_hold $x_hold] {
    cml_latch::v3 $x $y_sh
    cml_latch::v3 $x $y_src
    cml_latch::m4 $x $y_sh $y_src
}

# -----------------------------------------------------------------------------
# Cross-coupling
# -----------------------------------------------------------------------------
# Each line leaves its trunk on a track of its own (Q_N below, Q_P above),
# steps onto the shared track past the other trunk and ends in a jog from
# the far hold gate. Both are 14.2 um long.
set y_cross_n 17.5
set y_cross   18.2
set y_cross_p 18.9
set x_step    3.8
foreach sign {-1 1} y_own [list $y_cross_n $y_cross_p] {
    set trunk [expr {$sign * $x_q}]
    set step [expr {-$sign * $x_step}]
    set gate [expr {-$sign * $x_hold}]
    cml_latch::v3 $trunk $y_own
    cml_latch::m3 $trunk $step $y_own
    cml_latch::m3v $step $y_own $y_cross
    cml_latch::m3 $step $gate $y_cross
    cml_latch::m3v $gate $y_hold $y_cross
}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
# Each 49.36 um load is folded into four 12.34 um segments in series. The
# outer segment takes VDD, and the inner one meets the Q trunk.
foreach sign {-1 1} tag {N P} {
    set segments {}
    foreach k {0 1 2 3} x {9.0 7.0 5.0 3.0} {
        lappend segments [cml_latch::resistor XR${tag}$k 1 12.34 [expr {$sign * $x}] $y_res]
    }
    set ends {}
    foreach seg $segments {
        lassign [core::res_end $seg R1] tx ty
        lassign [core::res_end $seg R2] bx by
        lappend ends [list $tx $ty $bx $by]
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
    cml_latch::pin CK_$tag [expr {$sign * $x_ck}] $y_in
    cml_latch::v3 [expr {$sign * $x_ck}] $y_ck
    cml_latch::m4 [expr {$sign * $x_ck}] $y_in $y_ck
    cml_latch::pin D_$tag [expr {$sign * $x_d}] $y_in
    cml_latch::v3 [expr {$sign * $x_d}] $y_d
    cml_latch::m4 [expr {$sign * $x_d}] $y_in $y_d

    # output to the top edge, through the drains and the load
    cml_latch::pin Q_$other [expr {$sign * $x_q}] $y_out
    cml_latch::v3 [expr {$sign * $x_q}] $y_drn
    cml_latch::v3 [expr {$sign * $x_q}] $y_q_top
    cml_latch::m4 [expr {$sign * $x_q}] $y_drn $y_out

    # ring drops to the VSS rail
    foreach x [list $x_vss_in $x_vss_out] {
        cml_latch::v3 [expr {$sign * $x}] $y_vss
        cml_latch::v3 [expr {$sign * $x}] $y_tie
        cml_latch::m4 [expr {$sign * $x}] $y_vss [expr {$y_pair - 1.0}]
    }
}

core::finish
