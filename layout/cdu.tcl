# cdu: lvt mirrors below, bias copies and the two DTMOS wells above, in um

# generator geometry: a source/drain strip centre lies l/2 + sd_offset from
# the gate centre, a gate pad centre pad_offset past the end of w
set sd_offset 0.145
set strip_half 0.115
set pad_offset(n) 0.275
set pad_offset(p) 0.32
set finger_pitch 0.49

set band 0.5
set track 0.3
set riser 0.4

source layout/core/draw.tcl

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# metal of a via, long along dir: h (x) or v (y)
proc pad {layer x y short long dir} {
    if {$dir eq "h"} {
        centred $layer $x $y $long $short
    } else {
        centred $layer $x $y $short $long
    }
}

proc via1 {x y {dir1 v} {dir2 h}} {
    pad metal1 $x $y 0.26 0.36 $dir1
    pad metal2 $x $y 0.26 0.36 $dir2
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y {dir2 v}} {
    pad metal2 $x $y 0.28 0.38 $dir2
    centred metal3 $x $y 0.38 0.38
    centred via2 $x $y 0.28 0.28
}

# m1 strip or pad down to a m3 riser
proc stack {x y {dir1 v}} {
    via1 $x $y $dir1 $dir1
    via2 $x $y $dir1
}

# half width of a pfet's bounding box, its well included
proc pfet_half {l nf} {
    expr {(($nf - 1) * ($l + 0.29) + $l + 0.58) / 2.0 + 0.18}
}

# device with the centre of its bounding box at (x, y); turned devices have
# w along x
proc fet {name model w l nf x y {turned 0}} {
    if {[string match *pfet* $model]} {
        set half_x [pfet_half $l $nf]
        set half_y [expr {$w / 2.0 + 0.5}]
    } else {
        set half_x [expr {($l + 0.58) / 2.0}]
        set half_y [expr {$w / 2.0 + 0.44}]
    }
    if {$turned} {
        lassign [list $half_y $half_x] half_x half_y
    }
    box values 0 0 0 0
    box position [expr {$x - $half_x}]um [expr {$y - $half_y}]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 guard 0
    if {$turned} {
        select clear
        select cell $name
        clockwise 90
    }
}

# tap band with contacts and m1 along it; contacts stop short of the ends
# so that crossing bands never merge their cuts
proc tap_band {tap contact x1 y1 x2 y2} {
    global band
    rect $tap $x1 $y1 $x2 $y2
    set inset [expr {$band + 0.4}]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        hwire locali $x1 $x2 $y 0.33
        hwire metal1 $x1 $x2 $y 0.29
        hwire $contact [expr {$x1 + $inset}] [expr {$x2 - $inset}] $y 0.17
        hwire viali [expr {$x1 + $inset}] [expr {$x2 - $inset}] $y 0.17
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        vwire locali $x $y1 $y2 0.33
        vwire metal1 $x $y1 $y2 0.29
        vwire $contact $x [expr {$y1 + $inset}] [expr {$y2 - $inset}] 0.17
        vwire viali $x [expr {$y1 + $inset}] [expr {$y2 - $inset}] 0.17
    }
}

# ring whose band has its outer edge on the box given
proc ring {tap contact x1 y1 x2 y2} {
    global band
    tap_band $tap $contact $x1 $y1 $x2 [expr {$y1 + $band}]
    tap_band $tap $contact $x1 [expr {$y2 - $band}] $x2 $y2
    tap_band $tap $contact $x1 $y1 [expr {$x1 + $band}] $y2
    tap_band $tap $contact [expr {$x2 - $band}] $y1 $x2 $y2
}

file mkdir build/layout
drc off
load cdu -silent
box values 0 0 0 0

# lvt L = 16 row: the n pair at the ends and the p pair in the middle share
# one centroid, with a dummy at each end
set long_w 30
set long_l 16
set row_pitch 18.5
set row_y 17.94
set long_names {dummy_n0 xnn xnp xna xnz dummy_n1}
for {set i 0} {$i < 6} {incr i} {
    set long_x($i) [expr {$long_l / 2.0 + 0.29 + $i * $row_pitch}]
    fet [lindex $long_names $i] nfet_01v8_lvt $long_w $long_l 1 $long_x($i) $row_y
}
set long_sd [expr {$long_l / 2.0 + $sd_offset}]
set long_top [expr {$row_y + $long_w / 2.0}]
set long_bottom [expr {$row_y - $long_w / 2.0}]
set pad_top [expr {$long_top + $pad_offset(n)}]
set pad_bottom [expr {$long_bottom - $pad_offset(n)}]
set row_left [expr {$long_x(0) - $long_l / 2.0 - 0.29}]
set row_right [expr {$long_x(5) + $long_l / 2.0 + 0.29}]

