#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py  Logic bench of posy_search in Icarus and Verilator
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ("model/posy_ladder_model.sv", "model/posy_wave_model.sv", "model/posy_master_model.sv",
         "model/posy_comparator_model.sv", "rtl/posy_search.sv")
BENCH = "model/posy_logic_bench.sv"
RESET = "model/posy_logic_reset.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.params"
COMPILE_MINUTES = 5
RUN_MINUTES = 5


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def parameter_copy(source, directory):
    """The model's parameters without the header, which the model cannot read."""
    lines = Path(source).read_text().splitlines()
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body or any(len(line.split()) != 3 for line in body):
        raise BenchError(f"{source}: every line but the header must be 'name index value'")
    copy = Path(directory) / "logic.params"
    copy.write_text("\n".join(body) + "\n")
    return copy


# ------------------------------------------------------------------------------
# Printed counts
# ------------------------------------------------------------------------------

def counts(output, names, run):
    """Counts printed as 'name = N', each exactly once, as whole numbers."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (.*?)\s*$", output)
        if len(values) != 1:
            raise BenchError(f"{run}: {name} printed {len(values)} times")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{run}: {name} = {values[0]} is no count")
        found[name] = int(values[0])
    return found


def bench_counts(output, run):
    """failures and checks of the bench, with one FAIL line for each failure."""
    found = counts(output, ("checks", "failures"), run)
    reported = len(re.findall(r"(?m)^FAIL ", output))
    if reported != found["failures"]:
        raise BenchError(f"{run}: {reported} FAIL lines against failures = {found['failures']}")
    if found["checks"] == 0:
        raise BenchError(f"{run}: no check ran")
    return found


# ------------------------------------------------------------------------------
# Simulator runs
# ------------------------------------------------------------------------------

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, directory, name, minutes):
    """One tool run, logged to NAME.log; a non-zero exit stops the bench."""
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError(f"{name}: {command[0]} is not installed") from None
    output = result.stdout + result.stderr
    (Path(directory) / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name} ended with exit code {result.returncode}, see {name}.log")
    return result.stdout


def icarus(top, sources, directory, parameters):
    binary = Path(directory) / f"{top}.vvp"
    run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", top, "-o", str(binary)]
        + [str(ROOT / source) for source in sources], directory, f"{top}_icarus_compile", COMPILE_MINUTES)
    output = run(["vvp", "-n", str(binary), f"+params={parameters}"], directory, f"{top}_icarus", RUN_MINUTES)
    if re.search(r"FATAL|ERROR", output):
        raise BenchError(f"{top} in Icarus reported an error, see {top}_icarus.log")
    return output


def verilator(top, sources, directory, parameters):
    build = Path(directory) / f"{top}_verilator"
    run(["verilator", "--binary", "--timing", "--build-jobs", "1",
         "-I" + str(ROOT / "model"), "--top-module", top, "--Mdir", str(build), "-o", top]
        + [str(ROOT / source) for source in sources], directory, f"{top}_verilator_compile", COMPILE_MINUTES)
    return run([str(build / top), f"+params={parameters}"], directory, f"{top}_verilator", RUN_MINUTES)


# ------------------------------------------------------------------------------
# Command bench: logic
# ------------------------------------------------------------------------------

def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    parameters = parameter_copy(PARAMETERS, directory)

    icarus_counts = bench_counts(icarus("posy_logic_bench", (BENCH, *MODEL), directory, parameters), "Icarus")
    verilator_counts = bench_counts(verilator("posy_logic_bench", (BENCH, *MODEL), directory, parameters),
                                    "Verilator")
    if icarus_counts["checks"] != verilator_counts["checks"]:
        raise BenchError(f"Icarus made {icarus_counts['checks']} checks and Verilator "
                         f"{verilator_counts['checks']}")
    reset = counts(icarus("posy_logic_reset", (RESET, *MODEL), directory, parameters),
                   ("reset_samples", "unknown_outputs"), "Icarus reset test")
    if reset["reset_samples"] == 0:
        raise BenchError("Icarus reset test: no sample taken")

    print(f"failures = {icarus_counts['failures'] + verilator_counts['failures']}")
    print(f"failures_icarus = {icarus_counts['failures']}")
    print(f"failures_verilator = {verilator_counts['failures']}")
    print(f"checks = {icarus_counts['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_samples = {reset['reset_samples']}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
