* gout: conductances that load z and x at code 13, against RGM a's gm

vvdd VDD 0 dc {vdd}

* cdu as in the macro: input shunt on n, p on its own bias; every ib is a
* trim output at code 13, PTAT as the reference
xcdu VDD 0 p n zc vref ibc cdu
bibc ibc 0 i = 5n*2.5/4*(temper + 273.15)/300.15
rsh n 0 1g
csh n 0 5p

* z and x sit at vref in the macro, so every driven or held node follows the
* CDU's own vref here
evr vr 0 vref 0 1
vzc zc vr dc 0 ac 1

* ota, z driven with xp held
xotaz VDD 0 zo vr xpo xno ibo ota
bibo ibo 0 i = 5n*2.5/4*(temper + 273.15)/300.15
vzo zo vr dc 0 ac 1
vxpo xpo vr dc 0
xdxno xno xno VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ota, xp driven with z held
xotax VDD 0 zx vr xpx xnx ibx ota
bibx ibx 0 i = 5n*2.5/4*(temper + 273.15)/300.15
vzx zx vr dc 0
vxpx xpx vr dc 0 ac 1
xdxnx xnx xnx VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* rgm wired as RGM a, in = on, op into the bench load
xrgma VDD 0 ra vr opa ra iba rgm
biba iba 0 i = 5n*2.5/4*(temper + 273.15)/300.15
vra ra vr dc 0 ac 1
vopa opa opal dc 0
xloada opal opal VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* rgm with in driven, on held at z's level: gmR and the input well
xrgmt VDD 0 rt vr opt ont ibt rgm
bibt ibt 0 i = 5n*2.5/4*(temper + 273.15)/300.15
vrt rt vr dc 0 ac 1
vont ont vr dc 0
vopt opt optl dc 0
xloadt optl optl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58

.control
op
let vref_v = v(vref)
let z_cdu_v = v(xcdu.m)
echo "levels: vref $&vref_v V, CDU copy source $&z_cdu_v V"

ac lin 1 75 75

* conductance each block draws from its driven node, and RGM's gm
let cdu_z = -1e9*real(i(vzc))
let ota_in = -1e9*real(i(vzo))
let ota_xp = -1e9*real(i(vxpx))
let rgm_res = -1e9*real(i(vra))
let rgm_in = -1e9*real(i(vrt))
let gmr = -1e9*real(i(vont))
let rgm_a = rgm_res - gmr

let g_z = cdu_z + ota_in + rgm_a
let g_x = ota_xp + rgm_in
let pct = 100*(g_z + g_x)/gmr

echo "parts in nS: CDU z $&cdu_z, OTA input $&ota_in, RGM a less gm $&rgm_a, OTA xp $&ota_xp, RGM b input $&rgm_in, RGM as resistor $&rgm_res"
echo "g_z_ns = $&g_z"
echo "g_x_ns = $&g_x"
echo "gmr_ns = $&gmr"
echo "gz_gx_pct = $&pct"
.endc
.end
