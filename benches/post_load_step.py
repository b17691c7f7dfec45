"""Load step figures from the load_step deck's record"""

import os

import measure


def main():
    table = measure.read_table(os.path.join(measure.signoff_dir(), "load_step.txt"))
    t, vout, program, ibias = table["time"], table["v(vout)"], table["v(prog)"], table["ibias"]

    # locate the five load edges
    edges = measure.find_edges(t, program)
    directions = [rising for _, rising in edges]
    if directions != [True, False, True, False, True]:
        raise measure.MeasureError(f"load program has edges {directions}, expected rise, fall, rise, fall, rise")
    starts = [start for start, _ in edges]
    end = float(t[-1])

    # check the regulator had started before the first step
    bias = measure.value_at(t, ibias, starts[0])
    before = measure.value_at(t, vout, starts[0])
    if not measure.started(bias, before):
        print(f"load_step: not started (ibias {bias:.3g} uA, vout {before:.4f} V before the step)")
        return

    # single steps
    single = measure.step_figures(t, vout, starts[0], starts[1], starts[2])
    measure.report("undershoot_mv", 1e3 * single["undershoot"])
    measure.report("overshoot_mv", 1e3 * single["overshoot"])
    measure.report("settle_rise_us", 1e6 * single["settle_rise"])
    measure.report("settle_fall_us", 1e6 * single["settle_fall"])

    # a fall then a rise 200 ns later, both against the level before the fall
    measure.report("pair_overshoot_mv", 1e3 * measure.overshoot(t, vout, starts[3], starts[4]))
    level = measure.value_at(t, vout, starts[3])
    window = (t >= starts[4]) & (t <= end)
    measure.report("pair_undershoot_mv", 1e3 * max(0.0, level - float(vout[window].min())))
    pair_settle, _ = measure.settle_time(t, vout, starts[4], end, 0.01)
    measure.report("pair_settle_us", 1e6 * pair_settle)


if __name__ == "__main__":
    measure.main_guard(main)
