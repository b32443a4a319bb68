* trim_sweep: f0 at every code, 27 C and 1.1 V
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input: current source behind 1 GOhm and 5 pF
iin 0 iin dc 0 ac 1 sin(0 2n 75 0 0 0)
rsh iin 0 1g
csh iin 0 5p

* PTAT reference, cascoded source from VDD
biref VDD iref i = 5n*(temper + 273.15)/300.15
rref iref 0 10g
cref iref 0 1p

* code pins through 1 kOhm; each ramps with the supply once the code is set
vb0 b0d 0 dc 0 pwl(0 0 1m 0)
vb1 b1d 0 dc 0 pwl(0 0 1m 0)
vb2 b2d 0 dc 0 pwl(0 0 1m 0)
vb3 b3d 0 dc 0 pwl(0 0 1m 0)
vb4 b4d 0 dc 0 pwl(0 0 1m 0)
rb0 b0d b0 1k
rb1 b1d b1 1k
rb2 b2d b2 1k
rb3 b3d b3 1k
rb4 b4d b4 1k

xdut VDD 0 iin bp iref b0 b1 b2 b3 b4 rowan_biquad

* load: mirror input, read through a zero-volt source
vsense bpl bp 0
xload bpl bpl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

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
