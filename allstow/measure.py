"""Waveform and table measurements shared by the benches."""

import math
import re

import numpy as np


class MeasureError(ValueError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    # ngspice repeats a time point at a breakpoint, where a step then crosses at that time
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_between(time, value, start, stop):
    """Time average of a waveform from start to stop, trapezoidal on its own points, the ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the span {start:.4g} to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def frequency(time, value, level, start=0.0):
    """Mean frequency from the rising crossings after start."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s, so no frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start=0.0):
    """High time over period, averaged over whole cycles after start."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges, so no duty cycle")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError("a cycle holds no falling edge, or more than one")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))


# PHASE AND LOCK

def phase_errors(reference_edges, divided_edges):
    """For each divided edge, its time minus the nearest reference edge (positive: divided clock late)."""
    reference = np.asarray(reference_edges, dtype=float)
    divided = np.asarray(divided_edges, dtype=float)
    if reference.size < 2 or divided.size < 1:
        raise MeasureError("too few edges to pair")
    if np.any(np.diff(reference) <= 0):
        raise MeasureError("reference edges must rise strictly")
    nearest = np.clip(np.searchsorted(reference, divided), 1, reference.size - 1)
    before, after = reference[nearest - 1], reference[nearest]
    pick = np.where(divided - before <= after - divided, before, after)
    return divided - pick, pick


def settle_time(times, errors, bound, hold):
    """First time after which |error| stays within bound for the rest of the record, and at least hold samples.

    Returns None where the record ends before that happens.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size == 0:
        raise MeasureError("times and errors must be equal, non-empty arrays")
    outside = np.nonzero(np.abs(errors) > bound)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if times.size - first < hold:
        return None
    return float(times[first])


# RING BANDS

def band_figures(frequencies, bands=8):
    """fmin, fmax (Hz) and the least overlap of adjacent bands (%) from {(band, 'lo'|'hi'): Hz}.

    Band 0 is the fastest. A band's span is its frequency at V_lo minus that at V_hi; the overlap of
    bands k and k+1 is (f at V_lo of band k+1 - f at V_hi of band k) over the narrower span.
    """
    missing = [(band, end) for band in range(bands) for end in ("lo", "hi") if (band, end) not in frequencies]
    if missing:
        raise MeasureError(f"no frequency for {', '.join(f'band {b} at V_{e}' for b, e in missing)}")
    values = {key: float(frequencies[key]) for key in frequencies}
    if any(not np.isfinite(value) or value <= 0 for value in values.values()):
        raise MeasureError("a band frequency is not a positive number")

    spans = []
    for band in range(bands):
        span = values[band, "lo"] - values[band, "hi"]
        if span <= 0:
            raise MeasureError(f"band {band} does not fall in frequency from V_lo to V_hi")
        spans.append(span)
    overlaps = []
    for band in range(bands - 1):
        shared = values[band + 1, "lo"] - values[band, "hi"]
        overlaps.append(100.0 * shared / min(spans[band], spans[band + 1]))
    return {
        "fmin": min(values.values()),
        "fmax": max(values.values()),
        "overlap_pct": min(overlaps),
        "overlaps_pct": overlaps,
    }


def read_band_log(text, bands=8):
    """The lines f_bK_lo = N and f_bK_hi = N of a ring bench log; the last one of a name wins."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*f_b(\d+)_(lo|hi)\s*=\s*(\S+)", text):
        band, end, word = int(match[1]), match[2], match[3]
        if not re.fullmatch(NUMBER, word):
            raise MeasureError(f"f_b{band}_{end} is not a number: {word!r}")
        if band >= bands:
            raise MeasureError(f"band {band} is outside the {bands} bands")
        found[band, end] = float(word)
    if not found:
        raise MeasureError("the log holds no line f_bK_lo or f_bK_hi")
    return found



# SPECTRUM

def bessel(order, x, terms=12):
    """Bessel function of the first kind, from its series (small arguments)."""
    return sum((-1) ** m * (x / 2) ** (2 * m + order) / (math.factorial(m) * math.factorial(m + order))
               for m in range(terms))


def spur_dbc(time, value, level, reference_edges, ratio, periods=32):
    """Reference spur of a locked clock (dBc), from the phase modulation of its rising edges at f_ref.

    The last periods whole reference periods, between two reference edges, must hold exactly
    periods * ratio rising edges. Each edge's phase against an even grid over that span is one
    sample a carrier cycle, and its DFT at periods cycles gives the peak phase deviation at f_ref.
    The sideband at f0 +- f_ref is then J1 over J0 of that deviation, the same on both sides.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    reference = np.asarray(reference_edges, dtype=float)
    if not np.all(np.isfinite(reference)):
        raise MeasureError("a reference edge is not a number")
    if ratio < 2 or periods < 4:
        raise MeasureError("a spur needs a ratio of 2 or more and at least 4 reference periods")
    edges = crossings(time, value, level)
    inside = reference[(reference >= time[0]) & (reference <= time[-1])]
    if inside.size < periods + 1:
        raise MeasureError(f"only {max(inside.size - 1, 0)} whole reference periods in the record, {periods} needed")
    if np.any(np.diff(inside) <= 0):
        raise MeasureError("reference edges must rise strictly")
    start, stop = inside[-1 - periods], inside[-1]
    # half a carrier cycle on, so that an edge in phase with a reference edge is counted once
    count = periods * ratio
    cycle = (stop - start) / count
    edges = edges[(edges >= start - cycle / 2) & (edges < stop - cycle / 2)]
    if edges.size != count:
        raise MeasureError(f"{edges.size} clock edges in {periods} reference periods, not {count}: not locked at {ratio}")

    index = np.arange(count)
    phase = 2 * np.pi * (edges - start - index * cycle) / cycle
    deviation = 2 * abs(np.sum(phase * np.exp(-2j * np.pi * periods * index / count))) / count
    return float(20 * np.log10(max(bessel(1, deviation), 1e-300) / bessel(0, deviation)))
