#!/usr/bin/env python3
# Loop bench: the fit at the corner, the settling run, the twin ten-cycle transistor runs and the comparison
import argparse
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import decks  # noqa: E402
import model  # noqa: E402
from decks import EDGE, PERIOD, RATIO, ROOT, TARGET, SimulationError, figure  # noqa: E402

# oscillator fit

LEAK_CENTRE = 0.95


def fit_band(voltages, frequencies, centre):
    offsets = np.asarray(voltages) - centre
    k3, k2, k1, f0 = np.polyfit(offsets, frequencies, 3)
    residual = np.max(np.abs(np.polyval([k3, k2, k1, f0], offsets) - frequencies))
    return {"f0": f0, "k1": k1, "k2": k2, "k3": k3, "vcentre": centre}, residual


# settling run

JUDGED = 1e-6
# A 10 ps grid takes a third fewer time points than 5 ps. On the decks of the clean-clone run of
# make test the held error moved by 0.10, 0.45 and 0.01 ps at tt, ss_hot and ff_cold, with the same
# settling time and lowest vtune. Narrowing the span to -0.05 to 1.0 ns instead moved it at ss_hot
# from 5.5 to 0.8 ps, so the span stays wide.
FINE_STEP = 10e-12
FINE_SPAN = (-0.3e-9, 1.2e-9)


def fine_grid(edges, begin, end):
    """Breakpoints FINE_STEP apart around each reference edge from begin to end, so that no time step
    there is longer. The trapezoidal rule otherwise steps across the pump's switching tails."""
    points = []
    for edge in edges:
        if begin <= edge <= end:
            points += list(edge + np.arange(FINE_SPAN[0], FINE_SPAN[1] + FINE_STEP / 2, FINE_STEP))
    if not points:
        return ""
    values = [f"{t:.6e} {1e-3 * (k % 2):g}" for k, t in enumerate(points)]
    lines = ["+ " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)]
    return "Vgrid grid 0 pwl(0 0\n" + "\n".join(lines) + "\n+ )\nRgrid grid 0 1meg\n"


def settling_body(bench, fit, delay, buffer_delay, stop):
    start = 0.5e-9
    first = 2e-9
    edges = [first + k * PERIOD for k in range(int(stop / PERIOD) + 2)]
    fb_first = first + buffer_delay + 1e-9
    # the model's quadrature pair turns at a quarter of the feedback rate
    omega = 2 * math.pi * fit["f_preset"] / RATIO
    angle = omega * (delay - fb_first)
    parameters = " ".join(f"{key}={value:.9g}" for key, value in fit.items() if key != "f_preset")
    body = f"""
.model oscillator_fit oscillator_model {parameters} ratio={RATIO} delay={delay:.6e}
Nosc vtune divided x y vdd 0 oscillator_fit
* The feedback reaches the detector through div4's own output stage and loads, since the detector's
* balance point moves by some picoseconds with the shape of the feedback edge.
Xfb divided 0 0 vdd vdd fb {bench.divider_output}
Cw_fb fb 0 20f
Xref ref 0 0 vdd vdd refin {bench.buffer}
Xpfd refin fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb en vtune ib_pump vdd 0 charge_pump
Xfilter vtune vdd 0 loop_filter
Cw_vtune vtune 0 10f
Xpreset vtune preset vdd 0 tune_preset
Xmonitor vtune vt_hi vt_lo ib_mon vdd 0 tune_monitor
Xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias
XLtail ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XLbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLbank ib_bank ib_bank 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdd vdd 0 {bench.vdd}
{bench.logic("en", "en", 0, 1, start)}{bench.logic("preset", "preset", 1, 0, start)}{bench.reference(edges, stop)}
{fine_grid(edges, stop - JUDGED, stop)}
.ic v(x)={math.cos(angle / 4):.9f} v(y)={math.sin(angle / 4):.9f}
"""
    return body, start


def settle(bench, runner, fit, delay, buffer_delay, stop):
    """Settling time, held error (magnitude and signed mean over the last JUDGED), lowest vtune after the
    pump is enabled and the longest time step near the judged edges."""
    body, enabled = settling_body(bench, fit, delay, buffer_delay, stop)
    control = f"save v(refin) v(fb) v(vtune)\ntran 10p {stop:.3e} 0 1n\nwrdata settling_wave.txt v(refin) v(fb) v(vtune)"
    runner.simulate("settling", bench.deck(f"settling run at {bench.corner}", body, control, [bench.model / "oscillator_model.osdi"]))
    table = bench.waveforms("settling_wave.txt")
    half = bench.vdd / 2
    reference = measure.edge_times(table["time"], table["refin"], half)
    feedback = measure.edge_times(table["time"], table["fb"], half)
    errors = measure.phase_errors(reference, feedback)
    begin = stop - JUDGED
    result = {"settled": measure.settling_time(reference, errors, 50e-12),
              "held": measure.window_mean_magnitude(reference, errors, begin, stop),
              "mean": measure.window_mean(reference, errors, begin, stop),
              "vtune_min": float(table["vtune"][table["time"] >= enabled].min()),
              "largest_step": largest_step(table["time"], reference[reference >= begin] - buffer_delay)}
    vtune = np.interp(reference, table["time"], table["vtune"])
    np.savetxt(bench.folder / "settling.csv", np.column_stack([reference * 1e6, errors * 1e12, vtune]),
               delimiter=",", header="time_us,phase_error_ps,vtune_v", comments="", fmt="%.6g")
    (bench.folder / "settling_wave.txt").unlink()
    return result


