#!/usr/bin/env python3
"""Fill in MOSFET junction areas from the finger geometry.

Writes as, ad, ps and pd on every sg13_hv MOSFET line of a cell that lacks
them, or with --check only reports the lines that lack them. Outer diffusions
are 0.34 um long and inner ones, shared between two gates, 0.38 um.
"""
import re
import sys

OUTER = 0.34
INNER = 0.38
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b(.*)$", re.I)


def value(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]] * 1e6
    return float(text) * 1e6


def diffusions(width_um, fingers):
    # each side lists its strips as outer or inner, the source taking the left end
    finger = width_um / fingers
    strips = fingers + 1
    source, drain = [], []
    for index in range(strips):
        kind = OUTER if index in (0, strips - 1) else INNER
        (source if index % 2 == 0 else drain).append(kind)
    area = lambda side: sum(finger * length for length in side)
    perimeter = lambda side: sum(2 * (finger + length) for length in side)
    return area(source), area(drain), perimeter(source), perimeter(drain)


def fill(line):
    match = DEVICE.match(line)
    if not match or re.search(r"\bas=", line):
        return line, False
    body, comment = match.group(7), ""
    if "$" in body:
        body, comment = body.split("$", 1)
        comment = " $" + comment
    params = dict(re.findall(r"(\w+)=(\S+)", body))
    width = value(params["w"])
    fingers = int(params.get("ng", 1))
    a_s, a_d, p_s, p_d = diffusions(width, fingers)
    head = line[: match.start(7)] + body.rstrip()
    text = f"{head} as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u{comment}"
    return text, True


def main(argv):
    check = "--check" in argv
    paths = [arg for arg in argv if arg != "--check"]
    missing = 0
    for path in paths:
        with open(path) as handle:
            lines = handle.read().split("\n")
        out = []
        for number, line in enumerate(lines, 1):
            following = lines[number] if number < len(lines) else ""
            if following.startswith("+") and "as=" in following:
                out.append(line)
                continue
            new, changed = fill(line)
            if changed:
                missing += 1
                if check:
                    print(f"{path}:{number}: no junction areas")
            out.append(line if check else new)
        if not check:
            with open(path, "w") as handle:
                handle.write("\n".join(out))
    if check:
        print(f"junction areas: {missing} MOSFET lines without them")
        return 1 if missing else 0
    print(f"junction areas: filled {missing} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
