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

# common-centroid order of drain-sharing units, mirrored about the centre
proc centroid_order {count_a count_b} {
    set total [expr {$count_a + $count_b}]
    set order [lrepeat $total {}]
    set left 0
    set right [expr {$total - 1}]
    set next A
    array set remaining [list A $count_a B $count_b]
    while {$left < $right} {
        set other [expr {$next eq "A" ? "B" : "A"}]
        if {$remaining($next) >= 2} {
            set letter $next
        } elseif {$remaining($other) >= 2} {
            set letter $other
        } else {
            break
        }
        lset order $left $letter
        lset order $right $letter
        incr remaining($letter) -2
        incr left
        incr right -1
        set next [expr {$letter eq "A" ? "B" : "A"}]
    }
    foreach letter {A B} {
        while {$remaining($letter) > 0} {
            lset order $left $letter
            incr left
            incr remaining($letter) -1
        }
    }
    return $order
}

# PASSIVES

proc passive_segment {name} {
    if {[string match cap* [device $name model]]} {return [capacitor_segment $name]}
    return [resistor_segment $name]
}

# FLOORPLAN

# Rows from the bottom. Left items run outward from the centre line, right items likewise.
set rows [list \
    [dict create well p left {{XM6A 1 3} {XMB 1 1}} centre {} right {{XM6B 1 3} {XMSB 1 1} {XMSD 1 1}}] \
    [dict create well p left {{XM6A 2 3} {XMC0 1 2} {XMPA 1 1}} centre {} right {{XM6B 2 3} {XMC0 2 2} {XMPB 1 1}}] \
    [dict create well p left {{XM6A 3 3}} centre {PAIR 1 2} right {{XM6B 3 3}}] \
    [dict create well p left {{XMC1 1 1} {XM0 1 2}} centre {PAIR 2 2} right {{XMC2 1 1} {XM0 2 2}}] \
    [dict create well n left {{XM5A 1 1} {XM3A 1 1} {XMC3 1 1} {XMSP 1 1}} centre {} \
        right {{XM5B 1 1} {XM3B 1 1} {XMC4 1 1} {XMSU 1 1}}]]

# passive columns from the centre line outward, each listed from the bottom up
set passive_columns [dict create \
    left {{XRZA XCSA} {XRSA} {XCCA}} \
    right {{XRZB XCSB} {XRSB} {XCCB}}]
set segment_gap 0.6
set ring_gap_same 0.8
set ring_gap_well 1.6

proc piece {spec} {
    lassign $spec name index count
    if {$name eq "PAIR"} {
        foreach side {A B} {
            set units [expr {[device XM1$side m] / 2}]
            set share($side) [split_count $units $count [expr {$side eq "A" ? $index : $count + 1 - $index}]]
        }
        # alternate rows run mirrored, so an odd unit count still balances over two rows
        set order [centroid_order $share(A) $share(B)]
        if {$index % 2 == 0} {set order [lreverse $order]}
        set fingers {}
        foreach letter $order {lappend fingers XM1$letter XM1$letter}
        if {[llength $fingers] == 0} {return {}}
        return [list [mos_segment PAIR_$index $fingers]]
    }
    set count_here [split_count [device $name m] $count $index]
    if {$count_here == 0} {return {}}
    return [list [mos_segment ${name}_$index [lrepeat $count_here $name]]]
}

# an odd input-pair finger of each side is drawn apart, beside the first pair row
proc odd_pair_fingers {} {
    set result {}
    foreach name {XM1A XM1B} {
        if {[device $name m] % 2} {lappend result [mos_segment ${name}_odd [list $name]]}
    }
    return $result
}

proc row_segments {row} {
    set left {}
    foreach spec [dict get $row left] {lappend left {*}[piece $spec]}
    set right {}
    foreach spec [dict get $row right] {lappend right {*}[piece $spec]}
    set centre {}
    if {[dict get $row centre] ne {}} {
        set centre [piece [dict get $row centre]]
        if {[lindex [dict get $row centre] 1] == 1} {
            set odd [odd_pair_fingers]
            if {[llength $odd] == 2} {
                set left [linsert $left 0 [lindex $odd 0]]
                set right [linsert $right 0 [lindex $odd 1]]
            }
        }
    }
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
set spine_x [place_spines $planned $core_left $core_right {xn OUTN zn INN}]
pack_tracks $planned $top_channel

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
