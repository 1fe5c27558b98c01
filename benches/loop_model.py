# Behavioural loop: loop gain and twin phase-step runs in ngspice
"""
The model and loop benches fit the parameters from block benches at the same corner and pass them in
one dictionary:

    reference       Hz, reference frequency
    ratio           feedback division ratio
    band            {"vtune": [V], "freq": [Hz]}, curve of the band in use over 0.5 to 1.3 V
    kvco            Hz/V, local gain at the operating point, for the loop gain
    vtune_load      F, capacitance that the oscillating tank and the pump put on vtune
    vtune_leak      [a0, a1] in A, mean current drawn from vtune, a0 + a1 * (v - 0.95)
    detector_gain   A, net charge per reference cycle per second of phase error near lock
    detector_charge {"lag": [s], "charge": [C]}, charge per cycle against lag (positive: feedback late)
    pump_current    A, DC pump current
    reset_pulse     s, width of the up and down pulses at zero lag
    filter          {"r": ohm, "c1": F, "c2": F}
    divider_delay   s, tank crossing to feedback edge

twin_difference returns, beside the keys of the interface, "nominal": the phase error of the nominal
run at the same edges, which shows how well the model holds lock without the step.

The twin runs take start = {"vtune": V, "step": s, "cycles": n} and, optionally, "lead", the number of
reference cycles in lock before the step (3 unless given).
"""
import math
import re
import subprocess
import time
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = ROOT / "model/behavioural.spice"

SUPPLY = 1.8
LEAK_CENTRE = 0.95
BAND_SPAN = 0.25
FIRST_EDGE = 1e-9
RAMP = 40e-12
EDGE_RISE = 2e-12
MAX_STEP = 10e-12
# the timer node counts one volt per nanosecond of one-sided pulse
TIMER_SCALE = 1e-9

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
                     r"^Too (few|many) parameters|unknown subckt|Could not find|could not find", re.M)


class ModelError(measure.MeasureError):
    pass


# parameters

def _number(parameters, key, low=None, strict=True):
    if key not in parameters:
        raise ModelError(f"the model's parameters lack {key}")
    try:
        value = float(parameters[key])
    except (TypeError, ValueError):
        raise ModelError(f"{key} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{key} is not finite")
    if low is not None and (value <= low if strict else value < low):
        raise ModelError(f"{key} = {value:g} must be {'above' if strict else 'at least'} {low:g}")
    return value


def _vector(table, key, name, length=2):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"{name} lacks {key}")
    try:
        values = np.asarray(table[key], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}[{key}] holds a value that is not a number") from None
    if values.ndim != 1 or len(values) < length:
        raise ModelError(f"{name}[{key}] needs {length} values or more")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}[{key}] holds a value that is not finite")
    return values


def checked(parameters):
    """The parameters as numbers and arrays, or ModelError for a missing, non-finite or impossible one."""
    if not isinstance(parameters, dict):
        raise ModelError("the model's parameters must be a dictionary")
    result = {key: _number(parameters, key, 0.0) for key in
              ("reference", "ratio", "kvco", "detector_gain", "pump_current", "reset_pulse")}
    result["vtune_load"] = _number(parameters, "vtune_load", 0.0, strict=False)
    result["divider_delay"] = _number(parameters, "divider_delay", 0.0, strict=False)

    band = parameters.get("band")
    vtune, freq = _vector(band, "vtune", "band", 4), _vector(band, "freq", "band", 4)
    if vtune.shape != freq.shape or np.any(np.diff(vtune) <= 0) or np.any(freq <= 0):
        raise ModelError("the band needs rising voltages and positive frequencies of one length")
    result["band"] = {"vtune": vtune, "freq": freq}

    charge = parameters.get("detector_charge")
    lag, value = _vector(charge, "lag", "detector_charge", 3), _vector(charge, "charge", "detector_charge", 3)
    if lag.shape != value.shape or np.any(np.diff(lag) <= 0):
        raise ModelError("the detector's charge curve needs rising lags with one charge each")
    if not lag[0] < 0 < lag[-1]:
        raise ModelError("the detector's charge curve must span zero lag")
    result["detector_charge"] = {"lag": lag, "charge": value}

    leak = parameters.get("vtune_leak")
    try:
        leak = [float(term) for term in leak]
    except (TypeError, ValueError):
        raise ModelError("vtune_leak must be two numbers") from None
    if len(leak) != 2 or not all(math.isfinite(term) for term in leak):
        raise ModelError("vtune_leak must be two finite numbers")
    result["vtune_leak"] = leak

    filter_values = parameters.get("filter")
    if not isinstance(filter_values, dict):
        raise ModelError("the model's parameters lack filter")
    result["filter"] = {key: _number(filter_values, key, 0.0) for key in ("r", "c1", "c2")}
    return result


