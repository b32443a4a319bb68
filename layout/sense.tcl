# sense: the MIM on the left, the cascode beside it, booster and its load on the right

# Generator geometry for nf = 1 with a guard ring, from the centre of the
# device's bounding box. The box reaches l/2 + 0.925 and w/2 + 0.84 out
# (nfet) or l/2 + 0.98 and w/2 + 0.92 (pfet), and the ring bars lie 0.21
# (nfet) or 0.265 (pfet) inside it. The source/drain strips sit l/2 + 0.145
# off the centre. A gate contact at one end only pushes the diffusion 0.155
# (nfet) or 0.18 (pfet) the other way, and the contact's centre lies
# w/2 + 0.275 or w/2 + 0.32 from the diffusion's centre. Every place below
# is in um, with the cascode's lower left at the origin.

source layout/core/draw.tcl

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# via1 with its extra metal along y, as on the strips
proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred metal1 $x $y 0.26 0.36
    centred metal2 $x $y 0.26 0.36
}

proc via2 {x y} {
    area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    area [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# generator device, moved to centre its bounding box on (x, y)
proc device {name model x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]um
    move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]um
    select clear
}

proc port {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

file mkdir build/layout
drc off
load sense -silent

# cascode, gate pad at the top: bp on the left strip, s on the right
set cascode_x 1.425
set cascode_y 10.84
set top [expr {$cascode_y + 10.84}]
device xnc nfet_01v8_lvt $cascode_x $cascode_y w 20 l 1 nf 1 guard 1 \
    topc 1 botc 0 viagb 100
set bp_x [expr {$cascode_x - 0.645}]
set s_x [expr {$cascode_x + 0.645}]
set cascode_gate [expr {$cascode_y - 0.155 + 10.0 + 0.275}]
set cascode_ring [expr {$cascode_y - 10.63}]

# booster, gate pad at the bottom: g on the left strip, VSS on the right
set booster_x 12.775
set booster_y 1.34
device xnb nfet_01v8_lvt $booster_x $booster_y w 1 l 16 nf 1 guard 1 \
    topc 0 botc 1 viagb 100
set g_x [expr {$booster_x - 8.145}]
set booster_source [expr {$booster_x + 8.145}]
set booster_drain_y [expr {$booster_y + 0.155}]
set booster_gate [expr {$booster_y + 0.155 - 0.5 - 0.275}]

# load at the top, its drain strip over the booster's, gate pad at the top
set load_x [expr {$g_x + 4.145}]
set load_y [expr {$top - 4.92}]
device xpl pfet_01v8 $load_x $load_y w 8 l 8 nf 1 guard 1 \
    topc 1 botc 0 viagb 100 viagt 100
set load_source [expr {$load_x + 4.145}]
set load_drain_y [expr {$load_y - 0.18}]
set load_gate [expr {$load_y - 0.18 + 4.0 + 0.32}]
set load_ring_bottom [expr {$load_y - 4.655}]
set load_ring_top [expr {$load_y + 4.655}]

# MIM, mirrored so that its m4 strip on the bottom plate lies at the far
# side. Magic counts m4 over the capm as m4-to-m3 overlap on top of the
# device, some 26 fF on g at full cover, so the top-plate contact is a
# centred strip of 10% of the width, as in the caps arrays.
set cap_side 22
set cap_half [expr {$cap_side / 2.0 + 0.93}]
set cap_right -3.0
set cap_x [expr {$cap_right - $cap_half}]
set cap_y [expr {$top - $cap_side / 2.0 - 0.2}]
device xcc cap_mim_m3_1 $cap_x $cap_y w $cap_side l $cap_side ccov 10
select cell xcc
sideways
select clear
set plate_strip [expr {$cap_x + 0.73}]

# outer VSS ring
set ring_left [expr {$cap_x - $cap_half - 1.0}]
set ring_right [expr {$booster_x + 8.925 + 2.0}]
set ring_bottom -2.0
set ring_top [expr {$top + 2.0}]
set edge_bottom [expr {$ring_bottom - 0.5}]
set edge_top [expr {$ring_top + 0.5}]
substrate_ring $ring_left $ring_bottom $ring_right $ring_top

# g: from the top-plate strip out past the bottom plate, down to m2 along
# the cascode's gate pad, then down the load's and the booster's drain
# strips. The via3 keeps its m3 1.34 um clear of the capm (capm.11).
set g_y $cascode_gate
set via3_x [expr {$cap_right + 1.8}]
set via2_x [expr {$cap_right + 2.5}]
hwire metal4 $plate_strip $via3_x $g_y 0.6
via3 $via3_x $g_y
hwire metal3 $via3_x $via2_x $g_y 0.32
via2 $via2_x $g_y
hwire metal2 $via2_x $g_x $g_y 0.28
via1 $cascode_x $g_y
vwire metal2 $g_x $booster_drain_y $g_y 0.28
via1 $g_x $load_drain_y
via1 $g_x $booster_drain_y

# s: cascode source to the booster's gate pad and down to the port
set s_y $booster_gate
set s_gate_x [expr {$g_x + 1.0}]
via1 $s_x $s_y
via1 $s_gate_x $s_y
hwire metal2 $s_x $s_gate_x $s_y 0.28
vwire metal2 $s_x $edge_bottom $s_y 0.28

# bp: cascode drain down to the port
set bp_y [expr {$s_y + 0.4}]
via1 $bp_x $bp_y
vwire metal2 $bp_x $edge_bottom $bp_y 0.28

# VSS: the two nfet rings, whose bottom bars line up, joined and down to
# the outer ring; the booster's source passes its gate pad in m2
hwire metal1 $cascode_x $booster_x $cascode_ring 0.23
vwire metal1 $cascode_x $ring_bottom $cascode_ring 0.23
via1 $booster_source $booster_drain_y
via1 $booster_source $ring_bottom
vwire metal2 $booster_source $ring_bottom $booster_drain_y 0.28

# bottom plate down to the outer ring in m3
set tie_x [expr {$cap_x + 4.0}]
set cap_bottom [expr {$cap_y - $cap_side / 2.0 - 0.2}]
rect metal3 [expr {$tie_x - 1.0}] [expr {$ring_bottom - 0.2}] [expr {$tie_x + 1.0}] [expr {$cap_bottom + 0.5}]
foreach x [list [expr {$tie_x - 0.5}] [expr {$tie_x + 0.5}]] {
    via2 $x $ring_bottom
    via1 $x $ring_bottom
}

# VDD: the load's source on its ring, the ring up to the port
vwire metal1 $load_source $load_ring_bottom [expr {$load_drain_y - 3.8}] 0.23
set vdd_x [expr {$load_source - 0.6}]
via1 $vdd_x $load_ring_top
vwire metal2 $vdd_x $load_ring_top $edge_top 0.28

# ib: load gate up to the port
via1 $load_x $load_gate
vwire metal2 $load_x $load_gate $edge_top 0.28

# ports
port s metal2 [expr {$s_x - 0.14}] $edge_bottom [expr {$s_x + 0.14}] $ring_bottom
port bp metal2 [expr {$bp_x - 0.14}] $edge_bottom [expr {$bp_x + 0.14}] $ring_bottom
set vss_x [expr {$booster_source - 2.0}]
rect metal1 [expr {$vss_x - 0.2}] $edge_bottom [expr {$vss_x + 0.2}] $ring_bottom
port VSS metal1 [expr {$vss_x - 0.2}] $edge_bottom [expr {$vss_x + 0.2}] $ring_bottom
port VDD metal2 [expr {$vdd_x - 0.14}] $ring_top [expr {$vdd_x + 0.14}] $edge_top
port ib metal2 [expr {$load_x - 0.14}] $ring_top [expr {$load_x + 0.14}] $edge_top

select top cell
puts "sense: 4 devices, [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
gds write build/layout/sense.gds
quit -noprompt
