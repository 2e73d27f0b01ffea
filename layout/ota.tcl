# ----------------------------------------------------------------------------
# ota.tcl    OTA layout, cells ota and ota_gd
# ----------------------------------------------------------------------------
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Sizes come from the schematic's netlist (build/netlist/ota.spice), w being
# the total width over ng fingers (um). Each device is split into the units
# that the floorplan lists, ng / units fingers each. The nets here must agree
# with the netlist, or the script stops.

#   name    type  drain  gate   source
set transistors {
    MT1     n     sp     vbn    vss
    MT2     n     sn     vbn    vss
    M1      n     dp     inp    sp
    M2      n     dn     inn    sn
    MP1     p     xpa    dp     pa
    MP2     p     xpb    dn     pb
    MP3     p     xo     dp     po
    MP4     p     xf     dn     pf
    MP1C    p     dp     vcp    xpa
    MP2C    p     dn     vcp    xpb
    MP3C    p     out    vcp    xo
    MP4C    p     nt     vcp    xf
    MN1C    n     nt     vcn    yn1
    MN2C    n     out    vcn    yo
    MN1     n     yn1    nt     na
    MN2     n     yo     nt     no
    MB1     p     dp     vbp    rb1
    MB2     p     dn     vbp    rb2
    MBR     p     vbp    vbp    rbr
    MBS     n     vbp    vbn    vss
    MTB     n     vcp    vbn    vss
    MPA     p     pa2    vcp    pc
    MPB     p     vcp    vcp    pa2
    MPB2    p     vcn    vcp    pa2
    MNB     n     vcn    vcn    vss
}

# Resistors are rppd 1 um wide. One listed n times in the floorplan is drawn
# as n equal segments in series. RDEG takes ldeg, which differs between ota
# and ota_gd.

#   name    plus   minus
set resistors {
    RDEG    sp     sn
    RP1     vdd    pa
    RP2     vdd    pb
    RP3     vdd    po
    RP4     vdd    pf
    RN1     na     vss
    RN2     no     vss
    RB1     vdd    rb1
    RB2     vdd    rb2
    RBR     vdd    rbr
    RC      vdd    pc
}
set resistor_width 1

# ----------------------------------------------------------------------------
# Floorplan, top row first
# ----------------------------------------------------------------------------
# A group is a run of units abutted on their guard rings. Left groups are
# pushed against the routing strip and right groups start beside it. Every
# ring of a row is strapped along the row's bottom edge to one spine, vdd on
# the right for PMOS rows and vss on the left otherwise, so that a row never
# mixes the two. Each MOS unit has a ring of its own, so every finger sees the
# same edge and no MOS dummies are drawn. Units of unequal finger width are
# kept in groups of their own, because rings of unequal height break the
# contact bars where they abut (MBR among the bleeds). RD is a dummy resistor
# of its group's length, tied to its own ring.
#
# Gates leave a MOS row on the side given, sources and drains on the other,
# so that facing rows share a channel (xpa, xpb, xo and xf stay inside it).
# A resistor's first end is on top.
#
# The top row cuts RP, RB and RBR into 8 um segments, their common divisor,
# so that the heads keep the RB to RBR ratio and the dummies match every
# unit. RB1 and RB2 mirror each other about the middle, RBR is symmetric.

#   row      gates  left groups                                                   right groups
set floorplan {
    res8     up     {{RD RC RC RB1 RBR RB2 RB1 RBR RB1 RB2 RBR RBR
                       RBR RBR RB1 RB2 RBR RB2 RB1 RBR RB2 RC RD}
                     {RD RP1 RP3 RP4 RP2 RD}}                                    {{MNB}}
    loads    up     {{MB1 MB2} {MBR} {MB2 MB1} {MP1 MP3 MP3 MP1 MP2 MP4 MP4 MP2}}  {{MPA}}
    cascp    down   {{MP1C MP3C MP3C MP1C MP2C MP4C MP4C MP2C}}                     {{MPB MPB2}}
    pair     down   {{M1 M2 M2 M1} {MN2C MN1C}}                                     {{MBS}}
    tail     up     {{MT1 MT2 MT2 MT1} {MN1 MN2}}                                   {{MTB}}
    res      up     {{RDEG}}                                                        {{RD RN2 RN1 RN1 RN2 RD}}
}

# Units drawn lying down, both ends wired upwards. RDEG lies under the tails
# in one piece, as its length sets Gm and every extra head adds resistance.
set lying {RDEG}

# These nets get their columns over their own pins instead of in the strip.
set local_columns {dp dn out nt}

