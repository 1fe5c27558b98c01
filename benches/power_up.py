# power_up bench
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import vco

RAMPS_NS = {"fast": 100, "slow": 2000}
UNITS = 15
CODE = 8
SUPPLY_FLOOR_V = 1.71
LIMIT_US = 200
QUIET_STEP_NS = 20
STEP_PS = 3.5
RUN_NS = 240
DIP_LEVELS_V = {"fast": 1.5, "slow": 1.2}
DIP_LENGTHS_US = (1, 3)
DIP_EDGE_NS = 50
DIP_SETTLE_US = 20
DIP_AFTER_US = 8
DIP_READ_FROM_US = 1
DIP_DRIFT_V = 0.01
SHORT_DIP_NS = 100
SHORT_AFTER_NS = 150
SETTLE_WINDOW_NS = 40
SETTLE_TOLERANCE = 0.02
PERIOD_PS = 208
SEED_A = 10e-6
DRIVE_OHMS = 1000
PRESET_OHMS = 10000
TAIL_ID = "@m.x_osc.x_tail.x_source.msky130_fd_pr__nfet_01v8[id]"
LINES = [f"x_osc.b{i}" for i in range(UNITS)]
WAVES = ["vdd", "outp", "outn", "vtune", "x_osc.tail", "ready"] + LINES


class MeasureError(ValueError):
    pass


# measurements

def checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs two points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("a signal and its time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a waveform holds a value that is not finite")
        out.append(signal)
    return time, out


def rise_time(time, signal, level):
    """First time that signal crosses level going up, interpolated; a signal that never does fails."""
    time, (signal,) = checked(time, signal)
    above = signal >= level
    if above[0]:
        raise MeasureError("the signal starts above the level")
    if not above.any():
        raise MeasureError("the signal never rises through the level")
    k = int(np.argmax(above))
    return float(time[k - 1] + (level - signal[k - 1]) * (time[k] - time[k - 1]) / (signal[k] - signal[k - 1]))


def fall_time(time, signal, level, after):
    """First time after after that signal crosses level going down, interpolated, or None if it never does."""
    time, (signal,) = checked(time, signal)
    below = (signal < level) & (time > after)
    if not below.any():
        return None
    k = int(np.argmax(below))
    if k == 0:
        raise MeasureError("the signal starts below the level")
    return float(time[k - 1] + (level - signal[k - 1]) * (time[k] - time[k - 1]) / (signal[k] - signal[k - 1]))


def rise_after(time, signal, level, after):
    """First rise of signal through level after the time after."""
    time, (signal,) = checked(time, signal)
    inside = time >= after
    if inside.sum() < 2:
        raise MeasureError("the record ends before the rise is looked for")
    start = int(np.argmax(inside))
    return rise_time(time[start:], signal[start:], level)


def supply_to_ready(time, supply, ready, ready_level, floor=SUPPLY_FLOOR_V):
    """Time from the supply first reaching floor to ready rising through ready_level. The floor is taken 1 mV
    low, since at ss_hot the supply's own level is the floor."""
    reached = rise_time(time, supply, floor - 1e-3)
    risen = rise_time(time, ready, ready_level)
    if risen < reached:
        raise MeasureError(f"ready rose at {risen * 1e6:.3g} us, before the supply reached {floor} V")
    return risen - reached


def brown_out(time, supply, ready, lines, vdd, fall, back, floor=SUPPLY_FLOOR_V):
    """Whether ready cleared after fall, the time from the supply's return through floor to ready again
    (negative when ready sets before the supply is back at the floor), and the lines' largest departure
    from their values at fall, read from 1 us after back to the end."""
    time, signals = checked(time, supply, ready, *lines)
    supply, ready, lines = signals[0], signals[1], signals[2:]
    if not lines:
        raise MeasureError("no bank line was given")
    read_from = back + DIP_READ_FROM_US * 1e-6
    if not time[0] < fall < back < read_from < time[-1]:
        raise MeasureError("the record does not hold the dip and a microsecond after it")
    if np.interp(fall, time, ready) < vdd / 2:
        raise MeasureError("ready was low before the dip")
    cleared = fall_time(time, ready, vdd / 2, fall)
    again = 0.0
    if cleared is not None:
        returned = rise_after(time, supply, floor - 1e-3, max(cleared, back - DIP_EDGE_NS * 1e-9))
        risen = rise_after(time, ready, vdd / 2, cleared)
        again = risen - returned
    late = time >= read_from
    departure = max(float(np.abs(line[late] - np.interp(fall, time, line)).max()) for line in lines)
    return cleared is not None, again, departure


