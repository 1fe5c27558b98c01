# vco bench
import csv
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import printed  # noqa: E402
from measure import read_columns  # noqa: E402

BANDS = 16
UNITS = 15
VTUNE = [round(0.5 + 0.1 * i, 2) for i in range(9)]
WINDOW = (0.7, 1.2)
TARGET_MHZ = 4800.0
PRESET_V = 0.95
STEP_PS = 3.5
SETTLE_NS = 30
RAMP_NS = 1
HOLD_NS = 6
MEASURE_NS = 4
PROCESSES = 2
KICK_A = 2e-3
LOAD_POINTS = (0.5, 0.95, 1.3)
LOAD_STEP_V = 0.05
LOAD_CYCLES = 20
LOAD_HOLD_NS = 6
TC_VTUNE = 0.95
TC_SHIFT_C = 20
PUMP_STOP_NS = 120
START_FREQUENCIES = (3e9, 7e9, 2001)
STEP_CODE = 7
STEP_START_US = 2
STEP_STOP_US = 60
EDGE_US = 1e-4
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
        step = np.mean(high_f) - np.mean(low_f)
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


# stress

def unit_stress(outp, outn, low, high, any_on, any_off):
    worst = 0.0
    top, bottom = max(outp.max(), outn.max()), min(outp.min(), outn.min())
    if any_on:
        worst = max(worst, top - low, low - bottom)
    if any_off:
        worst = max(worst, top - high, high - bottom)
    return worst


def pair_stress(outp, outn, tail):
    return float(max(np.abs(outn - tail).max(), np.abs(outp - tail).max(), np.abs(outp - outn).max()))


def tune_stress(outp, outn, vtune):
    return float(max((outp - vtune).max(), (outn - vtune).max(), (vtune - outp).max(), (vtune - outn).max()))


# decks

def code_levels(code, vdd):
    return [vdd if (code >> i) & 1 else 0 for i in range(4)]


