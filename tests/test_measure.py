# ==============================================================================
# test_measure.py  Known answers of the benches' measurement lines
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LADDER_CASE = ROOT / "tests" / "cases" / "chebyshev_ladder.cir"

RIPPLE_EDGE = 100e3
PROTOTYPE_EDGE = 116.749e3
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
FULL_SCALE_VRMS = 0.283

EDGE_TOLERANCE = 0.003
PASSBAND_LIMIT_DB = 0.02
DEVIATION_TOLERANCE_DB = 0.003
NOISE_TOLERANCE = 0.005
RANGE_TOLERANCE_DB = 0.05

# At 50 points a decade the edge reads up to 0.065 % low, varying from code to
# code, so a step is known to about 0.07 % of the edge.
STEP_TOLERANCE_PCT = 0.1

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Network and its figures from the elements
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Ladder:
    """Doubly terminated ladder in differential values; the case splits the
    source resistor and each inductor over the two legs."""
    resistance: float
    first: float
    middle: float
    last: float

    def scaled(self, factor):
        """Same ladder with every L and C divided by factor, so the edge moves up by it."""
        return replace(self, first=self.first / factor, middle=self.middle / factor,
                       last=self.last / factor)


def prototype_ladder(resistance=10e3):
    omega = 2 * math.pi * RIPPLE_EDGE
    return Ladder(resistance, 1.5963 * resistance / omega, 1.0967 / (resistance * omega),
                  1.5963 * resistance / omega)


def response(ladder, frequency):
    """Differential output for the case's drive of 1 V a side."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    load_current = 1 / ladder.resistance
    middle_voltage = 1 + s * ladder.last * load_current
    first_current = load_current + s * ladder.middle * middle_voltage
    source_voltage = middle_voltage + (s * ladder.first + ladder.resistance) * first_current
    # source_voltage is the drive for 1 V out, and the case drives 2 V
    return 2 / source_voltage


def output_impedance(ladder, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    back = ladder.resistance + s * ladder.first
    back = 1 / (1 / back + s * ladder.middle) + s * ladder.last
    return 1 / (1 / back + 1 / ladder.resistance)


def edge_from_elements(ladder, first_frequency=1e3):
    reference = 20 * np.log10(abs(response(ladder, first_frequency))) - 3.0103
    low, high = 10e3, 10e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if 20 * np.log10(abs(response(ladder, middle))) > reference:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def passband_from_elements(ladder):
    """Largest deviation from the prototype up to 0.8 of the ripple edge, on the tune sweep."""
    frequency = np.logspace(3, 6, 301)
    ripple_edge = edge_from_elements(ladder) / 1.16749
    ratio = frequency / ripple_edge
    chebyshev = 4 * ratio ** 3 - 3 * ratio
    ideal_db = -10 * np.log10(1 + (10 ** 0.05 - 1) * chebyshev ** 2)
    deviation = np.abs(20 * np.log10(np.abs(response(ladder, frequency))) - ideal_db)
    return deviation[ratio <= 0.8].max()


def noise_from_elements(ladder, low=100.0, high=200e3):
    frequency = np.logspace(math.log10(low), math.log10(high), 400001)
    density = 4 * BOLTZMANN * KELVIN * output_impedance(ladder, frequency).real
    return math.sqrt(np.trapezoid(density, frequency))


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(folder, deck):
    """Figures printed as 'name = number', every value of each name in order."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "HOME": str(folder)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rror" not in result.stdout + result.stderr, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                pass
    return figures, result.stdout


def include(name):
    return f".include {BENCHES / name}\n"


def ladder_netlist(ladder, swapped=False):
    text = LADDER_CASE.read_text()
    for name in ("resistance", "first", "middle", "last"):
        text, count = re.subn(rf"^\.param {name} +=.*$", f".param {name} = {getattr(ladder, name):.12e}",
                              text, flags=re.MULTILINE)
        assert count == 1, name
    if swapped:
        text = text.replace("outp", "swapped").replace("outn", "outp").replace("swapped", "outn")
    return text


