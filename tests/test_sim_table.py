"""Tests of the make sim table on signoff sim logs"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import sim_table  # noqa: E402

# good/ holds logs of make sim at tt (commit 66bae36), bad/ hand-written faulty ones
GOOD = os.path.join("tests", "cases", "sim", "good")
BAD = os.path.join("tests", "cases", "sim", "bad")


def table(folder, *benches):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "sim_table.py"), folder, *benches],
                            capture_output=True, text=True, cwd=ROOT)
    print(f"sim_table.py {folder} {' '.join(benches)}: exit {result.returncode}")
    return result


@pytest.mark.parametrize("name, expected", [
    ("vout_v", "V"), ("undershoot_mv", "mV"), ("iq_ua", "uA"), ("rest_na", "nA"), ("t_settle_us", "us"),
    ("t100_sink_ns", "ns"), ("ugf_mhz", "MHz"), ("psr_db", "dB"), ("pm_deg", "deg"), ("rate_sink_vus", "V/us"),
])
def test_unit_from_the_name(name, expected):
    assert sim_table.unit(name) == expected


@pytest.mark.parametrize("name", ["idis", "vout_light", "tarm", "v"])
def test_no_unit_without_a_unit_word(name):
    assert sim_table.unit(name) is None


def test_figures_known_answer():
    result = table(GOOD, "regulate", "loop_ac", "disabled")
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert "vout_light_v = 1.1991 V" in result.stdout
    assert "vout_v = 1.1941 to 1.1991 V" in result.stdout
    assert "idis_ua = 0.00071993 uA" in result.stdout
    assert len([line for line in lines if line.startswith("loop_ac ")]) == 3
    assert "pm_deg = 67.99 deg" in result.stdout


def test_header_names_the_netlists():
    result = table(GOOD, "regulate")
    header = [line for line in result.stdout.splitlines() if line.startswith("bench ")][0]
    assert "schematic of bias_bm, pass_pmos, fb_div" in header
    assert "extracted" in header


def test_summary_with_left_off_figures():
    figures, left_off = sim_table.parse_figures("hold_us=2.1854, edge_lo_mv=-34.591 and 5 more")
    assert figures == [("hold_us", "2.1854", "us"), ("edge_lo_mv", "-34.591", "mV")]
    assert left_off == 5


@pytest.mark.parametrize("bench, words", [
    ("iq", "no figure"),
    ("regulate", "vout_light has no unit"),
    ("psr", "not a number"),
    ("disabled", "no figure printed"),
    ("startup", "no such log"),
])
def test_faulty_log_fails(bench, words):
    result = table(BAD, bench)
    assert result.returncode == 1
    assert words in result.stdout
    assert "sim: FAIL" in result.stdout


def test_one_faulty_bench_fails_the_table():
    result = table(GOOD, "regulate", "startup")
    assert result.returncode == 1
    assert "startup: " in result.stdout


def test_no_bench_fails():
    result = table(GOOD)
    assert result.returncode != 0