# Order of the columns in the strip and of the tracks in each channel. The
# sensitive nets come first, next to the left groups, with quiet nets between
# them (dp and dn, out and nt, inp and inn). In a channel they take the
# tracks nearest the row their stubs leave, which keeps the stubs beside a
# cascode's other stripes short.
set net_order {
    dp vbp dn out vcp nt vss vcn sp inp vbn inn sn yo na yn1 no
    vdd pa po pb pf rb1 rbr rb2 pc pa2 xpa xo xpb xf
}

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------

set track_pitch   0.7
set column_pitch  0.8
set track_width   0.3
set stub_width    0.2
set via_size      0.2
set pad_size      0.6     ;# m2 and m3 pads of the rail via stacks
set channel_edge  0.9     ;# unit edge to the first track
set channel_min   2.0
set rail_height   1.2
set spine_width   1.0
set spine_inset   0.5     ;# keeps the vss spine clear of a left neighbour's vdd spine
set edge_gap      1.2
set group_gap     0.8
set strip_gap     1.0
set bias_reserve  4.0     ;# room for more bias devices, right of the right groups

# Gate contacts are drawn on one side only, so that source and drain stubs
# can leave on the other. The generator then puts the guard ring too close to
# the open gate end (pSD.i, pSD.j) and its stripe vias too close to the gate
# strap (M2.b), so the ring is moved out and the vias are pulled back from the
# gate. Narrow fingers leave no room to pull back: their gate gets no via from
# the generator, and one via is drawn at the middle of its contact instead.
# Stripe vias cover no more than 30% of a finger, at the stub's end: metal2
# along the whole stripe only adds source to drain coupling (out to xo in the
# cascodes) and carries no current that needs it.
set ring_clearance 0.34   ;# core edge to ring contact centre
set via_pullback   0.2
set via_coverage   30     ;# percent of a stripe
set ldeg_room     26.0    ;# longest RDEG that keeps the cell height

# Signal ports leave on metal4 through the bottom edge
set port_order {inp inn out vbn vdd vss}

set root [pwd]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {type x y} {
    pad_square $type $x $y $::via_size
}

proc pad_square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc value_from {path pattern} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp $pattern $text -> value]} {
        error "no match for $pattern in $path"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

proc read_tables {ldeg} {
    global transistors resistors floorplan device root
    array unset device

    # Sizes from the schematic's netlist, in um
    set sizes [dict create]
    set handle [open [file join $root build netlist ota.spice]]
    foreach line [split [read $handle] "\n"] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {![regexp -nocase {^x(\S+)$} [lindex $words 0] -> name]} continue
        set fields [dict create nets [lrange $words 1 3]]
        foreach word $words {
            if {[regexp {^ng=(\d+)$} $word -> value]} {
                dict set fields ng $value
            } elseif {[regexp {^(w|l)=([0-9.e+-]+)(u?)$} $word -> key value unit]} {
                dict set fields $key [expr {$unit eq "u" ? $value : $value * 1e6}]
            }
        }
        dict set sizes $name $fields
    }
    close $handle

    foreach {name type drain gate source} $transistors {
        if {![dict exists $sizes $name]} {error "$name is not in build/netlist/ota.spice"}
        set size [dict get $sizes $name]
        if {[dict get $size nets] ne [list $drain $gate $source]} {
            error "$name nets [list $drain $gate $source] differ from the netlist's [dict get $size nets]"
        }
        set device($name) [dict create kind mos type $type w [dict get $size w] l [dict get $size l] \
            ng [dict get $size ng] drain $drain gate $gate source $source units 0]
    }
    foreach {name plus minus} $resistors {
        if {![dict exists $sizes $name]} {error "$name is not in build/netlist/ota.spice"}
        set size [dict get $sizes $name]
        if {[lrange [dict get $size nets] 0 1] ne [list $plus $minus]} {
            error "$name nets [list $plus $minus] differ from the netlist's [dict get $size nets]"
        }
        set l [expr {$name eq "RDEG" ? $ldeg : [dict get $size l]}]
        set device($name) [dict create kind res l $l plus $plus minus $minus units 0]
    }

    foreach {row gate left right} $floorplan {
        foreach group [concat $left $right] {
            foreach unit $group {
                if {$unit eq "RD"} continue
                dict incr device($unit) units
            }
        }
    }
    foreach name [array names device] {
        if {[dict get $device($name) units] == 0} {
            error "$name is in no floorplan group"
        }
    }
}

