* dtmos: pnp and source-well leakage of the DTMOS devices, trimmed filter
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input at zero
iin 0 iin dc 0 ac 1

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

* Bench copies of the DTMOS devices, each with the kit's vertical pnp beside
* it (emitter at the source, base at the well, collector to VSS). Sources set
* every terminal to the voltage that the filter's operating point gives, so
* the copies load nothing in the macro. The pnp is one 0.68 x 0.68 um emitter
* scaled to the device's source area by m, because the kit's mult only
* scales the mismatch spread. Sizes are copied from the cells and must be
* kept in step with them.

* CDU, well on net a, source at VDD
* The well starts at VDD, so the copies carry nothing during the trim search.
vcdu_g cdu_g 0 dc {vdd}
vpa_d pa_d 0 0
xpa pa_d cdu_g VDD cdu_g sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=2 as=37.12 ad=74.24 ps=256.58 pd=513.16
xpa_q pa_c cdu_g VDD sky130_fd_pr__pnp_05v5_W0p68L0p68 m={37.12/0.4624} mult={37.12/0.4624}
vpa_c pa_c 0 0
vpz_d pz_d 0 0
xpz pz_d cdu_g VDD cdu_g sky130_fd_pr__pfet_01v8 w=304.6 l=0.5 nf=2 as=44.167 ad=88.334 ps=305.18 pd=610.36
xpz_q pz_c cdu_g VDD sky130_fd_pr__pnp_05v5_W0p68L0p68 m={44.167/0.4624} mult={44.167/0.4624}
vpz_c pz_c 0 0

* OTA input side, well on z, source s1
vota1_g ota1_g 0 0
vota1_s ota1_s 0 0
vo1m_d o1m_d 0 0
xo1m o1m_d ota1_g ota1_s ota1_g sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xo1m_q o1m_c ota1_g ota1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={46.4/0.4624} mult={46.4/0.4624}
vo1m_c o1m_c 0 0
vo1q_d o1q_d 0 0
xo1q o1q_d ota1_g ota1_s ota1_g sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 as=11.6 ad=23.2 ps=80.58 pd=161.16
xo1q_q o1q_c ota1_g ota1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={11.6/0.4624} mult={11.6/0.4624}
vo1q_c o1q_c 0 0

* OTA reference side, well on vref, source s2
vota2_g ota2_g 0 0
vota2_s ota2_s 0 0
vo2m_d o2m_d 0 0
xo2m o2m_d ota2_g ota2_s ota2_g sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xo2m_q o2m_c ota2_g ota2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={46.4/0.4624} mult={46.4/0.4624}
vo2m_c o2m_c 0 0
vo2q_d o2q_d 0 0
xo2q o2q_d ota2_g ota2_s ota2_g sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 as=11.6 ad=23.2 ps=80.58 pd=161.16
xo2q_q o2q_c ota2_g ota2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={11.6/0.4624} mult={11.6/0.4624}
vo2q_c o2q_c 0 0

* RGM a input side, well on z, source s1
vra1_g ra1_g 0 0
vra1_s ra1_s 0 0
va1m_d a1m_d 0 0
xa1m a1m_d ra1_g ra1_s ra1_g sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=2 as=23.2 ad=46.4 ps=160.58 pd=321.16
xa1m_q a1m_c ra1_g ra1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={23.2/0.4624} mult={23.2/0.4624}
va1m_c a1m_c 0 0
va1c_d a1c_d 0 0
xa1c a1c_d ra1_g ra1_s ra1_g sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xa1c_q a1c_c ra1_g ra1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={46.4/0.4624} mult={46.4/0.4624}
va1c_c a1c_c 0 0

* RGM a reference side, well on vref, source s2
vra2_g ra2_g 0 0
vra2_s ra2_s 0 0
va2m_d a2m_d 0 0
xa2m a2m_d ra2_g ra2_s ra2_g sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=2 as=23.2 ad=46.4 ps=160.58 pd=321.16
xa2m_q a2m_c ra2_g ra2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={23.2/0.4624} mult={23.2/0.4624}
va2m_c a2m_c 0 0
va2c_d a2c_d 0 0
xa2c a2c_d ra2_g ra2_s ra2_g sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xa2c_q a2c_c ra2_g ra2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={46.4/0.4624} mult={46.4/0.4624}
va2c_c a2c_c 0 0