def largest_step(time, edges):
    """Longest time step of a run inside the fine spans around the given edges."""
    time = np.asarray(time, dtype=float)
    steps = []
    for edge in edges:
        inside = time[(time >= edge + FINE_SPAN[0]) & (time <= edge + FINE_SPAN[1])]
        if len(inside) < 2:
            raise measure.MeasureError(f"the run has no time steps near the edge at {edge * 1e6:.4f} us")
        steps.append(np.diff(inside).max())
    if not steps:
        raise measure.MeasureError("no edge lies in the judged window")
    return float(max(steps))


# ten-cycle transistor runs

FILTER_NODES = ("r1", "r2", "r3", "zero")


def filter_start(vtune, zero):
    """.ic lines for vtune and the filter's inner nodes, the resistor's taps evenly between its ends."""
    values = {"xtop.vtune": vtune}
    for k, node in enumerate(FILTER_NODES):
        values[f"xtop.xfilter.{node}"] = vtune + (zero - vtune) * (k + 1) / len(FILTER_NODES)
    return values


def top_body(bench, code, start, reference, enabled, stop, state="", high=False, edge=EDGE):
    """The top level on transistors. enabled is 0 or 1 for a pump held off or on, or the time at which
    the pump is enabled and the preset released. reference is a list of reference edges or a source."""
    nodes = " ".join(f"v({node})={value:.7f}" for node, value in start.items())
    if isinstance(reference, str):
        source = reference
    else:
        source = bench.reference(reference, stop, high=high, edge=edge)
    if enabled in (0, 1):
        controls = bench.logic("en", "en", enabled, enabled, 0) + bench.logic("preset", "preset", 0, 0, 0)
    else:
        controls = bench.logic("en", "en", 0, 1, enabled) + bench.logic("preset", "preset", 1, 0, enabled)
    return f"""
.include "{bench.oscillator}"
.include "{ROOT / 'blocks/rumelo.spice'}"
{TOP}
Cadc_p adc_p 0 100f
Cadc_n adc_n 0 100f
Vdd vdd 0 {bench.vdd}
{bench.band_sources(code)}{controls}{source}
.ic {nodes} v(xtop.outp)={bench.vdd + 0.02} v(xtop.outn)={bench.vdd - 0.02}
{state}"""


def read_state(path):
    """Node voltages at the first point of an ASCII raw file."""
    lines = Path(path).read_text().split("\n")
    try:
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError:
        raise measure.MeasureError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start + 1:values]]
    first = [line.split()[-1] for line in lines[values + 1:values + 1 + len(names)] if line.strip()]
    if len(first) != len(names):
        raise measure.MeasureError(f"{path} ends early")
    try:
        return dict(zip(names, map(float, first)))
    except ValueError:
        raise measure.MeasureError(f"{path} holds a value that is not a number") from None


NUDGE = 0.1e-12


def nudged(run):
    """run(0.0), or run(NUDGE) once when ngspice stopped on too small a time step.

    ngspice can stop with a step of about 1e-24 s when its time lands a rounding error short of a source's
    corner (the twins at ss_hot, reference edge at 22.4909 ns). Every reference edge NUDGE longer moves the
    corners against each other, and so off the solver's path, which delaying every edge alike does not, and
    changes both twins alike."""
    try:
        return run(0.0)
    except SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        return run(NUDGE)

TOP = "Xtop ref band0 band1 band2 band3 en preset vt_hi vt_lo ready fb adc_p adc_n vdd 0 rumelo"

# Nodes that hold the state of the divider chain and the detector
STATE = re.compile(r"^v\((xtop\.(xbuf|xdiv\d|xpfd)\.[^)]+|xtop\.(clk|div\d+b?|up|upb|dn|dnb)|fb)\)$")



def top_run(bench, runner, name, code, start, reference, enabled, stop, state=None, high=False, keep=(), step=1e-12, edge=EDGE,
            starting=True):
    """A transistor run of the top level with time steps of at most step; with state=None and starting set
    it also writes its starting state. The node voltages named in keep come back under their names."""
    lines = "" if state is None else "".join(f".ic v({node})={value:.6f}\n" for node, value in state.items())
    body = top_body(bench, code, start, reference, enabled, stop, lines, high, edge)
    vectors = "v(xtop.refin) v(fb) v(xtop.outp) v(xtop.outn) v(xtop.vtune) v(xtop.xfilter.zero) v(xtop.up) v(xtop.dn) i(vdd)"
    vectors += "".join(f" v({node})" for node in keep if node not in ("xtop.up", "xtop.dn"))
    control = f"save {vectors}\ntran {step:.4g} {stop:.4e} 0 {step:.4g}\nwrdata {name}_wave.txt {vectors}"
    starting = starting and state is None
    if starting:
        control += f"\nsave all\ntran 1p 1p\nset filetype=ascii\nwrite {name}_state.raw"
    runner.simulate(name, bench.deck(f"{name} at {bench.corner}", body, control))
    table = bench.waveforms(f"{name}_wave.txt")
    result = {"time": table["time"], "refin": table["xtop.refin"], "fb": table["fb"], "up": table["xtop.up"], "dn": table["xtop.dn"],
              "tank": table["xtop.outp"] - table["xtop.outn"], "vtune": table["xtop.vtune"], "zero": table["xtop.xfilter.zero"],
              "supply": -table["i(vdd)"], "xtop.outp": table["xtop.outp"], "xtop.outn": table["xtop.outn"],
              "xtop.vtune": table["xtop.vtune"]}
    result.update({node: table[node] for node in keep})
    if starting:
        every = read_state(bench.folder / f"{name}_state.raw")
        result["state"] = {match[1]: value for node, value in every.items() if (match := STATE.match(node))}
        (bench.folder / f"{name}_state.raw").unlink()
    return result


