* drift: f0, gain and Q at the row's supply and temperature after one trim at 27 C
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

* code pins at the row's own supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp
source benches/peak.sp
let error = 100*abs($peak_f0/75 - 1)
echo "trim_code = $trim_code"
echo "f0_hz = $peak_f0"
echo "f0_err_pct = $&error"
echo "gain_db = $peak_gain_db"
echo "q = $peak_q"
.endc
.end
