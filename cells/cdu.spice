* cdu: current-differencing unit of the CDTA, Iz = 1.19 (Ip - In)
* p and n are lvt diodes of the same size and current as the vref diode, so
* both sit at vref. The p side is biased here with ib; the n side takes its
* bias from RGM b's copy output, which carries the same trimmed current.

.subckt cdu VDD VSS p n z vref ib

* bias
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
* two units each, the current of RGM b's copy output
xpbp1 p ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xpbp2 p ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xpbr1 vref ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58
xpbr2 vref ib VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=16 as=18.56 ad=18.56 ps=128.58 pd=128.58

* vref, referred to VSS
xnr vref vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58

* p path: lvt mirror, then a DTMOS mirror into z
xnp p p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnpa a p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpa a a VDD a sky130_fd_pr__pfet_01v8 w=256 l=0.5 nf=2 as=37.12 ad=74.24 ps=256.58 pd=513.16
* 1.19 makes up the DTMOS well conductances on z and x (design notes)
xpz z a VDD a sky130_fd_pr__pfet_01v8 w=304.6 l=0.5 nf=2 as=44.167 ad=88.334 ps=305.18 pd=610.36

* n path: lvt copy sinking from z
xnn n n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
xnz z n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.04 l=8 as=5.5216 ad=5.5216 ps=38.66 pd=38.66

* estimated wire loads
cwa a VSS 5f
cwp p VSS 10f
cwn n VSS 10f
cwr vref VSS 20f

.ends cdu
