# Rowan-Biquad

Rowan-Biquad is a hard analog macro for a wearable ECG chip: a current-mode
band-pass filter for the QRS band, centred at 75 Hz with Q = 0.94 and 0 dB
at f0. It runs from the chip's 1.0 to 1.2 V logic supply over 0 to 70 C on
SKY130, and draws 87 nW at 1.1 V and mid code and 113 nW at the top code
and 1.2 V (power bench, extracted, run below). The filter is one current
differencing transconductance amplifier (CDTA) and two resistor-emulating transconductors
(RGM) closing a two-integrator loop, and a 5-bit trim mirror sets f0 from a
5 nA PTAT reference. Every signal-path PMOS is a dynamic-threshold device
(pfet_01v8 with its well tied to its gate) at L = 0.2 um, which lets the
pairs work in weak inversion at this supply.

```
           ┌─────┐  z    ┌─────┐  x            ┌───────┐
 iin ─► n ─┤     ├───┬───┤ OTA ├───┬───────────┤ RGM b ├─ on ─┐
           │ CDU │   │   └─────┘   │           └───┬───┘      │
     ┌► p ─┤     │   C1            C2              │ reads s  │
     │     └─────┘   │             ├── s ──────────┘          │
     │              VSS        ┌───┴───┐                      │
     │                         │ sense ├─► bp (I_S + i_BP)    │
     │   RGM a: in = on = z    └───┬───┘                      │
     │                             I_S: trim leg ib_s         │
     └────────────────────────────────────────────────────────┘
 iref ─► trim (b4..b0) ─► ib_ota, ib_ra, ib_rb, ib_cdu; ib_s untrimmed
```

The input enters at n and reaches z through one lvt copy (alpha_n = 1).
RGM b's on output feeds p, whose path to z runs through a cascoded DTMOS
mirror, the sign flip of the loop. RGM a is closed on z as a resistor. The
output is the current of C2: C2 sits between x and the sense node s, and
the `sense` cell holds s with a regulated cascode and passes that current to
bp. bp sinks the cell's DC, I_S from an untrimmed leg of the trim cell's
reference mirror, and the signal, from a diode-connected PMOS mirror input
at VDD. RGM b reads x against s, so what s does stays out of the loop. With
beta the p path's gain,

I_BP/I_in = alpha_n (gm/gmR_a) (s B)/(s^2 + s B + w0^2),
w0^2 = beta gm gmR_b/(C1 C2), B = gmR_a/C1,

so the gain at f0 rests on alpha_n, a long lvt mirror ratio, and on the
OTA's gm over RGM a's gmR, two copies of one transconductor. The OTA runs at
0.96 times RGM a's current, which takes back what the loop's excess phase
adds to the gain. beta sits in the loop, where the trim takes out its error
with f0. C1 = 80 pF on z and C2 = 98 pF between x and s are MIM unit
arrays. At DC the second integrator holds C2's current at zero, so every
noise current that enters the loop reaches bp with the band-pass shape and
weighs like the input; only the sense cell's sink and the reference chain
that sets it reach bp unshaped. The vertical pnp under every DTMOS source
is in no simulated netlist, because LVS would want a device the layout does
not have. The `dtmos` bench places it beside a copy of each DTMOS device,
and the project's row dtmos_leak bounds it.

## Results

Figures from the whole `make signoff` (every configuration in `signoff/`)
and `make blocks` that `.ci/run` made on a clean clone of commit da23cb1 on
2026-12-26. Every transistor figure is extracted. The six leaf cells (cdu,
ota, rgm, trim, caps, sense) are drawn, and the rows simulate their
extracted netlists with the macro's top level, which is still a schematic,
and the benches around them. Each row is judged at the corners shown; tt is
1.1 V and 27 C, ss_cold is 1.0 V and 0 C, ff_hot is 1.2 V and 70 C. The
search selected codes 18, 25 and 11 on the nominal netlists. "Trimmed"
means that the bench finds the code nearest 75 Hz at 27 C and 1.1 V on its
own netlist, corner and mismatch sample. The datasheet (`doc/datasheet.rst`)
has the same rows with their margins.