# Generator parameters of one unit
proc unit_parameters {unit group gate} {
    global device resistor_width
    if {$unit eq "RD"} {
        foreach other $group {
            if {$other ne "RD"} {set unit $other; break}
        }
    }
    set entry $device($unit)
    set units [dict get $entry units]
    if {[dict get $entry kind] eq "res"} {
        set length [expr {[dict get $entry l] / double($units)}]
        return [list sg13g2::rppd w $resistor_width l [snap $length] bar 0 guard 1]
    }
    set ng [dict get $entry ng]
    if {$ng % $units != 0} {
        error "$unit: $ng fingers do not split into $units units"
    }
    set nf [expr {$ng / $units}]
    set finger [snap [expr {[dict get $entry w] / double($ng)}]]
    set generator [expr {[dict get $entry type] eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set coverage [expr {max(10, min($::via_coverage, int(100 * (1 - $::via_pullback / ($finger - 0.15)))))}]
    if {$gate eq "up"} {
        set contacts [list topc 1 botc 0]
        set anchor +
    } else {
        set contacts [list topc 0 botc 1]
        set anchor -
    }
    return [list $generator w $finger l [dict get $entry l] nf $nf guard 1 {*}$contacts \
        conn_gates 1 full_metal 1 set_y_to_guard $::ring_clearance \
        viasrc $anchor$coverage viadrn $anchor$coverage viagate [expr {$finger < 1 ? 0 : 100}]]
}

# ----------------------------------------------------------------------------
# Unit measurement
# ----------------------------------------------------------------------------
# Each distinct unit is generated once at the origin, read back for its
# abutment box and label positions, and removed again. Positions are kept
# relative to the lower left of the abutment box.

proc measure {cell parameters} {
    global measured
    if {[info exists measured($parameters)]} {return $measured($parameters)}

    box values 0um 0um 0um 0um
    magic::gencell {*}[linsert $parameters 1 probe_unit]
    set definition [instance list celldef probe_unit]
    select cell probe_unit
    lassign [box values] bx1 by1
    delete

    load $definition
    select top cell
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set labels [dict create]
    for {set index 1} {$index <= [port last]} {incr index} {
        set name [port $index name]
        findlabel $name
        lassign [box values] lx ly
        dict set labels $name [list [expr {$lx - $x1}] [expr {$ly - $y1}]]
    }
    load $cell

    set measured($parameters) [dict create width [expr {$x2 - $x1}] \
        height [expr {$y2 - $y1}] labels $labels margin [expr {-$bx1}]]
    return $measured($parameters)
}

# The same unit turned clockwise, as Magic's clockwise 90 leaves it
proc lie_down {size} {
    set width [dict get $size width]
    set labels [dict create]
    dict for {name position} [dict get $size labels] {
        lassign $position x y
        dict set labels $name [list $y [expr {$width - $x}]]
    }
    return [dict create width [dict get $size height] height $width labels $labels \
        margin [dict get $size margin] lying 1]
}

# ----------------------------------------------------------------------------
# Pins of one unit
# ----------------------------------------------------------------------------
# Returns {net x y direction via} for every pin, x from the row's left end
# and y from its bottom. direction is the way its stub leaves the unit, and
# via is 1 where the stub needs its own via to metal1. Stripes lie at a fixed
# pitch from the first labelled one, sources on the even stripes, and a unit
# in the right half of its group is mirrored.

proc unit_pins {unit group position size x segment gate} {
    global device
    set labels [dict get $size labels]
    set pins {}

    if {$unit eq "RD"} {
        return {}
    }
    set entry $device($unit)

    if {[dict get $entry kind] eq "res"} {
        lassign [resistor_ends $unit $segment] top bottom
        lassign [dict get $labels R1] tx ty
        lassign [dict get $labels R2] bx by
        set away [expr {[dict exists $size lying] ? "up" : "down"}]
        lappend pins [list $top [expr {$x + $tx}] $ty up 0]
        lappend pins [list $bottom [expr {$x + $bx}] $by $away 0]
        return $pins
    }

    set stripes {}
    foreach name [dict keys $labels] {
        if {[regexp {^[DS][0-9]*$} $name]} {lappend stripes [dict get $labels $name]}
    }
    set stripes [lsort -real -index 0 $stripes]
    lassign [lindex $stripes 0] first_x stripe_y
    set step [expr {[lindex $stripes 1 0] - $first_x}]
    set nf [expr {[dict get $entry ng] / [dict get $entry units]}]

    set source [dict get $entry source]
    set drain [dict get $entry drain]
    if {$nf % 2 == 1 && $position >= [llength $group] / 2.0} {
        lassign [list $drain $source] source drain
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $source : $drain}]
        set away [expr {$gate eq "up" ? "down" : "up"}]
        lappend pins [list $net [expr {$x + $first_x + $k * $step}] $stripe_y $away 0]
    }

    lassign [dict get $labels G] gx gy
    set narrow [expr {[dict get $entry w] / double([dict get $entry ng]) < 1}]
    lappend pins [list [dict get $entry gate] [expr {$x + $gx}] $gy $gate $narrow]
    return $pins
}

