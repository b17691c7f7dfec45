# Mbarel

Mbarel is an output-capacitorless low-dropout regulator on IHP SG13G2. It supplies 1.2 V at 50 uA to 5 mA to the synthesizer domain of a burst-mode radio, from a 1.6 V to 3.0 V input, with 100 pF of on-chip output capacitance, and wakes quickly between bursts. A folded-cascode error amplifier drives a common-source PMOS pass device, with Miller compensation from the pass gate to the output. A nonlinear gate-current correction circuit (NLC) stays idle while the loop is linear and sinks or sources a large current at the pass gate once a fast load step overloads the loop. Every device is an sg13_hv transistor or a kit passive.

```
            VIN ─────┬──────────────┬──────────────┬──────────────┐
                     │              │              │              │ source, bulk
  EN ──────────► bias_bm ── ENB ──► ea_fc ◄─ ENB ─ nlc       pass_pmos
                 IB_EA ───────────► IB             IB ◄── IB_NLC  │
                                    VG ──────────► VG ──────────► gate
  VREF ──────────────────────────► INP   VREF ──► VREF            │ drain
                                    VOUT ◄── Cc ──────────────────┼──────► VOUT ── cout 100 pF
                                    INN ◄── VFB ─► VFB            │          │
                                            ▲                     │        load
                                   fb_div ──┘ ◄── VSNS ◄──────────┴──────────┘ (joined at the load)
```

| Pin | Function |
|---|---|
| VIN | input supply, 1.6 V to 3.0 V |
| VSS | ground |
| EN | enable, VIN-level CMOS input, high to run |
| VREF | 0.6 V reference |
| VOUT | regulated output, 1.2 V |
| VSNS | sense input of the divider, joined to VOUT at the load |

## Results

The table below gives, for every row, the worst figure over the typical, slow and fast corners and the mismatch samples, with the corner or sample where it occurs, in signoff's own words. It is written by `tools/results_table.py` from `build/signoff/mbarel/report.json` of `signoff run signoff/mbarel.toml`, the run that CI makes. Every figure is from the schematic: the error amplifier is drawn and passes its own configuration (`signoff/ea_fc.toml`), but the regulator's benches still simulate its schematic, and no other block is drawn yet.

| Row | Worst figure over the corners and mismatch, with its limit | Result |
|---|---|---|
| vout_typical | 1.19929 V (at least 1.188, at most 1.212) at tt; 2 values from 1.1993 to 1.1993 | pass |
| vout | 1.19929 V (at least 1.176, at most 1.224) at tt; 6 values from 1.1993 to 1.1996 | pass |
| vout_mismatch | 1.19344 V (at least 1.176, at most 1.224) at tt sample 6; 40 values from 1.1934 to 1.2045 | pass |
| undershoot | 108.9 mV (at most 150) at tt; 3 values from 104.3 to 108.9 | pass |
| overshoot | 101.3 mV (at most 150) at fast; 3 values from 80.03 to 101.3 | pass |
| settle_after_rise | 0.2288 us (at most 2) at slow; 3 values from 0.2233 to 0.2288 | pass |
| settle_after_fall | 0.9717 us (at most 2) at slow; 3 values from 0.3847 to 0.9717 | pass |
| undershoot_mismatch | 115.6 mV (at most 150) at tt sample 4; 20 values from 95.84 to 115.6 | pass |
| overshoot_mismatch | 91.48 mV (at most 150) at tt sample 7; 20 values from 62.84 to 91.48 | pass |
| phase_margin | 61.15 deg (at least 45) at fast iload=5e-05; 9 values from 61.15 to 82.56 | pass |
| startup_time | 3.265 us (at most 5) at slow iload=5e-05; 6 values from 0.868 to 3.265 | pass |
| startup_peak | 1.279 V (at most 1.32) at fast iload=5e-05; 6 values from 1.199 to 1.279 | pass |
| bias_startup | 0.8471565 uA (at least 0.5) at slow; 3 values from 0.84716 to 1.2552 | pass |
| iq | 47.2678 uA (at most 80) at tt | pass |
| iq_mismatch | 48.6117 uA (at most 80) at tt sample 5; 10 values from 42.668 to 48.612 | pass |
| disabled_current | 0.0228197 uA (at most 2) at fast | pass |
| psr_100k | 31.8672 dB (at least 30) at slow; 3 values from 31.867 to 32.579 | pass |
| model_agreement | there is no [[bench]] named model yet | fail |
| startup_charged_time | 3.242 us (at most 5) at slow vpre=1.1; 6 values from 0.7358 to 3.242 | pass |
| startup_charged_peak | 1.262 V (at most 1.32) at fast vpre=0.6; 6 values from 1.199 to 1.262 | pass |
| nlc_band_low | -32.6717 mV (at least -40, at most -20) at tt; 3 values from -32.672 to -30.804 | pass |
| nlc_band_high | 37.2574 mV (at least 20, at most 40) at fast; 3 values from 30.052 to 37.257 | pass |
| nlc_band_low_mismatch | -41.902 mV (at least -40, at most -20) at tt sample 9; 10 values from -41.902 to -25.262, 1 outside | fail |
| nlc_band_high_mismatch | 44.0986 mV (at least 20, at most 40) at tt sample 10; 10 values from 29.552 to 44.099, 1 outside | fail |
| nlc_sink_time | 28.26 ns (at most 20) at tt; 3 values from 27.32 to 28.26, 3 outside | fail |
| nlc_source_time | 29.76 ns (at most 20) at fast; 3 values from 26.72 to 29.76, 3 outside | fail |
| nlc_rest_current | 4.15258 nA (at most 5) at fast; 3 values from 0.010933 to 4.1526 | pass |
| nlc_rest_current_mismatch | 213.757 nA (at most 5) at tt sample 5; 10 values from 0.0030476 to 213.76, 2 outside | fail |
| phase_margin_mismatch | 7 of 20 runs gave no value: at tt iload=5e-05 sample 4, the post of bench loop_ac exited with 1: measure: loop gain phase -179.8 deg at the lowest frequency: wrong sign; see build/signoff/mbarel/spec/loop_ac/tt_iload_5e-05_sample_4/post.log | error |
| settle_after_rise_mismatch | 0.2272 us (at most 2) at tt sample 10; 10 values from 0.2194 to 0.2272 | pass |
| settle_after_fall_mismatch | 0.7748 us (at most 2) at tt sample 8; 10 values from 0.3859 to 0.7748 | pass |
| hold_ripple | 0.01024 mV (at most 2) at tt iload=5e-05; 18 values from 6.594e-05 to 0.01024 | pass |
| hold_ripple_mismatch | 0.005483 mV (at most 2) at tt iload=0.0002 sample 5; 20 values from 0.0001105 to 0.005483 | pass |

