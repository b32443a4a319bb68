* peak: f0, gain and Q of the response in i(vsense) over 20-300 Hz
* Sourced after the circuit is set up. Runs its own AC sweep and leaves the
* variables peak_f0 (Hz), peak_gain_db and peak_q. f0 is where the response
* is largest: the zero of its slope nearest the largest point, or the edge of
* the sweep when the largest point lies there, as for a low-pass or high-pass
* response. Q is f0 over the width between the -3 dB points on either side of
* f0, and a side that does not fall by 3 dB inside the sweep is taken at the
* sweep's edge, so Q is then an upper bound. A missing or non-finite response
* leaves none of the variables and prints an error, which fails the caller.
.control
remcirc
unset peak_f0
unset peak_gain_db
unset peak_q
ac dec 400 20 300
let peak_response = db(i(vsense))
let peak_slope = deriv(peak_response)
let peak_finite = (peak_response gt -1e300)*(peak_response lt 1e300)
if vecmin(peak_finite) gt 0
  let peak_count = length(peak_response)
  let peak_last = peak_count - 1
  let peak_index = vector(peak_count)
  let peak_from = peak_index[0,peak_last - 1]
  let peak_frequency = real(frequency)

  * first point of the largest value
  let peak_top = vecmax(peak_response)
  let peak_at = vecmin(peak_index + peak_count*(peak_response lt peak_top))
  let peak_inside = (peak_at gt 0)*(peak_at lt peak_last)

  * falls of the slope through zero, between each point and the next
  let peak_falls = (peak_slope[0,peak_last - 1] gt 0)*(peak_slope[1,peak_last] le 0)
  let peak_gap = abs(peak_from + 0.5 - peak_at) + 2*peak_count*(1 - peak_falls)
  let peak_near = vecmin(peak_gap)

  if peak_inside*(peak_near lt peak_count)
    let peak_cross = vecmin(peak_from + peak_count*(peak_gap gt peak_near))
    let peak_nth = floor(mean(peak_falls*(peak_from le peak_cross))*peak_last + 0.5)
    meas ac peak_f0 when peak_slope=0 fall=$&peak_nth
    meas ac peak_gain find peak_response at=peak_f0
  else
    let peak_f0 = peak_frequency[peak_at]
    let peak_gain = peak_top
  end

  * -3 dB points: the last rise below the largest point, the first fall above
  let peak_edge = peak_gain - 3.0103
  let peak_rises = (peak_response[0,peak_last - 1] lt peak_edge)*(peak_response[1,peak_last] ge peak_edge)
  let peak_drops = (peak_response[0,peak_last - 1] gt peak_edge)*(peak_response[1,peak_last] le peak_edge)
  let peak_below = peak_from lt peak_at
  let peak_nth = floor(mean(peak_rises*peak_below)*peak_last + 0.5)
  if peak_nth gt 0
    meas ac peak_low when peak_response=peak_edge rise=$&peak_nth
  else
    let peak_low = peak_frequency[0]
  end
  let peak_nth = floor(mean(peak_drops*peak_below)*peak_last + 0.5) + 1
  if peak_nth le floor(mean(peak_drops)*peak_last + 0.5)
    meas ac peak_high when peak_response=peak_edge fall=$&peak_nth
  else
    let peak_high = peak_frequency[peak_last]
  end

  let peak_ratio = peak_f0/(peak_high - peak_low)
  set peak_f0 = "$&peak_f0"
  set peak_gain_db = "$&peak_gain"
  set peak_q = "$&peak_ratio"
else
  echo "Error: peak: the response in i(vsense) is missing or not finite"
end
destroy
.endc
