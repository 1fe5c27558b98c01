# Detector and pump charge run into a held vtune, shared by the pfd_pump and model benches
import re

import numpy as np

import measure

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
SOURCE_OHMS = 100
START = 2e-9
HELD = 12e-9
# The reference and feedback paths into the detector differ by some picoseconds, so the lags run wide and
# fine near the middle, and every figure takes the lag measured at the detector's inputs.
LAGS = tuple([k * 20e-12 for k in range(-8, 7)] + [k * 10e-12 for k in range(-7, 3, 2)])
# Lags enough for the two gain fits alone, for a bench that needs no more of the charge curve
GAIN_LAGS = tuple(k * 1e-12 for k in (-100, -60, -30, -20, -10, 0, 10, 20, 60, 80))
NEAR_LOCK = 25e-12
WIDE = 105e-12
VECTORS = ("v(refin)", "v(fbin)", "v(up)", "v(dn)", "i(vout)")
# mirror input of each bias output that the run leaves without its block
BIAS_LOADS = {
    "ib_tail": "XLtail ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6",
    "ib_buf": "XLbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "ib_cml": "XLcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "ib_mon": "XLmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "ib_bank": "XLbank ib_bank ib_bank 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
}


def plan(lags=LAGS, held=True):
    """Reference and feedback intervals (rise, fall), the reference edges whose cycles are measured, the
    starts of the held up and held down spans, and the stop time. Each lag runs two cycles and the second
    is measured, so the pump's internal nodes have come to that lag. Without held spans the run stops
    at the end of the last measured cycle and the starts are empty."""
    lags = [float(lag) for lag in lags]
    if not lags or any(abs(lag) > PERIOD / 4 for lag in lags):
        raise measure.MeasureError("the lags must be a list within a quarter period")
    each = [0.0, 0.0] + [lag for lag in lags for _ in range(2)]
    reference = [(START + k * PERIOD, START + (k + 0.5) * PERIOD) for k in range(len(each))]
    feedback = [(rise + lag, fall + lag) for (rise, fall), lag in zip(reference, each)]
    measured = [START + (3 + 2 * k) * PERIOD for k in range(len(lags))]
    if not held:
        return reference, feedback, measured, (), START + len(each) * PERIOD

    # up held: reference high and the feedback HELD late; down held: the other way round
    up = START + len(each) * PERIOD
    reference.append((up, up + HELD + 1e-9))
    feedback.append((up + HELD, up + HELD + 1e-9))
    down = up + HELD + 4e-9
    feedback.append((down, down + HELD + 1e-9))
    reference.append((down + HELD, down + HELD + 1e-9))
    return reference, feedback, measured, (up, down), down + HELD + 3e-9


def clock(name, intervals, vdd, stop):
    """A clock through the source resistance, high over each (rise, fall) interval, with EDGE-long edges."""
    points = [(0.0, 0.0)]
    for rise, fall in sorted(intervals):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise measure.MeasureError(f"the {name} intervals overlap")
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"V{name} {name}_source 0 pwl({text})\nR{name} {name}_source {name} {SOURCE_OHMS}"


def stages(vdd, reference_cell, feedback_cell):
    """The reference and divider output stages into the detector, and the pump with its bias block, up to
    the pump's output out. The clocks ref and fb and the load on out are the caller's."""
    loads = "\n".join(BIAS_LOADS.values())
    return f"""Vdd vdd 0 {vdd:.6g}
Xbref ref 0 0 vdd vdd refin {reference_cell}
Xbfb fb 0 0 vdd vdd fbin {feedback_cell}
* the divider's output stage has 10 fF of its own and the top level adds 10 fF
Cw_fb fbin 0 20f
Xpfd refin fbin up upb dn dnb vdd 0 pfd
Ven en_source 0 {vdd:.6g}
Ren en_source en {SOURCE_OHMS}
Xpump up upb dn dnb en out ib_pump vdd 0 charge_pump
Xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias
{loads}
"""


