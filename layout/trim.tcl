# trim: reference diode and four 5-bit output mirrors in one unit array, with
# a row of lvt cascodes below it and the sense sink's own rows above it

# Array of 20 rows by 22 columns of units in a ring of dummies. The cells are
# taken in pairs through the array's centre, so every leg of an even number
# of units has its centroid there. The four single LSB units share the four
# middle cells. The other legs fill the pairs from the centre outwards,
# smallest first and the four outputs in turn, and the bases and the
# reference diode share the outer rows. The last pairs are spare dummies.
set rows 20
set columns 22
set pitch 9.0
set length 8
set outputs {ota ra rb cdu}
set unit_width(ref) 2.5
set unit_width(dummy) 2.5
set unit_width(ota) 2.5
set unit_width(ra) 2.5
set unit_width(rb) 2.5
set unit_width(cdu) 2.5

# cascode row below the array, in the order drawn
set cascode_width 32
set cascode_length 4
set cascode_pitch 6.0
set cascode_y -33.5
set cascodes {}
foreach output {ota ra} {
    lappend cascodes {*}[lrepeat 5 $output]
}
lappend cascodes {*}[lrepeat 8 ref]
foreach output {rb cdu} {
    lappend cascodes {*}[lrepeat 5 $output]
}

# Sense sink ib_s above the array, in rows of its own larger units with a
# dummy at each end. Its ratio only has to stay above a floor, so it keeps
# out of the common-centroid array, but its gates sit on iref strips and its
# sources on tap strips like the array's rows. Its tracks run right to a bus
# over the VSS rail, which keeps the sense node away from the code buses.
set sink_units 56
set sink_rows 7
set sink_width 5
set sink_length 16
set sink_pitch 17.0

# Every row has below it a substrate tap strip that also takes the sources,
# then one metal2 track for each leg net in the row. Above the gates runs
# the row's iref strip on metal1.
set track_pitch 0.5
set track_width 0.32
set bus_pitch 1.0
set switch_pitch 2.6

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square contact of the given half side
proc via {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc device {name x y width length {model nfet_01v8}} {
    box position [um $x] [um [expr {$y - 0.13}]]
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $width l $length nf 1 guard 0 topc 1 botc 0 full_metal 0
}

proc output_of {net} {
    lindex [split $net _] 0
}

# placement order
set pairs {}
for {set row 0} {$row < $rows / 2} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lappend pairs [list [expr {abs(2 * $row - $rows + 1)}] \
            [expr {abs(2 * $column - $columns + 1)}] $row $column]
    }
}
set pairs [lsort -integer -index 0 [lsort -integer -index 1 $pairs]]