def settled_before(time, lines, fall, span, tolerance):
    """Largest move of any line over span before fall, failing when it exceeds tolerance."""
    time, lines = checked(time, *lines)
    if fall - span < time[0]:
        raise MeasureError("the record starts too late to judge the lines before the dip")
    drift = max(abs(float(np.interp(fall, time, line) - np.interp(fall - span, time, line))) for line in lines)
    if drift > tolerance:
        raise MeasureError(f"the lines still moved {drift * 1e3:.3g} mV in the {span * 1e6:g} us before the dip")
    return drift


def pair_oxide(outp, outn, tail):
    """Largest gate-to-source or gate-to-drain voltage of either pair device, as a magnitude."""
    outp, outn, tail = (np.asarray(v, dtype=float) for v in (outp, outn, tail))
    return float(max(np.abs(outn - tail).max(), np.abs(outp - tail).max(), np.abs(outp - outn).max()))


def tune_oxide(outp, outn, vtune):
    """Largest gate-to-channel voltage of the tuning devices, tank side against vtune, as a magnitude."""
    outp, outn, vtune = (np.asarray(v, dtype=float) for v in (outp, outn, vtune))
    return float(max(np.abs(outp - vtune).max(), np.abs(outn - vtune).max()))


def unit_oxide(outp, outn, lines):
    """Largest gate-to-channel voltage of any bank unit, tank side against its own line."""
    outp, outn = np.asarray(outp, dtype=float), np.asarray(outn, dtype=float)
    if len(lines) == 0:
        raise MeasureError("no bank line was given")
    worst = 0.0
    for line in lines:
        line = np.asarray(line, dtype=float)
        if line.shape != outp.shape:
            raise MeasureError("a line and the tank differ in length")
        worst = max(worst, float(np.abs(outp - line).max()), float(np.abs(outn - line).max()))
    return worst


def cycle_mean(time, signal, period):
    """Mean of signal over the period that ends at each point of a uniform grid of period/20."""
    time, (signal,) = checked(time, signal)
    if period <= 0 or time[-1] - time[0] < 2 * period:
        raise MeasureError("the record is shorter than two periods")
    grid = np.arange(time[0], time[-1], period / 20)
    values = np.interp(grid, time, signal)
    kernel = np.ones(20) / 20
    return grid[19:], np.convolve(values, kernel, mode="valid")


def start_over_running(time, current, period, window):
    """Largest cycle mean of the tail current over its mean in the last window."""
    grid, mean = cycle_mean(time, current, period)
    last = grid >= grid[-1] - window
    running = float(mean[last].mean())
    if running <= 0:
        raise MeasureError("the tail carries no running current")
    return float(mean.max()) / running, running


def swing_settled(time, outp, outn, window, tolerance, end=None):
    """Differential peak in the window that ends at end (the record's end by default) and in the one
    before, and whether they agree within tolerance."""
    time, (outp, outn) = checked(time, outp, outn)
    end = time[-1] if end is None else end
    if end - time[0] < 2 * window:
        raise MeasureError("the run is shorter than two settling windows")
    last = (time >= end - window) & (time <= end)
    before = (time >= end - 2 * window) & (time < end - window)
    difference = np.abs(outp - outn)
    peak_last, peak_before = float(difference[last].max()), float(difference[before].max())
    if peak_last < 0.1:
        raise MeasureError(f"the tank is not oscillating, peak {peak_last:.3g} V")
    return peak_last, peak_before, abs(peak_last - peak_before) <= tolerance * peak_last