# loop gain

def loop_gain(parameters, omega, kvco=None):
    """Open-loop gain at the angular frequencies omega, sampling and divider delay included."""
    values = checked(parameters)
    gain = values["kvco"] if kvco is None else float(kvco)
    if not (math.isfinite(gain) and gain > 0):
        raise ModelError("the oscillator gain must be positive")
    omega = np.asarray(omega, dtype=float)
    s = 1j * omega
    r, c1, c2 = (values["filter"][key] for key in ("r", "c1", "c2"))
    admittance = s * (c2 + values["vtune_load"]) + values["vtune_leak"][1] + 1 / (r + 1 / (s * c1))
    delay = 0.5 / values["reference"] + values["divider_delay"]

    # The detector gain is in amperes per second of lag, so the 2 pi of the phase cancels
    # against the oscillator's 2 pi.
    return values["detector_gain"] * gain / (values["ratio"] * s * admittance) * np.exp(-s * delay)


def bandwidth_and_margin(parameters, kvco=None):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open-loop gain."""
    grid = np.logspace(3, 11, 801)
    magnitude = np.abs(loop_gain(parameters, grid, kvco))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the loop gain crosses unity outside 1 krad/s to 100 Grad/s")

    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(loop_gain(parameters, [math.exp(middle)], kvco)[0]) >= 1:
            low = middle
        else:
            high = middle
    omega = math.exp(0.5 * (low + high))

    # phase of the filter impedance and the integrator apart, to avoid wrapping
    values = checked(parameters)
    delay = 0.5 / values["reference"] + values["divider_delay"]
    impedance = loop_gain(parameters, [omega], kvco)[0] * 1j * omega * np.exp(1j * omega * delay)
    margin = 90 + math.degrees(np.angle(impedance)) - math.degrees(omega * delay)
    return omega / (2 * math.pi), margin



def closed_loop(parameters, kvco=None):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) from reference phase to output phase."""
    grid = np.logspace(3, 11, 4001)
    return measure.closed_loop(grid, loop_gain(parameters, grid, kvco))


# behavioural twin runs

def band_fit(band, centre):
    """Cubic through the band points within BAND_SPAN of centre, as offsets from it."""
    vtune, freq = band["vtune"], band["freq"]
    if not vtune[0] <= centre <= vtune[-1]:
        raise ModelError(f"{centre:.3f} V lies outside the band curve")
    near = np.abs(vtune - centre) <= BAND_SPAN + 1e-9
    if near.sum() < 4:
        near = np.zeros(len(vtune), dtype=bool)
        near[np.argsort(np.abs(vtune - centre))[:4]] = True
    k3, k2, k1, f0 = np.polyfit(vtune[near] - centre, freq[near], 3)
    return {"f0": f0, "k1": k1, "k2": k2, "k3": k3}


