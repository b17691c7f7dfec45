# Correction circuit layout

import math
import os
import sys

import klayout.db as db

OUTPUT = "build/gds/nlc.gds"
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

PAD = 0.32          # square metal pad around every via
TRACK = 0.7         # pitch of the Metal2 channel tracks
SPINE = 0.9         # pitch of the Metal3 spines
GAP = 0.34          # active to active between fingers, so that pSD and ThickGateOx merge
TAP_GAP = 1.2       # active to active between a tie and a finger
WELL_GAP = 6.0      # tie to tie between two NWells on different nets

# matched devices, as (w, l, ng) of cells/nlc.spice
SIZES = {
    "XMIB": (8, 2, 1), "XMBN": (8, 2, 1), "XMVC": (8, 2, 1), "XMT": (64, 2, 8),
    "XMTHS": (34, 2, 4), "XMTHR": (30.4, 2, 4), "XMSAR": (20.8, 2, 2), "XMBZ": (16, 2, 2),
    "XMRR0": (1.2, 2, 1),
    "XMP1": (80, 1, 8), "XMP2": (80, 1, 8),
    "XMD1": (8, 8, 4), "XMD2": (8, 8, 4), "XMC1": (8, 8, 4), "XMC2": (8, 8, 4), "XMSAC": (4, 8, 2),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("nlc")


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


# Cache the PCells, one variant at a time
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


# Rows of single fingers: (kind, w, l, gate, left strip, right strip), (tie, net) or ("split",)
def mos(kind, w, l, gate, left, right):
    return (kind, w, l, gate, left, right)


def pmos(w, l, gate, left, right):
    return mos("pmos", w, l, gate, left, right)


def nmos(w, l, gate, left, right):
    return mos("nmos", w, l, gate, left, right)


def unit(kind, name, gate, left, right):
    w, l, ng = SIZES[name]
    return mos(kind, round(w / ng, 3), l, gate, left, right)


def repeat(pattern, devices):
    return [devices[key] for key in pattern]


def check(patterns, owners):
    """A letter owned by a tuned device must occur exactly ng times over its rows."""
    letters = "".join(patterns)
    for letter, name in owners.items():
        if letters.count(letter) != SIZES[name][2]:
            sys.exit(f"nlc: {letters} holds {letters.count(letter)} fingers of {name}, "
                     f"which has ng = {SIZES[name][2]}")


def fingers(count, entry):
    return [entry] * count


VSS_TIE, VIN_TIE = ("ptap", "VSS"), ("ntap", "VIN")
SPLIT = ("split",)

# Matched pmos units on IB
units = {"T": unit("pmos", "XMT", "IB", "VIN", "tail"), "S": unit("pmos", "XMTHS", "IB", "VIN", "ws"),
         "R": unit("pmos", "XMTHR", "IB", "VIN", "r1"), "A": unit("pmos", "XMSAR", "IB", "VIN", "sak"),
         "Z": unit("pmos", "XMBZ", "IB", "VIN", "vbz"), "I": unit("pmos", "XMIB", "IB", "VIN", "IB"),
         "N": unit("pmos", "XMBN", "IB", "VIN", "vbn"), "V": unit("pmos", "XMVC", "IB", "VIN", "vcas"),
         "O": unit("pmos", "XMRR0", "IB", "VIN", "vkr"), "D": pmos(8, 2, "VIN", "VIN", "VIN"), "|": VIN_TIE}
unit_owners = {"T": "XMT", "S": "XMTHS", "R": "XMTHR", "A": "XMSAR", "Z": "XMBZ", "I": "XMIB",
               "N": "XMBN", "V": "XMVC", "O": "XMRR0"}
UNITS = "|DTSRT|AINZ|TRSTD|", "|DTRST|ZVOA|TSRTD|"

# Input pair in its own well on tail
pair = {"A": unit("pmos", "XMP1", "VFB", "tail", "a1"), "B": unit("pmos", "XMP2", "VREF", "tail", "a2"),
        "D": unit("pmos", "XMP1", "tail", "tail", "tail"), "|": ("ntap", "tail")}
pair_owners = {"A": "XMP1", "B": "XMP2"}
PAIR_LOW, PAIR_HIGH = "|DABBA|ABBAD|", "|DBAAB|BAABD|"

# Long nmos copies of a1 and a2
copies = {"A": unit("nmos", "XMD1", "a1", "VSS", "a1"), "B": unit("nmos", "XMD2", "a2", "VSS", "a2"),
          "C": unit("nmos", "XMC1", "a1", "VSS", "s1"), "E": unit("nmos", "XMC2", "a1", "VSS", "wr"),
          "S": unit("nmos", "XMSAC", "a1", "VSS", "sak"), "D": unit("nmos", "XMD1", "VSS", "VSS", "VSS"),
          "|": VSS_TIE}
copy_owners = {"A": "XMD1", "B": "XMD2", "C": "XMC1", "E": "XMC2", "S": "XMSAC"}
COPIES = "|DAB|D|ECD|", "|DCE|S|BAD|", "|DAB|S|ECD|", "|DCE|D|BAD|"

# Rows from the bottom. The bleed sources XMBZS and XMBYR are drawn as two
# halves on either side of the diode that sets them.
ROWS = [
    ("enable", [
        VIN_TIE, pmos(1, 0.4, "ENB", "VIN", "en"), pmos(0.5, 0.4, "en", "VIN", "IB"),
        pmos(0.5, 0.4, "en", "VIN", "sak"), pmos(1, 0.4, "sak", "VIN", "sa"), pmos(1, 8, "IB", "VIN", "hold"),
        pmos(0.5, 4, "hold", "VIN", "hd_n"), VIN_TIE, pmos(2, 0.4, "hd_n", "VIN", "set_p"),
        pmos(2, 0.4, "sa", "set_p", "set"), pmos(2, 0.4, "ENB", "VIN", "q_p"), pmos(2, 0.4, "armb", "q_p", "arm"),
        pmos(2, 0.4, "set", "VIN", "qb_p"), pmos(2, 0.4, "arm", "qb_p", "armb"), VIN_TIE],
     ["hold", "IB", "ENB", "en", "sak", "sa", "armb", "set", "arm", "hd_n"],
     ["VIN", "hold", "IB", "en", "sak", "sa", "hd_n", "set_p", "set", "q_p", "arm", "qb_p", "armb"]),
    ("logic", [
        VSS_TIE, nmos(0.5, 0.45, "sak", "VSS", "sa"), nmos(0.5, 0.45, "ENB", "VSS", "hold"),
        nmos(2, 0.45, "hold", "VSS", "hd_n"), nmos(1, 0.45, "hd_n", "VSS", "set"), nmos(1, 0.45, "sa", "VSS", "set"),
        VSS_TIE, nmos(1, 0.45, "ENB", "VSS", "arm"), nmos(1, 0.45, "armb", "VSS", "arm"),
        nmos(1, 0.45, "set", "VSS", "armb"), nmos(1, 0.45, "arm", "VSS", "armb"), VSS_TIE],
     ["hold", "ENB", "sak", "hd_n", "sa", "armb", "set", "arm"], ["VSS", "hold", "sa", "hd_n", "set", "arm", "armb"]),
    ("output", [
        VSS_TIE, *fingers(4, nmos(10, 0.5, "zs", "VSS", "VG")), VSS_TIE,
        nmos(4, 0.5, "qc", "kv", "VG"), nmos(4, 0.45, "arm", "VSS", "kv"), nmos(0.5, 0.45, "ENB", "VSS", "kv"),
        nmos(1, 0.45, "sa", "st1", "VG"), nmos(1, 0.45, "armb", "st2", "st1"), nmos(1, 0.5, "qc", "VSS", "qc"), VSS_TIE,
        *fingers(4, nmos(4, 2, "vbn", "VSS", "st2")), nmos(0.5, 0.45, "ENB", "VSS", "st2"), VSS_TIE],
     ["arm", "ENB", "sa", "armb", "vbn", "zs", "qc"], ["VSS", "qc", "VG", "kv", "st1", "st2"]),
    ("clamps", [
        VIN_TIE, pmos(5, 0.5, "VG", "VIN", "kd"), pmos(5, 0.5, "VG", "VIN", "ck"),
        *fingers(5, pmos(10, 0.5, "VG", "VIN", "cr")), VIN_TIE, pmos(1, 0.5, "cr", "VIN", "cr"),
        *fingers(2, pmos(10, 0.5, "cr", "VIN", "yr")), *fingers(2, pmos(5, 0.5, "cr", "VIN", "qc")), VIN_TIE]),
    ("source side", [
        VIN_TIE, *fingers(2, pmos(10, 0.5, "yr", "VIN", "VG")), pmos(8, 0.5, "yr", "VIN", "yr"),
        *fingers(2, pmos(10, 0.5, "yr", "VIN", "VG")), pmos(8, 0.5, "yr", "y2", "yr"), VIN_TIE,
        *fingers(2, pmos(9, 1, "kp", "VIN", "y2")), pmos(0.5, 0.4, "en", "VIN", "y2"), pmos(2, 1, "kp", "VIN", "kp"),
        pmos(2, 1, "vbp", "VIN", "yr"), pmos(2, 1, "vbp", "VIN", "vbp"), pmos(2, 1, "vbp", "VIN", "yr"),
        pmos(0.5, 0.4, "en", "VIN", "vbp"), VIN_TIE]),
    ("sink gain", [
        VSS_TIE, nmos(8, 0.5, "zs", "VSS", "zs"), *fingers(4, nmos(6, 0.5, "zs", "z2", "zs")), VSS_TIE,
        *fingers(2, nmos(9, 1, "kd", "VSS", "z2")), nmos(0.5, 0.45, "ENB", "VSS", "z2"),
        nmos(2, 1, "kd", "VSS", "kd"), nmos(2, 1, "kd", "VSS", "kp"), VSS_TIE,
        nmos(4, 2, "vbz", "VSS", "zs"), nmos(4, 2, "vbz", "VSS", "vbz"), nmos(4, 2, "vbz", "VSS", "zs"), VSS_TIE,
        nmos(4, 0.45, "armb", "VSS", "zs"),
        *fingers(2, nmos(4, 0.5, "ck", "VSS", "zs")), nmos(1, 0.5, "ck", "VSS", "ck"), VSS_TIE,
        *fingers(4, nmos(6.5, 1, "vbz", "VSS", "ck")), nmos(0.5, 0.45, "ENB", "VSS", "vbz"), VSS_TIE]),
    ("bias", [
        VSS_TIE, nmos(1.2, 2, "vbn", "VSS", "cr"), nmos(2, 2, "vbn", "VSS", "vbn"), nmos(4, 2, "vbn", "VSS", "vbp"),
        nmos(2, 2, "vbn", "VSS", "vcasp"), nmos(0.4, 2, "vbn", "VSS", "vks"), VSS_TIE,
        nmos(0.5, 0.45, "ENB", "VSS", "vbn"), nmos(0.5, 0.45, "ENB", "VSS", "tail"),
        nmos(0.5, 0.45, "ENB", "VSS", "en"), nmos(1, 12, "vcas", "VSS", "vcas"), nmos(0.5, 0.45, "ENB", "VSS", "vcas"),
        VSS_TIE]),
    ("sink side", [
        ("ntap", "ws"), *fingers(4, pmos(10, 0.5, "vks", "ws", "VSS")), ("ntap", "ws"), SPLIT,
        VIN_TIE, pmos(2, 1, "ws", "VIN", "ws"), *fingers(2, pmos(10, 1, "ws", "VIN", "gs1")),
        *fingers(4, pmos(10, 0.5, "vcasp", "gs1", "zs")), pmos(0.5, 0.4, "en", "VIN", "gs1"), VIN_TIE,
        pmos(4, 2, "nks", "VIN", "nks"), pmos(0.5, 0.4, "en", "VIN", "vks"), pmos(1, 8, "vcasp", "VIN", "vcasp"),
        pmos(0.5, 0.4, "en", "VIN", "vcasp"), VIN_TIE, SPLIT,
        ("ntap", "nks"), *fingers(4, pmos(10, 0.5, "vks", "nks", "vks")), ("ntap", "nks")]),
    ("source gain", [
        VSS_TIE, *fingers(2, nmos(5, 0.5, "vcas", "s1", "ws")), nmos(0.5, 0.45, "ENB", "VSS", "s1"), VSS_TIE,
        *fingers(4, nmos(10, 1, "wr", "VSS", "gr1")), nmos(4, 1, "wr", "VSS", "wr"), VSS_TIE,
        *fingers(4, nmos(10, 0.5, "vkr", "wr", "VIN")), VSS_TIE,
        *fingers(4, nmos(10, 0.5, "vcas", "gr1", "yr")), nmos(0.5, 0.45, "ENB", "VSS", "gr1"), VSS_TIE,
        *fingers(4, nmos(10, 0.5, "vkr", "nkr", "vkr")), nmos(4, 1, "nkr", "VSS", "nkr"),
        nmos(0.5, 0.45, "ENB", "VSS", "vkr"), VSS_TIE]),
    ("units low", repeat(UNITS[0], units)),
    ("units high", [
        *repeat(UNITS[1], units), *fingers(4, pmos(5, 0.5, "vcasp", "r1", "wr")), pmos(0.5, 0.4, "en", "VIN", "r1"),
        VIN_TIE]),
    *[(f"copies {n + 1}", repeat(pattern, copies), ["a1", "VSS", "a2"], ["s1", "VSS", "a1", "sak", "a2", "wr"])
      for n, pattern in enumerate(COPIES)],
    ("pair low", repeat(PAIR_LOW, pair), ["VFB", "tail", "VREF"], ["a1", "tail", "a2"]),
    ("pair high", repeat(PAIR_HIGH, pair), ["VFB", "tail", "VREF"], ["a1", "tail", "a2"]),
]

check(UNITS, unit_owners)
check([PAIR_LOW, PAIR_HIGH], pair_owners)
check(COPIES, copy_owners)

PORTS = ["VIN", "VSS", "VREF", "VFB", "VSNS", "VG", "IB", "ENB"]
PROBES = ["arm", "hd_n"]


def nets_of(entries, *order):
    """Gate and strip tracks in the row's own order where given, else in order of use with the rail first."""
    gates, strips = [], []
    for entry in entries:
        if entry[0] in ("ptap", "ntap"):
            found = [entry[1]]
        elif entry[0] in ("pmos", "nmos"):
            found = [entry[4], entry[5]]
            gates += [entry[3]] if entry[3] not in gates else []
        else:
            continue
        strips += [net for net in found if net not in strips]
    rails = [net for net in ("VSS", "VIN") if net in strips]
    strips = rails + [net for net in strips if net not in rails]
    if order:
        return [net for net in order[0] if net in gates], [net for net in order[1] if net in strips]
    return gates, strips


# Spines from the capacitor column rightwards. The nets that load the rate and
# hold timing come last, nearest the rows, so that their Metal2 tracks are short.
NETS = ["VSS", "VIN", "IB", "ENB", "en", "vbn", "vcas", "vcasp", "vbz", "vbp", "tail", "VFB", "VREF", "sak",
        "arm", "armb", "sa", "set", "q_p", "qb_p", "set_p", "hd_n", "st1", "st2", "kv", "qc", "cr", "kp", "kd",
        "ck", "y2", "z2", "nks", "nkr", "vks", "vkr", "gs1", "gr1", "a2", "a1", "VG", "yr", "zs", "wr", "ws",
        "r1", "s1", "hold"]

# Check that every net has a spine, and a track in a row that lists its own
for name, entries, *order in ROWS:
    used = set(sum(nets_of(entries), []))
    missing = (used - set(NETS)) | (used - set(sum(order, [])) if order else set())
    if missing:
        sys.exit(f"nlc: row {name} uses nets without a spine or a track: {sorted(missing)}")

CAP_X = 1.0
SPINE_X0 = CAP_X + 25.8 + 8.0
spine_x = {net: SPINE_X0 + n * SPINE for n, net in enumerate(NETS)}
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


def draw_row(entries, y, *order):
    """Place a row with its active bottom at y, then run every pin to its channel track."""
    gate_nets, drain_nets = nets_of(entries, *order)
    height = max(entry[1] for entry in entries if entry[0] in ("pmos", "nmos"))
    gate_y = {net: y + height + 1.1 + n * TRACK for n, net in enumerate(gate_nets)}
    drain_y = {net: y - 1.0 - n * TRACK for n, net in enumerate(drain_nets)}
    reach = {}
    x, last, wells, start = row_x, None, [], row_x
    oxide = db.DBox()

    # Place fingers and ties
    for entry in entries + [SPLIT]:
        kind = entry[0]

        # Cover each run of fingers between ties with one ThickGateOx box, since
        # fingers of unequal height leave notches narrower than TGO.e.
        if kind in ("split", "ptap", "ntap") and not oxide.empty():
            box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
            oxide = db.DBox()
        if kind == "split":
            wells.append((start, x))
            x, last = x + WELL_GAP, None
            start = x
            continue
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
        oxide += boxes(cell, "ThickGateOx")[0].moved(origin)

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

    # Cover the pmos fingers and their ties with one NWell for each well net
    if any(entry[0] == "pmos" for entry in entries):
        for left, right in wells:
            box("NWell", left - 1.5, y - 1.5, right + 1.5, y + max(height + 1.0, 2.5))
    return y + height + 1.1 + len(gate_nets) * TRACK


# Stack the rows from the bottom
y, row_y = 1.0, {}
for name, entries, *order in ROWS:
    y = y + len(nets_of(entries, *order)[1]) * TRACK
    print(f"nlc: row {name} at y = {y:.2f} um")
    row_y[name] = y
    y = draw_row(entries, y, *order) + 1.5

# Place the capacitor column left of the spines, the sense capacitors at the top, far from the VG rows
CAPACITORS = [("XCSS", 25.8, "VSNS", "s1"), ("XCSR", 25.8, "VSNS", "r1"), ("XCVC", 18.0, "vcas", "VSS"),
              ("XCVCP", 18.0, "VIN", "vcasp"), ("XCH", 4.6, "hold", "VSS")]
CAP_SPACE = 4.0
stack = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)


