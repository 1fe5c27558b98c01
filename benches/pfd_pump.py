# pfd_pump bench
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import printed  # noqa: E402
from measure import MeasureError  # noqa: E402

REFERENCE_HZ = 150e6
PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE = 1e-9
CYCLES = 3
STEP = 2e-12
PRESET_V = 0.95
WINDOW_EDGES = (0.7, 1.2)
NEAR_LAGS = (-20e-12, 0.0, 20e-12)
FAR_LAGS = (-100e-12, -20e-12, 0.0, 20e-12, 100e-12)
SOURCE_OHMS = 200

TARGET_HZ = 4.8e9
BANDS = 16
PROBE_BANDS = (4, 10)
TUNE_STEP_V = 0.1
OSC_STEP = 3e-12
# The tail's amplitude loop takes about 15 ns to bring the swing and the frequency to rest at the three
# sign-off corners, and before that the frequency reads up to 130 MHz off at ff_cold. Every frequency and
# load is therefore read after OSC_SETTLE, and a gain run steps its vtune only once the swing has settled.
# At ss and -40 C, a crossing outside CI, the swing comes to rest only after about 26 ns (model bench), and
# these readings are not checked for rest, so this bench's lock band and gain there may be off by a band.
OSC_SETTLE = 16e-9
OSC_SWITCH = 19.5e-9
OSC_SKIP = 1.5e-9
OSC_STOP = 24.5e-9
KICK_A = 2e-3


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


def nearer_neighbour(code, frequency, target, bands, frequencies):
    """The code, or the neighbour that lies nearer target when the code measures frequency, with the
    band step that the probes predict."""
    best, distance = code, abs(frequency - target)
    for other in (code - 1, code + 1):
        if 0 <= other < BANDS:
            moved = frequency + band_frequency(bands, frequencies, other) - band_frequency(bands, frequencies, code)
            if abs(moved - target) < distance:
                best, distance = other, abs(moved - target)
    return best


# ngspice

class Bench:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.root = pathlib.Path.cwd().resolve()

    def run(self, name, body, control):
        deck = "\n".join([f"* pfd_pump bench, {name}", f".include \"{self.header}\"", f".include \"{self.netlist}\"",
                          body, ".control", control, ".endc", ".end", ""])
        (self.folder / f"{name}.sp").write_text(deck)
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        # a failed step of the operating-point search is only a warning, since the next method may converge
        failed = [line for line in text.splitlines()
                  if line.startswith("Error") or "simulation(s) aborted" in line or "Timestep too small" in line
                  or ("failed" in line.lower() and not line.startswith(("Warning", "Note")))]
        if done.returncode != 0 or failed:
            raise MeasureError(f"ngspice failed on {name}.sp ({failed[0] if failed else done.returncode}), see {name}.log")
        return text

    def table(self, name, count):
        return measure.read_columns(self.folder / name, count)


def bias_users():
    return """Xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"""