def idle_detector(table, names, vdd):
    """The detector's node voltages at the last time of a pre-run when it is idle and the feedback
    stands as at the start, with the level of the reference at that time."""
    half, low = vdd / 2, 0.1 * vdd
    refin = table["refin"]
    quiet = (table["up"] < low) & (table["dn"] < low) & ((table["fb"] > half) == (table["fb"][0] > half))
    quiet &= (refin < low) | (refin > vdd - low)

    # quiet for the last 0.3 ns before the chosen point
    time = table["time"]
    since = np.maximum.accumulate(np.where(quiet, 0.0, time))
    settled = np.nonzero(quiet & (time - since > 0.3e-9))[0]
    if len(settled) == 0:
        return None, None
    k = settled[-1]
    return {name: float(table[name][k]) for name in names}, bool(refin[k] > half)


def idle_reference(feedback, warm, buffer_delay, lag, stop):
    """Reference edges for a repeat of a pre-run, each leading one of its feedback edges by lag at the
    detector as in the twin runs, and each with its whole pulse inside the run."""
    aligned, _ = reference_plan(feedback, warm, buffer_delay, lag, floor=EDGE)
    edges = [edge for edge in aligned if edge + PERIOD / 2 + EDGE < stop]
    if not edges:
        raise measure.MeasureError(f"no reference pulse fits in a repeated pre-run of {stop * 1e9:g} ns")
    return edges


def start_dip(table, warm, tau):
    """How far the tank's start pulls vtune below the integrating node, traced back to time zero.

    vtune and the filter's inner node part while the tank starts, since the tank takes its charge
    from C2, and then meet again with the time constant tau of R with C2 and C1 in series.
    """
    inside = table["time"] >= warm
    apart = float(np.mean(table["vtune"][inside] - table["zero"][inside]))
    middle = float(np.mean(table["time"][inside]))
    return -apart * math.exp(middle / tau)


def reference_plan(feedback, warm, buffer_delay, lag, cycles=10, floor=0.8e-9):
    """Reference source edges for the twin runs and the index of the first judged one.

    Before the first feedback edge after warm, each reference edge leads a feedback edge of the
    pre-run by lag at the detector. The tank runs up to 130 MHz off while its swing settles, so edges
    spaced by the reference period there would find hundreds of picoseconds of error and the pump
    would move vtune before the judged cycles. From that edge on they follow the reference period.
    """
    feedback = np.asarray(feedback, dtype=float)
    later = feedback[feedback > warm]
    if len(later) == 0:
        raise measure.MeasureError(f"no feedback edge after {warm * 1e9:g} ns")
    anchor = later[0]
    early = [edge - buffer_delay - lag for edge in feedback[feedback < anchor]]
    judged = [anchor - buffer_delay - lag + k * PERIOD for k in range(cycles + 1)]
    aligned = [edge for edge in early if edge > floor] + judged
    return aligned, len(aligned) - cycles - 1


# At ss and -40 C the tail's amplitude loop pulls the swing down to 0.3 V at 14 ns and the frequency
# reads 110 MHz low there, so a pre-run read before the swing has come to rest sets vtune far off.
PRERUN_SETTLED = 10e6
# Pre-runs at 2 ps read the tank within 0.01 MHz of 1 ps pre-runs once corrected (see the note on the
# pre-runs' step). At 3.5 ps the residual of the correction moved the twins' drift by 0.5 ps. The twins
# step at 2 ps as well, so that the pre-runs need no correction (see the note on the twins' step).
PRERUN_STEP = 2e-12
TWIN_STEP = 2e-12
PRERUN_LEAST = 50e-6


def at_step(frequency, times, step, target):
    """Frequency and tank-driven edge times of a run at a fixed step, as a run at the target step gives them."""
    true = measure.trapezoidal_frequency(frequency, step)
    if not (math.isfinite(target) and 0 < target < 0.25 / true):
        raise measure.MeasureError(f"{target:g} s is no time step for {true / 1e6:g} MHz")
    shown = math.atan(math.pi * true * target) / (math.pi * target)
    return shown, np.asarray(times, dtype=float) * frequency / shown


