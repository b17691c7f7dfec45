"""Bench decks that copy lines of a cell follow the cell"""

import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt_body(path, name):
    """Element lines of one subcircuit, comments and blank lines left out"""
    lines, inside = [], False
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", name]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                return lines
            elif inside and words and not line.startswith("*"):
                lines.append(" ".join(words))
    raise AssertionError(f"no subcircuit {name} in {path}")


@pytest.mark.parametrize("deck", ["benches/firing.sp", "benches/rest_vg.sp"])
def test_split_regulator_follows_the_product(deck):
    # firing.sp and rest_vg.sp copy the regulator, because the correction
    # circuit's reference and gate pin must be separate there; a change to the
    # product must reach them
    product = subckt_body("cells/mbarel.spice", "mbarel")
    expected = [line.replace("XNLC VIN VSS VREF VFB VSNS VG ", "XNLC VIN VSS VREFN VFB VSNS VGN ") for line in product]
    expected.insert(expected.index("XNLC VIN VSS VREFN VFB VSNS VGN IB_NLC ENB nlc") + 1, "VNLC VGN VG 0")
    assert subckt_body(deck, "mbarel_split") == expected


def capacitor_units(path, pattern):
    """Device lines of a file that match pattern, comments and trailing notes left out"""
    with open(os.path.join(ROOT, path)) as handle:
        lines = [" ".join(line.split("$")[0].split()) for line in handle]
    return [line for line in lines if re.match(pattern, line)]


def test_capacitor_deck_follows_the_cells():
    # capacitors.sp copies the units of the output and Miller capacitors, which
    # the model bench fits; a change to either cell must reach it
    output = capacitor_units("cells/mbarel.spice", r"XCOUT\d+ VOUT VSS cap_cmim ")
    miller = capacitor_units("cells/ea_fc.spice", r"XCC VG VOUT cap_cmim ")
    assert output and miller, "no capacitor units found in the cells"
    expected = [line.replace(" VOUT VSS ", " cout 0 ") for line in output]
    expected += [line.replace(" VG VOUT ", " cc 0 ") for line in miller]
    print(f"capacitors.sp: {len(expected)} units checked against the cells")
    assert capacitor_units("benches/capacitors.sp", r"X(COUT\d+|CC) \w+ 0 cap_cmim ") == expected
