* trim_selected: f0 at the code that trim_transistors selected, beside the code of the AC search
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input for the AC sweeps
iin 0 iin dc 0 ac 1

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

.control
* selected_code comes from the command of bench trim_transistors
source benches/trim_search.sp
set nearest_code = $trim_code
set nearest_f0 = $trim_f0

* f0 at the selected code, at the corner's supply and temperature
set code_level = $trim_corner_vdd
set code_value = $selected_code
source benches/code_pins.sp
source benches/peak.sp
set selected_f0 = $peak_f0

let selected_err = 100*abs($selected_f0/75 - 1)
echo "f0_hz = $selected_f0"
echo "selected_err_pct = $&selected_err"
echo "nearest_code = $nearest_code"
echo "nearest_f0_hz = $nearest_f0"
.endc
.end