def fixture(vdd, code, pump=False):
    """Oscillator level fed from the bias block and loaded as in the IP, band code through 1 kOhm."""
    lines = ["X_osc outp outn vtune band0 band1 band2 band3 ib_tail ib_bank vdd 0 oscillator",
             "X_bias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias",
             "X_load_monitor ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "X_buf outp outn clk ib_buf vdd 0 vco_buf",
             "X_first clk q qb vdd 0 tspc_div2",
             "X_cml outp outn adc_p adc_n ib_cml vdd 0 cml_out",
             "C_adc_p adc_p 0 100f",
             "C_adc_n adc_n 0 100f",
             "V_supply vdd 0 {vdd}"]
    if not pump:
        lines.append("X_load_pump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    for i, level in enumerate(code_levels(code, vdd)):
        lines += [f"V_band{i} code{i} 0 {level}", f"R_band{i} code{i} band{i} 1k"]
    lines.append(kick(KICK_A))
    return lines


def kick(amps):
    """A 100 ps current pulse across the tank starts each run. An .ic kick would leave a large DC current in the coil."""
    return f"I_kick outn outp pulse(0 {amps:.3g} 10p 20p 20p 100p 1)"


def head(title, environment):
    return [f"* {title}", f".include {environment['header']}", f".include {environment['netlist']}",
            f".include {environment['root']}/blocks/oscillator.spice", ".option method=trap"]


def pwl(corners):
    return "pwl(" + " ".join(f"{time * 1e-9:.6g} {level:.4g}" for time, level in corners) + ")"


def sweep_corners():
    """vtune over the band curve: a settling hold at the first point, then a ramp and a hold for each next one."""
    corners = [(0, VTUNE[0]), (SETTLE_NS, VTUNE[0])]
    for level in VTUNE[1:]:
        time = corners[-1][0]
        corners += [(time + RAMP_NS, level), (time + RAMP_NS + HOLD_NS, level)]
    return corners


def measure_windows():
    return [(time - MEASURE_NS, time) for time, _ in sweep_corners()[1::2]]


def write_band(code, vdd):
    alters = [f"alter v_band{i} = {level}" for i, level in enumerate(code_levels(code, vdd))]
    return alters + [f"tran {STEP_PS}p {sweep_corners()[-1][0]}n 0 {STEP_PS}p",
                     f"wrdata curve{code:02d}.txt v(outp) v(outn) v(x_osc.tail) v(x_osc.b0) v(x_osc.b14) v(vtune)",
                     "destroy all"]


def curves_deck(environment, vdd, codes):
    lines = head("vco bench, band curves", environment) + fixture(vdd, codes[0])
    lines.append(f"V_tune vtune 0 {pwl(sweep_corners())}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        lines += write_band(code, vdd)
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
    lines = head("vco bench, load on vtune", environment) + fixture(vdd, code)
    lines.append(f"V_tune vtune 0 {pwl(load_corners())}")
    lines += [".control", f"tran {STEP_PS}p {load_corners()[-1][0]}n 0 {STEP_PS}p",
              "set wr_singlescale", "set wr_vecnames", "wrdata load.txt v(outp) v(outn) i(v_tune)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shifted_temperature(temperature):
    return temperature + TC_SHIFT_C if temperature + TC_SHIFT_C <= 125 else temperature - TC_SHIFT_C


def temperature_deck(environment, vdd, code, temperature):
    lines = head("vco bench, temperature coefficient", environment) + fixture(vdd, code)
    lines.append(f"V_tune vtune 0 {TC_VTUNE}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, value in (("corner", temperature), ("shifted", shifted_temperature(temperature))):
        lines += [f"option temp={value}", f"save v(outp) v(outn) {TAIL_ID}",
                  f"tran {STEP_PS}p {SETTLE_NS + MEASURE_NS}n 0 {STEP_PS}p",
                  f"wrdata temperature_{name}.txt v(outp) v(outn) {TAIL_ID}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(environment, vdd, code):
    """The pump pulls vtune down through the loop filter with dn held on. The operating point sets vtune
    at the pump's floor before the tank starts."""
    lines = head("vco bench, stress at the pump's lowest output", environment) + fixture(vdd, code, pump=True)
    lines += ["X_pump up upb dn dnb en vtune ib_pump vdd 0 charge_pump", "X_filter vtune vdd 0 loop_filter"]
    for name, level in (("up", 0), ("upb", vdd), ("dn", vdd), ("dnb", 0), ("en", vdd)):
        lines += [f"V_{name} drive_{name} 0 {level}", f"R_{name} drive_{name} {name} 1k"]
    lines += [".control", f"tran {STEP_PS}p {PUMP_STOP_NS}n 0 {STEP_PS}p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata pump.txt v(outp) v(outn) v(x_osc.tail) v(x_osc.b0) v(x_osc.b14) v(vtune)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(environment, vdd):
    """Lowest band at 0.5 V, the operating point with no swing and the impedance across the tank there."""
    lines = head("vco bench, start-up at the lowest band", environment) + fixture(vdd, 0)[:-1]
    lines += ["V_tune vtune 0 0.5", "I_probe outn outp dc 0 ac 1"]
    start, stop, points = START_FREQUENCIES
    gains = " ".join(PAIR_GM.format(side=side) for side in ("p", "n"))
    lines += [".control", f"save all {TAIL_ID} {gains}", "op",
              f"let tail_current = {TAIL_ID}", "print tail_current",
              f"let gm_p = {PAIR_GM.format(side='p')}", f"let gm_n = {PAIR_GM.format(side='n')}", "print gm_p gm_n",
              f"ac lin {points} {start:g} {stop:g}",
              "set wr_singlescale", "set wr_vecnames",
              "let z_real = real(v(outp) - v(outn))", "let z_imag = imag(v(outp) - v(outn))",
              "wrdata impedance.txt z_real z_imag", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(environment, vdd):
    """The driver and its tank with the tail off, since the 60 us step can't resolve the oscillation."""
    before, after = code_levels(STEP_CODE, vdd), code_levels(STEP_CODE + 1, vdd)
    up, down = STEP_START_US, STEP_START_US + STEP_STOP_US / 2
    lines = [f"* vco bench, one-unit band step", f".include {environment['header']}",
             f".include {environment['netlist']}", ".option method=trap",
             "X_driver band0 band1 band2 band3 " + " ".join(f"b{i}" for i in range(UNITS)) + " ib_bank vdd 0 bank_driver",
             "X_tank outp outn tail vtune " + " ".join(f"b{i}" for i in range(UNITS)) + " 0 tank",
             "X_coil outp outn vdd 0 coil",
             "X_tail_off tail 0 0 sky130_fd_pr__res_high_po w=0.35 l=100",
             "X_bias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias"]
    for name in ("tail", "buf", "cml", "pump", "mon"):
        lines.append(f"X_load_{name} ib_{name} ib_{name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines += ["V_supply vdd 0 {vdd}", "V_tune vtune 0 0.9"]
    for i in range(4):
        if before[i] == after[i]:
            lines += [f"V_band{i} code{i} 0 {before[i]}", f"R_band{i} code{i} band{i} 1k"]
        else:
            corners = [(0, before[i]), (up, before[i]), (up + EDGE_US, after[i]), (down, after[i]), (down + EDGE_US, before[i])]
            points = " ".join(f"{time * 1e-6:.9g} {level}" for time, level in corners)
            lines += [f"V_band{i} code{i} 0 pwl({points})", f"R_band{i} code{i} band{i} 1k"]
    lines += [".control", "op", "let line_high = v(b0)", "let line_low = v(b14)", "print line_high line_low",
              f"tran 20n {STEP_START_US + STEP_STOP_US}u",
              "set wr_singlescale", "set wr_vecnames", f"wrdata step.txt v(b{STEP_CODE})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "\nError" in text:
        raise MeasureError(f"ngspice failed on {name}.sp, see {name}.log")
    return text


def simulate_all(folder, decks):
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = {name: pool.submit(simulate, folder, name, deck) for name, deck in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


# runs

def band_curves(folder, stress):
    """Frequency and swing at each vtune of each band, and the stress over every window."""
    curves, swings = [], []
    for code in range(BANDS):
        time, outp, outn, tail, line_off, line_on, vtune = read_columns(folder / f"curve{code:02d}.txt", 7)
        freq, swing = [], []
        for (begin, end), level in zip(measure_windows(), VTUNE):
            begin, end = begin * 1e-9, end * 1e-9
            window = (time >= begin) & (time <= end)
            middle = (begin + end) / 2
            # A tank that can't sustain still rings after the kick, so each point must hold its swing.
            if not starts(time, outp - outn, (begin, middle), (middle, end)):
                raise MeasureError(f"band {code} at {level} V: the oscillation decays")
            freq.append(frequency(time[window], (outp - outn)[window], begin) / 1e6)
            swing.append(amplitude(time[window], (outp - outn)[window], begin))
            stress["unit"] = max(stress["unit"], unit_stress(outp[window], outn[window], line_on[window].min(),
                                                             line_off[window].max(), code < UNITS, code > 0))
            stress["tune"] = max(stress["tune"], tune_stress(outp[window], outn[window], vtune[window]))
            stress["pair"] = max(stress["pair"], pair_stress(outp[window], outn[window], tail[window]))
        curves.append((np.array(VTUNE), np.array(freq)))
        swings.append(swing)
    return curves, swings


def main():
    environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                   "root": str(pathlib.Path.cwd().resolve())}
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    stress = {"unit": 0.0, "tune": 0.0, "pair": 0.0}

    # band curves, half the bands in each process
    halves = [list(range(0, BANDS, 2)), list(range(1, BANDS, 2))]
    simulate_all(folder, {f"curves{index}": curves_deck(environment, vdd, codes) for index, codes in enumerate(halves)})
    curves, swings = band_curves(folder, stress)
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
    chosen = lock_band(curves, TARGET_MHZ, PRESET_V)
    gains = []
    for code, where in locked:
        least, greatest = measure.local_gains(*curves[code], *WINDOW)
        gains.append((code, where, measure.gain_at(*curves[code], where), least, greatest))

    # load on vtune and temperature coefficient at the preset band, stress at the pump's floor
    simulate_all(folder, {"load": load_deck(environment, vdd, chosen),
                          "temperature": temperature_deck(environment, vdd, chosen, temperature)})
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
    for name in ("corner", "shifted"):
        time, outp, outn, tail_current = read_columns(folder / f"temperature_{name}.txt", 4)
        shifted[name] = frequency(time, outp - outn, SETTLE_NS * 1e-9) / 1e6
        if name == "corner":
            tail_ma = float(tail_current[time >= SETTLE_NS * 1e-9].mean()) * 1e3
    tc = (shifted["shifted"] - shifted["corner"]) / (shifted_temperature(temperature) - temperature)

    texts = simulate_all(folder, {"pump": pump_deck(environment, vdd, chosen),
                                  "startup": startup_deck(environment, vdd),
                                  "step": step_deck(environment, vdd)})
    time, outp, outn, tail, line_off, line_on, vtune = read_columns(folder / "pump.txt", 7)
    # Everything after the amplitude loop has settled counts, since vtune need not come to rest at the floor.
    window = time >= SETTLE_NS * 1e-9
    middle = (SETTLE_NS + PUMP_STOP_NS) / 2 * 1e-9
    if not starts(time, outp - outn, (SETTLE_NS * 1e-9, middle), (middle, PUMP_STOP_NS * 1e-9)):
        raise MeasureError("the tank does not oscillate with the pump on vtune")
    pump_vtune = float(vtune[window].mean())
    pump_lowest = float(vtune[window].min())
    pump_stress = {"unit": unit_stress(outp[window], outn[window], line_on[window].min(), line_off[window].max(),
                                       chosen < UNITS, chosen > 0),
                   "tune": tune_stress(outp[window], outn[window], vtune[window]),
                   "pair": pair_stress(outp[window], outn[window], tail[window])}
    for key, value in pump_stress.items():
        stress[key] = max(stress[key], value)

    # start-up margin at the lowest band
    text = texts["startup"]
    gm = min(printed(text, "gm_p"), printed(text, "gm_n"))
    startup_tail = printed(text, "tail_current")
    freq, real, imag = read_columns(folder / "impedance.txt", 3)
    margin, resonance = startup_margin(freq, real + 1j * imag, gm)

    # one-unit step of the driver
    text = texts["step"]
    high, low = printed(text, "line_high"), printed(text, "line_low")
    time, line = read_columns(folder / "step.txt", 2)
    half = (STEP_START_US + STEP_STOP_US / 2) * 1e-6
    rise = full_swing_time(time[time < half], line[time < half], STEP_START_US * 1e-6, low, high)
    fall = full_swing_time(time, line, half, low, high)

    preset_swing = swings[chosen][VTUNE.index(0.9)]
    figures = [
        ("lowest_mhz", every.min()), ("highest_mhz", every.max()), ("overlap_pct", min(overlaps(curves))),
        ("swing_v", preset_swing), ("swing_least_v", min(min(s) for s in swings)),
        ("swing_greatest_v", max(max(s) for s in swings)),
        ("gate_stress_v", stress["unit"]), ("tune_stress_v", stress["tune"]), ("pair_stress_v", stress["pair"]),
        ("pump_vtune_v", pump_vtune), ("pump_vtune_lowest_v", pump_lowest), ("pump_tune_stress_v", pump_stress["tune"]),
        ("startup_margin", margin), ("startup_tail_ma", startup_tail * 1e3),
        ("startup_resonance_mhz", resonance / 1e6),
        ("step_slew_us", max(rise, fall) * 1e6), ("step_rise_us", rise * 1e6), ("step_fall_us", fall * 1e6),
        ("line_low_v", low), ("line_high_v", high),
        ("preset_band", chosen), ("tail_ma", tail_ma), ("tc_mhz_per_c", tc),
        ("vtune_load_ff", max(loads)),
    ]
    figures += [(f"vtune_load_{int(round(point * 100)):03d}_ff", value) for point, value in zip(LOAD_POINTS, loads)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    # one group for each band that holds 4.8 GHz inside the window
    with open(folder / "band_gains.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "lock_vtune_v", "gain_lock_mhz_per_v", "gain_least_mhz_per_v", "gain_greatest_mhz_per_v"])
        for code, where, at_lock, least, greatest in gains:
            writer.writerow([code, f"{where:.4f}", f"{at_lock:.2f}", f"{least:.2f}", f"{greatest:.2f}"])
            print(f"lock_band = {code}")
            print(f"lock_vtune_v = {where:.6g}")
            print(f"gain_lock_mhz_per_v = {at_lock:.6g}")
            print(f"gain_least_mhz_per_v = {least:.6g}")
            print(f"gain_greatest_mhz_per_v = {greatest:.6g}")
            print(f"gain_flatness = {least / greatest:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
