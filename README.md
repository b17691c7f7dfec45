# Mbarel

Mbarel is an output-capacitorless low-dropout regulator on IHP SG13G2. It supplies 1.2 V at 50 uA to 5 mA to the synthesizer domain of a burst-mode radio, from a 1.6 V to 3.0 V input, with 100 pF of on-chip output capacitance, and wakes quickly between bursts. A folded-cascode error amplifier drives a common-source PMOS pass device, with Miller compensation from the pass gate to the output. A nonlinear gate-current correction circuit (NLC) stays idle while the loop is linear and sinks or sources a large current at the pass gate once a fast load step overloads the loop. Every device is an sg13_hv transistor or a kit passive.

```
            VIN ─────┬──────────────┬──────────────┬──────────────┐
                     │              │              │              │ source, bulk
  EN ──────────► bias_bm            ea_fc          nlc        pass_pmos
                 ENB ─────────┬───► ENB            ENB ◄──┐       │
                              └───────────────────────────┘       │
                 IB_EA ───────────► IB             IB ◄─────┐     │
                 IB_NLC ────────────────────────────────────┘     │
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
| EN | enable, VIN-level CMOS input, high to run, held low while VIN ramps up |
| VREF | 0.6 V reference |
| VOUT | regulated output, 1.2 V |
| VSNS | sense input of the divider, joined to VOUT at the load |

## Results

The table below gives, for every row, the worst figure over the typical, slow and fast corners and the mismatch samples, with the corner or sample where it occurs, in signoff's own words. It is written by `tools/results_table.py` from `build/signoff/mbarel/report.json` of `signoff run signoff/mbarel.toml`, the run that CI makes, here the run of `.ci/run` on a clean clone at commit 29590d4. In that run the error amplifier and the correction circuit are simulated from their extracted layouts (wiring capacitance, no wire resistance), and the bias, divider, pass device and output capacitor from their schematics; signoff's own notes call each row's figure "on the schematic" because the regulator's top level is not drawn.

| Row | Worst figure over the corners and mismatch, with its limit | Result |
|---|---|---|
| vout_typical | 1.19405 V (at least 1.188, at most 1.212) at tt; 2 values from 1.1941 to 1.1991 | pass |
| vout | 1.19382 V (at least 1.176, at most 1.224) at slow; 6 values from 1.1938 to 1.1994 | pass |
| vout_mismatch | 1 of 20 runs gave no value: at tt sample 12, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.94756e-06, timestep = 2.5e-20: trouble with node "vin", tran simulation(s) aborted and 1 more; see build/signoff/mbarel/spec/regulate/tt_sample_12/run.log | error |
| undershoot | 125.1 mV (at most 150) at tt; 3 values from 120.3 to 125.1 | pass |
| overshoot | 101.9 mV (at most 150) at fast; 3 values from 93.92 to 101.9 | pass |
| settle_after_rise | 0.2241 us (at most 2) at slow; 3 values from 0.2171 to 0.2241 | pass |
| settle_after_fall | 1.344 us (at most 2) at slow; 3 values from 0.7316 to 1.344 | pass |
| undershoot_mismatch | 133.2 mV (at most 150) at tt sample 3; 20 values from 113.1 to 133.2 | pass |
| overshoot_mismatch | 104.8 mV (at most 150) at tt sample 2; 20 values from 88.14 to 104.8 | pass |
| phase_margin | 60.01 deg (at least 45) at fast iload=5e-05; 9 values from 60.01 to 81 | pass |
| startup_time | 3.546 us (at most 5) at slow iload=0.005; 6 values from 1.009 to 3.546 | pass |
| startup_peak | 1.236 V (at most 1.32) at fast iload=5e-05; 6 values from 1.194 to 1.236 | pass |
| bias_startup | 0.847153 uA (at least 0.5) at slow; 3 values from 0.84715 to 1.2552 | pass |
| iq | 48.1679 uA (at most 80) at tt | pass |
| iq_mismatch | 48.5041 uA (at most 80) at tt sample 4; 10 values from 43.621 to 48.504 | pass |
| disabled_current | 1 of 1 runs gave no value: at fast, ngspice: doAnalyses: TRAN:  Timestep too small; time = 9.82387e-07, timestep = 2.5e-20: trouble with node "vin", tran simulation(s) aborted and 1 more; see build/signoff/mbarel/spec/disabled/fast/run.log | error |
| psr_100k | 32.0861 dB (at least 30) at slow; 3 values from 32.086 to 32.827 | pass |
| model_agreement | 0.2295 % (at most 20) at tt | pass |
| startup_charged_time | 3.18 us (at most 5) at slow vpre=0.6; 6 values from 0.7623 to 3.18 | pass |
| startup_charged_peak | 1.215 V (at most 1.32) at fast vpre=1.1; 6 values from 1.199 to 1.215 | pass |
| startup_step_undershoot | 138.114 mV (at most 150) at slow; 3 values from 76.915 to 138.11 | pass |
| nlc_band_low | -27.5942 mV (at least -40, at most -20) at fast; 3 values from -31.733 to -27.594 | pass |
| nlc_band_high | 34.3687 mV (at least 20, at most 40) at fast; 3 values from 29.122 to 34.369 | pass |
| nlc_band_low_mismatch | -20.4387 mV (at least -40, at most -20) at fast sample 10; 30 values from -37.841 to -20.439 | pass |
| nlc_band_high_mismatch | 22.5005 mV (at least 20, at most 40) at slow sample 2; 30 values from 22.5 to 37.026 | pass |
| nlc_sink_time | 31.08 ns (at most 20) at fast; 3 values from 30.03 to 31.08, 3 outside | fail |
| nlc_source_time | 32.9 ns (at most 20) at fast; 3 values from 29.82 to 32.9, 3 outside | fail |
| nlc_rest_current | 17.0387 nA (at most 5) at fast; 3 values from 0.060648 to 17.039, 1 outside | fail |
| nlc_rest_current_mismatch | 894.745 nA (at most 5) at tt sample 2; 10 values from 0.024646 to 894.75, 4 outside | fail |
| nlc_rest_vg | 1.61001 nA (at most 5) at fast; 3 values from 0.17653 to 1.61 | pass |
| nlc_rest_vg_mismatch | 3.86176 nA (at most 5) at fast sample 9; 30 values from 0.11591 to 3.8618 | pass |
| phase_margin_mismatch | 66.53 deg (at least 45) at tt iload=5e-05 sample 5; 20 values from 66.53 to 81.11 | pass |
| phase_margin_firing | 11 of 18 runs gave no value: at tt iload=5e-05 nlcofs=-0.025, no line 'pm_deg = number' was printed (only: none); see build/signoff/mbarel/spec/firing/tt_iload_5e-05_nlcofs_-0.025/run.log | fail |
| settle_after_rise_mismatch | 0.2229 us (at most 2) at tt sample 7; 10 values from 0.2154 to 0.2229 | pass |
| settle_after_fall_mismatch | 1.026 us (at most 2) at tt sample 6; 10 values from 0.3848 to 1.026 | pass |
| hold_ripple | 0.06505 mV (at most 2) at fast iload=5e-05; 18 values from 0.001583 to 0.06505 | pass |
| hold_ripple_mismatch | 0.01335 mV (at most 2) at tt iload=0.0002 sample 3; 20 values from 0.001516 to 0.01335 | pass |
| model_undershoot | 132.8 mV (at most 150) at fast; 3 values from 113.8 to 132.8 | pass |
| model_overshoot | 97.33 mV (at most 150) at fast; 3 values from 70.36 to 97.33 | pass |

Simulated from the schematic: bias_bm, pass_pmos, fb_div; every other block from its extracted layout.

Simulated from the schematic: bias_bm, pass_pmos, fb_div; every other block from its extracted layout.

The rows `model_undershoot` and `model_overshoot` are figures of the Verilog-A model, fitted at each corner by the bench `model`, and `model_agreement` compares the model's undershoot with the extracted transistors' at tt (`doc/model.rst`). The rows marked fail are on the list of open items, `signoff/pending`, with their reasons. The undershoot also misses the 90 mV stretch row (printed, not gated): 125.1 mV at tt, extracted, in the run of the table. On the schematics alone, in `signoff run signoff/mbarel.toml` at commit bcab2f8 before the layouts were taken in, the undershoot was 104.3 to 108.9 mV over the corners; the drawn wiring adds about 16 mV (`doc/nlc.rst`).

The drawn blocks pass their own configurations alone (DRC, LVS, extraction and one row each on their block bench): `signoff run signoff/ea_fc.toml` gives the extracted amplifier a phase margin of 73.0, 73.4 and 73.9 degrees at 5 mA at tt, slow and fast against 60 degrees, and `signoff run signoff/nlc.toml` gives the extracted correction circuit's sink band edge as -34.6, -33.8 and -31.5 mV at tt, slow and fast against its row of -40 to -20 mV. Both end in SIGNOFF PASS.

## Status

Every block is at transistor level, with junction areas, and every row of the specification has a bench. The error amplifier and the correction circuit are drawn (`layout/ea_fc.py`, `layout/nlc.py`), pass DRC and LVS in their own configurations, and every regulator bench simulates their extracted netlists; the bias, divider, pass device and output capacitor are simulated from their schematics and are not drawn. Every node of a disabled block is held at a rail by a device, and the sign-off options carry no shunt resistance. The correction circuit sums a level current and a rate current (a 1 pF sense capacitor on VSNS) against a threshold that is a fraction of its pair's tail, so it needs no weakened outputs.

The figures in this paragraph come from the `signoff run signoff/mbarel.toml` in the run of `.ci/run` on a clean clone at commit 29590d4, with the two drawn blocks extracted. The correction circuit now balances its own pair with a slow servo (a trim pair on the pair's loads, 7.7 to 10.1 mV of VOUT of range, about 45 to 60 us), and a comparator of its own arms it on the way up, so a load step at the moment the output first comes within 2 percent after enable meets both branches live (own row `startup_step_undershoot`). The rows still open are the time to 100 uA (30 to 33 ns against 20 ns), the rest current with VFB held 10 mV beside the servo's settled point (the in-regulator rows `nlc_rest_vg` and `nlc_rest_vg_mismatch` are met), `phase_margin_firing`, and two runs that stopped on a timestep (`vout_mismatch` in one sample, `disabled_current` at fast); `doc/nlc.rst`, `doc/failures.rst` and `signoff/pending` give the figures and the attempts. The onset of the branches (held output gates, a faster sense node) is not built: five attempts on the schematic are recorded in `doc/failures.rst`.

The Verilog-A loop model (`model/mbarel.va`, `doc/model.rst`) is compiled by OpenVAF and fitted at each corner by the bench `model` to the block benches on the extracted blocks. Each correction branch keeps its output gate as a node, charged by its gain stage against the bleed and read through the output device's law, with every parameter from `nlc_block` and `nlc_gate`, and the amplifier has a slew law fitted to a step of `ea_fc_block`. In the run of the table above (`.ci/run` at commit 29590d4) the model undershoots by 124.8 mV at tt against the transistors' 125.1 mV (0.23 percent, against the specification's 20 percent), by 113.8 against 120.3 mV at slow (5.4 percent) and by 132.8 against 122.0 mV at fast (8.9 percent). A burst of load steps on the model is recorded by `make burst` in `doc/burst.rst`, and the datasheet is `doc/datasheet.rst`.

Three planted faults run in CI (`tests/faults/`): a sink threshold drawn 2 um too wide in the correction circuit, caught by `nlc_band_low`; the sink's sense capacitor drawn at a quarter of its area, caught by the model's own undershoot row (`doc/model.rst`); and the error amplifier's sink row drawn without substrate ties, caught by the layout script's own LU.b measurement. The crossings of the specification's ranges were run once outside CI with the extracted blocks (`make crossings`, `doc/crossings.rst`): load_step and hold meet their rows at every crossing (the undershoot at ss, 85 C and 1.6 V by 1.0 mV), startup at every crossing but ss, -20 C and 3.0 V, where the run at 5 mA stopped on a timestep, and the band edges and rest current miss at three of them, and at ss, 85 C and 1.6 V a step at the moment the output first comes within 2 percent after enable undershoots by 162.0 mV against 150 mV (`signoff/pending`).

## Use

You need the following:

- ngspice and OpenVAF
- the IHP SG13G2 PDK under `PDK_ROOT`
- KLayout, whose `klayout` command draws the layouts (`make layout`), and a Python with KLayout's `klayout` module, named by `PYTHON_EXE` (default `python3`), for `make layout-image`
- Python 3 (`PYTHON`, default `python3`) with NumPy and pytest, and with matplotlib for `make plots` and `make burst`
- `signoff`, the sign-off command that this project is judged by

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

```
make sim     # layout and model if missing, then eight regulator benches at tt, one table of figures with their units; fails if a bench prints no figure
make test    # measurement tests, junction-area check of the cells, signoff run on each configuration, open items
make layout  # the drawn error amplifier and correction circuit, build/gds/ea_fc.gds and build/gds/nlc.gds
make crossings  # block and regulator benches at the crossings of the ranges, outside CI; writes doc/crossings.rst
make model   # the Verilog-A loop model, build/model/mbarel.osdi
make burst   # a 1.2 ms burst of load steps on the model fitted at tt, outside CI; writes doc/burst.rst
make overload  # VOUT pulled to 1.0 V for 100 us at 5 mA, then released, at tt and slow, outside CI (runs/overload.toml)
make plots   # the datasheet's curves and results table from the records of build/signoff/mbarel
```

`make layout-image` redraws `doc/ea_fc_layout.png` and `doc/nlc_layout.png` from the GDS. `signoff run signoff/ea_fc.toml` and `signoff run signoff/nlc.toml` check each drawn block alone (DRC, LVS, extraction and its block bench).

`make blocks CORNER=slow` runs the block benches (`ea_fc_block`, `nlc_block`, `bias_bm_block`) at one corner. `signoff sim signoff/mbarel.toml BENCH --corner tt` runs one bench at one corner. The bench `model` fits the loop model to the block benches at its corner (`pass_pmos_block`, `fb_div_block`, `capacitors`, `nlc_block`, `nlc_load`, `nlc_gate`, `ea_fc_block`), each of which you can also run alone, steps model and transistors, and leaves the fitted parameters in its run folder (`params.spice`); `doc/model.rst` describes it.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top level `mbarel`; the junction areas (`as`, `ad`, `ps`, `pd`) on each MOSFET line are generated by `tools/junctions.py` |
| `benches/` | ngspice testbenches, and the waveform measurements in `measure.py` |
| `layout/` | `ea_fc.py` and `nlc.py` (the klayout.db scripts that draw the error amplifier and the correction circuit), `drawing.py` (the rows, spines and measured rules that both share) and `image.py` (their datasheet pictures) |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `runs/`, `crossings/` | configurations of runs outside CI: the overload and its release, and the crossings of the specification's ranges |
| `tests/` | tests of the measurements, of the model's fits and of the results table, with their cases in `tests/cases/`, a test that the firing deck's copy of the regulator follows `cells/mbarel.spice`, and the planted faults in `tests/faults/` |
| `model/` | the Verilog-A loop model (`mbarel.va`), its wiring as the regulator (`mbarel_model.spice`), the fits of its parameters (`fit.py`) and the burst record (`burst.py`) |
| `tools/` | `junctions.py` (fills and checks junction areas), `sim_table.py` (the table of `make sim`), `results_table.py` (the results table of this file and of the datasheet), `crossings.py` (the runs of `make crossings` and `doc/crossings.rst`), `plots.py` (the datasheet's curves) |
| `doc/` | the datasheet (`datasheet.rst`, with its generated table and curves), block notes (`bias_bm`, `ea_fc`, `nlc`, `pass_pmos`), the loop model (`model.rst`), the burst record (`burst.rst`, generated), the design review (`design_review.rst`), the design failures met so far (`failures.rst`), the runs at the crossings of the ranges (`crossings.rst`, generated) and the pictures of the drawn blocks |
