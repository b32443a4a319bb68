* startup: time from the start of a supply ramp until supply and output currents hold within 1%
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})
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

tran 20u 150m

* the sense cell's booster: s and the cascode's gate settle from the ramp
* once the booster regulates
let end_time = time[length(time) - 1]
let from_time = end_time - 10m
meas tran s_final avg v(xdut.s) from=$&from_time to=$&end_time
meas tran g_final avg v(xdut.xsense.g) from=$&from_time to=$&end_time
let s_error = abs(v(xdut.s) - s_final) - 2m
meas tran booster_time when s_error=0 cross=LAST
let booster_ms = 1e3*booster_time
echo "booster_ms = $&booster_ms"
echo "s_v = $&s_final"
echo "g_v = $&g_final"

source benches/settle.sp
let settle_ms = 1e3*$settle_s
let supply_na = 1e9*$settle_supply
let out_na = 1e9*$settle_out
echo "trim_code = $trim_code"
echo "supply_na = $&supply_na"
echo "out_na = $&out_na"
echo "settle_ms = $&settle_ms"
.endc
.end