def lock_lag(charge, current, reference):
    """Lag at which the detector's charge per cycle supplies the current drawn from vtune."""
    lag, value = charge["lag"], charge["charge"] - current / reference
    sign = np.sign(value)
    crossings = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(crossings) == 0:
        raise ModelError("the detector's charge never balances the current drawn from vtune")
    k = crossings[np.argmin(np.abs(lag[crossings] + lag[crossings + 1]))]
    if value[k + 1] == value[k]:
        return float(lag[k])
    return float(lag[k] - value[k] * (lag[k + 1] - lag[k]) / (value[k + 1] - value[k]))


def _slope_table(lag, charge, direction, beyond):
    """pwl pairs of the charge slope against the timer, for one-sided pulses of one direction.

    The slope is held constant over each segment of the measured curve, so a pulse of any length
    delivers exactly the charge that the curve gives. Past the curve's end the pump current flows.
    """
    slopes = np.diff(charge) / np.diff(lag)
    points = []
    for k in range(len(slopes)):
        start, end = sorted((direction * lag[k], direction * lag[k + 1]))
        start, end = max(start, 0.0), max(end, 0.0)
        # segments of a few femtoseconds hold no charge worth a point
        if end - start > 2e-6 * TIMER_SCALE:
            points.append((start / TIMER_SCALE, end / TIMER_SCALE, slopes[k]))
    points.sort()
    pairs = []
    for start, end, slope in points:
        pairs += [(start, slope), (end - 1e-6, slope)]
    pairs += [(points[-1][1], beyond), (1e3, beyond)]
    return ", ".join(f"{x:.9g}, {y:.9g}" for x, y in pairs)


def _reference(edges, period, stop):
    threshold = SUPPLY / 2
    points = [(0.0, 0.0)]
    for rising in edges:
        # breakpoint just past the threshold, where the detector takes the edge
        early = rising - RAMP * (threshold + 1e-3) / SUPPLY
        falling = rising + 0.5 * period
        points += [(early, 0.0), (rising, threshold + 1e-3), (early + RAMP, SUPPLY),
                   (falling, SUPPLY), (falling + RAMP, 0.0)]
    points.append((stop, 0.0))
    return "Vref ref 0 pwl(" + " ".join(f"{t:.12e} {v:g}" for t, v in points) + ")\n"


def loop_netlist(values, vtune, lag):
    """The behavioural loop without its reference, starting in lock at vtune with the feedback lag."""
    reference, ratio = values["reference"], values["ratio"]
    target = reference * ratio
    fit = band_fit(values["band"], vtune)
    a0, a1 = values["vtune_leak"]
    drawn = a0 + a1 * (vtune - LEAK_CENTRE)
    charge = values["detector_charge"]
    rest = float(np.interp(0.0, charge["lag"], charge["charge"]))
    delay = values["divider_delay"]

    # The band is shifted to the target at the starting voltage, because the transistors start in lock there.
    omega = 2 * math.pi * target / ratio
    angle = omega * (delay - (FIRST_EDGE + lag))
    oscillator = (f"f0={target:.9g} k1={fit['k1']:.9g} k2={fit['k2']:.9g} k3={fit['k3']:.9g} vcentre={vtune:.9g} "
                  f"vlow={values['band']['vtune'][0]:.6g} vhigh={values['band']['vtune'][-1]:.6g} "
                  f"ratio={ratio:g} delay={delay:.6e} rise={EDGE_RISE:g} fnominal={target:.9g} "
                  f"cin={values['vtune_load']:.6e} ileak0={drawn:.6e} ileak1={a1:.6e} maxstep={MAX_STEP:g}")
    filter_values = " ".join(f"{key}={value:.6e}" for key, value in values["filter"].items())
    up = _slope_table(charge["lag"], charge["charge"], 1, values["pump_current"])
    down = _slope_table(charge["lag"], charge["charge"], -1, values["pump_current"])
    return f"""
.include "{DETECTOR}"
.model oscillator_fit oscillator_model {oscillator}
Nosc vtune fb x y vdd 0 oscillator_fit
.model filter_fit loop_filter_model {filter_values}
Nfilter vtune zero 0 filter_fit
Vdd vdd 0 {SUPPLY}
Xdetector ref fb up dn detector_model threshold={SUPPLY / 2} reset={values['reset_pulse']:.6e}

* pump: the slope of the measured charge curve at the elapsed one-sided time, and the charge at zero lag while both are on
Ctimer timer 0 1p
Btimer 0 timer I = 1m * (v(up) + v(dn) - 2 * v(up) * v(dn)) - 10m * v(timer) * (1 - v(up)) * (1 - v(dn))
Bpump 0 vtune I = v(up) * (1 - v(dn)) * pwl(v(timer), {up}) - v(dn) * (1 - v(up)) * pwl(v(timer), {down}) + v(up) * v(dn) * {rest / values['reset_pulse']:.9e}

.ic v(vtune)={vtune:.9f} v(zero)={vtune:.9f} v(timer)=0 v(x)={math.cos(angle / 4):.12f} v(y)={math.sin(angle / 4):.12f}
"""


