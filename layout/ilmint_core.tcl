# SETUP
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set work [file join $out mag]
file mkdir $work
foreach stale [glob -nocomplain -directory $work *.mag] {file delete $stale}
cd $work
drc off
load ilmint_core -force

# Every shape goes through rect, so a row can first be built dry to learn its size
# and pins, and then drawn at its place.
set drawing 0
set xoffset 0.0
set yoffset 0.0
set extent {}
set pins {}
set cursor 0.0

# GEOMETRY HELPERS
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [grid $value]]
}

proc grow_extent {x1 y1 x2 y2} {
    global extent
    if {$extent eq {}} {
        set extent [list $x1 $y1 $x2 $y2]
        return
    }
    lassign $extent a b c d
    set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                    [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    global drawing xoffset yoffset
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    grow_extent $x1 $y1 $x2 $y2
    if {$drawing} {
        box values [um [expr {$x1 + $xoffset}]] [um [expr {$y1 + $yoffset}]] \
            [um [expr {$x2 + $xoffset}]] [um [expr {$y2 + $yoffset}]]
        paint $layer
    }
}

# The centre is snapped with the offsets included, so a square whose centre falls
# half-way between grid points keeps its full size.
proc square {layer x y half} {
    global xoffset yoffset
    set x [expr {[grid [expr {$x + $xoffset}]] - $xoffset}]
    set y [expr {[grid [expr {$y + $yoffset}]] - $yoffset}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metals first, then the cut, because paint over a contact would split it.
proc via1 {x y} {
    square m1 $x $y 0.18
    square m2 $x $y 0.2
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.21
    square m4 $x $y 0.21
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square m4 $x $y 0.8
    square m5 $x $y 0.9
    square via4 $x $y 0.59
}

proc add_pin {net x y} {
    global pins
    lappend pins [list $net $x $y]
}

# DEVICE CELLS
# Each generated cell is written once and read back for its contacts: strips are
# the source and drain contacts, pads the gate contacts above and below.
set cells [dict create]

proc device_cell {generator args} {
    global cells
    set key [list $generator {*}$args]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    writeall force $name
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set layer ""
    set strips {}
    set top {}
    set bottom {}
    set bounds {}
    # Strips are told by the gate's span, because a narrow device is not centred on y = 0.
    set channel {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![string match *mos* $layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set channel [list [expr {$b * 0.005}] [expr {$d * 0.005}]]
        }
    }
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        if {$layer in {checkpaint properties}} continue
        set a [expr {$a * 0.005}]
        set b [expr {$b * 0.005}]
        set c [expr {$c * 0.005}]
        set d [expr {$d * 0.005}]
        if {$bounds eq {}} {
            set bounds [list $a $b $c $d]
        } else {
            lassign $bounds p q r s
            set bounds [list [expr {min($p, $a)}] [expr {min($q, $b)}] \
                            [expr {max($r, $c)}] [expr {max($s, $d)}]]
        }
        if {$layer ne "viali"} continue
        if {$channel ne {}} {
            set middle [expr {($b + $d) / 2.0}]
            set inside [expr {$middle > [lindex $channel 0] && $middle < [lindex $channel 1]}]
        } else {
            set inside [expr {$b < 0 && $d > 0}]
        }
        if {$inside} {
            lappend strips [list [expr {($a + $c) / 2.0}] $b $d]
        } elseif {$b >= 0} {
            lappend top [list $a $b $c $d]
        } else {
            lappend bottom [list $a $b $c $d]
        }
    }
    set geometry [dict create name $name bounds $bounds \
                      strips [lsort -real -index 0 $strips] top $top bottom $bottom]
    dict set cells $key $geometry
    return $geometry
}

proc place {geometry x y} {
    global drawing xoffset yoffset
    lassign [dict get $geometry bounds] a b c d
    grow_extent [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
    set name [dict get $geometry name]
    if {$drawing} {
        getcell $name child 0 0 parent [um [expr {$x + $xoffset}]] [um [expr {$y + $yoffset}]]
    }
}

# TRANSISTOR
# w is the width of one finger. Even strips are the source and odd strips the
# drain; each side gets an m2 bus and a pin just outside the device, and the
# gate a bar over its contacts with a pin above the middle.
set pin_reach 0.9
set device_gap 1.2

proc fet {model w l nf drain gate source {wide 0}} {
    global cursor pin_reach device_gap
    set geometry [device_cell $model w $w l $l nf $nf guard 0 topc 1 botc 0]
    set strips [dict get $geometry strips]
    set first [lindex $strips 0 0]
    set last [lindex $strips end 0]
    set center [expr {([lindex $strips 0 1] + [lindex $strips 0 2]) / 2.0}]
    set half [expr {([lindex $strips 0 2] - [lindex $strips 0 1]) / 2.0}]
    set left_reach [expr {$pin_reach + 0.2}]
    set origin [expr {$cursor + $left_reach - $first}]
    place $geometry $origin 0

    # A single short gate leaves its two strips too close for level via pads.
    if {$nf == 1 && $last - $first > 1.0} {
        set source_y $center
        set drain_y $center
    } else {
        set source_y [expr {$center + $half / 2.0}]
        set drain_y [expr {$center - $half / 2.0}]
    }
    set source_pin [expr {$origin + $first - $pin_reach}]
    set drain_pin [expr {$origin + $last + $pin_reach}]

    # Source and drain
    if {$wide} {
        wide_contacts $origin $strips $center $drain $source
    } else {
        set source_strips {}
        set drain_strips {}
        set index 0
        foreach strip $strips {
            set x [expr {$origin + [lindex $strip 0]}]
            if {$index % 2 == 0} {
                via1 $x $source_y
                lappend source_strips $x
            } else {
                via1 $x $drain_y
                lappend drain_strips $x
            }
            incr index
        }
        rect m2 $source_pin [expr {$source_y - 0.2}] [lindex $source_strips end] [expr {$source_y + 0.2}]
        rect m2 [lindex $drain_strips 0] [expr {$drain_y - 0.2}] $drain_pin [expr {$drain_y + 0.2}]
        via2 $source_pin $source_y
        via2 $drain_pin $drain_y
        add_pin $source $source_pin $source_y
        add_pin $drain $drain_pin $drain_y
    }

    # Gate
    set top_pads [lsort -real -index 0 [dict get $geometry top]]
    set bar_left [expr {$origin + [lindex $top_pads 0 0] - 0.03}]
    set bar_right [expr {$origin + [lindex $top_pads end 2] + 0.03}]
    set top_low [expr {[lindex $top_pads 0 1] - 0.03}]
    set top_high [expr {[lindex $top_pads 0 3] + 0.03}]
    set bottom_pads [dict get $geometry bottom]
    if {[llength $bottom_pads] > 0} {
        # Short gates get contacts at both ends in turn: join the two bars at the left.
        set bottom_pads [lsort -real -index 0 $bottom_pads]
        set bottom_low [expr {[lindex $bottom_pads 0 1] - 0.03}]
        set bottom_high [expr {[lindex $bottom_pads 0 3] + 0.03}]
        set bottom_right [expr {$origin + [lindex $bottom_pads end 2] + 0.03}]
        set joint [expr {$origin + $first - 0.465}]
        rect m1 [expr {$joint - 0.3}] $bottom_low $joint $top_high
        rect m1 [expr {$joint - 0.3}] $bottom_low $bottom_right $bottom_high
        set bar_left [expr {$joint - 0.3}]
    }
    set middle [grid [expr {$origin + ($first + $last) / 2.0}]]
    if {$wide} {
        # The plates cover the device, so the gate leaves at the left.
        set middle [grid [expr {$origin + $first - 1.0}]]
        set bar_left [expr {$middle - 0.18}]
    }
    rect m1 $bar_left $top_low $bar_right $top_high
    set via_y [expr {$top_low + 0.18}]
    via1 $middle $via_y
    rect m2 [expr {$middle - 0.2}] $via_y [expr {$middle + 0.2}] [expr {$via_y + 0.5}]
    via2 $middle [expr {$via_y + 0.5}]
    add_pin $gate $middle [expr {$via_y + 0.5}]

    set cursor [expr {$drain_pin + 0.2 + $device_gap}]
    grow_extent $cursor 0 $cursor 0
}

# High-current device: every strip gets a via column over its own half of the
# width, and the halves are stacked m2, m3 and m4 plates (source above, drain
# below) that the caller joins with wide m4. It has no pins, so no narrow track
# carries its current.
set wide_plates [dict create]

proc wide_contacts {origin strips center drain source} {
    global wide_plates xoffset yoffset
    set low [lindex $strips 0 1]
    set high [lindex $strips 0 2]
    set left [expr {$origin + [lindex $strips 0 0] - 0.2}]
    set right [expr {$origin + [lindex $strips end 0] + 0.2}]
    set index 0
    foreach strip $strips {
        set x [expr {$origin + [lindex $strip 0]}]
        if {$index % 2 == 0} {
            set y1 [expr {$center + 0.3}]
            set y2 [expr {$high - 0.1}]
        } else {
            set y1 [expr {$low + 0.1}]
            set y2 [expr {$center - 0.3}]
        }
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        incr index
    }
    foreach net [list $source $drain] y1 [list [expr {$center + 0.2}] $low] \
            y2 [list $high [expr {$center - 0.2}]] {
        foreach layer {m2 m3 m4} {rect $layer $left $y1 $right $y2}
        rect via2 [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {$right - 0.1}] [expr {$y2 - 0.1}]
        rect via3 [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {$right - 0.1}] [expr {$y2 - 0.1}]
        dict set wide_plates $net [list [expr {$left + $xoffset}] [expr {$y1 + $yoffset}] \
                                       [expr {$right + $xoffset}] [expr {$y2 + $yoffset}]]
    }
}

# GUARD RINGS
# A group of devices on one body sits in a tap ring (and, for PMOS, one n-well);
# the ring is the body's only contact.
set ring_width 0.6
set ring_clearance 0.8
set group_start 0.0
set group_saved {}

proc group_begin {} {
    global cursor extent group_start group_saved ring_width ring_clearance
    set group_start $cursor
    set group_saved $extent
    set extent {}
    set cursor [expr {$cursor + $ring_width + $ring_clearance}]
}

proc group_end {kind body} {
    global cursor extent group_start group_saved ring_width ring_clearance device_gap
    lassign $extent x1 y1 x2 y2
    set x1 $group_start
    set x2 [expr {$x2 - $device_gap + $ring_clearance + $ring_width}]
    set y1 [expr {$y1 - $ring_clearance - $ring_width}]
    set y2 [expr {$y2 + $ring_clearance + $ring_width}]
    if {$kind eq "p"} {
        set diffusion nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    } else {
        set diffusion psd
        set contact psc
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $ring_width}]] \
        [list $x1 [expr {$y2 - $ring_width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $ring_width}] $y2] \
        [list [expr {$x2 - $ring_width}] $y1 $x2 $y2]]
    foreach layer [list $diffusion li m1] {
        foreach side $sides {rect $layer {*}$side}
    }
    foreach side $sides {
        lassign $side a b c d
        rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect mcon [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
    set pin_x [expr {$x1 + 0.3}]
    via1 $pin_x [expr {$y1 + 0.3}]
    rect m2 [expr {$pin_x - 0.2}] [expr {$y1 - 0.5}] [expr {$pin_x + 0.2}] [expr {$y1 + 0.3}]
    via2 $pin_x [expr {$y1 - 0.5}]
    add_pin $body $pin_x [expr {$y1 - 0.5}]
    set extent $group_saved
    grow_extent $x1 [expr {$y1 - 0.8}] $x2 [expr {$y2 + 0.3}]
    set cursor [expr {$x2 + 2.0}]
}

# RESISTOR CHAIN
# Straight res_high_po segments in series, joined in turn at the bottom and top
# heads. An even count leaves both ends at the top.
proc resistor_chain {w l segments pitch end_a end_b} {
    global cursor
    # No sized res_high_po cell is 2 um wide (RM): the 0.35 um generator draws it
    # with its width limit raised.
    set options [list w $w l $l guard 0]
    if {$w > 0.35} {lappend options wmax $w}
    set geometry [device_cell sky130_fd_pr__res_high_po_0p35 {*}$options]
    set top [lindex [dict get $geometry top] 0]
    set bottom [lindex [dict get $geometry bottom] 0]
    set half [expr {([lindex $top 2] - [lindex $top 0]) / 2.0 + 0.03}]
    set top_y [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]
    set bottom_y [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}]
    set first [expr {$cursor + 1.3 + $half}]
    for {set index 0} {$index < $segments} {incr index} {
        set x [expr {$first + $index * $pitch}]
        place $geometry $x 0
        if {$index == $segments - 1} break
        set next [expr {$x + $pitch}]
        if {$index % 2 == 0} {
            set pad $bottom
        } else {
            set pad $top
        }
        rect m1 [expr {$x - $half}] [expr {[lindex $pad 1] - 0.06}] \
            [expr {$next + $half}] [expr {[lindex $pad 3] + 0.06}]
    }
    set last [expr {$first + ($segments - 1) * $pitch}]

    via1 $first $top_y
    rect m2 [expr {$first - 0.2}] $top_y [expr {$first + 0.2}] [expr {$top_y + 0.5}]
    via2 $first [expr {$top_y + 0.5}]
    add_pin $end_a $first [expr {$top_y + 0.5}]
    if {$segments % 2 == 0} {
        via1 $last $top_y
        rect m2 [expr {$last - 0.2}] $top_y [expr {$last + 0.2}] [expr {$top_y + 0.5}]
        via2 $last [expr {$top_y + 0.5}]
        add_pin $end_b $last [expr {$top_y + 0.5}]
    } else {
        set side [expr {$last + $half + 1.0}]
        via1 $last $bottom_y
        rect m2 $last [expr {$bottom_y - 0.2}] $side [expr {$bottom_y + 0.2}]
        via2 $side $bottom_y
        add_pin $end_b $side $bottom_y
        set last $side
    }
    grow_extent $first [expr {[lindex $bottom 1] - 0.2}] $last [expr {$top_y + 0.8}]
    set cursor [expr {$last + $half + 1.5}]
    grow_extent $cursor 0 $cursor 0
}

# MIM ARRAYS
# Every net runs on m5 lines in the gaps between unit rows, so no line crosses a
# plate: top-plate lines in the gap above the row, bottom-plate lines in the gap
# below it. A bottom plate reaches its line through the generator's m4 strip,
# widened into the gap, and a top plate through its m4 strap, drawn up into the
# gap above.
#
# Magic orders the capm plane outside m3 to m4, so the top plate does not shield
# m4 from the bottom plate, and every um2 of m4 over a plate is extracted as
# m4-to-m3 capacitance in parallel with the unit. Physically the plate holds that
# field, so the unit is contacted through a narrow strap (3% contact coverage)
# instead of full m4 cover.
set mim_side 30                         ;# the offsets below are this unit's
set mim_coverage 3
set mim_strap {-1.18 -0.28}             ;# m4 over the contact strip, about the unit's origin
set mim_plate_top 14.8
set mim_pitch_x 36.0
set mim_line_first 16.5                 ;# clear of the bottom plate's edge at 15.2
set mim_line_pitch 3.4
set mim_lines {}

# Dummies have their plates shorted and tied to VSS: a node held only by
# capacitors leaves the operating point without a solution.
proc mim_row_nets {row which} {
    set nets {}
    foreach unit $row {
        if {$unit eq "D"} {
            if {$which eq "top" && "VSS" ni $nets} {lappend nets VSS}
            continue
        }
        set net [lindex $unit [expr {$which eq "top" ? 0 : 1}]]
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

proc mim_block {top_y rows} {
    global mim_side mim_coverage mim_strap mim_plate_top mim_pitch_x \
        mim_line_first mim_line_pitch mim_lines
    set full [device_cell sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side ccov $mim_coverage]
    lassign $mim_strap left right

    # Row pitch from the busiest gap
    set busiest 0
    set above 0
    foreach row $rows {
        set busiest [expr {max($busiest, $above + [llength [mim_row_nets $row top]])}]
        set above [llength [mim_row_nets $row bottom]]
    }
    set pitch [expr {2 * $mim_line_first + ($busiest - 1) * $mim_line_pitch}]

    set first_tops [llength [mim_row_nets [lindex $rows 0] top]]
    set y [expr {$top_y - $mim_line_first - ($first_tops - 1) * $mim_line_pitch - 0.9}]
    foreach row $rows {
        set tops [mim_row_nets $row top]
        set bottoms [mim_row_nets $row bottom]
        set column 0
        set reach [dict create]
        foreach unit $row {
            set x [expr {$mim_pitch_x / 2.0 + $column * $mim_pitch_x}]
            set strap [expr {$x + ($left + $right) / 2.0}]
            # A shorter unit keeps the width and the centre, so its edges move in by half the difference.
            set length [expr {[llength $unit] > 2 ? [lindex $unit 2] : $mim_side}]
            set inset [expr {($mim_side - $length) / 2.0}]
            if {$length == $mim_side} {
                place $full $x $y
            } else {
                place [device_cell sky130_fd_pr__cap_mim_m3_1 w $mim_side l $length ccov $mim_coverage] $x $y
            }
            if {$unit eq "D"} {
                set top VSS
                rect m4 $strap [expr {$y - 1.0}] [expr {$x + 15.5}] [expr {$y + 1.0}]
            } else {
                lassign $unit top bottom
                set line [expr {$y - $mim_line_first - [lsearch $bottoms $bottom] * $mim_line_pitch}]
                rect m4 [expr {$x + 15.43}] [expr {$line - 0.8}] [expr {$x + 17.43}] [expr {$y + 15.14 - $inset}]
                via4 [expr {$x + 16.43}] $line
                dict set reach $bottom [expr {$x + 16.43}]
            }
            set line [expr {$y + $mim_line_first + [lsearch $tops $top] * $mim_line_pitch}]
            rect m4 [expr {$x + $left}] [expr {$y + $mim_plate_top - $inset}] [expr {$x + $right}] [expr {$line + 0.8}]
            via4 $strap $line
            dict set reach $top $strap
            incr column
        }
        foreach net $tops {
            lappend mim_lines [list $net [expr {$y + $mim_line_first + [lsearch $tops $net] * $mim_line_pitch}] \
                                   [dict get $reach $net]]
        }
        foreach net $bottoms {
            lappend mim_lines [list $net [expr {$y - $mim_line_first - [lsearch $bottoms $net] * $mim_line_pitch}] \
                                   [dict get $reach $net]]
        }
        set low [expr {$y - $mim_line_first - max([llength $bottoms] - 1, 0) * $mim_line_pitch - 0.9}]
        grow_extent 0 $low [expr {$column * $mim_pitch_x}] [expr {$y + $mim_line_first + ([llength $tops] - 1) * $mim_line_pitch + 0.9}]
        set y [expr {$y - $pitch}]
    }
    return $low
}

# CHANNELS AND TRUNKS
# Every pin of a row drops on m3 to its net's m2 track in the channel below the
# row. Tracks share a height where their spans leave room. A net used in more
# than one row, or a port, also runs on an m3 trunk left of the rows.
set track_pitch 0.8
set trunk_pitch 0.8
set trunk_x [dict create]
set trunk_taps [dict create]

proc tap_trunk {net y} {
    global trunk_taps
    dict lappend trunk_taps $net $y
}

proc channel {row_pins top} {
    global trunk_x track_pitch
    set sorted [lsort -real -index 1 $row_pins]
    for {set index 1} {$index < [llength $sorted]} {incr index} {
        set a [lindex $sorted [expr {$index - 1}]]
        set b [lindex $sorted $index]
        if {[lindex $b 1] - [lindex $a 1] < 0.79} {
            error "pins too close: $a and $b"
        }
    }
    set spans [dict create]
    foreach pin $row_pins {
        lassign $pin net x y
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span low high
        if {[dict exists $trunk_x $net]} {
            set low [dict get $trunk_x $net]
        } elseif {$low == $high} {
            error "$net has one pin in its row and no trunk"
        }
        lappend order [list $net $low $high]
    }
    set order [lsort -real -index 1 $order]
    set track_ends {}
    set track_of [dict create]
    foreach item $order {
        lassign $item net low high
        set chosen -1
        for {set track 0} {$track < [llength $track_ends]} {incr track} {
            if {[lindex $track_ends $track] + 1.2 < $low} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $track_ends]
            lappend track_ends $high
        } else {
            lset track_ends $chosen $high
        }
        dict set track_of $net $chosen
        set track_y [expr {$top - 1.0 - $chosen * $track_pitch}]
        rect m2 [expr {$low - 0.2}] [expr {$track_y - 0.2}] [expr {$high + 0.2}] [expr {$track_y + 0.2}]
        if {[dict exists $trunk_x $net]} {
            via2 $low $track_y
            tap_trunk $net $track_y
        }
    }
    foreach pin $row_pins {
        lassign $pin net x y
        set track_y [expr {$top - 1.0 - [dict get $track_of $net] * $track_pitch}]
        rect m3 [expr {$x - 0.2}] $track_y [expr {$x + 0.2}] $y
        via2 $x $track_y
    }
    return [expr {$top - 1.0 - ([llength $track_ends] - 1) * $track_pitch - 1.0}]
}

proc trunks {} {
    global trunk_x trunk_taps
    dict for {net taps} $trunk_taps {
        set x [dict get $trunk_x $net]
        set low [tcl::mathfunc::min {*}$taps]
        set high [tcl::mathfunc::max {*}$taps]
        if {$high - $low < 0.6} {set high [expr {$low + 0.6}]}
        rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }
}

# A MIM line ends on its trunk through via4, a short m4 drop and via3.
proc mim_line {net y reach} {
    global trunk_x
    set x [dict get $trunk_x $net]
    rect m5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$reach + 0.9}] [expr {$y + 0.9}]
    via4 $x $y
    rect m4 [expr {$x - 0.21}] [expr {$y - 1.3}] [expr {$x + 0.21}] $y
    via3 $x [expr {$y - 1.3}]
    tap_trunk $net [expr {$y - 1.3}]
}