| Row | Figure (tt / ss_cold / ff_hot), extracted | Limit | Status |
|---|---|---|---|
| function_tt: gain at 75 Hz from power-up, trimmed (transient) | -0.09 dB (tt only) | +-1 dB | met |
| function_corners: the same at every corner | -0.09 / -0.12 / -0.22 dB | +-1 dB | met |
| trim_reach: best code, f0 error at 27 C, 1.1 V | 0.51 / 0.09 / 0.59 % | 3% | met |
| trim_select: the trim procedure run on the model, f0 error of the selected code on transistors | 0.51 / 0.09 / 0.91 % (model, then extracted) | 3% | met |
| f0_drift: after trim, 0-70 C, 1.0-1.2 V (worst) | 7.1 / 5.0 / 7.8 % | 12% | met |
| q_mismatch: Q, 30 samples a corner | 0.87-1.00 / 0.86-1.00 / 0.88-1.00 | 0.75-1.15 | met |
| gain_mismatch: gain at f0, 30 samples a corner | -0.62..+0.37 / -0.68..+0.39 / -0.58..+0.32 dB | +-1 dB | met |
| supply_tone: output at 75 Hz for 10 mV on VDD | 2.4 / 4.5 / 2.2 pA | 50 pA | met |
| noise: input-referred, 0.5-150 Hz, with the reference's shot noise | 7.84 / 7.31 / 8.64 pA | 10 pA | met |
| noise_stretch | 7.84 / 7.31 / 8.64 pA | 5 pA | missed (stretch, gates nothing) |
| thd: 2 nA peak at 75 Hz | 1.35 / 1.32 / 1.43 % | 2% | met |
| thd_cold (own row): the same at 0 C, 1.0 and 1.2 V | 1.61, 1.57 / 1.32, 1.29 / 2.10, 2.05 % | 2% | missed: THD exceeds 2% at ff and 0 C (pending) |
| power: 1.1 V, 27 C, code 16 | 86.7 / 86.6 / 86.8 nW | 200 nW | met |
| stability: least phase margin of the filter loop, RGM a's own loop and the sense cell's booster, trimmed | 54.6 / 55.0 / 54.3 deg | 45 deg | met |
| startup: supply ramp to settled | 28.0 / 31.6 / 23.7 ms | 50 ms | met |
| model_f0: the model's f0 against the transistors', selected code | 0.057 / 0.010 / 0.043 % (model against extracted) | 3% | met |
| trim_logic_bench: failed checks of the trim controller's bench and reset test | 0 (RTL in Icarus) | 0 | met |
| trim_logic_setup: worst setup slack, slow and fast Liberty, 5% derate | 24,402 ns (routed) | at least 0 | met |
| trim_logic_hold: worst hold slack, the same | 0.133 ns (routed) | at least 0 | met |
| trim_logic_route: router, DRC and antenna violations | 0 (routed) | 0 | met |
| dtmos_leak (own row): 70 C | 1.15 / 1.56 / 1.01 % | 2% | met |
| drift_gain (own row): 0-70 C, 1.0-1.2 V | -0.16..-0.11 / -0.24..-0.14 / -0.12..-0.10 dB | +-1 dB | met |
| drift_q (own row): 0-70 C, 1.0-1.2 V | 0.927-0.932 / 0.919-0.926 / 0.933-0.939 | 0.75-1.15 | met |
| trim_mismatch (own row): selected code's f0 error, 30 samples | 0.72 / 0.61 / 0.74 % (worst) | 3% | met |
| output_conductance (own row): g_z + g_x over gmR, 0, 27 and 70 C | 1.46 / 2.21 / 1.20 % (worst) | 3% | met |
| gm_slope_ota (own row): least d ln gm/d ln I | 0.990 / 0.989 / 0.987 | at least 0.95 | met |
| gm_slope_rgm (own row) | 0.990 / 0.989 / 0.987 | at least 0.95 | met |
| booster_trough (own row): the sense cell's booster loop with the cascode at the trough of a +1 dB peak | 48.3 / 47.5 / 50.2 deg | at least 45 deg | met |
| sense_impedance (own row): Z_s over 1/(w0 C2) at f0 | 1.18 / 1.39 / 1.02 % | 2% | met |
| sense_impedance_2f0 (own row): the same at 2 f0 | 2.09 / 2.49 / 1.76 % | 3% | met |
| sink_floor (own row): I_S at 0 C | 2.99 / 3.10 / 2.88 nA | at least 2.7 nA | met |

