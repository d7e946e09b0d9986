#!/usr/bin/env python3
# ==============================================================================
# stability.py  Loop gain of every OTA placement in the whole filter
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TWO_PORTS = ("posy_wave_series", "posy_wave_shunt")
LEAF_CELLS = ("posy_bank", "posy_bias", "posy_comparator", "posy_mux")
EDGE_TARGET_HZ = 116.7e3


class StabilityError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    """Logical lines of one .subckt, header and .ends included."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            for end in range(start, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return lines[start:end + 1]
    raise StabilityError(f"no .subckt {name}")


def instance_nodes(line):
    """Nodes and master of an X line: tokens up to the first parameter."""
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def probe_ota(text, name="posy_ota", probe="posy_ota_probe", port_side="sense"):
    """The OTA with a break between its output stage and its output pins.

    Everything on outp and outn moves to outp_drv and outn_drv except the
    elements named *sense* (the CMFB sense), which stay on the pins with the
    load, so the break cuts the differential loop and the CMFB loop at once
    and leaves the Miller loop whole."""
    body = subckt_body(text, name)
    header = body[0].split()
    if header[1:].count("outp") != 1 or header[1:].count("outn") != 1:
        raise StabilityError(f"{name} has no outp and outn ports")

    lines = [" ".join([".subckt", probe] + header[2:])]
    moved = 0
    for line in body[1:-1]:
        words = line.split()
        if port_side not in words[0].lower():
            renamed = [{"outp": "outp_drv", "outn": "outn_drv"}.get(word, word) for word in words]
            moved += renamed != words
            words = renamed
        lines.append(" ".join(words))
    if moved == 0:
        raise StabilityError(f"{name}: nothing drives outp or outn")

    lines += [
        "Vbreak_p outp outp_drv dc 0 ac 0",
        "Vbreak_n outn outn_drv dc 0 ac 0",
        "Iinject_p 0 outp dc 0 ac 0",
        "Iinject_n 0 outn dc 0 ac 0",
        f".ends {probe}",
    ]
    return "\n".join(lines) + "\n"


def use_probe(text, name, old="posy_ota", new="posy_ota_probe"):
    """A cell whose OTA instances take the probed OTA; returns text and instances."""
    lines, instances = [], []
    for line in subckt_body(text, name):
        words = line.split()
        if words[0][0] in "xX":
            nodes, master = instance_nodes(line)
            if master == old:
                words[words.index(master, len(nodes) + 1)] = new
                instances.append(words[0].lower())
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", instances


def ladder_two_ports(text):
    """Instance names of the two-ports in posy_ladder."""
    found = []
    for line in subckt_body(text, "posy_ladder"):
        words = line.split()
        if words[0][0] in "xX" and instance_nodes(line)[1] in TWO_PORTS:
            found.append((words[0].lower(), instance_nodes(line)[1]))
    if len(found) != 3:
        raise StabilityError(f"posy_ladder holds {len(found)} two-ports, not 3")
    return found


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def return_ratio(v_driver, v_inject, i_break, i_inject):
    """Loop gain at a break from a voltage and a current injection.

    v_driver: driver-side voltage with the series source v_inject applied.
    i_break: current from the driver into the load with the shunt source
    i_inject applied to the load side. Negative feedback gives a loop gain
    near +|T| at low frequency, and the closed loop goes as 1/(1 + T)."""
    v_driver = np.asarray(v_driver, dtype=complex)
    i_break = np.asarray(i_break, dtype=complex)
    t_voltage = -v_driver / (v_driver + v_inject)
    t_current = -i_break / (i_break + i_inject)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency, loop_gain):
    """Worst phase margin over every unity crossing of the loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise StabilityError("loop gain is not a rising frequency sweep")
    if not np.all(np.isfinite(loop_gain)):
        raise StabilityError("loop gain holds a non-number")

    magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 0:
        raise StabilityError("loop gain is below one at the lowest frequency")

    margins = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180.0 + crossing_phase)
    if not margins:
        raise StabilityError("loop gain never crosses one")
    return min(margins)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