# DEVICE MODELS
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

# A size is {width of one finger, length, fingers} as drawn.
proc sized {model size drain gate source} {
    fet $model {*}$size $drain $gate $source
}

# FEEDBACK ELEMENT
set leak_units 11
set leak_size {2.5 2 1}
set rbig_w 0.35
set rbig_l 12600
set rbig_segments 96
set rbig_pitch 1.6
set cf_units 10
set cboot_units 2
set clg_units 2
set clg_length 24.5

# REPLICA BIAS
set replica_units 11                    ;# same size as the leak units
set mirror_units 11
# M3, M4 (56/14) and M5 (40/5) are drawn as four fingers each to keep the row height.
set replica {
    MN0  {4 16 1}
    MN1  {4.56 16 1}
    MN2  {4 16 2}
    MP3  {4 1 2}
    MP4  {4 1 1}
    MP5  {4 1 1}
    M1   {10 12 4}
    M2   {10 12 4}
    M3   {14 14 4}
    M4   {14 14 4}
    M5   {10 5 4}
}
set replica_cc_units 1
set divider_top_l 70
set divider_bottom_l 2100
set divider_bottom_segments 16

# INTEGRATOR
# The pair is drawn as twelve units of M1 and twelve of M2 in ABBA order.
set integrator {
    M1   {10 1 2}
    M2   {10 1 2}
    MT   {10 1 36}
    MP1  {16.625 2 32}
    MP2  {17 2 20}
    MPF  {12 2 16}
    MPC1 {16 0.5 8}
    MPC2 {16 0.5 8}
    MPFC {12 1 16}
    MPO  {10 1 80}
    MPOR {13.75 1 4}
    MPB1 {4 1 1}
    MPB2 {4 1 1}
    MPB3 {16 1 2}
    MPBL {16 1 1}
    MPBC {0.6 1 1}
    MPBF {2.5 1 1}
    MFP  {8 0.35 4}
    MFPR {10 0.35 2}
    MN1  {11 4 15}
    MN2  {11 4 15}
    MC1  {10 0.35 12}
    MC2  {10 0.35 12}
    MNO  {5 1 32}
    MFN  {4 0.25 4}
    MFNR {5 0.25 2}
    MNOR {5 1 1}
    MBC  {0.6 2 1}
    MB0  {4 3 1}
    MB1  {4 3 1}
    MB2  {4 3 1}
    MB3  {4 3 2}
    MB4  {4 3 1}
    MB5  {4 3 1}
}
set pair_order {A B B A A B B A A B B A A B B A A B B A A B B A}
set pair_dummy {10 1 2}
set cc1_units 10
set cc2_units 2

