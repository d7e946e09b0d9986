# ==============================================================================
# test_records.py  Known answers of the records' measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import records  # noqa: E402
from records import RecordError  # noqa: E402


# ------------------------------------------------------------------------------
# Numbers and tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("30meg", 30e6), ("10p", 10e-12), ("300k", 300e3), ("1e15", 1e15),
    ("1000000000000000.0", 1e15), ("0", 0.0), ("3M", 3e-3), ("95000.0", 95e3),
])
def test_spice_numbers(text, value):
    assert records.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "meg", "10x", "1.2.3", "10 p"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(RecordError):
        records.spice_number(text)


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_table_by_name(tmp_path):
    path = tmp_path / "sweep.data"
    write_table(path, ["frequency", "gain_db"], [(100, -1.0), (1000, -2.0), (10000, -3.5)])
    columns = records.read_table(path)
    assert list(columns) == ["frequency", "gain_db"]
    assert columns["gain_db"][2] == -3.5


def test_missing_table_fails(tmp_path):
    with pytest.raises(RecordError):
        records.read_table(tmp_path / "absent.data")


@pytest.mark.parametrize("body", [
    "frequency gain_db\n100 -1\n1000 oops\n",
    "frequency gain_db\n100 -1\n1000\n",
    "frequency gain_db\n100 -1\n1000 nan\n",
    "frequency gain_db\n",
])
def test_garbled_table_fails(tmp_path, body):
    path = tmp_path / "garbled.data"
    path.write_text(body)
    with pytest.raises(RecordError):
        records.read_table(path)


# ------------------------------------------------------------------------------
# Interpolation in a sweep
# ------------------------------------------------------------------------------

def test_value_in_log_frequency():
    assert records.value_at([100, 1000], [0, 10], math.sqrt(1e5)) == pytest.approx(5)
    assert records.value_at([100, 1000, 1e4], [0, 10, 40], 1e4) == pytest.approx(40)


def test_value_outside_the_sweep_fails():
    with pytest.raises(RecordError):
        records.value_at([100, 1000], [0, 10], 2000)
    with pytest.raises(RecordError):
        records.value_at([1000, 100], [0, 10], 300)


# ------------------------------------------------------------------------------
# Settling and code steps
# ------------------------------------------------------------------------------

def decay(tau, peak=0.1, sign=1.0, start=10e-6):
    time = np.linspace(0, 200e-6, 200001)
    error = np.where(time >= start, sign * peak * np.exp(-(time - start) / tau), 0.05 * np.sin(1e6 * time))
    return time, error


def test_settling_of_a_decay():
    time, error = decay(4e-6)
    expected = 4e-6 * math.log(0.1 / 0.008)
    assert records.settle_time(time, error, 0.008, 10e-6) == pytest.approx(expected, abs=2e-9)


def test_settling_scales_with_the_time_constant():
    time, error = decay(8e-6)
    assert records.settle_time(time, error, 0.008, 10e-6) == pytest.approx(8e-6 * math.log(0.1 / 0.008), abs=2e-9)


def test_settling_of_a_negative_decay():
    time, error = decay(4e-6, sign=-1.0)
    assert records.settle_time(time, error, 0.008, 10e-6) == pytest.approx(4e-6 * math.log(0.1 / 0.008), abs=2e-9)


def test_settling_within_the_bound_throughout():
    time, error = decay(4e-6, peak=0.005)
    assert records.settle_time(time, error, 0.008, 10e-6) == 0.0


def test_record_that_ends_outside_fails():
    time, error = decay(1e-3)
    with pytest.raises(RecordError):
        records.settle_time(time, error, 0.008, 10e-6)
    with pytest.raises(RecordError):
        records.settle_time(time, error, 0.008, 300e-6)


def code_lines(codes, times, end=200e-6, level=1.2):
    """Bit lines (bit 0 first) that carry codes[i] from times[i] on."""
    time = np.linspace(0, end, 2001)
    current = np.zeros_like(time, dtype=int)
    for code, start in zip(codes, times):
        current = np.where(time >= start, code, current)
    return time, [level * ((current >> bit) & 1) for bit in range(5)]


def test_one_code_step():
    time, bits = code_lines([13, 12], [0, 109.5e-6])
    steps = records.code_steps(time, bits, 0.6, 2e-6)
    assert len(steps) == 1
    assert steps[0][0] == pytest.approx(109.5e-6, abs=0.1e-6)
    assert steps[0][1:] == (13, 12)


def test_bit_order_is_kept():
    time, bits = code_lines([1, 16], [0, 50e-6])
    assert [step[1:] for step in records.code_steps(time, bits, 0.6, 0)] == [(1, 16)]
    assert [step[1:] for step in records.code_steps(time, bits[::-1], 0.6, 0)] == [(16, 1)]


