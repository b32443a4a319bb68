# caps: C2 (88 units on x) and C1 (44 units on z), common centroid, dummy ring

# Array of 11 rows by 12 columns of used units, in a ring of dummies. C1 takes
# the diagonals where (row + column) mod 3 is 2, four units in every row. The
# pattern is point-symmetric about the array's centre, so both centroids fall
# there.
set rows 11
set columns 12
set pitch_x 33.0
set pitch_y 35.0

# unit as the generator draws it at w = l = 30, in um from its lower left:
# m3 bottom plate 31.86 x 30.4, capm centred at (15.2, 15.2), bottom-plate
# strip on m4 at x 31.36 to 31.84, y 0.06 to 30.34
set unit_width 31.86
set unit_height 30.4
set centre 15.2
set strip_right 31.6

# Magic counts m4 over the capm as m4-to-m3 overlap (84 aF/um^2) on top of
# the device's own capacitance, although the capm shields it. The top-plate
# contact and its m4 are narrowed to a centred strip of this percentage of
# the width to keep that error near 10 fF a unit.
set contact_cover 10

# Each gap between rows carries one m4 channel, x in even gaps and z in odd
# ones, so every unit reaches its own net with a short stub and no wire
# crosses another. x channels end on a bus at the left, z channels on one at
# the right. The x channels are wider so that each net has about the same
# wiring capacitance per unit, which keeps C1/C2 at 0.5 after extraction.
set channel_width(x) 3.4
set channel_width(z) 1.0
set stub_width 2.0
set bus_width 3.0

source layout/core/draw.tcl

proc channel_net {gap} {
    expr {$gap % 2 == 0 ? "x" : "z"}
}

# channel above row gap, as {bottom top}
proc channel {gap} {
    global pitch_y unit_height channel_width
    set width $channel_width([channel_net $gap])
    set bottom [expr {$gap * $pitch_y + ($pitch_y + $unit_height - $width) / 2.0}]
    list $bottom [expr {$bottom + $width}]
}

proc unit_net {row column} {
    global rows columns
    if {$row == 0 || $column == 0 || $row == $rows + 1 || $column == $columns + 1} {
        return dummy
    }
    expr {($row + $column) % 3 == 2 ? "z" : "x"}
}

file mkdir build/layout
drc off
load caps -silent
box values 0 0 0 0

# pattern check
foreach net {x z} {
    set count($net) 0
    set row_sum($net) 0
    set column_sum($net) 0
}
for {set row 1} {$row <= $rows} {incr row} {
    for {set column 1} {$column <= $columns} {incr column} {
        set net [unit_net $row $column]
        incr count($net)
        incr row_sum($net) $row
        incr column_sum($net) $column
    }
}
if {$count(x) != 88 || $count(z) != 44} {
    error "caps: the pattern has $count(x) units on x and $count(z) on z"
}
foreach net {x z} {
    if {2 * $row_sum($net) != ($rows + 1) * $count($net) ||
        2 * $column_sum($net) != ($columns + 1) * $count($net)} {
        error "caps: the centroid of the $net units is off the array's centre"
    }
}

# units and their stubs
set prefix(z) c1
set prefix(x) c2
set prefix(dummy) dummy
foreach net {x z dummy} {
    set index($net) 0
}
for {set row 0} {$row <= $rows + 1} {incr row} {
    for {set column 0} {$column <= $columns + 1} {incr column} {
        set net [unit_net $row $column]
        set x0 [expr {$column * $pitch_x}]
        set y0 [expr {$row * $pitch_y}]
        box position ${x0}um ${y0}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $prefix($net)_$index($net) \
            w 30 l 30 ccov $contact_cover
        incr index($net)

        set middle [expr {$x0 + $centre}]
        if {$net eq "dummy"} {
            # top plate to its own bottom-plate strip, so the dummy is shorted
            rect metal4 $middle [expr {$y0 + $centre - 2.0}] [expr {$x0 + $strip_right}] [expr {$y0 + $centre + 2.0}]
            continue
        }
        set left [expr {$middle - $stub_width / 2.0}]
        set right [expr {$middle + $stub_width / 2.0}]
        if {[channel_net $row] eq $net} {
            rect metal4 $left [expr {$y0 + $unit_height - 5.0}] $right [lindex [channel $row] 1]
        } else {
            rect metal4 $left [lindex [channel [expr {$row - 1}]] 0] $right [expr {$y0 + 5.0}]
        }
    }
}

# bottom plates as one m3 sheet on VSS
set array_right [expr {($columns + 1) * $pitch_x + $unit_width}]
set array_top [expr {($rows + 1) * $pitch_y + $unit_height}]
rect metal3 0 0 $array_right $array_top

# channels and buses
set left_bus_left [expr {-2.0 - $bus_width}]
set left_bus_right -2.0
set right_bus_left [expr {$array_right + 2.0}]
set right_bus_right [expr {$right_bus_left + $bus_width}]
set left_end [expr {($columns + 1) * $pitch_x - 0.5}]
set right_start [expr {$pitch_x - 0.5}]
set left_span [list [lindex [channel 0] 0] [lindex [channel [expr {$rows - 1}]] 1]]
set right_span [list [lindex [channel 1] 0] [lindex [channel $rows] 1]]
for {set gap 0} {$gap <= $rows} {incr gap} {
    lassign [channel $gap] bottom top
    if {[channel_net $gap] eq "x"} {
        rect metal4 $left_bus_left $bottom $left_end $top
    } else {
        rect metal4 $right_start $bottom $right_bus_right $top
    }
}
rect metal4 $left_bus_left [lindex $left_span 0] $left_bus_right [lindex $left_span 1]
rect metal4 $right_bus_left [lindex $right_span 0] $right_bus_right [lindex $right_span 1]

# ports
area $left_bus_left [lindex $left_span 0] $left_bus_right [lindex $left_span 1]
label x c metal4
area $right_bus_left [lindex $right_span 0] $right_bus_right [lindex $right_span 1]
label z c metal4
area 0 0 $array_right 2.0
label VSS c metal3

select top cell
puts "caps: $index(x) units on x, $index(z) on z, $index(dummy) dummies,\
    [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write build/layout/caps.gds
quit -noprompt
