Rowan-Biquad datasheet
======================

Rowan-Biquad is a current-mode band-pass filter for the QRS band of a
wearable ECG front end, a hard macro on SKY130. Its six leaf cells (CDU,
OTA, RGM, trim mirror, capacitor arrays and sense cell) are drawn and
signed off one by one, and the rows below simulate their extracted
netlists. The top level that joins them is still a schematic, so the macro
has no GDS, pins or abstract of its own yet. It takes a current into
``iin`` and sinks the band-passed current at ``bp``, centred at 75 Hz with
Q = 0.94 and 0 dB at f0, from a 1.0 to 1.2 V supply over 0 to 70 C. It
draws 87 nW at 1.1 V and code 16, and 113 nW at code 31 and 1.2 V (power
bench, extracted, the run below). A 5-bit code sets f0 against process
spread, once, at 27 C, and with a 5 nA PTAT reference f0 then stays within
7.8% of 75 Hz over supply and temperature (row f0_drift, the same run).

The filter is one current differencing transconductance amplifier (a CDU
and an OTA) and two resistor-emulating transconductors (RGM a and RGM b) in
a two-integrator loop on C1 = 80 pF and C2 = 98 pF. Every signal-path PMOS
is a dynamic-threshold pfet_01v8 with its well tied to its gate, which lets
the pairs run in weak inversion at 1.0 V. The trim mirror scales the bias of
the OTA and both RGMs together, so f0 follows the trimmed current while Q
and the gain rest on ratios. The output is the current of C2, which sits
between x and the sense node s: the ``sense`` cell holds s with a regulated
cascode and passes that current to bp, on top of its DC sink I_S. With
B = gmR_a/C1 and w0^2 = alpha_p gm gmR_b/(C1 C2), the output is

   I_BP/I_in = alpha_n (gm/gmR_a) s B/(s^2 + s B + w0^2).

The OTA runs at 0.96 times RGM a's current, which takes back the +0.35 dB
that the loop's excess phase adds to the gain at f0. At DC the second
integrator holds C2's current at zero, so noise that enters the loop reaches
bp with the band-pass shape, as the input does. Only the sense cell's sink
and the reference chain that sets it reach bp unshaped.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.0 to 1.2 V, shared with the chip's logic
   * - iin
     - current in
     - signal current into n, a self-cascoded lvt diode at 0.19 to 0.30 V over the corners (as its twin p reads in the headroom bench of the run below, extracted)
   * - bp
     - current out
     - sinks I_S + i_BP from a current-mirror input at VDD (in the benches a diode-connected pfet_01v8 of W/L 40/0.2 um); I_S is the sense cell's DC sink, an untrimmed PTAT leg of the trim cell's reference mirror, 3.31 nA at tt, 3.10 nA at ss_cold and 3.70 nA at ff_hot at each corner's temperature (headroom bench in ``make blocks`` of the run below, extracted) and at least 2.88 nA at 0 C (row sink_floor); the benches' load drops 0.22 to 0.49 V (same headroom bench)
   * - iref
     - current in
     - 5 nA PTAT (5 nA at 27 C) from a cascoded source at VDD
   * - b0 to b4
     - CMOS in
     - trim code, 1 = VDD, b4 the MSB; f0 rises with the code

The output holds its gain as long as bp stays above its compliance level,
the lowest bp at which the gain at f0 moves by no more than 0.1 dB. The
``compliance`` bench pushes bp down from the load's level with a DC source
in series with the load and finds 0.143 V at tt, 0.142 V at ss_cold and
0.178 V at ff_hot (``make blocks`` of the run below, extracted). The stack
under bp is the sink and the sense cascode, with s held near 0.27 to 0.37 V
by the booster. With the benches' load bp sits at 0.73, 0.51 and
0.98 V, so a host's mirror input may drop up to 0.96 V at tt, 0.86 V at
ss_cold (1.0 V) and 1.02 V at ff_hot (1.2 V) below VDD.

