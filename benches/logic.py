# Logic bench: the control logic in the long-run loop, one run a case
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import long_loop
import logic_reset
import logic_synth
from logic_icarus import LogicError

ROOT = Path(__file__).resolve().parents[1]

# Nominal loop. The bench fits nothing and simulates no corner, so these values were typed in from the
# tt runs named beside each group (schematic).
NOMINAL = {
    # model bench at tt, parameters.json of the clean-clone run of make test at 74b2435 on 2026-12-24
    "reference": 150e6,
    "ratio": 32,
    "detector_charge": {
        "lag": [-150.77e-12, -130.77e-12, -110.79e-12, -90.78e-12, -70.77e-12, -60.77e-12, -50.78e-12,
                -40.77e-12, -30.76e-12, -20.77e-12, -10.78e-12, -0.78e-12, 9.23e-12, 19.25e-12, 29.25e-12,
                49.23e-12, 69.24e-12, 89.24e-12, 109.23e-12, 129.25e-12],
        "charge": [-17.771e-15, -15.278e-15, -12.807e-15, -10.338e-15, -7.875e-15, -6.690e-15, -5.421e-15,
                   -4.191e-15, -2.981e-15, -1.754e-15, -0.563e-15, 0.646e-15, 1.816e-15, 2.990e-15, 4.141e-15,
                   6.431e-15, 8.708e-15, 10.976e-15, 13.256e-15, 15.547e-15],
    },
    "detector_gain": 118.62e-6,
    "reset_pulse": 560.06e-12,
    "filter": {"r": 12681.2, "c1": 37.068e-12, "c2": 0.6113e-12},
    "vtune_load": 465.0e-15,
    "vtune_leak": [12.6e-9, 0.0],
    "divider_delay": 707.9e-12,

    # pump bench at tt, same run: the floor; the ceiling leaves the up stack its 0.35 V
    "pump_range": [0.4596, 1.45],

    # vco bench at tt, same run: band curves, temperature coefficient, bank lines and the share of a
    # unit's step at the snapshots of the step from code 3
    "bands": {
        "vtune": [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3],
        "freq": {
            0: [4490.31e6, 4500.18e6, 4514.95e6, 4534.75e6, 4558.87e6, 4585.31e6, 4611.72e6, 4635.63e6, 4654.77e6],
            1: [4545.44e6, 4555.66e6, 4570.92e6, 4591.48e6, 4616.44e6, 4643.85e6, 4671.26e6, 4696.12e6, 4716.01e6],
            2: [4602.58e6, 4613.20e6, 4629.01e6, 4650.28e6, 4676.20e6, 4704.63e6, 4733.09e6, 4758.94e6, 4779.71e6],
            3: [4661.88e6, 4672.89e6, 4689.28e6, 4711.38e6, 4738.24e6, 4767.80e6, 4797.41e6, 4824.30e6, 4845.91e6],
            4: [4723.46e6, 4734.95e6, 4751.89e6, 4774.83e6, 4802.75e6, 4833.51e6, 4864.29e6, 4892.34e6, 4914.87e6],
            5: [4787.50e6, 4799.39e6, 4817.08e6, 4840.86e6, 4869.91e6, 4901.84e6, 4933.98e6, 4963.24e6, 4986.82e6],
            6: [4854.09e6, 4866.52e6, 4884.88e6, 4909.65e6, 4939.86e6, 4973.13e6, 5006.63e6, 5037.22e6, 5061.88e6],
            7: [4923.50e6, 4936.42e6, 4955.56e6, 4981.34e6, 5012.81e6, 5047.57e6, 5082.49e6, 5114.47e6, 5140.30e6],
            8: [4995.87e6, 5009.37e6, 5029.28e6, 5056.14e6, 5089.00e6, 5125.27e6, 5161.81e6, 5195.25e6, 5222.38e6],
            9: [5071.42e6, 5085.51e6, 5106.24e6, 5134.35e6, 5168.61e6, 5206.56e6, 5244.82e6, 5279.91e6, 5308.38e6],
            10: [5150.35e6, 5165.11e6, 5186.77e6, 5216.12e6, 5251.99e6, 5291.68e6, 5331.79e6, 5368.62e6, 5398.59e6],
            11: [5233.03e6, 5248.46e6, 5271.12e6, 5301.84e6, 5339.39e6, 5381.01e6, 5423.08e6, 5461.82e6, 5493.39e6],
            12: [5319.62e6, 5335.79e6, 5359.53e6, 5391.70e6, 5431.12e6, 5474.81e6, 5519.03e6, 5559.92e6, 5593.15e6],
            13: [5410.52e6, 5427.48e6, 5452.39e6, 5486.16e6, 5527.60e6, 5573.53e6, 5620.14e6, 5663.19e6, 5698.34e6],
            14: [5506.06e6, 5523.92e6, 5550.07e6, 5585.59e6, 5629.13e6, 5677.56e6, 5726.71e6, 5772.18e6, 5809.52e6],
            15: [5606.68e6, 5625.45e6, 5653.01e6, 5690.42e6, 5736.35e6, 5787.44e6, 5839.40e6, 5887.61e6, 5927.20e6],
        },
    },
    "temperature_coefficient": -0.9896e6,
    "lines": {
        "low": 0.7219, "high": 1.8000, "rise": 9.118e-6, "fall": 6.058e-6,
        "share": {"voltage": [0.7219, 0.991, 1.261, 1.530, 1.8000], "share": [0.0, 0.202, 0.547, 0.855, 1.0]},
    },

    # monitor_preset bench at tt, same run: the preset's level and its settling from 0.5 V into the filter
    # (10.07 us to 5 mV, a time constant of 2.23 us on 37.7 pF), and the monitor's four thresholds
    "preset": {"level": 0.9529, "resistance": 59e3},
    "monitor": {"hi_rise": 1.2067, "hi_fall": 1.1696, "lo_fall": 0.7339, "lo_rise": 0.7730},
    "supply": 1.8,
}

