#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Plots of the datasheet from recorded runs
# ==============================================================================
# python3 scripts/datasheet_plots.py --data doc/data --out doc/plots

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

EDGE_HZ = 116.7e3
RIPPLE_DB = 0.5
ORDER = 3
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


class PlotError(Exception):
    pass


def table(path):
    """Rows of a CSV file whose comment lines start with #."""
    if not path.exists():
        raise PlotError(f"no file {path}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def column(rows, name, path):
    try:
        return np.array([float(row[name]) for row in rows])
    except (KeyError, ValueError):
        raise PlotError(f"{path} has no numeric column {name}")


def chebyshev(frequency):
    """Magnitude of the 0.5 dB Chebyshev lowpass with its -3 dB point at EDGE_HZ."""
    epsilon = np.sqrt(10 ** (RIPPLE_DB / 10) - 1)
    spread = np.arcsinh(1 / epsilon) / ORDER
    angles = np.pi * (2 * np.arange(1, ORDER + 1) - 1) / (2 * ORDER)
    poles = -np.sinh(spread) * np.sin(angles) + 1j * np.cosh(spread) * np.cos(angles)

    def magnitude(omega):
        s = 1j * np.asarray(omega)[..., None]
        return np.abs(np.prod(-poles) / np.prod(s - poles, axis=-1))

    # -3 dB point of the prototype, whose ripple edge is 1 rad/s
    trial = np.linspace(1.0, 1.5, 50001)
    edge = trial[np.argmin(np.abs(20 * np.log10(magnitude(trial)) + 3.0103))]
    return magnitude(frequency / EDGE_HZ * edge)


def corner_column(rows, corner, path):
    """The column of a corner, named as {corner}_code{N}_db."""
    names = [name for name in rows[0] if name.startswith(f"{corner}_code") and name.endswith("_db")]
    if len(names) != 1:
        raise PlotError(f"{path} has {len(names)} columns for {corner}")
    return names[0], column(rows, names[0], path)


def ac_plot(data, out):
    path = data / "response.csv"
    rows = table(path)
    frequency = column(rows, "frequency_hz", path)
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        name, gain = corner_column(rows, corner, path)
        code = name.split("_code")[1].split("_")[0]
        axis.semilogx(frequency, gain, color=COLOURS[corner], label=f"{corner}, code {code}")
    reference = corner_column(rows, "tt", path)[1][0]
    axis.semilogx(frequency, reference + 20 * np.log10(chebyshev(frequency)), "k--", label="ideal, 116.7 kHz")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(reference - 80, reference + 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "ac_corners.png", dpi=100)


def code_plot(data, out):
    path = data / "edge_by_code.csv"
    rows = table(path)
    code = column(rows, "code", path)
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in CORNERS:
        axis.plot(code, column(rows, f"{corner}_khz", path), "o-", color=COLOURS[corner], label=corner, markersize=3)
    axis.axhspan(EDGE_HZ * 0.96e-3, EDGE_HZ * 1.04e-3, color="0.85", label="116.7 kHz +- 4 %")
    axis.set_xlabel("forced code")
    axis.set_ylabel("-3 dB frequency (kHz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out / "f3db_code.png", dpi=100)


def thd_plot(data, out):
    path = data / "thd_spectrum_slow_cold.csv"
    rows = table(path)
    frequency = column(rows, "frequency_hz", path)
    level = column(rows, "dbc", path)
    figure, axis = plt.subplots(figsize=(7, 4))
    # one bin every 5 kHz, so each bin is drawn as a line from the floor
    floor = -160
    shown = frequency <= 100e3
    axis.vlines(frequency[shown] * 1e-3, floor, np.maximum(level[shown], floor), color="tab:green", linewidth=3)
    axis.set_xlim(0, 100)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("output (dB to the fundamental)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "thd_spectrum.png", dpi=100)


def searched_plot(data, out):
    path = data / "values.csv"
    rows = table(path)
    found = {}
    for row in rows:
        if row["row"] in ("code_margin", "code_margin_mismatch", "f3db_tuned", "f3db_tuned_mismatch"):
            kind = "code" if row["row"].startswith("code") else "edge"
            found.setdefault(row["where"], {})[kind] = float(row["value"])
    places = [where for where in found if "code" in found[where] and "edge" in found[where]]
    if len(places) < 3:
        raise PlotError(f"{path} holds codes and edges of {len(places)} corners and samples")
    places.sort(key=lambda where: (where not in CORNERS, CORNERS.index(where) if where in CORNERS else 0, where))
    labels = [where.replace("tt sample ", "s") for where in places]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.bar(labels, [found[where]["code"] for where in places], color="tab:blue")
    upper.set_ylabel("searched code")
    upper.set_ylim(0, 31)
    lower.plot(labels, [found[where]["edge"] for where in places], "o", color="tab:blue")
    lower.axhspan(EDGE_HZ * 0.96e-3, EDGE_HZ * 1.04e-3, color="0.85")
    lower.set_ylabel("-3 dB frequency (kHz)")
    lower.set_xlabel("corner or mismatch sample at tt")
    lower.tick_params(axis="x", labelrotation=30)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "searched_codes.png", dpi=100)


def rejection_plot(data, out):
    path = data / "rejection.csv"
    rows = table(path)
    frequency = column(rows, "frequency_hz", path)
    figure, axis = plt.subplots(figsize=(7, 4))
    traces = (("supply_differential_db", "supply to differential, nominal", "tab:blue", "-"),
              ("supply_differential_worst_db", "supply to differential, worst sample", "tab:blue", "--"),
              ("supply_common_db", "supply to output common mode", "tab:purple", "-"),
              ("common_differential_db", "input common mode to differential, nominal", "tab:red", "-"),
              ("common_differential_worst_db", "input common mode to differential, worst sample", "tab:red", "--"),
              ("differential_db", "differential gain", "k", "-"))
    for name, label, colour, style in traces:
        axis.semilogx(frequency, column(rows, name, path), linestyle=style, color=colour, label=label)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-140, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain to the output (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "rejection.png", dpi=100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    data, out = Path(arguments.data), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (searched_plot, ac_plot, code_plot, thd_plot, rejection_plot):
            plot(data, out)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
