proc fail {message} {
    global cell_name
    puts stderr "$cell_name.tcl: ERROR: $message"
    exit 1
}

# NETLIST

proc spice_number {text} {
    set text [string tolower $text]
    if {[regexp {^([-+0-9.e]+)(u|um)?$} $text -> number]} {
        if {[string is double -strict $number]} {return $number}
    }
    fail "cannot read the value '$text'"
}

proc read_devices {path cell} {
    if {[catch {open $path r} handle]} {fail "cannot read the netlist $path"}
    set text [read $handle]
    close $handle
    regsub -all {\n\s*\+} $text " " text
    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line {;$}] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            continue
        }
        if {$key eq ".ends"} {
            if {$inside} break
            continue
        }
        if {!$inside || [string index $key 0] ne "x"} continue
        set nodes {}
        set values [dict create m 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> name value]} {
                dict set values [string tolower $name] [spice_number $value]
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        regsub {^sky130_fd_pr__} $model {} model
        set device [dict create nodes [lrange $nodes 0 end-1] model $model]
        foreach name {w l m} {
            if {![dict exists $values $name]} {fail "[lindex $words 0] has no $name"}
            dict set device $name [dict get $values $name]
        }
        if {abs([dict get $device m] - round([dict get $device m])) > 1e-9 || [dict get $device m] < 1} {
            fail "[lindex $words 0] has m=[dict get $device m]"
        }
        dict set device m [expr {int(round([dict get $device m]))}]
        dict set devices [lindex $words 0] $device
    }
    if {[dict size $devices] == 0} {fail "no devices of $cell found in $path"}
    return $devices
}

proc device {name {key {}}} {
    global devices
    if {![dict exists $devices $name]} {fail "the netlist has no $name"}
    if {$key eq {}} {return [dict get $devices $name]}
    return [dict get $devices $name $key]
}

# terminals by role
proc terminal {name role} {
    set nodes [device $name nodes]
    set model [device $name model]
    if {[string match *fet* $model]} {
        set index [lsearch {d g s b} $role]
    } else {
        set index [lsearch {0 1 b} $role]
    }
    if {$index < 0 || $index >= [llength $nodes]} {fail "$name has no terminal $role"}
    return [lindex $nodes $index]
}

# GEOMETRY

# the plan pass only records pins; the draw pass paints
set drawing 0

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1,$x2)}]]um [on_grid [expr {min($y1,$y2)}]]um \
        [on_grid [expr {max($x1,$x2)}]]um [on_grid [expr {max($y1,$y2)}]]um
}