# outer VSS ring
set outer_left [expr {$row_left - 2.0}]
set outer_right [expr {$row_right + 2.0}]
set outer_bottom 0.0
set outer_left_mid [expr {$outer_left + $band / 2.0}]
set outer_right_mid [expr {$outer_right - $band / 2.0}]

# drains outward in the n pair and in the p pair, mirror-symmetric about the
# row's centre; the dummies' strips and the four sources on VSS
set drain_side {0 -1 -1 1 1 0}
set source_y [expr {$row_y - 10.0}]
set drain_y [expr {$row_y + 9.5}]
hwire metal2 $outer_left_mid $outer_right_mid $source_y $track
via1 $outer_left_mid $source_y
via1 $outer_right_mid $source_y
for {set i 0} {$i < 6} {incr i} {
    set side [lindex $drain_side $i]
    foreach strip {-1 1} {
        set x [expr {$long_x($i) + $strip * $long_sd}]
        if {$strip == $side} {
            set drain_x($i) $x
            stack $x $drain_y
        } else {
            via1 $x $source_y
        }
    }
}

# dummy gates tied to a strip at one corner
foreach i {0 5} strip {-1 1} {
    set x [expr {$long_x($i) + $strip * $long_sd}]
    set inner [expr {$x - $strip * 0.4}]
    set outer [expr {$x + $strip * 0.115}]
    rect metal1 [expr {min($outer, $inner)}] [expr {$long_top - 0.2}] \
        [expr {max($outer, $inner)}] [expr {$pad_top + 0.115}]
}

# gate tracks: n along the top pads, p along the bottom pads
hwire metal2 $row_left $row_right $pad_top $track
hwire metal2 $row_left $row_right $pad_bottom $track
foreach i {1 4} {
    via1 $long_x($i) $pad_top h h
}
foreach i {2 3} {
    via1 $long_x($i) $pad_bottom h h
}

# cascodes, turned, stacked in the row's order
set cascode_w 90
set cascode_l 1
set cascode_pitch 3.5
set stack_x [expr {($long_x(0) + $long_x(5)) / 2.0}]
set cascode_names {dummy_c0 xnnc xnpc xnac xnzc dummy_c1}
set cascode_sd [expr {$cascode_l / 2.0 + $sd_offset}]
set cascode_pad [expr {$cascode_w / 2.0 + $pad_offset(n)}]
set pad_left [expr {$stack_x - $cascode_pad}]
set pad_right [expr {$stack_x + $cascode_pad}]
for {set k 0} {$k < 6} {incr k} {
    set cascode_y($k) [expr {$long_top + 0.44 + 2.5 + $k * $cascode_pitch}]
    fet [lindex $cascode_names $k] nfet_01v8_lvt $cascode_w $cascode_l 1 $stack_x $cascode_y($k) 1
    set source_strip($k) [expr {$cascode_y($k) - $cascode_sd}]
    set drain_strip($k) [expr {$cascode_y($k) + $cascode_sd}]
}
set strip_end [expr {$stack_x + $cascode_w / 2.0}]

# dummies: pad and both strips joined at the right end, out to the ring
foreach k {0 5} {
    rect metal1 [expr {$strip_end - 0.2}] [expr {$cascode_y($k) - $cascode_sd - $strip_half}] \
        [expr {$pad_right + 0.115}] [expr {$cascode_y($k) + $cascode_sd + $strip_half}]
    hwire metal1 $pad_right $outer_right_mid $cascode_y($k) 0.4
}

# diodes: drain strip joined to its pad, xnnc on the left, xnpc on the right
rect metal1 [expr {$pad_left - 0.115}] [expr {$cascode_y(1)}] \
    [expr {$stack_x - $cascode_w / 2.0 + 0.2}] [expr {$drain_strip(1) + $strip_half}]
rect metal1 [expr {$strip_end - 0.2}] [expr {$cascode_y(2)}] \
    [expr {$pad_right + 0.115}] [expr {$drain_strip(2) + $strip_half}]

