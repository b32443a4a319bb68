* func: whole filter from a supply ramp, trimmed, 2 nA 75 Hz tone
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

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
let gain = 20*log10($tone_amp/2n)
echo "trim_code = $trim_code"
echo "gain_db = $&gain"
.endc
.end