def next_prerun(tried, gain, slope):
    """Starting vtune of the next pre-run from the (start, frequency, mean vtune) of those made, and the gain
    used, or None once the last is within 0.2 MHz of the target or the next would repeat it."""
    if not tried:
        raise measure.MeasureError("the search needs a pre-run to step from")
    start, frequency, held = tried[-1]
    if not all(math.isfinite(value) for value in (start, frequency, held, gain)) or gain <= 0:
        raise measure.MeasureError("a pre-run or the gain is not usable")
    if len(tried) > 1 and abs(frequency - TARGET) < 0.2e6:
        return None, gain
    if len(tried) > 2 and abs(held - tried[-2][2]) > 3e-3:
        secant = (frequency - tried[-2][1]) / (held - tried[-2][2])
        if 0.3 * slope < secant < 3 * slope:
            gain = secant
    following = min(max(held + (TARGET - frequency) / gain, 0.3), 1.6)
    # At ff_cold the steps stall about 0.3 MHz off, and a pre-run that repeats the last one
    # to within PRERUN_LEAST gives the same frequency again.
    if len(tried) > 1 and abs(following - start) < PRERUN_LEAST:
        return None, gain
    return following, gain


PRERUN_WINDOW = 4.5e-9


def idle_edges(stop):
    """Reference edges of a pre-run that holds the pump off."""
    return [1e-9 + k * PERIOD for k in range(int((stop - 1.5e-9) / PERIOD) + 1)]


def first_prerun(bench, runner, code, guess, *, warm, window=PRERUN_WINDOW, step=PRERUN_STEP):
    """The first pre-run of ten_cycles, from vtune at guess with every filter node there, which needs
    nothing of the fit but the searched band and its lock point."""
    stop = warm + window
    return top_run(bench, runner, "prerun0", code, filter_start(guess, guess), idle_edges(stop), 0, stop, keep=[],
                   step=step)


