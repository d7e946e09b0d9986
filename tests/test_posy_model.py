# ==============================================================================
# test_posy_model.py  Tests of the model's measurements
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import posy_model  # noqa: E402
from posy_model import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ideal_bank(c0=3.25, unit=0.128, multiplier=1.64):
    return np.array([(multiplier if code >= 16 else 1.0) * (c0 + (code & 15) * unit) for code in range(32)])


# ------------------------------------------------------------------------------
# Bank steps
# ------------------------------------------------------------------------------

def test_bank_steps_known_answer():
    steps = posy_model.bank_steps_pct(ideal_bank())
    assert steps[0] == pytest.approx(100 * 0.128 / 3.25)
    assert steps[15] == pytest.approx(100 * (1.64 * 3.25 / (3.25 + 15 * 0.128) - 1))
    assert steps.min() == pytest.approx(100 * 0.128 / (3.25 + 14 * 0.128))


def test_bank_steps_catch_a_missing_unit():
    bank = ideal_bank()
    bank[8:16] -= 0.128
    bank[24:32] -= 1.64 * 0.128
    assert posy_model.bank_steps_pct(bank).min() == pytest.approx(0.0, abs=1e-9)


def test_bank_steps_refuse_a_short_or_garbled_table():
    with pytest.raises(ModelError):
        posy_model.bank_steps_pct(ideal_bank()[:31])
    bank = ideal_bank()
    bank[5] = np.nan
    with pytest.raises(ModelError):
        posy_model.bank_steps_pct(bank)


# ------------------------------------------------------------------------------
# Fit over codes
# ------------------------------------------------------------------------------

def test_fit_gives_every_code_of_a_bit_linear_bank():
    # uneven bit weights and a segment of its own, as a drawn bank has
    weights = np.array([1.0, 0.041, 0.079, 0.163, 0.318, 0.66, 0.07, 0.13, 0.27, 0.52])
    truth = posy_model.bit_matrix(range(32)) @ weights
    codes = posy_model.FIT_CODES
    fitted = posy_model.fit_codes(codes, truth[list(codes)])
    assert fitted == pytest.approx(truth, rel=1e-12)


def test_fit_refuses_codes_that_leave_a_bit_free():
    with pytest.raises(ModelError):
        posy_model.fit_codes(range(10), np.arange(10.0))
    with pytest.raises(ModelError):
        posy_model.fit_codes(posy_model.FIT_CODES, np.arange(9.0))


# ------------------------------------------------------------------------------
# Capacitive path
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [5e6, 12e6])
def test_excess_pole_known_answer(pole):
    tau, frequency = 1.25e-6, 1e6
    s = 2j * np.pi * frequency
    phase = np.angle(0.999 / ((1 + s * tau) * (1 + s / (2 * np.pi * pole))))
    assert posy_model.excess_pole(phase, frequency, tau) == pytest.approx(pole, rel=1e-9)


def test_excess_pole_refuses_a_lead_or_a_second_pole():
    tau, frequency = 1.25e-6, 1e6
    with pytest.raises(ModelError):
        posy_model.excess_pole(-np.arctan(2 * np.pi * frequency * tau) + 0.01, frequency, tau)
    with pytest.raises(ModelError):
        posy_model.excess_pole(-np.pi, frequency, tau)


@pytest.mark.parametrize("gain, damping", [(1.0, 0.05), (0.97, 0.08), (-1.02, 0.05)])
def test_capacitive_path_known_answer(gain, damping):
    tau, frequency = 1.25e-6, 1e6
    s = 2j * np.pi * frequency
    ratio = gain * s * tau / (1 + s * damping * tau)
    found_gain, found_rc = posy_model.capacitive_path(ratio, frequency, tau)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_rc / tau == pytest.approx(damping, rel=1e-9)


# ------------------------------------------------------------------------------
# Master balance
# ------------------------------------------------------------------------------

def test_crossing_interpolates_between_neighbouring_codes():
    assert posy_model.crossing({12: 0.16166, 13: -0.03269}) == pytest.approx(12 + 0.16166 / 0.19435)
    assert posy_model.crossing({12: -0.1, 13: 0.2}) is None
    assert posy_model.crossing({10: 0.1, 13: -0.2}) is None


def test_decision_distance_from_both_sides():
    assert posy_model.decision_distance(12.83) == pytest.approx(0.17)
    assert posy_model.decision_distance(12.17) == pytest.approx(0.17)
    assert posy_model.decision_distance(5.5) == pytest.approx(0.5)


def test_need_sits_on_the_master_charge_at_the_balance():
    bank = ideal_bank()
    unit, upper = 0.128, 1.64 * 0.128
    boundary = 0.025
    assert posy_model.need_from_balance(bank, 12.0, boundary) == pytest.approx(bank[12] - unit / 2)
    assert posy_model.need_from_balance(bank, 20.25, boundary) == pytest.approx(bank[20] + 0.25 * upper - upper / 2)
    # the correction of code 16 alone
    assert posy_model.need_from_balance(bank, 16.0, boundary) == pytest.approx(bank[16] - upper / 2 + boundary)
    assert posy_model.need_from_balance(bank, 17.0, boundary) == pytest.approx(bank[17] - upper / 2)


