# Long-run behavioural loop with the control logic through d_cosim
"""
deck(parameters, case, folder) writes a run folder that ngspice runs for up to a millisecond of model
time, and run() runs it and reads what the harness logged. The loop's parameters come in one dictionary,
the keys of the loop model's twin runs where they are shared:

    reference       Hz, reference frequency
    ratio           feedback division ratio
    bands           {"vtune": [V], "freq": {code: [Hz]}}, the curve of every code that the run can visit,
                    over one voltage grid (0.5 to 1.3 V at the vco bench); the listed codes must be
                    consecutive, and a code beyond them runs at the nearest listed one
    temperature_coefficient  Hz/degree C, at 27 C the bands are as given
    lines           {"low": V, "high": V, "rise": s, "fall": s, "share": {"voltage": [V], "share": [0..1]}}:
                    the bank lines' on (low) and off (high) levels, their full-swing times at the 10 to 90 %
                    rate going off (rise) and on (fall), and the share of a unit's frequency step against its
                    line's voltage (0 at the on level, 1 at the off level)
    detector_gain   A, net charge per reference cycle per second of phase error near lock
    detector_charge {"lag": [s], "charge": [C]}, charge per cycle against lag (positive: feedback late)
    pump_range      [V, V], vtune over which the pump's output holds its current (floor and ceiling)
    reset_pulse     s, width of the up and down pulses at zero lag
    filter          {"r": ohm, "c1": F, "c2": F}
    vtune_load      F, capacitance that the oscillating tank and the pump put on vtune
    vtune_leak      [a0, a1] in A, current drawn from vtune, a0 + a1 * (v - 0.95)
    divider_delay   s, tank crossing to feedback edge
    preset          {"level": V, "resistance": ohm}, the divider's level and its source resistance
    monitor         {"hi_rise": V, "hi_fall": V, "lo_fall": V, "lo_rise": V}: vt_hi asserts above hi_rise and
                    releases below hi_fall, vt_lo asserts below lo_fall and releases above lo_rise
    supply          V

A case says what happens in one run (times in seconds, None for never):

    stop            end of the run
    ready_rise      ready rises (default 10 us)
    ready_fall      ready falls again
    ref_stop, ref_resume  the reference is held low between these
    writes          [(time, address, data)], register writes, in time order
    watch           register address whose read data the harness logs (default 3, COUNT)
    edges           log every reference and feedback edge (default False)
    offset          Hz added to every band, a number or [(time, Hz), ...] (default 0)
    temperature     degrees C, a number or [(time, degrees), ...] (default 27)
    vtune           starting vtune (default the supply, since C1 and C2 return to vdd)
    phase           degrees, the divided phase at the start (default 0)
    maxstep         s, largest time step (default 10 ns); 0.3 ns keeps the feedback edges within about 2 ps
                    of a fine-step run at half the speed (doc/notes/long-loop-edges.md)
"""
import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

import loop_model
import measure

ROOT = Path(__file__).resolve().parents[1]
PARTS = ROOT / "model/long_loop.spice"
HARNESS = ROOT / "model/long_harness.sv"
OSDI = ROOT / "build/model"

UNITS = 15
LEAK_CENTRE = 0.95
NOMINAL_TEMPERATURE = 27.0
RESET_END = 20e-9
RECORD_STEP = 10e-9
LINE_CAPACITANCE = 1e-12
# the lines follow their targets with a 1 ns time constant until the slew limit takes over
LINE_CONDUCTANCE = 1e-3

STATE_COLUMNS = ("band", "en", "preset", "locked", "lol", "cal_fail", "ref_lost", "ready", "vt_hi", "vt_lo",
                 "rdata")


class LongLoopError(measure.MeasureError):
    pass


# parameters

def _number(table, key, low=None):
    try:
        return loop_model._number(table, key, low)
    except loop_model.ModelError as error:
        raise LongLoopError(str(error)) from None


def _curve(values, name, length):
    try:
        curve = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LongLoopError(f"{name} holds a value that is not a number") from None
    if curve.ndim != 1 or len(curve) != length or not np.all(np.isfinite(curve)):
        raise LongLoopError(f"{name} needs {length} finite values")
    return curve


