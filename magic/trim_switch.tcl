# Magic ends a failed script with status 0, so the body runs once more under catch.
if {![info exists trim_switch_body]} {
    set trim_switch_body 1
    if {[catch {source [info script]} message]} {
        puts stderr "trim_switch.tcl: ERROR: $message\n$errorInfo"
        exit 1
    }
    return
}

set cell_name trim_switch
source [file join [file dirname [file normalize [info script]]] layout_common.tcl]

# The wiring below is drawn for this circuit only, so the netlist must still be it.
set circuit [dict create \
    XMIP {pfet_01v8 {enb EN VDD VDD}} \
    XMIN {nfet_01v8 {enb EN VSS VSS}} \
    XMN {nfet_01v8_lvt {A EN B VSS}} \
    XMP {pfet_01v8_lvt {A enb B VDD}}]
if {[lsort [dict keys $devices]] ne [lsort [dict keys $circuit]]} {
    fail "the netlist has [lsort [dict keys $devices]], the layout draws [lsort [dict keys $circuit]]"
}
dict for {name expected} $circuit {
    lassign $expected model nodes
    if {[device $name model] ne $model} {fail "$name is a [device $name model], the layout draws a $model"}
    if {[device $name nodes] ne $nodes} {fail "$name connects [device $name nodes], the layout draws $nodes"}
    if {[device $name m] != 1} {fail "$name has m=[device $name m]; the layout draws one of each"}
}

# MOS SHAPES

# With guard 0 the generator puts the lower-left corner of the drawn shapes on the box
# corner. An n-channel device has its gate pad above the channel, a p-channel one below,
# and the p-channel well reaches 0.18 um beside, 0.5 um below and 0.31 um above the diffusion.
set pad_offset [dict create n 0.275 p -0.32]

proc diffusion_width {name} {
    return [expr {[device $name l] + 0.58}]
}

proc pad_width {name} {
    return [expr {max([device $name l], 0.33)}]
}

proc draw_mos {name cx bottom} {
    set model [device $name model]
    set w [device $name w]
    set l [device $name l]
    set half [expr {[diffusion_width $name] / 2.0}]
    if {[string match n* $model]} {
        set shape [list [expr {$cx - $half}] [expr {$bottom - 0.13}] [expr {$cx + $half}] [expr {$bottom + $w + 0.44}]]
        set pads {topc 1 botc 0}
    } else {
        set shape [list [expr {$cx - $half - 0.18}] [expr {$bottom - 0.5}] [expr {$cx + $half + 0.18}] [expr {$bottom + $w + 0.31}]]
        set pads {topc 0 botc 1}
    }
    set params [sky130::sky130_fd_pr__${model}_defaults]
    foreach {key value} [list w $w l $l nf 1 m 1 guard 0 {*}$pads] {dict set params $key $value}

    lassign $shape x1 y1 x2 y2
    set_box $x1 $y1 $x1 $y1
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    if {[instance list celldef $name] eq ""} {fail "the generator drew no $name"}
    select clear
    select cell $name
    set drawn [lmap value [select bbox] {format %.3f [expr {$value * 0.005}]}]
    select clear
    foreach value $drawn expected $shape {
        if {abs($value - $expected) > 0.003} {
            fail "$name covers $drawn um, expected [lmap v $shape {on_grid $v}]"
        }
    }
}

# FLOORPLAN

# Diffusion keeps 0.32 um from the sides, so the implants of neighbouring copies stay 0.38 um apart.
set margin 0.32
set rail_width 0.44
set difftap_space 0.27
set m1_space 0.14
set wire_width 0.17

# inverter on the left, transmission gate on the right
set inverter_width [expr {max([diffusion_width XMIN], [diffusion_width XMIP])}]
set inverter_x [expr {$margin + $inverter_width / 2.0}]
set pad_right [expr {$inverter_x + max([pad_width XMIN], [pad_width XMIP]) / 2.0 - 0.02}]
set enb_left [expr {$pad_right + $m1_space}]
set enb_right [expr {$enb_left + $wire_width}]
set gate_width [expr {max([diffusion_width XMN], [diffusion_width XMP])}]
set gate_left [expr {max($inverter_x + $inverter_width / 2.0 + $difftap_space, $enb_right + $m1_space - 0.015)}]
set gate_x [expr {$gate_left + $gate_width / 2.0}]
set width [expr {$gate_left + $gate_width + $margin}]
set a_x [expr {$gate_left + 0.145}]
set b_x [expr {$gate_left + $gate_width - 0.145}]

