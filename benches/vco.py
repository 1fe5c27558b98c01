# vco bench
import argparse
import csv
import functools
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import printed  # noqa: E402
from measure import read_columns  # noqa: E402
import window  # noqa: E402

BANDS = 16
UNITS = 15
VTUNE = [round(0.5 + 0.1 * i, 2) for i in range(9)]
WINDOW = (0.7, 1.2)
TARGET_MHZ = 4800.0
PRESET_V = 0.95
# The tank runs at 7 ps, and each frequency it shows is converted to what a 3.5 ps run shows, since the
# trapezoidal rule reads the tank slower at a longer step and the limits were set on 3.5 ps runs.
STEP_PS = 7
REFERENCE_STEP_PS = 3.5
SETTLE_NS = 30
CURVE_SETTLE_NS = 24
RAMP_NS = 1
HOLD_NS = 6
MEASURE_NS = 4
PROCESSES = 3
KICK_A = 2e-3
LOAD_POINTS = (0.5, 0.95, 1.3)
LOAD_STEP_V = 0.05
LOAD_CYCLES = 20
LOAD_HOLD_NS = 6
TC_VTUNE = 0.95
TC_SHIFT_C = 20
TEMPERATURE_SETTLE_NS = 26
PUMP_STOP_NS = 60
PUMP_FLOOR_HINT_V = 0.46
START_FREQUENCIES = (3e9, 7e9, 2001)
STEP_START_US = 2
STEP_STOP_US = 60
EDGE_US = 1e-4
PUSH_STEP_V = 0.025
RIPPLE_HZ = 10e6
RIPPLE_V = 0.02
RIPPLE_PERIODS = 1
STEP_CODES = (7, 3)
LINE_MOVE_SHARE = 0.1
SNAPSHOT_SHARES = (0.25, 0.5, 0.75)
STEP_VTUNE = 0.9
# Shorter runs against the 30 ns settle and the 120 ns pump run, at tt from the same circuit: lowest band
# 4483.1 MHz (was 4482.9), lock-point gains 272.4 and 295.6 MHz/V (272.4 and 295.6), flatness 0.742, pushing
# -536.9 and +27.3 MHz/V (the same), step move 0.490 of the window, tuning stress 1.730 V. The temperature runs
# settle 26 ns, which moved pushing at DC by 0.2 MHz/V at ss_hot, and the pump's vtune and stress read the same
# to five digits over 60 ns as over 120. The ripple run keeps its 30 ns, since 24 ns moved its vtune tone by
# 0.1 mV at ss_hot. Every band keeps the full staircase, because three levels with 4 ns ramps read the top
# band 3.4 MHz low and the overlap 2.9 % low at ss_hot.
# Bands 2 to 6 hold 4.80 GHz at every corner and run first, so the preset band's decks can start on them.
LOCK_BANDS = (2, 3, 4, 5, 6)
NQS_BANDS = (0, 5, 10, 15)
NQS_VTUNE = (0.5, 0.9, 1.3)
NQS_DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
TAIL_ID = "@m.x_osc.x_tail.x_source.msky130_fd_pr__nfet_01v8[id]"
PAIR_GM = "@m.x_osc.x_tank.x_pair_{side}.msky130_fd_pr__nfet_01v8_lvt[gm]"


MeasureError = measure.MeasureError


# measurements

