#!/usr/bin/env python3
# ==============================================================================
# master_stability.py  Loop gain of the master integrator's OTA
# ==============================================================================

# The OTA inside posy_master is broken between its output stage and its pins
# by the same series and shunt ports as the filter's OTAs, and one
# S-parameter run gives the Y matrix of its four ports in each static state
# of the master: reset on or off, phase 1 or phase 2, code 0 or 31, chopper
# straight or crossed. Tian's injections then give the differential and the
# common-mode loop gain of each state.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import stability  # noqa: E402
from stability import ROOT, STDCELL, StabilityError  # noqa: E402

PORTS = (1, 2, 3, 4)
SERIES = (0, 1)
SHUNT = (2, 3)

# With the reset off, the summing node is held by R_m and the feedback is the
# integrating capacitor, so the feedback factor falls with frequency below
# about 300 kHz and the loop gain falls below one under a few kilohertz,
# leading in phase. The sweep starts at 10 kHz, where it is 25 to 35 dB.
SWEEP_START_HZ = 10e3
OUTPUT_WINDOW_V = 0.1

# reset, clk (high: phase 1, low: phase 2), code, chop
STATES = [(reset, clock, code, chop)
          for reset in (1, 0) for clock in (1, 0) for code in (0, 31) for chop in (0, 1)]

# The integrator has no DC path with the reset off, so its operating point
# would rest at a rail. A 1 GH inductor across each integrating capacitor
# holds the outputs where the reset puts them, as at the start of a window,
# and is open above a few hertz (resonance with 3 pF near 3 Hz).
BENCH = """
Vdd      vdd    0 dc {vdd}
Xbias    vdd 0 vcm ibias spare spare spare spare spare spare spare posy_bias
XMspare  spare spare 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ven      en     0 dc {vdd}
Vclk     clk    0 dc {vdd}
Vreset   reset  0 dc {vdd}
Vchop    chop   0 dc 0
Vb0      b0     0 dc 0
Vb1      b1     0 dc 0
Vb2      b2     0 dc 0
Vb3      b3     0 dc 0
Vb4      b4     0 dc 0
Vstrobe  strobe 0 dc 0
Vsel1    sel1   0 dc {vdd}
Vsel2    sel2   0 dc 0
Xdut     vdd 0 vcm ibias clk en reset chop b0 b1 b2 b3 b4 intp intn posy_master
Xcompare vdd 0 intp intn strobe decision posy_comparator
Xmux     vdd 0 intp 0 sel1 sel2 atest posy_mux
Cpad     atest 0 10p
Lhold_p  intp xdut.sum_p 1e9
Lhold_n  intn xdut.sum_n 1e9
"""


def circuit_text(header, netlist):
    """posy_master with its OTA probed, its loads and static controls."""
    cells = ROOT / "cells"
    ota = Path(netlist).read_text()
    master, otas = stability.use_probe((cells / "posy_master.spice").read_text(), "posy_master")
    if len(otas) != 1:
        raise StabilityError(f"posy_master holds {len(otas)} OTAs, not 1")
    parts = [f"* posy_master loop gain\n.include {header}\n.include {STDCELL}\n", ota,
             stability.probe_ota(ota, PORTS)]
    for leaf in ("posy_bank", "posy_bias", "posy_comparator", "posy_mux"):
        parts.append((cells / f"{leaf}.spice").read_text())
    parts += [master, BENCH]
    return "\n".join(parts)


def state_name(state):
    reset, clock, code, chop = state
    return f"{'reset' if reset else 'run'}_phase{1 if clock else 2}_code{code}_{'crossed' if chop else 'straight'}"


