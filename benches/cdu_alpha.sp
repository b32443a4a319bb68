* cdu_alpha: n-path mirror ratio, AC current sunk at z over the AC current into n, 75 Hz

vvdd VDD 0 dc {vdd}

* bias of the trim's ib_cdu at code 14, 5 nA x 2.5/4 x (52 + 14)/65
iib ib 0 dc {5n*2.5/4*66/65}

* n driven, p on its own bias at AC ground
iin 0 n dc 0 ac 1
cp p 0 1u

xcdu VDD 0 p n z vref ib cdu

* z held at the CDU's own vref, as RGM a holds it in the macro, and sensed
evr vr 0 vref 0 1
vz z vr dc 0

.control
* node levels, and the DC current that the CDU sources into z
op
let vz_dc = v(z)
let vn_dc = v(n)
let vp_dc = v(p)
let iz_dc = 1e9*i(vz)
echo "z_v = $&vz_dc"
echo "n_v = $&vn_dc"
echo "p_v = $&vp_dc"
echo "z_dc_na = $&iz_dc"

ac lin 1 75 75
let ratio = -i(vz)
let alpha = mag(ratio)
let phase = 180*ph(ratio)/pi
echo "alpha_n = $&alpha"
echo "alpha_n_deg = $&phase"
.endc
.end
