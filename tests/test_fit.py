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


def test_newton_blocks_recovers_two_blocks():
    # figures of each block are products and quotients of its own values
    def evaluate(values):
        return {"p": values["a"] * values["b"], "q": values["a"] / values["b"] ** 2,
                "r": values["c"] ** 2 * values["d"], "s": values["d"] / values["c"]}

    targets = {"p": 6.0, "q": 2.0 / 9.0, "r": 20.0, "s": 2.5}
    values = fit.newton_blocks(evaluate, [(["a", "b"], ["p", "q"]), (["c", "d"], ["r", "s"])],
                               {"a": 1.0, "b": 1.0, "c": 1.0, "d": 1.0}, targets, limit=40)
    assert values["a"] == pytest.approx(2.0, rel=5e-3)
    assert values["b"] == pytest.approx(3.0, rel=5e-3)
    assert values["c"] == pytest.approx(2.0, rel=5e-3)
    assert values["d"] == pytest.approx(5.0, rel=5e-3)


def test_newton_blocks_unreachable_target_fails():
    # the figure stays within 1 to 2 whatever the value
    def evaluate(values):
        return {"p": 1 + values["a"] / (1 + values["a"])}

    with pytest.raises(fit.FitError):
        fit.newton_blocks(evaluate, [(["a"], ["p"])], {"a": 1.0}, {"p": 3.0}, limit=10)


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