def checked(parameters):
    """The parameters as numbers and arrays, or LongLoopError for a missing or impossible one."""
    if not isinstance(parameters, dict):
        raise LongLoopError("the long run's parameters must be a dictionary")
    values = {key: _number(parameters, key, 0.0) for key in
              ("reference", "ratio", "detector_gain", "reset_pulse", "supply")}
    values["vtune_load"] = _number(parameters, "vtune_load")
    values["divider_delay"] = _number(parameters, "divider_delay")
    values["temperature_coefficient"] = _number(parameters, "temperature_coefficient")
    if values["vtune_load"] < 0 or values["divider_delay"] < 0:
        raise LongLoopError("vtune_load and divider_delay can't be negative")

    bands = parameters.get("bands")
    if not isinstance(bands, dict) or not isinstance(bands.get("freq"), dict) or "vtune" not in bands:
        raise LongLoopError("bands needs vtune and a curve for each code")
    grid = np.asarray(bands["vtune"], dtype=float)
    if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise LongLoopError("the bands' voltages must rise")
    try:
        codes = sorted(int(code) for code in bands["freq"])
    except (TypeError, ValueError):
        raise LongLoopError("a band's code is not a whole number") from None
    if not codes or codes[0] < 0 or codes[-1] > UNITS or codes != list(range(codes[0], codes[-1] + 1)):
        raise LongLoopError("the bands' codes must be consecutive, within 0 to 15")
    curves = {}
    for code in codes:
        key = code if code in bands["freq"] else str(code)
        curves[code] = _curve(bands["freq"][key], f"band {code}", len(grid))
        if np.any(curves[code] <= 0):
            raise LongLoopError(f"band {code} holds a frequency that is not positive")
    values["bands"] = {"vtune": grid, "freq": curves}

    lines = parameters.get("lines")
    if not isinstance(lines, dict):
        raise LongLoopError("the long run's parameters lack lines")
    values["lines"] = {key: _number(lines, key, 0.0) for key in ("low", "high", "rise", "fall")}
    if values["lines"]["high"] <= values["lines"]["low"]:
        raise LongLoopError("the lines' off level must lie above their on level")
    share = lines.get("share")
    if not isinstance(share, dict):
        raise LongLoopError("lines lack their share table")
    voltage = _curve(share.get("voltage"), "the share's voltages", len(share.get("voltage") or []))
    portion = _curve(share.get("share"), "the share", len(voltage))
    if len(voltage) < 2 or np.any(np.diff(voltage) <= 0) or abs(portion[0]) > 1e-9 or abs(portion[-1] - 1) > 1e-9:
        raise LongLoopError("the share table needs rising voltages and runs from 0 to 1")
    values["lines"]["share"] = {"voltage": voltage, "share": portion}

    charge = parameters.get("detector_charge")
    try:
        lag = loop_model._vector(charge, "lag", "detector_charge", 3)
        portion = loop_model._vector(charge, "charge", "detector_charge", 3)
    except loop_model.ModelError as error:
        raise LongLoopError(str(error)) from None
    if lag.shape != portion.shape or np.any(np.diff(lag) <= 0) or not lag[0] < 0 < lag[-1]:
        raise LongLoopError("the detector's charge curve needs rising lags across zero with one charge each")
    values["detector_charge"] = {"lag": lag, "charge": portion}
    leak = parameters.get("vtune_leak")
    try:
        leak = [float(term) for term in leak]
    except (TypeError, ValueError):
        raise LongLoopError("vtune_leak must be two numbers") from None
    if len(leak) != 2 or not all(math.isfinite(term) for term in leak):
        raise LongLoopError("vtune_leak must be two finite numbers")
    values["vtune_leak"] = leak
    try:
        low, high = (float(level) for level in parameters.get("pump_range"))
    except (TypeError, ValueError):
        raise LongLoopError("pump_range must be two voltages") from None
    if not 0 <= low < high:
        raise LongLoopError("pump_range must rise from its floor to its ceiling")
    values["pump_range"] = (low, high)

    for group, keys in (("filter", ("r", "c1", "c2")), ("preset", ("level", "resistance")),
                        ("monitor", ("hi_rise", "hi_fall", "lo_fall", "lo_rise"))):
        table = parameters.get(group)
        if not isinstance(table, dict):
            raise LongLoopError(f"the long run's parameters lack {group}")
        values[group] = {key: _number(table, key, 0.0) for key in keys}
    monitor = values["monitor"]
    if not monitor["lo_fall"] < monitor["lo_rise"] < monitor["hi_fall"] < monitor["hi_rise"]:
        raise LongLoopError("the monitor's levels must rise as lo_fall, lo_rise, hi_fall, hi_rise")
    return values


