"""Write the block records with known answers for the model fit tests"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))

import fit  # noqa: E402

# known answers
PASS = {"scale": 2.7e-4, "vth": 0.46, "slope": 1.36, "temp": 85.0}
SINK = {"level": 3.0e-4, "width": 0.40, "threshold": 2.9e-5}
SOURCE = {"level": 2.0e-4, "width": 0.25, "threshold": 2.4e-5}
GATE = {"scale": 2.0e-5, "vth": 0.62, "slope": 1.26, "ratio": 5.2, "bleed": 3.9e-6, "knee": 0.08, "rest": 1.8e-6,
        "temp": 27.0}
# a source branch that rises linearly past its threshold, as at tt over the first 60 mV sweep
UNSATURATED = {"gain": 6.75e-4, "threshold": 2.4e-5}
# pass slope beyond the fit's grid of 0.9 to 3.0
STEEP = {**PASS, "slope": 3.1}
# gain against pass current, and one that falls further than the fit's grid of 0 to 20
FALL = {"fall": 3.0, "knee": 0.3e-3, "rest": 50e-6}
FALL_STEEP = {**FALL, "fall": 40.0}
LOADS = (0.2e-3, 0.5e-3, 1e-3, 2e-3)


def write(folder, name, columns, garble=None):
    path = os.path.join(folder, name)
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for number, row in enumerate(data):
            line = " ".join(f"{value:.9e}" for value in row)
            if garble is not None and number == garble:
                line = line.replace("e", "x", 1)
            handle.write(line + "\n")
    print(f"wrote {path}")


def pass_case(folder):
    vt = fit.thermal_voltage(PASS["temp"])
    gate = np.arange(0, 3.0001, 0.002)
    vsg = 3.0 - gate
    current = fit.pass_current(vsg, PASS["scale"], PASS["vth"], PASS["slope"], vt)
    columns = {"v-sweep": gate, "vsg": vsg, "i(VD2)": current}
    write(folder, "pass_known.txt", columns)
    write(folder, "pass_double.txt", {**columns, "i(VD2)": 2 * current})
    write(folder, "pass_garbled.txt", columns, garble=700)
    steep = fit.pass_current(vsg, STEEP["scale"], STEEP["vth"], STEEP["slope"], vt)
    write(folder, "pass_steep.txt", {**columns, "i(VD2)": steep})


def transfer_case(folder):
    # VFB from -260 to +260 mV past VREF, current into VG positive for the source
    time = np.linspace(37e-6, 89e-6, 2601)
    offset = np.linspace(-0.26, 0.26, 2601)
    error = offset / 0.5
    sink = np.maximum(0, SINK["level"] * np.tanh(-error / SINK["width"]) - SINK["threshold"])
    source = np.maximum(0, SOURCE["level"] * np.tanh(error / SOURCE["width"]) - SOURCE["threshold"])
    write(folder, "transfer_known.txt", {"time": time, "d": offset, "inet": source - sink})

    # the first sweep's 60 mV, which never shows the source saturate
    time = np.linspace(15e-6, 27e-6, 1201)
    offset = np.linspace(-0.06, 0.06, 1201)
    error = offset / 0.5
    sink = np.maximum(0, SINK["level"] * np.tanh(-error / SINK["width"]) - SINK["threshold"])
    source = np.maximum(0, UNSATURATED["gain"] * error - UNSATURATED["threshold"])
    write(folder, "transfer_unsaturated.txt", {"time": time, "d": offset, "inet": source - sink})


def fall_case(folder):
    currents = np.array(LOADS)
    for name, law in (("fall_known.txt", FALL), ("fall_steep.txt", FALL_STEEP)):
        ratio = fit.fall_law(currents, law["fall"], law["knee"], law["rest"])
        write(folder, name, {"current": currents, "ratio": ratio})


def gate_case(folder):
    # forced output gate of one branch, 0 to 0.9 V, with the output device's current
    vt = fit.thermal_voltage(GATE["temp"])
    gate = np.linspace(0, 0.9, 901)
    out = fit.pass_current(gate, GATE["scale"], GATE["vth"], GATE["slope"], vt)
    force = fit.gate_discharge(gate, out, GATE["ratio"], GATE["bleed"], GATE["knee"]) - GATE["rest"]
    columns = {"v(gate)": gate, "sink_force": force, "sink_out": out}
    write(folder, "gate_known.txt", columns)
    write(folder, "gate_garbled.txt", columns, garble=450)

    # a bleed still linear at 0.9 V, whose knee lies above the fit's grid
    soft = fit.gate_discharge(gate, out, GATE["ratio"], GATE["bleed"], 20.0) - GATE["rest"]
    write(folder, "gate_soft.txt", {**columns, "sink_force": soft})


def main(folder):
    pass_case(folder)
    transfer_case(folder)
    gate_case(folder)
    fall_case(folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
