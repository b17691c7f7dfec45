"""Start-up time and peak from the startup deck's record"""

import os
import sys

import measure

TOLERANCE = 0.02


def main():
    record = sys.argv[1] if len(sys.argv) > 1 else "startup.txt"
    table = measure.read_table(os.path.join(measure.signoff_dir(), record))
    t, vout, enable, ibias = table["time"], table["v(vout)"], table["enable"], table["ibias"]

    # time zero at the enable edge's midpoint
    edges = [start for start, rising in measure.find_edges(t, enable) if rising]
    if not edges:
        raise measure.MeasureError("no rising enable edge")
    high = enable >= 0.5
    after = (t >= edges[0]) & high
    t_enable = float(t[after][0])

    # judge against a final value that is itself regulated
    end = float(t[-1])
    final = measure.mean_over(t, vout, end - 100e-9, end)
    bias = float(ibias[-1])
    if not measure.started(bias, final):
        print(f"startup: not started (ibias {bias:.3g} uA, final vout {final:.4f} V)")
        return

    settle, _ = measure.settle_time(t, vout, t_enable, end, TOLERANCE)
    measure.report("t_settle_us", 1e6 * settle)
    measure.report("vout_peak_v", float(vout.max()))
    measure.report("vout_final_v", final)


if __name__ == "__main__":
    measure.main_guard(main)