def oscillator_deck(bench, instances):
    """One oscillator level with its bias and loads for each (band code, tuning source) pair."""
    lines = [f".include \"{bench.root}/blocks/oscillator.spice\"", "Vvdd vdd 0 {vdd}"]
    for k, (code, tune) in enumerate(instances):
        bands = " ".join(f"band{i}_{k}" for i in range(4))
        levels = [bench.vdd if (code >> i) & 1 else 0 for i in range(4)]
        lines += [f"Xosc{k} outp{k} outn{k} vtune{k} {bands} tail{k} bank{k} vdd 0 oscillator",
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
    return "\n".join(lines)


def free_running(bench, name, instances, stop):
    count = len(instances)
    vectors = " ".join(f"v(outp{k}) v(outn{k}) i(vtune{k})" for k in range(count))
    control = "\n".join(["option method=trap", f"save {vectors}",
                         f"tran {OSC_STEP:.3g} {stop:.4g} 0 {OSC_STEP:.3g}",
                         "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {vectors}"])
    bench.run(name, oscillator_deck(bench, instances), control)
    data = bench.table(f"{name}.txt", 1 + 3 * count)
    return data[0], [(data[1 + 3 * k] - data[2 + 3 * k], data[3 + 3 * k]) for k in range(count)]


def probe_bands(bench):
    """Frequency of the probe bands at the preset voltage."""
    time, waves = free_running(bench, "osc_probe", [(code, PRESET_V) for code in PROBE_BANDS], OSC_SWITCH)
    return [oscillation_frequency(time, wave, OSC_SETTLE, OSC_SWITCH) for wave, _ in waves]


def tuning_gain(bench, name, code, centre):
    """Oscillator gain and vtune load of a band around centre, with the frequency below centre. Two
    copies start alike and the second steps its vtune by TUNE_STEP_V once the swing has settled, so
    what is left of the settling in both cancels."""
    low, high = centre - TUNE_STEP_V / 2, centre + TUNE_STEP_V / 2
    stepped = f"pwl(0 {low} {OSC_SWITCH} {low} {OSC_SWITCH + 0.2e-9} {high})"
    time, waves = free_running(bench, name, [(code, low), (code, stepped)], OSC_STOP)
    start = OSC_SWITCH + OSC_SKIP
    held = oscillation_frequency(time, waves[0][0], start, OSC_STOP)
    moved = oscillation_frequency(time, waves[1][0], start, OSC_STOP)
    before = oscillation_frequency(time, waves[1][0], OSC_SETTLE, OSC_SWITCH)
    # ngspice's source current flows into vtune, so the tank's charge rises as it falls
    windows = ((OSC_SETTLE, OSC_SWITCH), (start, OSC_STOP))
    load = step_load(time, waves[0][1], windows[0], windows[1], TUNE_STEP_V) \
        - step_load(time, waves[1][1], windows[0], windows[1], TUNE_STEP_V)
    return (moved - held) / TUNE_STEP_V, before, load


def oscillator_lock(bench):
    """Lock band, oscillator gain at the lock point, lock voltage and the tank's load on vtune. Each step
    goes to oscillator_steps.log in the run folder."""
    with open(bench.folder / "oscillator_steps.log", "w") as steps:
        probes = probe_bands(bench)
        print(", ".join(f"band {c}: {f / 1e6:.1f} MHz" for c, f in zip(PROBE_BANDS, probes)), file=steps)

        # band nearest the target at the preset, checked against its neighbour
        measured, preset_hz = {}, {}

        def at_preset(band):
            measured[band] = tuning_gain(bench, f"osc_band{band:02d}", band, PRESET_V)
            gain, below, _ = measured[band]
            preset_hz[band] = below + gain * TUNE_STEP_V / 2
            print(f"band {band}: {preset_hz[band] / 1e6:.1f} MHz at {PRESET_V} V, {gain / 1e6:.1f} MHz/V", file=steps)

        code = nearest_band(PROBE_BANDS, probes, TARGET_HZ)
        at_preset(code)
        other = nearer_neighbour(code, preset_hz[code], TARGET_HZ, PROBE_BANDS, probes)
        if other != code:
            at_preset(other)
            code = min(preset_hz, key=lambda band: abs(preset_hz[band] - TARGET_HZ))

        # gain and load around the lock point
        kvco, start_hz, tank_load = measured[code]
        if kvco <= 0:
            raise MeasureError(f"band {code} does not rise with vtune")
        lock_v = PRESET_V - TUNE_STEP_V / 2 + (TARGET_HZ - start_hz) / kvco
        if abs(lock_v - PRESET_V) > TUNE_STEP_V / 2:
            centre = min(max(lock_v, 0.5 + TUNE_STEP_V / 2), 1.3 - TUNE_STEP_V / 2)
            kvco, start_hz, tank_load = tuning_gain(bench, f"osc_band{code:02d}_lock", code, centre)
            lock_v = centre - TUNE_STEP_V / 2 + (TARGET_HZ - start_hz) / kvco
            print(f"band {code} around {centre:.3f} V: {kvco / 1e6:.1f} MHz/V", file=steps)
        if kvco <= 0 or tank_load <= 0:
            raise MeasureError(f"band {code} gives a gain of {kvco:g} Hz/V and a load of {tank_load:g} F")
        print(f"lock in band {code} at {lock_v:.3f} V, {tank_load * 1e15:.1f} fF on vtune", file=steps)
    return code, kvco, lock_v, tank_load


def detector_body(bench, load_f):
    return f""".param lag=0
.param vtune={PRESET_V}
Vvdd vdd 0 {{vdd}}

Vref refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE} 50p 50p {{{PERIOD}/2-50p}} {PERIOD})
Vfb fbsrc 0 pulse(0 {{vdd}} {{{FIRST_EDGE}+lag}} 50p 50p {{{PERIOD}/2-50p}} {PERIOD})
Rref refsrc refdrive {SOURCE_OHMS}
Rfb fbsrc fbdrive {SOURCE_OHMS}
Xref refdrive 0 0 vdd vdd refin sky130_fd_sc_hd__buf_4
Cw_refin refin 0 5f
Xfb fbdrive 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4
Cw_fb fb 0 20f

Xpfd refin fb up upb dn dnb vdd 0 pfd
Ren vdd en 1k
Xpump up upb dn dnb en out ib_pump vdd 0 charge_pump
Vsense out vtune 0
Xfilter vtune vdd 0 loop_filter
Cload vtune 0 {load_f:.4g}
{bias_users()}
XMtail ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbank ib_bank ib_bank 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ic v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.uqb)={{vdd}} v(xpfd.dqb)={{vdd}} v(vtune)={{vtune}} v(xfilter.zero)={{vtune}}
"""


def detector_runs(bench, load_f, runs):
    """Net charge into vtune over the last reference cycle, and the waveforms, for each (name, vtune, lag)."""
    stop = FIRST_EDGE + CYCLES * PERIOD
    control = ["save v(refin) v(fb) v(up) v(dn) v(upb) v(dnb) v(vtune) i(vsense)", "set wr_singlescale", "set wr_vecnames"]
    for name, vtune, lag in runs:
        control += [f"alterparam vtune = {vtune}", f"alterparam lag = {lag:.6g}", "reset",
                    f"tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
                    f"wrdata {name}.txt v(refin) v(fb) v(up) v(dn) v(upb) v(dnb) v(vtune) i(vsense)", "destroy all"]
    bench.run("detector", detector_body(bench, load_f), "\n".join(control))
    results = {}
    start = FIRST_EDGE + (CYCLES - 1) * PERIOD - PERIOD / 4
    for name, vtune, lag in runs:
        time, refin, fb, up, dn, upb, dnb, vtune_wave, current = bench.table(f"{name}.txt", 9)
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


def pump_dc(bench):
    """DC up and down currents into a held vtune, the leakage with the pump idle, and the pump's
    capacitance on vtune at the reference frequency."""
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
Vout out 0 dc {PRESET_V} ac 1
Xpump up upb dn dnb en out ib_pump vdd 0 charge_pump
{bias_users()}
XMtail ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbank ib_bank ib_bank 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

    code, kvco, lock_v, tank_load = oscillator_lock(bench)

    # DC pump current and its load on vtune
    up_ua, down_ua, pump_ff, idle_na = pump_dc(bench)
    icp = (up_ua + down_ua) / 2 * 1e-6
    load = tank_load + pump_ff * 1e-15

    # charge against lag at the lock point, and at lag 0 at the window's edges
    at = min(max(lock_v, WINDOW_EDGES[0]), WINDOW_EDGES[1])
    runs = [(f"lag{round(lag * 1e12):+d}", at, lag) for lag in FAR_LAGS]
    runs += [(f"edge{round(v * 100):03d}", v, 0.0) for v in WINDOW_EDGES]
    results = detector_runs(bench, load, runs)
    charge = {lag: results[f"lag{round(lag * 1e12):+d}"]["charge"] for lag in FAR_LAGS}
    gain_near = measure.detector_gain(NEAR_LAGS, [charge[lag] for lag in NEAR_LAGS])
    gain_far = measure.detector_gain(FAR_LAGS, [charge[lag] for lag in FAR_LAGS])
    zero, slope = zero_lag(NEAR_LAGS, [charge[lag] for lag in NEAR_LAGS])
    offset = results["lag+0"]["input_lag"]

    # zero-charge run at the lock point, which also holds the locked ripple
    locked = detector_runs(bench, load, [("locked", at, zero)])["locked"]
    zero -= locked["charge"] / slope
    zeros = [zero]
    for v in WINDOW_EDGES:
        zeros.append(-results[f"edge{round(v * 100):03d}"]["charge"] / slope)
    static = [z + offset for z in zeros]

    chosen = locked["time"] >= locked["start"]
    time, vtune = locked["time"][chosen], locked["vtune"][chosen]
    trend = np.polyval(np.polyfit(time, vtune, 1), time)
    ripple = measure.tone_amplitude(time, vtune - trend, REFERENCE_HZ)
    spur = measure.spur_dbc(kvco, ripple, REFERENCE_HZ)

    base = results["lag+0"]
    width_up = pulse_width(base["time"], base["up"], bench.vdd / 2, base["start"], base["start"] + PERIOD)
    width_dn = pulse_width(base["time"], base["dn"], bench.vdd / 2, base["start"], base["start"] + PERIOD)

    figures = {
        "static_error_ps": worst_magnitude(static) * 1e12,
        "static_zero_ps": static[0] * 1e12,
        "gain_20_ua": gain_near * 1e6,
        "gain_100_ua": gain_far * 1e6,
        "icp_ua": icp * 1e6,
        "gain_error_pct": gain_error_pct([gain_near, gain_far], icp),
        "spur_dbc": spur,
        "ripple_uv": ripple * 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "lock_band": code,
        "lock_v": lock_v,
        "tank_load_ff": tank_load * 1e15,
        "pump_load_ff": pump_ff,
        "pump_idle_na": idle_na,
        "pulse_up_ps": width_up * 1e12,
        "pulse_dn_ps": width_dn * 1e12,
        "static_edge_low_ps": static[1] * 1e12,
        "static_edge_high_ps": static[2] * 1e12,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"pfd_pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
