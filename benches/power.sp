* power: supply power at mid code (16) from a transient, no input, and at the
* top code and supply
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})

* input at zero
iin 0 iin dc 0

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

.control
* code 16 on the pins, ramping with the supply
let code_supply = @vvdd[dc]
set code_value = 16
set code_level = "$&code_supply"
source benches/code_pins.sp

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

* Code 31 at 1.2 V bounds the power at any code that the search selects at
* any corner or sample, and at the top of the supply range.
alter vvdd pwl = [ 0 0 1m 1.2 ]
alter vvdd dc = 1.2
set code_value = 31
set code_level = 1.2
source benches/code_pins.sp
tran 20u 150m 100m
let drawn = v(vdd)*(-i(vvdd))
meas tran power_top avg drawn from=100m to=150m
let p_top_nw = 1e9*power_top
echo "p_top_nw = $&p_top_nw"
.endc
.end