def ten_cycles(bench, runner, code, guess, slope, network, lag=0.0, *, warm, window=PRERUN_WINDOW, offset=0.0,
               prerun_step=PRERUN_STEP, twin_step=TWIN_STEP, first=None):
    """Free-running pre-runs that set vtune for 4.8 GHz, then the twin runs with and without a phase step.

    The pre-runs hold the pump off. The twin runs keep it on from the operating point, so that the
    settling of its enable is not part of the ten cycles, and their reference edges follow the
    pre-run's feedback edges until the ten cycles begin. Because the divider can come out of an operating
    point in another state when the pump is on, the twin runs start it from the pre-run's state.
    Every filter node starts at the mean it takes once the tank oscillates, with vtune raised by the
    charge that the tank's start takes from it (network holds the filter's r, c1 and c2, and the tank's
    and pump's load on vtune). The reference edges lead the feedback edges by lag, where the detector
    holds the loop. A non-zero offset repeats the twin runs with vtune that far off. first is the table of
    a first pre-run already made by first_prerun from guess with the same warm, window and step.
    """
    stop = warm + window
    idle = idle_edges(stop)
    series = network["c1"] * (network["c2"] + network["load"]) / (network["c1"] + network["c2"] + network["load"])
    tau = network["r"] * series
    tried = []
    dip = [0.0]

    def free(vtune, stop=stop, table=None):
        if table is None:
            table = top_run(bench, runner, f"prerun{len(tried)}", code, filter_start(vtune + dip[0], vtune), idle, 0,
                            stop, keep=detector, step=prerun_step)
        edges = measure.edge_times(table["time"], table["tank"], 0.0)
        frequency = measure.settled_frequency(edges, warm, stop, PRERUN_SETTLED)
        held = float(np.mean(table["vtune"][table["time"] > warm]))
        tried.append((vtune, at_step(frequency, [], prerun_step, twin_step)[0], table, held, frequency))
        return frequency

    # A pre-run whose step differs from the twins' shows the tank slower or faster (the trapezoidal rule's
    # phase lag), so its frequencies and feedback edges are taken as the twins' step would give them.
    # The first pre-run shows the dip, and every later one starts vtune above its inner node by that much.
    # Newton steps use the mean of vtune in the window, on the fitted gain or on the last two pre-runs
    # where they lie far enough apart, since the frequency of a short pre-run scatters by a few tenths of a megahertz.
    gain = slope
    detector = []
    if first is not None and abs(float(first["time"][-1]) - stop) > prerun_step:
        raise measure.MeasureError(f"the first pre-run ends at {float(first['time'][-1]) * 1e9:g} ns, not at {stop * 1e9:g} ns")
    free(guess, table=first)
    dip[0] = start_dip(tried[0][2], warm, tau)
    detector = [node for node in tried[0][2]["state"] if node.startswith("xtop.xpfd.") or node in ("xtop.upb", "xtop.dnb")]
    for _ in range(4):
        following, gain = next_prerun([(item[0], item[1], item[3]) for item in tried], gain, slope)
        if following is None:
            break
        free(following)
    vtune, frequency, table, _, raw = min(tried[1:], key=lambda item: abs(item[1] - TARGET))
    start = filter_start(vtune + dip[0], vtune)

    # Feedback edges after the pre-run are extrapolated from its last one and its frequency. A slow
    # divider may give no edge in a short pre-run, which is then repeated one reference period longer.
    half = bench.vdd / 2
    feedback = measure.edge_times(table["time"], table["fb"], half)
    if len(feedback) == 0:
        free(vtune, stop + PERIOD)
        vtune, frequency, table, _, raw = tried[-1]
        feedback = measure.edge_times(table["time"], table["fb"], half)
    if len(feedback) == 0:
        raise measure.MeasureError("the pre-run gave no feedback edge")
    buffered = measure.edge_times(table["time"], table["refin"], half)
    buffer_delay = float(np.median(measure.phase_errors(idle, buffered)))

    # The detector can leave the operating point with up or down set, which with the pump on would
    # pull vtune until the first edges. The twin runs start it from an idle point of the pre-run.
    state = dict(table["state"])
    later = feedback[-1] + np.arange(1, 16) * RATIO / raw
    idle_values, reference_high = idle_detector(table, detector + ["up", "dn"], bench.vdd)

    # The pre-run's reference edges keep one phase to the feedback. Where they fall in the half period
    # in which the feedback stands at its other level, as at fast and hot at 1.71 V, the detector is idle
    # only while the feedback stands there, so the pre-run is repeated with the twins' reference edges.
    repeated = idle_values is None
    if repeated:
        length = float(table["time"][-1])
        edges = idle_reference(np.concatenate([feedback, later]), warm, buffer_delay, lag, length)
        again = top_run(bench, runner, "prerun_idle", code, start, edges, 0, length, keep=detector, step=prerun_step)
        # A divider that came out of the operating point in another state moves the feedback by whole tank periods.
        moved = measure.phase_errors(feedback, measure.edge_times(again["time"], again["fb"], half))
        if np.max(np.abs(moved)) > 0.5 / TARGET:
            raise measure.MeasureError(f"the repeated pre-run's feedback moved by up to {np.max(np.abs(moved)) * 1e12:.1f} ps")
        idle_values, reference_high = idle_detector(again, detector + ["up", "dn"], bench.vdd)
    if idle_values is None:
        raise measure.MeasureError("the detector is never idle in the pre-run or in its repeat")
    idle_values["xtop.up"], idle_values["xtop.dn"] = idle_values.pop("up"), idle_values.pop("dn")
    state.update(idle_values)

    # At ff_cold the first feedback edge comes at 0.6 ns, and a feedback edge without its reference
    # edge holds dn for a whole period, so the first reference edge may come as early as the source allows.
    floor = 0.3e-9 + 2 * EDGE if reference_high else EDGE
    _, twin_feedback = at_step(raw, np.concatenate([feedback, later]), prerun_step, twin_step)
    aligned, first = reference_plan(twin_feedback, warm, buffer_delay, lag, floor=floor)
    stop = aligned[-1] + 1e-9
    stepped = [edge + (100e-12 if k >= first else 0.0) for k, edge in enumerate(aligned)]

    def twins(nudge):
        plans = [("cycles", start, aligned), ("cycles_step", start, stepped)]
        if offset:
            shifted = filter_start(vtune + dip[0] + offset, vtune + offset)
            plans += [("cycles_offset", shifted, aligned), ("cycles_offset_step", shifted, stepped)]
        tables = runner.together([lambda plan=plan: top_run(bench, runner, plan[0], code, plan[1], plan[2], 1, stop,
                                                            state=state, high=reference_high, step=twin_step,
                                                            edge=EDGE + nudge)
                                  for plan in plans])
        return {plan[0]: table for plan, table in zip(plans, tables)}

    runs = nudged(twins)

    errors, counts, power = {}, None, None
    for name, table in runs.items():
        reference = measure.edge_times(table["time"], table["refin"], half)
        feedback = measure.edge_times(table["time"], table["fb"], half)
        reference = reference[reference > aligned[first] - 0.5e-9][:11]
        if len(reference) < 11:
            raise measure.MeasureError(f"{name}: fewer than eleven reference edges after the loop closes")
        errors[name] = measure.phase_errors(reference, feedback)
        if name == "cycles":
            tank = measure.edge_times(table["time"], table["tank"], 0.0)
            locked = feedback[(feedback > reference[0] - PERIOD / 2) & (feedback < reference[-1] + PERIOD / 2)]
            counts = measure.counts_between(tank, measure.centred(locked, tank))[:10]
            inside = (table["time"] >= reference[0]) & (table["time"] <= reference[10])
            power = bench.vdd * np.trapezoid(table["supply"][inside], table["time"][inside]) / (reference[10] - reference[0])
    difference = errors["cycles_step"] - errors["cycles"]
    np.savetxt(bench.folder / "cycles.csv",
               np.column_stack([np.arange(11), errors["cycles"] * 1e12, errors["cycles_step"] * 1e12, difference * 1e12]),
               delimiter=",", header="edge,error_ps,error_step_ps,difference_ps", comments="", fmt="%.6g")
    for name in list(runs) + [f"prerun{k}" for k in range(len(tried))] + ["prerun_idle"]:
        (bench.folder / f"{name}_wave.txt").unlink(missing_ok=True)
    drift, _ = measure.worst(np.abs(errors["cycles"] - errors["cycles"][0]))
    result = {"vtune": vtune, "frequency": frequency, "counts": counts, "ratio": difference[9] / difference[0],
              "first": difference[0], "tenth": difference[9], "power": power, "buffer_delay": buffer_delay,
              "difference": difference, "drift": drift, "dip": dip[0], "pre_runs": len(tried), "idle_repeated": repeated,
              "seconds": bench.times["cycles"] + bench.times["cycles_step"], "simulated": 2 * stop}

    # The correction at an edge is the step less the twin difference there, so the move of the
    # difference over the ten edges, against the step that the first edge shows, is the move of the correction.
    if offset:
        moved = errors["cycles_offset_step"] - errors["cycles_offset"]
        np.savetxt(bench.folder / "cycles_offset.csv",
                   np.column_stack([np.arange(11), difference * 1e12, moved * 1e12]),
                   delimiter=",", header="edge,difference_ps,difference_offset_ps", comments="", fmt="%.6g")
        result["shift"], result["shift_edge"] = measure.twin_shift(difference[:10], moved[:10])
        result["offset_ratio"] = moved[9] / moved[0]
    return result