def read_raw(path):
    """Names and values of a binary ngspice raw file of one real transient."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path.name} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M)[1])
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M)[1])
    except TypeError:
        raise MeasureError(f"{path.name} has no variable or point count") from None
    start = re.search(r"^Variables:", header, re.M)
    if start is None:
        raise MeasureError(f"{path.name} lists no variables")
    listed = header[start.end():].strip().splitlines()
    names = [line.split()[1] for line in listed]
    if len(names) != count:
        raise MeasureError(f"{path.name} lists {len(names)} of {count} variables")
    body = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if body.size != count * points or points < 2:
        raise MeasureError(f"{path.name} holds {body.size} values for {count} variables and {points} points")
    values = body.reshape(points, count)
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


# decks

def head(title, environment, oscillator=None):
    oscillator = oscillator or f"{environment['root']}/blocks/oscillator.spice"
    return [f"* {title}", f".include {environment['header']}", f".include {environment['netlist']}",
            f".include {oscillator}", ".option method=trap"]


def fixture(supply, oscillator="oscillator"):
    """The IP's analog blocks from vtune down, loaded as in the IP. supply is the source of vdd and of
    every logic high, a ramp, a dip or a level."""
    lines = [f"X_osc outp outn vtune band0 band1 band2 band3 ready ib_tail ib_bank vdd 0 {oscillator}",
             *vco.OSCILLATOR_LOADS,
             "X_pump up upb dn dnb en vtune ib_pump vdd 0 charge_pump",
             "X_filter vtune vdd 0 loop_filter",
             "X_preset vtune preset vdd 0 tune_preset",
             "X_monitor vtune vt_hi vt_lo ib_mon vdd 0 tune_monitor",
             "Cw_vtune vtune 0 10f",
             "Cw_ready ready 0 10f",
             f"V_supply vdd 0 {supply}",
             f"V_high high 0 {supply}"]

    # the logic's reset values: preset on, en off, band at the preset code 8, pump idle
    for name, high in (("up", False), ("upb", True), ("dn", False), ("dnb", True), ("en", False)):
        lines.append(f"R_{name} {'high' if high else '0'} {name} {DRIVE_OHMS}")
    lines.append(f"R_preset high preset {PRESET_OHMS}")
    for i in range(4):
        lines.append(f"R_band{i} {'high' if (CODE >> i) & 1 else '0'} band{i} {DRIVE_OHMS}")
    return lines


def dip_supply(vdd, low, fall_s, length_s, edge_s=DIP_EDGE_NS * 1e-9):
    """vdd down to low from fall_s, held for length_s, with edges of edge_s."""
    if not 0 < low < vdd or min(fall_s, length_s, edge_s) <= 0:
        raise MeasureError("a dip needs a level below vdd and positive times")
    corners = [(0, vdd), (fall_s, vdd), (fall_s + edge_s, low), (fall_s + edge_s + length_s, low),
               (fall_s + 2 * edge_s + length_s, vdd)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in corners) + ")"


def held_oscillator(text):
    """The oscillator level as oscillator_held, with the tail's ready input on vss, so the tank stays
    quiet while the bank driver and its ready latch run as in the IP."""
    found = re.search(r"^\.subckt\s+oscillator\s.*?^\.ends\s+oscillator\s*$", text, re.M | re.S)
    if found is None:
        raise MeasureError("blocks/oscillator.spice holds no oscillator")
    body = found[0]
    tails = [line for line in body.split("\n") if line.split()[-1:] == ["vco_tail"]]
    if len(tails) != 1:
        raise MeasureError(f"the oscillator holds {len(tails)} tails")
    words = tails[0].split()
    if words.count("ready") != 1:
        raise MeasureError("the tail is not driven by ready")
    held = " ".join("vss" if word == "ready" else word for word in words)
    body = body.replace(tails[0], held)
    body = re.sub(r"^(\.subckt\s+)oscillator\b", r"\1oscillator_held", body, flags=re.M)
    return re.sub(r"^(\.ends\s+)oscillator\b", r"\1oscillator_held", body, flags=re.M) + "\n"


def quiet_deck(environment, vdd, ramp_ns):
    """From zero supply until ready rises, in long steps, then the whole state into a raw file."""
    supply = f"pwl(0 0 {ramp_ns}n {vdd})"
    lines = head(f"power_up bench, {ramp_ns} ns ramp until ready", environment) + fixture(supply)
    lines += [".control", "save all", f"stop when v(ready) > {vdd / 2:.4f}",
              f"tran {QUIET_STEP_NS}n {LIMIT_US}u 0 {QUIET_STEP_NS}n", "write quiet.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_lines(state, sources):
    """.ic lines for every node of the quiet run's last point, except nodes that a source drives and the
    coil's inner nodes, which an inductor ties to the tank."""
    lines = []
    for name, values in state.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match is None:
            continue
        node = match[1]
        if "#" in node or node in sources or node.startswith("x_osc.x_coil."):
            continue
        lines.append(f".ic v({node})={values[-1]:.9g}")
    if not lines:
        raise MeasureError("the quiet run left no node voltages")
    return lines


