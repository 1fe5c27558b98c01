# Inputs and readings of the model bench's drift and cold-start runs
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
    it was found. The interpolation is linear in 1 / f^2, since every code switches one more unit of
    equal capacitance off."""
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
    inverse = f1 ** -2 + share * (f2 ** -2 - f1 ** -2)
    if not inverse > 0:
        raise measure.MeasureError(f"band {code} lies too far beyond the search readings to estimate")
    reading = (inverse ** -0.5, v1 + share * (v2 - v1))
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


# the long-run deck's inputs from the fit

def share_table(levels, shares, on, off):
    """The unit's share against line voltage from the on level (share 0) to the off level (share 1)."""
    levels, shares = np.asarray(levels, dtype=float), np.asarray(shares, dtype=float)
    if levels.shape != shares.shape or len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("a share table needs rising levels with one share each")
    if not levels[0] <= on < off <= levels[-1]:
        raise measure.MeasureError(f"the on and off levels {on:.3f} and {off:.3f} V lie outside the levels run")
    inside = (levels > on) & (levels < off)
    return {"voltage": [float(on)] + [float(v) for v in levels[inside]] + [float(off)],
            "share": [0.0] + [float(s) for s in shares[inside]] + [1.0]}


def loop_parameters(measured, table, temperature, vdd, nominal):
    """The long-run deck's parameters from the fit: every band of table (given at the corner's temperature)
    moved to the deck's nominal temperature by the coefficient, the bank lines, the pump's range, the
    preset, the monitor's four levels and the loop's own parameters."""
    fitted, drift = measured["parameters"], measured["drift"]
    coefficient = drift["tc"]
    bands = {code: [float(f) for f in drifted(freq, coefficient, nominal, temperature)] for code, freq in sorted(table.items())}
    (low, high), (low_release, high_release) = measured["window"], measured["releases"]
    keys = ("reference", "ratio", "detector_gain", "detector_charge", "reset_pulse", "filter", "vtune_load",
            "vtune_leak", "divider_delay")
    return {
        **{key: fitted[key] for key in keys},
        "bands": {"vtune": list(fitted["band"]["vtune"]), "freq": bands},
        "temperature_coefficient": coefficient,
        "lines": {"low": drift["on"], "high": drift["off"], "rise": drift["rise"], "fall": drift["fall"],
                  "share": share_table(drift["levels"], drift["shares"], drift["on"], drift["off"])},
        "pump_range": [drift["floor"], drift["ceiling"]],
        "preset": {"level": drift["preset_level"], "resistance": drift["preset_resistance"]},
        "monitor": {"hi_rise": high, "hi_fall": high_release, "lo_fall": low, "lo_rise": low_release},
        "supply": vdd,
    }


# cases

READY = 10e-6
# The band is forced before ready rises, and the logic gives the lines 30 us to arrive before the loop
# closes on it (doc/notes/model-drift-forced-band.md).
DRIFT_READY = 0.2e-6
CONTROL_REGISTER = 0
BAND_REGISTER = 1
ENABLE = 0x01
TRACK = 0x04
FORCE = 0x10
DRIFT_LEAD = 150e-6
DRIFT_SPAN = 1e-3
COLD_STOP = 520e-6
TRACK_WAIT = 60e-6
# the logic's outputs are read from RESET_SETTLE on, well after its reset ends at 20 ns
RESET_SETTLE = 100e-9


def drift_case(code, vtune):
    """From reset with the band forced to code and the tracker on, held at -40 C for
    DRIFT_LEAD and then swept to 125 C and back over DRIFT_SPAN."""
    if not 0 <= code < CODES:
        raise measure.MeasureError(f"band {code} is not a code")
    writes = [(0.05e-6, CONTROL_REGISTER, ENABLE | TRACK), (0.1e-6, BAND_REGISTER, FORCE | code)]
    return {"stop": DRIFT_LEAD + DRIFT_SPAN, "ready_rise": DRIFT_READY, "writes": writes,
            "temperature": temperature_points(DRIFT_LEAD, DRIFT_SPAN), "vtune": float(vtune), "edges": True}


def cold_case(temperature):
    """From reset with the loop open and vtune at the supply (C1 and C2 return to vdd), ready rising after
    READY, at the corner's temperature."""
    return {"stop": COLD_STOP, "ready_rise": READY, "temperature": float(temperature)}


# readings of the long-run deck's log

def series(states, name, after=RESET_SETTLE):
    """(times, values) of one column of the harness's states from after on, refused where it is unknown."""
    times, values = [], []
    for at, state in states:
        if name not in state:
            raise measure.MeasureError(f"the run's states lack {name}")
        if at < after:
            # the last state before after holds at after
            times, values = ([after], [float(state[name])]) if state[name] is not None else ([], [])
            continue
        if state[name] is None:
            raise measure.MeasureError(f"{name} is unknown at {at * 1e6:.3f} us")
        times.append(at)
        values.append(float(state[name]))
    if not times:
        raise measure.MeasureError(f"the run logged no state of {name} after {after * 1e9:g} ns")
    return np.array(times), np.array(values)


def held(time, values, end):
    """A logged series extended to end, so that its last value holds to the end of the run."""
    if end > time[-1]:
        return np.append(time, end), np.append(values, values[-1])
    return time, values


def drift_readings(result, lead):
    """Loss-of-lock flags, the steps that landed and each step's peak detector error from the drift run."""
    end = result["end"]
    columns = {name: held(*series(result["states"], name), end) for name in ("band", "locked", "lol", "cal_fail", "ref_lost")}
    time = columns["band"][0]
    for name in ("cal_fail", "ref_lost"):
        if len(rises(*columns[name])) or columns[name][1][0] > 0.5:
            raise measure.MeasureError(f"{name} was raised in the drift run")
    locked_time, locked = columns["locked"]
    if not float(locked[np.searchsorted(locked_time, lead, side="right") - 1]) > 0.5:
        raise measure.MeasureError(f"the loop is not locked at {lead * 1e6:.0f} us, when the sweep starts")
    flags = len(rises(*columns["lol"]))
    steps = band_steps(time, columns["band"][1], lead)
    _, lol = columns["lol"]
    good = landed(steps, time, columns["locked"][1], lol, TRACK_WAIT) if steps else []
    return {"lol": flags, "steps": steps, "landed": good, "first_lock": lock_time(locked_time, locked)}


def cold_readings(result):
    """Lock time from reset and the bands that the search tried, from the cold start."""
    time, locked = held(*series(result["states"], "locked"), result["end"])
    _, cal_fail = series(result["states"], "cal_fail")
    if np.any(cal_fail > 0.5):
        raise measure.MeasureError("the cold start ended in cal_fail")
    at = lock_time(time, locked)
    band_time, band = series(result["states"], "band")
    trials = [int(band[0])] + [int(after) for moment, _, after in band_steps(band_time, band, 0.0) if moment < at]
    return {"lock_time": at, "bands": trials}
