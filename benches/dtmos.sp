* dtmos: pnp and source-well leakage of the DTMOS devices, trimmed filter
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

* ngspice puts GMIN across every junction and scales it with m, which at the
* default 1e-12 S gives each pnp copy about 1 pA/V of false collector current
* per unit emitter, more than the real reverse current. A GMIN of 1e-15 S
* keeps that under 1% of it.
.option gmin=1e-15

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input at zero
iin 0 iin dc 0 ac 1

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

* Bench copies of the DTMOS devices, each with the kit's vertical pnp beside
* it (emitter at a p+ diffusion, base at the well, collector to ground).
* Sources set every terminal to the voltage that the filter's operating point
* gives, so the copies load nothing in the macro; they start at 0 V and so
* carry nothing during the trim search. The pnp is one 0.68 x 0.68 um emitter
* scaled to the diffusion's area by m, because the kit's mult only scales the
* mismatch spread. A degeneration half has a p+ end on each side's source node,
* so it gets a pnp at each end. scripts/sync_dtmos_bench.py copies the sizes
* from the cells.

* CDU mirror, well on a
vpa_g pa_g 0 0
vpa_s pa_s 0 0
vpa_d pa_d 0 0
xpa pa_d pa_g pa_s pa_g sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xpa_q pa_c pa_g pa_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8.7/0.4624} mult={8.7/0.4624}
vpa_c pa_c 0 0
vpac_g pac_g 0 0
vpac_s pac_s 0 0
vpac_d pac_d 0 0
xpac pac_d pac_g pac_s pac_g sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=2 as=8.7 ad=17.4 ps=60.58 pd=121.16
xpac_q pac_c pac_g pac_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8.7/0.4624} mult={8.7/0.4624}
vpac_c pac_c 0 0
vpz_g pz_g 0 0
vpz_s pz_s 0 0
vpz_d pz_d 0 0
xpz pz_d pz_g pz_s pz_g sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xpz_q pz_c pz_g pz_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8.7/0.4624} mult={8.7/0.4624}
vpz_c pz_c 0 0
vpzc_g pzc_g 0 0
vpzc_s pzc_s 0 0
vpzc_d pzc_d 0 0
xpzc pzc_d pzc_g pzc_s pzc_g sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=2 as=8.7 ad=17.4 ps=60.58 pd=121.16
xpzc_q pzc_c pzc_g pzc_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={8.7/0.4624} mult={8.7/0.4624}
vpzc_c pzc_c 0 0

* OTA, input well on z, reference well on vref
vo1_g o1_g 0 0
vo1_s o1_s 0 0
vo1_d o1_d 0 0
xo1 o1_d o1_g o1_s o1_g sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xo1_q o1_c o1_g o1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={34.8/0.4624} mult={34.8/0.4624}
vo1_c o1_c 0 0
vo2_g o2_g 0 0
vo2_s o2_s 0 0
vo2_d o2_d 0 0
xo2 o2_d o2_g o2_s o2_g sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xo2_q o2_c o2_g o2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={34.8/0.4624} mult={34.8/0.4624}
vo2_c o2_c 0 0
voda_g oda_g 0 0
voda_s oda_s 0 0
voda_d oda_d 0 0
xoda oda_d oda_g oda_s oda_g sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xoda_q oda_c oda_g oda_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
voda_c oda_c 0 0
xoda_qd oda_cd oda_g oda_d sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
voda_cd oda_cd 0 0
vodb_g odb_g 0 0
vodb_s odb_s 0 0
vodb_d odb_d 0 0
xodb odb_d odb_g odb_s odb_g sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xodb_q odb_c odb_g odb_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vodb_c odb_c 0 0
xodb_qd odb_cd odb_g odb_d sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vodb_cd odb_cd 0 0

