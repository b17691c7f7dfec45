"""The firing deck's regulator is cells/mbarel.spice with two pins split out"""

import os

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


def test_firing_regulator_follows_the_product():
    # firing.sp copies the regulator, because the correction circuit's reference
    # and gate pin must be separate there; a change to the product must reach it
    product = subckt_body("cells/mbarel.spice", "mbarel")
    expected = [line.replace("XNLC VIN VSS VREF VFB VSNS VG ", "XNLC VIN VSS VREFN VFB VSNS VGN ") for line in product]
    expected.insert(expected.index("XNLC VIN VSS VREFN VFB VSNS VGN IB_NLC ENB nlc") + 1, "VNLC VGN VG 0")
    assert subckt_body("benches/firing.sp", "mbarel_split") == expected