These drops hold the gain at f0, not THD. With a DC source in series with
the benches' load that brings bp down to 0.15 V (0.18 V at 1.2 V), just
above the compliance levels, THD reads 2.21% at tt, 2.08% at ss_cold and
2.25% at ff_hot, over the 2% limit at each corner, and 1.95 to 2.91% at the
six 0 C conditions of row thd_cold, the most at ff and 1.0 V. With a
diode-connected pfet_01v8 of W/L 2/2 um as the load it reads 2.52% at
ss_cold, where bp falls to 0.14 V, and up to 3.17% (ff, 1.0 V) at row
thd_cold's conditions. These figures come from the thd bench with its load
changed in a copy of commit da23cb1, run once on the extracted cells at the
three corners and at row thd_cold's conditions; they are not part of
``make`` or CI. The thd, supply-tone and noise rows are met with the
benches' load, which drops 0.22 to 0.49 V over the corners, so a host's
mirror input must drop no more than that load does at the same corner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply VDD
     - 1.0 to 1.2 V
   * - temperature
     - 0 to 70 C
   * - reference iref
     - 5 nA x T/300.15 K
   * - input
     - up to 2 nA peak at 75 Hz for 2% THD, except at ff and 0 C, where THD exceeds 2%: 2.10% at 1.0 V and 2.05% at 1.2 V (row thd_cold, the run below); the benches shunt iin by 1 GOhm and 5 pF
   * - code
     - set by the trim procedure at 27 C and 1.1 V, then held

Performance
-----------

Every row of the specification and every row of the project's own is
judged by ``signoff run`` at three corners: tt (1.1 V, 27 C), ss_cold (ss,
1.0 V, 0 C, high R and C) and ff_hot (ff, 1.2 V, 70 C, low R and C).
"Trimmed" means that the bench first finds, on its own netlist, corner and
mismatch sample, the code nearest 75 Hz at 27 C and 1.1 V. The transistor
rows simulate the drawn cells' extracted netlists (capacitance only) under
the macro's top level. Mismatch rows take 30 fixed seeds a corner. The
margin is the distance to the nearer limit, as a share of that limit, or in
the row's unit where the limit is zero.

.. rows: generated by scripts/datasheet_table.py, do not edit by hand

