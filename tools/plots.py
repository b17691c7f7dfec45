#!/usr/bin/env python3
"""Datasheet curves from the bench records"""

import os
import sys
import textwrap

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

OUTPUT = os.path.join(ROOT, "doc")
CORNERS = ("tt", "slow", "fast")
LOADS = (("5e-05", "50 uA"), ("0.005", "5 mA"))
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE = (6.4, 4.0)
DPI = 100

# window of the NLC record where VFB ramps from 60 mV below VREF to 60 mV above
SWEEP_START = 15e-6
SWEEP_STOP = 27e-6


class PlotError(Exception):
    pass


def progress(text):
    print(f"plots: {text}", file=sys.stderr, flush=True)


class Records:
    """Looks up each record in the signoff folders in order, the first found wins."""

    def __init__(self, folders):
        for folder in folders:
            if not os.path.isdir(os.path.join(folder, "spec")):
                raise PlotError(f"{folder} is not a signoff output folder (no spec/ in it)")
        self.folders = folders

    def path(self, bench, run, name):
        if "_sample_" in run:
            raise PlotError(f"{bench}/{run} is a mismatch sample")
        for folder in self.folders:
            path = os.path.join(folder, "spec", bench, run, name)
            if os.path.isfile(path):
                return path
        raise PlotError(f"no record spec/{bench}/{run}/{name} in {', '.join(self.folders)}")

    def table(self, bench, run, name, columns):
        path = self.path(bench, run, name)
        try:
            table = measure.read_table(path)
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None
        missing = [column for column in columns if column not in table]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)} (has {', '.join(table)})")
        return table, path


def netlists(paths):
    """Words for the netlists of the runs behind a plot, from each run's cells.spice."""
    kinds = set()
    for path in paths:
        cells = os.path.join(os.path.dirname(path), "cells.spice")
        if not os.path.isfile(cells):
            raise PlotError(f"{cells}: missing, so the netlists behind {path} are unknown")
        with open(cells) as handle:
            extracted = [line[2:].split(",")[0] for line in handle if line.startswith("* ") and ", extracted by" in line]
        kinds.add(", ".join(extracted))
    if len(kinds) != 1:
        raise PlotError(f"the runs behind one plot used different netlists: {sorted(kinds)}")
    extracted = kinds.pop()
    if not extracted:
        return "every block from its schematic"
    names = [{"ea_fc": "error amplifier", "nlc": "NLC"}.get(name, name) for name in extracted.split(", ")]
    return f"{' and '.join(names)} extracted, the rest schematic"


def folders_of(paths):
    """The signoff folders that the records of one plot came from."""
    found = []
    for path in paths:
        folder = path.split(os.sep + "spec" + os.sep)[0]
        if folder not in found:
            found.append(folder)
    return ", ".join(found)


def finish(figure, title, bench, corners, paths):
    """Title, and a caption naming the bench, corners, netlists and record folders."""
    figure.suptitle(title, fontsize=10)
    words = f"tools/plots.py, {bench} at {', '.join(corners)}; {netlists(paths)}; records from {folders_of(paths)}"
    lines = textwrap.wrap(words, 130)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.025 * len(lines), 1, 1))


def load_step(records):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    paths = []
    for corner in CORNERS:
        table, path = records.table("load_step", corner, "load_step.txt", ["time", "v(vout)", "v(prog)"])
        paths.append(path)
        time, vout = table["time"], table["v(vout)"]

        # find the first rise and the fall that follows it
        try:
            edges = measure.find_edges(time, table["v(prog)"])
        except measure.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        if [rising for _, rising in edges[:2]] != [True, False]:
            raise PlotError(f"{path}: the load program does not start with a rise and a fall")

        # plot 0.5 us before to 2.5 us after each edge
        for axis, (start, _) in zip(axes, edges[:2]):
            window = (time >= start - 0.5e-6) & (time <= start + 2.5e-6)
            axis.plot(1e6 * (time[window] - start), vout[window], color=COLOURS[corner], lw=1, label=corner)

    axes[0].set_title("50 uA to 5 mA in 200 ns", fontsize=9)
    axes[1].set_title("5 mA to 50 uA in 200 ns", fontsize=9)
    axes[0].set_ylabel("VOUT (V)")
    for axis in axes:
        axis.set_xlabel("time from the load edge (us)")
        axis.grid(True, lw=0.3)
    axes[0].legend(fontsize=8)
    finish(figure, "Load step, bench load_step", "load_step", CORNERS, paths)
    return figure


