# Drift and cold-start runs of the model bench: their inputs from the fit and their readings
import math

import numpy as np

import measure

LOWEST = -40.0
HIGHEST = 125.0
CODES = 16


# bands that the fit did not measure

def search_reading(readings, code):
    """(Hz, vtune) of a code at the preset, read or, for a code the search did not run, interpolated in code
    between the nearest read codes on either side (extrapolated from the two nearest on one side), with how
    it was found."""
    if code in readings:
        return readings[code], "its search reading"
    read = sorted(readings)
    if len(read) < 2:
        raise measure.MeasureError(f"band {code} can't be estimated from {len(read)} search readings")
    below = [c for c in read if c < code]
    above = [c for c in read if c > code]
    if below and above:
        pair = (below[-1], above[0])
        how = "interpolated"
    elif below:
        pair = tuple(below[-2:])
        how = "extrapolated"
    else:
        pair = tuple(above[:2])
        how = "extrapolated"
    (first, (f1, v1)), (second, (f2, v2)) = [(c, readings[c]) for c in pair]
    share = (code - first) / (second - first)
    reading = (f1 + share * (f2 - f1), v1 + share * (v2 - v1))
    return reading, f"a reading {how} from the search readings of bands {first} and {second}"


def band_table(grid, curves, readings):
    """Frequency over grid of every code: the measured curves, and for each other code the nearest measured
    curve moved onto the code's search reading. Returns the table and a line of the log for each moved band."""
    grid = np.asarray(grid, dtype=float)
    if not curves:
        raise measure.MeasureError("no band curve was measured")
    table, notes = {}, []
    for code, freq in curves.items():
        freq = np.asarray(freq, dtype=float)
        if freq.shape != grid.shape or not np.all(np.isfinite(freq)):
            raise measure.MeasureError(f"band {code}'s curve does not match the grid")
        table[code] = freq
    for code in range(CODES):
        if code in table:
            continue
        nearest = min(curves, key=lambda c: (abs(c - code), c))
        (frequency, vtune), how = search_reading(readings, code)
        if not grid[0] <= vtune <= grid[-1]:
            raise measure.MeasureError(f"band {code}'s reading at {vtune:.3f} V lies outside the curves")
        table[code] = table[nearest] + frequency - np.interp(vtune, grid, table[nearest])
        notes.append(f"band {code}: band {nearest}'s curve moved onto {how}, {frequency / 1e6:.2f} MHz at {vtune:.4f} V")
    return table, notes


# the drift run's start

def drifted(freq, coefficient, temperature, corner):
    """A curve measured at the corner's temperature, moved to temperature by the coefficient in Hz/C."""
    return np.asarray(freq, dtype=float) + coefficient * (temperature - corner)


def lock_points(grid, table, target, low, high):
    """vtune at which each code holds target inside low to high."""
    found = {}
    for code, freq in sorted(table.items()):
        if min(freq) <= target <= max(freq):
            at = measure.crossing(grid, freq, target)
            if low < at < high:
                found[code] = at
    return found


def start_band(grid, table, target, window, coefficient, corner, start=LOWEST):
    """Band and lock point at the start temperature nearest the threshold that the drift will cross first.

    Heating moves the tank by the coefficient, and the loop answers with vtune against it. A falling
    coefficient therefore raises vtune towards vt_hi as the sweep heats, and a rising one lowers it
    towards vt_lo."""
    if not math.isfinite(coefficient) or coefficient == 0:
        raise measure.MeasureError("the temperature coefficient must be a finite number other than zero")
    low, high = window
    moved = {code: drifted(freq, coefficient, start, corner) for code, freq in table.items()}
    found = lock_points(grid, moved, target, low, high)
    if not found:
        raise measure.MeasureError(f"no band holds {target / 1e6:.0f} MHz inside the window at {start:g} C")
    edge = high if coefficient < 0 else low
    code = min(found, key=lambda c: abs(found[c] - edge))
    return code, found[code], edge


def temperature_points(lead, span, start=LOWEST, top=HIGHEST):
    """(s, C) corners of the sweep: start held for lead, up to top over half of span and back over the rest."""
    if not lead >= 0 or not span > 0:
        raise measure.MeasureError("the sweep needs a lead of zero or more and a span")
    return [(0.0, start), (lead, start), (lead + span / 2, top), (lead + span, start)]


# readings of the long runs

def _logic(time, signal):
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise measure.MeasureError("a logic signal needs one value at each of two times or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) < 0):
        raise measure.MeasureError("a logic signal holds a value that is not finite or a time that falls")
    return time, signal


def rises(time, signal, threshold=0.5):
    """Times at which a logic signal (0 to 1) rises through threshold."""
    time, signal = _logic(time, signal)
    high = signal > threshold
    return time[1:][high[1:] & ~high[:-1]]


def lock_time(time, locked, reset=0.0):
    """Time from reset to the first rise of locked."""
    found = rises(time, locked)
    found = found[found >= reset]
    if len(found) == 0:
        raise measure.MeasureError("the loop never locked")
    return float(found[0] - reset)


def band_steps(time, band, begin):
    """(time, from, to) of each change of the band code after begin."""
    time, band = _logic(time, band)
    codes = np.rint(band).astype(int)
    if np.any(np.abs(band - codes) > 0.1):
        raise measure.MeasureError("the band code is not a whole number")
    changes = np.nonzero(codes[1:] != codes[:-1])[0] + 1
    return [(float(time[k]), int(codes[k - 1]), int(codes[k])) for k in changes if time[k] > begin]


def landed(steps, time, locked, lol, settle):
    """The steps after which the loop stays locked without a loss of lock for settle."""
    time, locked = _logic(time, locked)
    _, lol = _logic(time, lol)
    result = []
    for at, before, after in steps:
        span = (time >= at) & (time <= at + settle)
        if time[-1] < at + settle:
            continue
        if np.all(locked[span] > 0.5) and np.all(lol[span] < 0.5):
            result.append((at, before, after))
    return result


def peak_errors(steps, edges, errors, span):
    """Largest magnitude of the detector error over span after each step, from the error at each reference edge."""
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    if edges.shape != errors.shape or edges.ndim != 1:
        raise measure.MeasureError("the detector errors need one time each")
    peaks = []
    for at, _, _ in steps:
        inside = (edges >= at) & (edges <= at + span)
        if not np.any(inside):
            raise measure.MeasureError(f"no reference edge follows the step at {at * 1e6:.1f} us")
        peaks.append(float(np.abs(errors[inside]).max()))
    return peaks
