* noise_rgm: output noise current of the RGM at op
vvdd VDD 0 dc {vdd}

* bias at code 13, 5 nA x unit/4 x (52 + code)/65 for a trim unit of 2.5 um
iib ib 0 dc {5n*2.5/4}

* vref level from a CDU at code 13, as the macro makes it
xlevel VDD 0 lp ln lz rep iblevel cdu
iblevel iblevel 0 dc {5n*2.5/4}
vlz lz 0 dc 0.35

* in, vref, op and on sit on quiet sources at that level, and vop senses op
vvref vref 0 dc 0.35
vin in 0 dc 0.35 ac 1
vop op 0 dc 0.35
von on 0 dc 0.35

xrgm VDD 0 in vref op on ib rgm

hsense nout 0 vop 1

.control
op
let level = v(rep)
alter vlz dc = $&level
alter vvref dc = $&level
alter vin dc = $&level
alter vop dc = $&level
alter von dc = $&level

noise v(nout) vin dec 1 1 10
setplot noise1
let out_1hz = 1e15*onoise_spectrum[0]
let out_10hz = 1e15*onoise_spectrum[1]
echo "rgm_1hz_fa = $&out_1hz"
echo "rgm_10hz_fa = $&out_10hz"
.endc
.end
