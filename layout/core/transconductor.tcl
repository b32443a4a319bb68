# Transconductor core of ota.tcl and rgm.tcl, sourced once the cell has set
# cell, upper, upper_axis, lower, lower_axis, buses and port_buses

# Each device faces the channel with one gate contact and reaches its buses
# through metal2 stubs. A strip on the body net goes to the device's own
# guard ring at the far end instead. DTMOS devices keep both gate contacts and
# tie them to their ring, which is on the gate net.

set model(pfet) sky130::sky130_fd_pr__pfet_01v8
set model(nfet) sky130::sky130_fd_pr__nfet_01v8_lvt
set gate_to_contact(pfet) 0.32
set gate_to_contact(nfet) 0.275

set device_gap 0.3
set well_gap 2.0
set bus_pitch 0.8
set bus_width 0.4
set stub_width 0.28
set channel_margin 1.5
set ring_margin 2.0

source layout/core/draw.tcl

proc grid {value} {
    expr {round($value * 200) / 200.0}
}

# via1 with its extra metal along y, where the strips and stubs run
proc via1 {x y} {
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    area [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint metal1
    paint metal2
}

proc via2 {x y} {
    area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    lmap value $values {expr {$value / 200.0}}
}

# one generator device, centred on its ring and parked apart
proc generate {spec side} {
    global model device parked
    lassign $spec name kind w l nf strips gate body
    set finger [expr {$w / double($nf)}]
    set both [expr {$body ne "VDD" && $body ne "VSS"}]
    if {$both} {
        set contacts {topc 1 botc 1}
    } elseif {$side eq "upper"} {
        set contacts {topc 0 botc 1}
    } else {
        set contacts {topc 1 botc 0}
    }
    # short contacts on long gates leave room for the strips to pass
    set cover [expr {$l >= 1 ? 50 : 100}]
    box values 0 0 0 0
    magic::gencell $model($kind) $name w $finger l $l nf $nf guard 1 \
        {*}$contacts polycov $cover viagate $cover viagb 100 viagt 100
    lassign [bounds $name] x1 y1 x2 y2
    # parked apart until its row is placed, so no two copies coincide
    incr parked
    set x [expr {1000.0 * $parked}]
    shift $name [expr {$x - ($x1 + $x2) / 2.0}] [expr {-($y1 + $y2) / 2.0}]
    set device($name) [dict create x $x y 0 kind $kind w $finger l $l nf $nf strips $strips \
        gate $gate body $body both $both side $side \
        half_width [expr {($x2 - $x1) / 2.0}] half_height [expr {($y2 - $y1) / 2.0}]]
}

proc shift {name dx dy} {
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
}

proc put {name x y} {
    global device
    shift $name [expr {$x - [dict get $device($name) x]}] [expr {$y - [dict get $device($name) y]}]
    dict set device($name) x $x
    dict set device($name) y $y
}

# places a row of well groups around x = 0, rings aligned on line y
proc place_row {row side axis line} {
    global device device_gap well_gap
    set names {}
    set x 0
    set axis_x {}
    set index 0
    foreach group $row {
        lassign $group body specs
        if {$index > 0} {
            if {$index == $axis} {
                set axis_x [expr {$x + $well_gap / 2.0}]
            }
            set x [expr {$x + $well_gap}]
        }
        set first 1
        foreach spec $specs {
            generate $spec $side
            set name [lindex $spec 0]
            if {!$first} {
                set x [expr {$x + $device_gap}]
            }
            set first 0
            dict set device($name) left $x
            set x [expr {$x + 2 * [dict get $device($name) half_width]}]
            if {$name eq $axis} {
                set axis_x [expr {$x + $device_gap / 2.0}]
            }
            lappend names $name
        }
        incr index
    }
    foreach name $names {
        set half_width [dict get $device($name) half_width]
        set ring [expr {[dict get $device($name) half_height] - 0.265}]
        set x [grid [expr {[dict get $device($name) left] - $axis_x + $half_width}]]
        set y [expr {$side eq "upper" ? $line + $ring : $line - $ring}]
        put $name $x $y
    }
    return $names
}

proc strip_x {name index} {
    global device
    set d $device($name)
    set pitch [expr {[dict get $d l] + 0.29}]
    expr {[dict get $d x] + ($index - [dict get $d nf] / 2.0) * $pitch}
}

# diffusion centre, which a gate contact at one end only shifts
proc diffusion_y {name} {
    global device gate_to_contact
    set d $device($name)
    if {[dict get $d both]} {
        return [dict get $d y]
    }
    set shift [grid [expr {($gate_to_contact([dict get $d kind]) + 0.035) / 2.0}]]
    expr {[dict get $d side] eq "upper" ? [dict get $d y] + $shift : [dict get $d y] - $shift}
}

proc ring_y {name end} {
    global device
    set d $device($name)
    set ring [expr {[dict get $d half_height] - 0.265}]
    expr {$end eq "top" ? [dict get $d y] + $ring : [dict get $d y] - $ring}
}

proc contact_y {name end} {
    global device gate_to_contact
    set d $device($name)
    set reach [expr {[dict get $d w] / 2.0 + $gate_to_contact([dict get $d kind])}]
    expr {$end eq "top" ? [diffusion_y $name] + $reach : [diffusion_y $name] - $reach}
}

proc contact_half_width {name} {
    global device
    set l [dict get $device($name) l]
    expr {$l >= 1 ? ($l - 0.16) * 0.25 + 0.06 : 0.145}
}

# wiring requests, drawn once the buses are placed
set stubs {}

proc stub {net x y} {
    global stubs
    lappend stubs [list $net [grid $x] [grid $y]]
}

proc wire_device {name} {
    global device
    set d $device($name)
    set body [dict get $d body]
    set w [dict get $d w]
    set near [expr {[dict get $d side] eq "upper" ? "bottom" : "top"}]
    set far [expr {$near eq "top" ? "bottom" : "top"}]
    set sign [expr {$near eq "top" ? 1 : -1}]
    set centre [diffusion_y $name]

    # strips
    set index 0
    foreach net [dict get $d strips] {
        set x [strip_x $name $index]
        if {$net eq $body && ![dict get $d both]} {
            set end [expr {$centre - $sign * $w / 2.0}]
            set ring [ring_y $name $far]
            rect metal1 [expr {$x - 0.115}] [expr {min($end, $ring)}] \
                [expr {$x + 0.115}] [expr {max($end, $ring)}]
        } else {
            set y [expr {$centre + $sign * ($w / 2.0 - 0.3)}]
            via1 $x $y
            stub $net $x $y
        }
        incr index
    }

    # gate
    set half [contact_half_width $name]
    if {[dict get $d gate] eq $body} {
        if {[dict get $d nf] > 1} {
            # fingers alternate their contacts, the first at the bottom
            set pitch [expr {[dict get $d l] + 0.29}]
            set ends {}
            for {set finger 0} {$finger < [dict get $d nf]} {incr finger} {
                lappend ends [expr {$finger % 2 ? "top" : "bottom"}]
            }
        } else {
            set pitch 0
            set ends [expr {[dict get $d both] ? {bottom top} : $near}]
        }
        set finger 0
        foreach end $ends {
            if {[dict get $d nf] > 1} {
                set x [expr {[dict get $d x] + ($finger - ([dict get $d nf] - 1) / 2.0) * $pitch}]
            } else {
                set x [dict get $d x]
            }
            set y [contact_y $name $end]
            set ring [ring_y $name $end]
            rect metal1 [expr {$x - $half}] [expr {min($y, $ring)}] \
                [expr {$x + $half}] [expr {max($y, $ring)}]
            incr finger
        }
    } else {
        set x [dict get $d x]
        set y [contact_y $name $near]
        via1 $x $y
        stub [dict get $d gate] $x $y
    }
}

# metal1 along the ring bars of a group that face the channel
proc ring_line {names y} {
    global device
    set first $device([lindex $names 0])
    set last $device([lindex $names end])
    set x1 [expr {[dict get $first x] - [dict get $first half_width] + 0.15}]
    set x2 [expr {[dict get $last x] + [dict get $last half_width] - 0.15}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# one n-well across the gaps of a group
proc well_fill {names} {
    global device
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        set a $device($left)
        set b $device($right)
        set x1 [expr {[dict get $a x] + [dict get $a half_width] - 0.5}]
        set x2 [expr {[dict get $b x] - [dict get $b half_width] + 0.5}]
        set y1 [expr {max([dict get $a y] - [dict get $a half_height], [dict get $b y] - [dict get $b half_height])}]
        set y2 [expr {min([dict get $a y] + [dict get $a half_height], [dict get $b y] + [dict get $b half_height])}]
        rect nwell $x1 $y1 $x2 $y2
    }
}

file mkdir build/layout
set parked 0
drc off
load $cell -silent

# rows around the channel, nfet rings at y = 0
set channel_bottom [expr {$channel_margin}]
set channel_top [expr {$channel_bottom + ([llength $buses] - 1) * $bus_pitch}]
set upper_line [expr {$channel_top + $channel_margin}]
set lower_line 0
set upper_names [place_row $upper upper $upper_axis $upper_line]
set lower_names [place_row $lower lower $lower_axis $lower_line]

foreach name [concat $upper_names $lower_names] {
    wire_device $name
}

# ring lines, each its well's tap, with a stub from the gap between the
# first two devices
foreach group $upper {
    lassign $group body specs
    set names [lmap spec $specs {lindex $spec 0}]
    if {$body ne "VSS"} {
        well_fill $names
    }
    ring_line $names $upper_line
    set a $device([lindex $names 0])
    set x [expr {[dict get $a x] + [dict get $a half_width] + $device_gap / 2.0}]
    via1 $x $upper_line
    stub $body $x $upper_line
}
set a $device([lindex $lower_names 0])
set x [expr {[dict get $a x] + [dict get $a half_width] + $device_gap / 2.0}]
via1 $x $lower_line
stub VSS $x $lower_line

# buses
set index 0
foreach net $buses {
    set bus_y($net) [expr {$channel_bottom + $index * $bus_pitch}]
    incr index
}

set left_edge 1e9
set right_edge -1e9
set top_edge -1e9
set bottom_edge 1e9
foreach name [concat $upper_names $lower_names] {
    set d $device($name)
    set left_edge [expr {min($left_edge, [dict get $d x] - [dict get $d half_width])}]
    set right_edge [expr {max($right_edge, [dict get $d x] + [dict get $d half_width])}]
    set bottom_edge [expr {min($bottom_edge, [dict get $d y] - [dict get $d half_height])}]
    set top_edge [expr {max($top_edge, [dict get $d y] + [dict get $d half_height])}]
}

# stubs, checked against each other before drawing
set spans {}
foreach request $stubs {
    lassign $request net x y
    if {![info exists bus_y($net)]} {
        error "$cell: no bus for net $net"
    }
    set y1 [expr {min($y, $bus_y($net)) - 0.18}]
    set y2 [expr {max($y, $bus_y($net)) + 0.18}]
    foreach span $spans {
        lassign $span other ox oy1 oy2
        if {$other ne $net && abs($ox - $x) < $stub_width + 0.14 && $y1 < $oy2 + 0.14 && $oy1 < $y2 + 0.14} {
            error "$cell: stub of $net at x = $x crosses one of $other at x = $ox"
        }
    }
    lappend spans [list $net $x $y1 $y2]
    rect metal2 [expr {$x - $stub_width / 2.0}] $y1 [expr {$x + $stub_width / 2.0}] $y2
    via2 $x $bus_y($net)
    lappend reach($net) $x
}

set ring_left [expr {$left_edge - $ring_margin}]
set ring_right [expr {$right_edge + $ring_margin}]
foreach net $buses {
    if {$net in $port_buses} {
        set x1 [expr {$ring_left - 0.5}]
        set x2 [expr {$ring_right + 0.5}]
    } else {
        set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    }
    rect metal3 $x1 [expr {$bus_y($net) - $bus_width / 2.0}] $x2 [expr {$bus_y($net) + $bus_width / 2.0}]
}

# substrate ring around the block on VSS, with metal1 over its sides
set ring_bottom [expr {$bottom_edge - $ring_margin}]
set ring_top [expr {$top_edge + $ring_margin}]
substrate_ring $ring_left $ring_bottom $ring_right $ring_top

# nfet ring line on VSS, out to the block ring
rect metal1 [expr {$ring_left - 0.115}] [expr {$lower_line - 0.115}] \
    [expr {$ring_right + 0.115}] [expr {$lower_line + 0.115}]

# ports
foreach net $port_buses {
    area [expr {$ring_left - 0.5}] [expr {$bus_y($net) - $bus_width / 2.0}] \
        [expr {$ring_left + 0.5}] [expr {$bus_y($net) + $bus_width / 2.0}]
    label $net c metal3
}

select top cell
puts "$cell: [llength [concat $upper_names $lower_names]] devices,\
    [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write build/layout/$cell.gds
quit -noprompt
