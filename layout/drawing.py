# Drawing helpers and measured rules shared by the block layout scripts
#
# A block script makes one Drawing, places the kit's PCells through it row by
# row at coordinates of its own, and ends with measure_and_write(), which
# prints the LU.b and wide-line margins of the drawing and writes the GDS only
# when both hold.

import math
import os
import sys

import klayout.db as db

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

# Wide-line rules of the specification: layer, width above which a line is wide, space
RULES = [("Metal1", 0.3, 0.22), ("Metal2", 0.39, 0.24), ("Metal3", 0.39, 0.24), ("Metal4", 0.39, 0.24),
         ("Metal5", 0.39, 0.24), ("TopMetal2", 5.0, 5.0)]

SPLIT = ("split",)  # a row entry that closes one NWell and opens the next WELL_GAP further on
END = ("end",)


# Rows of single fingers: (kind, w, l, gate, left strip, right strip), (tie, net) or SPLIT
def mos(kind, w, l, gate, left, right):
    return (kind, w, l, gate, left, right)


def pmos(w, l, gate, left, right):
    return mos("pmos", w, l, gate, left, right)


def nmos(w, l, gate, left, right):
    return mos("nmos", w, l, gate, left, right)


def repeat(pattern, devices):
    return [devices[key] for key in pattern]


def distance(point, target):
    dx = max(target.left - point.x, 0, point.x - target.right)
    dy = max(target.bottom - point.y, 0, point.y - target.top)
    return math.hypot(dx, dy)


