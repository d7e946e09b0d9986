# ==============================================================================
# test_reduce_extracted.py  Tests of the reduced extracted netlist
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "reduce_extracted.py"
sys.path.insert(0, str(ROOT / "scripts"))

import reduce_extracted  # noqa: E402


def reduced_case():
    header, ports, elements = reduce_extracted.parse((CASES / "extracted_fingers.spice").read_text())
    reduced, counts = reduce_extracted.reduce(elements)
    return {element["name"]: element for element in reduced}, counts


def number(element, key):
    return reduce_extracted.value(element["parameters"][key], element["name"])


def test_fingers_merge_into_one_device():
    elements, counts = reduced_case()
    merged = elements["X0"]
    assert "X1" not in elements and "X2" not in elements
    assert merged["nets"] == ["out", "in", "tail", "vss"]
    assert merged["parameters"]["m"] == "3"
    assert number(merged, "w") == pytest.approx(2e-6)
    assert number(merged, "l") == pytest.approx(0.3e-6)
    assert counts["merged finger"] == 2


def test_reversed_finger_brings_its_areas_to_the_right_side():
    elements, _ = reduced_case()
    merged = elements["X0"]
    # X1 faces the other way: its as (0.38p) lies on out, the merged drain
    assert number(merged, "ad") == pytest.approx((0.38 + 0.38 + 0.38) / 3 * 1e-12)
    assert number(merged, "as") == pytest.approx((0.68 + 0.68 + 0.38) / 3 * 1e-12)
    assert number(merged, "pd") == pytest.approx((2.38 + 2.38 + 2.38) / 3 * 1e-6)
    assert number(merged, "ps") == pytest.approx((4.68 + 4.68 + 2.38) / 3 * 1e-6)


def test_other_widths_and_single_devices_stay():
    elements, _ = reduced_case()
    assert number(elements["X3"], "w") == pytest.approx(0.5e-6)
    assert "m" not in elements["X3"]["parameters"]
    assert elements["X4"]["model"] == "sg13_lv_pmos"


def test_shorted_dummies_dropped():
    elements, counts = reduced_case()
    assert "X5" not in elements and "X6" not in elements
    assert counts["dummy sg13_lv_nmos"] == 1
    assert counts["dummy cap_cmim"] == 1


def test_mim_pieces_resistor_units_and_ties_stay():
    elements, _ = reduced_case()
    assert {"X7", "X8", "X9", "X10", "Rfloat0"} <= set(elements)


def test_parallel_wiring_capacitors_summed():
    elements, counts = reduced_case()
    assert elements["Cw0"]["value"] == pytest.approx(4e-16)
    assert "Cw1" not in elements and "Cw3" not in elements
    assert counts["parallel wiring capacitor"] == 1
    assert counts["shorted wiring capacitor"] == 1


def test_unreadable_line_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "extracted_unreadable.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "L4 out bias 1n" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("line", [
    "X4 out bias vdd vdd sg13_lv_pmos w=1u l",
    "X4 out bias vdd sg13_lv_pmos w=1u l=0.13u",
    "X4 out bias vdd vdd nfet_01v8 w=1u l=0.15u",
    "Cw9 out vss 1e-15 2e-15",
    "Cw9 out vss 1x",
])
def test_malformed_lines_fail(line):
    text = (CASES / "extracted_fingers.spice").read_text().replace(
        "X4 out bias vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0", line)
    with pytest.raises(reduce_extracted.ReduceError):
        reduce_extracted.reduce(reduce_extracted.parse(text)[2])
