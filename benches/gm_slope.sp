* gm_slope: d ln gm/d ln I of the OTA and RGM over the code range

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* vref from a CDU at code 13, as the macro makes it; every driven or held
* node follows it through a unity buffer, as z and x do in the macro
xlevel VDD 0 lp ln lz vref iblevel cdu
biblevel iblevel 0 i = 5n*2.5/4*(temper + 273.15)/300.15
evz lz 0 vref 0 1
evr vr 0 vref 0 1

* rgm, in driven, on held at z's level, op into the bench load
xrgm VDD 0 inr vref opr onr ibr rgm
vinr inr vr dc 0 ac 1
vonr onr vr dc 0
vopr opr oprl dc 0
xloadr oprl oprl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58
* trim output at the code set by vcode, (52 + code)/65 of its code-13 current
vcode code 0 dc 1
bibr ibr 0 i = v(code)*5n*2.5/4*(temper + 273.15)/300.15

* ota, z driven, xp held at x's level, xn into its diode
xota VDD 0 zo vref xpo xno ibo ota
vzo zo vr dc 0 ac 1
vxpo xpo vr dc 0
xdxno xno xno VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
bibo ibo 0 i = v(code)*5n*2.5/4*(temper + 273.15)/300.15

.control
compose codes values 0 4 8 13 18 22 26 31
let points = length(codes)
let scales = (52 + codes)/65
let ota_gm = vector(points)
let rgm_op_gm = vector(points)
let rgm_on_gm = vector(points)

let k = 0
while k lt points
  let scale = scales[k]
  alter vcode dc = $&scale
  ac lin 1 1 1
  let ota_gm[k] = real(i(vxpo))
  let rgm_op_gm[k] = real(i(vopr))
  let rgm_on_gm[k] = -real(i(vonr))
  destroy
  let k = k + 1
end

* local slopes between neighbouring codes
let dlni = ln(scales[1,points-1]) - ln(scales[0,points-2])
let ota_slope = vecmin((ln(ota_gm[1,points-1]) - ln(ota_gm[0,points-2]))/dlni)
let rgm_op_slope = vecmin((ln(rgm_op_gm[1,points-1]) - ln(rgm_op_gm[0,points-2]))/dlni)
let rgm_on_slope = vecmin((ln(rgm_on_gm[1,points-1]) - ln(rgm_on_gm[0,points-2]))/dlni)
let rgm_slope = rgm_op_slope
if rgm_on_slope lt rgm_op_slope
  let rgm_slope = rgm_on_slope
end

let ota_ns = 1e9*ota_gm[3]
let rgm_op_ns = 1e9*rgm_op_gm[3]
let rgm_on_ns = 1e9*rgm_on_gm[3]
echo "ota_gm_slope = $&ota_slope"
echo "rgm_gm_slope = $&rgm_slope"
echo "ota_gm_ns = $&ota_ns"
echo "rgm_on_gm_ns = $&rgm_on_ns"
echo "rgm_op_gm_ns = $&rgm_op_ns"
.endc
.end
