# ----------------------------------------------------------------------------
# bias.tcl    Magic layout of the cascoded constant-gm bias
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl
# Writes build/layout/bias.mag and build/gds/bias.gds.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout] [file join $root build gds]
cd [file join $root build layout]
random seed 1
drc off
units microns

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# One row, every unit a single finger in its own guard ring, bottoms aligned
# on a ring rail: PMOS on vdd, then NMOS and resistors on vss. A group is a
# run of equal units abutted ring to ring. Multi-finger devices are split
# into their fingers, the mirror halves interleaved about the group's middle,
# with a dummy on the group's rail at each end. D, P and R are dummies.

set floorplan {
    vdd {D MP1 MP2 MP1 MP2 MP2 MP1 MP2 MP1 D}
    vdd {D MP1C MP2C MP1C MP2C MP2C MP1C MP2C MP1C D}
    vdd {MPB}
    vdd {MS8 MS1}
    vdd {MSE MIP}
    vdd {MDP MDC}
    vss {D MN2 MN2 MN2 MN2 MN1 MN1 MN2 MN2 MN2 MN2 D}
    vss {D MN2C MN2C MN2C MN2C MN1C MN1C MN2C MN2C MN2C MN2C D}
    vss {MNB}
    vss {MS2}
    vss {MS3 MS3}
    vss {MS5}
    vss {MS7}
    vss {MS4}
    vss {MS6}
    vss {MR}
    vss {MIN}
    vss {MDN MDK MDL}
    vss {R RCA RCB RCC R1A R1B R1C R1D RCD RCE RCF RCG R}
}

# Channel tracks below the row, nearest first
set tracks {
    vss vdd vp p1 pc vpc vnc nc nr ncas vbn kick lv su enb en
    r1b r1c r1d rcb rcc rcd rce rcf rcg
}
set ports {en vbn vdd vss}

set group_gap   1.8     ;# between groups; keeps PMOS wells 0.8 um apart
set rail_low   -0.45    ;# ring rail on Metal1, about the rings' bottom edge
set rail_high   0.10
set first_track -1.2
set track_pitch  0.6
set track_width  0.3
set stub_width   0.2
set via_size     0.2
set pad_long     0.32   ;# Metal1 under a gate via, endcaps along the gate bar
set pad_short    0.22
set pad_stripe   0.3    ;# Metal1 under a stripe via, for the least area
set endcap       0.15   ;# stub past its vias
set west_edge   -2.0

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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc track_y {net} {
    set index [lsearch -exact $::tracks $net]
    if {$index < 0} {error "net $net has no track"}
    return [expr {$::first_track - $index * $::track_pitch}]
}

# ----------------------------------------------------------------------------
# Devices from the schematic's netlist
# ----------------------------------------------------------------------------
# w is the total width over ng fingers (um). Resistors keep their length.

set handle [open [file join $root build netlist bias.spice]]
foreach line [split [read $handle] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x(\S+)$} [lindex $words 0] -> name]} continue
    set fields [dict create nets [lrange $words 1 4] model [lindex $words 5] ng 1]
    foreach word $words {
        if {[regexp {^ng=(\d+)$} $word -> value]} {
            dict set fields ng $value
        } elseif {[regexp {^(w|l)=([0-9.e+-]+)(u?)$} $word -> key value unit]} {
            dict set fields $key [expr {$unit eq "u" ? $value : $value * 1e6}]
        }
    }
    if {[lindex $words 4] eq "rppd"} {
        dict set fields model rppd
        dict set fields nets [lrange $words 1 3]
    }
    set device($name) $fields
}
close $handle

# A net on one pin alone is left without a wire, as in the schematic
set pins [dict create]
foreach name [array names device] {
    set nets [dict get $device($name) nets]
    foreach net [lrange $nets 0 [expr {[dict get $device($name) model] eq "rppd" ? 1 : 2}]] {
        dict incr pins $net
    }
}

# Every device must be drawn with all of its fingers
foreach {rail group} $floorplan {
    foreach unit $group {
        if {[info exists device($unit)]} {dict incr drawn $unit}
    }
}
foreach name [array names device] {
    set fingers [dict get $device($name) ng]
    if {![dict exists $drawn $name] || [dict get $drawn $name] != $fingers} {
        error "$name has $fingers fingers in the netlist, [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}] in the floor plan"
    }
}

