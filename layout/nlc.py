# Correction circuit layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import SPLIT, TRACK, Drawing, mos, nmos, pmos, repeat  # noqa: E402

OUTPUT = "build/gds/nlc.gds"

# matched devices, as (w, l, ng) of cells/nlc.spice
SIZES = {
    "XMIB": (8, 2, 1), "XMBN": (8, 2, 1), "XMVC": (8, 2, 1), "XMT": (61.76, 2, 8),
    "XMTHS": (33.36, 2, 4), "XMTHR": (31.12, 2, 4), "XMSAR": (20.8, 2, 2), "XMBZ": (16, 2, 2),
    "XMRR0": (1.2, 2, 1), "XMTT": (2.24, 2, 1), "XMAT": (32, 2, 4),
    "XMP1": (80, 1, 8), "XMP2": (80, 1, 8), "XMPT1": (6, 1, 1), "XMPT2": (6, 1, 1),
    "XMD1": (8, 8, 4), "XMD2": (8, 8, 4), "XMC1": (8, 8, 4), "XMC2": (8, 8, 4), "XMSAC": (4, 8, 2),
    "XMSVA1": (40, 2, 4), "XMSVA2": (40, 2, 4), "XMAF": (4, 1, 1), "XMAR": (12, 1, 3),
}

def unit(kind, name, gate, left, right):
    w, l, ng = SIZES[name]
    return mos(kind, round(w / ng, 3), l, gate, left, right)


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
# Matched pmos units on IB
units = {"T": unit("pmos", "XMT", "IB", "VIN", "tail"), "S": unit("pmos", "XMTHS", "IB", "VIN", "ws"),
         "R": unit("pmos", "XMTHR", "IB", "VIN", "r1"), "A": unit("pmos", "XMSAR", "IB", "VIN", "sak"),
         "Z": unit("pmos", "XMBZ", "IB", "VIN", "vbz"), "I": unit("pmos", "XMIB", "IB", "VIN", "IB"),
         "N": unit("pmos", "XMBN", "IB", "VIN", "vbn"), "V": unit("pmos", "XMVC", "IB", "VIN", "vcas"),
         "O": unit("pmos", "XMRR0", "IB", "VIN", "vkr"), "U": unit("pmos", "XMTT", "IB", "VIN", "tailt"),
         "D": pmos(8, 2, "VIN", "VIN", "VIN"), "|": VIN_TIE}
unit_owners = {"T": "XMT", "S": "XMTHS", "R": "XMTHR", "A": "XMSAR", "Z": "XMBZ", "I": "XMIB",
               "N": "XMBN", "V": "XMVC", "O": "XMRR0", "U": "XMTT"}
UNITS = "|DTSRT|AIUNZ|TRSTD|", "|DTRST|ZVOA|TSRTD|"

# Input pair in its own well on tail
pair = {"A": unit("pmos", "XMP1", "VFB", "tail", "a1"), "B": unit("pmos", "XMP2", "VREF", "tail", "a2"),
        "D": unit("pmos", "XMP1", "tail", "tail", "tail"), "|": ("ntap", "tail")}
pair_owners = {"A": "XMP1", "B": "XMP2"}
PAIR_LOW, PAIR_HIGH = "|DABBA|ABBAD|", "|DBAAB|BAABD|"

# Trim pair of the servo in its own well on tailt
trim = {"P": unit("pmos", "XMPT1", "VREF", "tailt", "a1"), "Q": unit("pmos", "XMPT2", "vsv", "tailt", "a2"),
        "D": unit("pmos", "XMPT1", "tailt", "tailt", "tailt"), "|": ("ntap", "tailt")}
trim_owners = {"P": "XMPT1", "Q": "XMPT2"}
TRIM = "|DPQD|"

# Long nmos copies of a1 and a2
copies = {"A": unit("nmos", "XMD1", "a1", "VSS", "a1"), "B": unit("nmos", "XMD2", "a2", "VSS", "a2"),
          "C": unit("nmos", "XMC1", "a1", "VSS", "s1"), "E": unit("nmos", "XMC2", "a1", "VSS", "wr"),
          "S": unit("nmos", "XMSAC", "a1", "VSS", "sak"), "D": unit("nmos", "XMD1", "VSS", "VSS", "VSS"),
          "|": VSS_TIE}
copy_owners = {"A": "XMD1", "B": "XMD2", "C": "XMC1", "E": "XMC2", "S": "XMSAC"}
COPIES = "|DAB|D|ECD|", "|DCE|S|BAD|", "|DAB|S|ECD|", "|DCE|D|BAD|"

