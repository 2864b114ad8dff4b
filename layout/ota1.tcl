units internal
snap internal
drc off

# Paths are relative to the project folder that holds this script, wherever Magic runs
cd [file dirname [file dirname [file normalize [info script]]]]
set build_dir build/layout
set sizes_file $build_dir/ota1_sizes.tcl
set netlist_file cells/ota1.spice
set gds_file build/gds/ota1.gds

proc fail {message} {
    puts stderr "ota1 layout: $message"
    exit 1
}

if {[catch {source $sizes_file} message]} {
    fail "cannot read $sizes_file ($message); run 'python3 -m spuds tcl ota1'"
}
source layout/draw.tcl

set ports {vdd vss inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc}
# Inner nets that the benches probe, labelled on their trunks so that the extracted netlist keeps their names
set probes {vbcm}
set row_target [grid 55]

# Least drawable sizes of the kit's generators, in um
set least(nfet_01v8) {l 0.15 w 0.42}
set least(pfet_01v8) {l 0.15 w 0.42}
set least(nfet_01v8_lvt) {l 0.15 w 0.42}
set least(pfet_01v8_lvt) {l 0.35 w 0.42}

# NETLIST
# Connections come from the schematic, sizes from the sizes file.

proc read_netlist {path} {
    if {[catch {open $path} file]} {
        error "cannot read $path; run 'make netlist'"
    }
    set instances [dict create]
    foreach line [split [read $file] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match x* [lindex $words 0]]} continue
        set nets {}
        set model ""
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {$model ne ""} {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {dict set parameters $key $value}
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model [string range $word 14 end]
            } else {
                lappend nets $word
            }
        }
        if {$model ne ""} {
            dict set instances [lindex $words 0] [list $nets $model $parameters]
        }
    }
    close $file
    return $instances
}

proc nets_of {instance} {
    global instances netlist_file
    if {![dict exists $instances $instance]} {
        error "$netlist_file has no instance $instance; run 'make netlist'"
    }
    return [lindex [dict get $instances $instance] 0]
}

proc model_of {instance} {
    global instances
    nets_of $instance
    return [lindex [dict get $instances $instance] 1]
}

# The schematic must have been written from the same sizes
proc check_schematic {instance label expected} {
    global instances netlist_file
    nets_of $instance
    set parameters [lindex [dict get $instances $instance] 2]
    foreach {key value} $expected {
        if {![dict exists $parameters $key] || abs([dict get $parameters $key] - $value) > 1e-6 * max(1.0, abs($value))} {
            set found [expr {[dict exists $parameters $key] ? "$key=[dict get $parameters $key]" : "no $key"}]
            error "$instance has $found in $netlist_file, but $label gives $key=$value; run 'make netlist'"
        }
    }
}

# SIZES

proc entry {array name keys} {
    upvar #0 $array table
    if {![info exists table($name)]} {
        error "$array\($name\) is missing from the sizes"
    }
    set value $table($name)
    if {[catch {dict size $value}]} {
        error "$array\($name\) is not a list of keys and values: $value"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$array\($name\) has no $key"
        }
    }
    return $value
}

proc check_number {label value {whole 0}} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$label is $value, not a positive number"
    }
    if {$whole && (![string is integer -strict $value])} {
        error "$label is $value, not a whole number"
    }
}

proc check_mos {label model w l} {
    global least
    if {![info exists least($model)]} {
        error "$label has model $model, which this layout does not draw"
    }
    check_number "$label l" $l
    check_number "$label w" $w
    if {$l < [dict get $least($model) l] - 1e-9} {
        error "$label l is $l, below the [dict get $least($model) l] um that the $model generator draws"
    }
    if {$w < [dict get $least($model) w] - 1e-9} {
        error "$label w is $w, below the [dict get $least($model) w] um that the $model generator draws"
    }
}

# A device role from the sizes as {model w l fingers label}
proc device_size {role} {
    set value [entry device $role {model fingers l w}]
    set label "device($role)"
    check_number "$label fingers" [dict get $value fingers] 1
    check_mos $label [dict get $value model] [dict get $value w] [dict get $value l]
    return [list [dict get $value model] [dict get $value w] [dict get $value l] [dict get $value fingers] $label]
}

