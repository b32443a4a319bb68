* trim: output currents of the trim mirror alone over the 32 codes

vvdd VDD 0 dc {vdd}

* PTAT reference
biref VDD iref i = 5n*(temper + 273.15)/300.15

* each output held 0.6 V below the supply, about where its PMOS diode sits
vlota VDD ib_ota dc 0.6
vlra VDD ib_ra dc 0.6
vlrb VDD ib_rb dc 0.6
vlcdu VDD ib_cdu dc 0.6

* the sense sink held where the sense node sits, 0.3 V above VSS
vls ib_s 0 dc 0.3

* code pins, set by code_pins.sp
vb0 b0 0 dc 0 pwl(0 0 1m 0)
vb1 b1 0 dc 0 pwl(0 0 1m 0)
vb2 b2 0 dc 0 pwl(0 0 1m 0)
vb3 b3 0 dc 0 pwl(0 0 1m 0)
vb4 b4 0 dc 0 pwl(0 0 1m 0)

xdut VDD 0 iref b0 b1 b2 b3 b4 ib_ota ib_ra ib_rb ib_cdu ib_s trim

.control
* vectors made before the first analysis stay visible across the op plots
let code_level = @vvdd[dc]
set code_level = "$&code_level"
let i_ota = vector(32)
let i_ra = vector(32)
let i_rb = vector(32)
let i_cdu = vector(32)
let i_s = vector(32)

let code = 0
while code lt 32
  set code_value = "$&code"
  source benches/code_pins.sp
  op
  let i_ota[code] = i(vlota)
  let i_ra[code] = i(vlra)
  let i_rb[code] = i(vlrb)
  let i_cdu[code] = i(vlcdu)
  let i_s[code] = -i(vls)
  destroy
  let code = code + 1
end

* step error against the mean step, LSB against the code-13 current
let step_err_pct = 0
let lsb_pct = 0
foreach output ota ra rb cdu
  let current = i_$output
  let lsb = (current[31] - current[0])/31
  let steps = current[1,31] - current[0,30]
  let error = 100*vecmax(abs(steps - lsb))/lsb
  let share = 100*lsb/current[13]
  let i13_na = 1e9*current[13]
  echo "trim: ib_$output code 13 $&i13_na nA, step error $&error %, LSB $&share %"
  if error gt step_err_pct
    let step_err_pct = error
  end
  if share gt lsb_pct
    let lsb_pct = share
  end
end
echo "step_err_pct = $&step_err_pct"
echo "lsb_pct = $&lsb_pct"

* sense sink at code 0, then code 31, which must agree
let low_na = 1e9*i_s[0]
let high_na = 1e9*i_s[31]
echo "trim: ib_s code 0 $&low_na nA, code 31 $&high_na nA"
echo "i_s_na = $&low_na"
echo "i_s_na = $&high_na"
.endc
.end
