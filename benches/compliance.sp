* compliance: lowest bp at which the trimmed gain at f0 holds within 0.1 dB
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

vvdd VDD 0 dc {vdd}
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input at zero
iin 0 iin dc 0 ac 1

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

.control
source benches/trim_search.sp

* code on the pins at the corner's supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp

* plain load
op
let tmp = v(bp)
set plain_bp = "$&tmp"
source benches/peak.sp
set edge_found = 0
set push_bad = -1
if $?peak_gain_db
  set plain_gain = $peak_gain_db
  set have_plain = 1
  echo "trim_code = $trim_code"
  echo "gain_db = $plain_gain"
  echo "bp_v = $plain_bp"
else
  echo "compliance: no gain with the plain load, so no bp level keeps it"
  set plain_gain = 0
  set have_plain = 0
end

* vsense sits between the load and bp, so its DC value pushes bp down from
* the load's own level by that much; 50 mV steps, then six halvings to
* under 1 mV
set push_good = 0
let steps = floor($plain_bp/0.05)*$have_plain
let k = 0
while k lt steps
  let tmp = $push_good + 0.05
  set push_try = "$&tmp"
  alter vsense dc = $push_try
  source benches/peak.sp
  set held = 0
  if $?peak_gain_db
    let tmp = abs($peak_gain_db - $plain_gain) le 0.1
    set held = "$&tmp"
  end
  if $held
    set push_good = $push_try
  else
    set push_bad = $push_try
    break
  end
  let k = k + 1
end
if steps gt 0
  if $push_bad lt 0
    echo "compliance: the gain stays within 0.1 dB down to a push of $push_good V, so the sweep found no edge"
  end
end

* bisection between the last push that held and the first that did not
let k = 0
while (k lt 6)*($push_bad ge 0)
  let tmp = ($push_good + $push_bad)/2
  set push_try = "$&tmp"
  alter vsense dc = $push_try
  source benches/peak.sp
  set held = 0
  if $?peak_gain_db
    let tmp = abs($peak_gain_db - $plain_gain) le 0.1
    set held = "$&tmp"
  end
  if $held
    set push_good = $push_try
  else
    set push_bad = $push_try
  end
  let k = k + 1
end

* bp at the lowest push that held; with no edge found it is the lowest bp
* tried, so the figure is a bound from above
if $have_plain
  alter vsense dc = $push_good
  op
  let bp_min = v(bp)
  let push_mv = 1e3*$push_good
  echo "compliance: last push that held $&push_mv mV"
  echo "bp_min_v = $&bp_min"
end
.endc
.end