# FEEDBACK AND REPLICA ROWS
# The leak's units and the replica's alternate in one row, so the ratio that sets
# the decay constant tracks across the row.
proc chain_node {prefix index count first last} {
    if {$index == 0} {return $first}
    if {$index == $count} {return $last}
    return $prefix$index
}

proc row_leak {} {
    global nfet_lvt leak_units replica_units leak_size
    group_begin
    sized $nfet_lvt $leak_size VSS VSS VSS
    for {set index 1} {$index <= max($leak_units, $replica_units)} {incr index} {
        if {$index <= $leak_units} {
            sized $nfet_lvt $leak_size [chain_node LK [expr {$index - 1}] $leak_units SUM INT] \
                LG [chain_node LK $index $leak_units SUM INT]
        }
        if {$index <= $replica_units} {
            sized $nfet_lvt $leak_size [chain_node r_RP [expr {$index - 1}] $replica_units VTAU r_DREP] \
                r_VGR [chain_node r_RP $index $replica_units VTAU r_DREP]
        }
    }
    sized $nfet_lvt $leak_size VSS VSS VSS
    group_end n VSS
}

proc row_resistors {} {
    global rbig_w rbig_l rbig_segments rbig_pitch divider_top_l divider_bottom_l divider_bottom_segments
    group_begin
    resistor_chain $rbig_w [expr {$rbig_l / double($rbig_segments)}] $rbig_segments $rbig_pitch VG LG
    resistor_chain $rbig_w $divider_top_l 1 $rbig_pitch r_VGR VG
    resistor_chain $rbig_w [expr {$divider_bottom_l / double($divider_bottom_segments)}] \
        $divider_bottom_segments $rbig_pitch VG VCM
    resistor_chain 2 5 1 3 a_CM VSS
    group_end n VSS
}