# Generator and nets of one unit; a dummy copies the first real unit of its group
proc unit_of {unit group rail} {
    global device
    if {![info exists device($unit)]} {
        foreach other $group {
            if {[info exists device($other)]} {set unit $other; break}
        }
        set dummy 1
    } else {
        set dummy 0
    }
    set entry $device($unit)
    set model [dict get $entry model]
    if {$model eq "rppd"} {
        lassign [dict get $entry nets] plus minus
        if {$dummy} {set plus $rail; set minus $rail}
        return [list [list sg13g2::rppd w [dict get $entry w] l [dict get $entry l] bar 0 guard 1] \
            [dict create R1 $plus R2 $minus]]
    }
    lassign [dict get $entry nets] drain gate source
    if {$dummy} {set drain $rail; set gate $rail; set source $rail}
    set generator [expr {$model eq "sg13_lv_nmos" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    set finger [snap [expr {[dict get $entry w] / [dict get $entry ng]}]]
    return [list [list $generator w $finger l [dict get $entry l] nf 1 guard 1 topc 1 botc 0 \
        conn_gates 1 full_metal 1 set_y_to_guard 0.34 viasrc 0 viadrn 0 viagate 0] \
        [dict create D $drain G $gate S $source]]
}

# Fixed box and port positions of a generated unit, from a probe at the origin
proc measure {parameters} {
    global measured
    if {[info exists measured($parameters)]} {return $measured($parameters)}
    box values 0 0 0 0
    magic::gencell {*}[linsert $parameters 1 probe_unit]
    set definition [instance list celldef probe_unit]
    select cell probe_unit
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
    load bias
    set measured($parameters) [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] labels $labels]
    return $measured($parameters)
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

cellname rename (UNNAMED) bias
load bias

# ----------------------------------------------------------------------------
# Units, stubs and rails
# ----------------------------------------------------------------------------
# A generated unit lands with its fixed box's lower left at the box position,
# so each is generated there directly. Stripe and gate pins drop to their
# tracks on Metal2. A resistor's heads have the generator's own vias, and its
# top head drops on Metal4 to pass the bottom one. A gate whose net is its
# ring's, beside stripes too close for a Metal2 stub, is tied to the ring on
# Metal1 instead.

set x 0.0
set count 0
set reach [dict create]
set rail_runs {}
foreach {rail group} $floorplan {
    set group_start $x
    foreach unit $group {
        lassign [unit_of $unit $group $rail] parameters nets
        set size [measure $parameters]
        box values ${x}um 0um ${x}um 0um
        magic::gencell {*}[linsert $parameters 1 U[incr count]_$unit]

        dict for {pin net} $nets {
            lassign [dict get $size labels $pin] lx ly
            set px [expr {$x + $lx}]
            set py $ly
            if {[dict exists $pins $net] && [dict get $pins $net] == 1} continue
            set ty [track_y $net]
            if {$pin in {D S}} {
                # Below a long gate's contact bar, which spans the stripes of a narrow finger
                set py [expr {min($ly, [lindex [dict get $size labels G] 1] - 0.41)}]
            }
            if {$pin eq "G" && $net eq $rail} {
                lassign [dict get $size labels D] dx
                if {abs($lx - $dx) < 0.45} {
                    rect metal1 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [dict get $size height]
                    continue
                }
            }
            if {$pin eq "R1"} {
                # Top head: over the body on Metal4, clear of the bottom head's Metal2
                rect metal3 [expr {$px - 0.16}] [expr {$py - 0.25}] [expr {$px + 0.16}] [expr {$py + 0.25}]
                square via2 $px $py $via_size
                square via3 $px $py $via_size
                rect metal4 [expr {$px - $stub_width / 2}] [expr {$ty - $via_size / 2 - $endcap}] \
                    [expr {$px + $stub_width / 2}] [expr {$py + $via_size / 2 + $endcap}]
                square via3 $px $ty $via_size
            } else {
                if {$pin eq "G"} {
                    rect metal1 [expr {$px - $pad_long / 2}] [expr {$py - $pad_short / 2}] \
                        [expr {$px + $pad_long / 2}] [expr {$py + $pad_short / 2}]
                } elseif {$pin ne "R2"} {
                    square metal1 $px $py $pad_stripe
                }
                if {$pin ne "R2"} {square via1 $px $py $via_size}
                rect metal2 [expr {$px - $stub_width / 2}] [expr {$ty - $via_size / 2 - $endcap}] \
                    [expr {$px + $stub_width / 2}] [expr {$py + $via_size / 2 + $endcap}]
                square via2 $px $ty $via_size
            }
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] low high
                dict set reach $net [list [expr {min($low, $px)}] [expr {max($high, $px)}]]
            } else {
                dict set reach $net [list $px $px]
            }
        }
        set x [expr {$x + [dict get $size width]}]
    }
    lappend rail_runs $rail $group_start $x
    set x [expr {$x + $group_gap}]
}
set east_edge [expr {$x - $group_gap + 2.0}]

# Ring rails, one run under each group, each dropped to its track at both
# ends beside the group. Runs stop 0.3 um apart, since vdd and vss alternate.
foreach {rail start end} $rail_runs {
    rect metal1 [expr {$start - 0.75}] $rail_low [expr {$end + 0.75}] $rail_high
    foreach column [list [expr {$start - 0.5}] [expr {$end + 0.5}]] {
        set ty [track_y $rail]
        square via1 $column [expr {($rail_low + $rail_high) / 2}] $via_size
        rect metal2 [expr {$column - $stub_width / 2}] [expr {$ty - $via_size / 2 - $endcap}] \
            [expr {$column + $stub_width / 2}] $rail_high
        square via2 $column $ty $via_size
        lassign [dict get $reach $rail] low high
        dict set reach $rail [list [expr {min($low, $column)}] [expr {max($high, $column)}]]
    }
}

# ----------------------------------------------------------------------------
# Tracks and ports
# ----------------------------------------------------------------------------
# Ports leave on Metal3 at the west edge.

dict for {net span} $reach {
    lassign $span low high
    if {$net in $ports} {set low $west_edge}
    set ty [track_y $net]
    rect metal3 [expr {$low - 0.3}] [expr {$ty - $track_width / 2}] [expr {$high + 0.3}] [expr {$ty + $track_width / 2}]
}

set index 0
foreach net $ports {
    set ty [track_y $net]
    box values [snap $west_edge]um [snap [expr {$ty - $track_width / 2}]]um \
        [snap [expr {$west_edge + 0.5}]]um [snap [expr {$ty + $track_width / 2}]]um
    label $net w metal3
    select area label
    port make [incr index]
    select clear
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

select top cell
puts "bias: [format %.3f [expr {$east_edge - $west_edge}]] um wide, $count units"
save bias
writeall force
gds write [file join $root build gds bias.gds]
quit -noprompt
