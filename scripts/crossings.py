#!/usr/bin/env python3
# ==============================================================================
# crossings.py  Block benches at the crossings of the corners
# ==============================================================================

import argparse
import concurrent.futures
import datetime
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CROSSINGS = {
    "slow_cold": "ss, 1.08 V, 0 C, rhigh and cap_cmim wcs",
    "fast_hot_low": "ff, 1.08 V, 70 C, rhigh and cap_cmim bcs",
    "fast_cold_slow_passives": "ff, 1.20 V, 0 C, rhigh and cap_cmim wcs",
    "slow_hot_fast_passives": "ss, 1.20 V, 70 C, rhigh and cap_cmim bcs",
    "rounding": "tt, 1.20 V, 27 C, rhigh bcs, cap_cmim wcs",
    "typical_cold_low": "tt, 1.08 V, 0 C",
    "typical_cold_high": "tt, 1.32 V, 0 C",
    "typical_hot_low": "tt, 1.08 V, 70 C",
    "typical_hot_high": "tt, 1.32 V, 70 C",
    "slow_cold_high": "ss, 1.32 V, 0 C, rhigh and cap_cmim wcs",
    "slow_hot_low": "ss, 1.08 V, 70 C, rhigh and cap_cmim wcs",
    "slow_hot_high": "ss, 1.32 V, 70 C, rhigh and cap_cmim wcs",
    "fast_cold_low": "ff, 1.08 V, 0 C, rhigh and cap_cmim bcs",
    "fast_cold_high": "ff, 1.32 V, 0 C, rhigh and cap_cmim bcs",
    "fast_hot": "ff, 1.32 V, 70 C, rhigh and cap_cmim bcs",
}
BLOCK_CROSSINGS = ("slow_cold", "fast_hot_low", "fast_cold_slow_passives", "slow_hot_fast_passives")
BLOCK_BENCHES = ("ota", "bank", "wave", "comparator", "mux", "master", "master_loop", "startup", "model")
EDGE_TARGET_KHZ = 116.7
EDGE_WINDOW_PCT = 4.0
CODE_RANGE = (1, 30)
EDGE_BENCHES = ("search_noise", "tune")
NOISE_LIMIT_UVRMS = 120.0
TONE_FIGURES = ("residue_db", "headroom_top_mv", "headroom_bottom_mv", "recover_us", "final_error_mv")


def rows_of(config):
    """Rows of a configuration and of the files it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = {}
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows.update(rows_of(path))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def misses(lines, rows):
    """Missed rows of a run, each with the corners or goal that bound it."""
    found = []
    for line in lines:
        if not line.startswith("row ") or ", missed" not in line:
            continue
        name = line[4:].split(",", 1)[0]
        row = rows.get(name, {})
        if row.get("stretch"):
            found.append(f"{name} (stretch goal)")
        elif "corners" in row:
            found.append(f"{name} (held at {', '.join(row['corners'])} only: {row.get('reason', 'no reason given')})")
        else:
            found.append(f"{name} (binding)")
    return found


def echoed(out, name, bench, keys):
    """Figures echoed by a run, read from its ngspice log."""
    figures = {}
    # a deck bench logs to run.log, a command bench to command.log
    logs = [*(out / name).glob(f"spec/{bench}/*/run.log"), *(out / name).glob(f"spec/{bench}/*/command.log")]
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            key, _, value = line.partition(" = ")
            if key.strip() in keys:
                figures[key.strip()] = value.strip()
    return figures


def searched_edge(out, name, bench):
    """Code, edge and its error from the target, or None where either is missing."""
    figures = echoed(out, name, bench, ("code", "f3db_khz"))
    if "code" not in figures or "f3db_khz" not in figures:
        return None
    khz = float(figures["f3db_khz"])
    return int(float(figures["code"])), khz, 100 * (khz / EDGE_TARGET_KHZ - 1)


def edge_ok(edge):
    found, khz, error = edge
    return abs(error) <= EDGE_WINDOW_PCT and CODE_RANGE[0] <= found <= CODE_RANGE[1]


def run_name(command):
    return Path(command.split("--out ")[1].split()[0]).name


def tone_figures(out, name):
    return echoed(out, name, "tone_oob", TONE_FIGURES)


def searched_noise(out, name):
    """Output noise of a search_noise run, or None where it is missing."""
    figures = echoed(out, name, "search_noise", ("noise_uvrms",))
    return float(figures["noise_uvrms"]) if "noise_uvrms" in figures else None


def plan(oob_code):
    runs = [(bench, corner, ()) for corner in BLOCK_CROSSINGS for bench in BLOCK_BENCHES]
    runs += [("search_noise", corner, ()) for corner in CROSSINGS]
    runs.append(("tune", "rounding", ()))
    for tone in ("1meg", "3meg"):
        runs.append(("tone_oob", "slow_cold", (f"code={oob_code}", f"tone={tone}")))
    return runs


def run_one(config, out, bench, corner, at):
    name = "_".join([bench, corner] + [item.replace("=", "_") for item in at])
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(out / name), "-j", "1"]
    for item in at:
        command += ["--at", item]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.time() - start) / 60
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    return bench, corner, at, result.returncode, minutes, lines, " ".join(command)


def verdicts(lines):
    """Counts of signoff's own row lines, by the word after the row name."""
    counts = {"met": 0, "missed": 0, "not measured": 0}
    for line in lines:
        if line.startswith("row "):
            state = line.split(",", 1)[1].strip() if "," in line else ""
            for word in counts:
                if state.startswith(word):
                    counts[word] += 1
    return counts


