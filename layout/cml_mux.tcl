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
# Rails, tail and select pair
# -----------------------------------------------------------------------------
mirror::rails $half $y_vss $y_vdd
lassign [mirror::tail XMT 96 24 $y_tail] mt y_tie y_tl_low
mirror::bias $mt $half
lassign [mirror::switch_pair {XMSA XMSB} 12 6 $x_pair $y_sel $x_sel $x_vss $x_tl $y_tl_low] \
    y_sel_d y_sel_gate

# -----------------------------------------------------------------------------
# Input pairs
# -----------------------------------------------------------------------------
# The A pair sits over the select pair and the B pair over the A pair, so
# that SA and SB are alike. OUT_N drains are on the left, OUT_P on the right.
lassign [mirror::stacked_pairs {{XMAP XMAN} {XMBP XMBN}} 10 4 10 4 $x_pair $y_apair $y_bpair $x_vss] \
    devices y_src y_drn
lassign $devices map man mbp mbn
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
mirror::drain_risers $x_sa $y_sel_d [list $y_sa $y_sb]

# -----------------------------------------------------------------------------
# Loads and pins
# -----------------------------------------------------------------------------
# Inputs enter at the bottom edge, and each output leaves at the top through
# both drains and the load.
# each 49.36 um load as four 12.34 um segments
set y_out_top [mirror::loads $y_res $y_vdd {9.0 7.0 5.0 3.0} {12.34 12.34 12.34 12.34} {N P}]
foreach sign {-1 1} tag {P N} other {N P} {
    mirror::input SEL_$tag [expr {$sign * $x_sel}] $y_in $y_sel_gate
    mirror::input A_$tag [expr {$sign * $x_a}] $y_in $y_a
    mirror::input B_$tag [expr {$sign * $x_b}] $y_in $y_b
    mirror::output OUT_$other [expr {$sign * $x_out}] $y_out [list $y_drn_a $y_drn_b $y_out_top]
    mirror::ring_drop [expr {$sign * $x_vss}] $y_vss $y_tie [expr {$y_bpair - 1.0}]
}

core::finish
