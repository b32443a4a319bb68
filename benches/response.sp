* response: trimmed AC response and supply current at the typical corner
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
op
let supply = -1e9*i(vvdd)*$trim_corner_vdd
echo "trim_code = $trim_code"
echo "supply_nw = $&supply"

source benches/peak.sp
echo "f0 = $peak_f0"
echo "q = $peak_q"
echo "gain_db = $peak_gain_db"

ac dec 100 1 10k
let response = db(i(vsense))
let phase = 180/pi*cph(i(vsense))
wrdata response.dat response phase
.endc
.end