# Nets at the top and bottom of one series segment
proc resistor_ends {name segment} {
    global device
    set entry $device($name)
    set count [dict get $entry units]
    set plus [dict get $entry plus]
    set minus [dict get $entry minus]
    set before [expr {$segment == 0 ? $plus : "${name}_$segment"}]
    set after [expr {$segment == $count - 1 ? $minus : "${name}_[expr {$segment + 1}]"}]
    # Odd segments run bottom to top
    if {$segment % 2 == 0} {
        return [list $before $after]
    }
    return [list $after $before]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc draw_ota {cell ldeg} {
    global floorplan net_order local_columns lying device port_order ldeg_room \
        track_pitch column_pitch track_width stub_width pad_size channel_edge channel_min \
        rail_height spine_width spine_inset edge_gap group_gap strip_gap bias_reserve

    set ldeg [snap $ldeg]
    if {$ldeg > $ldeg_room} {
        error "ldeg $ldeg um is longer than the $ldeg_room um the floorplan keeps"
    }
    read_tables $ldeg
    load $cell

    # Unit sizes
    set rows {}
    foreach {row gate left right} $floorplan {
        set entry [dict create name $row gate $gate groups {} height 0]
        foreach side {left right} groups [list $left $right] {
            foreach group $groups {
                set sizes {}
                set width 0
                set height 0
                foreach unit $group {
                    set size [measure $cell [unit_parameters $unit $group $gate]]
                    if {$unit in $lying} {set size [lie_down $size]}
                    lappend sizes $size
                    set width [expr {$width + [dict get $size width]}]
                    set height [expr {max($height, [dict get $size height])}]
                }
                # Room for a longer RDEG, left of a lying one
                set indent 0
                if {"RDEG" in $group} {
                    set extra [expr {($ldeg_room - $ldeg) / [dict get $device(RDEG) units]}]
                    if {"RDEG" in $lying} {
                        set width [expr {$width + $extra}]
                        set indent $extra
                    } else {
                        set height [expr {$height + $extra}]
                    }
                }
                dict lappend entry groups [dict create side $side units $group sizes $sizes \
                    width $width indent $indent]
                dict set entry height [expr {max([dict get $entry height], $height)}]
            }
        }
        lappend rows $entry
    }

    # Row widths; left groups are pushed against the strip
    set left_width 0
    set right_width 0
    set row_count [llength $rows]
    for {set i 0} {$i < $row_count} {incr i} {
        foreach side {left right} {
            set width 0
            foreach group [dict get [lindex $rows $i] groups] {
                if {[dict get $group side] ne $side} continue
                if {$width > 0} {set width [expr {$width + $group_gap}]}
                set width [expr {$width + [dict get $group width]}]
            }
            set side_width($i,$side) $width
            set ${side}_width [expr {max([set ${side}_width], $width)}]
        }
    }
    for {set i 0} {$i < $row_count} {incr i} {
        set left_start($i) [expr {$spine_inset + $spine_width + $edge_gap + $left_width - $side_width($i,left)}]
    }

    # Pins, with unit positions still relative to their row
    set segments [dict create]
    set row_pins {}
    set row_units {}
    set row_index 0
    foreach entry $rows {
        set pins {}
        set cursor(left) $left_start($row_index)
        set cursor(right) 0
        incr row_index
        set placed {}
        foreach group [dict get $entry groups] {
            set side [dict get $group side]
            set x [expr {$cursor($side) + [dict get $group indent]}]
            set position 0
            foreach unit [dict get $group units] size [dict get $group sizes] {
                set segment 0
                if {$unit ne "RD"} {
                    set segment [expr {[dict exists $segments $unit] ? [dict get $segments $unit] : 0}]
                    dict set segments $unit [expr {$segment + 1}]
                }
                lappend placed [list $side $unit $x $size $segment [dict get $group units]]
                foreach pin [unit_pins $unit [dict get $group units] $position $size $x $segment \
                                 [dict get $entry gate]] {
                    lappend pins [linsert $pin 0 $side]
                }
                set x [expr {$x + [dict get $size width]}]
                incr position
            }
            set cursor($side) [expr {$x + $group_gap}]
        }
        lappend row_pins $pins
        lappend row_units $placed
    }

    # Channels: channel i lies above row i, the last one below the last row
    for {set i 0} {$i <= $row_count} {incr i} {
        set from_above($i) {}
        set from_below($i) {}
    }
    for {set i 0} {$i < $row_count} {incr i} {
        foreach pin [lindex $row_pins $i] {
            lassign $pin side net x y direction via
            if {$direction eq "up"} {
                lappend from_below($i) $pin
            } else {
                lappend from_above([expr {$i + 1}]) $pin
            }
        }
    }

    # Pins that drop straight onto a rail
    set top_rail_net vdd
    set bottom_rail_net vss

    # Nets of each channel
    set net_channels [dict create]
    for {set i 0} {$i <= $row_count} {incr i} {
        set upper($i) {}
        set lower($i) {}
        foreach pin $from_above($i) {
            set net [lindex $pin 1]
            if {$i == $row_count && $net eq $bottom_rail_net} continue
            if {$net ni $upper($i)} {lappend upper($i) $net}
        }
        foreach pin $from_below($i) {
            set net [lindex $pin 1]
            if {$i == 0 && $net eq $top_rail_net} continue
            if {$net ni $lower($i)} {lappend lower($i) $net}
        }
        foreach net [lsort -unique [concat $upper($i) $lower($i)]] {
            dict lappend net_channels $net $i
        }
    }

    # Columns for nets in more than one channel, ports and supplies
    set columns {}
    dict for {net channels} $net_channels {
        if {[llength $channels] > 1 || $net in $port_order} {lappend columns $net}
    }
    foreach net $port_order {
        if {$net ni $columns && $net ni {vdd vss}} {
            error "port $net has no pin"
        }
    }
    set ordered {}
    foreach net $net_order {
        if {$net in $columns} {lappend ordered $net}
    }
    foreach net $columns {
        if {$net ni $ordered} {error "net $net needs a place in net_order ($columns)"}
    }
    set columns $ordered

    # Horizontal plan
    set strip_columns {}
    foreach net $columns {
        if {$net ni $local_columns} {lappend strip_columns $net}
    }
    set strip_x [expr {$spine_inset + $spine_width + $edge_gap + $left_width + $strip_gap}]
    set strip_width [expr {[llength $strip_columns] * $column_pitch}]
    set right_x [expr {$strip_x + $strip_width + $strip_gap}]
    set width [expr {$right_x + $right_width + $bias_reserve + $edge_gap + $spine_width + $spine_inset}]
    set index 0
    foreach net $strip_columns {
        set column_x($net) [expr {$strip_x + ($index + 0.5) * $column_pitch}]
        incr index
    }

    # Local columns stand over the middle of their pins. Columns closer than
    # a pitch are spread apart about their mean, as dp and out share the
    # middle of the cascode group.
    set centres {}
    foreach net $local_columns {
        if {$net ni $columns} continue
        set xs {}
        for {set i 0} {$i <= $row_count} {incr i} {
            foreach pin [concat $from_above($i) $from_below($i)] {
                lassign $pin side pin_net x
                if {$pin_net ne $net} continue
                lappend xs [expr {$side eq "right" ? $x + $right_x : $x}]
            }
        }
        lappend centres [list $net [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$xs]] / [llength $xs]}]]
    }
    set clusters {}
    foreach centre [lsort -real -index 1 $centres] {
        lassign $centre net x
        set last [lindex $clusters end]
        if {[llength $last] > 0} {
            set nets [lindex $last 0]
            set mean [expr {[lindex $last 1] / [llength $nets]}]
            set right_end [expr {$mean + ([llength $nets] - 1) * $column_pitch / 2.0}]
            if {$x - $right_end < $column_pitch} {
                lset clusters end [list [concat $nets $net] [expr {[lindex $last 1] + $x}]]
                continue
            }
        }
        lappend clusters [list $net $x]
    }
    foreach cluster $clusters {
        lassign $cluster nets sum
        set first [expr {$sum / [llength $nets] - ([llength $nets] - 1) * $column_pitch / 2.0}]
        foreach net $nets {
            set column_x($net) [snap $first]
            set first [expr {$first + $column_pitch}]
        }
    }
    foreach a $columns {
        foreach b $columns {
            if {$a ne $b && abs($column_x($a) - $column_x($b)) < $column_pitch - 0.01} {
                error "columns $a and $b fall together"
            }
        }
    }

    # Tracks: nets from above on top, shared nets next, nets from below last,
    # as far as the stubs allow. Where facing stubs leave no order, a net
    # with a column gets a second track for its stubs from below, both
    # tracks meeting on the column.
    for {set i 0} {$i <= $row_count} {incr i} {
        set split($i) {}
        foreach attempt {plain split} {
            set above {}
            set below {}
            set lower_nets {}
            foreach net $lower($i) {
                lappend lower_nets [expr {$net in $split($i) ? "$net.low" : $net}]
            }
            foreach list {from_above from_below} {
                foreach pin [set ${list}($i)] {
                    lassign $pin side net x
                    if {$side eq "right"} {set x [expr {$x + $right_x}]}
                    if {$list eq "from_above"} {
                        lappend above [list $net $x]
                    } else {
                        if {$net in $split($i)} {set net $net.low}
                        lappend below [list $net $x]
                    }
                }
            }
            if {![catch {order_tracks $i $upper($i) $lower_nets $above $below} order]} break
            if {$attempt eq "split"} {error $order}
            foreach net $upper($i) {
                if {$net in $lower($i) && $net in $columns} {lappend split($i) $net}
            }
        }
        set tracks($i) $order
    }

    # Vertical plan, from the bottom rail up
    set y $rail_height
    for {set i $row_count} {$i >= 0} {incr i -1} {
        set count [llength $tracks($i)]
        set height [expr {max($channel_min, 2 * $channel_edge + $count * $track_pitch)}]
        set channel_top($i) [expr {$y + $height}]
        set y $channel_top($i)
        set index 0
        foreach net $tracks($i) {
            set track_y($i,$net) [expr {$channel_top($i) - $channel_edge - ($index + 0.5) * $track_pitch}]
            incr index
        }
        if {$i > 0} {
            set row_y([expr {$i - 1}]) $y
            set y [expr {$y + [dict get [lindex $rows [expr {$i - 1}]] height]}]
        }
    }
    set height [expr {$y + $rail_height}]

    # Units
    for {set i 0} {$i < $row_count} {incr i} {
        set number 0
        foreach placed [lindex $row_units $i] {
            lassign $placed side unit x size segment group
            set left [expr {$side eq "left" ? $x : $right_x + $x}]
            box values [snap $left]um [snap $row_y($i)]um [snap $left]um [snap $row_y($i)]um
            set name [string tolower "[dict get [lindex $rows $i] name]_${unit}_$number"]
            magic::gencell {*}[linsert [unit_parameters $unit $group [dict get [lindex $rows $i] gate]] 1 $name]
            if {[dict exists $size lying]} {
                select cell $name
                clockwise 90
                set margin [dict get $size margin]
                move to [snap [expr {$left - $margin}]]um [snap [expr {$row_y($i) - $margin}]]um
                select clear
            }
            incr number
            if {$unit eq "RD"} {
                tie_dummy $left $row_y($i) $size
            }
        }
    }

    # Absolute pins per channel
    for {set i 0} {$i <= $row_count} {incr i} {
        foreach list {from_above from_below} {
            set absolute {}
            foreach pin [set ${list}($i)] {
                lassign $pin side net x y direction via
                set row [expr {$direction eq "up" ? $i : $i - 1}]
                if {$side eq "right"} {set x [expr {$x + $right_x}]}
                lappend absolute [list $net $x [expr {$y + $row_y($row)}] $via]
            }
            set ${list}($i) $absolute
        }
    }

    # Stubs, tracks and vias
    set rail_top [expr {$height - $rail_height / 2.0}]
    set rail_bottom [expr {$rail_height / 2.0}]
    set half_stub [expr {$stub_width / 2.0}]
    set half_track [expr {$track_width / 2.0}]
    for {set i 0} {$i <= $row_count} {incr i} {
        set stubs {}
        foreach pin $from_above($i) {
            lassign $pin net x y via
            if {$via} {
                gate_via $x $y
                set y [expr {$y + $half_track}]
            }
            if {$i == $row_count && $net eq $bottom_rail_net} {
                rect m2 [expr {$x - $half_stub}] [expr {$rail_bottom - $half_track}] [expr {$x + $half_stub}] $y
                via via1 $x $rail_bottom
                continue
            }
            set ty $track_y($i,$net)
            rect m2 [expr {$x - $half_stub}] [expr {$ty - $half_track}] [expr {$x + $half_stub}] $y
            lappend stubs [list $net $x [expr {$ty - $half_track}] $y]
        }
        foreach pin $from_below($i) {
            lassign $pin net x y via
            if {$net in $split($i)} {set net $net.low}
            if {$via} {
                gate_via $x $y
                set y [expr {$y - $half_track}]
            }
            if {$i == 0 && $net eq $top_rail_net} {
                rect m2 [expr {$x - $half_stub}] $y [expr {$x + $half_stub}] [expr {$rail_top + $half_track}]
                via via1 $x $rail_top
                continue
            }
            set ty $track_y($i,$net)
            rect m2 [expr {$x - $half_stub}] $y [expr {$x + $half_stub}] [expr {$ty + $half_track}]
            lappend stubs [list $net $x $y [expr {$ty + $half_track}]]
        }
        check_stubs $i $stubs

        foreach net $tracks($i) {
            set xs {}
            foreach stub $stubs {
                if {[lindex $stub 0] eq $net} {lappend xs [lindex $stub 1]}
            }
            track_vias [lsort -real $xs] $track_y($i,$net)
            set base [string map {.low {}} $net]
            if {[info exists column_x($base)]} {
                lappend xs $column_x($base)
                via via3 $column_x($base) $track_y($i,$net)
            }
            set x1 [expr {min([tcl::mathfunc::min {*}$xs] - $half_track, [tcl::mathfunc::max {*}$xs] - 0.6)}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $half_track, $x1 + 0.6)}]
            rect m3 $x1 [expr {$track_y($i,$net) - $half_track}] $x2 [expr {$track_y($i,$net) + $half_track}]
        }
    }

    # Columns
    foreach net $columns {
        set ys {}
        foreach i [dict get $net_channels $net] {
            lappend ys $track_y($i,$net)
            if {[info exists track_y($i,$net.low)]} {lappend ys $track_y($i,$net.low)}
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $half_track}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $half_track}]
        set x $column_x($net)
        if {$net eq "vdd"} {set y2 $rail_top; rail_stack $x $rail_top}
        if {$net eq "vss"} {set y1 $rail_bottom; rail_stack $x $rail_bottom}
        if {$net ni {vdd vss} && $net in $port_order} {set y1 0}
        if {$net eq "vdd"} {set y2 [expr {$y2 + $pad_size / 2.0}]}
        if {$net eq "vss"} {set y1 [expr {$y1 - $pad_size / 2.0}]}
        rect m4 [expr {$x - $half_track}] $y1 [expr {$x + $half_track}] $y2
    }

    # Rails and well tie spines
    rect m1 0 0 $width $rail_height
    rect m1 0 [expr {$height - $rail_height}] $width $height
    set vss_reach $rail_height
    set vdd_reach [expr {$height - $rail_height}]
    for {set i 0} {$i < $row_count} {incr i} {
        set pmos [row_is_pmos [lindex $rows $i]]
        if {$pmos} {
            set vdd_reach [expr {min($vdd_reach, $row_y($i) - 0.5)}]
        } else {
            set vss_reach [expr {max($vss_reach, $row_y($i) + 0.5)}]
        }
    }
    set vss_spine [expr {$spine_inset + $spine_width}]
    set vdd_spine [expr {$width - $spine_inset - $spine_width}]
    rect m1 $spine_inset 0 $vss_spine $vss_reach
    rect m1 $vdd_spine $vdd_reach [expr {$width - $spine_inset}] $height

    # Ring straps along each row's bottom ring line, to its spine
    for {set i 0} {$i < $row_count} {incr i} {
        set spans {}
        foreach group [dict get [lindex $rows $i] groups] {
            lappend spans [list [dict get $group side] [dict get $group width]]
        }
        set edges {}
        set cursor(left) $left_start($i)
        set cursor(right) $right_x
        foreach span $spans {
            lassign $span side group_width
            lappend edges [list $cursor($side) [expr {$cursor($side) + $group_width}]]
            set cursor($side) [expr {$cursor($side) + $group_width + $group_gap}]
        }
        set edges [lsort -real -index 0 $edges]
        set y1 [expr {$row_y($i) - 0.08}]
        set y2 [expr {$row_y($i) + 0.08}]
        if {[row_is_pmos [lindex $rows $i]]} {
            rect m1 [lindex $edges 0 0] $y1 $vdd_spine $y2
        } else {
            rect m1 $vss_spine $y1 [lindex $edges end 1] $y2
        }
    }

    # Ports
    set number 1
    foreach net $port_order {
        if {$net eq "vdd"} {
            set area [list 0 [expr {$height - $rail_height}] $width $height]
            set layer metal1
        } elseif {$net eq "vss"} {
            set area [list 0 0 $width $rail_height]
            set layer metal1
        } else {
            set x $column_x($net)
            set area [list [expr {$x - $half_track}] 0 [expr {$x + $half_track}] 0.6]
            set layer metal4
        }
        lassign $area x1 y1 x2 y2
        box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
        label $net c $layer
        select area label
        port make $number
        select clear
        incr number
    }

    property FIXED_BBOX "0 0 [snap $width] [snap $height]"
    puts [format "ota: %s %.3f x %.3f um, ldeg %s um" $cell $width $height $ldeg]
    foreach net $port_order {
        if {[info exists column_x($net)] && $net ni {vdd vss}} {
            puts [format "ota: %s port %s metal4 x %.3f" $cell $net $column_x($net)]
        }
    }
}

