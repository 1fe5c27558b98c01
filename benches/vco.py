# vco bench
import csv
import os
import pathlib
import subprocess
import sys

import numpy as np

BANDS = 16
UNITS = 15
VTUNE = [round(0.5 + 0.1 * i, 2) for i in range(9)]
GAIN_POINTS = (0.7, 1.2)
TARGET_MHZ = 4800.0
PRESET_V = 0.95
STEP_CODE = 7
STEP_FRACTIONS = (0.0, 0.25, 0.5, 0.75, 1.0)
KICK_A = 2e-3
STEP_PS = 4
STOP_NS = 6
SETTLE_NS = 3
LEVEL_STOP_NS = 10
LEVEL_SETTLE_NS = 5
STEP_START_US = 2
STEP_STOP_US = 60
EDGE_US = 1e-4
START_SHARES = (1.0, 0.5, 0.4, 0.33, 0.25)
START_KICK_A = 20e-6
START_STOP_NS = 40


class MeasureError(Exception):
    pass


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


def slope(vtune, freq, at, half=0.1):
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.shape != freq.shape or vtune.size < 2 or np.any(np.diff(vtune) <= 0):
        raise MeasureError("a band curve needs increasing tuning voltages and one frequency each")
    if at - half < vtune[0] - 1e-9 or at + half > vtune[-1] + 1e-9:
        raise MeasureError(f"{at} V +- {half} V lies outside the curve")
    return (np.interp(at + half, vtune, freq) - np.interp(at - half, vtune, freq)) / (2 * half)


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


def read_columns(path, count):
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


# decks

def loads(vdd):
    return [
        "X_buf outp outn clk ib_buf vdd 0 vco_buf",
        "X_first clk q qb vdd 0 tspc_div2",
        "X_cml outp outn adc_p adc_n ib_cml vdd 0 cml_out",
        "C_adc_p adc_p 0 100f",
        "C_adc_n adc_n 0 100f",
        "I_buf vdd ib_buf 20u",
        "I_cml vdd ib_cml 20u",
        "V_supply vdd 0 {vdd}",
    ]


def kick(amps):
    """A 100 ps current pulse across the tank starts each run. An .ic kick would leave a large DC current in the coil."""
    return f"I_kick outn outp pulse(0 {amps:.3g} 10p 20p 20p 100p 1)"


def head(title, environment):
    return [f"* {title}", f".include {environment['header']}", f".include {environment['netlist']}",
            ".option method=trap"]


