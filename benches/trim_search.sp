* trim_search: finds the code nearest 75 Hz at 27 C and 1.1 V
* Sourced from a bench's control section. The bench provides vvdd, vb0..vb4,
* an AC input on iin, the output sense source vsense and btemp into tmon,
* which reads the corner's temperature. f0 is the peak-gain frequency.
* Results are variables: trim_code, trim_f0 and trim_err_pct. The circuit is
* left at the corner's supply and temperature with the code on the pins.
.control
* sourcing loads this file as a circuit of its own, so drop it first
remcirc

op
let tmp = @vvdd[dc]
set trim_corner_vdd = "$&tmp"
let tmp = v(tmon)
set trim_corner_temp = "$&tmp"
option temp = 27
alter @vvdd[dc] = 1.1

* successive approximation: keep a bit while f0 stays below 75 Hz
set trim_code = 0
foreach trim_bit 16 8 4 2 1
  let tmp = $trim_code + $trim_bit
  set trim_try = "$&tmp"
  source benches/trim_code.sp
  if $trim_f0 lt 75
    set trim_code = $trim_try
  end
end

* the code above the result may be nearer
set trim_try = $trim_code
source benches/trim_code.sp
set trim_low_f0 = $trim_f0
let tmp = $trim_code + 1
set trim_try = "$&tmp"
set trim_f0 = $trim_low_f0
if $trim_try lt 32
  source benches/trim_code.sp
  let tmp = abs($trim_f0 - 75) lt abs($trim_low_f0 - 75)
  if tmp
    set trim_code = $trim_try
  else
    set trim_f0 = $trim_low_f0
  end
end
set trim_try = $trim_code
source benches/trim_code.sp
let tmp = 100*abs($trim_f0/75 - 1)
set trim_err_pct = "$&tmp"

alter @vvdd[dc] = $trim_corner_vdd
option temp = $trim_corner_temp
echo "trim_search: code $trim_code, f0 $trim_f0 Hz"
.endc