# Servo's sense pair on a1 and a2, beside the copies
sense = {"A": unit("nmos", "XMSVA1", "a1", "sts", "sp1"), "B": unit("nmos", "XMSVA2", "a2", "sts", "sp2"),
         "D": unit("nmos", "XMSVA1", "VSS", "VSS", "VSS"), "|": VSS_TIE}
sense_owners = {"A": "XMSVA1", "B": "XMSVA2"}
SENSE = "|DABBA|ABBAD|"

# Arm detector's pair in its own well on detect_tail
detector = {"F": unit("pmos", "XMAF", "VFB", "detect_tail", "detect_diode"),
            "R": unit("pmos", "XMAR", "VREF", "detect_tail", "near"), "|": ("ntap", "detect_tail")}
detector_owners = {"F": "XMAF", "R": "XMAR"}
DETECTOR = "|RFRR|"

# Rows from the bottom. The bleed sources XMBZS and XMBYR are drawn as two
# halves on either side of the diode that sets them. The arm detector, its
# set gate and the late inverters share the two rows above the logic and
# start at the spines, so that near and far stay short, and the servo's timer
# starts the two top rows, since tsv carries only 78 fF. The tracks of near
# and far have an ENB or VSS track between them, because far's swing coupled
# onto near adds to the Miller capacitance of XMAFN and delays the arming.
ROWS = [
    ("enable", [
        VIN_TIE, pmos(1, 8, "IB", "VIN", "hold"), pmos(0.5, 4, "hold", "VIN", "hd_n"),
        pmos(1, 0.4, "ENB", "VIN", "en"), pmos(0.5, 0.4, "en", "VIN", "IB"), pmos(0.5, 0.4, "en", "VIN", "sak"),
        pmos(1, 0.4, "sak", "VIN", "sa"), VIN_TIE, pmos(2, 0.4, "ENB", "VIN", "q_p"),
        pmos(0.5, 0.4, "arm", "VIN", "q_p"), pmos(2, 0.4, "armb", "q_p", "arm"),
        pmos(2, 0.4, "set", "VIN", "qb_p"), pmos(2, 0.4, "arm", "qb_p", "armb"), VIN_TIE,
        pmos(2, 0.4, "ENB", "VIN", "seen_p"), pmos(2, 0.4, "seenb", "seen_p", "seen"),
        pmos(0.5, 0.4, "seen", "VIN", "seen_p"), pmos(2, 0.4, "seen", "VIN", "seenb_p"),
        pmos(2, 0.4, "far_late", "seenb_p", "seenb"), pmos(2, 0.4, "sa", "seenb_p", "seenb"), VIN_TIE],
     ["hold", "IB", "ENB", "en", "sak", "sa", "armb", "set", "arm", "far_late", "seenb", "seen"],
     ["VIN", "hold", "IB", "en", "sak", "sa", "hd_n", "q_p", "arm", "qb_p", "armb", "seen_p", "seen", "seenb_p",
      "seenb"]),
    ("logic", [
        VSS_TIE, nmos(0.5, 0.45, "ENB", "VSS", "hold"), nmos(2, 0.45, "hold", "VSS", "hd_n"),
        nmos(0.5, 0.45, "sak", "VSS", "sa"), VSS_TIE, nmos(1, 0.45, "ENB", "VSS", "arm"),
        nmos(1, 0.45, "armb", "VSS", "arm"), nmos(1, 0.45, "set", "VSS", "armb"), nmos(1, 0.45, "arm", "VSS", "armb"),
        VSS_TIE, nmos(1, 0.45, "ENB", "VSS", "seen"), nmos(1, 0.45, "seenb", "VSS", "seen"),
        nmos(1, 0.45, "seen", "VSS", "seenb"), nmos(1, 0.45, "far_late", "seenb", "seenb_n"),
        nmos(1, 0.45, "sa", "VSS", "seenb_n"), nmos(0.5, 0.45, "ENB", "VSS", "seenb_n"), VSS_TIE],
     ["hold", "ENB", "sak", "sa", "armb", "set", "arm", "far_late", "seenb", "seen"],
     ["VSS", "hold", "sa", "hd_n", "arm", "armb", "seen", "seenb", "seenb_n"]),
    ("detector loads", [
        VSS_TIE, nmos(2, 0.45, "near", "VSS", "far"), nmos(2, 2, "detect_diode", "VSS", "near"),
        nmos(0.5, 0.45, "ENB", "VSS", "near"), nmos(0.5, 4, "arm", "VSS", "near"),
        nmos(2, 2, "detect_diode", "VSS", "detect_diode"), nmos(0.5, 0.45, "ENB", "VSS", "detect_diode"), VSS_TIE,
        nmos(1, 0.45, "arm", "VSS", "far"), nmos(0.5, 0.45, "ENB", "VSS", "far"),
        nmos(2, 0.45, "far", "set_n", "set"), nmos(1, 0.45, "seenb", "set_n", "set"),
        nmos(1, 0.45, "hd_n", "VSS", "set_n"), nmos(1, 0.45, "sa", "VSS", "set_n"),
        nmos(0.5, 2, "far", "VSS", "near_late"), nmos(0.5, 0.45, "near_late", "VSS", "far_late"), VSS_TIE,
        nmos(0.5, 0.45, "ENB", "VSS", "detect_tail"), VSS_TIE],
     ["near", "ENB", "far", "detect_diode", "arm", "seenb", "hd_n", "sa", "near_late"],
     ["near", "VSS", "far", "detect_diode", "set", "set_n", "near_late", "far_late", "detect_tail"]),
    ("detector", [
        *repeat(DETECTOR, detector), SPLIT, VIN_TIE, pmos(4, 2, "IB", "far_source", "far"),
        pmos(1, 0.4, "arm", "VIN", "far_source"), pmos(2, 0.4, "far", "VIN", "set_p1"),
        pmos(2, 0.4, "seenb", "set_p1", "set"), pmos(2, 0.4, "far", "VIN", "near_late"), VIN_TIE,
        pmos(2, 0.4, "sa", "VIN", "set_p2"), pmos(2, 0.4, "hd_n", "set_p2", "set"),
        pmos(1, 0.4, "near_late", "VIN", "far_late"), VIN_TIE,
        *fingers(4, unit("pmos", "XMAT", "IB", "detect_switch", "detect_tail")),
        pmos(4, 0.4, "arm", "VIN", "detect_switch"), VIN_TIE],
     ["VFB", "VREF", "far", "arm", "IB", "seenb", "sa", "hd_n", "near_late"],
     ["near", "detect_tail", "detect_diode", "far", "VIN", "far_source", "set_p1", "set", "near_late", "set_p2",
      "far_late", "detect_switch"]),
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
    ("sense", [
        *repeat(SENSE, sense), nmos(0.4, 9.7, "vbn", "VSS", "sts"), VSS_TIE, nmos(9.6, 2, "vbn", "sts", "stb"),
        nmos(1, 0.45, "fst", "stb", "VSS"), nmos(0.5, 0.45, "ENB", "VSS", "sts"), nmos(0.5, 0.45, "ENB", "VSS", "stb"),
        nmos(0.5, 0.45, "ENB", "VSS", "tailt"), VSS_TIE],
     ["a1", "VSS", "a2", "vbn", "fst", "ENB"], ["VSS", "sp1", "sts", "sp2", "stb", "tailt"]),
    ("pair low", [*repeat(PAIR_LOW, pair), SPLIT, *repeat(TRIM, trim)],
     ["VFB", "tail", "VREF", "vsv", "tailt"], ["a1", "tail", "a2", "tailt"]),
    ("pair high", repeat(PAIR_HIGH, pair), ["VFB", "tail", "VREF"], ["a1", "tail", "a2"]),
    ("servo", [
        VSS_TIE, nmos(0.5, 0.45, "armb", "VSS", "tsv"), nmos(2, 0.45, "tsv", "VSS", "fst"),
        nmos(0.5, 0.45, "armb", "VSS", "fst"), nmos(0.5, 0.45, "ENB", "VSS", "sn1"), nmos(0.5, 0.45, "ENB", "VSS", "vsv"),
        nmos(1, 0.45, "armb", "svr", "vsv"), nmos(1, 0.45, "en", "VREF", "svr"), VSS_TIE,
        nmos(8, 8, "sn1", "VSS", "sn1"), nmos(8, 8, "sn1", "VSS", "vsv"), VSS_TIE],
     ["tsv", "ENB", "armb", "en", "sn1"], ["VSS", "tsv", "fst", "sn1", "vsv", "svr", "VREF"]),
    ("servo mirrors", [
        VIN_TIE, pmos(1, 8, "IB", "VIN", "tsv"), pmos(0.5, 4, "tsv", "VIN", "fsn"), pmos(0.5, 0.4, "armb", "fsn", "fst"),
        pmos(0.5, 0.4, "en", "VIN", "sp1"), pmos(0.5, 0.4, "en", "VIN", "sp2"), VIN_TIE,
        pmos(8, 8, "sp1", "VIN", "sp1"), pmos(8, 8, "sp1", "VIN", "sn1"), VIN_TIE,
        pmos(7.7, 8, "sp2", "VIN", "VIN"), pmos(8, 8, "sp2", "VIN", "vsv"), pmos(8, 8, "sp2", "VIN", "sp2"), VIN_TIE],
     ["tsv", "IB", "en", "armb", "sp1", "sp2"], ["VIN", "tsv", "fsn", "fst", "sp1", "sp2", "sn1", "vsv"]),
]