BENCH = """
Vdd     vdd        0 dc {vdd}
Vclk    clk_src    0 dc 0
Vrst    rst_src    0 dc 0
Vstart  start_src  0 dc 0
Vtest   test_src   0 dc {vdd}
Vsel0   sel0_src   0 dc 0
Vsel1   sel1_src   0 dc {vdd}
Vforce0 force0_src 0 dc 0
Vforce1 force1_src 0 dc 0
Vforce2 force2_src 0 dc 0
Vforce3 force3_src 0 dc 0
Vforce4 force4_src 0 dc 0
Rclk    clk_src    clk         100
Rrst    rst_src    rst_n       1k
Rstart  start_src  tune_start  1k
Rtest   test_src   test_mode   1k
Rsel0   sel0_src   mux_sel0    1k
Rsel1   sel1_src   mux_sel1    1k
Rforce0 force0_src code_force0 1k
Rforce1 force1_src code_force1 1k
Rforce2 force2_src code_force2 1k
Rforce3 force3_src code_force3 1k
Rforce4 force4_src code_force4 1k
Vinp    inp_src    0 dc {vdd/2} ac  0.5
Vinn    inn_src    0 dc {vdd/2} ac -0.5
Rinp    inp_src    inp 500
Rinn    inn_src    inn 500
Xdut vdd 0 inp inn outp outn vcm clk rst_n tune_start tune_done
+ test_mode code_force0 code_force1 code_force2 code_force3 code_force4
+ code_search0 code_search1 code_search2 code_search3 code_search4
+ mux_sel0 mux_sel1 atest posy_ladder
Cadc_p  outp  0 2p
Cadc_n  outn  0 2p
Cpad    atest 0 10p
"""


def force_code(code, supply):
    return [f"alter vforce{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(5)]


def circuit_text(header, netlist):
    cells = ROOT / "cells"
    ota = (Path(netlist)).read_text()
    parts = [f"* posy-ladder loop gain\n.include {header}\n.include {STDCELL}\n"]
    parts.append(ota)
    parts.append(probe_ota(ota))
    for leaf in LEAF_CELLS:
        parts.append((cells / f"{leaf}.spice").read_text())

    placements = []
    two_port_instances = {}
    for cell in TWO_PORTS:
        text, instances = use_probe((cells / f"{cell}.spice").read_text(), cell)
        parts.append(text)
        two_port_instances[cell] = instances

    ladder = (cells / "posy_ladder.spice").read_text().replace("$ROOT", str(ROOT))
    for instance, cell in ladder_two_ports(ladder):
        placements += [f"xdut.{instance}.{ota}" for ota in two_port_instances[cell]]
    parts.append((cells / "posy_master.spice").read_text())
    parts.append(ladder)
    parts.append(BENCH)
    return "\n".join(parts), placements


def run_ngspice(deck_text, directory, name):
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                            capture_output=True, text=True, timeout=1800)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted", result.stdout, re.M):
        raise StabilityError(f"ngspice failed in {name}, see {name}.log")
    return result.stdout


def edge_at(circuit, directory, code, supply):
    control = [".control", *force_code(code, supply), "ac dec 50 10k 1meg",
               "let hdb = db(v(outp) - v(outn))", "meas ac gain_dc find hdb at=10k",
               "let level = gain_dc - 3.0103", "meas ac edge when hdb=level fall=1",
               'echo "edge_hz = $&edge"', ".endc", ".end"]
    output = run_ngspice(circuit + "\n".join(control) + "\n", directory, f"edge_{code}")
    match = re.search(r"^edge_hz = (\S+)", output, re.M)
    if not match:
        raise StabilityError(f"no edge at code {code}")
    return float(match.group(1))