US = 1e-6
TARGET = NOMINAL["reference"] * NOMINAL["ratio"]

# register port
CTRL, BAND, STATUS, COUNT, BAND_IN_USE = 0, 1, 2, 3, 4
FORCE = 0x10
RESTART = 0b1101
READY_LOST, CAL_FAIL = 0x04, 0x08

# one ctrl_clk cycle
CYCLE = 2 / NOMINAL["reference"]


# nominal loop

def band_frequency(code, vtune):
    bands = NOMINAL["bands"]
    return float(np.interp(vtune, bands["vtune"], bands["freq"][code]))


def preset_vtune():
    """vtune with the preset on, where the divider's resistance carries the tank's leak."""
    return NOMINAL["preset"]["level"] - NOMINAL["vtune_leak"][0] * NOMINAL["preset"]["resistance"]


# reading a run

class Record:
    """The states that the harness logged, read at any moment."""

    def __init__(self, log):
        self.times = np.array([moment for moment, _ in log["states"]])
        self.states = [state for _, state in log["states"]]
        self.writes = log["writes"]
        self.end = log["end"]

    def at(self, moment):
        index = int(np.searchsorted(self.times, moment, side="right")) - 1
        if index < 0:
            raise long_loop.LongLoopError(f"no state logged by {moment / US:.3f} us")
        return self.states[index]

    def written(self, address, after=0.0):
        """Time of the first logged write to address from after on, or None."""
        return next((moment for moment, target, _ in self.writes if target == address and moment >= after), None)

    def first(self, key, value, after=0.0):
        """First moment from after on at which key holds value, or None."""
        if self.at(after)[key] == value:
            return after
        for moment, state in zip(self.times, self.states):
            if moment > after and state[key] == value:
                return float(moment)
        return None

    def over(self, key, start, end):
        """Every value that key takes from start to end."""
        values = {self.at(start)[key]}
        for moment, state in zip(self.times, self.states):
            if start < moment <= end:
                values.add(state[key])
        return values

    def bands(self, start, end):
        """The band's codes in order of use from start to end, repeats dropped."""
        codes = [self.at(start)["band"]]
        for moment, state in zip(self.times, self.states):
            if start < moment <= end and state["band"] != codes[-1]:
                codes.append(state["band"])
        return codes


