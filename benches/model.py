#!/usr/bin/env python3
# Model bench: block measurements at the corner and the fitted loop model
import argparse
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import detector  # noqa: E402
from decks import figure  # noqa: E402
import long_runs  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402
import window  # noqa: E402

REFERENCE = decks.REFERENCE
RATIO = decks.RATIO
TARGET = decks.TARGET
PERIOD = decks.PERIOD
CURVE = [round(0.5 + 0.1 * k, 2) for k in range(9)]
# The point gain is also read on WINDOW_POINTS across the window, and an extreme between the thresholds
# that passes both of theirs by more than INSIDE is judged as well.
WINDOW_POINTS = 61
INSIDE = 2e-3
# The tail's amplitude loop brings the swing and the frequency to rest only after about 26 ns. At ss and
# -40 C it pulls the swing down to 0.3 V at 14 ns and the frequency reads 110 MHz low there, and at
# ff_cold it reads up to 130 MHz off before 15 ns. Runs of the tank are read after CURVE_SETTLE, and a
# band curve holds its first point that long and then steps vtune, which moves the swing very little.
# A reading whose two halves differ by more than SETTLED (two steps of the count) is refused.
CURVE_SETTLE = 28e-9
# The search and the curves read the frequency after FIT_SETTLE only. Band 4 at the preset read within
# 0.6 MHz of its value after CURVE_SETTLE from 18 ns on at tt, ss_hot and ff_cold (an eighth of the
# count's step). Against runs at CURVE_SETTLE, every bandwidth moved by at most 5.3 kHz, the closed
# loop by 8 kHz and every margin by 0.02 deg at the three corners, with the same band and lock point
# within 0.1 mV. The lock-point run keeps LEAK_SETTLE, since its mean current needs the swing fully at
# rest: at tt it read 26.4, 14.7 and 9.6 nA over 3, 6 and 12 ns from 28 ns.
FIT_SETTLE = 20e-9
# The search and the curves step at TANK_STEP, and their frequencies are corrected for the trapezoidal
# rule's lag at that fixed step. At 4 ps they agree with 2 ps runs within 0.2 MHz, in half the time. The
# lock-point run keeps LOCK_STEP, since at 4 ps the tank's mean draw on vtune read 25 nA against 10 nA.
TANK_STEP = 4e-12
LOCK_STEP = 2e-12
SEARCH_SPAN = 4.5e-9
SETTLED = 10e6
CURVE_LEVEL = 3.5e-9
# A band next to the outermost band that holds lock is not run when its search reading, moved along
# its neighbour's curve, misses the target by more than CLEAR at both thresholds. In the clean-clone run
# of make test such estimates came within 5 MHz of the curves at every corner.
CLEAR = 20e6
CURVE_SKIP = 1e-9
# The tank's mean draw on vtune is read from LEAK_SETTLE to LEAK_END. At ff_cold the swing's peak still
# falls from 2.31 to 2.28 V between 16 and 28 ns, which moves charge of the tuning pair and read as 200 nA,
# while a free run with vtune floating held vtune within 0.1 mV from 22 to 90 ns.
LEAK_SETTLE = 28e-9
LEAK_END = 40e-9
RAMP = 0.04
STEP = 100e-12
CYCLES = 10
# The drift's coefficient comes from the lock band at its lock point, at the corner and TEMPERATURE_SHIFT
# away from it inside -40 to 125 C. A 20 C shift moves the tank by about 20 MHz, so the count's 0.2 MHz
# would be 1 % of the reading. The unit's share is read with its line held at LINE_LEVELS voltages from
# LINE_FLOOR to vdd, which straddle the on level at every corner (0.69 to 0.75 V in the vco bench).
TEMPERATURE_SHIFT = 40
LINE_FLOOR = 0.6
LINE_LEVELS = 9


# decks

def oscillator_body(bench, code, tuning, chain=False):
    """The oscillator with its output buffer and the divider's buffer, and the whole divider with the
    detector's input as the feedback load when chain is set."""
    divider = "Xdiv2 div2 div4 div4b vdd 0 tspc_div2\n"
    if chain:
        divider += (f"Xdiv3 div4 div8 div8b vdd 0 tspc_div2\nXdiv4 div8 fb vdd 0 div4\nCw_fb fb 0 10f\n"
                    f"Xref ref 0 0 vdd vdd refin {bench.buffer}\nXpfd refin fb up upb dn dnb vdd 0 pfd\n"
                    f"{bench.reference([2e-9 + k * PERIOD for k in range(3)], 30e-9)}")
    return f"""
.include "{bench.oscillator}"
Xosc outp outn vtune band0 band1 band2 band3 ready ib_tail ib_bank vdd 0 oscillator
Xout outp outn adc_p adc_n ib_cml vdd 0 cml_out
Cadc_p adc_p 0 100f
Cadc_n adc_n 0 100f
Xbuf outp outn clk ib_buf vdd 0 vco_buf
Xdiv1 clk div2 div2b vdd 0 tspc_div2
{divider}{decks.bias_loads(("ib_tail", "ib_bank", "ib_buf", "ib_cml"))}{tuning}Vdd vdd 0 {bench.vdd}
{bench.band_sources(code)}.ic v(outp)={bench.vdd + 0.02} v(outn)={bench.vdd - 0.02}
"""


