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
       (``noise_cdu``, ``noise_ota``, ``noise_rgm``) at 1 Hz and 10 Hz, and
       the split by block and device (``noise_split``). Met since the output moved to C2's current (fourth round below): 7.84, 7.31 and 8.64 pA at tt, ss_cold and ff_hot, whole run of commit 45ae919
   * - DTMOS leakage bounded by V_SG
     - pnp and drain current both follow exp(V_SG/UT), so a V_SG limit does
       not bound their ratio, which is worst at ss and 70 C
     - serious
     - First a geometry rule (two fingers around a shared source strip,
       L = 0.5 um); the second round below moved every signal-path DTMOS
       to L = 0.2 um, with no source strip facing the field
     - ``dtmos`` bench, row dtmos_leak at 70 C, every corner
   * - Trim leverage lost to resistor degeneration
     - gm = gm0/(1 + gm0 R) moves f0 by -5.5% to +3.4% over the codes
     - serious
     - Degeneration by DTMOS devices biased from the same tail current, so
       every transconductance follows its bias
     - ``gm_slope`` bench, rows gm_slope_ota and gm_slope_rgm, trim_reach
   * - Gain at f0 not 1 by structure
     - Output conductances on z and x add to gmR (-2.3 dB, Q 0.76 at tt)
     - serious
     - lvt legs at L = 8 um, at first with a CDU ratio of 1.19 against the
       DTMOS wells. The rewired loop of the second round removed the DTMOS
       drains from z and x and cascodes every leg there, with alpha_n = 1
     - ``gout`` bench (g_z, g_x), rows output_conductance, function_tt,
       function_corners, gain_mismatch, q_mismatch
   * - Search ends below 75 Hz
     - A sign-only search returns the largest code under 75 Hz
     - serious
     - The bench search checks the code above its result and keeps the
       nearer one. The production procedure runs on the model in CI and
       on transistors through ``make trim-transistors``
     - ``trim_sweep`` and every trimmed bench. trim_select met
       (0.51, 0.09 and 0.91% at tt, ss_cold and ff_hot, whole run of commit 45ae919)
   * - No lead decision, code judged before settling
     - A decision after one period reads the previous code
     - serious
     - The trim controller waits a settling time on every trial and
       takes a nominal lag off the phase decision
     - trim_logic_bench met (0 failed checks, whole run of commit 45ae919)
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

Second round: the rewired loop
------------------------------