def loop_gain(records):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    paths = []
    for corner in CORNERS:
        for load, words in LOADS:
            run = f"{corner}_iload_{load}"
            columns = ["frequency"] + [f"{name}_{part}" for name in ("va1", "vb1", "i1") for part in ("re", "im")]
            first, path = records.table("loop_ac", run, "loop_ac1.txt", columns)
            second, other = records.table("loop_ac", run, "loop_ac2.txt", [column.replace("1_", "2_") for column in columns])
            paths += [path, other]
            if os.path.dirname(path) != os.path.dirname(other):
                raise PlotError(f"{path} and {other} come from different runs")

            # combine the two injections as benches/post_loop_ac.py does
            if len(first["frequency"]) != len(second["frequency"]) or any(first["frequency"] != second["frequency"]):
                raise PlotError(f"{path} and {other} have different frequency points")
            table = {**first, **second}

            def complex_column(name):
                return table[name + "_re"] + 1j * table[name + "_im"]

            try:
                gain = measure.tian_loop_gain(
                    complex_column("va1"), complex_column("vb1"), complex_column("i1"),
                    complex_column("va2"), complex_column("vb2"), complex_column("i2"))
                _, margin = measure.phase_margin(table["frequency"], gain)
            except measure.MeasureError as error:
                raise PlotError(f"loop_ac/{run}: {error}") from None

            style = "-" if load == "0.005" else "--"
            label = f"{corner}, {words}, {margin:.0f} deg"
            magnitude.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner], lw=1,
                               label=label)
            phase.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(gain))), style, color=COLOURS[corner],
                           lw=1)

    magnitude.axhline(0, color="0.5", lw=0.5)
    phase.axhline(-180, color="0.5", lw=0.5)
    magnitude.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="major", lw=0.3)
    magnitude.legend(fontsize=6, ncol=3, title="corner, load, phase margin", title_fontsize=6)
    finish(figure, "Loop gain, bench loop_ac", "loop_ac", CORNERS, paths)
    return figure


def supply_rejection(records, corners):
    figure, axis = plt.subplots(figsize=SIZE)
    paths = []
    for corner in corners:
        table, path = records.table("psr", corner, "psr.txt", ["frequency", "psr_load", "psr_sink"])
        paths.append(path)
        axis.semilogx(table["frequency"], table["psr_load"], "-", color=COLOURS[corner], lw=1,
                      label=f"{corner}, 240 Ohm")
        axis.semilogx(table["frequency"], table["psr_sink"], "--", color=COLOURS[corner], lw=1,
                      label=f"{corner}, 5 mA sink")

    axis.axvline(100e3, color="0.5", lw=0.5)
    axis.text(110e3, 0.97, "100 kHz", transform=axis.get_xaxis_transform(), fontsize=7, color="0.4", va="top")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    finish(figure, "Supply rejection at 5 mA, bench psr", "psr", corners, paths)
    return figure


def startup(records):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    paths = []
    for axis, (load, words) in zip(axes, LOADS):
        for corner in CORNERS:
            table, path = records.table("startup", f"{corner}_iload_{load}", "startup.txt", ["time", "v(vout)", "enable"])
            paths.append(path)
            window = table["time"] <= 6e-6
            axis.plot(1e6 * table["time"][window], table["v(vout)"][window], color=COLOURS[corner], lw=1, label=corner)
        axis.plot(1e6 * table["time"][window], 1.3 * table["enable"][window], ":", color="0.4", lw=1,
                  label="EN (scaled)")
        axis.set_title(f"load {words}", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=8, loc="lower right")
    finish(figure, "Start-up from a discharged output, bench startup", "startup", CORNERS, paths)
    return figure


def nlc_transfer(records, corners):
    figure, axis = plt.subplots(figsize=SIZE)
    paths = []
    for corner in corners:
        table, path = records.table("nlc_block", corner, "nlc_transfer.txt", ["time", "d", "inet"])
        paths.append(path)

        # keep the slow sweep only
        time = table["time"]
        if time[0] > SWEEP_START or time[-1] < SWEEP_STOP:
            raise PlotError(f"{path}: the record does not cover {SWEEP_START:g} to {SWEEP_STOP:g} s")
        window = (time >= SWEEP_START) & (time <= SWEEP_STOP)
        axis.plot(2e3 * table["d"][window], 1e6 * table["inet"][window], color=COLOURS[corner], lw=1, label=corner)

    axis.set_xlabel("VOUT offset from regulation, 2 (VFB - VREF) (mV)")
    axis.set_ylabel("current into VG (uA)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    finish(figure, "NLC transfer, bench nlc_block, VFB swept at the 50 uA gate level", "nlc_block", corners, paths)
    return figure


def main():
    folders = sys.argv[1:]
    if not folders or any(folder.startswith("-") for folder in folders):
        raise SystemExit("usage: plots.py FOLDER [FOLDER ...], each a signoff output folder such as build/signoff/mbarel")
    records = Records(folders)

    # draw every plot before writing any, so that a missing record leaves no mix of old and new
    plots = [
        ("load step", "plot_load_step.png", lambda: load_step(records)),
        ("loop gain", "plot_loop_gain.png", lambda: loop_gain(records)),
        ("supply rejection", "plot_psr.png", lambda: supply_rejection(records, CORNERS)),
        ("start-up", "plot_startup.png", lambda: startup(records)),
        ("NLC transfer", "plot_nlc_transfer.png", lambda: nlc_transfer(records, CORNERS)),
    ]
    figures = []
    for words, name, draw in plots:
        progress(f"{words} ...")
        figures.append((name, draw()))

    # write the PNGs without a software stamp, so that only a changed curve changes a file
    written = []
    for name, figure in figures:
        path = os.path.join(OUTPUT, name)
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        written.append(path)
    print(f"plots.py wrote {', '.join(os.path.relpath(path, ROOT) for path in written)} from {', '.join(folders)}")
    for path in written:
        print(f"  {os.path.relpath(path, ROOT)}: {os.path.getsize(path) // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
