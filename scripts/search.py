#!/usr/bin/env python3
# ==============================================================================
# search.py  On-chip search of the tuning path, then the filter's edge
# ==============================================================================

# The filter's banks take code_search only when a search ends, so the filter
# has no part in the search. The tuning path searches alone on transistors,
# then the whole filter runs in test mode at the code that it found. Both
# decks instantiate posy_tuning first, as posy_ladder does, so one seed gives
# its devices the same mismatch draws in both and in the whole circuit.

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from posy_model import ModelError, model_figures

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# cells that the bench takes from $SIGNOFF_NETLIST, extracted where drawn
GIVEN_CELLS = ("posy_ota", "posy_bank", "posy_wave_series", "posy_bias", "posy_comparator", "posy_mux")
PERIOD = 1e-6
CLOCK_FIRST_RISE = 0.5e-6
NGSPICE_MINUTES = 12

# the core current of posy_bias, a quantity that only the tuning path's own
# draws set, read through the PSP instance inside the kit's MOS subcircuit
BIAS_DEVICE = "n.{path}xbias.xmdiode.nsg13_lv_nmos"


class SearchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def project_text(path, seen=()):
    """A cell file with $ROOT filled in and its project includes read in."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+['\"]?(\S+?)['\"]?\s*$", line, re.I)
        if match and Path(match[1]).is_relative_to(ROOT):
            included = Path(match[1])
            if included in seen:
                raise SearchError(f"{path} includes {included} twice")
            lines.append(project_text(included, (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def defined_cells(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def warmup_cycles():
    """The warm-up of the search logic, from its source, so that the decks
    follow the logic that the cosimulation library is built from."""
    source = (ROOT / "rtl" / "posy_search.sv").read_text()
    match = re.search(r"parameter\s+int\s+WARMUP_CYCLES\s*=\s*(\d+)", source)
    if not match:
        raise SearchError("no WARMUP_CYCLES in rtl/posy_search.sv")
    return int(match[1])


def search_end(warmup):
    """Time of the clock edge that decides the last bit.

    rst_n rises at 1 us and is released inside the logic on the edge at
    2.5 us. tune_start, high from 1.2 us, is then sampled from 3.5 us and
    takes two edges of synchronisation, so the edge at 5.5 us starts the
    warm-up; then 18 cycles a bit."""
    start = CLOCK_FIRST_RISE + 5 * PERIOD
    return start + (warmup + 18 * 5) * PERIOD


def circuit_parts(header, netlist, cells):
    given = Path(netlist).read_text()
    missing = [cell for cell in GIVEN_CELLS if cell not in defined_cells(given)]
    if missing:
        raise SearchError(f"{netlist} holds no .subckt {', '.join(missing)}; the bench's cell must list them")
    parts = [f".include {header}", f".include {netlist}", f".include {STDCELL}"]
    parts += [project_text(ROOT / "cells" / f"{cell}.spice") for cell in cells]
    return parts


PINS = """
* ------------------------------------------------------------------------------
* Digital pins, each with its pad beside its source resistance
* ------------------------------------------------------------------------------

Rclk    clk_src    clk         100
Rrst    rst_src    rst_n       1k
Rstart  start_src  tune_start  1k
Rsel0   sel0_src   mux_sel0    1k
Rsel1   sel1_src   mux_sel1    1k
Cpad_clk      clk         0  1p
Cpad_rst      rst_n       0  1p
Cpad_start    tune_start  0  1p
Cpad_sel0     mux_sel0    0  1p
Cpad_sel1     mux_sel1    0  1p
Cpad_done     tune_done   0  1p
Cpad_search0  code_search0 0 1p
Cpad_search1  code_search1 0 1p
Cpad_search2  code_search2 0 1p
Cpad_search3  code_search3 0 1p
Cpad_search4  code_search4 0 1p
Cpad_vcm      vcm         0  1p
Cpad          atest       0  10p
"""


def tuning_deck(header, netlist, warmup):
    """Power-up and search of posy_tuning alone, with the sequence of tune.sp."""
    end = search_end(warmup)
    stop = end + 2.5 * PERIOD
    parts = ["* posy-ladder tuning path: power-up and search"]
    parts += circuit_parts(header, netlist, ("posy_master", "posy_tuning"))
    parts.append(f"""
