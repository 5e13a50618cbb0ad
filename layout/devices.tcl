# =============================================================================
# devices.tcl    Device placement and wiring for the core layout
# =============================================================================
# Lengths are in um. A device is a dict of its origin, finger pitch and
# finger width, so that the block scripts can reach its terminals.

namespace eval core {
    # pin places of each drawn cell: cell -> name -> {layer x y}
    variable pins [dict create]
    # drawn box of each finished cell
    variable boxes [dict create]
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
proc core::rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# One via with 0.05 um of metal around it. The lower pad can be narrowed to
# the 0.2 um of a finger or a gate bar, to leave no notch beside it.
proc core::via {kind x y {lower_w 0.3} {lower_h 0.3}} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $kind]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $kind]
    core::rect $lower [expr {$x - $lower_w / 2}] [expr {$y - $lower_h / 2}] \
        [expr {$x + $lower_w / 2}] [expr {$y + $lower_h / 2}]
    core::rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    core::rect $kind  [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# via1 and via2 stacked, metal1 to metal3, on a metal2 pad of the minimum area
proc core::stack {x y} {
    core::via via1 $x $y
    core::via via2 $x $y
    core::rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# a straight wire of the given width between two points on one axis
proc core::wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    core::rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# A port label, recorded so that the level above can find the pin.
proc core::label {name layer x y} {
    variable pins
    box ${x}um ${y}um ${x}um ${y}um
    ::magic::label $name c $layer
    port make
    dict set pins [cellname list self] $name [list $layer $x $y]
}

# -----------------------------------------------------------------------------
# Hierarchy
# -----------------------------------------------------------------------------
# A block script ends with finish, so that place can put the block's origin
# at a given point (getcell places the drawn box's corner).
proc core::finish {} {
    variable boxes
    select top cell
    dict set boxes [cellname list self] [box values]
    select clear
}

proc core::place {cell name x y} {
    variable boxes
    lassign [dict get $boxes $cell] x1 y1
    box [expr {$x + $x1}]um [expr {$y + $y1}]um [expr {$x + $x1}]um [expr {$y + $y1}]um
    getcell $cell
    identify $name
    select clear
}

# a pin of an instance placed with its cell's origin at (x, y)
proc core::pin {cell name x y} {
    variable pins
    lassign [dict get $pins $cell $name] layer px py
    return [list [expr {$x + $px}] [expr {$y + $py}] $layer]
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Gates are contacted at both ends. With one end bare the generator draws the
# guard ring closer than the 0.30 um that pSD needs from an NMOS gate. From
# 0.5 um gates up, full via columns bring the finger's metal2 within 0.21 um
# of the gate bar, so they cover 90 % of the finger.
#
# A fast device may take its drain vias on the upper half of each finger and
# its source vias on the lower half (drain -50, source +50), so that drain
# and source metal2 never run side by side and each strap crosses only the
# metal1 of the other side.
proc core::mos {name type w l nf x y {drain_cover ""} {source_cover ""}} {
    set finger [expr {double($w) / $nf}]
    set cover [expr {$l >= 0.5 ? 90 : 100}]
    if {$drain_cover eq ""} {set drain_cover $cover}
    if {$source_cover eq ""} {set source_cover $cover}
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name w $finger l $l nf $nf \
        conn_gates 1 guard 1 viasrc $source_cover viadrn $drain_cover
    return [core::origin $name [dict create type $type w $finger l $l nf $nf \
        pitch [expr {$l + 0.38}]]]
}

proc core::origin {name dev} {
    set cell [instance list celldef $name]
    set fixed [cellname property $cell FIXED_BBOX]
    if {$fixed ne ""} {
        lassign $fixed fx1 fy1 fx2 fy2
        lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    } else {
        # no fixed box (a bare resistor): the drawn box, which is symmetric
        select cell $name
        lassign [box values] ax1 ay1 ax2 ay2
        select clear
        set fx2 [expr {($ax2 - $ax1) / 2.0}]
        set fy2 [expr {($ay2 - $ay1) / 2.0}]
        set fx1 [expr {-$fx2}]
        set fy1 [expr {-$fy2}]
    }
    dict set dev x [expr {$ax1 - $fx1}]
    dict set dev y [expr {$ay1 - $fy1}]
    dict set dev half_w $fx2
    dict set dev half_h $fy2
    return $dev
}

# The generator's guard ring sits closer to the salicide block than pSD
# may, so the resistor is drawn bare and the block's taps tie the substrate.
proc core::resistor {name w l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rsil $name w $w l $l bar 0 guard 0
    return [core::origin $name [dict create w $w l $l]]
}

proc core::capacitor {name w l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    return [core::origin $name [dict create w $w l $l]]
}

# -----------------------------------------------------------------------------
# Terminals
# -----------------------------------------------------------------------------
# Diffusion k of nf + 1 is a drain for even k and a source for odd k.
proc core::fingers {dev side} {
    set nf [dict get $dev nf]
    set start [expr {$side eq "D" ? 0 : 1}]
    set xs {}
    for {set k $start} {$k <= $nf} {incr k 2} {
        lappend xs [expr {[dict get $dev x] + ($k - $nf / 2.0) * [dict get $dev pitch]}]
    }
    return $xs
}

# y of the gate bar (metal2) used: above an NMOS, below a PMOS
proc core::gate_y {dev} {
    set offset [expr {[dict get $dev w] / 2.0 + 0.22}]
    if {[dict get $dev type] eq "pmos"} {set offset [expr {-$offset}]}
    return [expr {[dict get $dev y] + $offset}]
}

# x of the guard ring's left or right side
proc core::ring_x {dev side} {
    set offset [dict get $dev half_w]
    if {$side eq "left"} {return [expr {[dict get $dev x] - $offset}]}
    return [expr {[dict get $dev x] + $offset}]
}

# The guard ring taken up to metal3 on one side, at dy from the centre. A
# supply rail over the ring's far side would run too close to the gate bar
# there, so the rings are tied from their sides.
proc core::ring_tap {dev side dy} {
    set x [core::ring_x $dev $side]
    set y [expr {[dict get $dev y] + $dy}]
    core::stack $x $y
    return [list $x $y]
}

# Join one side's fingers by a metal3 bar at height dy from the device's
# centre, through a via2 on each finger's metal2. Returns the bar's x span.
proc core::strap {dev side dy} {
    set y [expr {[dict get $dev y] + $dy}]
    set xs [core::fingers $dev $side]
    foreach x $xs {core::via via2 $x $y 0.2 0.3}
    core::wire metal3 0.3 [lindex $xs 0] $y [lindex $xs end] $y
    return [list [lindex $xs 0] [lindex $xs end] $y]
}

# Tie one side's fingers to the bulk: a strap run out to the guard ring's
# left side and taken down to its metal1 there. Returns the strap's span.
proc core::tie {dev side dy} {
    lassign [core::strap $dev $side $dy] x1 x2 y
    lassign [core::ring_tap $dev left $dy] ring
    core::wire metal3 0.3 $ring $y $x1 $y
    return [list $ring $x2 $y]
}

# gate bar to a metal3 point above or below it
proc core::gate_via {dev x} {
    set y [core::gate_y $dev]
    core::via via2 $x $y 0.3 0.2
    return [list $x $y]
}

# -----------------------------------------------------------------------------
# Resistor and capacitor terminals
# -----------------------------------------------------------------------------
# rsil ends (R1 at the top, R2 at the bottom), taken up to metal3
proc core::res_end {dev end} {
    set dy [expr {[dict get $dev l] / 2.0 + 0.2}]
    if {$end eq "R2"} {set dy [expr {-$dy}]}
    set x [dict get $dev x]
    set y [expr {[dict get $dev y] + $dy}]
    core::via via2 $x $y
    return [list $x $y]
}

# MIM bottom plate (metal5) taken down to metal3 at dx from the centre
proc core::cap_bottom {dev dx} {
    set x [expr {[dict get $dev x] + $dx}]
    set y [dict get $dev y]
    core::via via4 $x $y
    core::via via3 $x $y
    core::rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    return [list $x $y]
}

# MIM top plate: TopMetal1 run past the plate's right (or left) edge, where
# TopVia1 lands on a metal5 pad of its own, taken down to metal3
proc core::cap_top {dev {side right}} {
    set x0 [dict get $dev x]
    set y0 [dict get $dev y]
    set offset [expr {[dict get $dev half_w] + 1.4}]
    set x [expr {$side eq "left" ? $x0 - $offset : $x0 + $offset}]
    core::rect metal6 [expr {min($x0, $x) - 0.82}] [expr {$y0 - 0.82}] \
        [expr {max($x0, $x) + 0.82}] [expr {$y0 + 0.82}]
    core::rect metal5 [expr {$x - 0.6}] [expr {$y0 - 0.6}] [expr {$x + 0.6}] [expr {$y0 + 0.6}]
    core::rect via5 [expr {$x - 0.31}] [expr {$y0 - 0.31}] [expr {$x + 0.31}] [expr {$y0 + 0.31}]
    core::via via4 $x $y0
    core::via via3 $x $y0
    core::rect metal4 [expr {$x - 0.15}] [expr {$y0 - 0.25}] [expr {$x + 0.15}] [expr {$y0 + 0.25}]
    return [list $x $y0]
}

# -----------------------------------------------------------------------------
# Mirrored blocks
# -----------------------------------------------------------------------------
# The CML blocks are drawn from their vertical centre line, at x0 from the
# block's left edge, so that every P device and net has its N twin at -x.
namespace eval mirror {
    variable x0 0.0
}

proc mirror::axis {x} {
    variable x0
    set x0 $x
}

proc mirror::mos {name w l nf cx cy} {
    variable x0
    set finger [expr {double($w) / $nf}]
    set half_w [expr {$nf / 2.0 * ($l + 0.38) + 0.51}]
    set half_h [expr {$finger / 2.0 + 0.59}]
    set x [expr {$x0 + $cx - $half_w}]
    set y [expr {$cy - $half_h}]
    if {$l < 0.5} {
        set dev [core::mos $name nmos $w $l $nf $x $y -50 +50]
    } else {
        set dev [core::mos $name nmos $w $l $nf $x $y]
    }
    if {abs([dict get $dev x] - $x0 - $cx) > 0.004 || abs([dict get $dev y] - $cy) > 0.004} {
        error "$name placed off its centre"
    }
    return $dev
}

proc mirror::resistor {name w l cx cy} {
    variable x0
    return [core::resistor $name $w $l [expr {$x0 + $cx - $w / 2.0}] [expr {$cy - $l / 2.0 - 0.35}]]
}

proc mirror::m3 {x1 x2 y} {
    variable x0
    core::wire metal3 0.3 [expr {$x0 + $x1}] $y [expr {$x0 + $x2}] $y
}

proc mirror::m3v {x y1 y2} {
    variable x0
    core::wire metal3 0.3 [expr {$x0 + $x}] $y1 [expr {$x0 + $x}] $y2
}

proc mirror::m4 {x y1 y2} {
    variable x0
    core::wire metal4 0.3 [expr {$x0 + $x}] $y1 [expr {$x0 + $x}] $y2
}

# via3 with a metal3 pad of the minimum area
proc mirror::v3 {x y} {
    variable x0
    set ax [expr {$x0 + $x}]
    core::via via3 $ax $y
    core::rect metal3 [expr {$ax - 0.3}] [expr {$y - 0.15}] [expr {$ax + 0.3}] [expr {$y + 0.15}]
}

# gate via at centred x, returns its y
proc mirror::gate {dev x} {
    variable x0
    lassign [core::gate_via $dev [expr {$x0 + $x}]] gx gy
    return $gy
}

# guard ring to metal3, the pad run outward to a metal4 drop at x_drop
proc mirror::ring {dev side dy x_drop} {
    variable x0
    lassign [core::ring_tap $dev $side $dy] rx ry
    set out [expr {$side eq "left" ? -0.3 : 0.3}]
    core::wire metal3 0.3 [expr {$rx + $out}] $ry [expr {$x0 + $x_drop}] $ry
    core::via via3 [expr {$x0 + $x_drop}] $ry
    return $ry
}

proc mirror::label {name x y} {
    variable x0
    core::label $name metal3 [expr {$x0 + $x}] $y
}

# input or output pin: a metal3 pad at the edge, via3 to its metal4 trunk
proc mirror::pin {name x y} {
    variable x0
    set ax [expr {$x0 + $x}]
    core::rect metal3 [expr {$ax - 0.25}] [expr {$y - 0.3}] [expr {$ax + 0.25}] [expr {$y + 0.3}]
    core::via via3 $ax $y
    mirror::label $name $x $y
}

# gate via on the bottom bar, for a gate line below the device
proc mirror::gate_low {dev x} {
    variable x0
    set y [expr {[dict get $dev y] - [dict get $dev w] / 2.0 - 0.22}]
    core::via via2 [expr {$x0 + $x}] $y 0.3 0.2
    return $y
}

# sources tied to the guard ring's right side, the mirror of core::tie
proc mirror::tie_right {dev dy} {
    lassign [core::strap $dev S $dy] x1 x2 y
    lassign [core::ring_tap $dev right $dy] ring
    core::wire metal3 0.3 $x2 $y $ring $y
    return [list $x1 $ring $y]
}

proc mirror::capacitor {name w l cx cy} {
    variable x0
    return [core::capacitor $name $w $l [expr {$x0 + $cx - $w / 2.0 - 0.6}] [expr {$cy - $l / 2.0 - 0.6}]]
}

# -----------------------------------------------------------------------------
# Parts of the CML blocks
# -----------------------------------------------------------------------------
# metal3 rails over the whole width, labelled at the left edge
proc mirror::rails {half y_vss y_vdd} {
    foreach name {VSS VDD} y [list $y_vss $y_vdd] {
        core::rect metal3 0 [expr {$y - 0.5}] [expr {2 * $half}] [expr {$y + 0.5}]
        mirror::label $name [expr {-$half + 0.3}] $y
    }
}

# The tail on the centre line, its sources on the bulk from both sides.
# Returns the device and the heights of its source tie and drain strap.
proc mirror::tail {name w nf y} {
    set dev [mirror::mos $name $w 0.5 $nf 0 $y]
    lassign [core::tie $dev S -1.5] - tie_x2 y_tie
    lassign [core::ring_tap $dev right -1.5] ring_x
    core::wire metal3 0.3 $tie_x2 $y_tie $ring_x $y_tie
    lassign [core::strap $dev D 1.5] - - y_drain
    return [list $dev $y_tie $y_drain]
}

# The tail's gate line out to the NB pin at the left edge
proc mirror::bias {dev half} {
    set y [mirror::gate $dev -10.0]
    mirror::m3 -10.0 [expr {-$half + 0.15}] $y
    mirror::label NB [expr {-$half + 0.3}] $y
}

# The clock or select pair over the tail: sources joined to the tail's drain
# strap at x_tail, gates contacted at x_gate, rings dropped at x_vss.
# Returns the heights of the drain straps and the gate bar.
proc mirror::switch_pair {names w nf x_pair y x_gate x_vss x_tail y_tail} {
    foreach name $names sign {-1 1} {
        set dev [mirror::mos $name $w 0.13 $nf [expr {$sign * $x_pair}] $y]
        lassign [core::strap $dev S -0.6] - - y_source
        lassign [core::strap $dev D 0.6] - - y_drain
        set y_gate [mirror::gate $dev [expr {$sign * $x_gate}]]
        mirror::ring $dev [expr {$sign < 0 ? "left" : "right"}] 0 [expr {$sign * $x_vss}]
        mirror::v3 [expr {$sign * $x_tail}] $y_tail
        mirror::v3 [expr {$sign * $x_tail}] $y_source
        mirror::m4 [expr {$sign * $x_tail}] $y_tail $y_source
    }
    return [list $y_drain $y_gate]
}

# Two mirrored pairs, the second stacked over the first, each with its
# sources joined across the centre. Returns the devices, the source bars'
# heights and the drain straps' heights, lower pair first.
proc mirror::stacked_pairs {pairs w_lower nf_lower w_upper nf_upper x_pair y_lower y_upper x_vss} {
    set devices {}
    set sources {}
    set drains {}
    foreach names $pairs w [list $w_lower $w_upper] nf [list $nf_lower $nf_upper] \
            y [list $y_lower $y_upper] {
        lassign $names left_name right_name
        set left [mirror::mos $left_name $w 0.13 $nf -$x_pair $y]
        set right [mirror::mos $right_name $w 0.13 $nf $x_pair $y]
        lassign [core::strap $left S -0.5] x1 - y_source
        lassign [core::strap $right S -0.5] - x2
        core::wire metal3 0.3 $x1 $y_source $x2 $y_source
        lassign [core::strap $left D 0.5] - - y_drain
        core::strap $right D 0.5
        mirror::ring $left left -1.0 -$x_vss
        mirror::ring $right right -1.0 $x_vss
        lappend devices $left $right
        lappend sources $y_source
        lappend drains $y_drain
    }
    return [list $devices $sources $drains]
}

# The switch pair's drains up to the stacked pairs' source bars
proc mirror::drain_risers {x y_drain y_bars} {
    foreach sign {-1 1} y_bar $y_bars {
        mirror::v3 [expr {$sign * $x}] $y_drain
        mirror::v3 [expr {$sign * $x}] $y_bar
        mirror::m4 [expr {$sign * $x}] $y_drain $y_bar
    }
}

# Each load folded into four segments in series at the given distances from
# the centre line, the first tag on the left. The outer segment takes VDD,
# and the inner one meets the output trunk. Returns the inner end's height.
proc mirror::loads {y y_vdd xs lengths tags} {
    foreach sign {-1 1} tag $tags {
        set ends {}
        foreach k {0 1 2 3} x $xs l $lengths {
            set seg [mirror::resistor XR${tag}$k 1 $l [expr {$sign * $x}] $y]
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
    }
    return $ty3
}

# an input pin at the bottom edge and its trunk up to a gate line
proc mirror::input {name x y_pin y_gate} {
    mirror::pin $name $x $y_pin
    mirror::v3 $x $y_gate
    mirror::m4 $x $y_pin $y_gate
}

# an output pin at the top edge and its trunk down through the given heights
proc mirror::output {name x y_pin heights} {
    mirror::pin $name $x $y_pin
    foreach y $heights {mirror::v3 $x $y}
    mirror::m4 $x [tcl::mathfunc::min {*}$heights] $y_pin
}

# the rings' drop to the VSS rail
proc mirror::ring_drop {x y_vss y_tie y_top} {
    mirror::v3 $x $y_vss
    mirror::v3 $x $y_tie
    mirror::m4 $x $y_vss $y_top
}
