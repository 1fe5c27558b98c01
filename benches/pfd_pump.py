# pfd_pump bench
import math
import os
import pathlib
import subprocess
import sys
from time import monotonic

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decks  # noqa: E402
import detector  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import window  # noqa: E402
from measure import printed  # noqa: E402
from measure import MeasureError  # noqa: E402

REFERENCE_HZ = detector.REFERENCE_HZ
PERIOD = detector.PERIOD
FIRST_EDGE = 1e-9
CYCLES = 3
# The filter runs print at 3 ps and step at most 4 ps. Against steps of at most 3 ps the static errors of
# tt sample 1, ss_hot sample 5 and ff_cold sample 1 moved by 0.10 ps at most and the spur by 0.013 dB. At
# 5 ps one moved by 0.20 ps (ff_cold sample 1).
STEP = 3e-12
FILTER_CEILING = 4e-12
# At 6 ps the near-lock gain of ff_cold sample 1 moved by 0.5 %, so the held run keeps 5 ps.
HELD_STEP = 5e-12
PRESET_V = 0.95
BUFFER = "sky130_fd_sc_hd__buf_4"

TARGET_HZ = 4.8e9
BANDS = 16
PROBE_BANDS = (4, 10)
# One copy of a band runs POINT_V below, above and below again each of the preset and the two thresholds.
# Two copies stepped POINT_V apart read a point gain off by up to 100 MHz/V in a mismatch sample, since
# each oscillator instance draws its own mismatch and their frequencies differ by a few MHz.
POINT_V = 0.05
# The oscillator runs at 8 ps, and every frequency is mapped onto what trap reads at 4 ps, the step of
# 50 a cycle that the figures were set at. Against a run at 4 ps (tt sample 5 and ff_cold sample 1) the
# mapped frequencies moved by 0.5 MHz at most, the point gains by 2.5 MHz/V, the lock point by 1.8 mV,
# the greatest gain by 2 MHz/V (0.05 dB of spur) and the tank's load by 0.2 fF.
OSC_STEP = 8e-12
MAPPED_STEP = 4e-12
# The tail's amplitude loop takes about 15 ns to bring the swing and the frequency to rest at the three
# sign-off corners, and before that the frequency reads up to 130 MHz off at ff_cold. Every frequency and
# load is therefore read after OSC_SETTLE, and vtune steps only once the swing has settled.
# At ss and -40 C, a crossing outside CI, the swing comes to rest only after about 26 ns (model bench), and
# these readings are not checked for rest, so this bench's lock band and gain there may be off by a band.
OSC_SETTLE = 16e-9
OSC_COUNT = 2e-9
OSC_SKIP = 1.5e-9
# The probes only pick the band, whose own run then decides, so they are counted from 6 ns. The probes of
# all 30 samples of a make test run pick the same band counted from 6 ns as from 12 ns, although they read
# up to 34 MHz off and predict a band step up to 5 MHz off.
PROBE_SETTLE = 6e-9
# A neighbour predicted within this much of the band's own distance from the target is run as well,
# so a near tie is settled by two measured bands.
NEIGHBOUR_MARGIN = 2e6
KICK_A = 2e-3
CHAIN_NODES = ("clk0", "q0", "div4", "div8", "fb")
# Both runs start with the detector's flip-flops reset. Left to the operating point, the flip-flops can
# settle with dn held (tt sample 6). The pump's dump node then sits near vdd, and until it has come back
# (about 100 ns) every up pulse carries extra charge out of the up source's drain, so the first lags of the
# held run read up to 60 fC high.
DETECTOR_RESET = ".ic v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd}"


# measurements