* ------------------------------------------------------------------------------
* Tuning path, instantiated first
* ------------------------------------------------------------------------------

Xtuning vdd 0 vcm ibias_l1b1 ibias_l1b2 ibias_c2b1 ibias_c2b2 ibias_l3b1 ibias_l3b2
+ clk rst_n tune_start tune_done code_search0 code_search1 code_search2 code_search3
+ code_search4 mux_sel0 mux_sel1 vcm atest posy_tuning

* ------------------------------------------------------------------------------
* Supply and pin sources: reset ends with the ramp, the search starts after it
* ------------------------------------------------------------------------------

Vdd     vdd        0 dc {{vdd}} pwl(0 0 1u {{vdd}})
Vclk    clk_src    0 dc 0 pulse(0 {{vdd}} 0.5u 5n 5n 0.495u 1u)
Vrst    rst_src    0 dc {{vdd}} pwl(0 0 1u 0 1.005u {{vdd}})
Vstart  start_src  0 dc 0 pwl(0 0 1.2u 0 1.205u {{vdd}})
Vsel0   sel0_src   0 dc {{vdd}}
Vsel1   sel1_src   0 dc 0
{PINS}
* ------------------------------------------------------------------------------
* Filter bias loads, the enable switch and input diode of each OTA
* ------------------------------------------------------------------------------
""")
    for output in ("l1b1", "l1b2", "c2b1", "c2b2", "l3b1", "l3b2"):
        parts.append(
            f"XMswitch_{output} ibias_{output} vdd nbias_{output} 0 sg13_lv_nmos w=2u l=0.13u ng=1 "
            f"as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
            f"XMdiode_{output} nbias_{output} nbias_{output} 0 0 sg13_lv_nmos w=10u l=2u ng=1 "
            f"as=3.4p ad=3.4p ps=20.68u pd=20.68u")
    bias = BIAS_DEVICE.format(path="xtuning.")
    parts.append(f"""
.control
save vdd tune_done code_search0 code_search1 code_search2 code_search3 code_search4
+ xtuning.code_master0 xtuning.code_master1 xtuning.code_master2 xtuning.code_master3
+ xtuning.code_master4 xtuning.master_en @{bias}[ids]

* The switched master's charges are a few pC, so a charge tolerance of 0.1 pC
* keeps its integrator within 1.3 mV of the default at the strobe.
option chgtol=1e-13
tran 10n {stop:.4g} 0 20n

meas tran vsupply find v(vdd) at={stop - 0.1 * PERIOD:.4g}
let half = vsupply / 2

* tune_done rises on the edge that also sets both codes, so they are read a
* clock period later, with no bit in transit
meas tran done_at when v(tune_done)=$&half rise=1
let read_at = done_at + {PERIOD:g}
meas tran done find v(tune_done) at=$&read_at
meas tran en_idle find v(xtuning.master_en) at=$&read_at
meas tran s0 find v(code_search0) at=$&read_at
meas tran s1 find v(code_search1) at=$&read_at
meas tran s2 find v(code_search2) at=$&read_at
meas tran s3 find v(code_search3) at=$&read_at
meas tran s4 find v(code_search4) at=$&read_at
meas tran m0 find v(xtuning.code_master0) at=$&read_at
meas tran m1 find v(xtuning.code_master1) at=$&read_at
meas tran m2 find v(xtuning.code_master2) at=$&read_at
meas tran m3 find v(xtuning.code_master3) at=$&read_at
meas tran m4 find v(xtuning.code_master4) at=$&read_at
meas tran bias_a find @{bias}[ids] at=$&read_at

