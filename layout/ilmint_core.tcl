# SETUP
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set work [file join $out mag]
file mkdir $work
foreach stale [glob -nocomplain -directory $work *.mag] {file delete $stale}
cd $work
drc off
snap internal
load ilmint_core -force

# Every shape goes through rect, so a row can first be built dry to learn its size
# and pins, and then drawn at its place.
set drawing 0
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
    global drawing yoffset
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    grow_extent $x1 $y1 $x2 $y2
    if {$drawing} {
        box values [um $x1] [um [expr {$y1 + $yoffset}]] [um $x2] [um [expr {$y2 + $yoffset}]]
        paint $layer
    }
}

proc square {layer x y half} {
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
    set heads {}
    set bounds {}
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
        lappend heads [list $a $b $c $d]
        if {$b < 0 && $d > 0} {
            lappend strips [list [expr {($a + $c) / 2.0}] $b $d]
        } elseif {$b >= 0} {
            lappend top [list $a $b $c $d]
        } else {
            lappend bottom [list $a $b $c $d]
        }
    }
    set geometry [dict create name $name bounds $bounds heads $heads \
                      strips [lsort -real -index 0 $strips] top $top bottom $bottom]
    dict set cells $key $geometry
    return $geometry
}

proc place {geometry x y} {
    global drawing yoffset
    lassign [dict get $geometry bounds] a b c d
    grow_extent [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
    set name [dict get $geometry name]
    if {$drawing} {
        box values [um $x] [um [expr {$y + $yoffset}]] [um $x] [um [expr {$y + $yoffset}]]
        getcell $name child 0 0 parent [um $x] [um [expr {$y + $yoffset}]]
    }
}

# TRANSISTOR
# w is the width of one finger. Even strips are the source and odd strips the
# drain; each side gets an m2 bus and a pin just outside the device, and the
# gate a bar over its contacts with a pin above the middle.
set pin_reach 0.9
set device_gap 1.2

proc fet {model w l nf drain gate source args} {
    global cursor pin_reach device_gap
    set geometry [device_cell $model w $w l $l nf $nf guard 0 topc 1 botc 0 {*}$args]
    set strips [dict get $geometry strips]
    set first [lindex $strips 0 0]
    set last [lindex $strips end 0]
    set center [expr {([lindex $strips 0 1] + [lindex $strips 0 2]) / 2.0}]
    set half [expr {([lindex $strips 0 2] - [lindex $strips 0 1]) / 2.0}]
    set left_reach [expr {$pin_reach + 0.2}]
    set origin [expr {$cursor + $left_reach - $first}]
    place $geometry $origin 0

    if {$nf == 1} {
        set source_y $center
        set drain_y $center
    } else {
        set source_y [expr {$center + $half / 2.0}]
        set drain_y [expr {$center - $half / 2.0}]
    }
    set source_pin [expr {$origin + $first - $pin_reach}]
    set drain_pin [expr {$origin + $last + $pin_reach}]

    # Source and drain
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
    rect m1 $bar_left $top_low $bar_right $top_high
    set middle [grid [expr {$origin + ($first + $last) / 2.0}]]
    set via_y [expr {$top_low + 0.18}]
    via1 $middle $via_y
    rect m2 [expr {$middle - 0.2}] $via_y [expr {$middle + 0.2}] [expr {$via_y + 0.5}]
    via2 $middle [expr {$via_y + 0.5}]
    add_pin $gate $middle [expr {$via_y + 0.5}]

    set cursor [expr {$drain_pin + 0.2 + $device_gap}]
    grow_extent $cursor 0 $cursor 0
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
    set inset [expr {$ring_width - 0.2}]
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
        set horizontal [expr {($c - $a) > ($d - $b)}]
        if {$horizontal} {
            rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
            rect mcon [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        } else {
            rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
            rect mcon [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        }
    }
    set pin_x [expr {$x1 + 0.3}]
    via1 $pin_x [expr {$y1 + 0.3}]
    rect m2 [expr {$pin_x - 0.2}] [expr {$y1 - 0.5}] [expr {$pin_x + 0.2}] [expr {$y1 + 0.3}]
    via2 $pin_x [expr {$y1 - 0.5}]
    add_pin $body $pin_x [expr {$y1 - 0.5}]
    set inner $extent
    set extent $group_saved
    grow_extent $x1 [expr {$y1 - 0.8}] $x2 [expr {$y2 + 0.3}]
    set cursor [expr {$x2 + 2.0}]
}

# RESISTOR CHAIN
# Straight res_high_po segments in series, joined in turn at the bottom and top
# heads. An even count leaves both ends at the top.
proc resistor_chain {w l segments pitch end_a end_b} {
    global cursor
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
}

# MIM ARRAYS
# Units on a fixed pitch. A row's top-plate nets run on m5 lines across the row,
# reached by via4 on each top plate. Its bottom-plate nets run on m5 lines in the
# gap below the row, reached by via4 on a pad that widens the strip bringing each
# bottom plate up to m4 and reaches into the gap. No line crosses a plate of
# another net's bottom, which keeps wiring out of Cf.
set mim_side 30
set mim_pitch_x 36.0
set mim_pitch_y 38.0
set mim_slots {10.2 6.8 3.4 0.0 -3.4 -6.8 -10.2}
set mim_gap_slots {-17.5 -20.9}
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
    global mim_side mim_pitch_x mim_pitch_y mim_slots mim_gap_slots mim_lines
    set geometry [device_cell sky130_fd_pr__cap_mim_m3_1 w $mim_side l $mim_side]
    set y [expr {$top_y - 16.0}]
    foreach row $rows {
        set tops [mim_row_nets $row top]
        set bottoms [mim_row_nets $row bottom]
        set column 0
        set reach [dict create]
        foreach unit $row {
            set x [expr {$mim_pitch_x / 2.0 + $column * $mim_pitch_x}]
            place $geometry $x $y
            if {$unit eq "D"} {
                set top VSS
                rect m4 [expr {$x + 14.0}] [expr {$y - 14.8}] [expr {$x + 15.5}] [expr {$y + 14.8}]
            } else {
                lassign $unit top bottom
                set line [expr {$y + [lindex $mim_gap_slots [lsearch $bottoms $bottom]]}]
                rect m4 [expr {$x + 15.43}] [expr {$line - 0.8}] [expr {$x + 17.43}] [expr {$y + 15.14}]
                via4 [expr {$x + 16.43}] $line
                dict set reach $bottom [expr {$x + 16.43}]
            }
            via4 [expr {$x - 0.7}] [expr {$y + [lindex $mim_slots [lsearch $tops $top]]}]
            dict set reach $top [expr {$x - 0.7}]
            incr column
        }
        foreach net $tops {
            lappend mim_lines [list $net [expr {$y + [lindex $mim_slots [lsearch $tops $net]]}] \
                                   [dict get $reach $net]]
        }
        foreach net $bottoms {
            lappend mim_lines [list $net [expr {$y + [lindex $mim_gap_slots [lsearch $bottoms $net]]}] \
                                   [dict get $reach $net]]
        }
        grow_extent 0 [expr {$y - $mim_pitch_y + 16.0}] [expr {$column * $mim_pitch_x}] [expr {$y + 16.0}]
        set y [expr {$y - $mim_pitch_y}]
    }
    return [expr {$y + 16.0}]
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
            puts stderr "warning: $net has one pin in its row and no trunk"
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

# FEEDBACK ELEMENT AND REPLICA UNITS
# The leak's twelve units and the replica's eleven alternate in one row, so the
# ratio that sets the decay constant tracks across the row.
set nfet sky130_fd_pr__nfet_01v8
set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

set leak_units 12
set replica_units 11
set leak_w 2.5
set leak_l 2
set rbig_w 0.35
set rbig_l 6000
set rbig_segments 48
set rbig_pitch 1.6
set cf_units 10
set cboot_units 2
set clg_units 1

proc chain_node {prefix index count first last} {
    if {$index == 0} {return $first}
    if {$index == $count} {return $last}
    return $prefix$index
}

proc row_leak {} {
    global nfet leak_units replica_units leak_w leak_l
    group_begin
    fet $nfet $leak_w $leak_l 1 VSS VSS VSS
    for {set index 1} {$index <= $leak_units} {incr index} {
        fet $nfet $leak_w $leak_l 1 [chain_node LK [expr {$index - 1}] $leak_units SUM SUM] \
            LG [chain_node LK $index $leak_units SUM INT]
        if {$index <= $replica_units} {
            fet $nfet $leak_w $leak_l 1 [chain_node r_RP [expr {$index - 1}] $replica_units r_DREP VCM] \
                VG [chain_node r_RP $index $replica_units r_DREP VCM]
        }
    }
    fet $nfet $leak_w $leak_l 1 VSS VSS VSS
    group_end n VSS
}

# Rbig is drawn as equal segments in series; the model ignores the bends' metal.
proc row_resistors {} {
    global rbig_w rbig_l rbig_segments rbig_pitch
    group_begin
    resistor_chain $rbig_w [expr {$rbig_l / double($rbig_segments)}] $rbig_segments $rbig_pitch VG LG
    resistor_chain 2 5 1 3 a_CM VSS
    group_end n VSS
}

# REPLICA BIAS
set mirror_w 4
set mirror_l 16
set mirror_units 11
set tau_source_w 12
set tau_source_l 12
set loop_pair_w 10
set loop_pair_l 12
set loop_pair_nf 4
set loop_load_w 14
set loop_load_l 14
set loop_output_w 10
set loop_output_l 5

proc row_replica_mirror {} {
    global nfet mirror_w mirror_l mirror_units
    group_begin
    for {set index 0} {$index < $mirror_units} {incr index} {
        fet $nfet $mirror_w $mirror_l 1 IB_REP IB_REP VSS
    }
    group_end n VSS
}

proc row_replica_nmos {} {
    global nfet mirror_w mirror_l loop_load_w loop_load_l loop_output_w loop_output_l
    # Loop amplifier load and output stage
    group_begin
    fet $nfet $loop_load_w $loop_load_l 1 r_Y r_Y VSS
    fet $nfet $loop_load_w $loop_load_l 1 r_X r_Y VSS
    fet $nfet $loop_output_w $loop_output_l 1 VG r_X VSS
    group_end n VSS
    group_begin
    fet $nfet $mirror_w $mirror_l 1 r_PTAU IB_REP VSS
    fet $nfet $mirror_w $mirror_l 2 r_PB IB_REP VSS
    group_end n VSS
}

proc row_replica_pmos {} {
    global pfet pfet_lvt tau_source_w tau_source_l loop_pair_w loop_pair_l loop_pair_nf
    # Loop amplifier pair, in its own well on TAIL
    group_begin
    fet $pfet_lvt $loop_pair_w $loop_pair_l $loop_pair_nf r_X r_DREP r_TAIL
    fet $pfet_lvt $loop_pair_w $loop_pair_l $loop_pair_nf r_Y VTAU r_TAIL
    group_end p r_TAIL
    group_begin
    fet $pfet $tau_source_w $tau_source_l 1 r_PTAU r_PTAU VDD
    fet $pfet $tau_source_w $tau_source_l 1 r_DREP r_PTAU VDD
    fet $pfet $tau_source_w $tau_source_l 1 r_PTAU r_PTAU VDD
    fet $pfet 4 1 2 r_PB r_PB VDD
    fet $pfet 4 1 1 r_TAIL r_PB VDD
    fet $pfet 4 1 1 VG r_PB VDD
    group_end p VDD
}

# INTEGRATOR
# Input pair as units of pair_nf fingers in ABBA order, with a dummy at each end.
set pair_w 10
set pair_l 0.8
set pair_nf 5
set pair_order {A B B A A B B A A B B A A B B A A B B A}
set tail_w 10
set tail_nf 22
set fold_l 2
set fold_w 16.455
set fold_nf 22
set fold2_w 17
set fold2_nf 10
set cascode_w 16
set cascode_l 0.5
set cascode_nf 8
set fold_source_w 12
set fold_source_nf 16
set output_p_w 10
set output_p_nf 80
set output_n_w 5
set output_n_nf 32
set mirror_n_w 10
set mirror_n_l 4
set mirror_n_nf 10
set cascode_n_w 10
set cascode_n_l 0.35
set cascode_n_nf 12
set replica_p_w 13.75
set replica_p_nf 4

proc row_input_pair {} {
    global pfet_lvt pair_w pair_l pair_nf pair_order
    group_begin
    fet $pfet_lvt $pair_w $pair_l 2 VDD VDD VDD
    foreach unit $pair_order {
        if {$unit eq "A"} {
            fet $pfet_lvt $pair_w $pair_l $pair_nf a_F1 SUM a_TAIL
        } else {
            fet $pfet_lvt $pair_w $pair_l $pair_nf a_F2 VPLUS a_TAIL
        }
    }
    fet $pfet_lvt $pair_w $pair_l 2 VDD VDD VDD
    group_end p VDD
}

proc row_integrator_bias_p {} {
    global pfet_lvt tail_w tail_nf
    group_begin
    fet $pfet_lvt $tail_w 1 $tail_nf a_TAIL a_PB VDD
    fet $pfet_lvt 4 1 1 a_PB a_PB VDD
    fet $pfet_lvt 4 1 1 a_NBC a_PB VDD
    fet $pfet_lvt 16 1 1 a_PBL a_PBL VDD
    fet $pfet_lvt 0.6 1 1 a_PBC a_PBC VDD
    fet $pfet_lvt 2.5 1 1 a_PBF a_PBF VDD
    fet $pfet_lvt 16 1 2 a_VBN2 a_PBL VDD
    group_end p VDD
}

proc row_integrator_fold_p {} {
    global pfet_lvt fold_l fold_w fold_nf fold2_w fold2_nf fold_source_w fold_source_nf
    group_begin
    fet $pfet_lvt $fold_w $fold_l $fold_nf a_E1 a_PBL VDD
    fet $pfet_lvt $fold2_w $fold_l $fold2_nf a_E2 a_PBL VDD
    fet $pfet_lvt $fold_source_w $fold_l $fold_source_nf a_EF a_PBL VDD
    group_end p VDD
}

proc row_integrator_cascode_p {} {
    global pfet_lvt cascode_w cascode_l cascode_nf fold_source_w fold_source_nf replica_p_w replica_p_nf
    group_begin
    fet $pfet_lvt $cascode_w $cascode_l $cascode_nf a_D1 a_PBC a_E1
    fet $pfet_lvt $cascode_w $cascode_l $cascode_nf a_GN a_PBC a_E2
    fet $pfet_lvt $fold_source_w 1 $fold_source_nf a_GP a_PBF a_EF
    fet $pfet_lvt $replica_p_w 1 $replica_p_nf a_RP a_RP VDD
    group_end p VDD
    # Class-AB pair halves with the body on the source
    group_begin
    fet $pfet_lvt 8 0.35 4 a_GN a_VBP2 a_GP
    group_end p a_GP
    group_begin
    fet $pfet_lvt 10 0.35 2 a_VBP2 a_VBP2 a_RP
    group_end p a_RP
}

proc row_integrator_output_p {} {
    global pfet_lvt output_p_w output_p_nf
    group_begin
    fet $pfet_lvt $output_p_w 1 $output_p_nf INT a_GP VDD
    group_end p VDD
}

proc row_integrator_fold_n {} {
    global nfet mirror_n_w mirror_n_l mirror_n_nf
    group_begin
    fet $nfet $mirror_n_w $mirror_n_l $mirror_n_nf a_F1 a_D1 VSS
    fet $nfet $mirror_n_w $mirror_n_l $mirror_n_nf a_F2 a_D1 VSS
    group_end n VSS
}

proc row_integrator_n {} {
    global nfet nfet_lvt cascode_n_w cascode_n_l cascode_n_nf output_n_w output_n_nf
    group_begin
    fet $nfet $cascode_n_w $cascode_n_l $cascode_n_nf a_D1 a_NBC a_F1
    fet $nfet $cascode_n_w $cascode_n_l $cascode_n_nf a_GN a_NBC a_F2
    fet $nfet_lvt $output_n_w 1 $output_n_nf INT a_GN VSS
    fet $nfet_lvt 4 0.25 4 a_GP a_VBN2 a_GN
    fet $nfet_lvt 5 0.25 2 a_VBN2 a_VBN2 a_RN
    fet $nfet_lvt 5 1 1 a_RN a_RN VSS
    fet $nfet 0.6 2 1 a_NBC a_NBC VSS
    fet $nfet 4 3 1 IB_INT IB_INT VSS
    fet $nfet 4 3 1 a_PB IB_INT VSS
    fet $nfet 4 3 1 a_PBL IB_INT VSS
    fet $nfet 4 3 1 a_PBC IB_INT VSS
    fet $nfet 4 3 1 a_PBF IB_INT VSS
    fet $nfet 4 3 2 a_VBP2 IB_INT VSS
    group_end n VSS
}

# MIM UNITS
# Feedback array: Cf, C_boot and C_lg share one array inside a ring of dummies.
# The integrator's compensation units and the replica's Cc form a second block.
set feedback_array {
    {D D D D D D D D D}
    {D {SUM INT} {SUM INT} {SUM INT} {LG INT} {SUM INT} {SUM INT} {SUM INT} D}
    {D {SUM INT} {SUM INT} {LG VSS} {LG INT} D {SUM INT} {SUM INT} D}
    {D D D D D D D D D}
}
set compensation_block {
    {{a_GP a_CM} {a_GP a_CM} {INT a_CM} {INT a_CM} {INT a_CM}}
    {{INT a_CM} {INT a_CM} {INT a_CM} {INT a_CM} {INT a_CM}}
    {{INT a_CM} {INT a_CM} {a_GN a_CM} {a_GN a_CM} {r_X VG}}
}

# ASSEMBLY
set rows {
    row_input_pair row_integrator_bias_p row_integrator_fold_p row_integrator_cascode_p
    row_integrator_output_p row_integrator_fold_n row_integrator_n
    row_leak row_replica_pmos row_replica_nmos row_replica_mirror row_resistors
}
set ports {SUM INT VPLUS VCM VTAU IB_INT IB_REP VDD VSS}

# Dry run: pins and extents of every row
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

# Drawing
set drawing 1
set yoffset 0.0
set extent {}
set top 0.0
set top [mim_block $top $feedback_array]
set top [mim_block [expr {$top - 6.0}] $compensation_block]
set top [expr {$top - 4.0}]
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
    set top [expr {[channel $placed [expr {$y1 + $saved}]] - 1.0}]
}
set yoffset 0.0
trunks

# PORTS
foreach net $ports {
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
puts "ilmint_core: [llength $rows] rows, [dict size $trunk_x] trunks, extent $extent"
quit -noprompt