def _simulate(folder, name, text, osdi):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    loads = "".join(f"pre_osdi {Path(osdi).resolve() / model}.osdi\n" for model in ("oscillator_model", "loop_filter_model"))
    for model in ("oscillator_model", "loop_filter_model"):
        if not (Path(osdi) / f"{model}.osdi").exists():
            raise ModelError(f"{Path(osdi) / model}.osdi is missing; build the model first")
    deck.write_text(text.replace(".control\n", ".control\n" + loads, 1))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    problems = [line.strip() for line in output.split("\n") if FAILURE.search(line)]
    if done.returncode or problems:
        raise ModelError(f"{name}: ngspice {done.returncode}: {'; '.join(problems[:3])}; see {log}")
    return measure.read_waveforms(folder / f"{name}.txt")


def twin_difference(parameters, start, folder, osdi):
    """Stepped less nominal phase error at the reference edges from the step's edge on."""
    values = checked(parameters)
    if not isinstance(start, dict):
        raise ModelError("start must be a dictionary")
    vtune = _number(start, "vtune", 0.0)
    step = _number(start, "step", None)
    cycles = int(_number(start, "cycles", 0.0))
    lead = int(start.get("lead", 3))
    if lead < 1:
        raise ModelError("the step needs one reference cycle in lock before it or more")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    a0, a1 = values["vtune_leak"]
    lag = lock_lag(values["detector_charge"], a0 + a1 * (vtune - LEAK_CENTRE), values["reference"])
    circuit = loop_netlist(values, vtune, lag)
    period = 1 / values["reference"]
    nominal = [FIRST_EDGE + k * period for k in range(lead + cycles + 1)]
    stop = nominal[-1] + 0.5 * period

    differences, began = [], time.time()
    for name, shift in (("twin_nominal", 0.0), ("twin_step", step)):
        edges = [edge + (shift if k >= lead else 0.0) for k, edge in enumerate(nominal)]
        text = (f"* behavioural loop, {name}\n{circuit}{_reference(edges, period, stop + period)}\n"
                f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\nsave v(ref) v(fb) v(vtune)\n"
                f"tran 10p {stop:.6e}\nwrdata {name}.txt v(ref) v(fb) v(vtune)\n.endc\n.end\n")
        table = _simulate(folder, name, text, osdi)
        reference = measure.edge_times(table["time"], table["v(ref)"], SUPPLY / 2)
        feedback = measure.edge_times(table["time"], table["v(fb)"], SUPPLY / 2)
        if len(reference) != len(edges):
            raise ModelError(f"{name}: {len(reference)} reference edges where {len(edges)} were sent")
        differences.append(measure.phase_errors(reference[lead:], feedback))
    seconds = time.time() - began
    return {"difference": differences[1] - differences[0], "nominal": differences[0], "seconds": seconds,
            "simulated": 2 * stop}