proc paint_rect {layer x1 y1 x2 y2} {
    global drawing
    if {!$drawing} return
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc centred_box {x y width height} {
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    set_box [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc via_at {kind x y {height {}}} {
    global drawing
    if {!$drawing} return
    set size [dict get {1 0.26 2 0.28 3 0.32} $kind]
    if {$height eq {}} {set height $size}
    centred_box $x $y $size $height
    sky130::via${kind}_draw
}

# the generator puts the FIXED_BBOX corner of the new cell on the box corner
proc generate {generator instance params llx lly width height} {
    global drawing
    if {!$drawing} return
    box values [on_grid $llx]um [on_grid $lly]um [on_grid $llx]um [on_grid $lly]um
    magic::gencell sky130::$generator $instance {*}$params
    set cell [instance list celldef $instance]
    if {$cell eq ""} {fail "the generator drew no $instance"}
    set bbox [cellname list property $cell FIXED_BBOX]
    if {[llength $bbox] != 4} {fail "$instance ($cell) has no FIXED_BBOX"}
    lassign $bbox x1 y1 x2 y2
    set drawn_width [expr {($x2 - $x1) * 0.005}]
    set drawn_height [expr {($y2 - $y1) * 0.005}]
    if {abs($drawn_width - $width) > 0.006 || abs($drawn_height - $height) > 0.006} {
        fail "$instance is [format %.3f $drawn_width] x [format %.3f $drawn_height] um,\
            expected [format %.3f $width] x [format %.3f $height]"
    }
}

# PINS

set track_pitch 0.65
set track_width 0.34
set spine_pitch 0.5
set spine_width 0.3
set pins {}

# a pin is an m2 stub from (x, y) up (band low) or down (band high) to a track of its net
proc add_pin {channel band net x y} {
    global pins
    lappend pins [dict create channel $channel band $band net $net x $x y $y]
}

# MOS SEGMENTS

# offsets of the kit generator with topc 1, botc 0, guard 1
set mos_shape [dict create \
    nfet_01v8 {centre -0.155 polycont 0.275 ring 0.63} \
    pfet_01v8 {centre -0.18 polycont 0.32 ring 0.655}]

proc mos_segment {name fingers} {
    global mos_shape
    set first [lindex $fingers 0]
    set model [device $first model]
    foreach finger $fingers {
        foreach key {model w l} {
            if {[device $finger $key] != [device $first $key]} {
                fail "$name mixes devices of different $key"
            }
        }
    }
    if {![dict exists $mos_shape $model]} {fail "$first has the unsupported model $model"}
    set w [device $first w]
    set l [device $first l]
    set nf [llength $fingers]
    set pitch [expr {$l + 0.29}]
    set shape [dict get $mos_shape $model]

    # column nets: even columns are sources, odd columns drains
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        set role [expr {$j % 2 == 0 ? "s" : "d"}]
        set nets {}
        foreach i [list [expr {$j - 1}] $j] {
            if {$i >= 0 && $i < $nf} {lappend nets [terminal [lindex $fingers $i] $role]}
        }
        if {[llength [lsort -unique $nets]] != 1} {
            fail "$name puts [join $nets { and }] on one diffusion column"
        }
        lappend columns [lindex $nets 0]
    }
    set bulk [lsort -unique [lmap finger $fingers {terminal $finger b}]]
    if {[llength $bulk] != 1} {fail "$name has several bulk nets"}

    return [dict create name $name kind mos model $model w $w l $l nf $nf \
        pitch $pitch fingers $fingers columns $columns bulk [lindex $bulk 0] \
        halfwidth [expr {$nf * $pitch / 2.0 + 0.57}] \
        halfheight [expr {$w / 2.0 + [dict get $shape ring]}] \
        diffcentre [dict get $shape centre] polycont [dict get $shape polycont]]
}

proc place_mos {segment cx cy row} {
    dict with segment {
        set params [sky130::sky130_fd_pr__${model}_defaults]
        foreach {key value} [list w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 viagb 100] {
            dict set params $key $value
        }
        generate sky130_fd_pr__$model $name $params [expr {$cx - $halfwidth}] \
            [expr {$cy - $halfheight}] [expr {2 * $halfwidth}] [expr {2 * $halfheight}]

        set diff_top [expr {$cy + $diffcentre + $w / 2.0}]
        set diff_bottom [expr {$diff_top - $w}]
        set pad_y [expr {$diff_top + $polycont}]

        # gates up
        for {set i 0} {$i < $nf} {incr i} {
            set x [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]
            via_at 1 $x [expr {$pad_y + 0.015}]
            add_pin [expr {$row + 1}] low [terminal [lindex $fingers $i] g] $x $pad_y
        }

        # A narrow device gets a via of the least height, centred on its diffusion.
        set via_bottom [expr {$diff_bottom + 0.06}]
        set via_top [expr {$diff_top - 0.3}]
        if {$via_top - $via_bottom < 0.26} {
            set via_bottom [expr {($diff_bottom + $diff_top) / 2.0 - 0.13}]
            set via_top [expr {$via_bottom + 0.26}]
        }

        # sources and drains down
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
            via_at 1 $x [expr {($via_bottom + $via_top) / 2.0}] [expr {$via_top - $via_bottom}]
            add_pin $row high [lindex $columns $j] $x $via_top
        }

        # guard ring down
        set x [expr {$cx - $halfwidth + 0.13}]
        via_at 1 $x [expr {$cy - $halfheight}]
        add_pin $row high $bulk $x [expr {$cy - $halfheight}]
    }
}

# PASSIVES

proc resistor_segment {name} {
    set w [device $name w]
    set l [device $name l]
    set model [device $name model]
    if {$model ne "res_xhigh_po"} {fail "$name has the unsupported model $model"}
    if {[device $name m] != 1} {fail "$name has m=[device $name m]; draw it as separate resistors"}
    set generator sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]]
    if {[info commands sky130::${generator}_draw] eq ""} {
        fail "$name has w=$w, which is not one of the xhigh_po widths"
    }
    set params [sky130::${generator}_defaults]
    foreach {key value} [list w $w l $l nx 1 guard 1 viagb 100] {dict set params $key $value}
    set halfwidth [expr {$w / 2.0 + 0.565}]
    set halfheight [expr {$l / 2.0 + 2.645}]
    return [dict create name $name device $name kind res generator $generator params $params \
        units [list $name] halfwidth $halfwidth halfheight $halfheight \
        width [expr {2 * $halfwidth + 0.17}] height [expr {2 * $halfheight + 0.185}]]
}