def area(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def cycle_charge(time, current, start, stop):
    """Charge that flows through the sense source between start and stop, by the trapezoidal rule."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("the current holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return area(grid, np.interp(grid, time, current))


def zero_lag(lags, charges):
    """Lag at which the straight line through the charges crosses zero, with the slope of that line."""
    slope = measure.detector_gain(lags, charges)
    if slope <= 0:
        raise MeasureError("the net charge does not rise with the lag, so the detector has no zero")
    intercept = float(np.mean(charges) - slope * np.mean(lags))
    return -intercept / slope, slope


def worst_magnitude(values):
    """The value of largest magnitude, returned as a magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(np.abs(values).max())


def gain_error_pct(gains, icp):
    """Worst relative departure of the detector gains from the DC pump current, in percent."""
    if icp <= 0:
        raise MeasureError("the pump current must be positive")
    if len(gains) == 0 or not np.all(np.isfinite(gains)):
        raise MeasureError("no finite gain was measured")
    return max(100 * abs(gain / icp - 1) for gain in gains)


def step_load(time, current, low_window, high_window, step_v):
    """Capacitance that a tuning source sees from the move of its mean charge between two windows
    on either side of a voltage step. Each window's mean cancels an oscillation that runs through
    many periods in it."""
    if step_v <= 0:
        raise MeasureError("the step must be positive")
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or not np.all(np.isfinite(current)):
        raise MeasureError("the current must be a finite vector as long as the time")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    level = []
    for start, stop in (low_window, high_window):
        chosen = (time >= start) & (time <= stop)
        if chosen.sum() < 10:
            raise MeasureError(f"too few samples from {start:g} to {stop:g} s")
        level.append(area(time[chosen], charge[chosen]) / (time[chosen][-1] - time[chosen][0]))
    return float((level[1] - level[0]) / step_v)


def oscillation_frequency(time, signal, start, stop, least=8):
    edges = measure.edge_times(time, signal, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least:
        raise MeasureError(f"only {edges.size} rising crossings from {start:g} to {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def trap_mapped(frequency, step, mapped_step):
    """Frequency that trap would read at mapped_step for an oscillation that it reads at step. Trap turns a
    true frequency f into atan(pi f h) / (pi h) at step h."""
    if not (math.isfinite(frequency) and frequency > 0 and step > 0 and mapped_step > 0):
        raise MeasureError("the frequency and the steps must be positive")
    if frequency * step >= 0.5:
        raise MeasureError(f"{frequency:g} Hz lies beyond what a {step:g} s step can resolve")
    true = math.tan(math.pi * frequency * step) / (math.pi * step)
    return math.atan(math.pi * true * mapped_step) / (math.pi * mapped_step)


def band_frequency(bands, frequencies, code):
    """Frequency of a band code predicted from two probe bands. Every code switches one more equal bank
    unit, so the tank's capacitance and with it 1/f**2 run straight with the code."""
    (low, high), (f_low, f_high) = bands, frequencies
    if not all(math.isfinite(f) and f > 0 for f in (f_low, f_high)):
        raise MeasureError("a probe band gave no frequency")
    if high == low or f_high == f_low:
        raise MeasureError("the probe bands do not differ in frequency")
    slope = (f_high ** -2 - f_low ** -2) / (high - low)
    inverse = f_low ** -2 + slope * (code - low)
    if inverse <= 0:
        raise MeasureError(f"band {code} lies beyond any frequency the probes can predict")
    return inverse ** -0.5


def nearest_band(bands, frequencies, target):
    """Band code whose frequency the two probe bands place nearest target."""
    predicted = [band_frequency(bands, frequencies, code) for code in range(BANDS)]
    return int(np.argmin([abs(f - target) for f in predicted]))


def nearer_neighbour(code, frequency, target, bands, frequencies, margin=0.0):
    """The code, or the neighbour that lies nearer target (or less than margin farther) when the code
    measures frequency, with the band step that the probes predict."""
    best, distance = code, abs(frequency - target) + margin
    for other in (code - 1, code + 1):
        if 0 <= other < BANDS:
            moved = frequency + band_frequency(bands, frequencies, other) - band_frequency(bands, frequencies, code)
            if abs(moved - target) < distance:
                best, distance = other, abs(moved - target)
    return best


def schedule(levels):
    """Step times and counting windows of a vtune staircase: the first level is held through OSC_SETTLE
    and counted for OSC_COUNT, every later one is counted after OSC_SKIP."""
    if len(levels) < 1:
        raise MeasureError("a staircase needs a level")
    steps, windows = [], [(OSC_SETTLE, OSC_SETTLE + OSC_COUNT)]
    for _ in levels[1:]:
        steps.append(windows[-1][1])
        windows.append((steps[-1] + OSC_SKIP, steps[-1] + OSC_SKIP + OSC_COUNT))
    return steps, windows


def staircase(levels, offset, edge=0.2e-9):
    """PWL text of vtune through the levels, each moved by offset."""
    steps, windows = schedule(levels)
    points = [(0.0, levels[0] + offset)]
    for time, level in zip(steps, levels[1:]):
        points += [(time, points[-1][1]), (time + edge, level + offset)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def hermite(levels, freqs, gains, at):
    """Frequency and gain at at from the cubic Hermite curve through the levels' frequencies and gains."""
    levels, freqs, gains = (np.asarray(x, dtype=float) for x in (levels, freqs, gains))
    order = np.argsort(levels)
    levels, freqs, gains = levels[order], freqs[order], gains[order]
    if len(levels) < 2 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(np.concatenate([freqs, gains]))):
        raise MeasureError("a curve needs two distinct levels or more with finite readings")
    if not levels[0] - 1e-9 <= at <= levels[-1] + 1e-9:
        raise MeasureError(f"{at:g} V lies outside {levels[0]:g} to {levels[-1]:g} V")
    k = min(int(np.searchsorted(levels, at, side="right")) - 1, len(levels) - 2)
    width = levels[k + 1] - levels[k]
    x = (at - levels[k]) / width
    f0, f1, m0, m1 = freqs[k], freqs[k + 1], gains[k] * width, gains[k + 1] * width
    value = (2 * x ** 3 - 3 * x ** 2 + 1) * f0 + (x ** 3 - 2 * x ** 2 + x) * m0 \
        + (-2 * x ** 3 + 3 * x ** 2) * f1 + (x ** 3 - x ** 2) * m1
    slope = ((6 * x ** 2 - 6 * x) * f0 + (3 * x ** 2 - 4 * x + 1) * m0
             + (-6 * x ** 2 + 6 * x) * f1 + (3 * x ** 2 - 2 * x) * m1) / width
    return float(value), float(slope)


def greatest_gain(levels, freqs, gains, points=200):
    """Greatest slope of the Hermite curve between the lowest and highest level, with its vtune."""
    grid = np.linspace(min(levels), max(levels), points)
    slopes = [hermite(levels, freqs, gains, at)[1] for at in grid]
    index = int(np.argmax(slopes))
    return float(slopes[index]), float(grid[index])


def lock_point(levels, freqs, gains, target):
    """vtune at which the curve reaches target, and the gain there. The curve must rise through target."""
    low, high = min(levels), max(levels)
    if not all(gain > 0 for gain in gains):
        raise MeasureError("the band does not rise with vtune at every level")
    below, above = hermite(levels, freqs, gains, low)[0], hermite(levels, freqs, gains, high)[0]
    if not below <= target <= above:
        raise MeasureError(f"the band runs from {below / 1e6:.1f} to {above / 1e6:.1f} MHz, not through "
                           f"{target / 1e6:.1f} MHz")
    for _ in range(60):
        middle = (low + high) / 2
        if hermite(levels, freqs, gains, middle)[0] < target:
            low = middle
        else:
            high = middle
    at = (low + high) / 2
    return at, hermite(levels, freqs, gains, at)[1]


def loop_points(holding, levels):
    """(band, label, vtune, point gain) at which the loop is judged: for each band that holds lock its lock
    point and both thresholds, and the least and greatest gain between them where either passes both
    thresholds' gains by more than the model bench's INSIDE."""
    points = []
    for code, reading in sorted(holding.items()):
        freqs, gains = reading["freqs"], reading["gains"]
        lock_v, kvco = lock_point(levels, freqs, gains, TARGET_HZ)
        points += [(code, "lock", lock_v, kvco), (code, "vt_lo", levels[1], gains[1]), (code, "vt_hi", levels[2], gains[2])]
        grid = np.linspace(min(levels), max(levels), 200)
        slopes = np.array([hermite(levels, freqs, gains, at)[1] for at in grid])
        ends = (gains[1], gains[2])
        if slopes.min() < (1 - model.INSIDE) * min(ends):
            points.append((code, "least", float(grid[np.argmin(slopes)]), float(slopes.min())))
        if slopes.max() > (1 + model.INSIDE) * max(ends):
            points.append((code, "greatest", float(grid[np.argmax(slopes)]), float(slopes.max())))
    return points


def loop_parameters(lock, found, gain, icp, filter_values, load):
    """The model's parameters from this run's own figures. The loop gain reads neither the band curve nor
    the leak's offset, and the band is the Hermite curve through the lock band's levels so that the model's
    checks pass on it."""
    levels = lock["levels"]
    grid = np.linspace(min(levels), max(levels), 9)
    band = [hermite(levels, lock["freqs"], lock["gains"], at)[0] for at in grid]
    return {"reference": REFERENCE_HZ, "ratio": decks.RATIO,
            "band": {"vtune": [float(v) for v in grid], "freq": band},
            "kvco": lock["kvco"], "vtune_load": load, "vtune_leak": [0.0, 0.0],
            "detector_gain": gain,
            "detector_charge": {"lag": [float(x) for x in found["lag"]], "charge": [float(q) for q in found["charge"]]},
            "pump_current": icp, "reset_pulse": found["reset_pulse"], "filter": filter_values,
            "divider_delay": lock["divider_delay"]}


def seed_loop(parameters, points):
    """Bandwidth (Hz) and phase margin (deg) at each point through the model's loop gain, with the least
    and greatest bandwidth and the least margin over them."""
    if len(points) == 0:
        raise MeasureError("no band holds 4.80 GHz inside the window, so the loop has no point to judge")
    rows = []
    for code, label, vtune, kvco in points:
        bandwidth, margin = loop_model.bandwidth_and_margin(parameters, kvco=kvco)
        if not (math.isfinite(bandwidth) and math.isfinite(margin)):
            raise MeasureError(f"band {code} at {label} gives no finite bandwidth and margin")
        rows.append({"code": code, "label": label, "vtune": vtune, "kvco": kvco, "bandwidth": bandwidth, "margin": margin})
    bandwidths = [row["bandwidth"] for row in rows]
    return rows, min(bandwidths), max(bandwidths), min(row["margin"] for row in rows)


# ngspice

class Bench:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.root = pathlib.Path(__file__).resolve().parents[1]

    def run(self, name, body, control=None):
        """Runs a deck of body and control; a body that brings its own .control section passes None."""
        lines = [f"* pfd_pump bench, {name}", f".include \"{self.header}\"", f".include \"{self.netlist}\"", body]
        if control is not None:
            lines += [".control", control, ".endc"]
        deck = "\n".join(lines + [".end", ""])
        (self.folder / f"{name}.sp").write_text(deck)
        began = monotonic()
        with open(self.folder / f"{name}.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        returncode = os.waitstatus_to_exitcode(status)
        with open(self.folder / "run_times.log", "a") as times:
            print(f"{name}: {monotonic() - began:.1f} s, CPU {usage.ru_utime + usage.ru_stime:.1f} s", file=times)
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        # a failed step of the operating-point search is only a warning, since the next method may converge
        failed = [line for line in text.splitlines()
                  if line.startswith("Error") or "simulation(s) aborted" in line or "Timestep too small" in line
                  or ("failed" in line.lower() and not line.startswith(("Warning", "Note")))]
        if returncode != 0 or failed:
            raise MeasureError(f"ngspice failed on {name}.sp ({failed[0] if failed else returncode}), see {name}.log")
        return text

    def table(self, name, count):
        return measure.read_columns(self.folder / name, count)


def oscillator_deck(bench, instances, chain=False):
    """One oscillator level with its bias and loads for each (band code, tuning source) pair, and with chain
    the rest of the divider on the first, into the detector as the model bench loads it."""
    lines = [f".include \"{bench.root}/blocks/oscillator.spice\"", "Vvdd vdd 0 {vdd}"]
    for k, (code, tune) in enumerate(instances):
        bands = " ".join(f"band{i}_{k}" for i in range(4))
        levels = [bench.vdd if (code >> i) & 1 else 0 for i in range(4)]
        lines += [f"Xosc{k} outp{k} outn{k} vtune{k} {bands} ready{k} tail{k} bank{k} vdd 0 oscillator",
                  f"Xbuf{k} outp{k} outn{k} clk{k} buf{k} vdd 0 vco_buf",
                  f"Xfirst{k} clk{k} q{k} qb{k} vdd 0 tspc_div2",
                  f"Xout{k} outp{k} outn{k} adcp{k} adcn{k} cml{k} vdd 0 cml_out",
                  f"Cadcp{k} adcp{k} 0 100f", f"Cadcn{k} adcn{k} 0 100f",
                  f"Xbias{k} vdd 0 tail{k} buf{k} cml{k} pump{k} mon{k} bank{k} bias",
                  f"XMpump{k} pump{k} pump{k} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"XMmon{k} mon{k} mon{k} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"Vtune{k} vtune{k} 0 {tune}",
                  # a 100 ps current pulse starts the tank without a DC current in the coil
                  f"Ikick{k} outn{k} outp{k} pulse(0 {KICK_A} 10p 20p 20p 100p 1)"]
        lines += [f"Vband{i}_{k} bandsrc{i}_{k} 0 {levels[i]}\nRband{i}_{k} bandsrc{i}_{k} band{i}_{k} 1k" for i in range(4)]
    if chain:
        edge = detector.EDGE
        lines += ["Xsecond0 q0 div4 div4b vdd 0 tspc_div2", "Xthird0 div4 div8 div8b vdd 0 tspc_div2",
                  "Xdivider0 div8 fb vdd 0 div4", "Cw_fb fb 0 10f",
                  f"Vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} {edge:.6g} {edge:.6g} {PERIOD / 2 - edge:.6g} {PERIOD:.6g})",
                  f"Rref ref_source ref {detector.SOURCE_OHMS}", f"Xref ref 0 0 vdd vdd refin {BUFFER}",
                  "Xpfd refin fb up upb dn dnb vdd 0 pfd"]
    return "\n".join(lines)


def free_running(bench, name, instances, stop, chain=False):
    """Time, and for each instance its differential output and tuning current; with chain also the divider's
    nodes of the first instance under the names that decks.divider_delay reads."""
    count = len(instances)
    vectors = " ".join(f"v(outp{k}) v(outn{k}) i(vtune{k})" for k in range(count))
    if chain:
        vectors += " " + " ".join(f"v({node})" for node in CHAIN_NODES)
    # KLU took a quarter off the band run of tt sample 1 with the same readings
    control = "\n".join(["option method=trap", "option klu", f"save {vectors}",
                         f"tran {OSC_STEP:.3g} {stop:.4g} 0 {OSC_STEP:.3g}",
                         "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {vectors}"])
    bench.run(name, oscillator_deck(bench, instances, chain), control)
    data = bench.table(f"{name}.txt", 1 + 3 * count + (len(CHAIN_NODES) if chain else 0))
    waves = [(data[1 + 3 * k] - data[2 + 3 * k], data[3 + 3 * k]) for k in range(count)]
    if not chain:
        return data[0], waves
    table = {"time": data[0], "outp": data[1], "outn": data[2]}
    table |= {name: data[1 + 3 * count + j] for j, name in enumerate(("clk", "div2", "div4", "div8", "fb"))}
    return data[0], waves, table


def frequency_read(time, wave, start, stop):
    return trap_mapped(oscillation_frequency(time, wave, start, stop), OSC_STEP, MAPPED_STEP)


def probe_bands(bench):
    """Frequency of the probe bands at the preset voltage."""
    stop = PROBE_SETTLE + OSC_COUNT
    time, waves = free_running(bench, "osc_probe", [(code, PRESET_V) for code in PROBE_BANDS], stop)
    return [frequency_read(time, wave, PROBE_SETTLE, stop) for wave, _ in waves]


def point_levels(levels):
    """The staircase of one copy: each level POINT_V / 2 below, above and below again."""
    return [level + side * POINT_V / 2 for level in levels for side in (-1, 1, -1)]


def point_readings(readings):
    """Frequency and point gain at each level from the three readings of point_levels. The two readings
    below flank the one above in time, so a drift that runs straight in time cancels in their mean."""
    readings = np.asarray(readings, dtype=float)
    if readings.ndim != 1 or readings.size == 0 or readings.size % 3 or not np.all(np.isfinite(readings)):
        raise MeasureError("a band needs three finite readings at each level")
    below, above = (readings[0::3] + readings[2::3]) / 2, readings[1::3]
    return [float(f) for f in (below + above) / 2], [float(g) for g in (above - below) / POINT_V]


def band_points(bench, code, levels, chain=False):
    """Frequency and point gain of a band at each level, the tank's load on vtune from the step between the
    first two levels and, with chain, the divider's delay."""
    staircase_levels = point_levels(levels)
    windows = schedule(staircase_levels)[1]
    found = free_running(bench, f"osc_band{code:02d}", [(code, staircase(staircase_levels, 0.0))], windows[-1][1], chain)
    time, ((wave, current),) = found[:2]
    freqs, gains = point_readings([frequency_read(time, wave, start, stop) for start, stop in windows])

    # ngspice's source current flows into vtune, so the tank's charge rises as it falls
    moved = staircase_levels[3] - staircase_levels[2]
    load = -np.sign(moved) * step_load(time, current, windows[2], windows[3], abs(moved))
    reading = {"code": code, "freqs": freqs, "gains": gains, "load": float(load)}
    if chain:
        reading["divider_delay"] = decks.divider_delay(found[2], bench.vdd)
    return reading


def holds_lock(reading):
    """Whether the target lies between a band's frequencies at the two thresholds."""
    low, high = reading["freqs"][1:3]
    return bool(min(low, high) <= TARGET_HZ <= max(low, high))


def clear_of_target(code, inner, bands, probes):
    """Whether band code misses the target at both thresholds by more than the model bench's CLEAR, with its
    measured neighbour inner moved by the band step that the probes predict."""
    step = band_frequency(bands, probes, code) - band_frequency(bands, probes, inner["code"])
    ends = np.asarray(inner["freqs"][1:3]) + step
    return bool(ends.min() > TARGET_HZ + model.CLEAR or ends.max() < TARGET_HZ - model.CLEAR)


def oscillator_lock(bench, thresholds):
    """Lock band, the band's frequency and point gain at the preset and the two thresholds, the lock point
    and its gain, the tank's load on vtune, the divider's delay, and the readings of every band that holds
    4.80 GHz inside the window. Each step goes to oscillator_steps.log in the run folder."""
    levels = [PRESET_V, thresholds[0], thresholds[1]]
    with open(bench.folder / "oscillator_steps.log", "w") as steps:
        probes = probe_bands(bench)
        print(", ".join(f"band {c}: {f / 1e6:.1f} MHz" for c, f in zip(PROBE_BANDS, probes)), file=steps)

        def points(band, chain=False):
            reading = band_points(bench, band, levels, chain)
            print(f"band {band}: " + ", ".join(f"{f / 1e6:.1f} MHz and {g / 1e6:.1f} MHz/V at {v:.4f} V"
                                               for v, f, g in zip(levels, reading["freqs"], reading["gains"]))
                  + f", {reading['load'] * 1e15:.1f} fF on vtune", file=steps)
            return reading

        # band nearest the target at the preset, checked against its neighbour
        code = nearest_band(PROBE_BANDS, probes, TARGET_HZ)
        measured = {code: points(code, chain=True)}
        delay = measured[code]["divider_delay"]
        print(f"divider delay {delay * 1e12:.1f} ps in band {code}", file=steps)
        other = nearer_neighbour(code, measured[code]["freqs"][0], TARGET_HZ, PROBE_BANDS, probes, NEIGHBOUR_MARGIN)
        if other != code:
            measured[other] = points(other)
            code = min(measured, key=lambda band: abs(measured[band]["freqs"][0] - TARGET_HZ))

        # every band that holds lock, picked outward from the lock band as the model bench picks its curves
        measured = model.lock_bands(measured, code, holds_lock,
                                    lambda reach, inner: clear_of_target(reach, inner, PROBE_BANDS, probes),
                                    lambda codes: {band: points(band) for band in codes})
        holding = {band: reading for band, reading in measured.items() if holds_lock(reading)}
        print(f"bands holding lock: {', '.join(str(band) for band in sorted(holding)) or 'none'}", file=steps)

        freqs, gains, load = (measured[code][key] for key in ("freqs", "gains", "load"))
        try:
            lock_v, kvco = lock_point(levels, freqs, gains, TARGET_HZ)
        except MeasureError:
            # A band that reaches 4.80 GHz only outside the window gets its lock point from the gain at
            # the nearer threshold, and the runs below take place at that threshold.
            end = int(np.argmin([abs(f - TARGET_HZ) for f in freqs[1:]])) + 1
            kvco = gains[end]
            if kvco <= 0:
                raise
            lock_v = levels[end] + (TARGET_HZ - freqs[end]) / kvco
            print(f"band {code} reaches 4.80 GHz outside the window", file=steps)
        if load <= 0:
            raise MeasureError(f"band {code} gives a load of {load:g} F on vtune")
        print(f"lock in band {code} at {lock_v:.4f} V, {kvco / 1e6:.1f} MHz/V", file=steps)
    return {"code": code, "levels": levels, "freqs": freqs, "gains": gains, "lock_v": lock_v, "kvco": kvco,
            "tank_load": load, "divider_delay": delay, "holding": holding}


def thresholds(bench):
    """The tune monitor's thresholds at this corner, measured in this run."""
    return window.thresholds(bench.run("window", window.threshold_body(bench.vdd)))


def held_charges(bench, vtune):
    """The shared charge run into vtune held at vtune: its figures, the widths of the up and down pulses
    nearest zero lag, and how much later the feedback reaches the detector than its source."""
    lags = detector.GAIN_LAGS
    # the pump current comes from pump_dc, so the run ends without the held spans
    bench.run("held", detector.body(bench.vdd, vtune, BUFFER, BUFFER, lags, held=False),
              "set wr_singlescale\nset wr_vecnames\n" + detector.control(lags, held=False, ceiling=HELD_STEP))
    table = measure.read_waveforms(bench.folder / "detector.txt")
    found = detector.figures(table, bench.vdd, lags, held=False)
    measured = detector.plan(lags)[2]
    found_lags = lags_by_edge(table, bench.vdd, measured)
    nearest = measured[int(np.argmin(np.abs(found_lags)))]
    widths = [pulse_width(table["time"], table[node], bench.vdd / 2, nearest - 2e-9, nearest + 2e-9)
              for node in ("v(up)", "v(dn)")]
    offset = float(np.median(np.asarray(found_lags) - np.asarray(lags)))
    return found, widths, offset


def lags_by_edge(table, vdd, measured):
    """Lag at the detector's inputs of each measured cycle, in the plan's order."""
    reference = measure.edge_times(table["time"], table["v(refin)"], vdd / 2)
    feedback = measure.edge_times(table["time"], table["v(fbin)"], vdd / 2)
    nearest = [reference[np.argmin(np.abs(reference - edge))] for edge in measured]
    return [float(measure.phase_errors([edge], feedback)[0]) for edge in nearest]


def filter_body(bench, load_f):
    """The stages of the charge run with the pump into the loop filter and the other loads on vtune, and
    clocks of one lag throughout."""
    edge = detector.EDGE
    high = PERIOD / 2 - edge
    return f""".param lag=0
.param vtune={PRESET_V}
Vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - edge / 2:.6g} {edge:.6g} {edge:.6g} {high:.6g} {PERIOD:.6g})
Rref ref_source ref {detector.SOURCE_OHMS}
Vfb fb_source 0 pulse(0 {{vdd}} {{{FIRST_EDGE - edge / 2:.6g}+lag}} {edge:.6g} {edge:.6g} {high:.6g} {PERIOD:.6g})
Rfb fb_source fb {detector.SOURCE_OHMS}
{detector.stages(bench.vdd, BUFFER, BUFFER)}Vsense out vtune 0
Xfilter vtune vdd 0 loop_filter
Cload vtune 0 {load_f:.4g}
{DETECTOR_RESET} v(vtune)={{vtune}} v(xfilter.zero)={{vtune}}
"""


def filter_runs(bench, load_f, runs):
    """Net charge into vtune over the last reference cycle, with the waveforms, for each (name, vtune, lag)."""
    stop = FIRST_EDGE + CYCLES * PERIOD
    vectors = "v(refin) v(fbin) v(up) v(dn) v(vtune) i(vsense)"
    control = [f"save {vectors}", "set wr_singlescale", "set wr_vecnames"]
    for name, vtune, lag in runs:
        control += [f"alterparam vtune = {vtune}", f"alterparam lag = {lag:.6g}", "reset",
                    f"tran {STEP:.3g} {stop:.4g} 0 {FILTER_CEILING:.3g}", f"wrdata {name}.txt {vectors}", "destroy all"]
    bench.run("filter", filter_body(bench, load_f), "\n".join(control))
    results = {}
    start = FIRST_EDGE + (CYCLES - 1) * PERIOD - PERIOD / 4
    for name, vtune, lag in runs:
        time, refin, fb, up, dn, vtune_wave, current = bench.table(f"{name}.txt", 7)
        # ngspice's current is from out into the sense source, so it is the pump's output current
        charge = cycle_charge(time, current, start, start + PERIOD)
        half = bench.vdd / 2
        reference = measure.edge_times(time, refin, half)
        feedback = measure.edge_times(time, fb, half)
        reference = reference[reference >= start][:1]
        feedback = feedback[feedback >= start - PERIOD / 2][:2]
        if reference.size == 0 or feedback.size == 0:
            raise MeasureError(f"{name}: no clock edge at the detector in the measured cycle")
        input_lag = float(feedback[np.argmin(np.abs(feedback - reference[0]))] - reference[0])
        results[name] = {"charge": charge, "input_lag": input_lag, "time": time, "vtune": vtune_wave,
                         "up": up, "dn": dn, "start": start}
    return results


def pulse_width(time, signal, level, start, stop):
    """Length of the first high pulse of signal inside start to stop."""
    rising = measure.edge_times(time, signal, level, rising=True)
    falling = measure.edge_times(time, signal, level, rising=False)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size == 0:
        raise MeasureError("no pulse in the window")
    after = falling[falling > rising[0]]
    if after.size == 0:
        raise MeasureError("the pulse does not end")
    return float(after[0] - rising[0])


def pump_dc(bench, vtune):
    """DC up and down currents into a held vtune, the leakage with the pump idle, and the pump's
    capacitance on vtune at the reference frequency."""
    loads = "\n".join(detector.BIAS_LOADS.values())
    body = f"""Vvdd vdd 0 {{vdd}}
.param upon=1
.param dnon=0
Vup upsrc 0 {{upon*vdd}}
Vupb upbsrc 0 {{(1-upon)*vdd}}
Vdn dnsrc 0 {{dnon*vdd}}
Vdnb dnbsrc 0 {{(1-dnon)*vdd}}
Rup upsrc up 1k
Rupb upbsrc upb 1k
Rdn dnsrc dn 1k
Rdnb dnbsrc dnb 1k
Ren vdd en 1k
Vout out 0 dc {vtune:.6f} ac 1
Xpump up upb dn dnb en out ib_pump vdd 0 charge_pump
Xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias
{loads}
"""
    control = f"""op
let iup = i(vout)
alterparam upon=0
alterparam dnon=1
reset
op
let idn = -i(vout)
alterparam dnon=0
reset
op
let idle = i(vout)
ac lin 1 {REFERENCE_HZ} {REFERENCE_HZ}
let cout = -imag(i(vout)) / (2 * pi * {REFERENCE_HZ})
let up_ua = op1.iup * 1e6
let down_ua = op2.idn * 1e6
let cout_ff = real(cout) * 1e15
let idle_na = op3.idle * 1e9
echo "up_ua = $&up_ua"
echo "idle_na = $&idle_na"
echo "down_ua = $&down_ua"
echo "cout_ff = $&cout_ff"
"""
    text = bench.run("pump_dc", body, control)
    return printed(text, "up_ua"), printed(text, "down_ua"), printed(text, "cout_ff"), printed(text, "idle_na")


def main():
    bench = Bench()

    low_v, high_v = thresholds(bench)
    lock = oscillator_lock(bench, (low_v, high_v))
    lock_v = lock["lock_v"]
    at = min(max(lock_v, low_v), high_v)

    # DC pump current and its load on vtune
    up_ua, down_ua, pump_ff, idle_na = pump_dc(bench, at)
    icp = (up_ua + down_ua) / 2 * 1e-6
    load = lock["tank_load"] + pump_ff * 1e-15

    # filter values and the other loads on vtune from the model bench's own AC run
    shared = decks.Bench("blocks/oscillator.spice", "build/model")
    filter_values, others = model.loads(shared, decks.Runner(shared, 1), at)
    with open(bench.folder / "run_times.log", "a") as times:
        print(f"loads: {shared.times['loads']:.1f} s, CPU {shared.cpu['loads']:.1f} s", file=times)

    # gains from the charge into a held vtune, the one method of the detector benches
    found, (width_up, width_dn), offset = held_charges(bench, at)
    gain_near, gain_wide = detector.gains(found)
    near = np.abs(found["lag"]) <= detector.NEAR_LOCK
    zero, _ = zero_lag(found["lag"][near], found["charge"][near])

    # zero-charge runs with the filter on vtune, at the lock point and at the window's edges
    start_lag = zero - offset
    runs = [("locked", at, start_lag), ("edge_low", low_v, start_lag), ("edge_high", high_v, start_lag)]
    results = filter_runs(bench, load, runs)
    static = [results[name]["input_lag"] - results[name]["charge"] / gain_near for name, _, _ in runs]

    locked = results["locked"]
    chosen = locked["time"] >= locked["start"]
    time, vtune = locked["time"][chosen], locked["vtune"][chosen]
    trend = np.polyval(np.polyfit(time, vtune, 1), time)
    ripple = measure.tone_amplitude(time, vtune - trend, REFERENCE_HZ)

    # The spur takes the greatest gain of the lock band between the thresholds, since the loop may sit
    # anywhere in the window and the gain peaks inside it.
    spur_kvco, spur_at = greatest_gain(lock["levels"], lock["freqs"], lock["gains"])
    spur = measure.spur_dbc(spur_kvco, ripple, REFERENCE_HZ)

    # the loop through the model's loop gain, at every band that holds lock
    loop_load = lock["tank_load"] + others
    parameters = loop_parameters(lock, found, gain_near, icp, filter_values, loop_load)
    rows, least, greatest, margin = seed_loop(parameters, loop_points(lock["holding"], lock["levels"]))
    with open(bench.folder / "loop_points.log", "w") as log:
        for row in rows:
            print(f"band {row['code']} {row['label']} at {row['vtune']:.4f} V: {row['kvco'] / 1e6:.1f} MHz/V, "
                  f"{row['bandwidth'] / 1e6:.4f} MHz, {row['margin']:.2f} deg", file=log)

    figures = {
        "static_error_ps": worst_magnitude(static) * 1e12,
        "static_zero_ps": static[0] * 1e12,
        "gain_20_ua": gain_near * 1e6,
        "gain_100_ua": gain_wide * 1e6,
        "icp_ua": icp * 1e6,
        "gain_error_pct": gain_error_pct([gain_near, gain_wide], icp),
        "spur_dbc": spur,
        "spur_kvco_mhz_per_v": spur_kvco / 1e6,
        "spur_kvco_at_v": spur_at,
        "ripple_uv": ripple * 1e6,
        "kvco_mhz_per_v": lock["kvco"] / 1e6,
        "kvco_low_mhz_per_v": lock["gains"][1] / 1e6,
        "kvco_high_mhz_per_v": lock["gains"][2] / 1e6,
        "window_low_v": low_v,
        "window_high_v": high_v,
        "lock_band": lock["code"],
        "lock_v": lock_v,
        "tank_load_ff": lock["tank_load"] * 1e15,
        "pump_load_ff": pump_ff,
        "pump_idle_na": idle_na,
        "pulse_up_ps": width_up * 1e12,
        "pulse_dn_ps": width_dn * 1e12,
        "static_edge_low_ps": static[1] * 1e12,
        "static_edge_high_ps": static[2] * 1e12,
        "loop_bands": len(lock["holding"]),
        "divider_delay_ps": lock["divider_delay"] * 1e12,
        "loop_load_ff": loop_load * 1e15,
        "filter_r_kohm": filter_values["r"] / 1e3,
        "filter_c1_pf": filter_values["c1"] * 1e12,
        "filter_c2_pf": filter_values["c2"] * 1e12,
        "bandwidth_least_mhz": least / 1e6,
        "bandwidth_greatest_mhz": greatest / 1e6,
        "phase_margin_least_deg": margin,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, decks.SimulationError, KeyError, OSError) as error:
        print(f"pfd_pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