proc switch_size {instance} {
    global switch
    if {![info exists switch]} {
        error "switch is missing from the sizes"
    }
    set model [model_of $instance]
    set side [string range $model 0 3]
    foreach key {model w l} {
        if {![dict exists $switch ${side}_$key]} {error "switch has no ${side}_$key"}
    }
    if {$model ne [dict get $switch ${side}_model]} {
        error "$instance is $model in the schematic but [dict get $switch ${side}_model] in the sizes; run 'make netlist'"
    }
    set w [dict get $switch ${side}_w]
    set l [dict get $switch ${side}_l]
    check_mos "switch $model" $model $w $l
    return [list $model $w $l 1 "switch $model"]
}

# MOS ROWS

# A unit of an instance, one finger or two around a shared drain, with the instance's nets
proc finger {instance size rail {fingers 1}} {
    lassign $size model w l count label
    lassign [nets_of $instance] d g s b
    if {$b ne $rail} {
        error "$instance has its body on $b, but is drawn in a row on $rail"
    }
    if {$model ne [model_of $instance]} {
        error "$instance is [model_of $instance] in the schematic but $model in the sizes; run 'make netlist'"
    }
    set expected [list l $l w [expr {$w * $count}]]
    if {$count > 1} {lappend expected nf $count}
    check_schematic $instance $label $expected
    if {[catch {mos_cell $model $w $l $fingers} cell]} {
        error "$label cannot be drawn: $cell"
    }
    return [unit $cell [list d $d g $g s $s]]
}

# Fingers of an instance as units, in pairs around a shared drain where the gate is long
proc fingers {instance size rail count} {
    if {[lindex $size 2] < 0.6} {
        return [lrepeat $count [finger $instance $size $rail]]
    }
    set units [lrepeat [expr {$count / 2}] [finger $instance $size $rail 2]]
    if {$count % 2} {lappend units [finger $instance $size $rail]}
    return $units
}

proc dummy {unit rail} {
    set cell [mos_cell [dict get $unit model] [dict get $unit w] [dict get $unit l]]
    return [unit $cell [list d $rail g $rail s $rail]]
}

proc with_dummies {units rail} {
    return [list [dummy [lindex $units 0] $rail] {*}$units [dummy [lindex $units end] $rail]]
}

# Interdigitated rows of several instances, split into as many rows as keep each near
# the target width. entries is {instance size ...}.
proc mos_rows {entries rail {dummies 1}} {
    global row_target
    set counts [dict create]
    set kinds [dict create]
    set width 0
    foreach {instance size} $entries {
        set units [fingers $instance $size $rail [lindex $size 3]]
        foreach unit $units {
            set key $instance/[dict get $unit fingers]
            dict set kinds $key $unit
            dict incr counts $key
        }
        incr width [row_width $units]
    }
    # As many rows as keep each near the target width, but no more rows than units: a
    # single unit wider than the target, such as a long start-up pull-up, gets a row alone
    set total [tcl::mathop::+ {*}[dict values $counts]]
    set rows [expr {max(1, min($total, ($width + $row_target - 1) / $row_target))}]
    set result {}
    foreach pattern [split_rows $counts $rows] {
        set units [lmap key $pattern {dict get $kinds $key}]
        if {$dummies} {set units [with_dummies $units $rail]}
        lappend result $units
    }
    return $result
}

# Input pair as a common-centroid quad, ABBA over BAAB, each letter a quarter of a side.
# A quad wider than the target folds into several quads stacked from the bottom, each
# with an equal share of every letter, so that each keeps the common centroid.
proc quad_rows {first second rail} {
    global row_target
    set size [device_size pair]
    set count [lindex $size 3]
    if {$count % 4} {
        error "device(pair) fingers is $count, not a multiple of 4, so the pair cannot be drawn as a quad"
    }
    set quarter [expr {$count / 4}]
    set width [expr {4 * [row_width [fingers $first $size $rail $quarter]]}]
    set needed [expr {($width + $row_target - 1) / $row_target}]
    # The fewest quads that bring each near the target and share every letter equally
    set quads $quarter
    for {set divisor $quarter} {$divisor >= 1} {incr divisor -1} {
        if {$quarter % $divisor == 0 && $divisor >= $needed} {set quads $divisor}
    }
    set share [expr {$quarter / $quads}]
    set a [fingers $first $size $rail $share]
    set b [fingers $second $size $rail $share]
    set top [concat $a $b $b $a]
    set bottom [concat $b $a $a $b]
    set rows {}
    foreach quad [iota $quads] {
        lappend rows [with_dummies $bottom $rail] [with_dummies $top $rail]
    }
    return $rows
}