proc place_resistor {segment cx base row side} {
    dict with segment {
        set cy [expr {$base + $halfheight + 0.1}]
        generate $generator $name $params [expr {$cx - $halfwidth}] [expr {$cy - $halfheight}] \
            [expr {2 * $halfwidth}] [expr {2 * $halfheight}]
        set pad [expr {$halfheight - 1.645}]

        # terminal pads
        via_at 1 $cx [expr {$cy - $pad}]
        add_pin $row high [terminal $device 1] $cx [expr {$cy - $pad}]
        via_at 1 $cx [expr {$cy + $pad}]
        set x [expr {$cx + ([mirrored] && $side eq "left" ? -0.6 : 0.6)}]
        if {$x > $cx} {
            paint_rect m2 [expr {$cx - 0.13}] [expr {$cy + $pad - 0.14}] [expr {$x + 0.14}] [expr {$cy + $pad + 0.14}]
        } else {
            paint_rect m2 [expr {$x - 0.14}] [expr {$cy + $pad - 0.14}] [expr {$cx + 0.13}] [expr {$cy + $pad + 0.14}]
        }
        add_pin $row high [terminal $device 0] $x [expr {$cy + $pad}]

        # guard ring, on the far side from the stub
        set x [expr {$cx - $halfwidth + 0.13}]
        if {[mirrored] && $side eq "left"} {set x [expr {$cx + $halfwidth - 0.13}]}
        via_at 1 $x [expr {$cy - $halfheight}]
        add_pin $row high [terminal $device b] $x [expr {$cy - $halfheight}]
    }
}

# a capacitor of m=1, or one unit of a capacitor with m units
proc capacitor_segment {name {unit {}}} {
    set model [device $name model]
    if {$model ne "cap_mim_m3_1"} {fail "$name has the unsupported model $model"}
    if {$unit eq {}} {
        if {[device $name m] != 1} {fail "$name has m=[device $name m]; draw it as separate capacitors"}
        set instance $name
    } elseif {$unit < 1 || $unit > [device $name m]} {
        fail "$name has no unit $unit"
    } else {
        set instance ${name}_$unit
    }
    set w [device $name w]
    set l [device $name l]
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    foreach {key value} [list w $w l $l nx 1 ny 1] {dict set params $key $value}
    return [dict create name $instance device $name kind cap params $params w $w l $l \
        units [list $name] halfwidth [expr {($w + 1.69) / 2.0}] width [expr {$w + 1.86}] \
        height [expr {$l + 2.9}]]
}

# Taps sit on the side facing the centre line, away from the generator's bottom-plate
# via column. The top-plate landing on metal3 keeps 1.34 um from capm (capm.11).
proc place_capacitor {segment cx base row side} {
    dict with segment {
        set cy [expr {$base + 2.7 + $l / 2.0}]
        generate sky130_fd_pr__cap_mim_m3_1 $name $params [expr {$cx - $w / 2.0 - 0.93}] \
            [expr {$cy - $l / 2.0 - 0.2}] [expr {$w + 0.4}] [expr {$l + 0.4}]

        # capm spans cx-w/2-0.73 .. cx+w/2-0.73
        if {$side eq "left"} {
            set top_x [expr {$cx + $w / 2.0 - 0.73 - 1.5}]
            set bottom_x [expr {$top_x - 2.0}]
        } elseif {[mirrored]} {
            set top_x [expr {$cx - $w / 2.0 + 0.73 + 1.5}]
            set bottom_x [expr {$top_x + 2.0}]
        } else {
            set top_x [expr {$cx - $w / 2.0 - 0.73 + 1.5}]
            set bottom_x [expr {$top_x + 2.0}]
        }
        set edge [expr {$cy - $l / 2.0}]
        set via3_y [expr {$edge - 1.7}]
        set stub_y [expr {$edge - 2.3}]

        # top plate
        paint_rect m4 [expr {$top_x - 0.5}] [expr {$edge + 1.0}] [expr {$top_x + 0.5}] [expr {$via3_y - 0.3}]
        via_at 3 $top_x $via3_y
        paint_rect m3 [expr {$top_x - 0.21}] [expr {$via3_y + 0.16}] [expr {$top_x + 0.21}] [expr {$stub_y - 0.165}]
        via_at 2 $top_x $stub_y
        add_pin $row high [terminal $device 0] $top_x $stub_y

        # bottom plate
        paint_rect m3 [expr {$bottom_x - 0.3}] [expr {$edge - 0.1}] [expr {$bottom_x + 0.3}] [expr {$stub_y - 0.165}]
        via_at 2 $bottom_x $stub_y
        add_pin $row high [terminal $device 1] $bottom_x $stub_y
    }
}

