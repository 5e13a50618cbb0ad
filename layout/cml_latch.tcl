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
# Rails, tail and clock pair
# -----------------------------------------------------------------------------
# One 24-finger tail on the centre line is symmetric by itself.
mirror::rails $half $y_vss $y_vdd
lassign [mirror::tail XMT 96 24 $y_tail] mt y_tie y_tl_low
mirror::bias $mt $half
lassign [mirror::switch_pair {XMCS XMCH} 12 6 $x_pair $y_clk $x_ck $x_vss $x_tl $y_tl_low] \
    y_clk_d y_ck

# -----------------------------------------------------------------------------
# Sense and hold pairs
# -----------------------------------------------------------------------------
# The sense pair sits over the clock pair and the hold pair over the sense
# pair, so that SD and SH are alike: a riser from one clock device to a bar
# across its pair's sources. Q_N drains are on the left, Q_P on the right.
lassign [mirror::stacked_pairs {{XMDP XMDN} {XMHP XMHN}} 16 8 10 4 $x_pair $y_sense $y_hold $x_vss] \
    devices y_src y_drn
lassign $devices mdp mdn mhp mhn
lassign $y_src y_sd y_sh
lassign $y_drn y_drn_sense y_drn_hold

set y_d [mirror::gate $mdp -$x_d]
mirror::gate $mdn $x_d
set y_hold_gate [mirror::gate $mhp -$x_cross]
mirror::gate $mhn $x_cross

# -----------------------------------------------------------------------------
# Clock pair drains
# -----------------------------------------------------------------------------
mirror::drain_risers $x_sd $y_clk_d [list $y_sd $y_sh]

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
# Loads and pins
# -----------------------------------------------------------------------------
# Inputs enter at the bottom edge, and each output leaves at the top through
# both drains and the load.
# each 49.36 um load as four 12.34 um segments
set y_q_top [mirror::loads $y_res $y_vdd {9.0 7.0 5.0 3.0} {12.34 12.34 12.34 12.34} {N P}]
foreach sign {-1 1} tag {P N} other {N P} {
    mirror::input CK_$tag [expr {$sign * $x_ck}] $y_in $y_ck
    mirror::input D_$tag [expr {$sign * $x_d}] $y_in $y_d
    mirror::output Q_$other [expr {$sign * $x_q}] $y_out [list $y_drn_sense $y_drn_hold $y_q_top]
    mirror::ring_drop [expr {$sign * $x_vss}] $y_vss $y_tie [expr {$y_hold - 1.0}]
}

core::finish
