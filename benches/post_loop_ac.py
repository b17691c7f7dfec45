"""Phase margin and unity-gain frequency from the record of the loop_ac or firing deck"""

import math
import os

import measure


def main():
    folder = measure.signoff_dir()
    paths = [os.path.join(folder, name) for name in ("loop_ac1.txt", "loop_ac2.txt")]
    if not any(os.path.exists(path) for path in paths):
        print("no loop record: the regulator had not started")
        return
    first, second = (measure.read_table(path) for path in paths)
    if len(first["frequency"]) != len(second["frequency"]) or any(first["frequency"] != second["frequency"]):
        raise measure.MeasureError("the two injections have different frequency points")
    table = {**first, **second}

    # combine the two injections
    def complex_column(name):
        return table[name + "_re"] + 1j * table[name + "_im"]

    gain = measure.tian_loop_gain(
        complex_column("va1"), complex_column("vb1"), complex_column("i1"),
        complex_column("va2"), complex_column("vb2"), complex_column("i2"))
    frequency = table["frequency"]

    unity, margin = measure.phase_margin(frequency, gain)
    measure.report("dc_gain_db", 20 * math.log10(abs(gain[0])))
    measure.report("ugf_mhz", unity / 1e6)
    measure.report("pm_deg", margin)


if __name__ == "__main__":
    measure.main_guard(main)
