# ----------------------------------------------------------------------------
# ota.tcl    OTA layout, cells ota and ota_gd
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl

set root [pwd]

# ----------------------------------------------------------------------------
# Floorplan, top row first
# ----------------------------------------------------------------------------
# Devices, nets and sizes are read from build/netlist/ota.spice, and every
# device there must be listed here. A device listed n times is drawn as n
# equal units, each MOS unit in a ring of its own. A group is a run of units
# abutted on their rings. Left groups end at the column strip and right
# groups start beside it. RD is a dummy resistor of its group's length.
#
# MBR keeps to a group of its own because rings of unequal height break the
# contact bars where they abut. The top row cuts RP, RB and RBR into 8 um
# segments, so that the heads keep the RB to RBR ratio. RDEG lies in one
# piece, because every extra head adds to the resistance that sets Gm.

#   row    gates  rings  left groups                                                   right groups
set floorplan {
    res8   up     vss    {{RD RC RC RB1 RBR RB2 RB1 RBR RB1 RB2 RBR RBR
                           RBR RBR RB1 RB2 RBR RB2 RB1 RBR RB2 RC RD}
                          {RD RP1 RP3 RP4 RP2 RD}}                                     {{MNB}}
    loads  up     vdd    {{MB1 MB2} {MBR} {MB2 MB1} {MP1 MP3 MP3 MP1 MP2 MP4 MP4 MP2}}  {{MPA}}
    cascp  down   vdd    {{MP1C MP3C MP3C MP1C MP2C MP4C MP4C MP2C}}                     {{MPB MPB2}}
    pair   down   vss    {{M1 M2 M2 M1} {MN2C MN1C}}                                     {{MBS}}
    tail   up     vss    {{MT1 MT2 MT2 MT1} {MN1 MN2}}                                   {{MTB}}
    res    up     vss    {{RDEG}}                                                        {{RD RN2 RN1 RN1 RN2 RD}}
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Stubs leave a MOS row on metal2 on the side away from its gates, to tracks
# on metal3 in the channel there. A net of more than one channel gets a
# column on metal4, over its own pins for the local columns and in the strip
# otherwise. net_order sets the strip's columns and each channel's tracks,
# with quiet nets between the sensitive ones.

set local_columns {dp dn out nt}
set net_order {
    dp vbp dn out vcp nt vss vcn sp inp vbn inn sn yo na yn1 no
    vdd pa po pb pf rb1 rbr rb2 pc pa2 xpa xo xpb xf
}
set port_order {inp inn out vbn vdd vss}

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------

set resistor_width 1
set track_pitch    0.7
set column_pitch   0.8
set track_width    0.3
set stub_width     0.2
set stub_space     0.21
set pad_size       0.6
set channel_edge   0.9
set channel_min    2.0
set rail_height    1.2
set spine_width    1.0
set spine_inset    0.5     ;# keeps the vss spine clear of a left neighbour's vdd spine
set edge_gap       1.2
set group_gap      0.8
set strip_gap      1.0
set bias_reserve   4.0
set ldeg_room     26.0     ;# longest RDEG, so that ota and ota_gd share one outline

# Gate contacts are drawn on one side only. The generator then puts the ring
# too close to the open gate end (pSD.i, pSD.j) and its stripe vias too close
# to the gate strap (M2.b), so the ring is moved out and the vias pulled back.
# Fingers under 1 um get no gate via from the generator, and one is drawn at
# the contact's middle. Stripe vias cover 30% of a finger at most, because
# metal2 along a whole stripe only adds drain to source coupling.
set ring_clearance 0.34
set via_pullback   0.2
set via_coverage   30

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
               [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc without {list remove} {
    return [lmap item $list {expr {$item in $remove ? [continue] : $item}}]
}

proc unique {list} {
    set result {}
    foreach item $list {
        if {$item ni $result} {lappend result $item}
    }
    return $result
}

proc read_text {path} {
    set handle [open $::root/$path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Devices and units
# ----------------------------------------------------------------------------

proc read_devices {ldeg} {
    global device floorplan
    array unset device
    foreach line [split [read_text build/netlist/ota.spice] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x(\S+)$} [lindex $words 0] -> name]} continue
        lassign $words - a b c
        switch [lsearch -inline -regexp $words {^(sg13_lv_nmos|sg13_lv_pmos|rppd)$}] {
            sg13_lv_nmos {set entry [dict create type n drain $a gate $b source $c]}
            sg13_lv_pmos {set entry [dict create type p drain $a gate $b source $c]}
            rppd         {set entry [dict create type r plus $a minus $b]}
            default      {error "$name has a model that no generator here draws"}
        }
        if {[regexp {\mm=(\S+)} $line -> count] && $count != 1} {error "$name has m=$count, and only m=1 is drawn"}
        foreach {- key value unit} [regexp -all -inline {\m(w|l|ng)=([0-9.e+-]+)(u?)} $line] {
            dict set entry $key [expr {$unit eq "u" || $key eq "ng" ? $value : $value * 1e6}]
        }
        set device($name) [dict merge {ng 1 units 0} $entry]
    }
    if {![info exists device(RDEG)]} {error "RDEG is not in build/netlist/ota.spice"}
    dict set device(RDEG) l $ldeg

    foreach {row gates rings left right} $floorplan {
        foreach unit [without [concat {*}$left {*}$right] RD] {
            if {![info exists device($unit)]} {error "$unit of the floorplan is not in build/netlist/ota.spice"}
            dict incr device($unit) units
        }
    }
    foreach name [array names device] {
        if {[dict get $device($name) units] == 0} {error "$name of build/netlist/ota.spice is in no floorplan group"}
    }
}

# Generator and parameters of one unit; a dummy takes its group's resistor
proc unit_parameters {unit group gates} {
    if {$unit eq "RD"} {set unit [lindex [without $group RD] 0]}
    set entry $::device($unit)
    set units [dict get $entry units]
    if {[dict get $entry type] eq "r"} {
        return [list sg13g2::rppd w $::resistor_width l [snap [expr {[dict get $entry l] / double($units)}]] bar 0 guard 1]
    }

    set ng [dict get $entry ng]
    if {$ng % $units != 0} {error "$unit: $ng fingers do not split into $units units"}
    set finger [snap [expr {[dict get $entry w] / double($ng)}]]
    set coverage [expr {max(10, min($::via_coverage, int(100 * (1 - $::via_pullback / ($finger - 0.15)))))}]
    set vias [expr {$gates eq "up" ? "+" : "-"}]$coverage
    return [list sg13g2::sg13_lv_[dict get $entry type]mos w $finger l [dict get $entry l] \
        nf [expr {$ng / $units}] guard 1 topc [expr {$gates eq "up"}] botc [expr {$gates ne "up"}] \
        conn_gates 1 full_metal 1 set_y_to_guard $::ring_clearance \
        viasrc $vias viadrn $vias viagate [expr {$finger < 1 ? 0 : 100}]]
}

# Size and label positions of one unit, from the lower left of its abutment
# box. Each kind is generated once at the origin, read back and removed.
proc measure {parameters lying} {
    global measured
    if {![info exists measured($parameters)]} {
        box values 0um 0um 0um 0um
        magic::gencell {*}[linsert $parameters 1 probe_unit]
        set definition [instance list celldef probe_unit]
        select cell probe_unit
        set margin [expr {-[lindex [box values] 0]}]
        delete
        load $definition
        select top cell
        lassign [property FIXED_BBOX] x1 y1 x2 y2
        set labels [dict create]
        for {set index 1} {$index <= [port last]} {incr index} {
            findlabel [port $index name]
            lassign [box values] x y
            dict set labels [port $index name] [list [expr {$x - $x1}] [expr {$y - $y1}]]
        }
        load $::cell
        set measured($parameters) [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
            labels $labels margin $margin lying 0]
    }
    set size $measured($parameters)
    if {!$lying} {return $size}

    # Turned clockwise
    set labels [dict map {name position} [dict get $size labels] {
        list [lindex $position 1] [expr {[dict get $size width] - [lindex $position 0]}]
    }]
    return [dict replace $size width [dict get $size height] height [dict get $size width] labels $labels lying 1]
}

# Pins of one unit as {net x y up via row}, y from the row's bottom, up set
# where the stub leaves upwards and via on a narrow gate. Sources sit on the
# even stripes. An odd finger count swaps source and drain in the right half
# of a group.
proc unit_pins {unit group position size x gates row segment} {
    if {$unit eq "RD"} {return {}}
    set entry $::device($unit)
    set labels [dict get $size labels]
    if {[dict get $entry type] eq "r"} {
        lassign [resistor_ends $unit $segment] top bottom
        lassign [dict get $labels R1] top_x top_y
        lassign [dict get $labels R2] bottom_x bottom_y
        return [list [list $top [expr {$x + $top_x}] $top_y 1 0 $row] \
                     [list $bottom [expr {$x + $bottom_x}] $bottom_y [dict get $size lying] 0 $row]]
    }

    set stripes [lsort -real -index 0 [dict values [dict filter $labels key D* S*]]]
    lassign [lindex $stripes 0] first_x stripe_y
    set step [expr {[lindex $stripes 1 0] - $first_x}]
    set nf [expr {[dict get $entry ng] / [dict get $entry units]}]
    set nets [list [dict get $entry source] [dict get $entry drain]]
    if {$nf % 2 == 1 && $position >= [llength $group] / 2.0} {set nets [lreverse $nets]}
    set pins {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend pins [list [lindex $nets [expr {$k % 2}]] [expr {$x + $first_x + $k * $step}] $stripe_y \
            [expr {$gates ne "up"}] 0 $row]
    }
    lassign [dict get $labels G] gate_x gate_y
    set narrow [expr {[dict get $entry w] / double([dict get $entry ng]) < 1}]
    return [lappend pins [list [dict get $entry gate] [expr {$x + $gate_x}] $gate_y [expr {$gates eq "up"}] $narrow $row]]
}

# Nets at the top and bottom of one series segment; odd segments run upwards
proc resistor_ends {name segment} {
    set entry $::device($name)
    set before [expr {$segment == 0 ? [dict get $entry plus] : "${name}_$segment"}]
    set after [expr {$segment == [dict get $entry units] - 1 ? [dict get $entry minus] : "${name}_[expr {$segment + 1}]"}]
    return [expr {$segment % 2 == 0 ? [list $before $after] : [list $after $before]}]
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------
# Channel i lies above row i and the last one below the last row.

proc channel_of {pin} {
    lassign $pin net x y up via row
    return [expr {$up ? $row : $row + 1}]
}

# The top row's vdd heads drop straight onto the rail
proc on_rail {pin} {
    return [expr {[channel_of $pin] == 0 && [lindex $pin 0] eq "vdd"}]
}

proc plan_rows {ldeg right_x} {
    global rows units pins group_gap
    set rows {}
    foreach {name gates rings left right} $::floorplan {
        set row [dict create name $name gates $gates rings $rings height 0]
        foreach side {left right} {
            set width [expr {-$group_gap}]
            dict set row $side [lmap group [set $side] {
                set sizes [lmap unit $group {measure [unit_parameters $unit $group $gates] [expr {$unit eq "RDEG"}]}]
                set indent [expr {"RDEG" in $group ? $::ldeg_room - $ldeg : 0}]
                set width [expr {$width + $group_gap + $indent + [tcl::mathop::+ {*}[lmap size $sizes {dict get $size width}]]}]
                dict set row height [tcl::mathfunc::max [dict get $row height] {*}[lmap size $sizes {dict get $size height}]]
                list $group $sizes $indent
            }]
            dict set row ${side}_width [expr {max(0, $width)}]
        }
        lappend rows $row
    }
    foreach side {left right} {
        set ::${side}_width [tcl::mathfunc::max {*}[lmap row $rows {dict get $row ${side}_width}]]
    }

    # Units as {row unit x size group}, left groups pushed against the strip
    set units {}
    set pins {}
    set segments [dict create]
    foreach row $rows index [lsearch -all $rows *] {
        set x [expr {$::spine_inset + $::spine_width + $::edge_gap + $::left_width - [dict get $row left_width]}]
        lset rows $index [dict set row x1 $x]
        foreach group [concat [dict get $row left] {{}} [dict get $row right]] {
            if {$group eq ""} {
                set x $right_x
                continue
            }
            lassign $group members sizes indent
            set x [expr {$x + $indent}]
            foreach unit $members size $sizes position [lsearch -all $members *] {
                set segment [expr {[dict get [dict incr segments $unit] $unit] - 1}]
                lappend units [list $index $unit $x $size $members]
                lappend pins {*}[unit_pins $unit $members $position $size $x [dict get $row gates] $index $segment]
                set x [expr {$x + [dict get $size width]}]
            }
            lset rows $index [dict set row x2 $x]
            set x [expr {$x + $group_gap}]
        }
    }
}

# Columns for the nets of more than one channel and for the ports. Returns
# the x where the right groups start.
proc plan_columns {} {
    global pins channels columns column_x width net_order port_order column_pitch strip_gap
    array unset channels
    foreach pin [lmap pin $pins {expr {[on_rail $pin] ? [continue] : $pin}}] {
        lappend channels([lindex $pin 0]) [channel_of $pin]
    }
    set columns {}
    foreach net [array names channels] {
        set channels($net) [lsort -integer -unique $channels($net)]
        if {[llength $channels($net)] == 1 && $net ni $port_order} continue
        if {$net ni $net_order} {error "net $net needs a place in net_order"}
        lappend columns $net
    }
    set columns [lmap net $net_order {expr {$net in $columns ? $net : [continue]}}]
    foreach net [without $port_order {vdd vss}] {
        if {$net ni $columns} {error "port $net has no pin"}
    }

    set strip [without $columns $::local_columns]
    set strip_x [expr {$::spine_inset + $::spine_width + $::edge_gap + $::left_width + $strip_gap}]
    foreach net $strip index [lsearch -all $strip *] {
        set column_x($net) [expr {$strip_x + ($index + 0.5) * $column_pitch}]
    }
    set right_x [expr {$strip_x + [llength $strip] * $column_pitch + $strip_gap}]
    set width [expr {$right_x + $::right_width + $::bias_reserve + $::edge_gap + $::spine_width + $::spine_inset}]
    return $right_x
}

proc plan_local_columns {} {
    global pins columns column_x column_pitch
    foreach net [lmap net $::local_columns {expr {$net in $columns ? $net : [continue]}}] {
        set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : [continue]}}]
        set column_x($net) [snap [expr {[tcl::mathop::+ 0.0 {*}$xs] / [llength $xs]}]]
    }
    foreach a $columns {
        foreach b [without $columns $a] {
            if {abs($column_x($a) - $column_x($b)) < $column_pitch - 0.01} {error "columns $a and $b fall together"}
        }
    }
}