# Track order of one channel. A stub from above runs down to its own track
# and one from below up to its own, so where two of different nets come
# close, the net from above must have the higher track. These pairs order
# the tracks, and the zones and net_order settle the rest.
proc order_tracks {channel upper lower above below} {
    set clearance [expr {$::stub_width + 0.21}]
    set rank [dict create]
    set index 0
    foreach net [order_nets $upper] {
        if {$net ni $lower} {dict set rank $net [incr index]}
    }
    foreach net $upper {
        if {$net in $lower} {dict set rank $net [expr {1000 + [incr index]}]}
    }
    foreach net [lreverse [order_nets $lower]] {
        if {$net ni $upper} {dict set rank $net [expr {2000 + [incr index]}]}
    }

    set before [dict create]
    foreach net [dict keys $rank] {dict set before $net {}}
    foreach high $above {
        lassign $high net_high x_high
        foreach low $below {
            lassign $low net_low x_low
            if {$net_high eq $net_low || ![dict exists $rank $net_high] || ![dict exists $rank $net_low]} continue
            if {abs($x_high - $x_low) < $clearance && $net_high ni [dict get $before $net_low]} {
                dict lappend before $net_low $net_high
            }
        }
    }

    set order {}
    set left [dict keys $rank]
    while {[llength $left] > 0} {
        set best ""
        foreach net $left {
            set ready 1
            foreach other [dict get $before $net] {
                if {$other ni $order} {set ready 0; break}
            }
            if {$ready && ($best eq "" || [dict get $rank $net] < [dict get $rank $best])} {
                set best $net
            }
        }
        if {$best eq ""} {
            error "channel $channel: stubs of $left cross whatever the track order"
        }
        lappend order $best
        set left [lsearch -all -inline -not -exact $left $best]
    }
    return $order
}