The first build was measured on the kit and the revised plan was read
against those figures. The cases below are that round's findings (S1 to S11
and the moderate cases), and the fix that the rewired circuit takes for
each. "Open" again means the covering row is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1 DTMOS pnp missing from the netlists
     - With the kit's pnp beside every DTMOS device at L = 0.5 um, the
       trimmed filter ran out of code at ss, and at 70 C f0 fell by 20 to
       42% with gain -2.2 to -4.3 dB
     - serious
     - Signal-path DTMOS at L = 0.2 um only. The pnp stays out of the cells
       (LVS would want a device the layout lacks) and the ``dtmos`` bench
       places it beside a copy of every DTMOS device at the filter's
       operating point, one pnp for each p+ diffusion on a source node
     - row dtmos_leak at 70 C, every corner (``dtmos``), f0_drift,
       drift_gain, drift_q
   * - S2 the first fix for S1 was infeasible
     - L = 0.15 um at W*L = 150 um^2 cannot carry 5 nA at any V_SG at ff
       and 70 C
     - serious
     - L = 0.2 um, diode-connected DTMOS kept above 150 mV of V_SG, and the
       ratios that set the gain at f0 matched in long lvt mirrors
     - gain_mismatch, function_corners, ``make crossings``
   * - S3 gain and Q at the crossings
     - Trimmed at 27 C and 1.1 V, -3.07 dB and Q = 0.70 at ss, 70 C,
       1.0 V; +1.91 dB at ff, 0 C, 1.2 V
     - serious
     - The project's rows drift_gain and drift_q over 0, 27 and 70 C and
       1.0 and 1.2 V at every corner, and the rewire below
     - drift_gain, drift_q (``drift``), ``make crossings``
   * - S4 output conductance at every corner
     - g_z + g_x at 17, 11 and 39% of gmR, from DTMOS drains on z and x
     - serious
     - No DTMOS drain on z, x or bp but the p path's cascode. Pair drains
       fold into self-cascoded lvt diodes and return through long
       self-cascoded lvt copies, with their DC from long self-cascoded
       pfet sources
     - output_conductance at 0, 27 and 70 C (``gout``), function_corners,
       gain_mismatch
   * - S5 gain ratio through a DTMOS mirror
     - With the input at p the DTMOS mirror's ratio was the gain at f0, and
       its copy's V_SD followed VDD
     - serious
     - The input enters at n and reaches z through one lvt copy (alpha_n
       = 1). RGM b's on feeds p, and bp is RGM a's op copy. The DTMOS
       mirror sits in the feedback, cascoded, its copy at its diode's V_SD
     - gain_mismatch, q_mismatch, trim_mismatch, drift_gain, drift_q
   * - S6 flicker left out of the areas
     - Copies sized by the diode rule break the noise row at ss_cold
     - serious
     - Fold diodes and copies at 640 um^2 of lvt, the n-path copy at
       480 um^2. Larger folds lowered the noise only a little and
       distorted op (design notes)
     - noise at every corner. Open (17.8 pA at tt), gate_area open
   * - S7 long lvt legs cost 5% of gmR each
     - V_A of about 5 V against I_T/gmR of 0.32 V
     - serious
     - Every leg on z and x cascoded. z and x sit at vref, the level of the
       CDU's narrow lvt vref diode, which is not the level of p and n
     - output_conductance at 0, 27 and 70 C, ``headroom`` in ``make
       blocks`` and ``make crossings``
   * - S8 bp copy drain follows VDD and the load
     - op/on rose 3.5 to 11% with bp at VDD - V_SG(load)
     - serious
     - RGM a's op copy is self-cascoded like its fold diode, so the long
       bottom device's drain sits near the diode's whatever bp does. Every
       bench loads bp with a diode-connected pfet_01v8 at VDD read through
       a zero-volt source
     - drift_gain, supply_tone, function_corners
   * - S9 output DC follows the trim
     - I_OB at code 0 and 0 C under 1.2 times the 2.24 nA peak
     - serious
     - I_OB is RGM a's side current. By hand from the bias ratios it is
       about 4 nA at code 14 and 27 C and 2.9 nA at code 0 and 0 C, 1.3
       times the peak
     - noise and thd at ss_cold, power
   * - S10 excess phase raises gain and Q
     - A lag phi multiplies gain and Q by 1/(1 - Q phi)
     - serious
     - The fold poles were counted by hand (design notes, budget of the
       rewired loop). The lag that remains shows as about +0.4 dB at tt,
       and the OTA's bias was lowered so that Q stays near 0.94 (whole run
       of commit a372e36, extracted: +0.42 dB, Q 0.93 to 0.95)
     - function_corners, drift_gain, drift_q. model_f0 met (0.057, 0.010 and 0.043%, whole run of commit 45ae919)
   * - S11 lvt mirror areas too small
     - A 1:1 mirror of 120 um^2 devices has 2.35% sigma
     - serious
     - alpha_n devices at 480 um^2, RGM a's folds and copies at 640 um^2
     - gain_mismatch
   * - Planted fault without a figure
     - ota_well_to_source left no peak, so its row gave no value
     - moderate
     - ``peak.sp`` reports the largest point of a response with no interior
       peak, with the -3 dB points clamped to the sweep
     - the fault's own row, ``test_measure.py``
   * - Thin margins
     - THD 1.98% at ff_hot, supply tone 47.1 pA at ss_cold
     - moderate
     - Rows with less than 10% margin are named in the README's results
       table with the reason
     - thd, supply_tone, f0_drift
   * - Housekeeping
     - Spare trim leg on a floating net, fixture copied into twelve
       benches, single wide trim legs
     - moderate
     - Spare leg removed, one included fixture (``benches/fixture.sp``),
       trim legs of repeated unit devices, drawn as a common-centroid array
     - ``test_fixture.py``, trim's own row step_error, trim_reach
   * - pnp share of the leak
     - A draft took the pnp for most of the leak
     - moderate
     - ngspice scales GMIN with the pnp copies' m, which gave them a false
       collector current; the ``dtmos`` bench runs at GMIN = 1e-15 S
       (design notes)
     - dtmos_leak
   * - Binned against continuous models
     - The binned library's ss and ff differ from the models the rows use
     - moderate
     - Every device figure from the continuous models that ``signoff``
       loads
     - ``make crossings``
   * - L window drifting to 0.25 um
     - At 0.25 um the ss leak at 70 C is 1.95%
     - moderate
     - Every signal-path DTMOS at L = 0.2 um
     - dtmos_leak
   * - Crossings not visited
     - ff at 70 C and 1.0 V has the least V_SG and saturation margin
     - moderate
     - ``make crossings`` runs func, gout, gm_slope, dtmos and headroom at
       eight crossings, results in the design notes
     - ``make crossings``