def _curve_of(given, name):
    """A number or (time, value) pairs as a list of pairs with rising times."""
    if isinstance(given, (int, float)):
        given = [(0.0, float(given))]
    try:
        pairs = [(float(at), float(value)) for at, value in given]
    except (TypeError, ValueError):
        raise LongLoopError(f"{name} must be a number or (time, value) pairs") from None
    if not pairs or any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise LongLoopError(f"the times of {name} must rise")
    if not all(math.isfinite(value) for _, value in pairs):
        raise LongLoopError(f"{name} holds a value that is not finite")
    return pairs


def _source(name, node, pairs, scale=1.0):
    if len(pairs) == 1:
        return f"{name} {node} 0 {pairs[0][1] * scale:.9g}"
    return f"{name} {node} 0 pwl(" + " ".join(f"{at:.9e} {value * scale:.9g}" for at, value in pairs) + ")"


def _case(case):
    if not isinstance(case, dict):
        raise LongLoopError("a case must be a dictionary")
    result = {"stop": _number(case, "stop", 0.0)}
    for key, default in (("ready_rise", 10e-6), ("ready_fall", None), ("ref_stop", None), ("ref_resume", None)):
        given = case.get(key, default)
        result[key] = None if given is None else _number({key: given}, key, 0.0)
    if (result["ref_stop"] is None) != (result["ref_resume"] is None):
        raise LongLoopError("a lost reference needs both ref_stop and ref_resume")
    if result["ref_stop"] is not None and result["ref_resume"] <= result["ref_stop"]:
        raise LongLoopError("the reference must resume after it stops")
    writes = []
    for write in case.get("writes", []):
        try:
            at, address, data = float(write[0]), int(write[1]), int(write[2])
        except (TypeError, ValueError, IndexError):
            raise LongLoopError(f"a write must be (time, address, data): {write!r}") from None
        if not (0 <= address < 8 and 0 <= data < 256 and 0 <= at < result["stop"]):
            raise LongLoopError(f"write {write!r} is out of range")
        writes.append((at, address, data))
    if [write[0] for write in writes] != sorted(write[0] for write in writes):
        raise LongLoopError("the writes must come in time order")
    result["writes"] = writes
    result["watch"] = int(case.get("watch", 3))
    if not 0 <= result["watch"] < 8:
        raise LongLoopError("the watched address must lie within 0 to 7")
    result["edges"] = bool(case.get("edges", False))
    result["offset"] = _curve_of(case.get("offset", 0.0), "offset")
    result["temperature"] = _curve_of(case.get("temperature", NOMINAL_TEMPERATURE), "temperature")
    result["vtune"] = case.get("vtune")
    result["phase"] = _number({"phase": case.get("phase", 0.0)}, "phase")
    result["maxstep"] = _number({"maxstep": case.get("maxstep", 10e-9)}, "maxstep", 0.0)
    return result


# deck

def _pwl(xs, ys):
    return ", ".join(f"{x:.6g}, {y:.9g}" for x, y in zip(xs, ys))


def _ns(seconds):
    return -1.0 if seconds is None else seconds * 1e9


def case_include(case, stop):
    """The harness's case.svh: times in ns, -1 for never."""
    writes = " ".join(f"write_at({at * 1e9:.3f}, 3'd{address}, 8'd{data});" for at, address, data in case["writes"])
    return (f"localparam real RESET_END = {RESET_END * 1e9:.3f};\n"
            f"localparam real READY_RISE = {_ns(case['ready_rise']):.3f};\n"
            f"localparam real READY_FALL = {_ns(case['ready_fall']):.3f};\n"
            f"localparam real STOP = {stop * 1e9:.3f};\n"
            f"localparam int WATCH = {case['watch']};\n"
            f"`define CASE_WRITES {writes}\n")


