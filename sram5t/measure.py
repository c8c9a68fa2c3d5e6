"""Waveform measurements."""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that found no answer."""


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of the same length")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")
    return time, value


def crossings(time, value, level, edge):
    """All times at which value crosses level in the given direction (rise, fall or either)."""
    time, value = _arrays(time, value)
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"edge must be rise, fall or either, not {edge!r}")
    before = value[:-1]
    after = value[1:]
    rising = (before < level) & (after >= level)
    falling = (before > level) & (after <= level)
    if edge == "rise":
        mask = rising
    elif edge == "fall":
        mask = falling
    else:
        mask = rising | falling
    index = np.nonzero(mask)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing(time, value, level, edge, after=None, occurrence=1):
    """Time of the given occurrence of a crossing of level, counted from time after."""
    if occurrence < 1:
        raise MeasureError("occurrence counts from 1")
    found = crossings(time, value, level, edge)
    if after is not None:
        found = found[found >= after]
    if len(found) < occurrence:
        where = "" if after is None else f" after {after:g} s"
        raise MeasureError(f"no {edge} crossing number {occurrence} of {level:g}{where}")
    return float(found[occurrence - 1])


def value_at(time, value, t):
    """Value at time t, interpolated linearly."""
    time, value = _arrays(time, value)
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"time {t:g} s is outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(t, time, value))


def _window(time, value, start, stop):
    time, value = _arrays(time, value)
    if not start < stop:
        raise MeasureError("window start must come before its stop")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(
        ([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return window_time, window_value


def peak(time, value, start, stop):
    """Highest value between start and stop."""
    return float(np.max(_window(time, value, start, stop)[1]))


def trough(time, value, start, stop):
    """Lowest value between start and stop."""
    return float(np.min(_window(time, value, start, stop)[1]))


def logic_level(value, vdd):
    """0 at or below 30% of vdd, 1 at or above 70%, None in between."""
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    if math.isnan(value):
        return None
    if value <= 0.3 * vdd:
        return 0
    if value >= 0.7 * vdd:
        return 1
    return None


def read_errors(time, dout, vdd, expected):
    """Count wrong or undecided bits, sampling dout[i] (bit i) at each (strobe time, word)."""
    width = len(dout)
    if width == 0:
        raise MeasureError("no dout bits given")
    errors = 0
    for strobe, word in expected:
        if not 0 <= word < 2 ** width:
            raise MeasureError(f"expected word {word:#x} does not fit {width} bits")
        for bit, wave in enumerate(dout):
            level = logic_level(value_at(time, wave, strobe), vdd)
            if level != (word >> bit) & 1:
                errors += 1
    return errors


def access_time(time, clk, dout, vdd, previous, expected, after=None):
    """Clock to output delay of the read started by the first rising clk edge after time after.

    Every bit that differs between the words previous and expected must cross vdd/2 in its
    own direction before the next rising clk edge. The delay runs from the clk edge to the
    latest of those crossings.
    """
    half = vdd / 2
    start = crossing(time, clk, half, "rise", after=after)
    following = crossings(time, clk, half, "rise")
    following = following[following > start]
    limit = following[0] if len(following) else math.inf

    toggles = previous ^ expected
    if toggles == 0:
        raise MeasureError("no bit toggles, so there is no edge to time")
    if toggles >> len(dout):
        raise MeasureError("expected toggles on more bits than dout has")
    latest = start
    for bit, wave in enumerate(dout):
        if not (toggles >> bit) & 1:
            continue
        edge = "rise" if (expected >> bit) & 1 else "fall"
        try:
            t = crossing(time, wave, half, edge, after=start)
        except MeasureError:
            t = math.inf
        if t >= limit:
            raise MeasureError(f"dout{bit} does not {edge} in the cycle from {start:g} s")
        latest = max(latest, t)
    return latest - start


def energy(time, current, vdd, start, stop):
    """Energy that a supply source delivers between start and stop.

    ngspice gives a supply source a negative current while it delivers, so the integral is
    negated to return delivered energy as a positive number.
    """
    window_time, window_current = _window(time, current, start, stop)
    charge = float(np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time)))
    return -vdd * charge


def worst(values, sense):
    """The largest value for sense max, the smallest for sense min."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("no values to choose from")
    if any(math.isnan(v) for v in values):
        raise MeasureError("a value is NaN")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"sense must be max or min, not {sense!r}")


def mean_sigma(samples):
    """Mean and sample standard deviation."""
    samples = np.asarray([float(s) for s in samples])
    if len(samples) < 2:
        raise MeasureError("a standard deviation needs at least two samples")
    if np.any(np.isnan(samples)):
        raise MeasureError("a sample is NaN")
    return float(np.mean(samples)), float(np.std(samples, ddof=1))


def sense_margins(time, sae, vref, bitlines, vdd, word, after, before):
    """Margins of the bitlines against vref when sae first rises through vdd/2 between after and before.

    vref is one reference waveform for every bitline, or a list with one for each. Returns
    (read-0 margin, read-1 margin): the smallest reference less its bitline over the bits of word
    that are 0, and the smallest bitline less its reference over the bits that are 1. A margin
    is None when no bit of word has that value.
    """
    width = len(bitlines)
    if width == 0:
        raise MeasureError("no bitlines given")
    if not 0 <= word < 2 ** width:
        raise MeasureError(f"word {word:#x} does not fit {width} bits")
    references = list(vref) if isinstance(vref, (list, tuple)) else [vref] * width
    if len(references) != width:
        raise MeasureError(f"{len(references)} references for {width} bitlines")
    moment = crossing(time, sae, vdd / 2, "rise", after=after)
    if moment >= before:
        raise MeasureError(f"sae does not rise between {after:g} and {before:g} s")
    splits = [value_at(time, line, moment) - value_at(time, reference, moment)
              for line, reference in zip(bitlines, references)]
    zeros = [-split for bit, split in enumerate(splits) if not (word >> bit) & 1]
    ones = [split for bit, split in enumerate(splits) if (word >> bit) & 1]
    return (min(zeros) if zeros else None), (min(ones) if ones else None)


def rail_after_release(time, rail, switch, vdd, start, stop, delay):
    """Lowest rail level between start and stop, and the rail level delay after switch falls through vdd/2.

    The fall is the first one after start, and it must come before stop.
    """
    release = crossing(time, switch, vdd / 2, "fall", after=start)
    if release >= stop:
        raise MeasureError(f"the switch does not fall between {start:g} and {stop:g} s")
    return trough(time, rail, start, stop), value_at(time, rail, release + delay)


def mean_level(time, value, start, stop):
    """Time average of value between start and stop."""
    window_time, window_value = _window(time, value, start, stop)
    area = float(np.sum(0.5 * (window_value[1:] + window_value[:-1]) * np.diff(window_time)))
    return area / (stop - start)


def relative_change(early, late):
    """|late - early| as a fraction of |late|."""
    if late == 0:
        raise MeasureError("no relative change against zero")
    return abs(late - early) / abs(late)