def measure_ladder(folder, ladder, swapped=False):
    deck = (ladder_netlist(ladder, swapped)
            + ".control\n"
            + "ac dec 100 1k 1meg\n"
            + include("measure_edge.inc")
            + "let f3db_khz = f3db / 1e3\n"
            + 'echo "f3db_khz = $&f3db_khz"\n'
            + include("measure_passband.inc")
            + "save all\n"
            + "noise v(outp, outn) vinp dec 50 100 200k\n"
            + "setplot noise2\n"
            + include("measure_noise.inc")
            + ".endc\n.end\n")
    figures, _ = run_ngspice(folder, deck)
    return figures


def last(figures, name):
    values = figures.get(name)
    return values[-1] if values else None


def ladder_failures(figures, intended):
    """Figures of a deck against the answers of the intended ladder, by kind."""
    failures = {}
    edge = last(figures, "f3db_khz")
    expected_edge = edge_from_elements(intended)
    if not edge:
        failures["edge"] = "not measured"
    elif abs(edge * 1e3 / expected_edge - 1) > EDGE_TOLERANCE:
        failures["edge"] = f"{edge:.3f} kHz against {expected_edge / 1e3:.3f} kHz"

    passband = last(figures, "passband_db")
    expected_passband = passband_from_elements(intended)
    if passband is None:
        failures["passband"] = "not measured"
    elif passband > PASSBAND_LIMIT_DB or abs(passband - expected_passband) > DEVIATION_TOLERANCE_DB:
        failures["passband"] = f"{passband:.4f} dB against {expected_passband:.4f} dB"

    noise = last(figures, "noise_uvrms")
    expected_noise = noise_from_elements(intended)
    if noise is None:
        failures["noise"] = "not measured"
    elif abs(noise * 1e-6 / expected_noise - 1) > NOISE_TOLERANCE:
        failures["noise"] = f"{noise:.4f} uVrms against {expected_noise * 1e6:.4f} uVrms"

    dynamic_range = last(figures, "dr_db")
    expected_range = 20 * math.log10(FULL_SCALE_VRMS / expected_noise)
    if dynamic_range is None:
        failures["dynamic_range"] = "not measured"
    elif abs(dynamic_range - expected_range) > RANGE_TOLERANCE_DB:
        failures["dynamic_range"] = f"{dynamic_range:.3f} dB against {expected_range:.3f} dB"
    return failures


# ------------------------------------------------------------------------------
# Ladder: edge, passband, noise, dynamic range
# ------------------------------------------------------------------------------

def test_case_is_the_prototype():
    ladder = prototype_ladder()
    assert edge_from_elements(ladder) == pytest.approx(PROTOTYPE_EDGE, rel=2e-4)
    assert abs(response(ladder, 1.0)) == pytest.approx(1.0, rel=1e-9)


def test_ladder_known_answers(tmp_path):
    figures = measure_ladder(tmp_path, prototype_ladder())
    assert ladder_failures(figures, prototype_ladder()) == {}


def test_edge_follows_the_elements(tmp_path):
    ladder = prototype_ladder().scaled(0.75)
    figures = measure_ladder(tmp_path, ladder)
    assert ladder_failures(figures, ladder) == {}


def test_passband_of_a_detuned_ladder(tmp_path):
    # uneven ends put the largest deviation just inside 0.8 of the ripple edge
    ladder = replace(prototype_ladder(), first=0.9 * prototype_ladder().first,
                     last=1.1 * prototype_ladder().last)
    figures = measure_ladder(tmp_path, ladder)
    expected = passband_from_elements(ladder)
    assert expected == pytest.approx(0.0615, abs=5e-4)
    assert last(figures, "passband_db") == pytest.approx(expected, abs=DEVIATION_TOLERANCE_DB)