# Track order of every channel, then the heights from the bottom rail up
proc plan_channels {} {
    global pins rows tracks track_y row_y height channel_edge track_pitch
    set count [llength $rows]
    for {set i 0} {$i <= $count} {incr i} {
        set in_channel [lmap pin $pins {expr {[channel_of $pin] == $i && ![on_rail $pin] ? $pin : [continue]}}]
        set tracks($i) [order_tracks $i [lsearch -all -inline -index 3 $in_channel 0] \
                                        [lsearch -all -inline -index 3 $in_channel 1]]
    }

    set y $::rail_height
    for {set i $count} {$i >= 0} {incr i -1} {
        set top [expr {$y + max($::channel_min, 2 * $channel_edge + [llength $tracks($i)] * $track_pitch)}]
        foreach net $tracks($i) index [lsearch -all $tracks($i) *] {
            set track_y($i,$net) [expr {$top - $channel_edge - ($index + 0.5) * $track_pitch}]
        }
        set y $top
        if {$i > 0} {
            set row_y([expr {$i - 1}]) $y
            set y [expr {$y + [dict get [lindex $rows $i-1] height]}]
        }
    }
    set height [expr {$y + $::rail_height}]
}

# Nets from the row above take the top tracks, nets of both rows the middle
# and nets from the row below the bottom, each in net_order. Where stubs from
# either side come close, the net from above must lie higher, and these pairs
# outrank the zones.
proc order_tracks {channel above below} {
    set upper [in_net_order [lmap pin $above {lindex $pin 0}]]
    set lower [in_net_order [lmap pin $below {lindex $pin 0}]]
    set shared [unique [lmap pin $above {expr {[lindex $pin 0] in $lower ? [lindex $pin 0] : [continue]}}]]
    set rank [concat [without $upper $shared] $shared [lreverse [without $lower $shared]]]

    foreach net $rank {set before($net) {}}
    foreach high $above {
        foreach low $below {
            lassign $high net_high x_high
            lassign $low net_low x_low
            if {$net_high ne $net_low && abs($x_high - $x_low) < $::stub_width + $::stub_space} {
                lappend before($net_low) $net_high
            }
        }
    }

    set order {}
    while {[llength $order] < [llength $rank]} {
        set ready [lmap net [without $rank $order] {expr {[without $before($net) $order] eq "" ? $net : [continue]}}]
        if {$ready eq ""} {error "channel $channel: stubs cross whatever the track order"}
        lappend order [lindex $ready 0]
    }
    return $order
}