Figures of the whole sign-off run that .ci/run made on a clean clone of commit da23cb1. Each corner shows its worst figure.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Least margin
     - Source
     - Status
   * - function_tt
     - -0.09419
     -
     -
     - at least -1 and at most 1 dB
     - 90.6% of the limit
     - extracted
     - met
   * - function_corners
     - -0.09419
     - -0.1192
     - -0.2196
     - at least -1 and at most 1 dB
     - 78% of the limit
     - extracted
     - met
   * - trim_reach
     - 0.5128
     - 0.08653
     - 0.5905
     - at most 3 %
     - 80.3% of the limit
     - extracted
     - met
   * - trim_select
     - 0.5128
     - 0.0865
     - 0.9055
     - at most 3 %
     - 69.8% of the limit
     - model, then extracted
     - met
   * - f0_drift
     - 7.101
     - 5.021
     - 7.79
     - at most 12 %
     - 35.1% of the limit
     - extracted
     - met
   * - q_mismatch
     - 0.9996
     - 0.9951
     - 1.002
     - at least 0.75 and at most 1.15
     - 12.9% of the limit
     - extracted
     - met
   * - gain_mismatch
     - -0.6236
     - -0.6774
     - -0.5832
     - at least -1 and at most 1 dB
     - 32.3% of the limit
     - extracted
     - met
   * - supply_tone
     - 2.374
     - 4.475
     - 2.23
     - at most 50 pA
     - 91.1% of the limit
     - extracted
     - met
   * - noise
     - 7.836
     - 7.306
     - 8.642
     - at most 10 pA
     - 13.6% of the limit
     - extracted
     - met
   * - noise_stretch
     - 7.836
     - 7.306
     - 8.642
     - at most 5 pA
     - -72.8% of the limit
     - extracted
     - missed (stretch, gates nothing)
   * - thd
     - 1.352
     - 1.317
     - 1.426
     - at most 2 %
     - 28.7% of the limit
     - extracted
     - met
   * - power
     - 86.74
     - 86.62
     - 86.85
     - at most 200 nW
     - 56.6% of the limit
     - extracted
     - met
   * - stability
     - 54.56
     - 54.96
     - 54.28
     - at least 45 deg
     - 20.6% of the limit
     - extracted
     - met
   * - startup
     - 28.02
     - 31.64
     - 23.75
     - at most 50 ms
     - 36.7% of the limit
     - extracted
     - met
   * - model_f0
     - 0.0573
     - 0.0103
     - 0.0425
     - at most 3 %
     - 98.1% of the limit
     - model against extracted
     - met
   * - trim_logic_bench
     - 0
     -
     -
     - at most 0
     - 0
     - RTL (Icarus)
     - met
   * - trim_logic_setup
     - 2.44e+04
     -
     -
     - at least 0 ns
     - 2.44e+04 ns
     - routed (OpenROAD)
     - met
   * - trim_logic_hold
     - 0.1327
     -
     -
     - at least 0 ns
     - 0.133 ns
     - routed (OpenROAD)
     - met
   * - trim_logic_route
     - 0
     -
     -
     - at most 0
     - 0
     - routed (OpenROAD)
     - met
   * - dtmos_leak
     - 1.153
     - 1.558
     - 1.006
     - at most 2 %
     - 22.1% of the limit
     - extracted
     - met
   * - drift_gain
     - -0.1587
     - -0.2407
     - -0.1239
     - at least -1 and at most 1 dB
     - 75.9% of the limit
     - extracted
     - met
   * - drift_q
     - 0.9321
     - 0.9263
     - 0.9389
     - at least 0.75 and at most 1.15
     - 18.4% of the limit
     - extracted
     - met
   * - trim_mismatch
     - 0.7188
     - 0.6085
     - 0.7365
     - at most 3 %
     - 75.4% of the limit
     - extracted
     - met
   * - output_conductance
     - 1.459
     - 2.206
     - 1.203
     - at most 3 %
     - 26.5% of the limit
     - extracted
     - met
   * - gm_slope_ota
     - 0.9904
     - 0.9893
     - 0.987
     - at least 0.95
     - 3.89% of the limit
     - extracted
     - met
   * - gm_slope_rgm
     - 0.9902
     - 0.989
     - 0.987
     - at least 0.95
     - 3.89% of the limit
     - extracted
     - met
   * - booster_trough
     - 48.27
     - 47.47
     - 50.21
     - at least 45 deg
     - 5.49% of the limit
     - extracted
     - met
   * - sense_impedance
     - 1.184
     - 1.391
     - 1.017
     - at most 2 %
     - 30.4% of the limit
     - extracted
     - met
   * - sense_impedance_2f0
     - 2.088
     - 2.486
     - 1.758
     - at most 3 %
     - 17.1% of the limit
     - extracted
     - met
   * - sink_floor
     - 2.986
     - 3.098
     - 2.878
     - at least 2.7 nA
     - 6.6% of the limit
     - extracted
     - met
   * - thd_cold
     - 1.61
     - 1.317
     - 2.1
     - at most 2 %
     - -5.02% of the limit
     - extracted
     - missed

.. rows end

The noise row is met at every corner, at most 8.64 pA against 10 pA. The
bench's reference carries the shot noise of its 5 nA, so the figure
includes the least that a real reference adds. The ``noise_split`` bench
(``make blocks`` of the same run, extracted) splits the input-referred
noise by block, white and flicker apart:

.. list-table:: Input-referred noise over 0.5-150 Hz by block (pA rms)
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - trim cell (the sense sink and the reference diode, with the trimmed legs)
     - 6.86
     - 6.37
     - 7.60
   * - reference's shot noise (bench)
     - 2.68
     - 2.50
     - 2.98
   * - CDU
     - 1.84
     - 1.78
     - 1.95
   * - OTA
     - 1.36
     - 1.33
     - 1.43
   * - RGM b
     - 0.97
     - 0.92
     - 1.05
   * - RGM a
     - 0.95
     - 0.90
     - 1.02
   * - sense cell (cascode, booster and its load)
     - 0.19
     - 0.17
     - 0.23
   * - total (white, flicker)
     - 7.84 (6.66, 4.12)
     - 7.31 (6.19, 3.89)
     - 8.64 (7.41, 4.44)

At DC the second integrator holds C2's current at zero, so every noise
current that enters the loop reaches bp with the band-pass shape and weighs
like the input. What reaches bp unshaped is the sense cell's DC sink and
the chain that sets it. The same bench, which takes each trim leg's units as
one device, names them:

