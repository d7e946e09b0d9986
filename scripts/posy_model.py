#!/usr/bin/env python3
# ==============================================================================
# posy_model.py  Block runs, parameters and runs of the model
# ==============================================================================

# Every parameter of the model comes from a block simulated alone at the
# corner of the run: the bank's capacitance from posy_bank, the poles of the
# series and shunt two-ports from posy_wave_series (extracted while it has a
# layout) and posy_wave_shunt, the OTA's closed-loop bandwidth from posy_ota
# in its placement, and the master's balance from posy_master fed by
# posy_bias. None comes from the whole filter.

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODEL_SOURCES = ("model/posy_model_bench.sv", "model/posy_ladder_model.sv", "model/posy_wave_model.sv",
                 "model/posy_master_model.sv", "model/posy_comparator_model.sv", "rtl/posy_search.sv")
SWEEP_SOURCES = ("model/posy_code_sweep.sv", "model/posy_master_model.sv", "model/posy_comparator_model.sv",
                 "rtl/posy_search.sv")

# Codes of the two-port runs. The bank is linear in each bit within a
# segment, so codes 0, the four single bits and the same five with bit 4 fix
# every code; 12 and 13 check the fit.
FIT_CODES = (0, 1, 2, 4, 8, 16, 17, 18, 20, 24)
CHECK_CODES = (12, 13)
FIT_LIMIT_PCT = 0.3

PERIOD_S = 1e-6
WINDOW_PERIODS = 16
WARMUP_PERIODS = 4
# The master's first guess scales its need at typical (this bench at tt) by
# the shunt two-port's resistance (rhigh, as R_m) against typical. It only
# places the first windows; the balance itself is always bracketed.
TYPICAL_NEED_PF = 4.837
TYPICAL_SHUNT_OHM = 164.6e3
MASTER_RUNS = 4

# The comparator bench reads -0.125 mV at tt, its own 0.25 mV staircase
# resolution, against about 190 mV of integrator level a code at tt, so the model
# takes the matched comparator's offset as zero.
COMPARATOR_OFFSET_V = 0.0
MASTER_OFFSET_V = 0.0

# cap_cmim of the kit at typical, area and edge
CMIM_FF_PER_UM2 = 1.5
CMIM_FF_PER_UM = 0.04


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulator runs
# ------------------------------------------------------------------------------

def run_ngspice(deck_text, directory, name):
    deck = Path(directory) / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                            capture_output=True, text=True, timeout=1200)
    (Path(directory) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|no such vector", result.stdout, re.M):
        raise ModelError(f"ngspice failed in {name}, see {name}.log")
    return result.stdout


def figures(text, names):
    """name = number lines of a run; every name must be there, once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{match.group(1)} printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"unreadable {match.group(1)}: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"missing figures: {' '.join(missing)}")
    if any(not np.isfinite(value) for value in found.values()):
        raise ModelError(f"figure not a number in {found}")
    return found


def kit_cells(netlist_text):
    """The netlist without the kit's standard cells, which STDCELL brings."""
    lines, skip = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1].lower().startswith("sg13g2_"):
            skip = True
        if not skip:
            lines.append(line)
        if skip and words[:1] and words[0].lower() == ".ends":
            skip = False
    return "\n".join(lines) + "\n"


def circuit_head(header, netlist, title, extra=()):
    """Header, standard cells, the given netlist and the cells it lacks."""
    given = kit_cells(Path(netlist).read_text())
    defined = {line.split()[1].lower() for line in given.splitlines()
               if line.split()[:1] and line.split()[0].lower() == ".subckt"}
    parts = [f"* {title}", f".include {header}", f".include {STDCELL}", given]
    parts += [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in extra if cell not in defined]
    return "\n".join(parts) + "\n"


def code_levels(code, supply, prefix="b"):
    """Bit levels and their complements of a code, as dc values."""
    bits = [(code >> bit) & 1 for bit in range(5)]
    return {f"{prefix}{bit}": supply * value for bit, value in enumerate(bits)} | \
           {f"{prefix}{bit}_n": supply * (1 - value) for bit, value in enumerate(bits)}


BIAS = """
Vdd      vdd 0 dc {vdd}
Xbias    vdd 0 vcm ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 posy_bias
Cvcm     vcm 0 1p
"""