proc place_passive {segment cx base row side} {
    if {[dict get $segment kind] eq "cap"} {
        place_capacitor $segment $cx $base $row $side
    } else {
        place_resistor $segment $cx $base $row $side
    }
}

# FLOORPLAN

# x = 0 is the centre line
proc row_positions {parts gap} {
    lassign $parts left centre right
    set placed {}
    set edge_left [expr {-$gap / 2.0}]
    set edge_right [expr {$gap / 2.0}]
    if {[llength $centre]} {
        set segment [lindex $centre 0]
        set half [dict get $segment halfwidth]
        lappend placed [list $segment 0.0]
        set edge_left [expr {-$half - 0.085 - $gap}]
        set edge_right [expr {$half + 0.085 + $gap}]
    }
    foreach segment $left {
        set half [dict get $segment halfwidth]
        lappend placed [list $segment [expr {$edge_left - 0.085 - $half}]]
        set edge_left [expr {$edge_left - 2 * $half - 0.17 - $gap}]
    }
    foreach segment $right {
        set half [dict get $segment halfwidth]
        lappend placed [list $segment [expr {$edge_right + 0.085 + $half}]]
        set edge_right [expr {$edge_right + 2 * $half + 0.17 + $gap}]
    }
    return $placed
}

# CHANNELS

# pack the tracks of one band: nets whose spans do not overlap share a line
proc pack_band {spans} {
    set slots {}
    set result [dict create]
    foreach item [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $item net x1 x2
        set chosen -1
        for {set k 0} {$k < [llength $slots]} {incr k} {
            set free 1
            foreach other [lindex $slots $k] {
                lassign $other o1 o2
                if {$x1 < $o2 + 1.4 && $x2 > $o1 - 1.4} {set free 0; break}
            }
            if {$free} {set chosen $k; break}
        }
        if {$chosen < 0} {
            lappend slots [list [list $x1 $x2]]
            set chosen [expr {[llength $slots] - 1}]
        } else {
            lset slots $chosen [concat [lindex $slots $chosen] [list [list $x1 $x2]]]
        }
        dict set result $net $chosen
    }
    return [list [llength $slots] $result]
}

proc pin_extreme {pins band function} {
    set result {}
    foreach pin $pins {
        if {[dict get $pin band] ne $band} continue
        set y [dict get $pin y]
        if {$result eq {}} {
            set result $y
        } elseif {$function eq "min"} {
            set result [expr {min($result, $y)}]
        } else {
            set result [expr {max($result, $y)}]
        }
    }
    return $result
}

# largest value of key over the segments of a row
proc largest {placements key} {
    set result 0
    foreach item $placements {set result [expr {max($result, [dict get [lindex $item 0] $key])}]}
    return $result
}

# y of the tracks of one channel from first up, low band below high band; gives the last
proc stack_tracks {channel first} {
    global track_y band_slots track_pitch
    set low [dict get $band_slots "$channel,low"]
    set high [dict get $band_slots "$channel,high"]
    for {set k 0} {$k < $low} {incr k} {
        dict set track_y "$channel,low,$k" [expr {$first + $k * $track_pitch}]
    }
    for {set k 0} {$k < $high} {incr k} {
        dict set track_y "$channel,high,$k" [expr {$first + ($low + $k) * $track_pitch}]
    }
    return [expr {$first + ($low + $high - 1) * $track_pitch}]
}

# PLAN

