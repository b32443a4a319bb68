# caps: C1 (44 units, z to VSS) and C2 (54 units, s to x), common centroid, dummy ring

# Array of 7 rows by 14 columns in a ring of dummies. The columns go in
# pairs, and the pairs form a checkerboard with C1 where row + pair is even,
# so a C2 unit faces C1 across the narrow column gap on one side only, not
# two as in a plain checkerboard, which keeps x's sidewall coupling to VSS
# down. The checkerboard gives C1 25 pairs; the centre pair and two pairs
# placed point-symmetric about it go to C2. That leaves 44 units of C1 and 54
# of C2, and the pattern stays point-symmetric about the array's centre, so
# both centroids fall there.
set rows 7
set columns 14
set swapped {{4 4} {2 2} {6 6}}
set pitch_x 33.0
set pitch_y 35.0

# unit as the generator draws it at w = l = 30, in um from its lower left:
# m3 bottom plate 31.86 x 30.4, capm centred at (15.2, 15.2), top-plate
# contact on m4 from y 0.4 to 30.0, bottom-plate strip on m4 at x 31.36 to
# 31.84, y 0.06 to 30.34
set unit_width 31.86
set unit_height 30.4
set centre 15.2
set contact_bottom 0.4
set contact_top 30.0
set strip_right 31.6

# Magic counts m4 over the capm as m4-to-m3 overlap (84 aF/um^2) on top of
# the device's own capacitance, although the capm shields it. The top-plate
# contact and its m4 are narrowed to a centred strip of this percentage of
# the width to keep that error near 10 fF a unit.
set contact_cover 10

# Each gap between rows carries an m3 tooth for the bottom plates with an m4
# channel for the top plates stacked over it: VSS under z in even gaps, x
# under s in odd ones. Every row lies between one gap of each kind, so each
# unit reaches both of its nets with short stubs, and the only m4-over-m3
# coupling the wiring adds sits across C1 or C2 itself. The x teeth end on a
# spine at the left edge, the VSS teeth on one at the right, and each spine
# carries its top-plate bus. Fringe to the substrate, not area, sets most of
# the wiring's share of x and s, so the wires are narrow.
set wire_width 0.5
set stub_width 1.0

source layout/core/draw.tcl

# bottom-plate net of a gap or a unit
proc gap_net {gap} {
    expr {$gap % 2 == 0 ? "VSS" : "x"}
}

proc bottom_net {kind} {
    expr {$kind eq "c2" ? "x" : "VSS"}
}

# middle of the gap above a row
proc gap_middle {gap} {
    global pitch_y unit_height
    expr {$gap * $pitch_y + ($pitch_y + $unit_height) / 2.0}
}

proc unit_kind {row column} {
    global rows columns swapped
    if {$row == 0 || $column == 0 || $row == $rows + 1 || $column == $columns + 1} {
        return dummy
    }
    set pair [expr {($column + 1) / 2}]
    if {[list $row $pair] in $swapped} {
        return c2
    }
    expr {($row + $pair) % 2 == 0 ? "c1" : "c2"}
}

file mkdir build/layout
drc off
load caps -silent
box values 0 0 0 0

# pattern check
foreach kind {c1 c2} {
    set count($kind) 0
    set row_sum($kind) 0
    set column_sum($kind) 0
}
for {set row 1} {$row <= $rows} {incr row} {
    for {set column 1} {$column <= $columns} {incr column} {
        set kind [unit_kind $row $column]
        if {$kind eq "dummy"} {
            continue
        }
        incr count($kind)
        incr row_sum($kind) $row
        incr column_sum($kind) $column
    }
}
if {$count(c1) != 44 || $count(c2) != 54} {
    error "caps: the pattern has $count(c1) units of C1 and $count(c2) of C2"
}
foreach kind {c1 c2} {
    if {2 * $row_sum($kind) != ($rows + 1) * $count($kind) ||
        2 * $column_sum($kind) != ($columns + 1) * $count($kind)} {
        error "caps: the centroid of $kind is off the array's centre"
    }
}