def rising_crossings(time, signal, level=0.0):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal one-dimensional arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    below, above = signal[:-1], signal[1:]
    index = np.nonzero((below < 0) & (above >= 0))[0]
    share = -below[index] / (above[index] - below[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, signal, start, least=4):
    edges = rising_crossings(time, signal)
    edges = edges[edges >= start]
    if edges.size < least:
        raise MeasureError(f"only {edges.size} rising crossings after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def reference_frequency(freq, step_ps):
    """Frequency in Hz that a run at REFERENCE_STEP_PS shows for a tank that a run at step_ps shows at freq."""
    values = np.atleast_1d(np.asarray(freq, dtype=float))
    true = np.array([measure.trapezoidal_frequency(value, step_ps * 1e-12) for value in values])
    reference = REFERENCE_STEP_PS * 1e-12
    shown = np.arctan(np.pi * true * reference) / (np.pi * reference)
    return float(shown[0]) if np.ndim(freq) == 0 else shown


def amplitude(time, signal, start):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    window = signal[time >= start]
    if window.size < 2:
        raise MeasureError("no samples in the window")
    return (window.max() - window.min()) / 2


def overlaps(curves):
    """Overlap of each adjacent pair of bands in % of their step, lowest band first."""
    if len(curves) < 2:
        raise MeasureError("at least two bands are needed")
    ordered = sorted(curves, key=lambda band: np.mean(band[1]))
    shares = []
    for (low_v, low_f), (high_v, high_f) in zip(ordered, ordered[1:]):
        # the step is taken over the levels that both bands were measured at
        low_v, low_f, high_v, high_f = (np.asarray(values, dtype=float) for values in (low_v, low_f, high_v, high_f))
        common = np.intersect1d(np.round(low_v, 6), np.round(high_v, 6))
        if common.size == 0:
            raise MeasureError("two bands share no tuning voltage")
        step = (np.mean(high_f[np.isin(np.round(high_v, 6), common)])
                - np.mean(low_f[np.isin(np.round(low_v, 6), common)]))
        if step <= 0:
            raise MeasureError("two bands have the same frequency")
        shares.append(100 * (np.max(low_f) - np.min(high_f)) / step)
    return shares


def lock_band(curves, target, preset):
    """Index of the band whose tuning voltage at the target lies nearest the preset."""
    best, distance = None, None
    for index, (vtune, freq) in enumerate(curves):
        vtune = np.asarray(vtune, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if not (freq.min() <= target <= freq.max()):
            continue
        order = np.argsort(freq)
        where = np.interp(target, freq[order], vtune[order])
        if distance is None or abs(where - preset) < distance:
            best, distance = index, abs(where - preset)
    if best is None:
        raise MeasureError(f"no band reaches {target:g}")
    return best


def lock_points(curves, target, low, high):
    """Bands that reach the target with vtune inside low to high, as (band, vtune at the target)."""
    found = []
    for index, (vtune, freq) in enumerate(curves):
        vtune = np.asarray(vtune, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if vtune.shape != freq.shape or vtune.size < 2 or np.any(np.diff(vtune) <= 0):
            raise MeasureError("a band curve needs increasing tuning voltages and one frequency each")
        if np.any(np.diff(freq) <= 0):
            raise MeasureError(f"band {index} does not rise with vtune")
        if freq[0] <= target <= freq[-1]:
            where = float(np.interp(target, freq, vtune))
            if low - 1e-9 <= where <= high + 1e-9:
                found.append((index, where))
    return found


def load_capacitance(time, current, start, period, cycles, step_v):
    """Capacitance seen by a source that steps by step_v at start: the charge it delivers over whole periods
    of the tank after the step, less what its mean current over as many periods before the step would have
    delivered. Whole periods cancel the ripple that the oscillating tank draws."""
    time, current = measure._checked(time, current)
    if step_v == 0 or period <= 0 or cycles < 1:
        raise MeasureError("a load step needs a voltage step and a whole number of periods after it")
    length = cycles * period
    if time[0] > start - length or time[-1] < start + length:
        raise MeasureError("the record does not cover the windows around the step")
    grid_before = np.linspace(start - length, start, 64 * cycles + 1)
    grid_after = np.linspace(start, start + length, 64 * cycles + 1)
    baseline = np.trapezoid(np.interp(grid_before, time, current), grid_before) / length
    charge = np.trapezoid(np.interp(grid_after, time, current) - baseline, grid_after)
    return float(charge / step_v)


def startup_margin(freq, impedance, gm):
    """Transconductance of one pair device over the transconductance the tank needs, from the differential
    impedance across the tank at its operating point with no swing. At the frequency where the impedance is
    real the admittance is the tank's loss less gm/2, so the need is twice that loss."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape or freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("an impedance sweep needs rising frequencies and one value each")
    if not (np.all(np.isfinite(impedance)) and gm > 0):
        raise MeasureError("the impedance or the transconductance is not usable")
    reactive = impedance.imag
    index = np.nonzero(np.sign(reactive[:-1]) != np.sign(reactive[1:]))[0]
    if index.size != 1:
        raise MeasureError(f"the impedance turns real {index.size} times in the sweep, not once")
    i = index[0]
    share = reactive[i] / (reactive[i] - reactive[i + 1])
    admittance = 1 / (impedance[i] + share * (impedance[i + 1] - impedance[i]))
    loss = admittance.real + gm / 2
    if loss <= 0:
        raise MeasureError("the tank shows no loss")
    return float(gm / (2 * loss)), float(freq[i] + share * (freq[i + 1] - freq[i]))


def full_swing_time(time, line, start, low, high):
    """Time of a full swing at the rate of the 10 to 90% part of a line's step."""
    time = np.asarray(time, dtype=float)
    line = np.asarray(line, dtype=float)
    if high <= low:
        raise MeasureError("the line's levels are reversed")
    chosen = time >= start
    time, line = time[chosen], line[chosen]
    rising = line[-1] > line[0]
    shares = (line - low) / (high - low) if rising else (high - line) / (high - low)
    if shares.size < 2 or shares[-1] < 0.9:
        raise MeasureError("the line does not finish its step")
    ten = rising_crossings(time, shares, 0.1)
    ninety = rising_crossings(time, shares, 0.9)
    if ten.size == 0 or ninety.size == 0:
        raise MeasureError("the line never crosses 10 and 90% of its step")
    return (ninety[0] - ten[0]) / 0.8


def starts(time, signal, middle, late):
    """Whether an oscillation has started and holds: large at the end and not decaying since the middle window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = signal[(time >= middle[0]) & (time < middle[1])]
    last = signal[(time >= late[0]) & (time < late[1])]
    if before.size < 2 or last.size < 2:
        raise MeasureError("a start-up window holds no samples")
    held = (last.max() - last.min()) / 2
    return bool(held > 0.1 and held >= 0.8 * (before.max() - before.min()) / 2)


def instantaneous_frequency(time, signal):
    """One frequency for each period between rising crossings, placed at the middle of that period."""
    edges = rising_crossings(time, signal)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising crossings")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def tone(time, value, hertz, begin, end):
    """Complex amplitude of the component at hertz over begin to end, so that the signal holds
    Re(tone * exp(2j pi hertz t)), from a least-squares fit that also takes out an offset and a drift."""
    time, value = measure._checked(time, value)
    if hertz <= 0 or end <= begin:
        raise MeasureError("a tone needs a positive frequency and a window")
    periods = (end - begin) * hertz
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"the window holds {periods:.3f} periods, not a whole number")
    if time[0] > begin + 1e-15 or time[-1] < end - 1e-15:
        raise MeasureError("the record does not cover the window")
    chosen = (time >= begin) & (time <= end)
    if chosen.sum() < 16 * round(periods):
        raise MeasureError("too few samples in the window")
    time, value = time[chosen], value[chosen]
    phase = 2 * np.pi * hertz * time
    basis = np.column_stack([np.ones_like(time), (time - (begin + end) / 2) / (end - begin), np.cos(phase), np.sin(phase)])
    weights = np.gradient(time)
    root = np.sqrt(weights / weights.mean())
    fit = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)[0]
    return complex(fit[2], -fit[3])


def pushing(time, differential, supply, hertz, begin, end, step_ps=REFERENCE_STEP_PS):
    """Frequency moved per volt of supply at hertz, in Hz/V, signed by the part in phase with the supply."""
    middles, freq = instantaneous_frequency(time, differential)
    # Only the periods near the window are converted, because the first picoseconds of a run can cross
    # zero twice on a tiny wiggle and give a period far too short to convert (ff_cold, run
    # build/work/after_ff_cold_failed).
    near = (middles >= begin - 1e-9) & (middles <= end + 1e-9)
    middles, freq = middles[near], reference_frequency(freq[near], step_ps)
    frequency_tone = tone(middles, freq, hertz, begin, end)
    supply_tone = tone(time, supply, hertz, begin, end)
    if abs(supply_tone) < 1e-4:
        raise MeasureError(f"the supply carries only {abs(supply_tone) * 1e3:.3g} mV at {hertz:g} Hz")
    ratio = frequency_tone / supply_tone
    return float(np.sign(ratio.real) * abs(ratio))


def lines_moved(time, lines, start, stop, step_v, share=LINE_MOVE_SHARE):
    """Number of lines that move by more than share of a full step between start and stop."""
    time = np.asarray(time, dtype=float)
    lines = np.atleast_2d(np.asarray(lines, dtype=float))
    if step_v <= 0 or lines.shape[1] != time.size or stop <= start:
        raise MeasureError("a line count needs a full step, a window and one sample of each line each time")
    if not np.all(np.isfinite(lines)):
        raise MeasureError("a line holds a value that is not finite")
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 2 or time[0] > start:
        raise MeasureError("the window holds no samples")
    before = np.array([np.interp(start, time, line) for line in lines])
    moves = np.abs(lines[:, chosen] - before[:, None]).max(axis=1)
    return int(np.count_nonzero(moves > share * step_v))


def snapshot_times(time, lines, start, stop, shares=SNAPSHOT_SHARES):
    """Times at which the line that moves most between start and stop has made each share of its move."""
    time = np.asarray(time, dtype=float)
    lines = np.atleast_2d(np.asarray(lines, dtype=float))
    if lines.shape[1] != time.size or not np.all(np.isfinite(lines)) or stop <= start:
        raise MeasureError("snapshots need a window and one sample of each line each time")
    chosen = (time >= start) & (time <= stop)
    before = np.array([np.interp(start, time, line) for line in lines])
    after = np.array([np.interp(stop, time, line) for line in lines])
    mover = int(np.argmax(np.abs(after - before)))
    move = after[mover] - before[mover]
    if move == 0:
        raise MeasureError("no line moves")
    progress = (lines[mover, chosen] - before[mover]) / move
    times = []
    for share in shares:
        found = rising_crossings(time[chosen], progress, share)
        if found.size == 0:
            raise MeasureError(f"line b{mover} never makes {share:.0%} of its move")
        times.append(float(found[0]))
    return times


def step_excursion(freqs):
    """Largest distance from the first frequency over a step's snapshots, and that as a share of the
    settled step (the last frequency less the first)."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 3 or not np.all(np.isfinite(freqs)):
        raise MeasureError("an excursion needs a start, a snapshot or more and an end")
    settled = freqs[-1] - freqs[0]
    if settled == 0:
        raise MeasureError("the step does not move the frequency")
    excursion = float(np.abs(freqs - freqs[0]).max())
    return excursion, excursion / abs(settled)


def tracker_moves(curves, target, low, high):
    """For each band that holds the target with vtune inside low to high, the move of the operating point
    when the tracker steps the bank: up a band from the high threshold and down a band from the low one,
    as (band, neighbour, volts)."""
    moves = []
    for band, _ in lock_points(curves, target, low, high):
        vtune, freq = (np.asarray(values, dtype=float) for values in curves[band])
        for neighbour in (band - 1, band + 1):
            if not 0 <= neighbour < len(curves):
                continue
            # a step to a faster band starts from the high threshold
            start = high if np.mean(curves[neighbour][1]) > freq.mean() else low
            held = float(np.interp(start, vtune, freq))
            other_vtune, other_freq = (np.asarray(values, dtype=float) for values in curves[neighbour])
            if not other_freq[0] <= held <= other_freq[-1]:
                raise MeasureError(f"band {neighbour} does not reach {held:.1f} MHz inside its sweep")
            moves.append((band, neighbour, abs(float(np.interp(held, other_freq, other_vtune)) - start)))
    if not moves:
        raise MeasureError("no band with a neighbour holds the target inside the window")
    return moves


# stress

def _stress_inputs(*vectors):
    checked = []
    for vector in vectors:
        if vector is None:
            raise MeasureError("a stress reading is missing a vector")
        vector = np.asarray(vector, dtype=float)
        if vector.ndim != 1 or vector.size == 0 or not np.all(np.isfinite(vector)):
            raise MeasureError("a stress vector is empty or holds a value that is not finite")
        checked.append(vector)
    if len({vector.size for vector in checked}) != 1:
        raise MeasureError("the stress vectors differ in length")
    return checked


def unit_stress(outp, outn, low, high, any_on, any_off):
    """Largest gate-to-line voltage of a bank unit: on units sit on the low level and off units on the high one."""
    outp, outn = _stress_inputs(outp, outn)
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise MeasureError("the line levels are missing or reversed")
    worst = 0.0
    top, bottom = max(outp.max(), outn.max()), min(outp.min(), outn.min())
    if any_on:
        worst = max(worst, top - low, low - bottom)
    if any_off:
        worst = max(worst, top - high, high - bottom)
    return float(worst)


def pair_stress(outp, outn, tail):
    outp, outn, tail = _stress_inputs(outp, outn, tail)
    return float(max(np.abs(outn - tail).max(), np.abs(outp - tail).max(), np.abs(outp - outn).max()))


def tune_stress(outp, outn, vtune):
    outp, outn, vtune = _stress_inputs(outp, outn, vtune)
    return float(max((outp - vtune).max(), (outn - vtune).max(), (vtune - outp).max(), (vtune - outn).max()))


# decks

def code_levels(code, vdd):
    return [vdd if (code >> i) & 1 else 0 for i in range(4)]


# bias and the tank's loads in the IP
OSCILLATOR_LOADS = ["X_bias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias",
                    "X_buf outp outn clk ib_buf vdd 0 vco_buf",
                    "X_first clk q qb vdd 0 tspc_div2",
                    "X_cml outp outn adc_p adc_n ib_cml vdd 0 cml_out",
                    "C_adc_p adc_p 0 100f",
                    "C_adc_n adc_n 0 100f"]


def fixture(environment, vdd, code, pump=False, supply="{vdd}", code_from_supply=False, monitor=False):
    """Oscillator level fed from the bias block and loaded as in the IP, band code through 1 kOhm."""
    lines = [f"X_osc outp outn vtune band0 band1 band2 band3 ready ib_tail ib_bank vdd 0 {environment['oscillator']}",
             *OSCILLATOR_LOADS, f"V_supply vdd 0 {supply}"]
    if monitor:
        lines += ["X_monitor vtune vt_hi vt_lo ib_mon vdd 0 tune_monitor", "C_hi vt_hi 0 2f", "C_lo vt_lo 0 2f"]
    else:
        lines.append("X_load_monitor ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    if not pump:
        lines.append("X_load_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    for i, level in enumerate(code_levels(code, vdd)):
        if code_from_supply:
            # the logic's outputs follow its supply
            lines.append(f"R_band{i} {'vdd' if level else '0'} band{i} 1k")
        else:
            lines += [f"V_band{i} code{i} 0 {level}", f"R_band{i} code{i} band{i} 1k"]
    lines.append(kick(KICK_A))
    return lines


def kick(amps):
    """A 100 ps current pulse across the tank starts each run. An .ic kick would leave a large DC current in the coil."""
    return f"I_kick outn outp pulse(0 {amps:.3g} 10p 20p 20p 100p 1)"


def head(title, environment):
    lines = [f"* {title}", f".include {environment['header']}", f".include {environment['netlist']}"]
    lines += [f".include {path}" for path in environment["extra"]]
    return lines + [f".include {environment['root']}/blocks/oscillator.spice", ".option method=trap"]


def pwl(corners):
    return "pwl(" + " ".join(f"{time * 1e-9:.6g} {level:.4g}" for time, level in corners) + ")"


def sweep_corners(levels=VTUNE, settle=SETTLE_NS, ramp=RAMP_NS):
    """A settling hold at the first level, then a ramp and a hold for each next one."""
    corners = [(0, levels[0]), (settle, levels[0])]
    for level in levels[1:]:
        time = corners[-1][0]
        corners += [(time + ramp, level), (time + ramp + HOLD_NS, level)]
    return corners


def measure_windows(levels=VTUNE, settle=SETTLE_NS, ramp=RAMP_NS):
    return [(time - MEASURE_NS, time) for time, _ in sweep_corners(levels, settle, ramp)[1::2]]


def write_band(code, vdd, levels, settle=SETTLE_NS, ramp=RAMP_NS, step=STEP_PS):
    alters = [f"alter v_band{i} = {level}" for i, level in enumerate(code_levels(code, vdd))]
    return alters + [f"tran {step:g}p {sweep_corners(levels, settle, ramp)[-1][0]}n 0 {step:g}p",
                     f"wrdata curve{code:02d}.txt v(outp) v(outn) v(x_osc.tail) v(x_osc.b0) v(x_osc.b14) v(vtune)",
                     "destroy all"]


def curves_deck(environment, vdd, codes, levels=VTUNE, settle=SETTLE_NS, ramp=RAMP_NS):
    lines = head("vco bench, band curves", environment) + fixture(environment, vdd, codes[0])
    lines.append(f"V_tune vtune 0 {pwl(sweep_corners(levels, settle, ramp))}")
    lines += [".control", "save v(outp) v(outn) v(x_osc.tail) v(x_osc.b0) v(x_osc.b14) v(vtune)",
              "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += write_band(code, vdd, levels, settle, ramp, environment["step"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_corners():
    """Steps of LOAD_STEP_V centred on each load point, with a settling hold before the first."""
    corners, time = [], 0.0
    for index, point in enumerate(LOAD_POINTS):
        low, high = point - LOAD_STEP_V / 2, point + LOAD_STEP_V / 2
        hold = SETTLE_NS if index == 0 else LOAD_HOLD_NS
        corners += [(time, low), (time + hold, low)]
        time += hold
        corners += [(time + 0.05, high), (time + 0.05 + LOAD_HOLD_NS, high)]
        time += 0.05 + LOAD_HOLD_NS + RAMP_NS
    return corners


def load_deck(environment, vdd, code):
    lines = head("vco bench, load on vtune", environment) + fixture(environment, vdd, code)
    lines.append(f"V_tune vtune 0 {pwl(load_corners())}")
    # The load steps stay at the reference step, because at 7 ps the charge read 7 and 30 % low at 0.95
    # and 1.3 V (tt, run build/work/after_tt).
    step = REFERENCE_STEP_PS
    lines += [".control", "save v(outp) v(outn) i(v_tune)", f"tran {step:g}p {load_corners()[-1][0]}n 0 {step:g}p",
              "set wr_singlescale", "set wr_vecnames", "wrdata load.txt v(outp) v(outn) i(v_tune)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shifted_temperature(temperature):
    return temperature + TC_SHIFT_C if temperature + TC_SHIFT_C <= 125 else temperature - TC_SHIFT_C


def temperature_deck(environment, vdd, code, temperature):
    """Runs at the corner's temperature, at the corner with the supply PUSH_STEP_V higher, and at a shifted
    temperature, each from its own operating point with vtune held from vss. The pushed run starts from
    rest because the on level and the lines settle over microseconds."""
    lines = head("vco bench, temperature coefficient and supply pushing at DC", environment)
    lines += fixture(environment, vdd, code, code_from_supply=True) + [f"V_tune vtune 0 {TC_VTUNE}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    runs = (("corner", temperature, vdd), ("pushed", temperature, vdd + PUSH_STEP_V),
            ("shifted", shifted_temperature(temperature), vdd))
    for name, value, supply in runs:
        lines += [f"option temp={value}", f"alter v_supply = {supply:.6g}", f"save v(outp) v(outn) {TAIL_ID}",
                  f"tran {environment['step']:g}p {TEMPERATURE_SETTLE_NS + MEASURE_NS}n 0 {environment['step']:g}p",
                  f"wrdata temperature_{name}.txt v(outp) v(outn) {TAIL_ID}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ripple_stop_ns():
    return SETTLE_NS + RIPPLE_PERIODS * 1e9 / RIPPLE_HZ


def ripple_deck(environment, vdd, code, vtune):
    """A 10 MHz ripple on vdd while only the loop filter holds vtune, as in lock: the pump idle, the
    preset off and the monitor on vtune. Both filter nodes start at the lock point."""
    supply = f"sin({vdd:.6g} {RIPPLE_V:g} {RIPPLE_HZ:g} 0 0)"
    lines = head("vco bench, supply pushing at 10 MHz", environment)
    lines += fixture(environment, vdd, code, pump=True, supply=supply, code_from_supply=True, monitor=True)
    lines += ["X_pump up upb dn dnb en vtune ib_pump vdd 0 charge_pump", "X_filter vtune vdd 0 loop_filter",
              "X_preset vtune preset vdd 0 tune_preset", "R_preset 0 preset 1k"]
    for name, high in (("up", False), ("upb", True), ("dn", False), ("dnb", True), ("en", False)):
        lines.append(f"R_{name} {'vdd' if high else '0'} {name} 1k")
    lines.append(f".ic v(vtune)={vtune:.6g} v(x_filter.zero)={vtune:.6g}")
    lines += [".control", "save v(outp) v(outn) v(vdd) v(vtune)",
              f"tran {environment['step']:g}p {ripple_stop_ns() + 1:g}n 0 {environment['step']:g}p",
              "set wr_singlescale", "set wr_vecnames", "wrdata ripple.txt v(outp) v(outn) v(vdd) v(vtune)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(environment, vdd, code):
    """The pump pulls vtune down through the loop filter with dn held on. The operating point sets vtune
    at the pump's floor before the tank starts."""
    lines = head("vco bench, stress at the pump's lowest output", environment) + fixture(environment, vdd, code, pump=True)
    lines += ["X_pump up upb dn dnb en vtune ib_pump vdd 0 charge_pump", "X_filter vtune vdd 0 loop_filter"]
    for name, level in (("up", 0), ("upb", vdd), ("dn", vdd), ("dnb", 0), ("en", vdd)):
        lines += [f"V_{name} drive_{name} 0 {level}", f"R_{name} drive_{name} {name} 1k"]
    # Without a hint the operating point fails gmin and source stepping at ff_cold and the transient
    # op then runs for tens of minutes. The hint sits near the floor and does not move the result.
    lines += [f".nodeset v(vtune)={PUMP_FLOOR_HINT_V}"]
    step = environment["step"]
    lines += [".control", "save v(outp) v(outn) v(x_osc.tail) v(x_osc.b0) v(x_osc.b14) v(vtune)",
              f"tran {step:g}p {PUMP_STOP_NS}n 0 {step:g}p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata pump.txt v(outp) v(outn) v(x_osc.tail) v(x_osc.b0) v(x_osc.b14) v(vtune)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_points(environment, vdd, points):
    """Operating point with no swing and the impedance across the tank, at each (band, vtune)."""
    lines = head("vco bench, start-up", environment) + fixture(environment, vdd, points[0][0])[:-1]
    lines += [f"V_tune vtune 0 {points[0][1]}", "I_probe outn outp dc 0 ac 1"]
    start, stop, count = START_FREQUENCIES
    gains = " ".join(PAIR_GM.format(side=side) for side in ("p", "n"))
    lines += [".control", f"save all {TAIL_ID} {gains}", "set wr_singlescale", "set wr_vecnames"]
    for code, vtune in points:
        tag = startup_tag(code, vtune)
        lines += [f"alter v_band{i} = {level}" for i, level in enumerate(code_levels(code, vdd))]
        lines += [f"alter v_tune = {vtune}", "op",
                  f"let tail_current_{tag} = {TAIL_ID}", f"print tail_current_{tag}",
                  f"let gm_p_{tag} = {PAIR_GM.format(side='p')}", f"let gm_n_{tag} = {PAIR_GM.format(side='n')}",
                  f"print gm_p_{tag} gm_n_{tag}",
                  f"ac lin {count} {start:g} {stop:g}",
                  "let z_real = real(v(outp) - v(outn))", "let z_imag = imag(v(outp) - v(outn))",
                  f"wrdata impedance_{tag}.txt z_real z_imag", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_tag(code, vtune):
    return f"{code:02d}_{int(round(vtune * 100)):03d}"


def step_times():
    return STEP_START_US, STEP_START_US + STEP_STOP_US / 2, STEP_START_US + STEP_STOP_US


def step_deck(environment, vdd, code):
    """The driver and its tank with the tail off, since the 60 us step can't resolve the oscillation. The
    code steps up by one at the start and back at the middle."""
    before, after = code_levels(code, vdd), code_levels(code + 1, vdd)
    up, down, stop = step_times()
    lines = [f"* vco bench, one-unit band step from {code}", f".include {environment['header']}",
             f".include {environment['netlist']}", ".option method=trap",
             "X_driver band0 band1 band2 band3 " + " ".join(f"b{i}" for i in range(UNITS)) + " vtune ready ib_bank vdd 0 bank_driver",
             "X_tank outp outn tail vtune " + " ".join(f"b{i}" for i in range(UNITS)) + " 0 tank",
             "X_coil outp outn vdd 0 coil",
             "X_tail_off tail 0 0 sky130_fd_pr__res_high_po w=0.35 l=100",
             "X_bias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias"]
    for name in ("tail", "buf", "cml", "pump", "mon"):
        lines.append(f"X_load_{name} ib_{name} ib_{name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines += ["V_supply vdd 0 {vdd}", f"V_tune vtune 0 {STEP_VTUNE}"]
    for i in range(4):
        if before[i] == after[i]:
            lines += [f"V_band{i} code{i} 0 {before[i]}", f"R_band{i} code{i} band{i} 1k"]
        else:
            corners = [(0, before[i]), (up, before[i]), (up + EDGE_US, after[i]), (down, after[i]), (down + EDGE_US, before[i])]
            points = " ".join(f"{time * 1e-6:.9g} {level}" for time, level in corners)
            lines += [f"V_band{i} code{i} 0 pwl({points})", f"R_band{i} code{i} band{i} 1k"]
    saved = " ".join(f"v(b{i})" for i in range(UNITS))
    lines += [".control", "op", "let line_high = v(b0)", "let line_low = v(b14)", "print line_high line_low",
              f"save {saved}", f"tran 20n {stop}u", "set wr_singlescale", "set wr_vecnames",
              f"wrdata step{code:02d}.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def snapshot_deck(environment, vdd, code, snapshots):
    """The oscillator with every line forced to its voltage at each snapshot of a step, held as the band
    curves hold vtune. The driver behind the sources only trickles its slew current into them."""
    lines = head(f"vco bench, snapshots of the step from {code}", environment) + fixture(environment, vdd, code)
    lines.append(f"V_tune vtune 0 {STEP_VTUNE}")
    for unit in range(UNITS):
        lines.append(f"V_line{unit} x_osc.b{unit} 0 {pwl(sweep_corners([levels[unit] for levels in snapshots], CURVE_SETTLE_NS))}")
    stop = sweep_corners([0] * len(snapshots), CURVE_SETTLE_NS)[-1][0]
    step = environment["step"]
    lines += [".control", "save v(outp) v(outn)", f"tran {step:g}p {stop}n 0 {step:g}p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata snapshots{code:02d}.txt v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_deck(environment, vdd):
    lines = ["* vco bench, tracking window thresholds", f".include {environment['header']}",
             f".include {environment['netlist']}", window.threshold_body(vdd), ".end"]
    return "\n".join(lines) + "\n"


# NQS copies of the tank's capacitors

def kit_model_file(header):
    """The kit's MOS model file that the corner's header includes, which must lie under PDK_ROOT."""
    root = pathlib.Path(os.environ["PDK_ROOT"]).resolve()
    found = re.findall(r"^\.include\s+(\S*/models_fet\.spice)\s*$", pathlib.Path(header).read_text(), re.M)
    if len(found) != 1:
        raise MeasureError(f"the header includes {len(found)} MOS model files, not one")
    path = pathlib.Path(found[0]).resolve()
    if root not in path.parents:
        raise MeasureError(f"{path} is not under PDK_ROOT ({root})")
    return path


def nqs_models(text, devices=NQS_DEVICES):
    """Copies of the kit's subcircuits of devices, renamed nqs_DEVICE, with trnqsmod and acnqsmod on in every model."""
    copies = []
    for device in devices:
        name = f"sky130_fd_pr__{device}"
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text, re.M | re.S)
        if not found:
            raise MeasureError(f"the kit holds no subcircuit {name}")
        block = found.group(0)
        cards = len(re.findall(r"^\.model\s", block, re.M))
        block, transient = re.subn(r"\btrnqsmod\s*=\s*0\b", "trnqsmod = 1", block)
        block, small_signal = re.subn(r"\bacnqsmod\s*=\s*0\b", "acnqsmod = 1", block)
        if cards == 0 or transient != cards or small_signal != cards:
            raise MeasureError(f"{name}: {cards} models, NQS set in {transient} and {small_signal} of them")
        block = re.sub(rf"^(\.subckt\s+){name}\b", rf"\1nqs_{device}", block, flags=re.M)
        block = re.sub(rf"^(\.ends\s+){name}\b", rf"\1nqs_{device}", block, flags=re.M)
        copies.append(block)
    return "\n\n".join(copies) + "\n"


def nqs_tank(netlist, devices=NQS_DEVICES):
    """The tank from the netlist as tank_nqs, each MOS capacitor (drain tied to source) on its NQS copy."""
    found = re.search(r"^\.subckt\s+tank\s.*?^\.ends\s+tank\s*$", netlist, re.M | re.S)
    if not found:
        raise MeasureError("the netlist holds no tank")
    lines, moved = [], 0
    for line in found.group(0).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX":
            model = words[5]
            kit = model.lower().removeprefix("sky130_fd_pr__")
            if kit in devices and model.lower().startswith("sky130_fd_pr__") and words[1] == words[3]:
                words[5] = f"nqs_{kit}"
                line, moved = " ".join(words), moved + 1
        lines.append(line)
    if moved == 0:
        raise MeasureError("the tank holds no MOS capacitor")
    text = "\n".join(lines)
    text = re.sub(r"^(\.subckt\s+)tank\b", r"\1tank_nqs", text, flags=re.M)
    text = re.sub(r"^(\.ends\s+)tank\b", r"\1tank_nqs", text, flags=re.M)
    return text + "\n", moved


def nqs_oscillator(text):
    """The oscillator level as oscillator_nqs, with tank_nqs in place of the tank."""
    found = re.search(r"^\.subckt\s+oscillator\s.*?^\.ends\s+oscillator\s*$", text, re.M | re.S)
    if not found:
        raise MeasureError("blocks/oscillator.spice holds no oscillator")
    text = found.group(0)
    text, count = re.subn(r"^(X\S*\s.*\s)tank[ \t]*$", r"\1tank_nqs", text, flags=re.M | re.I)
    if count != 1:
        raise MeasureError(f"the oscillator holds {count} tanks")
    text = re.sub(r"^(\.subckt\s+)oscillator\b", r"\1oscillator_nqs", text, flags=re.M)
    text = re.sub(r"^(\.ends\s+)oscillator\b", r"\1oscillator_nqs", text, flags=re.M)
    return text + "\n"


def write_nqs_cells(environment, folder):
    models = nqs_models(kit_model_file(environment["header"]).read_text())
    tank, moved = nqs_tank(pathlib.Path(environment["netlist"]).read_text())
    oscillator = nqs_oscillator((pathlib.Path(environment["root"]) / "blocks" / "oscillator.spice").read_text())
    (folder / "nqs_models.spice").write_text("* kit MOS subcircuits with trnqsmod and acnqsmod on, written by the vco bench\n" + models)
    (folder / "nqs_cells.spice").write_text(f"* tank with {moved} MOS capacitors on NQS copies, written by the vco bench\n"
                                            + tank + oscillator)
    return [str(folder / "nqs_models.spice"), str(folder / "nqs_cells.spice")]


# simulation

def simulate(folder, name, deck):
    """Run a deck and return what it printed. Its notes and errors go to a file of their own, because
    ngspice writes them unbuffered and they would otherwise split printed lines."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes)
    text = (folder / f"{name}.log").read_text(errors="replace")
    both = text + "\n" + (folder / f"{name}.err").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in both or "\nError" in both:
        raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log and {name}.err")
    return text


def simulate_plan(folder, plan, workers=PROCESSES):
    """Run the decks of plan (name: (needs, build)) at most workers at a time, in the plan's order of
    preference. A deck is built, by build(texts), once every deck that it needs has run."""
    texts, running, waiting = {}, {}, dict(plan)
    for name, (needs, _) in plan.items():
        if any(need not in plan for need in needs):
            raise MeasureError(f"{name} needs a deck that the plan does not hold")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while waiting or running:
            for name in list(waiting):
                needs, build = waiting[name]
                if len(running) < workers and all(need in texts for need in needs):
                    del waiting[name]
                    running[pool.submit(simulate, folder, name, build(texts))] = name
            if not running:
                raise MeasureError("the plan's needs form a loop")
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for job in done:
                texts[running.pop(job)] = job.result()
    return texts


# runs

def band_curves(folder, stress, codes=range(BANDS), levels=VTUNE, settle=SETTLE_NS, ramp=RAMP_NS, step=STEP_PS):
    """Frequency and swing at each vtune of each band, and the stress over every window."""
    curves, swings = {}, {}
    for code in codes:
        time, outp, outn, tail, line_off, line_on, vtune = read_columns(folder / f"curve{code:02d}.txt", 7)
        freq, swing = [], []
        for (begin, end), level in zip(measure_windows(levels, settle, ramp), levels):
            begin, end = begin * 1e-9, end * 1e-9
            window = (time >= begin) & (time <= end)
            middle = (begin + end) / 2
            # A tank that can't sustain still rings after the kick, so each point must hold its swing.
            if not starts(time, outp - outn, (begin, middle), (middle, end)):
                raise MeasureError(f"band {code} at {level} V: the oscillation decays")
            freq.append(reference_frequency(frequency(time[window], (outp - outn)[window], begin), step) / 1e6)
            swing.append(amplitude(time[window], (outp - outn)[window], begin))
            stress["unit"] = max(stress["unit"], unit_stress(outp[window], outn[window], line_on[window].min(),
                                                             line_off[window].max(), code < UNITS, code > 0))
            stress["tune"] = max(stress["tune"], tune_stress(outp[window], outn[window], vtune[window]))
            stress["pair"] = max(stress["pair"], pair_stress(outp[window], outn[window], tail[window]))
        curves[code] = (np.array(levels), np.array(freq))
        swings[code] = swing
    return curves, swings


def pump_reading(folder, code, stress):
    time, outp, outn, tail, line_off, line_on, vtune = read_columns(folder / "pump.txt", 7)
    # Everything after the amplitude loop has settled counts, since vtune need not come to rest at the floor.
    window = time >= SETTLE_NS * 1e-9
    middle = (SETTLE_NS + PUMP_STOP_NS) / 2 * 1e-9
    if not starts(time, outp - outn, (SETTLE_NS * 1e-9, middle), (middle, PUMP_STOP_NS * 1e-9)):
        raise MeasureError("the tank does not oscillate with the pump on vtune")
    pump = {"unit": unit_stress(outp[window], outn[window], line_on[window].min(), line_off[window].max(),
                                code < UNITS, code > 0),
            "tune": tune_stress(outp[window], outn[window], vtune[window]),
            "pair": pair_stress(outp[window], outn[window], tail[window])}
    for key, value in pump.items():
        stress[key] = max(stress[key], value)
    return float(vtune[window].mean()), float(vtune[window].min()), pump


def startup_reading(folder, text, code, vtune):
    tag = startup_tag(code, vtune)
    gm = min(printed(text, f"gm_p_{tag}"), printed(text, f"gm_n_{tag}"))
    tail = printed(text, f"tail_current_{tag}")
    freq, real, imag = read_columns(folder / f"impedance_{tag}.txt", 3)
    margin, resonance = startup_margin(freq, real + 1j * imag, gm)
    return margin, tail, resonance


def step_reading(folder, text, code):
    """Line levels, the slews of the moving line, the lines that move in each step and the snapshots
    of every line along each step (before, during, after)."""
    high, low = printed(text, "line_high"), printed(text, "line_low")
    columns = read_columns(folder / f"step{code:02d}.txt", UNITS + 1)
    time, lines = columns[0], columns[1:]
    up, down, stop = (moment * 1e-6 for moment in step_times())
    moved, snapshots = [], []
    for start, end in ((up, down), (down, stop)):
        moved.append(lines_moved(time, lines, start, end, high - low))
        moments = [start] + snapshot_times(time, lines, start, end) + [end]
        snapshots.append([[float(np.interp(moment, time, line)) for line in lines] for moment in moments])
    rise = full_swing_time(time[time < down], lines[code][time < down], up, low, high)
    fall = full_swing_time(time, lines[code], down, low, high)
    return {"high": high, "low": low, "moved": moved, "snapshots": snapshots, "rise": rise, "fall": fall}


def snapshot_plan(snapshots):
    """The up step's snapshots and then the down step's, without the down step's first, which is the up step's last."""
    up, down = snapshots
    return up + down[1:]


def snapshot_reading(folder, code, count, step=STEP_PS):
    time, outp, outn = read_columns(folder / f"snapshots{code:02d}.txt", 3)
    freqs = []
    for begin, end in measure_windows([0] * count, CURVE_SETTLE_NS):
        begin, end = begin * 1e-9, end * 1e-9
        middle = (begin + end) / 2
        if not starts(time, outp - outn, (begin, middle), (middle, end)):
            raise MeasureError(f"snapshot of the step from {code} at {end * 1e9:g} ns: the oscillation decays")
        window = (time >= begin) & (time <= end)
        freqs.append(reference_frequency(frequency(time[window], (outp - outn)[window], begin), step) / 1e6)
    return freqs


class Bench:
    """One corner's runs. Readings that several decks need are made once, after the decks they come from."""

    def __init__(self, environment, folder, vdd, temperature):
        self.environment, self.folder, self.vdd, self.temperature = environment, folder, vdd, temperature
        self.step = environment["step"]
        self.stress = {"unit": 0.0, "tune": 0.0, "pair": 0.0}

    @functools.cached_property
    def lock(self):
        """Preset band and its lock point, from the bands that run first."""
        curves, _ = band_curves(self.folder, self.stress, LOCK_BANDS, VTUNE, CURVE_SETTLE_NS, step=self.step)
        ordered = [curves[code] for code in LOCK_BANDS]
        chosen = LOCK_BANDS[lock_band(ordered, TARGET_MHZ, PRESET_V)]
        vtune, freq = curves[chosen]
        return {"chosen": chosen, "where": float(np.interp(TARGET_MHZ, freq, vtune))}

    @functools.cached_property
    def curves(self):
        curves, swings = band_curves(self.folder, self.stress, range(BANDS), VTUNE, CURVE_SETTLE_NS, step=self.step)
        ordered = [curves[code] for code in range(BANDS)]
        chosen = lock_band(ordered, TARGET_MHZ, PRESET_V)
        if chosen != self.lock["chosen"]:
            raise MeasureError(f"the preset band is {chosen} over every band and {self.lock['chosen']} over bands 2 to 6")
        return {"curves": ordered, "swings": [swings[code] for code in range(BANDS)], "chosen": chosen,
                "where": self.lock["where"]}

    @functools.cached_property
    def steps(self):
        return {code: step_reading(self.folder, self.texts[f"step{code:02d}"], code) for code in STEP_CODES}

    def plan(self):
        environment, vdd = self.environment, self.vdd
        # Decks are listed in order of preference, bands 2 to 6 first since the preset band's decks wait for them.
        staircases = [[2, 5], [3, 4], [6]]
        plan = {f"curves{index}": ((), lambda texts, codes=codes: curves_deck(environment, vdd, codes, VTUNE, CURVE_SETTLE_NS))
                for index, codes in enumerate(staircases)}
        full = tuple(plan)
        for code in STEP_CODES:
            plan[f"step{code:02d}"] = ((), lambda texts, code=code: step_deck(environment, vdd, code))
        plan["startup"] = ((), lambda texts: startup_points(environment, vdd, [(0, 0.5)]))
        plan["window"] = ((), lambda texts: window_deck(environment, vdd))
        plan["ripple"] = (full, lambda texts: ripple_deck(environment, vdd, self.lock["chosen"], self.lock["where"]))
        plan["temperature"] = (full, lambda texts: temperature_deck(environment, vdd, self.lock["chosen"], self.temperature))
        plan["load"] = (full, lambda texts: load_deck(environment, vdd, self.lock["chosen"]))
        plan["pump"] = (full, lambda texts: pump_deck(environment, vdd, self.lock["chosen"]))
        for index, codes in enumerate([[0, 1, 7], [8, 9, 10], [11, 12, 13], [14, 15]], start=len(staircases)):
            plan[f"curves{index}"] = ((), lambda texts, codes=codes: curves_deck(environment, vdd, codes, VTUNE, CURVE_SETTLE_NS))
        for code in STEP_CODES:
            plan[f"snapshots{code:02d}"] = ((f"step{code:02d}",), lambda texts, code=code: self.snapshot_deck(texts, code))
        return plan

    def snapshot_deck(self, texts, code):
        self.texts = texts
        return snapshot_deck(self.environment, self.vdd, code, snapshot_plan(self.steps[code]["snapshots"]))

    def run(self):
        self.texts = simulate_plan(self.folder, self.plan())
        return self.figures()

    def figures(self):
        folder, texts = self.folder, self.texts
        curves, swings, chosen, where = (self.curves[key] for key in ("curves", "swings", "chosen", "where"))
        stress = self.stress
        with open(folder / "band_curves.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "vtune_v", "freq_mhz", "swing_v"])
            for code, ((vtune, freq), swing) in enumerate(zip(curves, swings)):
                for level, mhz, volts in zip(vtune, freq, swing):
                    writer.writerow([code, f"{level:.2f}", f"{mhz:.2f}", f"{volts:.4f}"])
        every = np.concatenate([freq for _, freq in curves])
        locked = lock_points(curves, TARGET_MHZ, *WINDOW)
        if not locked:
            raise MeasureError("no band holds 4.8 GHz inside the tracking window")
        gains = []
        for code, point in locked:
            least, greatest = measure.local_gains(*curves[code], *WINDOW)
            gains.append((code, point, measure.gain_at(*curves[code], point), least, greatest))

        # load on vtune and temperature coefficient at the preset band
        time, outp, outn, current = read_columns(folder / "load.txt", 4)
        loads, step_time = [], 0.0
        for index, point in enumerate(LOAD_POINTS):
            step_time += SETTLE_NS if index == 0 else LOAD_HOLD_NS
            start = step_time * 1e-9
            before = (time >= start - MEASURE_NS * 1e-9) & (time < start)
            period = 1 / frequency(time[before], (outp - outn)[before], start - MEASURE_NS * 1e-9)
            # The source's current is positive into its plus node, so charge drawn by the tank is negative.
            loads.append(-load_capacitance(time, current, start, period, LOAD_CYCLES, LOAD_STEP_V) * 1e15)
            step_time += 0.05 + LOAD_HOLD_NS + RAMP_NS
        shifted = {}
        for name in ("corner", "pushed", "shifted"):
            time, outp, outn, tail_current = read_columns(folder / f"temperature_{name}.txt", 4)
            shifted[name] = reference_frequency(frequency(time, outp - outn, TEMPERATURE_SETTLE_NS * 1e-9), self.step) / 1e6
            if name == "corner":
                tail_ma = float(tail_current[time >= TEMPERATURE_SETTLE_NS * 1e-9].mean()) * 1e3
        tc = (shifted["shifted"] - shifted["corner"]) / (shifted_temperature(self.temperature) - self.temperature)
        pushing_dc = (shifted["pushed"] - shifted["corner"]) / PUSH_STEP_V

        # stress at the pump's floor, start-up margin at the lowest band
        pump_vtune, pump_lowest, pump_stress = pump_reading(folder, chosen, stress)
        margin, startup_tail, resonance = startup_reading(folder, texts["startup"], 0, 0.5)

        # supply pushing at the lock point of the preset band
        gain_lock = measure.gain_at(*curves[chosen], where)
        time, outp, outn, supply, vtune = read_columns(folder / "ripple.txt", 5)
        pushing_ripple = pushing(time, outp - outn, supply, RIPPLE_HZ, SETTLE_NS * 1e-9, ripple_stop_ns() * 1e-9,
                                 self.step) / 1e6
        ripple_vtune = tone(time, vtune - supply, RIPPLE_HZ, SETTLE_NS * 1e-9, ripple_stop_ns() * 1e-9)

        # one-unit steps
        steps = self.steps
        excursions = []
        for code in STEP_CODES:
            freqs = snapshot_reading(folder, code, len(snapshot_plan(steps[code]["snapshots"])), self.step)
            count = len(steps[code]["snapshots"][0])
            excursions += [step_excursion(freqs[:count]), step_excursion(freqs[count - 1:])]
        slew = steps[STEP_CODES[0]]

        # lock point's move for one step against the monitor's window
        low_v, high_v = window.thresholds(texts["window"])
        moves = tracker_moves(curves, TARGET_MHZ, low_v, high_v)
        largest_move = max(move for _, _, move in moves)

        preset_swing = swings[chosen][VTUNE.index(0.9)]
        figures = [
            ("lowest_mhz", every.min()), ("highest_mhz", every.max()), ("overlap_pct", min(overlaps(curves))),
            ("swing_v", preset_swing), ("swing_least_v", min(min(s) for s in swings)),
            ("swing_greatest_v", max(max(s) for s in swings)),
            ("gate_stress_v", stress["unit"]), ("tune_stress_v", stress["tune"]), ("pair_stress_v", stress["pair"]),
            ("pump_vtune_v", pump_vtune), ("pump_vtune_lowest_v", pump_lowest), ("pump_tune_stress_v", pump_stress["tune"]),
            ("startup_margin", margin), ("startup_tail_ma", startup_tail * 1e3),
            ("startup_resonance_mhz", resonance / 1e6),
            ("step_slew_us", max(slew["rise"], slew["fall"]) * 1e6), ("step_rise_us", slew["rise"] * 1e6),
            ("step_fall_us", slew["fall"] * 1e6),
            ("line_low_v", slew["low"]), ("line_high_v", slew["high"]),
            ("preset_band", chosen), ("tail_ma", tail_ma), ("tc_mhz_per_c", tc),
            ("vtune_load_ff", max(loads)),
        ]
        figures += [(f"vtune_load_{int(round(point * 100)):03d}_ff", value) for point, value in zip(LOAD_POINTS, loads)]
        figures += [
            ("pushing_lock_vtune_v", where), ("pushing_gain_mhz_per_v", gain_lock), ("pushing_dc_vtune_v", TC_VTUNE),
            ("pushing_dc_mhz_per_v", pushing_dc), ("pushing_10mhz_mhz_per_v", pushing_ripple),
            ("pushing_ratio", abs(pushing_ripple) / gain_lock),
            ("ripple_vtune_mv", abs(ripple_vtune) * 1e3),
            ("step_excursion_mhz", max(excursion for excursion, _ in excursions)),
            ("step_excursion_share", max(share for _, share in excursions)),
            ("window_low_v", low_v), ("window_high_v", high_v), ("step_move_v", largest_move),
            ("step_window_ratio", largest_move / (high_v - low_v)),
        ]
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        # each step's count of moving lines, up and then down, is judged on its own
        for code in STEP_CODES:
            for count in steps[code]["moved"]:
                print(f"step_lines_moved = {count}")
        # one group for each band that holds 4.8 GHz inside the window
        with open(folder / "band_gains.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "lock_vtune_v", "gain_lock_mhz_per_v", "gain_least_mhz_per_v", "gain_greatest_mhz_per_v"])
            for code, point, at_lock, least, greatest in gains:
                writer.writerow([code, f"{point:.4f}", f"{at_lock:.2f}", f"{least:.2f}", f"{greatest:.2f}"])
                print(f"lock_band = {code}")
                print(f"lock_vtune_v = {point:.6g}")
                print(f"gain_lock_mhz_per_v = {at_lock:.6g}")
                print(f"gain_least_mhz_per_v = {least:.6g}")
                print(f"gain_greatest_mhz_per_v = {greatest:.6g}")
                print(f"gain_flatness = {least / greatest:.6g}")


class NqsBench(Bench):
    """Start-up, swing and stress with the tank's MOS capacitors on NQS copies of the kit's models."""

    @functools.cached_property
    def curves(self):
        curves, swings = band_curves(self.folder, self.stress, NQS_BANDS, NQS_VTUNE, step=self.step)
        # the pump's band: the sampled band nearest 4.8 GHz at the middle of the sweep
        middle = NQS_VTUNE.index(0.9)
        chosen = min(NQS_BANDS, key=lambda code: abs(curves[code][1][middle] - TARGET_MHZ))
        return {"curves": curves, "swings": swings, "chosen": chosen}

    def plan(self):
        environment, vdd = self.environment, self.vdd
        halves = [list(NQS_BANDS[0::2]), list(NQS_BANDS[1::2])]
        plan = {f"curves{index}": ((), lambda texts, codes=codes: curves_deck(environment, vdd, codes, NQS_VTUNE))
                for index, codes in enumerate(halves)}
        plan["pump"] = (tuple(plan), lambda texts: pump_deck(environment, vdd, self.curves["chosen"]))
        points = [(code, level) for code in NQS_BANDS for level in VTUNE]
        plan["startup"] = ((), lambda texts: startup_points(environment, vdd, points))
        return plan

    def figures(self):
        swings, chosen = self.curves["swings"], self.curves["chosen"]
        pump_vtune, pump_lowest, pump_stress = pump_reading(self.folder, chosen, self.stress)
        readings = [(startup_reading(self.folder, self.texts["startup"], code, level), code, level)
                    for code in NQS_BANDS for level in VTUNE]
        (margin, tail, resonance), code, level = min(readings, key=lambda reading: reading[0][0])
        with open(self.folder / "startup_margins.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "vtune_v", "margin", "tail_ma", "resonance_mhz"])
            for (each, each_tail, each_resonance), each_code, each_level in readings:
                writer.writerow([each_code, f"{each_level:.2f}", f"{each:.4f}", f"{each_tail * 1e3:.4f}",
                                 f"{each_resonance / 1e6:.2f}"])
        figures = [
            ("startup_margin", margin), ("startup_band", code), ("startup_vtune_v", level),
            ("startup_tail_ma", tail * 1e3), ("startup_resonance_mhz", resonance / 1e6),
            ("swing_least_v", min(min(s) for s in swings.values())),
            ("swing_greatest_v", max(max(s) for s in swings.values())),
            ("gate_stress_v", self.stress["unit"]), ("tune_stress_v", self.stress["tune"]),
            ("pair_stress_v", self.stress["pair"]),
            ("pump_band", chosen), ("pump_vtune_lowest_v", pump_lowest), ("pump_tune_stress_v", pump_stress["tune"]),
        ]
        for name, value in figures:
            print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nqs", action="store_true", help="tank capacitors on NQS copies of the kit's models")
    arguments = parser.parse_args()
    environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                   "root": str(pathlib.Path.cwd().resolve()), "oscillator": "oscillator", "extra": [], "step": STEP_PS}
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    if arguments.nqs:
        # The NQS runs keep the reference step, since the longer one was not compared with them.
        environment.update(oscillator="oscillator_nqs", extra=write_nqs_cells(environment, folder), step=REFERENCE_STEP_PS)
        NqsBench(environment, folder, vdd, temperature).run()
    else:
        Bench(environment, folder, vdd, temperature).run()


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, window.WindowError, KeyError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