# every device drawn exactly as often as the netlist says
proc check_drawn {drawn} {
    global devices
    foreach name [dict keys $devices] {
        if {[lsearch -exact $drawn $name] < 0} {fail "the floorplan has no place for $name"}
    }
    foreach name [lsort -unique $drawn] {
        set have [llength [lsearch -all -exact $drawn $name]]
        if {$have != [device $name m]} {fail "$name is drawn $have times, the netlist has m=[device $name m]"}
    }
}

# the bands that each net has pins in
proc bands_of {planned} {
    set band_seen [dict create]
    foreach pin $planned {
        dict set band_seen [dict get $pin net] "[dict get $pin channel],[dict get $pin band]" 1
    }
    return $band_seen
}

# nets in more than one band get a vertical spine beside the core, the right_nets on its right
proc place_spines {planned core_left core_right right_nets} {
    global spine_pitch
    set band_seen [bands_of $planned]
    set spine_x [dict create]
    set next_left [expr {$core_left - 1.0}]
    set next_right [expr {$core_right + 1.0}]
    foreach net [lsort [dict keys $band_seen]] {
        if {[dict size [dict get $band_seen $net]] < 2} continue
        if {$net in $right_nets} {
            dict set spine_x $net $next_right
            set next_right [expr {$next_right + $spine_pitch}]
        } else {
            dict set spine_x $net $next_left
            set next_left [expr {$next_left - $spine_pitch}]
        }
    }
    return $spine_x
}

