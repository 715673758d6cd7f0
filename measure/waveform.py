# Waveform files

import math

import numpy as np


class WaveformError(Exception):
    """A waveform file that can't be measured."""


def load(path, names, least_rows=100):
    """Read a wrdata file with a header and one time column; return time and {name: samples}."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: can't read the waveform file ({error.strerror})") from None
    if not header or header[0].lower() != "time":
        raise WaveformError(f"{path}: no header line starting with 'time'")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path}: a row has not {len(header)} columns")
    try:
        table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError:
        raise WaveformError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    if len(rows) < least_rows:
        raise WaveformError(f"{path}: only {len(rows)} samples, at least {least_rows} needed")
    time = table[:, 0]
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise WaveformError(f"{path}: time is not uniformly sampled (steps from {steps.min():.4g} to {steps.max():.4g} s)")
    return time, {name: table[:, header.index(name)] for name in names}


def window(time, start, length):
    """Index slice of whole samples covering [start, start + length)."""
    step = time[1] - time[0]
    count = int(round(length / step))
    if abs(count * step - length) > 1e-3 * step:
        raise WaveformError(f"a window of {length:.6g} s is not a whole number of {step:.6g} s samples")
    first = int(round((start - time[0]) / step))
    if first < 0 or first + count > len(time):
        raise WaveformError(f"the window {start:.6g} to {start + length:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return slice(first, first + count)


def phasor(time, samples, frequency, start, length):
    """Complex amplitude of one tone by a single-bin DFT over [start, start + length)."""
    periods = frequency * length
    if frequency and abs(periods - round(periods)) > 1e-6:
        raise WaveformError(f"{frequency:.6g} Hz does not fit a whole number of periods in {length:.6g} s")
    chosen = window(time, start, length)
    moments, values = time[chosen], samples[chosen]
    turn = np.exp(-2j * math.pi * frequency * moments)
    return (1 if frequency == 0 else 2) * complex(np.mean(values * turn))


def tapered_phasor(time, samples, frequency, start, length):
    """Complex amplitude of one tone by a Hann-weighted DFT over [start, start + length).

    Use it where a decaying component near another bin must not leak in. Tones one grid bin
    away leak in at half their amplitude, so the bins next to the measured one must be empty.
    """
    periods = frequency * length
    if abs(periods - round(periods)) > 1e-6:
        raise WaveformError(f"{frequency:.6g} Hz does not fit a whole number of periods in {length:.6g} s")
    chosen = window(time, start, length)
    moments, values = time[chosen], samples[chosen]
    weight = 0.5 * (1 - np.cos(2 * math.pi * (moments - start) / length))
    turn = np.exp(-2j * math.pi * frequency * moments)
    return 2 * complex(np.sum(values * weight * turn) / np.sum(weight))


def mean(time, samples, start, length):
    return float(np.mean(samples[window(time, start, length)]))