def test_ladder_scaled_by_two_fails(tmp_path):
    # expected failure: the edge reads twice the prototype's, and the noise
    # and dynamic range are those of the wider band
    figures = measure_ladder(tmp_path, prototype_ladder().scaled(2))
    failures = ladder_failures(figures, prototype_ladder())
    assert set(failures) == {"edge", "noise", "dynamic_range"}, failures
    assert last(figures, "f3db_khz") == pytest.approx(2 * PROTOTYPE_EDGE / 1e3, rel=EDGE_TOLERANCE)


def test_swapped_output_sign_fails(tmp_path):
    # expected failure: the magnitude is unchanged, but the low-frequency gain
    # is -1, so no edge is taken and the passband is not measured
    figures = measure_ladder(tmp_path, prototype_ladder(), swapped=True)
    failures = ladder_failures(figures, prototype_ladder())
    assert failures == {"edge": "not measured", "passband": "not measured"}


# ------------------------------------------------------------------------------
# Code steps
# ------------------------------------------------------------------------------

STEP_RATIO = 1.03


def steps_deck(scales):
    ladder = prototype_ladder()
    values = " ".join(f"{scale:.12g}" for scale in scales)
    return (ladder_netlist(ladder)
            + ".control\n"
            + "setplot const\n"
            + f"compose scales values {values}\n"
            + "let edges = vector(32) * 0\n"
            + "let code = 0\n"
            + "dowhile code < 32\n"
            + f"  alter l1p = {ladder.first / 2:.12e} * scales[code]\n"
            + f"  alter l1n = {ladder.first / 2:.12e} * scales[code]\n"
            + f"  alter c2 = {ladder.middle:.12e} * scales[code]\n"
            + f"  alter l3p = {ladder.last / 2:.12e} * scales[code]\n"
            + f"  alter l3n = {ladder.last / 2:.12e} * scales[code]\n"
            + "  ac dec 50 1k 1meg\n"
            + "  " + include("measure_edge.inc")
            + '  set edge = "$&f3db"\n'
            + "  destroy\n"
            + "  setplot const\n"
            + "  let edges[code] = $edge\n"
            + "  let code = code + 1\n"
            + "end\n"
            + include("measure_steps.inc")
            + ".endc\n.end\n")


def steps_from_scales(scales):
    edges = 1 / np.asarray(scales)
    steps = 100 * (edges[:-1] - edges[1:]) / edges[:-1]
    return steps.min(), steps.max()


def step_failures(figures, intended_scales):
    failures = {}
    expected_min, expected_max = steps_from_scales(intended_scales)
    for name, expected in (("step_min_pct", expected_min), ("step_max_pct", expected_max)):
        value = last(figures, name)
        if value is None:
            failures[name] = "not measured"
        elif abs(value - expected) > STEP_TOLERANCE_PCT:
            failures[name] = f"{value:.2f} against {expected:.2f}"
    return failures


def in_order_scales():
    return [STEP_RATIO ** code for code in range(32)]


def test_steps_known_answer(tmp_path):
    scales = in_order_scales()
    figures, _ = run_ngspice(tmp_path, steps_deck(scales))
    assert len(figures["f3db"]) == 32
    assert step_failures(figures, scales) == {}


def test_steps_out_of_order_fail(tmp_path):
    # expected failure: codes 20 and 21 swapped give a step of -3 % between
    # them and one of 5.74 % on either side
    scales = in_order_scales()
    scales[20], scales[21] = scales[21], scales[20]
    figures, _ = run_ngspice(tmp_path, steps_deck(scales))
    failures = step_failures(figures, in_order_scales())
    assert set(failures) == {"step_min_pct", "step_max_pct"}, failures
    assert last(figures, "step_min_pct") == pytest.approx(-3.0, abs=STEP_TOLERANCE_PCT)
    assert last(figures, "step_max_pct") == pytest.approx(5.74, abs=STEP_TOLERANCE_PCT)
