# Magic ends a failed script with status 0, so the body runs once more under catch.
if {![info exists miller_ota_body]} {
    set miller_ota_body 1
    if {[catch {source [info script]} message]} {
        puts stderr "miller_ota.tcl: ERROR: $message\n$errorInfo"
        exit 1
    }
    return
}

set cell_name miller_ota
source [file join [file dirname [file normalize [info script]]] layout_common.tcl]

# MOS SEGMENTS

proc split_count {total parts index} {
    set base [expr {$total / $parts}]
    return [expr {$base + ($index <= $total % $parts ? 1 : 0)}]
}

# PASSIVES

proc passive_segment {name} {
    if {[string match cap* [device $name model]]} {return [capacitor_segment $name]}
    return [resistor_segment $name]
}

# FLOORPLAN

# Rows from the bottom. Left items run outward from the centre line, right items likewise.
set rows [list \
    [dict create well p left {{XM6A 1 3} {XMB 1 1} {XMRS 1 1}} centre {} \
        right {{XM6B 1 3} {XMSB 1 1} {XMSD 1 1} {XMLN 1 1}}] \
    [dict create well p left {{XM6A 2 3} {XMC0 1 2}} centre {} right {{XM6B 2 3} {XMC0 2 2}}] \
    [dict create well p left {{XM6A 3 3}} centre {PAIR 1 2} right {{XM6B 3 3}}] \
    [dict create well p left {{XMZA 1 1} {XMPA 1 1} {XMC1 1 1} {XM0 1 2}} centre {PAIR 2 2} \
        right {{XMZB 1 1} {XMPB 1 1} {XMC2 1 1} {XM0 2 2} {XML 1 1}}] \
    [dict create well n left {{XM5A 1 1 XMD5} {XM3A 1 1 XMD3} {XMC3 1 1} {XMSP 1 1} {XMR 1 1}} centre {} \
        right {{XM5B 1 1 XMD5} {XM3B 1 1 XMD3} {XMC4 1 1} {XMSU 1 1} {XMLQ 1 1} {XMLP 1 1}}]]

# passive columns from the centre line outward, each listed from the bottom up
set passive_columns [dict create \
    left {{XCSA} {XRSA} {XCCA}} \
    right {{XCSB} {XRSB} {XCCB}}]
set segment_gap 0.6
set ring_gap_same 0.8
set ring_gap_well 1.6

# A pair row alternates two-finger units of the two sides and ends on one of each, so
# that it is its own mirror image with the sides swapped. The second row starts on the
# other side, and two off fingers close each end.
proc pair_fingers {index count} {
    set units [expr {[device XM1A m] / 2}]
    if {[device XM1B m] != [device XM1A m] || $units % $count} {
        fail "XM1A and XM1B need equal finger counts that split into two-finger units over $count rows"
    }
    set order {}
    for {set k 0} {$k < $units / $count} {incr k} {
        lappend order {*}[expr {$index % 2 ? {A B} : {B A}}]
    }
    set fingers [list XMDP XMDP]
    foreach letter $order {lappend fingers XM1$letter XM1$letter}
    lappend fingers XMDP XMDP
    return $fingers
}

# spec: name, index, count and an optional device of off fingers for both ends
proc piece {spec} {
    lassign $spec name index count ends
    if {$name eq "PAIR"} {
        return [list [mos_segment PAIR_$index [pair_fingers $index $count]]]
    }
    set count_here [split_count [device $name m] $count $index]
    if {$count_here == 0} {return {}}
    set fingers [lrepeat $count_here $name]
    if {$ends ne {}} {set fingers [list $ends $ends {*}$fingers $ends $ends]}
    return [list [mos_segment ${name}_$index $fingers]]
}

proc row_segments {row} {
    set left {}
    foreach spec [dict get $row left] {lappend left {*}[piece $spec]}
    set right {}
    foreach spec [dict get $row right] {lappend right {*}[piece $spec]}
    set centre {}
    if {[dict get $row centre] ne {}} {set centre [piece [dict get $row centre]]}
    return [list $left $centre $right]
}

# stacked passives share a column only if the upper stubs clear the parts below
proc stack_fits {members} {
    global pins
    set below {}
    foreach member $members {
        lassign $member segment cx
        set pins {}
        place_passive $segment $cx 0 0 [expr {$cx < 0 ? "left" : "right"}]
        foreach pin $pins {
            set x [dict get $pin x]
            foreach span $below {
                lassign $span x1 x2
                if {$x > $x1 - 0.6 && $x < $x2 + 0.6} {return 0}
            }
        }
        set half [expr {[dict get $segment width] / 2.0}]
        lappend below [list [expr {$cx - $half}] [expr {$cx + $half}]]
    }
    return 1
}