def report(results, path, config, out):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        "# Crossings",
        "",
        "This file is generated by `make crossings` (scripts/crossings.py) and is not edited by hand.",
        f"It records the run of commit {commit}{' with uncommitted changes' if dirty else ''}, "
        f"made {stamp} with `signoff sim {config}`.",
        "Every figure below is simulated on transistors with the kit's models. posy_wave_series is its "
        "extracted layout wherever a bench holds it (wave, search, tune, model); every other block is its schematic.",
        "",
        "## 1. Crossings",
        "",
        "The crossings combine the specification's ranges as the three locked corners do not.",
        "",
        "| Corner | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    text += [f"| {name} | {words} |" for name, words in CROSSINGS.items()]
    text += ["", "## 2. Runs", "",
             "The table below gives each run, its exit status and the rows that signoff judged in it.",
             "", "| Bench | Corner | Parameters | Exit | Minutes | Rows met | Rows missed | Rows not measured |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, corner, at, code, minutes, lines, _ in results:
        counts = verdicts(lines)
        text.append(f"| {bench} | {corner} | {' '.join(at) or '-'} | {code} | {minutes:.1f} | "
                    f"{counts['met']} | {counts['missed']} | {counts['not measured']} |")
    rows = rows_of(config)
    text += ["", "Each missed row is listed below with the corners or goal that bound it. A binding row "
             "missed at a crossing is a failure of the design there.", ""]
    missed_any = False
    for bench, corner, at, code, minutes, lines, _ in results:
        for item in misses(lines, rows):
            text.append(f"- {bench} at {corner}: {item}")
            missed_any = True
        if code != 0 and not misses(lines, rows):
            text.append(f"- {bench} at {corner}: the run did not end cleanly (exit {code}), see section 6")
            missed_any = True
    if not missed_any:
        text.append("- none")
    text += ["", "## 3. Searched edge", "",
             f"The search_noise bench runs the tuning path's search, then the filter's ac and noise at the "
             f"found code at every crossing, and the whole tune run repeats the rounding case. Each must put the edge within "
             f"{EDGE_WINDOW_PCT:g} % of {EDGE_TARGET_KHZ:g} kHz, on a code between 1 and 30.", "",
             "| Bench | Corner | Code | Edge (kHz) | Error (%) | Verdict |", "|---|---|---|---|---|---|"]
    for bench, corner, at, code, minutes, lines, command in results:
        if bench not in EDGE_BENCHES:
            continue
        edge = searched_edge(out, run_name(command), bench)
        if edge is None:
            text.append(f"| {bench} | {corner} | not measured | not measured | | failed |")
            continue
        found, khz, error = edge
        verdict = "within" if edge_ok(edge) else "outside"
        text.append(f"| {bench} | {corner} | {found} | {khz:.2f} | {error:+.2f} | {verdict} |")
    text += ["", "## 4. Output noise", "",
             f"The differential output noise from .noise, 100 Hz to 200 kHz, at the code that the search found, "
             f"held to {NOISE_LIMIT_UVRMS:g} uVrms at every crossing by the row noise_searched.", "",
             "| Corner | Code | Noise (uVrms) | Verdict |", "|---|---|---|---|"]
    for bench, corner, at, code, minutes, lines, command in results:
        if bench != "search_noise":
            continue
        edge = searched_edge(out, run_name(command), bench)
        noise = searched_noise(out, run_name(command))
        if edge is None or noise is None:
            text.append(f"| {corner} | not measured | not measured | failed |")
            continue
        verdict = "met" if noise <= NOISE_LIMIT_UVRMS else "missed"
        text.append(f"| {corner} | {edge[0]} | {noise:.2f} | {verdict} |")
    text += ["", "## 5. Out-of-band tone", "",
             "A 0.8 Vpp differential tone at the input from 5 us to 35 us, at the code forced in the run. "
             "The residue is the output's amplitude at the tone against the input's. The headroom is the "
             "least distance of any wave node to a rail during the burst, and the recovery is the time after "
             "the burst until the output stays within 2 mV of its level before it.", "",
             "| Tone | Corner | Code | Residue (dB) | Headroom top (mV) | Headroom bottom (mV) | "
             "Recovery (us) | Error at 60 us (mV) |", "|---|---|---|---|---|---|---|---|"]
    for bench, corner, at, code, minutes, lines, command in results:
        if bench != "tone_oob":
            continue
        figures = tone_figures(out, run_name(command))
        values = [figures.get(key, "not measured") for key in TONE_FIGURES]
        settings = dict(item.split("=") for item in at)
        text.append(f"| {settings.get('tone', '-')} | {corner} | {settings.get('code', '-')} | "
                    + " | ".join(values) + " |")
    text += ["", "## 6. Printed figures", "",
             "Each run's output from signoff, as printed.", ""]
    for bench, corner, at, code, minutes, lines, command in results:
        text += [f"### {bench} at {corner} {' '.join(at)}".rstrip(), "", "```", f"$ {command}"]
        text += lines
        text += ["```", ""]
    path.write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--oob-code", type=int, required=True, help="forced code of the out-of-band runs")
    arguments = parser.parse_args()

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    runs = plan(arguments.oob_code)
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(run_one, arguments.config, out, *run) for run in runs]
        results = [future.result() for future in futures]
    report(results, ROOT / arguments.report, arguments.config, out)

    failed = [f"{bench} at {corner}" for bench, corner, _, code, _, _, _ in results if code != 0]
    for bench, corner, at, code, minutes, lines, command in results:
        name = run_name(command)
        if bench == "tone_oob" and len(tone_figures(out, name)) != len(TONE_FIGURES):
            failed.append(f"{bench} at {corner} {' '.join(at)} (figures missing)")
        if bench in EDGE_BENCHES:
            edge = searched_edge(out, name, bench)
            if edge is None or not edge_ok(edge):
                failed.append(f"{bench} at {corner} (code or edge missing, or outside its window)")
        if bench == "search_noise":
            noise = searched_noise(out, name)
            if noise is None or noise > NOISE_LIMIT_UVRMS:
                failed.append(f"{bench} at {corner} (noise missing or over {NOISE_LIMIT_UVRMS:g} uVrms)")
    for bench, corner, at, code, minutes, lines, _ in results:
        print(f"{bench} {corner} {' '.join(at)}: exit {code}, {minutes:.1f} min, {verdicts(lines)}")
    if failed:
        print("runs that did not end cleanly: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
