* cdu: current-differencing unit of the CDTA, Iz = 1.36 (Ip - In)
* p and n are lvt diodes of the same size and current as the vref diode, so
* both sit at vref. The p side is biased here with ib; the n side takes its
* bias from RGM b's copy output, which carries the same trimmed current.

.subckt cdu VDD VSS p n z vref ib

* bias
xpb ib ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
* two units each, the current of RGM b's copy output
xpbp1 p ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpbp2 p ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpbr1 vref ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpbr2 vref ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* vref, referred to VSS
xnr vref vref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* p path: lvt mirror, then a DTMOS mirror into z
xnp p p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnpa a p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpa a a VDD a sky130_fd_pr__pfet_01v8 w=64 l=1 nf=2 as=9.28 ad=18.56 ps=64.58 pd=129.16
* 1.36 makes up the DTMOS well conductances on z and x (design notes)
xpz z a VDD a sky130_fd_pr__pfet_01v8 w=87 l=1 nf=2 as=12.615 ad=25.23 ps=87.58 pd=175.16

* n path: lvt copy sinking from z
xnn n n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnz z n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.44 l=8 as=1.5776 ad=1.5776 ps=11.46 pd=11.46

* estimated wire loads
cwa a VSS 5f
cwp p VSS 10f
cwn n VSS 10f
cwr vref VSS 20f

.ends cdu
