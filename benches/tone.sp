* tone: 75 Hz component and harmonics of i(vsense) in the current transient
* Sourced after a transient saved with a fixed step of 1/800 of a 75 Hz period
* over at least 8 periods. The DFT takes exactly the first 6400 points, so it
* spans whole periods. Leaves tone_amp (A, peak) and tone_thd_pct (harmonics
* 2 to 5); a short window leaves neither, which fails the caller.
.control
remcirc
unset tone_amp
unset tone_thd_pct
linearize i(vsense)
let tone_points = 6400
if length(time) lt tone_points
  echo "Error: tone: the DFT window has fewer than 6400 points"
else
  let tone_keep = vector(length(time)) lt tone_points
  let tone_signal = (i(vsense) - mean(i(vsense)*tone_keep)/mean(tone_keep))*tone_keep
  let tone_w = 2*pi*75
  let tone_re = 2*mean(tone_signal*cos(tone_w*time))/mean(tone_keep)
  let tone_im = 2*mean(tone_signal*sin(tone_w*time))/mean(tone_keep)
  let tone_fundamental = sqrt(tone_re^2 + tone_im^2)
  let tone_power = 0
  foreach harmonic 2 3 4 5
    let tone_re = 2*mean(tone_signal*cos($harmonic*tone_w*time))/mean(tone_keep)
    let tone_im = 2*mean(tone_signal*sin($harmonic*tone_w*time))/mean(tone_keep)
    let tone_power = tone_power + tone_re^2 + tone_im^2
  end
  let tone_thd = 100*sqrt(tone_power)/tone_fundamental
  set tone_amp = "$&tone_fundamental"
  set tone_thd_pct = "$&tone_thd"
end
destroy
.endc
