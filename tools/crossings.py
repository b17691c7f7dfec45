#!/usr/bin/env python3
"""Mbarel crossing runs"""

import argparse
import concurrent.futures
import glob
import hashlib
import math
import os
import re
import subprocess
import sys
import time
import tomllib

CONFIG = "crossings/mbarel_crossings.toml"
BENCHES = ["load_step", "startup", "startup_step", "rest_vg", "hold", "nlc_block", "ea_fc_block", "bias_bm_block",
           "pass_pmos_block"]
WORKERS = 3
OUT = "build/crossings"
DOC = "doc/crossings.rst"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = re.compile(rf"^\w+=\S+(, \w+=\S+)*( and \d+ more)?$")
COMMAND = "signoff sim {config} {bench} --corner {corner} --samples 0 -j 1 --out {out}/{corner}/{bench}"


def load(path):
    """The configuration with its included files, as a list of tables."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        yield from load(name)
    yield table


def rows(config):
    """Every row of the configuration and its included files."""
    return [row for table in load(config) for row in table.get("spec", [])]


def crossings(config):
    """The corners that this configuration adds to the included ones."""
    with open(config, "rb") as handle:
        return tomllib.load(handle)["corner"]


def circuit():
    """A short hash of every cell netlist and layout script, to tell which circuit a run simulated."""
    digest = hashlib.sha256()
    for path in sorted(glob.glob("cells/*.spice") + glob.glob("layout/*.py")):
        with open(path, "rb") as handle:
            digest.update(path.encode() + handle.read())
    return digest.hexdigest()[:12]


def run(config, corner, bench):
    command = COMMAND.format(config=config, bench=bench, corner=corner, out=OUT)
    cells = circuit()
    start = time.time()
    done = subprocess.run(command.split(), capture_output=True, text=True)
    os.makedirs(f"{OUT}/{corner}", exist_ok=True)
    seconds = time.time() - start
    with open(f"{OUT}/{corner}/{bench}.log", "w") as handle:
        handle.write(f"$ {command}\ncells {cells}\n{done.stdout}{done.stderr}exit {done.returncode} after {seconds:.0f} s\n")
    return corner, bench, done.returncode, seconds


def printed(folder):
    """{figure: [values]} of the lines 'name = number' in a run's ngspice and post logs."""
    values = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(\s|$)", line)
                    if match:
                        values.setdefault(match[1].lower(), []).append(float(match[2]))
    return values


def post_message(folder):
    """The last line of a run's post script, which names the cause where it printed no figure."""
    path = os.path.join(folder, "post.log")
    last = open(path).read().strip().splitlines()[-1:] if os.path.exists(path) else []
    return f" (post: {last[0]})" if last else ""


def point(words):
    """{parameter: value} of a run label such as 'iload=5e-05'."""
    return {name: float(value) for name, value in (word.split("=", 1) for word in words.split())}


def applies(row, where):
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        if name not in where or not any(math.isclose(where[name], value, rel_tol=1e-6) for value in values):
            return False
    return True


def limit(row):
    parts = [f"{key} {row[key]:g}" for key in ("min", "max") if key in row]
    return " ".join(parts + [row.get("unit", "")]).rstrip()


def judge(row, values):
    if any("min" in row and value < row["min"] or "max" in row and value > row["max"] for value in values):
        return "misses"
    return "meets"