def microseconds(moment):
    return "never" if moment is None else f"{moment / US:.2f} us"


def locked_by(record, moment):
    return record.first("locked", 1) is not None and record.first("locked", 1) < moment


# cases: each gives its run and a check that returns (checks, reading)

def cold_start():
    def check(record):
        close = record.first("en", 1)
        lock = record.first("locked", 1)
        reset = record.at(1 * US)
        checks = [("reset values", (reset["band"], reset["en"], reset["preset"]) == (8, 0, 1)),
                  ("closes after ready", close is not None and close > 10 * US),
                  ("open until it closes", close is not None and record.over("en", 0, close - CYCLE) == {0}
                   and record.over("preset", 0, close - CYCLE) == {1}),
                  ("preset off when it closes", close is not None and record.at(close)["preset"] == 0),
                  ("locks", lock is not None and record.at(record.end)["locked"] == 1),
                  ("no failure", record.over("cal_fail", 0, record.end) == {0} and record.over("lol", 0, record.end) == {0})]
        trials = record.bands(0, close if close else record.end)
        reading = (f"trials {'-'.join(map(str, trials))}, closed at {microseconds(close)} on band "
                   f"{record.at(close)['band'] if close else '-'}, locked at {microseconds(lock)} on band "
                   f"{record.at(record.end)['band']}")
        return checks, reading
    return {"stop": 260 * US, "watch": BAND_IN_USE}, check


def band_one_step_high():
    # Band 8 holds the target near the preset, and the band is forced one step high, to 9, whose
    # lock point lies below vt_lo.
    offset = TARGET - band_frequency(8, preset_vtune())

    def check(record):
        close = record.first("en", 1)
        lock = record.first("locked", 1)
        codes = record.bands(close, lock) if close and lock else []
        checks = [("closes on band 9", close is not None and record.at(close)["band"] == 9),
                  ("stepped to 8 before lock", codes[-2:] == [9, 8]),
                  ("locks on band 8", lock is not None and record.at(record.end)["band"] == 8
                   and record.at(record.end)["locked"] == 1),
                  ("no cal_fail", record.over("cal_fail", 0, record.end) == {0})]
        reading = (f"closed at {microseconds(close)} on band {record.at(close)['band'] if close else '-'}, "
                   f"bands {'-'.join(map(str, codes))} before lock at {microseconds(lock)}")
        return checks, reading
    return {"stop": 200 * US, "offset": offset, "writes": [(1 * US, BAND, FORCE | 9)]}, check


def calibration_fails():
    # code 15 at its top still 100 MHz short of the target
    offset = TARGET - 100e6 - NOMINAL["bands"]["freq"][15][-1]

    def check(record):
        fail = record.first("cal_fail", 1)
        end = record.at(record.end)
        checks = [("cal_fail within 200 us of ready", fail is not None and fail < 210 * US),
                  ("preset on, pump off", (end["cal_fail"], end["preset"], end["en"]) == (1, 1, 0)),
                  ("pump never on", record.over("en", 0, record.end) == {0})]
        reading = (f"trials {'-'.join(map(str, record.bands(0, record.end)))}, cal_fail at {microseconds(fail)}, "
                   f"preset {end['preset']}, en {end['en']}")
        return checks, reading
    return {"stop": 230 * US, "offset": offset, "watch": COUNT}, check