# Nets in net_order first, then the rest as found
proc in_net_order {nets} {
    set nets [unique $nets]
    set known [lmap net $::net_order {expr {$net in $nets ? $net : [continue]}}]
    return [concat $known [without $nets $known]]
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc place_unit {index name x size group} {
    set y $::row_y($index)
    set row [lindex $::rows $index]
    set instance [string tolower "[dict get $row name]_${name}_[incr ::placed($index)]"]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell {*}[linsert [unit_parameters $name $group [dict get $row gates]] 1 $instance]
    if {[dict get $size lying]} {
        set margin [dict get $size margin]
        select cell $instance
        clockwise 90
        move to [snap [expr {$x - $margin}]]um [snap [expr {$y - $margin}]]um
        select clear
    }

    # Dummy heads to the ring
    if {$name eq "RD"} {
        foreach {label edge} [list R1 [expr {$y + [dict get $size height]}] R2 $y] {
            lassign [dict get $size labels $label] head_x head_y
            rect m1 [expr {$x + $head_x - 0.3}] [expr {$y + $head_y}] [expr {$x + $head_x + 0.3}] $edge
        }
    }
}

# Stubs of one net closer than the metal2 space are bridged at the track and
# share one via.
proc wire_channel {i} {
    global pins tracks track_y row_y column_x height rail_height track_width stub_width stub_space
    set half_track [expr {$track_width / 2.0}]
    set half_stub [expr {$stub_width / 2.0}]
    set stubs {}
    foreach pin [lmap pin $pins {expr {[channel_of $pin] == $i ? $pin : [continue]}}] {
        lassign $pin net x y up via row
        set y [expr {$y + $row_y($row)}]
        set down [expr {$up ? -1 : 1}]
        if {$via} {
            square via1 $x $y
            square m1 $x $y $track_width
            set y [expr {$y + $down * $half_track}]
        }
        if {[on_rail $pin]} {
            set end [expr {$height - ($rail_height - $track_width) / 2.0}]
            square via1 $x [expr {$height - $rail_height / 2.0}]
        } else {
            set end [expr {$track_y($i,$net) - $down * $half_track}]
            lappend stubs [list $net $x]
        }
        rect m2 [expr {$x - $half_stub}] $end [expr {$x + $half_stub}] $y
    }

    foreach net $tracks($i) {
        set y $track_y($i,$net)
        set xs [lsort -real [lmap stub $stubs {expr {[lindex $stub 0] eq $net ? [lindex $stub 1] : [continue]}}]]
        set last ""
        foreach x $xs {
            if {$last ne "" && $x - $last < $stub_width + $stub_space} {
                rect m2 $last [expr {$y - $half_track}] $x [expr {$y + $half_track}]
            } else {
                square via2 $x $y
                set last $x
            }
        }
        if {[info exists column_x($net)]} {
            lappend xs $column_x($net)
            square via3 $column_x($net) $y
        }
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - $half_track, [tcl::mathfunc::max {*}$xs] - 0.6)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $half_track, $x1 + 0.6)}]
        rect m3 $x1 [expr {$y - $half_track}] $x2 [expr {$y + $half_track}]
    }
}

