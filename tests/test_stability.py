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

FREQUENCY = np.logspace(3, 9, 1201)
# the bench's coarse sweep
COARSE = np.logspace(1, 8, 71)


def poles(frequency, gain, real, pair=None):
    """gain over real poles and an optional (frequency, damping) pole pair."""
    s = 2j * np.pi * np.asarray(frequency)
    loop = gain + 0j
    for pole in real:
        loop = loop / (1 + s / (2 * np.pi * pole))
    if pair:
        omega = 2 * np.pi * pair[0]
        loop = loop / (1 + 2 * pair[1] * s / omega + (s / omega) ** 2)
    return loop


def two_pole(gain, first_pole, second_pole):
    return poles(FREQUENCY, gain, (first_pole, second_pole))


def exact_margin(gain, real, pair=None):
    """Margin at the lowest crossing from a sweep of 20000 points a decade."""
    fine = np.logspace(1, 9, 160001)
    loop = poles(fine, gain, real, pair)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = np.abs(loop) > 1
    return min(180 + phase[index] for index in np.nonzero(above[:-1] != above[1:])[0])


def refined(gain, real, pair=None):
    """The bench's path: coarse sweep, refine bands, one fine sweep, merge."""
    coarse = poles(COARSE, gain, real, pair)
    bands = stability.refine_bands(COARSE, [coarse])
    start, stop = stability.refined_span(bands)
    count = int(np.ceil(stability.REFINED_PER_DECADE * np.log10(stop / start))) + 1
    fine_frequency = np.logspace(np.log10(start), np.log10(stop), count)
    frequency, (loop,) = stability.merge_sweeps(COARSE, [coarse], fine_frequency,
                                                [poles(fine_frequency, gain, real, pair)], bands)
    return frequency, loop


def test_two_pole_margin():
    loop = two_pole(1000, 10e3, 20e6)
    assert stability.phase_margin(FREQUENCY, loop) == pytest.approx(exact_margin(1000, (10e3, 20e6)), abs=0.2)


def test_margin_of_a_well_split_loop_is_high():
    assert stability.phase_margin(FREQUENCY, two_pole(1000, 10e3, 200e6)) > 80


def test_refined_sweep_gives_the_margin_of_a_dense_one():
    frequency, loop = refined(1000, (10e3, 20e6))
    assert len(frequency) < 300
    assert stability.phase_margin(frequency, loop) == pytest.approx(exact_margin(1000, (10e3, 20e6)), abs=0.2)


def test_worst_crossing_wins_in_either_order():
    # a loop that crosses one three times: a resonant pair lifts it above one
    # again after its first crossing
    for pair in ((3e6, 0.05), (3e6, 0.3)):
        frequency, loop = refined(300, (3e3,), pair)
        assert stability.phase_margin(frequency, loop) == pytest.approx(exact_margin(300, (3e3,), pair), abs=0.5)


def test_negated_loop_fails():
    # positive feedback at low frequency: its phase starts at 180 deg, where
    # an unchecked margin read 245.6 or 114.4 deg
    for loop in (-two_pole(1000, 10e3, 20e6), -two_pole(1000, 10e3, 20e6).conj()):
        with pytest.raises(stability.StabilityError, match="not negative feedback"):
            stability.phase_margin(FREQUENCY, loop)


def test_unstable_three_pole_loop_has_negative_margin():
    # three equal poles: the phase passes -180 deg at sqrt(3) times the pole,
    # where the gain of 1000 is still 1000/8, so the loop is unstable
    gain, pole = 1000.0, 1e5
    crossing = pole * np.sqrt(gain ** (2 / 3) - 1)
    exact = 180 - 3 * np.degrees(np.arctan(crossing / pole))
    margin = stability.phase_margin(FREQUENCY, poles(FREQUENCY, gain, (pole,) * 3))
    assert margin == pytest.approx(exact, abs=0.5)
    assert margin < 0


@pytest.mark.parametrize("count, exact", [(4, -167.1), (5, -241.3)])
def test_many_pole_loops_read_their_unwrapped_margin(count, exact):
    # gain 1e5 with equal poles at 10 kHz: five poles cross one at -421 deg,
    # which a margin wrapped into (-180, 180] read as +118.7 deg
    frequency, loop = refined(1e5, (10e3,) * count)
    margin = stability.phase_margin(frequency, loop)
    assert margin == pytest.approx(exact, abs=0.5)
    assert margin < 60