* RGM a, input well on z
va1_g a1_g 0 0
va1_s a1_s 0 0
va1_d a1_d 0 0
xa1 a1_d a1_g a1_s a1_g sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xa1_q a1_c a1_g a1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={34.8/0.4624} mult={34.8/0.4624}
va1_c a1_c 0 0
va2_g a2_g 0 0
va2_s a2_s 0 0
va2_d a2_d 0 0
xa2 a2_d a2_g a2_s a2_g sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xa2_q a2_c a2_g a2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={34.8/0.4624} mult={34.8/0.4624}
va2_c a2_c 0 0
vada_g ada_g 0 0
vada_s ada_s 0 0
vada_d ada_d 0 0
xada ada_d ada_g ada_s ada_g sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xada_q ada_c ada_g ada_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vada_c ada_c 0 0
xada_qd ada_cd ada_g ada_d sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vada_cd ada_cd 0 0
vadb_g adb_g 0 0
vadb_s adb_s 0 0
vadb_d adb_d 0 0
xadb adb_d adb_g adb_s adb_g sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xadb_q adb_c adb_g adb_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vadb_c adb_c 0 0
xadb_qd adb_cd adb_g adb_d sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vadb_cd adb_cd 0 0

* RGM b, input well on x
vb1_g b1_g 0 0
vb1_s b1_s 0 0
vb1_d b1_d 0 0
xb1 b1_d b1_g b1_s b1_g sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xb1_q b1_c b1_g b1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={34.8/0.4624} mult={34.8/0.4624}
vb1_c b1_c 0 0
vb2_g b2_g 0 0
vb2_s b2_s 0 0
vb2_d b2_d 0 0
xb2 b2_d b2_g b2_s b2_g sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xb2_q b2_c b2_g b2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={34.8/0.4624} mult={34.8/0.4624}
vb2_c b2_c 0 0
vbda_g bda_g 0 0
vbda_s bda_s 0 0
vbda_d bda_d 0 0
xbda bda_d bda_g bda_s bda_g sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xbda_q bda_c bda_g bda_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vbda_c bda_c 0 0
xbda_qd bda_cd bda_g bda_d sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vbda_cd bda_cd 0 0
vbdb_g bdb_g 0 0
vbdb_s bdb_s 0 0
vbdb_d bdb_d 0 0
xbdb bdb_d bdb_g bdb_s bdb_g sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xbdb_q bdb_c bdb_g bdb_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vbdb_c bdb_c 0 0
xbdb_qd bdb_cd bdb_g bdb_d sky130_fd_pr__pnp_05v5_W0p68L0p68 m={17.4/0.4624} mult={17.4/0.4624}
vbdb_cd bdb_cd 0 0

.control
source benches/trim_search.sp

* code on the pins at the corner's supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp

* filter operating point, copied onto the bench devices
op
let cdu_a = v(xdut.xcdta.xcdu.a)
let cdu_c = v(xdut.xcdta.xcdu.c)
let cdu_m = v(xdut.xcdta.xcdu.m)
alter vpa_g dc = cdu_a
alter vpa_s dc = v(VDD)
alter vpa_d dc = cdu_a
alter vpac_g dc = cdu_c
alter vpac_s dc = cdu_a
alter vpac_d dc = cdu_c
alter vpz_g dc = cdu_a
alter vpz_s dc = v(VDD)
alter vpz_d dc = cdu_m
alter vpzc_g dc = cdu_c
alter vpzc_s dc = cdu_m
alter vpzc_d dc = v(xdut.z)

* transconductors: the pair device of each side, and both degeneration
* halves between s1 (drain end) and s2 (source end)
alter vo1_g dc = v(xdut.z)
alter vo1_s dc = v(xdut.xcdta.xota.s1)
alter vo1_d dc = v(xdut.xcdta.xota.d1)
alter vo2_g dc = v(xdut.vref)
alter vo2_s dc = v(xdut.xcdta.xota.s2)
alter vo2_d dc = v(xdut.xcdta.xota.d2)
alter voda_g dc = v(xdut.z)
alter voda_s dc = v(xdut.xcdta.xota.s2)
alter voda_d dc = v(xdut.xcdta.xota.s1)
alter vodb_g dc = v(xdut.vref)
alter vodb_s dc = v(xdut.xcdta.xota.s2)
alter vodb_d dc = v(xdut.xcdta.xota.s1)