proc row_replica_mirror {} {
    global nfet replica mirror_units
    group_begin
    for {set index 0} {$index < $mirror_units} {incr index} {
        sized $nfet [dict get $replica MN0] IB_REP IB_REP VSS
    }
    group_end n VSS
}

proc row_replica_nmos {} {
    global nfet replica
    # Loop amplifier load and output stage
    group_begin
    sized $nfet [dict get $replica M3] r_Y r_Y VSS
    sized $nfet [dict get $replica M4] r_X r_Y VSS
    sized $nfet [dict get $replica M5] r_VGR r_X VSS
    group_end n VSS
    group_begin
    sized $nfet [dict get $replica MN1] r_DREP IB_REP r_MS1
    sized $nfet [dict get $replica MN1] r_MS1 IB_REP VSS
    sized $nfet [dict get $replica MN2] r_PB IB_REP VSS
    group_end n VSS
}

proc row_replica_pmos {} {
    global pfet pfet_lvt replica
    # Loop amplifier pair, in its own well on TAIL
    group_begin
    sized $pfet_lvt [dict get $replica M1] r_X VCM r_TAIL
    sized $pfet_lvt [dict get $replica M2] r_Y r_DREP r_TAIL
    group_end p r_TAIL
    group_begin
    sized $pfet [dict get $replica MP3] r_PB r_PB VDD
    sized $pfet [dict get $replica MP4] r_TAIL r_PB VDD
    sized $pfet [dict get $replica MP5] r_VGR r_PB VDD
    group_end p VDD
}

