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
# Diffusion k of nf + 1 is a drain for even k and a source for odd k,
# counted from the right on a device flipped sideways.
proc core::fingers {dev side} {
    set nf [dict get $dev nf]
    set start [expr {$side eq "D" ? 0 : 1}]
    set step [dict get $dev pitch]
    if {[dict exists $dev sideways] && [dict get $dev sideways]} {set step [expr {-$step}]}
    set xs {}
    for {set k $start} {$k <= $nf} {incr k 2} {
        lappend xs [expr {[dict get $dev x] + ($k - $nf / 2.0) * $step}]
    }
    return [lsort -real $xs]
}

# An odd finger count ends on a drain at the left and a source at the right,
# so the left twin of a mirrored pair is flipped to keep P and N alike.
proc core::flip {name dev} {
    set x [dict get $dev x]
    set y [dict get $dev y]
    select cell $name
    sideways
    select clear
    set dev [core::origin $name $dev]
    set dx [expr {$x - [dict get $dev x]}]
    set dy [expr {$y - [dict get $dev y]}]
    if {abs($dx) > 0.001 || abs($dy) > 0.001} {
        select cell $name
        move ${dx}um ${dy}um
        select clear
        set dev [core::origin $name $dev]
    }
    dict set dev sideways 1
    return $dev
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
    # highest tail row drawn so far, which every later gate takes
    variable y_tail_floor 0.0
}

proc mirror::axis {x} {
    variable x0
    set x0 $x
}

