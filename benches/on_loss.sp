* on_loss: current that RGM b's on copy loses with its drain at p, trimmed
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input at zero
iin 0 iin dc 0 ac 1

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

* RGM b alone, biased from a trim cell of its own on the macro's code pins
* and its own PTAT reference. The trim outputs it does not use sink from VDD.
bbref VDD irefb i = 5n*(temper + 273.15)/300.15
xtrimb VDD 0 irefb b0 b1 b2 b3 b4 VDD VDD ibb VDD VDD trim

* ports held at the filter's levels (vrefb at s, which RGM b reads x
* against); vssb reads the block's ground current
vinb inb 0 dc 0.35
vvrefb vrefb 0 dc 0.35
vopb opbb 0 dc 0.35
vonb onb 0 dc 0.35
vssb gndb 0 dc 0
xrgmb VDD gndb inb vrefb opbb onb ibb rgm

.control
source benches/trim_search.sp

* code on the pins at the corner's supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp

* levels in the filter, kept as variables because each op makes a new plot
op
let tmp = v(xdut.x)
set x_v = "$&tmp"
let tmp = v(xdut.s)
set vref_v = "$&tmp"
let tmp = v(xdut.opb)
set opb_v = "$&tmp"
let tmp = v(xdut.p)
set p_v = "$&tmp"
let tmp = v(xdut.p) + 0.2
set high_v = "$&tmp"
alter vinb dc = $x_v
alter vvrefb dc = $vref_v
alter vopb dc = $opb_v

* With on at ground the copy's stack has no drain-source voltage and carries
* nothing, while every other current of the block stays put. The leg's
* current is then the block's ground current less that at on = 0.
alter vonb dc = 0
op
let tmp = i(vssb)
set ground_zero = "$&tmp"
alter vonb dc = $p_v
op
let tmp = i(vssb)
set ground_p = "$&tmp"
alter vonb dc = $high_v
op
let leg_high = i(vssb) - $ground_zero
let leg_p = $ground_p - $ground_zero
let loss = 100*(1 - leg_p/leg_high)
let leg_p_na = 1e9*leg_p
let leg_high_na = 1e9*leg_high
echo "trim_code = $trim_code"
echo "x_v = $x_v"
echo "p_v = $p_v"
echo "on_high_v = $high_v"
echo "leg_at_p_na = $&leg_p_na"
echo "leg_high_na = $&leg_high_na"
echo "on_loss_pct = $&loss"
.endc
.end