def tank_frequency(table, settle):
    """Frequency of the tank after settle, and the mean current drawn from vtune over the same whole periods."""
    edges = measure.edge_times(table["time"], table["outp"] - table["outn"], 0.0)
    edges = edges[edges > settle]
    if len(edges) < 5:
        raise measure.MeasureError(f"the tank gave {len(edges)} rising crossings after {settle * 1e9:g} ns")
    drawn = 0.0
    if "i(vtune)" in table:
        inside = (table["time"] >= edges[0]) & (table["time"] <= edges[-1])
        drawn = -np.trapezoid(table["i(vtune)"][inside], table["time"][inside]) / (edges[-1] - edges[0])
    return measure.frequency(edges), float(drawn)


# band search at the preset voltage

def span_of(table, begin, end):
    inside = (table["time"] >= begin) & (table["time"] <= end)
    return {key: value[inside] for key, value in table.items()}


def settled_frequency(table, begin, end, what):
    """Frequency of the tank from begin to end, refused when the two halves of that span differ by more than SETTLED."""
    span = span_of(table, begin, end)
    edges = measure.edge_times(span["time"], span["outp"] - span["outn"], 0.0)
    if len(edges) < 5:
        raise measure.MeasureError(f"{what}: the tank gave {len(edges)} rising crossings between {begin * 1e9:g} and {end * 1e9:g} ns")
    try:
        return measure.settled_frequency(edges, begin, end, SETTLED)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{what}: {error}") from error


def search(bench, runner):
    found = {}

    def run(code):
        name = f"search{code}"
        stop = FIT_SETTLE + SEARCH_SPAN
        tuning = "Xpreset vtune vdd vdd 0 tune_preset\nXfilter vtune vdd 0 loop_filter\n"
        control = (f"save v(outp) v(outn) v(vtune)\ntran {TANK_STEP:.3e} {stop:.4e} 0 {TANK_STEP:.3e}\n"
                   f"wrdata {name}.txt v(outp) v(outn) v(vtune)")
        runner.simulate(name, bench.deck(f"band {code} at the preset, {bench.corner}", oscillator_body(bench, code, tuning), control))
        table = bench.waveforms(f"{name}.txt")
        frequency = measure.trapezoidal_frequency(settled_frequency(table, FIT_SETTLE, stop, f"band {code} at the preset"),
                                                  TANK_STEP)
        found[code] = (frequency, float(np.mean(table["vtune"][table["time"] >= FIT_SETTLE])))

    def count_of(code):
        if code not in found:
            run(code)
        count = math.floor(found[code][0] / RATIO * decks.COUNT_CYCLES / REFERENCE)
        return count * REFERENCE * RATIO / decks.COUNT_CYCLES

    def run_together(codes):
        calls = [lambda c=c: run(c) for c in codes if c not in found]
        if calls:
            runner.together(calls)

    # Codes 4 and 8 run together and fix the quarter, and code 12 runs after them only when code 8 is
    # still below the target. The middle of the quarter then runs beside the code on the side where a
    # line through the readings so far puts the target. The successive approximation runs any code that
    # it still lacks, such as code 0 when it ends there, so a wrong guess costs a round, not the result.
    run_together((4, 8))
    quarter = 8 if count_of(8) < TARGET else 0
    quarter |= 4 if count_of(quarter | 4) < TARGET else 0
    middle = quarter + 2
    codes = sorted(found)
    slope, intercept = np.polyfit(codes, [found[c][0] for c in codes], 1)
    run_together((middle, middle + 1 if slope * middle + intercept < TARGET else middle - 1))

    # a higher code switches bank units off, so the frequency rises with the code
    code, _ = measure.band_search(count_of, TARGET, descending=False)
    return code, found


# band curves

def staircase(levels):
    """Start of each level, the end of the last and the pwl points of a source that holds the first level
    for FIT_SETTLE and each next one for CURVE_LEVEL."""
    starts = [0.0] + [FIT_SETTLE + k * CURVE_LEVEL for k in range(len(levels) - 1)]
    stop = starts[-1] + CURVE_LEVEL
    points = [(0.0, levels[0])]
    for begin, level in zip(starts[1:], levels[1:]):
        points += [(begin, points[-1][1]), (begin + decks.EDGE, level)]
    return starts, stop, " ".join(f"{t:.4e} {v:.6g}" for t, v in points)


def curve(bench, runner, code):
    """Frequency of a band at each point of CURVE, from one run that steps vtune."""
    name = f"curve{code}"
    starts, stop, wave = staircase(CURVE)
    control = f"save v(outp) v(outn)\ntran {TANK_STEP:.3e} {stop:.4e} 0 {TANK_STEP:.3e}\nwrdata {name}.txt v(outp) v(outn)"
    body = oscillator_body(bench, code, f"Vtune vtune 0 pwl({wave})\n")
    runner.simulate(name, bench.deck(f"band {code} curve, {bench.corner}", body, control))
    table = bench.waveforms(f"{name}.txt")
    (bench.folder / f"{name}.txt").unlink()
    return curve_readings(table, starts, stop, f"band {code} at {CURVE[0]:g} V")


def curve_readings(table, starts, stop, what):
    """Frequency over the last CURVE_LEVEL less CURVE_SKIP of each level, the first level checked for rest."""
    freq = []
    for begin, end in zip(starts, starts[1:] + [stop]):
        first = max(begin + CURVE_SKIP, end - CURVE_LEVEL + CURVE_SKIP)
        if begin == starts[0]:
            freq.append(settled_frequency(table, first, end, what))
        else:
            freq.append(tank_frequency(span_of(table, first, end), settle=0.0)[0])
    return np.array([measure.trapezoidal_frequency(value, TANK_STEP) for value in freq])