alter va1_g dc = v(xdut.z)
alter va1_s dc = v(xdut.xra.s1)
alter va1_d dc = v(xdut.xra.d1)
alter va2_g dc = v(xdut.vref)
alter va2_s dc = v(xdut.xra.s2)
alter va2_d dc = v(xdut.xra.d2)
alter vada_g dc = v(xdut.z)
alter vada_s dc = v(xdut.xra.s2)
alter vada_d dc = v(xdut.xra.s1)
alter vadb_g dc = v(xdut.vref)
alter vadb_s dc = v(xdut.xra.s2)
alter vadb_d dc = v(xdut.xra.s1)

alter vb1_g dc = v(xdut.x)
alter vb1_s dc = v(xdut.xrb.s1)
alter vb1_d dc = v(xdut.xrb.d1)
alter vb2_g dc = v(xdut.s)
alter vb2_s dc = v(xdut.xrb.s2)
alter vb2_d dc = v(xdut.xrb.d2)
alter vbda_g dc = v(xdut.x)
alter vbda_s dc = v(xdut.xrb.s2)
alter vbda_d dc = v(xdut.xrb.s1)
alter vbdb_g dc = v(xdut.s)
alter vbdb_s dc = v(xdut.xrb.s2)
alter vbdb_d dc = v(xdut.xrb.s1)

op

* CDU: pnp and source-well current over drain current
foreach device pa pac pz pzc
  let drain = i(v{$device}_d)
  let collector = i(v{$device}_c)
  let junction = @m.x{$device}.msky130_fd_pr__pfet_01v8[ibs]
  let leak_{$device} = 100*(collector + junction)/drain
  let shown = leak_{$device}
  echo "dtmos: $device drain $&drain A, pnp $&collector A, source-well $&junction A, $&shown %"
end

* transconductors: everything that leaves a side's source node through a
* well, over that side's pair drain current
foreach cell o a b
  let side1 = i(v{$cell}1_c) + @m.x{$cell}1.msky130_fd_pr__pfet_01v8[ibs]
  let side1 = side1 + i(v{$cell}da_cd) + @m.x{$cell}da.msky130_fd_pr__pfet_01v8[ibd]
  let side1 = side1 + i(v{$cell}db_cd) + @m.x{$cell}db.msky130_fd_pr__pfet_01v8[ibd]
  let side2 = i(v{$cell}2_c) + @m.x{$cell}2.msky130_fd_pr__pfet_01v8[ibs]
  let side2 = side2 + i(v{$cell}da_c) + @m.x{$cell}da.msky130_fd_pr__pfet_01v8[ibs]
  let side2 = side2 + i(v{$cell}db_c) + @m.x{$cell}db.msky130_fd_pr__pfet_01v8[ibs]
  let drain1 = i(v{$cell}1_d)
  let drain2 = i(v{$cell}2_d)
  let leak_{$cell}1 = 100*side1/drain1
  let leak_{$cell}2 = 100*side2/drain2
  let shown1 = leak_{$cell}1
  let shown2 = leak_{$cell}2
  echo "dtmos: $cell side 1 drain $&drain1 A, leak $&side1 A, $&shown1 %"
  echo "dtmos: $cell side 2 drain $&drain2 A, leak $&side2 A, $&shown2 %"
end

compose cdu values $&leak_pa $&leak_pac $&leak_pz $&leak_pzc
compose ota values $&leak_o1 $&leak_o2
compose rgm values $&leak_a1 $&leak_a2 $&leak_b1 $&leak_b2
let leak_cdu = vecmax(cdu)
let leak_ota = vecmax(ota)
let leak_rgm = vecmax(rgm)
compose cells values $&leak_cdu $&leak_ota $&leak_rgm
let leak = vecmax(cells)
echo "trim_code = $trim_code"
echo "leak_cdu_pct = $&leak_cdu"
echo "leak_ota_pct = $&leak_ota"
echo "leak_rgm_pct = $&leak_rgm"
echo "leak_pct = $&leak"
.endc
.end