check(UNITS, unit_owners)
check([PAIR_LOW, PAIR_HIGH], pair_owners)
check([TRIM], trim_owners)
check(COPIES, copy_owners)
check([SENSE], sense_owners)
check([DETECTOR], detector_owners)

PORTS = ["VIN", "VSS", "VREF", "VFB", "VSNS", "VG", "IB", "ENB"]
PROBES = ["arm", "hd_n", "vsv", "fst", "zs", "yr"]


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


# Spines from the capacitor column rightwards. The nets that load the rate,
# hold and servo timing come last, nearest the rows, so that their Metal2
# tracks are short.
NETS = ["VSS", "VIN", "IB", "ENB", "en", "vbn", "vcas", "vcasp", "vbz", "vbp", "tail", "VFB", "VREF", "tailt",
        "vsv", "svr", "fsn", "fst", "stb", "sts", "sak", "sa", "st1", "st2", "kv", "qc", "cr", "kp", "kd", "ck",
        "y2", "z2", "nks", "nkr", "vks", "vkr", "gs1", "gr1", "a2", "a1", "VG", "yr", "zs", "wr", "ws", "r1", "s1",
        "sn1", "sp1", "sp2", "armb", "tsv"]

# Nets of the four bottom rows, each on the column of a net that stays above
# the output row. The two timers take the last column, and the arm
# detector's path to the latch the columns before it, with detect_tail
# between near and far to keep far's swing off near.
SHARED = {"q_p": "kd", "qb_p": "ck", "seen_p": "y2", "seenb_p": "z2", "seenb_n": "nks", "set_p1": "nkr",
          "set_p2": "vks", "set_n": "vkr", "far_source": "gs1", "detect_switch": "gr1", "near_late": "a2",
          "far_late": "a1", "seen": "yr", "hd_n": "zs", "arm": "wr", "set": "ws", "seenb": "r1",
          "detect_diode": "s1", "near": "sn1", "detect_tail": "sp1", "far": "sp2", "hold": "tsv"}

