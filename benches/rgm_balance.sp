* rgm_balance: balance of op and on at 75 Hz, in driven against vref
vvdd VDD 0 dc {vdd}

* bias at code 13, 5 nA x unit/4 x (52 + code)/65 for a trim unit of 2.5 um
iib ib 0 dc {5n*2.5/4}

* vref level from a copy of the CDU's vref diode, which takes a quarter of
* ib_cdu through its 8/32 bias copy
brep 0 rep i = 5n*2.5/4/4*(temper + 273.15)/300.15
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58

* op level from a copy of the macro's output load at one tail current
iload load 0 dc {5n*2.5/4*82/64}
xload load load VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* wired as RGM a: on held at the z level, op at the output's
vvref vref 0 dc 0.35
vin in 0 dc 0.35 ac 1m
vop op 0 dc 0.7
von on 0 dc 0.35

xrgm VDD 0 in vref op on ib rgm

.control
op
let level = v(rep)
let output = v(load)
alter vvref dc = $&level
alter vin dc = $&level
alter von dc = $&level
alter vop dc = $&output

ac lin 1 75 75
let op_gm = 1e9*mag(i(vop))/1m
let on_gm = 1e9*mag(i(von))/1m
let balance = op_gm/on_gm
echo "op_gm_ns = $&op_gm"
echo "on_gm_ns = $&on_gm"
echo "balance = $&balance"
.endc
.end