# Ports run down to the bottom edge, vss onto its rail
proc draw_column {net} {
    global column_x channels track_y rail_height pad_size
    set x $column_x($net)
    set half [expr {$::track_width / 2.0}]
    set ys [lmap i $channels($net) {set track_y($i,$net)}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $half}]
    if {$net eq "vss"} {
        set y1 [expr {($rail_height - $pad_size) / 2.0}]
        foreach layer {via1 via2 via3} {square $layer $x [expr {$rail_height / 2.0}]}
        foreach layer {m2 m3} {square $layer $x [expr {$rail_height / 2.0}] $pad_size}
    } elseif {$net in $::port_order} {
        set y1 0
    }
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
}

# Rails, the well tie spines and a strap along each row's bottom ring line
proc draw_supplies {} {
    global rows row_y width height rail_height spine_width spine_inset
    rect m1 0 0 $width $rail_height
    rect m1 0 [expr {$height - $rail_height}] $width $height

    set vss_spine [expr {$spine_inset + $spine_width}]
    set vdd_spine [expr {$width - $spine_inset - $spine_width}]
    set vss_reach $rail_height
    set vdd_reach [expr {$height - $rail_height}]
    foreach row $rows index [lsearch -all $rows *] {
        set y $row_y($index)
        if {[dict get $row rings] eq "vdd"} {
            set vdd_reach [expr {min($vdd_reach, $y - 0.5)}]
            rect m1 [dict get $row x1] [expr {$y - 0.08}] $vdd_spine [expr {$y + 0.08}]
        } else {
            set vss_reach [expr {max($vss_reach, $y + 0.5)}]
            rect m1 $vss_spine [expr {$y - 0.08}] [dict get $row x2] [expr {$y + 0.08}]
        }
    }
    rect m1 $spine_inset 0 $vss_spine $vss_reach
    rect m1 $vdd_spine $vdd_reach [expr {$width - $spine_inset}] $height
}