# sources from the L = 16 drains
foreach i {1 2 3 4} k {1 2 3 4} {
    stack $drain_x($i) $source_strip($k) h
    vwire metal3 $drain_x($i) $drain_y $source_strip($k) $riser
}

# cascode gates: n on the left, up from the row's n track; p on the right,
# down in m3 to the row's p track
vwire metal2 $pad_left $pad_top $cascode_y(4) $track
via1 $pad_left $cascode_y(1) v v
via1 $pad_left $cascode_y(4) v v
vwire metal2 $pad_right $cascode_y(2) $cascode_y(3) $track
via1 $pad_right $cascode_y(2) v v
via1 $pad_right $cascode_y(3) v v
via2 $pad_right $cascode_y(2)
via2 $pad_right $pad_bottom h
vwire metal3 $pad_right $pad_bottom $cascode_y(2) $riser

# xnr, its pad under the vref riser
set ref_w 0.5
set ref_y [expr {$cascode_y(5) + 3.3}]
set ref_x [expr {$long_x(0) + 8.0}]
fet xnr nfet_01v8_lvt $ref_w $long_l 1 $ref_x $ref_y
set ref_pad [expr {$ref_y + $ref_w / 2.0 + $pad_offset(n)}]
set ref_drain [expr {$ref_x - $long_sd}]
set ref_source [expr {$ref_x + $long_sd}]
rect metal1 [expr {$ref_drain - 0.115}] [expr {$ref_y}] [expr {$ref_drain + 0.4}] [expr {$ref_pad + 0.115}]

# VSS strip between the nfets and the wells
set strip_bottom [expr {$ref_y + 2.31}]
set strip_top [expr {$strip_bottom + $band}]
set strip_mid [expr {$strip_bottom + $band / 2.0}]
tap_band psubdiff psc $outer_left $strip_bottom $outer_right $strip_top
via1 $ref_source $ref_y v v
via1 $ref_source $strip_mid v v
vwire metal2 $ref_source $ref_y $strip_mid $track

# VSS taps within 15 um of every n-diffusion: a band between the row and
# the stack and between cascodes, and a strip in each gap of the row
for {set k 0} {$k <= 6} {incr k} {
    set y [expr {$cascode_y(0) + ($k - 0.5) * $cascode_pitch}]
    tap_band psubdiff psc $outer_left [expr {$y - $band / 2.0}] $outer_right [expr {$y + $band / 2.0}]
    if {$k == 0} {
        set first_band_top [expr {$y + $band / 2.0}]
    }
}
for {set i 0} {$i < 5} {incr i} {
    set x [expr {($long_x($i) + $long_x([expr {$i + 1}])) / 2.0}]
    tap_band psubdiff psc [expr {$x - $band / 2.0}] $outer_bottom [expr {$x + $band / 2.0}] $first_band_top
}

# wells
set ring_bottom [expr {$strip_top + 1.5}]
set ring_bottom_mid [expr {$ring_bottom + $band / 2.0}]
set device_bottom [expr {$ring_bottom + $band + 1.0}]
set well_margin 0.4

