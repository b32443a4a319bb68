* peak: f0, gain and Q of the band-pass response in i(vsense)
* Sourced after the circuit is set up. Runs its own AC sweep and leaves the
* variables peak_f0 (Hz), peak_gain_db and peak_q. A response with no peak
* between 20 and 300 Hz fails the measure, which voids the run.
.control
remcirc
ac dec 400 20 300
let peak_response = db(i(vsense))
let peak_slope = deriv(peak_response)
meas ac peak_f0 when peak_slope=0 fall=1
meas ac peak_gain find peak_response at=peak_f0
let peak_edge = peak_gain - 3.0103
meas ac peak_low when peak_response=peak_edge rise=1
meas ac peak_high when peak_response=peak_edge fall=1
let peak_ratio = peak_f0/(peak_high - peak_low)
set peak_f0 = "$&peak_f0"
set peak_gain_db = "$&peak_gain"
set peak_q = "$&peak_ratio"
destroy
.endc
