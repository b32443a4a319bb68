* settle: time after which i(vvdd) and i(vsense) stay within 1% of final
* Sourced after a transient that starts at the supply ramp and runs at least
* 10 ms past settling; the final values are the means of the last 10 ms.
* Leaves settle_s, settle_supply and settle_out; a current still outside its
* band at the end leaves no settle_s, which fails the caller.
.control
remcirc
unset settle_s
let settle_supply_wave = -i(vvdd)
let settle_out_wave = i(vsense)
let settle_end = time[length(time) - 1]
let settle_from = settle_end - 10m
meas tran settle_supply_final avg settle_supply_wave from=$&settle_from to=$&settle_end
meas tran settle_out_final avg settle_out_wave from=$&settle_from to=$&settle_end
let settle_supply_error = abs(settle_supply_wave/settle_supply_final - 1) - 0.01
let settle_out_error = abs(settle_out_wave/settle_out_final - 1) - 0.01
let settle_worst = (settle_supply_error + settle_out_error + abs(settle_supply_error - settle_out_error))/2
if settle_worst[length(time) - 1] gt 0
  echo "Error: settle: a current is outside its 1% band at the end of the run"
else
  meas tran settle_time when settle_worst=0 cross=LAST
  set settle_s = "$&settle_time"
  set settle_supply = "$&settle_supply_final"
  set settle_out = "$&settle_out_final"
end
.endc