# units and their stubs
foreach kind {c1 c2 dummy} {
    set index($kind) 0
}
foreach layer {metal3 metal4} {
    for {set gap 0} {$gap <= $rows} {incr gap} {
        set reach_left($layer,$gap) {}
        set reach_right($layer,$gap) {}
    }
}
for {set row 0} {$row <= $rows + 1} {incr row} {
    for {set column 0} {$column <= $columns + 1} {incr column} {
        set kind [unit_kind $row $column]
        set x0 [expr {$column * $pitch_x}]
        set y0 [expr {$row * $pitch_y}]
        box position ${x0}um ${y0}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${kind}_$index($kind) \
            w 30 l 30 ccov $contact_cover
        incr index($kind)

        set middle [expr {$x0 + $centre}]
        if {$kind eq "dummy"} {
            # top plate to its own bottom-plate strip, so the dummy is shorted
            rect metal4 $middle [expr {$y0 + $centre - 2.0}] [expr {$x0 + $strip_right}] [expr {$y0 + $centre + 2.0}]
        }

        # stubs into the gap above or below that holds the bottom plate's net
        if {[gap_net $row] eq [bottom_net $kind]} {
            set gap $row
            set edge [expr {$y0 + $unit_height}]
            set contact_end [expr {$y0 + $contact_top - 1.0}]
        } else {
            set gap [expr {$row - 1}]
            set edge $y0
            set contact_end [expr {$y0 + $contact_bottom + 1.0}]
        }
        set left [expr {$middle - $stub_width / 2.0}]
        set right [expr {$middle + $stub_width / 2.0}]
        set wire [gap_middle $gap]
        set layers metal3
        rect metal3 $left $edge $right $wire
        if {$kind ne "dummy"} {
            rect metal4 $left $contact_end $right $wire
            lappend layers metal4
        }
        foreach layer $layers {
            lappend reach_left($layer,$gap) $left
            lappend reach_right($layer,$gap) $right
        }
    }
}

# spines at the array's sides, on these centre lines
set spine_space 1.5
set half [expr {$wire_width / 2.0}]
set array_right [expr {($columns + 1) * $pitch_x + $unit_width}]
set left_axis [expr {-$spine_space - $half}]
set right_axis [expr {$array_right + $spine_space + $half}]

# teeth and channels, each only as long as its outermost stub. With an odd
# row count the top dummy row reaches VSS through a gap above the array,
# which carries dummy stubs alone.
for {set gap 0} {$gap <= $rows + 1} {incr gap} {
    set bottom [expr {[gap_middle $gap] - $half}]
    set top [expr {[gap_middle $gap] + $half}]
    foreach layer {metal3 metal4} {
        if {![info exists reach_left($layer,$gap)] || [llength $reach_left($layer,$gap)] == 0} {
            continue
        }
        if {[gap_net $gap] eq "x"} {
            set from [expr {$left_axis - $half}]
            set to [tcl::mathfunc::max {*}$reach_right($layer,$gap)]
        } else {
            set from [tcl::mathfunc::min {*}$reach_left($layer,$gap)]
            set to [expr {$right_axis + $half}]
        }
        rect $layer $from $bottom $to $top
    }
}

# spines and buses, each up to the last gap of its net
set left_spine [list [expr {$left_axis - $half}] [expr {$left_axis + $half}]]
set right_spine [list [expr {$right_axis - $half}] [expr {$right_axis + $half}]]
set last_x_gap [expr {$rows % 2 == 1 ? $rows : $rows - 1}]
set last_z_gap [expr {$rows % 2 == 0 ? $rows : $rows - 1}]
set last_vss_gap [expr {$rows % 2 == 0 ? $rows : $rows + 1}]
set s_span [list [expr {[gap_middle 1] - $half}] [expr {[gap_middle $last_x_gap] + $half}]]
set z_span [list [expr {[gap_middle 0] - $half}] [expr {[gap_middle $last_z_gap] + $half}]]
set vss_top [expr {[gap_middle $last_vss_gap] + $half}]
rect metal4 [lindex $left_spine 0] [lindex $s_span 0] [lindex $left_spine 1] [lindex $s_span 1]
rect metal4 [lindex $right_spine 0] [lindex $z_span 0] [lindex $right_spine 1] [lindex $z_span 1]

# The m3 spines run on to the bottom edge, where x and VSS are labelled
# clear of the buses above them.
rect metal3 [lindex $left_spine 0] 0 [lindex $left_spine 1] [lindex $s_span 1]
rect metal3 [lindex $right_spine 0] 0 [lindex $right_spine 1] $vss_top

# ports
area [lindex $left_spine 0] 0 [lindex $left_spine 1] 2.0
label x c metal3
area [lindex $right_spine 0] 0 [lindex $right_spine 1] 2.0
label VSS c metal3
area [lindex $left_spine 0] [lindex $s_span 0] [lindex $left_spine 1] [lindex $s_span 1]
label s c metal4
area [lindex $right_spine 0] [lindex $z_span 0] [lindex $right_spine 1] [lindex $z_span 1]
label z c metal4

select top cell
puts "caps: $index(c1) units of C1, $index(c2) of C2, $index(dummy) dummies,\
    [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write build/layout/caps.gds
quit -noprompt
