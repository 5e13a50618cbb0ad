# =============================================================================
# charge_pump.tcl    Charge pump layout with a common-centroid sink array
# =============================================================================
# The sinks sit in a grid on the left, just under the switches, and the MIM
# capacitors and the series resistor on the right. Above them run two channels
# with one metal3 track a net, and between and above those the NMOS and PMOS
# rows. Every terminal reaches its track by a metal4 drop. The script keeps a
# list of the metal3 and metal4 it routes and stops on a short or a spacing
# fault there, so that a bad edit fails here before DRC and LVS.

load charge_pump

namespace eval pump {
    variable shapes {}
    variable cuts   {}
    variable drops  [dict create]
    variable tracks [dict create]
    variable space  0.21
}

# -----------------------------------------------------------------------------
# Metal bookkeeping
# -----------------------------------------------------------------------------
proc pump::clash {layer net x1 y1 x2 y2} {
    variable shapes
    variable space
    foreach shape $shapes {
        lassign $shape l n a1 b1 a2 b2
        if {$l ne $layer} continue
        set gap_x [expr {max($a1 - $x2, $x1 - $a2)}]
        set gap_y [expr {max($b1 - $y2, $y1 - $b2)}]
        if {$gap_x >= $space - 1e-6 || $gap_y >= $space - 1e-6} continue
        # one net's shapes may touch but never come close apart
        if {$n eq $net && max($gap_x, $gap_y) <= 1e-6} continue
        return $shape
    }
    return ""
}

proc pump::add {layer net x1 y1 x2 y2} {
    variable shapes
    set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    set hit [pump::clash $layer $net {*}$box]
    if {$hit ne ""} {error "$layer $net $box against $hit"}
    lappend shapes [list $layer $net {*}$box]
    core::rect $layer {*}$box
}