def tracking_window(bench, runner):
    """vtune at which the tune monitor's vt_lo asserts on a falling ramp and vt_hi on a rising one, and the
    levels at which vt_lo and vt_hi release."""
    text = (f"* tune monitor thresholds, {bench.corner}\n.include \"{bench.header}\"\n{bench.cells}\n"
            f"{window.threshold_body(bench.vdd)}\n.end\n")
    output = runner.simulate("window", text)
    _, _, low_release, high_release = window.levels(output)
    return window.thresholds(output), (low_release, high_release)


def holds_lock(freq, edges):
    """Whether the target lies within the band's frequencies at the window's edges."""
    low, high = edges
    if not CURVE[0] <= low < high <= CURVE[-1]:
        raise measure.MeasureError(f"the window {low:.3f} to {high:.3f} V is not inside the band curve")
    ends = np.interp([low, high], CURVE, freq)
    return bool(ends.min() <= TARGET <= ends.max())


def lock_point(freq):
    return measure.crossing(CURVE, freq, TARGET)


def band_curves(bench, runner, codes):
    """Curves of codes, run together."""
    codes = [c for c in codes if 0 <= c < 16]
    return dict(zip(codes, runner.together([lambda c=c: curve(bench, runner, c) for c in codes])))


def beyond(bands, code, edges, found=None):
    """The next band on each side of code that is still to be measured, if the band before it holds lock
    and the band's search reading does not already place it clear of the target (see far_off)."""
    return outward(bands, code, lambda freq: holds_lock(freq, edges),
                   lambda reach, inner: far_off((found or {}).get(reach), inner, edges))


def outward(bands, code, holds, clear):
    """The next band on each side of code past the bands that hold lock, where it is still to be measured
    and clear(band, inner) does not rule it out from its measured neighbour inner. holds and clear take a
    band's readings in whatever form the bench keeps them, so the model and pfd_pump benches pick alike."""
    wanted = []
    for direction in (-1, 1):
        reach = code
        while reach in bands and holds(bands[reach]):
            reach += direction
        if 0 <= reach < 16 and reach not in bands and not clear(reach, bands[reach - direction]):
            wanted.append(reach)
    return wanted


def far_off(reading, inner, edges):
    """Whether a band whose search reading is (frequency, vtune) misses the target over the window by more
    than CLEAR, with the curve of its measured neighbour inner moved onto that reading."""
    if reading is None:
        return False
    frequency, vtune = reading
    moved = np.asarray(inner) + frequency - np.interp(vtune, CURVE, inner)
    ends = np.interp(edges, CURVE, moved)
    return bool(ends.min() > TARGET + CLEAR or ends.max() < TARGET - CLEAR)


def lock_bands(bands, code, holds, clear, run):
    """The bands measured so far with their neighbours out to the first on each side that can't hold lock,
    run(codes) measuring the bands that are still wanted."""
    bands = dict(bands)
    while wanted := outward(bands, code, holds, clear):
        bands.update(run(wanted))
    return bands


def more_curves(bench, runner, bands, code, edges, found=None):
    """The band curves measured so far with their neighbours out to the first on each side that can't hold lock."""
    return lock_bands(bands, code, lambda freq: holds_lock(freq, edges),
                      lambda reach, inner: far_off((found or {}).get(reach), inner, edges),
                      lambda codes: band_curves(bench, runner, codes))


# oscillator at the lock point: divider delay, reference buffer delay and the tank's capacitance on vtune

def lock_run(bench, runner, code, vtune):
    """Holds vtune at the lock point for LEAK_END, then moves it up and down by RAMP over 4 ns each."""
    hold, span = LEAK_END, 4e-9
    stop = hold + 2 * span
    points = f"0 {vtune:.6f} {hold:.4e} {vtune:.6f} {hold + span:.4e} {vtune + RAMP:.6f} {stop:.4e} {vtune:.6f}"
    body = oscillator_body(bench, code, f"Vtune vtune 0 pwl({points})\n", chain=True)
    vectors = "v(outp) v(outn) i(vtune) v(clk) v(div2) v(div4) v(div8) v(fb) v(ref) v(refin)"
    control = f"save {vectors}\ntran {LOCK_STEP:.3e} {stop:.4e} 0 {LOCK_STEP:.3e}\nwrdata lock_point.txt {vectors}"
    runner.simulate("lock_point", bench.deck(f"band {code} at its lock point, {bench.corner}", body, control))
    table = bench.waveforms("lock_point.txt")
    (bench.folder / "lock_point.txt").unlink()

    delay = decks.divider_delay(table, bench.vdd)
    half = bench.vdd / 2
    sources = measure.edge_times(table["time"], table["ref"], half)
    buffered = measure.edge_times(table["time"], table["refin"], half)
    buffer_delay = float(np.median(measure.phase_errors(sources, buffered)))

    # The leakage and the tuning pair's ripple cancel in the difference of the two slopes.
    drawn = []
    for begin in (hold, hold + span):
        inside = (table["time"] >= begin + 0.3e-9) & (table["time"] <= begin + span - 0.1e-9)
        part = {key: value[inside] for key, value in table.items()}
        drawn.append(tank_frequency(part, settle=0.0)[1])
    capacitance = (drawn[0] - drawn[1]) / (2 * RAMP / span)

    # The mean current is taken once the swing has come to rest, since a swing that still settles
    # moves charge of the tuning pair and reads as hundreds of nanoamperes.
    inside = (table["time"] >= LEAK_SETTLE) & (table["time"] <= hold - 0.1e-9)
    leak = tank_frequency({key: value[inside] for key, value in table.items()}, settle=0.0)[1]
    return delay, buffer_delay, capacitance, leak


# detector and pump

