#!/usr/bin/env python3
# ==============================================================================
# stability.py  Loop gain of every OTA placement in the whole filter
# ==============================================================================

# Each OTA output is broken between its output stage and its pins by a series
# port, and each pin carries a shunt port. One S-parameter run, on one
# operating point, gives the Y matrix of the 8 ports of the two OTAs of one
# two-port. Tian's voltage and current injections at each OTA, differential
# and common mode, are then solved from that matrix with every other break
# closed: the other OTA's ports by the algebra, all other OTAs whole.

# A drawn two-port comes from signoff as one flat netlist with no OTA
# instance left in it. Its OTAs are then broken net by net, with the same cut
# as the schematic probe.

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from search import project_text

ROOT = Path(__file__).resolve().parents[1]
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TWO_PORTS = ("posy_wave_series", "posy_wave_shunt")
# cells that the bench takes from $SIGNOFF_NETLIST, extracted where drawn
GIVEN_CELLS = ("posy_ota", "posy_wave_series")
LEAF_CELLS = ("posy_bank", "posy_bias", "posy_comparator", "posy_mux")
EDGE_TARGET_HZ = 116.7e3

# The runs here are small-signal, so their operating points try gmin and
# source stepping first and fall back to a 3 us pseudo-transient.
OP_SHORT = "optran 0 1 1 10n 3u 0"
# Series ports close each break at the operating point through 1 Ohm, against
# loads of 165 kOhm and more; shunt ports hang 1 GOhm on each OTA output.
SERIES_Z0 = 1.0
SHUNT_Z0 = 1e9
COARSE_SWEEP = "dec 10 10 100meg"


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


def with_master(line, master):
    """An X line with its master replaced, its nodes and parameters kept."""
    words = line.split()
    nodes, old = instance_nodes(line)
    words[words.index(old, len(nodes) + 1)] = master
    return " ".join(words)


def probe_ota(text, ports, name="posy_ota", probe="posy_ota_probe", port_side="sense"):
    """The OTA with a break between its output stage and its output pins.

    Everything on outp and outn moves to outp_drv and outn_drv except the
    elements named *sense* (the CMFB sense), which stay on the pins with the
    load, so the break cuts the differential loop and the CMFB loop at once
    and leaves the Miller loop whole. ports holds four port numbers: the
    series ports across the breaks (p, n) and the shunt ports on the pins
    (p, n). At the operating point the series ports are 0 V sources behind
    SERIES_Z0 and the shunt ports hang SHUNT_Z0 on the pins, so the loops
    stay closed and unloaded."""
    if len(ports) != 4:
        raise StabilityError(f"{probe}: four port numbers needed, not {len(ports)}")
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

    series_p, series_n, shunt_p, shunt_n = ports
    lines += [
        f"Vbreak_p outp outp_drv dc 0 portnum {series_p} z0={SERIES_Z0:g}",
        f"Vbreak_n outn outn_drv dc 0 portnum {series_n} z0={SERIES_Z0:g}",
        f"Vshunt_p outp 0 dc 0 portnum {shunt_p} z0={SHUNT_Z0:g}",
        f"Vshunt_n outn 0 dc 0 portnum {shunt_n} z0={SHUNT_Z0:g}",
        f".ends {probe}",
    ]
    return "\n".join(lines) + "\n"


def use_probe(text, name, old="posy_ota", probe_for=None, rename=None):
    """A cell whose OTA instances take probed OTAs; returns text and instances.

    probe_for maps an OTA instance name to the probe it takes, and rename
    gives the cell a name of its own, so that each placement in the filter
    can carry its own port numbers."""
    probe_for = probe_for or (lambda instance: "posy_ota_probe")
    lines, instances = [], []
    for line in subckt_body(text, name):
        words = line.split()
        if words[0].lower() == ".subckt" and rename:
            words[1] = rename
        if words[0][0] in "xX" and instance_nodes(line)[1] == old:
            words = with_master(line, probe_for(words[0].lower())).split()
            instances.append(words[0].lower())
        if words[0].lower() == ".ends" and rename:
            words = [".ends", rename]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", instances


