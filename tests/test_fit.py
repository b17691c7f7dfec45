"""Tests of the model fits on records with known answers"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import fit  # noqa: E402
import measure  # noqa: E402
import model_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("model_cases"))
    model_cases.main(folder)
    return folder


def test_pass_law_recovered(cases):
    table = measure.read_table(os.path.join(cases, "pass_known.txt"))
    vt = fit.thermal_voltage(model_cases.PASS["temp"])
    scale, vth, slope = fit.fit_pass(table["vsg"], table["i(VD2)"], vt)
    assert scale == pytest.approx(model_cases.PASS["scale"], rel=0.02)
    assert vth == pytest.approx(model_cases.PASS["vth"], abs=2e-3)
    assert slope == pytest.approx(model_cases.PASS["slope"], rel=0.01)


def test_pass_law_doubled_current_doubles_scale(cases):
    table = measure.read_table(os.path.join(cases, "pass_double.txt"))
    vt = fit.thermal_voltage(model_cases.PASS["temp"])
    scale, vth, slope = fit.fit_pass(table["vsg"], table["i(VD2)"], vt)
    assert scale == pytest.approx(2 * model_cases.PASS["scale"], rel=0.02)
    assert vth == pytest.approx(model_cases.PASS["vth"], abs=2e-3)


def test_pass_record_garbled_fails(cases):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(cases, "pass_garbled.txt"))


def test_pass_record_too_short_fails():
    vsg = np.linspace(0.5, 0.6, 5)
    with pytest.raises(fit.FitError):
        fit.fit_pass(vsg, 1e-4 * np.ones(5), 0.026)


def test_pass_record_not_a_transistor_fails():
    vsg = np.linspace(0.3, 1.0, 200)
    with pytest.raises(fit.FitError):
        fit.fit_pass(vsg, 1e-3 * (1 + 0.5 * np.sin(40 * vsg)), 0.026)


@pytest.mark.parametrize("side, sign", [("SINK", -1), ("SOURCE", 1)])
def test_level_recovered(cases, side, sign):
    table = measure.read_table(os.path.join(cases, "transfer_known.txt"))
    error = table["d"] / 0.5
    level, width, threshold = fit.fit_level(sign * error, sign * table["inet"])
    known = getattr(model_cases, side)
    assert level == pytest.approx(known["level"], rel=0.02)
    assert width == pytest.approx(known["width"], rel=0.02)
    assert threshold == pytest.approx(known["threshold"], rel=0.02)


def test_level_swapped_sign_fails(cases):
    table = measure.read_table(os.path.join(cases, "transfer_known.txt"))
    error = table["d"] / 0.5
    with pytest.raises(fit.FitError):
        fit.fit_level(error, -table["inet"])


def test_level_factor_of_two(cases):
    table = measure.read_table(os.path.join(cases, "transfer_known.txt"))
    error = table["d"] / 0.5
    level, _, threshold = fit.fit_level(error, 2 * table["inet"])
    assert level == pytest.approx(2 * model_cases.SOURCE["level"], rel=0.02)
    assert threshold == pytest.approx(2 * model_cases.SOURCE["threshold"], rel=0.02)


def gate_record(cases, name="gate_known.txt"):
    table = measure.read_table(os.path.join(cases, name))
    return table["v(gate)"], table["sink_force"], table["sink_out"]


def test_gate_law_recovered(cases):
    gate, force, out = gate_record(cases)
    law = fit.fit_gate(gate, force, out, fit.thermal_voltage(model_cases.GATE["temp"]))
    known = model_cases.GATE
    assert law["out_is"] == pytest.approx(known["scale"], rel=0.02)
    assert law["out_vth"] == pytest.approx(known["vth"], abs=2e-3)
    assert law["ratio"] == pytest.approx(known["ratio"], rel=0.01)
    assert law["bleed"] == pytest.approx(known["bleed"], rel=0.02)
    assert law["bleed_knee"] == pytest.approx(known["knee"], rel=0.03)
    assert law["stage_rest"] == pytest.approx(known["rest"], rel=0.02)


def test_gate_law_doubled_output_halves_the_ratio_share(cases):
    gate, force, out = gate_record(cases)
    law = fit.fit_gate(gate, force, 2 * out, fit.thermal_voltage(model_cases.GATE["temp"]))
    assert law["out_is"] == pytest.approx(2 * model_cases.GATE["scale"], rel=0.02)
    assert law["ratio"] == pytest.approx(2 * model_cases.GATE["ratio"], rel=0.01)


def test_gate_law_swapped_sign_fails(cases):
    gate, force, out = gate_record(cases)
    with pytest.raises(fit.FitError):
        fit.fit_gate(gate, -force, out, fit.thermal_voltage(model_cases.GATE["temp"]))


def test_gate_record_garbled_fails(cases):
    with pytest.raises(measure.MeasureError):
        gate_record(cases, "gate_garbled.txt")


def test_gate_law_with_no_bleed_knee_in_range_fails(cases):
    # a bleed that saturates at once puts the knee below its grid
    gate, force, out = gate_record(cases)
    known = model_cases.GATE
    sharp = fit.gate_discharge(gate, out, known["ratio"], known["bleed"], 1e-4) - known["rest"]
    with pytest.raises(fit.FitError):
        fit.fit_gate(gate, sharp, out, fit.thermal_voltage(known["temp"]))


def test_gate_law_with_a_bleed_that_never_saturates_fails(cases):
    gate, force, out = gate_record(cases, "gate_soft.txt")
    with pytest.raises(fit.FitError, match="knee 0.5 V"):
        fit.fit_gate(gate, force, out, fit.thermal_voltage(model_cases.GATE["temp"]))


def test_solve_blocks_recovers_two_blocks():
    # figures of each block are products and quotients of its own values
    def evaluate(values):
        return {"p": values["a"] * values["b"], "q": values["a"] / values["b"] ** 2,
                "r": values["c"] ** 2 * values["d"], "s": values["d"] / values["c"]}

    targets = {"p": 6.0, "q": 2.0 / 9.0, "r": 20.0, "s": 2.5}
    values = fit.solve_blocks(evaluate, [(["a", "b"], ["p", "q"]), (["c", "d"], ["r", "s"])],
                               {"a": 1.0, "b": 1.0, "c": 1.0, "d": 1.0}, targets, limit=40)
    assert values["a"] == pytest.approx(2.0, rel=5e-3)
    assert values["b"] == pytest.approx(3.0, rel=5e-3)
    assert values["c"] == pytest.approx(2.0, rel=5e-3)
    assert values["d"] == pytest.approx(5.0, rel=5e-3)


def test_solve_blocks_unreachable_target_fails():
    # the figure stays within 1 to 2 whatever the value
    def evaluate(values):
        return {"p": 1 + values["a"] / (1 + values["a"])}

    with pytest.raises(fit.FitError):
        fit.solve_blocks(evaluate, [(["a"], ["p"])], {"a": 1.0}, {"p": 3.0}, limit=10)


def divider_response(top, bottom, feedforward, shunt, frequency):
    omega = 2 * math.pi * frequency
    return (1 / top + 1j * omega * feedforward) / (1 / top + 1 / bottom + 1j * omega * (feedforward + shunt))


def test_divider_recovered():
    response = divider_response(200e3, 200e3, 1.0e-12, 0.3e-12, 1e6)
    top, bottom, feedforward, shunt = fit.fit_divider(400e3, 0.5, 1e6, response)
    assert (top, bottom) == (pytest.approx(200e3), pytest.approx(200e3))
    assert feedforward == pytest.approx(1.0e-12, rel=1e-6)
    assert shunt == pytest.approx(0.3e-12, rel=1e-6)


def test_divider_unequal_legs():
    response = divider_response(300e3, 100e3, 0.5e-12, 2e-12, 1e6)
    top, bottom, feedforward, shunt = fit.fit_divider(400e3, 0.25, 1e6, response)
    assert (top, bottom) == (pytest.approx(300e3), pytest.approx(100e3))
    assert (feedforward, shunt) == (pytest.approx(0.5e-12, rel=1e-6), pytest.approx(2e-12, rel=1e-6))


def test_divider_swapped_sign_fails():
    response = divider_response(200e3, 200e3, 1.0e-12, 0.3e-12, 1e6)
    with pytest.raises(fit.FitError):
        fit.fit_divider(400e3, 0.5, 1e6, response.conjugate())


def test_parse_figures_reads_numbers_only():
    text = ("x = 1.5\nmeas_a               =  2.000000e-06 at=  1.0e-05\nnoise = nan\nb = oops\ny=-3e-3\n"
            "mean  =  4.9e-05 from=  8.5e-06 to=  8.9e-06\nz = 2 volts\n")
    figures = fit.parse_figures(text)
    assert figures == {"x": 1.5, "meas_a": 2e-6, "y": -3e-3, "mean": 4.9e-5}
    with pytest.raises(fit.FitError):
        fit.require(figures, ["x", "b"], "deck")


def test_solve_increasing():
    assert fit.solve_increasing(lambda x: x ** 3, 8.0, 0.0, 5.0) == pytest.approx(2.0, abs=1e-5)
    with pytest.raises(fit.FitError):
        fit.solve_increasing(lambda x: x ** 3, 500.0, 0.0, 5.0)


def test_converge_and_its_limit():
    # Newton steps on x^2 = 2
    def update(values):
        x = values["x"]
        return {"x": x - (x * x - 2) / (2 * x)}, abs(x * x / 2 - 1)

    assert fit.converge(update, {"x": 1.0})["x"] == pytest.approx(math.sqrt(2), rel=3e-3)

    def stuck(values):
        return {"x": values["x"]}, 0.5

    with pytest.raises(fit.FitError):
        fit.converge(stuck, {"x": 1.0})


def test_fall_recovered():
    currents = np.array([0.2e-3, 0.5e-3, 1e-3, 2e-3])
    ratio = fit.fall_law(currents, 3.0, 0.3e-3, 50e-6)
    fall, knee = fit.fit_fall(currents, ratio, 50e-6)
    assert fall == pytest.approx(3.0, rel=0.02)
    assert knee == pytest.approx(0.3e-3, rel=0.05)


def test_fall_doubled_ratio_is_not_the_same_law():
    currents = np.array([0.2e-3, 0.5e-3, 1e-3, 2e-3])
    ratio = fit.fall_law(currents, 3.0, 0.3e-3, 50e-6)
    with pytest.raises(fit.FitError):
        fit.fit_fall(currents, 2 * ratio, 50e-6)


def test_fall_swapped_sign_fails():
    currents = np.array([0.2e-3, 0.5e-3, 1e-3, 2e-3])
    with pytest.raises(fit.FitError):
        fit.fit_fall(currents, -fit.fall_law(currents, 3.0, 0.3e-3, 50e-6), 50e-6)


RISE_TIMES = np.array([5e-9, 10e-9, 20e-9])


def rise_records(tau, levels, times=RISE_TIMES):
    return np.array([level * (1 - np.exp(-times / tau)) for level in levels])


def test_rise_recovered():
    tau, levels = fit.fit_rise(RISE_TIMES, rise_records(12e-9, [1.5, 3.0]))
    assert tau == pytest.approx(12e-9, rel=2e-3)
    assert levels == pytest.approx([1.5, 3.0], rel=2e-3)


def test_rise_doubled_time_doubles_tau():
    tau, _ = fit.fit_rise(2 * RISE_TIMES, rise_records(12e-9, [1.5, 3.0]))
    assert tau == pytest.approx(24e-9, rel=2e-3)


def test_rise_doubled_current_keeps_tau():
    tau, levels = fit.fit_rise(RISE_TIMES, 2 * rise_records(12e-9, [1.5, 3.0]))
    assert tau == pytest.approx(12e-9, rel=2e-3)
    assert levels == pytest.approx([3.0, 6.0], rel=2e-3)


def test_rise_swapped_sign_fails():
    records = rise_records(12e-9, [1.5, 3.0])
    records[1] *= -1
    with pytest.raises(fit.FitError):
        fit.fit_rise(RISE_TIMES, records)


@pytest.mark.parametrize("records", [
    np.ones((2, 3)),                                    # instant step, tau on the grid's lower edge
    np.array([[1.0, 2.0, 4.0]]),                        # straight ramp, tau on the upper edge
    np.array([[0.4, float("nan"), 1.2]]),               # missing point
    np.array([[0.4, 0.7]]),                             # too few points
    np.array([[0.4, 1.5, 0.2]]),                        # no rise law
])
def test_rise_unfit_record_fails(records):
    with pytest.raises(fit.FitError):
        fit.fit_rise(RISE_TIMES[:records.shape[1]], records)


def step_text(load, edges, levels, tau):
    lines = []
    for (edge, amplitude), level in zip(edges, levels):
        for delay in (5, 10, 20):
            value = math.copysign(level, amplitude) * (1 - math.exp(-delay * 1e-9 / tau))
            lines.append(f"step_{load}_{edge}_{delay}ns_ua   =  {value:.6e} at=  1.0e-05")
    return "\n".join(lines) + "\n"


def test_step_records_signed_by_amplitude():
    edges = [("fall50", -0.05), ("rise50", 0.05)]
    figures = fit.parse_figures(step_text("5m", edges, [2.0, 1.0], 6e-9))
    records = fit.step_records(figures, "5m", edges, (5, 10, 20), "deck")
    assert np.all(records > 0)
    tau, levels = fit.fit_rise(RISE_TIMES, records)
    assert tau == pytest.approx(6e-9, rel=2e-3)
    assert levels == pytest.approx([2.0, 1.0], rel=2e-3)


def test_step_records_with_wrong_direction_fail():
    # the amplifier pushed VG the wrong way on the falling edge
    edges = [("fall50", -0.05), ("rise50", 0.05)]
    figures = fit.parse_figures(step_text("5m", [("fall50", 0.05), ("rise50", 0.05)], [2.0, 1.0], 6e-9))
    with pytest.raises(fit.FitError):
        fit.fit_rise(RISE_TIMES, fit.step_records(figures, "5m", edges, (5, 10, 20), "deck"))


def test_step_records_missing_or_garbled_fail():
    edges = [("fall50", -0.05), ("rise50", 0.05)]
    text = step_text("5m", edges, [2.0, 1.0], 6e-9)
    short = "\n".join(line for line in text.splitlines() if "rise50_10ns" not in line)
    garbled = text.replace("step_5m_fall50_20ns_ua   =  ", "step_5m_fall50_20ns_ua   =  x")
    for broken in (short, garbled, ""):
        with pytest.raises(fit.FitError):
            fit.step_records(fit.parse_figures(broken), "5m", edges, (5, 10, 20), "deck")


def test_step_program_of_the_bench():
    import model as bench

    _, edges = bench.step_program()
    assert [(name, amplitude) for name, amplitude, _ in edges] == [
        ("fall50", -0.05), ("rise50", 0.05), ("fall100", -0.1), ("rise100", 0.1)]
    assert [start for _, _, start in edges] == pytest.approx([4e-6, 10e-6, 16e-6, 22e-6])


def test_slew_law_through_two_poles():
    import model as bench

    values = {"ea_itail": 2.5e-6, "ea_adapt": 0.003, "ea_slew_tau": 20e-9, "ea_slew_power": 0.6}
    poles = [bench.slew_pole(values, current) for _, _, current in bench.STEP_LOADS]
    law = bench.slew_law(poles, values)
    assert law["ea_slew_tau"] == pytest.approx(20e-9, rel=1e-9)
    assert law["ea_slew_power"] == pytest.approx(0.6, rel=1e-9)
    with pytest.raises(fit.FitError):
        bench.slew_law([poles[0], -poles[1]], values)
def test_on_edge():
    grid = np.linspace(0.0, 1.0, 11)
    assert fit.on_edge(grid[0], grid) and fit.on_edge(grid[-1], grid)
    assert not fit.on_edge(grid[5], grid)


def test_level_unsaturated_record_fails(cases):
    # a linear source branch is fitted best by the widest tanh of the grid
    table = measure.read_table(os.path.join(cases, "transfer_unsaturated.txt"))
    error = table["d"] / 0.5
    with pytest.raises(fit.FitError, match="width 5 V"):
        fit.fit_level(error, table["inet"])
    level, width, _ = fit.fit_level(-error, -table["inet"])
    assert (level, width) == (pytest.approx(model_cases.SINK["level"], rel=0.05),
                              pytest.approx(model_cases.SINK["width"], rel=0.05))


def test_pass_law_past_the_grid_fails(cases):
    table = measure.read_table(os.path.join(cases, "pass_steep.txt"))
    vt = fit.thermal_voltage(model_cases.STEEP["temp"])
    with pytest.raises(fit.FitError, match="slope 3.04"):
        fit.fit_pass(table["vsg"], table["i(VD2)"], vt)


def test_fall_record_recovered(cases):
    table = measure.read_table(os.path.join(cases, "fall_known.txt"))
    fall, knee = fit.fit_fall(table["current"], table["ratio"], model_cases.FALL["rest"])
    assert fall == pytest.approx(model_cases.FALL["fall"], rel=0.02)
    assert knee == pytest.approx(model_cases.FALL["knee"], rel=0.05)


def test_fall_past_the_grid_fails(cases):
    table = measure.read_table(os.path.join(cases, "fall_steep.txt"))
    with pytest.raises(fit.FitError, match="fall 20"):
        fit.fit_fall(table["current"], table["ratio"], model_cases.FALL["rest"])


def test_gain_rising_with_load_fails(cases):
    # the law cannot rise, so the best fall is the grid's lower edge
    table = measure.read_table(os.path.join(cases, "fall_known.txt"))
    with pytest.raises(fit.FitError, match="fall 0"):
        fit.fit_fall(table["current"], 1 / table["ratio"], model_cases.FALL["rest"])


def test_servo_width_recovered_from_its_step():
    tau, width, amplitude, duration = 20e-6, 0.03, 0.12, 1e-6
    step = duration / tau * width * math.tanh(amplitude / width)
    assert fit.fit_servo(tau, step, 0.009, amplitude, duration) == pytest.approx((tau, width, 0.009), rel=1e-4)


def test_servo_step_beyond_its_time_constant_refused():
    with pytest.raises(fit.FitError):
        fit.fit_servo(20e-6, 0.2, 0.009, 0.12, 20e-6)


def test_servo_follows_small_error_with_its_time_constant():
    time = np.linspace(0, 100e-6, 20001)
    error = np.full_like(time, 2e-3)
    trim = fit.servo_reference(time, error, 20e-6, 0.03, 0.009, start=0.0)
    assert trim[np.searchsorted(time, 20e-6)] == pytest.approx(2e-3 * (1 - math.exp(-1)), rel=0.03)
    assert trim[-1] == pytest.approx(2e-3, rel=0.02)


def test_servo_stops_at_its_range():
    time = np.linspace(0, 400e-6, 40001)
    error = np.full_like(time, 0.03)
    trim = fit.servo_reference(time, error, 20e-6, 0.03, 0.009, start=0.0)
    assert trim.max() <= 0.009
    assert trim[-1] > 0.0085


def test_servo_fast_window_then_slow():
    time = np.linspace(0, 4e-6, 4001)
    error = np.full_like(time, 2e-3)
    trim = fit.servo_reference(time, error, 20e-6, 0.03, 0.009, start=0.0, fast_tau=0.5e-6, fast_until=2e-6)
    assert trim[np.searchsorted(time, 2e-6)] == pytest.approx(2e-3, rel=0.05)