def charge_run(bench, runner, vtune):
    """Charge per cycle against lag, the held pump currents and the reset pulse, into vtune held at vtune."""
    text = bench.deck(f"detector and pump at {vtune:.3f} V, {bench.corner}",
                      detector.body(bench.vdd, vtune, bench.buffer, bench.divider_output), detector.control())
    runner.simulate("detector", text)
    table = bench.waveforms("detector.txt")
    (bench.folder / "detector.txt").unlink()
    return detector.figures(table, bench.vdd)


# filter values and the other loads on vtune

def loads(bench, runner, vtune):
    """R, C1 and C2 of the loop filter, and the capacitance that the pump, preset, monitor and wiring put on vtune."""
    body = f"""
Vdd vdd 0 {bench.vdd}
Vfilter vf 0 dc {vtune:.6f} ac 1
Xfilter vf vdd 0 loop_filter
Vtune vt 0 dc {vtune:.6f} ac 1
Xpump 0 vdd 0 vdd en vt ib_pump vdd 0 charge_pump
{bench.logic("en", "en", 1, 1, 1e-9)}Xpreset vt preset vdd 0 tune_preset
{bench.logic("preset", "preset", 0, 0, 1e-9)}Xmonitor vt vt_hi vt_lo ib_mon vdd 0 tune_monitor
Cw_vtune vt 0 10f
{decks.bias_loads(("ib_pump", "ib_mon"))}"""
    control = """ac lin 1 1k 1k
let low_susceptance = imag(-i(vfilter))
print low_susceptance
ac lin 1 20meg 20meg
let high_conductance = real(-i(vfilter))
let high_susceptance = imag(-i(vfilter))
let load_susceptance = imag(-i(vtune))
print high_conductance high_susceptance load_susceptance"""
    output = runner.simulate("loads", bench.deck(f"filter and vtune loads, {bench.corner}", body, control))
    values = {name: measure.printed(output, name) for name in ("low_susceptance", "high_conductance", "high_susceptance", "load_susceptance")}
    r, c1, c2 = filter_values(values["low_susceptance"], 2 * math.pi * 1e3,
                              complex(values["high_conductance"], values["high_susceptance"]), 2 * math.pi * 20e6)
    return {"r": r, "c1": c1, "c2": c2}, values["load_susceptance"] / (2 * math.pi * 20e6)


def filter_values(low_susceptance, low_omega, high_admittance, high_omega):
    """R, C1 and C2 of C2 in parallel with R and C1 in series, from the susceptance at a frequency far below
    the zero (C1 + C2) and the admittance at one far above it."""
    total = low_susceptance / low_omega
    if not total > 0 or high_admittance.real <= 0 or high_admittance.imag <= 0:
        raise measure.MeasureError("the filter's admittance is not that of an RC network")

    # C2 is the root between none and all of the high susceptance, where the rest of the admittance is
    # R in series with the remaining C1.
    def rest(c2):
        return (1 / (high_admittance - 1j * high_omega * c2)).imag + 1 / (high_omega * (total - c2))

    top = min(high_admittance.imag / high_omega, total) * (1 - 1e-9)
    if not rest(0.0) < 0 < rest(top):
        raise measure.MeasureError("the filter's admittance has no RC solution")
    c2 = optimize.brentq(rest, 0.0, top, xtol=1e-18)
    r = (1 / (high_admittance - 1j * high_omega * c2)).real
    return float(r), float(total - c2), float(c2)


# the pump's output range and the preset, for the long runs

def pump_and_preset(bench, runner, vtune):
    """The pump's floor and ceiling (where the current of a held dn or up falls to half of its value at
    vtune) and the preset's level and source resistance, from DC sweeps."""
    body = f"""
.param up_on=0
Vdd vdd 0 {bench.vdd}
Vout out 0 dc {vtune:.6f}
Xpump up upb dn dnb en out ib_pump vdd 0 charge_pump
Vup up 0 {{up_on * {bench.vdd}}}
Vupb upb 0 {{(1 - up_on) * {bench.vdd}}}
Vdn dn 0 {{(1 - up_on) * {bench.vdd}}}
Vdnb dnb 0 {{up_on * {bench.vdd}}}
Ven en 0 {bench.vdd}
Vtap tap 0 dc {vtune:.6f}
Xpreset tap preset vdd 0 tune_preset
Vpreset preset 0 {bench.vdd}
Cw_out out 0 10f
{decks.bias_loads(("ib_pump",))}"""
    # The sweeps leave signoff's HSPICE mode, in which every point starts from nothing and the pump's
    # points each go to source stepping (the pump bench's note on its DC sweeps). ngspice reads the
    # mode again only when it reads a file, hence the empty source.
    own = "if $?ngbehavior\n  set compat = $ngbehavior\nend\nunset ngbehavior\nsource /dev/null\noption reltol=1e-5"
    back = "option reltol=1e-3\nif $?compat\n  set ngbehavior = $compat\nend\nsource /dev/null"
    control = f"""option gminsteps=0
{own}
dc vout 0.3 1.3 0.01
wrdata pump_down.txt i(vout)
dc vtap 0.7 1.2 0.05
wrdata preset.txt i(vtap)
{back}
alterparam up_on=1
reset
{own}
dc vout 0.5 {bench.vdd:g} 0.01
wrdata pump_up.txt i(vout)
{back}"""
    runner.simulate("pump_preset", bench.deck(f"pump range and preset, {bench.corner}", body, control))
    up, down, preset = (bench.waveforms(f"{name}.txt") for name in ("pump_up", "pump_down", "preset"))
    floor = pump_limit(down["v-sweep"], down["i(vout)"], vtune, -1)
    ceiling = pump_limit(up["v-sweep"], up["i(vout)"], vtune, 1)
    level, resistance = preset_source(preset["v-sweep"], preset["i(vtap)"])
    return {"floor": floor, "ceiling": ceiling, "preset_level": level, "preset_resistance": resistance}