proc well {x1 y1 x2 y2} {
    global well_margin
    rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
        [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    ring nsubdiff nsc $x1 $y1 $x2 $y2
}

# bias copies, bottoms level, in a VDD well
set bias_l 8
set bias_names {xpbr xpbp xpb xpbn}
set bias_w {8 48 32 48}
set bias_drain {-1 -1 -1 1}
set bias_sd [expr {$bias_l / 2.0 + $sd_offset}]
set bias_pad [expr {$device_bottom + 0.5 - $pad_offset(p)}]
set bias_supply [expr {$device_bottom + 3.0}]
set bias_out [expr {$device_bottom + 6.0}]
for {set j 0} {$j < 4} {incr j} {
    set w [lindex $bias_w $j]
    set bias_x($j) [expr {$outer_left + 16.5 + $j * 11.0}]
    fet [lindex $bias_names $j] pfet_01v8 $w $bias_l 1 $bias_x($j) [expr {$device_bottom + $w / 2.0 + 0.5}]
    set bias_drain_x($j) [expr {$bias_x($j) + [lindex $bias_drain $j] * $bias_sd}]
    set bias_source_x($j) [expr {$bias_x($j) - [lindex $bias_drain $j] * $bias_sd}]
}
set bias_half [pfet_half $bias_l 1]
set vdd_left [expr {$bias_x(0) - $bias_half - 1.0 - $band}]
set vdd_right [expr {$bias_x(3) + $bias_half + 1.0 + $band}]
set vdd_top [expr {$device_bottom + 49.0 + 1.0 + $band}]
well $vdd_left $ring_bottom $vdd_right $vdd_top
set vdd_left_mid [expr {$vdd_left + $band / 2.0}]
set vdd_right_mid [expr {$vdd_right - $band / 2.0}]

hwire metal2 $vdd_left_mid $vdd_right_mid $bias_supply $track
via1 $vdd_left_mid $bias_supply
via1 $vdd_right_mid $bias_supply
hwire metal2 $bias_x(0) $bias_x(3) $bias_pad $track
for {set j 0} {$j < 4} {incr j} {
    via1 $bias_source_x($j) $bias_supply
    via1 $bias_x($j) $bias_pad h h
}

# VDD taps between the copies, within 15 um of every p-diffusion
for {set j 0} {$j < 3} {incr j} {
    set x [expr {($bias_x($j) + $bias_x([expr {$j + 1}])) / 2.0}]
    tap_band nsubdiff nsc [expr {$x - $band / 2.0}] $ring_bottom [expr {$x + $band / 2.0}] $vdd_top
}

# xpb is the diode: drain strip to its bottom pad
set x $bias_drain_x(2)
rect metal1 [expr {$x - 0.115}] [expr {$bias_pad - 0.115}] [expr {$x + 0.4}] [expr {$device_bottom + 0.7}]

# vref, p and n down to xnr and the cascode diodes
foreach j {0 1 3} target [list $ref_pad $drain_strip(2) $drain_strip(1)] {
    set x $bias_drain_x($j)
    stack $x $bias_out
    stack $x $target h
    vwire metal3 $x $target $bias_out $riser
}

# DTMOS well on a: every gate is on a, so one six-finger device carries
# dummy, xpa, xpz, xpz, xpa, dummy, and xpa and xpz share their VDD regions
set dtmos_w 30
set dtmos_l 0.2
set dtmos_y [expr {$device_bottom + $dtmos_w / 2.0 + 0.5}]
set dtmos_top [expr {$dtmos_y + $dtmos_w / 2.0}]
set dtmos_bottom [expr {$dtmos_y - $dtmos_w / 2.0}]
set dtmos_pad_top [expr {$dtmos_top + $pad_offset(p)}]
set dtmos_pad_bottom [expr {$dtmos_bottom - $pad_offset(p)}]
set well_top [expr {$dtmos_top + 0.5 + 1.0 + $band}]

set a_left [expr {$vdd_right + 2.0 * $well_margin + 1.4}]
set a_half [pfet_half $dtmos_l 6]
set a_x [expr {$a_left + $band + 1.0 + $a_half}]
set a_right [expr {$a_x + $a_half + 1.0 + $band}]
fet xpa_xpz pfet_01v8 $dtmos_w $dtmos_l 6 $a_x $dtmos_y
well $a_left $ring_bottom $a_right $well_top
set a_left_mid [expr {$a_left + $band / 2.0}]
set a_right_mid [expr {$a_right - $band / 2.0}]

# regions 0 to 6 from the left: a a VDD m VDD a a
set a_nets {a a VDD m VDD a a}
set supply_y [expr {$dtmos_y - 9.0}]
set m_y [expr {$dtmos_y - 3.0}]
set a_y [expr {$dtmos_y + 3.0}]
set z_y [expr {$dtmos_y + 9.0}]

# gate bars on the pads, joined to the a regions and the ring
proc gate_bars {x1 x2} {
    global dtmos_pad_top dtmos_pad_bottom
    hwire metal1 $x1 $x2 $dtmos_pad_top 0.23
    hwire metal1 $x1 $x2 $dtmos_pad_bottom 0.23
}

proc bar_tie {x} {
    global dtmos_top dtmos_bottom dtmos_pad_top dtmos_pad_bottom
    rect metal1 [expr {$x - 0.115}] [expr {$dtmos_top - 0.1}] [expr {$x + 0.115}] $dtmos_pad_top
    rect metal1 [expr {$x - 0.115}] $dtmos_pad_bottom [expr {$x + 0.115}] [expr {$dtmos_bottom + 0.1}]
}

gate_bars $a_left_mid $a_right_mid
for {set r 0} {$r < 7} {incr r} {
    set x [expr {$a_x + ($r - 3) * $finger_pitch}]
    switch [lindex $a_nets $r] {
        a { bar_tie $x }
        VDD { via1 $x $supply_y }
        m { via1 $x $m_y }
    }
}
hwire metal2 $vdd_right_mid [expr {$a_x + $finger_pitch + 0.2}] $supply_y $track
via1 $vdd_right_mid $supply_y

# DTMOS well on c: xpac and xpzc side by side, each with its source in the
# middle, between single-finger dummies. Interleaving them would give each
# device a source region of its own, since the two share no net, and double
# the emitter of its parasitic pnp.
set c_left [expr {$a_right + 2.0 * $well_margin + 1.4}]
set c_names {dummy_pc0 xpac xpzc dummy_pc1}
set c_fingers {1 2 2 1}
set c_nets {{c c} {c a c} {z m z} {c c}}
set x [expr {$c_left + $band + 1.0}]
for {set g 0} {$g < 4} {incr g} {
    set fingers [lindex $c_fingers $g]
    set half [pfet_half $dtmos_l $fingers]
    set c_x($g) [expr {$x + $half}]
    fet [lindex $c_names $g] pfet_01v8 $dtmos_w $dtmos_l $fingers $c_x($g) $dtmos_y
    set x [expr {$x + 2.0 * $half + 0.6}]
}
set c_right [expr {$x - 0.6 + 1.0 + $band}]
well $c_left $ring_bottom $c_right $well_top
set c_left_mid [expr {$c_left + $band / 2.0}]
set c_right_mid [expr {$c_right - $band / 2.0}]
gate_bars $c_left_mid $c_right_mid

for {set g 0} {$g < 4} {incr g} {
    set regions [lindex $c_nets $g]
    set first [expr {$c_x($g) - ([llength $regions] - 1) * $finger_pitch / 2.0}]
    for {set r 0} {$r < [llength $regions]} {incr r} {
        set x [expr {$first + $r * $finger_pitch}]
        switch [lindex $regions $r] {
            c { bar_tie $x }
            a { via1 $x $a_y }
            z { via1 $x $z_y }
            m { via1 $x $m_y }
        }
    }
}

# m, a and z tracks across the wells
hwire metal2 [expr {$a_x - 0.2}] [expr {$c_x(2) + 0.2}] $m_y $track
via1 $a_right_mid $a_y
hwire metal2 $a_right_mid [expr {$c_x(1) + 0.2}] $a_y $track
set z_x [expr {$c_x(3) + [pfet_half $dtmos_l 1] + 0.5}]
hwire metal2 [expr {$c_x(2) - $finger_pitch - 0.2}] $z_x $z_y $track

# c from xnac, z from xnzc
set c_riser $c_x(2)
stack $c_riser $drain_strip(3) h
stack $c_riser $ring_bottom_mid h
vwire metal3 $c_riser $drain_strip(3) $ring_bottom_mid $riser
stack $z_x $drain_strip(4) h
via2 $z_x $z_y h
vwire metal3 $z_x $drain_strip(4) $z_y $riser

# outer VSS ring, its top clear of the VDD well
set outer_top [expr {$vdd_top + $well_margin + 1.1 + $band}]
ring psubdiff psc $outer_left $outer_bottom $outer_right $outer_top

# ports
proc port {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}
port VSS metal1 $outer_left [expr {$outer_bottom + 0.105}] $outer_right [expr {$outer_bottom + 0.395}]
port VDD metal1 [expr {$vdd_left_mid - 0.1}] [expr {$bias_supply + 5.0}] [expr {$vdd_left_mid + 0.1}] [expr {$bias_supply + 10.0}]
port ib metal2 $bias_x(0) [expr {$bias_pad - 0.1}] $bias_x(3) [expr {$bias_pad + 0.1}]
port n metal2 [expr {$pad_left - 0.1}] $cascode_y(1) [expr {$pad_left + 0.1}] $cascode_y(4)
port p metal2 [expr {$pad_right - 0.1}] $cascode_y(2) [expr {$pad_right + 0.1}] $cascode_y(3)
port z metal2 $c_x(2) [expr {$z_y - 0.1}] $z_x [expr {$z_y + 0.1}]
set x $bias_drain_x(0)
port vref metal3 [expr {$x - 0.1}] [expr {$ref_pad + 1.0}] [expr {$x + 0.1}] [expr {$bias_out - 1.0}]

select top cell
puts "cdu: [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write build/layout/cdu.gds
quit -noprompt
