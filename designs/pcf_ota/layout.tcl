# pcf_ota layout

# Run by `make layout` in build/pcf_ota, after `boxsizer layout-tcl` has
# written sizing.tcl there.
source sizing.tcl

# ----------------------------------------------------------------
# Drawing rules of this script, in um
# ----------------------------------------------------------------

set rule [dict create \
    grid 0.005 \
    via 0.2 \
    bus_w 0.3 \
    bus_pitch 0.6 \
    bus_edge 0.45 \
    unit_gap 0.6 \
    row_gap 0.6 \
    row_pad 1.1 \
    column_max 36.0 \
    band_max 95.0 \
    trunk_w 0.3 \
    trunk_pitch 0.6 \
    ring_w 0.6 \
    ring_contact 0.3 \
    ring_metal 0.5 \
    ring_margin 1.2 \
    well_margin 0.8 \
    well_space 1.0 \
    block_gap 3.0 \
    strap_w 0.6 \
    cap_gap 2.0 \
    cap_offset 3.0 \
    strip_gap 1.0 \
]

proc r {key} {
    return [dict get $::rule $key]
}

proc snap {value} {
    set grid [r grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a square via centred on a point
proc via {layer x y {size ""}} {
    if {$size eq ""} {set size [r via]}
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Track the drawn extent of every net for the trunks
set reach [dict create]
proc reach {net y} {
    global reach
    if {![dict exists $reach $net]} {
        dict set reach $net [list $y $y]
        return
    }
    lassign [dict get $reach $net] low high
    dict set reach $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# ----------------------------------------------------------------
# Unit cells from the kit's device generators
# ----------------------------------------------------------------

set units [dict create]

# Draw one unit cell and record where its contacts and gate pads lie
proc make_unit {name model w l nf gate_side dummy} {
    global units
    if {[dict exists $units $name]} {return [dict get $units $name]}

    set topc [expr {$gate_side eq "top" ? 1 : 0}]
    set botc [expr {$gate_side eq "top" ? 0 : 1}]
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::${model}_defaults] \
        [dict create w $w l $l nf $nf guard 0 doports 1 topc $topc botc $botc]]
    set parameters [sg13g2::${model}_check $parameters]
    sg13g2::${model}_draw $parameters

    # Read the geometry from the generator's labels, then drop them
    set first [expr {$nf == 1 ? "D" : "D0"}]
    set second [expr {$nf == 1 ? "S" : "S1"}]
    set gate [expr {$nf == 1 ? "G" : "G0"}]
    findlabel $first
    set x0 [lindex [box values] 0]
    findlabel $second
    set pitch [expr {[lindex [box values] 0] - $x0}]
    findlabel $gate
    set gate_y [lindex [box values] 1]
    select top cell
    erase labels

    # Lengthen the small gate pads of short devices away from the channel to
    # meet the metal2 area rule
    if {$l < 0.75} {
        set outward [expr {$gate_y > 0 ? 0.6 : -0.6}]
        for {set index 0} {$index < $nf} {incr index} {
            set gx [expr {$x0 + ($index + 0.5) * $pitch}]
            rect metal2 [expr {$gx - 0.11}] $gate_y [expr {$gx + 0.11}] [expr {$gate_y + $outward}]
        }
    }

    # Tie a dummy's gate to its first contact in metal1
    if {$dummy} {
        set gx [expr {$x0 + $pitch / 2.0}]
        set top [expr {$w / 2.0 - 0.4}]
        rect metal1 [expr {$x0 - 0.15}] $top $gx [expr {$gate_y + 0.1}]
    }
    select top cell
    set bbox [box values]
    save $name

    set contacts {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend contacts [expr {$x0 + $index * $pitch}]
    }
    set gates {}
    for {set index 0} {$index < $nf} {incr index} {
        lappend gates [expr {$x0 + ($index + 0.5) * $pitch}]
    }
    set geometry [dict create model $model w $w l $l nf $nf bbox $bbox \
        contacts $contacts gates $gates gate_y $gate_y]
    dict set units $name $geometry
    return $geometry
}

# ----------------------------------------------------------------
# Rows
# ----------------------------------------------------------------

# A slot is a unit of a device, or a dummy of a group
proc slot {device index} {
    global groups nets
    dict for {group spec} $groups {
        if {$device in [dict get $spec devices]} {
            set terminals [dict get $nets $device]
            return [dict create group $group device $device cell ${device}_u$index \
                d [dict get $terminals d] g [dict get $terminals g] s [dict get $terminals s] \
                b [dict get $terminals b] dummy 0]
        }
    }
    error "layout: $device is in no device group of sizing.tcl"
}

proc dummy {group} {
    set spec [dict get $::groups $group]
    set supply [expr {[dict get $spec model] eq "sg13_hv_pmos" ? "VDD" : "VSS"}]
    return [dict create group $group device DUMMY cell DUMMY_$group \
        d $supply g $supply s $supply b $supply dummy 1]
}

# Common centroid of two devices over two rows, units split evenly
proc centroid_rows {group} {
    lassign [dict get $::groups $group devices] first second
    set units [dict get $::groups $group units]
    set half [expr {$units / 2}]
    set upper {}
    set lower {}
    set next [dict create $first 0 $second 0]
    for {set index 0} {$index < $half} {incr index} {
        set pattern [expr {$index % 2 == 0 ? [list $first $second] : [list $second $first]}]
        foreach device $pattern other [lreverse $pattern] {
            lappend upper $device
            lappend lower $other
        }
    }
    set rows {}
    foreach order [list $upper $lower] {
        set slots [list [dummy $group]]
        foreach device $order {
            lappend slots [slot $device [dict get $next $device]]
            dict incr next $device
        }
        lappend slots [dummy $group]
        lappend rows $slots
    }
    return $rows
}

# Interdigitate two matched pairs as ABCD DCBA, repeated over the units
proc interdigitated_row {group_a group_b} {
    lassign [dict get $::groups $group_a devices] a1 a2
    set devices [list $a1 $a2]
    if {$group_b ne ""} {
        lassign [dict get $::groups $group_b devices] b1 b2
        set devices [list $a1 $a2 $b1 $b2]
    }
    set units [dict get $::groups $group_a units]
    set next [dict create]
    foreach device $devices {dict set next $device 0}
    set slots [list [dummy $group_a]]
    for {set index 0} {$index < $units} {incr index} {
        set order [expr {$index % 2 == 0 ? $devices : [lreverse $devices]}]
        foreach device $order {
            lappend slots [slot $device [dict get $next $device]]
            dict incr next $device
        }
    }
    lappend slots [dummy $group_a]
    return $slots
}

# Mirror row: the reference in the middle, outputs spread on both sides
proc mirror_row {reference outputs} {
    set pool {}
    foreach group $outputs {
        set device [lindex [dict get $::groups $group devices] 0]
        for {set index 0} {$index < [dict get $::groups $group units]} {incr index} {
            lappend pool [list $device $index]
        }
    }
    set left {}
    set right {}
    set count 0
    foreach group_units [lsort -integer -index 1 $pool] {
        if {$count % 2 == 0} {lappend left $group_units} else {lappend right $group_units}
        incr count
    }
    set device [lindex [dict get $::groups $reference devices] 0]
    set order [concat [lreverse $left] [list [list $device 0]] $right]
    set slots [list [dummy $reference]]
    foreach item $order {
        lappend slots [slot {*}$item]
    }
    lappend slots [dummy $reference]
    return $slots
}

proc single_row {group} {
    set slots [list [dummy $group]]
    set device [lindex [dict get $::groups $group devices] 0]
    for {set index 0} {$index < [dict get $::groups $group units]} {incr index} {
        lappend slots [slot $device $index]
    }
    lappend slots [dummy $group]
    return $slots
}

# Draw the unit cell of a slot, its gate pads on the side of its gate bus
proc slot_unit {item top_net} {
    set spec [dict get $::groups [dict get $item group]]
    set nf [expr {[dict get $item dummy] ? 1 : [dict get $spec nf]}]
    set side [expr {[dict get $item g] eq $top_net || [dict get $item dummy] ? "top" : "bottom"}]
    return [make_unit [dict get $item cell] [dict get $spec model] [dict get $spec w] \
        [dict get $spec l] $nf $side [dict get $item dummy]]
}

# Draw the unit cells of a row and return its width
proc row_width {slots top_net} {
    set width 0.0
    foreach item $slots {
        set geometry [slot_unit $item $top_net]
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set width [expr {$width + $bx2 - $bx1 + [r unit_gap]}]
    }
    return $width
}

# Fold a row that is wider than the floorplan allows into equal rows, each with its own end dummies
proc fold {slots top_net limit} {
    set width [row_width $slots $top_net]
    set count [expr {int(ceil($width / $limit))}]
    if {$count <= 1} {return [list $slots]}
    set inner [lrange $slots 1 end-1]
    set per [expr {int(ceil([llength $inner] / double($count)))}]
    set rows {}
    for {set start 0} {$start < [llength $inner]} {incr start $per} {
        lappend rows [concat [list [lindex $slots 0]] [lrange $inner $start [expr {$start + $per - 1}]] [list [lindex $slots end]]]
    }
    return $rows
}

# Place one row with its left edge at x and the top of its diffusion at y.
# Units of different finger widths share the row with their tops aligned, and
# the source and drain buses run where every finger reaches.
proc place_row {name slots x y top_net} {
    global groups placed

    # Draw the unit cells
    set cursor $x
    set members {}
    set widest 0.0
    set narrowest 1e9
    set model ""
    foreach item $slots {
        set spec [dict get $groups [dict get $item group]]
        set w [dict get $spec w]
        if {$model ne "" && [dict get $spec model] ne $model} {
            error "layout: row $name mixes $model and [dict get $spec model]"
        }
        set model [dict get $spec model]
        set widest [expr {max($widest, $w)}]
        set narrowest [expr {min($narrowest, $w)}]
        set geometry [slot_unit $item $top_net]
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set origin [snap [expr {$cursor - $bx1}]]
        dict set item x $origin
        dict set item y [snap [expr {$y - $w / 2.0}]]
        dict set item geometry $geometry
        lappend members $item
        set cursor [expr {$origin + $bx2 + [r unit_gap]}]
    }

    load $::cell
    set bottom 1e9
    set top -1e9
    foreach item $members {
        set cellname [dict get $item cell]
        box values 0 0 0 0
        getcell $cellname child 0 0 parent [dict get $item x]um [dict get $item y]um
        if {[dict get $item dummy]} {
            identify ${cellname}_$::dummy_count
            incr ::dummy_count
        } else {
            identify $cellname
        }
        lassign [dict get [dict get $item geometry] bbox] bx1 by1 bx2 by2
        set bottom [expr {min($bottom, [dict get $item y] + $by1)}]
        set top [expr {max($top, [dict get $item y] + $by2)}]
    }

    # Assign source and drain buses, the supply first
    set bus_nets {}
    foreach item $members {
        foreach terminal {s d} {
            set net [dict get $item $terminal]
            if {$net ni $bus_nets} {lappend bus_nets $net}
        }
    }
    set supplies [lsearch -all -inline -regexp $bus_nets {^VDD$|^VSS$}]
    set others [lsearch -all -inline -not -regexp $bus_nets {^VDD$|^VSS$}]
    set bus_nets [concat $supplies $others]
    set highest [expr {$y - [r bus_edge]}]
    set lowest [expr {$y - $narrowest + [r bus_edge]}]
    set bus_y [dict create]
    set index 0
    foreach net $bus_nets {
        set level [expr {$highest - $index * [r bus_pitch]}]
        if {$level < $lowest - 1e-6} {
            error "layout: row $name needs [llength $bus_nets] buses, more than a finger of $narrowest um holds"
        }
        dict set bus_y $net $level
        incr index
    }

    # Drop a via from every contact to its bus
    foreach item $members {
        set geometry [dict get $item geometry]
        set index 0
        foreach cx [dict get $geometry contacts] {
            set net [dict get $item [expr {$index % 2 == 0 ? "d" : "s"}]]
            via via2 [expr {[dict get $item x] + $cx}] [dict get $bus_y $net]
            incr index
        }
    }

    # Put each gate bus at the outermost pad of its net
    set gate_y [dict create]
    foreach item $members {
        if {[dict get $item dummy]} continue
        set net [dict get $item g]
        set level [expr {[dict get $item y] + [dict get [dict get $item geometry] gate_y]}]
        if {![dict exists $gate_y $net]} {
            dict set gate_y $net $level
        } elseif {$net eq $top_net} {
            dict set gate_y $net [expr {max([dict get $gate_y $net], $level)}]
        } else {
            dict set gate_y $net [expr {min([dict get $gate_y $net], $level)}]
        }
    }

    # Join every pad to its bus, with a metal3 stub where the pad sits inside the bus level
    set half [expr {[r bus_w] / 2.0}]
    foreach item $members {
        if {[dict get $item dummy]} continue
        set geometry [dict get $item geometry]
        set level [expr {[dict get $item y] + [dict get $geometry gate_y]}]
        set bus [dict get $gate_y [dict get $item g]]
        foreach gx [dict get $geometry gates] {
            set px [expr {[dict get $item x] + $gx}]
            via via2 $px $level
            if {abs($level - $bus) > 1e-6} {
                set beyond [expr {$level > $bus ? $level + 0.15 : $level - 0.15}]
                rect metal3 [expr {$px - $half}] $beyond [expr {$px + $half}] $bus
            }
        }
    }

    set lines {}
    dict for {net level} $bus_y {lappend lines [list $net $level]}
    dict for {net level} $gate_y {lappend lines [list $net $level]}
    dict set placed $name [dict create lines $lines left [expr {$x - 0.3}] right $cursor \
        bottom $bottom top $top model $model]
    return [expr {$top - $bottom}]
}

# ----------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------

# The PMOS blocks stand in a column on the left, each in its own n-well ring.
# The trunks run down a channel to their right, with the capacitors, the
# first-stage loads and the cascode diode beyond it, and the long second-stage
# loads lie across the bottom.

cellname create $cell
load $cell
set placed [dict create]
set blocks [dict create]
set dummy_count 0

# Folded rows of one group, with the gate net that takes the upper pads
proc rows_of {name slots top_net block limit} {
    set entries {}
    set index 0
    foreach row [fold $slots $top_net $limit] {
        lappend entries [list ${name}_$index $row $top_net $block]
        incr index
    }
    return $entries
}

proc row_widest {slots} {
    set widest 0.0
    foreach item $slots {
        set widest [expr {max($widest, [dict get $::groups [dict get $item group] w])}]
    }
    return $widest
}

# Stack rows downwards from y with their left edges at x, and return the lowest y reached
proc stack {entries x y} {
    global blocks
    set block ""
    foreach entry $entries {
        lassign $entry name slots top_net block_name
        if {$block ne "" && $block_name ne $block} {
            set y [expr {$y - [r block_gap]}]
        }
        set block $block_name
        set y [expr {$y - [r row_pad]}]
        place_row $name $slots $x [snap $y] $top_net
        puts [format "layout: row %s at x %.3f, diffusion top at y %.3f" $name $x $y]
        dict lappend blocks $block_name $name
        set y [expr {$y - [row_widest $slots] - [r row_pad] - [r row_gap]}]
    }
    return $y
}

# Extent of a list of rows
proc rows_box {names} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach name $names {
        set row [dict get $::placed $name]
        set x1 [expr {min($x1, [dict get $row left])}]
        set x2 [expr {max($x2, [dict get $row right])}]
        set y1 [expr {min($y1, [dict get $row bottom])}]
        set y2 [expr {max($y2, [dict get $row top])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------
# Left column and its n-well rings
# ----------------------------------------------------------------

set column [r column_max]
set pair [centroid_rows pair]
set left_rows [concat \
    [rows_of bias [mirror_row ref {tail1 tail2 casbias}] IBIAS pmos_bias $column] \
    [rows_of pair_upper [lindex $pair 0] INP pmos_pair $column] \
    [rows_of pair_lower [lindex $pair 1] INP pmos_pair $column] \
    [rows_of driver [interdigitated_row driver ""] N1 pmos_second $column] \
    [rows_of cascode [interdigitated_row cascode ""] VCAS pmos_second $column]]
set well_edge [expr {[r ring_margin] + [r ring_w] / 2.0 + [r well_margin]}]
stack $left_rows 0.0 [expr {-$well_edge}]

# A closed tap ring with contacts and metal1
proc ring {diffusion contact x1 y1 x2 y2} {
    set half [expr {[r ring_w] / 2.0}]
    set chalf [expr {[r ring_contact] / 2.0}]
    set mhalf [expr {[r ring_metal] / 2.0}]
    foreach {layer size} [list $diffusion $half metal1 $mhalf $contact $chalf] {
        rect $layer [expr {$x1 - $size}] [expr {$y1 - $size}] [expr {$x2 + $size}] [expr {$y1 + $size}]
        rect $layer [expr {$x1 - $size}] [expr {$y2 - $size}] [expr {$x2 + $size}] [expr {$y2 + $size}]
        rect $layer [expr {$x1 - $size}] [expr {$y1 - $size}] [expr {$x1 + $size}] [expr {$y2 + $size}]
        rect $layer [expr {$x2 - $size}] [expr {$y1 - $size}] [expr {$x2 + $size}] [expr {$y2 + $size}]
    }
}

# Join a ring's metal1 to a crossing metal3 bus
proc ring_tap {x y} {
    via via1 $x $y 0.22
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
}

set well_rings [dict create]
set wells {}
set left_right -1e9
set left_low 1e9
dict for {block names} $blocks {
    if {![string match pmos* $block]} continue
    lassign [rows_box $names] x1 y1 x2 y2
    set margin [r ring_margin]
    set rx1 [expr {$x1 - $margin}]
    set ry1 [expr {$y1 - $margin}]
    set rx2 [expr {$x2 + $margin}]
    set ry2 [expr {$y2 + $margin}]
    set outer [expr {[r ring_w] / 2.0 + [r well_margin]}]
    rect nwell [expr {$rx1 - $outer}] [expr {$ry1 - $outer}] [expr {$rx2 + $outer}] [expr {$ry2 + $outer}]
    lappend wells [list [expr {$rx1 - $outer}] [expr {$ry1 - $outer}] [expr {$rx2 + $outer}] [expr {$ry2 + $outer}]]
    ring hvnsd hvnsc $rx1 $ry1 $rx2 $ry2
    dict set well_rings $block [list $rx1 $ry1 $rx2 $ry2]
    set left_right [expr {max($left_right, $rx2 + $outer)}]
    set left_low [expr {min($left_low, $ry1 - $outer)}]
}

# ----------------------------------------------------------------
# Channel of trunks
# ----------------------------------------------------------------

set channel [expr {$left_right + 1.2}]
set trunk_nets {VDD VSS IBIAS TAIL1 TAIL2 VCAS N1 N2 N3 N4 INP INN OUTP OUTN}
set trunk_x [dict create]
set index 0
foreach net $trunk_nets {
    dict set trunk_x $net [snap [expr {$channel + $index * [r trunk_pitch]}]]
    incr index
}
set channel_end [expr {$channel + ($index - 1) * [r trunk_pitch]}]

# ----------------------------------------------------------------
# Compensation capacitors, one above the other beyond the channel
# ----------------------------------------------------------------

proc make_cap {name w l} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [dict create w $w l $l doports 0]]
    set parameters [sg13g2::cap_cmim_check $parameters]
    sg13g2::cap_cmim_draw $parameters
    save $name
}

set cap_left [expr {$channel_end + [r cap_offset] + 3.0}]
set cap_top [expr {-$well_edge}]
set cap_right $cap_left
set strap [expr {[r strap_w] / 2.0}]
dict for {name spec} $caps {
    set w [dict get $spec w]
    set l [dict get $spec l]
    make_cap $name $w $l
    load $cell
    set plate_x [expr {$w / 2.0 + 0.6}]
    set plate_y [expr {$l / 2.0 + 0.6}]
    set cx [snap [expr {$cap_left + $plate_x}]]
    set cy [snap [expr {$cap_top - $plate_y}]]
    box values 0 0 0 0
    getcell $name child 0 0 parent ${cx}um ${cy}um
    identify $name
    set cap_right [expr {$cx + $plate_x}]

    # Bottom plate: a metal5 strap from the plate's left edge to its trunk
    set net [dict get $spec bottom]
    set level [snap [expr {$cy - $l / 4.0}]]
    set tx [dict get $trunk_x $net]
    rect metal5 [expr {$tx - 0.3}] [expr {$level - $strap}] [expr {$cx - $plate_x + 1.0}] [expr {$level + $strap}]
    via via4 $tx $level
    reach $net $level

    # Top plate: TopMetal1 out past the plate, TopVia1, then a metal5 strap
    set net [dict get $spec top]
    set level [snap [expr {$cy + $l / 4.0}]]
    set via_x [expr {$cx - $plate_x - 2.0}]
    rect metal6 [expr {$via_x - 0.82}] [expr {$level - 0.82}] [expr {$cx - $w / 2.0 + 1.5}] [expr {$level + 0.82}]
    via via5 $via_x $level 0.62
    rect metal5 [expr {$via_x - 0.5}] [expr {$level - 0.5}] [expr {$via_x + 0.5}] [expr {$level + 0.5}]
    set tx [dict get $trunk_x $net]
    rect metal5 [expr {$tx - 0.3}] [expr {$level - $strap}] [expr {$via_x + 0.5}] [expr {$level + $strap}]
    via via4 $tx $level
    reach $net $level

    set cap_top [expr {$cy - $plate_y - [r cap_gap]}]
}
set cap_low [expr {$cap_top + [r cap_gap]}]

# ----------------------------------------------------------------
# Right column and bottom band
# ----------------------------------------------------------------

set right_x [expr {$channel_end + [r cap_offset]}]
set right_rows [concat \
    [rows_of load1 [interdigitated_row load1a load1b] N1 nmos_right [r column_max]] \
    [rows_of casdiode [single_row casdiode] VCAS nmos_right [r column_max]]]
set right_bottom [stack $right_rows $right_x [expr {$cap_low - 1.0}]]

set band_top [expr {min($left_low - 2.0 * [r well_space], $right_bottom - 1.0)}]
set band_rows [rows_of load2 [interdigitated_row load2a load2b] OUTP nmos_band [r band_max]]
stack $band_rows 0.0 $band_top

# ----------------------------------------------------------------
# Buses to the trunks, and the n-well ring taps
# ----------------------------------------------------------------

# Rows beyond the channel cross it in metal5, so that their buses never meet
# those of the left column, which run at the same levels in metal3.
set bus_half [expr {[r bus_w] / 2.0}]
set hop_x [expr {$channel_end + 1.0}]
set right_names [dict get $blocks nmos_right]
dict for {name row} $placed {
    foreach line [dict get $row lines] {
        lassign $line net level
        set tx [dict get $trunk_x $net]
        if {$name in $right_names} {
            rect metal3 [expr {$hop_x - 0.3}] [expr {$level - $bus_half}] [dict get $row right] [expr {$level + $bus_half}]
            via via3 $hop_x $level
            rect metal4 [expr {$hop_x - 0.3}] [expr {$level - 0.15}] [expr {$hop_x + 0.3}] [expr {$level + 0.15}]
            via via4 $hop_x $level
            rect metal5 [expr {$tx - 0.3}] [expr {$level - $bus_half}] [expr {$hop_x + 0.3}] [expr {$level + $bus_half}]
            via via4 $tx $level
        } else {
            set from [expr {min([dict get $row left], $tx - 0.3)}]
            set to [expr {max([dict get $row right], $tx + 0.3)}]
            rect metal3 $from [expr {$level - $bus_half}] $to [expr {$level + $bus_half}]
            via via3 $tx $level
        }
        reach $net $level
    }
}

dict for {block box} $well_rings {
    lassign $box rx1 ry1 rx2 ry2
    foreach name [dict get $blocks $block] {
        foreach line [dict get [dict get $placed $name] lines] {
            lassign $line net level
            if {$net eq "VDD"} {ring_tap $rx2 $level}
        }
    }
}

# ----------------------------------------------------------------
# Substrate ring, tie strips and trunks
# ----------------------------------------------------------------

set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
dict for {name row} $placed {
    set x1 [expr {min($x1, [dict get $row left])}]
    set x2 [expr {max($x2, [dict get $row right])}]
    set y1 [expr {min($y1, [dict get $row bottom])}]
    set y2 [expr {max($y2, [dict get $row top])}]
}
set x2 [expr {max($x2, $cap_right, $channel_end)}]
set margin [expr {[r ring_margin] + [r ring_w] + [r well_margin]}]
set sx1 [expr {$x1 - $margin}]
set sy1 [expr {$y1 - $margin}]
set sx2 [expr {$x2 + $margin}]
set sy2 [expr {$y2 + $margin}]

# Keep the ring's tap diffusion clear of every n-well
set clear [expr {[r well_space] + [r ring_w] / 2.0}]
foreach well $wells {
    lassign $well wx1 wy1 wx2 wy2
    set sx1 [expr {min($sx1, $wx1 - $clear)}]
    set sy1 [expr {min($sy1, $wy1 - $clear)}]
    set sx2 [expr {max($sx2, $wx2 + $clear)}]
    set sy2 [expr {max($sy2, $wy2 + $clear)}]
}
ring hvpsd hvpsc $sx1 $sy1 $sx2 $sy2

# Substrate tie strips along the NMOS rows, joined to the nearer side of the ring
proc strip {x1 x2 y} {
    set half [expr {[r ring_w] / 2.0}]
    set chalf [expr {[r ring_contact] / 2.0}]
    set mhalf [expr {[r ring_metal] / 2.0}]
    rect hvpsd $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect metal1 $x1 [expr {$y - $mhalf}] $x2 [expr {$y + $mhalf}]
    rect hvpsc [expr {$x1 + $half}] [expr {$y - $chalf}] [expr {$x2 - $half}] [expr {$y + $chalf}]
}
foreach {block side} {nmos_right right nmos_band left} {
    set first 1
    foreach name [dict get $blocks $block] {
        set row [dict get $placed $name]
        if {$side eq "left"} {
            set from $sx1
            set to [expr {[dict get $row right] + 1.0}]
        } else {
            set from [expr {[dict get $row left] - 1.0}]
            set to $sx2
        }
        if {$first} {
            strip $from $to [expr {[dict get $row top] + [r strip_gap]}]
            set first 0
        }
        strip $from $to [expr {[dict get $row bottom] - [r strip_gap]}]
    }
}

# Trunks over the whole reach of their nets, VSS down to the ring
reach VSS $sy1
set trunk_half [expr {[r trunk_w] / 2.0}]
dict for {net tx} $trunk_x {
    if {![dict exists $reach $net]} {
        error "layout: net $net has a trunk and nothing to join"
    }
    lassign [dict get $reach $net] low high
    rect metal4 [expr {$tx - $trunk_half}] [expr {$low - 0.3}] [expr {$tx + $trunk_half}] [expr {$high + 0.3}]
}

# Tie the substrate ring to the VSS trunk
set vx [dict get $trunk_x VSS]
via via1 $vx $sy1 0.22
rect metal2 [expr {$vx - 0.2}] [expr {$sy1 - 0.2}] [expr {$vx + 0.2}] [expr {$sy1 + 0.2}]
via via2 $vx $sy1
rect metal3 [expr {$vx - 0.2}] [expr {$sy1 - 0.2}] [expr {$vx + 0.2}] [expr {$sy1 + 0.2}]
via via3 $vx $sy1

# ----------------------------------------------------------------
# Ports on metal4 in the top cell
# ----------------------------------------------------------------

# Extend each port's trunk past its last via and label that end
set port_index 1
foreach port $ports {
    set tx [dict get $trunk_x $port]
    lassign [dict get $reach $port] low high
    set trunk_top [expr {$high + 0.3}]
    rect metal4 [expr {$tx - $trunk_half}] $trunk_top [expr {$tx + $trunk_half}] [expr {$trunk_top + 1.2}]
    box values [snap [expr {$tx - $trunk_half}]]um [snap [expr {$trunk_top + 0.6}]]um [snap [expr {$tx + $trunk_half}]]um [snap [expr {$trunk_top + 1.2}]]um
    label $port FreeSans 0.3 0 0 0 c metal4
    port make $port_index
    incr port_index
}

# ----------------------------------------------------------------
# Write
# ----------------------------------------------------------------

select top cell
set bbox [box values]
lassign $bbox bx1 by1 bx2 by2
puts [format "layout: %s is %.2f x %.2f um, %.0f um2" $cell [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {($bx2 - $bx1) * ($by2 - $by1)}]]
save $cell
gds write $cell.gds
lef write $cell.lef -hide
quit -noprompt
