* tian: loop gain and phase margin at one probe of the stab bench's top level
* Sourced with probe_v and probe_i naming the probe's sources, and probe_in
* and probe_out its two nets. Leaves tian_pm (deg) and tian_unity (Hz).
.control
* sourcing loads this file as a circuit of its own, so drop it first
remcirc
unset tian_pm tian_unity

* voltage injection, tv = -v(out)/v(in)
alter @iin[acmag] = 0
alter @v.xdut.xstab.{$probe_v}[acmag] = 1
ac dec 50 1 100k
let tv = -v(xdut.xstab.{$probe_out})/v(xdut.xstab.{$probe_in})
set tian_voltage_run = $curplot

* current injection into in, ti = -i/(i + 1) with i flowing from out to in
alter @v.xdut.xstab.{$probe_v}[acmag] = 0
alter @i.xdut.xstab.{$probe_i}[acmag] = 1
ac dec 50 1 100k
let forward = -i(v.xdut.xstab.{$probe_v})
let ti = -forward/(forward + 1)
alter @i.xdut.xstab.{$probe_i}[acmag] = 0

* Tian's combination, loop gain T with 1 + T in the denominator
let loop = ({$tian_voltage_run}.tv*ti - 1)/({$tian_voltage_run}.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac tian_f_unity when loop_mag=1 fall=1
meas ac tian_phase_unity find loop_phase at=tian_f_unity
* cph unwraps from the sweep's start, so fold the phase into -180..180 deg
let tian_phase = tian_phase_unity - 360*floor((tian_phase_unity + 180)/360)
let tian_margin = 180 + tian_phase
set tian_pm = "$&tian_margin"
set tian_unity = "$&tian_f_unity"
.endc