# A fast device takes its drain vias high and its source vias low, or the
# reverse with flip set.
proc mirror::mos {name w l nf cx cy {flip 0}} {
    variable x0
    set finger [expr {double($w) / $nf}]
    set half_w [expr {$nf / 2.0 * ($l + 0.38) + 0.51}]
    set half_h [expr {$finger / 2.0 + 0.59}]
    set x [expr {$x0 + $cx - $half_w}]
    set y [expr {$cy - $half_h}]
    if {$l < 0.5 && $flip} {
        set dev [core::mos $name nmos $w $l $nf $x $y +50 -50]
    } elseif {$l < 0.5} {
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

proc mirror::m4h {x1 x2 y} {
    variable x0
    core::wire metal4 0.3 [expr {$x0 + $x1}] $y [expr {$x0 + $x2}] $y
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


# -----------------------------------------------------------------------------
# Compact two-pair gate
# -----------------------------------------------------------------------------
# The latch and the MUX share one floor plan. Its bottom edge faces the
# routing channel and carries every pin. The two input pairs form one row
# just above the pins (the outer pair, then the inner pair at the centre
# line), the switch pair sits over the gaps between them, and the tail
# spans the cell above. Each load is a bank of segments beside the row,
# its output end level with the row's output strap.
#
# The generator's source fingers are the inner ones, so the outputs take
# them and the drain fingers carry the common sources up.
proc mirror::dims {w nf {l 0.13}} {
    set finger [expr {double($w) / $nf}]
    return [list $finger [expr {$finger / 2.0 + 0.59}] [expr {$nf / 2.0 * ($l + 0.38) + 0.51}]]
}

# A load of n segments from the VDD end (segment 0, outermost) to the
# output end (segment n - 1), linked low after an even segment and high
# after an odd one. Returns the VDD end and the output end.
proc mirror::bank {tag sign w lengths x_inner y_out pitch} {
    set n [llength $lengths]
    set cy [expr {$y_out + [lindex $lengths end] / 2.0 + 0.2}]
    set ends {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$sign * ($x_inner + $pitch * ($n - 1 - $k))}]
        set seg [mirror::resistor XR${tag}$k $w [lindex $lengths $k] $x $cy]
        lappend ends [concat [core::res_end $seg R1] [core::res_end $seg R2]]
    }
    core::serpentine $ends low
    return [list [lrange [lindex $ends 0] 0 1] [lrange [lindex $ends end] 2 3]]
}

# Links a row of resistor segments, each given as {top x, top y, bottom x,
# bottom y}, end to end on metal3, the first link at the side named.
proc core::serpentine {ends first} {
    set sides [expr {$first eq "high" ? {top bottom} : {bottom top}}]
    for {set k 0} {$k < [llength $ends] - 1} {incr k} {
        lassign [lindex $ends $k] tx0 ty0 bx0 by0
        lassign [lindex $ends [expr {$k + 1}]] tx1 ty1 bx1 by1
        if {[lindex $sides [expr {$k % 2}]] eq "top"} {
            core::wire metal3 0.3 $tx0 $ty0 $tx1 $ty1
        } else {
            core::wire metal3 0.3 $bx0 $by0 $bx1 $by1
        }
    }
}

# Draws the gate from its device names and sizes ({w nf} each, the load as
# {w lengths}), with the outer pair's gate vias, and returns its geometry.
# A margin widens the cell on both sides beyond the loads.
proc mirror::compact {outer outer_size inner inner_size switch switch_size tail tail_size load tags
                      {margin 0.0}} {
    lassign $outer_size w_out nf_out
    lassign $inner_size w_in nf_in
    lassign $switch_size w_sw nf_sw
    lassign $tail_size w_tail nf_tail
    lassign $load w_load lengths
    lassign [mirror::dims $w_out $nf_out] f_out hh_out hw_out
    lassign [mirror::dims $w_in $nf_in] f_in hh_in hw_in
    lassign [mirror::dims $w_sw $nf_sw] f_sw hh_sw hw_sw
    lassign [mirror::dims $w_tail $nf_tail 0.5] f_tail hh_tail hw_tail

    # columns and rows
    set x_q    0.9
    set x_in   [expr {$hw_in + 0.32}]
    set x_sw   [expr {$x_in + $hw_in + 0.32}]
    set x_out  [expr {$x_in + $hw_in + 0.64 + $hw_out}]
    set x_bank [expr {$x_out + $hw_out + 1.5}]
    set n_seg  [llength $lengths]
    set pitch  2.0
    set half   [expr {max($x_bank + $pitch * ($n_seg - 1) + 0.8, $hw_tail + 0.3) + $margin}]
    set hh_row [expr {max($hh_out, $hh_in)}]
    # every gate puts its rows at the latch's heights, so that a row of cells
    # has its rails in line
    set y_row  [expr {2.4 + max($hh_row, 2.59)}]
    set y_q    [expr {$y_row - 0.6}]
    set y_sw   [expr {$y_row + $hh_row + 0.62 + $hh_sw}]
    set bank_top [expr {$y_q + 2 * ([tcl::mathfunc::max {*}$lengths] / 2.0 + 0.2) + 0.65}]
    set y_tail [expr {max($y_sw + $hh_sw, $bank_top) + 0.62 + $hh_tail}]
    set y_tail [expr {max($y_tail, $mirror::y_tail_floor)}]
    set mirror::y_tail_floor $y_tail
    set y_vss  [expr {$y_tail + $hh_tail + 0.8}]
    set y_vdd  [expr {$y_vss + 1.3}]
    mirror::axis $half

    mirror::rails $half $y_vss $y_vdd

    # input row
    lassign $outer out_left out_right
    lassign $inner in_left in_right
    set devices [dict create]
    foreach sign {-1 1} names [list [list $out_left $in_left] [list $out_right $in_right]] {
        lassign $names name_out name_in
        dict set devices $name_out [mirror::mos $name_out $w_out 0.13 $nf_out [expr {$sign * $x_out}] $y_row]
        dict set devices $name_in [mirror::mos $name_in $w_in 0.13 $nf_in [expr {$sign * $x_in}] $y_row]
    }
    foreach name [list $out_left $out_right $in_left $in_right] {
        core::strap [dict get $devices $name] S -0.6
    }

    # Common sources: the outer pair's bar passes over the inner pair. The
    # drain vias of a short finger end 0.235 um below its top, and each bar's
    # via pad must stay on them.
    set dy_out [expr {min(0.95, min($f_out, $f_in) / 2.0 - 0.39)}]
    set dy_in  [expr {min(0.4, $dy_out - 0.55)}]
    set y_src_out [expr {$y_row + $dy_out}]
    set y_src_in  [expr {$y_row + $dy_in}]
    lassign [core::strap [dict get $devices $out_left] D $dy_out] x_src_out
    core::strap [dict get $devices $out_right] D $dy_out
    lassign [core::strap [dict get $devices $in_left] D $dy_in] x_src_in
    core::strap [dict get $devices $in_right] D $dy_in
    set x_riser [expr {$x_sw - $nf_sw / 2.0 * 0.51}]
    set x_src_in [expr {max($mirror::x0 - $x_src_in, $x_riser)}]
    mirror::m3 [expr {$x_src_out - $mirror::x0}] [expr {-($x_src_out - $mirror::x0)}] $y_src_out
    mirror::m3 [expr {-abs($x_src_in)}] [expr {abs($x_src_in)}] $y_src_in

    # outer pair's gates
    set y_gate_out [mirror::gate_low [dict get $devices $out_left] -$x_out]
    mirror::gate_low [dict get $devices $out_right] $x_out
    set y_gate_in [expr {$y_row - $f_in / 2.0 - 0.22}]

    # switch pair: drains low, down to the common sources
    lassign $switch sw_left sw_right
    set tail_dev [mirror::mos $tail $w_tail 0.5 $nf_tail 0 $y_tail]
    lassign [core::strap $tail_dev D -1.5] - - y_tail_drain
    foreach sign {-1 1} name [list $sw_left $sw_right] y_src [list $y_src_out $y_src_in] {
        set dev [mirror::mos $name $w_sw 0.13 $nf_sw [expr {$sign * $x_sw}] $y_sw 1]
        if {$sign < 0 && $nf_sw % 2} {set dev [core::flip $name $dev]}
        dict set devices $name $dev
        lassign [core::strap $dev D -0.6] - - y_drain
        lassign [core::strap $dev S 0.6] - - y_source
        set y_gate_sw [mirror::gate_low $dev [expr {$sign * $x_sw}]]
        set x [expr {$sign * $x_riser}]
        mirror::v3 $x $y_drain
        mirror::v3 $x $y_src
        mirror::m4 $x $y_src $y_drain
        set x [expr {$sign * $x_sw}]
        mirror::v3 $x $y_source
        mirror::v3 $x $y_tail_drain
        mirror::m4 $x $y_source $y_tail_drain
    }

    # tail: sources tied to the ring on both sides, rings up to VSS
    lassign [core::tie $tail_dev S 1.5] ring_left x_tie y_tie
    lassign [core::ring_tap $tail_dev right 1.5] ring_right
    core::wire metal3 0.3 $x_tie $y_tie $ring_right $y_tie
    foreach x [list $ring_left $ring_right] {
        core::wire metal3 0.3 $x $y_tie $x $y_vss
    }
    set y_nb [mirror::gate_low $tail_dev -6.0]
    mirror::m3 -6.0 [expr {-$half + 0.15}] $y_nb
    mirror::label NB [expr {-$half + 0.3}] $y_nb

    # Rings joined in metal1 across the gaps (inner to inner, inner to outer,
    # outer to switch, switch to tail). A joint goes 0.05 um past the ring's
    # centre line, as further in it would come within 0.18 um of the gate bar.
    set x_ring [expr {$x_in - $hw_in - 0.05}]
    core::rect metal1 [expr {$mirror::x0 - $x_ring}] [expr {$y_row - 0.3}] \
        [expr {$mirror::x0 + $x_ring}] [expr {$y_row + 0.3}]
    set y_out_top  [expr {$y_row + $hh_out - 0.05}]
    set y_sw_low   [expr {$y_sw - $hh_sw + 0.05}]
    set y_sw_top   [expr {$y_sw + $hh_sw - 0.05}]
    set y_tail_low [expr {$y_tail - $hh_tail + 0.05}]
    set x_bridge   [expr {($x_out - $hw_out + $x_sw + $hw_sw) / 2.0}]
    foreach sign {-1 1} {
        core::rect metal1 [expr {$mirror::x0 + $sign * ($x_in + $hw_in - 0.05)}] [expr {$y_row - 0.3}] \
            [expr {$mirror::x0 + $sign * ($x_out - $hw_out + 0.05)}] [expr {$y_row + 0.3}]
        set x [expr {$mirror::x0 + $sign * $x_bridge}]
        core::rect metal1 [expr {$x - 0.2}] $y_out_top [expr {$x + 0.2}] $y_sw_low
        core::rect metal1 [expr {$x - 0.2}] $y_sw_top [expr {$x + 0.2}] $y_tail_low
    }

    # loads, output end at the output strap, VDD end up to the rail
    foreach sign {-1 1} tag $tags {
        lassign [mirror::bank $tag $sign $w_load $lengths $x_bank $y_q $pitch] top out
        lassign $top xt yt
        set x [expr {$xt - $mirror::x0}]
        mirror::v3 $x $yt
        mirror::v3 $x $y_vdd
        mirror::m4 $x $yt $y_vdd
        mirror::m3 [expr {$sign * $x_bank}] [expr {$sign * $x_q}] $y_q
    }

    return [dict create devices $devices half $half y_pin 0.3 y_row $y_row y_q $y_q \
        x_q $x_q x_in $x_in x_out $x_out x_sw $x_sw y_gate_out $y_gate_out y_gate_in $y_gate_in \
        y_gate_sw $y_gate_sw x_bank $x_bank x_bank_end [expr {$x_bank + $pitch * ($n_seg - 1)}] \
        y_tail $y_tail y_nb $y_nb y_vss $y_vss y_vdd $y_vdd y_sw $y_sw]
}