proc label_port {net number} {
    global column_x width height rail_height
    set half [expr {$::track_width / 2.0}]
    switch $net {
        vdd     {lassign [list metal1 0 [expr {$height - $rail_height}] $width $height] layer x1 y1 x2 y2}
        vss     {lassign [list metal1 0 0 $width $rail_height] layer x1 y1 x2 y2}
        default {lassign [list metal4 [expr {$column_x($net) - $half}] 0 [expr {$column_x($net) + $half}] 0.6] layer x1 y1 x2 y2}
    }
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c $layer
    select area label
    port make $number
    select clear
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc draw_ota {cell ldeg} {
    global units rows columns port_order width height column_x
    set ldeg [snap $ldeg]
    if {$ldeg > $::ldeg_room} {error "ldeg $ldeg um is longer than the $::ldeg_room um the floorplan keeps"}
    read_devices $ldeg
    set ::cell $cell
    load $cell
    array unset ::placed

    # Right groups move once the strip is known
    plan_rows $ldeg 0
    plan_rows $ldeg [plan_columns]
    plan_local_columns
    plan_channels

    foreach unit $units {place_unit {*}$unit}
    for {set i 0} {$i <= [llength $rows]} {incr i} {wire_channel $i}
    foreach net $columns {draw_column $net}
    draw_supplies
    foreach net $port_order number [lsearch -all $port_order *] {label_port $net [expr {$number + 1}]}
    property FIXED_BBOX "0 0 [snap $width] [snap $height]"

    puts [format "ota: %s %.3f x %.3f um, ldeg %s um" $cell $width $height $ldeg]
    foreach net [without $port_order {vdd vss}] {
        puts [format "ota: %s port %s metal4 x %.3f" $cell $net $column_x($net)]
    }
}

# A Tcl error would leave Magic at its prompt with a zero exit code, so every
# failure is caught and turned into a non-zero exit for make.
proc draw_both {} {
    global root
    file mkdir $root/build/layout $root/build/gds
    foreach cell {ota ota_gd} path {build/netlist/ota.spice spice/ota_gd.spice} {
        if {![regexp {ldeg=([0-9.]+)u} [read_text $path] -> ldeg]} {error "no ldeg in $path"}
        draw_ota $cell $ldeg
        cd $root/build/layout
        save $cell
        gds write $root/build/gds/$cell.gds
        cd $root
    }
    cd $root/build/layout
    writeall force
}

if {[catch draw_both message]} {
    puts stderr "ota.tcl: $message"
    exit 1
}
quit -noprompt