# Check that every net has a spine, and a track in a row that lists its own
for name, entries, *order in ROWS:
    used = set(sum(nets_of(entries), []))
    missing = (used - set(NETS) - set(SHARED)) | (used - set(sum(order, [])) if order else set())
    if missing:
        sys.exit(f"nlc: row {name} uses nets without a spine or a track: {sorted(missing)}")

# Capacitor column, as (name, side, top plate, bottom plate) from the top
CAPACITORS = [("XCF", 7.2, "tsv", "VSS"), ("XCSS", 25.8, "VSNS", "s1"), ("XCSR", 25.8, "VSNS", "r1"),
              ("XCSV", 36.5, "vsv", "VSS"), ("XCVC", 18.0, "vcas", "VSS"), ("XCVCP", 18.0, "VIN", "vcasp"),
              ("XCH", 4.6, "hold", "VSS")]
CAP_SPACE = 4.0
CAP_X = 1.0
COLUMN = max(size for _, size, _, _ in CAPACITORS)
SPINE_X0 = CAP_X + COLUMN + 8.0
draw = Drawing("nlc", NETS, SPINE_X0, SHARED)
spine_x, spine_ends = draw.spine_x, draw.spine_ends
box, via, label, pcell, place, strap = draw.box, draw.via, draw.label, draw.pcell, draw.place, draw.strap


def draw_row(entries, y, *order):
    """Draw a row with its tracks in the row's own order, and return the top of its gate tracks."""
    gate_nets, drain_nets = nets_of(entries, *order)
    return draw.draw_row(entries, y, gate_nets, drain_nets, oxide_runs=True)[0]


# Stack the rows from the bottom
y, row_y = 1.0, {}
for name, entries, *order in ROWS:
    y = y + len(nets_of(entries, *order)[1]) * TRACK
    print(f"nlc: row {name} at y = {y:.2f} um")
    row_y[name] = y
    y = draw_row(entries, y, *order) + 1.5

# Place the capacitor column left of the spines. The timer capacitor and the
# sense capacitors come first, beside the servo, pair and copy rows and far
# from the VG rows.
stack = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)

cap_top = y - 1.5
sense = []
for name, size, plus, minus in CAPACITORS:
    x, bottom = CAP_X, cap_top - size

    # Right-align the timer capacitors with the column, and put the hold capacitor beside the logic rows
    if name in ("XCF", "XCH"):
        x = CAP_X + COLUMN - size
    if name == "XCH":
        bottom = row_y["logic"]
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
draw.spines(PORTS + PROBES)

# Measure LU.b and the wide-line spaces, and write the GDS if they hold. Search
# 4 um around each wide line, far beyond every rule here, to keep the search short.
draw.measure_and_write(OUTPUT, near=4.0)
