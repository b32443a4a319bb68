* fixture: input shunt, PTAT reference, code pins, the macro and its output load

* input shunt: 1 GOhm and 5 pF
rsh iin 0 1g
csh iin 0 5p

* PTAT reference, cascoded source from VDD
biref VDD iref i = 5n*(temper + 273.15)/300.15
rref iref 0 10g
cref iref 0 1p

* the reference's shot noise 2qI, white: 2kT/(qI) is 10.346 MOhm at any
* temperature for the PTAT 5 nA, shorted by a zero-volt source whose noise
* current a CCCS copies into iref; all three carry no DC
rrefn refn 0 10.346meg
vrefn refn 0 0
frefn iref 0 vrefn 1

* code pins through 1 kOhm; code_pins.sp sets the code, and each pin ramps
* with the supply once the code is set
vb0 b0d 0 dc 0 pwl(0 0 1m 0)
vb1 b1d 0 dc 0 pwl(0 0 1m 0)
vb2 b2d 0 dc 0 pwl(0 0 1m 0)
vb3 b3d 0 dc 0 pwl(0 0 1m 0)
vb4 b4d 0 dc 0 pwl(0 0 1m 0)
rb0 b0d b0 1k
rb1 b1d b1 1k
rb2 b2d b2 1k
rb3 b3d b3 1k
rb4 b4d b4 1k

xdut VDD 0 iin bp iref b0 b1 b2 b3 b4 rowan_biquad

* load: diode-connected pfet at VDD, the input of the host's mirror; bp sinks
* its current, read through a zero-volt source
vsense bpl bp 0
xload bpl bpl VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 as=11.6 ad=11.6 ps=80.58 pd=80.58
