# Edge times, periods, phase error and settling of simulated waveforms
import math
import pathlib
import re

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


def read_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not names or not rows:
        raise MeasureError(f"{path} holds no waveform")
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def read_columns(path, count):
    """The columns of a wrdata file with a header line, which must hold count columns and ten rows or more."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} is garbled: {error}") from None
    if data.shape[1] != count or data.shape[0] < 10:
        raise MeasureError(f"{path.name} has {data.shape[1]} columns and {data.shape[0]} rows")
    return data.T


def printed(output, name):
    """The value of a line "name = value" that a deck printed exactly once."""
    found = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", output, re.M)
    if len(found) != 1:
        raise MeasureError(f"{name} was printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None


def _checked(time, value):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be vectors of one length")
    if len(time) < 2:
        raise MeasureError("a waveform needs two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def edge_times(time, value, level, rising=True):
    """Times at which the waveform crosses level, interpolated linearly between points."""
    time, value = _checked(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled_frequency(edges, begin, end, limit):
    """Frequency from the rising edges between begin and end, refused when the two halves of that span
    differ by more than limit, since a tank whose swing still settles moves its frequency."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges <= end)]
    middle = (begin + end) / 2
    halves = [frequency(inside[inside <= middle]), frequency(inside[inside >= middle])]
    if abs(halves[1] - halves[0]) > limit:
        raise MeasureError(f"the tank still moves from {halves[0] / 1e6:.1f} to {halves[1] / 1e6:.1f} MHz "
                           f"between {begin * 1e9:g} and {end * 1e9:g} ns")
    return frequency(inside)


def trapezoidal_frequency(frequency, step):
    """Frequency of a tank that the trapezoidal rule at a fixed time step shows as frequency.

    The rule turns a resonance by 2 atan(w h / 2) a step instead of w h, which reads 1.5 MHz low at
    4.8 GHz and 2 ps, and 5.8 MHz low at 4 ps.
    """
    frequency, step = float(frequency), float(step)
    if not (math.isfinite(frequency) and math.isfinite(step)) or frequency <= 0 or step <= 0:
        raise MeasureError("the frequency and the time step must be positive")
    if frequency * step >= 0.25:
        raise MeasureError(f"{step * 1e12:g} ps is too long a step for {frequency / 1e6:g} MHz")
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("periods need two edges or more")
    result = np.diff(edges)
    if np.any(result <= 0):
        raise MeasureError("edges must rise strictly")
    return result


def frequency(edges):
    """Mean frequency over the whole span of the edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("a frequency needs two edges or more")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("edges must rise")
    return (len(edges) - 1) / span


def counts_between(fast, slow):
    """Number of fast edges in each interval between successive slow edges."""
    fast, slow = np.asarray(fast, dtype=float), np.asarray(slow, dtype=float)
    periods(slow)
    if len(fast) == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("the fast edges must span the slow ones")
    position = np.searchsorted(fast, slow)
    return np.diff(position)


def centred(slow, fast):
    """Slow edges moved by one common offset to midway between fast edges, so that a count between them
    does not depend on a fast edge that nearly coincides with a slow one."""
    slow, fast = np.asarray(slow, dtype=float), np.asarray(fast, dtype=float)
    period = float(np.median(periods(fast)))
    index = np.searchsorted(fast, slow) - 1
    if len(slow) == 0 or np.any(index < 0):
        raise MeasureError("every slow edge needs a fast edge before it")
    lag = float(np.median(slow - fast[index]))
    return slow - lag + period / 2


def phase_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge minus it (positive: feedback late)."""
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if len(reference) == 0 or len(feedback) == 0:
        raise MeasureError("phase error needs reference and feedback edges")
    if np.any(np.diff(feedback) <= 0) or np.any(np.diff(reference) <= 0):
        raise MeasureError("edges must rise strictly")
    index = np.searchsorted(feedback, reference)
    late = feedback[np.minimum(index, len(feedback) - 1)] - reference
    early = feedback[np.maximum(index - 1, 0)] - reference
    return np.where(np.abs(early) < np.abs(late), early, late)


def settling_time(times, errors, tolerance, start=0.0):
    """First time after which every error stays within tolerance, or None if the last one is outside."""
    times, errors = _checked(times, errors)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if len(outside) == 0:
        return max(times[0] - start, 0.0)
    last = outside[-1]
    if last == len(times) - 1:
        return None
    return times[last + 1] - start


def _window(times, errors, begin, end):
    times, errors = _checked(times, errors)
    inside = (times >= begin) & (times <= end)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two samples")
    return errors[inside]


def window_mean_magnitude(times, errors, begin, end):
    return float(np.mean(np.abs(_window(times, errors, begin, end))))


def window_mean(times, errors, begin, end):
    """Signed mean of the errors from begin to end."""
    return float(np.mean(_window(times, errors, begin, end)))


