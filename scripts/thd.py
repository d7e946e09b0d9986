#!/usr/bin/env python3
# ==============================================================================
# thd.py  Total harmonic distortion from a transient record
# ==============================================================================

import argparse
import os
import sys

import numpy as np


class RecordError(ValueError):
    pass


def read_record(path):
    """Time and value columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from error
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise RecordError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], data[:, 1]


def spectrum_of_record(time, value, frequency, periods):
    """Magnitude spectrum of the last whole periods of a uniformly sampled record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not np.all(np.isfinite(value)):
        raise RecordError("time and value differ in length or hold a non-number")

    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise RecordError("samples are not uniform in time")

    # A window that is no whole number of periods spreads the fundamental over
    # every bin and reads as distortion, so such a grid is refused.
    exact = periods / (frequency * step.mean())
    samples = int(round(exact))
    if abs(exact - samples) > 1e-3:
        raise RecordError(f"{periods} periods span {exact:.4f} samples, not a whole number")
    if samples > len(value):
        raise RecordError(f"{samples} samples needed, {len(value)} recorded")

    window = value[-samples:] - value[-samples:].mean()
    return np.abs(np.fft.rfft(window)), samples


def fundamental_vpp(time, value, frequency, periods):
    """Peak-to-peak amplitude of the fundamental."""
    spectrum, samples = spectrum_of_record(time, value, frequency, periods)
    return 4 * spectrum[periods] / samples


def thd_db(time, value, frequency, periods, harmonics=9):
    """THD of the last whole periods of a uniformly sampled record."""
    spectrum, samples = spectrum_of_record(time, value, frequency, periods)
    if samples < 4 * harmonics * periods:
        raise RecordError(f"{samples} samples hold too few points a period for {harmonics} harmonics")

    # whole periods only, so every harmonic falls on a bin and no window is needed
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise RecordError("no fundamental")

    bins = [periods * order for order in range(2, harmonics + 1) if periods * order < len(spectrum)]
    distortion = np.sqrt(np.sum(spectrum[bins] ** 2))
    return 20 * np.log10(max(distortion, 1e-30) / fundamental)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--harmonics", type=int, default=9)
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        time, value = read_record(path)
        result = thd_db(time, value, arguments.frequency, arguments.periods, arguments.harmonics)
        amplitude = fundamental_vpp(time, value, arguments.frequency, arguments.periods)
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {result:.2f}")
    print(f"fundamental_vpp = {amplitude:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
