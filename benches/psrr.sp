* psrr: output current at 75 Hz for a 10 mV 75 Hz tone on the supply, trimmed, no input
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

* supply ramps in 1 ms, with the tone in series
vvdd VDDS 0 dc {vdd} pwl(0 0 1m {vdd})
vtone VDD VDDS dc 0 sin(0 10m 75 0 0 0)
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input at zero
iin 0 iin dc 0 ac 1

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

.control
source benches/trim_search.sp

* hold the code on the pins through the supply ramp
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp

* 8 periods after 16 periods of settling, 800 points a period
let period = 1/75
let step = period/800
let start = 16*period
let stop = 24*period
tran $&step $&stop $&start $&step
source benches/tone.sp
echo "trim_code = $trim_code"
let tone_pa = 1e12*$tone_amp
echo "iout_pk_pa = $&tone_pa"
.endc
.end