set sequence {}
for {set bit 1} {$bit < 5} {incr bit} {
    for {set index 0} {$index < 1 << ($bit - 1)} {incr index} {
        foreach output $outputs {
            lappend sequence ${output}_n$bit
        }
    }
}
for {set index 0} {$index < 26} {incr index} {
    lappend sequence ref ref ota_nb ra_nb rb_nb cdu_nb
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set net($row,$column) dummy
    }
}
set singles [list ota_n0 ra_n0 rb_n0 cdu_n0]
foreach pair $pairs {
    lassign $pair - - row column
    set partner [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
    if {[llength $singles] > 0} {
        set net($row,$column) [lindex $singles 0]
        set net([join $partner ,]) [lindex $singles 1]
        set singles [lrange $singles 2 end]
    } elseif {[llength $sequence] > 0} {
        set net($row,$column) [lindex $sequence 0]
        set net([join $partner ,]) [lindex $sequence 0]
        set sequence [lrange $sequence 1 end]
    }
}

# pattern check
set expected(ref) 104
foreach output $outputs {
    set expected(${output}_nb) 52
    for {set bit 0} {$bit < 5} {incr bit} {
        set expected(${output}_n$bit) [expr {1 << $bit}]
    }
}
foreach name [array names expected] {
    set count($name) 0
    set row_sum($name) 0
    set column_sum($name) 0
}
for {set row 0} {$row < $rows} {incr row} {
    set real {}
    for {set column 0} {$column < $columns} {incr column} {
        set name $net($row,$column)
        if {$name eq "dummy"} {
            continue
        }
        lappend real $column
        incr count($name)
        incr row_sum($name) [expr {2 * $row - $rows + 1}]
        incr column_sum($name) [expr {2 * $column - $columns + 1}]
    }
    if {[lindex $real end] - [lindex $real 0] + 1 != [llength $real]} {
        error "trim: row $row has a dummy between its units"
    }
}
foreach name [array names expected] {
    if {$count($name) != $expected($name)} {
        error "trim: $name has $count($name) units, not $expected($name)"
    }
    # offsets in half pitches; a single unit sits half a pitch off each axis
    if {abs($row_sum($name)) > $count($name) || abs($column_sum($name)) > $count($name)} {
        error "trim: the centroid of $name is off the array's centre"
    }
}

# sink placement, a dummy at each row end
if {$sink_units % $sink_rows != 0} {
    error "trim: $sink_units sink units do not fill $sink_rows equal rows"
}
set sink_columns [expr {$sink_units / $sink_rows}]
for {set row 0} {$row < $sink_rows} {incr row} {
    for {set column -1} {$column <= $sink_columns} {incr column} {
        if {$column < 0 || $column == $sink_columns} {
            set sink_net($row,$column) dummy
        } else {
            set sink_net($row,$column) s
        }
    }
}

# sink pattern check
set sink_count 0
for {set row 0} {$row < $sink_rows} {incr row} {
    set line {}
    for {set column -1} {$column <= $sink_columns} {incr column} {
        lappend line $sink_net($row,$column)
    }
    if {[lindex $line 0] ne "dummy" || [lindex $line end] ne "dummy" || "dummy" in [lrange $line 1 end-1]} {
        error "trim: sink row $row is not one run of units between two dummies"
    }
    incr sink_count [llength [lsearch -all -exact $line s]]
}
if {$sink_count != $sink_units} {
    error "trim: ib_s has $sink_count units, not $sink_units"
}

file mkdir build/layout
drc off
load trim -silent
box values 0 0 0 0

# rows and their tracks
set band_base 0.0
set total_units 0
set total_dummies 0
for {set row -1} {$row <= $rows} {incr row} {
    set tracks {}
    for {set column 0} {$column < $columns} {incr column} {
        set name $net($row,$column)
        if {$name ne "dummy" && $name ni $tracks} {
            lappend tracks $name
        }
    }
    set tracks [lsort $tracks]
    set base($row) $band_base
    set diff($row) [expr {$band_base + 0.96 + $track_pitch * [llength $tracks]}]
    set band_base [expr {$diff($row) + 3.8}]
    foreach name $tracks {
        set track_y($row,$name) [expr {$base($row) + 0.76 + $track_pitch * [lsearch $tracks $name]}]
    }
    set row_tracks($row) $tracks
}
set array_top [expr {$base($rows) + 0.41}]

# sink rows, one ib_s track each
for {set row 0} {$row < $sink_rows} {incr row} {
    set sink_base($row) $band_base
    set sink_diff($row) [expr {$band_base + 0.96 + $track_pitch}]
    set band_base [expr {$sink_diff($row) + $sink_width + 1.3}]
}
set sink_top [expr {$sink_base([expr {$sink_rows - 1}]) + 0.41}]

# buses left of the array: iref, then each leg net
set bus_x(iref) -1.5
set bus_x(ref) -2.5
set bus_index 2
foreach output $outputs {
    foreach leg {nb n0 n1 n2 n3 n4} {
        set bus_x(${output}_$leg) [expr {-1.5 - $bus_index * $bus_pitch}]
        incr bus_index
    }
}
set switch_x [expr {-1.5 - $bus_index * $bus_pitch - 3.0}]
set vss_x [expr {($columns + 1) * $pitch + $length + 0.58 + 0.6}]
set sink_span [expr {($sink_columns + 1) * $sink_pitch + $sink_length + 0.58}]
set sink_left [expr {round(($vss_x - $sink_span) / 2.0)}]
set sink_bus_x [expr {$vss_x + 0.8}]
foreach name [array names bus_x] {
    set bus_low($name) $array_top
    set bus_high($name) 0.0
}

# unit with its source down to the row's tap strip, named in placement order
proc tapped_unit {name x y width length base} {
    global serial
    if {![info exists serial($name)]} {
        set serial($name) 0
    }
    device ${name}_$serial($name) $x $y $width $length
    incr serial($name)
    set source [expr {$x + $length + 0.435}]
    rect metal1 [expr {$source - 0.115}] [expr {$base + 0.03}] [expr {$source + 0.115}] [expr {$y + 0.1}]
    via mcon $source [expr {$base + 0.205}] 0.085
}

# dummy's drain to the tap and gate to its source
proc dummy_ties {x y width length base} {
    set top [expr {$y + $width}]
    rect metal1 [expr {$x + 0.145 - 0.115}] [expr {$base + 0.03}] [expr {$x + 0.145 + 0.115}] [expr {$y + 0.1}]
    via mcon [expr {$x + 0.145}] [expr {$base + 0.205}] 0.085
    rect metal1 [expr {$x + $length}] [expr {$top - 0.2}] [expr {$x + $length + 0.55}] [expr {$top + 0.39}]
}

# unit's drain down to its metal2 track
proc track_stub {x y track} {
    global track_width
    rect metal1 [expr {$x + 0.015}] $track [expr {$x + 0.275}] [expr {$y + 0.1}]
    via via1 [expr {$x + 0.145}] [expr {$track + $track_width / 2.0}] 0.13
}

# units and their stubs
for {set row -1} {$row <= $rows} {incr row} {
    set y $diff($row)
    for {set column -1} {$column <= $columns} {incr column} {
        set name $net($row,$column)
        set output [output_of $name]
        set width $unit_width($output)
        set x [expr {($column + 1) * $pitch}]
        tapped_unit $name $x $y $width $length $base($row)

        set top [expr {$y + $width}]
        switch $output {
            dummy {
                incr total_dummies
                dummy_ties $x $y $width $length $base($row)
            }
            default {
                incr total_units
                set track $track_y($row,$name)
                track_stub $x $y $track
                if {$width < 2.5} {
                    # narrow unit: gate up to the row's iref strip
                    rect metal1 [expr {$x + 0.5}] [expr {$top + 0.16}] [expr {$x + $length + 0.08}] [expr {$y + 3.0}]
                }
            }
        }
    }

    # tap strip
    set tap_left [expr {$row == -1 ? $switch_x + 1.9 : -0.3}]
    rect psd $tap_left $base($row) [expr {$vss_x + 1.0}] [expr {$base($row) + 0.41}]
    rect psc [expr {$tap_left + 0.1}] [expr {$base($row) + 0.12}] [expr {$vss_x + 0.9}] [expr {$base($row) + 0.29}]
    rect locali $tap_left [expr {$base($row) + 0.04}] [expr {$vss_x + 1.0}] [expr {$base($row) + 0.37}]
    rect mcon [expr {$vss_x + 0.2}] [expr {$base($row) + 0.12}] [expr {$vss_x + 0.8}] [expr {$base($row) + 0.29}]

    if {$row < 0 || $row >= $rows} {
        continue
    }

    # tracks out to their buses
    foreach name $row_tracks($row) {
        set last 0
        for {set column 0} {$column < $columns} {incr column} {
            if {$net($row,$column) eq $name} {
                set last $column
            }
        }
        set track $track_y($row,$name)
        set middle [expr {$track + $track_width / 2.0}]
        rect metal2 [expr {$bus_x($name) - 0.2}] $track [expr {($last + 1) * $pitch + 0.6}] [expr {$track + $track_width}]
        via via2 $bus_x($name) $middle 0.14
        set bus_low($name) [expr {min($bus_low($name), $middle - 0.2)}]
        set bus_high($name) [expr {max($bus_high($name), $middle + 0.2)}]
    }

    # iref strip over the gates, out to its bus above the dummy's gate
    set first -1
    for {set column 0} {$column < $columns} {incr column} {
        if {$net($row,$column) ne "dummy"} {
            if {$first < 0} {
                set first $column
            }
            set last $column
        }
    }
    rect metal1 [expr {($first + 1) * $pitch + 0.31}] [expr {$y + 2.66}] [expr {($last + 1) * $pitch + $length + 0.27}] [expr {$y + 3.4}]
    rect metal1 [expr {$bus_x(iref) - 0.2}] [expr {$y + 3.07}] [expr {($first + 1) * $pitch + 1.0}] [expr {$y + 3.4}]
    set middle [expr {$y + 3.235}]
    via via1 $bus_x(iref) $middle 0.13
    rect metal2 [expr {$bus_x(iref) - 0.225}] [expr {$middle - 0.165}] [expr {$bus_x(iref) + 0.225}] [expr {$middle + 0.165}]
    via via2 $bus_x(iref) $middle 0.14
    set bus_low(iref) [expr {min($bus_low(iref), $middle - 0.2)}]
    set bus_high(iref) [expr {max($bus_high(iref), $middle + 0.2)}]
}

# sink units, with the ib_s tracks out to their bus on the VSS rail
set sink_dummies 0
for {set row 0} {$row < $sink_rows} {incr row} {
    set y $sink_diff($row)
    set top [expr {$y + $sink_width}]
    set track [expr {$sink_base($row) + 0.76}]
    for {set column -1} {$column <= $sink_columns} {incr column} {
        set name $sink_net($row,$column)
        set x [expr {$sink_left + ($column + 1) * $sink_pitch}]
        tapped_unit $name $x $y $sink_width $sink_length $sink_base($row)
        if {$name eq "dummy"} {
            incr sink_dummies
            dummy_ties $x $y $sink_width $sink_length $sink_base($row)
        } else {
            track_stub $x $y $track
        }
    }

    # tap strip
    rect psd -0.3 $sink_base($row) [expr {$vss_x + 1.0}] [expr {$sink_base($row) + 0.41}]
    rect psc -0.2 [expr {$sink_base($row) + 0.12}] [expr {$vss_x + 0.9}] [expr {$sink_base($row) + 0.29}]
    rect locali -0.3 [expr {$sink_base($row) + 0.04}] [expr {$vss_x + 1.0}] [expr {$sink_base($row) + 0.37}]
    rect mcon [expr {$vss_x + 0.2}] [expr {$sink_base($row) + 0.12}] [expr {$vss_x + 0.8}] [expr {$sink_base($row) + 0.29}]

    # track out to the ib_s bus
    set first [expr {$sink_left + $sink_pitch}]
    set last [expr {$sink_left + $sink_columns * $sink_pitch}]
    set middle [expr {$track + $track_width / 2.0}]
    rect metal2 [expr {$first - 0.2}] $track [expr {$sink_bus_x + 0.2}] [expr {$track + $track_width}]
    via via2 $sink_bus_x $middle 0.14
    lappend sink_tracks $middle

    # iref strip over the gates, out to its bus above the left dummy's gate
    rect metal1 [expr {$first + 0.31}] [expr {$top + 0.16}] [expr {$last + $sink_length + 0.27}] [expr {$top + 0.9}]
    rect metal1 [expr {$bus_x(iref) - 0.2}] [expr {$top + 0.57}] [expr {$first + 1.0}] [expr {$top + 0.9}]
    set middle [expr {$top + 0.735}]
    via via1 $bus_x(iref) $middle 0.13
    rect metal2 [expr {$bus_x(iref) - 0.225}] [expr {$middle - 0.165}] [expr {$bus_x(iref) + 0.225}] [expr {$middle + 0.165}]
    via via2 $bus_x(iref) $middle 0.14
    set bus_high(iref) [expr {max($bus_high(iref), $middle + 0.2)}]
}
set sink_bus_area [list [expr {$sink_bus_x - 0.2}] [expr {[lindex $sink_tracks 0] - 0.2}] \
    [expr {$sink_bus_x + 0.2}] [expr {[lindex $sink_tracks end] + 0.2}]]
rect metal3 {*}$sink_bus_area

# leg switches, base first, each output's drains on one metal1 line
set gate_bus(VDD) [expr {$switch_x - 2.5 - 5 * $bus_pitch}]
for {set bit 0} {$bit < 5} {incr bit} {
    set gate_bus(b$bit) [expr {$switch_x - 2.5 - $bit * $bus_pitch}]
}
set y 5.0
foreach output $outputs {
    set drain_low $y
    foreach leg {nb n0 n1 n2 n3 n4} pin {VDD b0 b1 b2 b3 b4} {
        device sw_${output}_$leg $switch_x $y 1 0.5
        rect metal1 [expr {$switch_x - 1.2}] [expr {$y + 0.2}] [expr {$switch_x + 0.26}] [expr {$y + 0.8}]

        # source up to metal4 and across to the leg's bus
        set source [expr {$switch_x + 0.935}]
        set middle [expr {$y + 0.5}]
        rect metal1 [expr {$source - 0.13}] [expr {$middle - 0.2}] [expr {$source + 0.13}] [expr {$middle + 0.2}]
        via via1 $source $middle 0.13
        via metal2 $source $middle 0.2
        via via2 $source $middle 0.14
        via metal3 $source $middle 0.25
        via via3 $source $middle 0.16
        set name ${output}_$leg
        rect metal4 [expr {$source - 0.2}] [expr {$middle - 0.2}] [expr {$bus_x($name) + 0.2}] [expr {$middle + 0.2}]
        via via3 $bus_x($name) $middle 0.16
        set bus_low($name) [expr {min($bus_low($name), $middle - 0.2)}]
        set bus_high($name) [expr {max($bus_high($name), $middle + 0.2)}]

        # gate out to its pin's bus
        set gate [expr {$switch_x + 0.54}]
        set middle [expr {$y + 1.4}]
        rect metal1 [expr {$switch_x + 0.31}] [expr {$y + 1.16}] [expr {$switch_x + 0.77}] [expr {$y + 1.6}]
        via via1 $gate $middle 0.13
        rect metal2 [expr {$gate_bus($pin) - 0.2}] [expr {$middle - 0.16}] [expr {$gate + 0.16}] [expr {$middle + 0.16}]
        via via2 $gate_bus($pin) $middle 0.14
        lappend gate_rows($pin) $middle
        set y [expr {$y + $switch_pitch}]
    }
    set drain_line($output) [list [expr {$switch_x - 1.2}] $drain_low [expr {$switch_x - 0.8}] [expr {$y - $switch_pitch + 1.0}]]
    rect metal1 {*}$drain_line($output)
    set switch_low($output) $drain_low
    set y [expr {$y + 1.5}]
}
set switch_top $y

# switch tap, down to the bottom tap strip
rect psd [expr {$switch_x + 1.9}] 0 [expr {$switch_x + 2.31}] $switch_top
rect psc [expr {$switch_x + 2.02}] 0.1 [expr {$switch_x + 2.19}] [expr {$switch_top - 0.1}]
rect locali [expr {$switch_x + 1.94}] 0 [expr {$switch_x + 2.27}] $switch_top

# cascode row: drains and sources down to one metal2 track a net, gates on
# one metal1 strip that meets the iref bus
set track_names {ib_ota ib_ra ib_rb ib_cdu ota_c ra_c rb_c cdu_c ref_n}
set cascode_left 1.0
set cascode_right [expr {$cascode_left + ([llength $cascodes] - 1) * $cascode_pitch + $cascode_length + 0.58}]
set jog_x(ota) [expr {$switch_x - 9.0}]
set jog_x(ra) [expr {$switch_x - 10.0}]
set jog_x(rb) [expr {$switch_x - 11.0}]
set jog_x(cdu) [expr {$switch_x - 12.0}]
foreach name $track_names {
    set y [expr {$cascode_y - 1.0 - 0.6 * [lsearch $track_names $name]}]
    set cascode_track_y($name) $y
    set cascode_track($name) [list [expr {$jog_x(cdu) - 0.3}] $y [expr {$cascode_right + 0.3}] [expr {$y + 0.32}]]
    rect metal2 {*}$cascode_track($name)
}
set index 0
foreach output $cascodes {
    set x [expr {$cascode_left + $index * $cascode_pitch}]
    device cascode_${output}_$index $x $cascode_y $cascode_width $cascode_length nfet_01v8_lvt
    set top [expr {$cascode_y + $cascode_width}]
    if {$output eq "ref"} {
        set drain_net ""
        set source_net ref_n
        # diode: drain to gate
        rect metal1 [expr {$x + 0.03}] [expr {$top - 0.2}] [expr {$x + 0.5}] [expr {$top + 0.39}]
    } else {
        set drain_net ib_$output
        set source_net ${output}_c
    }
    set source [expr {$x + $cascode_length + 0.435}]
    set track $cascode_track_y($source_net)
    rect metal1 [expr {$source - 0.16}] $track [expr {$source + 0.16}] [expr {$cascode_y + 0.1}]
    via via1 $source [expr {$track + 0.16}] 0.13
    if {$drain_net ne ""} {
        set track $cascode_track_y($drain_net)
        rect metal1 [expr {$x - 0.015}] $track [expr {$x + 0.305}] [expr {$cascode_y + 0.1}]
        via via1 [expr {$x + 0.145}] [expr {$track + 0.16}] 0.13
    }

    # tap column to the right, up into the array's bottom tap strip, so that
    # no cascode diffusion is more than 15 um from a tap
    set tap_x [expr {$x + $cascode_length + 1.1}]
    set tap_bottom [expr {$cascode_track_y(ref_n) - 1.5}]
    rect psd $tap_x $tap_bottom [expr {$tap_x + 0.41}] 0.41
    rect psc [expr {$tap_x + 0.12}] [expr {$cascode_y + 0.5}] [expr {$tap_x + 0.29}] [expr {$cascode_y + $cascode_width - 0.5}]
    rect locali [expr {$tap_x + 0.04}] $tap_bottom [expr {$tap_x + 0.37}] 0.37
    incr index
}
set strip_low [expr {$cascode_y + $cascode_width + 0.16}]
set strip_high [expr {$cascode_y + $cascode_width + 0.9}]
rect metal1 [expr {$bus_x(iref) - 0.2}] $strip_low [expr {$cascode_right - 0.3}] $strip_high
set middle [expr {($strip_low + $strip_high) / 2.0}]
via via1 $bus_x(iref) $middle 0.13
rect metal2 [expr {$bus_x(iref) - 0.225}] [expr {$middle - 0.165}] [expr {$bus_x(iref) + 0.225}] [expr {$middle + 0.165}]
via via2 $bus_x(iref) $middle 0.14
set bus_low(iref) [expr {min($bus_low(iref), $middle - 0.2)}]

# reference bus down to its track
set middle [expr {$cascode_track_y(ref_n) + 0.16}]
via via2 $bus_x(ref) $middle 0.14
set bus_low(ref) [expr {min($bus_low(ref), $middle - 0.2)}]

# switch drain lines out to the left and down to their cascode tracks
foreach output $outputs {
    set low $switch_low($output)
    rect metal1 [expr {$jog_x($output) - 0.15}] [expr {$low + 0.2}] [expr {$switch_x - 1.0}] [expr {$low + 0.5}]
    set track $cascode_track_y(${output}_c)
    rect metal1 [expr {$jog_x($output) - 0.15}] $track [expr {$jog_x($output) + 0.15}] [expr {$low + 0.5}]
    via via1 $jog_x($output) [expr {$track + 0.16}] 0.13
}

# substrate tap under the cascode row, tied to the VSS rail
set tap_y [expr {$cascode_track_y(ref_n) - 1.5}]
rect psd -0.3 $tap_y [expr {$vss_x + 1.0}] [expr {$tap_y + 0.41}]
rect psc -0.2 [expr {$tap_y + 0.12}] [expr {$vss_x + 0.9}] [expr {$tap_y + 0.29}]
rect locali -0.3 [expr {$tap_y + 0.04}] [expr {$vss_x + 1.0}] [expr {$tap_y + 0.37}]
rect mcon [expr {$vss_x + 0.2}] [expr {$tap_y + 0.12}] [expr {$vss_x + 0.8}] [expr {$tap_y + 0.29}]

# buses
foreach name [array names bus_x] {
    rect metal3 [expr {$bus_x($name) - 0.2}] $bus_low($name) [expr {$bus_x($name) + 0.2}] $bus_high($name)
}
foreach name [array names gate_bus] {
    set rows_used [lsort -real $gate_rows($name)]
    set gate_bus_area($name) [list [expr {$gate_bus($name) - 0.2}] [expr {[lindex $rows_used 0] - 0.2}] \
        [expr {$gate_bus($name) + 0.2}] [expr {[lindex $rows_used end] + 0.2}]]
    rect metal3 {*}$gate_bus_area($name)
}
rect metal1 $vss_x $tap_y [expr {$vss_x + 1.0}] $sink_top

# ports
foreach name [array names gate_bus] {
    box values {*}[lmap value $gate_bus_area($name) {um $value}]
    label $name c metal3
}
foreach output $outputs {
    box values {*}[lmap value $cascode_track(ib_$output) {um $value}]
    label ib_$output c metal2
}
box values [um [expr {$bus_x(iref) - 0.2}]] [um $bus_low(iref)] [um [expr {$bus_x(iref) + 0.2}]] [um $bus_high(iref)]
label iref c metal3
box values [um $vss_x] [um $tap_y] [um [expr {$vss_x + 1.0}]] [um $sink_top]
label VSS c metal1
box values {*}[lmap value $sink_bus_area {um $value}]
label ib_s c metal3

select top cell
puts "trim: $total_units units, $total_dummies dummies, 24 switches, [llength $cascodes] cascodes,\
    $sink_count sink units, $sink_dummies sink dummies,\
    [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write build/layout/trim.gds
quit -noprompt