let code = (s0 gt half) + 2*(s1 gt half) + 4*(s2 gt half) + 8*(s3 gt half) + 16*(s4 gt half)
let code_master = (m0 gt half) + 2*(m1 gt half) + 4*(m2 gt half) + 8*(m3 gt half) + 16*(m4 gt half)
let differs = abs((s0 gt half) - (m0 gt half)) + abs((s1 gt half) - (m1 gt half))
+ + abs((s2 gt half) - (m2 gt half)) + abs((s3 gt half) - (m3 gt half)) + abs((s4 gt half) - (m4 gt half))
let tuned = (done gt half) * (en_idle lt half)
let bias_ua = 1e6 * bias_a
echo "search_done_us = $&done_at"
echo "search_code = $&code"
echo "search_code_master = $&code_master"
echo "search_differs = $&differs"
echo "search_tuned = $&tuned"
echo "search_bias = $&bias_ua"
.endc
.end
""")
    return "\n".join(parts)


NOISE = f"""
noise v(outp, outn) vinp dec 50 100 200k
setplot noise2
.include {ROOT}/benches/measure_noise.inc
"""


def filter_deck(header, netlist, code, noise=False):
    """The whole filter in test mode at a forced code: operating point, ac
    and, where asked, the output noise."""
    forced = "\n".join(f"Vforce{bit} force{bit}_src 0 dc {{{(code >> bit) & 1}*vdd}}" for bit in range(5))
    parts = ["* posy-ladder whole filter in test mode at the searched code"]
    parts += circuit_parts(header, netlist, ("posy_wave_shunt", "posy_master", "posy_ladder"))
    bias = BIAS_DEVICE.format(path="xdut.xtuning.")
    parts.append(f"""
* ------------------------------------------------------------------------------
* Filter, tuning path first inside it
* ------------------------------------------------------------------------------

Xdut vdd 0 inp inn outp outn vcm clk rst_n tune_start tune_done
+ test_mode code_force0 code_force1 code_force2 code_force3 code_force4
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ mux_sel0 mux_sel1 atest posy_ladder

* ------------------------------------------------------------------------------
* Supply and pins, flat at the levels of test mode
* ------------------------------------------------------------------------------

Vdd     vdd        0 dc {{vdd}}
Vclk    clk_src    0 dc 0
Vrst    rst_src    0 dc {{vdd}}
Vstart  start_src  0 dc 0
Vtest   test_src   0 dc {{vdd}}
Vsel0   sel0_src   0 dc 0
Vsel1   sel1_src   0 dc 0
{forced}
{PINS}
Rtest   test_src   test_mode   1k
Rforce0 force0_src code_force0 1k
Rforce1 force1_src code_force1 1k
Rforce2 force2_src code_force2 1k
Rforce3 force3_src code_force3 1k
Rforce4 force4_src code_force4 1k
Cpad_test     test_mode   0  1p
Cpad_force0   code_force0 0  1p
Cpad_force1   code_force1 0  1p
Cpad_force2   code_force2 0  1p
Cpad_force3   code_force3 0  1p
Cpad_force4   code_force4 0  1p

* ------------------------------------------------------------------------------
* Signal source, 500 ohm a side, and the ADC load
* ------------------------------------------------------------------------------

Vinp inp_src 0 dc {{vdd/2}} ac  0.5
Vinn inn_src 0 dc {{vdd/2}} ac -0.5
Rinp inp_src inp 500
Rinn inn_src inn 500
Cpad_inp inp 0 1p
Cpad_inn inn 0 1p
Cadc_p outp 0 2p
Cadc_n outn 0 2p

.control
* gmin and source stepping first, as in the tune bench's test mode
optran 0 1 1 10n 5u 0
op
let half = v(vdd) / 2
let op_code = (v(xdut.fcode0) gt half) + 2*(v(xdut.fcode1) gt half) + 4*(v(xdut.fcode2) gt half)
+ + 8*(v(xdut.fcode3) gt half) + 16*(v(xdut.fcode4) gt half)
let op_code_error = abs(op_code - {code})
let op_supply_ua = -1e6 * i(vdd)
let bias_ac_ua = 1e6 * @{bias}[ids]
echo "filter_code_error = $&op_code_error"
echo "filter_supply = $&op_supply_ua"
echo "filter_bias = $&bias_ac_ua"

