* stab: phase margins of the filter loop, RGM a's own loop and the sense
* cell's booster loop, trimmed, Tian probes; the sense impedance
.include ../cells/cdta.spice
.include stab_top.spice

* The fixture instantiates rowan_biquad as xdut. In this bench that name is a
* shell around the probed copy, so the probe's nets are xdut.xstab.*. No
* other rowan_biquad may be included here.
.subckt rowan_biquad VDD VSS iin bp iref b0 b1 b2 b3 b4
xstab VDD VSS iin bp iref b0 b1 b2 b3 b4 rowan_biquad_stab
.ends rowan_biquad

* supply ramps in 1 ms
vvdd VDD 0 dc {vdd} pwl(0 0 1m {vdd})
btemp tmon 0 v=temper
rtemp tmon 0 1meg

* input: 2 nA tone at 75 Hz
iin 0 iin dc 0 ac 1 sin(0 2n 75 0 0 0)

* input shunt, PTAT reference, code pins, macro and output load
.include fixture.sp

.control
source benches/trim_search.sp

* code pins at the corner's supply
set code_value = $trim_code
set code_level = $trim_corner_vdd
source benches/code_pins.sp

* Three loops have gain: the filter loop, probed between RGM b's on and p,
* RGM a closed on itself (in = on = z), probed between its on and z, and the
* sense cell's booster. The rest are current mirrors, which have no feedback
* amplifier.
set probe_v = vprobe
set probe_i = iprobe
set probe_in = p
set probe_out = pb
source benches/tian.sp
set filter_pm = $tian_pm
echo "filter loop unity at $tian_unity Hz"

set probe_v = vprobea
set probe_i = iprobea
set probe_in = z
set probe_out = za
source benches/tian.sp
set rgm_a_pm = $tian_pm
echo "RGM a loop unity at $tian_unity Hz"

* the sense cell's booster loop, at rest and with the cascode at the trough
* of the largest signal, I_S less the 2.24 nA peak of a +1 dB sample
set probe_v = xsense.vprobeb
set probe_i = xsense.iprobeb
set probe_in = xsense.gc
set probe_out = xsense.g
source benches/tian.sp
set booster_pm = $tian_pm
echo "booster loop unity at $tian_unity Hz"
alter @i.xdut.xstab.itrough[dc] = 2.24n
source benches/tian.sp
set trough_pm = $tian_pm
echo "booster loop at the trough unity at $tian_unity Hz"
alter @i.xdut.xstab.itrough[dc] = 0

source benches/sense_impedance.sp

let pm_filter = $filter_pm
let pm_rgm_a = $rgm_a_pm
let pm_booster = $booster_pm
let pm_trough = $trough_pm
let pm = pm_filter
if pm_rgm_a lt pm
  let pm = pm_rgm_a
end
if pm_booster lt pm
  let pm = pm_booster
end
echo "pm_filter_deg = $&pm_filter"
echo "pm_rgm_a_deg = $&pm_rgm_a"
echo "pm_booster_deg = $&pm_booster"
echo "pm_trough_deg = $&pm_trough"
echo "pm_deg = $&pm"
.endc
.end