def results(corner, bench, rows, versions):
    """Table lines (run, figure, values, row, limit, verdict) of one crossing and bench, and seconds taken."""
    path = f"{OUT}/{corner}/{bench}.log"
    if not os.path.exists(path):
        return [("", "", "", "", "", "failed: no log, the bench was not run")], [], 0
    with open(path) as handle:
        text = handle.read()
    lines, verdicts = [], []
    finished = re.search(r"exit \d+ after (\d+) s\n$", text)
    if not finished:
        return [("", "", "", "", "", "failed: the run did not finish")], [], 0
    seconds = float(finished[1])
    versions.add(re.search(r"(?m)^cells (\w+)$", text)[1])
    labels = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)$", text)

    # keep the bench's own error where no run started
    if not labels:
        reason = [line for line in text.splitlines()[2:-1] if line.strip()][-1:] or ["no output"]
        return [("", "", "", "", "", "failed: " + reason[0])], [], seconds

    # judge every figure of every run
    for words, summary in labels:
        where, folder = point(words), re.sub(r"[^\w.+-]", "_", corner + words)
        run_name = words.strip() or "nominal"
        run_folder = f"{OUT}/{corner}/{bench}/spec/{bench}/{folder}"
        if not FIGURES.match(summary):
            lines.append((run_name, "", "", "", "", "failed: " + summary + post_message(run_folder)))
            continue
        values = printed(run_folder)
        unset = set(re.findall(r"(\w+)=none", summary))
        bound = {row["figure"].split(".", 1)[1].lower(): row for row in rows if row["figure"].startswith(bench + ".") and applies(row, where)
                 and not (row.get("stretch") or row.get("samples") or row.get("corners"))}
        for figure in sorted(set(values) | set(bound) | unset):
            row = bound.get(figure)
            name, bar = (row["name"], limit(row)) if row else ("", "")
            if figure in unset or figure not in values:
                lines.append((run_name, figure, "", name, bar, "failed: not measured"))
            else:
                shown = ", ".join(f"{value:.5g}" for value in values[figure])
                lines.append((run_name, figure, shown, name, bar, judge(row, values[figure]) if row else "no row"))

    # keep what signoff said of binding rows it did not pass
    stretch = {row["name"] for row in rows if row.get("stretch")}
    for name, status, said in re.findall(r"(?m)^row (\w+), ([^:]+): (.*)$", text):
        if not status.startswith("met") and name not in stretch:
            verdicts.append((name, status, said))
    return lines, verdicts, seconds


def table(header, body):
    """An RST simple table. Only the last column may run past its border."""
    body = [[str(cell) for cell in cells] for cells in body]
    widths = [max(len(cells[index]) for cells in [header, *body]) for index in range(len(header))]
    widths[-1] = len(header[-1]) if body else widths[-1]
    border = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [border, line(header), border, *map(line, body), border, ""]


