# ==============================================================================
# test_stability.py  Tests of the loop-gain measurement
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import stability  # noqa: E402

FREQUENCY = np.logspace(3, 9, 601)


def two_pole(gain, first_pole, second_pole):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def exact_margin(gain, first_pole, second_pole):
    magnitude = np.abs(two_pole(gain, first_pole, second_pole))
    fine = np.logspace(3, 9, 200001)
    s = 2j * np.pi * fine
    loop = gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))
    crossing = np.argmin(np.abs(np.abs(loop) - 1))
    assert magnitude[0] > 1
    return 180 + np.degrees(np.angle(loop[crossing]))


def test_two_pole_margin():
    loop = two_pole(1000, 10e3, 20e6)
    assert stability.phase_margin(FREQUENCY, loop) == pytest.approx(exact_margin(1000, 10e3, 20e6), abs=0.2)


def test_margin_of_a_well_split_loop_is_high():
    assert stability.phase_margin(FREQUENCY, two_pole(1000, 10e3, 200e6)) > 80


def test_worst_crossing_wins_in_either_order():
    low = 180 - 40
    high = 180 - 100
    # a loop that crosses one twice: down, up, down again, with its phase set by hand
    magnitude = np.where(FREQUENCY < 1e5, 10.0, np.where(FREQUENCY < 1e7, 0.1, np.where(FREQUENCY < 1e8, 10.0, 0.1)))
    for first, second in ((low, high), (high, low)):
        phase = np.where(FREQUENCY < 3e6, -first, -second)
        loop = magnitude * np.exp(1j * np.radians(phase))
        assert stability.phase_margin(FREQUENCY, loop) == pytest.approx(180 - max(first, second), abs=1e-6)


def test_loop_below_one_fails():
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY, two_pole(0.5, 10e3, 20e6))


def test_falling_sweep_fails():
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY[::-1], two_pole(1000, 10e3, 20e6)[::-1])


def test_non_number_fails():
    loop = two_pole(1000, 10e3, 20e6)
    loop[10] = np.nan
    with pytest.raises(stability.StabilityError):
        stability.phase_margin(FREQUENCY, loop)


def test_return_ratio_of_a_driver_into_a_load():
    # driver: a gain G on the load voltage behind Zd; load: Zl to ground
    gain, driver, load = -50 + 20j, 1000 + 300j, 5000 - 2000j
    expected = -gain * load / (load + driver)
    load_voltage = 1 / (1 - gain + driver / load)
    driver_voltage = load_voltage - 1
    shunt_voltage = load * driver / (driver - load * (gain - 1))
    current = shunt_voltage * (gain - 1) / driver
    measured = stability.return_ratio(driver_voltage, 1.0, current, 1.0)
    assert measured == pytest.approx(expected)
    # a swapped sign of the injected current gives another answer
    assert stability.return_ratio(driver_voltage, 1.0, -current, 1.0) != pytest.approx(expected)


OTA = """* test cell
.subckt posy_ota vdd vss inp inn outp outn vcm ibias en
XMoutp outp gp vdd vdd sg13_lv_pmos w=8u
+ l=0.25u
XRsensep outp cms vss rhigh w=0.5u l=135u ; sense
XCc zp outp cap_cmim w=5u l=5u
.ends posy_ota
"""


def test_probe_moves_the_driver_and_keeps_the_sense():
    text = stability.probe_ota(OTA)
    lines = text.splitlines()
    assert lines[0] == ".subckt posy_ota_probe vdd vss inp inn outp outn vcm ibias en"
    assert "XMoutp outp_drv gp vdd vdd sg13_lv_pmos w=8u l=0.25u" in lines
    assert "XRsensep outp cms vss rhigh w=0.5u l=135u" in lines
    assert "XCc zp outp_drv cap_cmim w=5u l=5u" in lines
    assert "Vbreak_p outp outp_drv dc 0 ac 0" in lines


def test_probe_of_a_cell_without_outputs_fails():
    with pytest.raises(stability.StabilityError):
        stability.probe_ota(OTA.replace("outp", "out_p"))


def test_two_port_takes_the_probed_ota():
    cell = """.subckt posy_wave_series a b
XOTA1 vdd vss s1 s2 b1p b1n vcm i1 en posy_ota ; drives banks
Xbank vdd vss a b b0 b1 b2 b3 b4 posy_bank
.ends
"""
    text, instances = stability.use_probe(cell, "posy_wave_series")
    assert instances == ["xota1"]
    assert "XOTA1 vdd vss s1 s2 b1p b1n vcm i1 en posy_ota_probe" in text
    assert "posy_bank" in text