def test_boundary_from_the_drawn_ratio():
    # 4.19 um against 9.2 um, area and edge: 27.00 fF against 128.43 fF
    bank = ideal_bank()
    assert posy_model.boundary_pf(bank) == pytest.approx(0.128 * 27.00455 / 128.432, rel=1e-6)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_read_each_name_once():
    found = posy_model.figures("a = 1.5\nnoise\nb = -2e-3\n", ["a", "b"])
    assert found == {"a": 1.5, "b": -2e-3}


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = x\n", "a = 1\nb = 2\nb = 3\n", "a = 1\nb = nan\n"])
def test_figures_refuse_missing_garbled_or_repeated(text):
    with pytest.raises(ModelError):
        posy_model.figures(text, ["a", "b"])


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def parameter_file(directory, bank, boundary=None):
    if boundary is None:
        boundary = posy_model.boundary_pf(bank)
    parameters = {
        "bank_pf": bank,
        "series_tau": 1.2703e-6 * bank / bank[12], "series_gain": 1.0, "series_coupling": 1.0,
        "series_damping": 0.05,
        "shunt_tau": 0.8727e-6 * bank / bank[12], "shunt_gain": 1.0, "shunt_coupling": 1.0,
        "shunt_damping": 0.05,
        "series_ota_pole_hz": np.full(32, 5e6), "shunt_ota_pole_hz": np.full(32, 5e6),
        "need_pf": posy_model.need_from_balance(bank, 12.83, boundary), "boundary_pf": boundary,
        "volt_per_pf": 0.1, "master_offset_v": 0.0, "integrator_limit_v": 1.0, "comparator_offset_v": 0.0,
    }
    path = Path(directory) / "model.params"
    posy_model.write_parameters(path, parameters)
    return path


@icarus
def test_sweep_holds_half_a_step_on_an_even_bank(tmp_path):
    # upper segment sized so that the step from 15 to 16 is m Cu
    bank = ideal_bank(c0=3.25, unit=0.128, multiplier=(3.25 + 15 * 0.128) / (3.25 - 0.128))
    found = posy_model.code_sweep(tmp_path, parameter_file(tmp_path, bank, boundary=0.0))
    assert found["searches"] == 31 * 16
    assert found["code_error_steps"] == pytest.approx(0.5 - 0.5 / 16, abs=1e-3)


@icarus
def test_sweep_sees_the_step_from_15_to_16_without_the_boundary(tmp_path):
    bank = ideal_bank()
    found = posy_model.code_sweep(tmp_path, parameter_file(tmp_path, bank, boundary=0.0))
    assert found["code_error_steps"] > 0.55
    assert bank[15] < found["code_error_need_pf"] < bank[16]


@icarus
def test_sweep_holds_half_a_step_with_the_drawn_boundary(tmp_path):
    bank = ideal_bank()
    found = posy_model.code_sweep(tmp_path, parameter_file(tmp_path, bank))
    assert found["searches"] == 31 * 16
    assert found["code_error_steps"] <= 0.5


def patched_sweep(tmp_path, monkeypatch, fault):
    copy = tmp_path / "copy"
    for folder in ("model", "rtl"):
        shutil.copytree(ROOT / folder, copy / folder)
    patch = ROOT / "tests" / "faults" / fault
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    path = parameter_file(tmp_path, ideal_bank())
    monkeypatch.setattr(posy_model, "ROOT", copy)
    return posy_model.code_sweep(tmp_path, path)


@icarus
def test_sweep_fails_without_the_half_unit(tmp_path, monkeypatch):
    found = patched_sweep(tmp_path, monkeypatch, "model_half_unit_dropped.patch")
    assert found["code_error_steps"] > 0.9


@icarus
def test_sweep_fails_with_the_boundary_on_bit_4_alone(tmp_path, monkeypatch):
    found = patched_sweep(tmp_path, monkeypatch, "model_boundary_on_bit4.patch")
    assert found["code_error_steps"] > 0.55


@icarus
def test_model_edge_matches_the_wave_ladder(tmp_path):
    # ideal values of the ladder put the -3 dB point at 116.7 kHz at code 12,
    # within 0.3 % with R_s and the OTA pole (wave ladder solved by numpy: 110.03 kHz)
    path = parameter_file(tmp_path, ideal_bank())
    found = posy_model.model_run(tmp_path, path, 1.2, 12)
    assert found["model_code"] == 12
    assert found["model_balance_code"] == pytest.approx(12.83, abs=1e-3)
    assert found["model_f3db_khz"] == pytest.approx(110.03, rel=2e-3)


@icarus
def test_model_refuses_a_short_parameter_file(tmp_path):
    path = parameter_file(tmp_path, ideal_bank())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("shunt_coupling")) + "\n")
    with pytest.raises(ModelError):
        posy_model.model_run(tmp_path, path, 1.2, 12)


@icarus
@pytest.mark.skipif(shutil.which("verilator") is None, reason="Verilator is not installed")
def test_verilator_agrees_with_icarus(tmp_path):
    path = parameter_file(tmp_path, ideal_bank())
    expected = posy_model.model_run(tmp_path, path, 1.2, 13)
    build = tmp_path / "verilator"
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    f"-I{ROOT / 'model'}", "--top-module", "posy_model_bench", "--Mdir", str(build)]
                   + [str(ROOT / source) for source in posy_model.MODEL_SOURCES],
                   check=True, capture_output=True, timeout=600)
    result = subprocess.run([str(build / "Vposy_model_bench"), f"+params={path}", "+vdd=1.2", "+code=13"],
                            capture_output=True, text=True, check=True, timeout=300)
    found = posy_model.figures(result.stdout, list(expected))
    assert found == pytest.approx(expected, rel=1e-6)