def netlist(values, case):
    """The loop's netlist, from the logic's vectors to vtune and back."""
    supply = values["supply"]
    lines = values["lines"]
    swing = lines["high"] - lines["low"]
    rise = LINE_CAPACITANCE * swing / lines["rise"]
    fall = LINE_CAPACITANCE * swing / lines["fall"]
    grid = values["bands"]["vtune"]
    curves = values["bands"]["freq"]
    lowest, highest = min(curves), max(curves)

    # temperature in degrees C and the offset in GHz
    text = [f'.include "{PARTS}"', f"Vdd vdd 0 {supply:g}", _source("Vtemp", "temp", case["temperature"]),
            _source("Voffset", "offset", case["offset"], 1e-9)]

    # With the default output delay of 1 ns Icarus runs up to 1 ns ahead of the simulator, and a
    # feedback edge that comes in behind it is lost; 1 ps keeps every edge.
    text += ["", "* logic", "Alogic [ref_d fb_d vt_hi vt_lo] [band3_d band2_d band1_d band0_d en_d preset_d] logic",
             '.model logic d_cosim simulation="ivlng" sim_args=["long_harness"] delay=1e-12',
             "Aanalog [band3_d band2_d band1_d band0_d en_d preset_d] [band3 band2 band1 band0 en preset] logic_out",
             ".model logic_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)"]

    # reference, held at 1 Hz while rate is 0
    if case["ref_stop"] is None:
        text.append("Vrate rate 0 1")
    else:
        text.append(f"Vrate rate 0 pwl(0 1 {case['ref_stop']:.9e} 1 {case['ref_stop'] + 1e-9:.9e} 0 "
                    f"{case['ref_resume']:.9e} 0 {case['ref_resume'] + 1e-9:.9e} 1)")
    text += ["Areference rate ref_d reference",
             f".model reference d_osc(cntl_array=[0 1] freq_array=[1 {values['reference']:.9g}] duty_cycle=0.5 "
             "init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"]

    # Every bit switches with the same ramp, so the code passes 7 to 8 in a straight line.
    text += ["", "* bank lines", "Bcode code 0 V = v(band0) + 2 * v(band1) + 4 * v(band2) + 8 * v(band3)"]
    share = _pwl(lines["share"]["voltage"], lines["share"]["share"])
    for unit in range(UNITS):
        target = f"{lines['low']:.6g} + {swing:.6g} * u(v(code) - {unit + 0.5})"
        text += [f"Cline{unit} line{unit} 0 {LINE_CAPACITANCE:g}",
                 f"Bline{unit} 0 line{unit} I = min(max({LINE_CONDUCTANCE:g} * ({target} - v(line{unit})), "
                 f"-{fall:.6e}), {rise:.6e})",
                 f"Bshare{unit} share{unit} 0 V = pwl(v(line{unit}), {share})"]

    # frequency in GHz: the lowest listed band plus each unit's step at the share its line has made
    text += ["", "* oscillator",
             f"Bclamp vclamp 0 V = min(max(v(vtune), {grid[0]:.6g}), {grid[-1]:.6g})"]
    terms = [f"pwl(v(vclamp), {_pwl(grid, curves[lowest] / 1e9)})"]
    for unit in range(lowest, highest):
        terms.append(f"v(share{unit}) * pwl(v(vclamp), {_pwl(grid, (curves[unit + 1] - curves[unit]) / 1e9)})")
    terms.append(f"{values['temperature_coefficient'] / 1e9:.9g} * (v(temp) - {NOMINAL_TEMPERATURE:g})")
    terms.append("v(offset)")
    text.append("Bfreq freq 0 V = " + "\n+ + ".join(terms))
    # The digital oscillator integrates the divided phase at each time point and queues its next edge
    # as an event, so a time point lands exactly on it. The divider delay is its rise delay.
    ratio = values["ratio"]
    delay = values["divider_delay"]
    text += ["Adivided freq fb_d oscillator_long",
             f".model oscillator_long d_osc(cntl_array=[0 10] freq_array=[0 {10e9 / ratio:.9g}] duty_cycle=0.5 "
             f"init_phase={case['phase']:.6g} rise_delay={max(delay, 1e-12):.6e} fall_delay={max(delay, 1e-12):.6e})"]

    # The pump delivers the detector's gain near lock while one output is on, and the charge at zero
    # lag spread over the reset pulse while both are.
    charge = values["detector_charge"]
    rest = float(np.interp(0.0, charge["lag"], charge["charge"])) / values["reset_pulse"]
    gain = values["detector_gain"]
    text += ["", "* detector and pump",
             f"Xdetector ref_d fb_d up dn long_detector reset={values['reset_pulse']:.6e}",
             f"Bpump 0 vtune I = v(en) * ({gain:.6e} * (v(up) * v(headroom) - v(dn) * v(footroom)) "
             f"+ {rest:.6e} * v(up) * v(dn))"]

    # Beyond its range the pump's output stage gives out over about 40 mV. A smooth edge, since a
    # kink there makes Newton fail and the simulator step back behind Icarus.
    low, high = values["pump_range"]
    text += [f"Bheadroom headroom 0 V = 0.5 * (1 + tanh(({high:.6g} - v(vtune)) / 20m))",
             f"Bfootroom footroom 0 V = 0.5 * (1 + tanh((v(vtune) - {low:.6g}) / 20m))"]

    filter_values = " ".join(f"{key}={value:.6e}" for key, value in values["filter"].items())
    a0, a1 = values["vtune_leak"]
    preset, monitor = values["preset"], values["monitor"]
    text += ["", "* filter, load, leak, preset and monitor",
             f".model filter_fit loop_filter_model {filter_values}",
             "Nfilter vtune zero 0 filter_fit",
             f"Cload vtune 0 {values['vtune_load']:.6e}",
             f"Bleak vtune 0 I = {a0:.6e} + {a1:.6e} * (v(vtune) - {LEAK_CENTRE})",
             f"Bpreset vtune 0 I = v(preset) * (v(vtune) - {preset['level']:.6g}) / {preset['resistance']:.6g}",
             f"Xmonitor vtune vt_hi vt_lo long_monitor hi_rise={monitor['hi_rise']:.6g} hi_fall={monitor['hi_fall']:.6g} "
             f"lo_fall={monitor['lo_fall']:.6g} lo_rise={monitor['lo_rise']:.6g}"]

    # reset state: band 8, so lines 0 to 7 off
    vtune = supply if case["vtune"] is None else float(case["vtune"])
    levels = " ".join(f"v(line{unit})={lines['high'] if unit < 8 else lines['low']:.6g}" for unit in range(UNITS))
    text += ["", f".ic v(vtune)={vtune:.6g} v(zero)={vtune:.6g} {levels}"]
    return "\n".join(text) + "\n"


