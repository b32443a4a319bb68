* trim_sweep: f0 at every code, 27 C and 1.1 V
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
op
let best = 1e3
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  set trim_try = $code
  source benches/trim_code.sp
  echo "f0_code$code = $trim_f0"
  let error = 100*abs($trim_f0/75 - 1)
  if error lt best
    let best = error
    set best_code = $code
  end
end
echo "best_code = $best_code"
echo "best_err_pct = $&best"
.endc
.end