def control_lines(supply, sweeps, prefix=""):
    # Newton iteration, then gmin and source stepping: the configuration's
    # pseudo-transient operating point would see the inductors open and leave
    # the outputs at a rail. Without gmin stepping, the chopper-crossed reset
    # state at fast_hot fell through source stepping into the pseudo-transient,
    # which met a NaN and never ended; source stepping without the Newton
    # attempt before it diverged after an S-parameter run. The levels come
    # from the operating point that each S-parameter run keeps (op1,
    # destroyed after each state), so none is found twice.
    lines = [".control", "optran 0 1 1 10n 5u 0", "option keepopinfo"]
    for state in STATES:
        reset, clock, code, chop = state
        lines += [f"alter vreset dc = {reset * supply:g}", f"alter vclk dc = {clock * supply:g}",
                  f"alter vchop dc = {chop * supply:g}"]
        lines += [f"alter vb{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(5)]
        lines += [f"sp {sweeps[state]}", f"write {prefix}{state_name(state)}.raw", "destroy"]
        lines += ["setplot op1", f'echo "op {state_name(state)} $&v(intp) $&v(intn) $&v(vcm)"', "destroy"]
    return lines + ["echo loop_runs_done", ".endc", ".end"]


def port_run(circuit, sweeps, supply, directory, prefix):
    """Operating levels and port admittance of every state from one run."""
    deck = circuit + "\n".join(control_lines(supply, sweeps, prefix)) + "\n"
    output = stability.run_ngspice(deck, directory, f"{prefix}master_ports")
    if "loop_runs_done" not in output:
        raise StabilityError(f"loop runs stopped early, see {prefix}master_ports.log")
    levels = dict((words[1], [float(word) for word in words[2:5]])
                  for words in (line.split() for line in output.splitlines()) if words[:1] == ["op"])
    admittance = {state: stability.port_admittance(stability.read_raw(directory / f"{prefix}{state_name(state)}.raw"), 4)
                  for state in STATES}
    return levels, admittance


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    circuit = circuit_text(header, netlist)
    coarse_sweep = f"dec 10 {SWEEP_START_HZ:g} 100meg"
    levels, coarse = port_run(circuit, {state: coarse_sweep for state in STATES}, supply, directory, "")

    # one refined sweep a state over its crossings and peaks; this circuit
    # is small, so the bands of a state share one sweep
    gains, bands, sweeps = {}, {}, {}
    for state in STATES:
        frequency, admittance = coarse[state]
        gains[state] = [stability.tian_loop_gain(admittance, PORTS, SERIES, SHUNT, sign) for sign in (-1, 1)]
        bands[state] = stability.refine_bands(frequency, gains[state])
        if not bands[state]:
            raise StabilityError(f"{state_name(state)}: no crossing to refine")
        start, stop = stability.refined_span(bands[state])
        sweeps[state] = f"dec {stability.REFINED_PER_DECADE} {start:.6g} {stop:.6g}"
    _, fine = port_run(circuit, sweeps, supply, directory, "refined_")

    worst = {"dm": (1e9, ""), "cm": (1e9, "")}
    for state in STATES:
        name = state_name(state)
        if name not in levels:
            raise StabilityError(f"no operating point printed for {name}")
        intp, intn, vcm = levels[name]
        # an output at a rail leaves no loop to measure
        if max(abs(intp - vcm), abs(intn - vcm)) > OUTPUT_WINDOW_V:
            raise StabilityError(f"{name}: outputs {intp:.3f} and {intn:.3f} V, not within "
                                 f"{OUTPUT_WINDOW_V} V of vcm {vcm:.3f} V")
        fine_frequency, admittance = fine[state]
        fine_gains = [stability.tian_loop_gain(admittance, PORTS, SERIES, SHUNT, sign) for sign in (-1, 1)]
        frequency, merged = stability.merge_sweeps(coarse[state][0], gains[state], fine_frequency,
                                                   fine_gains, bands[state])
        for mode, loop in zip(("dm", "cm"), merged):
            margin = stability.phase_margin(frequency, loop)
            print(f"{mode} {name}: {margin:.1f} deg", file=sys.stderr)
            if margin < worst[mode][0]:
                worst[mode] = (margin, name)

    print(f"pm_diff_deg = {worst['dm'][0]:.2f}")
    print(f"pm_cm_deg = {worst['cm'][0]:.2f}")
    print(f"worst differential state: {worst['dm'][1]}", file=sys.stderr)
    print(f"worst common-mode state: {worst['cm'][1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StabilityError, KeyError, ValueError, np.linalg.LinAlgError, stability.subprocess.TimeoutExpired) as error:
        print(f"master_stability: {error}", file=sys.stderr)
        sys.exit(1)