def deck(parameters, case, folder, title="long-run loop", osdi=None):
    """Write case.svh and the deck long.sp into folder; returns the deck's path. osdi is the folder of
    the compiled loop filter (build/model unless given)."""
    values = checked(parameters)
    case = _case(case)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = case["stop"]
    (folder / "case.svh").write_text(case_include(case, stop * 0.999))
    model = Path(osdi or OSDI).resolve() / "loop_filter_model.osdi"
    if not model.exists():
        raise LongLoopError(f"{model} is missing; build the model first")
    loads = f"pre_osdi {model}\n"
    # XSPICE cuts trtol to 1 beside its A devices, and the steps that this rejects after the logic has
    # run make Icarus go back in time, which it can't. The loop is linear between events, whose
    # breakpoints and the largest step hold the error down instead.
    control = (".control\n" + loads + "set num_threads=1\noption interp\noption xtrtol=100\n"
               "save v(vtune) v(freq)\n"
               f"tran {RECORD_STEP:g} {stop:.9e} 0 {case['maxstep']:.6e}\n"
               "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
               "wrdata vtune.txt v(vtune) v(freq)\n"
               + ("eprvcd -t 1fs ref_d fb_d > edges.vcd\n" if case["edges"] else "")
               + "rusage totiter traniter tranpoints\n.endc\n.end\n")
    path = folder / "long.sp"
    path.write_text(f"* {title}\n{netlist(values, case)}\n{control}")
    return path


