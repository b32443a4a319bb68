* code_pins: puts code_value on vb0..vb4 at code_level volts
* Sets both the DC level (operating point, AC, noise) and the PWL that ramps
* with the supply in a transient from power-up.
.control
remcirc
let code_rest = $code_value
foreach code_pin 4 3 2 1 0
  let code_weight = 2^$code_pin
  let code_top = (code_rest ge code_weight)*$code_level
  let code_rest = code_rest - (code_rest ge code_weight)*code_weight
  alter vb$code_pin dc = $&code_top
  alter vb$code_pin pwl = [ 0 0 1m $&code_top ]
end
.endc
