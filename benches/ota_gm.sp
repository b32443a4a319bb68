* ota_gm: gm of the OTA into xp at 75 Hz, z driven against vref
vvdd VDD 0 dc {vdd}

* bias at code 13, 5 nA x unit/4 x (52 + code)/65 for a trim unit of 2.5 um,
* PTAT like the macro's reference, so that the corners' temperatures leave
* the subthreshold gm alone
bib ib 0 i = 5n*2.5/4*(temper + 273.15)/300.15

* vref level from a copy of the CDU's vref diode, which takes a quarter of
* ib_cdu through its 8/32 bias copy
brep 0 rep i = 5n*2.5/4/4*(temper + 273.15)/300.15
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58

* xn level from a copy of the macro's diode on xn at a quarter of one tail
ixn diode 0 dc {5n*2.5/4*82/66.5/4}
xdiode diode diode VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* xp held at the x level, xn at the diode's
vvref vref 0 dc 0.35
vz z 0 dc 0.35 ac 1m
vxp xp 0 dc 0.35
vxn xn 0 dc 0.7

xota VDD 0 z vref xp xn ib ota

.control
op
let level = v(rep)
let diode = v(diode)
alter vvref dc = $&level
alter vz dc = $&level
alter vxp dc = $&level
alter vxn dc = $&diode

ac lin 1 75 75
let gm = 1e9*mag(i(vxp))/1m
let xn_gm = 1e9*mag(i(vxn))/1m
let copy_ratio = gm/(4*xn_gm)
echo "gm_ns = $&gm"
echo "xn_gm_ns = $&xn_gm"
echo "copy_ratio = $&copy_ratio"
.endc
.end
