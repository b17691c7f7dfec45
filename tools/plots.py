#!/usr/bin/env python3
"""Datasheet curves from the bench records"""

import argparse
import os
import re
import sys
import textwrap

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402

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
SWEEP_START = 57e-6
SWEEP_STOP = 69e-6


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


def run_of(folder):
    """The signoff command that writes a folder: build/signoff/NAME or build/signoff/NAME.sim.BENCH."""
    name = os.path.basename(os.path.normpath(folder))
    single = re.fullmatch(r"(\w+)\.sim\.(\w+)", name)
    if single:
        return f"signoff sim signoff/{single.group(1)}.toml {single.group(2)}"
    if re.fullmatch(r"\w+", name):
        return f"signoff run signoff/{name}.toml"
    return f"the signoff records in {folder}"


def runs_of(paths):
    """The signoff commands behind the records of one plot."""
    found = []
    for path in paths:
        run = run_of(path.split(os.sep + "spec" + os.sep)[0])
        if run not in found:
            found.append(run)
    return ", ".join(found)


def finish(figure, title, bench, corners, paths, commit):
    """Title, and a caption naming the bench, corners, netlists and the run with its commit."""
    figure.suptitle(title, fontsize=10)
    words = (f"tools/plots.py, {bench} at {', '.join(corners)}; {netlists(paths)}; "
             f"from {runs_of(paths)} at commit {commit}")
    lines = textwrap.wrap(words, 130)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.025 * len(lines), 1, 1))


def load_step(records, corners, commit):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    paths = []
    for corner in corners:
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
    finish(figure, "Load step, bench load_step", "load_step", corners, paths, commit)
    return figure


def loop_gain(records, corners, commit):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 5.2), sharex=True)
    paths = []
    for corner in corners:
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

    # label every 20 dB and every 90 degrees
    bottom, top = magnitude.get_ylim()
    magnitude.set_ylim(20 * np.floor(bottom / 20), 20 * np.ceil(top / 20))
    magnitude.yaxis.set_major_locator(MultipleLocator(20))
    phase.yaxis.set_major_locator(MultipleLocator(90))
    for axis in (magnitude, phase):
        axis.grid(True, which="major", lw=0.3)
        axis.tick_params(labelsize=8)
    magnitude.legend(fontsize=6, ncol=3, title="corner, load, phase margin", title_fontsize=6, loc="lower left")
    finish(figure, "Loop gain, bench loop_ac", "loop_ac", corners, paths, commit)
    return figure


def supply_rejection(records, corners, commit):
    # The two loads give curves within a fraction of a dB, so each has its own panel.
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    paths = []
    for corner in corners:
        table, path = records.table("psr", corner, "psr.txt", ["frequency", "psr_load", "psr_sink"])
        paths.append(path)
        for axis, column in zip(axes, ("psr_load", "psr_sink")):
            axis.semilogx(table["frequency"], table[column], "-", color=COLOURS[corner], lw=1, label=corner)

    axes[0].set_title("240 Ohm load", fontsize=9)
    axes[1].set_title("ideal 5 mA sink", fontsize=9)
    axes[0].set_ylabel("supply rejection (dB)")
    for axis in axes:
        axis.axvline(100e3, color="0.5", lw=0.5)
        axis.text(110e3, 0.97, "100 kHz", transform=axis.get_xaxis_transform(), fontsize=7, color="0.4", va="top")
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, lw=0.3)
    axes[0].legend(fontsize=8)
    finish(figure, "Supply rejection at 5 mA, bench psr", "psr", corners, paths, commit)
    return figure


def startup(records, corners, commit):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    paths = []
    for axis, (load, words) in zip(axes, LOADS):
        for corner in corners:
            table, path = records.table("startup", f"{corner}_iload_{load}", "startup.txt", ["time", "v(vout)", "enable"])
            paths.append(path)
            window = table["time"] <= 6e-6
            axis.plot(1e6 * table["time"][window], table["v(vout)"][window], color=COLOURS[corner], lw=1, label=corner)

        # EN is recorded as a fraction of VIN, which differs by corner, so it has its own axis
        enable = axis.twinx()
        enable.plot(1e6 * table["time"][window], table["enable"][window], ":", color="0.4", lw=1)
        enable.set_ylim(-0.1, 1.5)
        enable.set_yticks([0, 0.5, 1])
        enable.tick_params(labelsize=7, colors="0.4")
        if axis is axes[-1]:
            enable.set_ylabel("EN / VIN (dotted)", fontsize=8, color="0.4")
        else:
            enable.set_yticks([])
        axis.set_title(f"load {words}", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[0].legend(fontsize=8, loc="center right")
    finish(figure, "Start-up from a discharged output, bench startup", "startup", corners, paths, commit)
    return figure


def nlc_transfer(records, corners, commit):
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
    finish(figure, "NLC transfer, bench nlc_block, VFB swept at the 50 uA gate level", "nlc_block", corners, paths,
           commit)
    return figure


def arguments():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff records.")
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="signoff output folder, such as build/signoff/mbarel or build/signoff/mbarel.sim.psr; "
                             "the first that holds a record wins")
    parser.add_argument("--commit", required=True, help="commit of the run that wrote the records, for the captions")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS,
                        help="corners to draw (default: %(default)s)")
    parser.add_argument("--output", default=OUTPUT, help="folder for the PNGs (default: doc/)")
    options = parser.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", options.commit):
        parser.error(f"--commit {options.commit!r} is not a commit hash")
    if not os.path.isdir(options.output):
        parser.error(f"--output {options.output}: no such folder")
    return options


def main():
    options = arguments()
    folders, corners, commit = options.folders, options.corners, options.commit
    records = Records(folders)

    # draw every plot before writing any, so that a missing record leaves no mix of old and new
    plots = [
        ("load step", "plot_load_step.png", lambda: load_step(records, corners, commit)),
        ("loop gain", "plot_loop_gain.png", lambda: loop_gain(records, corners, commit)),
        ("supply rejection", "plot_psr.png", lambda: supply_rejection(records, corners, commit)),
        ("start-up", "plot_startup.png", lambda: startup(records, corners, commit)),
        ("NLC transfer", "plot_nlc_transfer.png", lambda: nlc_transfer(records, corners, commit)),
    ]
    figures = []
    for words, name, draw in plots:
        progress(f"{words} ...")
        figures.append((name, draw()))

    # write the PNGs without a software stamp, so that only a changed curve changes a file
    written = []
    for name, figure in figures:
        path = os.path.join(options.output, name)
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
