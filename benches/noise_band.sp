* noise_band: input-referred noise of the output current over 0.5-150 Hz
* Sourced with the circuit set up; the output is v(nout), a CCVS of 1 ohm on
* vsense, and the input is the source iin. Leaves noise_in_rms (A rms).
.control
remcirc
unset noise_in_rms
* At 65 points a decade the sweep ends at 149.93 Hz, the last point below
* 150 Hz, so the last density is held over the rest of the band.
noise v(nout) iin dec 65 0.5 150
* the analysis leaves its totals plot current; the spectrum is the one before
setplot previous
let noise_spectrum = inoise_spectrum
let noise_band = noise_spectrum^2
let noise_power = integ(noise_band)
let noise_last = length(noise_band) - 1
let noise_total = noise_power[noise_last] + noise_band[noise_last]*(150 - frequency[noise_last])
let noise_rms = sqrt(noise_total)
set noise_in_rms = "$&noise_rms"
.endc
