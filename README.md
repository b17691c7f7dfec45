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

RESULTS_TABLE

## Use

You need ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that this project is judged by. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

```
make sim     # every bench at the typical corner, one table of figures
make test    # measurement tests, signoff run on each configuration, open items
```

`make blocks CORNER=slow` runs the block benches (`ea_fc_block`, `nlc_block`, `bias_bm_block`) at one corner. `signoff sim signoff/mbarel.toml BENCH --corner tt` runs one bench at one corner.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top level `mbarel` |
| `benches/` | ngspice testbenches, and the waveform measurements in `measure.py` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurements, with their cases in `tests/cases/` |
| `doc/` | block notes, the design review and the design failures met so far |
