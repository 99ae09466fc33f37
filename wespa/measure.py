"""Lane measurements: waveforms, eyes and symbol comparison."""

import pathlib

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or capture is missing, garbled or cannot be measured."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written for the given vectors.

    wrdata writes a time column before every vector, so a row holds 2 x len(names) numbers.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasurementError(f"{path}:{number} has {len(fields)} fields, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number} is not numeric") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    return time, {name: table[:, 2 * i + 1] for i, name in enumerate(names)}


def crossings(time, signal, rising=True, level=0.0):
    """Return the interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index] - level, signal[index + 1] - level
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def sample(time, signal, instants):
    """Return the signal linearly interpolated at the given instants."""
    instants = np.asarray(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, signal)


def eye_heights(samples, levels):
    """Return the three vertical eyes: lowest sample of each upper level less highest of the one below."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    if samples.shape != levels.shape:
        raise MeasurementError("samples and levels differ in length")
    heights = []
    for lower in range(3):
        low = samples[levels == lower]
        high = samples[levels == lower + 1]
        if low.size == 0 or high.size == 0:
            raise MeasurementError(f"level {lower} or {lower + 1} was never sent")
        heights.append(high.min() - low.max())
    return np.array(heights)


def eye_widths(time, signal, centres, levels, unit_interval, steps=64):
    """Return each eye's width in UI: the span of phase about the centres with a positive opening.

    centres are the sampling instants of the symbols in levels. The phase is scanned over
    one UI, from -UI/2 to +UI/2 around them, and each eye's width is the contiguous run of
    phases with a positive opening that contains its widest point.
    """
    offsets = (np.arange(steps) / steps - 0.5) * unit_interval
    openings = np.array([eye_heights(sample(time, signal, np.asarray(centres) + offset), levels)
                         for offset in offsets])
    widths = []
    for eye in range(3):
        positive = openings[:, eye] > 0
        if not positive.any():
            widths.append(0.0)
            continue
        best = int(np.argmax(openings[:, eye]))
        start = best
        while start > 0 and positive[start - 1]:
            start -= 1
        end = best
        while end < steps - 1 and positive[end + 1]:
            end += 1
        widths.append((end - start + 1) / steps)
    return np.array(widths)


def align(received, sent):
    """Return the offset of received within the periodic sent sequence, by correlation.

    Both are level indices; the offset is the one with the most equal symbols.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.size == 0:
        raise MeasurementError("no symbols were received")
    period = sent.size
    best_offset, best_matches = 0, -1
    for offset in range(period):
        expected = np.take(sent, np.arange(offset, offset + received.size), mode="wrap")
        matches = int(np.count_nonzero(expected == received))
        if matches > best_matches:
            best_offset, best_matches = offset, matches
    return best_offset, best_matches