def pump_limit(volts, current, vtune, direction):
    """The output voltage beyond vtune, towards direction (+1 up, -1 down), at which the pump's current
    first falls to half of its value at vtune. Below the floor the floor's follower sources current
    against a held dn, so the current is followed with its sign."""
    volts, current = np.asarray(volts, dtype=float), np.asarray(current, dtype=float)
    if volts.ndim != 1 or volts.shape != current.shape or len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("a pump sweep needs rising voltages with one current each")
    if not (np.all(np.isfinite(current)) and volts[0] < vtune < volts[-1]):
        raise measure.MeasureError("the pump sweep does not span the lock point or holds a value that is not finite")
    at = float(np.interp(vtune, volts, current))
    if at == 0:
        raise measure.MeasureError("the pump delivers no current at the lock point")
    share = current / at
    order = np.nonzero(volts > vtune)[0] if direction > 0 else np.nonzero(volts < vtune)[0][::-1]
    previous = (vtune, 1.0)
    for index in order:
        if share[index] < 0.5:
            (v0, s0), (v1, s1) = previous, (volts[index], share[index])
            return float(v0 + (0.5 - s0) * (v1 - v0) / (s1 - s0))
        previous = (volts[index], share[index])
    raise measure.MeasureError(f"the pump's current holds over the whole sweep {'up' if direction > 0 else 'down'}")


def preset_source(volts, current):
    """The preset's open-circuit level and source resistance, from the current into a source on vtune."""
    volts, current = np.asarray(volts, dtype=float), np.asarray(current, dtype=float)
    if volts.ndim != 1 or volts.shape != current.shape or len(volts) < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("the preset's sweep needs two points or more with one current each")
    slope, intercept = np.polyfit(volts, current, 1)
    # the source's current is positive into its plus node, so a preset that pulls vtune back gives a falling line
    if not slope < 0:
        raise measure.MeasureError("the preset does not pull vtune towards its level")
    return float(-intercept / slope), float(-1 / slope)


# the oscillator's drift and the bank lines at the lock band

def shifted_temperature(temperature):
    """The second temperature of the coefficient, TEMPERATURE_SHIFT above the corner's or below it at 125 C."""
    if not -40 <= temperature <= 125:
        raise measure.MeasureError(f"{temperature:g} C lies outside -40 to 125 C")
    return temperature + TEMPERATURE_SHIFT if temperature + TEMPERATURE_SHIFT <= 125 else temperature - TEMPERATURE_SHIFT


def temperature_run(bench, runner, code, vtune, temperature):
    """Frequency of a band with vtune held, at the corner's temperature and at the shifted one, as
    (temperature, Hz) pairs from one deck."""
    stop = FIT_SETTLE + SEARCH_SPAN
    temperatures = (temperature, shifted_temperature(temperature))
    control = []
    for index, value in enumerate(temperatures):
        control += [f"option temp={value:g}", "save v(outp) v(outn)",
                    f"tran {TANK_STEP:.3e} {stop:.4e} 0 {TANK_STEP:.3e}",
                    f"wrdata temperature{index}.txt v(outp) v(outn)", "destroy all"]
    body = oscillator_body(bench, code, f"Vtune vtune 0 {vtune:.6f}\n")
    runner.simulate("temperature", bench.deck(f"band {code} at {vtune:.3f} V and two temperatures, {bench.corner}",
                                              body, "\n".join(control)))
    readings = []
    for index, value in enumerate(temperatures):
        table = bench.waveforms(f"temperature{index}.txt")
        reading = settled_frequency(table, FIT_SETTLE, stop, f"band {code} at {value:g} C")
        readings.append((value, measure.trapezoidal_frequency(reading, TANK_STEP)))
    return readings


def temperature_coefficient(readings):
    """Hz per degree C from (temperature, Hz) readings at two temperatures."""
    if len(readings) != 2:
        raise measure.MeasureError(f"a temperature coefficient needs two readings, not {len(readings)}")
    (first, low), (second, high) = readings
    values = (first, low, second, high)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise measure.MeasureError("a temperature reading is not a finite number")
    if first == second:
        raise measure.MeasureError(f"both readings were taken at {first:g} C")
    if low <= 0 or high <= 0:
        raise measure.MeasureError("a frequency reading is not positive")
    return (high - low) / (second - first)


def line_step(bench, runner, code):
    """The bank driver stepping from code to code + 1 and back with the tank's tail off, as the vco bench
    runs it: the on and off levels and the rise and fall of the moving line."""
    environment = {"header": str(bench.header), "netlist": str(bench.netlist)}
    text = runner.simulate(f"step{code:02d}", vco.step_deck(environment, bench.vdd, code))
    reading = vco.step_reading(bench.folder, text, code)
    (bench.folder / f"step{code:02d}.txt").unlink()
    return reading


def line_levels(vdd):
    return [LINE_FLOOR + k * (vdd - LINE_FLOOR) / (LINE_LEVELS - 1) for k in range(LINE_LEVELS)]


