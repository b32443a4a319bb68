* noise_cdu: output noise current of the CDU at z
vvdd VDD 0 dc {vdd}

* bias at code 13, 5 nA x unit/4 x (52 + code)/65 for a trim unit of 2.5 um
iib ib 0 dc {5n*2.5/4}

* n carries the input shunt, p sits on its own bias, and this source only
* names an input for .noise
rsh n 0 1g
csh n 0 5p
ip 0 p dc 0 ac 1

xcdu VDD 0 p n z vref ib cdu

* z into a source at the vref potential, which senses its current
vz z 0 dc 0.35
hsense nout 0 vz 1

.control
op
let level = v(vref)
alter vz dc = $&level

noise v(nout) ip dec 1 1 10
setplot noise1
let out_1hz = 1e15*onoise_spectrum[0]
let out_10hz = 1e15*onoise_spectrum[1]
echo "cdu_1hz_fa = $&out_1hz"
echo "cdu_10hz_fa = $&out_10hz"
.endc
.end