# One row of single-finger switches in the given order
proc switch_rows {instances rail} {
    set units [lmap instance $instances {finger $instance [switch_size $instance] $rail}]
    return [list [with_dummies $units $rail]]
}

# RESISTORS
# Segments of one resistor sit side by side, joined at alternate ends, with a dummy
# segment at each end of the group.

proc resistor_group {role rail} {
    global netlist_file instances
    set value [entry resistor $role {model w l segments}]
    set model [dict get $value model]
    set w [dict get $value w]
    set l [dict get $value l]
    set segments [dict get $value segments]
    check_number "resistor($role) segments" $segments 1
    check_number "resistor($role) l" $l
    check_number "resistor($role) w" $w
    switch $model {
        res_xhigh_po {
            if {abs($w - 0.35) > 1e-9} {
                error "resistor($role) w is $w, but the schematic names the 0.35 um res_xhigh_po"
            }
            if {$l < 0.5} {error "resistor($role) l is $l, below the 0.5 um that the res_xhigh_po generator draws"}
        }
        res_generic_nd {
            if {$w < 0.42 - 1e-9} {error "resistor($role) w is $w, below the 0.42 um that the res_generic_nd generator draws"}
            if {$l < 2.1 - 1e-9} {error "resistor($role) l is $l, below the 2.1 um that the res_generic_nd generator draws"}
        }
        default {
            error "resistor($role) has model $model, which this layout does not draw"
        }
    }
    set nodes {}
    for {set index 1} {$index <= $segments} {incr index} {
        set instance xr$role$index
        if {![dict exists $instances $instance]} {
            error "resistor($role) has $segments segments but $netlist_file has no $instance; run 'make netlist'"
        }
        lassign [nets_of $instance] first second body
        check_schematic $instance "resistor($role)" [list l $l]
        if {$body ne $rail} {
            error "$instance has its body on $body, not on $rail"
        }
        if {$index == 1} {lappend nodes $first}
        if {[lindex $nodes end] ne $first} {
            error "$instance does not continue the chain of resistor($role)"
        }
        lappend nodes $second
    }
    if {[dict exists $instances xr$role[expr {$segments + 1}]]} {
        error "resistor($role) has $segments segments but $netlist_file has more; run 'make netlist'"
    }
    if {[catch {resistor_cell $model $w $l} cell]} {
        error "resistor($role) cannot be drawn: $cell"
    }
    set units [list [unit $cell [list top $rail bottom $rail]]]
    for {set index 1} {$index <= $segments} {incr index} {
        set low [lindex $nodes [expr {$index - 1}]]
        set high [lindex $nodes $index]
        if {$index > 1} {set low =$low}
        if {$index < $segments} {set high =$high}
        if {$index % 2} {
            lappend units [unit $cell [list top $low bottom $high]]
        } else {
            lappend units [unit $cell [list bottom $low top $high]]
        }
    }
    lappend units [unit $cell [list top $rail bottom $rail]]
    return [list $model $units]
}

# Every group shares one row, the diffused segments after the poly ones. Poly segments
# much longer than the diffused ones would leave the diffused heads in the middle of a
# tall row, out of the latch-up reach of the ring, so then the diffused segments get a
# row of their own below the poly one.
proc resistor_rows {roles rail} {
    global route
    set rows [dict create res_xhigh_po {} res_generic_nd {}]
    foreach role $roles {
        lassign [resistor_group $role $rail] model units
        dict lappend rows $model {*}$units
    }
    set poly [dict get $rows res_xhigh_po]
    set diffused [dict get $rows res_generic_nd]
    set shared [concat $poly $diffused]
    if {![llength $poly] || ![llength $diffused]} {return [list $shared]}
    set t $route(tap_width)
    lassign [row_plan $shared $rail [expr {$t + $route(ring_gap)}]] -> end -> spans
    if {[taps_reach $spans [expr {$t / 2}] [expr {$end + $route(ring_gap) + $t / 2}]]} {
        return [list $shared]
    }
    return [list $diffused $poly]
}

# CAPACITORS
# Units fill a row from both ends at once. A capacitor with an even number of units is
# point-symmetric on its own, and the odd unit of a pair mirrors its partner's.

