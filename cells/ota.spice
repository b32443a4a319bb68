* ota: degenerated DTMOS OTA of the CDTA
* The pair of rgm with two tail units a side and B/a = 200/134 = 1.5. xp is
* the full output, xn a quarter-size copy of opposite sign.

.subckt ota VDD VSS z vref xp xn ib

* bias mirror, each tail unit = ib
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt1a s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt1b s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt2a s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt2b s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* input side, one well on net z
xm1m d1 z s1 z sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 as=11.6 ad=23.2 ps=80.58 pd=161.16
xm1q xn z s1 z sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 as=2.9 ad=5.8 ps=20.58 pd=41.16
* degeneration half; both ends are strips shared with the pair
xmda s1 z s2 z sky130_fd_pr__pfet_01v8 w=33.6 l=0.5 as=4.872 ad=4.872 ps=33.89 pd=33.89

* reference side, one well on net vref
xm2m xp vref s2 vref sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 as=11.6 ad=23.2 ps=80.58 pd=161.16
xm2q d2 vref s2 vref sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 as=2.9 ad=5.8 ps=20.58 pd=41.16
xmdb s1 vref s2 vref sky130_fd_pr__pfet_01v8 w=33.6 l=0.5 as=4.872 ad=4.872 ps=33.89 pd=33.89

* loads; L = 8 um keeps g_x small
xn1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnxp xp d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnxn xn d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire loads
cw1 s1 VSS 5f
cw2 s2 VSS 5f
cwd d1 VSS 3f

.ends ota
