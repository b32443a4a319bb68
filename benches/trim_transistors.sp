* trim_transistors: the trim logic searches the code of the whole filter from a supply ramp
.include ../cells/cdta.spice
.include ../cells/rowan_biquad.spice

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* Input: 0.5 nA tone at 75 Hz, from the unit sine that the tone comparator
* squares. A 2 nA tone swings the output by half its DC, and its fundamental
* then lags about 2 clocks less than the small-signal filter, which moved the
* search one code low; a quarter of it keeps the phase near the AC figure.
vtone tone 0 dc 0 sin(0 1 75 0 0 0)
gin 0 iin tone 0 0.5n

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

* Tone comparator, part of the test set-up: squares the tone source's own sine.
* Sign comparator, part of the test set-up: squares the current that bp sinks
* above its DC. More current pulls the load's gate down, so it compares the
* load's voltage, inverted, with its own mean.
acompare [tone %vd(threshold bpl)] [tone_bit sign_bit] comparator
.model comparator adc_bridge in_low=0 in_high=0

* Threshold: the mean of the load's voltage over the last tone period, the
* integral less its copy delayed by a matched line. Each trial code moves
* I_OB by up to a quarter, more than the tone, and the mean follows it within
* one period and carries no ripple at the tone or its harmonics.
bintegral 0 integral i = (time > 0) ? v(bpl) : 0
cintegral integral 0 1
rintegral integral 0 1t
ebuffer buffered 0 integral 0 1
tperiod buffered 0 delayed 0 z0=1k td={1/75}
rperiod delayed 0 1k
bthreshold threshold 0 v = 75*(v(buffered) - v(delayed))

* clock, reset released at 5 ms, start pulsed at 50 ms
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[32768 32768]
vreset reset 0 pwl(0 0 5m 0 5.001m 1)
vstart start 0 pwl(0 0 50m 0 50.001m 1 51m 1 51.001m 0)
acontrol [reset start] [rst_n_bit start_bit] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.5

* trim_sar in Icarus, linked into the run folder by the bench's command; the
* wrapper takes clk, rst_n, start, tone, sign as one vector and gives
* code[4:0], done, error as another, most significant bit first
atrim [clk rst_n_bit start_bit tone_bit sign_bit] [code4 code3 code2 code1 code0 done error] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_sar_cosim.vvp"]
alevels [code0 code1 code2 code3 code4 done error] [level0 level1 level2 level3 level4 done_level error_level] levels
.model levels dac_bridge out_low=0 out_high=1 t_rise=1u t_fall=1u

* Each code level, times VDD, drives its pin through the fixture's 1 kOhm as a
* Norton source across that resistor, since the fixture holds the other end at
* 0 V.
bdrive0 b0d b0 i = v(level0)*v(VDD)/1k
bdrive1 b1d b1 i = v(level1)*v(VDD)/1k
bdrive2 b2d b2 i = v(level2)*v(VDD)/1k
bdrive3 b3d b3 i = v(level3)*v(VDD)/1k
bdrive4 b4d b4 i = v(level4)*v(VDD)/1k

.control
save v(tone) v(bpl) v(threshold) v(level0) v(level1) v(level2) v(level3) v(level4) v(done_level) v(error_level)

* search: at most 5 trials of 1536 + 2048 clocks after the start
let clock = 1/32768
tran 5u 0.62 0 5u
let last = length(time) - 1
let code = v(level0) + 2*v(level1) + 4*v(level2) + 8*v(level3) + 16*v(level4)
let selected = floor(code[last] + 0.5)
let finished = v(done_level)[last] gt 0.5
let failed = v(error_level)[last] gt 0.5
set selected_code = "$&selected"
echo "trim_code = $&selected"
echo "done = $&finished"
echo "error = $&failed"
if finished
  meas tran done_s when v(done_level)=0.5 rise=1
  let done_ms = 1e3*done_s
  echo "done_ms = $&done_ms"
end

* lag of the sign edges behind the tone's zero-crossings, at the selected code
* after 60 ms of settling, over the tone periods left in the run
let sense = v(threshold) - v(bpl)
let lag_rise = 0
let lag_fall = 0
let lag_count = 0
if finished
  let period_first = ceil((done_s + 60m)*75)
  let period_last = floor(time[last]*75) - 1
  let period = period_first
  while period le period_last
    let edge_from = (period - 0.25)/75
    let edge_to = (period + 0.25)/75
    meas tran sign_rise when sense=0 rise=1 from=$&edge_from to=$&edge_to
    let edge_from = (period + 0.25)/75
    let edge_to = (period + 0.75)/75
    meas tran sign_fall when sense=0 fall=1 from=$&edge_from to=$&edge_to
    let lag_rise = lag_rise + (sign_rise - period/75)/clock
    let lag_fall = lag_fall + (sign_fall - (period + 0.5)/75)/clock
    let lag_count = lag_count + 1
    let period = period + 1
  end
end
if lag_count gt 0
  let lag_rise = lag_rise/lag_count
  let lag_fall = lag_fall/lag_count
  echo "lag_periods = $&lag_count"
  echo "lag_rise_clocks = $&lag_rise"
  echo "lag_fall_clocks = $&lag_fall"
end
.endc
.end