def element_nodes(line):
    """Nodes of one element line: an X line's up to its master, a MOSFET's
    four, two for every other element."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        return instance_nodes(line)[0]
    return words[1:5] if kind == "m" else words[1:3]


def defined_cells(text):
    """Lower-case names of every .subckt in a netlist."""
    return {line.split()[1].lower() for line in logical_lines(text)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


def is_flat(text, name, ota="posy_ota"):
    """Whether a cell holds no instance of the OTA, as an extracted one."""
    return all(line[0] not in "xX" or instance_nodes(line)[1] != ota for line in subckt_body(text, name)[1:-1])


def sense_nets(text, name="posy_ota", port_side="sense"):
    """Inner nets of the OTA's sense elements on its outputs (cms)."""
    body = subckt_body(text, name)
    ports = set(body[0].split()[2:])
    nets = set()
    for line in body[1:-1]:
        nodes = element_nodes(line)
        if port_side in line.split()[0].lower() and {"outp", "outn"} & set(nodes):
            nets |= set(nodes) - ports
    if not nets:
        raise StabilityError(f"{name}: no {port_side} element on outp or outn")
    return {net.lower() for net in nets}


def ota_outputs(schematic, cell, ota_text, name="posy_ota"):
    """(instance, outp net, outn net) of every OTA in a two-port schematic."""
    pins = subckt_body(ota_text, name)[0].split()[2:]
    found = []
    for line in subckt_body(schematic, cell)[1:-1]:
        if line[0] in "xX" and instance_nodes(line)[1] == name:
            nodes = instance_nodes(line)[0]
            if len(nodes) != len(pins):
                raise StabilityError(f"{cell}: {line.split()[0]} has {len(nodes)} nodes, {name} {len(pins)}")
            net = dict(zip(pins, (node.lower() for node in nodes)))
            found.append((line.split()[0].lower(), net["outp"], net["outn"]))
    if not found:
        raise StabilityError(f"{cell} holds no {name}")
    return found


def probe_flat(text, name, outputs, sense, rename):
    """A flat two-port with a break at every OTA output; returns its text.

    outputs lists (instance, outp net, outn net, four port numbers). An
    element moves to the driver side of a break when it has a node on the
    output net and another on a net of the same instance (xota1_gatep,
    xota1_nbias), which takes the output stage, the sinks, the off switch and
    the Miller capacitor. Elements on the instance's sense nets (xota1_cms)
    stay on the pin, as in probe_ota, and so do the two-port's resistors,
    banks and the wiring capacitance to every other net."""
    body = subckt_body(text, name)
    header = body[0].split()
    lines = [" ".join([".subckt", rename] + header[2:])]
    moved = {(instance, net): 0 for instance, outp, outn, _ in outputs for net in (outp, outn)}
    for line in body[1:-1]:
        words = line.split()
        count = len(element_nodes(line))
        nodes = [word.lower() for word in words[1:1 + count]]
        for instance, outp, outn, _ in outputs:
            own = {node for node in nodes if node.startswith(instance + "_")}
            if not own or own & {f"{instance}_{net}" for net in sense}:
                continue
            for pin, net in (("outp", outp), ("outn", outn)):
                if net in nodes:
                    words[1:1 + count] = [f"{instance}_{pin}_drv" if node == net else word
                                          for node, word in zip(nodes, words[1:1 + count])]
                    moved[(instance, net)] += 1
        lines.append(" ".join(words))
    for (instance, net), number in moved.items():
        if number == 0:
            raise StabilityError(f"{name}: nothing of {instance} drives {net}")

    for instance, outp, outn, ports in outputs:
        if len(ports) != 4:
            raise StabilityError(f"{instance}: four port numbers needed, not {len(ports)}")
        series_p, series_n, shunt_p, shunt_n = ports
        lines += [
            f"Vbreak_{instance}_p {outp} {instance}_outp_drv dc 0 portnum {series_p} z0={SERIES_Z0:g}",
            f"Vbreak_{instance}_n {outn} {instance}_outn_drv dc 0 portnum {series_n} z0={SERIES_Z0:g}",
            f"Vshunt_{instance}_p {outp} 0 dc 0 portnum {shunt_p} z0={SHUNT_Z0:g}",
            f"Vshunt_{instance}_n {outn} 0 dc 0 portnum {shunt_n} z0={SHUNT_Z0:g}",
        ]
    lines.append(f".ends {rename}")
    return "\n".join(lines) + "\n"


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