Review of the rewired structure
-------------------------------

The rewired circuit was then read against the specification and the plan,
with its own review benches where a case needed a figure (those benches are
not part of the project). It read the cells, the fixture, the whole-filter
benches and the configuration; it did not read the block noise benches, the
tests or the scripts. Figures are schematic, with the drawn caps.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Excess phase 2.5 times its budget
     - The lags at 75 Hz of the OTA (0.8 deg), RGM b (1.2 to 1.3 deg) and
       the p path (0.8 deg) sum to 0.046 to 0.054 rad against 0.02, so gain
       rises about 0.4 dB and Q 5%. The worst mismatch sample at ff_hot is
       +0.83 dB
     - moderate
     - Kept, and carried in the gain budget (design notes). The OTA's
       bias was lowered by 12% so that Q returns to 0.94 in the real loop.
       Smaller folds for RGM b and the p path would cut the lag but need
       a second RGM cell and a redrawn CDU
     - function_corners, gain_mismatch, q_mismatch, drift_gain. model_f0
       met (0.057, 0.010 and 0.043%, whole run of commit 45ae919)
   * - OTA trim unit narrower than the others
     - The OTA's 0.81 um trim unit sits in the narrow-width region, so
       I_ota/I_rgm moved -5.8% (tt), -4.3% (ss) and -7.2% (ff) from 0 to
       70 C and sat 9% apart between ss and ff at 27 C
     - moderate
     - The OTA's legs use the same 2.5 um unit as the others, and the OTA's
       bias diode is wider to match (46.8 um against 13.4 um, with the
       12% lower current of the row above)
     - f0_drift, drift_q, trim_mismatch
   * - Noise bench reference has no noise
     - The fixture's reference is an ideal source, and I_OB copies it to bp
       unshaped. Its shot noise alone adds 2.9 pA (18.23 against 18.0 pA
       at tt)
     - moderate
     - The fixture's reference now carries its shot noise, a 10.346 MOhm
       resistor (2kT/(qI) for the PTAT 5 nA) shorted by a zero-volt
       source whose current a CCCS copies into iref
     - noise (open), ``noise_split`` (reference_pa, reference_to_bp)
   * - Pending list and README from the first build
     - dtmos_leak and gain_mismatch listed as missed, the README showing the
       input at p and C1 = 160 pF
     - minor
     - Both rewritten from a whole run of the rewired circuit
     - ``.ci/run`` prints the pending list
   * - RGM a's own loop not shown stable
     - RGM a is closed on itself (in = on = z), and the stab bench probes
       only the filter loop
     - minor
     - A second Tian probe breaks RGM a's on from z, and the row takes the
       smaller margin (review of the drawn core)
     - stability (pm_rgm_a_deg)
   * - gm_slope at a fixed 0.3 V
     - The macro's vref is 0.41 V at ss, 0 C, 1.0 V and 0.29 V at ff, 70 C,
       so the RGM tails had about 0.1 V more than in the filter
     - minor
     - ``gm_slope`` takes vref from a CDU and PTAT bias, as ``gout`` does,
       and loads op with the bench load
     - gm_slope_ota, gm_slope_rgm
   * - RGM b's on cascode into p at ff, 70 C
     - Its top device has 97 mV (3.3 U_T) with p at 0.184 V
     - minor
     - Not mended. The ``on_loss`` bench prints the leg's current loss at
       p (review of the drawn core)
     - ``headroom`` and ``on_loss`` in ``make blocks``, pending
       rb_on_copy_region