proc capacitor_rows {pairs} {
    global row_target instances netlist_file
    set left {}
    set crossed {}
    set cells [dict create]
    foreach {positive negative role} $pairs {
        set value [entry capacitor $role {model w l units}]
        set units [dict get $value units]
        check_number "capacitor($role) units" $units 1
        foreach key {w l} {
            check_number "capacitor($role) $key" [dict get $value $key]
            if {[dict get $value $key] < 2.0 - 1e-9 || [dict get $value $key] > 30.0 + 1e-9} {
                error "capacitor($role) $key is [dict get $value $key], outside the 2 to 30 um that the cap_mim_m3_1 generator draws"
            }
        }
        if {[dict get $value model] ne "cap_mim_m3_1"} {
            error "capacitor($role) has model [dict get $value model], which this layout does not draw"
        }
        set cell [capacitor_cell [dict get $value w] [dict get $value l]]
        foreach instance [list $positive $negative] {
            set name [expr {$units == 1 ? $instance : "${instance}_1"}]
            lassign [nets_of $name] top bottom
            check_schematic $name "capacitor($role)" [list w [dict get $value w] l [dict get $value l]]
            set last [expr {$units == 1 ? $instance : "${instance}_$units"}]
            if {![dict exists $instances $last] || [dict exists $instances "${instance}_[expr {$units + 1}]"]} {
                error "capacitor($role) has $units units but $netlist_file does not; run 'make netlist'"
            }
            dict set cells $instance [unit $cell [list top $top bottom $bottom]]
        }
        for {set index 0} {$index < $units / 2} {incr index} {
            lappend left $positive $negative
        }
        if {$units % 2} {lappend crossed $positive $negative}
    }
    set sequence $left
    foreach {positive negative} $crossed {lappend sequence $positive}
    foreach {positive negative} [lreverse $crossed] {lappend sequence $positive}
    lappend sequence {*}[lreverse $left]
    set units [lmap instance $sequence {dict get $cells $instance}]
    set count [expr {max(1, ([row_width $units] + $row_target - 1) / $row_target)}]
    set per [expr {([llength $units] + $count - 1) / $count}]
    set rows {}
    for {set index 0} {$index < [llength $units]} {incr index $per} {
        lappend rows [lrange $units $index [expr {$index + $per - 1}]]
    }
    return $rows
}

# FLOORPLAN
# Blocks are stacked from the bottom, each centred on x = 0.

proc floorplan {} {
    set blocks {}
    lappend blocks resistors n vss [resistor_rows {ref_po ref_nd shift_tail shift_pair shift_ncas} vss]
    lappend blocks start_n n vss [mos_rows [list xsus [device_size start_sense] xsuk [device_size start_kick]] vss]
    lappend blocks mirror_n n vss [mos_rows [list xrefn [device_size ref_n] xrefk [device_size ref_nk] \
        xrsk1 [device_size rep_sink] xrsk2 [device_size rep_sink]] vss]
    # The start-up pull-ups match nothing, and dummies would double their long row
    lappend blocks start_p p vdd [mos_rows [list xsup2 [device_size start_pull] xsup1 [device_size start_pull]] vdd 0]
    lappend blocks mirror_p p vdd [mos_rows [list xtail [device_size tail] xrefp1 [device_size ref_p] \
        xrefp2 [device_size ref_p] xncsrc [device_size ncas_src]] vdd]
    lappend blocks replica p sr [mos_rows [list xrpair [device_size rep_pair]] sr]
    lappend blocks pair p tail [quad_rows xinp xinn tail]
    lappend blocks cascodes_p p vdd [mos_rows [list xpcn [device_size pcas] xpcp [device_size pcas] \
        xrpcas [device_size rep_pcas]] vdd]
    lappend blocks cascodes_n n vss [mos_rows [list xncn [device_size ncas] xncp [device_size ncas]] vss]
    lappend blocks sinks n vss [mos_rows [list xskn [device_size sink] xskp [device_size sink] \
        xsinkb [device_size sink_bias]] vss]
    lappend blocks switches_n n vss [switch_rows {xs1nn xs2nn xs3nn xs4nn xs4pn xs3pn xs2pn xs1pn} vss]
    lappend blocks switches_p p vdd [switch_rows {xs1np xs2np xs3np xs4np xs4pp xs3pp xs2pp xs1pp} vdd]
    lappend blocks capacitors none "" [capacitor_rows {xccp xccn cc xcrp xcrn cr}]
    return $blocks
}

# TRUNKS
# Every net that leaves a block runs on a vertical metal3 trunk. Differential pairs
# sit mirrored about the centre line. Nets of the capacitor array stay outside its
# width, because its plates fill metal3 there.

set differential {{dn dp} {inp inn} {sn sp} {outn outp} {ran rap} {rbn rbp}}
set wide_nets {vdd vss}