# loops between two-ports whose pole pair lifts the gain above one between
# the coarse sweep's samples; both oscillate when closed
RESONANT = [(53.5, (29.9e3, 12.0e6), (5.88e6, 0.105)),
            (407, (859, 10.2e6), (3.02e6, 0.051))]


@pytest.mark.parametrize("gain, real, pair", RESONANT)
def test_resonant_loop_between_samples_fails(gain, real, pair):
    frequency, loop = refined(gain, real, pair)
    margin = stability.phase_margin(frequency, loop)
    assert margin == pytest.approx(exact_margin(gain, real, pair), abs=1.0)
    assert margin < 0


@pytest.mark.parametrize("gain, real, pair", RESONANT + [(1000, (10e3, 20e6), None), (1e5, (10e3,) * 5, None)])
def test_coarse_sweep_is_refused(gain, real, pair):
    with pytest.raises(stability.StabilityError, match="does not resolve"):
        stability.phase_margin(COARSE, poles(COARSE, gain, real, pair))


def test_refined_bands_hold_every_crossing_and_peak():
    gain, real, pair = RESONANT[1]
    bands = stability.refine_bands(COARSE, [poles(COARSE, gain, real, pair)])
    for where in (3.02e6, 3.5e5):
        assert any(low < where < high for low, high in bands)


def test_merge_refuses_a_sparse_or_short_fine_sweep():
    coarse = poles(COARSE, 1000, (10e3, 20e6))
    bands = stability.refine_bands(COARSE, [coarse])
    start, stop = stability.refined_span(bands)
    sparse = np.logspace(np.log10(start), np.log10(stop), 20)
    with pytest.raises(stability.StabilityError, match="points a decade"):
        stability.merge_sweeps(COARSE, [coarse], sparse, [poles(sparse, 1000, (10e3, 20e6))], bands)
    short = np.logspace(np.log10(start), np.log10(stop) - 0.1, 400)
    with pytest.raises(stability.StabilityError, match="does not cover"):
        stability.merge_sweeps(COARSE, [coarse], short, [poles(short, 1000, (10e3, 20e6))], bands)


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
    text = stability.probe_ota(OTA, (1, 2, 3, 4))
    lines = text.splitlines()
    assert lines[0] == ".subckt posy_ota_probe vdd vss inp inn outp outn vcm ibias en"
    assert "XMoutp outp_drv gp vdd vdd sg13_lv_pmos w=8u l=0.25u" in lines
    assert "XRsensep outp cms vss rhigh w=0.5u l=135u" in lines
    assert "XCc zp outp_drv cap_cmim w=5u l=5u" in lines
    assert "Vbreak_p outp outp_drv dc 0 portnum 1 z0=1" in lines
    assert "Vbreak_n outn outn_drv dc 0 portnum 2 z0=1" in lines
    assert "Vshunt_p outp 0 dc 0 portnum 3 z0=1e+09" in lines
    assert "Vshunt_n outn 0 dc 0 portnum 4 z0=1e+09" in lines


def test_probe_needs_four_ports():
    with pytest.raises(stability.StabilityError):
        stability.probe_ota(OTA, (1, 2, 3))


def test_probe_of_a_cell_without_outputs_fails():
    with pytest.raises(stability.StabilityError):
        stability.probe_ota(OTA.replace("outp", "out_p"), (1, 2, 3, 4))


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


def test_placement_takes_its_own_probe_and_name():
    cell = """.subckt posy_wave_series a b
XOTA1 vdd vss s1 s2 b1p b1n vcm i1 en posy_ota
.ends posy_wave_series
"""
    text, instances = stability.use_probe(cell, "posy_wave_series", rename="posy_wave_series__xl1",
                                          probe_for=lambda ota: f"posy_ota_probe__xl1__{ota}")
    lines = text.splitlines()
    assert lines[0] == ".subckt posy_wave_series__xl1 a b"
    assert lines[1].endswith("posy_ota_probe__xl1__xota1")
    assert lines[-1] == ".ends posy_wave_series__xl1"


def side_admittance(gain, driver, load):
    """Y of the series port (load side +) and shunt port (on the load) of one
    side: a driver of gain G on the load voltage behind Zd, a load Zl."""
    return np.array([[1 / driver, -(1 - gain) / driver],
                     [-1 / driver, 1 / load + (1 - gain) / driver]])


