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

## Results at the typical corner

All figures below are from `signoff run signoff/mbarel.toml` (the run that CI makes) at the typical corner (tt, 1.8 V, 27 C), on the schematic: no block is drawn or extracted yet. The same run holds every row at the slow and fast corners and under mismatch; what it does not meet yet is listed in `signoff/pending`.

| Row | Limit | Figure at tt | Bench |
|---|---|---|---|
| output voltage, 50 uA and 5 mA | 1.188 to 1.212 V | 1.1993 / 1.1994 V | `regulate` |
| undershoot, 50 uA to 5 mA in 200 ns | at most 150 mV (stretch 90) | 141.1 mV | `load_step` |
| overshoot, 5 mA to 50 uA in 200 ns | at most 150 mV | 118.5 mV | `load_step` |
| settling after the rise / the fall | at most 2 us | 0.24 / 0.53 us | `load_step` |
| fall then rise 200 ns apart | (own figures) | 180.8 mV under, 118.3 mV over | `load_step` |
| phase margin at 50 uA / 0.5 mA / 5 mA | at least 45 deg | 69.6 / 82.6 / 71.4 deg | `loop_ac` |
| unity-gain frequency at 50 uA / 0.5 mA / 5 mA | (printed) | 0.60 / 1.22 / 5.24 MHz | `loop_ac` |
| start-up time at 50 uA / 5 mA | at most 5 us | 1.60 / 1.54 us | `startup` |
| start-up peak at 50 uA / 5 mA | at most 1.32 V | 1.215 / 1.199 V | `startup` |
| start from 0.6 V / 1.1 V, time | at most 5 us (own row) | 1.44 / 1.01 us | `startup_charged` |
| start from 0.6 V / 1.1 V, peak | at most 1.32 V (own row) | 1.224 / 1.254 V | `startup_charged` |
| bias current 1 us after enable | at least 0.5 uA | 1.014 uA | `bias_start` |
| quiescent current at 50 uA | at most 80 uA | 56.8 uA | `iq` |
| supply rejection at 100 kHz, 240 Ohm / ideal 5 mA sink | at least 30 dB | 32.4 / 32.4 dB | `psr` |
| disabled current (row at fast: 3.0 V, 85 C) | at most 2 uA | 0.025 uA at fast | `disabled` |
| NLC band edges at VOUT | -40 to -15 mV, 15 to 40 mV (own rows) | -31.7 / +33.9 mV | `nlc_block` |
| model against transistors | at most 20 percent | not built yet | - |

With the correction circuit's two output devices removed from a copy of the cells (a side run of `load_step` at tt, outside CI), the same step gives 425.5 mV of undershoot and 279.8 mV of overshoot, and settles in 0.57 and 1.27 us.

## Status

This is the first circuit: every block at transistor level on the schematic, with junction areas and estimated wire loads, and a bench for every row. It meets every row at the typical corner but the stretch undershoot of 90 mV. At the slow corner the undershoot misses by 6.6 mV, at the fast corner the start-up peaks miss, and under mismatch the correction circuit's band edges spread too far; these and the parts not built yet (the Verilog-A model and its bench, the layouts of `ea_fc` and `nlc`, the planted faults, the crossings run, the datasheet) are in `signoff/pending`. The correction circuit gives up most of its planned strength (a sink peak near 50 uA where hundreds were planned) to stay out of limit cycles at light load; `doc/nlc.rst` and `doc/failures.rst` give the figures and the reasons.

## Use

You need ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that this project is judged by. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

```
make sim     # every bench at the typical corner, one table of figures
make test    # measurement tests, junction-area check of the cells, signoff run on each configuration, open items
```

`make blocks CORNER=slow` runs the block benches (`ea_fc_block`, `nlc_block`, `bias_bm_block`) at one corner. `signoff sim signoff/mbarel.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top level `mbarel`; the junction areas (`as`, `ad`, `ps`, `pd`) on each MOSFET line are generated by `tools/junctions.py` |
| `benches/` | ngspice testbenches, and the waveform measurements in `measure.py` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurements, with their cases in `tests/cases/` |
| `tools/` | `junctions.py` (fills and checks junction areas), `sim_table.py` (the table of `make sim`) |
| `doc/` | block notes (`bias_bm`, `ea_fc`, `nlc`, `pass_pmos`), the design review (`design_review.rst`) and the design failures met so far (`failures.rst`) |
