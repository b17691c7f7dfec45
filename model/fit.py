"""Fits of the loop model to block records"""

import math
import re

import numpy as np

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+[a-z]+=.*)?\s*$")


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def parse_figures(text):
    """Every 'name = number' line of a simulator's output, last value kept"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise FitError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def pass_current(vsg, scale, vth, slope, vt):
    """EKV law of the pass device, as in model/mbarel.va"""
    return scale * np.logaddexp(0.0, (np.asarray(vsg) - vth) / (2 * slope * vt)) ** 2


def fit_pass(vsg, current, vt, low=5e-6, high=10e-3):
    """Scale, threshold and slope of the EKV law, least squares on log current"""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (current >= low) & (current <= high)
    if keep.sum() < 10:
        raise FitError(f"pass device record has {keep.sum()} points between {low:g} and {high:g} A")
    v, y = vsg[keep], np.log(current[keep])

    # coarse grid, then a fine one around the best point
    def search(slopes, thresholds):
        best = None
        for slope in slopes:
            law = 2 * np.log(np.logaddexp(0.0, (v[None, :] - thresholds[:, None]) / (2 * slope * vt)))
            offset = (y[None, :] - law).mean(axis=1)
            rms = np.sqrt(((y[None, :] - law - offset[:, None]) ** 2).mean(axis=1))
            k = int(np.argmin(rms))
            if best is None or rms[k] < best[0]:
                best = (rms[k], slope, thresholds[k], offset[k])
        return best

    slopes, thresholds = np.arange(0.9, 3.0, 0.02), np.arange(-0.2, 1.4, 0.005)
    rms, slope, vth, offset = search(slopes, thresholds)
    edge = on_edge(slope, slopes) or on_edge(vth, thresholds)
    fine_slopes = np.linspace(slope - 0.06, slope + 0.06, 61)
    fine_thresholds = np.linspace(vth - 0.015, vth + 0.015, 61)
    rms, slope, vth, offset = search(fine_slopes, fine_thresholds)
    edge = edge or on_edge(slope, fine_slopes) or on_edge(vth, fine_thresholds)
    if edge or rms > 0.05:
        raise FitError(f"pass device law did not converge (rms log error {rms:.3f}, slope {slope:.2f}, vth {vth:.3f})")
    return math.exp(offset), vth, slope


def fit_level(error, current, floor=5e-6):
    """Level, width and threshold of one branch, i = level*tanh(x/width) - threshold

    error is the output error referred to VOUT, and current the branch's current
    into VG, both signed so that the branch acts where both are positive."""
    x = np.asarray(error, dtype=float)
    y = np.asarray(current, dtype=float)
    keep = (x > 0) & (y >= floor)
    if keep.sum() < 10:
        raise FitError(f"level record has {keep.sum()} points past the edge")
    x, y = x[keep], y[keep]

    # least squares for level and threshold at each width
    widths = np.geomspace(5e-3, 5.0, 600)
    best = None
    for width in widths:
        basis = np.column_stack([np.tanh(x / width), -np.ones_like(x)])
        solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
        rms = float(np.sqrt(((basis @ solution - y) ** 2).mean()))
        if best is None or rms < best[0]:
            best = (rms, width, solution)
    rms, width, (level, threshold) = best
    if on_edge(width, widths) or level <= 0 or threshold <= 0 or rms > 0.05 * y.max():
        raise FitError(f"level fit did not converge (rms {rms:.3g} A, width {width:.3g} V)")
    return float(level), float(width), float(threshold)


def fit_servo(tau, step, reach, amplitude, duration):
    """Time constant, saturation width and range of the NLC's servo, all errors referred to VOUT

    step is the reference's move after an error of amplitude held for duration, which the
    model's law gives as duration/tau * width * tanh(amplitude/width)."""
    if tau <= 0 or reach <= 0 or step <= 0 or amplitude <= 0 or duration <= 0:
        raise FitError(f"servo figures tau {tau:.3g} s, step {step:.3g} V, range {reach:.3g} V cannot be fitted")
    target = step * tau / duration
    if target >= amplitude:
        raise FitError(f"servo step of {step:.3g} V in {duration:.3g} s is faster than its time constant allows")
    width = solve_increasing(lambda w: w * math.tanh(amplitude / w), target, 1e-6, 1e3, tolerance=1e-9)
    return tau, width, reach


