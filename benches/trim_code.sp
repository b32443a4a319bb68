* trim_code: puts code trim_try on the pins and measures f0 into trim_f0
.control
remcirc
set code_value = $trim_try
set code_level = 1.1
source benches/code_pins.sp
source benches/peak.sp
set trim_f0 = $peak_f0
.endc
