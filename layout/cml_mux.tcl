# =============================================================================
# cml_mux.tcl    CML 2:1 select layout, mirrored about its centre
# =============================================================================
# The floor plan is the latch's, with the A pair in place of the sense pair
# and the B pair in place of the hold pair. Coordinates are taken from the
# vertical centre line and shifted by x0 when drawn.
load cml_mux

mirror::axis 11.4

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
mirror::label VSS [expr {-$half + 0.3}] $y_vss
mirror::label VDD [expr {-$half + 0.3}] $y_vdd

# -----------------------------------------------------------------------------
# Tail
# -----------------------------------------------------------------------------
set mt [mirror::mos XMT 96 0.5 24 0 $y_tail]
lassign [core::tie $mt S -1.5] - tie_x2 y_tie
lassign [core::ring_tap $mt right -1.5] ring_x
core::wire metal3 0.3 $tie_x2 $y_tie $ring_x $y_tie
lassign [core::strap $mt D 1.5] - - y_tl_low
set y_nb [mirror::gate $mt -10.0]
mirror::m3 -10.0 [expr {-$half + 0.15}] $y_nb
mirror::label NB [expr {-$half + 0.3}] $y_nb

# -----------------------------------------------------------------------------
# Select pair
# -----------------------------------------------------------------------------
set msa [mirror::mos XMSA 12 0.13 6 -$x_pair $y_sel]
set msb [mirror::mos XMSB 12 0.13 6 $x_pair $y_sel]
foreach dev [list $msa $msb] sign {-1 1} {
    lassign [core::strap $dev S -0.6] - - y_tl_high
    lassign [core::strap $dev D 0.6] - - y_sel_d
    set y_sel_gate [mirror::gate $dev [expr {$sign * $x_sel}]]
    mirror::ring $dev [expr {$sign < 0 ? "left" : "right"}] 0 [expr {$sign * $x_vss}]

    mirror::v3 [expr {$sign * $x_tl}] $y_tl_low
    mirror::v3 [expr {$sign * $x_tl}] $y_tl_high
    mirror::m4 [expr {$sign * $x_tl}] $y_tl_low $y_tl_high
}

# -----------------------------------------------------------------------------
# Input pairs
# -----------------------------------------------------------------------------
# The A pair sits over the select pair and the B pair over the A pair, so
# that SA and SB are alike. OUT_N drains are on the left, OUT_P on the right.
set map [mirror::mos XMAP 10 0.13 4 -$x_pair $y_apair]
set man [mirror::mos XMAN 10 0.13 4 $x_pair $y_apair]
set mbp [mirror::mos XMBP 10 0.13 4 -$x_pair $y_bpair]
set mbn [mirror::mos XMBN 10 0.13 4 $x_pair $y_bpair]

foreach left [list $map $mbp] right [list $man $mbn] {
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
lassign $y_src y_sa y_sb
lassign $y_drn y_drn_a y_drn_b

# The A gate bar ends short of the A trunk, so a short line reaches it.
set y_a [mirror::gate $map -$x_a_gate]
mirror::gate $man $x_a_gate
set y_b [mirror::gate $mbp -$x_b_gate]
mirror::gate $mbn $x_b_gate
foreach sign {-1 1} {
    mirror::m3 [expr {$sign * $x_a_gate}] [expr {$sign * $x_a}] $y_a
    mirror::m3 [expr {$sign * $x_b_gate}] [expr {$sign * $x_b}] $y_b
}

# -----------------------------------------------------------------------------
# Select pair drains
# -----------------------------------------------------------------------------
foreach sign {-1 1} y_bar [list $y_sa $y_sb] {
    set x [expr {$sign * $x_sa}]
    mirror::v3 $x $y_sel_d
    mirror::v3 $x $y_bar
    mirror::m4 $x $y_sel_d $y_bar
}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
# Each 49.36 um load is folded into four 12.34 um segments in series. The
# outer segment takes VDD, and the inner one meets the output trunk.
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
    set y_out_top $ty3
}

# -----------------------------------------------------------------------------
# Trunks and pins
# -----------------------------------------------------------------------------
foreach sign {-1 1} tag {P N} other {N P} {
    # inputs from the bottom edge
    set x [expr {$sign * $x_sel}]
    mirror::pin SEL_$tag $x $y_in
    mirror::v3 $x $y_sel_gate
    mirror::m4 $x $y_in $y_sel_gate
    set x [expr {$sign * $x_a}]
    mirror::pin A_$tag $x $y_in
    mirror::v3 $x $y_a
    mirror::m4 $x $y_in $y_a
    set x [expr {$sign * $x_b}]
    mirror::pin B_$tag $x $y_in
    mirror::v3 $x $y_b
    mirror::m4 $x $y_in $y_b

    # output to the top edge, through both drains and the load
    set x [expr {$sign * $x_out}]
    mirror::pin OUT_$other $x $y_out
    mirror::v3 $x $y_drn_a
    mirror::v3 $x $y_drn_b
    mirror::v3 $x $y_out_top
    mirror::m4 $x $y_drn_a $y_out

    # ring drops to the VSS rail
    set x [expr {$sign * $x_vss}]
    mirror::v3 $x $y_vss
    mirror::v3 $x $y_tie
    mirror::m4 $x $y_vss [expr {$y_bpair - 1.0}]
}

core::finish