def bias_loads(outputs):
    """A diode of an OTA input on every unused output of posy_bias."""
    return "".join(f"XMload{index} ibias{index} ibias{index} 0 0 sg13_lv_nmos w=2u l=2u ng=1 "
                   f"as=0.68p ad=0.68p ps=4.68u pd=4.68u\n" for index in outputs)


# ------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------

def bank_deck(supply):
    lines = ["Vdd vdd 0 dc {vdd}", "Vcm vcm 0 dc {vdd/2}", "Vdrive drive vcm dc 0 ac 1"]
    for code in range(32):
        gates = ["vdd" if (code >> bit) & 1 else "0" for bit in range(5)]
        complements = ["0" if gate == "vdd" else "vdd" for gate in gates]
        lines += [f"Vvg{code} vg{code} vcm dc 0",
                  f"Xcode{code} vdd 0 drive vg{code} {' '.join(gates)} {' '.join(complements)} posy_bank"]
    control = [".control", "ac lin 1 10k 10k", "let omega = 2*pi*1e4"]
    for code in range(32):
        control += [f"let c{code} = abs(imag(i(vvg{code})))/omega*1e12", f'echo "bank_pf_{code} = $&c{code}"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def bank_table(head, directory, supply):
    output = run_ngspice(head + bank_deck(supply), directory, "model_bank")
    found = figures(output, [f"bank_pf_{code}" for code in range(32)])
    return np.array([found[f"bank_pf_{code}"] for code in range(32)])


def bank_steps_pct(table):
    """Steps between neighbouring codes in percent of the lower code."""
    table = np.asarray(table, dtype=float)
    if table.shape != (32,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError("the bank table needs 32 positive capacitances")
    return (table[1:] / table[:-1] - 1.0) * 100.0


# ------------------------------------------------------------------------------
# Two-ports
# ------------------------------------------------------------------------------
# Each two-port takes A1 through 100 ohm with A2 held at vcm, and each output
# carries the next stage's R, R_s and C as in benches/wave.sp. The pole is
# read from the -3 dB point of B2/A1 against its own DC gain.

def wave_deck(supply, codes):
    lines = [BIAS, bias_loads((4, 5, 6, 7)),
             "Va1p a1p_src vcm dc 0 ac 0.5", "Va1n a1n_src vcm dc 0 ac -0.5"]
    for kind, load_r, load_rs in (("series", "165k", "8.25k"), ("shunt", "240k", "12k")):
        lines += [f"R{kind}_a1p a1p_src {kind}_a1p 100", f"R{kind}_a1n a1n_src {kind}_a1n 100",
                  f"R{kind}_a2p vcm {kind}_a2p 100", f"R{kind}_a2n vcm {kind}_a2n 100"]
        for wave in ("b1p", "b1n", "b2p", "b2n"):
            lines += [f"Rload_{kind}_{wave} {kind}_{wave} vcm {load_r}",
                      f"Rdamp_{kind}_{wave} {kind}_{wave} {kind}_{wave}_damp {load_rs}",
                      f"Cload_{kind}_{wave} {kind}_{wave}_damp vcm 5.2p"]
    bits = " ".join(f"b{bit}" for bit in range(5)) + " " + " ".join(f"b{bit}_n" for bit in range(5))
    lines += [f"Xseries vdd 0 series_a1p series_a1n series_a2p series_a2n series_b1p series_b1n "
              f"series_b2p series_b2n vcm ibias0 ibias1 vdd {bits} posy_wave_series",
              f"Xshunt vdd 0 shunt_a1p shunt_a1n shunt_a2p shunt_a2n shunt_b1p shunt_b1n "
              f"shunt_b2p shunt_b2n vcm ibias2 ibias3 vdd {bits} posy_wave_shunt"]
    lines += [f"V{name} {name} 0 dc {level:g}" for name, level in code_levels(0, supply).items()]

    # Newton alone meets a singular matrix on the extracted two-port's
    # floating nets, so gmin and source stepping go first.
    control = [".control", "optran 0 1 1 10n 3u 0"]
    for code in codes:
        control += [f"alter v{name} dc = {level:g}" for name, level in code_levels(code, supply).items()]
        control += ["ac dec 10 100 1meg", "let last = length(frequency) - 1",
                    "let omega = 2*pi*real(frequency)"]
        for kind in ("series", "shunt"):
            control += [f"let wave = v({kind}_a1p) - v({kind}_a1n)",
                        f"let resistive = (v({kind}_b2p) - v({kind}_b2n))/wave",
                        f"let capacitive = (v({kind}_b1p) - v({kind}_b1n))/wave",
                        "let level = mag(resistive)",
                        "let dc_gain = level[0]",
                        # a single pole's time constant at every point, read where the level crosses -3 dB
                        "let pole = sqrt((dc_gain/level)^2 - 1)/omega",
                        "let edge_level = dc_gain/sqrt(2)",
                        f"meas ac {kind}_pole find pole when level = edge_level fall=1",
                        "let phase = cph(resistive)",
                        "let phase_top = phase[last]",
                        f'echo "{kind}_phase_{code} = $&phase_top"',
                        "let ratio = capacitive/resistive",
                        "let ratio_re = real(ratio[last])",
                        "let ratio_im = imag(ratio[last])",
                        "let top = real(frequency[last])",
                        f'echo "{kind}_gain_{code} = $&dc_gain"',
                        f'echo "{kind}_tau_{code} = $&{kind}_pole"',
                        f'echo "{kind}_ratio_re_{code} = $&ratio_re"',
                        f'echo "{kind}_ratio_im_{code} = $&ratio_im"',
                        f'echo "{kind}_ratio_hz_{code} = $&top"']
        control += ["destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def excess_pole(phase, frequency, tau):
    """Pole that gives B2/A1 its phase beyond the lossy integrator's own.

    The phase of G/((1 + s tau)(1 + s/omega_o)) at one frequency above the
    pole, in radians, with tau from the magnitude."""
    omega = 2 * np.pi * frequency
    excess = -(phase + np.arctan(omega * tau))
    if not 0 < excess < np.pi / 4:
        raise ModelError(f"excess phase {np.degrees(excess):.2f} deg at {frequency:g} Hz is no single far pole")
    return omega / np.tan(excess) / (2 * np.pi)


def capacitive_path(ratio, frequency, tau):
    """Gain and R_s C of the capacitive path over the resistive one.

    ratio is B1/A1 over B2/A1 at one frequency, (K/G) s tau / (1 + s tau_s)
    for a two-port whose outputs share tau, so the OTA and the pole cancel."""
    s = 2j * np.pi * frequency
    inverse = s * tau / ratio
    gain = 1.0 / inverse.real
    return gain, inverse.imag * gain / (2 * np.pi * frequency)


def bit_matrix(codes):
    """Rows of the bit model: 1, low bits, bit 4, bit 4 times low bits."""
    rows = []
    for code in codes:
        low = [(code >> bit) & 1 for bit in range(4)]
        upper = (code >> 4) & 1
        rows.append([1.0] + low + [upper] + [upper * bit for bit in low])
    return np.array(rows, dtype=float)


def fit_codes(codes, values):
    """Every code's value from runs at FIT_CODES and more, by the bit model."""
    codes = list(codes)
    values = np.asarray(values, dtype=float)
    if len(codes) != len(values) or len(set(codes)) != len(codes):
        raise ModelError("one value for each distinct code is needed")
    matrix = bit_matrix(codes)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ModelError(f"codes {codes} do not fix every bit")
    weights, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return bit_matrix(range(32)) @ weights


def two_port_tables(head, directory, supply):
    codes = FIT_CODES + CHECK_CODES
    output = run_ngspice(head + wave_deck(supply, codes), directory, "model_wave")
    names = [f"{kind}_{figure}_{code}" for kind in ("series", "shunt")
             for figure in ("gain", "tau", "phase", "ratio_re", "ratio_im", "ratio_hz") for code in codes]
    found = figures(output, names)
    tables = {}
    for kind, sign in (("series", 1.0), ("shunt", -1.0)):
        measured = np.array([found[f"{kind}_tau_{code}"] for code in codes])
        fitted = fit_codes(FIT_CODES, measured[:len(FIT_CODES)])
        for code, value in zip(CHECK_CODES, measured[len(FIT_CODES):]):
            error = 100 * (fitted[code] / value - 1)
            print(f"{kind} pole at code {code}: fit {fitted[code] * 1e6:.4f} us, run {value * 1e6:.4f} us, "
                  f"{error:+.3f} %", file=sys.stderr)
            if abs(error) > FIT_LIMIT_PCT:
                raise ModelError(f"{kind} pole fit misses code {code} by {error:+.3f} %")
        gains = np.array([found[f"{kind}_gain_{code}"] for code in codes])
        paths = [capacitive_path(complex(found[f"{kind}_ratio_re_{code}"], found[f"{kind}_ratio_im_{code}"]),
                                 found[f"{kind}_ratio_hz_{code}"], found[f"{kind}_tau_{code}"]) for code in codes]
        coupling = np.array([path[0] for path in paths]) * gains
        damping = np.array([path[1] for path in paths]) / measured
        if np.any(np.sign(coupling) != sign):
            raise ModelError(f"{kind} capacitive path has the wrong sign: {coupling}")
        print(f"{kind}: DC gain {gains.mean():.6f}, capacitive gain {abs(coupling).min():.4f} to "
              f"{abs(coupling).max():.4f}, R_s C over tau {damping.min():.4f} to {damping.max():.4f}",
              file=sys.stderr)
        poles = np.array([excess_pole(found[f"{kind}_phase_{code}"], found[f"{kind}_ratio_hz_{code}"],
                                      found[f"{kind}_tau_{code}"]) for code in codes])
        print(f"{kind}: OTA pole from the excess phase {poles.min() / 1e6:.3f} to {poles.max() / 1e6:.3f} MHz",
              file=sys.stderr)
        tables[f"{kind}_ota_pole_hz"] = fit_codes(FIT_CODES, poles[:len(FIT_CODES)])
        tables[f"{kind}_tau"] = fitted
        tables[f"{kind}_gain"] = float(gains.mean())
        tables[f"{kind}_coupling"] = float(abs(coupling).mean())
        tables[f"{kind}_damping"] = float(damping.mean())
    return tables


# ------------------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------------------
# posy_ota in its series placement (R 240 kOhm, R_s 12 kOhm) with feedback,
# input and next-stage banks of one code's capacitance, from posy_bias. The
# loop is broken at both outputs, and the crossing of the loop gain from
# voltage and current injection is the closed-loop pole.

OTA_PLACEMENT = """
.param cside = 50u
XDUT vdd 0 inp inn xp xn vcm ibias0 vdd posy_ota
Vwavep wavep 0 dc {vdd/2}
Vwaven waven 0 dc {vdd/2}
Vnext  next  0 dc {vdd/2}
Vprobep yp xp dc 0 ac 0
Vproben yn xn dc 0 ac 0
Iprobep 0 yp dc 0 ac 0
Iproben 0 yn dc 0 ac 0
XRfbp    yp    inn   0 rhigh    w=1u l=162.26u
XRfbn    yn    inp   0 rhigh    w=1u l=162.26u
XCfbp    inn   yp      cap_cmim w={cside} l={cside}
XCfbn    inp   yn      cap_cmim w={cside} l={cside}
XRinp    waven inn   0 rhigh    w=1u l=162.26u
XRinn    wavep inp   0 rhigh    w=1u l=162.26u
XRsinp   waven midn  0 rhigh    w=1u l=8.01u
XRsinn   wavep midp  0 rhigh    w=1u l=8.01u
XCinp    inn   midn    cap_cmim w={cside} l={cside}
XCinn    inp   midp    cap_cmim w={cside} l={cside}
XRnextp  yp    next  0 rhigh    w=1u l=111.52u
XRnextn  yn    next  0 rhigh    w=1u l=111.52u
XRsnextp yp    nextp 0 rhigh    w=1u l=5.47u
XRsnextn yn    nextn 0 rhigh    w=1u l=5.47u
XCnextp  next  nextp   cap_cmim w={cside} l={cside}
XCnextn  next  nextn   cap_cmim w={cside} l={cside}
Cwire_yp yp    0 1p
Cwire_yn yn    0 1p
"""

CMIM_F_PER_UM2 = 1.5e-15


def ota_deck(sides_um):
    control = [".control", "optran 1 1 1 10n 3u 0"]
    for index, side in enumerate(sides_um):
        control += [f"alterparam cside = {side:.3f}u", "reset", "optran 1 1 1 10n 3u 0",
                    "alter vprobep acmag = 1", "alter vproben acmag = -1", "alter iprobep acmag = 0",
                    "alter iproben acmag = 0", "ac dec 50 100k 100meg", "set voltage_run = $curplot",
                    "alter vprobep acmag = 0", "alter vproben acmag = 0", "alter iprobep acmag = 1",
                    "alter iproben acmag = -1", "ac dec 50 100k 100meg",
                    "let tv = -({$voltage_run}.v(xp) - {$voltage_run}.v(xn))/({$voltage_run}.v(yp) - {$voltage_run}.v(yn))",
                    "let io = -(i(vprobep) - i(vproben))", "let ti = -io/(io + 2)",
                    "let t = (tv*ti - 1)/(tv + ti + 2)", "let tdb = db(t)",
                    f"meas ac cross_{index} when tdb=0 fall=last", f'echo "ota_cross_{index} = $&cross_{index}"']
    return "\n".join(control + [".endc", ".end"]) + "\n"


def ota_poles(head, directory, bank):
    """Closed-loop pole at the bank load of codes 0 and 31, linear in C between."""
    sides = [np.sqrt(bank[code] * 1e-12 / CMIM_F_PER_UM2) * 1e6 for code in (0, 31)]
    deck = head + BIAS + bias_loads(range(1, 8)) + OTA_PLACEMENT + ota_deck(sides)
    found = figures(run_ngspice(deck, directory, "model_ota"), ["ota_cross_0", "ota_cross_1"])
    low, high = found["ota_cross_0"], found["ota_cross_1"]
    if not (1e5 < low < 1e9 and 1e5 < high < 1e9):
        raise ModelError(f"OTA crossings {low:g} Hz at code 0 and {high:g} Hz at code 31")
    return low + (high - low) * (bank - bank[0]) / (bank[31] - bank[0])


# ------------------------------------------------------------------------------
# Master
# ------------------------------------------------------------------------------
# A run holds windows as the search runs them after its warm-up: reset for a
# period, 16 periods of integration chopped after 8, strobe, each window at
# its own static code. The level at each strobe gives the balance by
# interpolation between the codes whose levels change sign.

def master_deck(codes, supply):
    lag, edge = 0.3e-9, 2e-9
    first = (WARMUP_PERIODS + 2) * PERIOD_S
    stride = (WINDOW_PERIODS + 2) * PERIOD_S
    stop = first + (len(codes) - 1) * stride + (WINDOW_PERIODS + 1) * PERIOD_S

    def pwl(events, level=0.0):
        points = [f"0 {level:g}"]
        for moment, value in events:
            points += [f"{moment:.6g} {level:g}", f"{moment + edge:.6g} {value:g}"]
            level = value
        return "pwl(" + " ".join(points) + ")"

    start = PERIOD_S + lag
    reset_events = [(start, supply)]
    chop_events, strobe_events, bit_events = [], [], {bit: [] for bit in range(5)}
    for index, code in enumerate(codes):
        window = first + index * stride + lag
        reset_events.append((window, 0.0))
        chop_events += [(window + 8 * PERIOD_S, supply), (window + 17 * PERIOD_S, 0.0)]
        strobe_events += [(window + 16 * PERIOD_S, supply), (window + 17 * PERIOD_S, 0.0)]
        reset_events.append((window + 17 * PERIOD_S, supply))
        if index > 0:
            for bit in range(5):
                bit_events[bit].append((window - PERIOD_S, supply * ((code >> bit) & 1)))

    lines = [BIAS, bias_loads((0, 1, 2, 3, 4, 5, 7)),
             f"Vclock clock_src 0 dc 0 pulse(0 {supply:g} 0 {edge:g} {edge:g} {PERIOD_S / 2 - edge:g} {PERIOD_S:g})",
             f"Venable enable_src 0 dc 0 {pwl([(start, supply)])}",
             f"Vreset reset_src 0 dc 0 {pwl(reset_events)}",
             f"Vchop chop_src 0 dc 0 {pwl(chop_events)}",
             f"Vstrobe strobe_src 0 dc 0 {pwl(strobe_events)}"]
    for bit in range(5):
        level = supply * ((codes[0] >> bit) & 1)
        lines.append(f"Vbit{bit} bit{bit}_src 0 dc {level:g} {pwl(bit_events[bit], level)}")
    for name in ("clock", "enable", "reset", "chop", "strobe"):
        short = {"clock": "clk", "enable": "en"}.get(name, name)
        lines.append(f"X{name} {short} {name}_src vdd 0 sg13g2_buf_1")
    for bit in range(5):
        lines.append(f"Xbit{bit} b{bit} bit{bit}_src vdd 0 sg13g2_buf_1")
    lines += ["Xdut vdd 0 vcm ibias6 clk en reset chop b0 b1 b2 b3 b4 intp intn posy_master",
              "Xcompare vdd 0 intp intn strobe decision posy_comparator",
              "Xmux vdd 0 intp 0 0 0 atest posy_mux",
              "Cpad atest 0 10p"]
    # gmin and source stepping first, as in benches/master.sp. The charge
    # tolerance is the tune bench's, which moved the master bench's balance
    # by 0.003 of a code at tt.
    control = [".control", "optran 0 1 1 10n 5u 0", "option chgtol=1e-13", "save v(intp) v(intn) v(strobe)",
               f"tran 10n {stop:.6g} 0 20n", "let difference = v(intp) - v(intn)"]
    for index in range(len(codes)):
        control += [f"meas tran level_{index} find difference when v(strobe)={supply / 2:g} rise={index + 1}",
                    f'echo "window_level_{index} = $&level_{index}"']
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def crossing(levels):
    """Fractional code where levels (code -> volts) fall through zero."""
    codes = sorted(levels)
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and levels[low] > 0 >= levels[high]:
            return low + levels[low] / (levels[low] - levels[high])
    return None


def master_balance(head, directory, supply, guess):
    """Balance code of posy_master, bracketed by windows at neighbouring codes.

    Returns the balance and the fall of the level over that code (volts)."""
    levels = {}
    low = int(np.clip(np.floor(guess), 0, 30))
    # a guess within 0.15 of a whole code takes that neighbour too
    around = {low, low + 1} | ({low + 2} if guess - low > 0.85 else set()) | ({low - 1} if guess - low < 0.15 else set())
    first = sorted(code for code in around if 0 <= code <= 31)
    for run in range(MASTER_RUNS):
        # The first window after the warm-up read about 50 mV low at
        # slow_cold against a window that follows another, as every window
        # near the balance does in a search, so a lead window is discarded.
        wanted = first if run == 0 else [code for code in (low, low + 1) if code not in levels]
        codes = [wanted[0] if run == 0 else low] + wanted
        output = run_ngspice(head + master_deck(codes, supply), directory, f"model_master_{run}")
        found = figures(output, [f"window_level_{index}" for index in range(len(codes))])
        print(f"master lead window at code {codes[0]}: {found['window_level_0'] * 1e3:+.2f} mV", file=sys.stderr)
        for index, code in enumerate(codes[1:], start=1):
            levels[code] = found[f"window_level_{index}"]
            print(f"master window at code {code}: {levels[code] * 1e3:+.2f} mV", file=sys.stderr)
        balance = crossing(levels)
        if balance is not None:
            bottom = int(np.floor(balance))
            return balance, levels[bottom] - levels[bottom + 1]

        # secant through the pair nearest zero, at most 8 codes on, since far levels clip
        low = min((code for code in levels if code + 1 in levels), key=lambda code: abs(levels[code]))
        slope = levels[low] - levels[low + 1]
        if slope <= 0:
            raise ModelError(f"master levels do not fall with code: {levels}")
        step = float(np.clip(levels[low] / slope, -8, 8))
        target = int(np.clip(np.floor(low + step), 0, 30))
        low = target if target != low else int(np.clip(low + np.sign(step), 0, 30))
    raise ModelError(f"master balance not bracketed after {MASTER_RUNS} runs: {levels}")


def first_guess(tables, bank, boundary):
    """Typical need scaled by the shunt two-port's resistance against typical."""
    resistance = tables["shunt_tau"][13] / (bank[13] * 1e-12)
    target = TYPICAL_NEED_PF * TYPICAL_SHUNT_OHM / resistance
    charges = np.array([charge_pf(bank, code, boundary) for code in range(32)])
    return float(np.interp(target, charges, range(32)))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def drawn_cmim_ff(cell, instance):
    """Capacitance of one drawn cap_cmim of a cell, from its w and l."""
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words[:1] == [instance] and "cap_cmim" in words:
            sides = dict(word.split("=") for word in words if word[:2] in ("w=", "l="))
            width, length = (float(sides[key].rstrip("u")) for key in ("w", "l"))
            return CMIM_FF_PER_UM2 * width * length + CMIM_FF_PER_UM * 2 * (width + length)
    raise ModelError(f"no cap_cmim {instance} in cells/{cell}.spice")


def boundary_pf(bank):
    """The master's correction capacitor of trial 16 at this corner.

    Its drawn ratio to the bank unit Cu (both cap_cmim at the kit's typical
    densities), times the Cu that the bank's block run gives here."""
    ratio = drawn_cmim_ff("posy_master", "XCboundary_p") / drawn_cmim_ff("posy_bank", "XClower0a")
    return ratio * (bank[15] - bank[0]) / 15


def charge_pf(bank, code, boundary):
    """Master bank charge as capacitance: C0 - Cu/2, (m - 1)(C0 - Cu/2) with
    bit 4, and the boundary correction at code 16 alone."""
    unit = (bank[31] - bank[16]) / 15 if code >= 16 else (bank[15] - bank[0]) / 15
    return bank[code] - unit / 2 + (boundary if code == 16 else 0.0)


def need_from_balance(bank, balance, boundary):
    low = int(np.clip(np.floor(balance), 0, 30))
    low_charge, high_charge = charge_pf(bank, low, boundary), charge_pf(bank, low + 1, boundary)
    return low_charge + (balance - low) * (high_charge - low_charge)


def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        values = np.atleast_1d(np.asarray(value, dtype=float))
        if not np.all(np.isfinite(values)):
            raise ModelError(f"parameter {name} is not finite")
        if values.size == 1:
            lines.append(f"{name} 0 {values[0]:.9g}")
        else:
            lines += [f"{name} {index} {item:.9g}" for index, item in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def block_parameters(directory, header, netlist, supply):
    """Every block run at this corner; the parameters and the transistor balance."""
    head = circuit_head(header, netlist, "posy-ladder model parameters", ("posy_wave_shunt", "posy_master"))
    bank = bank_table(head, directory, supply)
    boundary = boundary_pf(bank)
    tables = two_port_tables(head, directory, supply)
    crossings = ota_poles(head, directory, bank)
    balance, slope = master_balance(head, directory, supply, first_guess(tables, bank, boundary))
    low = int(np.floor(balance))
    step_pf = charge_pf(bank, low, boundary) - charge_pf(bank, low + 1, boundary)
    parameters = {
        "bank_pf": bank,
        **tables,
        "need_pf": need_from_balance(bank, balance, boundary),
        "boundary_pf": boundary,
        # level at the strobe per picofarad, spread over the window's periods
        "volt_per_pf": slope / (-step_pf) / WINDOW_PERIODS,
        "master_offset_v": MASTER_OFFSET_V,
        "integrator_limit_v": 0.8 * supply,
        "comparator_offset_v": COMPARATOR_OFFSET_V,
    }
    print(f"posy_ota loop-gain crossing in its placement: {crossings[0] / 1e6:.3f} MHz at code 0, "
          f"{crossings[31] / 1e6:.3f} MHz at code 31", file=sys.stderr)
    return parameters, balance


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def run_icarus(sources, top, directory, plusargs, name):
    binary = Path(directory) / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top, "-o", str(binary)]
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed on {name}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=directory,
                            capture_output=True, text=True, timeout=900)
    (Path(directory) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise ModelError(f"the model failed in {name}, see {name}.log")
    return result.stdout


def decision_distance(balance):
    """Distance of a balance code to the nearest decision (a whole code)."""
    return float(min(balance - np.floor(balance), np.ceil(balance) - balance))


def model_run(directory, parameter_file, supply, code):
    output = run_icarus(MODEL_SOURCES, "posy_model_bench", directory,
                        [f"+params={parameter_file}", f"+vdd={supply:g}", f"+code={int(code)}"], "model_bench")
    return figures(output, ["model_balance_code", "model_code", "model_f3db_khz",
                            "model_f3db_at_code_khz", "model_done"])


def model_figures(work_dir, code, f3db_khz):
    """The model's search and edges at this corner, against the transistors'.

    code and f3db_khz are the transistor search's code and -3 dB frequency;
    the model uses code only to measure its own edge there."""
    directory = Path(work_dir)
    directory.mkdir(parents=True, exist_ok=True)
    supply = float(os.environ["SIGNOFF_VDD"])
    if not 0 <= int(code) <= 31 or not f3db_khz > 0:
        raise ModelError(f"transistor code {code} or edge {f3db_khz} kHz out of range")
    parameters, balance = block_parameters(directory, os.environ["SIGNOFF_HEADER"],
                                           os.environ["SIGNOFF_NETLIST"], supply)
    parameter_file = directory / "model.params"
    write_parameters(parameter_file, parameters)
    found = model_run(directory, parameter_file, supply, code)
    return {
        "model_code": int(found["model_code"]),
        "model_f3db_khz": found["model_f3db_khz"],
        "model_error_pct": 100 * (found["model_f3db_khz"] - f3db_khz) / f3db_khz,
        "model_f3db_at_code_khz": found["model_f3db_at_code_khz"],
        "balance_code": balance,
        "model_balance_code": found["model_balance_code"],
        "balance_decision_distance": decision_distance(balance),
        "model_balance_decision_distance": decision_distance(found["model_balance_code"]),
    }


# ------------------------------------------------------------------------------
# Command bench: model
# ------------------------------------------------------------------------------

def code_sweep(directory, parameter_file):
    output = run_icarus(SWEEP_SOURCES, "posy_code_sweep", directory, [f"+params={parameter_file}"], "code_sweep")
    return figures(output, ["code_error_steps", "code_error_need_pf", "searches"])


def print_steps(table):
    steps = bank_steps_pct(table)
    print(f"bank_step_min_pct = {steps.min():.4f}")
    print(f"bank_step_max_pct = {steps.max():.4f}")
    print(f"smallest step from code {int(np.argmin(steps))}, largest from code {int(np.argmax(steps))}",
          file=sys.stderr)


def bank_only():
    """The bank's own step table, from posy_bank alone."""
    directory = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    head = circuit_head(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], "posy_bank steps")
    table = bank_table(head, directory, supply)
    print_steps(table)
    for code in (0, 15, 16, 31):
        print(f"c{code}_pf = {table[code]:.5f}")
    return 0


def main():
    if sys.argv[1:] == ["bank"]:
        return bank_only()
    if sys.argv[1:]:
        raise ModelError(f"unknown arguments {sys.argv[1:]}")
    started = time.process_time()
    directory = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    parameters, balance = block_parameters(directory, os.environ["SIGNOFF_HEADER"],
                                           os.environ["SIGNOFF_NETLIST"], supply)
    parameter_file = directory / "model.params"
    write_parameters(parameter_file, parameters)

    print_steps(parameters["bank_pf"])
    sweep = code_sweep(directory, parameter_file)
    found = model_run(directory, parameter_file, supply, int(np.floor(balance)))
    print(f"code_error_steps = {sweep['code_error_steps']:.4f}")
    print(f"code_error_need_pf = {sweep['code_error_need_pf']:.5f}", file=sys.stderr)
    print(f"searches = {int(sweep['searches'])}")
    print(f"balance_code = {balance:.4f}")
    print(f"model_balance_code = {found['model_balance_code']:.4f}")
    print(f"model_code = {int(found['model_code'])}")
    print(f"model_f3db_khz = {found['model_f3db_khz']:.4f}")
    for name in ("series_gain", "shunt_gain", "series_coupling", "shunt_coupling", "series_damping",
                 "shunt_damping", "need_pf", "boundary_pf", "volt_per_pf"):
        print(f"{name}: {float(parameters[name]):.6g}", file=sys.stderr)
    for code in (0, 12, 13, 31):
        print(f"code {code}: bank {parameters['bank_pf'][code]:.5f} pF, series {parameters['series_tau'][code] * 1e6:.5f} us, "
              f"shunt {parameters['shunt_tau'][code] * 1e6:.5f} us, OTA {parameters['series_ota_pole_hz'][code] / 1e6:.3f} "
              f"and {parameters['shunt_ota_pole_hz'][code] / 1e6:.3f} MHz",
              file=sys.stderr)
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.1f}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
