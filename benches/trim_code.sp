* trim_code: puts code trim_try on the pins and measures f0 into trim_f0
.control
remcirc
let tmp = $trim_try
foreach trim_pin 4 3 2 1 0
  let trim_weight = 2^$trim_pin
  let trim_level = (tmp ge trim_weight)*1.1
  let tmp = tmp - (tmp ge trim_weight)*trim_weight
  alter vb$trim_pin dc = $&trim_level
end
source benches/peak.sp
set trim_f0 = $peak_f0
.endc
