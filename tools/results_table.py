#!/usr/bin/env python3
"""Results table for the README from a signoff report."""
import json
import sys


def spec_items(report):
    checks = report.get("checks", {})
    spec = checks.get("spec")
    if not spec or "items" not in spec:
        raise SystemExit("results_table: the report has no spec check")
    return spec["items"]


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: results_table.py build/signoff/NAME/report.json")
    with open(sys.argv[1]) as handle:
        report = json.load(handle)
    print(f"results_table: {report.get('name')} verdict {report.get('verdict')}", file=sys.stderr)

    # one line a row, worst figure as signoff words it
    print("| Row | Worst figure over the corners and mismatch, with its limit | Result |")
    print("|---|---|---|")
    for item in spec_items(report):
        text = item.get("text", "").replace("|", "/")
        print(f"| {item['name']} | {text} | {item['status']} |")

    # which blocks the run took from their schematics, in signoff's notes
    suffix = ": simulated from the SPICE netlist, with no layout extracted"
    notes = [note for note in report["checks"]["spec"].get("notes", []) if note.endswith(suffix)]
    schematic = []
    for note in notes:
        schematic += [name for name in note[: -len(suffix)].split(", ") if name not in schematic]
    print()
    if schematic:
        print(f"Simulated from the schematic: {', '.join(schematic)}; every other block from its extracted layout.")
    else:
        print("signoff's notes name no block simulated from its schematic.")


if __name__ == "__main__":
    main()
