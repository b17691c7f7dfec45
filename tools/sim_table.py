"""Collect the figures of signoff sim logs into one table"""

import os
import re
import sys


def figures(path):
    """The figures that signoff sim printed for each run of a bench."""
    rows = []
    if not os.path.exists(path):
        return [("missing", f"no log {path}")]
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\S+) (\S+(?: \S+=\S+)*?): (.*)$", line.strip())
            if match and "=" in match.group(3):
                rows.append((match.group(2), match.group(3)))
            elif match:
                rows.append((match.group(2), "no figure: " + match.group(3)))
    return rows or [("tt", "no figure printed")]


def main():
    folder, benches = sys.argv[1], sys.argv[2:]
    print()
    print(f"{'bench':<12} {'run':<18} figures (schematic, tt)")
    for bench in benches:
        for where, text in figures(os.path.join(folder, bench + ".log")):
            print(f"{bench:<12} {where:<18} {text}")


if __name__ == "__main__":
    main()
