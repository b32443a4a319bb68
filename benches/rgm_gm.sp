* rgm_gm: gmR of the RGM into on at 75 Hz, in driven against vref
vvdd VDD 0 dc {vdd}

* bias at code 13, 5 nA x unit/4 x (52 + code)/65 for a trim unit of 2.5 um,
* PTAT like the macro's reference, so that the corners' temperatures leave
* the subthreshold gm alone
bib ib 0 i = 5n*2.5/4*(temper + 273.15)/300.15

* vref level from a copy of the CDU's vref diode, which takes a quarter of
* ib_cdu through its 8/32 bias copy
brep 0 rep i = 5n*2.5/4/4*(temper + 273.15)/300.15
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58

* op level from a copy of the macro's diode on op at a quarter of one tail
bop diode 0 i = 5n*2.5/4*82/64/4*(temper + 273.15)/300.15
xdiode diode diode VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* on held at the z level, as in RGM a, op at the diode's
vvref vref 0 dc 0.35
vin in 0 dc 0.35 ac 1m
vop op 0 dc 0.7
von on 0 dc 0.35

xrgm VDD 0 in vref op on ib rgm

.control
op
let level = v(rep)
let diode = v(diode)
alter vvref dc = $&level
alter vin dc = $&level
alter von dc = $&level
alter vop dc = $&diode

ac lin 1 75 75
let gm = 1e9*mag(i(von))/1m
let op_gm = 1e9*mag(i(vop))/1m
let copy_ratio = gm/(4*op_gm)
echo "gm_ns = $&gm"
echo "op_gm_ns = $&op_gm"
echo "copy_ratio = $&copy_ratio"
.endc
.end