# Nets in net_order first, in that order, then the rest as found
proc order_nets {nets} {
    set known {}
    set rest {}
    foreach net $::net_order {
        if {$net in $nets} {lappend known $net}
        if {"$net.low" in $nets} {lappend known $net.low}
    }
    foreach net $nets {
        if {$net ni $known} {lappend rest $net}
    }
    return [concat $known $rest]
}

proc row_is_pmos {entry} {
    global device
    foreach group [dict get $entry groups] {
        foreach unit [dict get $group units] {
            if {$unit ne "RD" && [dict get $device($unit) kind] eq "mos"} {
                return [expr {[dict get $device($unit) type] eq "p"}]
            }
        }
    }
    return 0
}

# Dummy resistor: both heads strapped in metal1 to its own ring
proc tie_dummy {x y size} {
    set labels [dict get $size labels]
    set top [expr {$y + [dict get $size height]}]
    foreach {label edge} [list R1 $top R2 $y] {
        lassign [dict get $labels $label] lx ly
        set cx [expr {$x + $lx}]
        set cy [expr {$y + $ly}]
        rect m1 [expr {$cx - 0.3}] [expr {min($cy, $edge)}] [expr {$cx + 0.3}] [expr {max($cy, $edge)}]
    }
}

# Via on a narrow gate's contact, whose metal1 is widened to enclose it
proc gate_via {x y} {
    via via1 $x $y
    pad_square m1 $x $y $::track_width
}

