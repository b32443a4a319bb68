* stab_top: bench-only copy of rowan_biquad with loop probes
* It differs from the macro only in its probes: one splits p between RGM b's
* on output (pb) and the CDU's p input, one splits z between RGM a's on output
* (za) and the rest of z, one splits s between C2's plate (sc) and the rest of
* s, and the sense cell is a copy whose booster loop is split between the
* booster's output (g) and the cascode's gate (gc). A current source into s
* moves the cascode to the trough of the largest signal. Only benches/stab.sp
* includes it.

.subckt rowan_biquad_stab VDD VSS iin bp iref b0 b1 b2 b3 b4

xtrim VDD VSS iref b0 b1 b2 b3 b4 ib_ota ib_ra ib_rb ib_cdu s trim
xcdta VDD VSS p iin z vref x xn ib_cdu ib_ota cdta
xra VDD VSS z vref opa za ib_ra rgm
xrb VDD VSS x s opb pb ib_rb rgm
xcaps z x sc VSS caps
xsense VDD VSS s bp ib_cdu sense_stab

* probes, every source idle until the bench sets an AC magnitude or a DC
vprobe p pb dc 0 ac 0
iprobe 0 p dc 0 ac 0
vprobea z za dc 0 ac 0
iprobea 0 z dc 0 ac 0
vprobes sc s dc 0 ac 0
iprobes 0 s dc 0 ac 0
itrough VDD s dc 0

* unused quarter-size outputs sink from diodes
xdxn xn xn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdopa opa opa VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdop opb opb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire loads
cwz z VSS 50f
cwx x VSS 50f
cws s VSS 50f
cwp p VSS 30f
cwn iin VSS 30f
cwb bp VSS 30f
cwv vref VSS 50f

.ends rowan_biquad_stab

.subckt sense_stab VDD VSS s bp ib

xpl g ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnb g s VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnc bp gc s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcc g VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* booster loop probe
vprobeb gc g dc 0 ac 0
iprobeb 0 gc dc 0 ac 0

.ends sense_stab