class Drawing:
    """One top cell, its PCell variants, and the spines that its rows run their tracks from."""

    def __init__(self, name, nets, spine_x0, shared=None):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.spine_x = {net: spine_x0 + n * SPINE for n, net in enumerate(nets)}
        self.row_x = self.spine_x[nets[-1]] + 2.5

        # A shared net runs on the column of its mate, below or above the mate's spine
        for net, mate in (shared or {}).items():
            self.spine_x[net] = self.spine_x[mate]
        self.spine_ends = {net: [] for net in self.spine_x}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, cut, upper, x, y):
        self.square(lower, x, y, PAD)
        self.square(cut, x, y, 0.19)
        self.square(upper, x, y, PAD)

    def label(self, name, text, x, y):
        number, _ = LAYERS[name]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, x, y))

    def pcell(self, name, **params):
        """The kit's PCell, one variant at a time"""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, LIBRARY, params)
        return self.variants[key]

    def boxes(self, cell, name):
        found = []
        shapes = cell.begin_shapes_rec(self.layer(name))
        while not shapes.at_end():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        return found

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def finger(self, kind, w, l):
        cell = self.pcell({"pmos": "pmosHV", "nmos": "nmosHV"}[kind], w=f"{w:g}u", l=f"{l:g}u", ng="1")
        active = self.boxes(cell, "Activ")
        outline = active[0]
        for each in active[1:]:
            outline += each
        strips = sorted(self.boxes(cell, "Metal1"), key=lambda strip: strip.left)
        gate = self.boxes(cell, "GatPoly")[0]
        return cell, outline, strips, gate

    def strap(self, net, x, y):
        """A Metal4 strap from x to the net's spine"""
        self.box("Metal4", x, y - 0.25, self.spine_x[net], y + 0.25)
        self.via("Metal3", "Via3", "Metal4", self.spine_x[net], y)
        self.spine_ends[net].append(y)

    def draw_row(self, entries, y, gate_nets, drain_nets, oxide_runs=False):
        """Place a row with its active bottom at y, run every pin to its channel track, and
        return the top of its gate tracks and the right end of its active."""
        height = max(entry[1] for entry in entries if entry[0] in ("pmos", "nmos"))
        gate_y = {net: y + height + 1.1 + n * TRACK for n, net in enumerate(gate_nets)}
        drain_y = {net: y - 1.0 - n * TRACK for n, net in enumerate(drain_nets)}
        reach = {}
        x, last, wells, start = self.row_x, None, [], self.row_x
        oxide = db.DBox()

        # Place fingers and ties
        for entry in entries + [END]:
            kind = entry[0]

            # With oxide_runs, cover each run of fingers between ties with one ThickGateOx
            # box, since fingers of unequal height leave notches narrower than TGO.e.
            if kind in ("split", "end", "ptap", "ntap") and not oxide.empty():
                self.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
                oxide = db.DBox()
            if kind in ("split", "end"):
                wells.append((start, x))
                if kind == "end":
                    break
                x, last = x + WELL_GAP, None
                start = x
                continue
            if kind in ("ptap", "ntap"):
                x += TAP_GAP if last else 0
                cell = self.pcell(f"{kind}1", w="1u", l="1u")
                self.place(cell, x, y)
                centre, net = x + 0.5, entry[1]
                self.box("Metal1", centre - 0.15, drain_y[net] - PAD / 2, centre + 0.15, y + 0.5)
                self.via("Metal1", "Via1", "Metal2", centre, drain_y[net])
                reach.setdefault((net, drain_y[net]), []).append(centre)
                x, last = x + 1.0, kind
                continue
            _, w, l, gate_net, left, right = entry
            x += (TAP_GAP if last in ("ptap", "ntap") else GAP) if last else 0
            cell, outline, strips, gate = self.finger(kind, w, l)
            origin = db.DVector(x - outline.left, y - outline.bottom)
            self.place(cell, origin.x, origin.y)
            if oxide_runs:
                oxide += self.boxes(cell, "ThickGateOx")[0].moved(origin)

            # Contact the gate above the active and climb to its track
            top_edge = y + outline.height()
            centre = origin.x + gate.center().x
            self.box("GatPoly", origin.x + gate.left, top_edge, origin.x + gate.right, top_edge + 0.6)
            self.square("Cont", centre, top_edge + 0.38, 0.16)
            self.box("Metal1", centre - 0.13, top_edge + 0.22, centre + 0.13, gate_y[gate_net])
            self.square("Metal1", centre, top_edge + 0.38, PAD)
            self.via("Metal1", "Via1", "Metal2", centre, gate_y[gate_net])
            reach.setdefault((gate_net, gate_y[gate_net]), []).append(centre)

            # Drop source and drain to their tracks
            for strip, net in zip(strips, (left, right)):
                middle = origin.x + strip.center().x
                self.box("Metal1", middle - 0.08, drain_y[net], middle + 0.08, y + 0.1)
                self.via("Metal1", "Via1", "Metal2", middle, drain_y[net])
                reach.setdefault((net, drain_y[net]), []).append(middle)
            x, last = x + outline.width(), kind

        # Run each track from its spine
        for (net, track), xs in reach.items():
            self.box("Metal2", self.spine_x[net] - PAD / 2, track - PAD / 2, max(xs) + PAD / 2, track + PAD / 2)
            self.via("Metal2", "Via2", "Metal3", self.spine_x[net], track)
            self.spine_ends[net].append(track)

        # Cover the pmos fingers and their ties with one NWell for each well net
        if any(entry[0] == "pmos" for entry in entries):
            for left, right in wells:
                self.box("NWell", left - 1.5, y - 1.5, right + 1.5, y + max(height + 1.0, 2.5))
        return y + height + 1.1 + len(gate_nets) * TRACK, x

    def spines(self, labelled):
        """Draw each used spine on Metal3 and label the named nets at its top. Two spines
        on one column must stay 1 um apart, or the drawing stops."""
        drawn = {}
        for net, ends in self.spine_ends.items():
            if not ends:
                continue
            x = self.spine_x[net]
            low, high = min(ends) - 0.4, max(ends) + 0.4
            for other, (other_low, other_high) in drawn.get(x, {}).items():
                if low < other_high + 1.0 and other_low < high + 1.0:
                    sys.exit(f"{self.name}: the spines of {net} and {other} meet on their column at x = {x:.2f} um")
            drawn.setdefault(x, {})[net] = (low, high)
            self.box("Metal3", x - 0.2, low, x + 0.2, high)
            if net in labelled:
                self.label("Metal3", net, x, max(ends))

    # Measure LU.b and the wide-line spaces of the drawing
    def region(self, name):
        found = db.Region(self.top.begin_shapes_rec(self.layer(name)))
        return found.merged()

    def latch_up_margin(self):
        dbu = self.layout.dbu
        active, implant, well = self.region("Activ"), self.region("pSD"), self.region("NWell")
        ndiff = (active - implant) - well
        ties = [polygon.bbox().to_dtype(dbu) for polygon in ((active & implant) - well).each()]
        worst, where = 0.0, None
        for polygon in ndiff.each():
            shape = polygon.bbox().to_dtype(dbu)
            steps_x = max(1, int(shape.width() / 0.5))
            steps_y = max(1, int(shape.height() / 0.5))
            for i in range(steps_x + 1):
                for j in range(steps_y + 1):
                    point = db.DPoint(shape.left + shape.width() * i / steps_x,
                                      shape.bottom + shape.height() * j / steps_y)
                    nearest = min(distance(point, tie) for tie in ties)
                    if nearest > worst:
                        worst, where = nearest, point
        return worst, where

    def wide_spaces(self, name, width, run, near):
        """Nearest space beside any part wider than width, over a parallel run above run, and its rule."""
        dbu = self.layout.dbu
        pieces = list(self.region(name).each())
        half = int(width / 2 / dbu) + 1
        results = []
        for n, piece in enumerate(pieces):
            wide = db.Region(piece).sized(-half).sized(half) & db.Region(piece)
            if wide.is_empty():
                continue
            reach = piece.bbox().enlarged(int(near / dbu))
            others = db.Region([other for m, other in enumerate(pieces) if m != n and other.bbox().touches(reach)])
            pairs = wide.separation_check(others, int(near / dbu), False, db.Region.Projection, 90, int(run / dbu))
            space = min((pair.distance() * dbu for pair in pairs.each()), default=None)
            closest = min((pair.distance() * dbu for pair in wide.separation_check(others, int(near / dbu)).each()),
                          default=None)
            results.append((space, wide.bbox().to_dtype(dbu), closest))
        return results

    def measure_and_write(self, output, near=20.0):
        """Print the measured margins, then write the GDS, or refuse it where a margin is negative.
        Each wide line is searched for neighbours within near (TopMetal2 within 20 um)."""
        name = self.name
        print(f"{name}: measuring the drawing")
        worst, where = self.latch_up_margin()
        print(f"{name}: LU.b farthest N+ active from a substrate tie {worst:.2f} um at {where} "
              f"(rule 20 um, margin {20 - worst:.2f} um)")
        shortfalls = [f"LU.b by {worst - 20:.2f} um"] if worst > 20 else []

        for metal, width, rule in RULES:
            run = 50.0 if metal == "TopMetal2" else 1.0
            search = 20.0 if metal == "TopMetal2" else near
            found = self.wide_spaces(metal, width, run, search)
            if not found:
                print(f"{name}: {metal} has no line wider than {width:g} um")
                continue
            worst = None
            closest = min((each[2] for each in found if each[2] is not None), default=None)
            for space, where, _ in found:
                need = 0.6 if metal != "TopMetal2" and min(where.width(), where.height()) > 10.0 else rule
                margin = None if space is None else space - need
                if worst is None or (margin is not None and (worst[0] is None or margin < worst[0])):
                    worst = (margin, space, need, where)
            margin, space, need, where = worst
            if space is None:
                shortest = f"none within {search:g} um" if closest is None else f"{closest:.3f} um"
                print(f"{name}: {metal} wide lines ({len(found)}) have no neighbour within {search:g} um "
                      f"over a run above {run:g} um (nearest over any run {shortest})")
            else:
                print(f"{name}: {metal} nearest space beside a wide line {space:.3f} um at {where} "
                      f"(rule {need:g} um, margin {margin:.3f} um, {len(found)} wide lines)")
                if margin < 0:
                    shortfalls.append(f"{metal} wide-line space by {-margin:.3f} um")

        # Refuse a drawing that misses its own measured rules
        if shortfalls:
            print(f"{name}: measured rules missed: {', '.join(shortfalls)}; no GDS written")
            sys.exit(1)

        os.makedirs(os.path.dirname(output), exist_ok=True)
        self.layout.write(output)
        print(f"{name}: wrote {output}, {self.top.dbbox().width():.1f} x {self.top.dbbox().height():.1f} um")
