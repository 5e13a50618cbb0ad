# =============================================================================
# cml_latch.tcl    CML latch layout, mirrored about its centre
# =============================================================================
# Coordinates below are taken from the block's vertical centre line, and
# shifted by x0 when drawn. The left half carries the P devices, and every
# P net has its N twin at -x.
load cml_latch

mirror::axis 11.4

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
mirror::label VSS [expr {-$half + 0.3}] $y_vss
mirror::label VDD [expr {-$half + 0.3}] $y_vdd

# -----------------------------------------------------------------------------
# Tail
# -----------------------------------------------------------------------------
# One 24-finger device on the centre line is symmetric by itself.
set mt [mirror::mos XMT 96 0.5 24 0 $y_tail]
lassign [core::tie $mt S -1.5] - tie_x2 y_tie
lassign [core::ring_tap $mt right -1.5] ring_x
core::wire metal3 0.3 $tie_x2 $y_tie $ring_x $y_tie
lassign [core::strap $mt D 1.5] - - y_tl_low
set y_nb [mirror::gate $mt -10.0]
mirror::m3 -10.0 [expr {-$half + 0.15}] $y_nb
mirror::label NB [expr {-$half + 0.3}] $y_nb

# -----------------------------------------------------------------------------
# Clock pair
# -----------------------------------------------------------------------------
set mcs [mirror::mos XMCS 12 0.13 6 -$x_pair $y_clk]
set mch [mirror::mos XMCH 12 0.13 6 $x_pair $y_clk]
foreach dev [list $mcs $mch] sign {-1 1} {
    lassign [core::strap $dev S -0.6] - - y_tl_high
    lassign [core::strap $dev D 0.6] - - y_clk_d
    set y_ck [mirror::gate $dev [expr {$sign * $x_ck}]]
    mirror::ring $dev [expr {$sign < 0 ? "left" : "right"}] 0 [expr {$sign * $x_vss}]

    # tail to the pair's sources
    mirror::v3 [expr {$sign * $x_tl}] $y_tl_low
    mirror::v3 [expr {$sign * $x_tl}] $y_tl_high
    mirror::m4 [expr {$sign * $x_tl}] $y_tl_low $y_tl_high
}

# -----------------------------------------------------------------------------
# Sense and hold pairs
# -----------------------------------------------------------------------------
# The sense pair sits over the clock pair and the hold pair over the sense
# pair, so that SD and SH are alike: a riser from one clock device to a bar
# across its pair's sources. Q_N drains are on the left, Q_P on the right.
set mdp [mirror::mos XMDP 16 0.13 8 -$x_pair $y_sense]
set mdn [mirror::mos XMDN 16 0.13 8 $x_pair $y_sense]
set mhp [mirror::mos XMHP 10 0.13 4 -$x_pair $y_hold]
set mhn [mirror::mos XMHN 10 0.13 4 $x_pair $y_hold]

foreach left [list $mdp $mhp] right [list $mdn $mhn] {
    lassign [core::strap $left S -0.5] x1 - y
    lassign [core::strap $right S -0.5] - x2
    core::wire metal3 0.3 $x1 $y $x2 $y
    lappend y_src $y
    lassign [core::strap $left D 0.5] - - y
    core::strap $right D 0.5
    lappend y_drn $y
    mirror::ring $left left -1.0 -$x_vss
    mirror::ring $right right -1.0 $x_vss
}
lassign $y_src y_sd y_sh
lassign $y_drn y_drn_sense y_drn_hold

set y_d [mirror::gate $mdp -$x_d]
mirror::gate $mdn $x_d
set y_hold_gate [mirror::gate $mhp -$x_cross]
mirror::gate $mhn $x_cross

# -----------------------------------------------------------------------------
# Clock pair drains
# -----------------------------------------------------------------------------
foreach sign {-1 1} y_bar [list $y_sd $y_sh] {
    set x [expr {$sign * $x_sd}]
    mirror::v3 $x $y_clk_d
    mirror::v3 $x $y_bar
    mirror::m4 $x $y_clk_d $y_bar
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
    mirror::v3 $trunk $y_own
    mirror::m3 $trunk $step $y_own
    mirror::m3v $step $y_own $y_cross
    mirror::m3 $step $gate $y_cross
    mirror::m3v $gate $y_hold_gate $y_cross
}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
# Each 49.36 um load is folded into four 12.34 um segments in series. The
# outer segment takes VDD, and the inner one meets the Q trunk.
foreach sign {-1 1} tag {N P} {
    set ends {}
    foreach k {0 1 2 3} x {9.0 7.0 5.0 3.0} {
        set seg [mirror::resistor XR${tag}$k 1 12.34 [expr {$sign * $x}] $y_res]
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
    mirror::pin CK_$tag $x $y_in
    mirror::v3 $x $y_ck
    mirror::m4 $x $y_in $y_ck
    set x [expr {$sign * $x_d}]
    mirror::pin D_$tag $x $y_in
    mirror::v3 $x $y_d
    mirror::m4 $x $y_in $y_d

    # output to the top edge, through both drains and the load
    set x [expr {$sign * $x_q}]
    mirror::pin Q_$other $x $y_out
    mirror::v3 $x $y_drn_sense
    mirror::v3 $x $y_drn_hold
    mirror::v3 $x $y_q_top
    mirror::m4 $x $y_drn_sense $y_out

    # ring drops to the VSS rail
    set x [expr {$sign * $x_vss}]
    mirror::v3 $x $y_vss
    mirror::v3 $x $y_tie
    mirror::m4 $x $y_vss [expr {$y_hold - 1.0}]
}

core::finish
