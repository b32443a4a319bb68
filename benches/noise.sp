* noise: input-referred noise 0.5-150 Hz of the trimmed filter
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input: current source behind 1 GOhm and 5 pF
iin 0 iin dc 0 ac 1
rsh iin 0 1g
csh iin 0 5p

* PTAT reference, cascoded source from VDD
biref VDD iref i = 5n*(temper + 273.15)/300.15
rref iref 0 10g
cref iref 0 1p

* code pins through 1 kOhm
vb0 b0d 0 dc 0
vb1 b1d 0 dc 0
vb2 b2d 0 dc 0
vb3 b3d 0 dc 0
vb4 b4d 0 dc 0
rb0 b0d b0 1k
rb1 b1d b1 1k
rb2 b2d b2 1k
rb3 b3d b3 1k
rb4 b4d b4 1k

xdut VDD 0 iin bp iref b0 b1 b2 b3 b4 rowan_biquad

* load: mirror input, read through a zero-volt source
vsense bpl bp 0
xload bpl bpl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* output noise voltage of nout is the load current's noise, 1 V per A
hsense nout 0 vsense 1

.control
source benches/trim_search.sp

* code on the pins at the corner's supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp

* input-referred noise over 0.5-150 Hz
source benches/noise_band.sp
let in_rms = 1e12*$noise_in_rms
echo "trim_code = $trim_code"
echo "in_rms_pa = $&in_rms"

* output densities at 1 and 10 Hz
noise v(nout) iin dec 1 1 10
setplot previous
let out_1hz = 1e15*onoise_spectrum[0]
let out_10hz = 1e15*onoise_spectrum[1]

echo "out_1hz_fa = $&out_1hz"
echo "out_10hz_fa = $&out_10hz"
.endc
.end
