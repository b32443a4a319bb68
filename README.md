# Rowan-Biquad

Rowan-Biquad is a hard analog macro for a wearable ECG chip: a current-mode
band-pass filter for the QRS band, centred at 75 Hz with Q = 0.94 and 0 dB
at f0. It runs from the chip's 1.0 to 1.2 V logic supply over 0 to 70 C and
draws under 100 nW on SKY130. The filter is one current differencing
transconductance amplifier (CDTA) and two resistor-emulating transconductors
(RGM) closing a two-integrator loop, and a 5-bit trim mirror sets f0 from a
5 nA PTAT reference. Every signal-path PMOS is a dynamic-threshold device
(pfet_01v8 with its well tied to its gate), which lets the pairs work in weak
inversion at this supply.

```
 iin ─► p ┌─────┐ z ┌─────┐ x           ┌───────┐
          │ CDU ├─┬─┤ OTA ├───┬─────────┤ RGM b ├─► n
  n ─────►└─────┘ │ └─────┘   │         └───────┘
                  C1  RGM a   C2
                  │   (resistor on z, copy ─► bp)
                 VSS
 iref ─► trim (b4..b0) ─► ib_ota, ib_ra, ib_rb, ib_cdu
```

I_BP/I_in = (s B)/(s^2 + s B + w0^2), with w0^2 = 1.19 gm gmR_b/(C1 C2) and
B = gmR_a/C1. The CDU scales its output by 1.19 to make up the conductance
of the DTMOS wells on z and x (see the design notes). C1 = 160 pF and
C2 = 80 pF are MIM unit arrays.

## Results

Figures from `signoff run signoff/rowan_biquad.toml` on the schematic (the
whole run of 2026-12-24 on commit 25ac5a6, 68 s on 8 cores). Each row is
judged at the corners shown; tt is 1.1 V and 27 C, ss_cold is 1.0 V and 0 C,
ff_hot is 1.2 V and 70 C. Over the mismatch samples the search selected codes
14 to 17 at tt, 23 to 27 at ss_cold and 5 to 8 at ff_hot. "Trimmed" means that the
bench finds the code nearest 75 Hz at 27 C and 1.1 V on its own netlist,
corner and mismatch sample.

| Row | Figure (tt / ss_cold / ff_hot) | Limit | Status |
|---|---|---|---|
| function_tt: gain at 75 Hz from power-up, trimmed (transient) | +0.77 dB (tt only) | +-1 dB | met |
| function_corners: the same at every corner | +0.77 / +0.73 / -0.87 dB | +-1 dB | met |
| trim_reach: best code, f0 error at 27 C, 1.1 V | 0.56 / 0.15 / 0.47 % | 3% | met |
| trim_select: procedure on the model | not built | 3% | pending |
| f0_drift: after trim, 0-70 C, 1.0-1.2 V (worst) | 8.7 / 7.8 / 7.8 % | 12% | met |
| q_mismatch: Q, 30 samples a corner | 0.94-1.03 / 0.97-1.07 / 0.76-0.85 | 0.75-1.15 | met |
| gain_mismatch: gain at f0, 30 samples a corner | +0.22..+1.25 / +0.22..+1.35 / -1.31..-0.49 dB | +-1 dB | 25 of 90 outside, pending |
| supply_tone: output at 75 Hz for 10 mV on VDD | 40.6 / 47.1 / 32.7 pA | 50 pA | met |
| noise: input-referred, 0.5-150 Hz | 6.9 / 8.8 / 4.8 pA | 10 pA | met |
| noise_stretch | 6.9 / 8.8 / 4.8 pA | 5 pA | met at ff_hot only (stretch, gates nothing) |
| thd: 2 nA peak at 75 Hz | 1.24 / 0.94 / 1.98 % | 2% | met |
| power: 1.1 V, 27 C, code 16 | 95.3 / 94.2 / 96.5 nW | 200 nW | met |
| stability: loop phase margin, trimmed | 56.4 / 52.9 / 77.6 deg | 45 deg | met |
| startup: supply ramp to settled | 30.8 / 36.3 / 19.6 ms | 50 ms | met |
| model_f0 | not built | 3% | pending |
| trim_logic_bench, _setup, _hold, _route | not built | | pending |
| dtmos_leak (own row): 70 C | 46 / 59 / 37 % | 2% | missed, pending |
| trim_mismatch (own row): selected code's f0 error, 30 samples | 1.08 / 0.92 / 0.80 % (worst) | 3% | met |
| output_conductance (own row): g_z + g_x over gmR | 16.8 / 11.1 / 39.3 % | 3% | missed, pending |
| gm_slope_ota (own row): least d ln gm/d ln I | 0.999 / 0.992 / 1.022 | at least 0.95 | met |
| gm_slope_rgm (own row) | 0.987 / 0.982 / 1.006 | at least 0.95 | met |

Rows that are not met, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

Block figures that no row judges come from `make blocks` (each bench through
`signoff sim` on the schematic, 2026-12-24, commit 25ac5a6). Noise is the
output current density of the block alone, biased as at code 13.

| Block figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| CDU output noise at 1 Hz / 10 Hz (fA/rtHz) | 572 / 237 | 560 / 226 | 567 / 246 |
| OTA output noise at 1 Hz / 10 Hz (fA/rtHz) | 89 / 57 | 90 / 56 | 85 / 56 |
| RGM output noise at 1 Hz / 10 Hz (fA/rtHz) | 121 / 66 | 119 / 62 | 118 / 70 |
| g_z / g_x (nS) | 7.24 / 3.11 | 5.39 / 1.90 | 13.23 / 7.75 |
| RGM a's gm (nS) | 61.5 | 65.8 | 53.3 |

## Ports

| pin | function |
|---|---|
| VDD, VSS | 1.0 to 1.2 V supply |
| iin | input current; the pin sits at vref (about 0.3 V) |
| bp | band-pass output, sources I_OB + i_BP into a current-mirror input |
| iref | 5 nA PTAT reference current into the macro |
| b0..b4 | trim code, CMOS levels (1 = VDD); code 13 is the design centre, and the bench search picks 14 to 17 at tt |

## Running it

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Python 3 and the
`signoff` command on the PATH. `signoff` is the project's sign-off tool: only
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
`build/layout/`), and `make blocks`
prints the block figures at the three corners. CI (`.ci/run`) runs
`make test`, `make signoff` and `make blocks`, then prints `signoff/pending`.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `trim.spice` and `caps.spice` are generated by `scripts/gen_cells.py` |
| `scripts/` | cell and fault-patch generators, the dtmos bench's device sync, the main job, the layout plot |
| `benches/` | ngspice benches; `trim_search.sp`, `trim_code.sp`, `code_pins.sp`, `peak.sp`, `tone.sp`, `noise_band.sp` and `settle.sp` are sourced by the others |
| `layout/` | Magic scripts of the drawn cells |
| `signoff/` | the locked limits, the macro's configuration, one configuration a drawn cell, and the pending list |
| `tests/` | known-answer tests of the sourced measurement scripts, a check of the dtmos bench's device copies, planted faults |
| `doc/` | design review table, design notes, response and layout plots |