def servo_reference(time, error, tau, width, reach, start, fast_tau=None, fast_until=None):
    """Reference move of the model's servo along a record of the output error, from rest at start

    The state is integrated as in model/mbarel.va, with fast_tau in place of tau until fast_until."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    state, trim = 0.0, np.zeros_like(time)
    for k in range(1, len(time)):
        if time[k] <= start:
            continue
        constant = fast_tau if fast_until is not None and time[k] < fast_until else tau
        step = time[k] - max(time[k - 1], start)
        drive = width / reach * math.tanh((error[k - 1] - reach * math.tanh(state)) / width) - 1e-3 * state
        state += step / constant * drive
        trim[k] = reach * math.tanh(state)
    return trim


def fall_law(current, fall, knee, rest):
    """Gain of a branch against pass current, relative to rest, as in model/mbarel.va"""
    current = np.asarray(current, dtype=float)
    return (1 + fall * rest / (rest + knee)) / (1 + fall * current / (current + knee))


def fit_fall(current, ratio, rest):
    """Fall and knee of a branch's gain against pass current, least squares on log ratio"""
    current = np.asarray(current, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if len(current) < 2 or np.any(ratio <= 0) or np.any(~np.isfinite(ratio)):
        raise FitError(f"gain ratios {ratio} cannot be fitted")
    falls, knees = np.linspace(0, 20, 401), np.geomspace(1e-5, 1e-1, 201)
    best = None
    for knee in knees:
        law = np.log(fall_law(current[None, :], falls[:, None], knee, rest))
        rms = np.sqrt(((law - np.log(ratio)[None, :]) ** 2).mean(axis=1))
        k = int(np.argmin(rms))
        if best is None or rms[k] < best[0]:
            best = (rms[k], falls[k], knee)
    rms, fall, knee = best
    if on_edge(fall, falls) or on_edge(knee, knees) or rms > 0.1:
        raise FitError(f"gain against load did not converge (rms log error {rms:.3f}, fall {fall:g}, knee {knee:g})")
    return float(fall), float(knee)


def gate_discharge(gate, law_current, ratio, bleed, knee):
    """Current that holds an output gate above its rest, as in model/mbarel.va, less the stage's rest current"""
    gate = np.asarray(gate, dtype=float)
    return np.asarray(law_current) / ratio + bleed * (1 - np.exp(-gate / knee))


def fit_gate(gate, force, out, vt, low=10e-9, high=400e-6):
    """Output device law, stage-to-output ratio and bleed of one branch from its forced gate

    gate is the output device's gate voltage above its rail, force the current
    that holds it there against the bleed and the diode, less the gain stage's
    rest current, and out the output device's current."""
    gate = np.asarray(gate, dtype=float)
    force = np.asarray(force, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(gate) < 20 or force.max() <= 0:
        raise FitError("gate record holds no forced current")
    scale, vth, slope = fit_pass(gate, out, vt, low=low, high=high)
    law = pass_current(gate, scale, vth, slope, vt)

    # least squares for 1/ratio, bleed and the stage's rest current at each knee
    knees = np.geomspace(5e-3, 0.5, 300)
    best = None
    for knee in knees:
        basis = np.column_stack([law, 1 - np.exp(-gate / knee), -np.ones_like(gate)])
        solution, *_ = np.linalg.lstsq(basis, force, rcond=None)
        rms = float(np.sqrt(((basis @ solution - force) ** 2).mean()))
        if best is None or rms < best[0]:
            best = (rms, knee, solution)
    rms, knee, (inverse, bleed, rest) = best
    if on_edge(knee, knees) or not 0.01 < inverse < 1 or bleed <= 0 or rest <= 0 \
            or rms > 0.02 * np.abs(force).max():
        raise FitError(f"gate law did not converge (rms {rms:.3g} A, ratio {1 / inverse:.3g}, "
                       f"bleed {bleed:.3g} A, knee {knee:.3g} V)")
    return {"out_is": scale, "out_vth": vth, "out_n": slope, "ratio": 1 / inverse, "bleed": bleed,
            "bleed_knee": knee, "stage_rest": rest}


def fit_divider(resistance, ratio, frequency, response):
    """Top and bottom resistors and capacitors from the DC load, DC ratio and one AC point"""
    if not (resistance > 0 and 0 < ratio < 1 and frequency > 0):
        raise FitError(f"divider record out of range (R {resistance:g}, ratio {ratio:g})")
    top, bottom = resistance * (1 - ratio), resistance * ratio
    conductance = 1 / top + 1 / bottom
    omega = 2 * math.pi * frequency
    if response.imag == 0:
        raise FitError("divider response has no imaginary part")

    # H (G + jwCt) = G1 + jwCff, split into real and imaginary parts
    total = (response.real * conductance - 1 / top) / (response.imag * omega)
    feedforward = (response.imag * conductance + response.real * omega * total) / omega
    if total <= 0 or feedforward < 0 or feedforward > total:
        raise FitError(f"divider capacitors out of range (Cff {feedforward:g}, total {total:g})")
    return top, bottom, feedforward, total - feedforward


def solve_increasing(function, target, low, high, tolerance=1e-6):
    """x in [low, high] where an increasing function reaches target, by bisection"""
    if not function(low) <= target <= function(high):
        raise FitError(f"{target:g} lies outside {function(low):g}..{function(high):g}")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        low, high = (middle, high) if function(middle) < target else (low, middle)
    return 0.5 * (low + high)


def solve_blocks(evaluate, blocks, start, targets, tolerance=2e-3, limit=15, step=0.05):
    """Positive values whose figures match targets, by Levenberg-Marquardt steps on logs

    blocks pairs each list of parameter names with the list of figure names
    that they set, in equal numbers. The k-th parameter of every block is
    perturbed in the same run, so the blocks must act on their own figures
    alone. evaluate(values) returns a dict of figures. The fit fails unless
    every figure comes within tolerance of its target."""
    def misses(figures):
        return [np.array([math.log(targets[n]) - math.log(figures[n]) for n in names]) for _, names in blocks]

    def worst(miss):
        return float(np.abs(np.expm1(-miss)).max())

    values = dict(start)
    figures = evaluate(values)
    damping = [1e-3] * len(blocks)
    for number in range(limit):
        miss = misses(figures)
        error = max(worst(m) for m in miss)
        print(f"fit: step {number}, worst figure error {error:.3g}", flush=True)
        if error < tolerance:
            return values

        # Jacobian of every block from one run for each parameter position
        width = len(blocks[0][0])
        jacobians = [np.zeros((width, width)) for _ in blocks]
        for k in range(width):
            trial = dict(values)
            for parameters, _ in blocks:
                trial[parameters[k]] = values[parameters[k]] * math.exp(step)
            moved = evaluate(trial)
            for b, (_, names) in enumerate(blocks):
                jacobians[b][:, k] = [(math.log(moved[n]) - math.log(figures[n])) / step for n in names]

        # raise the damping of each block whose squared miss grew, and try again
        for _ in range(6):
            trial = dict(values)
            for (parameters, names), jacobian, block_miss, mu in zip(blocks, jacobians, miss, damping):
                normal = jacobian.T @ jacobian
                change = np.linalg.solve(normal + mu * np.diag(np.diag(normal) + 1e-12), jacobian.T @ block_miss)
                change *= min(1.0, math.log(2) / max(np.abs(change).max(), 1e-12))
                trial.update({name: values[name] * math.exp(delta) for name, delta in zip(parameters, change)})
            try:
                moved = evaluate(trial)
                worse = [float(new @ new) > float(old @ old) for new, old in zip(misses(moved), miss)]
            except FitError:
                # a step that leaves a figure out is too long for every block
                worse = [True] * len(blocks)
            if not any(worse):
                break
            damping = [mu * 8 if bad else mu for mu, bad in zip(damping, worse)]
        else:
            # keep the blocks that still got worse where they were
            for (parameters, _), bad in zip(blocks, worse):
                if bad:
                    trial.update({name: values[name] for name in parameters})
            moved = evaluate(trial)
        damping = [mu / 3 if not bad else mu for mu, bad in zip(damping, worse)]
        values, figures = trial, moved
    error = max(worst(m) for m in misses(figures))
    if error < tolerance:
        return values
    raise FitError(f"fit did not converge in {limit} steps (worst figure error {error:.3g})")


def converge(update, start, tolerance=2e-3, limit=40):
    """Step update(values) -> (next values, worst relative error of these) until the error is below tolerance"""
    values = dict(start)
    for _ in range(limit):
        following, error = update(values)
        if error < tolerance:
            return values
        values = following
    raise FitError(f"fit did not converge in {limit} steps (error {error:.3g})")


def step_records(figures, load, edges, delays, source):
    """Output current after each edge of a step run, signed so that it should rise from zero

    Each edge starts with its name and amplitude, and the figures are named
    step_LOAD_EDGE_DELAYns_ua, as benches/ea_fc_block.sp prints them."""
    records = []
    for edge, amplitude, *_ in edges:
        names = [f"step_{load}_{edge}_{delay:g}ns_ua" for delay in delays]
        records.append(math.copysign(1.0, amplitude) * np.array(require(figures, names, source)))
    return np.array(records)


def fit_rise(times, records, low=0.1e-9, high=1e-6):
    """Shared time constant and each record's level of i = level*(1 - exp(-t/tau)), least squares"""
    t = np.asarray(times, dtype=float)
    y = np.atleast_2d(np.asarray(records, dtype=float))
    if t.ndim != 1 or len(t) < 3 or y.shape[1] != len(t) or not np.all(np.isfinite(y)) or not np.all(np.diff(t) > 0):
        raise FitError(f"rise record cannot be fitted ({y.shape[0]} records of {y.shape[1]} points, {len(t)} times)")
    if t[0] <= 0:
        raise FitError("rise record starts at or before its step")
    scale = np.abs(y).max(axis=1, keepdims=True)
    if np.any(scale == 0):
        raise FitError("rise record has a record of zeros")

    # each record's level by least squares at every time constant
    def search(taus):
        basis = 1 - np.exp(-t[None, :] / taus[:, None])
        levels = (y @ basis.T) / (basis * basis).sum(axis=1)[None, :]
        residual = (y[:, None, :] - levels[:, :, None] * basis[None, :, :]) / scale[:, :, None]
        rms = np.sqrt((residual ** 2).mean(axis=(0, 2)))
        k = int(np.argmin(rms))
        return rms[k], taus[k], levels[:, k]

    taus = np.geomspace(low, high, 401)
    rms, tau, levels = search(taus)
    edge = on_edge(tau, taus)
    step = taus[1] / taus[0]
    fine = np.geomspace(tau / step, tau * step, 201)
    rms, tau, levels = search(fine)
    if edge or on_edge(tau, fine) or np.any(levels <= 0) or rms > 0.1:
        raise FitError(f"rise did not converge (rms {rms:.3f} of each peak, tau {tau:.3g} s, levels {levels})")
    return float(tau), levels
def on_edge(value, grid):
    """True where a grid search stopped at the grid's first or last point"""
    return bool(value == grid[0] or value == grid[-1])
