# ----------------------------------------------------------------------------
# trim_array.tcl    Magic layout of the 3-bit MIM trim array
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_array.tcl
# Writes build/layout/trim_array.mag (with the kit's generated cells beside it)
# and build/gds/trim_array.gds.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout] [file join $root build gds]

# Magic renames the cell when saved under a path, so save from the folder
cd [file join $root build layout]
# A fixed seed keeps the written GDS the same from run to run
random seed 1
drc off
units microns

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The switch's shared middle diffusion goes to the bottom plate and its two
# outer ones to vss, so each plate sees a single drain junction.

set unit_side     10.9    ;# cap_cmim, 180 fF at tt
set switch_finger 1.0     ;# sg13_lv_nmos, two 1 um fingers make w = 2 um
set switch_length 0.13    ;# minimum length for the lowest on-resistance
set switch_count  2       ;# fingers

# Pad edges in the kit's drawing of this switch, from its centre. They move
# with the switch size, so recheck them after any change above.
set gate_pad_half 0.385   ;# poly contact Metal1, half width of both fingers
set gate_pad_near 0.64    ;# above and below the centre
set gate_pad_far  0.80
set side_contact  0.38    ;# inner edge of the outer diffusion Metal1
set contact_half  0.43    ;# half height of the diffusion Metal1

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# Nine columns: a dummy at each end, so that every unit in use has a unit on
# either side. The bits are spread symmetrically about the middle column.

set pitch         15.0    ;# 2.6 um between bottom plates keeps their coupling small
set first_column  10.0    ;# centre of the west dummy
set columns       {dummy b2 b1 b2 b0 b2 b1 b2 dummy}
set unit_names    {{} C3 C1 C4 C0 C5 C2 C6 {}}

set bus_y         {b2 0.9 b1 1.9 b0 2.9}   ;# centres of the Metal3 bit buses
set bus_width     0.5
set rail_bottom   3.8                      ;# substrate tie and vss rail on Metal1
set rail_top      4.8
set switch_y      6.8                      ;# switch centre
set stack_y       8.6                      ;# via stack from Metal2 to Metal5
set stack_half    0.4
set plate_half    [expr {$unit_side / 2 + 0.6}]   ;# Metal5 bottom plate, 0.6 um around the MIM
set plate_y       [expr {$stack_y + $stack_half + 0.6 + $plate_half}]
set top_half      [expr {$unit_side / 2 - 0.2}]   ;# TopMetal1 over the MIM contact
set link_half     1.0                      ;# TopMetal1 links between top plates
set link_reach    2.5                      ;# end links stop 2 um short of the dummy plates
set exit_bottom   [expr {$plate_y + $plate_half + 1.0}]
set exit_top      [expr {$exit_bottom + 2.0}]

set west_edge     0.0
set east_edge     [expr {$first_column + 8 * $pitch + $plate_half + 3.8}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Kit generators draw each device centred on its own origin
proc place_device {generator name x y parameters} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$parameters
    select cell $name
    set size [box size]
    set width  [expr {[lindex $size 0] / 2.0}]
    set height [expr {[lindex $size 1] / 2.0}]
    move to [expr {$x - $width}]um [expr {$y - $height}]um
    select clear
}