# INTEGRATOR ROWS
proc row_input_pair {} {
    global pfet_lvt integrator pair_order pair_dummy
    group_begin
    sized $pfet_lvt $pair_dummy VDD VDD VDD
    foreach unit $pair_order {
        if {$unit eq "A"} {
            sized $pfet_lvt [dict get $integrator M1] a_F1 SUM a_TAIL
        } else {
            sized $pfet_lvt [dict get $integrator M2] a_F2 VPLUS a_TAIL
        }
    }
    sized $pfet_lvt $pair_dummy VDD VDD VDD
    group_end p VDD
}

proc row_integrator_bias_p {} {
    global pfet_lvt integrator
    group_begin
    sized $pfet_lvt [dict get $integrator MT] a_TAIL a_PB VDD
    sized $pfet_lvt [dict get $integrator MPB1] a_PB a_PB VDD
    sized $pfet_lvt [dict get $integrator MPB2] a_NBC a_PB VDD
    sized $pfet_lvt [dict get $integrator MPBL] a_PBL a_PBL VDD
    sized $pfet_lvt [dict get $integrator MPBC] a_PBC a_PBC VDD
    sized $pfet_lvt [dict get $integrator MPBF] a_PBF a_PBF VDD
    sized $pfet_lvt [dict get $integrator MPB3] a_VBN2 a_PBL VDD
    group_end p VDD
}

