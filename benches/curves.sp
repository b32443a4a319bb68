* curves: the datasheet's curves of the trimmed filter at one corner
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg
iin 0 iin dc 0 ac 1
.include fixture.sp
hsense nout 0 vsense 1

.control
source benches/trim_search.sp
echo "trim_code = $trim_code"

* f0 of every code at 27 C and 1.1 V
option temp = 27
alter @vvdd[dc] = 1.1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  set trim_try = $code
  source benches/trim_code.sp
  echo "f0_code$code = $trim_f0"
end

* f0 over temperature at 1.1 V with the trimmed code
set code_value = $trim_code
set code_level = 1.1
source benches/code_pins.sp
foreach grid_temp 0 10 20 27 30 40 50 60 70
  option temp = $grid_temp
  source benches/peak.sp
  echo "f0_temp$grid_temp = $peak_f0"
end

* response and input noise density at the corner
option temp = $trim_corner_temp
alter @vvdd[dc] = $trim_corner_vdd
set code_level = $trim_corner_vdd
source benches/code_pins.sp
ac dec 50 1 10k
let response = db(i(vsense))
wrdata response.dat response
destroy
noise v(nout) iin dec 20 0.5 1k
setplot previous
wrdata noise.dat inoise_spectrum
destroy all
echo "curves_written = 1"
.endc
.end
