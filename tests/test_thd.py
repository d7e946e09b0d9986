# ==============================================================================
# test_thd.py  Tests of the THD routine
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import thd  # noqa: E402

FREQUENCY = 10e3
PERIODS = 4


def tone(second=0.0, third=0.0, sign=1.0, samples_per_period=400, settle_periods=2, peak=0.4):
    count = int((PERIODS + settle_periods) * samples_per_period)
    time = np.arange(count) / (FREQUENCY * samples_per_period)
    phase = 2 * np.pi * FREQUENCY * time
    value = peak * np.sin(phase) + sign * peak * (second * np.sin(2 * phase) + third * np.sin(3 * phase))
    return time, value + 0.6


def test_known_answer():
    time, value = tone(second=1e-2, third=1e-3)
    expected = 20 * np.log10(np.hypot(1e-2, 1e-3))
    assert thd.thd_db(time, value, FREQUENCY, PERIODS) == pytest.approx(expected, abs=0.01)


def test_factor_of_two_in_a_harmonic():
    time, value = tone(third=2e-3)
    assert thd.thd_db(time, value, FREQUENCY, PERIODS) == pytest.approx(-53.98, abs=0.01)


def test_sign_of_distortion_does_not_change_its_size():
    time, plus = tone(second=3e-3)
    _, minus = tone(second=3e-3, sign=-1.0)
    assert thd.thd_db(time, plus, FREQUENCY, PERIODS) == pytest.approx(
        thd.thd_db(time, minus, FREQUENCY, PERIODS), abs=1e-6)


def test_clean_tone_is_far_below_the_limit():
    time, value = tone()
    assert thd.thd_db(time, value, FREQUENCY, PERIODS) < -150


def test_settling_before_the_window_is_ignored():
    time, value = tone(second=1e-3)
    value[:400] += 0.2
    assert thd.thd_db(time, value, FREQUENCY, PERIODS) == pytest.approx(-60.0, abs=0.01)


def test_non_uniform_samples_fail():
    time, value = tone(second=1e-3)
    time[100] += 1e-9
    with pytest.raises(thd.RecordError):
        thd.thd_db(time, value, FREQUENCY, PERIODS)


def test_short_record_fails():
    time, value = tone(settle_periods=0)
    with pytest.raises(thd.RecordError):
        thd.thd_db(time[:-50], value[:-50], FREQUENCY, PERIODS)


def test_non_number_fails():
    time, value = tone()
    value[7] = np.nan
    with pytest.raises(thd.RecordError):
        thd.thd_db(time, value, FREQUENCY, PERIODS)


# ------------------------------------------------------------------------------
# Fundamental amplitude
# ------------------------------------------------------------------------------

def test_fundamental_of_full_scale():
    time, value = tone(third=1e-3)
    assert thd.fundamental_vpp(time, value, FREQUENCY, PERIODS) == pytest.approx(0.8, abs=1e-6)


def test_halved_and_tiny_tones_read_their_own_amplitude():
    # THD is a ratio and reads the same for both, so only the amplitude shows them
    time, half = tone(second=1e-3, peak=0.2)
    _, tiny = tone(second=1e-3, peak=0.5e-3)
    assert thd.fundamental_vpp(time, half, FREQUENCY, PERIODS) == pytest.approx(0.4, abs=1e-6)
    assert thd.fundamental_vpp(time, tiny, FREQUENCY, PERIODS) == pytest.approx(1e-3, abs=1e-9)
    assert thd.thd_db(time, half, FREQUENCY, PERIODS) == pytest.approx(
        thd.thd_db(time, tiny, FREQUENCY, PERIODS), abs=1e-6)


# ------------------------------------------------------------------------------
# Time grid against the period
# ------------------------------------------------------------------------------

def test_grid_of_no_whole_number_of_periods_fails():
    # 4 periods span 1600.12 samples; the window of 1600 leaks the fundamental
    # into the harmonics and would read -76.8 dB for the true -92 dB
    third = 10 ** (-92 / 20)
    time, value = tone(third=third, samples_per_period=400.03)
    with pytest.raises(thd.RecordError, match="not a whole number"):
        thd.thd_db(time, value, FREQUENCY, PERIODS)
    with pytest.raises(thd.RecordError, match="not a whole number"):
        thd.fundamental_vpp(time, value, FREQUENCY, PERIODS)


def test_grid_of_whole_periods_at_another_step_passes():
    third = 10 ** (-92 / 20)
    time, value = tone(third=third, samples_per_period=400.25)
    assert thd.thd_db(time, value, FREQUENCY, PERIODS) == pytest.approx(-92.0, abs=0.01)


def run_command(tmp_path, text):
    record = tmp_path / "thd.data"
    record.write_text(text)
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "thd.py"), "thd.data",
         "--frequency", str(FREQUENCY), "--periods", str(PERIODS)],
        cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
        capture_output=True, text=True)


def record_text(time, value):
    return "\n".join(f" {t:.9e}  {v:.9e}" for t, v in zip(time, value)) + "\n"


def test_command_prints_the_figures(tmp_path):
    time, value = tone(second=1e-2)
    result = run_command(tmp_path, record_text(time, value))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["thd_db = -40.00", "fundamental_vpp = 0.8000"]


def test_command_prints_a_halved_tone(tmp_path):
    time, value = tone(second=1e-2, peak=0.2)
    result = run_command(tmp_path, record_text(time, value))
    assert result.returncode == 0
    assert "fundamental_vpp = 0.4000" in result.stdout.splitlines()


def test_command_fails_on_a_grid_of_no_whole_number_of_periods(tmp_path):
    time, value = tone(third=10 ** (-92 / 20), samples_per_period=400.03)
    result = run_command(tmp_path, record_text(time, value))
    assert result.returncode != 0
    assert "not a whole number" in result.stderr
    assert result.stdout == ""


def test_command_fails_on_a_missing_record(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "thd.py"), "absent.data",
         "--frequency", "1e4", "--periods", "4"],
        cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "thd_db" not in result.stdout


def test_command_fails_on_a_garbled_record(tmp_path):
    result = run_command(tmp_path, "time value\n1e-6 0.5\nnot a number\n")
    assert result.returncode != 0
    assert "thd_db" not in result.stdout