def body(vdd, vtune, reference_cell, feedback_cell, lags=LAGS, held=True):
    """Netlist of the charge run: the stages with the pump into vtune held at vtune by Vout. The caller adds
    the title, header and cells.

    Both flip-flops start reset. With both clocks low the detector has more than one operating point, and
    one that holds dn steers the up current into the dump, whose slow return spoils the first charges."""
    reference, feedback, _, _, stop = plan(lags, held)
    return f"""{clock("ref", reference, vdd, stop)}
{clock("fb", feedback, vdd, stop)}
{stages(vdd, reference_cell, feedback_cell)}Vout out 0 {vtune:.6f}
.ic v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.uqb)={vdd:.6g} v(xpfd.dqb)={vdd:.6g}
"""


def control(lags=LAGS, name="detector.txt", held=True, ceiling=5e-12):
    """Transient and wrdata lines of the charge run; the caller sets wr_singlescale and wr_vecnames."""
    if not 2e-12 <= ceiling <= PERIOD / 100:
        raise measure.MeasureError(f"a step ceiling of {ceiling:g} s does not suit the charge run")
    stop = plan(lags, held)[-1]
    vectors = " ".join(VECTORS)
    return f"save {vectors}\ntran 2p {stop:.4e} 0 {ceiling * 1e12:.3g}p\nwrdata {name} {vectors}"


def _vector(table, name):
    for key in (name, re.sub(r"^v\((.*)\)$", r"\1", name)):
        if key in table:
            return np.asarray(table[key], dtype=float)
    raise measure.MeasureError(f"the charge run's table has no {name}")


def figures(table, vdd, lags=LAGS, held=True):
    """Lags at the detector's inputs and net charges into vtune of the measured cycles (sorted by lag), the
    held up and down currents, their mean (the pump current) and the mean width of the up and down pulses
    nearest zero lag. table maps the vectors (with or without v()) and time to arrays. A run without held
    spans gives no currents."""
    _, _, measured, spans, _ = plan(lags, held)
    half = vdd / 2
    time = _vector(table, "time")
    # ngspice's current flows from out into Vout, which is the pump's output current
    current = _vector(table, "i(vout)")
    reference = measure.edge_times(time, _vector(table, "v(refin)"), half)
    feedback = measure.edge_times(time, _vector(table, "v(fbin)"), half)
    if reference.size == 0 or feedback.size == 0:
        raise measure.MeasureError("the detector's inputs have no edges")
    found, charges = [], []
    for edge in measured:
        nearest = reference[np.argmin(np.abs(reference - edge))]
        if abs(nearest - edge) > 2e-9:
            raise measure.MeasureError(f"no reference edge near {edge * 1e9:.2f} ns")
        found.append(float(measure.phase_errors([nearest], feedback)[0]))
        inside = (time >= nearest - PERIOD / 3) & (time <= nearest + 2 * PERIOD / 3)
        charges.append(float(np.trapezoid(current[inside], time[inside])))

    widths = []
    zero = measured[int(np.argmin(np.abs(found)))]
    for node in ("v(up)", "v(dn)"):
        wave = _vector(table, node)
        rising = measure.edge_times(time, wave, half)
        falling = measure.edge_times(time, wave, half, rising=False)
        rising = rising[np.abs(rising - zero) < 2e-9]
        if len(rising) != 1:
            raise measure.MeasureError(f"{len(rising)} {node} pulses nearest zero lag")
        after = falling[falling > rising[0]]
        if len(after) == 0:
            raise measure.MeasureError(f"the {node} pulse at zero lag never ends")
        widths.append(float(after[0] - rising[0]))

    order = np.argsort(found)
    result = {"lag": np.asarray(found)[order], "charge": np.asarray(charges)[order],
              "reset_pulse": float(np.mean(widths))}
    if not held:
        return result

    currents = []
    for begin in spans:
        inside = (time >= begin + HELD / 2) & (time <= begin + HELD - 0.5e-9)
        if inside.sum() < 2:
            raise measure.MeasureError("the held pump current has no samples")
        currents.append(float(np.mean(current[inside])))
    if not currents[0] > 0 > currents[1]:
        raise measure.MeasureError(f"the held pump currents {currents} have the wrong signs")
    return result | {"up_current": currents[0], "down_current": currents[1],
                     "pump_current": (currents[0] - currents[1]) / 2}


def gains(found):
    """Detector gain near lock (within NEAR_LOCK) and over the wide span (within WIDE) from figures()."""
    return (measure.detector_gain_near_lock(found["lag"], found["charge"], NEAR_LOCK),
            measure.detector_gain_near_lock(found["lag"], found["charge"], WIDE))
