* mc: Q, gain at f0 and trim error of one mismatch sample, trimmed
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
echo "trim_code = $trim_code"
echo "trim_err_pct = $trim_err_pct"

* response at the corner's own supply and temperature
source benches/peak.sp
echo "f0_hz = $peak_f0"
echo "q = $peak_q"
echo "gain_db = $peak_gain_db"
.endc
.end