def level_deck(environment, vdd):
    band = [vdd if bit else 0 for bit in ((8 >> i) & 1 for i in range(4))]
    lines = head("vco bench, oscillator level", environment)
    lines += [f".include {environment['root']}/blocks/oscillator.spice",
              "X_osc outp outn vtune band0 band1 band2 band3 ib_tail ib_bank vdd 0 oscillator",
              "I_tail vdd ib_tail 100u", "I_bank vdd ib_bank 20u", "V_tune vtune 0 0.9"]
    lines += [f"V_band{i} band{i} 0 {band[i]}" for i in range(4)]
    lines += loads(vdd) + [kick(KICK_A)]
    lines += [".control", "op",
              "let line_high = v(x_osc.b0)", "let line_low = v(x_osc.b14)", "print line_high line_low",
              f"tran {STEP_PS}p {LEVEL_STOP_NS}n 0 {STEP_PS}p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata level.txt v(outp) v(outn) v(x_osc.tail) v(x_osc.b0) v(x_osc.b14)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(environment, vdd):
    lines = head("vco bench, start-up at the lowest band", environment)
    lines += [f".include {environment['root']}/blocks/oscillator.spice",
              "X_osc outp outn vtune 0 0 0 0 ib_tail ib_bank vdd 0 oscillator",
              "I_tail vdd ib_tail 100u", "I_bank vdd ib_bank 20u", "V_tune vtune 0 0.5"]
    lines += loads(vdd) + [kick(START_KICK_A)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, share in enumerate(START_SHARES):
        lines += [f"alter i_tail = {100e-6 * share:.4g}", f"tran 8p {START_STOP_NS}n 0 8p",
                  f"wrdata start{index}.txt v(outp) v(outn)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_deck(environment, vdd, low, high):
    lines = head("vco bench, band curves", environment)
    lines += ["X_coil outp outn vdd coil",
              "X_tank outp outn tail vtune " + " ".join(f"line{i}" for i in range(UNITS)) + " 0 tank",
              "X_tail tail ib_tail 0 vco_tail", "I_tail vdd ib_tail 100u", "V_tune vtune 0 0.9"]
    lines += [f"V_line{i} line{i} 0 {low}" for i in range(UNITS)]
    lines += loads(vdd) + [kick(KICK_A)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    runs = []

    def run(name, code, vtune, moving=None):
        levels = [high if i < code else low for i in range(UNITS)]
        if moving is not None:
            levels[code] = moving
        lines.extend(f"alter v_line{i} = {level:.4f}" for i, level in enumerate(levels))
        lines.extend([f"alter v_tune = {vtune}", f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
                      f"wrdata {name}.txt v(outp) v(outn) v(tail)", "destroy all"])
        runs.append(name)

    for code in range(BANDS):
        for vtune in VTUNE:
            run(f"band{code:02d}_{int(round(vtune * 100)):03d}", code, vtune)
    for index, share in enumerate(STEP_FRACTIONS):
        run(f"step{index}", STEP_CODE, 0.9, low + share * (high - low))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", runs


def step_deck(environment, vdd):
    before = [vdd if bit else 0 for bit in ((STEP_CODE >> i) & 1 for i in range(4))]
    after = [vdd if bit else 0 for bit in (((STEP_CODE + 1) >> i) & 1 for i in range(4))]
    up, down = STEP_START_US, STEP_START_US + STEP_STOP_US / 2
    lines = head("vco bench, one-unit band step", environment)
    lines += ["X_driver band0 band1 band2 band3 " + " ".join(f"b{i}" for i in range(UNITS)) + " ib_bank vdd 0 bank_driver",
              "X_tank outp outn tail vtune " + " ".join(f"b{i}" for i in range(UNITS)) + " 0 tank",
              "I_bank vdd ib_bank 20u", "V_supply vdd 0 {vdd}", "V_tune vtune 0 0.9",
              "V_outp outp 0 {vdd}", "V_outn outn 0 {vdd}", "V_tail tail 0 {vdd - 0.8}"]
    for i in range(4):
        if before[i] == after[i]:
            lines.append(f"V_band{i} band{i} 0 {before[i]}")
        else:
            corners = [(0, before[i]), (up, before[i]), (up + EDGE_US, after[i]), (down, after[i]), (down + EDGE_US, before[i])]
            points = " ".join(f"{time * 1e-6:.9g} {level}" for time, level in corners)
            lines += [f"V_band{i} drive{i} 0 pwl({points})",
                      f"R_band{i} drive{i} band{i} 100"]
    lines += [".control", f"tran 20n {STEP_START_US + STEP_STOP_US}u",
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


def printed(text, name):
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == name and parts[1] == "=":
            return float(parts[2])
    raise MeasureError(f"{name} was not printed")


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
    return float(max(outp.max() - vtune, outn.max() - vtune, vtune - outp.min(), vtune - outn.min()))


def main():
    environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                   "root": str(pathlib.Path.cwd().resolve())}
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # oscillator level at a mid band
    text = simulate(folder, "level", level_deck(environment, vdd))
    high, low = printed(text, "line_high"), printed(text, "line_low")
    time, outp, outn, tail, line_high, line_low = read_columns(folder / "level.txt", 6)
    start = LEVEL_SETTLE_NS * 1e-9
    swing = amplitude(time, outp - outn, start)
    level_mhz = frequency(time, outp - outn, start) / 1e6
    window = time >= start
    stress = {"unit": unit_stress(outp[window], outn[window], line_low[window].min(), line_high[window].max(), True, True),
              "tune": tune_stress(outp[window], outn[window], 0.9),
              "pair": pair_stress(outp[window], outn[window], tail[window])}

    # band curves on the tank with the driver's line levels
    deck, runs = band_deck(environment, vdd, low, high)
    simulate(folder, "bands", deck)
    start = SETTLE_NS * 1e-9
    table = {}
    for name in runs:
        time, outp, outn, tail = read_columns(folder / f"{name}.txt", 4)
        # A tank that can't sustain still rings at its own frequency after the kick, so each point
        # must hold its swing to the end of the run before its frequency counts.
        finish = STOP_NS * 1e-9
        if not starts(time, outp - outn, (start, (start + finish) / 2), ((start + finish) / 2, finish)):
            raise MeasureError(f"{name}: the oscillation decays, so the tank does not sustain there")
        table[name] = (frequency(time, outp - outn, start) / 1e6, amplitude(time, outp - outn, start))
        window = time >= start
        if name.startswith("band"):
            code, vtune = int(name[4:6]), int(name[7:]) / 100
            stress["unit"] = max(stress["unit"], unit_stress(outp[window], outn[window], low, high, code < UNITS, code > 0))
            stress["tune"] = max(stress["tune"], tune_stress(outp[window], outn[window], vtune))
            stress["pair"] = max(stress["pair"], pair_stress(outp[window], outn[window], tail[window]))

    curves = []
    with open(folder / "band_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "freq_mhz", "swing_v"])
        for code in range(BANDS):
            freq = []
            for vtune in VTUNE:
                mhz, volts = table[f"band{code:02d}_{int(round(vtune * 100)):03d}"]
                writer.writerow([code, f"{vtune:.2f}", f"{mhz:.2f}", f"{volts:.4f}"])
                freq.append(mhz)
            curves.append((np.array(VTUNE), np.array(freq)))

    every = np.concatenate([freq for _, freq in curves])
    chosen = lock_band(curves, TARGET_MHZ, PRESET_V)
    gains = [slope(*curves[chosen], at) for at in GAIN_POINTS]
    all_gains = [slope(*curve, at) for curve in curves for at in GAIN_POINTS]
    along = [table[f"step{index}"][0] for index in range(len(STEP_FRACTIONS))]

    # one-unit step of the driver
    simulate(folder, "step", step_deck(environment, vdd))
    time, line = read_columns(folder / "step.txt", 2)
    half = (STEP_START_US + STEP_STOP_US / 2) * 1e-6
    rise = full_swing_time(time[time < half], line[time < half], STEP_START_US * 1e-6, low, high)
    fall = full_swing_time(time, line, half, low, high)

    # start-up at the lowest band with part of the tail current
    simulate(folder, "startup", startup_deck(environment, vdd))
    started = []
    for index, share in enumerate(START_SHARES):
        time, outp, outn = read_columns(folder / f"start{index}.txt", 3)
        if starts(time, outp - outn, ((START_STOP_NS - 20) * 1e-9, (START_STOP_NS - 15) * 1e-9),
                  ((START_STOP_NS - 5) * 1e-9, START_STOP_NS * 1e-9)):
            started.append(share)
    if 1.0 not in started:
        raise MeasureError("the oscillator does not start at its nominal tail current")

    figures = {
        "lowest_mhz": every.min(), "highest_mhz": every.max(), "overlap_pct": min(overlaps(curves)),
        "swing_v": swing, "gain_lo_mhz_per_v": gains[0], "gain_hi_mhz_per_v": gains[1],
        "gate_stress_v": stress["unit"], "startup_margin": 1 / min(started),
        "step_slew_us": max(rise, fall) * 1e6, "step_excursion_mhz": max(along) - min(along),
        "lock_band": chosen, "gain_min_mhz_per_v": min(all_gains), "gain_max_mhz_per_v": max(all_gains),
        "tune_stress_v": stress["tune"], "pair_stress_v": stress["pair"],
        "line_low_v": low, "line_high_v": high, "level_mhz": level_mhz,
        "level_split_mhz": level_mhz - table[f"band08_090"][0],
        "step_rise_us": rise * 1e6, "step_fall_us": fall * 1e6,
        "step_monotonic": int(np.all(np.diff(along) > 0) or np.all(np.diff(along) < 0)),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
