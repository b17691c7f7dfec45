"""Burst record of load steps on the loop model"""

import argparse
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import model as model_bench  # noqa: E402

LIGHT, HEAVY, EDGE = 50e-6, 5e-3, 200e-9


def load_program(seed, length, mean_interval, shortest):
    """Alternating steps between the load's ends at random intervals, as PWL points"""
    generator = np.random.default_rng(seed)
    points, level, time = [(0.0, LIGHT)], LIGHT, 10e-6
    while time < length:
        other = HEAVY if level == LIGHT else LIGHT
        points += [(time, level), (time + EDGE, other)]
        level = other
        time += EDGE + max(shortest, generator.exponential(mean_interval))
    points.append((length + 5e-6, level))
    return points


def deck(params, points, vdd, ripple, temp, length):
    pwl = " ".join(f"{t:.9g} {i:.6g}" for t, i in points)
    body = [f"VSUP vsup 0 SIN({vdd} {ripple} 100k)", "RSUP vsup vin 1",
            "VREFS refs 0 0.6", "RREF refs vref 10k",
            "X1 vin 0 vref vout vout mbarel_model",
            f"VPROG prog 0 PWL({pwl})", "BLOAD vout 0 I = v(prog)",
            ".nodeset v(vout)=1.2", ".options interp"]
    save = [f"tran 2n {length + 5e-6:.6g} 0 2n", "set wr_singlescale", "set wr_vecnames",
            "wrdata burst.txt v(vout) v(prog) v(vin)"]
    return model_bench.model_deck("Mbarel burst record on the loop model", params, {"temp": temp, "vdd": vdd},
                                  body, save)


def step_table(t, vout, program):
    """Deviation and settling after every edge, until the next edge"""
    edges = measure.find_edges(t, program)
    rows = []
    for k, (start, rising) in enumerate(edges):
        stop = edges[k + 1][0] if k + 1 < len(edges) else float(t[-1])
        if rising:
            deviation = measure.undershoot(t, vout, start, stop)
        else:
            deviation = measure.overshoot(t, vout, start, stop)
        try:
            settle, _ = measure.settle_time(t, vout, start, stop, 0.01)
        except measure.MeasureError:
            settle = None
        rows.append((start, rising, deviation, settle, stop - start))
    return rows


def plot(t, vout, program, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    top.plot(t * 1e6, vout, linewidth=0.5)
    top.set_ylabel("VOUT (V)")
    bottom.plot(t * 1e6, program * 1e3, linewidth=0.5, color="tab:orange")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    top.set_title("Burst record on the loop model (make burst)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="params.spice written by the model bench")
    parser.add_argument("--seed", type=int, default=20261225)
    parser.add_argument("--length", type=float, default=1.2e-3)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--ripple", type=float, default=0.01)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "burst"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args()

    # read the fitted parameters
    with open(options.params) as handle:
        params = dict(line.split()[1].split("=") for line in handle if line.startswith(".param"))
    if not params:
        sys.exit(f"burst: {options.params} holds no parameters")

    # simulate the record
    points = load_program(options.seed, options.length, 8e-6, 0.3e-6)
    print(f"burst: {len(points) // 2} load edges over {options.length * 1e3:g} ms, simulating", flush=True)
    try:
        model_bench.simulate(options.folder, "burst", deck({name: float(value) for name, value in params.items()},
                                                            points, options.vdd, options.ripple, options.temp,
                                                            options.length))
    except model_bench.SimulationError as problem:
        sys.exit(f"burst: {problem}")

    # measure every step
    table = measure.read_table(os.path.join(options.folder, "burst.txt"))
    t, vout, program = table["time"], table["v(vout)"], table["v(prog)"]
    rows = step_table(t, vout, program)
    rises = [row for row in rows if row[1]]
    falls = [row for row in rows if not row[1]]
    settled = [row for row in rows if row[3] is not None]
    early = [row for row in rows if row[3] is None]
    worst_under = max(rises, key=lambda row: row[2])
    worst_over = max(falls, key=lambda row: row[2])
    worst_settle = max(settled, key=lambda row: row[3])

    # ripple left at each load in the quietest stretch of the record
    quiet = {}
    for start, rising, _, _, length in rows:
        level = HEAVY if rising else LIGHT
        if length > 10e-6 and (level not in quiet or length > quiet[level][1]):
            quiet[level] = (start, length)
    ripple = {}
    for level, (start, length) in quiet.items():
        ripple[level] = measure.peak_to_peak(t, vout, start + length - 5e-6, start + length)
    print(f"burst: {len(rows)} steps, worst undershoot {worst_under[2] * 1e3:.1f} mV at {worst_under[0] * 1e6:.2f} us, "
          f"worst overshoot {worst_over[2] * 1e3:.1f} mV at {worst_over[0] * 1e6:.2f} us")
    if set(ripple) != {LIGHT, HEAVY}:
        sys.exit("burst: the record holds no interval of 10 us at each load for the ripple")
    print(f"burst: ripple {ripple[LIGHT] * 1e3:.2f} mV at 50 uA and {ripple[HEAVY] * 1e3:.2f} mV at 5 mA")
    print(f"burst: worst settling {worst_settle[3] * 1e6:.3f} us at {worst_settle[0] * 1e6:.2f} us, "
          f"{len(early)} steps arrived before the output had settled")

    # write the note and its plot
    plot(t, vout, program, os.path.join(options.doc, "burst.png"))
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    shortest = min(row[4] for row in rows)
    text = f"""..
   Generated by model/burst.py (make burst); do not edit.

Burst record
============

The loop model (``model/mbarel.va``) was run through a burst of load steps
that the transistor benches could not afford. Its parameters were fitted by
the model bench at {os.environ.get('BURST_CORNER', 'tt')} (``{os.path.relpath(options.params, ROOT)}``), so the
figures below come from the model, not from transistors.

The load steps between 50 uA and 5 mA with 200 ns edges, {len(rows)} times in
{options.length * 1e3:g} ms, at intervals drawn from an exponential law (mean 8 us,
at least 0.3 us, seed {options.seed}). The shortest interval is
{shortest * 1e6:.2f} us. The input is {options.vdd:g} V with a {2 * options.ripple * 1e3:g} mV peak-to-peak ripple at 100 kHz, at {options.temp:g} C.

==========================================  ==============================
figure                                      model
==========================================  ==============================
worst undershoot on a rising step           {worst_under[2] * 1e3:.1f} mV at {worst_under[0] * 1e6:.2f} us
worst overshoot on a falling step           {worst_over[2] * 1e3:.1f} mV at {worst_over[0] * 1e6:.2f} us
worst settling to 1 percent                 {worst_settle[3] * 1e6:.3f} us at {worst_settle[0] * 1e6:.2f} us
steps that arrived before the output        {len(early)} of {len(rows)}
had settled to 1 percent
ripple at 50 uA, peak to peak               {ripple[LIGHT] * 1e3:.2f} mV
ripple at 5 mA, peak to peak                {ripple[HEAVY] * 1e3:.2f} mV
==========================================  ==============================

Each deviation is taken against the output just before its step, up to the
next step. Settling is counted only for steps whose output settled before
the next one arrived, and it includes the supply ripple that reaches the
output. The ripple is read over the last 5 us of the longest interval at
each load.

.. image:: burst.png

Run: ``make burst`` at {commit}.
"""
    with open(os.path.join(options.doc, "burst.rst"), "w") as handle:
        handle.write(text)
    print(f"burst: wrote {options.doc}/burst.rst and burst.png")


if __name__ == "__main__":
    main()
