# =============================================================================
# pd_core.tcl    Phase detector core: blocks placed and wired
# =============================================================================
# Run from the project root; writes build/layout/pd_core.gds, or exits 1.
set here [file dirname [info script]]
if {[catch {
source $here/devices.tcl

namespace eval top {
    variable places [dict create]
    variable tracks [dict create]
}

# Each block script runs in a procedure's scope, so that the lists it builds
# at its top level start empty and leave nothing behind. The procedure is in
# the global namespace, where the scripts' own namespaces belong.
proc draw_block {script} {
    source $script
    core::finish
}

foreach block {cml_latch cml_xor cml_mux charge_pump} {
    draw_block $here/$block.tcl
}
load pd_core

# -----------------------------------------------------------------------------
# Wiring
# -----------------------------------------------------------------------------
# Channels carry metal3 tracks and metal4 drops. A track is drawn once every
# drop has joined it, from its leftmost to its rightmost via3. Every block
# pin is a metal3 pad with a via3, which a drop lands on.
proc top::place {cell inst x y} {
    variable places
    core::place $cell $inst $x $y
    dict set places $inst [list $cell $x $y]
}

proc top::pin {inst pin} {
    variable places
    lassign [dict get $places $inst] cell x y
    return [lrange [core::pin $cell $pin $x $y] 0 1]
}

proc top::track {name y} {
    variable tracks
    dict set tracks $name [list $y {}]
}

proc top::join {name x} {
    variable tracks
    lassign [dict get $tracks $name] y xs
    core::via via3 $x $y
    dict set tracks $name [list $y [lappend xs $x]]
    return $y
}

proc top::drop {x y1 y2} {
    core::wire metal4 0.3 $x $y1 $x $y2
}

# a block pin down or up to a track
proc top::pin_to {inst pin name} {
    lassign [top::pin $inst $pin] x y
    top::drop $x $y [top::join $name $x]
}

# a drop joining two tracks at x
proc top::riser {x name1 name2} {
    top::drop $x [top::join $name1 $x] [top::join $name2 $x]
}

proc top::draw_tracks {} {
    variable tracks
    dict for {name track} $tracks {
        lassign $track y xs
        if {[llength $xs] < 2} {error "track $name has [llength $xs] drops"}
        set xs [lsort -real $xs]
        core::wire metal3 0.3 [lindex $xs 0] $y [lindex $xs end] $y
    }
}

# A block's NB pin, on its left edge, by a metal3 stub to a via3 at x.
# Returns the stub's height.
proc top::bias {inst x} {
    lassign [top::pin $inst NB] px py
    core::wire metal3 0.3 $x $py $px $py
    core::via via3 $x $py
    return $py
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Latch row from left to right: XL3, XL1, the MUX, XL2 and XL4. The clock
# enters under the MUX and feeds the four latches with equal lengths. Every
# pin of the row faces the lower channel, and X, Y, X3 and Y4 rise through
# the gaps to the upper channel, under the XOR row, where ERR's XOR sits
# over the MUX.
#
# P and N tracks of one pair never run side by side: each channel holds the
# P tracks first and the N tracks above them. Side by side at 0.8 um, the
# clock pair had 40 fF from P to N and X and Y 20 fF each, which a
# differential signal sees twice.
lassign [dict get $core::boxes cml_latch] box_x1 box_y1 box_x2 box_y2
set width   [expr {$box_x2 - $box_x1}]
set gap     4.0
set pitch   [expr {$width + $gap}]
set y_row   22.0
set y_top   [expr {$y_row + $box_y2 - $box_y1}]
set y_xor   [expr {$y_top + 12.0}]

foreach inst {XL3 XL1 XMUX XL2 XL4} k {0 1 2 3 4} {
    set cell [expr {$inst eq "XMUX" ? "cml_mux" : "cml_latch"}]
    top::place $cell $inst [expr {$k * $pitch}] $y_row
}
set x_mux  [expr {2 * $pitch}]
set x_feed [expr {$x_mux + $width / 2.0}]
top::place cml_xor XREF 0.0 $y_xor
top::place cml_xor XERR [expr {$x_feed - 21.0}] $y_xor
set y_pump [expr {$y_xor + 45.5 + 7.0}]
top::place charge_pump XCP 0.0 $y_pump

# gaps: XL3|XL1, XL1|MUX, MUX|XL2 and XL2|XL4
set g31 [expr {1 * $pitch - $gap / 2.0}]
set g1m [expr {2 * $pitch - $gap / 2.0}]
set gm2 [expr {3 * $pitch - $gap / 2.0}]
set g24 [expr {4 * $pitch - $gap / 2.0}]
set x_ib  -1.4
set x_vss -3.0
set x_vdd -4.6
set x_right [expr {5 * $pitch - $gap + 1.2}]

# lower channel tracks, from the core's edge up
set k 0
foreach name {ck1p ck2p ckp mckp dp xp yp x3p y4p ck1n ck2n ckn mckn dn xn yn x3n y4n ib} {
    set y [expr {1.2 + 1.0 * $k}]
    switch -glob $name {
        ck2? {foreach half {left right} {top::track ${name}_$half $y}}
        ck?  {foreach inst {XL3 XL1 XL2 XL4} {top::track ${name}_$inst $y}}
        default {top::track $name $y}
    }
    incr k
}

# tracks above the XOR row, to the pump
set k 1
foreach name {errp refp refn errn} {
    top::track $name [expr {$y_xor + 45.5 + 1.4 * $k}]
    incr k
}

# upper channel tracks, from the latch tops up
set k 1
foreach name {xpu ypu x3pu y4pu ibu xnu ynu x3nu y4nu} {
    top::track $name [expr {$y_top + 1.2 * $k}]
    incr k
}

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# Three levels, each the same for every latch: from the feed to the gaps
# XL3|XL1 and XL2|XL4, from there to the latch centres, and from each centre
# out to the two clock pins. P runs left of each branch point and N right.
# The last level's risers stand 2.6 um out, clear of the output drops. The second and third levels are cut into one track a
# branch, because whole tracks across the row added about 130 um of metal3
# to each phase.
set y_pin 0.5
foreach side {p n} offset {-0.4 0.4} pin {CK_P CK_N} {
    set x [expr {$x_feed + $offset}]
    top::drop $x $y_pin [top::join mck$side $x]
    top::join ck1$side $x
    core::label $pin metal4 $x $y_pin
    foreach gap_x [list $g31 $g24] half {left right} {
        top::riser [expr {$gap_x + $offset}] ck1$side ck2${side}_$half
    }
}

# XL2 and XL3 take the clock crossed, as they open while CK is low.
foreach inst {XL3 XL1 XL2 XL4} crossed {1 0 1 0} half {left left right right} {
    lassign [top::pin $inst CK_P] x_left
    lassign [top::pin $inst CK_N] x_right
    set x_centre [expr {($x_left + $x_right) / 2.0}]
    foreach side {p n} offset {-2.6 2.6} {
        top::riser [expr {$x_centre + $offset}] ck2${side}_$half ck${side}_$inst
        set pin [expr {($side eq "p") != $crossed ? "CK_P" : "CK_N"}]
        top::pin_to $inst $pin ck${side}_$inst
    }
}

# The MUX passes X3 while CK is high.
top::pin_to XMUX SEL_P mckp
top::pin_to XMUX SEL_N mckn

# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------
foreach side {p n} pin {D_P D_N} offset {-1.0 1.0} {
    set x [expr {$x_feed + $offset}]
    top::drop $x $y_pin [top::join d$side $x]
    core::label $pin metal4 $x $y_pin
    top::pin_to XL1 $pin d$side
    top::pin_to XL2 $pin d$side
}

# latch outputs along the lower channel to the next latch and the MUX
foreach inst {XL1 XL1 XL2 XL2 XL3 XL3 XL4 XL4} pin {Q_P Q_N Q_P Q_N Q_P Q_N Q_P Q_N} \
        name {xp xn yp yn x3p x3n y4p y4n} {
    top::pin_to $inst $pin $name
}
foreach inst {XL3 XL3 XL4 XL4 XMUX XMUX XMUX XMUX} pin {D_P D_N D_P D_N A_P A_N B_N B_P} \
        name {xp xn yp yn x3p x3n y4p y4n} {
    top::pin_to $inst $pin $name
}

# X and Y rise beside the MUX, X3 and Y4 beside the outer latches. The P
# and N risers of a pair keep 2 um or more apart, with the clock or bias
# risers between them. At 0.8 um the two risers of X coupled 12.6 fF.
foreach name {x3p x3n y4p y4n xp xn yp yn} \
        x [list [expr {$g31 - 1.6}] [expr {$g31 + 2.0}] [expr {$g24 - 1.6}] [expr {$g24 + 2.0}] \
                [expr {$g1m - 1.6}] [expr {$g1m + 0.4}] [expr {$gm2 - 1.6}] [expr {$gm2 + 0.4}]] {
    top::riser $x $name ${name}u
}

# ERR compares Y with X, REF the retimed pair
foreach inst {XERR XERR XERR XERR XREF XREF XREF XREF} pin {A_P A_N B_P B_N A_P A_N B_P B_N} \
        name {ypu ynu xpu xnu y4pu y4nu x3pu x3nu} {
    top::pin_to $inst $pin $name
}

# The MUX outputs end just under the row, where the core's Q pins are
# labelled.
foreach pin {OUT_P OUT_N} core_pin {Q_P Q_N} {
    lassign [top::pin XMUX $pin] x y
    top::drop $x $y [expr {$y_row - 1.2}]
    core::label $core_pin metal4 $x [expr {$y_row - 1.1}]
}

# -----------------------------------------------------------------------------
# Pump
# -----------------------------------------------------------------------------
# ERR and REF leave the XOR row upwards and enter the pump from its left
# edge. REF runs between ERR_P and ERR_N, so that each side of REF couples
# to the ERR side of its own sign and the coupling cancels.
foreach inst {XREF XREF XERR XERR} pin {OUT_P OUT_N OUT_P OUT_N} \
        name {refp refn errp errn} x_riser {-7.4 -8.6 -6.2 -9.8} \
        pump_pin {REF_P REF_N ERR_P ERR_N} {
    top::pin_to $inst $pin $name
    lassign [top::pin XCP $pump_pin] xp yp
    top::drop $x_riser [top::join $name $x_riser] $yp
    core::via via3 $x_riser $yp
    core::wire metal3 0.3 $x_riser $yp $xp $yp
}

# static pins out to the core's left edge
set x_edge -11.5
foreach pump_pin {TRIM0 TRIM1 TRIM2 IB VDDR} core_pin {TRIM0 TRIM1 TRIM2 IB_CP VDDR} {
    lassign [top::pin XCP $pump_pin] xp yp
    core::wire metal3 0.3 $x_edge $yp $xp $yp
    core::label $core_pin metal3 [expr {$x_edge + 0.2}] $yp
}

# The fine-control output leaves on the right through one via3 onto the
# metal4 that carries the core's pin.
lassign [top::pin XCP VC] xp yp
core::wire metal3 0.3 $xp $yp [expr {$xp + 1.2}] $yp
core::via via3 [expr {$xp + 1.2}] $yp
core::wire metal4 0.3 [expr {$xp + 1.2}] $yp [expr {$xp + 2.4}] $yp
core::label VC metal4 [expr {$xp + 2.2}] $yp

# -----------------------------------------------------------------------------
# Bias
# -----------------------------------------------------------------------------
# The core's IB pin is the gate line of every tail. Its diode XMB sits left of
# the lower channel; a trunk left of the rows feeds the lower channel's bias
# track, the XOR row and the upper channel's bias track, which reaches XERR.
set mb [core::mos XMB nmos 4 0.5 1 -9.9 3.5]
lassign [core::fingers $mb D] x_drain
lassign [core::gate_via $mb [dict get $mb x]] x_gate y_gate
lassign [core::strap $mb D 0.4] - - y_drain
core::wire metal3 0.3 $x_gate $y_gate $x_gate $y_drain
core::wire metal3 0.3 $x_drain $y_drain $x_ib $y_drain
core::via via3 $x_ib $y_drain
lassign [core::tie $mb S -0.4] - x_source y_source
core::wire metal3 0.3 $x_source $y_source $x_vss $y_source
core::via via3 $x_vss $y_source
top::drop $x_ib $y_drain [top::join ib $x_ib]
top::drop $x_ib [top::join ib $x_ib] [top::bias XREF $x_ib]
top::join ibu $x_ib
top::bias XL3 $x_ib
foreach inst {XL1 XMUX XL2 XL4} gap_x [list $g31 $g1m $gm2 $g24] {
    set x [expr {$gap_x + 1.4}]
    top::drop $x [top::join ib $x] [top::bias $inst $x]
}
set x [expr {$x_feed - 21.0 - 1.0}]
top::drop $x [top::join ibu $x] [top::bias XERR $x]
core::label IB metal4 $x_ib [expr {$y_row - 0.4}]

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------
# Metal4 trunks left of the rows, joined to the blocks' metal3 rails.
proc top::rail {y x1 x2} {
    core::rect metal3 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}
proc top::trunk {x y1 y2} {
    core::rect metal4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
}

proc top::rail_y {inst pin} {
    return [lindex [top::pin $inst $pin] 1]
}
set y_bottom [expr {$y_row + 0.5}]
set y_pump_vss [top::rail_y XCP VSS]
set y_pump_vdd [top::rail_y XCP VDD]
set y_latch_vdd [top::rail_y XL1 VDD]
set x_xor_end   [expr {$x_feed + 21.0}]
top::trunk $x_vss $y_source [expr {$y_pump_vdd + 0.5}]
top::trunk $x_vdd $y_bottom [expr {$y_pump_vdd + 0.5}]
foreach y [list $y_pump_vss $y_pump_vdd] x [list $x_vss $x_vdd] {
    top::rail $y $x 1.0
    core::via via3 $x $y
}

# The latch row's VSS rails line up, and so do the XOR row's rails.
foreach y [list [top::rail_y XL1 VSS] [top::rail_y XREF VSS]] x2 [list $x_right $x_xor_end] {
    top::rail $y $x_vss $x2
    core::via via3 $x_vss $y
}
top::rail [top::rail_y XREF VDD] $x_vdd $x_xor_end
core::via via3 $x_vdd [top::rail_y XREF VDD]

# The MUX and the latches share their outline, so one VDD rail serves the row.
top::rail $y_latch_vdd $x_vdd $x_right
core::via via3 $x_vdd $y_latch_vdd
core::label VSS metal4 $x_vss $y_bottom
core::label VDD metal4 $x_vdd $y_bottom

top::draw_tracks
gds write build/layout/pd_core.gds
} message]} {
    puts stderr "pd_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