The rows marked fail are on the list of open items, `signoff/pending`, with their reasons. The undershoot also misses the 90 mV stretch row (printed, not gated).

The drawn error amplifier (`layout/ea_fc.py`, `signoff run signoff/ea_fc.toml`, extracted) gives a phase margin of 73.2, 73.6 and 74.1 degrees at 5 mA at tt, slow and fast in its block bench, against 60 degrees in its own row.

## Status

Every block is at transistor level on the schematic, with junction areas and estimated wire loads, and every row of the specification has a bench. The correction circuit sums a level current and a rate current (a 1 pF sense capacitor on VSNS) against a threshold that is a fraction of its pair's tail, so it needs no weakened outputs: undershoot and overshoot stay at or below about 116 mV over the corners and with mismatch at tt and slow. Its own rows on band edges under mismatch, rest current under mismatch and the time to 100 uA are not all met, and the phase-margin mismatch row cannot be read in 7 of 20 samples, where the open loop has a slow right-half-plane pole that two runs trace to the amplifier's load-adaptive tail; `doc/nlc.rst`, `doc/failures.rst` and `signoff/pending` give the figures. The Verilog-A model, the drawn correction circuit, the extracted netlists in the regulator's benches, the second planted circuit fault (one that moves a figure of the model) and the datasheet are not built yet. Two planted faults run in CI: a sink threshold drawn 2 um too wide in `cells/nlc.spice`, caught by `nlc_band_low`, and the error amplifier's sink row drawn without substrate ties, caught by the layout script's own LU.b measurement (`tests/faults/`). The crossings of the specification's ranges were run once outside CI (`make crossings`, `doc/crossings.rst`).

## Use

You need ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that this project is judged by. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

```
make sim     # every bench at the typical corner, one table of figures
make test    # measurement tests, junction-area check of the cells, signoff run on each configuration, open items
make layout  # the drawn error amplifier, build/gds/ea_fc.gds, and its schematic without wire loads
```

`make layout-image` redraws `doc/ea_fc_layout.png` from the GDS. `signoff run signoff/ea_fc.toml` checks the drawn amplifier alone (DRC, LVS, extraction and its block bench).

`make blocks CORNER=slow` runs the block benches (`ea_fc_block`, `nlc_block`, `bias_bm_block`) at one corner. `signoff sim signoff/mbarel.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top level `mbarel`; the junction areas (`as`, `ad`, `ps`, `pd`) on each MOSFET line are generated by `tools/junctions.py` |
| `benches/` | ngspice testbenches, and the waveform measurements in `measure.py` |
| `layout/` | `ea_fc.py` (the klayout.db script that draws the error amplifier) and `image.py` (its datasheet picture) |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | tests of the measurements, with their cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | `junctions.py` (fills and checks junction areas), `sim_table.py` (the table of `make sim`) |
| `doc/` | block notes (`bias_bm`, `ea_fc`, `nlc`, `pass_pmos`), the design review (`design_review.rst`) and the design failures met so far (`failures.rst`) |