.. list-table:: Largest devices, input-referred over 0.5-150 Hz, total (white, flicker) in pA rms
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ff_hot
   * - sense sink, 56 units of nfet_01v8 5/16 um on ib_s
     - 5.02 (4.45, 2.32)
     - 4.60 (4.06, 2.16)
     - 5.65 (5.04, 2.57)
   * - trim reference diode, 104 units of nfet_01v8 2.5/8 um
     - 4.67 (3.36, 3.25)
     - 4.39 (3.14, 3.07)
     - 5.07 (3.69, 3.47)
   * - reference's shot noise
     - 2.68
     - 2.50
     - 2.98
   * - largest single device in the loop (the OTA's xp copy)
     - 0.83
     - 0.82
     - 0.86

The sink's flicker at bp at 1 Hz is 23.5, 23.1 and 24.2 fA/rtHz against its
own 2qI of 32.6, 31.5 and 34.4 fA/rtHz at 3.31, 3.10 and 3.70 nA (tt,
ss_cold, ff_hot, ``make blocks`` of the run above). The density by block is
the last of the curves below.

The reference's noise reaches bp as I_S/I_ref. At the band's low end bp's
noise current is 0.66 (tt), 0.68 (ss_cold) and 0.64 (ff_hot) times the
noise current on ``iref`` (``noise_split`` in ``make blocks`` of the run
above, extracted, reference_to_bp). A reference whose noise power in the
band is k times the shot noise of 5 nA therefore adds sqrt(k) x 2.7 pA at
tt, input-referred, in quadrature with the rest, in place of the 2.7 pA
that the figures above hold. For example, a reference with four times the
shot noise adds 5.4 pA, and the tt figure becomes 9.1 pA.

The sense cell holds s with a regulated cascode whose booster is a local
loop of its own. The stability row takes the least of three margins: the
filter loop (54.6, 55.0 and 54.3 deg at tt, ss_cold and ff_hot), RGM a
closed on itself (84.4, 85.0 and 84.1 deg) and the booster at rest (68.8,
70.5 and 67.2 deg). With the cascode at the trough of a +1 dB peak, I_S
less 2.24 nA, the booster keeps 48.3, 47.5 and 50.2 deg (row
booster_trough). The impedance into the sense cell is 1.18, 1.39 and 1.02%
of C2's reactance at f0, and 2.09, 2.49 and 1.76% of the same at 2 f0
(rows sense_impedance and sense_impedance_2f0). From the supply ramp the
booster brings s within 2 mV of its final level after 3.2, 12.2 and 2.6 ms,
at 0.32, 0.37 and 0.27 V (``startup``, all from the run above).

Model
-----

``model/biquad.py`` builds I_BP/I_in from block figures that ``benches/model.py``
and ``benches/trim_model.py`` measure at the row's own corner, on the same
extracted netlists. The blocks are biased from one trim cell and held at the
operating point that the loop sets, and vref is a node of its own, because
it carries about 1% of the signal. The model's f0 is the peak-gain
frequency, as in the benches.

.. list-table:: Model against transistors at the searched code, at each corner's own supply and temperature (same run)
   :header-rows: 1

   * - Corner
     - Code
     - f0 transistors
     - f0 model
     - Q model
     - Gain model
     - Noise model (bench)
   * - tt
     - 18
     - 75.38 Hz
     - 75.34 Hz
     - 0.931
     - -0.13 dB
     - 7.88 pA (7.84)
   * - ss_cold
     - 25
     - 71.60 Hz
     - 71.59 Hz
     - 0.923
     - -0.15 dB
     - 7.34 pA (7.31)
   * - ff_hot
     - 11
     - 80.84 Hz
     - 80.88 Hz
     - 0.940
     - -0.12 dB
     - 8.75 pA (8.64)

Over all 32 codes at 27 C and 1.1 V the model's f0 (bench ``trim_model`` of
the same run) lies within -0.09 to +0.05% of the transistors' (the 32-code
sweep of row trim_reach, same run). The model is small-signal, like the
specification's f0. Its gain and Q over temperature at the searched code
come out at -0.25 to -0.12 dB and 0.920 to 0.940 (model bench at 0, 27 and
70 C, each corner's supply), against -0.24 to -0.10 dB and 0.919 to 0.939
from the drift bench on transistors. The model's noise splits the same way
as the transistors': the sense cell, its sink, the reference diode and the
reference at bp, and every other block through the loop's shape.

The phase lag outside the loop (input node, CDU n path and the sense cell)
is 2.02 to 2.16 clocks of 32.768 kHz at the tone over the three corners.
The loop's own excess phase puts the peak-gain frequency above the
frequency of zero loop phase, so a filter whose f0 is exactly 75 Hz shows
3.72 to 4.30 clocks of lag at the tone (4.01 at tt, bench ``trim_model``).
The trim controller subtracts the tt figure to the nearest quarter clock,
4.00 clocks an edge (``LAG_QUARTERS = 16``).

Trim procedure
--------------

The code is set once in production test, at 27 C and 1.1 V:

#. Apply a 75 Hz current tone of 0.5 nA peak to ``iin``, from a source
   with no more than 5 pF at ``iin``, as in the benches. More capacitance
   there adds lag, and the search then ends on a higher code. A full-scale
   tone of 2 nA swings the output by half its DC, and the fundamental then
   lags about 2 clocks less than the small-signal filter whose f0 the
   specification sets, which ends the search a code low.
#. Square the tone with one comparator, and the current that ``bp`` sinks
   above its DC with another. The second compares the voltage on the load
   with its mean over the last tone period, inverted, so that its output is
   1 while more current is sunk. The mean follows bp's DC within one
   period. Both comparators belong to the test set-up.
#. Clock the trim controller at 32.768 kHz and pulse ``start``.
#. The controller sets each bit in turn, MSB first, waits 1536 clocks
   (46.9 ms, about 12 time constants of the filter) and then counts the lag
   of ``sign`` against ``tone`` over two tone periods, at both edges, which
   cancels the comparator's offset. It keeps the bit unless the output, less
   the nominal 4 clocks that a filter at 75 Hz shows, leads by more than one
   clock (half a code step), so the search ends on the nearest code.
#. ``done`` rises after about 398 ms (the controller's bench in Icarus). With too few edges of tone or sign in
   a 2048-clock window, ``error`` rises instead and the code returns to 16.

.. list-table:: Trim controller ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 32.768 kHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a search, or restarts one
   * - tone
     - in
     - the tone, squared
   * - sign
     - in
     - the current that bp sinks above I_S, squared
   * - code[4:0]
     - out
     - trial code, then the result
   * - done
     - out
     - the search has ended
   * - error
     - out
     - too few edges in a window; the code is 16

The controller (``rtl/trim_sar.sv``) goes through the stock OpenROAD flow on
sky130hd in 100 x 100 um with 564 cells besides fill and taps, 92 of them
flip-flops, 64% of the core (the run named above). The hd
Liberty has no view below 1.28 V, so the flow times it at ss, 1.28 V, -40 C
and at ff, 1.95 V, -40 C, with a 5% derate. The logic will run from the
macro's 1.0 to 1.2 V, below that range, where no timing has been run. The
setup slack at 1.28 V is some 24 us of the 30.5 us period.

The search was run on transistors by ``make trim-transistors`` at commit
f6f7b6e (the circuit of the run above): the controller's RTL in Icarus
through ngspice's d_cosim, against the whole extracted filter, with both
comparators as ideal bench elements, at 27 C and 1.1 V at each process
corner. The three corners ran side by side in about ten minutes. The code
nearest 75 Hz comes from the AC search on the same netlist.

.. list-table:: Production trim on transistors
   :header-rows: 1

   * - Process
     - Code found
     - f0 there
     - Error
     - Nearest code
     - f0 there
     - done at
     - error
   * - tt
     - 17
     - 74.36 Hz
     - 0.85%
     - 18
     - 75.39 Hz
     - 450 ms
     - 0
   * - ss
     - 25
     - 74.94 Hz
     - 0.09%
     - 25
     - 74.94 Hz
     - 450 ms
     - 0
   * - ff
     - 11
     - 74.56 Hz
     - 0.59%
     - 11
     - 74.56 Hz
     - 450 ms
     - 0

At tt the search ended one code below the nearest, where code 18 is 0.51%
above 75 Hz and code 17 0.85% below it, both well inside the 3% that the
trim rows allow. The transient reads the lag of each edge against the AC
phase with a spread of a clock or so at a 0.5 nA tone, a difference that
is not explained, so a code within about half a step of the boundary can
fall either way. The search on the model (row trim_select) selected codes
18, 25 and 12, within 0.91% of 75 Hz. ``done`` came at 450 ms in the bench
because the start pulse is at 50 ms, so the search itself took 400 ms.

Curves
------

.. image:: datasheet_curves.png

.. image:: layout.png

.. image:: trim_sar_layout.png