The stability row takes the least of three margins. The filter loop has the
figures above, RGM a's own loop (in = on = z) 84.4, 85.0 and 84.1 deg and
the sense cell's booster 68.8, 70.5 and 67.2 deg at rest. The power at code
31 and 1.2 V, above any code that a corner or mismatch sample selected, is
113.2, 113.0 and 113.3 nW at 27 C (power bench, p_top_nw). f0 rises 0.48 to
0.54% from 1.0 to 1.2 V at 27 C, because the trim outputs sit under lvt
cascodes, and 9.5 to 14.6% from 0 to 70 C at 1.0 V (drift bench). The PTAT
bias takes U_T out of every gm, but each transconductance still gains over
its tail current across the range, and the bias mirrors add some more
(design notes). The gm_slope rows keep 3.9% of their limit because their
ideal is 1 and their limit 0.95; both figures lie within 1.3% of ideal. The
booster_trough and sink_floor rows keep 5.5% and 6.6%, because the sink's
current sets both the trough margin and the noise (design notes).

THD is largest where the trimmed currents are smallest against the fixed
2 nA input: at 0 C, where the PTAT bias is least, and on a die with low
capacitance, which selects a low code. The thd row's own corners do not
hold that case, so the row thd_cold repeats the thd bench at 0 C and both
ends of the supply at every process corner; at ff it is over 2%. `make
crossings` runs thd at the crossings as well; on commit da23cb1 it read
2.40% at ss_lowcap, ss transistors with low capacitance at 0 C (extracted,
design notes).

