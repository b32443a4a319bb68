* sense_zs: impedance into the sense cell's s port against C2's reactance at f0
vvdd VDD 0 dc {vdd}

* ib from the CDU's bias diode at code 13, PTAT like the macro's reference
bib ib 0 i = 5n*2.5/4*(temper + 273.15)/300.15
xdib ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58

* the trim cell's sink leg on s, PTAT
bsink s 0 i = 3.2n*(temper + 273.15)/300.15

* C2 from s to x, and x's own capacitance; x has no DC path of its own in
* this bench, so 1 TOhm gives it one
c2 s x 90p
cx x 0 2p
rx x 0 1t

* port current read through a zero-volt source, so that the C2 branch is
* left out of Z_s
vport s sp dc 0
iinject 0 s dc 0 ac 1

xsense VDD 0 sp bp ib sense

* output load as in the fixture
vbp bpl bp 0
xbpload bpl bpl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

.control
op
let s_level = v(s)
let g_level = v(xsense.g)
let bp_current = 1e9*i(vbp)
echo "s_v = $&s_level"
echo "g_v = $&g_level"
echo "i_bp_na = $&bp_current"

* |Z_s| over 1/(2 pi f0 C2), with f0 = 75 Hz and C2 = 90 pF, at f0 and 2 f0
ac lin 1 75 75
let zs_f0 = 100*2*pi*75*90p*mag(v(s)/i(vport))
echo "zs_f0_pct = $&zs_f0"
ac lin 1 150 150
let zs_2f0 = 100*2*pi*75*90p*mag(v(s)/i(vport))
echo "zs_2f0_pct = $&zs_2f0"
.endc
.end
