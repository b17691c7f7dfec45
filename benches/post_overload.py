"""Settling after an overload from the overload deck's record"""

import os

import measure


def main():
    table = measure.read_table(os.path.join(measure.signoff_dir(), "overload.txt"))
    t, vout, pull = table["time"], table["v(vout)"], table["v(pull)"]

    # locate the pull and its release
    edges = measure.find_edges(t, pull)
    if [rising for _, rising in edges] != [True, False]:
        raise measure.MeasureError(f"pull program has edges {edges}, expected one rise and one fall")
    (start, _), (release, _) = edges
    end = float(t[-1])

    # Report the level before and while held, the peak after release and the
    # settling to 1 percent. Through 0.1 Ohm the output leaves its level
    # within the first percent of the pull's ramp, so read it 100 ns early.
    held = measure.value_at(t, vout, release)
    window = t >= release
    measure.report("vout_before_v", measure.value_at(t, vout, start - 100e-9))
    measure.report("vout_held_v", held)
    measure.report("peak_after_release_v", float(vout[window].max()))
    settle, _ = measure.settle_time(t, vout, release, end, 0.01)
    measure.report("settle_after_release_us", 1e6 * settle)


if __name__ == "__main__":
    measure.main_guard(main)
