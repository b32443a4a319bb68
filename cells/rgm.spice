* rgm: resistor-emulating DTMOS transconductor

* The pair and its degeneration are DTMOS at L = 0.2 um, where the source-well
* leak stays near 1% at 70 C. Two degeneration halves, one gated by each
* input, make gm follow the tail current. Each side drains into a
* self-cascoded lvt diode and returns through self-cascoded lvt copies, so no
* DTMOS drain reaches an output. on is the side-2 copy with its DC returned by
* a self-cascoded pfet; op is a quarter-size side-1 copy.

.subckt rgm VDD VSS in vref op on ib

* bias diode and self-cascoded copies: tails and on source match
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt1 t1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=82 l=16 as=23.78 ad=23.78 ps=164.58 pd=164.58
xt1c s1 ib t1 VDD sky130_fd_pr__pfet_01v8 w=200 l=1 as=58 ad=58 ps=400.58 pd=400.58
xt2 t2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=82 l=16 as=23.78 ad=23.78 ps=164.58 pd=164.58
xt2c s2 ib t2 VDD sky130_fd_pr__pfet_01v8 w=200 l=1 as=58 ad=58 ps=400.58 pd=400.58

* pair and degeneration halves, one well on each gate net. Each half is drawn
* between two source strips of the pair device in its well, so every strip on
* s1 and s2 faces gates on both long edges and none faces the field.
xm1 d1 in s1 in sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xm2 d2 vref s2 vref sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xmda s1 in s2 in sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xmdb s1 vref s2 vref sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58

* fold diodes; more area lowers their flicker but the diode pole then distorts op
xn1 e1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=16 as=11.6 ad=11.6 ps=80.58 pd=80.58
xn1c d1 d1 e1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
xn2 e2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=16 as=11.6 ad=11.6 ps=80.58 pd=80.58
xn2c d2 d2 e2 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58

* on: side-2 copy, DC back from the pfet source
xnon fon d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=16 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnonc on d2 fon VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
xpon gon ib VDD VDD sky130_fd_pr__pfet_01v8 w=82 l=16 as=23.78 ad=23.78 ps=164.58 pd=164.58
xponc on ib gon VDD sky130_fd_pr__pfet_01v8 w=200 l=1 as=58 ad=58 ps=400.58 pd=400.58

* op: quarter-size side-1 copy, unused by this filter, that sinks from a
* diode in the macro
xnop fop d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=16 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnopc op d1 fop VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58

.ends rgm