def test_tian_from_admittance_matches_the_return_ratio():
    gain, driver, load = -50 + 20j, 1000 + 300j, 5000 - 2000j
    expected = -gain * load / (load + driver)
    side = side_admittance(gain, driver, load)
    # ports: 1 series p, 2 series n, 3 shunt p, 4 shunt n; the sides are independent
    admittance = np.zeros((1, 4, 4), dtype=complex)
    for series, shunt in ((0, 2), (1, 3)):
        admittance[0][np.ix_([series, shunt], [series, shunt])] = side
    for sign in (-1, 1):
        loop = stability.tian_loop_gain(admittance, (1, 2, 3, 4), [0, 1], [2, 3], sign)
        assert loop[0] == pytest.approx(expected)


def test_tian_from_admittance_sees_a_common_mode_only_loop():
    # the n side's driver follows the p side's load too: a differential gain of
    # G - G = 0 and a common-mode gain of 2 G split between the sides
    gain, driver, load = -40.0, 1000.0, 5000.0
    admittance = np.zeros((1, 4, 4), dtype=complex)
    admittance[0][np.ix_([0, 2], [0, 2])] = side_admittance(gain, driver, load)
    admittance[0][np.ix_([1, 3], [1, 3])] = side_admittance(gain, driver, load)
    # cross terms: each driver also takes G times the other side's load voltage
    admittance[0][0, 3] = gain / driver
    admittance[0][2, 3] = -gain / driver
    admittance[0][1, 2] = gain / driver
    admittance[0][3, 2] = -gain / driver
    differential = stability.tian_loop_gain(admittance, (1, 2, 3, 4), [0, 1], [2, 3], -1)
    common = stability.tian_loop_gain(admittance, (1, 2, 3, 4), [0, 1], [2, 3], 1)
    assert differential[0] == pytest.approx(0, abs=1e-9)
    assert common[0] == pytest.approx(-2 * gain * load / (load + driver))


def test_raw_without_data_fails(tmp_path):
    path = tmp_path / "ports_0.raw"
    path.write_text("Title: empty\nNo. Variables: 0\n")
    with pytest.raises(stability.StabilityError):
        stability.read_raw(path)


# ------------------------------------------------------------------------------
# Flat two-port
# ------------------------------------------------------------------------------

FLAT_CASE = ROOT / "tests" / "cases" / "flat_two_port.spice"
XOTA1 = ("xota1", "b1p", "b1n", (1, 2, 3, 4))


def flat_lines(text, name="posy_wave_series__xl1"):
    """Element lines of the probed copy by element name."""
    lines = stability.subckt_body(text, name)
    return {line.split()[0]: line for line in lines[1:-1]}


def test_flat_break_moves_the_driver_and_keeps_the_sense():
    text = stability.probe_flat(FLAT_CASE.read_text(), "posy_wave_series", [XOTA1], {"cms"},
                                "posy_wave_series__xl1")
    lines = flat_lines(text)
    assert text.splitlines()[0] == ".subckt posy_wave_series__xl1 vdd vss a1p a1n b1p b1n b2p b2n vcm ibias1 ibias2 en"

    # output stage, sinks, off switches and Miller capacitors
    driver = {"X0": "xota1_outp_drv", "X1": "xota1_outp_drv", "X2": "xota1_outn_drv", "X3": "xota1_outn_drv",
              "X4": "xota1_outp_drv", "X5": "xota1_outn_drv", "X6": "xota1_outp_drv", "X7": "xota1_outn_drv",
              "X9": "xota1_outp_drv", "X10": "xota1_outn_drv", "Cw0": "xota1_outp_drv"}
    for name, net in driver.items():
        nodes = stability.element_nodes(lines[name])
        assert net in nodes, lines[name]
        assert not {"b1p", "b1n"} & set(nodes), lines[name]
    assert lines["X1"] == "X1 vdd xota1_gatep xota1_outp_drv vdd sg13_lv_pmos w=10u l=0.25u"

    # sense, two-port elements, wiring to other nets and the other OTA
    for name in ("X11", "X13", "X15", "X16", "X18", "X19", "X20", "X21", "X25", "Cw1", "Cw2", "Cw3", "Cw4"):
        assert "_drv" not in lines[name], lines[name]
    assert lines["X15"] == "X15 xota1_cms b1p cap_cmim w=18u l=18u"
    assert lines["X20"] == "X20 b1p b1p cap_cmim w=9.2u l=9.2u"

    assert lines["Vbreak_xota1_p"] == "Vbreak_xota1_p b1p xota1_outp_drv dc 0 portnum 1 z0=1"
    assert lines["Vbreak_xota1_n"] == "Vbreak_xota1_n b1n xota1_outn_drv dc 0 portnum 2 z0=1"
    assert lines["Vshunt_xota1_p"] == "Vshunt_xota1_p b1p 0 dc 0 portnum 3 z0=1e+09"
    assert lines["Vshunt_xota1_n"] == "Vshunt_xota1_n b1n 0 dc 0 portnum 4 z0=1e+09"
    assert text.splitlines()[-1] == ".ends posy_wave_series__xl1"