Review of the drawn core
------------------------

A reading review of commit 107a9eb, the five leaf cells drawn and the
noise row missed, found the items below. Each now has a run or a test.
Figures are from the whole run of commit 511de7c (extracted) unless an
entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - Noise bench's reference ideal
     - The noise row left out what a real reference adds, about 2.9 pA
       at tt through I_OB/I_ref
     - serious
     - The fixture's reference carries its shot noise. ``noise_split``
       prints bp's noise over the reference's (reference_to_bp), which
       the datasheet quotes
     - noise (open), ``noise_split``
   * - RGM a's own loop
     - The stability row's text names every local loop, and the bench
       probed only the loop through RGM b and p
     - moderate
     - Second probe between RGM a's on and z, the row takes the smaller
       margin, known-answer test on a resonant loop
     - stability, ``test_stab_top.py``, ``test_measure.py``. Met,
       53.5 deg at worst (ff_hot), RGM a's loop 83.8 to 84.8 deg
   * - f0 against supply
     - f0 rose 2.9% from 1.0 to 1.2 V at 27 C (14.5%/V), because the
       trim legs' V_DS followed VDD through the blocks' pfet diodes, and
       0 to 70 C moved f0 by 17 to 18%
     - moderate
     - lvt self-cascodes on the four trim outputs and the reference diode,
       the trim legs in the headroom bench, the temperature drift split by
       block from the model's figures at 0, 27 and 70 C (design notes)
     - f0_drift, ``headroom``, ``model``. Met, 8.5% at worst (ff_hot), f0 +0.48 to +0.55% from 1.0 to 1.2 V at 27 C
   * - Device out of its region at a judged corner
     - RGM b's on-copy cascode into p had -17 mV against 4 U_T at ff_hot
     - minor
     - Not mended. ``on_loss`` prints the leg's current loss with its
       drain at p, and the pending list holds it with that figure. The
       trim cascodes of the row above sit under their floor at ss_cold
       and are listed the same way
     - ``headroom`` and ``on_loss`` in ``make blocks``, pending
       rb_on_copy_region and trim_cascode_region. 0.32, 0.43 and 0.27% (``make blocks`` of the same run)
   * - Documents ahead of the runs
     - The README claimed under 100 nW with no run at the highest code
       and 1.2 V, the datasheet called the macro drawn while only its
       five leaf cells are, and this table marked met rows open
     - minor
     - The power bench also prints the power at code 31 and 1.2 V, the
       README and datasheet quote the measured figures and say what is
       drawn, and every entry here names its state and run
     - power (p_top_nw), this table

The output moved to C2's current
--------------------------------