# running

def compile_logic(folder, sources=None):
    """The harness and the logic compiled with Icarus into folder/long_harness."""
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else [Path(source).resolve() for source in sources]
    if not sources or not all(source.exists() for source in sources):
        raise LongLoopError("the logic's sources are missing")
    if shutil.which("iverilog") is None:
        raise LongLoopError("iverilog is not installed")
    done = subprocess.run(["iverilog", "-g2012", "-o", "long_harness", "-I", ".", "-s", "long_harness",
                           str(HARNESS), *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise LongLoopError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")


FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|is not a valid .* line|Unable to open|unknown subckt|Could not find|"
                     r"could not find|Icarus shim failed", re.M)


def simulate(path):
    """Run a deck that deck() wrote; returns the seconds of wall and CPU time, or LongLoopError."""
    path = Path(path)
    log = path.with_suffix(".log")
    began, cpu = time.time(), time.process_time()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle, stderr=subprocess.STDOUT)
    wall = time.time() - began
    output = log.read_text(errors="replace")
    problems = [line.strip() for line in output.split("\n") if FAILURE.search(line)]
    if done.returncode or problems:
        raise LongLoopError(f"{path.parent.name}: ngspice {done.returncode}: {'; '.join(problems[:3])}; see {log}")
    return wall, output


def build_models(folder):
    """The loop filter compiled with OpenVAF into folder; returns the folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(ROOT / "model/loop_filter_model.va"), "-o",
                           str(folder / "loop_filter_model.osdi")], capture_output=True, text=True)
    if done.returncode or not (folder / "loop_filter_model.osdi").exists():
        raise LongLoopError(f"openvaf failed: {(done.stderr or done.stdout).strip()[:400]}")
    return folder


def run(parameters, case, folder, sources=None, title="long-run loop", osdi=None):
    """Deck, compile, simulate and read one case; returns the harness log's contents (read_log), the
    edges when the case asks for them (read_edges, under "ref" and "fb") and the run's wall seconds
    under "seconds"."""
    path = deck(parameters, case, folder, title, osdi)
    compile_logic(path.parent, sources)
    seconds, _ = simulate(path)
    result = read_log(path.parent / "harness.log", case["stop"] * 0.999)
    if case.get("edges"):
        result["ref"], result["fb"] = read_edges(path.parent / "edges.vcd")
    result["seconds"] = seconds
    return result


# harness log

def read_log(path, stop=None):
    """States, writes and edges that the harness logged, as
    {"states": [(time, {column: value})], "writes": [(time, address, data)], "ref": array, "fb": array, "end": time}.
    Times in seconds. A missing log, a garbled line or a run that ended before stop raises LongLoopError."""
    path = Path(path)
    if not path.exists():
        raise LongLoopError(f"{path.name} was not written")
    states, writes, end = [], [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "columns":
            continue
        try:
            if fields[0] == "s" and len(fields) == 2 + len(STATE_COLUMNS):
                state = {}
                for name, field in zip(STATE_COLUMNS, fields[2:]):
                    state[name] = None if re.search(r"[xzXZ]", field) else int(field, 10)
                states.append((float(fields[1]) * 1e-9, state))
            elif fields[0] == "w" and len(fields) == 4:
                writes.append((float(fields[1]) * 1e-9, int(fields[2]), int(fields[3])))
            elif fields[0] == "end" and len(fields) == 2:
                end = float(fields[1]) * 1e-9
            else:
                raise ValueError
        except ValueError:
            raise LongLoopError(f"{path.name} line {number} is garbled: {line[:80]}") from None
    if end is None:
        raise LongLoopError(f"{path.name} has no end line: the run stopped early")
    if stop is not None and end < stop * (1 - 1e-6):
        raise LongLoopError(f"{path.name} ends at {end * 1e6:.3f} us before {stop * 1e6:.3f} us")
    if not states:
        raise LongLoopError(f"{path.name} holds no state")
    return {"states": states, "writes": writes, "end": end}


def read_edges(path):
    """Rising edges of ref_d and fb_d, in seconds, from the VCD file that eprvcd wrote."""
    path = Path(path)
    if not path.exists():
        raise LongLoopError(f"{path.name} was not written")
    scales = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    codes, edges, scale, now, body = {}, {"ref_d": [], "fb_d": []}, None, None, False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not body:
            if fields[0] == "$timescale":
                match = re.fullmatch(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line.strip())
                if not match:
                    raise LongLoopError(f"{path.name} line {number}: timescale not read")
                scale = int(match.group(1)) * scales[match.group(2)]
            elif fields[0] == "$var" and len(fields) >= 5:
                codes[fields[3]] = fields[4]
            elif fields[0] == "$enddefinitions":
                body = True
            continue
        if fields[0].startswith("#"):
            try:
                now = int(fields[0][1:]) * scale
            except (TypeError, ValueError):
                raise LongLoopError(f"{path.name} line {number} is garbled: {line[:80]}") from None
        elif fields[0] in ("$dumpvars", "$end"):
            continue
        elif len(fields) == 1 and fields[0][0] in "01xz" and fields[0][1:] in codes:
            if fields[0][0] == "1" and now is not None and codes[fields[0][1:]] in edges:
                edges[codes[fields[0][1:]]].append(now)
        else:
            raise LongLoopError(f"{path.name} line {number} is garbled: {line[:80]}")
    if scale is None or not body or set(codes.values()) < set(edges):
        raise LongLoopError(f"{path.name} lacks its timescale or one of ref_d and fb_d")
    return np.array(edges["ref_d"]), np.array(edges["fb_d"])


def edge_errors(reference, feedback):
    """Feedback edge less the nearest reference edge, at each reference edge with a feedback edge within
    half a reference period (positive: feedback late). Returns (times, errors)."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise LongLoopError("an edge error needs two reference edges and a feedback edge or more")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise LongLoopError("edge times must rise")
    half = 0.5 * float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 else \
        np.zeros(reference.size, dtype=int)
    if feedback.size > 1:
        before, after = feedback[index - 1], feedback[index]
        nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    else:
        nearest = np.full(reference.size, feedback[0])
    errors = nearest - reference
    kept = np.abs(errors) < half
    return reference[kept], errors[kept]


