* stab_top: bench-only copy of rowan_biquad with a loop probe on p
* It differs from the macro only in two probes: one splits net p between RGM
* b's on output (pb) and the CDU's p input, the other splits z between RGM a's
* on output (za) and the rest of z. Only benches/stab.sp includes it.

.subckt rowan_biquad_stab VDD VSS iin bp iref b0 b1 b2 b3 b4

xtrim VDD VSS iref b0 b1 b2 b3 b4 ib_ota ib_ra ib_rb ib_cdu trim
xcdta VDD VSS p iin z vref x xn ib_cdu ib_ota cdta
xra VDD VSS z vref bp za ib_ra rgm
xrb VDD VSS x vref opb pb ib_rb rgm
xcaps z x VSS caps

* loop probes, every source idle until the bench sets an AC magnitude
vprobe p pb dc 0 ac 0
iprobe 0 p dc 0 ac 0
vprobea z za dc 0 ac 0
iprobea 0 z dc 0 ac 0

* unused outputs sink from diodes
xdxn xn xn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdop opb opb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* estimated wire loads
cwz z VSS 50f
cwx x VSS 50f
cwp p VSS 30f
cwn iin VSS 30f
cwb bp VSS 30f
cwv vref VSS 50f

.ends rowan_biquad_stab
