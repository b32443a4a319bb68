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
