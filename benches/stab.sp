* stab: phase margin of the filter loop, trimmed, Tian probe between RGM b and p
.include ../cells/cdta.spice
.include stab_top.spice

* The fixture instantiates rowan_biquad as xdut. In this bench that name is a
* shell around the probed copy, so the probe's nets are xdut.xstab.*. No
* other rowan_biquad may be included here.
.subckt rowan_biquad VDD VSS iin bp iref b0 b1 b2 b3 b4
xstab VDD VSS iin bp iref b0 b1 b2 b3 b4 rowan_biquad_stab
.ends rowan_biquad

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input: 2 nA tone at 75 Hz
iin 0 iin dc 0 ac 1 sin(0 2n 75 0 0 0)

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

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
alter @v.xdut.xstab.vprobe[acmag] = 1
ac dec 50 1 100k
let tv = -v(xdut.xstab.pb)/v(xdut.xstab.p)
set voltage_run = $curplot

* current injection into p, ti = -i/(i + 1) with i flowing from pb to p
alter @v.xdut.xstab.vprobe[acmag] = 0
alter @i.xdut.xstab.iprobe[acmag] = 1
ac dec 50 1 100k
let forward = -i(v.xdut.xstab.vprobe)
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