def strap(net, x, y):
    box("Metal4", x, y - 0.25, spine_x[net], y + 0.25)
    via("Metal3", "Via3", "Metal4", spine_x[net], y)
    spine_ends[net].append(y)


cap_top = y - 1.5
sense = []
for name, size, plus, minus in CAPACITORS:
    x, bottom = CAP_X, cap_top - size

    # Put the hold capacitor beside the logic rows, right-aligned with the column
    if name == "XCH":
        x, bottom = CAP_X + 25.8 - size, row_y["logic"]
    place(pcell("cmim", w=f"{size:g}u", l=f"{size:g}u"), x, bottom)
    print(f"nlc: {name} at ({x:.2f}, {bottom:.2f}), {plus} over {minus}")

    # Take the top plate out through a via stack on the right
    if plus == "VSNS":
        sense.append((x, bottom, size))
    else:
        level = bottom + size - 1.5
        box("TopMetal1", x + size - 1.5, level - 1.0, x + size + 5.0, level + 1.0)
        place(stack, x + size + 4.0, level)
        strap(plus, x + size + 4.0, level)

    # Take the bottom plate out on a Metal5 tab
    level = bottom + 1.0
    box("Metal5", x + size + 0.5, level - 0.5, x + size + 2.6, level + 0.5)
    via("Metal4", "Via4", "Metal5", x + size + 2.2, level)
    strap(minus, x + size + 2.2, level)
    cap_top = bottom - CAP_SPACE