proc row_integrator_fold_p {} {
    global pfet_lvt integrator
    group_begin
    sized $pfet_lvt [dict get $integrator MP1] a_E1 a_PBL VDD
    sized $pfet_lvt [dict get $integrator MP2] a_E2 a_PBL VDD
    sized $pfet_lvt [dict get $integrator MPF] a_EF a_PBL VDD
    group_end p VDD
}

proc row_integrator_cascode_p {} {
    global pfet_lvt integrator
    group_begin
    sized $pfet_lvt [dict get $integrator MPC1] a_D1 a_PBC a_E1
    sized $pfet_lvt [dict get $integrator MPC2] a_GN a_PBC a_E2
    sized $pfet_lvt [dict get $integrator MPFC] a_GP a_PBF a_EF
    sized $pfet_lvt [dict get $integrator MPOR] a_RP a_RP VDD
    group_end p VDD
    # Class-AB devices with the body on the source, each in its own well
    group_begin
    sized $pfet_lvt [dict get $integrator MFP] a_GN a_VBP2 a_GP
    group_end p a_GP
    group_begin
    sized $pfet_lvt [dict get $integrator MFPR] a_VBP2 a_VBP2 a_RP
    group_end p a_RP
}

proc row_integrator_output_p {} {
    global pfet_lvt integrator
    group_begin
    sized $pfet_lvt [dict get $integrator MPO] INT a_GP VDD
    group_end p VDD
}

proc row_integrator_fold_n {} {
    global nfet integrator
    group_begin
    sized $nfet [dict get $integrator MN1] a_F1 a_D1 VSS
    sized $nfet [dict get $integrator MN2] a_F2 a_D1 VSS
    group_end n VSS
}

proc row_integrator_n {} {
    global nfet nfet_lvt integrator
    group_begin
    sized $nfet [dict get $integrator MC1] a_D1 a_NBC a_F1
    sized $nfet [dict get $integrator MC2] a_GN a_NBC a_F2
    sized $nfet_lvt [dict get $integrator MNO] INT a_GN VSS
    sized $nfet_lvt [dict get $integrator MFN] a_GP a_VBN2 a_GN
    sized $nfet_lvt [dict get $integrator MFNR] a_VBN2 a_VBN2 a_RN
    sized $nfet_lvt [dict get $integrator MNOR] a_RN a_RN VSS
    sized $nfet [dict get $integrator MBC] a_NBC a_NBC VSS
    sized $nfet [dict get $integrator MB0] IB_INT IB_INT VSS
    sized $nfet [dict get $integrator MB1] a_PB IB_INT VSS
    sized $nfet [dict get $integrator MB5] a_PBL IB_INT VSS
    sized $nfet [dict get $integrator MB2] a_PBC IB_INT VSS
    sized $nfet [dict get $integrator MB4] a_PBF IB_INT VSS
    sized $nfet [dict get $integrator MB3] a_VBP2 IB_INT VSS
    group_end n VSS
}

# OVERLOAD CATCHER
# MA and MB share one finger size, so their ratio is set by the finger count.
set clamp {
    MNB  {2 2 1}
    MNP  {2 2 1}
    MGS  {0.84 4 1}
    MPB  {2 1 1}
    MPT  {2 1 2}
    MPY  {2 1 10}
    MA   {4 0.5 1}
    MB   {4 0.5 2}
    MD   {2 0.25 1}
    MN   {2 0.25 10}
    MPE  {2 0.15 1}
    MPG  {2 0.15 8}
    MGD  {3 0.15 2}
    MC   {10 0.15 10}
}
set clamp_rb_segments 10                ;# RB 0.35/120 as ten 12 um segments
set clamp_rb_l 120
set clamp_rs_l 4