The noise row is met at every corner with at least 4% under 9 pA. The
bench's reference carries its own shot noise (2qI of the PTAT 5 nA). At
ff_hot, the worst corner, the sense sink's 56 units give 5.65 pA, the trim
cell's reference diode 5.07 pA and the reference 2.98 pA, all of which reach
bp unshaped; the CDU gives 1.95, the OTA 1.43, RGM b 1.05, RGM a 1.02 and
the sense cell itself 0.23 pA (`noise_split` in `make blocks` of the same
run, extracted). Rows that are not met and planted faults that are not
caught are listed in `signoff/pending`, which CI prints. Of the
specification's rows only THD is on it, as row thd_cold at ff. Two devices
sit below their saturation floor at a judged corner and are listed with
their effect: RGM b's on-copy cascode into p at ff_hot, whose leg loses
0.27% of its current there (`on_loss`), and the trim cascodes at ss_cold.
The three fault misses are patches of the schematics of cells that are
simulated from their layouts, kept as listed misses. Five planted faults are
caught: rb_bias_from_ra (RGM b biased from RGM a's trim output, caught by
model_f0) and c2_plate_on_vss (C2's s plate on VSS, caught by function_tt)
on the macro's top level, ota_xp_copy_short and cdu_n_copy_short
(layout-script slips of a mirror length, caught by function_tt),
sar_keep_wrong_sign (the trim controller's decision turned round, caught by
trim_logic_bench) and, in the CDU's own configuration, cdu_layout_copy_drain
(caught by LVS).

Each drawn cell has its own configuration, DRC-clean in Magic and KLayout
and LVS-matched, with one row on the block alone (same run, extracted):

| Cell | Row | tt / ss_cold / ff_hot | Limit | Area |
|---|---|---|---|---|
| cdu | alpha_n, z over n at 75 Hz | 0.998 / 0.998 / 0.997 | 0.97-1.03 | 13,060 um^2 |
| ota | gm, z to xp at code 13 | 38.6 / 37.8 / 40.2 nS | 34.6-42.4 nS | 32,698 um^2 |
| rgm | gm, in to on at code 13 | 40.1 / 39.2 / 41.7 nS | 36.1-44.1 nS | 32,698 um^2 |
| trim | step_error, worst step against the mean step | 1.1 / 0.9 / 9.0 % of an LSB | 50% | 68,564 um^2 |
| caps | ratio C1/C2 | 0.8168 / 0.8166 / 0.8171 | 0.8067-0.8230 | 166,130 um^2 |
| sense | zs, Z_s over 1/(w0 C2) at f0, cell alone | 1.11 / 1.28 / 0.99 % | 2% | 1,387 um^2 |

![drawn cells](doc/layout.png)

## Model and trim

`model/biquad.py` builds I_BP/I_in from block figures: alpha_n and alpha_p of
the CDU, the OTA's gm, gmR of RGM a as a resistor and of RGM b, C1 and C2,
the conductances on z and x, the sense cell's transfer from s to bp, and
what each block pushes into vref and takes from it. `benches/model.py`
measures them at the row's corner on the extracted cells, biased from one
trim cell at the operating point that the loop sets, and compares the
model's f0 (the peak-gain frequency) with the transistor filter's at the
searched code. It also splits the input noise by block, with the sense
cell, its sink and the reference chain at bp and the rest shaped by the
loop, and prints f0, Q, gain and the block figures (gm, both gmR, C1, C2)
at 0, 27 and 70 C.

In production test a 0.5 nA, 75 Hz tone drives iin, two comparators in the
tester square the tone and the current that bp sinks, and the trim controller
(`rtl/trim_sar.sv`, 32.768 kHz) searches the code MSB first from the sign of
the phase, with a settling wait per trial and a nominal lag of 4 clocks
taken off. The search takes about 398 ms (the controller's bench in Icarus). `benches/trim_model.py`
runs the same search on the model in CI (row trim_select), and
`make trim-transistors` runs the controller itself against the transistor
filter. The datasheet (`doc/datasheet.rst`) gives the procedure, its timing
and both sets of results.

## Ports

| pin | function |
|---|---|
| VDD, VSS | 1.0 to 1.2 V supply |
| iin | input current into n, the drain of a self-cascoded lvt diode (0.19 to 0.30 V over the corners, as its twin p reads in the headroom bench of `make blocks` in the run above, extracted) |
| bp | band-pass output, sinks I_S + i_BP from a current-mirror input at VDD, with I_S the sense cell's sink (3.3 nA at 27 C, PTAT, untrimmed); the benches' load, a diode-connected pfet_01v8 of W/L 40/0.2 um, drops 0.22 to 0.49 V (same headroom bench), and the gain at f0 holds within 0.1 dB down to bp = 0.18 V at every corner (compliance bench, `make blocks` of the run above); THD needs a mirror input that drops no more than that load at the same corner, as it exceeds 2% at every corner with bp near the compliance level (datasheet, Pins) |
| iref | 5 nA PTAT reference current into the macro |
| b0..b4 | trim code, CMOS levels (1 = VDD); the search selects code 18 at tt |

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Python 3
with numpy, Icarus Verilog, Verilator, the stock OpenROAD flow (ORFS) under
`$FLOW_HOME`, and the `signoff` command on the PATH. `signoff` is the project's sign-off tool: only
a last line of `SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means that every
failure is on the pending list.

On a fresh machine (as root) the main job is

    make run

which installs what it needs, types out the generated cells, runs the
trimmed filter at the typical corner, prints f0, Q, gain and power, and
writes `doc/response.png`. The tests are

    make test

the sign-off of every configuration is `make signoff`, which first runs
`make layout` (each Magic script in `layout/` writes its cell's GDS to
`build/layout/`), then runs the drawn cells' configurations beside the
macro's and prints their logs once the macro's ends. `make blocks` prints
the block figures at the three corners in one `signoff sim` call, which
extracts the drawn cells once and runs the benches side by side
(`BLOCK_JOBS`, 8 by default). CI (`.ci/run`) runs `make test`, `make
signoff` and `make blocks`, then prints `signoff/pending`; on a clean clone
of commit da23cb1 with an empty HOME it took 20 minutes on 8 cores.
`make sar` runs the trim controller's bench and reset test in Icarus
(`benches/sar_tb.sh`, the row trim_logic_bench), and `make test` lints the
controller with Verilator. `make flow` runs the controller through the stock
flow on sky130hd (`flow/sar_flow.sh`, the rows trim_logic_setup, _hold and
_route). `make datasheet` runs the curve bench at the three corners, outside
CI, and draws `doc/datasheet_curves.png`.
`make crossings` runs the shortest benches and thd at the specification's
crossings from `crossings/rowan_biquad.toml`, outside CI; its last results
are in the design notes. `make trim-transistors` compiles the trim logic for Icarus and
runs its search in ngspice against the extracted filter at tt, ss_cold and
ff_hot, at 27 C and 1.1 V, from `trim/rowan_biquad.toml`, also outside CI.
Each corner takes about ten minutes, and the datasheet has the results.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `trim.spice` and `caps.spice` are generated by `scripts/gen_cells.py` |
| `scripts/` | cell and fault-patch generators, the dtmos bench's device sync, the main job, the layout plots, the datasheet's curves and row table |
| `benches/` | ngspice benches; `fixture.sp` (input shunt, reference with its shot noise, code pins, macro and load) is included by every whole-filter bench, and `trim_search.sp`, `trim_code.sp`, `code_pins.sp`, `peak.sp`, `tone.sp`, `noise_band.sp`, `settle.sp`, `tian.sp` and `sense_impedance.sp` are sourced by them; the command benches `model.py`, `trim_model.py` and `noise_split.py` (the input noise by block and device) run the model's decks |
| `layout/` | Magic scripts of the drawn cells; `layout/core/` holds the transconductor core that the OTA and RGM scripts draw with their own sizes, and the box and paint helpers |
| `signoff/` | the locked limits, the macro's configuration, one configuration a drawn cell, and the pending list |
| `crossings/` | the macro's configuration with the crossings as corners, for `make crossings` |
| `model/` | the Python model: `biquad.py` (transfer function, noise and trim search from block figures) and `spice.py` (the block and whole-filter decks it takes them from), run by the command benches `benches/model.py` and `benches/trim_model.py` |
| `flow/` | the stock-flow settings, constraints and script of the trim controller |
| `datasheet/` | the macro's configuration with the curve bench, for `make datasheet` |
| `rtl/` | the trim controller `trim_sar.sv`, and in `rtl/tb/` its bench against a phase model of the filter and its reset test |
| `trim/` | the macro's configuration with the production trim run, for `make trim-transistors` |
| `tests/` | known-answer tests of the sourced measurement scripts, checks of the fixture, of the dtmos bench's device copies, of the stability bench's copy of the macro and of the noise split's grouping of the trim cell's devices, planted faults (generated by `scripts/make_fault_patches.py`, except the hand-written `cdu_layout_copy_drain.patch` in the layout and `sar_keep_wrong_sign.patch` in the trim controller) |
| `doc/` | the datasheet, design review table, design notes, response, curve and layout plots |