# Stacked vias from a column down to a metal1 rail
proc rail_stack {x y} {
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
    pad_square m2 $x $y $::pad_size
    pad_square m3 $x $y $::pad_size
}

# Vias from the stubs onto one track. Stubs of one net that come closer than
# the metal2 space (one from above, one from below) are bridged at the track
# and share one via.
proc track_vias {xs y} {
    set half [expr {$::track_width / 2.0}]
    set last ""
    foreach x $xs {
        if {$last ne "" && $x - $last < $::stub_width + 0.22} {
            rect m2 $last [expr {$y - $half}] $x [expr {$y + $half}]
            continue
        }
        via via2 $x $y
        set last $x
    }
}

# Stubs of different nets in one channel must not meet
proc check_stubs {channel stubs} {
    set clearance [expr {$::stub_width + 0.21}]
    foreach a $stubs {
        foreach b $stubs {
            lassign $a net_a xa a1 a2
            lassign $b net_b xb b1 b2
            if {$net_a eq $net_b} continue
            if {abs($xa - $xb) < $clearance && $a1 < $b2 && $b1 < $a2} {
                error "channel $channel: stubs of $net_a and $net_b meet near x $xa"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Both cells
# ----------------------------------------------------------------------------

# A Tcl error would leave Magic at its prompt with a zero exit code, so every
# failure is caught and turned into a non-zero exit for make.
proc draw_both {} {
    global root
    set ldeg_default [value_from $root/cells/ota.sch {ldeg=([0-9.]+)u}]
    set ldeg_gd [value_from $root/spice/ota_gd.spice {ldeg=([0-9.]+)u}]

    file mkdir $root/build/layout $root/build/gds
    foreach {cell ldeg} [list ota $ldeg_default ota_gd $ldeg_gd] {
        draw_ota $cell $ldeg
        cd $root/build/layout
        save $cell
        cd $root/build/gds
        gds write $cell
        cd $root
    }
    cd $root/build/layout
    writeall force
    cd $root
}

if {[catch draw_both message]} {
    puts stderr "ota.tcl: $message"
    exit 1
}
quit -noprompt