proc port_label {name layer x1 y1 x2 y2 side index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name $side $layer
    select area label
    port make $index
    select clear
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

cellname rename (UNNAMED) trim_array
load trim_array
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Bit buses and vss rail along the south edge
# ----------------------------------------------------------------------------

set bus_west $west_edge
set bus_east [expr {$first_column + 8 * $pitch - $pitch / 2.0 + 1.0}]
foreach {bit centre} $bus_y {
    paint_box metal3 $bus_west [expr {$centre - $bus_width / 2}] \
        $bus_east [expr {$centre + $bus_width / 2}]
}

paint_box metal1 $west_edge $rail_bottom [expr {$east_edge - 1.0}] $rail_top
paint_box psd 0.9 [expr {$rail_bottom + 0.1}] [expr {$east_edge - 1.9}] [expr {$rail_top - 0.1}]
paint_box psc 1.0 [expr {$rail_bottom + 0.2}] [expr {$east_edge - 2.0}] [expr {$rail_top - 0.2}]

# ----------------------------------------------------------------------------
# Columns: unit, bottom-plate stack, switch
# ----------------------------------------------------------------------------

set stack_layers {via2 via3 via4}

for {set column 0} {$column < [llength $columns]} {incr column} {
    set bit  [lindex $columns $column]
    set name [lindex $unit_names $column]
    set x    [expr {$first_column + $column * $pitch}]

    # Unit
    if {$bit eq "dummy"} {set unit_name dummy$column} else {set unit_name X$name}
    place_device sg13g2::cap_cmim $unit_name $x $plate_y \
        [list w $unit_side l $unit_side doports 0]

    # Bottom plate down to Metal2
    paint_box metal5 [expr {$x - $stack_half}] [expr {$stack_y - $stack_half}] \
        [expr {$x + $stack_half}] [expr {$plate_y - $plate_half + 0.1}]
    foreach layer $stack_layers {
        paint_box $layer [expr {$x - $stack_half}] [expr {$stack_y - $stack_half}] \
            [expr {$x + $stack_half}] [expr {$stack_y + $stack_half}]
    }

    if {$bit eq "dummy"} {
        # Dummy plates on vss: bottom through the stack to the rail
        paint_box via1 [expr {$x - $stack_half}] [expr {$stack_y - $stack_half}] \
            [expr {$x + $stack_half}] [expr {$stack_y + $stack_half}]
        paint_box metal1 [expr {$x - $stack_half}] [expr {$rail_top - 0.1}] \
            [expr {$x + $stack_half}] [expr {$stack_y + $stack_half}]

        # Top plate to the bottom plate beyond the outer edge
        set outward [expr {$column == 0 ? -1 : 1}]
        set edge    [expr {$x + $outward * $plate_half}]
        set far     [expr {$edge + $outward * 2.6}]
        set inside  [expr {$x + $outward * ($top_half - 1.0)}]
        set via_x   [expr {$edge + $outward * 1.4}]
        paint_box metal5 [expr {min($edge, $far)}] [expr {$plate_y - 1.5}] \
            [expr {max($edge, $far)}] [expr {$plate_y + 1.5}]
        paint_box metal6 [expr {min($inside, $far)}] [expr {$plate_y - 1.5}] \
            [expr {max($inside, $far)}] [expr {$plate_y + 1.5}]
        paint_box via5 [expr {$via_x - 0.9}] [expr {$plate_y - 0.9}] \
            [expr {$via_x + 0.9}] [expr {$plate_y + 0.9}]
        continue
    }

    # Top plate links, alike on every unit over its own plate margin
    set east_end [expr {$column == 7 ? $x + $top_half + $link_reach : $x + $pitch - $top_half}]
    set west_end [expr {$column == 1 ? $x - $top_half - $link_reach : $x - $top_half}]
    set stub_end [expr {$column == 7 ? $exit_top : $exit_bottom}]
    paint_box metal6 $west_end [expr {$plate_y - $link_half}] $east_end [expr {$plate_y + $link_half}]
    paint_box metal6 [expr {$x - $link_half}] [expr {$plate_y + $top_half - 1.0}] \
        [expr {$x + $link_half}] $stub_end

    # Switch
    place_device sg13g2::sg13_lv_nmos M$name $x $switch_y \
        [list w $switch_finger l $switch_length nf $switch_count viagate 0 viadrn 0 doports 0]

    # Middle diffusion up to the stack
    paint_box metal2 [expr {$x - 0.15}] $switch_y [expr {$x + 0.15}] $stack_y

    # Gates joined above and below the fingers
    foreach side {1 -1} {
        set inner [expr {$switch_y + $side * $gate_pad_near}]
        set outer [expr {$switch_y + $side * $gate_pad_far}]
        paint_box metal1 [expr {$x - $gate_pad_half}] [expr {min($inner, $outer)}] \
            [expr {$x + $gate_pad_half}] [expr {max($inner, $outer)}]
    }

    # Outer diffusions to the vss rail
    foreach side {1 -1} {
        set contact   [expr {$x + $side * $side_contact}]
        set leg       [expr {$x + $side * 1.4}]
        set leg_inner [expr {$x + $side * 1.0}]
        paint_box metal1 [expr {min($contact, $leg)}] [expr {$switch_y - $contact_half}] \
            [expr {max($contact, $leg)}] [expr {$switch_y + $contact_half}]
        paint_box metal1 [expr {min($leg_inner, $leg)}] [expr {$rail_top - 0.1}] \
            [expr {max($leg_inner, $leg)}] [expr {$switch_y + $contact_half}]
    }

    # Gate down to its bit bus
    set via_top [expr {$switch_y - 1.1}]
    paint_box metal1 [expr {$x - 0.15}] [expr {$via_top - 0.4}] [expr {$x + 0.15}] [expr {$switch_y - $gate_pad_near}]
    paint_box via1 [expr {$x - 0.2}] [expr {$via_top - 0.4}] [expr {$x + 0.2}] $via_top
    set bus [dict get $bus_y $bit]
    paint_box metal2 [expr {$x - 0.15}] [expr {$bus - 0.2}] [expr {$x + 0.15}] $via_top
    paint_box via2 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
}

# ----------------------------------------------------------------------------
# Top exit past the east dummy
# ----------------------------------------------------------------------------

set exit_west [expr {$first_column + 7 * $pitch - $link_half}]
paint_box metal6 $exit_west $exit_bottom $east_edge $exit_top

# ----------------------------------------------------------------------------
# Ports: bits and vss on the west edge, top on the east edge
# ----------------------------------------------------------------------------

set index 1
port_label top metal6 [expr {$east_edge - 1.0}] $exit_bottom $east_edge $exit_top e $index
foreach bit {b0 b1 b2} {
    set centre [dict get $bus_y $bit]
    incr index
    port_label $bit metal3 $west_edge [expr {$centre - $bus_width / 2}] \
        [expr {$west_edge + 0.5}] [expr {$centre + $bus_width / 2}] w $index
}
port_label vss metal1 $west_edge $rail_bottom [expr {$west_edge + 0.5}] $rail_top w [incr index]

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
puts "trim_array bbox [box values]"
save trim_array
writeall force
gds write [file join $root build gds trim_array.gds]
quit -noprompt
