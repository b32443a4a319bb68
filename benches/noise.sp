* noise: input-referred noise 0.5-150 Hz of the trimmed filter
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input at zero
iin 0 iin dc 0 ac 1

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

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