# MC sits first, next to the input pair, and takes wide plates instead of pins.
# MN and MD have their own ring between the PMOS group and the pair, with MN's
# source and drain swapped, so the E track ends where the D track begins. The two
# nets move in opposite directions through MN's gain, and 6.5 fF between their
# tracks in the first layout cost about 30 mV of SUM's overload minimum.
proc row_clamp {} {
    global nfet pfet clamp clamp_rb_segments clamp_rb_l clamp_rs_l
    group_begin
    fet $nfet {*}[dict get $clamp MC] VDD c_G SUM 1
    sized $nfet [dict get $clamp MGD] c_G c_G VSS
    sized $nfet [dict get $clamp MGS] c_G c_NB c_VL
    sized $nfet [dict get $clamp MNB] c_NB c_NB c_VL
    sized $nfet [dict get $clamp MNP] c_PB c_NB c_VL
    resistor_chain 0.35 $clamp_rs_l 1 1.6 c_VL VSS
    resistor_chain 0.35 [expr {$clamp_rb_l / double($clamp_rb_segments)}] $clamp_rb_segments 1.6 c_NB VDD
    group_end n VSS
    group_begin
    sized $pfet [dict get $clamp MPG] c_G c_E VDD
    sized $pfet [dict get $clamp MPE] c_E c_E VDD
    sized $pfet [dict get $clamp MPY] c_E c_PB VDD
    sized $pfet [dict get $clamp MPB] c_PB c_PB VDD
    sized $pfet [dict get $clamp MPT] c_TAIL c_PB VDD
    group_end p VDD
    group_begin
    sized $nfet [dict get $clamp MN] VSS c_D c_E
    sized $nfet [dict get $clamp MD] c_D c_D VSS
    group_end n VSS
    # Pair in its own well on TAIL, MA between the two halves of MB
    group_begin
    sized $pfet [dict get $clamp MB] c_D SUM c_TAIL
    sized $pfet [dict get $clamp MA] VSS VSS c_TAIL
    sized $pfet [dict get $clamp MB] c_D SUM c_TAIL
    group_end p c_TAIL
}

# MIM UNIT ARRAYS
# Feedback array: C_boot and C_lg take the places nearest the centre and Cf the
# rest, a spare place holds a dummy, and a ring of dummies surrounds it all.
proc feedback_array {cf cboot clg clg_length columns} {
    set count [expr {$cf + $cboot + $clg}]
    set rows [expr {($count + $columns - 1) / $columns}]
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set distance [expr {(2 * $row - $rows + 1) ** 2 + (2 * $column - $columns + 1) ** 2}]
            lappend places [list $distance $row $column]
        }
    }
    set units [concat [lrepeat $cboot {LG INT}] [lrepeat $clg [list LG VSS $clg_length]] [lrepeat $cf {SUM INT}]]
    set grid [lrepeat $rows [lrepeat $columns D]]
    foreach place [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $places]]] \
            unit [concat $units [lrepeat [expr {$rows * $columns - $count}] D]] {
        lset grid [lindex $place 1] [lindex $place 2] $unit
    }
    set ring [lrepeat [expr {$columns + 2}] D]
    set array [list $ring]
    foreach row $grid {
        lappend array [concat D [list {*}$row] D]
    }
    lappend array $ring
    return $array
}

# Compensation block: the integrator's Miller and class-AB units and the
# replica's Cc, five to a row.
proc compensation_block {cc1 cc2 cc} {
    set units [concat [lrepeat $cc2 {a_GP a_CM}] [lrepeat $cc1 {INT a_CM}] \
                   [lrepeat $cc2 {a_GN a_CM}] [lrepeat $cc {r_X r_VGR}]]
    set rows {}
    for {set index 0} {$index < [llength $units]} {incr index 5} {
        lappend rows [lrange $units $index [expr {$index + 4}]]
    }
    return $rows
}

set feedback_array [feedback_array $cf_units $cboot_units $clg_units $clg_length 7]
set compensation_block [compensation_block $cc1_units $cc2_units $replica_cc_units]

# ASSEMBLY
set rows {
    row_input_pair row_integrator_bias_p row_integrator_fold_p row_integrator_cascode_p
    row_integrator_output_p row_integrator_fold_n row_integrator_n
    row_leak row_replica_pmos row_replica_nmos row_replica_mirror row_resistors
}
set ports {SUM INT VPLUS VCM VTAU IB_INT IB_REP VDD VSS}

# Dry run of every row
set row_shapes [dict create]
foreach row $rows {
    set pins {}
    set extent {}
    set cursor 0.0
    $row
    dict set row_shapes $row [list $pins $extent]
}

# Nets used in more than one place get a trunk
set use_count [dict create]
foreach row $rows {
    set seen {}
    foreach pin [lindex [dict get $row_shapes $row] 0] {
        set net [lindex $pin 0]
        if {$net ni $seen} {lappend seen $net}
    }
    foreach net $seen {dict incr use_count $net}
}
foreach block [list $feedback_array $compensation_block] {
    foreach row $block {
        foreach net [lsort -unique [concat [mim_row_nets $row top] [mim_row_nets $row bottom]]] {
            dict incr use_count $net
        }
    }
}
set index 0
foreach net [lsort [dict keys $use_count]] {
    if {[dict get $use_count $net] > 1 || $net in $ports} {
        dict set trunk_x $net [expr {-2.0 - $index * $trunk_pitch}]
        incr index
    }
}

# Blocks, rows and channels from the top down
set drawing 1
set row_bands {}
set yoffset 0.0
set extent {}
set top 0.0
set top [mim_block $top $feedback_array]
set top [mim_block [expr {$top - 6.0}] $compensation_block]
set top [expr {$top - 4.0}]
set array_right [lindex $extent 2]
foreach line $mim_lines {
    mim_line {*}$line
}
foreach row $rows {
    lassign [dict get $row_shapes $row] row_pins row_extent
    lassign $row_extent x1 y1 x2 y2
    set yoffset [expr {$top - $y2}]
    set cursor 0.0
    set pins {}
    $row
    set placed {}
    foreach pin $pins {
        lassign $pin net x y
        lappend placed [list $net $x [expr {$y + $yoffset}]]
    }
    set saved $yoffset
    set yoffset 0.0
    set row_top [expr {$y2 + $saved}]
    set top [expr {[channel $placed [expr {$y1 + $saved}]] - 1.0}]
    lappend row_bands [list $row $x2 $top $row_top]
}
set yoffset 0.0