def write(config, corners, benches):
    rows_now = rows(config)
    lines, summary, verdicts, seconds, versions = [], [], [], 0, set()
    for corner in corners:
        states = []
        for bench in benches:
            found, said, taken = results(corner["name"], bench, rows_now, versions)
            seconds += taken
            lines += [(corner["name"], bench, *line) for line in found]
            verdicts += [(corner["name"], *line) for line in said]
            failed = sum(line[-1].startswith("failed") for line in found)
            missed = sum(line[-1] == "misses" for line in found)
            judged = sum(line[-1] in ("meets", "misses") for line in found)
            states.append("failed" if failed else f"{missed} missed" if missed else "met" if judged else "ran")
        summary.append((corner["name"], *states))

    settings = [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                 corner.get("res", "typ"), corner.get("cap", "typ")) for corner in corners]
    command = "make crossings"
    if len(corners) < len(crossings(config)):
        command += " CROSSINGS=" + ",".join(corner["name"] for corner in corners)
    if len(benches) < len(BENCHES):
        command += " CROSSING_BENCHES=" + ",".join(benches)
    text = [
        ".. Generated by tools/crossings.py (make crossings). Do not edit, run it again.",
        "",
        "Crossing runs",
        "=============",
        "",
        "The sign-off corners tt, slow and fast pair slow transistors with cold and low supply,",
        "and fast transistors with hot and high supply. The runs below take each block bench and the",
        "whole-regulator benches load_step, hold and startup once at the other crossings of the",
        "specification's ranges, without mismatch. The error amplifier and the correction circuit",
        "are simulated from their extracted layouts (built by ``make layout``, which ``make crossings``",
        "runs first), the bias, divider, pass device and capacitor from their schematics. A figure is judged against",
        f"every binding row of the configuration that names it (``{config}`` and the files it includes),",
        "at the run points of that row. Rows with samples, named corners or a stretch flag are not judged here.",
        "The status words are signoff's: it says 'on the schematic' of every row of this regulator, whose",
        "top level is not drawn, though the amplifier and the correction circuit in it are extracted.",
        "",
        "This page is written by ``tools/crossings.py``. You can run it again with the command below.",
        "It starts at most three ngspice at a time, each",
        f"on one thread, and keeps each run in its own folder under ``{OUT}/CROSSING/BENCH``.",
        "",
        ".. code-block:: sh",
        "",
        f"   {command}",
        "",
        "Each run is made by",
        "",
        ".. code-block:: sh",
        "",
        "   " + COMMAND.format(config=config, bench="BENCH", corner="CROSSING", out=OUT),
        "",
        f"The runs took {seconds / 60:.1f} minutes in all, three at a time.",
        "",
        f"The cells (hash {', '.join(sorted(versions))} of ``cells/*.spice`` and ``layout/*.py``) changed while the runs were made,"
        f" so the figures below come from {len(versions)} versions of the circuit and must be run again."
        if len(versions) > 1 else f"Every run simulated the same cells (hash {''.join(versions)} of ``cells/*.spice`` and ``layout/*.py``).",
        "",
        "Corners",
        "-------",
        "",
        "The cells contain no HBT, so the hbt key is left at typical.",
        "",
        *table(("Crossing", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"), settings),
        "Summary",
        "-------",
        "",
        "A bench has failed where any of its runs did not finish or did not print a figure that a row needs.",
        "It ran where none of its figures has a row.",
        "",
        *table(("Crossing", *benches), summary),
    ]
    if verdicts:
        text += ["Rows that signoff did not pass", "------------------------------", "",
                 *table(("Crossing", "Row", "Status", "signoff's words"), verdicts)]
    text += ["Figures", "-------", "",
             *table(("Crossing", "Bench", "Run", "Figure", "Value", "Row", "Limit", "Verdict"), lines)]
    with open(DOC, "w") as handle:
        handle.write("\n".join(text))
    return summary, verdicts, len(versions) > 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", help="crossings to run, with commas between them (default: all)")
    parser.add_argument("--benches", help="benches to run, with commas between them (default: all)")
    parser.add_argument("--report", action="store_true", help="write the page from the last runs' logs, and run nothing")
    args = parser.parse_args()
    corners = [corner for corner in crossings(CONFIG) if not args.corners or corner["name"] in args.corners.split(",")]
    benches = args.benches.split(",") if args.benches else BENCHES
    if not corners or set(benches) - set(BENCHES):
        sys.exit(f"unknown crossing or bench; crossings {[c['name'] for c in crossings(CONFIG)]}, benches {BENCHES}")

    # start the long benches first to fill the three workers
    start = time.time()
    jobs = sorted(((c["name"], bench) for c in corners for bench in benches), key=lambda job: BENCHES.index(job[1]))
    print(f"running {len(jobs) * (not args.report)} runs, {WORKERS} at a time, into {OUT}")
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        for count, future in enumerate(concurrent.futures.as_completed([pool.submit(run, CONFIG, *job) for job in jobs if not args.report]), 1):
            corner, bench, code, seconds = future.result()
            print(f"  [{count}/{len(jobs)}] {corner} {bench}: exit {code}, {seconds:.0f} s", flush=True)

    # write the record
    summary, verdicts, changed = write(CONFIG, corners, benches)
    print(f"wrote {DOC} after {(time.time() - start) / 60:.1f} minutes")
    for name, *states in summary:
        print(f"  {name:<16} " + " ".join(f"{bench}={state}" for bench, state in zip(benches, states)))
    for corner, name, status, _ in verdicts:
        print(f"  {corner} row {name}: {status}")
    if changed:
        print("  the cells changed during the runs, so run them again")
    if changed or any(state == "failed" or "missed" in state for _, *states in summary for state in states) or verdicts:
        sys.exit(1)


if __name__ == "__main__":
    main()
