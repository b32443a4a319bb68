* caps: C1, C2 and their ratio C1/C2 from the AC current at 75 Hz

* z driven, x held
xz1 z1 x1 0 caps
vz1 z1 0 dc 0 ac 1
vx1 x1 0 dc 0

* x driven, z held
xz2 z2 x2 0 caps
vz2 z2 0 dc 0
vx2 x2 0 dc 0 ac 1

.control
ac lin 1 75 75

* each plate's capacitance with the other signal net at AC ground, and the
* coupling between z and x
let omega = 2*pi*75
let c1 = 1e12*imag(-i(vz1))/omega
let c2 = 1e12*imag(-i(vx2))/omega
let czx = 1e15*imag(i(vx1))/omega
let ratio = c1/c2
echo "c1_pf = $&c1"
echo "c2_pf = $&c2"
echo "czx_ff = $&czx"
echo "ratio = $&ratio"
.endc
.end