# A sweep must resolve every unity crossing and every peak of the loop gain
# above PEAK_FLOOR: at 10 points a decade a resonant excursion above unity
# can fall between two samples and leave a passing margin. The coarse sweep
# is therefore refined over half a decade around each such feature, and
# phase_margin refuses a sweep that is not dense there.
PEAK_FLOOR = 0.5
PEAK_PROMINENCE = 1.01
REFINE_HALF_DECADE = 0.25
REFINED_PER_DECADE = 200
RESOLVED_HALF_DECADE = 0.15
RESOLVED_PER_DECADE = 150
PHASE_STEP_DEG = 30.0
MERGE_GAP_DECADES = 0.6


def checked_sweep(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise StabilityError("loop gain is not a rising frequency sweep")
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise StabilityError("loop gain holds a non-number or a zero")
    return frequency, loop_gain


def loop_features(frequency, loop_gain):
    """(kind, frequency) of every feature that a sweep must resolve.

    Crossings sit at the middle of the step in which the gain passes one,
    peaks at the sample of a local maximum above PEAK_FLOOR that stands
    PEAK_PROMINENCE above the lowest gain within a quarter decade each side,
    and phase steps at the middle of any step above PEAK_FLOOR whose phase
    moves by more than PHASE_STEP_DEG, which a resonance between samples
    leaves."""
    frequency, loop_gain = checked_sweep(frequency, loop_gain)
    position = np.log10(frequency)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    middle = 10 ** ((position[:-1] + position[1:]) / 2)
    features = []

    above = magnitude > 1
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        features.append(("crossing", middle[index]))

    for index in range(1, len(magnitude) - 1):
        peak = magnitude[index]
        if peak <= PEAK_FLOOR or peak < magnitude[index - 1] or peak < magnitude[index + 1]:
            continue
        left = magnitude[(position >= position[index] - REFINE_HALF_DECADE) & (position < position[index])]
        right = magnitude[(position <= position[index] + REFINE_HALF_DECADE) & (position > position[index])]
        if peak >= PEAK_PROMINENCE * left.min() and peak >= PEAK_PROMINENCE * right.min():
            features.append(("peak", frequency[index]))

    steep = (np.abs(np.diff(phase)) > PHASE_STEP_DEG) & (np.maximum(magnitude[:-1], magnitude[1:]) > PEAK_FLOOR)
    for index in np.nonzero(steep)[0]:
        features.append(("phase step", middle[index]))
    return features


def refine_bands(frequency, loop_gains):
    """Merged (low, high) bands of half a decade around the features of
    every loop gain on one sweep, clipped to the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    lowest, highest = np.log10(frequency[0]), np.log10(frequency[-1])
    spans = []
    for loop_gain in loop_gains:
        for _, where in loop_features(frequency, loop_gain):
            centre = np.log10(where)
            spans.append((max(lowest, centre - REFINE_HALF_DECADE), min(highest, centre + REFINE_HALF_DECADE)))
    bands = []
    for low, high in sorted(spans):
        if bands and low <= bands[-1][1]:
            bands[-1] = (bands[-1][0], max(bands[-1][1], high))
        else:
            bands.append((low, high))
    return [(10 ** low, 10 ** high) for low, high in bands]


def refined_span(bands):
    """Start and stop of one refined sweep over every band, a step wider on
    each side so that ngspice's own steps cover the ends."""
    margin = 10 ** (1 / REFINED_PER_DECADE)
    return bands[0][0] / margin, bands[-1][1] * margin


def refined_spans(bands):
    """Start and stop of each refined sweep. Bands closer than
    MERGE_GAP_DECADES share one sweep, because every sweep of the whole
    filter costs an operating point, about as much as that many points."""
    groups = []
    for band in bands:
        if groups and np.log10(band[0] / groups[-1][-1][1]) < MERGE_GAP_DECADES:
            groups[-1].append(band)
        else:
            groups.append([band])
    return [(refined_span(group), group) for group in groups]


def merge_sweeps(coarse_frequency, coarse, fine_frequency, fine, bands):
    """The coarse sweep with its points inside the fine sweep's range
    replaced by the fine sweep, which must cover every band at
    RESOLVED_PER_DECADE at least; coarse and fine are lists of vectors."""
    coarse_frequency = np.asarray(coarse_frequency, dtype=float)
    fine_frequency = np.asarray(fine_frequency, dtype=float)
    if len(fine_frequency) < 2 or np.any(np.diff(fine_frequency) <= 0):
        raise StabilityError("refined sweep is not a rising frequency sweep")
    if np.diff(np.log10(fine_frequency)).max() > 1 / RESOLVED_PER_DECADE:
        raise StabilityError(f"refined sweep has fewer than {RESOLVED_PER_DECADE} points a decade")
    for low, high in bands:
        if fine_frequency[0] > low * (1 + 1e-9) or fine_frequency[-1] < high * (1 - 1e-9):
            raise StabilityError(f"refined sweep does not cover {low:.4g} to {high:.4g} Hz")
    outside = (coarse_frequency < fine_frequency[0]) | (coarse_frequency > fine_frequency[-1])
    frequency = np.concatenate([coarse_frequency[outside], fine_frequency])
    order = np.argsort(frequency, kind="stable")
    merged = [np.concatenate([np.asarray(a)[outside], np.asarray(b)])[order] for a, b in zip(coarse, fine)]
    return frequency[order], merged


def unresolved(frequency, loop_gain):
    """Features of a loop gain that its sweep does not resolve, as text."""
    position = np.log10(np.asarray(frequency, dtype=float))
    step = np.diff(position)
    found = []
    for kind, where in loop_features(frequency, loop_gain):
        if kind == "phase step":
            found.append(f"{kind} near {where:.4g} Hz")
            continue
        centre = np.log10(where)
        near = (position[1:] > centre - RESOLVED_HALF_DECADE) & (position[:-1] < centre + RESOLVED_HALF_DECADE)
        widest = step[near].max()
        if widest > 1 / RESOLVED_PER_DECADE:
            found.append(f"{kind} near {where:.4g} Hz at {1 / widest:.0f} points a decade")
    return found


def phase_margin(frequency, loop_gain):
    """Worst phase margin over every unity crossing of the loop gain.

    The loop must be negative feedback at its lowest frequency, where the
    loop gain lies within 90 deg of the positive real axis; otherwise the
    margin has no meaning and the loop fails. The phase is unwrapped from
    there and never wrapped again, so a loop that has turned through more
    than 360 deg reads a margin below -180 deg. Every crossing and peak must
    be resolved (refine_bands)."""
    frequency, loop_gain = checked_sweep(frequency, loop_gain)
    magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 0:
        raise StabilityError("loop gain is below one at the lowest frequency")
    if abs(phase[0]) >= 90:
        raise StabilityError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:g} Hz is not negative feedback")
    missed = unresolved(frequency, loop_gain)
    if missed:
        raise StabilityError("sweep does not resolve the loop gain: " + ", ".join(missed))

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
Cadc_p   outp         0 2p
Cadc_n   outn         0 2p
Cpad     atest        0 10p
Cclk     clk          0 1p
Crst     rst_n        0 1p
Cstart   tune_start   0 1p
Ctest    test_mode    0 1p
Csel0    mux_sel0     0 1p
Csel1    mux_sel1     0 1p
Cforce0  code_force0  0 1p
Cforce1  code_force1  0 1p
Cforce2  code_force2  0 1p
Cforce3  code_force3  0 1p
Cforce4  code_force4  0 1p
Cinp     inp          0 1p
Cinn     inn          0 1p
Cvcm     vcm          0 1p
Cdone    tune_done    0 1p
Csearch0 code_search0 0 1p
Csearch1 code_search1 0 1p
Csearch2 code_search2 0 1p
Csearch3 code_search3 0 1p
Csearch4 code_search4 0 1p
"""


def force_code(code, supply):
    return [f"alter vforce{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(5)]


def circuit_text(header, netlist, ported=None):
    """The whole filter; returns the deck's circuit and the probed placements.

    The OTAs of the two-port instance named by ported (one of xl1, xc2, xl3)
    are probed, each with its four ports numbered from 1; every other OTA
    stays whole, its loops closed. ngspice's S-parameter run grows as the
    factorial of its port count (8 ports: 3.5 s for 31 frequencies on a toy
    circuit; 24 ports: no end after 17 minutes), so one two-port, 8 ports, is
    probed at a time. With ported None no OTA is probed.

    The OTA and posy_wave_series come from netlist, which holds the extracted
    two-port once it is drawn; the other cells come from cells/."""
    cells = ROOT / "cells"
    given = Path(netlist).read_text()
    defined = defined_cells(given)
    for cell in GIVEN_CELLS:
        if cell not in defined:
            raise StabilityError(f"{netlist} holds no .subckt {cell}; the bench's cell must list it")

    # KLU: see benches/steps.sp
    parts = [f"* posy-ladder loop gain\n.include {header}\n.include {STDCELL}\n.options klu\n"]
    parts.append(given)
    for leaf in LEAF_CELLS:
        parts.append((cells / f"{leaf}.spice").read_text())
    for cell in TWO_PORTS:
        if cell not in defined:
            parts.append((cells / f"{cell}.spice").read_text())

    # posy_ladder with its tuning path read in and $ROOT filled in, so that
    # the deck names the cosimulation library by its path
    ladder = project_text(cells / "posy_ladder.spice")
    two_ports = dict(ladder_two_ports(ladder))
    if ported is not None and ported not in two_ports:
        raise StabilityError(f"posy_ladder has no two-port {ported}")
    placements = []
    lines = logical_lines(ladder)
    if ported is not None:
        cell = two_ports[ported]
        copy = f"{cell}__{ported}"
        source = given if cell in defined else (cells / f"{cell}.spice").read_text()
        if is_flat(source, cell):
            outputs = []
            for ota_instance, outp, outn in ota_outputs((cells / f"{cell}.spice").read_text(), cell, given):
                first = 4 * len(placements) + 1
                ports = (first, first + 1, first + 2, first + 3)
                outputs.append((ota_instance, outp, outn, ports))
                placements.append((f"xdut.{ported}.{ota_instance}", ports))
            parts.append(probe_flat(source, cell, outputs, sense_nets(given), copy))
        else:
            text, otas = use_probe(source, cell,
                                   probe_for=lambda ota_instance: f"posy_ota_probe__{ota_instance}",
                                   rename=copy)
            parts.append(text)
            for ota_instance in otas:
                first = 4 * len(placements) + 1
                ports = (first, first + 1, first + 2, first + 3)
                parts.append(probe_ota(given, ports, probe=f"posy_ota_probe__{ota_instance}"))
                placements.append((f"xdut.{ported}.{ota_instance}", ports))
        # the probed two-port instance takes its copy
        lines = [with_master(line, copy) if line.split()[0].lower() == ported else line
                 for line in lines]
    parts.append((cells / "posy_master.spice").read_text())
    parts.append("\n".join(lines) + "\n")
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


def nearest_code(edges):
    """Nearest code to the target edge, by bisection and its upper neighbour,
    from the edges measured at each code; a code missing from edges is an
    error."""
    def edge(code):
        if code not in edges:
            raise StabilityError(f"no edge at code {code}")
        return edges[code]

    code = 0
    for weight in (16, 8, 4, 2, 1):
        if edge(code + weight) > EDGE_TARGET_HZ:
            code += weight
    if code == 31:
        return code
    lower, upper = edge(code), edge(code + 1)
    return code if abs(lower - EDGE_TARGET_HZ) <= abs(upper - EDGE_TARGET_HZ) else code + 1


def edge_search_lines(supply):
    """Control lines of the code search in one run: five bisection steps and
    the two neighbours, each code measured once."""
    lines = [".control", OP_SHORT, "setplot const", "let edges = vector(32) * 0",
             "let code = 0", "let weight = 16", "let step = 0"]
    lines += ["dowhile step < 7",
              "  let trial = code + weight",
              "  if step eq 5",
              "    let trial = code",
              "  end",
              "  if step eq 6",
              "    let trial = code + (code < 31)",
              "  end",
              "  let known = edges[trial]",
              "  if known eq 0"]
    for bit in range(5):
        lines += [f"    let force = {supply:g} * (floor(trial / {2 ** bit}) - 2 * floor(trial / {2 ** (bit + 1)}))",
                  f"    alter vforce{bit} dc = $&force"]
    lines += ["    ac dec 50 10k 1meg",
              "    let hdb = db(v(outp) - v(outn))",
              "    meas ac gain_dc find hdb at=10k",
              "    let level = gain_dc - 3.0103",
              "    meas ac edge when hdb=level fall=1",
              "    set edge = \"$&edge\"",
              "    destroy",
              "    setplot const",
              "    let edges[trial] = $edge",
              "    echo \"edge_hz $&trial = $edge\"",
              "  end",
              "  let known = edges[trial]",
              "  if step < 5",
              f"    if known gt {EDGE_TARGET_HZ:g}",
              "      let code = trial",
              "    end",
              "  end",
              "  let weight = weight / 2",
              "  let step = step + 1",
              "end",
              "echo edge_search_done", ".endc", ".end"]
    return lines


def searched_code(circuit, directory, supply):
    """The code search's edges from one ngspice run, and the nearest code."""
    output = run_ngspice(circuit + "\n".join(edge_search_lines(supply)) + "\n", directory, "edge_search")
    if "edge_search_done" not in output:
        raise StabilityError("code search stopped early, see edge_search.log")
    edges = {}
    for match in re.finditer(r"^edge_hz (\S+) = (.*)$", output, re.M):
        try:
            code, edge = int(float(match.group(1))), float(match.group(2))
        except ValueError as error:
            raise StabilityError(f"unparsed edge line: {match.group(0)}") from error
        if not 0 <= code <= 31 or code in edges or not edge > 0:
            raise StabilityError(f"bad edge line: {match.group(0)}")
        edges[code] = edge
    return nearest_code(edges)


