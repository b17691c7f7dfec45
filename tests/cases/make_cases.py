"""Write the waveform cases with known answers for the measurement tests"""

import os
import sys

import numpy as np

OUTPUT = "."


def write(name, columns):
    path = os.path.join(OUTPUT, name)
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")
    print(f"wrote {path}")


def dip(t, centre, depth, width):
    return -depth * np.exp(-(((t - centre) / width) ** 2))


def load_program(t):
    points = [(0, 50e-6), (10e-6, 50e-6), (10.2e-6, 5e-3), (20e-6, 5e-3), (20.2e-6, 50e-6),
              (30e-6, 50e-6), (30.2e-6, 5e-3), (40e-6, 5e-3), (40.2e-6, 50e-6), (40.4e-6, 50e-6),
              (40.6e-6, 5e-3), (50e-6, 5e-3)]
    times, values = zip(*points)
    return np.interp(t, times, values)


def time_grid(stop, coarse, fine_windows):
    """A simulator-like scale: coarse steps, 1 ns steps inside the given windows."""
    pieces = [np.arange(0, stop + coarse / 2, coarse)]
    for start, end in fine_windows:
        pieces.append(np.arange(start, end, 1e-9))
    return np.unique(np.round(np.concatenate(pieces), 15))


def load_step_case():
    # known figures: undershoot 120 mV, overshoot 90 mV, settle after the rise
    # 0.6 * ln(40/12) us, settle after the fall 0.4 * ln(30/12) us, pair undershoot 70 mV
    t = time_grid(50e-6, 20e-9, [(9.9e-6, 10.5e-6), (19.9e-6, 20.5e-6), (29.9e-6, 30.5e-6), (39.9e-6, 40.9e-6)])
    v = np.full_like(t, 1.2)
    v += dip(t, 10.1e-6, 0.120, 30e-9)
    tail = (t > 10.4e-6) & (t < 20e-6)
    v[tail] -= 0.040 * np.exp(-(t[tail] - 10e-6) / 0.6e-6) / np.exp(-0.4 / 0.6)
    v -= dip(t, 20.1e-6, 0.090, 30e-9)
    tail = (t > 20.4e-6) & (t < 30e-6)
    v[tail] += 0.030 * np.exp(-(t[tail] - 20e-6) / 0.4e-6) / np.exp(-0.4 / 0.4)
    v += dip(t, 30.1e-6, 0.050, 30e-9)
    v -= dip(t, 40.1e-6, 0.060, 30e-9)
    v += dip(t, 40.5e-6, 0.070, 30e-9)
    write("load_step.txt", {"time": t, "v(vout)": v, "v(prog)": load_program(t), "ibias": np.full_like(t, 1.0)})

    # the same record from a regulator whose bias never started
    write("load_step_dead.txt", {"time": t, "v(vout)": np.zeros_like(t), "v(prog)": load_program(t),
                                 "ibias": np.zeros_like(t)})


def startup_case():
    # enable at 100 ns, first-order rise to 1.2 V with 0.5 us, 4 percent overshoot bump
    t = time_grid(15e-6, 5e-9, [(0, 0.3e-6)])
    enable = np.clip((t - 100e-9) / 10e-9, 0, 1)
    rise = np.where(t > 110e-9, 1 - np.exp(-(t - 110e-9) / 0.5e-6), 0)
    v = 1.2 * rise - dip(t, 3e-6, 0.048, 0.2e-6)
    write("startup.txt", {"time": t, "v(vout)": v, "enable": enable, "ibias": np.full_like(t, 1.0)})


def main(folder):
    global OUTPUT
    OUTPUT = folder
    os.makedirs(folder, exist_ok=True)
    load_step_case()
    startup_case()


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