The noise row's floor with bp a copy of RGM a led to taking the output from
C2's current through a ``sense`` cell. A review of that plan, by reading and
with a behavioural loop model of its own, found the first three items below,
and a reading of the landed work the last two. Figures are from the whole
run of commit 45ae919 (extracted) unless an entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1. A share of C2 on VSS loads s
     - With part of C2 on VSS, s drives it in series with the rest, about
       40 pF, the booster's second pole falls to a few hundred Hz at
       ss_cold and the sense impedance reaches 20% of 1/(w0 C2)
     - serious
     - Every unit of C2 between x and s, the capm plate on s; RGM b reads x
       against s, so s stays out of the loop
     - sense_impedance and sense_impedance_2f0, the sense cell's zs row,
       thd, q_mismatch. Met: 1.18, 1.39 and 1.02% at f0 and 2.09, 2.49 and 1.76% at 2 f0 at tt, ss_cold and ff_hot; THD 1.43% at worst; Q 0.86 to 1.00 over mismatch
   * - R2. The booster at the largest signal
     - At the trough of a +1 dB sample the cascode carries I_S less
       2.24 nA, its gm and the loop's second pole fall about fivefold, and
       a booster sized at rest loses its margin there
     - serious
     - The stab bench probes the booster at rest and with the cascode at
       that trough; its compensation was sized against the impedance at
       2 f0 with the trough margin kept (design notes)
     - stability (three loops), booster_trough, thd. Met: 47.5 deg at the trough at ss_cold (48.3 and 50.2 at tt and ff_hot), 67 to 70 deg at rest; THD 1.32 to 1.43%
   * - R3. The chain that feeds the sink
     - The reference diode carries the reference's relative noise to the
       sink, and any mirror between an ib_s line and the sink adds its own
       devices' noise at bp unshaped
     - serious
     - The sink is an untrimmed leg of the reference mirror wired straight
       to s, at four times the trim units' area for its flicker;
       ``noise_split`` lists the block sense, the trim cell's unit rows as
       one and the sink's 1 Hz flicker against its 2qI; the model's bp group
       holds the sense cell, the sink, the reference diode and the
       reference
     - noise at every corner, ``noise_split``, ``model``. Met: 7.84, 7.31 and 8.64 pA; at ff_hot the sink gives 5.65 pA, the reference diode 5.07 and the reference 2.98 (``noise_split`` at commit f6f7b6e, the same circuit); the model reads 7.88, 7.34 and 8.75 pA
   * - R4. No planted circuit fault caught
     - The three circuit faults were patches of drawn cells' schematics,
       which no row simulates
     - serious
     - Two slips on the macro's top level, which the models configuration
       simulates as a schematic: RGM b biased from RGM a's trim output, and
       C2's s plate on VSS. The three old patches stay as listed misses
     - faults section of ``signoff run``: rb_bias_from_ra by model_f0,
       c2_plate_on_vss by function_tt. Both caught; the three old patches stay on the pending list
   * - R5. The trim controller's nominal lag
     - The controller's 4.25 clocks came from the model of the old output,
       and 1 deg at 75 Hz is 1.2 clocks
     - moderate
     - Taken again from the model of the new output, 3.96 clocks at tt, so
       the controller takes 16 quarter clocks off; the transistor trim was
       rerun at three corners
     - trim_select, ``make trim-transistors``. trim_select met, 0.51, 0.09 and 0.91%; ``make trim-transistors`` at commit f6f7b6e found codes 17, 25 and 11 (0.85, 0.09 and 0.59%), the nearest at ss and ff and one below it at tt
   * - Gain at f0 over mismatch rests on gm/gmR
     - With today's +0.4 dB offset a 1.8% sigma of gm/gmR leaves little of
       the 1 dB
     - moderate
     - The OTA runs at 0.96 gmR and C2 has 54 units, which put the nominal
       gain within 0.1 dB of 0 dB with Q near 0.94
     - gain_mismatch, q_mismatch. Met: -0.68 to +0.39 dB over 30 samples a corner, against +0.10 to +0.83 dB before
   * - The stability bench's top level repeats the macro
     - ``stab_top.spice`` and the macro's netlist must change together
     - minor
     - A test compares the two line by line, the probes aside, and the
       probed sense cell with ``cells/sense.spice``
     - ``test_stab_top.py``
   * - THD at the least trimmed current
     - 2.10% at ff, 0 C, 1.0 V, outside the thd row's corners
     - moderate
     - Not mended: three attempts each cost another row or listed miss
       (design notes)
     - thd_cold, open (whole run of commit da23cb1, extracted)