def line_run(bench, runner, code, vtune):
    """Frequency of a band at its lock point with the unit line b(code), the first that is on, held at each
    of line_levels in one run, as the curves hold vtune."""
    levels = line_levels(bench.vdd)
    starts, stop, wave = staircase(levels)
    name = "line_share"
    control = f"save v(outp) v(outn)\ntran {TANK_STEP:.3e} {stop:.4e} 0 {TANK_STEP:.3e}\nwrdata {name}.txt v(outp) v(outn)"
    body = oscillator_body(bench, code, f"Vtune vtune 0 {vtune:.6f}\nVline xosc.b{code} 0 pwl({wave})\n")
    runner.simulate(name, bench.deck(f"band {code} with line b{code} stepped, {bench.corner}", body, control))
    table = bench.waveforms(f"{name}.txt")
    (bench.folder / f"{name}.txt").unlink()
    return levels, curve_readings(table, starts, stop, f"band {code} with b{code} at {levels[0]:.3f} V")


def line_share(levels, freq, on, off):
    """Share of the unit's step at each level: 0 where the line stands at its on level and 1 at its off
    level, by linear interpolation of the frequency between the levels."""
    levels, freq = np.asarray(levels, dtype=float), np.asarray(freq, dtype=float)
    if levels.ndim != 1 or levels.shape != freq.shape or len(levels) < 3:
        raise measure.MeasureError("a line share needs three levels or more, each with one frequency")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freq))) or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("the line's levels must rise and every value must be finite")
    if not (levels[0] <= min(on, off) and max(on, off) <= levels[-1]):
        raise measure.MeasureError(f"the on and off levels {on:.3f} and {off:.3f} V lie outside the levels run")
    start, end = np.interp([on, off], levels, freq)
    if end == start:
        raise measure.MeasureError("the unit moves no frequency between its on and off levels")
    return (freq - start) / (end - start)


def drift_figures(readings, step, levels, freq):
    """The coefficient, the lines' levels and slews and the unit's share, from the three runs."""
    on, off = step["low"], step["high"]
    shares = line_share(levels, freq, on, off)
    middle = float(np.interp((on + off) / 2, levels, shares))
    unit = float(np.interp(off, levels, freq) - np.interp(on, levels, freq))
    return {"tc": temperature_coefficient(readings), "on": on, "off": off, "rise": step["rise"],
            "fall": step["fall"], "levels": [float(v) for v in levels], "shares": [float(v) for v in shares],
            "share_mid": middle, "unit": unit}


# loop gain over the bands

def loop_figures(parameters, bands, edges):
    """Bandwidth and margin of each band that holds lock, at its lock point, at both thresholds and at the
    least and greatest point gain between them where that lies inside; the closed loop at the lock point."""
    low, high = edges
    grid = np.linspace(low, high, WINDOW_POINTS)
    rows = []
    for code, freq in sorted(bands.items()):
        if not holds_lock(freq, edges):
            continue
        at = lock_point(freq)
        gains = measure.point_gain(CURVE, freq, grid)
        points = [("lock", at), ("vt_lo", low), ("vt_hi", high)]
        ends = (gains[0], gains[-1])
        if gains.min() < (1 - INSIDE) * min(ends):
            points.append(("least", float(grid[np.argmin(gains)])))
        if gains.max() > (1 + INSIDE) * max(ends):
            points.append(("greatest", float(grid[np.argmax(gains)])))
        here = dict(parameters, band={"vtune": list(CURVE), "freq": list(freq)})
        for label, vtune in points:
            kvco = measure.point_gain(CURVE, freq, vtune)
            bandwidth, margin = loop_model.bandwidth_and_margin(here, kvco=kvco)
            row = {"code": code, "label": label, "vtune": vtune, "kvco": kvco, "bandwidth": bandwidth, "margin": margin}
            if label == "lock":
                row["closed_loop"], row["peaking"] = loop_model.closed_loop(here, kvco=kvco)
            rows.append(row)
    if not rows:
        raise measure.MeasureError(f"no band holds 4.80 GHz within the tracking window {low:.3f} to {high:.3f} V")
    return rows


