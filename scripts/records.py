#!/usr/bin/env python3
# ==============================================================================
# records.py  Datasheet records: runs, figures and doc/records.md
# ==============================================================================

import argparse
import concurrent.futures
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import thd  # noqa: E402

# ------------------------------------------------------------------------------
# Limits and settings of the records
# ------------------------------------------------------------------------------

TARGET_KHZ = 116.7
EDGE_LIMIT_PCT = 4.0
BAND_NOISE_LIMIT_UVRMS = 120.0
THD_LIMIT_DB = -60.0
THD_STRETCH_DB = -70.0

# search under a tone
TONE_HZ = 10e3
TONE_PEAK_V = 0.4
FULL_SCALE_VPP = 0.8
SETTLE_BOUND_V = 0.01 * FULL_SCALE_VPP
SETTLE_LIMIT_US = 20.0
HEADROOM_LIMIT_MV = 100.0
RESET_CODE = 13
SEARCH_END_US = 109.5
COUNT_FROM_US = 2.0
HEADROOM_FROM_US = 20.0
FLOOR_FROM_US = 60.0

# vcm load
VCM_SHIFT_LIMIT_MV = 10.0
EDGE_SHIFT_LIMIT_PCT = 1.0
GAIN_SHIFT_LIMIT_DB = 0.1
FIRST_WINDOW_US = 19.5

RECORD_FREQUENCIES = (100.0, 1e3, 1e4, 1e5, 1e6, 1e7)
SPECTRUM_TOP_HZ = 200e3

# codes that the search found at the three corners in the sign-off run
SEARCHED_CODES = {"tt": 12, "slow_cold": 1, "fast_hot": 28}
CORNERS = tuple(SEARCHED_CODES)
VCM_LOADS_OHM = ("1e15", "30meg", "10meg", "3meg", "1meg", "300k")
VCM_LOADS_F = ("0", "10p", "30p", "60p", "100p")
MISMATCH_SAMPLES = 8

SOURCE = ("transistors in ngspice with the kit's models, L1 and L3 the extracted posy_wave_series "
          "(capacitance-only extraction of the drawn layout), C2 and every other block schematic")


class RecordError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def spice_number(text):
    """A SPICE number with its scale suffix, such as 30meg or 10p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise RecordError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return value
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    raise RecordError(f"unknown scale in {text!r}")


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise RecordError(f"{path}: {len(lines)} lines")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: rows do not match the {len(names)} names, or hold a non-number")
    return {name: data[:, index] for index, name in enumerate(names)}


def value_at(x, y, at):
    """y at x = at, interpolated in log x, which must lie within the sweep."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or np.any(np.diff(x) <= 0) or x[0] <= 0:
        raise RecordError("sweep is not rising and positive")
    if not x[0] * (1 - 1e-9) <= at <= x[-1] * (1 + 1e-9):
        raise RecordError(f"{at:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(np.log10(at), np.log10(x), y))


def settle_time(time, error, bound, start):
    """Time after start from which |error| stays within bound; the record must end within it."""
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"record holds no samples after {start:g}")
    time, error = time[inside], np.abs(error[inside])
    outside = np.nonzero(error > bound)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise RecordError(f"still outside {bound:g} at the end of the record")
    return float(time[outside[-1] + 1] - start)


def code_steps(time, bits, threshold, start):
    """Each change of the code on the bit lines (bit 0 first) after start, as (time, before, after)."""
    time = np.asarray(time, dtype=float)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"record holds no samples after {start:g}")
    codes = sum((np.asarray(bit, dtype=float)[inside] > threshold).astype(int) << index
                for index, bit in enumerate(bits))
    changes = np.nonzero(np.diff(codes))[0]
    return [(float(time[inside][index + 1]), int(codes[index]), int(codes[index + 1])) for index in changes]


def ideal_tone(time, response, peak, frequency, start):
    """Steady output of a sine of the given peak starting at start, through a complex response."""
    time = np.asarray(time, dtype=float)
    phase = 2 * np.pi * frequency * (time - start) + np.angle(response)
    return np.where(time >= start, abs(response) * peak * np.sin(phase), 0.0)


def crossing_load(loads, values, bound):
    """Load at which |value| first reaches bound, linear between sweep points; None if it never does.

    The first load is the reference and must lie within the bound."""
    loads, values = np.asarray(loads, dtype=float), np.abs(np.asarray(values, dtype=float))
    if len(loads) < 2 or np.any(np.diff(loads) <= 0):
        raise RecordError("loads are not rising")
    if values[0] >= bound:
        raise RecordError("the reference load already reaches the bound")
    for index in range(1, len(loads)):
        if values[index] >= bound:
            share = (bound - values[index - 1]) / (values[index] - values[index - 1])
            return float(loads[index - 1] + share * (loads[index] - loads[index - 1]))
    return None


def drift_per_kelvin(temperatures, edges, reference):
    """Edge drift of each temperature interval, in % of the reference edge per kelvin."""
    order = np.argsort(temperatures)
    temperatures = np.asarray(temperatures, dtype=float)[order]
    edges = np.asarray(edges, dtype=float)[order]
    if np.any(np.diff(temperatures) <= 0):
        raise RecordError("temperatures repeat")
    return [(float(temperatures[index]), float(temperatures[index + 1]),
             float(100 * (edges[index + 1] - edges[index]) / reference
                   / (temperatures[index + 1] - temperatures[index])))
            for index in range(len(temperatures) - 1)]


def re_search_interval(drift, start_error, limit):
    """Kelvin of warming and of cooling after which an edge start_error % from its target reaches limit %."""
    if abs(start_error) >= limit:
        raise RecordError(f"the edge starts {start_error:+.2f} %, outside {limit:g} %")
    if drift == 0:
        return float("inf"), float("inf")
    if drift > 0:
        return (limit - start_error) / drift, (limit + start_error) / drift
    return (limit + start_error) / -drift, (limit - start_error) / -drift


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    key: str
    bench: str
    corner: str
    at: tuple = ()
    samples: int = 0