def searched_code(circuit, directory, supply):
    """Nearest code to the target edge, by bisection and its upper neighbour."""
    code = 0
    for weight in (16, 8, 4, 2, 1):
        if edge_at(circuit, directory, code + weight, supply) > EDGE_TARGET_HZ:
            code += weight
    if code == 31:
        return code
    lower = edge_at(circuit, directory, code, supply)
    upper = edge_at(circuit, directory, code + 1, supply)
    return code if abs(lower - EDGE_TARGET_HZ) <= abs(upper - EDGE_TARGET_HZ) else code + 1


def loop_runs(placements, codes, supply):
    """Control lines: per code, placement and mode, one voltage and one current run."""
    lines = [".control", "alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0"]
    for code in codes:
        lines += force_code(code, supply)
        for placement in placements:
            for mode, sign in (("dm", -1), ("cm", 1)):
                base = f"{code}_{placement.replace('.', '_')}_{mode}"
                source = f"@v.{placement}.vbreak"
                inject = f"@i.{placement}.iinject"
                lines += [f"alter {source}_p[acmag] = 1", f"alter {source}_n[acmag] = {sign}",
                          "ac dec 10 100k 100meg",
                          f"wrdata v_{base}.data v({placement}.outp_drv) v({placement}.outn_drv)",
                          "destroy",
                          f"alter {source}_p[acmag] = 0", f"alter {source}_n[acmag] = 0",
                          f"alter {inject}_p[acmag] = 1", f"alter {inject}_n[acmag] = {sign}",
                          "ac dec 10 100k 100meg",
                          f"wrdata i_{base}.data i(v.{placement}.vbreak_p) i(v.{placement}.vbreak_n)",
                          "destroy",
                          f"alter {inject}_p[acmag] = 0", f"alter {inject}_n[acmag] = 0"]
    return lines + ["echo loop_runs_done", ".endc", ".end"]


def read_pair(path):
    """Frequency and two complex vectors from a wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StabilityError(f"{path.name}: {error}") from error
    if data.shape[1] != 6 or data.shape[0] < 3:
        raise StabilityError(f"{path.name}: {data.shape[1]} columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def mode_loop_gain(directory, base, sign):
    frequency, driver_p, driver_n = read_pair(directory / f"v_{base}.data")
    _, break_p, break_n = read_pair(directory / f"i_{base}.data")
    # ngspice counts a source's current from its + node (the load) through it,
    # so the current from the driver into the load is its negative
    current_p, current_n = -break_p, -break_n
    if sign < 0:
        return frequency, return_ratio(driver_p - driver_n, 2.0, current_p - current_n, 2.0)
    return frequency, return_ratio(driver_p + driver_n, 2.0, current_p + current_n, 2.0)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    circuit, placements = circuit_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    code = searched_code(circuit, directory, supply)
    codes = sorted({code, 0, 31})
    output = run_ngspice(circuit + "\n".join(loop_runs(placements, codes, supply)) + "\n",
                         directory, "loops")
    if "loop_runs_done" not in output:
        raise StabilityError("loop runs stopped early, see loops.log")

    worst = {"dm": (1e9, ""), "cm": (1e9, "")}
    for code_value in codes:
        for placement in placements:
            for mode, sign in (("dm", -1), ("cm", 1)):
                base = f"{code_value}_{placement.replace('.', '_')}_{mode}"
                margin = phase_margin(*mode_loop_gain(directory, base, sign))
                print(f"{mode} code {code_value:2d} {placement}: {margin:.1f} deg", file=sys.stderr)
                if margin < worst[mode][0]:
                    worst[mode] = (margin, f"{placement} at code {code_value}")

    print(f"code = {code}")
    print(f"pm_diff_deg = {worst['dm'][0]:.2f}")
    print(f"pm_cm_deg = {worst['cm'][0]:.2f}")
    print(f"worst differential placement: {worst['dm'][1]}", file=sys.stderr)
    print(f"worst common-mode placement: {worst['cm'][1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StabilityError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
