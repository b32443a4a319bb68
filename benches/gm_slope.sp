* gm_slope: d ln gm/d ln I of the OTA and RGM over the code range

vvdd VDD 0 dc {vdd}
vvref vref 0 dc 0.3

* rgm, in driven, both outputs held at vref potential
xrgm VDD 0 inr vref opr onr ibr rgm
vinr inr 0 dc 0.3 ac 1
vopr opr 0 dc 0.3
vonr onr 0 dc 0.3
ibr ibr 0 dc {5n*2.5/4}

* ota, z driven, both outputs held at vref potential
xota VDD 0 zo vref xpo xno ibo ota
vzo zo 0 dc 0.3 ac 1
vxpo xpo 0 dc 0.3
vxno xno 0 dc 0.3
ibo ibo 0 dc {5n*0.81/4}

.control
* the trim's currents at code 13, pulled out of each ib pin
let rgm_i13 = 5n*2.5/4
let ota_i13 = 5n*0.81/4
compose codes values 0 4 8 13 18 22 26 31
let points = length(codes)
let rgm_bias = rgm_i13*(52 + codes)/65
let ota_bias = ota_i13*(52 + codes)/65
let ota_gm = vector(points)
let rgm_op_gm = vector(points)
let rgm_on_gm = vector(points)

let k = 0
while k lt points
  let ib_rgm = rgm_bias[k]
  let ib_ota = ota_bias[k]
  alter ibr dc = $&ib_rgm
  alter ibo dc = $&ib_ota
  ac lin 1 1 1
  let ota_gm[k] = real(i(vxpo))
  let rgm_op_gm[k] = real(i(vopr))
  let rgm_on_gm[k] = -real(i(vonr))
  destroy
  let k = k + 1
end

* local slopes between neighbouring codes
let dlni = ln(rgm_bias[1,points-1]) - ln(rgm_bias[0,points-2])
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