def step_comparison(parameters, case, folder, fine, sources=None, osdi=None, spans=(1e-6, 100e-12)):
    """The case run twice, with its own largest step and with fine, and the feedback edges compared:
    the largest difference of edge time, both over the whole run and over the reference edges where
    the detector's error is under each of spans, with each run's seconds."""
    runs = {}
    for name, step in (("coarse", case.get("maxstep", 10e-9)), ("fine", fine)):
        runs[name] = run(parameters, dict(case, maxstep=step, edges=True), Path(folder) / name, sources,
                         f"long-run loop, {name} steps", osdi)
    result = edge_differences(runs["coarse"]["ref"], runs["coarse"]["fb"], runs["fine"]["fb"], spans)
    result["seconds"] = (runs["coarse"]["seconds"], runs["fine"]["seconds"])
    return result


def edge_differences(reference, feedback, other, spans=(1e-6, 100e-12)):
    """Largest difference between the feedback edges of two runs, edge by edge, over the whole run
    ("largest") and over the edges that lie within each of spans of a reference edge of the first."""
    feedback, other = np.asarray(feedback, dtype=float), np.asarray(other, dtype=float)
    reference = np.asarray(reference, dtype=float)
    count = min(len(feedback), len(other))
    if count < 2 or abs(len(feedback) - len(other)) > 1 or len(reference) < 2:
        raise LongLoopError(f"the runs give {len(feedback)} and {len(other)} feedback edges")
    feedback, difference = feedback[:count], np.abs(feedback[:count] - other[:count])
    index = np.clip(np.searchsorted(reference, feedback), 1, len(reference) - 1)
    error = np.minimum(np.abs(feedback - reference[index - 1]), np.abs(feedback - reference[index]))
    result = {"largest": float(difference.max())}
    for span in spans:
        chosen = error < span
        result[span] = float(difference[chosen].max()) if chosen.any() else None
    return result
