* ota: degenerated DTMOS OTA of the CDTA

* The same core and folds as rgm. Its bias diode is 4% wider than rgm's, so
* its tails and gm run 4% under RGM a's: the gain at f0 is gm/gmR, and the
* 4% takes back the +0.35 dB that the loop's excess phase adds. xp is the
* side-1 copy with its DC returned by a self-cascoded pfet; xn is a
* quarter-size side-2 copy that sinks from a diode in the macro.

.subckt ota VDD VSS z vref xp xn ib

* bias diode and self-cascoded copies
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=66.5 l=16 as=19.285 ad=19.285 ps=133.58 pd=133.58
xt1 t1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=82 l=16 as=23.78 ad=23.78 ps=164.58 pd=164.58
xt1c s1 ib t1 VDD sky130_fd_pr__pfet_01v8 w=200 l=1 as=58 ad=58 ps=400.58 pd=400.58
xt2 t2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=82 l=16 as=23.78 ad=23.78 ps=164.58 pd=164.58
xt2c s2 ib t2 VDD sky130_fd_pr__pfet_01v8 w=200 l=1 as=58 ad=58 ps=400.58 pd=400.58

* pair and degeneration halves, one well on each gate net. Each half is drawn
* between two source strips of the pair device in its well, so every strip on
* s1 and s2 faces gates on both long edges and none faces the field.
xm1 d1 z s1 z sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xm2 d2 vref s2 vref sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=4 as=34.8 ad=52.2 ps=241.16 pd=361.74
xmda s1 z s2 z sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
xmdb s1 vref s2 vref sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=2 as=17.4 ad=17.4 ps=120.58 pd=120.58

* fold diodes
xn1 e1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=16 as=11.6 ad=11.6 ps=80.58 pd=80.58
xn1c d1 d1 e1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
xn2 e2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=16 as=11.6 ad=11.6 ps=80.58 pd=80.58
xn2c d2 d2 e2 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58

* xp: side-1 copy, DC back from the pfet source
xnxp fxp d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=16 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnxpc xp d1 fxp VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
xpxp gxp ib VDD VDD sky130_fd_pr__pfet_01v8 w=82 l=16 as=23.78 ad=23.78 ps=164.58 pd=164.58
xpxpc xp ib gxp VDD sky130_fd_pr__pfet_01v8 w=200 l=1 as=58 ad=58 ps=400.58 pd=400.58

* xn: quarter-size side-2 copy
xnxn fxn d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=16 as=2.9 ad=2.9 ps=20.58 pd=20.58
xnxnc xn d2 fxn VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58

.ends ota
