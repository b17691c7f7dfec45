# Error amplifier layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import PAD, TRACK, Drawing, nmos, pmos, repeat  # noqa: E402

OUTPUT = "build/gds/ea_fc.gds"

pair = {"A": pmos(10, 0.5, "INN", "TAIL", "FOLDL"), "B": pmos(10, 0.5, "INP", "TAIL", "FOLDR"),
        "D": pmos(10, 0.5, "TAIL", "TAIL", "TAIL")}
load = {"A": pmos(8, 3, "MIRG", "VIN", "SRCL"), "B": pmos(8, 3, "MIRG", "VIN", "SRCR"),
        "D": pmos(8, 3, "VIN", "VIN", "VIN")}
bias = {"T": pmos(10, 2, "IB", "VIN", "TAIL"), "N": pmos(10, 2, "IB", "VIN", "NBIAS"),
        "B": pmos(10, 2, "IB", "VIN", "IB"), "C": pmos(10, 2, "IB", "VIN", "VCN"),
        "D": pmos(10, 2, "VIN", "VIN", "VIN")}
sinks = {"A": nmos(8, 4, "NBIAS", "VSS", "FOLDL"), "B": nmos(8, 4, "NBIAS", "VSS", "FOLDR"),
         "R": nmos(8, 4, "NBIAS", "VSS", "NBIAS"), "P": nmos(8, 4, "NBIAS", "VSS", "VCP"),
         "D": nmos(8, 4, "VSS", "VSS", "VSS")}
cascodes = {"A": nmos(10, 1, "VCN", "FOLDL", "MIRG"), "B": nmos(10, 1, "VCN", "FOLDR", "VG"),
            "D": nmos(10, 1, "VSS", "VSS", "VSS")}

# Each row: its fingers, the nets of its gate tracks and of its source and drain tracks
ROWS = [
    ("sinks",
     [("ptap", "VSS"), *repeat("DRABB", sinks), ("ptap", "VSS"), *repeat("AABPD", sinks), ("ptap", "VSS")],
     ["NBIAS", "VSS"], ["VSS", "FOLDL", "FOLDR", "NBIAS", "VCP"]),
    ("cascodes",
     [("ptap", "VSS"), *repeat("DABBAABBAD", cascodes), ("ptap", "VSS"),
      nmos(1, 8, "VCN", "VSS", "VCN"),
      nmos(1, 0.5, "ENB", "VSS", "EN"), nmos(1, 0.45, "ENB", "VSS", "NBIAS"), nmos(1, 0.45, "ENB", "VSS", "VCN"),
      ("ptap", "VSS")],
     ["VCN", "ENB", "VSS"], ["VSS", "FOLDL", "FOLDR", "MIRG", "VG", "VCN", "EN", "NBIAS"]),
    ("enable",
     [("ntap", "VIN"), pmos(1, 0.5, "ENB", "VIN", "EN"), pmos(2, 0.4, "EN", "VIN", "VG"),
      pmos(1, 0.4, "EN", "VIN", "IB"), pmos(1, 0.4, "EN", "VIN", "MIRG"),
      *[pmos(1, 0.4, "EN", "VIN", net) for net in ("TAIL", "FOLDL", "FOLDR", "SRCL", "SRCR", "VCP")],
      pmos(9, 0.5, "VG", "VIN", "TAIL"), pmos(2, 0.5, "VG", "VIN", "NBIAS"), pmos(1.2, 2, "VG", "VIN", "FOLDR"),
      ("ntap", "VIN")],
     ["ENB", "EN", "VG"], ["VIN", "EN", "VG", "IB", "MIRG", "TAIL", "NBIAS", "FOLDL", "FOLDR", "SRCL", "SRCR", "VCP"]),
    ("bias",
     [("ntap", "VIN"), *repeat("DTNBTCTD", bias), ("ntap", "VIN")],
     ["IB", "VIN"], ["VIN", "IB", "TAIL", "NBIAS", "VCN"]),
    ("load",
     [("ntap", "VIN"), *repeat("DABB", load), ("ntap", "VIN"), *repeat("AABD", load),
      pmos(8, 1, "VCP", "SRCL", "MIRG"), pmos(8, 1, "VCP", "SRCR", "VG"), pmos(1, 1.5, "VCP", "VIN", "VCP"),
      ("ntap", "VIN")],
     ["MIRG", "VCP", "VIN"], ["VIN", "SRCL", "SRCR", "MIRG", "VG", "VCP"]),
    ("pair low",
     [("ntap", "TAIL"), *repeat("DABBAABBAABBAD", pair), ("ntap", "TAIL")],
     ["INN", "INP", "TAIL"], ["TAIL", "FOLDL", "FOLDR"]),
    ("pair high",
     [("ntap", "TAIL"), *repeat("DBAABBAABBAABD", pair), ("ntap", "TAIL")],
     ["INN", "INP", "TAIL"], ["TAIL", "FOLDL", "FOLDR"]),
]

NETS = ["VSS", "VIN", "VG", "INP", "INN", "IB", "ENB", "EN", "TAIL", "NBIAS", "VCN", "VCP",
        "FOLDL", "FOLDR", "MIRG", "SRCL", "SRCR"]
PORTS = ["VIN", "VSS", "INP", "INN", "VG", "IB", "ENB"]

# Metal3 spines from x = 0.5 um, one a net, with the rows to their right
draw = Drawing("ea_fc", NETS, 0.5)
spine_x, spine_ends = draw.spine_x, draw.spine_ends
box, via, label, pcell, place = draw.box, draw.via, draw.label, draw.pcell, draw.place

# Stack the rows from the bottom
y, right = 1.0, 0.0
for name, entries, gate_nets, drain_nets in ROWS:
    y = y + len(drain_nets) * TRACK
    print(f"ea_fc: row {name} at y = {y:.2f} um")
    ceiling, end = draw.draw_row(entries, y, gate_nets, drain_nets)
    right = max(right, end)
    y = ceiling + 1.5

# Miller capacitor, top plate to VG
cap_x, cap_y = right + 6.0, 2.0
place(pcell("cmim", w="57.7u", l="57.7u"), cap_x, cap_y)
strap_y = cap_y + 20.0
box("TopMetal1", cap_x - 6.0, strap_y - 1.5, cap_x + 1.0, strap_y + 1.5)
stack = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
place(stack, cap_x - 4.0, strap_y)
box("Metal4", spine_x["VG"] - PAD / 2, strap_y - 0.25, cap_x - 4.0, strap_y + 0.25)
via("Metal3", "Via3", "Metal4", spine_x["VG"], strap_y)
spine_ends["VG"].append(strap_y)
label("Metal5", "VOUT", cap_x + 28.85, cap_y + 28.85)

# Spines and port labels
draw.spines(PORTS)

# Measure LU.b and the wide-line spaces, and write the GDS if they hold
draw.measure_and_write(OUTPUT)