# The gate pads of XMN and XMP face each other on different nets, 0.21 um of poly apart.
set ptap_y 0.24
set nmos_top [expr {$ptap_y + 0.085 + $difftap_space + max([device XMIN w], [device XMN w])}]
set pmos_bottom [expr {$nmos_top + 0.44 + 0.485 + 0.215}]
set pmos_top [expr {$pmos_bottom + max([device XMIP w], [device XMP w])}]
set height [expr {$pmos_top + $difftap_space + 0.355}]
set ntap_y [expr {$height - 0.27}]
set npad_y [expr {$nmos_top + [dict get $pad_offset n]}]
set ppad_y [expr {$pmos_bottom + [dict get $pad_offset p]}]

# DEVICES

begin_drawing

draw_mos XMIN $inverter_x [expr {$nmos_top - [device XMIN w]}]
draw_mos XMIP $inverter_x $pmos_bottom
draw_mos XMN $gate_x [expr {$nmos_top - [device XMN w]}]
draw_mos XMP $gate_x $pmos_bottom

# TAPS AND WELL

proc tap_strip {contact diffusion y} {
    global width
    set_box 0.12 [expr {$y - 0.085}] [expr {$width - 0.12}] [expr {$y + 0.085}]
    paint $contact
    set_box 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
    paint locali
    paint $diffusion
    set_box 0.2 [expr {$y - 0.085}] [expr {$width - 0.2}] [expr {$y + 0.085}]
    sky130::mcon_draw
}

tap_strip psc psd $ptap_y
tap_strip nsc nsd $ntap_y

# The well overhangs the sides to enclose the tap, and merges with that of the next copy.
paint_rect nwell -0.18 [expr {$pmos_bottom - 0.5}] [expr {$width + 0.18}] $height

# RAILS

paint_rect metal1 0 0 $width $rail_width
paint_rect metal1 0 [expr {$height - $rail_width}] $width $height

# inverter sources on the left edge of each diffusion
set source_x [expr {$inverter_x - $inverter_width / 2.0 + 0.03}]
paint_rect metal1 $source_x $rail_width [expr {$source_x + 0.23}] [expr {$nmos_top - [device XMIN w] / 2.0}]
paint_rect metal1 $source_x [expr {$pmos_bottom + [device XMIP w] / 2.0}] [expr {$source_x + 0.23}] \
    [expr {$height - $rail_width}]

# WIRING

# EN joins the inverter gate pads on metal1 and reaches the XMN pad on local interconnect
set inverter_pad_half [expr {max([pad_width XMIN], [pad_width XMIP]) / 2.0 - 0.02}]
paint_rect metal1 [expr {$inverter_x - $inverter_pad_half}] $npad_y [expr {$inverter_x + $inverter_pad_half}] $ppad_y
paint_rect locali $inverter_x [expr {$npad_y - 0.085}] $gate_x [expr {$npad_y + 0.085}]

# The XMN pad takes EN on local interconnect, so its metal1 is stretched up to the minimum area.
set gate_pad_half [expr {[pad_width XMN] / 2.0 - 0.02}]
paint_rect metal1 [expr {$gate_x - $gate_pad_half}] [expr {$npad_y - 0.115}] [expr {$gate_x + $gate_pad_half}] \
    [expr {$npad_y + 0.175}]

# enb from the inverter drains to the XMP pad
paint_rect metal1 $enb_left [expr {$nmos_top - [device XMIN w] / 2.0}] $enb_right \
    [expr {$pmos_bottom + [device XMIP w] / 2.0}]
paint_rect metal1 $enb_left [expr {$ppad_y - 0.115}] $gate_x [expr {$ppad_y + 0.115}]

# A and B on metal2 across the gap between the rows
set ncentre [expr {$nmos_top - [device XMN w] / 2.0}]
set pcentre [expr {$pmos_bottom + [device XMP w] / 2.0}]
foreach x [list $a_x $b_x] {
    via_at 1 $x $ncentre [expr {[device XMN w] - 0.3}]
    via_at 1 $x $pcentre [expr {[device XMP w] - 0.3}]
    paint_rect metal2 [expr {$x - 0.13}] $ncentre [expr {$x + 0.13}] $pcentre
}

# PORTS

set port_places [dict create \
    A [list $a_x [expr {($ncentre + $pcentre) / 2.0}] metal2] \
    B [list $b_x [expr {($ncentre + $pcentre) / 2.0}] metal2] \
    EN [list $inverter_x [expr {($npad_y + $ppad_y) / 2.0}] metal1] \
    VDD [list [expr {$width / 2.0}] [expr {$height - $rail_width / 2.0}] metal1] \
    VSS [list [expr {$width / 2.0}] [expr {$rail_width / 2.0}] metal1]]
foreach net {A B EN VDD VSS} {
    lassign [dict get $port_places $net] x y layer
    centred_box $x $y 0.2 0.2
    label $net center $layer
    port make
}

write_and_check ", pitch [on_grid $width] x [on_grid $height] um"