# span of each net's pins in one channel band, out to its spines
proc band_spans {planned channel band} {
    global spine_x
    set spans [dict create]
    foreach pin $planned {
        if {[dict get $pin channel] != $channel || [dict get $pin band] ne $band} continue
        set net [dict get $pin net]
        set x [dict get $pin x]
        if {![dict exists $spans $net]} {dict set spans $net [list $x $x]}
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
    dict for {net span} $spans {
        if {![dict exists $spine_x $net]} continue
        lassign $span x1 x2
        foreach xs [dict get $spine_x $net] {
            set x1 [expr {min($x1, $xs)}]
            set x2 [expr {max($x2, $xs)}]
        }
        dict set spans $net [list $x1 $x2]
    }
    return $spans
}

# MIRRORED WIRING

# Pairs {left right} of nets that are wired as mirror images about x = 0; every other net
# gets a spine on each side and tracks that reach both. Overlapping tracks of a pair sit
# between two tracks of the shield net.
set mirror_pairs {}
set shield_net {}

proc mirrored {} {
    global mirror_pairs
    return [expr {[llength $mirror_pairs] > 0}]
}

proc mirror_side {net} {
    global mirror_pairs
    foreach pair $mirror_pairs {
        if {$net eq [lindex $pair 0]} {return left}
        if {$net eq [lindex $pair 1]} {return right}
    }
    return common
}

proc partner {net} {
    global mirror_pairs
    foreach pair $mirror_pairs {
        if {$net eq [lindex $pair 0]} {return [lindex $pair 1]}
        if {$net eq [lindex $pair 1]} {return [lindex $pair 0]}
    }
    fail "$net has no mirror partner"
}

# the nets of first that are in nets, in that order, then the others alphabetically
proc in_order {nets first} {
    set ordered {}
    foreach net $first {
        if {$net in $nets} {lappend ordered $net}
    }
    foreach net [lsort $nets] {
        if {$net ni $ordered} {lappend ordered $net}
    }
    return $ordered
}

# spines of the nets in more than one band, the nets of first innermost in that order
proc place_mirrored_spines {planned core_left core_right first} {
    global spine_pitch
    set band_seen [bands_of $planned]
    set edge [expr {max(-$core_left, $core_right) + 1.0}]
    set nets {}
    foreach net [lsort [dict keys $band_seen]] {
        if {[dict size [dict get $band_seen $net]] < 2} continue
        set side [mirror_side $net]
        set other [expr {$side eq "common" ? $net : [partner $net]}]
        if {![dict exists $band_seen $other] || [dict size [dict get $band_seen $other]] < 2} {
            fail "$net needs a spine and its partner $other does not"
        }
        if {$side ne "right"} {lappend nets $net}
    }
    set ordered [in_order $nets $first]
    set spine_x [dict create]
    set offset $edge
    foreach net $ordered {
        if {[mirror_side $net] eq "left"} {
            dict set spine_x $net [list [expr {-$offset}]]
            dict set spine_x [partner $net] [list $offset]
        } else {
            dict set spine_x $net [list [expr {-$offset}] $offset]
        }
        set offset [expr {$offset + $spine_pitch}]
    }
    return $spine_x
}

# mirrored track spans, one item per slot: a net of both sides, a pair side by side, or
# a pair that overlaps, between two shield tracks; the nets of first take the lowest slots
# in that order
proc pack_mirrored_tracks {planned top_channel {first {}}} {
    global spine_x track_slot band_slots track_spans shield_net
    set track_slot [dict create]
    set band_slots [dict create]
    set track_spans [dict create]
    if {$shield_net eq {} || ![dict exists $spine_x $shield_net]} {
        fail "the shield net '$shield_net' has no spines"
    }
    set shield_xs [dict get $spine_x $shield_net]
    set shield_span [list [tcl::mathfunc::min {*}$shield_xs] [tcl::mathfunc::max {*}$shield_xs]]
    for {set c 0} {$c <= $top_channel} {incr c} {
        foreach band {low high} {
            set spans [band_spans $planned $c $band]

            set entries {}
            set slot 0
            set after_block 0
            foreach net [in_order [dict keys $spans] $first] {
                set side [mirror_side $net]
                if {$side eq "right"} {
                    if {![dict exists $spans [partner $net]]} {
                        fail "channel $c holds $net but not [partner $net]"
                    }
                    continue
                }
                lassign [dict get $spans $net] x1 x2
                if {$side eq "common"} {
                    set reach [expr {max(-$x1, $x2)}]
                    lappend entries [list $net [expr {-$reach}] $reach $slot]
                    dict set track_slot "$c,$band,$net" $slot
                    incr slot
                    set after_block 0
                    continue
                }
                set other [partner $net]
                if {![dict exists $spans $other]} {fail "channel $c holds $net but not $other"}
                lassign [dict get $spans $other] o1 o2
                set x1 [expr {min($x1, -$o2)}]
                set x2 [expr {max($x2, -$o1)}]
                if {$x2 < -0.7} {
                    lappend entries [list $net $x1 $x2 $slot] [list $other [expr {-$x2}] [expr {-$x1}] $slot]
                    dict set track_slot "$c,$band,$net" $slot
                    dict set track_slot "$c,$band,$other" $slot
                    incr slot
                    set after_block 0
                    continue
                }
                if {!$after_block} {
                    lappend entries [list $shield_net {*}$shield_span $slot]
                    incr slot
                }
                # The outer track's stubs are one pitch longer, so the order alternates
                # from channel to channel.
                set order [list [list $net $x1 $x2] [list $other [expr {-$x2}] [expr {-$x1}]]]
                if {$c % 2} {set order [lreverse $order]}
                foreach item $order {
                    lappend entries [list {*}$item $slot]
                    dict set track_slot "$c,$band,[lindex $item 0]" $slot
                    incr slot
                }
                lappend entries [list $shield_net {*}$shield_span $slot]
                incr slot
                set after_block 1
            }
            dict set band_slots "$c,$band" $slot
            dict set track_spans "$c,$band" $entries
        }
    }
}

# track spans, packed per channel band
proc pack_tracks {planned top_channel} {
    global spine_x track_slot band_slots track_spans
    set track_slot [dict create]
    set band_slots [dict create]
    set track_spans [dict create]
    for {set c 0} {$c <= $top_channel} {incr c} {
        foreach band {low high} {
            set spans_list {}
            dict for {net span} [band_spans $planned $c $band] {
                lappend spans_list [list $net {*}$span]
            }
            lassign [pack_band $spans_list] count slots
            dict set band_slots "$c,$band" $count
            dict set track_spans "$c,$band" [lmap item $spans_list {
                list {*}$item [dict get $slots [lindex $item 0]]
            }]
            dict for {net slot} $slots {dict set track_slot "$c,$band,$net" $slot}
        }
    }
}

# DRAWING

proc begin_drawing {} {
    global cell_name drawing pins
    cellname create $cell_name
    load $cell_name
    box values 0 0 0 0
    set drawing 1
    set pins {}
}

# one well over a p-channel row
proc paint_row_well {placements cy} {
    set x1 1e9
    set x2 -1e9
    foreach item $placements {
        lassign $item segment cx
        set half [dict get $segment halfwidth]
        set x1 [expr {min($x1, $cx - $half)}]
        set x2 [expr {max($x2, $cx + $half)}]
    }
    set halfheight [largest $placements halfheight]
    paint_rect nwell [expr {$x1 - 0.265}] [expr {$cy - $halfheight - 0.265}] \
        [expr {$x2 + 0.265}] [expr {$cy + $halfheight + 0.265}]
}

proc draw_wiring {} {
    global pins track_y track_slot track_spans spine_x spine_range net_tracks track_width spine_width

    # stubs to their tracks
    foreach pin $pins {
        dict with pin {
            set ty [dict get $track_y "$channel,$band,[dict get $track_slot "$channel,$band,$net"]"]
            if {$band eq "low"} {
                if {$ty < $y + 0.3} {fail "the track of $net in channel $channel lies below its pin"}
                paint_rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$ty + 0.19}]
            } else {
                if {$ty > $y - 0.3} {fail "the track of $net in channel $channel lies above its pin"}
                paint_rect m2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] [expr {$ty - 0.19}]
            }
            via_at 2 $x $ty
        }
    }

    # tracks
    set spine_range [dict create]
    set net_tracks [dict create]
    dict for {key spans_list} $track_spans {
        lassign [split $key ,] channel band
        foreach item $spans_list {
            lassign $item net x1 x2 slot
            set ty [dict get $track_y "$channel,$band,$slot"]
            set stretch [expr {max(0.25, (1.0 - ($x2 - $x1)) / 2.0)}]
            paint_rect m3 [expr {$x1 - $stretch}] [expr {$ty - $track_width / 2.0}] \
                [expr {$x2 + $stretch}] [expr {$ty + $track_width / 2.0}]
            if {[dict exists $spine_x $net]} {
                foreach xs [dict get $spine_x $net] {
                    if {$xs < $x1 - 0.01 || $xs > $x2 + 0.01} continue
                    via_at 2 $xs $ty
                    set key [list $net $xs]
                    if {![dict exists $spine_range $key]} {dict set spine_range $key [list $ty $ty]}
                    lassign [dict get $spine_range $key] y1 y2
                    dict set spine_range $key [list [expr {min($y1, $ty)}] [expr {max($y2, $ty)}]]
                }
            }
            dict lappend net_tracks $net [list $x1 $ty]
        }
    }

    # spines
    dict for {key range} $spine_range {
        lassign $range y1 y2
        set xs [lindex $key 1]
        paint_rect m2 [expr {$xs - $spine_width / 2.0}] [expr {$y1 - 0.2}] \
            [expr {$xs + $spine_width / 2.0}] [expr {$y2 + 0.2}]
    }
}