def loop_runs(sweeps, supply):
    """Control lines: one S-parameter run over the probed ports for each
    (raw file, code, sweep)."""
    lines = [".control", OP_SHORT, "alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0"]
    for raw, code, sweep in sweeps:
        lines += force_code(code, supply)
        lines += [f"sp {sweep}", f"write {raw}", "destroy"]
    return lines + ["echo loop_runs_done", ".endc", ".end"]


def port_run(circuit, sweeps, supply, directory, name, count):
    """Frequency and port admittance of each sweep from one ngspice run;
    sweeps lists (key, code, sweep), and the answer is keyed alike."""
    files = [(key, f"{name}_{index}.raw", code, sweep) for index, (key, code, sweep) in enumerate(sweeps)]
    output = run_ngspice(circuit + "\n".join(loop_runs([(raw, code, sweep) for _, raw, code, sweep in files],
                                                          supply)) + "\n", directory, name)
    if "loop_runs_done" not in output:
        raise StabilityError(f"loop runs stopped early, see {name}.log")
    return {key: port_admittance(read_raw(directory / raw), count) for key, raw, _, _ in files}


def read_raw(path):
    """Vectors of a binary ngspice raw file, by lower-case name."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StabilityError(f"{path.name}: {error}") from error
    names, points, variables, complex_data, offset = [], 0, 0, False, None
    position = 0
    while position < len(data):
        end = data.index(b"\n", position)
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for _ in range(variables):
                end = data.index(b"\n", position)
                names.append(data[position:end].decode("latin-1").split()[1].lower())
                position = end + 1
        elif line.startswith("Binary:"):
            offset = position
            break
    if offset is None or not complex_data or not names or points < 3:
        raise StabilityError(f"{path.name}: no complex binary data")
    width = 2 * len(names)
    values = np.frombuffer(data, dtype=np.float64, count=points * width, offset=offset)
    if values.size != points * width:
        raise StabilityError(f"{path.name}: {values.size} numbers, not {points * width}")
    values = values.reshape(points, width)
    return {name: values[:, 2 * k] + 1j * values[:, 2 * k + 1] for k, name in enumerate(names)}


def port_admittance(vectors, count):
    """Frequency and the Y matrix of the ports, one count by count matrix a frequency."""
    frequency = np.real(vectors["frequency"])
    matrix = np.empty((len(frequency), count, count), dtype=complex)
    for row in range(count):
        for column in range(count):
            name = f"y_{row + 1}_{column + 1}"
            if name not in vectors:
                raise StabilityError(f"no {name} in the S-parameter run")
            matrix[:, row, column] = vectors[name]
    return frequency, matrix


def tian_loop_gain(admittance, ports, series, shunt, sign):
    """Tian's loop gain at one probed OTA from the Y matrix of every port.

    series and shunt list the series and shunt port indices (from 0) of all
    placements; ports holds this placement's four port numbers. The voltage
    run drives its two series ports with 1 and sign, with every other series
    port shorted and every shunt port open; the current run drives its two
    shunt ports with 1 and sign, with every series port shorted. sign -1 gives
    the differential loop, +1 the common-mode loop."""
    series_p, series_n, shunt_p, shunt_n = (port - 1 for port in ports)
    s_index, h_index = list(series), list(shunt)
    y_sh = admittance[:, s_index][:, :, h_index]
    y_hs = admittance[:, h_index][:, :, s_index]
    y_hh = admittance[:, h_index][:, :, h_index]

    v_series = np.zeros(len(s_index), dtype=complex)
    v_series[s_index.index(series_p)] = 1.0
    v_series[s_index.index(series_n)] = sign
    v_shunt = -np.linalg.solve(y_hh, (y_hs @ v_series)[..., None])[..., 0]
    driver_p = v_shunt[:, h_index.index(shunt_p)] - 1.0
    driver_n = v_shunt[:, h_index.index(shunt_n)] - sign

    i_shunt = np.zeros(len(h_index), dtype=complex)
    i_shunt[h_index.index(shunt_p)] = 1.0
    i_shunt[h_index.index(shunt_n)] = sign
    right = np.broadcast_to(i_shunt, (admittance.shape[0], len(h_index)))[..., None]
    v_shunt = np.linalg.solve(y_hh, right)[..., 0]
    i_series = np.einsum("fij,fj->fi", y_sh, v_shunt)
    current_p = i_series[:, s_index.index(series_p)]
    current_n = i_series[:, s_index.index(series_n)]

    if sign < 0:
        return return_ratio(driver_p - driver_n, 2.0, current_p - current_n, 2.0)
    return return_ratio(driver_p + driver_n, 2.0, current_p + current_n, 2.0)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    given = Path(netlist).read_text()
    if "posy_wave_series" in defined_cells(given):
        form = "flat, broken net by net" if is_flat(given, "posy_wave_series") else "hierarchical, probed OTAs"
        print(f"posy_wave_series: {form}", file=sys.stderr)

    circuit, _ = circuit_text(header, netlist)
    searched = searched_code(circuit, directory, supply)
    codes = sorted({searched, 0, 31})

    ladder = project_text(ROOT / "cells" / "posy_ladder.spice")
    worst = {"dm": (1e9, ""), "cm": (1e9, "")}
    measured = 0
    for instance, _ in ladder_two_ports(ladder):
        circuit, placements = circuit_text(header, netlist, ported=instance)
        count = 4 * len(placements)
        series = [index for _, ports in placements for index in (ports[0] - 1, ports[1] - 1)]
        shunt = [index for _, ports in placements for index in (ports[2] - 1, ports[3] - 1)]
        loops = [(placement, ports, mode, sign) for placement, ports in placements
                 for mode, sign in (("dm", -1), ("cm", 1))]

        # coarse sweep, then refined sweeps over the features of each code
        coarse = port_run(circuit, [(code, code, COARSE_SWEEP) for code in codes], supply, directory,
                          f"ports_{instance}", count)
        gains, refined = {}, []
        for code in codes:
            frequency, admittance = coarse[code]
            gains[code] = [tian_loop_gain(admittance, ports, series, shunt, sign) for _, ports, _, sign in loops]
            bands = refine_bands(frequency, gains[code])
            if not bands:
                raise StabilityError(f"{instance} at code {code}: no crossing to refine")
            for index, ((start, stop), group) in enumerate(refined_spans(bands)):
                refined.append(((code, index), code, f"dec {REFINED_PER_DECADE} {start:.6g} {stop:.6g}", group))
        fine = port_run(circuit, [(key, code, sweep) for key, code, sweep, _ in refined], supply, directory,
                        f"refined_{instance}", count)

        for code in codes:
            frequency, merged = coarse[code][0], gains[code]
            for key, _, _, group in refined:
                if key[0] != code:
                    continue
                fine_frequency, admittance = fine[key]
                fine_gains = [tian_loop_gain(admittance, ports, series, shunt, sign) for _, ports, _, sign in loops]
                frequency, merged = merge_sweeps(frequency, merged, fine_frequency, fine_gains, group)
            for (placement, _, mode, _), loop in zip(loops, merged):
                margin = phase_margin(frequency, loop)
                measured += 1
                print(f"{mode} code {code:2d} {placement}: {margin:.1f} deg", file=sys.stderr)
                if margin < worst[mode][0]:
                    worst[mode] = (margin, f"{placement} at code {code}")
    if measured != 2 * 6 * len(codes):
        raise StabilityError(f"{measured} loop gains measured, not {2 * 6 * len(codes)}")

    print(f"code = {searched}")
    print(f"pm_diff_deg = {worst['dm'][0]:.2f}")
    print(f"pm_cm_deg = {worst['cm'][0]:.2f}")
    print(f"worst differential placement: {worst['dm'][1]}", file=sys.stderr)
    print(f"worst common-mode placement: {worst['cm'][1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StabilityError, KeyError, ValueError, np.linalg.LinAlgError, subprocess.TimeoutExpired) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
