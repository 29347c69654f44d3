# Magic ends a failed script with status 0, so the body runs once more under catch.
if {![info exists gm_bias_body]} {
    set gm_bias_body 1
    if {[catch {source [info script]} message]} {
        puts stderr "gm_bias.tcl: ERROR: $message\n$errorInfo"
        exit 1
    }
    return
}

set cell_name gm_bias
source [file join [file dirname [file normalize [info script]]] layout_common.tcl]

# MOS SEGMENTS

# Drain-sharing pairs of each device in the first half, mirrored in the second, so every
# device of the group has one centroid. The tail device closes the row at its right end.
proc mirror_fingers {names tail} {
    set half {}
    foreach name $names {
        set m [device $name m]
        if {$m % 4} {fail "$name has m=$m, which does not split into pairs in two halves"}
        lappend half {*}[lrepeat [expr {$m / 2}] $name]
    }
    return [concat $half [lreverse $half] [lrepeat [device $tail m] $tail]]
}

# FLOORPLAN

# A MIM unit's metal3 reaches the edge of its footprint and its capm lies 0.2 um inside,
# so capacitors side by side need 1.14 um between footprints (capm.11).
set capacitor_gap 1.2

# Rows from the bottom, each with segments running outward from the centre line. A MOS
# entry is a whole device, a capacitor entry one unit of it.
set rows [list \
    [dict create kind mos well p left {XMN1 XMSD} centre {} right {XMN3 XMSK}] \
    [dict create kind mos well n left {XMSW} centre {} right {}] \
    [dict create kind mos well n left {} centre MIRROR right {}] \
    [dict create kind passive left {XRB1 XRB2 XRB3 XRB4 XRB5} centre {} right {{XCK 1}}] \
    [dict create kind passive \
        left {XRV10 XRV9 XRV8 XRV7 XRV6 XRV5 XRV4 XRV3 XRV2 XRV1} centre {} \
        right {XRV11 XRV12 XRV13 XRV14 XRV15 XRV16 XRV17 XRV18 XRV19 XRV20}] \
    [dict create kind passive gap $capacitor_gap left {{XCN 1}} centre {} right {{XCV 1}}] \
    [dict create kind passive gap $capacitor_gap left {{XCN 2}} centre {} right {{XCV 2}}]]

set mirror_devices {XMP1 XMPR XMO1 XMO2 XMO3 XMO4}
set mirror_tail XMP2
set segment_gap 0.6
set passive_gap 0.6
set ring_gap_same 0.8
set ring_gap_well 1.6

proc piece {kind spec} {
    global mirror_devices mirror_tail
    if {$kind eq "passive"} {
        lassign $spec name unit
        if {[string match cap* [device $name model]]} {return [capacitor_segment $name $unit]}
        return [resistor_segment $name]
    }
    if {$spec eq "MIRROR"} {
        return [mos_segment MIRROR [mirror_fingers $mirror_devices $mirror_tail]]
    }
    return [mos_segment $spec [lrepeat [device $spec m] $spec]]
}

proc row_segments {row} {
    set kind [dict get $row kind]
    foreach side {left right} {
        set segments($side) [lmap spec [dict get $row $side] {piece $kind $spec}]
    }
    set centre {}
    if {[dict get $row centre] ne {}} {set centre [list [piece $kind [dict get $row centre]]]}
    return [list $segments(left) $centre $segments(right)]
}

proc place_segment {kind segment cx y row} {
    if {$kind eq "mos"} {
        place_mos $segment $cx $y $row
    } else {
        place_passive $segment $cx $y $row [expr {$cx < 0 ? "left" : "right"}]
    }
}

# PLAN

set row_count [llength $rows]
set row_placements {}
foreach row $rows {
    set gap [expr {[dict get $row kind] eq "mos" ? $segment_gap : $passive_gap}]
    if {[dict exists $row gap]} {set gap [dict get $row gap]}
    lappend row_placements [row_positions [row_segments $row] $gap]
}