def plan():
    """Every run of the records, the longest first."""
    tt_code = f"code={SEARCHED_CODES['tt']}"
    runs = [
        Run("retune_tt", "retune", "tt"),
        Run("thd_mismatch", "thd", "tt", samples=MISMATCH_SAMPLES),
        Run("thd_edge_slow_cold", "thd_edge", "slow_cold", ("tone=95e3",)),
        Run("thd_slow_cold", "thd", "slow_cold"),
        Run("rejection_mismatch", "rejection", "tt", (tt_code,), samples=MISMATCH_SAMPLES),
    ]
    runs += [Run(f"noise_{corner}", "noise_wide", corner, (f"code={code}",))
             for corner, code in SEARCHED_CODES.items()]
    runs += [Run(f"response_{corner}", "response", corner, (f"code={code}",))
             for corner, code in SEARCHED_CODES.items()]
    runs += [Run(f"drift_{corner}", "response", corner, (tt_code,)) for corner in ("tt_cold", "tt_hot")]
    runs.append(Run("rejection_tt", "rejection", "tt", (tt_code,)))
    for corner in ("tt", "slow_cold"):
        code = f"code={SEARCHED_CODES[corner]}"
        runs.append(Run(f"vcm_load_{corner}", "response", corner,
                        (code, "vcm_load_ohm=" + ",".join(VCM_LOADS_OHM))))
        runs.append(Run(f"vcm_start_{corner}", "vcm_start", corner,
                        (code, "vcm_load_f=" + ",".join(VCM_LOADS_F))))
    runs += [Run(f"steps_{corner}", "steps", corner) for corner in CORNERS]
    return runs


def git_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def command_of(config, out, run):
    command = ["signoff", "sim", config, run.bench, "--corner", run.corner,
               "--samples", str(run.samples), "--out", str(out / run.key), "-j", "1"]
    for item in run.at:
        command += ["--at", item]
    return command


