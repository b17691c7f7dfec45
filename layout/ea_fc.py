# Error amplifier layout

import math
import os
import sys

import klayout.db as db

OUTPUT = "build/gds/ea_fc.gds"
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}

PAD = 0.32          # square metal pad around every via
TRACK = 0.7         # pitch of the Metal2 channel tracks
SPINE = 0.9         # pitch of the Metal3 spines
GAP = 0.34          # active to active between fingers, so that pSD and ThickGateOx merge
TAP_GAP = 1.2       # active to active between a tie and a finger

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ea_fc")


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, cut, upper, x, y):
    square(lower, x, y, PAD)
    square(cut, x, y, 0.19)
    square(upper, x, y, PAD)


def label(name, text, x, y):
    number, _ = LAYERS[name]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


# PCells, one variant at a time
variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, LIBRARY, params)
    return variants[key]


def boxes(cell, name):
    found = []
    shapes = cell.begin_shapes_rec(layer(name))
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# Rows of single fingers: (kind, w, l, gate, left strip, right strip) or (tie, net)
def mos(kind, w, l, gate, left, right):
    return (kind, w, l, gate, left, right)


def pmos(w, l, gate, left, right):
    return mos("pmos", w, l, gate, left, right)


def nmos(w, l, gate, left, right):
    return mos("nmos", w, l, gate, left, right)


def repeat(pattern, devices):
    return [devices[key] for key in pattern]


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

spine_x = {net: 0.5 + n * SPINE for net, n in zip(NETS, range(len(NETS)))}
spine_ends = {net: [] for net in NETS}
row_x = spine_x[NETS[-1]] + 2.5


def finger(kind, w, l):
    cell = pcell({"pmos": "pmosHV", "nmos": "nmosHV"}[kind], w=f"{w:g}u", l=f"{l:g}u", ng="1")
    active = boxes(cell, "Activ")
    outline = active[0]
    for each in active[1:]:
        outline += each
    strips = sorted(boxes(cell, "Metal1"), key=lambda strip: strip.left)
    gate = boxes(cell, "GatPoly")[0]
    return cell, outline, strips, gate


def draw_row(entries, y, gate_nets, drain_nets):
    """Place a row with its active bottom at y, then run every pin to its channel track."""
    height = max(entry[1] for entry in entries if entry[0] in ("pmos", "nmos"))
    gate_y = {net: y + height + 1.1 + n * TRACK for n, net in enumerate(gate_nets)}
    drain_y = {net: y - 1.0 - n * TRACK for n, net in enumerate(drain_nets)}
    reach = {}
    x, last, wells = row_x, None, []

    # Place fingers and ties
    for entry in entries:
        kind = entry[0]
        if kind in ("ptap", "ntap"):
            x += TAP_GAP if last else 0
            cell = pcell(f"{kind}1", w="1u", l="1u")
            place(cell, x, y)
            centre, net = x + 0.5, entry[1]
            box("Metal1", centre - 0.15, drain_y[net] - PAD / 2, centre + 0.15, y + 0.5)
            via("Metal1", "Via1", "Metal2", centre, drain_y[net])
            reach.setdefault((net, drain_y[net]), []).append(centre)
            x, last = x + 1.0, kind
            continue
        _, w, l, gate_net, left, right = entry
        x += (TAP_GAP if last in ("ptap", "ntap") else GAP) if last else 0
        cell, outline, strips, gate = finger(kind, w, l)
        origin = db.DVector(x - outline.left, y - outline.bottom)
        place(cell, origin.x, origin.y)
        wells.append((x, x + outline.width(), kind))

        # Contact the gate above the active and climb to its track
        top_edge = y + outline.height()
        centre = origin.x + gate.center().x
        box("GatPoly", origin.x + gate.left, top_edge, origin.x + gate.right, top_edge + 0.6)
        square("Cont", centre, top_edge + 0.38, 0.16)
        box("Metal1", centre - 0.13, top_edge + 0.22, centre + 0.13, gate_y[gate_net])
        square("Metal1", centre, top_edge + 0.38, PAD)
        via("Metal1", "Via1", "Metal2", centre, gate_y[gate_net])
        reach.setdefault((gate_net, gate_y[gate_net]), []).append(centre)

        # Drop source and drain to their tracks
        for strip, net in zip(strips, (left, right)):
            middle = origin.x + strip.center().x
            box("Metal1", middle - 0.08, drain_y[net], middle + 0.08, y + 0.1)
            via("Metal1", "Via1", "Metal2", middle, drain_y[net])
            reach.setdefault((net, drain_y[net]), []).append(middle)
        x, last = x + outline.width(), kind

    # Run each track from its spine
    for (net, track), xs in reach.items():
        box("Metal2", spine_x[net] - PAD / 2, track - PAD / 2, max(xs) + PAD / 2, track + PAD / 2)
        via("Metal2", "Via2", "Metal3", spine_x[net], track)
        spine_ends[net].append(track)

    # Cover the pmos fingers and the row's well ties with one NWell
    if any(kind == "pmos" for *_, kind in wells):
        box("NWell", row_x - 1.5, y - 1.5, x + 1.5, y + max(height + 1.0, 2.5))
    return y + height + 1.1 + len(gate_nets) * TRACK, x


