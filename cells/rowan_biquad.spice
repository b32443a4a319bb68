* rowan_biquad: current-mode band-pass macro, f0 = 75 Hz, Q = 0.94

.subckt rowan_biquad VDD VSS iin bp iref b0 b1 b2 b3 b4

xtrim VDD VSS iref b0 b1 b2 b3 b4 ib_ota ib_ra ib_rb ib_cdu s trim
xcdta VDD VSS p iin z vref x xn ib_cdu ib_ota cdta
xra VDD VSS z vref opa z ib_ra rgm
xrb VDD VSS x s opb p ib_rb rgm
xcaps z x s VSS caps
xsense VDD VSS s bp ib_cdu sense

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

.ends rowan_biquad