# Join the two sense plates on TopMetal1
(x, upper, size), (_, lower, _) = sense
box("TopMetal1", x + size / 2 - 2.0, lower + size - 1.0, x + size / 2 + 2.0, upper + 1.0)
label("TopMetal1", "VSNS", x + size / 2, upper - CAP_SPACE / 2)

# Draw the spines and label them
for net, ends in spine_ends.items():
    if not ends:
        continue
    x = spine_x[net]
    box("Metal3", x - 0.2, min(ends) - 0.4, x + 0.2, max(ends) + 0.4)
    if net in PORTS + PROBES:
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
        reach = piece.bbox().enlarged(int(near / layout.dbu))
        others = db.Region([other for m, other in enumerate(pieces) if m != n and other.bbox().touches(reach)])
        pairs = wide.separation_check(others, int(near / layout.dbu), False, db.Region.Projection, 90,
                                      int(run / layout.dbu))
        space = min((pair.distance() * layout.dbu for pair in pairs.each()), default=None)
        closest = min((pair.distance() * layout.dbu for pair in wide.separation_check(others, int(near / layout.dbu)).each()),
                      default=None)
        results.append((space, wide.bbox().to_dtype(layout.dbu), closest))
    return results


print("nlc: measuring the drawing")
worst, where = latch_up_margin()
print(f"nlc: LU.b farthest N+ active from a substrate tie {worst:.2f} um at {where} "
      f"(rule 20 um, margin {20 - worst:.2f} um)")
