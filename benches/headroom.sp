* headroom: drain-source voltage over 4 U_T of every device that must
* saturate on z, x, p and bp, and of the tail cascodes, trimmed filter
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input at zero
iin 0 iin dc 0 ac 1

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

.control
source benches/trim_search.sp

* code on the pins at the corner's supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp
op

* A saturated weak-inversion device needs about 4 U_T across it. The bottom
* device of a self-cascode runs linear by design, so only its top device is
* listed. The trim legs are such bottom devices, near 3 U_T under their lvt
* cascode, so each output's legs are listed with their cascode as one stack
* from VSS, which saturates at 4 U_T like a single device, and the cascode
* on its own.
let floor = 4*1.380649e-23*(v(tmon) + 273.15)/1.602177e-19
let margins = vector(23)
let margins[0] = v(xdut.z) - v(xdut.xcdta.xcdu.fz) - floor
let margins[1] = v(VDD) - v(xdut.xcdta.xcdu.m) - floor
let margins[2] = v(xdut.xcdta.xcdu.m) - v(xdut.z) - floor
let margins[3] = v(xdut.z) - v(xdut.xra.fon) - floor
let margins[4] = v(xdut.xra.gon) - v(xdut.z) - floor
let margins[5] = v(bp) - v(xdut.s) - floor
let margins[6] = v(xdut.x) - v(xdut.xcdta.xota.fxp) - floor
let margins[7] = v(xdut.xcdta.xota.gxp) - v(xdut.x) - floor
let margins[8] = v(xdut.p) - v(xdut.xrb.fon) - floor
let margins[9] = v(xdut.xrb.gon) - v(xdut.p) - floor
let margins[10] = v(xdut.xcdta.xota.t1) - v(xdut.xcdta.xota.s1) - floor
let margins[11] = v(xdut.xra.t1) - v(xdut.xra.s1) - floor
let margins[12] = v(xdut.xrb.t1) - v(xdut.xrb.s1) - floor
let margins[13] = v(xdut.ib_ota) - floor
let margins[14] = v(xdut.ib_ota) - v(xdut.xtrim.ota_c) - floor
let margins[15] = v(xdut.ib_ra) - floor
let margins[16] = v(xdut.ib_ra) - v(xdut.xtrim.ra_c) - floor
let margins[17] = v(xdut.ib_rb) - floor
let margins[18] = v(xdut.ib_rb) - v(xdut.xtrim.rb_c) - floor
let margins[19] = v(xdut.ib_cdu) - floor
let margins[20] = v(xdut.ib_cdu) - v(xdut.xtrim.cdu_c) - floor
let margins[21] = v(xdut.s) - floor
let margins[22] = v(VDD) - v(xdut.xsense.g) - floor

set legs = ( cdu_n_copy_cascode cdu_p_copy cdu_p_copy_cascode ra_on_copy_cascode ra_on_source_cascode sense_cascode ota_xp_copy_cascode ota_xp_source_cascode rb_on_copy_cascode rb_on_source_cascode ota_tail_1_cascode ra_tail_1_cascode rb_tail_1_cascode trim_ota_legs trim_ota_cascode trim_ra_legs trim_ra_cascode trim_rb_legs trim_rb_cascode trim_cdu_legs trim_cdu_cascode sense_sink sense_booster_load )
let k = 0
foreach leg $legs
  let shown = 1e3*margins[k]
  echo "headroom: $leg $&shown mV"
  let k = k + 1
end

let worst_mv = 1e3*vecmin(margins)
let z_v = v(xdut.z)
let x_v = v(xdut.x)
let p_v = v(xdut.p)
let bp_v = v(bp)
echo "trim_code = $trim_code"
echo "z_v = $&z_v"
echo "x_v = $&x_v"
echo "p_v = $&p_v"
echo "bp_v = $&bp_v"
let s_v = v(xdut.s)
echo "s_v = $&s_v"
let g_v = v(xdut.xsense.g)
echo "g_v = $&g_v"
let i_ob_na = 1e9*i(vsense)
echo "i_ob_na = $&i_ob_na"
let shown = 1e3*v(xdut.xtrim.ota_c)
echo "trim_ota_legs_vds_mv = $&shown"
let shown = 1e3*v(xdut.xtrim.ra_c)
echo "trim_ra_legs_vds_mv = $&shown"
let shown = 1e3*v(xdut.xtrim.rb_c)
echo "trim_rb_legs_vds_mv = $&shown"
let shown = 1e3*v(xdut.xtrim.cdu_c)
echo "trim_cdu_legs_vds_mv = $&shown"
echo "headroom_mv = $&worst_mv"
.endc
.end
