* cdu: current-differencing unit of the CDTA, Iz = Ip - In

* n takes the input and p the feedback. Each is a self-cascoded lvt diode
* with a DC bias from the pfet mirror. n reaches z through one lvt copy, which
* sets the gain at f0. p reaches z through an lvt copy and a cascoded DTMOS
* mirror, the sign flip; its copy runs at its diode's V_SD, held by the
* stacked diode, so the ratio does not follow VDD. vref, the reference of
* every transconductor and the DC level of z and x, is a narrow lvt diode.

.subckt cdu VDD VSS p n z vref ib

* bias
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xpbp p ib VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=8 as=13.92 ad=13.92 ps=96.58 pd=96.58
xpbn n ib VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=8 as=13.92 ad=13.92 ps=96.58 pd=96.58
xpbr vref ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* vref, referred to VSS
xnr vref vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=16 as=0.145 ad=0.145 ps=1.58 pd=1.58

* n path: lvt diode and its copy sinking from z
xnn en n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=16 as=8.7 ad=8.7 ps=60.58 pd=60.58
xnnc n n en VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=1 as=26.1 ad=26.1 ps=180.58 pd=180.58
xnz fz n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=16 as=8.7 ad=8.7 ps=60.58 pd=60.58
xnzc z n fz VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=1 as=26.1 ad=26.1 ps=180.58 pd=180.58

* p path: lvt mirror into the DTMOS diode
xnp ep p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=16 as=8.7 ad=8.7 ps=60.58 pd=60.58
xnpc p p ep VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=1 as=26.1 ad=26.1 ps=180.58 pd=180.58
xna fa p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=16 as=8.7 ad=8.7 ps=60.58 pd=60.58
xnac c p fa VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=1 as=26.1 ad=26.1 ps=180.58 pd=180.58

* DTMOS mirror, cascoded; one well on net a, one on net c
xpa a a VDD a sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xpac c c a c sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=2 as=8.7 ad=17.4 ps=60.58 pd=121.16
xpz m a VDD a sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=2 as=8.7 ad=8.7 ps=60.58 pd=60.58
xpzc z c m c sky130_fd_pr__pfet_01v8 w=60 l=0.2 nf=2 as=8.7 ad=17.4 ps=60.58 pd=121.16

.ends cdu
