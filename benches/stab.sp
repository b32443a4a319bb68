* stab: phase margin of the filter loop, trimmed, Tian probe between RGM b and p
.include ../cells/cdta.spice
.include stab_top.spice

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input: current source behind 1 GOhm and 5 pF
iin 0 iin dc 0 ac 1 sin(0 2n 75 0 0 0)
rsh iin 0 1g
csh iin 0 5p

* PTAT reference, cascoded source from VDD
biref VDD iref i = 5n*(temper + 273.15)/300.15
rref iref 0 10g
cref iref 0 1p

* code pins through 1 kOhm; each ramps with the supply once the code is set
vb0 b0d 0 dc 0 pwl(0 0 1m 0)
vb1 b1d 0 dc 0 pwl(0 0 1m 0)
vb2 b2d 0 dc 0 pwl(0 0 1m 0)
vb3 b3d 0 dc 0 pwl(0 0 1m 0)
vb4 b4d 0 dc 0 pwl(0 0 1m 0)
rb0 b0d b0 1k
rb1 b1d b1 1k
rb2 b2d b2 1k
rb3 b3d b3 1k
rb4 b4d b4 1k

xdut VDD 0 iin bp iref b0 b1 b2 b3 b4 rowan_biquad_stab

* load: mirror input, read through a zero-volt source
vsense bpl bp 0
xload bpl bpl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

.control
source benches/trim_search.sp

* code pins at the corner's supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp

* The filter loop is the only loop with gain. The local loops are current
* mirrors, which have no feedback amplifier and need no probe.

* voltage injection, tv = -v(pb)/v(p)
alter @iin[acmag] = 0
alter @v.xdut.vprobe[acmag] = 1
ac dec 50 1 100k
let tv = -v(xdut.pb)/v(xdut.p)
set voltage_run = $curplot

* current injection into p, ti = -i/(i + 1) with i flowing from pb to p
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 50 1 100k
let forward = -i(v.xdut.vprobe)
let ti = -forward/(forward + 1)

* Tian's combination, loop gain T with 1 + T in the denominator
let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let low_gain = loop_mag[0]
let pm = 180 + phase_unity
echo "loop gain at 1 Hz $&low_gain, unity at $&f_unity Hz"
echo "pm_deg = $&pm"
.endc
.end