ac dec 100 1k 1meg
.include {ROOT}/benches/measure_edge.inc
let f3db_khz = f3db / 1e3
echo "filter_f3db = $&f3db_khz"
.include {ROOT}/benches/measure_passband.inc
{NOISE if noise else ""}.endc
.end
""")
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck_text, directory, name):
    """Run one deck; returns its output and the CPU seconds that it took."""
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text)
    before = child_cpu_seconds()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, capture_output=True, text=True,
                            timeout=60 * NGSPICE_MINUTES)
    output = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(output)
    stopped = re.search(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*"
                        r"|.*failed to load.*|.*cannot open.*|.*measure.*failed.*)$", output)
    if result.returncode != 0 or stopped:
        reason = stopped[1].strip() if stopped else f"exit code {result.returncode}"
        raise SearchError(f"ngspice failed in {name}: {reason}; see {name}.log")
    return output, child_cpu_seconds() - before


def figures(output, names, deck):
    """Values echoed by a deck, by name; every name must be there once, as a number."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
        if len(found) != 1:
            raise SearchError(f"{deck}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SearchError(f"{deck}: {name} = {found[0]} is no number") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning path search, then the whole filter's edge")
    parser.add_argument("--noise", action="store_true", help="the filter's output noise at the found code too")
    arguments = parser.parse_args(argv)

    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # signoff sets a seed for a mismatch sample only; at a corner it is empty
    seed = os.environ.get("SIGNOFF_SEED", "")
    corner = os.environ.get("SIGNOFF_CORNER", "")

    warmup = warmup_cycles()
    output, transient_cpu = run_ngspice(tuning_deck(header, netlist, warmup), directory, "search")
    found = figures(output, ("search_done_us", "search_code", "search_code_master", "search_differs",
                             "search_tuned", "search_bias"), "search")
    code = int(round(found["search_code"]))
    expected = search_end(warmup)
    if abs(found["search_done_us"] - expected) > 0.5 * PERIOD:
        raise SearchError(f"tune_done rose at {found['search_done_us'] * 1e6:.3f} us, "
                          f"not one edge after {expected * 1e6:.1f} us as the logic's schedule says")

    output, ac_cpu = run_ngspice(filter_deck(header, netlist, code, arguments.noise), directory, "filter")
    measured = figures(output, ("filter_code_error", "filter_supply", "filter_bias", "filter_f3db"), "filter")
    passband = figures(output, ("passband_db",), "filter")
    noise = figures(output, ("noise_uvrms",), "filter") if arguments.noise else {}

    print(f"code = {code}")
    print(f"code_master = {int(round(found['search_code_master']))}")
    print(f"code_master_differs = {int(round(found['search_differs']))}")
    print(f"tune_done_ok = {int(round(found['search_tuned']))}")
    print(f"done_us = {found['search_done_us'] * 1e6:.4f}")
    print(f"bias_ua = {found['search_bias']:.6f}")
    print(f"bias_ac_ua = {measured['filter_bias']:.6f}")
    print(f"op_code_error = {int(round(measured['filter_code_error']))}")
    print(f"op_supply_ua = {measured['filter_supply']:.3f}")
    print(f"f3db_khz = {measured['filter_f3db']:.4f}")
    print(f"passband_db = {passband['passband_db']:.4f}")
    if noise:
        print(f"noise_uvrms = {noise['noise_uvrms']:.3f}")

    # The model's parameters come from block runs of this corner alone, never
    # from the two decks above, so that its agreement row can fail.
    if seed:
        print(f"mismatch sample, seed {seed}: the model is compared at the corners only")
    else:
        print(f"corner {corner} (no seed): the model is compared")
        for name, value in model_figures(directory / "model", code, measured["filter_f3db"]).items():
            print(f"{name} = {value}")

    print(f"cpu_transient_s = {transient_cpu:.1f}")
    print(f"cpu_ac_s = {ac_cpu:.1f}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SearchError, ModelError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"search: {error}", file=sys.stderr)
        sys.exit(1)