def worst(values, largest=True):
    """The largest (or smallest) of a sweep, with its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("a sweep needs one value or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sweep holds a value that is not finite")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), index


def crossing(xs, ys, target):
    """The x at which a monotonic table of points reaches target, by linear interpolation."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if len(xs) < 2 or xs.shape != ys.shape:
        raise MeasureError("a crossing needs two points or more")
    steps = np.diff(ys)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the table is not monotonic")
    order = np.argsort(ys)
    xs, ys = xs[order], ys[order]
    if not ys[0] <= target <= ys[-1]:
        raise MeasureError(f"{target:g} lies outside {ys[0]:g} to {ys[-1]:g}")
    return float(np.interp(target, ys, xs))


def band_search(measure, target, bits=4, descending=True):
    """Successive approximation of a band code whose frequency meets target, then the closer neighbour.

    measure(code) returns the frequency of a code. A rising code lowers the frequency when descending.
    """
    seen = {}

    def frequency_of(code):
        if code not in seen:
            value = measure(code)
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"band {code} gave no frequency")
            seen[code] = value
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if (frequency_of(trial) >= target) == descending:
            code = trial
    neighbour = code + 1
    if neighbour < (1 << bits):
        if abs(frequency_of(neighbour) - target) < abs(frequency_of(code) - target):
            code = neighbour
    return code, seen


def chain_delay(stages):
    """Delay through a chain of stages, from each stage's last output edge back to the input edge before it.

    stages lists the edge times of the input and then of each stage's output. This holds while every stage
    is faster than its input period.
    """
    if len(stages) < 2:
        raise MeasureError("a chain needs an input and one stage or more")
    total = 0.0
    for source, edges in zip(stages, stages[1:]):
        source, edges = np.asarray(source, dtype=float), np.asarray(edges, dtype=float)
        if len(edges) == 0:
            raise MeasureError("a stage gave no edge")
        before = source[source < edges[-1]]
        if len(before) == 0:
            raise MeasureError("a stage has no input edge before its output edge")
        total += edges[-1] - before[-1]
    return float(total)


def twin_shift(nominal, shifted):
    """Largest move of a twin difference between two runs, in percent of the nominal first edge, with its index."""
    nominal, shifted = np.asarray(nominal, dtype=float), np.asarray(shifted, dtype=float)
    if nominal.ndim != 1 or len(nominal) == 0 or nominal.shape != shifted.shape:
        raise MeasureError("the twin differences must be vectors of one length")
    if not (np.all(np.isfinite(nominal)) and np.all(np.isfinite(shifted))):
        raise MeasureError("a twin difference holds a value that is not finite")
    if nominal[0] == 0:
        raise MeasureError("the nominal twin difference is zero at the first edge")
    return worst(100 * np.abs(shifted - nominal) / abs(nominal[0]))


# gains of the blocks

def local_gains(vtune, freq, low=0.7, high=1.2):
    """Least and greatest slope between neighbouring points of a band curve that lie within low to high."""
    vtune, freq = _checked(vtune, freq)
    inside = (vtune >= low - 1e-9) & (vtune <= high + 1e-9)
    if inside.sum() < 3 or vtune[inside][0] > low + 1e-9 or vtune[inside][-1] < high - 1e-9:
        raise MeasureError(f"the curve needs three points or more spanning {low} to {high} V")
    slopes = np.diff(freq[inside]) / np.diff(vtune[inside])
    return float(slopes.min()), float(slopes.max())


def gain_at(vtune, freq, at, half=0.05):
    """Slope of a band curve over at - half to at + half, from the curve interpolated linearly."""
    vtune, freq = _checked(vtune, freq)
    if half <= 0 or at - half < vtune[0] - 1e-9 or at + half > vtune[-1] + 1e-9:
        raise MeasureError(f"{at} V +- {half} V lies outside the curve")
    return float((np.interp(at + half, vtune, freq) - np.interp(at - half, vtune, freq)) / (2 * half))


def point_gain(vtune, freq, at):
    """Slope of a band curve at at (a voltage or an array of them), from a cubic spline through its points.

    A chord over 0.1 V reads the bend of the curve as gain, by 10 % or more near the window's edges.
    """
    vtune, freq = _checked(vtune, freq)
    if len(vtune) < 4:
        raise MeasureError("a point gain needs four points of the curve or more")
    points = np.asarray(at, dtype=float)
    if not np.all(np.isfinite(points)):
        raise MeasureError("a point for the gain is not finite")
    if np.any(points < vtune[0] - 1e-9) or np.any(points > vtune[-1] + 1e-9):
        raise MeasureError(f"a point lies outside the curve's {vtune[0]:g} to {vtune[-1]:g} V")
    slope = CubicSpline(vtune, freq)(np.clip(points, vtune[0], vtune[-1]), 1)
    return float(slope) if slope.ndim == 0 else slope