def execute(config, out, run):
    """One signoff sim, its exit status, wall and CPU time kept beside its folder."""
    command = command_of(config, out, run)
    log = out / f"{run.key}.log"
    commit = git_commit()
    start = time.time()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 also counts the ngspice runs that signoff waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    summary = {
        "command": " ".join(command),
        "exit": process.returncode,
        "minutes": (time.time() - start) / 60,
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
        "commit": commit,
        "finished": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
    }
    (out / f"{run.key}.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def summary_of(out, key):
    path = out / f"{key}.json"
    return json.loads(path.read_text()) if path.exists() else None


def printed_lines(out, key):
    path = out / f"{key}.log"
    if not path.exists():
        return []
    return [line for line in path.read_text(errors="replace").splitlines() if line.strip()]


def run_folders(out, run):
    """Run folders of one signoff sim, samples in their order."""
    base = out / run.key / "spec" / run.bench
    if not base.is_dir():
        raise RecordError(f"no run folder {base.relative_to(ROOT)}")

    def order(path):
        match = re.search(r"_sample_(\d+)$", path.name)
        return (int(match.group(1)) if match else 0, path.name)

    return sorted((path for path in base.iterdir() if path.is_dir()), key=order)


def echoed(folder):
    """Figures that a run printed as name = number, the last of each name."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def needed(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where}: {' '.join(missing)} not printed")
    return [figures[name] for name in names]


def single(out, run):
    folders = run_folders(out, run)
    if len(folders) != 1:
        raise RecordError(f"{run.key}: {len(folders)} run folders, one expected")
    return folders[0]


def corners_of(config):
    """Corners of a configuration and of the files it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    corners = {}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        corners.update(corners_of(path))
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return corners


# ------------------------------------------------------------------------------
# Steps runs, read where a sign-off run left them
# ------------------------------------------------------------------------------

def edges_of_steps(log):
    """Edge of every forced code from the edges table that steps.sp prints."""
    edges = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^(\d+)\t(\S+)\t?$", line)
        if match:
            code = int(match.group(1))
            if code in edges:
                raise RecordError(f"{log}: code {code} printed twice")
            edges[code] = float(match.group(2))
    if sorted(edges) != list(range(32)) or min(edges.values()) <= 0:
        raise RecordError(f"{log}: the edges of codes 0 to 31 are not all there")
    return [edges[code] for code in range(32)]


def take_steps(source, out):
    """Copies the steps logs of a sign-off run folder into the records' own folders."""
    logs = {corner: Path(source) / "spec" / "steps" / corner / "run.log" for corner in CORNERS}
    try:
        for log in logs.values():
            edges_of_steps(log)
    except (RecordError, OSError) as error:
        print(f"records: steps runs of {source} not taken: {error}", file=sys.stderr)
        return False
    for corner, log in logs.items():
        target = out / f"steps_{corner}" / "spec" / "steps" / corner
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy2(log, target / "run.log")
        if (log.parent / "cells.spice").exists():
            shutil.copy2(log.parent / "cells.spice", target / "cells.spice")
        stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
        tree = subprocess.run(["git", "-C", str(log.parent), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True).stdout.strip()
        elapsed = re.findall(r"^Total elapsed time \(seconds\) = (\S+)", log.read_text(errors="replace"), re.M)
        summary = {"read_from": str(log), "written": stamp.strftime("%Y-%m-%d %H:%M UTC"),
                   "tree_commit": tree or "unknown", "ngspice_minutes": float(elapsed[-1]) / 60 if elapsed else None}
        (out / f"steps_{corner}.json").write_text(json.dumps(summary, indent=1) + "\n")
    return True


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

@dataclass
class Record:
    title: str
    runs: tuple
    text: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    data: dict = field(default_factory=dict)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def run_by_key(runs, key):
    return next(run for run in runs if run.key == key)


def record_drift(out, runs, corners):
    record = Record("Temperature drift and re-search interval", ("response_tt", "drift_tt_cold", "drift_tt_hot", "steps_tt"))
    code = SEARCHED_CODES["tt"]
    points = []
    for key in ("drift_tt_cold", "response_tt", "drift_tt_hot"):
        run = run_by_key(runs, key)
        (edge,) = needed(echoed(single(out, run)), ["f3db_khz"], key)
        points.append((corners[run.corner]["temp"], edge))
    reference = dict(points)[corners["tt"]["temp"]]
    slopes = drift_per_kelvin([point[0] for point in points], [point[1] for point in points], reference)
    overall = 100 * (points[-1][1] - points[0][1]) / reference / (points[-1][0] - points[0][0])
    worst = max((slope for _, _, slope in slopes), key=abs)
    figures = echoed(out / "steps_tt" / "spec" / "steps" / "tt")
    (step_max,) = needed(figures, ["step_max_pct"], "steps at tt")
    measured = 100 * (reference / TARGET_KHZ - 1)
    half_step = step_max / 2
    warm_measured, cool_measured = re_search_interval(worst, measured, EDGE_LIMIT_PCT)
    warm_worst, cool_worst = re_search_interval(worst, half_step, EDGE_LIMIT_PCT)
    _, cool_low = re_search_interval(worst, -half_step, EDGE_LIMIT_PCT)
    record.text += [
        f"The code searched at 27 C (code {code} at tt, 1.2 V) is held in test mode and the filter's "
        "-3 dB frequency is measured by ac at 0 C and at 70 C.", "",
    ]
    record.text += table(["Temperature (C)", "Edge (kHz)", "From 116.7 kHz (%)"],
                         [(f"{temp:g}", f"{edge:.2f}", f"{100 * (edge / TARGET_KHZ - 1):+.2f}") for temp, edge in points])
    record.text += ["", "The drift is given per kelvin in % of the edge at 27 C.", ""]
    record.text += table(["Interval (C)", "Drift (%/K)"],
                         [(f"{low:g} to {high:g}", f"{slope:+.4f}") for low, high, slope in slopes]
                         + [(f"{points[0][0]:g} to {points[-1][0]:g}", f"{overall:+.4f}")])
    record.text += [
        "",
        f"The re-search interval is the temperature change after which the edge leaves the {EDGE_LIMIT_PCT:g} % "
        f"window around {TARGET_KHZ:g} kHz, at the larger drift ({worst:+.4f} %/K). The edge starts either from "
        f"the worst rounding of its code, half the largest step of the steps bench at tt ({step_max:.2f} %, so "
        f"{half_step:.2f} %), or from the rounding measured at code {code} ({measured:+.2f} %).", "",
    ]
    record.text += table(["Start", "Warming (K)", "Cooling (K)"], [
        (f"worst rounding, {half_step:+.2f} % (warming) and {-half_step:+.2f} % (cooling)",
         f"{warm_worst:.1f}", f"{cool_low:.1f}"),
        (f"code {code} at tt, {measured:+.2f} %", f"{warm_measured:.1f}", f"{cool_measured:.1f}"),
    ])
    record.text += ["", f"A search must therefore be repeated after at most {min(warm_worst, cool_low):.1f} K of "
                    "temperature change for any part, or, for the typical part at its measured rounding, after "
                    f"{warm_measured:.1f} K of warming or {cool_measured:.1f} K of cooling."]
    record.data = {"drift": worst, "interval": min(warm_worst, cool_low)}
    return record


def record_retune(out, runs, corners):
    record = Record("Code step under a full-scale tone", ("retune_tt",))
    run = run_by_key(runs, "retune_tt")
    folder = single(out, run)
    figures = echoed(folder)
    code, done, supply, tone_start_us = needed(figures, ["code", "tune_done_ok", "supply_v", "tone_start_us"], run.key)
    before = complex(*needed(figures, ["h10k_before_re", "h10k_before_im"], run.key))
    after = complex(*needed(figures, ["h10k_after_re", "h10k_after_im"], run.key))
    seen = needed(figures, ["seen_before", "seen_after", "code_before", "code_after"], run.key)
    if seen[0] != seen[2] or seen[1] != seen[3]:
        record.failures.append("the test-mode operating points did not carry the forced codes")
    data = read_table(folder / "retune.data")
    time_s = data["time"]
    bits = [data[f"v(xdut.fcode{bit})"] for bit in range(5)]
    steps = code_steps(time_s, bits, supply / 2, COUNT_FROM_US * 1e-6)
    nodes = [name for name in data if name.startswith("v(xdut.") and "fcode" not in name] + ["v(outp)", "v(outn)"]
    window = time_s >= HEADROOM_FROM_US * 1e-6
    top_mv = 1e3 * (supply - max(data[name][window].max() for name in nodes))
    bottom_mv = 1e3 * min(data[name][window].min() for name in nodes)

    tone_start = tone_start_us * 1e-6
    out_v = data["out"]
    step_s = steps[0][0] if steps else SEARCH_END_US * 1e-6
    ideal_before = ideal_tone(time_s, before, TONE_PEAK_V, TONE_HZ, tone_start)
    ideal_after = ideal_tone(time_s, after, TONE_PEAK_V, TONE_HZ, tone_start)
    floor_window = (time_s >= FLOOR_FROM_US * 1e-6) & (time_s < step_s)
    floor_mv = 1e3 * np.abs(out_v - ideal_before)[floor_window].max()
    step_window = (time_s >= step_s) & (time_s <= step_s + SETTLE_LIMIT_US * 1e-6)
    peak_mv = 1e3 * np.abs(out_v - ideal_after)[step_window].max()
    ideal_step_mv = 1e3 * np.abs(ideal_after - ideal_before)[time_s >= tone_start].max()
    try:
        settle_us = 1e6 * settle_time(time_s, out_v - ideal_after, SETTLE_BOUND_V, step_s)
    except RecordError as error:
        settle_us = None
        record.failures.append(f"output did not settle: {error}")
    try:
        fine_us = f"{1e6 * settle_time(time_s, out_v - ideal_after, SETTLE_BOUND_V / 10, step_s):.2f}"
    except RecordError:
        fine_us = "not settled"

    one_step = len(steps) == 1 and steps[0][1] == RESET_CODE and steps[0][2] == int(code)
    verdicts = {
        "one code step": one_step and done == 1,
        "OTA outputs in range": min(top_mv, bottom_mv) >= HEADROOM_LIMIT_MV,
        "settled": settle_us is not None and settle_us <= SETTLE_LIMIT_US,
    }
    for name, held in verdicts.items():
        if not held:
            record.failures.append(f"{name}: not met")
    step_words = ", ".join(f"{at * 1e6:.3f} us: {old} to {new}" for at, old, new in steps) or "none"
    record.text += [
        f"The whole filter runs in normal mode at tt from power-up with a 0.8 Vpp differential 10 kHz tone at "
        f"its input from {tone_start_us:g} us. The filter holds the reset code ({RESET_CODE}) until the search "
        f"ends at about {SEARCH_END_US:g} us and then takes the searched code, a single step under signal like "
        "the one that a re-search after a few kelvin of temperature change makes, with the master switching "
        "during the 106 us before it. The run passes when the filter's code lines change exactly once, from the "
        f"reset code to the searched code, when every OTA output (B1 and B2 of L1, C2 and L3) stays at least "
        f"{HEADROOM_LIMIT_MV:g} mV from either rail from {HEADROOM_FROM_US:g} us to the end of the run, and when "
        f"the output is back within 1 % of full scale ({1e3 * SETTLE_BOUND_V:g} mV) of its ideal waveform within "
        f"{SETTLE_LIMIT_US:g} us of the step. The ideal waveform is the tone through the filter's own response at "
        "10 kHz, from an ac run in test mode at the same code after the transient.", "",
        "The table below gives the figures of the run.", "",
    ]
    record.text += table(["Figure", "Value", "Criterion", "Verdict"], [
        ("searched code", f"{int(code)}", "", ""),
        ("changes of the filter's code after reset", step_words, f"one, {RESET_CODE} to the searched code",
         "met" if verdicts["one code step"] else "missed"),
        ("least headroom to vdd (mV)", f"{top_mv:.1f}", f"at least {HEADROOM_LIMIT_MV:g}",
         "met" if top_mv >= HEADROOM_LIMIT_MV else "missed"),
        ("least headroom to vss (mV)", f"{bottom_mv:.1f}", f"at least {HEADROOM_LIMIT_MV:g}",
         "met" if bottom_mv >= HEADROOM_LIMIT_MV else "missed"),
        ("settling after the step (us)", "not settled" if settle_us is None else f"{settle_us:.2f}",
         f"at most {SETTLE_LIMIT_US:g}", "met" if verdicts["settled"] else "missed"),
        (f"settling to 0.1 % of full scale ({1e3 * SETTLE_BOUND_V / 10:g} mV) after the step (us)", fine_us, "", ""),
        ("largest error against the ideal in the 20 us after the step (mV)", f"{peak_mv:.2f}", "", ""),
        ("largest error against the ideal at the reset code, 60 us to the step (mV)", f"{floor_mv:.2f}", "", ""),
        ("ideal change of the output from the code step (mV)", f"{ideal_step_mv:.2f}", "", ""),
    ])
    return record


def record_thd_edge(out, runs, corners):
    record = Record("THD near the edge", ("thd_edge_slow_cold", "thd_slow_cold"))
    rows = []
    for key, tone in (("thd_edge_slow_cold", "95 kHz"), ("thd_slow_cold", "10 kHz")):
        figures = echoed(single(out, run_by_key(runs, key)))
        values = needed(figures, ["code", "thd_db", "fundamental_vpp", "headroom_top_mv", "headroom_bottom_mv"], key)
        rows.append((tone, f"{values[0]:g}", f"{values[1]:.2f}", f"{values[2]:.4f}", f"{values[3]:.1f}", f"{values[4]:.1f}"))
    record.text += [
        "thd.sp runs at slow_cold (ss, 1.08 V, 0 C, rhigh and cap_cmim wcs) in test mode at the code of its own "
        "ac bisection, with a 0.8 Vpp differential tone at 95 kHz (19 periods recorded) and at 10 kHz (2 periods). "
        "The headroom is the least distance of any OTA output from a rail while the tone is recorded.", "",
    ]
    record.text += table(["Tone", "Code", "THD (dB)", "Fundamental (Vpp)", "Headroom to vdd (mV)",
                          "Headroom to vss (mV)"], rows)
    return record


def record_noise(out, runs, corners):
    record = Record("Output noise to 10 MHz", tuple(f"noise_{corner}" for corner in CORNERS))
    rows, densities = [], {}
    for corner, code in SEARCHED_CODES.items():
        key = f"noise_{corner}"
        folder = single(out, run_by_key(runs, key))
        band, wide, error = needed(echoed(folder), ["noise_band_uvrms", "noise_wide_uvrms", "code_error"], key)
        if error != 0:
            record.failures.append(f"{key}: the banks did not carry code {code}")
        rows.append((corner, code, f"{band:.1f}", f"{wide:.1f}"))
        densities[corner] = read_table(folder / "noise.data")
    record.text += [
        "The differential output noise comes from .noise in test mode at each corner's searched code, "
        "integrated from 100 Hz to 200 kHz (the band of the specification's noise row, limit "
        f"{BAND_NOISE_LIMIT_UVRMS:g} uVrms) and from 100 Hz to 10 MHz. The clock is held low in these runs, so "
        "the master is idle, and ngspice has no periodic noise analysis for a clocked circuit.", "",
    ]
    record.text += table(["Corner", "Code", "100 Hz to 200 kHz (uVrms)", "100 Hz to 10 MHz (uVrms)"], rows)
    record.data = densities
    return record


def record_thd_mismatch(out, runs, corners):
    record = Record("THD over the mismatch samples", ("thd_mismatch",))
    run = run_by_key(runs, "thd_mismatch")
    rows, values = [], []
    for folder in run_folders(out, run):
        code, thd_value, fundamental = needed(echoed(folder), ["code", "thd_db", "fundamental_vpp"], folder.name)
        sample = re.search(r"_sample_(\d+)$", folder.name)
        rows.append((sample.group(1) if sample else "none (nominal)", f"{code:g}", f"{thd_value:.2f}",
                     f"{fundamental:.4f}"))
        if sample:
            values.append(thd_value)
    if len(values) != MISMATCH_SAMPLES:
        record.failures.append(f"{len(values)} of {MISMATCH_SAMPLES} samples gave a THD")
    worst = max(values)
    record.text += [
        f"thd.sp at 10 kHz and 0.8 Vpp differential over the {MISMATCH_SAMPLES} fixed-seed mismatch samples at tt, "
        "each at the code of its own ac bisection, with the seeds that signoff gives them (sample n, seed n).", "",
    ]
    record.text += table(["Sample", "Code", "THD (dB)", "Fundamental (Vpp)"], rows)
    record.text += ["", f"The worst sample gives {worst:.2f} dB against the limit of {THD_LIMIT_DB:g} dB "
                    f"({'met' if worst <= THD_LIMIT_DB else 'missed'}) and the stretch goal of {THD_STRETCH_DB:g} dB "
                    f"({'met' if worst <= THD_STRETCH_DB else 'missed'})."]
    if worst > THD_LIMIT_DB:
        record.failures.append(f"THD {worst:.2f} dB above {THD_LIMIT_DB:g} dB")
    return record


def rejection_figures(folder):
    differential = read_table(folder / "differential.data")
    supply = read_table(folder / "supply.data")
    common = read_table(folder / "common.data")
    frequency = differential["frequency"]
    for other in (supply, common):
        if len(other["frequency"]) != len(frequency) or np.any(other["frequency"] != frequency):
            raise RecordError(f"{folder.name}: sweeps differ")
    return {
        "frequency": frequency,
        "differential_db": differential["differential_db"],
        "supply_differential_db": supply["supply_differential_db"],
        "supply_common_db": supply["supply_common_db"],
        "common_differential_db": common["common_differential_db"],
        "common_common_db": common["common_common_db"],
        "cmrr_db": differential["differential_db"] - common["common_differential_db"],
    }


def record_rejection(out, runs, corners):
    record = Record("Supply and common-mode rejection", ("rejection_tt", "rejection_mismatch"))
    nominal = rejection_figures(single(out, run_by_key(runs, "rejection_tt")))
    samples = [rejection_figures(folder) for folder in run_folders(out, run_by_key(runs, "rejection_mismatch"))]
    if len(samples) != MISMATCH_SAMPLES:
        record.failures.append(f"{len(samples)} of {MISMATCH_SAMPLES} mismatch samples ran")
    frequency = nominal["frequency"]
    for sample in samples:
        if len(sample["frequency"]) != len(frequency) or np.any(sample["frequency"] != frequency):
            raise RecordError("mismatch sweeps differ from the nominal one")
    worst_supply = np.max([sample["supply_differential_db"] for sample in samples], axis=0)
    worst_common = np.max([sample["common_differential_db"] for sample in samples], axis=0)
    worst_cmrr = np.min([sample["cmrr_db"] for sample in samples], axis=0)

    def at(values, hertz):
        return value_at(frequency, values, hertz)

    names = {100.0: "100 Hz", 1e3: "1 kHz", 1e4: "10 kHz", 1e5: "100 kHz", 1e6: "1 MHz", 1e7: "10 MHz"}
    record.text += [
        f"ac runs in test mode at code {SEARCHED_CODES['tt']} at tt give the differential gain (1 V differential at "
        "the sources), the outputs for 1 V of ripple on vdd with the inputs quiet, and the outputs for 1 V of "
        "common mode on both inputs. Each figure is the output over the drive, in dB. The CMRR is the "
        "differential gain over the common-mode-to-differential gain. The nominal circuit is matched, so its "
        "differential figures come only from the parts that are not symmetric (the test mux on the positive "
        "side of B1 of L1, the tuning path), and the worst of the eight mismatch samples is given beside it.", "",
        "The table below gives the nominal circuit.", "",
    ]
    record.text += table(["Frequency", "Differential gain", "Supply to differential", "Supply to common mode",
                          "Common mode to differential", "Common mode to common mode", "CMRR"],
                         [(names[hertz], *(f"{at(nominal[name], hertz):.1f}" for name in
                           ("differential_db", "supply_differential_db", "supply_common_db",
                            "common_differential_db", "common_common_db", "cmrr_db")))
                          for hertz in RECORD_FREQUENCIES])
    record.text += ["", "The table below gives the worst of the mismatch samples at each frequency.", ""]
    record.text += table(["Frequency", "Supply to differential, largest", "Common mode to differential, largest",
                          "CMRR, least"],
                         [(names[hertz], f"{at(worst_supply, hertz):.1f}", f"{at(worst_common, hertz):.1f}",
                           f"{at(worst_cmrr, hertz):.1f}") for hertz in RECORD_FREQUENCIES])
    record.data = {**nominal, "supply_differential_worst_db": worst_supply,
                   "common_differential_worst_db": worst_common, "cmrr_least_db": worst_cmrr}
    return record


def sweep_value(folder, name):
    match = re.search(rf"_{name}_(.+)$", folder.name)
    if not match:
        raise RecordError(f"{folder.name}: no {name} in the run's name")
    return spice_number(match.group(1))


def record_vcm(out, runs, corners):
    record = Record("Load on vcm", tuple(f"vcm_{kind}_{corner}" for kind in ("load", "start")
                                         for corner in ("tt", "slow_cold")))
    record.text += [
        "vcm is the mid-point of a divider of two rhigh resistors with 1.9 pF to vss, and nothing buffers it. "
        f"A resistive load from vcm to vss is allowed while vcm moves by less than {VCM_SHIFT_LIMIT_MV:g} mV, the "
        f"edge by less than {EDGE_SHIFT_LIMIT_PCT:g} % and the gain at 10 kHz by less than "
        f"{GAIN_SHIFT_LIMIT_DB:g} dB, each against the unloaded filter (test mode at the searched code, ac and its "
        "operating point). The output common mode follows vcm. A load to vdd was not simulated. The divider "
        "is symmetric, so it should move vcm the other way by about as much. A capacitive load leaves the ac response alone but slows vcm after power-up. It is allowed while "
        f"vcm comes within {VCM_SHIFT_LIMIT_MV:g} mV of its final level before the search's first integration "
        f"window opens, {FIRST_WINDOW_US:g} us after the start of the supply ramp (1 us ramp, test mode, transient "
        "of the whole filter).", "",
    ]
    allowed = []
    for corner in ("tt", "slow_cold"):
        run = run_by_key(runs, f"vcm_load_{corner}")
        points = []
        for folder in run_folders(out, run):
            load = sweep_value(folder, "vcm_load_ohm")
            vcm, cm, edge, gain, error = needed(echoed(folder), ["vcm_v", "output_cm_v", "f3db_khz",
                                                                  "gain_10k_db", "code_error"], folder.name)
            if error != 0:
                record.failures.append(f"{folder.name}: the banks did not carry the forced code")
            points.append((load, vcm, cm, edge, gain))
        points.sort(key=lambda point: -point[0])
        reference = points[0]
        conductance = [1 / point[0] for point in points]
        shifts = {
            "vcm": [1e3 * (point[1] - reference[1]) for point in points],
            "edge": [100 * (point[3] / reference[3] - 1) for point in points],
            "gain": [point[4] - reference[4] for point in points],
        }
        bounds = {"vcm": VCM_SHIFT_LIMIT_MV, "edge": EDGE_SHIFT_LIMIT_PCT, "gain": GAIN_SHIFT_LIMIT_DB}
        limits = {name: crossing_load(conductance, shifts[name], bounds[name]) for name in shifts}
        reached = {name: value for name, value in limits.items() if value is not None}
        record.text += [f"The table below gives the resistive loads at {corner} (code {SEARCHED_CODES[corner]}).", ""]
        record.text += table(["Load (ohm)", "vcm (V)", "vcm shift (mV)", "Output common mode (V)", "Edge (kHz)",
                              "Edge shift (%)", "Gain at 10 kHz shift (dB)"],
                             [("none" if point[0] >= 1e14 else f"{point[0]:.3g}", f"{point[1]:.4f}",
                               f"{shifts['vcm'][index]:+.2f}", f"{point[2]:.4f}", f"{point[3]:.2f}",
                               f"{shifts['edge'][index]:+.3f}", f"{shifts['gain'][index]:+.4f}")
                              for index, point in enumerate(points)])
        if reached:
            binding = min(reached, key=reached.get)
            resistance = 1 / reached[binding]
            current_ua = 1e6 * reference[1] / resistance
            line = (f"At {corner} the {binding} bound is reached first, at {resistance / 1e6:.2f} MOhm "
                    f"({current_ua:.3f} uA drawn from vcm).")
        else:
            resistance, current_ua = points[-1][0], 1e6 * reference[1] / points[-1][0]
            line = f"At {corner} no bound is reached down to {resistance / 1e3:.0f} kOhm."
        unreached = [name for name in shifts if name not in reached]
        if unreached:
            line += f" The {' and '.join(unreached)} bound{'s are' if len(unreached) > 1 else ' is'} not reached in the sweep."
        record.text += ["", line, ""]

        run = run_by_key(runs, f"vcm_start_{corner}")
        starts = []
        for folder in run_folders(out, run):
            load = sweep_value(folder, "vcm_load_f")
            (final,) = needed(echoed(folder), ["vcm_final_v"], folder.name)
            data = read_table(folder / "vcm.data")
            try:
                settle_us = 1e6 * settle_time(data["time"], data["v(vcm)"] - final, 1e-3 * VCM_SHIFT_LIMIT_MV, 0.0)
            except RecordError:
                settle_us = float("inf")
            starts.append((load, final, settle_us))
        starts.sort()
        record.text += [f"The table below gives the capacitive loads at {corner}.", ""]
        record.text += table(["Load (pF)", "Final vcm (V)", f"vcm within {VCM_SHIFT_LIMIT_MV:g} mV (us)"],
                             [(f"{1e12 * load:g}", f"{final:.4f}",
                               "not within the 40 us run" if np.isinf(settle) else f"{settle:.2f}")
                              for load, final, settle in starts])
        try:
            capacitance = crossing_load([start[0] for start in starts],
                                        [min(start[2], 1e9) for start in starts], FIRST_WINDOW_US)
        except RecordError as error:
            capacitance = float("nan")
            record.failures.append(f"capacitive load at {corner}: {error}")
        if capacitance is not None and np.isnan(capacitance):
            cap_line = f"At {corner} the allowed capacitance could not be found."
        elif capacitance is None:
            cap_line = (f"At {corner} vcm settles before {FIRST_WINDOW_US:g} us with every load up to "
                        f"{1e12 * starts[-1][0]:g} pF.")
        else:
            cap_line = f"At {corner} vcm settles before {FIRST_WINDOW_US:g} us with up to {1e12 * capacitance:.0f} pF."
        record.text += ["", cap_line, ""]
        allowed.append((corner, resistance, current_ua, capacitance))
    resistance = max(item[1] for item in allowed)
    current_ua = min(item[2] for item in allowed)
    capacitances = [item[3] for item in allowed if item[3] is not None and not np.isnan(item[3])]
    line = (f"The allowed load on vcm is the stricter of the two corners: at least {resistance / 1e6:.1f} MOhm to "
            f"vss, a dc current of at most {current_ua:.2f} uA")
    if len(capacitances) == len(allowed):
        line += f", and at most {1e12 * min(capacitances):.0f} pF."
    else:
        line += ". The capacitive load is not bounded at every corner (above)."
    record.text += [line]
    record.data = {"allowed": allowed}
    return record


def steps_edges(out):
    return {corner: edges_of_steps(out / f"steps_{corner}" / "spec" / "steps" / corner / "run.log")
            for corner in CORNERS}


# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------

def write_csv(path, comment, head, columns):
    lengths = {len(column) for column in columns}
    if len(lengths) != 1:
        raise RecordError(f"{path.name}: columns differ in length")
    lines = [f"# {comment}", ",".join(head)]
    for row in zip(*columns):
        lines.append(",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row))
    path.write_text("\n".join(lines) + "\n")


def plot_data(out, runs, data_dir, commit, records):
    written, failures = [], []
    generator = f"generated by scripts/records.py (make records) at commit {commit} (runs and their commits in doc/records.md)"

    def attempt(name, action):
        try:
            action(data_dir / name)
            written.append(name)
        except (RecordError, OSError, KeyError, ValueError, StopIteration) as error:
            failures.append(f"{name}: {error}")

    def response(path):
        tables = {corner: read_table(single(out, run_by_key(runs, f"response_{corner}")) / "response.data")
                  for corner in CORNERS}
        frequency = tables["tt"]["frequency"]
        for corner in CORNERS:
            if np.any(tables[corner]["frequency"] != frequency):
                raise RecordError("response sweeps differ")
        write_csv(path, f"{generator}, runs response_tt, response_slow_cold, response_fast_hot; differential "
                  "gain in test mode at the searched codes", ["frequency_hz"] + [f"{corner}_code{code}_db" for
                                                                                 corner, code in SEARCHED_CODES.items()],
                  [list(frequency)] + [list(tables[corner]["magnitude_db"]) for corner in CORNERS])

    def steps(path):
        edges = steps_edges(out)
        write_csv(path, f"{generator}, from the edges table of the steps runs at tt, slow_cold and fast_hot; "
                  "-3 dB frequency at every forced code", ["code"] + [f"{corner}_khz" for corner in CORNERS],
                  [list(range(32))] + [[edge / 1e3 for edge in edges[corner]] for corner in CORNERS])

    def spectrum(path):
        folder = single(out, run_by_key(runs, "thd_slow_cold"))
        time_s, value = thd.read_record(folder / "thd.data")
        periods = 2
        magnitude, samples = thd.spectrum_of_record(time_s, value, TONE_HZ, periods)
        bins = int(SPECTRUM_TOP_HZ / (TONE_HZ / periods))
        fundamental = magnitude[periods]
        level = 20 * np.log10(np.maximum(magnitude[1:bins + 1], 1e-30) / fundamental)
        write_csv(path, f"{generator}, run thd_slow_cold; output spectrum of the last {periods} periods of the "
                  "10 kHz tone at slow_cold, in dB against the fundamental", ["frequency_hz", "dbc"],
                  [[index * TONE_HZ / periods for index in range(1, bins + 1)], list(level)])

    def rejection(path):
        figures = next(record for record in records if record.title == "Supply and common-mode rejection").data
        names = ["differential_db", "supply_differential_db", "supply_common_db", "common_differential_db",
                 "common_common_db", "cmrr_db", "supply_differential_worst_db", "common_differential_worst_db",
                 "cmrr_least_db"]
        if not figures:
            raise RecordError("no rejection record")
        write_csv(path, f"{generator}, runs rejection_tt and rejection_mismatch; gains in dB at tt, code 12, "
                  "nominal and the worst of 8 mismatch samples", ["frequency_hz"] + names,
                  [list(figures["frequency"])] + [list(figures[name]) for name in names])

    def noise(path):
        densities = next(record for record in records if record.title == "Output noise to 10 MHz").data
        if not densities:
            raise RecordError("no noise record")
        frequency = densities["tt"]["frequency"]
        write_csv(path, f"{generator}, runs noise_tt, noise_slow_cold, noise_fast_hot; differential output "
                  "noise density from .noise in test mode at the searched codes", ["frequency_hz"] +
                  [f"{corner}_nv_per_rthz" for corner in CORNERS],
                  [list(frequency)] + [list(densities[corner]["density_nv"]) for corner in CORNERS])

    data_dir.mkdir(parents=True, exist_ok=True)
    attempt("response.csv", response)
    attempt("edge_by_code.csv", steps)
    attempt("thd_spectrum_slow_cold.csv", spectrum)
    attempt("rejection.csv", rejection)
    attempt("noise_density.csv", noise)
    return written, failures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def run_row(out, run):
    summary = summary_of(out, run.key)
    if summary is None:
        return (run.key, run.bench, run.corner, " ".join(run.at) or "-", run.samples or "-", "not run", "", "", "")
    if "read_from" in summary:
        ngspice = summary.get("ngspice_minutes")
        return (run.key, run.bench, run.corner, "-", "-", f"{summary.get('tree_commit', 'unknown')} (read from "
                f"{summary['read_from']}, written {summary['written']})", "", "",
                "" if ngspice is None else f"{ngspice:.1f} (ngspice's elapsed time)")
    return (run.key, run.bench, run.corner, " ".join(run.at) or "-", run.samples or "-", summary["commit"],
            summary["exit"], f"{summary['minutes']:.1f}", f"{summary['cpu_minutes']:.1f}")


def report(path, config, out, runs, records, written, data_failures, steps_source):
    commit = git_commit()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        "# Records",
        "",
        f"This file is generated by `make records` (scripts/records.py) at commit {commit}, {stamp}, and is not "
        f"edited by hand. Each run is a `signoff sim` of {config} and names the commit that it ran at.",
        f"Every figure is simulated on {SOURCE}. No figure here comes from the model.",
        "",
    ]
    for number, record in enumerate(records, start=1):
        text += [f"## {number}. {record.title}", ""]
        text += record.text or ["Not recorded."]
        if record.failures:
            text += ["", "The record is incomplete or missed its criterion:", ""]
            text += [f"- {failure}" for failure in record.failures]
        cpu = []
        for key in record.runs:
            summary = summary_of(out, key)
            if summary and "cpu_minutes" in summary:
                cpu.append(f"{key} {summary['cpu_minutes']:.1f}")
            elif summary:
                cpu.append(f"{key} read from a sign-off run")
        text += ["", f"Runs: {', '.join(cpu) or 'none'} (CPU minutes, section {len(records) + 2}).", ""]

    number = len(records) + 1
    text += [f"## {number}. Plot data", "",
             "The files below are in doc/data/, each with a first line that names its generator and runs.", ""]
    text += [f"- {name}" for name in written] or ["- none"]
    if data_failures:
        text += ["", "These files were not written:", ""] + [f"- {failure}" for failure in data_failures]
    if steps_source:
        text += ["", f"The steps runs were read from {steps_source} and not run again."]
    text += ["", f"## {number + 1}. Runs", "",
             "The table below gives each run, the commit it ran at, its exit status, and its wall and CPU "
             "minutes (signoff and every ngspice run that it waited for).", ""]
    text += table(["Run", "Bench", "Corner", "Parameters", "Samples", "Commit", "Exit", "Minutes", "CPU minutes"],
                  [run_row(out, run) for run in runs])
    total = sum(summary_of(out, run.key).get("cpu_minutes", 0) for run in runs if summary_of(out, run.key))
    text += ["", f"The runs made here took {total:.1f} CPU minutes in all."]
    failed = [run for run in runs if (summary_of(out, run.key) or {}).get("exit", 0) != 0
              or summary_of(out, run.key) is None]
    text += ["", "Runs that failed or did not run:", ""]
    text += [f"- {run.key}: " + ("not run" if summary_of(out, run.key) is None else
                                 "; ".join(line for line in printed_lines(out, run.key)
                                           if "rror" in line or "ngspice" in line or "time-out" in line
                                           or "not finished" in line) or f"exit {summary_of(out, run.key)['exit']}")
             for run in failed] or ["- none"]
    text += ["", f"## {number + 2}. Printed figures", "", "Each run's output from signoff, as printed.", ""]
    for run in runs:
        summary = summary_of(out, run.key) or {}
        text += [f"### {run.key}", "", "```"]
        if "read_from" not in summary:
            text += [f"$ {summary.get('command', ' '.join(command_of(config, out, run)))}"]
        if "read_from" in summary:
            log = out / run.key / "spec" / run.bench / run.corner / "run.log"
            text += [f"(figures of {summary['read_from']})"]
            text += [line for line in log.read_text(errors="replace").splitlines()
                     if re.match(r"^[A-Za-z_]\w* = \S+$", line)]
        else:
            text += printed_lines(out, run.key) or ["(no output)"]
        text += ["```", ""]
    path.write_text("\n".join(text))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

RECORDS = (record_drift, record_retune, record_thd_edge, record_noise, record_thd_mismatch, record_rejection,
           record_vcm)
TITLES = ("Temperature drift and re-search interval", "Code step under a full-scale tone", "THD near the edge",
          "Output noise to 10 MHz", "THD over the mismatch samples", "Supply and common-mode rejection",
          "Load on vcm")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--data", required=True, help="folder of the plot data")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--steps-from", default="", help="a sign-off run folder whose steps runs are read")
    parser.add_argument("--only", nargs="*", default=None, help="run these keys and write no report")
    parser.add_argument("--fresh", action="store_true", help="run again where a run already has a summary")
    parser.add_argument("--no-run", action="store_true", help="write the report from the runs already made")
    arguments = parser.parse_args()

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    steps_source = ""
    if arguments.steps_from and (Path(arguments.steps_from) / "spec" / "steps").is_dir():
        if take_steps(arguments.steps_from, out):
            steps_source = arguments.steps_from
    steps_read = all((summary_of(out, f"steps_{corner}") or {}).get("read_from") for corner in CORNERS)
    runs = plan()
    chosen = runs
    if arguments.only is not None:
        unknown = set(arguments.only) - {run.key for run in runs}
        if unknown:
            print(f"records: no run named {' '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        chosen = [run for run in runs if run.key in arguments.only]
    todo = [run for run in chosen if arguments.fresh or summary_of(out, run.key) is None]
    if arguments.no_run:
        todo = []
    with concurrent.futures.ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        for run, summary in zip(todo, pool.map(lambda run: execute(arguments.config, out, run), todo)):
            print(f"{run.key}: exit {summary['exit']}, {summary['cpu_minutes']:.1f} CPU minutes")
    if arguments.only is not None:
        return 0

    if steps_read and not steps_source:
        steps_source = json.loads((out / "steps_tt.json").read_text())["read_from"].rsplit("/spec/", 1)[0]
    corners = corners_of(arguments.config)
    records, failures = [], []
    for function, title in zip(RECORDS, TITLES):
        try:
            record = function(out, runs, corners)
        except (RecordError, OSError, KeyError, ValueError) as error:
            record = Record(title, ())
            record.failures.append(f"not recorded: {error}")
        records.append(record)
        failures += [f"{record.title}: {failure}" for failure in record.failures]
    commit = git_commit()
    written, data_failures = plot_data(out, runs, ROOT / arguments.data, commit, records)
    failures += data_failures
    report(ROOT / arguments.report, arguments.config, out, runs, records, written, data_failures, steps_source)
    for run in runs:
        summary = summary_of(out, run.key)
        if summary is None:
            failures.append(f"{run.key}: not run")
        elif summary.get("exit", 0) != 0:
            failures.append(f"{run.key}: exit {summary['exit']}")
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
