"""Table of make sim"""

import os
import re
import sys

# unit of a figure, from the last word of its name
UNITS = {
    "v": "V", "mv": "mV", "uv": "uV",
    "ma": "mA", "ua": "uA", "na": "nA",
    "us": "us", "ns": "ns",
    "mhz": "MHz", "khz": "kHz",
    "db": "dB", "deg": "deg", "pct": "%", "vus": "V/us",
}

SUMMARY = re.compile(r"^(\S+) (\S+(?: \S+=\S+)*?): (.*)$")
NETLISTS = re.compile(r"^Not a sign-off\. (.*?); runs in ")


class SimError(Exception):
    pass


def unit(name):
    """The unit that a figure's name ends in, or None."""
    if "_" not in name:
        return None
    return UNITS.get(name.rsplit("_", 1)[1].lower())


def parse_figures(text):
    """Name, value and unit of each figure in one run's summary, and the count left off."""
    left_off = 0
    more = re.search(r" and (\d+) more$", text)
    if more:
        left_off = int(more.group(1))
        text = text[: more.start()]
    figures = []
    for field in text.split(", "):
        name, equals, value = field.partition("=")
        if not equals or not name or " " in name:
            raise SimError(f"not a figure: {field!r}")
        # a figure printed more than once is summarised as its range, LOW..HIGH
        numbers = value.split("..")
        try:
            [float(number) for number in numbers]
        except ValueError:
            raise SimError(f"{name}: not a number: {value!r}") from None
        if len(numbers) > 2:
            raise SimError(f"{name}: not a number or range: {value!r}")
        figures.append((name, " to ".join(numbers), unit(name)))
    return figures, left_off


def read_log(path, bench):
    """The runs of one bench's signoff sim log, and the netlists it names."""
    if not os.path.isfile(path):
        raise SimError(f"{path}: no such log")
    runs, netlists = [], None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            match = SUMMARY.match(line)
            if match and match.group(1) == bench:
                where, text = match.group(2), match.group(3)
                if "=" in text:
                    try:
                        runs.append((where, *parse_figures(text), None))
                    except SimError as error:
                        runs.append((where, [], 0, f"unread summary, {error}"))
                else:
                    runs.append((where, [], 0, f"no figure, {text}"))
            netlist = NETLISTS.match(line)
            if netlist:
                netlists = netlist.group(1)
    return runs, netlists


def format_figures(figures, left_off):
    words = [f"{name} = {value} {unit}" for name, value, unit in figures]
    if left_off:
        words.append(f"and {left_off} more in run.log")
    return ", ".join(words)


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: sim_table.py FOLDER BENCH [BENCH ...]")
    folder, benches = sys.argv[1], sys.argv[2:]

    # read every log before printing
    results, failures, netlists = [], [], set()
    for bench in benches:
        path = os.path.join(folder, bench + ".log")
        try:
            runs, named = read_log(path, bench)
        except SimError as error:
            failures.append(f"{bench}: {error}")
            results.append((bench, [("-", [], 0, str(error))]))
            continue
        if named:
            netlists.add(named)
        if not runs:
            failures.append(f"{bench}: no figure printed (see {path})")
        for where, figures, _, problem in runs:
            if problem is not None:
                failures.append(f"{bench} {where}: {problem}")
            for name, _, figure_unit in figures:
                if figure_unit is None:
                    failures.append(f"{bench} {where}: {name} has no unit in its name")
        results.append((bench, runs or [("-", [], 0, "no figure printed")]))

    # table
    if netlists:
        words = "; ".join(sorted(named[0].lower() + named[1:] for named in netlists)) + "; every other block extracted"
    else:
        words = "netlists not named in the logs"
    print()
    print(f"{'bench':<12} {'run':<18} figures at tt ({words})")
    for bench, runs in results:
        for where, figures, left_off, problem in runs:
            text = format_figures(figures, left_off) if problem is None else problem
            print(f"{bench:<12} {where:<18} {text}")

    if failures:
        print()
        for failure in failures:
            print(f"sim: {failure}")
        print(f"sim: FAIL, {len(failures)} problem(s) in {len(benches)} benches")
        sys.exit(1)
    print(f"sim: every one of {len(benches)} benches printed its figures")


if __name__ == "__main__":
    main()
