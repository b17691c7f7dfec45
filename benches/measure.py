"""Waveform measurements for the Mbarel benches"""

import math
import os
import sys

import numpy as np

# started condition
IBIAS_MIN_UA = 0.5
VOUT_LOW = 1.176
VOUT_HIGH = 1.224


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(header) < 2 or len(rows) < 4:
        raise MeasureError(f"{path}: too little data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")
    table = {name: data[:, column] for column, name in enumerate(header)}
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: scale is not monotonic")
    return table


def value_at(t, v, when):
    """Linear interpolation of v at time when."""
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} outside the record {t[0]:g}..{t[-1]:g}")
    return float(np.interp(when, t, v))


def mean_over(t, v, start, stop):
    """Time average of v over start..stop, trapezoidal."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    grid = np.linspace(start, stop, 201)
    values = np.interp(grid, t, v)
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} outside the record")
    return float(np.trapezoid(values, grid) / (stop - start))


def find_edges(t, signal):
    """Start times and directions of the steps of a two-level staircase signal.

    An edge starts where the signal last sat at its previous level (within 1 percent
    of the step) before it crossed the midpoint.
    """
    low, high = float(np.min(signal)), float(np.max(signal))
    span = high - low
    if span <= 0:
        raise MeasureError("signal has no steps")
    middle = low + span / 2
    above = signal > middle
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        level = low if rising else high
        start = index
        while start > 0 and abs(signal[start] - level) > 0.01 * span:
            start -= 1
        edges.append((float(t[start]), rising))
    return edges


def started(ibias_ua, vout):
    """The bias runs and the output lies in its window."""
    return ibias_ua >= IBIAS_MIN_UA and VOUT_LOW <= vout <= VOUT_HIGH


def undershoot(t, v, start, stop):
    """Pre-step level at start minus the lowest value in start..stop, in volts."""
    window = (t >= start) & (t <= stop)
    if not np.any(window):
        raise MeasureError("no samples in the step window")
    before = value_at(t, v, start)
    return max(0.0, before - float(np.min(v[window])))


def overshoot(t, v, start, stop):
    """Highest value in start..stop minus the pre-step level at start, in volts."""
    window = (t >= start) & (t <= stop)
    if not np.any(window):
        raise MeasureError("no samples in the step window")
    before = value_at(t, v, start)
    return max(0.0, float(np.max(v[window])) - before)


def settle_time(t, v, start, stop, tolerance, final_window=100e-9):
    """Time from start until v stays within tolerance (a fraction) of its final value.

    The final value is the mean over the last final_window before stop. The record must
    end settled, otherwise the figure would be meaningless.
    """
    final = mean_over(t, v, stop - final_window, stop)
    band = tolerance * abs(final)
    window = (t >= start) & (t <= stop)
    times, values = t[window], v[window]
    if len(times) < 2:
        raise MeasureError("no samples in the settling window")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError("output still outside the band at the end of the record")
    # interpolate the last crossing into the band
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - final) - band, abs(values[last + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start), final


def step_figures(t, v, rise, fall, stop):
    """Undershoot, overshoot and settling to 1 percent of a rise at rise and a fall at fall."""
    return {"undershoot": undershoot(t, v, rise, fall), "overshoot": overshoot(t, v, fall, stop),
            "settle_rise": settle_time(t, v, rise, fall, 0.01)[0],
            "settle_fall": settle_time(t, v, fall, stop, 0.01)[0]}


def peak_to_peak(t, v, start, stop):
    """Highest minus lowest value of v over start..stop, in the unit of v."""
    if stop <= start:
        raise MeasureError("empty ripple window")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} outside the record {t[0]:g}..{t[-1]:g}")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"only {np.count_nonzero(inside)} samples in the window {start:g}..{stop:g}")
    values = np.concatenate([v[inside], np.interp([start, stop], t, v)])
    return float(values.max() - values.min())


def tian_loop_gain(va1, vb1, i1, va2, vb2, i2):
    """Loop gain from Tian's two injections at a break between nodes a and b.

    Run 1 drives the series source (vb - va = 1), run 2 injects 1 A into node a.
    i is the current from a into b. The driver side is i = Gm*vb - Ya*va (+ injection),
    the sensed side i = Yb*vb, and the loop gain is T = -Gm/(Ya + Yb), positive at DC
    for negative feedback.
    """
    va1, vb1, i1 = np.asarray(va1), np.asarray(vb1), np.asarray(i1)
    va2, vb2, i2 = np.asarray(va2), np.asarray(vb2), np.asarray(i2)
    if np.any(np.abs(vb1 - va1 - 1) > 1e-6):
        raise MeasureError("run 1 does not have a unit series injection")
    if np.any(np.abs(vb2 - va2) > 1e-9 * np.maximum(1, np.abs(va2))):
        raise MeasureError("run 2 has a series voltage")
    yb = i2 / vb2
    difference = yb - 1 / vb2
    ya = i1 - difference * vb1
    gm = difference + ya
    return -gm / (ya + yb)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a complex loop gain.

    The phase is unwrapped from the lowest frequency, where the loop gain of a
    negative-feedback loop is positive real. The first crossing of unity from above
    is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: wrong sign")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below unity")
    k = below[0]
    # interpolate in log-log
    lf0, lf1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    lm0, lm1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = lm0 / (lm0 - lm1)
    unity = 10 ** (lf0 + share * (lf1 - lf0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return unity, 180.0 + phase_at


def signoff_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def main_guard(function):
    """Run a post script: any measurement error exits non-zero."""
    try:
        function()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