def reference_lost():
    stop, resume, restart = 100 * US, 120 * US, 126 * US
    offset = TARGET - band_frequency(8, preset_vtune())

    def check(record):
        lost = record.first("ref_lost", 1, stop)
        back = record.first("ref_lost", 0, lost) if lost else None
        relock = record.first("locked", 1, restart)
        checks = [("locked before", locked_by(record, stop) and record.at(stop)["locked"] == 1),
                  ("ref_lost within 1.5 us", lost is not None and lost - stop < 1.5 * US),
                  ("pump off and preset on while lost", lost is not None
                   and record.over("en", lost, restart) == {0} and record.over("preset", lost, restart) == {1}),
                  ("held until the restart", back is not None and back > restart),
                  ("locks again", relock is not None and record.at(record.end)["locked"] == 1)]
        reading = (f"reference stopped at {microseconds(stop)}, ref_lost at {microseconds(lost)}, "
                   f"en {sorted(record.over('en', lost or stop, restart))} and preset "
                   f"{sorted(record.over('preset', lost or stop, restart))} while lost, cleared at {microseconds(back)}, "
                   f"locked again at {microseconds(relock)}")
        return checks, reading
    return {"stop": 250 * US, "ref_stop": stop, "ref_resume": resume, "offset": offset,
            "writes": [(1 * US, BAND, FORCE | 8), (restart, CTRL, RESTART)]}, check


def drift_beyond_range():
    # The search picks code 15, which locks near 1.1 V; warming then takes its top at 1.3 V to 2 MHz
    # below the target.
    coefficient = NOMINAL["temperature_coefficient"]
    offset = TARGET - band_frequency(15, 1.1)
    top = NOMINAL["bands"]["freq"][15][-1] + offset
    hot = 27 + (top - (TARGET - 2e6)) / -coefficient
    begin, end = 240 * US, 340 * US
    leaves = begin + (end - begin) * ((top - TARGET) / -coefficient) / (hot - 27)

    def check(record):
        lol = record.first("lol", 1)
        checks = [("locked before the drift", locked_by(record, begin) and record.at(begin)["locked"] == 1),
                  ("no lol inside the range", lol is None or lol > leaves),
                  ("lol set", lol is not None),
                  ("on code 15", record.at(begin)["band"] == 15),
                  ("locked drops with lol", lol is not None and record.at(lol + 2 * CYCLE)["locked"] == 0)]
        reading = (f"warmed 27 to {hot:.1f} C, target left the range at {microseconds(leaves)}, "
                   f"lol at {microseconds(lol)}, last COUNT {signed(record.at(record.end)['rdata'])}")
        return checks, reading
    return {"stop": 420 * US, "offset": offset, "temperature": [(0, 27), (begin, 27), (end, hot)],
            "watch": COUNT}, check


def drift_lands_a_step():
    # Code 8 locks near 1.15 V, and 30 C of warming takes vtune over vt_hi.
    offset = TARGET - band_frequency(8, 1.15)
    begin, end = 100 * US, 220 * US

    def check(record):
        lock = record.first("locked", 1)
        codes = record.bands(lock, record.end) if lock else []
        checks = [("locked before the drift", locked_by(record, begin)),
                  ("one step up while locked", codes == [8, 9]),
                  ("no lol", record.over("lol", 0, record.end) == {0}),
                  ("stays locked", lock is not None and record.over("locked", lock, record.end) == {1})]
        step = record.first("band", 9, lock) if lock else None
        reading = f"locked at {microseconds(lock)}, bands {'-'.join(map(str, codes))}, step at {microseconds(step)}"
        return checks, reading
    return {"stop": 260 * US, "offset": offset, "temperature": [(0, 27), (begin, 27), (end, 57)],
            "writes": [(1 * US, BAND, FORCE | 8)]}, check