# Stack the rows from the bottom
y, right = 1.0, 0.0
for name, entries, gate_nets, drain_nets in ROWS:
    y = y + len(drain_nets) * TRACK
    print(f"ea_fc: row {name} at y = {y:.2f} um")
    ceiling, end = draw_row(entries, y, gate_nets, drain_nets)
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
for net, ends in spine_ends.items():
    if not ends:
        continue
    x = spine_x[net]
    box("Metal3", x - 0.2, min(ends) - 0.4, x + 0.2, max(ends) + 0.4)
    if net in PORTS:
        label("Metal3", net, x, max(ends))


# Measure LU.b and the wide-line spaces of the drawing
def region(name):
    found = db.Region(top.begin_shapes_rec(layer(name)))
    return found.merged()


def distance(point, target):
    dx = max(target.left - point.x, 0, point.x - target.right)
    dy = max(target.bottom - point.y, 0, point.y - target.top)
    return math.hypot(dx, dy)


def latch_up_margin():
    active, implant, well = region("Activ"), region("pSD"), region("NWell")
    ndiff = (active - implant) - well
    ties = [polygon.bbox().to_dtype(layout.dbu) for polygon in ((active & implant) - well).each()]
    worst, where = 0.0, None
    for polygon in ndiff.each():
        shape = polygon.bbox().to_dtype(layout.dbu)
        steps_x = max(1, int(shape.width() / 0.5))
        steps_y = max(1, int(shape.height() / 0.5))
        for i in range(steps_x + 1):
            for j in range(steps_y + 1):
                point = db.DPoint(shape.left + shape.width() * i / steps_x, shape.bottom + shape.height() * j / steps_y)
                nearest = min(distance(point, tie) for tie in ties)
                if nearest > worst:
                    worst, where = nearest, point
    return worst, where


def wide_spaces(name, width, run, near):
    """Nearest space beside any part wider than width, over a parallel run above run, and its rule."""
    metal = region(name)
    pieces = list(metal.each())
    half = int(width / 2 / layout.dbu) + 1
    results = []
    for n, piece in enumerate(pieces):
        wide = db.Region(piece).sized(-half).sized(half) & db.Region(piece)
        if wide.is_empty():
            continue
        others = db.Region([other for m, other in enumerate(pieces) if m != n])
        pairs = wide.separation_check(others, int(near / layout.dbu), False, db.Region.Projection, 90,
                                      int(run / layout.dbu))
        space = min((pair.distance() * layout.dbu for pair in pairs.each()), default=None)
        closest = min((pair.distance() * layout.dbu for pair in wide.separation_check(others, int(near / layout.dbu)).each()),
                      default=None)
        results.append((space, wide.bbox().to_dtype(layout.dbu), closest))
    return results


print("ea_fc: measuring the drawing")
worst, where = latch_up_margin()
print(f"ea_fc: LU.b farthest N+ active from a substrate tie {worst:.2f} um at {where} "
      f"(rule 20 um, margin {20 - worst:.2f} um)")
shortfalls = [f"LU.b by {worst - 20:.2f} um"] if worst > 20 else []

RULES = [("Metal1", 0.3, 0.22), ("Metal2", 0.39, 0.24), ("Metal3", 0.39, 0.24), ("Metal4", 0.39, 0.24),
         ("Metal5", 0.39, 0.24), ("TopMetal2", 5.0, 5.0)]
for name, width, rule in RULES:
    run = 50.0 if name == "TopMetal2" else 1.0
    found = wide_spaces(name, width, run, 20.0)
    if not found:
        print(f"ea_fc: {name} has no line wider than {width:g} um")
        continue
    worst = None
    closest = min((each[2] for each in found if each[2] is not None), default=None)
    for space, where, _ in found:
        need = 0.6 if name != "TopMetal2" and min(where.width(), where.height()) > 10.0 else rule
        margin = None if space is None else space - need
        if worst is None or (margin is not None and (worst[0] is None or margin < worst[0])):
            worst = (margin, space, need, where)
    margin, space, need, where = worst
    if space is None:
        shortest = "none within 20 um" if closest is None else f"{closest:.3f} um"
        print(f"ea_fc: {name} wide lines ({len(found)}) have no neighbour within 20 um over a run above {run:g} um "
              f"(nearest over any run {shortest})")
    else:
        print(f"ea_fc: {name} nearest space beside a wide line {space:.3f} um at {where} "
              f"(rule {need:g} um, margin {margin:.3f} um, {len(found)} wide lines)")
        if margin < 0:
            shortfalls.append(f"{name} wide-line space by {-margin:.3f} um")

# Refuse a drawing that misses its own measured rules
if shortfalls:
    print(f"ea_fc: measured rules missed: {', '.join(shortfalls)}; no GDS written")
    sys.exit(1)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"ea_fc: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