# passive placements as {segment cx side column}, columns packed from the centre line
proc passive_positions {} {
    global passive_columns passive_segments segment_gap
    set placed {}
    foreach side {left right} {
        set sign [expr {$side eq "left" ? -1 : 1}]
        set columns [dict get $passive_columns $side]
        set edge [expr {$segment_gap / 2.0 + 0.3}]
        set index 0
        while {$index < [llength $columns]} {
            set column [lindex $columns $index]
            set width 0
            foreach name $column {
                set width [expr {max($width, [dict get $passive_segments $name width])}]
            }
            # members sit against the outer edge of the column
            set members {}
            foreach name $column {
                set segment [dict get $passive_segments $name]
                set half [expr {[dict get $segment width] / 2.0}]
                lappend members [list $segment [expr {$sign * ($edge + $width - $half)}]]
            }
            if {[llength $column] > 1 && ![stack_fits $members]} {
                set columns [lreplace $columns $index $index {*}[lmap name $column {list $name}]]
                continue
            }
            foreach member $members {lappend placed [list {*}$member $side $side$index]}
            set edge [expr {$edge + $width + 1.0}]
            incr index
        }
    }
    return $placed
}

# PLAN

set row_count [llength $rows]
set top_channel $row_count
set row_placements {}
foreach row $rows {
    lappend row_placements [row_positions [row_segments $row] $segment_gap]
}

set passive_segments [dict create]
foreach side {left right} {
    foreach column [dict get $passive_columns $side] {
        foreach name $column {dict set passive_segments $name [passive_segment $name]}
    }
}
set passive_placements [passive_positions]

set drawn {}
foreach placements $row_placements {
    foreach item $placements {lappend drawn {*}[dict get [lindex $item 0] fingers]}
}
lappend drawn {*}[dict keys $passive_segments]
check_drawn $drawn

# pins relative to each row centre and to the passive base
set row_pins {}
for {set r 0} {$r < $row_count} {incr r} {
    set pins {}
    foreach item [lindex $row_placements $r] {
        lassign $item segment cx
        place_mos $segment $cx 0 $r
    }
    lappend row_pins $pins
}
set pins {}
foreach item $passive_placements {
    lassign $item segment cx side
    place_passive $segment $cx 0 $top_channel $side
}
lappend row_pins $pins
set planned [concat {*}$row_pins]

# spines of the nets in more than one band, beside the outermost pins
set core_left 1e9
set core_right -1e9
foreach pin $planned {
    set core_left [expr {min($core_left, [dict get $pin x])}]
    set core_right [expr {max($core_right, [dict get $pin x])}]
}
# The two halves are wired as mirror images. The first-stage outputs take the innermost
# spines, with the VSS spines outside them, and VSS tracks flank them where they overlap.
# The same order holds for spines from the centre out and for tracks in every channel:
# the Miller node zp and the outputs lie beside the first-stage outputs only across VSS,
# and the CMFB's gate line vcmfb lies between two low-impedance nets (IBIAS and VCM).
set mirror_pairs {{xp xn} {INP INN} {OUTP OUTN} {zp zn}}
set shield_net VSS
set net_order {xp VSS zp OUTP VDD IBIAS vcmfb VCM INP tail cref cms ctail lref zg pbias rep kick}
set spine_x [place_mirrored_spines $planned $core_left $core_right $net_order]
pack_mirrored_tracks $planned $top_channel $net_order

# y of every track, row and the passive base, bottom up
set track_y [dict create]
set first 0.0
set previous_top {}
set previous_well {}
set row_y {}
for {set r 0} {$r <= $row_count} {incr r} {
    set last [stack_tracks $r $first]
    set lowest [pin_extreme [lindex $row_pins $r] high min]
    if {$r == $row_count} {
        set passive_base [expr {$last + 0.9 - $lowest}]
        if {$previous_top ne {}} {set passive_base [expr {max($passive_base, $previous_top + 1.5)}]}
        break
    }
    set row [lindex $rows $r]
    set halfheight [largest [lindex $row_placements $r] halfheight]
    set cy [expr {$last + 0.6 - $lowest}]
    if {$previous_top ne {}} {
        set gap [expr {[dict get $row well] eq $previous_well ? $ring_gap_same : $ring_gap_well}]
        set cy [expr {max($cy, $previous_top + $gap + $halfheight + 0.085)}]
    }
    lappend row_y $cy
    set previous_top [expr {$cy + $halfheight + 0.085}]
    set previous_well [dict get $row well]
    set first [expr {$cy + [pin_extreme [lindex $row_pins $r] low max] + 0.6}]
}

# DEVICES

begin_drawing

for {set r 0} {$r < $row_count} {incr r} {
    set cy [lindex $row_y $r]
    foreach item [lindex $row_placements $r] {
        lassign $item segment cx
        place_mos $segment $cx $cy $r
    }
    if {[dict get [lindex $rows $r] well] eq "n"} {paint_row_well [lindex $row_placements $r] $cy}
}

# stacked passives start above the one below
set column_top [dict create]
foreach item $passive_placements {
    lassign $item segment cx side column
    set base $passive_base
    if {[dict exists $column_top $column]} {set base [expr {[dict get $column_top $column] + 0.6}]}
    place_passive $segment $cx $base $top_channel $side
    dict set column_top $column [expr {$base + [dict get $segment height]}]
}

# WIRING

draw_wiring

# PORTS

label_ports {INP INN OUTP OUTN VCM IBIAS VDD VSS}

write_and_check
