"""Output ripple after a load kick, from the hold deck's record"""

import os

import numpy as np

import measure

DELAY = 5e-6
SPAN = 5e-6


def main():
    table = measure.read_table(os.path.join(measure.signoff_dir(), "hold.txt"))
    t, vout, program, ibias = table["time"], table["v(vout)"], table["v(prog)"], table["ibias"]

    # locate the kick
    edges = measure.find_edges(t, program)
    directions = [rising for _, rising in edges]
    if directions != [True, False]:
        raise measure.MeasureError(f"load program has edges {directions}, expected one rise and one fall")
    kick, fall = edges[0][0], edges[1][0]
    low, high = float(program.min()), float(program.max())
    back = np.nonzero((t > fall) & (program <= low + 0.01 * (high - low)))[0]
    if len(back) == 0:
        raise measure.MeasureError("load program does not return to its level after the kick")
    kick_end = float(t[back[0]])

    # check the regulator had started before the kick
    bias = measure.value_at(t, ibias, kick)
    before = measure.value_at(t, vout, kick)
    if not measure.started(bias, before):
        print(f"hold: not started (ibias {bias:.3g} uA, vout {before:.4f} V before the kick)")
        return

    # measure over the window after the kick
    start, stop = kick_end + DELAY, kick_end + DELAY + SPAN
    print(f"hold: kick {1e6 * kick:.3f} to {1e6 * kick_end:.3f} us, window {1e6 * start:.3f} to {1e6 * stop:.3f} us")
    level = measure.mean_over(t, vout, start, stop)
    ripple = measure.peak_to_peak(t, vout, start, stop)
    measure.report("vout_v", level, 5)

    # Withhold the ripple of an output that left regulation after the kick, because a
    # collapsed output is flat and would pass.
    if not measure.VOUT_LOW <= level <= measure.VOUT_HIGH:
        print(f"hold: output left regulation after the kick (mean {level:.4f} V, ripple {1e3 * ripple:.3g} mV)")
        return
    measure.report("ripple_mv", 1e3 * ripple)


if __name__ == "__main__":
    measure.main_guard(main)