def closed_loop(omega, open_loop):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of G / (1 + G), from the open-loop gain G sampled
    at the rising angular frequencies omega. The grid must start where the loop gain is large and end
    past the -3 dB point."""
    omega = np.asarray(omega, dtype=float)
    gain = np.asarray(open_loop, dtype=complex)
    if omega.ndim != 1 or omega.shape != gain.shape or len(omega) < 3:
        raise MeasureError("the open-loop gain needs a vector of frequencies and one gain each")
    if not (np.all(np.isfinite(omega)) and np.all(np.isfinite(gain))):
        raise MeasureError("a frequency or a gain is not finite")
    if np.any(omega <= 0) or np.any(np.diff(omega) <= 0):
        raise MeasureError("the frequencies must be positive and rise strictly")
    if abs(gain[0]) < 100:
        raise MeasureError(f"the loop gain at the first frequency is {abs(gain[0]):.3g}, not large")
    level = 20 * np.log10(np.abs(gain / (1 + gain)))
    level -= level[0]
    above = np.nonzero(level >= -20 * math.log10(math.sqrt(2)))[0]
    last = above[-1]
    if last == len(omega) - 1:
        raise MeasureError("the closed loop stays within 3 dB up to the last frequency")
    low, high = level[last], level[last + 1]
    share = (-20 * math.log10(math.sqrt(2)) - low) / (high - low)
    corner = math.exp(math.log(omega[last]) + share * (math.log(omega[last + 1]) - math.log(omega[last])))
    return corner / (2 * math.pi), float(max(level.max(), 0.0))


def detector_gain(lags, charges):
    """Charge per reference cycle per second of phase error (amperes): the least-squares slope of the
    net charge that the pump delivers against the lag of the feedback edge."""
    lags, charges = np.asarray(lags, dtype=float), np.asarray(charges, dtype=float)
    if lags.ndim != 1 or lags.shape != charges.shape or len(lags) < 2:
        raise MeasureError("a detector gain needs two lags or more, with one charge each")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise MeasureError("a lag or a charge is not finite")
    if np.ptp(lags) <= 0:
        raise MeasureError("the lags must differ")
    return float(np.polyfit(lags, charges, 1)[0])


def detector_gain_near_lock(lags, charges, span=25e-12):
    """Detector gain near lock: the least-squares slope of the charges whose lag, measured at the detector's
    inputs, lies within span of zero. Three lags or more must lie there, with lags on both sides of zero."""
    lags, charges = np.asarray(lags, dtype=float), np.asarray(charges, dtype=float)
    if lags.ndim != 1 or lags.shape != charges.shape:
        raise MeasureError("a detector gain needs one charge for each lag")
    if span <= 0 or not np.all(np.isfinite(lags)):
        raise MeasureError("the span must be positive and every lag finite")
    inside = np.abs(lags) <= span
    if inside.sum() < 3 or not (lags[inside].min() < 0 < lags[inside].max()):
        raise MeasureError(f"{inside.sum()} lags lie within {span * 1e12:g} ps, and they must be three or more "
                           "on both sides of zero")
    return detector_gain(lags[inside], charges[inside])


def tone_amplitude(time, signal, frequency):
    """Peak amplitude of the component at frequency, over the whole periods that the record holds."""
    time, signal = _checked(time, signal)
    if frequency <= 0:
        raise MeasureError("the frequency must be positive")
    whole = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    if whole < 1:
        raise MeasureError("the record is shorter than one period")
    end = time[0] + whole / frequency
    grid = np.linspace(time[0], end, 64 * whole, endpoint=False)
    value = np.interp(grid, time, signal)
    phasor = 2 * np.mean(value * np.exp(-2j * np.pi * frequency * (grid - time[0])))
    return float(abs(phasor))


def spur_dbc(kvco, amplitude, reference):
    """Narrowband FM sideband of a tone of amplitude (V) on vtune at the reference frequency, dBc."""
    if kvco <= 0 or amplitude <= 0 or reference <= 0:
        raise MeasureError("the gain, ripple and reference must be positive")
    return float(20 * math.log10(kvco * amplitude / (2 * reference)))


def correction_error_pct(model, transistors):
    """Largest difference of the model's correction from the transistors' over the edges, in percent of the
    transistors' correction at the last edge. Each input is a twin difference (stepped run less nominal)
    at successive reference edges, from the edge of the step on, and the correction at an edge is the move
    of the difference since the first edge."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.shape != transistors.shape or len(model) < 2:
        raise MeasureError("the twin differences must be vectors of one length, two edges or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise MeasureError("a twin difference is not finite")
    ours, theirs = model - model[0], transistors - transistors[0]
    if theirs[-1] == 0:
        raise MeasureError("the transistors show no correction at the last edge")
    return worst(100 * np.abs(ours - theirs) / abs(theirs[-1]))
