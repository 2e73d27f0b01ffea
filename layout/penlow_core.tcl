# ----------------------------------------------------------------------------
# penlow_core.tcl    Magic layout of the biquad core
# ----------------------------------------------------------------------------
# Run from the project root after ota.tcl and trim_array.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/penlow_core.tcl
# Writes build/layout/penlow_core.mag and build/gds/penlow_core.gds.

set root [file normalize [file join [file dirname [info script]] ..]]
set layout_dir [file join $root build layout]
file mkdir $layout_dir [file join $root build gds]
cd $layout_dir
addpath $layout_dir
random seed 1
drc off
units microns

# ----------------------------------------------------------------------------
# Values from the core netlist and the drawn cells
# ----------------------------------------------------------------------------

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Fixed MIM sides, as absorbed into spice/penlow_core.spice
set core_text [read_text [file join $root spice penlow_core.spice]]
foreach name {xc1 xc2} {
    if {![regexp -line "^$name\\s.*\\sw=(\[0-9.\]+)u" $core_text -> side($name)]} {
        error "no side for $name in spice/penlow_core.spice"
    }
}

# Port rectangles of a drawn cell, in um, from its .mag (200 units to the um)
proc ports_of {cell} {
    set found [dict create]
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} [read_text $cell.mag]] {
        dict set found $name [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                   [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
    return $found
}

proc centre_x {rectangle} {
    lassign $rectangle x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

set ota_ports   [ports_of ota]
set array_ports [ports_of trim_array]
lassign [dict get $ota_ports vdd] - - ota_width ota_height

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# The five OTAs stand in one row in the same orientation: g0 beside g2, the
# two halves of g1 side by side, then gd. The channel below carries the OTA
# nets on Metal3, and the capacitors sit under it: the five arrays stacked at
# the west with xa2 on top, the n1 trunk, C1 and C2.

set row_x         8.0                       ;# west straps and pins lie west of this
set row_y         172.0
set instances     {xg0 ota xg2 ota xg1 ota xg1b ota xgd ota_gd}
set connections {
    xg0  {inp vin  inn vref out n1  vbn vbn}
    xg2  {inp vref inn out  out n1  vbn vbn}
    xg1  {inp n1   inn vref out out vbn vbn}
    xg1b {inp n1   inn vref out out vbn vbn}
    xgd  {inp vref inn out  out out vbn vbn}
}

set bus_y         {vbn 170.0 vref 168.0 vin 166.0 n1 164.0 out 162.0}
set bus_width     0.8
set pad           0.5                       ;# Metal4 landing and via3 of each stub
set stack         2.0                       ;# via stacks from Metal3 up to TopMetal1
set cover         [expr {$stack / 2 + 0.5}] ;# TopMetal1 past a stack's centre, for TV1.d

set array_x       $row_x
set array_offset  {xa2 133.0 xa1a 107.0 xa1b 81.0 xa1c 55.0 xa1d 29.0}   ;# cell y of 0 lands here
set t1_arrays     {xa1a xa1b xa1c xa1d}
set rail_bottom   25.5                      ;# vss rail under the capacitors
set rail_top      27.5

set t1_strap      {b2 2.6 b1 3.8 b0 5.0}    ;# west edges of the T1 straps, Metal4
set strap_width   0.5
set vss_strap     {0.5 1.5}                 ;# Metal2

set out_riser     {146.5 150.5}             ;# TopMetal1 from xa2's exit to the out bus
set n1_trunk      {155.0 159.0}             ;# TopMetal1 from xa1d's exit to the n1 bus
set c1_west       163.0                     ;# Metal5 edge of C1
set c1_top        156.0
set c2_gap        6.0                       ;# Metal5 to Metal5, C1 to C2
set c2_top        156.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc place_cell {cell name x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    select clear
}

proc place_device {generator name x y parameters} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$parameters
    select cell $name
    set size [box size]
    move to [expr {$x - [lindex $size 0] / 2.0}]um [expr {$y - [lindex $size 1] / 2.0}]um
    select clear
}

# A square stack of vias on one spot, lowest first
proc via_stack {x y layers {size 2.0}} {
    set half [expr {$size / 2.0}]
    foreach layer $layers {
        paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

cellname rename (UNNAMED) penlow_core
load penlow_core
box values 0 0 0 0

# ----------------------------------------------------------------------------
# OTA row and its stubs to the channel
# ----------------------------------------------------------------------------

set stubs [dict create]
set index 0
foreach {name cell} $instances {
    set x [expr {$row_x + $index * $ota_width}]
    place_cell $cell $name $x $row_y
    foreach {pin net} [dict get $connections $name] {
        set pin_x [expr {$x + [centre_x [dict get $ota_ports $pin]]}]
        set half  [expr {([lindex [dict get $ota_ports $pin] 2] - [lindex [dict get $ota_ports $pin] 0]) / 2.0}]
        set y [dict get $bus_y $net]
        paint_box metal4 [expr {$pin_x - $half}] [expr {$y - $pad / 2}] [expr {$pin_x + $half}] [expr {$row_y + 0.6}]
        paint_box via3 [expr {$pin_x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$pin_x + $pad / 2}] [expr {$y + $pad / 2}]
        dict lappend stubs $net $pin_x
    }
    incr index
}
set row_east [expr {$row_x + $index * $ota_width}]

# Rails carried west of the row for the pins and the vss strap
set vdd_y [lrange [dict get $ota_ports vdd] 1 3]
paint_box metal1 0 [expr {$row_y + [lindex $vdd_y 0]}] $row_x [expr {$row_y + [lindex $vdd_y 2]}]
set vss_rail [dict get $ota_ports vss]
paint_box metal1 [lindex $vss_strap 0] [expr {$row_y + [lindex $vss_rail 1]}] $row_x [expr {$row_y + [lindex $vss_rail 3]}]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

foreach {name offset} $array_offset {
    place_cell trim_array $name $array_x [expr {$offset + 0.65}]
}

# Fixed MIMs, one device each at the absorbed size
set c1_metal5 [expr {$side(xc1) + 1.2}]
set c2_metal5 [expr {$side(xc2) + 1.2}]
set c1_x [expr {$c1_west + $c1_metal5 / 2}]
set c1_y [expr {$c1_top - $c1_metal5 / 2}]
set c2_centre_x [expr {$c1_west + $c1_metal5 + $c2_gap + $c2_metal5 / 2}]
set c2_y [expr {$c2_top - $c2_metal5 / 2}]
place_device sg13g2::cap_cmim XC1 $c1_x $c1_y [list w $side(xc1) l $side(xc1) wmax 100 lmax 100 doports 0]
place_device sg13g2::cap_cmim XC2 $c2_centre_x $c2_y [list w $side(xc2) l $side(xc2) wmax 100 lmax 100 doports 0]

# ----------------------------------------------------------------------------
# Nodes n1 and out on TopMetal1
# ----------------------------------------------------------------------------
# Each array's top leaves its east edge on TopMetal1 (the port top).

proc array_exit {name} {
    global array_ports array_offset array_x
    lassign [dict get $array_ports top] x1 y1 x2 y2
    set offset [dict get $array_offset $name]
    return [list [expr {$array_x + $x2}] [expr {$offset + $y1}] [expr {$offset + $y2}]]
}

# out: xa2 up to the bus, and C2's top plate up to the bus
lassign [array_exit xa2] exit_x exit_low exit_high
lassign $out_riser west east
paint_box metal6 $west $exit_low $east [expr {[dict get $bus_y out] + $cover}]
paint_box metal6 $west $exit_low $exit_x $exit_high
set out_riser_x [expr {($west + $east) / 2}]
via_stack $out_riser_x [dict get $bus_y out] {via3 via4 via5}
dict lappend stubs out $out_riser_x

set c2_top_plate [expr {$c2_y + $side(xc2) / 2 - 0.2}]
paint_box metal6 [expr {$c2_centre_x - 2}] [expr {$c2_top_plate - 2}] [expr {$c2_centre_x + 2}] [expr {[dict get $bus_y out] + $cover}]
via_stack $c2_centre_x [dict get $bus_y out] {via3 via4 via5}
dict lappend stubs out $c2_centre_x

# n1: the T1 arrays and C1 to a trunk, the trunk up to the bus
lassign $n1_trunk west east
lassign [array_exit xa1d] - trunk_low -
paint_box metal6 $west $trunk_low $east [expr {[dict get $bus_y n1] + $cover}]
foreach name $t1_arrays {
    lassign [array_exit $name] exit_x exit_low exit_high
    paint_box metal6 [expr {$exit_x - 1.0}] $exit_low $east $exit_high
}
paint_box metal6 $east [expr {$c1_y - 2}] [expr {$c1_west + 1.6}] [expr {$c1_y + 2}]
set n1_trunk_x [expr {($west + $east) / 2}]
via_stack $n1_trunk_x [dict get $bus_y n1] {via3 via4 via5}
dict lappend stubs n1 $n1_trunk_x

# ----------------------------------------------------------------------------
# Channel buses, Metal3
# ----------------------------------------------------------------------------
# Nets with a pin run to the west edge, where they are labelled.

foreach {net y} $bus_y {
    set xs [dict get $stubs $net]
    set west [expr {$net eq "n1" ? [tcl::mathfunc::min {*}$xs] - 1.0 : 0.0}]
    set east [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
    paint_box metal3 $west [expr {$y - $bus_width / 2}] $east [expr {$y + $bus_width / 2}]
}

# ----------------------------------------------------------------------------
# Trim words and vss at the west edge
# ----------------------------------------------------------------------------

# T1: the n1 arrays share a strap per bit
set strap_low  [expr {[dict get $array_offset xa1d] + [lindex [dict get $array_ports b2] 1]}]
set strap_high [expr {[dict get $array_offset xa1a] + [lindex [dict get $array_ports b0] 3]}]
foreach {bit x} $t1_strap {
    paint_box metal4 $x $strap_low [expr {$x + $strap_width}] $strap_high
    foreach name $t1_arrays {
        lassign [dict get $array_ports $bit] - y1 - y2
        set offset [dict get $array_offset $name]
        paint_box metal3 $x [expr {$offset + $y1}] $array_x [expr {$offset + $y2}]
        paint_box via3 $x [expr {$offset + $y1}] [expr {$x + $strap_width}] [expr {$offset + $y2}]
    }
}

# T2: the out array's bits straight to the edge
foreach bit {b0 b1 b2} {
    lassign [dict get $array_ports $bit] - y1 - y2
    set offset [dict get $array_offset xa2]
    paint_box metal3 0 [expr {$offset + $y1}] $array_x [expr {$offset + $y2}]
}

# vss: a Metal2 strap joins the arrays' rails, the OTA row's rail and the rail
# under the fixed MIMs
lassign $vss_strap strap_west strap_east
paint_box metal2 $strap_west $rail_bottom $strap_east [expr {$row_y + [lindex $vss_rail 3]}]
via_stack [expr {($strap_west + $strap_east) / 2}] [expr {$row_y + ([lindex $vss_rail 1] + [lindex $vss_rail 3]) / 2}] {via1} 1.0
foreach {name offset} $array_offset {
    lassign [dict get $array_ports vss] - y1 - y2
    paint_box metal1 $strap_west [expr {$offset + $y1}] $array_x [expr {$offset + $y2}]
    via_stack [expr {($strap_west + $strap_east) / 2}] [expr {$offset + ($y1 + $y2) / 2}] {via1} 1.0
}
set rail_east [expr {$c2_centre_x + $c2_metal5 / 2}]
paint_box metal1 $strap_west $rail_bottom $rail_east $rail_top
via_stack [expr {($strap_west + $strap_east) / 2}] [expr {($rail_bottom + $rail_top) / 2}] {via1} 1.0

# Bottom plates of C1 and C2 down to the rail
foreach {x y size} [list $c1_x $c1_y $c1_metal5 $c2_centre_x $c2_y $c2_metal5] {
    paint_box metal5 [expr {$x - 1.5}] [expr {$y - $size / 2 + 0.1}] [expr {$x + 1.5}] $rail_bottom
    via_stack $x [expr {($rail_bottom + $rail_top) / 2}] {via1 via2 via3 via4}
}

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

set index 1
foreach net {vin vref out} {
    set y [dict get $bus_y $net]
    port_label $net metal3 0 [expr {$y - $bus_width / 2}] 0.5 [expr {$y + $bus_width / 2}] $index
    incr index
}
foreach bit {b0 b1 b2} number {0 1 2} {
    set x [dict get $t1_strap $bit]
    port_label t1_$number metal4 $x $strap_low [expr {$x + $strap_width}] [expr {$strap_low + 0.5}] $index
    incr index
}
foreach bit {b0 b1 b2} number {0 1 2} {
    lassign [dict get $array_ports $bit] - y1 - y2
    set offset [dict get $array_offset xa2]
    port_label t2_$number metal3 0 [expr {$offset + $y1}] 0.5 [expr {$offset + $y2}] $index
    incr index
}
set y [dict get $bus_y vbn]
port_label vbn metal3 0 [expr {$y - $bus_width / 2}] 0.5 [expr {$y + $bus_width / 2}] $index
port_label vdd metal1 0 [expr {$row_y + [lindex $vdd_y 0]}] 0.5 [expr {$row_y + [lindex $vdd_y 2]}] [incr index]
port_label vss metal1 $strap_west $rail_bottom [expr {$strap_west + 0.5}] $rail_top [incr index]

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
puts "penlow_core: bbox [box values]"
save penlow_core
gds write [file join $root build gds penlow_core.gds]
quit -noprompt