* RGM b input side, well on x, source s1
vrb1_g rb1_g 0 0
vrb1_s rb1_s 0 0
vb1m_d b1m_d 0 0
xb1m b1m_d rb1_g rb1_s rb1_g sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=2 as=23.2 ad=46.4 ps=160.58 pd=321.16
xb1m_q b1m_c rb1_g rb1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={23.2/0.4624} mult={23.2/0.4624}
vb1m_c b1m_c 0 0
vb1c_d b1c_d 0 0
xb1c b1c_d rb1_g rb1_s rb1_g sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xb1c_q b1c_c rb1_g rb1_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={46.4/0.4624} mult={46.4/0.4624}
vb1c_c b1c_c 0 0

* RGM b reference side, well on vref, source s2
vrb2_g rb2_g 0 0
vrb2_s rb2_s 0 0
vb2m_d b2m_d 0 0
xb2m b2m_d rb2_g rb2_s rb2_g sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=2 as=23.2 ad=46.4 ps=160.58 pd=321.16
xb2m_q b2m_c rb2_g rb2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={23.2/0.4624} mult={23.2/0.4624}
vb2m_c b2m_c 0 0
vb2c_d b2c_d 0 0
xb2c b2c_d rb2_g rb2_s rb2_g sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xb2c_q b2c_c rb2_g rb2_s sky130_fd_pr__pnp_05v5_W0p68L0p68 m={46.4/0.4624} mult={46.4/0.4624}
vb2c_c b2c_c 0 0

.control
source benches/trim_search.sp

* code on the pins at the corner's supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp

* filter operating point, copied onto the bench devices
op
alter vcdu_g dc = v(xdut.xcdta.xcdu.a)
alter vpa_d dc = v(xdut.xcdta.xcdu.a)
alter vpz_d dc = v(xdut.z)

alter vota1_g dc = v(xdut.z)
alter vota1_s dc = v(xdut.xcdta.xota.s1)
alter vo1m_d dc = v(xdut.xcdta.xota.d1)
alter vo1q_d dc = v(xdut.xn)
alter vota2_g dc = v(xdut.vref)
alter vota2_s dc = v(xdut.xcdta.xota.s2)
alter vo2m_d dc = v(xdut.x)
alter vo2q_d dc = v(xdut.xcdta.xota.d2)

alter vra1_g dc = v(xdut.z)
alter vra1_s dc = v(xdut.xra.s1)
alter va1m_d dc = v(xdut.z)
alter vra2_g dc = v(xdut.vref)
alter vra2_s dc = v(xdut.xra.s2)
alter va2m_d dc = v(xdut.xra.d2)
alter va2c_d dc = v(bp)

alter vrb1_g dc = v(xdut.x)
alter vrb1_s dc = v(xdut.xrb.s1)
alter vb1m_d dc = v(xdut.onb)
alter vrb2_g dc = v(xdut.vref)
alter vrb2_s dc = v(xdut.xrb.s2)
alter vb2m_d dc = v(xdut.xrb.d2)
alter vb2c_d dc = v(xdut.n)

* leakage over drain current in percent, device by device
op
foreach device pa pz o1m o1q o2m o2q a1m a1c a2m a2c b1m b1c b2m b2c
  let drain = i(v{$device}_d)
  let collector = i(v{$device}_c)
  let junction = @m.x{$device}.msky130_fd_pr__pfet_01v8[ibs]
  let leak_{$device} = 100*(collector + junction)/drain
  let shown = leak_{$device}
  echo "dtmos: $device drain $&drain A, pnp $&collector A, source-well $&junction A, $&shown %"
end

compose cdu values $&leak_pa $&leak_pz
compose ota values $&leak_o1m $&leak_o1q $&leak_o2m $&leak_o2q
compose rgm values $&leak_a1m $&leak_a1c $&leak_a2m $&leak_a2c $&leak_b1m $&leak_b1c $&leak_b2m $&leak_b2c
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