proc trunk_positions {buses outside_nets outside} {
    global ports route differential wide_nets
    set count [dict create]
    foreach bus $buses {dict incr count [lindex $bus 0]}
    set needed {}
    dict for {net number} $count {
        if {$number > 1 || $net in $ports} {lappend needed $net}
    }
    foreach port $ports {
        if {$port ni $needed} {error "port $port has no connection in the layout"}
    }
    set widths [dict create]
    foreach net $needed {
        dict set widths $net [expr {$net in $wide_nets ? [grid 1.0] : $route(trunk_width)}]
    }
    set pairs {}
    set paired {}
    foreach pair $differential {
        if {[lindex $pair 0] in $needed && [lindex $pair 1] in $needed} {
            lappend pairs $pair
            lappend paired {*}$pair
        }
    }

    # From the centre line outwards, pairs and then single nets alternately left and
    # right, first for the inner group and then for the nets of the capacitor array
    set positions [dict create]
    set space [expr {$route(trunk_pitch) - $route(trunk_width)}]
    set left [expr {-$space / 2}]
    set right [expr {$space / 2}]
    foreach outer {0 1} {
        if {$outer} {
            set left [expr {min($left, -$outside)}]
            set right [expr {max($right, $outside)}]
        }
        set items {}
        foreach pair $pairs {
            if {([lindex $pair 0] in $outside_nets) == $outer} {lappend items $pair}
        }
        foreach net [lsort $needed] {
            if {$net ni $paired && ($net in $outside_nets) == $outer} {lappend items [list $net]}
        }
        set side 0
        foreach item $items {
            if {[llength $item] == 2} {
                lassign $item a b
                set edge [expr {max(-$left, $right)}]
                set half [expr {max([dict get $widths $a], [dict get $widths $b]) / 2}]
                dict set positions $a [expr {-$edge - $half}]
                dict set positions $b [expr {$edge + $half}]
                set left [expr {-$edge - 2 * $half - $space}]
                set right [expr {$edge + 2 * $half + $space}]
            } else {
                set net [lindex $item 0]
                set half [expr {[dict get $widths $net] / 2}]
                if {$side} {
                    dict set positions $net [expr {$right + $half}]
                    set right [expr {$right + 2 * $half + $space}]
                } else {
                    dict set positions $net [expr {$left - $half}]
                    set left [expr {$left - 2 * $half - $space}]
                }
                set side [expr {!$side}]
            }
        }
    }
    return [list $positions $widths]
}

proc label_net {net x y} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c m3
}

proc label_port {net x y} {
    label_net $net $x $y
    port make
}

# BUILD

proc build {} {
    global route ports probes netlist_file gds_file instances
    set instances [read_netlist $netlist_file]
    set blocks [floorplan]

    cellname create ota1
    load ota1 -silent
    set y 0
    set buses {}
    set outside_nets {}
    set outside 0
    foreach {name type rail rows} $blocks {
        lassign [block $rows $type $rail $y] height block_buses box strips
        lassign $box x1 -> x2
        puts "ota1 layout: block $name [microns [expr {$x2 - $x1}]] um by [microns $height] um,\
            [llength $rows] lines, $strips tap strips"
        lappend buses {*}$block_buses
        if {$name eq "capacitors"} {
            foreach bus $block_buses {lappend outside_nets [lindex $bus 0]}
            # Trunks keep 1.5 um from the array, beyond the MIM rules' 1.34 um to unrelated metal3
            set outside [expr {max(-$x1, $x2) + [grid 1.5]}]
        }
        set y [expr {$y + $height + $route(block_gap)}]
    }
    lassign [trunk_positions $buses $outside_nets $outside] positions widths
    set reach [trunks $buses $positions $widths]
    foreach port $ports {
        label_port $port [dict get $positions $port] [lindex [dict get $reach $port] 1]
    }
    foreach net $probes {
        if {![dict exists $reach $net]} {error "inner net $net, which the benches probe, has no trunk to label"}
        label_net $net [dict get $positions $net] [lindex [dict get $reach $net] 1]
    }
    select top cell
    puts "ota1 layout: [microns [box width]] um by [microns [box height]] um"
    gds write $gds_file
}

# A failed build must not leave the last good GDS behind for signoff to judge
file delete $gds_file
file mkdir $build_dir/cells [file dirname $gds_file]
if {[catch build message]} {
    fail $message
}
quit -noprompt
