* rgm: resistor-emulating DTMOS transconductor
* Split-tail DTMOS pair degenerated between its sources by two DTMOS devices,
* one gated by each input, so the degeneration follows the input common mode.
* In weak inversion gm = 2 P/(3.5 UT) for a portion carrying P, so gm follows
* ib; B/a = 960/640 = 1.5 gives the flattest transfer (THD 0.3% at 50 mV).
* on is the core output, op a single-ended copy at twice the core's current,
* which also carries the DC that the load mirror needs.

.subckt rgm VDD VSS in vref op on ib

* bias mirror, each tail unit = ib
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt1a s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt1b s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt1c s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt2a s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt2b s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xt2c s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58

* input side, one well on net in
xm1m on in s1 in sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=2 as=23.2 ad=46.4 ps=160.58 pd=321.16
xm1c VSS in s1 in sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
* degeneration half; both ends are strips shared with the pair
xmda s1 in s2 in sky130_fd_pr__pfet_01v8 w=160 l=0.5 as=23.2 ad=23.2 ps=160.29 pd=160.29

* reference side, one well on net vref
xm2m d2 vref s2 vref sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=2 as=23.2 ad=46.4 ps=160.58 pd=321.16
xm2c op vref s2 vref sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=2 as=46.4 ad=92.8 ps=320.58 pd=641.16
xmdb s1 vref s2 vref sky130_fd_pr__pfet_01v8 w=160 l=0.5 as=23.2 ad=23.2 ps=160.29 pd=160.29

* core load; L = 8 um keeps g_ds on z small against gmR
xn2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnon on d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58

* estimated wire loads
cw1 s1 VSS 5f
cw2 s2 VSS 5f
cwd d2 VSS 3f

.ends rgm
