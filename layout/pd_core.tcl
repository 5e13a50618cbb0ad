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
    variable drops  {}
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
# The channel carries metal3 tracks and metal4 drops. A track is drawn once
# every drop has joined it, from its leftmost to its rightmost point. Every
# block pin is a metal3 pad with a via3, which a drop lands on. Drops of
# different nets are checked against each other here, so that a placement
# change fails before DRC.
proc top::place {cell inst x y {flip 0}} {
    variable places
    core::place $cell $inst $x $y
    if {$flip} {
        select cell $inst
        upsidedown
        select clear
    }
    dict set places $inst [list $cell $x $y $flip]
}

proc top::pin {inst pin} {
    variable places
    lassign [dict get $places $inst] cell x y flip
    lassign [dict get $core::pins $cell $pin] - px py
    if {$flip} {
        lassign [dict get $core::boxes $cell] - y1 - y2
        set py [expr {$y1 + $y2 - $py}]
    }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc top::track {name y} {
    variable tracks
    dict set tracks $name [list $y {}]
}

proc top::track_y {name} {
    variable tracks
    return [lindex [dict get $tracks $name] 0]
}

# a track end without a via
proc top::extend {name x} {
    variable tracks
    lassign [dict get $tracks $name] y xs
    dict set tracks $name [list $y [lappend xs $x]]
}

proc top::join {name x} {
    core::via via3 $x [top::track_y $name]
    top::extend $name $x
    return [top::track_y $name]
}

# the first drop of another net that a drop would come too close to
proc top::crowd {net x low high} {
    variable drops
    foreach drop $drops {
        lassign $drop other ox olow ohigh
        if {$other eq $net || abs($ox - $x) >= 0.51} continue
        if {$low > $ohigh + 0.21 || $high < $olow - 0.21} continue
        return $drop
    }
    return ""
}

proc top::drop {net x y1 y2} {
    variable drops
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set hit [top::crowd $net $x $low $high]
    if {$hit ne ""} {
        error "drop of $net at $x ($low to $high) meets [lindex $hit 0] at [lrange $hit 1 end]"
    }
    lappend drops [list $net $x $low $high]
    core::wire metal4 0.3 $x $y1 $x $y2
}

# The core pin of a track at the middle of its span, so that both branches
# are equally long: via3 and via4 up to a metal5 pad, placed at the first
# free point out from the middle once every drop is down.
proc top::entry {pin name} {
    variable tracks
    set xs [lsort -real [lindex [dict get $tracks $name] 1]]
    set middle [expr {round(([lindex $xs 0] + [lindex $xs end]) / 0.1) * 0.05}]
    set y [top::track_y $name]
    for {set k 0} {$k < 40} {incr k} {
        set x [expr {$middle + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.3}]
        if {[top::crowd $pin $x [expr {$y - 0.15}] [expr {$y + 0.15}]] ne ""} continue
        top::join $name $x
        top::drop $pin $x [expr {$y - 0.15}] [expr {$y + 0.15}]
        core::via via4 $x $y
        core::rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        core::label $pin metal5 $x $y
        return $x
    }
    error "no room for the $pin pin on $name"
}

# a block pin down or up to a track
proc top::pin_to {inst pin name} {
    lassign [top::pin $inst $pin] x y
    top::drop $name $x $y [top::join $name $x]
}

proc top::draw_tracks {} {
    variable tracks
    dict for {name track} $tracks {
        lassign $track y xs
        if {[llength $xs] < 2} {error "track $name has [llength $xs] drops"}
        set xs [lsort -real $xs]
        set width [expr {[string match *_rail_* $name] ? 1.0 : 0.3}]
        core::wire metal3 $width [lindex $xs 0] $y [lindex $xs end] $y
    }
}

# A block's rails and NB pin, on its left edge, by metal3 stubs into the gap
# and metal4 drops to the row's outer tracks.
proc top::supplies {inst row} {
    variable places
    lassign [dict get $places $inst] cell x
    foreach pin {VSS VDD NB} net {VSS VDD IB} name {vss_rail vdd_rail ib} offset {0.6 1.2 1.8} {
        lassign [top::pin $inst $pin] px py
        set xd [expr {$x - $offset}]
        core::wire metal3 [expr {$pin eq "NB" ? 0.3 : 0.5}] $xd $py $px $py
        core::via via3 $xd $py
        top::drop $net $xd $py [top::join ${name}_$row $xd]
    }
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------
# Two rows face one channel with their pin edges. The lower row (XL1, the
# ERR XOR, XL2) is flipped, so that its pins face up, and the upper row (XL3,
# the MUX, the REF XOR, XL4) keeps its pins at the bottom. X and Y cross the
# channel to the retimers above, and X3 and Y4 run along it to the MUX and
# the REF XOR. The pump stands right of the channel, its ERR and REF inputs
# level with the channel's top.
#
# P and N tracks of one pair are never neighbours. Side by side at 0.8 um,
# the clock pair had 40 fF from P to N and X and Y 20 fF each, which a
# differential signal sees twice.
foreach cell {cml_latch cml_mux cml_xor charge_pump} {
    lassign [dict get $core::boxes $cell] x1 y1 x2 y2
    set width($cell) [expr {$x2 - $x1}]
    set height($cell) [expr {$y2 - $y1}]
}
foreach cell {cml_latch cml_mux cml_xor} {
    if {abs([lindex [dict get $core::pins $cell VDD] 2] - [lindex [dict get $core::pins cml_latch VDD] 2]) > 0.001} {
        error "$cell has its rails off the latch's"
    }
}
set gap      3.0
set pitch    1.2
set y_low    32.0
set names    {errp dp errn dn xp yp ckp xn yn ckn x3p y4p refp x3n y4n refn}
set y_high   [expr {$y_low + 1.5 + $pitch * [llength $names]}]

set x 0.0
foreach inst {XL3 XMUX XREF XL4} cell {cml_latch cml_mux cml_xor cml_latch} {
    top::place $cell $inst $x $y_high
    set x [expr {$x + $width($cell) + $gap}]
}
set x_right [expr {$x - $gap}]
set x [expr {($x_right - 2 * $width(cml_latch) - $width(cml_xor) - 2 * $gap) / 2.0}]
foreach inst {XL1 XERR XL2} cell {cml_latch cml_xor cml_latch} {
    top::place $cell $inst $x [expr {$y_low - $height($cell)}] 1
    set x [expr {$x + $width($cell) + $gap}]
}

set k 0
foreach name $names {
    top::track $name [expr {$y_low + 0.8 + $pitch * $k}]
    incr k
}

# outer tracks: supplies and bias beyond each row's rails
set y_bottom [expr {$y_low - $height(cml_xor)}]
set y_top    [expr {$y_high + $height(cml_xor)}]
foreach row {low high} sign {-1 1} y_edge [list $y_bottom $y_top] {
    foreach name {vss_rail vdd_rail ib} offset {1.0 2.4 3.5} {
        top::track ${name}_$row [expr {$y_edge + $sign * $offset}]
    }
}
foreach inst {XL3 XMUX XREF XL4} {top::supplies $inst high}
foreach inst {XL1 XERR XL2} {top::supplies $inst low}

# trunks left of the rows join the outer tracks
set x_vss -2.6
set x_vdd -3.4
set x_ib  -4.2
foreach name {vss_rail vdd_rail ib} x [list $x_vss $x_vdd $x_ib] net {VSS VDD IB} {
    top::drop $net $x [top::join ${name}_low $x] [top::join ${name}_high $x]
}

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# One track a phase, its pin at the middle (below). XL2 and XL3 take the
# clock crossed, as they open while CK is low, and the MUX passes X3 while CK
# is high.
foreach inst {XL1 XL2 XL3 XL4} crossed {0 1 1 0} {
    foreach side {p n} {
        set pin [expr {($side eq "p") != $crossed ? "CK_P" : "CK_N"}]
        top::pin_to $inst $pin ck$side
    }
}
top::pin_to XMUX SEL_P ckp
top::pin_to XMUX SEL_N ckn

# -----------------------------------------------------------------------------
# Data
# -----------------------------------------------------------------------------
foreach side {p n} pin {D_P D_N} {
    top::pin_to XL1 $pin d$side
    top::pin_to XL2 $pin d$side
}

# samplers to the retimers and the ERR XOR, which compares Y with X
foreach inst {XL1 XL1 XL2 XL2} pin {Q_P Q_N Q_P Q_N} name {xp xn yp yn} {
    top::pin_to $inst $pin $name
}
foreach inst {XL3 XL3 XL4 XL4 XERR XERR XERR XERR} pin {D_P D_N D_P D_N A_P A_N B_P B_N} \
        name {xp xn yp yn yp yn xp xn} {
    top::pin_to $inst $pin $name
}

# retimers to the MUX and the REF XOR; Y4 enters the MUX crossed
foreach inst {XL3 XL3 XL4 XL4} pin {Q_P Q_N Q_P Q_N} name {x3p x3n y4p y4n} {
    top::pin_to $inst $pin $name
}
foreach inst {XMUX XMUX XMUX XMUX XREF XREF XREF XREF} pin {A_P A_N B_N B_P A_P A_N B_P B_N} \
        name {x3p x3n y4p y4n y4p y4n x3p x3n} {
    top::pin_to $inst $pin $name
}

# The MUX outputs end just under the row, where the core's Q pins are
# labelled.
foreach pin {OUT_P OUT_N} core_pin {Q_P Q_N} {
    lassign [top::pin XMUX $pin] x y
    top::drop $core_pin $x $y [expr {$y - 1.0}]
    core::label $core_pin metal4 $x [expr {$y - 0.8}]
}

# -----------------------------------------------------------------------------
# Pump
# -----------------------------------------------------------------------------
# ERR and REF run to the channel's right end and rise there to the pump's
# inputs, which sit just above the channel's top.
set x_pump [expr {$x_right + 8.0}]
lassign [dict get $core::pins charge_pump REF_P] - - y_ref
set y_pump [expr {$y_high + 1.2 - $y_ref}]
top::place charge_pump XCP $x_pump $y_pump

foreach inst {XERR XERR XREF XREF} pin {OUT_P OUT_N OUT_P OUT_N} name {errp errn refp refn} {
    top::pin_to $inst $pin $name
}
foreach name {errn errp refn refp} pump_pin {ERR_N ERR_P REF_N REF_P} x_riser {1.0 1.8 2.6 3.4} {
    set x [expr {$x_right + $x_riser}]
    lassign [top::pin XCP $pump_pin] xp yp
    top::drop $name $x [top::join $name $x] $yp
    core::via via3 $x $yp
    core::wire metal3 0.3 $x $yp $xp $yp
}

# static pins labelled just left of the pump
foreach pump_pin {TRIM0 TRIM1 TRIM2 IB VDDR} core_pin {TRIM0 TRIM1 TRIM2 IB_CP VDDR} {
    lassign [top::pin XCP $pump_pin] xp yp
    core::wire metal3 0.3 [expr {$xp - 1.0}] $yp $xp $yp
    core::label $core_pin metal3 [expr {$xp - 0.8}] $yp
}

# supplies from the rows' outer tracks down to the pump's rails
foreach name {vss_rail_low vdd_rail_high} pump_pin {VSS VDD} x_link {5.0 5.8} {
    set x [expr {$x_right + $x_link}]
    lassign [top::pin XCP $pump_pin] xp yp
    top::drop $pump_pin $x [top::join $name $x] $yp
    core::via via3 $x $yp
    core::wire metal3 1.0 $x $yp $xp $yp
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
# The core's IB pin is the gate line of every tail. Its diode XMB sits left
# of the trunks and feeds the IB trunk, which joins both rows' bias tracks.
set mb [core::mos XMB nmos 4 0.5 1 -9.9 10.0]
lassign [core::fingers $mb D] x_drain
lassign [core::gate_via $mb [dict get $mb x]] x_gate y_gate
lassign [core::strap $mb D 0.4] - - y_drain
core::wire metal3 0.3 $x_gate $y_gate $x_gate $y_drain
core::wire metal3 0.3 $x_drain $y_drain $x_ib $y_drain
core::via via3 $x_ib $y_drain
lassign [core::tie $mb S -0.4] - x_source y_source
core::wire metal3 0.3 $x_source $y_source $x_vss $y_source
core::via via3 $x_vss $y_source
core::label IB metal4 $x_ib [expr {$y_low + 0.3}]
core::label VSS metal4 $x_vss [expr {$y_low + 0.3}]
core::label VDD metal4 $x_vdd [expr {$y_low + 0.3}]

# -----------------------------------------------------------------------------
# Data and clock pins
# -----------------------------------------------------------------------------
foreach pin {CK_P CK_N D_P D_N} name {ckp ckn dp dn} {
    top::entry $pin $name
}

top::draw_tracks
gds write build/layout/pd_core.gds
} message]} {
    puts stderr "pd_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
