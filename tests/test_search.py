# ==============================================================================
# test_search.py  Tests of the search bench's decks and readings
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import search  # noqa: E402


def given_netlist(tmp_path, cells=search.GIVEN_CELLS):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in cells))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return str(header), str(netlist)


def instances(text):
    """Instance lines outside subcircuits and control blocks, in order."""
    found, depth, control = [], 0, False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        control = word == ".control" or control and word != ".endc"
        depth += (word == ".subckt") - (word == ".ends")
        if not control and depth == 0 and word[:1] in ("x", "m", "a"):
            found.append(word)
    return found


# ------------------------------------------------------------------------------
# Schedule of the logic
# ------------------------------------------------------------------------------

def test_search_end_of_the_former_warmup():
    # the tune bench read tune_done rising at 125.51 us with 32 warm-up cycles,
    # before the reset synchroniser added two edges
    assert search.search_end(32) == pytest.approx(127.5e-6)


def test_search_end_follows_the_warmup():
    assert search.search_end(16) == pytest.approx(111.5e-6)
    assert search.search_end(8) == pytest.approx(103.5e-6)


def test_warmup_is_read_from_the_logic():
    source = (ROOT / "rtl" / "posy_search.sv").read_text()
    assert f"WARMUP_CYCLES    = {search.warmup_cycles()}," in source


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_figures_are_read():
    output = "search_code = 1.200000e+01\nsearch_bias = 5.04921e+00\n"
    assert search.figures(output, ("search_code", "search_bias"), "deck") == {"search_code": 12.0, "search_bias": 5.04921}


def test_missing_figure_fails():
    with pytest.raises(search.SearchError, match="printed 0 times"):
        search.figures("search_code = 12\n", ("search_code", "search_bias"), "deck")


def test_figure_printed_twice_fails():
    with pytest.raises(search.SearchError, match="printed 2 times"):
        search.figures("search_code = 12\nsearch_code = 13\n", ("search_code",), "deck")


def test_garbled_figure_fails():
    with pytest.raises(search.SearchError, match="no number"):
        search.figures("search_code = twelve\n", ("search_code",), "deck")


@pytest.mark.parametrize("code, f3db_khz", [(40, 117.0), (-1, 117.0), (12, 0.0)])
def test_model_refuses_a_transistor_figure_out_of_range(tmp_path, monkeypatch, code, f3db_khz):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(search.ModelError, match="out of range"):
        search.model_figures(tmp_path, code, f3db_khz)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_project_text_reads_the_tuning_path_into_the_ladder():
    text = search.project_text(ROOT / "cells" / "posy_ladder.spice")
    assert "$ROOT" not in text
    assert ".subckt posy_tuning" in text
    assert not re.search(r"(?im)^\s*\.include", text)


def test_tuning_path_comes_first_in_the_ladder():
    text = search.project_text(ROOT / "cells" / "posy_ladder.spice")
    body = text[text.index(".subckt posy_ladder"):]
    first = next(line for line in body.splitlines()[1:] if line[:1].lower() in ("x", "m"))
    assert first.split()[0].lower() == "xtuning"


def test_tuning_deck_instantiates_the_tuning_path_first(tmp_path):
    header, netlist = given_netlist(tmp_path)
    deck = search.tuning_deck(header, netlist, 16)
    assert instances(deck)[0] == "xtuning"
    assert "tran 10n 0.000114 0 20n" in deck


def test_filter_deck_instantiates_the_ladder_first(tmp_path):
    header, netlist = given_netlist(tmp_path)
    deck = search.filter_deck(header, netlist, 12)
    assert instances(deck)[0] == "xdut"
    assert "Vforce0 force0_src 0 dc {0*vdd}" in deck
    assert "Vforce2 force2_src 0 dc {1*vdd}" in deck
    assert "Vforce3 force3_src 0 dc {1*vdd}" in deck
    assert "let op_code_error = abs(op_code - 12)" in deck


def test_filter_deck_measures_noise_only_when_asked(tmp_path):
    header, netlist = given_netlist(tmp_path)
    assert "noise v(" not in search.filter_deck(header, netlist, 12)
    deck = search.filter_deck(header, netlist, 12, noise=True)
    assert "noise v(outp, outn) vinp dec 50 100 200k" in deck
    assert deck.index("noise v(") < deck.index("measure_noise.inc") < deck.index(".endc")


def test_every_pin_has_its_pad(tmp_path):
    header, netlist = given_netlist(tmp_path)
    for deck in (search.tuning_deck(header, netlist, 16), search.filter_deck(header, netlist, 12)):
        sources = re.findall(r"(?m)^R\w+\s+\w+_src\s+(\w+)\s", deck)
        pads = set(re.findall(r"(?m)^Cpad\w*\s+(\w+)\s+0\s", deck))
        assert sources and set(sources) <= pads


def test_netlist_without_the_drawn_cell_fails(tmp_path):
    header, netlist = given_netlist(tmp_path, [cell for cell in search.GIVEN_CELLS if cell != "posy_wave_series"])
    with pytest.raises(search.SearchError, match="posy_wave_series"):
        search.filter_deck(header, netlist, 12)