def dip_times(length_us):
    fall = DIP_SETTLE_US * 1e-6
    back = fall + 2 * DIP_EDGE_NS * 1e-9 + length_us * 1e-6
    return fall, back, back + DIP_AFTER_US * 1e-6


def dip_deck(environment, vdd, state, low, length_us):
    """From the quiet run's last point with the tail held off, the lines settle for DIP_SETTLE_US, then the
    supply dips to low for length_us, in long steps."""
    fall, _, stop = dip_times(length_us)
    supply = dip_supply(vdd, low, fall, length_us * 1e-6)
    lines = head(f"power_up bench, dip to {low} V for {length_us} us", environment, environment["held"])
    lines += fixture(supply, "oscillator_held") + state_lines(state, {"vdd", "high"})
    vectors = " ".join(f"v({name})" for name in ["vdd", "ready", "vtune"] + LINES)
    lines += [".control", f"save {vectors}", f"tran {QUIET_STEP_NS}n {stop:.6g} 0 {QUIET_STEP_NS}n",
              f"write dip{length_us}us.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def running_deck(environment, vdd, state, low):
    """From the quiet run's last point with the supply at its level, 50 steps a cycle until the swing
    settles at RUN_NS, then a dip to low for SHORT_DIP_NS and SHORT_AFTER_NS after it."""
    supply = dip_supply(vdd, low, RUN_NS * 1e-9, SHORT_DIP_NS * 1e-9)
    stop = RUN_NS + 2 * DIP_EDGE_NS + SHORT_DIP_NS + SHORT_AFTER_NS
    lines = head("power_up bench, soft start from ready and a short dip", environment) + fixture(supply)
    lines += state_lines(state, {"vdd", "high"})
    # A few fC each 10 ns seed the tank as its noise would, so it starts once the tail allows.
    lines.append(f"I_seed outn outp pulse(0 {SEED_A:.3g} 0 20p 20p 60p 10n)")
    vectors = " ".join(f"v({name})" for name in WAVES)
    lines += [".control", f"save {vectors} {TAIL_ID}",
              f"tran {STEP_PS}p {stop}n 0 {STEP_PS}p", "write running.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def simulate(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "\nError" in text:
        raise MeasureError(f"ngspice failed on {name}.sp in {folder.name}, see {name}.log")
    return text


# runs

def stresses(table, inside=None):
    if inside is None:
        inside = np.ones(table["time"].size, dtype=bool)
    if inside.sum() < 2:
        raise MeasureError("no samples to judge the oxide on")
    outp, outn = table["v(outp)"][inside], table["v(outn)"][inside]
    lines = [table[f"v({line})"][inside] for line in LINES]
    return {"pair": pair_oxide(outp, outn, table["v(x_osc.tail)"][inside]),
            "tune": tune_oxide(outp, outn, table["v(vtune)"][inside]),
            "unit": unit_oxide(outp, outn, lines)}


def named(table):
    """The raw file's node vectors under v(node), whichever form the file uses."""
    return {(name if name.startswith(("v(", "i(", "@")) or name == "time" else f"v({name})"): values
            for name, values in table.items()}


def dip_run(environment, folder, vdd, quiet, low, length_us):
    name = f"dip{length_us}us"
    simulate(folder, name, dip_deck(environment, vdd, quiet, low, length_us))
    table = named(read_raw(folder / f"{name}.raw"))
    fall, back, _ = dip_times(length_us)
    lines = [table[f"v({line})"] for line in LINES]
    settled_before(table["time"], lines, fall, 2e-6, DIP_DRIFT_V)
    cleared, again, departure = brown_out(table["time"], table["v(vdd)"], table["v(ready)"], lines, vdd, fall, back)
    return {"ready_cleared": int(cleared), "ready_again_us": again * 1e6, "line_departure_mv": departure * 1e3}


def ramp_run(environment, folder, vdd, ramp_ns, low):
    # ngspice can't change its largest step within a run, so the quiet part until ready runs in long
    # steps and hands its state to runs that step 50 times a cycle or more.
    simulate(folder, "quiet", quiet_deck(environment, vdd, ramp_ns))
    quiet = read_raw(folder / "quiet.raw")
    table = named(quiet)
    ready_s = rise_time(table["time"], table["v(ready)"], vdd / 2)
    if ready_s < ramp_ns * 1e-9:
        raise MeasureError(f"ready rose at {ready_s * 1e6:.3g} us, before the ramp's end")
    after_floor = supply_to_ready(table["time"], table["v(vdd)"], table["v(ready)"], vdd / 2)
    quiet_stress = stresses(table)

    # the long dips with the tank held quiet
    dips = {length: dip_run(environment, folder, vdd, quiet, low, length) for length in DIP_LENGTHS_US}

    simulate(folder, "running", running_deck(environment, vdd, quiet, low))
    table = named(read_raw(folder / "running.raw"))
    time = table["time"]
    end = RUN_NS * 1e-9
    before = time <= end
    running_stress = stresses(table, before)
    dip_stress = stresses(table, time >= end)
    peak, previous, settled = swing_settled(time, table["v(outp)"], table["v(outn)"], SETTLE_WINDOW_NS * 1e-9,
                                            SETTLE_TOLERANCE, end)
    if not settled:
        raise MeasureError(f"the swing has not settled by {RUN_NS} ns after ready: {previous:.4g} then {peak:.4g} V")
    current = table.get(f"i({TAIL_ID})", table.get(TAIL_ID))
    if current is None:
        raise MeasureError("the running run did not keep the tail current")
    ratio, running = start_over_running(time[before], current[before], PERIOD_PS * 1e-12, SETTLE_WINDOW_NS * 1e-9)
    worst = {key: max(quiet_stress[key], running_stress[key]) for key in quiet_stress}
    return {"ready_us": after_floor * 1e6, "start_ratio": ratio, "running_ma": running * 1e3, "swing_v": peak,
            "pair_v": worst["pair"], "tune_v": worst["tune"], "unit_v": worst["unit"],
            "dip_pair_v": dip_stress["pair"], "dip_tune_v": dip_stress["tune"], "dip_unit_v": dip_stress["unit"],
            "dips": dips}


def dip_name(low):
    return f"dip_{low:.1f}".replace(".", "v")


def main():
    environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                   "root": str(pathlib.Path.cwd().resolve())}
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    environment["held"] = str(folder / "oscillator_held.spice")
    pathlib.Path(environment["held"]).write_text(
        held_oscillator((pathlib.Path(environment["root"]) / "blocks" / "oscillator.spice").read_text()))
    with ThreadPoolExecutor(max_workers=len(RAMPS_NS)) as pool:
        jobs = {name: pool.submit(ramp_run, environment, folder / name, vdd, ramp, DIP_LEVELS_V[name])
                for name, ramp in RAMPS_NS.items()}
        results = {name: job.result() for name, job in jobs.items()}

    # power-up from zero, ready timed from the supply at 1.71 V
    for name, result in results.items():
        for key in ("ready_us", "start_ratio", "running_ma", "swing_v", "pair_v", "tune_v", "unit_v"):
            print(f"{name}_{key} = {result[key]:.6g}")
    for key in ("pair_v", "tune_v", "unit_v"):
        print(f"{key.replace('_v', '_oxide_v')} = {max(result[key] for result in results.values()):.6g}")
    print(f"start_ratio = {max(result['start_ratio'] for result in results.values()):.6g}")
    print(f"ready_us = {max(result['ready_us'] for result in results.values()):.6g}")

    # brown-outs
    for name, result in results.items():
        label = dip_name(DIP_LEVELS_V[name])
        for length, dip in result["dips"].items():
            for key in ("ready_cleared", "ready_again_us", "line_departure_mv"):
                print(f"{label}_{length}us_{key} = {dip[key]:.6g}")
        for key in ("pair_v", "tune_v", "unit_v"):
            print(f"{label}_{key} = {result['dip_' + key]:.6g}")
    for key in ("pair", "tune", "unit"):
        print(f"dip_{key}_oxide_v = {max(result[f'dip_{key}_v'] for result in results.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"power_up bench failed: {error}", file=sys.stderr)
        sys.exit(1)