def injected_slip():
    # Locked on band 8, the oscillator is pulled 800 MHz low for 200 ns, which the pump can't follow,
    # so the loop slips feedback edges before it recovers (design review, case 3).
    base = TARGET - band_frequency(8, preset_vtune())
    start, width, edge = 100 * US, 200e-9, 10e-9
    offset = [(0, base), (start, base), (start + edge, base - 800e6), (start + edge + width, base - 800e6),
              (start + 2 * edge + width, base)]

    def check(record):
        lol = record.first("lol", 1)
        checks = [("locked before", locked_by(record, start) and record.at(start)["locked"] == 1),
                  ("no lol before the slip", lol is None or lol > start),
                  ("lol within two windows", lol is not None and lol < start + 2 * 1024 * CYCLE + 2 * US),
                  ("locked drops with lol", lol is not None and record.at(lol + 2 * CYCLE)["locked"] == 0)]
        count = signed(record.at(lol + 2 * CYCLE)["rdata"]) if lol else None
        reading = f"slip at {microseconds(start)}, lol at {microseconds(lol)}, COUNT of that window {count}"
        return checks, reading
    return {"stop": 135 * US, "offset": offset, "watch": COUNT, "writes": [(1 * US, BAND, FORCE | 8)]}, check


def restart_register():
    # forced band for the first lock, then a restart with the force cleared runs the search
    restart = 120 * US
    offset = TARGET - band_frequency(8, preset_vtune())

    def check(record):
        write = record.written(CTRL, restart)
        drop = record.first("locked", 0, write) if write else None
        back = record.at(drop + 2 * CYCLE) if drop else {}
        relock = record.first("locked", 1, drop) if drop else None
        checks = [("locked before", record.at(restart)["locked"] == 1),
                  ("reset state after the restart", drop is not None and drop < write + 4 * CYCLE
                   and (back["band"], back["en"], back["preset"]) == (8, 0, 1)),
                  ("searches and locks again", relock is not None and len(record.bands(drop, relock)) > 2
                   and record.at(record.end)["locked"] == 1)]
        trials = record.bands(drop, relock or record.end) if drop else []
        reading = (f"restart written at {microseconds(write)}, locked dropped at {microseconds(drop)}, "
                   f"trials {'-'.join(map(str, trials))}, locked again at {microseconds(relock)}")
        return checks, reading
    return {"stop": 380 * US, "offset": offset,
            "writes": [(1 * US, BAND, FORCE | 8), (restart - 2 * CYCLE, BAND, 0), (restart, CTRL, RESTART)]}, check


def count_offset(share):
    # band 8 at the preset runs share above the target, and the first trial's COUNT reads it
    offset = TARGET * (1 + share) - band_frequency(8, preset_vtune())
    expected = 1024 * share

    def check(record):
        count = signed(record.at(48 * US)["rdata"])
        checks = [("count", math.floor(expected) <= count <= math.ceil(expected))]
        return checks, f"COUNT {count} for {expected:+.2f} edges in 1024"
    return {"stop": 50 * US, "offset": offset, "watch": COUNT}, check


def ready_held_low():
    restart = 106 * US

    def check(record):
        fail = record.first("cal_fail", 1)
        cleared = record.first("cal_fail", 0, restart)
        checks = [("cal_fail at 100 us", fail is not None and 100 * US <= fail <= 101 * US),
                  ("preset on, pump off", record.over("preset", 0, record.end) == {1}
                   and record.over("en", 0, record.end) == {0}),
                  ("STATUS reads cal_fail", fail is not None and record.at(fail + 1 * US)["rdata"] & CAL_FAIL != 0),
                  ("restart waits again", cleared is not None and cleared < restart + 1 * US)]
        reading = (f"cal_fail at {microseconds(fail)}, STATUS {record.at(restart)['rdata']:#04x}, "
                   f"cleared by the restart at {microseconds(cleared)}")
        return checks, reading
    return {"stop": 112 * US, "ready_rise": None, "watch": STATUS, "writes": [(restart, CTRL, RESTART)]}, check


def ready_falls():
    fall = 120 * US
    offset = TARGET - band_frequency(8, preset_vtune())

    def check(record):
        after = record.at(fall + 10 * CYCLE)
        dropped = record.first("locked", 0, fall)
        checks = [("locked before", record.at(fall)["locked"] == 1),
                  ("reset values within 10 cycles", (after["band"], after["en"], after["preset"], after["locked"])
                   == (8, 0, 1, 0)),
                  ("ready_lost set", after["rdata"] & READY_LOST != 0)]
        reading = (f"ready fell at {microseconds(fall)}, locked dropped at {microseconds(dropped)}; 10 cycles later "
                   f"band {after['band']}, en {after['en']}, preset {after['preset']}, STATUS {after['rdata']:#04x}")
        return checks, reading
    return {"stop": 126 * US, "ready_fall": fall, "offset": offset, "watch": STATUS,
            "writes": [(1 * US, BAND, FORCE | 8)]}, check