shortfalls = [f"LU.b by {worst - 20:.2f} um"] if worst > 20 else []

RULES = [("Metal1", 0.3, 0.22), ("Metal2", 0.39, 0.24), ("Metal3", 0.39, 0.24), ("Metal4", 0.39, 0.24),
         ("Metal5", 0.39, 0.24), ("TopMetal2", 5.0, 5.0)]
for name, width, rule in RULES:
    run = 50.0 if name == "TopMetal2" else 1.0
    # Search 4 um around each wide line, far beyond every rule here, to keep the search short
    near = 20.0 if name == "TopMetal2" else 4.0
    found = wide_spaces(name, width, run, near)
    if not found:
        print(f"nlc: {name} has no line wider than {width:g} um")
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
        shortest = f"none within {near:g} um" if closest is None else f"{closest:.3f} um"
        print(f"nlc: {name} wide lines ({len(found)}) have no neighbour within {near:g} um over a run above {run:g} um "
              f"(nearest over any run {shortest})")
    else:
        print(f"nlc: {name} nearest space beside a wide line {space:.3f} um at {where} "
              f"(rule {need:g} um, margin {margin:.3f} um, {len(found)} wide lines)")
        if margin < 0:
            shortfalls.append(f"{name} wide-line space by {-margin:.3f} um")

# Refuse a drawing that misses its own measured rules
if shortfalls:
    print(f"nlc: measured rules missed: {', '.join(shortfalls)}; no GDS written")
    sys.exit(1)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"nlc: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