# stress runs of the settling loop

STRESS_LEAD = 3e-9
# The pump's own ready comes about 200 to 250 ns after its enable, and the floor catches vtune within
# about 100 ns of the first pulses after that.
STRESS_SPAN = 400e-9
STRESS_STEP = 3.5e-12
STRESS_MOVE = 50e-3
STRESS_AFTER = 100e-9


def netlist_lines(text):
    """SPICE lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for line in text.lower().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_ports(text, name):
    found = [line.split()[2:] for line in netlist_lines(text) if line.split()[:2] == [".subckt", name]]
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} definitions of {name}")
    return found[0]


def instance_nodes(text, cell):
    """Nodes of the one instance of cell in a netlist."""
    found = [line.split() for line in netlist_lines(text) if line.startswith("x") and cell in line.split()]
    found = [words[1:words.index(cell)] for words in found]
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} instances of {cell}")
    return found[0]


def tuning_devices(tank, oscillator, top):
    """Gate and channel nodes of the tank's tuning devices (its X_tune instances, drain, gate, source and
    body in that order), named as in a deck that holds the top level as Xtop."""
    levels = [(subckt_ports(tank, "tank"), instance_nodes(oscillator, "tank"), "xtop.xosc.x_tank"),
              (subckt_ports(oscillator, "oscillator"), instance_nodes(top, "oscillator"), "xtop.xosc"),
              (subckt_ports(top, "rumelo"), TOP.lower().split()[1:-1], "xtop")]

    def lifted(node):
        for ports, nodes, inside in levels:
            if node not in ports:
                return f"{inside}.{node}"
            node = nodes[ports.index(node)]
        return node

    devices = []
    for line in netlist_lines(tank):
        words = line.split()
        if words[0].startswith("x_tune"):
            if len(words) < 6:
                raise measure.MeasureError(f"the tuning device {words[0]} has too few nodes")
            drain, gate, source = (lifted(node) for node in words[1:4])
            devices.append((gate, sorted({drain, source})))
    if not devices:
        raise measure.MeasureError("the tank holds no tuning devices")
    return devices


def stress_figures(table, devices, begin):
    """Lowest vtune and the largest gate-to-channel voltage of the tuning devices from begin on."""
    time = np.asarray(table["time"], dtype=float)
    inside = time >= begin
    if inside.sum() < 2:
        raise measure.MeasureError(f"the stress run holds no samples after {begin * 1e9:g} ns")

    def node(name):
        if name == "0":
            return np.zeros(int(inside.sum()))
        if name not in table:
            raise measure.MeasureError(f"the stress run lacks v({name})")
        values = np.asarray(table[name], dtype=float)[inside]
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"v({name}) holds a value that is not a number")
        return values

    tune = max(float(np.max(np.abs(node(gate) - node(channel)))) for gate, channels in devices for channel in channels)
    return {"vtune_min": float(node("xtop.vtune").min()), "tune": tune}


def pump_start(time, vtune, enable, move):
    """First time after enable at which vtune stands move away from its value at the enable, or None."""
    time, vtune = np.asarray(time, dtype=float), np.asarray(vtune, dtype=float)
    at = np.searchsorted(time, enable)
    if at >= len(time):
        raise measure.MeasureError("the run ends before the enable")
    away = np.nonzero(np.abs(vtune[at:] - vtune[at]) > move)[0]
    return float(time[at + away[0]]) if len(away) else None


def stress_trace(table, devices, begin, width):
    """Lowest vtune and peak tuning-device voltage in each slice of width from begin on, for plots."""
    rows = []
    time = np.asarray(table["time"], dtype=float)
    for left in np.arange(begin, time[-1], width):
        inside = (time >= left) & (time < left + width)
        if inside.sum() < 2:
            continue
        part = {key: np.asarray(value)[inside] for key, value in table.items() if np.ndim(value) == 1}
        figures = stress_figures(part, devices, left)
        rows.append(((left - begin) * 1e9, figures["vtune_min"], figures["tune"]))
    return np.array(rows)


def stress_plan(feedback, warm, buffer_delay, lead, span):
    """Reference pulses for a stress run and the time at which it enables the pump.

    From the first feedback edge that lets the enable come after warm, the reference reaches the detector lead after the
    feedback (a positive lead leaves the feedback early). Two short pulses between the two feedback edges
    before it leave the detector idle whatever state it starts in, so the first edges that it sees after
    the enable are the pair with the lead. The pump is enabled 0.5 ns before the earlier of those two,
    and the run stops span after that.
    """
    feedback = np.asarray(feedback, dtype=float)
    later = np.nonzero(feedback + min(lead, 0.0) - 0.5e-9 > warm)[0]
    if len(later) == 0 or later[0] < 2:
        raise measure.MeasureError(f"the stress pre-run has no two feedback edges before and one after {warm * 1e9:g} ns")
    first = later[0]
    before, last, anchor = feedback[first - 2], feedback[first - 1], feedback[first]
    if abs(lead) > 0.45 * PERIOD or last - before < 5e-9 or before - buffer_delay < 2 * EDGE:
        raise measure.MeasureError("the stress run's reference does not fit between the feedback edges")
    enable = min(anchor, anchor + lead) - 0.5e-9
    stop = enable + span
    pulses = [(before + 1.0e-9, before + 1.8e-9), (before + 2.8e-9, before + 3.6e-9)]
    edge = anchor + lead
    while edge + PERIOD / 2 + EDGE < stop:
        pulses.append((edge, edge + PERIOD / 2))
        edge += PERIOD
    source = [(rise - buffer_delay, fall - buffer_delay) for rise, fall in pulses]
    return source, enable, stop


def stress(bench, runner, measured, span=STRESS_SPAN):
    """The pump enabled with the preset band's feedback STRESS_LEAD early and late: lowest vtune and the
    tuning devices' gate-to-channel voltage from the enable on, for each of the two runs."""
    code = measured["code"]
    held = measured["search"][code][1]
    start = filter_start(held, held)
    warm = model.CURVE_SETTLE
    devices = tuning_devices(*((ROOT / "blocks" / name).read_text() for name in ("tank.spice", "oscillator.spice", "rumelo.spice")))

    # The preset holds vtune until the enable, so the pre-run gives the feedback edges of the stress runs until then.
    length = warm + PERIOD + STRESS_LEAD + 1e-9
    table = top_run(bench, runner, "stress_prerun", code, start, [], length + 1e-9, length, step=STRESS_STEP,
                    starting=False)
    half = bench.vdd / 2
    feedback = measure.edge_times(table["time"], table["fb"], half)
    (bench.folder / "stress_prerun_wave.txt").unlink()

    def run(label, lead):
        pulses, enable, stop = stress_plan(feedback, warm, measured["buffer_delay"], lead, span)
        source = decks.pulse_source(bench, "ref", "ref", pulses, stop)
        name = f"stress_{label}"
        result = top_run(bench, runner, name, code, start, source, enable, stop, step=STRESS_STEP, starting=False)
        (bench.folder / f"{name}_wave.txt").unlink()
        at = np.searchsorted(result["time"], enable)
        if max(result["up"][at], result["dn"][at]) > 0.1 * bench.vdd:
            raise measure.MeasureError(f"{name}: the detector is not idle when the pump is enabled")
        reference = measure.edge_times(result["time"], result["refin"], half)
        edges = measure.edge_times(result["time"], result["fb"], half)
        reference = reference[reference > enable][:1]
        if len(reference) == 0:
            raise measure.MeasureError(f"{name}: no reference edge after the enable")
        reached = float(measure.phase_errors(reference, edges)[0])
        if abs(reached + lead) > 0.3e-9:
            raise measure.MeasureError(f"{name}: the feedback stands {-reached * 1e9:.2f} ns ahead at the enable, "
                                       f"not {lead * 1e9:.2f} ns")
        figures = stress_figures(result, devices, enable)
        moved = pump_start(result["time"], result["vtune"], enable, STRESS_MOVE)
        if moved is None or moved > stop - STRESS_AFTER:
            raise measure.MeasureError(f"{name}: the pump does not move vtune by {STRESS_MOVE * 1e3:g} mV "
                                       f"{STRESS_AFTER * 1e9:g} ns before the run ends")
        inside = result["time"] >= enable
        figures.update(lead=-reached, enable=enable, moved=moved - enable,
                       lowest_at=float(result["time"][inside][np.argmin(result["vtune"][inside])] - enable))
        np.savetxt(bench.folder / f"{name}.csv", stress_trace(result, devices, enable, 1e-9), delimiter=",",
                   header="time_ns,vtune_min_v,tune_peak_v", comments="", fmt="%.6g")
        return figures

    early, late = runner.together([lambda: run("early", STRESS_LEAD), lambda: run("late", -STRESS_LEAD)])
    return {"early": early, "late": late}


