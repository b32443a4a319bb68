* trim_selected: f0 at the code that trim_transistors selected, beside the codes of the AC searches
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

* the code nearest 75 Hz at the corner's supply and temperature
set corner_code = 0
foreach corner_bit 16 8 4 2 1
  let tmp = $corner_code + $corner_bit
  set code_value = "$&tmp"
  source benches/code_pins.sp
  source benches/peak.sp
  if $peak_f0 lt 75
    set corner_code = $code_value
  end
end
set code_value = $corner_code
source benches/code_pins.sp
source benches/peak.sp
set corner_f0 = $peak_f0
if $corner_code lt 31
  let tmp = $corner_code + 1
  set code_value = "$&tmp"
  source benches/code_pins.sp
  source benches/peak.sp
  let tmp = abs($peak_f0 - 75) lt abs($corner_f0 - 75)
  if tmp
    set corner_code = $code_value
    set corner_f0 = $peak_f0
  end
end

let selected_err = 100*abs($selected_f0/75 - 1)
echo "f0_hz = $selected_f0"
echo "selected_err_pct = $&selected_err"
echo "nearest_code = $nearest_code"
echo "nearest_f0_hz = $nearest_f0"
echo "corner_code = $corner_code"
echo "corner_f0_hz = $corner_f0"
.endc
.end