def test_a_passing_code_counts_as_a_step():
    time, bits = code_lines([15, 13, 12], [0, 109.5e-6, 109.6e-6])
    assert [step[1:] for step in records.code_steps(time, bits, 0.6, 2e-6)] == [(15, 13), (13, 12)]


def test_steps_before_the_start_are_left_out():
    time, bits = code_lines([0, 13, 12], [0, 1e-6, 109.5e-6])
    assert [step[1:] for step in records.code_steps(time, bits, 0.6, 2e-6)] == [(13, 12)]


# ------------------------------------------------------------------------------
# Ideal tone
# ------------------------------------------------------------------------------

def test_ideal_tone_follows_the_response():
    time = np.array([0.0, 2e-6, 2e-6 + 25e-6, 2e-6 + 50e-6])
    assert records.ideal_tone(time, 1.0, 0.4, 10e3, 2e-6) == pytest.approx([0, 0, 0.4, 0], abs=1e-12)
    assert records.ideal_tone(time, 0.5j, 0.4, 10e3, 2e-6) == pytest.approx([0, 0.2, 0, -0.2], abs=1e-12)
    assert records.ideal_tone(time, -2.0, 0.4, 10e3, 2e-6) == pytest.approx([0, 0, -0.8, 0], abs=1e-12)


# ------------------------------------------------------------------------------
# Loads, drift and interval
# ------------------------------------------------------------------------------

def test_crossing_load_between_points():
    assert records.crossing_load([0, 1, 2, 3], [0, 4, 12, 20], 10) == pytest.approx(1.75)
    assert records.crossing_load([0, 1, 2, 3], [0, -4, -12, -20], 10) == pytest.approx(1.75)


def test_first_crossing_is_taken():
    assert records.crossing_load([0, 1, 2, 3], [0, 12, 3, 20], 10) == pytest.approx(10 / 12)
    assert records.crossing_load([0, 1, 2, 3], [0, 3, 20, 12], 10) == pytest.approx(1 + 7 / 17)


def test_crossing_load_not_reached():
    assert records.crossing_load([0, 1, 2], [0, 1, 2], 10) is None


def test_crossing_load_refuses_bad_sweeps():
    with pytest.raises(RecordError):
        records.crossing_load([0, 1, 2], [11, 12, 13], 10)
    with pytest.raises(RecordError):
        records.crossing_load([0, 2, 1], [0, 1, 2], 10)


def test_drift_per_kelvin():
    slopes = records.drift_per_kelvin([70, 0, 27], [127.0, 108.0, 115.0], 115.0)
    assert [slope[:2] for slope in slopes] == [(0, 27), (27, 70)]
    assert slopes[0][2] == pytest.approx(100 * 7 / 115 / 27)
    assert slopes[1][2] == pytest.approx(100 * 12 / 115 / 43)
    with pytest.raises(RecordError):
        records.drift_per_kelvin([0, 0, 27], [1, 2, 3], 2)


def test_re_search_interval():
    assert records.re_search_interval(0.25, 1.9, 4) == pytest.approx((8.4, 23.6))
    assert records.re_search_interval(0.25, -1.9, 4) == pytest.approx((23.6, 8.4))
    assert records.re_search_interval(-0.25, 1.9, 4) == pytest.approx((23.6, 8.4))
    assert records.re_search_interval(0.5, 1.9, 4) == pytest.approx((4.2, 11.8))
    assert records.re_search_interval(0.0, 1.9, 4) == (math.inf, math.inf)
    with pytest.raises(RecordError):
        records.re_search_interval(0.25, 4.5, 4)


# ------------------------------------------------------------------------------
# Edges of the steps bench
# ------------------------------------------------------------------------------

def steps_log(path, codes):
    lines = ["f3db                =  1.0e+05"]
    lines += [f"{code}\t{1.7e5 - 3e3 * code:.10e}\t" for code in codes]
    lines += ["step_max_pct = 3.8"]
    path.write_text("\n".join(lines) + "\n")


def test_edges_of_every_code(tmp_path):
    steps_log(tmp_path / "run.log", range(32))
    edges = records.edges_of_steps(tmp_path / "run.log")
    assert len(edges) == 32
    assert edges[31] == pytest.approx(1.7e5 - 93e3)


@pytest.mark.parametrize("codes", [range(31), list(range(32)) + [5]])
def test_missing_or_repeated_edges_fail(tmp_path, codes):
    steps_log(tmp_path / "run.log", codes)
    with pytest.raises(RecordError):
        records.edges_of_steps(tmp_path / "run.log")
