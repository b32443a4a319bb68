* noise_ota: output noise current of the OTA at xp
vvdd VDD 0 dc {vdd}

* bias at code 13, 5 nA x unit/4 x (52 + code)/65 for a trim unit of 2.5 um
iib ib 0 dc {5n*2.5/4}

* vref level from a CDU at code 13, as the macro makes it
xlevel VDD 0 lp ln lz rep iblevel cdu
iblevel iblevel 0 dc {5n*2.5/4}
vlz lz 0 dc 0.35

* z, vref, xp and xn sit on quiet sources at that level, and vxp senses xp
vvref vref 0 dc 0.35
vz z 0 dc 0.35 ac 1
vxp xp 0 dc 0.35
vxn xn 0 dc 0.35

xota VDD 0 z vref xp xn ib ota

hsense nout 0 vxp 1

.control
op
let level = v(rep)
alter vlz dc = $&level
alter vvref dc = $&level
alter vz dc = $&level
alter vxp dc = $&level
alter vxn dc = $&level

noise v(nout) vz dec 1 1 10
setplot noise1
let out_1hz = 1e15*onoise_spectrum[0]
let out_10hz = 1e15*onoise_spectrum[1]
echo "ota_1hz_fa = $&out_1hz"
echo "ota_10hz_fa = $&out_10hz"
.endc
.end
