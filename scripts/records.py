#!/usr/bin/env python3
# ==============================================================================
# records.py  Datasheet records: runs, figures and doc/records.md
# ==============================================================================

import argparse
import concurrent.futures
import datetime
import json
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))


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


# codes that the search found at the three corners in the sign-off run
SEARCHED_CODES = {"tt": 12, "slow_cold": 1, "fast_hot": 28}
CORNERS = tuple(SEARCHED_CODES)
VCM_LOADS_OHM = ("1e15", "30meg", "10meg", "3meg", "1meg", "300k")
VCM_LOADS_F = ("0", "10p", "30p", "60p", "100p")
MISMATCH_SAMPLES = 8


def plan():
    runs = [Run("retune_tt", "retune", "tt")]
    runs += [Run(f"response_{corner}", "response", corner, (f"code={code}",))
             for corner, code in SEARCHED_CODES.items()]
    runs += [Run(f"drift_{corner}", "response", corner, (f"code={SEARCHED_CODES['tt']}",))
             for corner in ("tt_cold", "tt_hot")]
    runs += [Run(f"noise_{corner}", "noise_wide", corner, (f"code={code}",))
             for corner, code in SEARCHED_CODES.items()]
    runs.append(Run("thd_edge_slow_cold", "thd_edge", "slow_cold", ("tone=95e3",)))
    runs.append(Run("thd_slow_cold", "thd", "slow_cold"))
    runs.append(Run("thd_mismatch", "thd", "tt", samples=MISMATCH_SAMPLES))
    runs.append(Run("rejection_tt", "rejection", "tt", (f"code={SEARCHED_CODES['tt']}",)))
    runs.append(Run("rejection_mismatch", "rejection", "tt", (f"code={SEARCHED_CODES['tt']}",),
                    samples=MISMATCH_SAMPLES))
    for corner in ("tt", "slow_cold"):
        code = f"code={SEARCHED_CODES[corner]}"
        runs.append(Run(f"vcm_load_{corner}", "response", corner, (code, "vcm_load_ohm=" + ",".join(VCM_LOADS_OHM))))
        runs.append(Run(f"vcm_start_{corner}", "vcm_start", corner, (code, "vcm_load_f=" + ",".join(VCM_LOADS_F))))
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


def summary_of(out, run):
    path = out / f"{run.key}.json"
    return json.loads(path.read_text()) if path.exists() else None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", nargs="*", default=None, help="run these keys and write no report")
    parser.add_argument("--fresh", action="store_true", help="rerun runs that already have a summary")
    arguments = parser.parse_args()

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    runs = plan()
    if arguments.only is not None:
        unknown = set(arguments.only) - {run.key for run in runs}
        if unknown:
            print(f"records: no run named {' '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        runs = [run for run in runs if run.key in arguments.only]
    todo = [run for run in runs if arguments.fresh or summary_of(out, run) is None]
    with concurrent.futures.ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        for run, summary in zip(todo, pool.map(lambda run: execute(arguments.config, out, run), todo)):
            print(f"{run.key}: exit {summary['exit']}, {summary['cpu_minutes']:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
