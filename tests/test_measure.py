"""Tests of the bench measurements on signals with known answers"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import make_cases  # noqa: E402
import measure  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("cases"))
    make_cases.main(folder)
    return folder


def run_post(script, folder, name=None):
    if name:
        shutil.copy(os.path.join(folder, name), os.path.join(folder, script.replace("post_", "").replace(".py", ".txt")))
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key.strip()] = float(value)
    return result, figures


def flat(t, level=1.2):
    return np.full_like(t, level)


def bump(t, centre, height, width=20e-9):
    return height * np.exp(-(((t - centre) / width) ** 2))


# step figures

T = np.linspace(0, 10e-6, 10001)


def test_undershoot_known_depth():
    v = flat(T) - bump(T, 2e-6, 0.100)
    assert measure.undershoot(T, v, 1.5e-6, 9e-6) == pytest.approx(0.100, rel=0.01)


def test_undershoot_ignores_a_rise():
    v = flat(T) + bump(T, 2e-6, 0.100)
    assert measure.undershoot(T, v, 1.5e-6, 9e-6) == pytest.approx(0.0, abs=1e-6)
    assert measure.overshoot(T, v, 1.5e-6, 9e-6) == pytest.approx(0.100, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.060, 0.110), (0.110, 0.060)])
def test_undershoot_takes_the_deeper_dip(first, second):
    v = flat(T) - bump(T, 2e-6, first) - bump(T, 4e-6, second)
    assert measure.undershoot(T, v, 1.5e-6, 9e-6) == pytest.approx(0.110, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.040, 0.090), (0.090, 0.040)])
def test_overshoot_takes_the_higher_peak(first, second):
    v = flat(T) + bump(T, 2e-6, first) + bump(T, 4e-6, second)
    assert measure.overshoot(T, v, 1.5e-6, 9e-6) == pytest.approx(0.090, rel=0.01)


def test_undershoot_is_against_the_level_before_the_step():
    v = flat(T) - bump(T, 2e-6, 0.100) - np.where(T > 3e-6, 0.050, 0.0)
    assert measure.undershoot(T, v, 1.5e-6, 9e-6) == pytest.approx(0.100, rel=0.01)


def test_settle_time_of_an_exponential():
    tau, start = 0.5e-6, 1e-6
    v = flat(T) - np.where(T > start, 0.1 * np.exp(-(T - start) / tau), 0.0)
    settle, final = measure.settle_time(T, v, start, 9e-6, 0.01)
    assert final == pytest.approx(1.2, abs=1e-6)
    assert settle == pytest.approx(tau * math.log(0.1 / 0.012), rel=0.01)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_settle_time_takes_the_last_excursion(first, second):
    v = flat(T) - bump(T, 2e-6, first, 50e-9) + bump(T, 5e-6, second, 50e-9)
    settle, _ = measure.settle_time(T, v, 1e-6, 9e-6, 0.01)
    expected = 5e-6 + 50e-9 * math.sqrt(math.log(second / 0.012)) - 1e-6
    assert settle == pytest.approx(expected, rel=0.01)


def test_settle_time_zero_when_never_outside():
    settle, _ = measure.settle_time(T, flat(T), 1e-6, 9e-6, 0.01)
    assert settle == 0.0


def test_settle_time_fails_on_an_unsettled_record():
    v = flat(T) + 0.2 * (T > 8.5e-6) * np.sin(T * 2e7)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(T, v + bump(T, 9e-6 - 1e-9, 0.1, 1e-9), 1e-6, 9e-6, 0.01)


def test_find_edges_of_a_load_program():
    t = np.linspace(0, 50e-6, 50001)
    edges = measure.find_edges(t, make_cases.load_program(t))
    assert [rising for _, rising in edges] == [True, False, True, False, True]
    assert [start for start, _ in edges] == pytest.approx([10e-6, 20e-6, 30e-6, 40e-6, 40.4e-6], abs=5e-9)


def test_started_window():
    assert measure.started(1.0, 1.2)
    assert not measure.started(0.4, 1.2)
    assert not measure.started(1.0, 1.175)
    assert not measure.started(1.0, 1.225)


# ripple

def test_peak_to_peak_of_a_sine():
    v = flat(T) + 0.001 * np.sin(2 * np.pi * 3e6 * T)
    assert measure.peak_to_peak(T, v, 4e-6, 9e-6) == pytest.approx(0.002, rel=0.01)


def test_peak_to_peak_of_a_flat_output():
    assert measure.peak_to_peak(T, flat(T), 4e-6, 9e-6) == pytest.approx(0.0, abs=1e-12)


def test_peak_to_peak_ignores_what_lies_outside_the_window():
    v = flat(T) - bump(T, 2e-6, 0.100) + 0.0005 * np.sin(2 * np.pi * 3e6 * T) * (T > 4e-6)
    assert measure.peak_to_peak(T, v, 4e-6, 9e-6) == pytest.approx(0.001, rel=0.01)
    assert measure.peak_to_peak(T, v, 1e-6, 6e-6) == pytest.approx(0.100, rel=0.02)


@pytest.mark.parametrize("start, stop", [(6e-6, 11e-6), (-1e-6, 4e-6), (5e-6, 5e-6), (5e-6, 5.005e-6)])
def test_peak_to_peak_refuses_a_misplaced_window(start, stop):
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(T, flat(T), start, stop)


# loop gain

def two_port(frequency, gain, pole1, pole2):
    """Driver, sensed side and loop gain of a known two-pole loop."""
    s = 2j * np.pi * frequency
    ya = 1e-3 + s * 100e-12
    yb = 1 / 400e3 + s * 1e-12
    loop = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    gm = -loop * (ya + yb)
    # series injection, then shunt injection into node a
    vb1 = ya / (ya + yb - gm)
    va1 = vb1 - 1
    i1 = yb * vb1
    v2 = 1 / (ya + yb - gm)
    i2 = yb * v2
    return (va1, vb1, i1, v2, v2, i2), loop


def exact_crossing(gain, pole1, pole2):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = -math.degrees(math.atan(low / pole1) + math.atan(low / pole2))
    return low, 180 + phase


FREQUENCY = np.logspace(-2, 9, 331)


def test_tian_recovers_the_loop_gain():
    runs, loop = two_port(FREQUENCY, 1000, 600, 1.2e6)
    assert np.allclose(measure.tian_loop_gain(*runs), loop, rtol=1e-9)


@pytest.mark.parametrize("pole2", [1.2e6, 0.6e6, 5e6])
def test_phase_margin_of_a_two_pole_loop(pole2):
    runs, _ = two_port(FREQUENCY, 1000, 600, pole2)
    unity, margin = measure.phase_margin(FREQUENCY, measure.tian_loop_gain(*runs))
    expected_unity, expected_margin = exact_crossing(1000, 600, pole2)
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=1.0)


def test_phase_margin_refuses_positive_feedback():
    runs, _ = two_port(FREQUENCY, -1000, 600, 1.2e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, measure.tian_loop_gain(*runs))


def test_phase_margin_refuses_a_loop_without_gain():
    runs, _ = two_port(FREQUENCY, 0.5, 600, 1.2e6)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, measure.tian_loop_gain(*runs))


def test_tian_refuses_swapped_runs():
    runs, _ = two_port(FREQUENCY, 1000, 600, 1.2e6)
    with pytest.raises(measure.MeasureError):
        measure.tian_loop_gain(*runs[3:], *runs[:3])


# records

def test_read_table_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("body", [
    "time v(vout)\n0 1\n1e-9 1\n2e-9 oops\n3e-9 1\n",
    "time v(vout)\n0 1\n1e-9 1\n2e-9\n3e-9 1\n",
    "time v(vout)\n0 1\n1e-9 nan\n2e-9 1\n3e-9 1\n",
    "time v(vout)\n0 1\n2e-9 1\n1e-9 1\n3e-9 1\n",
    "time v(vout)\n0 1\n",
    "",
])
def test_read_table_refuses_garbled_records(tmp_path, body):
    path = tmp_path / "garbled.txt"
    path.write_text(body)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


# post scripts end to end

def test_post_load_step_figures(cases):
    result, figures = run_post("post_load_step.py", cases)
    assert result.returncode == 0, result.stderr
    assert figures["undershoot_mv"] == pytest.approx(120, rel=0.02)
    assert figures["overshoot_mv"] == pytest.approx(90, rel=0.02)
    assert figures["settle_rise_us"] == pytest.approx(0.4 + 0.6 * math.log(40 / 12), rel=0.02)
    assert figures["settle_fall_us"] == pytest.approx(0.4 + 0.4 * math.log(30 / 12), rel=0.02)
    assert figures["pair_overshoot_mv"] == pytest.approx(60, rel=0.02)
    assert figures["pair_undershoot_mv"] == pytest.approx(70, rel=0.02)
    assert figures["pair_settle_us"] == pytest.approx(0.1 + 0.03 * math.sqrt(math.log(70 / 12)), rel=0.03)


def test_post_load_step_dead_regulator_prints_nothing(tmp_path, cases):
    shutil.copy(os.path.join(cases, "load_step_dead.txt"), tmp_path / "load_step.txt")
    result, figures = run_post("post_load_step.py", str(tmp_path))
    assert result.returncode == 0
    assert figures == {}
    assert "not started" in result.stdout


def test_post_load_step_missing_record_fails(tmp_path):
    result, figures = run_post("post_load_step.py", str(tmp_path))
    assert result.returncode != 0
    assert figures == {}


def test_post_startup_figures(cases):
    result, figures = run_post("post_startup.py", cases)
    assert result.returncode == 0, result.stderr
    assert figures["t_settle_us"] == pytest.approx(3.0 + 0.2 * math.sqrt(math.log(2)) - 0.105, rel=0.02)
    peak = 1.2 * (1 - math.exp(-(3e-6 - 110e-9) / 0.5e-6)) + 0.048
    assert figures["vout_peak_v"] == pytest.approx(peak, abs=0.001)


def test_post_loop_ac_without_record_prints_nothing(tmp_path):
    result, figures = run_post("post_loop_ac.py", str(tmp_path))
    assert result.returncode == 0
    assert figures == {}


def test_post_loop_ac_with_one_record_fails(tmp_path):
    runs, _ = two_port(FREQUENCY, 1000, 600, 1.2e6)
    with open(tmp_path / "loop_ac1.txt", "w") as handle:
        handle.write("frequency va1_re va1_im vb1_re vb1_im i1_re i1_im\n")
        for index, frequency in enumerate(FREQUENCY):
            values = [frequency] + [part for value in runs[:3] for part in (value[index].real, value[index].imag)]
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    result, figures = run_post("post_loop_ac.py", str(tmp_path))
    assert result.returncode != 0
    assert figures == {}


def hold_record(path, amplitude, level=1.2, ibias=1.0):
    """A hold record: 2 mA load, 1 mA kick from 8 us, known ripple from 14.02 us."""
    t = np.linspace(0, 20e-6, 20001)
    program = np.interp(t, [0, 8e-6, 8.02e-6, 9e-6, 9.02e-6, 20e-6], [2e-3, 2e-3, 3e-3, 3e-3, 2e-3, 2e-3])
    v = np.full_like(t, level) - bump(t, 8.1e-6, 0.080) + bump(t, 9.1e-6, 0.060)
    v += np.where(t > 14.02e-6, amplitude / 2 * np.sin(2 * np.pi * 1.3e6 * t), 0.002 * np.sin(2 * np.pi * 1.3e6 * t))
    with open(path, "w") as handle:
        handle.write("time v(vout) v(prog) ibias\n")
        for row in zip(t, v, program, np.full_like(t, ibias)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_post_hold_figures(tmp_path):
    hold_record(tmp_path / "hold.txt", 0.0015)
    result, figures = run_post("post_hold.py", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["ripple_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-4)


def test_post_hold_limit_cycle_reads_its_full_swing(tmp_path):
    hold_record(tmp_path / "hold.txt", 0.180)
    result, figures = run_post("post_hold.py", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["ripple_mv"] == pytest.approx(180, rel=0.01)


def test_post_hold_output_lost_after_the_kick_gives_no_ripple(tmp_path):
    hold_record(tmp_path / "hold.txt", 0.0)
    lines = (tmp_path / "hold.txt").read_text().splitlines()
    for index in range(10001, len(lines)):
        fields = lines[index].split()
        fields[1] = "1.1"
        lines[index] = " ".join(fields)
    (tmp_path / "hold.txt").write_text("\n".join(lines) + "\n")
    result, figures = run_post("post_hold.py", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "ripple_mv" not in figures
    assert figures["vout_v"] == pytest.approx(1.1, abs=1e-6)


def test_post_hold_dead_regulator_prints_nothing(tmp_path):
    hold_record(tmp_path / "hold.txt", 0.0015, ibias=0.0)
    result, figures = run_post("post_hold.py", str(tmp_path))
    assert result.returncode == 0
    assert figures == {}
    assert "not started" in result.stdout


def test_post_hold_missing_record_fails(tmp_path):
    result, figures = run_post("post_hold.py", str(tmp_path))
    assert result.returncode != 0
    assert figures == {}


def test_post_hold_short_record_fails(tmp_path):
    hold_record(tmp_path / "full.txt", 0.0015)
    lines = (tmp_path / "full.txt").read_text().splitlines()
    (tmp_path / "hold.txt").write_text("\n".join(lines[:17001]) + "\n")
    result, figures = run_post("post_hold.py", str(tmp_path))
    assert result.returncode != 0
    assert figures == {}


def test_post_hold_garbled_record_fails(tmp_path):
    hold_record(tmp_path / "hold.txt", 0.0015)
    lines = (tmp_path / "hold.txt").read_text().splitlines()
    lines[16000] = lines[16000].replace("e", "x", 1)
    (tmp_path / "hold.txt").write_text("\n".join(lines) + "\n")
    result, figures = run_post("post_hold.py", str(tmp_path))
    assert result.returncode != 0
    assert figures == {}
