* rgm: resistor-emulating DTMOS transconductor
* Split-tail DTMOS pair degenerated between its sources by two DTMOS devices,
* one gated by each input, so the degeneration follows the input common mode.
* In weak inversion gm = 2 P/(3.5 UT) for a portion carrying P, so gm follows
* ib; B/a = 240/160 = 1.5 gives the flattest transfer (THD 0.3% at 50 mV).
* on is the core output, op a single-ended copy at twice the core's current,
* which also carries the DC that the load mirror needs.

.subckt rgm VDD VSS in vref op on ib

* bias mirror, each tail unit = ib
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt1a s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt1b s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt1c s1 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt2a s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt2b s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xt2c s2 ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* input side, one well on net in
xm1m on in s1 in sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 as=5.8 ad=11.6 ps=40.58 pd=81.16
xm1c VSS in s1 in sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 as=11.6 ad=23.2 ps=80.58 pd=161.16
* degeneration half; both ends are strips shared with the pair
xmda s1 in s2 in sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=5.8 ad=5.8 ps=40.29 pd=40.29

* reference side, one well on net vref
xm2m d2 vref s2 vref sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=2 as=5.8 ad=11.6 ps=40.58 pd=81.16
xm2c op vref s2 vref sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=2 as=11.6 ad=23.2 ps=80.58 pd=161.16
xmdb s1 vref s2 vref sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=5.8 ad=5.8 ps=40.29 pd=40.29

* core load; L = 8 um keeps g_ds on z small against gmR
xn2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnon on d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire loads
cw1 s1 VSS 5f
cw2 s2 VSS 5f
cwd d2 VSS 3f

.ends rgm
