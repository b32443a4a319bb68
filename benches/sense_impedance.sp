* sense_impedance: impedance into the sense cell at s against C2's reactance
* at f0, 1/(w0 C2), at f0 and 2 f0, in the stab bench's probed top level
* A current into s splits between the sense cell and C2; vprobes carries
* C2's share, so the sense cell takes the injection plus that current, and
* C2 comes from its own current and voltage in the same run. Prints c2_pf,
* zs_f0_pct and zs_2f0_pct.
.control
* sourcing loads this file as a circuit of its own, so drop it first
remcirc
alter @iin[acmag] = 0
alter @i.xdut.xstab.iprobes[acmag] = 1
ac lin 1 75 75
let c2_now = mag(i(v.xdut.xstab.vprobes)/(v(xdut.xstab.x) - v(xdut.xstab.s)))/(2*pi*75)
let zs_f0_pct = 100*2*pi*75*c2_now*mag(v(xdut.xstab.s)/(1 + i(v.xdut.xstab.vprobes)))
let c2_pf = 1e12*c2_now
echo "c2_pf = $&c2_pf"
echo "zs_f0_pct = $&zs_f0_pct"
* a second analysis hides the first one's vectors, so C2 goes on as a variable
set c2_farad = "$&c2_now"
ac lin 1 150 150
let zs_2f0_pct = 100*2*pi*75*$c2_farad*mag(v(xdut.xstab.s)/(1 + i(v.xdut.xstab.vprobes)))
alter @i.xdut.xstab.iprobes[acmag] = 0
echo "zs_2f0_pct = $&zs_2f0_pct"
.endc
