* power: supply power at mid code (16) from a transient, no input
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})

* input: current source at zero behind 1 GOhm and 5 pF
iin 0 iin dc 0
rsh iin 0 1g
csh iin 0 5p

* PTAT reference, cascoded source from VDD
biref VDD iref i = 5n*(temper + 273.15)/300.15
rref iref 0 10g
cref iref 0 1p

* code 16 on the pins through 1 kOhm, ramping with the supply
vb0 b0d 0 dc 0 pwl(0 0 1m 0)
vb1 b1d 0 dc 0 pwl(0 0 1m 0)
vb2 b2d 0 dc 0 pwl(0 0 1m 0)
vb3 b3d 0 dc 0 pwl(0 0 1m 0)
vb4 b4d 0 dc {vdd} pwl(0 0 1m {vdd})
rb0 b0d b0 1k
rb1 b1d b1 1k
rb2 b2d b2 1k
rb3 b3d b3 1k
rb4 b4d b4 1k

xdut VDD 0 iin bp iref b0 b1 b2 b3 b4 rowan_biquad

* load: mirror input, read through a zero-volt source
vsense bpl bp 0
xload bpl bpl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

.control
* average over 50 ms after 100 ms of settling
tran 20u 150m 100m
let supply = -i(vvdd)
let drawn = v(vdd)*supply
meas tran supply_avg avg supply from=100m to=150m
meas tran power_avg avg drawn from=100m to=150m
let supply_na = 1e9*supply_avg
let p_nw = 1e9*power_avg
echo "supply_na = $&supply_na"
echo "p_nw = $&p_nw"
.endc
.end