proc label_ports {nets} {
    global spine_range spine_x net_tracks
    foreach net $nets {
        set key {}
        if {[dict exists $spine_x $net]} {set key [list $net [lindex [dict get $spine_x $net] 0]]}
        if {$key ne {} && [dict exists $spine_range $key]} {
            lassign [dict get $spine_range $key] y1 y2
            centred_box [lindex $key 1] [expr {$y2 - 0.05}] 0.28 0.28
            label $net center metal2
        } elseif {[dict exists $net_tracks $net]} {
            lassign [lindex [dict get $net_tracks $net] 0] x1 ty
            centred_box [expr {$x1 + 0.05}] $ty 0.3 0.3
            label $net center metal3
        } else {
            fail "the port $net has no wire"
        }
        port make
    }
}

# CHECK AND WRITE

proc write_and_check {{note {}}} {
    global cell_name gds_file
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "$cell_name: [format %.2f [expr {($x2 - $x1) * 0.005}]] x [format %.2f [expr {($y2 - $y1) * 0.005}]] um$note"

    # before the full DRC, which leaves its own output style loaded
    file mkdir [file dirname $gds_file]
    gds write $gds_file
    puts "$cell_name: wrote $gds_file"

    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell_name: $errors Magic DRC errors"
    foreach {why boxes} [drc listall why] {
        set where [lmap b [lrange $boxes 0 2] {lmap v $b {format %.3f [expr {$v * 0.005}]}}]
        puts "  [llength $boxes] x $why: [join $where {, }]"
    }
    if {$errors > 0} {fail "$errors Magic DRC errors in $gds_file"}

    quit -noprompt
}

# CELL

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist_file [file join $root cells $cell_name.spice]
set gds_file [file join $root build gds $cell_name.gds]
file delete $gds_file
set devices [read_devices $netlist_file $cell_name]
