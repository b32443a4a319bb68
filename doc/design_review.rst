Design review
=============

The plan was reviewed before design work by reading the requirements and
the plan and working concrete cases through it. Nothing was simulated at that
stage. The table keeps each finding with its failing case, its severity, the
fix taken (or the reason for none) and the test or run that covers it now.
"Open" means the covering row is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Noise over 10 pA
     - OTA noise at x refers to the input as f0/(Q f), and RGM a's core noise
       reaches bp through 1 - H, so shot noise alone gave 10.8 to 13 pA
     - serious
     - Allocation of the noise weights, large gate areas in the weighted
       paths. The first cut does not apply the 2,000 um^2 gate area rule,
       because larger L raises V_SG and with it the well current
     - ``noise`` bench at every corner, block ``.noise`` benches
       (``noise_cdu``, ``noise_ota``, ``noise_rgm``) at 1 Hz and 10 Hz. Open
   * - DTMOS leakage bounded by V_SG
     - pnp and drain current both follow exp(V_SG/UT), so a V_SG limit does
       not bound their ratio, which is worst at ss and 70 C
     - serious
     - Geometry rule: two fingers around a shared source strip, L = 0.5 um,
       wide devices (design notes)
     - ``dtmos`` bench, row dtmos_leak at 70 C, every corner. Open
   * - Trim leverage lost to resistor degeneration
     - gm = gm0/(1 + gm0 R) moves f0 by -5.5% to +3.4% over the codes
     - serious
     - Degeneration by DTMOS devices biased from the same tail current, so
       every transconductance follows its bias
     - ``gm_slope`` bench, rows gm_slope_ota and gm_slope_rgm, trim_reach
   * - Gain at f0 not 1 by structure
     - Output conductances on z and x add to gmR (-2.3 dB, Q 0.76 at tt)
     - serious
     - lvt legs at L = 8 um. The DTMOS wells turned out to be the larger
       load, so the CDU scales by 1.19 to make them up (design notes)
     - ``gout`` bench (g_z, g_x), rows function_tt, function_corners,
       gain_mismatch, q_mismatch. gain_mismatch open
   * - Search ends below 75 Hz
     - A sign-only search returns the largest code under 75 Hz
     - serious
     - The bench search checks the code above its result and keeps the
       nearer one. The production procedure and its logic are not built yet
     - ``trim_sweep`` and every trimmed bench. trim_select open
   * - No lead decision, code judged before settling
     - A decision after one period reads the previous code
     - serious
     - Belongs to the trim procedure and its logic, not built yet
     - trim_logic_bench open
   * - Linearity judged by swing
     - HD3 depends on I_peak/I_T once gm follows the bias
     - serious
     - The degenerated pair is flattest at r = 1.5, and z and x swing 50 mV
     - ``thd`` bench at every corner
   * - Phase lag outside the loop sets f0 high
     - Input and output-copy poles lag 4.3 deg at 75 Hz, so a phase-zero
       search ends 4% high
     - serious
     - f0 is the peak-gain frequency in every bench and in the search
     - ``trim_search`` as sourced by every trimmed bench. The model's
       version comes with the model
   * - Mismatch run never checks f0
     - Bias-mirror mismatch can push a fast die past code 0
     - serious
     - ``mc`` prints each sample's trimmed f0 error at 27 C and 1.1 V.
       The mismatch run covers the trim and bias mirrors too, and the trim
       units were scaled so that the selected codes keep four or more codes
       of room at both ends (design notes)
     - row trim_mismatch (30 samples, three corners)
   * - N0 = 46 too small
     - LSB over 2.2% and range short of +-25%
     - minor
     - N0 = 52, nominal code 13
     - trim_reach
   * - Reference shunt takes 6-9% of iref
     - 1 GOhm on iref drifts f0 by 1.5-1.9%
     - minor
     - 10 GOhm and 1 pF in every bench
     - f0_drift
   * - x swing beyond the linear range
     - 175 mV with the shunt's DC
     - minor
     - Swings of 50 mV, CDU balanced against RGM b's copy current
     - thd
   * - vref follows VDD
     - The tone reaches the input through the 1 GOhm shunt
     - minor
     - vref, p and n are lvt diodes referred to VSS
     - supply_tone
   * - Phase margin 46 deg at Q = 1.15
     - Flicker-sized devices put poles near 1.5 kHz
     - minor
     - No pole budget check yet beyond the loop margin
     - ``stab`` bench (Tian probe on the loop)
   * - I_OB below the peak at code 0 and 0 C
     - A trimmed I_OB tap can starve the load mirror
     - minor
     - I_OB is the DC of RGM a's copy output, which scales with the code
       together with the signal, so the copy never swings below zero. It
       stays under the plan's 3.5 nA (2.8 nA at code 13, tt, schematic
       operating point of the ``gout`` set-up)
     - function_corners at ss_cold
   * - Unused copies burn current
     - Full-size xn and on outputs cost a third of each cell
     - minor
     - xn is a quarter copy. RGM b's on is a full core output, because one
       rgm cell serves both RGMs
     - power
   * - Short bias legs
     - f0 supply sensitivity of 18%/V
     - minor
     - Bias and trim legs at L = 8 um
     - supply_tone, f0_drift
   * - Sweeps re-read the netlist
     - A trim or mismatch sweep per netlist load exceeds the CI budget
     - minor
     - Every sweep runs inside one ngspice session
     - CI time
   * - v(bp) read in .noise
     - The load diode's noise would count
     - minor
     - The noise bench reads the diode current through vsense
     - noise
