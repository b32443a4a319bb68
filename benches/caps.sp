* caps: C1, C2, their ratio and the parasitics of x and s from the AC currents at 75 Hz

* z driven, x and s held
xz1 z1 x1 s1 0 caps
vz1 z1 0 dc 0 ac 1
vx1 x1 0 dc 0
vs1 s1 0 dc 0

* s driven, z and x held
xz2 z2 x2 s2 0 caps
vz2 z2 0 dc 0
vx2 x2 0 dc 0
vs2 s2 0 dc 0 ac 1

* x driven, z and s held
xz3 z3 x3 s3 0 caps
vz3 z3 0 dc 0
vx3 x3 0 dc 0 ac 1
vs3 s3 0 dc 0

.control
ac lin 1 75 75

* C1 is all of z's capacitance, C2 the coupling from s into x. What a driven
* node sends to neither held signal net goes to VSS or the substrate, which
* the extracted cell leaves apart from its VSS port.
let omega = 2*pi*75
let c1 = 1e12*imag(-i(vz1))/omega
let c2 = 1e12*imag(i(vx2))/omega
let ratio = c1/c2
let cx = 1e15*imag(-i(vx3) - i(vz3) - i(vs3))/omega
let cs = 1e15*imag(-i(vs2) - i(vz2) - i(vx2))/omega
let czx = 1e15*imag(i(vx1))/omega
echo "c1_pf = $&c1"
echo "c2_pf = $&c2"
echo "ratio = $&ratio"
echo "cx_ff = $&cx"
echo "cs_ff = $&cs"
echo "czx_ff = $&czx"
.endc
.end