def fit(bench, runner, log, every_band=True, beside=None):
    """Measures the blocks at the corner and returns the model's parameters with what the loop runs need.
    Without every_band only the searched band's curve is run. beside(code, vtune), if given, runs beside
    the lock point's runs once the searched band and its lock point are known, and its result is returned
    under "beside"."""
    started = time.time()
    code, found = search(bench, runner)
    log(f"search: band {code}, {', '.join(f'{c}: {f / 1e6:.2f} MHz at {v:.4f} V' for c, (f, v) in sorted(found.items()))}")
    first = band_curves(bench, runner, (code - 1, code, code + 1) if every_band else (code,))
    freq = first[code]
    vtune = lock_point(freq)

    # The window and the bands further out run beside the lock point's runs, which take longest. The
    # window used to hold up the third search run by the window's whole run.
    def window_and_curves():
        edges, releases = tracking_window(bench, runner)
        return edges, (more_curves(bench, runner, first, code, edges, found) if every_band else first), releases

    # The drift's runs take the slots that the window and the loads leave while the lock point runs.
    unit = min(code, vco.UNITS - 1)
    calls = [window_and_curves,
             lambda: lock_run(bench, runner, code, vtune),
             lambda: charge_run(bench, runner, vtune),
             lambda: loads(bench, runner, vtune)]
    if every_band:
        calls += [lambda: temperature_run(bench, runner, code, vtune, float(os.environ["SIGNOFF_TEMP"])),
                  lambda: line_step(bench, runner, unit),
                  lambda: line_run(bench, runner, unit, vtune),
                  lambda: pump_and_preset(bench, runner, vtune)]
    if beside is not None:
        calls.append(lambda: beside(code, vtune))
    results = runner.together(calls)
    (edges, bands, releases), (delay, buffer_delay, tank, leak), charge, (values, others) = results[:4]
    drift = None
    if every_band:
        readings, step, (levels, line_freq), ranges = results[4:8]
        drift = drift_figures(readings, step, levels, line_freq)
        drift.update(ranges)
        log(f"temperature: band {code} at {vtune:.4f} V, " + ", ".join(f"{f / 1e6:.3f} MHz at {t:g} C" for t, f in readings))
        log(f"bank step {unit} to {unit + 1} and back: on {step['low']:.4f} V, off {step['high']:.4f} V, "
            f"rise {step['rise'] * 1e6:.2f} us, fall {step['fall'] * 1e6:.2f} us")
        log(f"line b{unit} held in band {code}: " + ", ".join(f"{v:.3f} V {f / 1e6:.3f} MHz" for v, f in zip(levels, line_freq)))
        log(f"pump from {ranges['floor']:.4f} to {ranges['ceiling']:.4f} V, preset {ranges['preset_level']:.4f} V "
            f"through {ranges['preset_resistance'] / 1e3:.2f} kOhm")
    extra = results[8:] if every_band else results[4:]
    log(f"tracking window {edges[0]:.4f} to {edges[1]:.4f} V, releases {releases[0]:.4f} and {releases[1]:.4f} V")
    if not holds_lock(freq, edges):
        raise measure.MeasureError(f"the searched band {code} does not hold 4.80 GHz within the tracking window")
    for c, curve_freq in sorted(bands.items()):
        log(f"band {c}: " + ", ".join(f"{v:.1f} V {f / 1e6:.4f} MHz" for v, f in zip(CURVE, curve_freq)))
    parameters = {
        "reference": REFERENCE, "ratio": RATIO,
        "band": {"vtune": list(CURVE), "freq": [float(f) for f in freq]},
        "kvco": measure.point_gain(CURVE, freq, vtune),
        "vtune_load": tank + others,
        "vtune_leak": [float(leak), 0.0],
        "detector_gain": detector.gains(charge)[0],
        "detector_charge": {"lag": [float(x) for x in charge["lag"]], "charge": [float(q) for q in charge["charge"]]},
        "pump_current": charge["pump_current"],
        "reset_pulse": charge["reset_pulse"],
        "filter": values,
        "divider_delay": delay,
    }
    (bench.folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    log(f"lock point {vtune:.4f} V, {leak * 1e9:.1f} nA drawn there, tank on vtune {tank * 1e15:.1f} fF, pump, preset, monitor and wiring {others * 1e15:.1f} fF, "
        f"up {charge['up_current'] * 1e6:.2f} uA, down {charge['down_current'] * 1e6:.2f} uA, "
        f"reference buffer {buffer_delay * 1e12:.1f} ps, blocks measured in {time.time() - started:.0f} s")
    return {"code": code, "vtune": vtune, "parameters": parameters, "bands": bands, "search": found,
            "buffer_delay": buffer_delay, "tank_load": tank, "window": edges, "releases": releases,
            "drift": drift, "beside": extra[0] if extra else None}


def print_model(measured):
    parameters = measured["parameters"]
    figure("band_code", measured["code"])
    figure("lock_vtune_v", measured["vtune"])
    figure("kvco_mhz_per_v", parameters["kvco"] / 1e6)
    figure("detector_gain_ua", parameters["detector_gain"] * 1e6)
    figure("pump_current_ua", parameters["pump_current"] * 1e6)
    figure("detector_gain_ratio", parameters["detector_gain"] / parameters["pump_current"])
    figure("reset_pulse_ps", parameters["reset_pulse"] * 1e12)
    figure("divider_delay_ps", parameters["divider_delay"] * 1e12)
    figure("vtune_load_ff", parameters["vtune_load"] * 1e15)
    figure("filter_r_kohm", parameters["filter"]["r"] / 1e3)
    figure("filter_c1_pf", parameters["filter"]["c1"] * 1e12)
    figure("filter_c2_pf", parameters["filter"]["c2"] * 1e12)
    figure("window_low_v", measured["window"][0])
    figure("window_high_v", measured["window"][1])
    drift = measured.get("drift")
    if drift is not None:
        figure("window_low_release_v", measured["releases"][0])
        figure("window_high_release_v", measured["releases"][1])
        figure("tc_mhz_per_c", drift["tc"] / 1e6)
        figure("line_on_v", drift["on"])
        figure("line_off_v", drift["off"])
        figure("line_rise_us", drift["rise"] * 1e6)
        figure("line_fall_us", drift["fall"] * 1e6)
        figure("line_slew_us", max(drift["rise"], drift["fall"]) * 1e6)
        figure("unit_step_mhz", drift["unit"] / 1e6)
        figure("line_share_mid", drift["share_mid"])
    rows = loop_figures(parameters, measured["bands"], measured["window"])
    for row in rows:
        print(f"# band {row['code']}, {row['label']} at {row['vtune']:.3f} V, point gain {row['kvco'] / 1e6:.1f} MHz/V", flush=True)
        figure("bandwidth_mhz", row["bandwidth"] / 1e6)
        figure("phase_margin_deg", row["margin"])
        if "closed_loop" in row:
            figure("closed_loop_3db_mhz", row["closed_loop"] / 1e6)
            figure("peaking_db", row["peaking"])
    return rows


def model_twins(bench, parameters, vtune, name):
    start = {"vtune": vtune, "step": STEP, "cycles": CYCLES}
    result = loop_model.twin_difference(parameters, start, bench.folder / name, bench.model)
    difference = np.asarray(result["difference"], dtype=float)
    if len(difference) < CYCLES + 1:
        raise measure.MeasureError(f"the model's twin difference holds {len(difference)} edges")
    if not result["seconds"] > 0 or not result["simulated"] > 0:
        raise measure.MeasureError("the model's twin runs report no time")
    return difference, result["simulated"] / (result["seconds"] / 60)


def options(parser):
    """Command-line options that the model and loop benches share."""
    parser.add_argument("--oscillator", default="blocks/oscillator.spice", help="the oscillator level")
    parser.add_argument("--model", default="build/model", help="folder of the compiled Verilog-A models")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    return parser


def open_bench(settings):
    """The bench, its runner and its step log, once the compiled models are found."""
    bench = decks.Bench(settings.oscillator, settings.model)
    runner = decks.Runner(bench, settings.jobs)
    for model in ("oscillator_model", "loop_filter_model"):
        if not (bench.model / f"{model}.osdi").exists():
            raise decks.SimulationError(f"{bench.model / model}.osdi is missing; build the model first")
    steps = open(bench.folder / "model_steps.log", "w")

    def log(text):
        print(text, file=steps, flush=True)

    return bench, runner, log


def fit_and_print(bench, runner, log, every_band=True, beside=None):
    """The fit at the corner with the model's figures printed."""
    measured = fit(bench, runner, log, every_band, beside)
    rows = print_model(measured)
    for row in rows:
        closed = f", closed loop {row['closed_loop'] / 1e6:.3f} MHz with {row['peaking']:.2f} dB" if "closed_loop" in row else ""
        log(f"band {row['code']} {row['label']} at {row['vtune']:.3f} V: {row['kvco'] / 1e6:.1f} MHz/V, "
            f"{row['bandwidth'] / 1e6:.3f} MHz, {row['margin']:.1f} deg{closed}")
    return measured


# long runs with the logic

def long_inputs(bench, measured, temperature, log, nominal):
    """The long-run deck's parameters and the drift run's start band and lock point, logged."""
    table, notes = long_runs.band_table(CURVE, measured["bands"], measured["search"])
    parameters = long_runs.loop_parameters(measured, table, temperature, bench.vdd, nominal)
    (bench.folder / "long_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    code, vtune, edge = long_runs.start_band(CURVE, table, TARGET, measured["window"], measured["drift"]["tc"], temperature)
    log(f"long runs: the fit of {bench.corner} ({temperature:g} C), {measured['drift']['tc'] / 1e6:.4f} MHz/C, bands "
        f"{', '.join(str(c) for c in sorted(measured['bands']))} measured; the other bands moved as follows")
    for note in notes:
        log(f"long runs: {note}")
    log(f"drift run: band {code} forced, its lock point at {long_runs.LOWEST:g} C {vtune:.4f} V, "
        f"{abs(edge - vtune) * 1e3:.0f} mV from the threshold at {edge:.4f} V that the drift heads for")
    return parameters, code, vtune, notes


def run_long(bench, runner, measured, log):
    """The drift and cold-start runs beside the model's twins, their figures printed."""
    import long_loop

    temperature = float(os.environ["SIGNOFF_TEMP"])
    parameters, code, vtune, notes = long_inputs(bench, measured, temperature, log, long_loop.NOMINAL_TEMPERATURE)

    def slot(call):
        with runner.slots:
            return call()

    began, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    drift, cold, (difference, speed) = runner.together([
        lambda: slot(lambda: long_loop.run(parameters, long_runs.drift_case(code, vtune), bench.folder / "drift",
                                           title=f"drift run, {bench.corner}")),
        lambda: slot(lambda: long_loop.run(parameters, long_runs.cold_case(temperature), bench.folder / "cold_start",
                                           title=f"cold start, {bench.corner}")),
        lambda: slot(lambda: model_twins(bench, measured["parameters"], measured["vtune"], "twins"))])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"long runs and twins: {time.time() - began:.1f} s, CPU {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s; "
        f"drift {drift['seconds']:.1f} s, cold start {cold['seconds']:.1f} s")

    log(f"model twins: {', '.join(f'{d * 1e12:.2f}' for d in difference)} ps")
    figure("twin_ratio", difference[CYCLES - 1] / difference[0])
    figure("speed_us_per_min", speed * 1e6)

    found = long_runs.cold_readings(cold)
    log(f"cold start: bands {', '.join(str(c) for c in found['bands'])}, locked {found['lock_time'] * 1e6:.2f} us after reset")
    figure("lock_time_us", found["lock_time"] * 1e6)

    readings = long_runs.drift_readings(drift, long_runs.DRIFT_LEAD)
    times, errors = long_loop.edge_errors(drift["ref"], drift["fb"])
    peaks = long_runs.peak_errors(readings["landed"], times, errors, long_runs.TRACK_WAIT)
    log(f"drift run: locked at {readings['first_lock'] * 1e6:.2f} us, {len(readings['steps'])} band steps, "
        f"{len(readings['landed'])} landed, {readings['lol']} loss-of-lock flags")
    for (at, before, after), peak in zip(readings["landed"], peaks):
        log(f"drift run: step {before} to {after} at {at * 1e6:.2f} us, peak detector error {peak * 1e12:.1f} ps")
    visited = {code} | {after for _, _, after in readings["steps"]}
    for note in notes:
        if int(note.split(":")[0].split()[1]) in visited:
            log(f"drift run: visits {note}")
    figure("drift_lol", readings["lol"])
    figure("drift_steps", len(readings["landed"]))
    if peaks:
        figure("drift_step_error_ps", max(peaks) * 1e12)


def main():
    settings = options(argparse.ArgumentParser()).parse_args()
    bench, runner, log = open_bench(settings)
    measured = fit_and_print(bench, runner, log)
    run_long(bench, runner, measured, log)
    bench.log_times(log)


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, measure.MeasureError, OSError, KeyError) as error:
        print(f"{Path(sys.argv[0]).stem} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
