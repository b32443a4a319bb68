* stab_top: bench-only copy of rowan_biquad with a loop probe on n
* It differs from the macro only in the probe, which splits net n between
* RGM b's op (nb) and the CDU's n input. Only benches/stab.sp includes it.

.subckt rowan_biquad_stab VDD VSS iin bp iref b0 b1 b2 b3 b4

xtrim VDD VSS iref b0 b1 b2 b3 b4 ib_ota ib_ra ib_rb ib_cdu ib_out trim
xcdta VDD VSS iin n z vref x xn ib_cdu ib_ota cdta
xra VDD VSS z vref bp z ib_ra rgm
xrb VDD VSS x vref nb onb ib_rb rgm
xcaps z x VSS caps

* loop probe, both sources idle until the bench sets an AC magnitude
vprobe n nb dc 0 ac 0
iprobe 0 n dc 0 ac 0

* unused outputs end in diodes
xdxn xn xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdon onb onb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58

* estimated wire loads
cwz z VSS 50f
cwx x VSS 50f
cwn n VSS 30f
cwb bp VSS 30f
cwv vref VSS 50f

.ends rowan_biquad_stab
