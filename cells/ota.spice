* ota: degenerated DTMOS OTA of the CDTA
* The pair of rgm with two tail units a side and B/a = 800/538 = 1.5. xp is
* the full output, xn a quarter-size copy of opposite sign.

.subckt ota VDD VSS z vref xp xn ib

* bias mirror, each tail unit = ib
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt1a s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt1b s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt2a s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt2b s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58

* input side, one well on net z
xm1m d1 z s1 z sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xm1q xn z s1 z sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 as=11.6 ad=23.2 ps=80.58 pd=161.16
* degeneration half; both ends are strips shared with the pair
xmda s1 z s2 z sky130_fd_pr__pfet_01v8 w=134.4 l=0.5 as=19.488 ad=19.488 ps=134.69 pd=134.69

* reference side, one well on net vref
xm2m xp vref s2 vref sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xm2q d2 vref s2 vref sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 as=11.6 ad=23.2 ps=80.58 pd=161.16
xmdb s1 vref s2 vref sky130_fd_pr__pfet_01v8 w=134.4 l=0.5 as=19.488 ad=19.488 ps=134.69 pd=134.69

* loads; L = 8 um keeps g_x small
xn1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnxp xp d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xn2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnxn xn d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire loads
cw1 s1 VSS 5f
cw2 s2 VSS 5f
cwd d1 VSS 3f

.ends ota