def test_flat_break_of_an_undriven_output_fails():
    xota2 = ("xota2", "b2p", "b2n", (5, 6, 7, 8))
    for outputs in ([xota2], [XOTA1, xota2]):
        with pytest.raises(stability.StabilityError, match="nothing of xota2 drives b2p"):
            stability.probe_flat(FLAT_CASE.read_text(), "posy_wave_series", outputs, {"cms"},
                                 "posy_wave_series__xl1")


def test_flat_break_needs_four_ports():
    with pytest.raises(stability.StabilityError):
        stability.probe_flat(FLAT_CASE.read_text(), "posy_wave_series", [XOTA1[:3] + ((1, 2, 3),)],
                             {"cms"}, "posy_wave_series__xl1")


def test_flat_cell_is_told_from_a_schematic():
    assert stability.is_flat(FLAT_CASE.read_text(), "posy_wave_series")
    assert not stability.is_flat((ROOT / "cells" / "posy_wave_series.spice").read_text(), "posy_wave_series")


def test_outputs_and_sense_nets_come_from_the_schematics():
    ota = (ROOT / "cells" / "posy_ota.spice").read_text()
    schematic = (ROOT / "cells" / "posy_wave_series.spice").read_text()
    assert stability.sense_nets(ota) == {"cms"}
    assert stability.sense_nets(OTA) == {"cms"}
    assert stability.ota_outputs(schematic, "posy_wave_series", ota) == [("xota2", "b2p", "b2n"),
                                                                         ("xota1", "b1p", "b1n")]


def test_netlist_without_the_two_port_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "posy_ota.spice").read_text())
    with pytest.raises(stability.StabilityError, match="no .subckt posy_wave_series"):
        stability.circuit_text(tmp_path / "header.spice", netlist)


def test_distant_bands_take_their_own_sweeps():
    # a loop that crosses near 60 kHz and peaks to 0.75 at 1 MHz
    gain, real, pair = 600.0, (100.0,), (1e6, 0.04)
    coarse = poles(COARSE, gain, real, pair)
    bands = stability.refine_bands(COARSE, [coarse])
    spans = stability.refined_spans(bands)
    assert len(spans) == 2
    frequency, merged = COARSE, [coarse]
    for (start, stop), group in spans:
        count = int(np.ceil(stability.REFINED_PER_DECADE * np.log10(stop / start))) + 1
        fine = np.logspace(np.log10(start), np.log10(stop), count)
        frequency, merged = stability.merge_sweeps(frequency, merged, fine, [poles(fine, gain, real, pair)], group)
    assert stability.phase_margin(frequency, merged[0]) == pytest.approx(exact_margin(gain, real, pair), abs=0.5)


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def falling_edges(step=0.97, first=180e3):
    return {code: first * step ** code for code in range(32)}


def test_search_takes_the_nearest_code():
    edges = falling_edges()
    best = min(edges, key=lambda code: abs(edges[code] - stability.EDGE_TARGET_HZ))
    assert stability.nearest_code(edges) == best


def test_search_needs_only_the_codes_it_visits():
    edges = falling_edges()
    code = stability.nearest_code(edges)
    visited = {16, 8, 12, 14, 15}
    assert stability.nearest_code({k: edges[k] for k in visited}) == code


def test_search_fails_on_a_missing_edge():
    edges = falling_edges()
    del edges[16]
    with pytest.raises(stability.StabilityError):
        stability.nearest_code(edges)


def test_search_run_forces_every_bit():
    lines = stability.edge_search_lines(1.2)
    assert sum(line.strip().startswith(f"alter vforce{bit} ") for bit in range(5) for line in lines) == 5
    assert "echo edge_search_done" in lines