# the loop bench's runs

OFFSET = 5e-3

def settling(bench, runner, measured, stop_us, long_us):
    parameters = measured["parameters"]
    code = measured["code"]
    freq = measured["bands"][code]
    band, residual = fit_band(model.CURVE, freq, LEAK_CENTRE)
    band["ileak0"], band["ileak1"] = parameters["vtune_leak"]
    band["f_preset"] = measured["search"][code][0]
    band["cin"] = measured["tank_load"]

    # A settling time later than 2 us before the end asks for a longer run. A loop that never
    # settles is given the run's length, which is past the specification's limit.
    stop = stop_us * 1e-6
    result = settle(bench, runner, band, parameters["divider_delay"], measured["buffer_delay"], stop)
    if result["settled"] is not None and result["settled"] > stop - 2e-6:
        stop = long_us * 1e-6
        result = settle(bench, runner, band, parameters["divider_delay"], measured["buffer_delay"], stop)
    if result["settled"] is None:
        result["settled"] = stop
    result["residual"] = residual
    return result


def cycles(bench, runner, measured, offset):
    freq = measured["bands"][measured["code"]]
    guess = measured["vtune"]
    slope = measure.gain_at(model.CURVE, freq, guess)
    parameters = measured["parameters"]
    network = dict(parameters["filter"], load=parameters["vtune_load"])
    result = ten_cycles(bench, runner, measured["code"], guess, slope, network, start_lag(parameters),
                        warm=model.CURVE_SETTLE, offset=offset, first=measured["beside"])
    result["lag"] = start_lag(parameters)
    return result