set drawn {}
foreach placements $row_placements {
    foreach item $placements {
        set segment [lindex $item 0]
        lappend drawn {*}[dict get $segment [expr {[dict get $segment kind] eq "mos" ? "fingers" : "units"}]]
    }
}
check_drawn $drawn

# pins relative to each row's centre (MOS) or base (passives)
set row_pins {}
set core_left 1e9
set core_right -1e9
for {set r 0} {$r < $row_count} {incr r} {
    set kind [dict get [lindex $rows $r] kind]
    set pins {}
    foreach item [lindex $row_placements $r] {
        lassign $item segment cx
        place_segment $kind $segment $cx 0 $r
        set half [expr {[dict get $segment halfwidth] + 0.085}]
        set core_left [expr {min($core_left, $cx - $half)}]
        set core_right [expr {max($core_right, $cx + $half)}]
    }
    lappend row_pins $pins
}
set planned [concat {*}$row_pins]

# spines of the nets in more than one band, on the side where most of their pins lie
set net_balance [dict create]
foreach pin $planned {
    dict incr net_balance [dict get $pin net] [expr {[dict get $pin x] < 0 ? -1 : 1}]
}
set right_nets [dict keys [dict filter $net_balance script {net balance} {expr {$balance > 0}}]]
set spine_x [place_spines $planned $core_left $core_right $right_nets]
pack_tracks $planned $row_count

# y of every track and row, bottom up
set track_y [dict create]
set first 0.0
set previous_top {}
set previous_row {}
set row_y {}
for {set r 0} {$r <= $row_count} {incr r} {
    set last [stack_tracks $r $first]
    if {$r == $row_count} break
    set lowest [pin_extreme [lindex $row_pins $r] high min]
    set row [lindex $rows $r]
    if {[dict get $row kind] eq "mos"} {
        set halfheight [largest [lindex $row_placements $r] halfheight]
        set cy [expr {$last + 0.6 - $lowest}]
        if {$previous_top ne {}} {
            set same [expr {[dict get $previous_row kind] eq "mos" && [dict get $previous_row well] eq [dict get $row well]}]
            set gap [expr {$same ? $ring_gap_same : $ring_gap_well}]
            set cy [expr {max($cy, $previous_top + $gap + $halfheight + 0.085)}]
        }
        lappend row_y $cy
        set previous_top [expr {$cy + $halfheight + 0.085}]
        set first [expr {$cy + [pin_extreme [lindex $row_pins $r] low max] + 0.6}]
    } else {
        set base [expr {$last + 0.9 - $lowest}]
        if {$previous_top ne {}} {set base [expr {max($base, $previous_top + 1.5)}]}
        lappend row_y $base
        set previous_top [expr {$base + [largest [lindex $row_placements $r] height]}]
        # tracks above keep 1.34 um from capm (capm.11)
        set first [expr {$previous_top + 1.4}]
    }
    set previous_row $row
}

# DEVICES

begin_drawing

for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    set y [lindex $row_y $r]
    foreach item [lindex $row_placements $r] {
        lassign $item segment cx
        place_segment [dict get $row kind] $segment $cx $y $r
    }
    if {[dict get $row kind] eq "mos" && [dict get $row well] eq "n"} {
        paint_row_well [lindex $row_placements $r] $y
    }
}

# WIRING

draw_wiring

# PORTS

label_ports {IBIAS1 IBIAS2 IBIAS3 ICOMP VCM VDD VSS}

# The extraction keeps no schematic name for the nets inside a resistor string, which LVS
# merges, so those nets carry plain labels for the start-up bench's rail check.
foreach net [lsort [dict keys $net_tracks]] {
    if {[lsearch -exact {IBIAS1 IBIAS2 IBIAS3 ICOMP VCM VDD VSS} $net] >= 0} continue
    lassign [lindex [dict get $net_tracks $net] 0] x1 ty
    centred_box [expr {$x1 + 0.05}] $ty 0.3 0.3
    label $net center metal3
}

write_and_check