proc pump::m3 {net x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    pump::add metal3 $net [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc pump::m4 {net x1 y1 x2 y2} {
    pump::add metal4 $net [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# a metal3 pad of the minimum area at a lone via
proc pump::pad {net x y} {
    pump::add metal3 $net [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
}

# Via3 cuts of any net either coincide or keep 0.22 um apart.
proc pump::via_clash {x y} {
    variable cuts
    foreach cut $cuts {
        lassign $cut a b
        set d [expr {max(abs($a - $x), abs($b - $y))}]
        if {$d > 1e-6 && $d < 0.42} {return $cut}
    }
    return ""
}

proc pump::via3 {net x y} {
    variable cuts
    set hit [pump::via_clash $x $y]
    if {$hit ne ""} {error "via3 $net at $x $y against $hit"}
    lappend cuts [list $x $y]
    pump::m3 $net $x $y $x $y
    pump::m4 $net $x $y $x $y
    core::rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# -----------------------------------------------------------------------------
# Device terminals
# -----------------------------------------------------------------------------
proc pump::strap {net dev side dy} {
    lassign [core::strap $dev $side $dy] x1 x2 y
    if {$x1 == $x2} {
        pump::pad $net $x1 $y
    } else {
        pump::m3 $net $x1 $y $x2 $y
    }
    return [list $x1 $x2 $y]
}

proc pump::tie {net dev dy} {
    lassign [core::tie $dev S $dy] x1 x2 y
    pump::m3 $net $x1 $y $x2 $y
    return [list $x1 $x2 $y]
}

proc pump::ring {net dev dy {side left}} {
    lassign [core::ring_tap $dev $side $dy] x y
    set out [expr {$side eq "left" ? -0.35 : 0.35}]
    pump::add metal3 $net [expr {min($x, $x + $out) - 0.15 * ($side eq "left" ? 0 : 1)}] [expr {$y - 0.15}] \
        [expr {max($x, $x + $out) + 0.15 * ($side eq "left" ? 1 : 0)}] [expr {$y + 0.15}]
    return [list $x $y]
}

proc pump::gate {net dev x} {
    lassign [core::gate_via $dev $x] x y
    pump::pad $net $x $y
    return [list $x $y]
}

# via2 on the NMOS bottom gate bar
proc pump::gate_low {net dev x} {
    set y [expr {[dict get $dev y] - [dict get $dev w] / 2.0 - 0.22}]
    core::via via2 $x $y 0.3 0.2
    pump::pad $net $x $y
    return [list $x $y]
}

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------
# Tracks are set up first and drawn last, across every drop made onto them.
proc pump::track {name net y {x_from ""} {x_to ""}} {
    variable tracks
    dict set tracks $name $net [list $y $x_from $x_to]
}

proc pump::track_y {name net} {
    variable tracks
    return [lindex [dict get $tracks $name $net] 0]
}

proc pump::note {name net x} {
    variable drops
    dict lappend drops $name/$net $x
}

# The first candidate x whose metal4 run to the track clears the metal4
# already drawn.
proc pump::pick {name net xs y} {
    set yt [pump::track_y $name $net]
    foreach x $xs {
        set box [list [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}]]
        set hit [pump::clash metal4 $net {*}$box]
        if {$hit eq ""} {set hit [pump::via_clash $x $y]}
        if {$hit eq ""} {set hit [pump::via_clash $x $yt]}
        if {$hit eq ""} {return $x}
    }
    error "no room for $net from $y to $name at $xs: $hit"
}

# a metal4 drop from a metal3 point to the net's track
proc pump::drop {name net x y} {
    set yt [pump::track_y $name $net]
    pump::via3 $net $x $y
    pump::m4 $net $x $y $x $yt
    pump::via3 $net $x $yt
    pump::note $name $net $x
}

# metal4 between two tracks, through a gap in a device row
proc pump::link {net x name1 name2} {
    set y1 [pump::track_y $name1 $net]
    set y2 [pump::track_y $name2 $net]
    pump::via3 $net $x $y1
    pump::m4 $net $x $y1 $x $y2
    pump::via3 $net $x $y2
    pump::note $name1 $net $x
    pump::note $name2 $net $x
}

# a link at the first gap whose metal4 and cuts clear what is drawn
proc pump::link_any {net gaps name1 name2} {
    set y1 [pump::track_y $name1 $net]
    set y2 [pump::track_y $name2 $net]
    foreach x $gaps {
        set box [list [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]]
        if {[pump::clash metal4 $net {*}$box] ne ""} continue
        if {[pump::via_clash $x $y1] ne "" || [pump::via_clash $x $y2] ne ""} continue
        pump::link $net $x $name1 $name2
        return $x
    }
    error "no gap for a $net link at $gaps"
}

proc pump::draw_tracks {} {
    variable tracks
    variable drops
    dict for {name nets} $tracks {
        dict for {net place} $nets {
            lassign $place y x_from x_to
            set xs {}
            if {[dict exists $drops $name/$net]} {set xs [dict get $drops $name/$net]}
            if {$x_from ne ""} {lappend xs $x_from}
            if {$x_to ne ""} {lappend xs $x_to}
            if {[llength $xs] < 2} {error "track $net in $name has [llength $xs] ends"}
            set xs [lsort -real $xs]
            set width [expr {"$name/$net" in {rail_low/VSS rail_high/VDD} ? 1.0 : 0.3}]
            core::wire metal3 $width [lindex $xs 0] $y [lindex $xs end] $y
        }
    }
}

# -----------------------------------------------------------------------------
# Device helpers
# -----------------------------------------------------------------------------
# strap heights by finger width, clear of the gate pad
proc pump::reach {dev} {
    return [expr {min(1.5, 0.45 * [dict get $dev w] - 0.3)}]
}

proc pump::xs {dev side} {return [core::fingers $dev $side]}

# gate contact candidates along the bar, from the centre outwards
proc pump::gate_xs {dev} {
    set x [dict get $dev x]
    set span [expr {([dict get $dev nf] - 1) / 2.0 * [dict get $dev pitch]}]
    set xs [list $x]
    for {set k 1} {$k * 0.51 <= $span} {incr k} {
        lappend xs [expr {$x + $k * 0.51}] [expr {$x - $k * 0.51}]
    }
    return $xs
}

# A strap taken to its track from the first finger that has room, or else
# run out over one side of the guard ring.
proc pump::side {name net dev side dy} {
    lassign [pump::strap $net $dev $side $dy] x1 x2 y
    set right [core::ring_x $dev right]
    set left [core::ring_x $dev left]
    set x [pump::pick $name $net [concat [pump::xs $dev $side] $right $left] $y]
    if {$x == $right} {pump::m3 $net $x2 $y $right $y}
    if {$x == $left} {pump::m3 $net $x1 $y $left $y}
    pump::drop $name $net $x $y
}

proc pump::source_tie {name net dev dy} {
    lassign [pump::tie $net $dev $dy] x1 x2 y
    set right [core::ring_x $dev right]
    set x [pump::pick $name $net [concat [pump::xs $dev S] $x1 $right] $y]
    if {$x == $right} {pump::m3 $net $x2 $y $right $y}
    pump::drop $name $net $x $y
}

# the ring's left side, or its right side where the left has no room
proc pump::bulk {name net dev} {
    set left [core::ring_x $dev left]
    set right [core::ring_x $dev right]
    set x [pump::pick $name $net [list $left $right] [dict get $dev y]]
    lassign [pump::ring $net $dev 0 [expr {$x == $left ? "left" : "right"}]] x y
    pump::drop $name $net $x $y
}

proc pump::gate_to {name net dev} {
    pump::gate_any $name $net $dev [core::gate_y $dev] pump::gate
}

proc pump::gate_low_to {name net dev} {
    set y [expr {[dict get $dev y] - [dict get $dev w] / 2.0 - 0.22}]
    pump::gate_any $name $net $dev $y pump::gate_low
}

# a gate contact on the bar, or at the bar's end and run out over the ring
proc pump::gate_any {name net dev y place} {
    set xs [pump::gate_xs $dev]
    set right [core::ring_x $dev right]
    set left [core::ring_x $dev left]
    set x [pump::pick $name $net [concat $xs $right $left] $y]
    if {$x == $right || $x == $left} {
        set end [lindex [lsort -real $xs] [expr {$x == $right ? "end" : 0}]]
        $place $net $dev $end
        pump::m3 $net $end $y $x $y
    } else {
        $place $net $dev $x
    }
    pump::drop $name $net $x $y
}

# The generator can give two parameter sets one cell name (24u/6 and 6u/2
# fingers at 0.13u did), and the second device then takes the first one's
# cell. Every cell is checked against the sizes it was made for.
#
# The kit's full via cover on the fingers brings their metal2 within 0.15u of
# the gate bars at 0.5u and 1u, so the fingers are covered to 90 %. Straps
# then keep 0.45 w from the centre.
proc pump::mos {name type w l nf x y} {
    variable made
    set finger [expr {double($w) / $nf}]
    set drain_cover 90
    set source_cover 90
    set guard 1
    if {$name in {refp errp errn refn}} {
        set drain_cover -45
        set source_cover +45
    }
    # On a narrow gate the end vias' metal2 comes within 0.21u of the gate
    # bars, and a ring takes the room to lead the ends out on metal1, so the
    # pass device has neither. The rings beside it tie its substrate.
    if {$name eq "gf"} {
        set drain_cover 0
        set source_cover 0
        set guard 0
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_$type $name w $finger l $l nf $nf \
        conn_gates 1 guard $guard viasrc $source_cover viadrn $drain_cover
    set dev [core::origin $name [dict create type $type w $finger l $l nf $nf \
        pitch [expr {$l + 0.38}]]]
    set cell [instance list celldef $name]
    set sizes [list $type [expr {double($w) / $nf}] $l $nf]
    if {[info exists made($cell)] && $made($cell) ne $sizes} {
        error "$name shares cell $cell with sizes $made($cell)"
    }
    set made($cell) $sizes
    return $dev
}

# a single short gate's bars are under the metal2 area, so widen them
proc pump::widen_bars {dev} {
    if {[dict get $dev nf] != 1 || [dict get $dev l] > 0.2} return
    set x0 [dict get $dev x]
    foreach side {1 -1} {
        set yb [expr {[dict get $dev y] + $side * ([dict get $dev w] / 2.0 + 0.22)}]
        core::rect metal2 [expr {$x0 - 0.4}] [expr {$yb - 0.1}] [expr {$x0 + 0.4}] [expr {$yb + 0.1}]
    }
}

# a device in a row, placed by the left edge of its box and its centre line
proc pump::row_device {name type w l nf x_left y_centre} {
    set dev [pump::mos $name $type $w $l $nf $x_left 0]
    set dy [expr {$y_centre - [dict get $dev y]}]
    select cell $name
    move v ${dy}um
    select clear
    set dev [core::origin $name $dev]
    pump::widen_bars $dev
    return $dev
}

# =============================================================================
# Floorplan
# =============================================================================
set right_edge  123.0
set unit_pitch  2.45
set row_pitch   3.75
set array_x     3.0
set array_y     19.0
set nmos_y      54.0
set pmos_y      75.5
set gap         1.5

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------
pump::track rail_low VSS 0.5 0.5 [expr {$right_edge - 0.5}]

set y 44.0
foreach net {VSS CZ R G IB NREF T1 NERR T0 T2 NRP TA} {
    if {$net eq "IB"} {
        pump::track low $net $y 0.15
    } else {
        pump::track low $net $y
    }
    set y [expr {round(($y + 0.55) * 100) / 100.0}]
}

# The sink's filtered gate line runs alone at the channel's foot, clear of G.
pump::track high GS 57.95

# The static TRIM lines run between the switched ones, so that no two of
# REF_P, REF_N, ERR_P and ERR_N are neighbours.
set y 58.5
foreach net {RDMP PIN EDMP VC RIN R G PB UP NBD DN PBD PT VDD
             REF_P TRIM0 REF_N TRIM1 ERR_P TRIM2 ERR_N} {
    if {[string match {*_[PN]} $net] || [string match TRIM* $net]} {
        pump::track high $net $y 0.15
    } elseif {$net eq "VC"} {
        pump::track high $net $y "" [expr {$right_edge - 0.15}]
    } else {
        pump::track high $net $y
    }
    set y [expr {round(($y + 0.55) * 100) / 100.0}]
}

pump::track rail_high VDDR 81.8 0.15
pump::track rail_high VDD  83.0 0.5 [expr {$right_edge - 0.5}]

# =============================================================================
# Sink array
# =============================================================================
# Unit fingers (2u x 0.5u) in 7 rows of 21. The outer rows and columns are
# dummies. Every group is point-symmetric about the centre unit (10, 3): a
# unit at (c, r) has its twin at (20 - c, 6 - r), so each centroid is the
# array's centre.
#   rows 1, 5   REF 16 each, trim 1 at columns 5 and 15
#   rows 2, 4   ERR-a and ERR-b interleaved 8 and 9, trim 0 at column 10,
#               a dummy at column 1 of row 2 and 19 of row 4
#   row 3       trim 2 and replica alternating, 4 and 4 each side
proc pump::unit_group {c r} {
    if {$c == 0 || $c == 20 || $r == 0 || $r == 6} {return dummy}
    if {$r > 3 || ($r == 3 && $c > 10)} {
        set c [expr {20 - $c}]
        set r [expr {6 - $r}]
    }
    switch $r {
        1 {
            if {$c == 10} {return dummy}
            if {$c == 5 || $c == 15} {return T1}
            return REF
        }
        2 {
            if {$c == 1} {return dummy}
            if {$c == 10} {return T0}
            if {$c in {1 3 5 7 9 12 14 16 18}} {return ERRA}
            return ERRB
        }
        3 {
            if {$c == 1 || $c == 10} {return dummy}
            if {$c % 2 == 0} {return T2}
            return REP
        }
    }
}

# drain net and track height of each group
set unit_net {REF {NREF 0.0} ERRA {NERR 0.0} ERRB {NERR 0.0} T2 {T2 0.0}
              T1 {T1 0.7} T0 {T0 0.7} REP {NRP 0.7}}
set trunk_x  {NREF 54.5 T1 55.05 NERR 55.6 T0 56.15 T2 56.7 NRP 57.25 IB 57.8}
set vss_xs   [list $array_x [expr {$array_x + 20 * $unit_pitch}]]

# The trim units in the REF and ERR rows rise on metal4 straight to the
# channel. Run along their rows, T1 and T0 put 19 fF and 31 fF on the
# common sources NREF and NERR.
set risen {T0 T1}

set units [dict create]
for {set r 0} {$r < 7} {incr r} {
    set yc [expr {$array_y + $r * $row_pitch}]
    set row_tracks [dict create]
    for {set c 0} {$c < 21} {incr c} {
        set xc [expr {$array_x + $c * $unit_pitch}]
        set group [pump::unit_group $c $r]
        dict incr units $group
        set dev [pump::mos u${r}_$c nmos 2 0.5 1 [expr {$xc - 0.95}] [expr {$yc - 1.59}]]
        core::tie $dev S -0.7
        if {$group eq "dummy"} {
            core::strap $dev D -0.7
            core::via via2 $xc [expr {$yc - 1.22}] 0.3 0.2
            pump::m3 VSS $xc [expr {$yc - 1.22}] $xc [expr {$yc - 0.7}]
            continue
        }
        lassign [dict get $unit_net $group] net dy
        lassign [core::strap $dev D $dy] xd
        if {$group in $risen} {
            set yd [expr {$yc + $dy}]
            pump::pad $net $xd $yd
            pump::drop low $net $xd $yd
        } else {
            dict lappend row_tracks $net [list $xd $dy]
        }
        core::gate_via $dev $xc
        dict lappend row_tracks IB [list $xc 1.22]
    }

    # row tracks out to the trunks
    pump::m3 VSS [expr {$array_x - 0.95}] [expr {$yc - 0.7}] \
        [expr {$array_x + 20 * $unit_pitch + 0.44}] [expr {$yc - 0.7}]
    foreach x $vss_xs {pump::via3 VSS $x [expr {$yc - 0.7}]}
    dict for {net points} $row_tracks {
        set x1 [lindex [lsort -real -index 0 $points] 0 0]
        set y [expr {$yc + [lindex $points 0 1]}]
        set xt [dict get $trunk_x $net]
        pump::m3 $net $x1 $y $xt $y
        pump::via3 $net $xt $y
        dict lappend trunk_low $net $y
    }
}
foreach {group count} {REF 32 ERRA 16 ERRB 18 T0 2 T1 4 T2 8 REP 8} {
    if {[dict get $units $group] != $count} {
        error "sink array has [dict get $units $group] $group units, not $count"
    }
}

# trunks up to the low channel
dict for {net ys} $trunk_low {
    set xt [dict get $trunk_x $net]
    set y [pump::track_y low $net]
    pump::m4 $net $xt [tcl::mathfunc::min {*}$ys] $xt $y
    pump::via3 $net $xt $y
    pump::note low $net $xt
}

# ground links, rail to channel
foreach x [concat $vss_xs [expr {$right_edge - 1.5}]] {
    pump::link VSS $x rail_low low
}

# =============================================================================
# Compensation
# =============================================================================
# XRz folded into four segments of 26.25u in series
set segments {}
foreach k {0 1 2 3} {
    set x [expr {61.0 + 2.5 * $k}]
    set dev [core::resistor rz$k 0.5 26.25 [expr {$x - 0.25}] [expr {16.0 - 13.475}]]
    set ends [list [core::res_end $dev R1] [core::res_end $dev R2]]
    # the head's metal2 and via pad alone are under the metal2 area
    foreach end $ends {
        lassign $end xe ye
        core::rect metal2 [expr {$xe - 0.18}] [expr {$ye - 0.25}] [expr {$xe + 0.18}] [expr {$ye + 0.25}]
    }
    lappend segments $ends
}
foreach {a b end} {0 1 1 1 2 0 2 3 1} {
    lassign [lindex $segments $a $end] xa y
    lassign [lindex $segments $b $end] xb
    pump::m3 CZR$a $xa $y $xb $y
}
lassign [lindex $segments 0 0] x y
pump::pad CZ $x $y
pump::drop low CZ $x $y
lassign [lindex $segments 3 0] x y
pump::pad R $x $y
pump::drop low R $x $y

# XCc as four 18u x 18u plates in parallel
foreach {name x y} {cc0 82 11 cc1 106 11 cc2 82 33 cc3 106 33} {
    set dev [core::capacitor $name 18 18 [expr {$x - 9.6}] [expr {$y - 9.6}]]
    lassign [core::cap_top $dev] xt yt
    pump::pad G $xt $yt
    lassign [core::cap_bottom $dev -8] xb yb
    pump::pad CZ $xb $yb
    if {$y > 20} {
        pump::drop low G $xt $yt
        pump::drop low CZ $xb $yb
    } else {
        set upper($xt) $yt
        set lower($xb) $yb
    }
}
foreach {x y} [array get upper] {pump::m4 G $x $y $x [pump::track_y low G]}
foreach {x y} [array get lower] {pump::m4 CZ $x $y $x [pump::track_y low CZ]}
foreach {x y} [array get upper] {pump::via3 G $x $y}
foreach {x y} [array get lower] {pump::via3 CZ $x $y}

# =============================================================================
# NMOS row
# =============================================================================
# The switch pairs come first, at the left edge where ERR and REF enter, the
# REF pair inside the ERR pair, so that the fast gate lines stay short.
set x 2.0
set edges {}
set trunk_left  53.9
set trunk_right 58.7
foreach {name w l nf} {
    errp  18   0.13 6
    refp  9    0.13 3
    refn  9    0.13 3
    errn  18   0.13 6
    e2    8    0.13 2
    e1    4    0.13 1
    e0    2    0.13 1
    bias  4    0.5  2
    reps  2.25 0.13 1
    ab    2    0.5  1
    t1a   10   0.5  5
    n1a   8    1    2
    n1b   8    1    2
    da    4    1    1
    db    4    1    1
    pbd   4    1    1
    pbo   4    1    1
    rnd   24   1    4
    rno   96   1    16
    gf    0.5  5    1
} {
    set dev [pump::row_device $name nmos $w $l $nf $x $nmos_y]
    if {[dict get $dev x] + [dict get $dev half_w] > $trunk_left && $x < $trunk_right} {
        # the array's trunks rise below here, so the row steps over them
        select cell $name
        delete
        set x $trunk_right
        set dev [pump::row_device $name nmos $w $l $nf $x $nmos_y]
    }
    dict set nmos $name $dev
    set x [expr {[dict get $dev x] + [dict get $dev half_w]}]
    dict set edges $name $x
    set x [expr {$x + $gap}]
}

if {[dict get $edges gf] > $right_edge - 1.0} {
    error "NMOS row ends at [dict get $edges gf], past the right edge $right_edge"
}

proc pump::nmos_terms {name dev d_net d_ch g_net g_ch s_net} {
    set r [pump::reach $dev]
    if {$g_ch eq "low"} {
        pump::gate_low_to low $g_net $dev
    } else {
        pump::gate_to high $g_net $dev
    }
    pump::side $d_ch $d_net $dev D $r
    if {$s_net eq "VSS"} {
        pump::source_tie low VSS $dev [expr {-$r}]
    } else {
        pump::side low $s_net $dev S [expr {-$r}]
        pump::bulk low VSS $dev
    }
}

foreach {name d d_ch g g_ch s} {
    bias  IB    low  IB     low  VSS
    refp  RDMP  high REF_P  high NREF
    errp  PIN   high ERR_P  high NERR
    e0    NERR  low  TRIM0  high T0
    e1    NERR  low  TRIM1  high T1
    e2    NERR  low  TRIM2  high T2
    errn  EDMP  high ERR_N  high NERR
    refn  PIN   high REF_N  high NREF
    reps  RIN   high VDD    high NRP
    ab    PB    high IB     low  VSS
    t1a   TA    low  IB     low  VSS
    n1a   UP    high R      high TA
    n1b   NBD   high VC     high TA
    da    DN    high DN     high VSS
    db    G     high DN     high VSS
    pbd   PBD   high PBD    high VSS
    pbo   UP    high PBD    high VSS
    rnd   R     high G      high VSS
    rno   VC    high GS     high VSS
} {
    pump::nmos_terms $name [dict get $nmos $name] $d $d_ch $g $g_ch $s
}

# Each end of the pass device is led out on metal1 to a via stack just
# beyond its diffusion.
set dev [dict get $nmos gf]
pump::gate_to high VDD $dev
foreach side {D S} sign {-1 1} net {GS G} channel {high low} {
    set x_end [lindex [core::fingers $dev $side] 0]
    set x [expr {$x_end + $sign * 0.85}]
    set y [dict get $dev y]
    core::rect metal1 [expr {min($x_end, $x) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x_end, $x) + 0.15}] [expr {$y + 0.15}]
    core::stack $x $y
    pump::pad $net $x $y
    pump::drop $channel $net $x $y
}

# =============================================================================
# PMOS row
# =============================================================================
# The mirror and both dump diodes side by side, in one orientation.
set x 2.0
foreach {name w l nf} {
    rdd   108  0.4  12
    pd    108  0.4  12
    po    108  0.4  12
    edd   108  0.4  12
    rpd   27   0.4  3
    rpo   27   0.4  3
    apd   4    1    1
    pt    4    1    1
    p1a   32   1    4
    p1b   32   1    4
    ua    8    1    2
    ub    8    1    2
    nbd   8    1    2
    nbo   8    1    2
} {
    set dev [pump::row_device $name pmos $w $l $nf $x $pmos_y]
    dict set pmos $name $dev
    set x [expr {[dict get $dev x] + [dict get $dev half_w]}]
    dict set edges $name $x
    set x [expr {$x + $gap}]
}

# one well over the whole row, so that no gap between wells is under 0.62u
set first [dict get $pmos rdd]
set last [dict get $pmos nbo]
core::rect nwell [expr {[dict get $first x] - [dict get $first half_w] - 0.46}] \
    [expr {$pmos_y - 5.55}] [expr {[dict get $last x] + [dict get $last half_w] + 0.46}] \
    [expr {$pmos_y + 5.55}]

proc pump::pmos_terms {name dev d_net g_net s_net} {
    set r [pump::reach $dev]
    pump::side high $d_net $dev D [expr {-$r}]
    pump::gate_to high $g_net $dev
    if {$s_net eq "VDD"} {
        pump::source_tie rail_high VDD $dev $r
    } else {
        set ch [expr {$s_net eq "VDDR" ? "rail_high" : "high"}]
        pump::side $ch $s_net $dev S $r
        pump::bulk rail_high VDD $dev
    }
}

foreach {name d g s} {
    rdd   RDMP  RDMP  VDDR
    pd    PIN   PIN   VDD
    po    VC    PIN   VDD
    edd   EDMP  EDMP  VDD
    rpd   RIN   RIN   VDD
    rpo   R     RIN   VDD
    apd   PB    PB    VDD
    pt    PT    PB    VDD
    p1a   DN    R     PT
    p1b   PBD   VC    PT
    ua    UP    UP    VDD
    ub    G     UP    VDD
    nbd   NBD   NBD   VDD
    nbo   DN    NBD   VDD
} {
    pump::pmos_terms $name [dict get $pmos $name] $d $g $s
}

# =============================================================================
# Links between channels
# =============================================================================
# through the gaps of the device rows
set gaps {}
foreach name {rnd pbo pbd db da n1b n1a} {
    lappend gaps [expr {[dict get $edges $name] + $gap / 2}]
}
pump::link_any G $gaps low high
pump::link_any R [lrange $gaps 1 end] low high
pump::link VDD [expr {[dict get $edges edd] + $gap / 2}] high rail_high

pump::draw_tracks

# =============================================================================
# Ports
# =============================================================================
foreach net {REF_P REF_N ERR_P ERR_N TRIM0 TRIM1 TRIM2} {
    core::label $net metal3 0.15 [pump::track_y high $net]
}
core::label IB   metal3 0.15 [pump::track_y low IB]
core::label VDDR metal3 0.15 [pump::track_y rail_high VDDR]
core::label VC   metal3 [expr {$right_edge - 0.15}] [pump::track_y high VC]
core::label VDD  metal3 0.5 [pump::track_y rail_high VDD]
core::label VSS  metal3 0.5 [pump::track_y rail_low VSS]

core::finish