def start_lag(parameters):
    """Lag at which the measured detector charge supplies the current that vtune draws, as in the model's start."""
    charge = {key: np.asarray(value, dtype=float) for key, value in parameters["detector_charge"].items()}
    leak = parameters["vtune_leak"][0]
    return model.loop_model.lock_lag(charge, leak, parameters["reference"])


def main():
    parser = model.options(argparse.ArgumentParser())
    parser.add_argument("--settle-us", type=float, default=6.0)
    parser.add_argument("--settle-long-us", type=float, default=8.0)
    parser.add_argument("--stress", action="store_true",
                        help="only the stress runs, with the feedback 3 ns early and late at the enable")
    settings = parser.parse_args()
    bench, runner, log = model.open_bench(settings)

    # Benches share no results, so the loop bench makes its own fit. It needs the searched band's
    # curve alone, since the model bench judges the loop gain over the other bands. The first pre-run
    # needs only the band and its lock point, so it runs beside the fit's last runs, with a slot of its own.
    beside = None
    if not settings.stress:
        runner = decks.Runner(bench, settings.jobs + 1)
        beside = functools.partial(first_prerun, bench, runner, warm=model.CURVE_SETTLE)
    measured = model.fit_and_print(bench, runner, log, every_band=False, beside=beside)

    # The stress runs are a bench of their own, since with them the loop bench outgrows CI's time.
    if settings.stress:
        stressed = stress(bench, runner, measured)
        log(f"stress: {stressed}")
        for label in ("early", "late"):
            print(f"# feedback {stressed[label]['lead'] * 1e9:+.2f} ns ahead at the enable", flush=True)
            figure("stress_vtune_min_v", stressed[label]["vtune_min"])
            figure("stress_tune_v", stressed[label]["tune"])
        bench.log_times(log)
        return

    # The twins' method is judged at the typical corner, where they run again with vtune off.
    offset = OFFSET if bench.corner == "tt" else 0.0
    if offset:
        # the offset twins run beside the nominal ones and the settling run, to keep the bench's longest chain short
        runner = decks.Runner(bench, settings.jobs + 2)
    settled, twins = runner.together([
        lambda: settling(bench, runner, measured, settings.settle_us, settings.settle_long_us),
        lambda: cycles(bench, runner, measured, offset)])
    log(f"settling: {settled}")
    log(f"ten cycles: {twins}")
    figure("settling_time_us", settled["settled"] * 1e6)
    figure("settling_error_ps", settled["held"] * 1e12)
    figure("settling_mean_ps", settled["mean"] * 1e12)
    figure("settling_vtune_min_v", settled["vtune_min"])
    figure("settling_step_ps", settled["largest_step"] * 1e12)
    for count in twins["counts"]:
        figure("cycles_count", count)
    figure("cycles_error_ratio", twins["ratio"])
    figure("cycles_step_first_ps", twins["first"] * 1e12)
    figure("cycles_step_tenth_ps", twins["tenth"] * 1e12)
    figure("cycles_vtune_v", twins["vtune"])
    figure("cycles_offset_mhz", (twins["frequency"] - TARGET) / 1e6)
    figure("cycles_power_mw", twins["power"] * 1e3)
    figure("twin_drift_ps", twins["drift"] * 1e12)
    figure("cycles_start_lag_ps", twins["lag"] * 1e12)
    if offset:
        figure("twin_offset_shift_pct", twins["shift"])
        figure("twin_ratio_offset", twins["offset_ratio"])
    # model from the transistors' start
    difference, speed = model.model_twins(bench, measured["parameters"], twins["vtune"], "twins")
    transistors = twins["difference"]
    error, edge = measure.correction_error_pct(difference[:model.CYCLES], transistors[:model.CYCLES])
    np.savetxt(bench.folder / "model_twins.csv",
               np.column_stack([np.arange(model.CYCLES + 1), transistors[:model.CYCLES + 1] * 1e12,
                                difference[:model.CYCLES + 1] * 1e12]),
               delimiter=",", header="edge,transistors_ps,model_ps", comments="", fmt="%.6g")
    log(f"model twins: {', '.join(f'{d * 1e12:.2f}' for d in difference)} ps, worst at edge {edge}")
    transistor_speed = twins["simulated"] / (twins["seconds"] / 60)
    figure("model_error_pct", error)
    figure("model_speed_ratio", speed / transistor_speed)
    bench.log_times(log)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, OSError, KeyError) as error:
        print(f"{Path(sys.argv[0]).stem} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