def signed(value):
    return value - 256 if value >= 128 else value


CASES = {
    "restart_register": restart_register,
    "drift_beyond_range": drift_beyond_range,
    "drift_lands_a_step": drift_lands_a_step,
    "cold_start": cold_start,
    "calibration_fails": calibration_fails,
    "reference_lost": reference_lost,
    "band_one_step_high": band_one_step_high,
    "ready_held_low": ready_held_low,
    "ready_falls": ready_falls,
    "injected_slip": injected_slip,
    "count_plus_0p2": lambda: count_offset(0.002),
    "count_minus_0p5": lambda: count_offset(-0.005),
}


# running

def run_case(name, folder, sources, models):
    """One case's verdict as (passed, failed checks, line)."""
    case, check = CASES[name]()
    try:
        log = long_loop.run(NOMINAL, case, folder / name, sources, f"logic bench, {name}", models)
        checks, reading = check(Record(log))
        reading += f"; {log['seconds']:.0f} s for {case['stop'] / US:.0f} us"
    except (long_loop.LongLoopError, LogicError, KeyError, TypeError, ValueError) as error:
        checks, reading = [("runs", False)], f"run failed: {error}"
    failed = [label for label, passed in checks if not passed]
    verdict = "fail" if failed else "pass"
    if failed:
        reading += f"; failed: {', '.join(failed)}"
    return not failed, len(failed), f"case {name} {verdict} ({reading})"


VERDICT = re.compile(r"^case (\w+) (pass|fail) \((.*)\)$")


def tally(lines):
    """(cases, failed cases) from the printed case lines; a garbled or repeated line raises LogicError."""
    seen = {}
    for line in lines:
        match = VERDICT.match(line)
        if not match:
            raise LogicError(f"unreadable case line: {line[:80]!r}")
        if match[1] in seen:
            raise LogicError(f"case {match[1]} printed twice")
        seen[match[1]] = match[2] == "pass"
    if not seen:
        raise LogicError("no case was run")
    return len(seen), sum(not passed for passed in seen.values())


def main():
    parser = argparse.ArgumentParser(description="Logic bench")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", choices=sorted(CASES))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/work/logic")))
    arguments = parser.parse_args()
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    began = time.time()

    names = arguments.only or list(CASES)
    models = long_loop.build_models(folder / "models")
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        verdicts = list(pool.map(lambda name: run_case(name, folder, sources, models), names))
    for _, _, line in verdicts:
        print(line, flush=True)
    cases, _ = tally([line for _, _, line in verdicts])
    failures = sum(count for _, count, _ in verdicts)
    ran = all("run failed" not in line for _, _, line in verdicts)

    try:
        unknowns = logic_reset.reset_unknowns(folder / "reset", sources)
    except LogicError as error:
        print(f"reset test failed: {error}")
        unknowns, failures = None, failures + 1
    try:
        latches = logic_synth.synthesise(folder / "synth", sources)["latches"]
    except LogicError as error:
        print(f"synthesis failed: {error}")
        found = re.search(r"(\d+) latches inferred", str(error))
        latches, failures = (int(found[1]) if found else None), failures + 1

    print(f"cases = {cases}")
    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    if latches is not None:
        print(f"latches = {latches}")
    print(f"bench took {(time.time() - began) / 60:.1f} minutes with {arguments.jobs} jobs")
    # A run that could not finish is a failed case and, like any failed simulation, fails the command.
    return 0 if ran and unknowns is not None and latches is not None else 1


if __name__ == "__main__":
    sys.exit(main())
