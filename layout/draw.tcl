# UNITS AND PAINT
# Coordinates are integers on the 5 nm internal grid of sky130A.

proc grid {microns} {
    return [expr {int(round($microns * 200.0))}]
}

proc microns {units} {
    return [format %.3f [expr {$units / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# VIAS, CENTRED

proc via1 {x y} {
    rect m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect m2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    rect m3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# A via3 and via2 stacked on one pad of metal3, large enough for its minimum area
proc via32 {x y} {
    rect m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect m4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    via2 $x $y
}

# RULES OF THE ROUTING, IN GRID UNITS

set route(track_pitch) [grid 0.5]
set route(bus_width) [grid 0.3]
set route(stub_width) [grid 0.26]
set route(clearance) [grid 0.45]
set route(unit_gap) [grid 0.42]
set route(tap_width) [grid 0.41]
set route(ring_gap) [grid 0.6]
set route(block_gap) [grid 2.5]
set route(trunk_pitch) [grid 1.2]
set route(trunk_width) [grid 0.4]
# LU.2 and LU.3 allow 15 um from a tap contact to any diffusion, and 1 um of it is kept in hand
set route(tap_reach) [grid 14.0]

# GENERATED DEVICE CELLS

set cells [dict create]

# Reads back the rectangles of a generated cell from its saved .mag file, in internal
# units. Magic writes a file in lambda, without a magscale line, when every coordinate
# of the cell is even in internal units (as for some odd finger widths), and in internal
# units with "magscale 1 2" otherwise.
proc cell_rects {name} {
    global build_dir
    set here [cellname list self]
    cellname filepath $name $build_dir/cells
    load $name -silent
    save
    load $here -silent
    set file [open $build_dir/cells/$name.mag]
    set layer ""
    set rects [dict create]
    lassign [tech lambda] tech_a tech_b
    set scale_a 1
    set scale_b 1
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> scale_a scale_b]} continue
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set box {}
            foreach value [list $x1 $y1 $x2 $y2] {
                set scaled [expr {$value * $scale_a * $tech_b}]
                set divisor [expr {$scale_b * $tech_a}]
                if {$scaled % $divisor} {
                    close $file
                    error "$name.mag has a coordinate off the internal grid: $line"
                }
                lappend box [expr {$scaled / $divisor}]
            }
            dict lappend rects $layer $box
        }
    }
    close $file
    return $rects
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc grow {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc union {boxes} {
    set result [lindex $boxes 0]
    foreach box $boxes {
        lassign $result x1 y1 x2 y2
        lassign $box bx1 by1 bx2 by2
        set result [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
    }
    return $result
}

# Joins touching rectangles of one layer into their bounding boxes
proc merge {boxes} {
    set groups {}
    foreach box $boxes {
        set joined [list $box]
        set rest {}
        foreach group $groups {
            if {[overlaps [grow $box 1 1] $group]} {
                lappend joined $group
            } else {
                lappend rest $group
            }
        }
        set groups [linsert $rest end [union $joined]]
    }
    return $groups
}

proc extent {rects {skip {checkpaint nwell properties}}} {
    set boxes {}
    dict for {layer list} $rects {
        if {$layer in $skip} continue
        lappend boxes {*}$list
    }
    return [union $boxes]
}

# Merged vertical spans of the diffusion that the latch-up rules measure, as {y1 y2 ...}
proc diffusion_spans {rects} {
    set spans {}
    foreach layer {ndiff ndiffc pdiff pdiffc} {
        if {![dict exists $rects $layer]} continue
        foreach box [dict get $rects $layer] {
            lappend spans [list [lindex $box 1] [lindex $box 3]]
        }
    }
    set merged {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span low high
        if {[llength $merged] && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $high)}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

proc generate {device parameters} {
    global cells
    set key [list $device {*}$parameters]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    if {[catch {magic::gencell_makecell sky130::$device {*}$parameters} name]} {
        error "the generator for $device refused $parameters: $name"
    }
    set rects [cell_rects $name]
    if {[dict size $rects] == 0} {
        error "the generator for $device drew nothing for $parameters"
    }
    dict set cells $key [list $name $rects]
    return [list $name $rects]
}

# A unit of one finger (drain west, source east) or, on a long gate, of two fingers
# that share a drain between two sources. Gate contacts are on top. On a long gate the
# contacts are narrowed to their least width, so that the drain can leave upwards
# between them and stay apart from the source tracks below.
proc mos_cell {model w l {fingers 1}} {
    set parameters [list w $w l $l nf $fingers m 1 guard 0 topc 1 botc 0]
    set split [expr {$l >= 0.6}]
    if {$fingers > 1 && !$split} {
        error "a unit of $fingers fingers needs a gate of 0.6 um or more"
    }
    if {$split} {
        set cover [expr {int(ceil(100.0 * 0.17 / ($l - 0.16)))}]
        lappend parameters polycov $cover viagate $cover
    }
    lassign [generate sky130_fd_pr__$model $parameters] name rects
    set diffc {}
    foreach layer {pdiffc ndiffc} {
        if {[dict exists $rects $layer]} {lappend diffc {*}[dict get $rects $layer]}
    }
    if {[llength $diffc] != $fingers + 1 || ![dict exists $rects polycont]} {
        error "unexpected drawing of $model w $w l $l nf $fingers"
    }
    set stripes {}
    set gates {}
    foreach via [merge [dict get $rects viali]] {
        set polycont 0
        foreach box [dict get $rects polycont] {
            if {[overlaps $via $box]} {set polycont 1}
        }
        if {$polycont} {
            lappend gates [grow $via 12 6]
        } else {
            lappend stripes [grow $via 6 12]
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    # The generator puts a drain at the west end, so two fingers read source, drain, source
    # once the outer stripes are taken as the sources
    set roles [expr {$fingers == 1 ? {drain source} : {source drain source}}]
    set terminals {}
    foreach stripe $stripes role $roles {
        lappend terminals $role $stripe
    }
    lassign [lindex $diffc 0] -> cy1 -> cy2
    return [dict create kind mos cell $name model $model w $w l $l fingers $fingers \
        stripes $terminals gates $gates extent [extent $rects] centre [middle $cy1 $cy2] split $split \
        diffusion [diffusion_spans $rects]]
}

proc resistor_cell {model w l} {
    if {$model eq "res_xhigh_po"} {
        set device sky130_fd_pr__res_xhigh_po_0p35
        set parameters [list l $l m 1 nx 1 guard 0]
    } else {
        set device sky130_fd_pr__res_generic_nd
        set parameters [list w $w l $l m 1 nx 1 guard 0]
    }
    lassign [generate $device $parameters] name rects
    set heads [lsort -integer -index 1 [merge [dict get $rects viali]]]
    if {[llength $heads] != 2} {
        error "unexpected drawing of $model w $w l $l"
    }
    lassign $heads bottom top
    set box [extent $rects]
    set result [dict create kind res cell $name bottom [grow $bottom 6 12] top [grow $top 6 12] \
        extent $box centre [expr {([lindex $box 1] + [lindex $box 3]) / 2}] diffusion [diffusion_spans $rects]]
    # Diffused segments keep the precision resistor's 0.525 um from N+ diffusion
    if {$model eq "res_generic_nd"} {dict set result gap [grid 0.8]}
    return $result
}

# Tracks keep 1.4 um from the plates, which clears the MIM spacing to unrelated metal3
proc capacitor_cell {w l} {
    lassign [generate sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1 bconnect 1 tconnect 1 dummy 0 square 0]] name rects
    set plate [union [dict get $rects mimcapcontact]]
    set bottom [union [dict get $rects metal3]]
    lassign $bottom x1 y1 x2 y2
    return [dict create kind cap cell $name top [grow $plate 1 1] bottom $bottom \
        extent [extent $rects {checkpaint properties}] centre [middle $y1 $y2] gap [grid 1.2] clearance [grid 1.4] diffusion {}]
}

# UNITS
# A unit is one placed cell with its nets. Its pins leave it upwards or downwards
# as stubs to the tracks of its row. A net named =NAME is a strap between
# neighbouring resistor heads and gets no track.

proc unit {geometry nets} {
    dict set geometry nets $nets
    return $geometry
}

proc width_of {unit} {
    lassign [dict get $unit extent] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc middle {low high} {
    return [expr {($low + $high) / 2}]
}

# Places a unit with its extent starting at x and its centre line at y, and returns its
# pins as {net side x y layer box}. A stub starts at (x, y) on layer and runs to a track.
proc place {unit x y {flip 0}} {
    lassign [dict get $unit extent] ex1 ey1 ex2 ey2
    set dy [expr {$y - [dict get $unit centre]}]
    if {$flip} {
        set origin [expr {$x + $ex2}]
        box values $origin $dy $origin $dy
        getcell [dict get $unit cell] h child 0 0
        set sign -1
    } else {
        set origin [expr {$x - $ex1}]
        box values $origin $dy $origin $dy
        getcell [dict get $unit cell] child 0 0
        set sign 1
    }

    # Terminals as {box net side layer}, in the cell's own coordinates
    set nets [dict get $unit nets]
    set terminals {}
    switch [dict get $unit kind] {
        mos {
            set drain_side [expr {[dict get $unit split] ? "up" : "down"}]
            foreach {role box} [dict get $unit stripes] {
                if {$role eq "drain"} {
                    lappend terminals [list $box [dict get $nets d] $drain_side m1]
                } else {
                    lappend terminals [list $box [dict get $nets s] down m1]
                }
            }
            foreach box [dict get $unit gates] {
                lappend terminals [list $box [dict get $nets g] up m1]
            }
        }
        res {
            lappend terminals [list [dict get $unit top] [dict get $nets top] up m1]
            lappend terminals [list [dict get $unit bottom] [dict get $nets bottom] down m1]
        }
        cap {
            # Both plates leave from their lower edge, the top plate on metal4 from its
            # middle and the bottom plate on metal3 near its east edge
            lassign [dict get $unit top] x1 y1 x2 y2
            lappend terminals [list [list $x1 $y1 $x2 $y1] [dict get $nets top] down m4]
            lassign [dict get $unit bottom] x1 y1 x2 y2
            lappend terminals [list [list [expr {$x2 - 100}] $y1 [expr {$x2 - 20}] $y1] [dict get $nets bottom] down m3]
        }
    }

    set pins {}
    foreach terminal $terminals {
        lassign $terminal local net side layer
        lassign $local x1 y1 x2 y2
        set px [expr {$origin + $sign * [middle $x1 $x2]}]
        set py [expr {$dy + [middle $y1 $y2]}]
        set box [list [expr {$origin + $sign * $x1}] [expr {$dy + $y1}] [expr {$origin + $sign * $x2}] [expr {$dy + $y2}]]
        if {[string index $net 0] eq "="} {set side strap}
        lappend pins [list $net $side $px $py $layer $box]
    }
    return $pins
}

# ROWS AND BLOCKS

# Mirror-symmetric interleaving of {key count ...}. Half of each count is spread evenly
# over the left half, the right half is its mirror image, and odd units go in the
# middle with the most numerous in the very centre.
proc interleave {counts} {
    set halves {}
    set total 0
    set odd {}
    foreach {key count} $counts {
        set half [expr {$count / 2}]
        lappend halves $key $half
        incr total $half
        if {$count % 2} {lappend odd [list $key $count]}
    }
    set middle {}
    foreach entry [lsort -integer -decreasing -index 1 $odd] {
        if {[llength $middle] % 2} {
            set middle [linsert $middle 0 [lindex $entry 0]]
        } else {
            lappend middle [lindex $entry 0]
        }
    }
    set placed [dict create]
    foreach {key half} $halves {dict set placed $key 0}
    set left {}
    for {set step 1} {$step <= $total} {incr step} {
        set best ""
        set lag 0.0
        foreach {key half} $halves {
            if {[dict get $placed $key] >= $half} continue
            set owed [expr {double($half) * $step / $total - [dict get $placed $key]}]
            if {$best eq "" || $owed > $lag + 1e-9} {
                set best $key
                set lag $owed
            }
        }
        lappend left $best
        dict incr placed $best
    }
    return [concat $left $middle [lreverse $left]]
}

# Splits counts over a number of rows, alternating the order of keys from row to row.
# Remainders go to the middle rows first, and each key's remainder starts at the row
# after the last one that the keys before it took, so that the rows stay even and none
# is left empty while there are as many units as rows.
proc split_rows {counts rows} {
    set order [lsort -integer -index 1 [lmap row [iota $rows] {list $row [expr {abs(2 * $row - ($rows - 1)) * $rows + $row}]}]]
    set rank [dict create]
    set index 0
    foreach entry $order {
        dict set rank [lindex $entry 0] $index
        incr index
    }
    set start [dict create]
    set taken 0
    foreach {key count} $counts {
        dict set start $key $taken
        set taken [expr {($taken + $count % $rows) % $rows}]
    }
    set result {}
    foreach row [iota $rows] {
        set share {}
        foreach {key count} $counts {
            set place [expr {([dict get $rank $row] - [dict get $start $key] + $rows) % $rows}]
            set extra [expr {$place < $count % $rows ? 1 : 0}]
            lappend share $key [expr {$count / $rows + $extra}]
        }
        if {$row % 2} {
            set swapped {}
            foreach {key count} $share {set swapped [linsert $swapped 0 $key $count]}
            set share $swapped
        }
        lappend result [interleave $share]
    }
    return $result
}

proc iota {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {lappend result $index}
    return $result
}

# Lays out the units of a row about x = 0, mirroring the right half, with the row's
# centre line at y. Returns {pins extent}.
proc row_place {units y} {
    global route
    if {![llength $units]} {
        error "a row has no units"
    }
    set gaps {}
    set total 0
    set previous ""
    foreach unit $units {
        set gap [expr {[dict exists $unit gap] ? [dict get $unit gap] : $route(unit_gap)}]
        if {$previous ne ""} {
            set gap [expr {max($gap, $previous)}]
            lappend gaps $gap
            incr total $gap
        }
        set previous [expr {[dict exists $unit gap] ? [dict get $unit gap] : $route(unit_gap)}]
        incr total [width_of $unit]
    }
    lappend gaps 0
    set x [expr {-$total / 2}]
    set count [llength $units]
    set pins {}
    set boxes {}
    foreach unit $units gap $gaps index [iota $count] {
        set flip [expr {2 * $index >= $count}]
        lappend pins {*}[place $unit $x $y $flip]
        lassign [dict get $unit extent] ex1 ey1 ex2 ey2
        set dy [expr {$y - [dict get $unit centre]}]
        lappend boxes [list $x [expr {$ey1 + $dy}] [expr {$x + $ex2 - $ex1}] [expr {$ey2 + $dy}]]
        incr x [expr {[width_of $unit] + $gap}]
    }
    return [list $pins [union $boxes]]
}

proc row_width {units} {
    global route
    set total 0
    foreach unit $units {
        incr total [expr {[width_of $unit] + ([dict exists $unit gap] ? [dict get $unit gap] : $route(unit_gap))}]
    }
    return $total
}

# Height of a row's units above and below its centre line
proc row_reach {units} {
    set up 0
    set down 0
    foreach unit $units {
        lassign [dict get $unit extent] x1 y1 x2 y2
        set centre [dict get $unit centre]
        set up [expr {max($up, $y2 - $centre)}]
        set down [expr {max($down, $centre - $y1)}]
    }
    return [list $up $down]
}

# Nets with tracks on one side of a row, from the row outwards. Single nets come first,
# then differential pairs nested about their middle with the first pair met innermost,
# and the rail last. An empty track is "".
proc side_nets {units side rail} {
    global differential
    set found {}
    foreach unit $units {
        foreach net [unit_nets $unit $side] {
            if {[string index $net 0] ne "=" && $net ne $rail && $net ni $found} {lappend found $net}
        }
    }
    set singles {}
    set inner {}
    set outer {}
    foreach net $found {
        set partner ""
        foreach pair $differential {
            if {$net in $pair} {set partner [lindex $pair [expr {1 - [lsearch $pair $net]}]]}
        }
        if {$partner eq "" || $partner ni $found} {
            lappend singles $net
        } elseif {$net ni $inner && $net ni $outer} {
            set inner [linsert $inner 0 $net]
            lappend outer $partner
        }
    }
    # An empty track keeps the innermost partners apart
    set result [concat $singles $inner [expr {[llength $inner] ? [list ""] : {}}] $outer]
    if {$rail ne "" && [llength $result] + [has_side $units $side $rail] > 0} {lappend result $rail}
    return $result
}

proc has_side {units side net} {
    foreach unit $units {
        if {$net in [unit_nets $unit $side]} {return 1}
    }
    return 0
}

proc unit_nets {unit side} {
    set nets [dict get $unit nets]
    switch [dict get $unit kind] {
        mos {
            if {[dict get $unit split]} {
                return [expr {$side eq "up" ? [list [dict get $nets g] [dict get $nets d]] : [list [dict get $nets s]]}]
            }
            return [expr {$side eq "up" ? [list [dict get $nets g]] : [list [dict get $nets d] [dict get $nets s]]}]
        }
        res {return [expr {$side eq "up" ? [list [dict get $nets top]] : [list [dict get $nets bottom]]}]}
        cap {return [expr {$side eq "up" ? {} : [list [dict get $nets top] [dict get $nets bottom]]}]}
    }
}

# Draws a guard ring of tap diffusion, contacts, local interconnect and metal1 around
# the inner box. The ring's metal1 is closed, so buses leave the ring on metal2.
proc ring {inner type} {
    global route
    lassign $inner x1 y1 x2 y2
    set t $route(tap_width)
    set tap [expr {$type eq "n" ? "psd" : "nsd"}]
    set contact [expr {$type eq "n" ? "psc" : "nsc"}]
    set ox1 [expr {$x1 - $t}]
    set oy1 [expr {$y1 - $t}]
    set ox2 [expr {$x2 + $t}]
    set oy2 [expr {$y2 + $t}]
    rect $tap $ox1 $oy1 $ox2 $y1
    rect $tap $ox1 $y2 $ox2 $oy2
    rect $tap $ox1 $oy1 $x1 $oy2
    rect $tap $x2 $oy1 $ox2 $oy2
    set half [expr {$t / 2}]
    set lx1 [expr {$x1 - $half}]
    set ly1 [expr {$y1 - $half}]
    set lx2 [expr {$x2 + $half}]
    set ly2 [expr {$y2 + $half}]
    foreach {layer w} {li 17 m1 32} {
        rect $layer [expr {$lx1 - $w}] [expr {$ly1 - $w}] [expr {$lx2 + $w}] [expr {$ly1 + $w}]
        rect $layer [expr {$lx1 - $w}] [expr {$ly2 - $w}] [expr {$lx2 + $w}] [expr {$ly2 + $w}]
        rect $layer [expr {$lx1 - $w}] [expr {$ly1 - $w}] [expr {$lx1 + $w}] [expr {$ly2 + $w}]
        rect $layer [expr {$lx2 - $w}] [expr {$ly1 - $w}] [expr {$lx2 + $w}] [expr {$ly2 + $w}]
    }
    # Contacts stop short of the corners, where the strips would otherwise cross
    set inset [grid 0.3]
    foreach layer [list $contact mcon] {
        rect $layer [expr {$lx1 + $inset}] [expr {$ly1 - 17}] [expr {$lx2 - $inset}] [expr {$ly1 + 17}]
        rect $layer [expr {$lx1 + $inset}] [expr {$ly2 - 17}] [expr {$lx2 - $inset}] [expr {$ly2 + 17}]
        rect $layer [expr {$lx1 - 17}] [expr {$ly1 + $inset}] [expr {$lx1 + 17}] [expr {$ly2 - $inset}]
        rect $layer [expr {$lx2 - 17}] [expr {$ly1 + $inset}] [expr {$lx2 + 17}] [expr {$ly2 - $inset}]
    }
    return [list $lx1 $lx2 [list $ox1 $oy1 $ox2 $oy2]]
}

# Draws a tap strip across a ring, joined to both of its sides, with its diffusion
# starting at y. lx1 and lx2 are the centre lines of the ring's sides.
proc tap_strip {lx1 lx2 y type} {
    global route
    set t $route(tap_width)
    set tap [expr {$type eq "n" ? "psd" : "nsd"}]
    set contact [expr {$type eq "n" ? "psc" : "nsc"}]
    set half [expr {$t / 2}]
    set ly [expr {$y + $half}]
    rect $tap [expr {$lx1 + $half}] $y [expr {$lx2 - $half}] [expr {$y + $t}]
    foreach {layer w} {li 17 m1 32} {
        rect $layer [expr {$lx1 - $w}] [expr {$ly - $w}] [expr {$lx2 + $w}] [expr {$ly + $w}]
    }
    set inset [grid 0.3]
    foreach layer [list $contact mcon] {
        rect $layer [expr {$lx1 + $inset}] [expr {$ly - 17}] [expr {$lx2 - $inset}] [expr {$ly + 17}]
    }
}

# Whether taps with their contacts on the lines below and above reach every span
proc taps_reach {spans below above} {
    global route
    set reach $route(tap_reach)
    foreach span $spans {
        lassign $span low high
        if {$high - $below <= $reach} continue
        if {$above - max($low, $below + $reach) > $reach} {return 0}
    }
    return 1
}

# Vertical plan of one row whose lowest track starts at cursor. Returns {plan end bare
# spans}: the row's plan, the top of its upper tracks, the clearance that a row without
# tracks above leaves to the next, and its diffusion spans.
proc row_plan {units rail cursor} {
    global route
    set pitch $route(track_pitch)
    set down [side_nets $units down $rail]
    set up [side_nets $units up $rail]
    lassign [row_reach $units] reach_up reach_down
    set clearance $route(clearance)
    foreach unit $units {
        if {[dict exists $unit clearance]} {set clearance [expr {max($clearance, [dict get $unit clearance])}]}
    }
    set tracks_down [dict create]
    set index [llength $down]
    foreach net $down {
        incr index -1
        if {$net eq ""} continue
        dict set tracks_down $net [expr {$cursor + $pitch / 2 + $index * $pitch}]
    }
    incr cursor [expr {[llength $down] * $pitch}]
    if {[llength $down]} {incr cursor $clearance}
    set centre [expr {$cursor + $reach_down}]
    set cursor [expr {$centre + $reach_up}]
    if {[llength $up]} {incr cursor $clearance}
    set tracks_up [dict create]
    set index 0
    foreach net $up {
        if {$net ne ""} {
            dict set tracks_up $net [expr {$cursor + $pitch / 2 + $index * $pitch}]
        }
        incr index
    }
    incr cursor [expr {[llength $up] * $pitch}]
    set spans {}
    foreach unit $units {
        set dy [expr {$centre - [dict get $unit centre]}]
        foreach span [dict get $unit diffusion] {
            lappend spans [list [expr {[lindex $span 0] + $dy}] [expr {[lindex $span 1] + $dy}]]
        }
    }
    return [list [list $units $centre $tracks_down $tracks_up] $cursor [expr {[llength $up] ? 0 : $clearance}] $spans]
}

# Builds a block of rows of units inside one guard ring, each row with a region of
# tracks above (gates, drains of long gates, resistor tops) and below (sources, other
# drains, resistor bottoms, plates).
# type is n (p+ ring on the rail), p (n+ ring and n-well on the rail) or none.
# The block's lower edge sits at y. Returns {height buses box strips}, where each bus
# is {net y x1 x2} on metal2, still to be painted with its way to a trunk, and strips
# counts the tap strips.
proc block {rows type rail y} {
    global route
    set ringed [expr {$type ne "none"}]
    if {!$ringed} {set rail ""}
    set t $route(tap_width)
    set gap $route(ring_gap)

    # Vertical plan, from the bottom. A tall block gets a tap strip between two rows
    # wherever the ring alone would leave diffusion out of the latch-up reach, and each
    # strip goes as high as the rows below it allow.
    set cursor [expr {$y + ($ringed ? $t + $gap : 0)}]
    set plans {}
    set strips {}
    set bare 0
    set tap_line [expr {$y + $t / 2}]
    set since_tap {}
    foreach units $rows {
        lassign [row_plan $units $rail [expr {$cursor + $bare}]] plan end next_bare spans
        if {$ringed && ![taps_reach [concat $since_tap $spans] $tap_line [expr {$end + $gap + $t / 2}]]} {
            if {[llength $since_tap]} {
                set strip [expr {$cursor + $gap}]
                lappend strips $strip
                set tap_line [expr {$strip + $t / 2}]
                set cursor [expr {$strip + $t + $gap}]
                set since_tap {}
                lassign [row_plan $units $rail $cursor] plan end next_bare spans
            }
            if {![taps_reach $spans $tap_line [expr {$end + $gap + $t / 2}]]} {
                error "a row is too tall for its diffusion to lie within [microns $route(tap_reach)] um of a tap"
            }
        }
        lappend since_tap {*}$spans
        lappend plans $plan
        set cursor $end
        set bare $next_bare
    }
    set top [expr {$cursor + ($ringed ? $gap + $t : 0)}]

    # Units, stubs, straps and vias
    set boxes {}
    set buses {}
    set half [expr {$route(stub_width) / 2}]
    foreach plan $plans {
        lassign $plan units centre tracks_down tracks_up
        lassign [row_place $units $centre] pins box
        lappend boxes $box
        set used [dict create]
        set straps [dict create]
        foreach pin $pins {
            lassign $pin net side px py layer pinbox
            if {$side eq "strap"} {
                dict lappend straps $net $pinbox
                continue
            }
            set tracks [expr {$side eq "up" ? $tracks_up : $tracks_down}]
            set ty [dict get $tracks $net]
            dict lappend used "$side $net" $px
            switch $layer {
                m1 {
                    set end [expr {$side eq "up" ? $ty + 32 : $ty - 32}]
                    rect m1 [expr {$px - $half}] $py [expr {$px + $half}] $end
                    via1 $px $ty
                }
                m3 {
                    rect m3 [expr {$px - 40}] $py [expr {$px + 40}] [expr {$ty - 33}]
                    via2 $px $ty
                }
                m4 {
                    rect m4 [expr {$px - 40}] $py [expr {$px + 40}] [expr {$ty - 33}]
                    via32 $px $ty
                }
            }
        }
        dict for {net heads} $straps {
            if {[llength $heads] != 2} {
                error "strap $net joins [llength $heads] heads"
            }
            lassign [lindex $heads 0] ax1 ay1 ax2 ay2
            lassign [lindex $heads 1] bx1 by1 bx2 by2
            rect m1 [expr {min($ax1, $ax2, $bx1, $bx2)}] [expr {max(min($ay1, $ay2), min($by1, $by2))}] \
                [expr {max($ax1, $ax2, $bx1, $bx2)}] [expr {min(max($ay1, $ay2), max($by1, $by2))}]
        }
        foreach side {down up} tracks [list $tracks_down $tracks_up] {
            dict for {net ty} $tracks {
                if {[dict exists $used "$side $net"]} {
                    set xs [dict get $used "$side $net"]
                    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
                    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
                } else {
                    set x1 ""
                    set x2 ""
                }
                lappend buses [list $net $ty $x1 $x2]
            }
        }
    }

    # Ring and rail
    lassign [union $boxes] ix1 iy1 ix2 iy2
    set ix1 [expr {$ix1 - $route(ring_gap)}]
    set ix2 [expr {$ix2 + $route(ring_gap)}]
    set outer [list $ix1 $y $ix2 $top]
    if {$ringed} {
        set inner [list $ix1 [expr {$y + $route(tap_width)}] $ix2 [expr {$top - $route(tap_width)}]]
        lassign [ring $inner $type] rx1 rx2 outer
        foreach strip $strips {tap_strip $rx1 $rx2 $strip $type}
        if {$type eq "p"} {
            rect nwell {*}[grow $outer [grid 0.2] [grid 0.2]]
        }
    }
    set result {}
    foreach bus $buses {
        lassign $bus net ty x1 x2
        if {$ringed && $net eq $rail} {
            set x1 [expr {$x1 eq "" ? $rx1 - 40 : min($x1, $rx1 - 40)}]
            set x2 [expr {$x2 eq "" ? $rx2 + 40 : max($x2, $rx2 + 40)}]
            via1 $rx1 $ty
            via1 $rx2 $ty
        }
        if {$x1 eq ""} continue
        lappend result [list $net $ty $x1 $x2]
    }
    return [list [expr {$top - $y}] $result $outer [llength $strips]]
}

# Paints the buses of every block with their extensions to the trunks, and the trunks
proc trunks {buses positions widths} {
    global route
    set reach [dict create]
    foreach bus $buses {
        lassign $bus net ty x1 x2
        if {![dict exists $positions $net]} {
            rect m2 $x1 [expr {$ty - $route(bus_width) / 2}] $x2 [expr {$ty + $route(bus_width) / 2}]
            continue
        }
        set tx [dict get $positions $net]
        set x1 [expr {min($x1, $tx - 40)}]
        set x2 [expr {max($x2, $tx + 40)}]
        rect m2 $x1 [expr {$ty - $route(bus_width) / 2}] $x2 [expr {$ty + $route(bus_width) / 2}]
        via2 $tx $ty
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] low high
            dict set reach $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
        } else {
            dict set reach $net [list $ty $ty]
        }
    }
    dict for {net span} $reach {
        lassign $span low high
        set tx [dict get $positions $net]
        set half [expr {[dict get $widths $net] / 2}]
        rect m3 [expr {$tx - $half}] [expr {$low - 100}] [expr {$tx + $half}] [expr {$high + 100}]
    }
    return $reach
}