# OVERLOAD CATCHER BLOCK
# The catcher is one row right of the input pair, top-aligned with it, with its
# own channel and short m3 trunks at its left edge for SUM, VDD and VSS. MC's
# plates run to the core's left edge on m4 bars wide enough for 10 mA, which
# pass over the rows (no m4 there) and drop onto the SUM and VDD trunks. The
# SUM and VDD ports are the bars' left ends.
set clamp_clearance 4.0
set clamp_trunks {SUM VDD VSS}
set bar_widths {SUM 2.4 VDD 3.0 VSS 0.8}

set drawing 0
set pins {}
set extent {}
set cursor 0.0
row_clamp
lassign $extent cx1 cy1 cx2 cy2
set drawing 1

lassign [lsearch -inline -index 0 $row_bands row_input_pair] - pair_right - pair_top
set xoffset [expr {$pair_right + $clamp_clearance + [llength $clamp_trunks] * $trunk_pitch + 1.0}]
set yoffset [expr {$pair_top - $cy2}]
set cursor 0.0
set pins {}
set wide_plates [dict create]
row_clamp
set clamp_placed {}
foreach pin $pins {
    lassign $pin net x y
    lappend clamp_placed [list $net $x [expr {$y + $yoffset}]]
}
set clamp_row_bottom [expr {$cy1 + $yoffset}]
set yoffset 0.0

# Local trunks for the channel, kept apart from the core's
set core_trunk_x $trunk_x
set core_trunk_taps $trunk_taps
set trunk_x [dict create]
set trunk_taps [dict create]
set index 0
foreach net $clamp_trunks {
    dict set trunk_x $net [expr {-1.0 - $index * $trunk_pitch}]
    incr index
}
set clamp_bottom [channel $clamp_placed $clamp_row_bottom]
set clamp_x $xoffset
set xoffset 0.0
set clamp_trunk_x $trunk_x
set clamp_trunk_taps $trunk_taps
set trunk_x $core_trunk_x
set trunk_taps $core_trunk_taps

# Bars: SUM and VDD along MC's plates, VSS just under the row
set core_left [expr {[tcl::mathfunc::min {*}[dict values $trunk_x]] - 1.5}]
set bar_y [dict create]
foreach net {SUM VDD} {
    lassign [dict get $wide_plates $net] px1 py1 px2 py2
    dict set bar_y $net [expr {($py1 + $py2) / 2.0}]
}
dict set bar_y VSS [expr {$clamp_row_bottom + 0.6}]
set bar_left [dict create]
foreach net {SUM VDD VSS} {
    set y [dict get $bar_y $net]
    set half [expr {[dict get $bar_widths $net] / 2.0}]
    if {$net eq "VSS"} {
        set left [expr {[dict get $trunk_x VSS] - 0.21}]
        set right [expr {[dict get $clamp_trunk_x VSS] + $clamp_x + 0.21}]
    } else {
        set left $core_left
        set right [lindex [dict get $wide_plates $net] 2]
    }
    dict set bar_left $net $left
    rect m4 $left [expr {$y - $half}] $right [expr {$y + $half}]

    # Drops onto the core trunk and the catcher's own, each a via3 column across the bar
    foreach x [list [dict get $trunk_x $net] [expr {[dict get $clamp_trunk_x $net] + $clamp_x}]] {
        set reach [expr {max($half - 0.25, 0.2)}]
        rect m3 [expr {$x - 0.21}] [expr {$y - $reach - 0.05}] [expr {$x + 0.21}] [expr {$y + $reach + 0.05}]
        rect via3 [expr {$x - 0.16}] [expr {$y - $reach}] [expr {$x + 0.16}] [expr {$y + $reach}]
    }
    tap_trunk $net $y
    set taps [concat [dict get $clamp_trunk_taps $net] $y]
    set x [expr {[dict get $clamp_trunk_x $net] + $clamp_x}]
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$taps] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$taps] + 0.2}]
}
trunks

# Nothing else may reach into the catcher's block.
set clamp_site [list [expr {$clamp_x - [llength $clamp_trunks] * $trunk_pitch - 1.0}] $clamp_bottom \
                    [expr {$clamp_x + $cx2}] $pair_top]
if {[lindex $clamp_site 2] > $array_right} {
    error "the catcher $clamp_site runs past the MIM arrays"
}
foreach band [lrange $row_bands 1 end] {
    lassign $band row right low high
    if {$low < [lindex $clamp_site 3] && $high > [lindex $clamp_site 1]
        && $right + $clamp_clearance > [lindex $clamp_site 0]} {
        error "$row reaches into the catcher $clamp_site"
    }
}

# PORTS
foreach net $ports {
    if {$net in {SUM VDD}} {
        set y [dict get $bar_y $net]
        set x [expr {[dict get $bar_left $net] + 0.5}]
        box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
        label $net c metal4
        continue
    }
    set x [dict get $trunk_x $net]
    set y [lindex [lsort -real [dict get $trunk_taps $net]] end]
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal3
}

# OUTPUT
select top cell
port makeall
writeall force ilmint_core
gds write [file join $out ilmint_core.gds]
puts "ilmint_core: [llength $rows] rows and the catcher, [dict size $trunk_x] trunks, catcher at [format {%.1f %.1f %.1f %.1f} {*}$clamp_site]"
quit -noprompt
