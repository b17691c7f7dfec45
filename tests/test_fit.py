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
