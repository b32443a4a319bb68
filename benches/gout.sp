* gout: conductances that load z and x at code 13, against RGM a's gm

vvdd VDD 0 dc {vdd}

* cdu with the input shunt on p and RGM b's DC into n
xcdu VDD 0 p n zc vref ibc cdu
ibc ibc 0 dc {5n*2.5/4}
rsh p 0 1g
csh p 0 5p
inb 0 n dc {2*5n*2.5/4}

* The other blocks and every driven node sit at the CDU's own vref through
* this follower, so that each device works at the potential it has in the
* macro at this corner.
evr vr 0 vref 0 1
vzc zc vr dc 0 ac 1

* ota, z driven with xp held
xotaz VDD 0 zo vr xpo xno ibo ota
ibo ibo 0 dc {5n*0.81/4}
vzo zo vr dc 0 ac 1
vxpo xpo vr dc 0
vxno xno vr dc 0

* ota, xp driven with z held
xotax VDD 0 zx vr xpx xnx ibx ota
ibx ibx 0 dc {5n*0.81/4}
vzx zx vr dc 0
vxpx xpx vr dc 0 ac 1
vxnx xnx vr dc 0

* rgm wired as RGM a, in = on
xrgma VDD 0 ra vr opa ra iba rgm
iba iba 0 dc {5n*2.5/4}
vra ra vr dc 0 ac 1
vopa opa vr dc 0

* rgm with in driven and both outputs held: gmR and the input well
xrgmt VDD 0 rt vr opt ont ibt rgm
ibt ibt 0 dc {5n*2.5/4}
vrt rt vr dc 0 ac 1
vopt opt vr dc 0
vont ont vr dc 0

.control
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
