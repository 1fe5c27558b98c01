#!/usr/bin/env python3
# Loop bench: block fits, settling run and the twin ten-cycle transistor runs
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

REFERENCE = 150e6
RATIO = 32
TARGET = REFERENCE * RATIO
PERIOD = 1 / REFERENCE
EDGE = 100e-12
SOURCE_OHMS = 100
CURVE = [0.5, 0.7, 0.9, 1.1, 1.3]
SHORT = 4e-9
COUNT_CYCLES = 1024

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
                     r"^Too (few|many) parameters|unknown subckt|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Bench:
    def __init__(self, oscillator, model):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.oscillator = (ROOT / oscillator).resolve()
        self.model = (ROOT / model).resolve()
        self.times = {}
        self.cells = self._cells()

    def _cells(self):
        """The netlist, with the kit buffer of the reference added where no cell brought it."""
        text = self.netlist.read_text()
        lines = [f'.include "{self.netlist}"']
        if not re.search(r"(?im)^\.subckt\s+sky130_fd_sc_hd__buf_2\s", text):
            kit = KIT_CELLS.read_text()
            found = re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", kit)
            if not found:
                raise SimulationError(f"{KIT_CELLS} holds no sky130_fd_sc_hd__buf_2")
            path = self.folder / "kit_cells.spice"
            path.write_text(found[0] + "\n")
            lines.append(f'.include "{path}"')
        return "\n".join(lines)

    def deck(self, title, body, control, osdi=()):
        loads = "".join(f"pre_osdi {path}\n" for path in osdi)
        return (f"* {title}\n.include \"{self.header}\"\n{self.cells}\n{body}\n.option klu\n"
                f".control\n{loads}set wr_singlescale\nset wr_vecnames\noption numdgt=12\n{control}\n.endc\n.end\n")

    def simulate(self, name, text):
        deck, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(text)
        start = time.time()
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        self.times[name] = time.time() - start
        output = log.read_text(errors="replace")
        problems = [line.strip() for line in output.split("\n") if FAILURE.search(line)]
        if done.returncode or problems:
            raise SimulationError(f"{name}: ngspice {done.returncode}: {'; '.join(problems[:3])}; see {log}")
        return output

    def waveforms(self, name):
        path = self.folder / name
        table = measure.read_waveforms(path)
        return {re.sub(r"^v\((.*)\)$", r"\1", key): value for key, value in table.items()}

    # sources

    def logic(self, name, node, level_from, level_to, at):
        low, high = (self.vdd if level_from else 0), (self.vdd if level_to else 0)
        return (f"V{name} {node}_source 0 pwl(0 {low} {at:.6e} {low} {at + EDGE:.6e} {high})\n"
                f"R{name} {node}_source {node} {SOURCE_OHMS}\n")

    def reference(self, edges, stop, high=False):
        points = [(0.0, 0.0)]
        if high:
            points = [(0.0, self.vdd), (0.3e-9, self.vdd), (0.3e-9 + EDGE, 0.0)]
        for rising in edges:
            for start, level in ((rising - EDGE / 2, 0.0), (rising + EDGE / 2, self.vdd),
                                 (rising + PERIOD / 2 - EDGE / 2, self.vdd), (rising + PERIOD / 2 + EDGE / 2, 0.0)):
                if start > points[-1][0]:
                    points.append((start, level))
        points.append((stop, points[-1][1]))
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        return f"Vref ref_source 0 pwl({text})\nRref ref_source ref {SOURCE_OHMS}\n"

    def band_sources(self, code):
        return "".join(f"Vband{bit} band{bit} 0 {self.vdd if code >> bit & 1 else 0}\n" for bit in range(4))


# step 1: the oscillator and the divider at the corner

def blocks_body(bench, code, vtune):
    if vtune is None:
        tuning = "Xpreset vtune vdd vdd 0 tune_preset\nXfilter vtune 0 loop_filter\n"
    else:
        tuning = f"Vtune vtune 0 {vtune}\n"
    return f"""
.include "{bench.oscillator}"
Xosc outp outn vtune band0 band1 band2 band3 ib_tail ib_bank vdd 0 oscillator
Xout outp outn adc_p adc_n ib_cml vdd 0 cml_out
Cadc_p adc_p 0 100f
Cadc_n adc_n 0 100f
Xbuf outp outn clk ib_buf vdd 0 vco_buf
Xdiv1 clk div2 div2b vdd 0 tspc_div2
Xdiv2 div2 div4 div4b vdd 0 tspc_div2
Xdiv3 div4 div8 div8b vdd 0 tspc_div2
Xdiv4 div8 fb vdd 0 div4
Cw_fb fb 0 10f
Xref ref 0 0 vdd vdd refin sky130_fd_sc_hd__buf_2
Xpfd refin fb up upb dn dnb vdd 0 pfd
Xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias
XLpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
{tuning}Vdd vdd 0 {bench.vdd}
{bench.band_sources(code)}{bench.reference([2e-9 + k * PERIOD for k in range(3)], 30e-9)}
.ic v(outp)={bench.vdd + 0.02} v(outn)={bench.vdd - 0.02}
"""


def free_running(bench, name, code, voltages, stop=SHORT, keep=""):
    """Oscillator frequency at each tuning voltage (None: the preset), from one ngspice run of several transients,
    with the mean current that the oscillator draws from vtune where a source sets it."""
    forced = voltages[0] is not None
    current = "i(vtune)" if forced else ""
    control = [f"save v(outp) v(outn) v(vtune) {current} {keep}"]
    for k, vtune in enumerate(voltages):
        if forced and k > 0:
            control.append(f"alter vtune dc = {vtune}")
        span = stop if k == 0 else SHORT
        control += [f"tran 2p {span:.3e} 0 2p", f"wrdata {name}_{k}.txt v(outp) v(outn) v(vtune) {current} {keep if k == 0 else ''}"]
    bench.simulate(name, bench.deck(f"{name} at {bench.corner}", blocks_body(bench, code, voltages[0]), "\n".join(control)))
    result = []
    for k in range(len(voltages)):
        table = bench.waveforms(f"{name}_{k}.txt")
        span = stop if k == 0 else SHORT
        edges = measure.edge_times(table["time"], table["outp"] - table["outn"], 0.0)
        edges = edges[edges > span * 0.4]
        drawn = 0.0
        if forced:
            # whole periods only, since the tuning pair's charging current is large
            inside = (table["time"] >= edges[0]) & (table["time"] <= edges[-1])
            drawn = -np.trapezoid(table["i(vtune)"][inside], table["time"][inside]) / (edges[-1] - edges[0])
        result.append((measure.frequency(edges), float(np.mean(table["vtune"])), float(drawn)))
    return result


def divider_delay(table, vdd):
    """Delay from the oscillator's rising crossing to the feedback edge, summed stage by stage."""
    stages = [measure.edge_times(table["time"], table["outp"] - table["outn"], 0.0)]
    stages += [measure.edge_times(table["time"], table[node], vdd / 2) for node in ("clk", "div2", "div4", "div8", "fb")]
    return measure.chain_delay(stages)


def fit_band(voltages, frequencies, centre):
    offsets = np.asarray(voltages) - centre
    k3, k2, k1, f0 = np.polyfit(offsets, frequencies, 3)
    residual = np.max(np.abs(np.polyval([k3, k2, k1, f0], offsets) - frequencies))
    return {"f0": f0, "k1": k1, "k2": k2, "k3": k3, "vcentre": centre}, residual


# step 3: the settling run

def settling_body(bench, fit, delay, buffer_delay, stop):
    start = 0.5e-9
    first = 2e-9
    edges = [first + k * PERIOD for k in range(int(stop / PERIOD) + 2)]
    fb_first = first + buffer_delay + 1e-9
    # the model's quadrature pair turns at a quarter of the feedback rate
    omega = 2 * math.pi * fit["f_preset"] / RATIO
    angle = omega * (delay - fb_first)
    parameters = " ".join(f"{key}={value:.9g}" for key, value in fit.items() if key != "f_preset")
    return f"""
.model oscillator_fit oscillator_model {parameters} ratio={RATIO} delay={delay:.6e}
Nosc vtune fb x y vdd 0 oscillator_fit
Cw_fb fb 0 10f
Xref ref 0 0 vdd vdd refin sky130_fd_sc_hd__buf_2
Xpfd refin fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb en vtune ib_pump vdd 0 charge_pump
Xfilter vtune 0 loop_filter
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
.ic v(x)={math.cos(angle / 4):.9f} v(y)={math.sin(angle / 4):.9f}
"""


def settle(bench, fit, delay, buffer_delay, stop):
    body = settling_body(bench, fit, delay, buffer_delay, stop)
    control = f"save v(refin) v(fb) v(vtune)\ntran 10p {stop:.3e} 0 1n\nwrdata settling_wave.txt v(refin) v(fb) v(vtune)"
    bench.simulate("settling", bench.deck(f"settling run at {bench.corner}", body, control, [bench.model / "oscillator_model.osdi"]))
    table = bench.waveforms("settling_wave.txt")
    half = bench.vdd / 2
    reference = measure.edge_times(table["time"], table["refin"], half)
    feedback = measure.edge_times(table["time"], table["fb"], half)
    errors = measure.phase_errors(reference, feedback)
    settled = measure.settling_time(reference, errors, 50e-12)
    held = measure.window_mean_magnitude(reference, errors, stop - 1e-6, stop)
    vtune = np.interp(reference, table["time"], table["vtune"])
    np.savetxt(bench.folder / "settling.csv", np.column_stack([reference * 1e6, errors * 1e12, vtune]),
               delimiter=",", header="time_us,phase_error_ps,vtune_v", comments="", fmt="%.6g")
    (bench.folder / "settling_wave.txt").unlink()
    return settled, held


# step 4: the ten-cycle transistor runs

def top_body(bench, code, vtune, reference, enabled, stop, state="", high=False):
    return f"""
.include "{bench.oscillator}"
.include "{ROOT / 'blocks/rumelo.spice'}"
Xtop ref band0 band1 band2 band3 en preset vt_hi vt_lo fb adc_p adc_n vdd 0 rumelo
Cadc_p adc_p 0 100f
Cadc_n adc_n 0 100f
Vdd vdd 0 {bench.vdd}
{bench.band_sources(code)}{bench.logic("en", "en", enabled, enabled, 0)}{bench.logic("preset", "preset", 0, 0, 0)}{bench.reference(reference, stop, high=high)}
.ic v(xtop.vtune)={vtune:.7f} v(xtop.outp)={bench.vdd + 0.02} v(xtop.outn)={bench.vdd - 0.02}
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


# Nodes that hold the state of the divider chain and the detector
STATE = re.compile(r"^v\((xtop\.(xbuf|xdiv\d|xpfd)\.[^)]+|xtop\.(clk|div\d+b?|up|upb|dn|dnb)|fb)\)$")


def top_run(bench, name, code, vtune, reference, enabled, stop, state=None, high=False):
    """A transistor run of the top level; with state=None it also writes its starting state."""
    lines = "" if state is None else "".join(f".ic v({node})={value:.6f}\n" for node, value in state.items())
    body = top_body(bench, code, vtune, reference, enabled, stop, lines, high)
    vectors = "v(xtop.refin) v(fb) v(xtop.outp) v(xtop.outn) v(xtop.vtune) v(xtop.up) v(xtop.dn) i(vdd)"
    control = f"save {vectors}\ntran 1p {stop:.4e} 0 1p\nwrdata {name}_wave.txt {vectors}"
    if state is None:
        control += f"\nsave all\ntran 1p 1p\nset filetype=ascii\nwrite {name}_state.raw"
    bench.simulate(name, bench.deck(f"{name} at {bench.corner}", body, control))
    table = bench.waveforms(f"{name}_wave.txt")
    result = {"time": table["time"], "refin": table["xtop.refin"], "fb": table["fb"], "up": table["xtop.up"], "dn": table["xtop.dn"],
              "tank": table["xtop.outp"] - table["xtop.outn"], "vtune": table["xtop.vtune"], "supply": -table["i(vdd)"]}
    if state is None:
        every = read_state(bench.folder / f"{name}_state.raw")
        result["state"] = {match[1]: value for node, value in every.items() if (match := STATE.match(node))}
        (bench.folder / f"{name}_state.raw").unlink()
    return result


def idle_detector(bench, code, vtune, reference, stop, names):
    """The detector's node voltages at the last time of a pre-run when it is idle and the feedback
    stands as at the start, with the level of the reference at that time."""
    vectors = " ".join(f"v({name})" for name in names)
    body = top_body(bench, code, vtune, reference, 0, stop)
    control = f"save {vectors} v(xtop.refin) v(fb)\ntran 1p {stop:.4e} 0 1p\nwrdata detector_wave.txt {vectors} v(xtop.refin) v(fb)"
    bench.simulate("detector", bench.deck(f"detector state at {bench.corner}", body, control))
    table = measure.read_waveforms(bench.folder / "detector_wave.txt")
    (bench.folder / "detector_wave.txt").unlink()
    half, low = bench.vdd / 2, 0.1 * bench.vdd
    refin = table["v(xtop.refin)"]
    quiet = (table["v(xtop.up)"] < low) & (table["v(xtop.dn)"] < low) & ((table["v(fb)"] > half) == (table["v(fb)"][0] > half))
    quiet &= (refin < low) | (refin > bench.vdd - low)

    # quiet for the last 0.3 ns before the chosen point
    time = table["time"]
    since = np.maximum.accumulate(np.where(quiet, 0.0, time))
    settled = np.nonzero(quiet & (time - since > 0.3e-9))[0]
    if len(settled) == 0:
        return None, None
    k = settled[-1]
    return {name: float(table[f"v({name})"][k]) for name in names}, bool(refin[k] > half)


def ten_cycles(bench, code, guess, slope, warm=3e-9, window=4.5e-9, offset=0.0):
    """Free-running pre-runs that set vtune for 4.8 GHz, then the twin runs with and without a phase step.

    The pre-runs hold the pump off. The twin runs keep it on from the operating point, so that the
    settling of its enable is not part of the ten cycles, and their reference edges start with the
    first feedback edge that the pre-run shows. Because the divider can come out of an operating
    point in another state when the pump is on, the twin runs start it from the pre-run's state.
    A non-zero offset repeats the twin runs with vtune that far from the pre-run's value.
    """
    stop = warm + window
    idle = [1e-9 + k * PERIOD for k in range(int((stop - 1.5e-9) / PERIOD) + 1)]
    tried = []

    def free(vtune, stop=stop):
        table = top_run(bench, f"prerun{len(tried)}", code, vtune, idle, 0, stop)
        edges = measure.edge_times(table["time"], table["tank"], 0.0)
        frequency = measure.frequency(edges[edges > warm])
        tried.append((vtune, frequency, table))
        return frequency

    # Newton steps on the fitted gain, or on the last two pre-runs where they lie far enough apart,
    # since the frequency of a short pre-run scatters by a few tenths of a megahertz
    gain = slope
    free(guess)
    for _ in range(3):
        if abs(tried[-1][1] - TARGET) < 0.2e6:
            break
        if len(tried) > 1 and abs(tried[-1][0] - tried[-2][0]) > 3e-3:
            secant = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            if 0.3 * slope < secant < 3 * slope:
                gain = secant
        free(min(max(tried[-1][0] + (TARGET - tried[-1][1]) / gain, 0.3), 1.6))
    vtune, frequency, table = min(tried, key=lambda item: abs(item[1] - TARGET))

    # Feedback edges after the pre-run are extrapolated from its last one and its frequency. A slow
    # divider may give no edge in a short pre-run, which is then repeated one reference period longer.
    half = bench.vdd / 2
    feedback = measure.edge_times(table["time"], table["fb"], half)
    if len(feedback) == 0:
        free(vtune, stop + PERIOD)
        vtune, frequency, table = tried[-1]
        feedback = measure.edge_times(table["time"], table["fb"], half)
    if len(feedback) == 0:
        raise measure.MeasureError("the pre-run gave no feedback edge")
    buffered = measure.edge_times(table["time"], table["refin"], half)
    buffer_delay = float(np.median(measure.phase_errors(idle, buffered)))
    later = feedback[-1] + np.arange(1, 16) * RATIO / frequency
    anchor = np.concatenate([feedback, later])
    anchor = anchor[anchor > warm][0]
    aligned = [anchor - buffer_delay + k * PERIOD for k in range(-int(anchor / PERIOD), 11)]
    aligned = [edge for edge in aligned if edge > max(0.8e-9, feedback[0] - buffer_delay - 0.1e-9)]
    first = len(aligned) - 11
    stop = aligned[-1] + 1e-9

    # The detector can leave the operating point with up or down set, which with the pump on would
    # pull vtune until the first edges. The twin runs start it from an idle point of the pre-run.
    state = dict(table["state"])
    detector = [node for node in state if node.startswith("xtop.xpfd.") or node in ("xtop.up", "xtop.upb", "xtop.dn", "xtop.dnb")]
    idle_values, reference_high = idle_detector(bench, code, vtune, idle, warm + window, detector)
    if idle_values is None:
        raise measure.MeasureError("the detector is never idle in the pre-run")
    state.update(idle_values)
    stepped = [edge + (100e-12 if k >= first else 0.0) for k, edge in enumerate(aligned)]

    runs = {}
    for name, edges in (("cycles", aligned), ("cycles_step", stepped)):
        runs[name] = top_run(bench, name, code, vtune, edges, 1, stop, state=state, high=reference_high)
    if offset:
        for name, edges in (("cycles_offset", aligned), ("cycles_offset_step", stepped)):
            runs[name] = top_run(bench, name, code, vtune + offset, edges, 1, stop, state=state, high=reference_high)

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
    for name in list(runs) + [f"prerun{k}" for k in range(len(tried))]:
        (bench.folder / f"{name}_wave.txt").unlink(missing_ok=True)
    result = {"vtune": vtune, "frequency": frequency, "counts": counts, "ratio": difference[9] / difference[0],
              "first": difference[0], "tenth": difference[9], "power": power, "buffer_delay": buffer_delay}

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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--oscillator", default="blocks/oscillator.spice", help="the oscillator level")
    parser.add_argument("--model", default="build/model", help="folder of the compiled Verilog-A models")
    parser.add_argument("--settle-us", type=float, default=6.0)
    parser.add_argument("--settle-long-us", type=float, default=8.0)
    parser.add_argument("--preset-offset-mv", type=float, default=0.0, help="repeat the twin runs with vtune this far off")
    parser.add_argument("--cycles-only", action="store_true", help="skip the settling run")
    options = parser.parse_args()

    bench = Bench(options.oscillator, options.model)
    osdi = bench.model / "oscillator_model.osdi"
    if not osdi.exists():
        raise SimulationError(f"{osdi} is missing; build the model first")
    log = open(bench.folder / "loop_steps.log", "w")

    def note(text):
        print(text, file=log, flush=True)

    # band search at the preset voltage
    presets = []

    def count_of(code):
        ((frequency, preset, _),) = free_running(bench, f"band{code}", code, [None])
        presets.append(preset)
        count = math.floor(frequency / RATIO * COUNT_CYCLES / REFERENCE)
        note(f"band {code}: {frequency / 1e6:.2f} MHz at {preset:.4f} V, count {count}")
        return count * REFERENCE * RATIO / COUNT_CYCLES

    # a higher band code switches bank units off, so the frequency rises with the code
    code, _ = measure.band_search(count_of, TARGET, descending=False)
    preset = float(np.mean(presets))
    figure("band_code", code)
    figure("preset_v", preset)

    # band curve and divider delay
    points = free_running(bench, "curve", code, [preset] + CURVE, stop=12e-9,
                          keep="v(clk) v(div2) v(div4) v(div8) v(fb) v(ref) v(refin)")
    f_preset, curve = points[0][0], [point[0] for point in points[1:]]
    drawn = [point[2] for point in points[1:]]
    table = bench.waveforms("curve_0.txt")
    delay = divider_delay(table, bench.vdd)
    fit, residual = fit_band(CURVE, curve, 0.9)
    fit["ileak1"], fit["ileak0"] = np.polyfit(np.asarray(CURVE) - 0.9, drawn, 1)
    fit["f_preset"] = f_preset
    np.savetxt(bench.folder / "band_curve.csv", np.column_stack([CURVE, np.asarray(curve) / 1e6, np.asarray(drawn) * 1e6]),
               delimiter=",", header="vtune_v,frequency_mhz,vtune_load_ua", comments="", fmt="%.6g")
    for vtune, frequency, load in zip(CURVE, curve, drawn):
        note(f"curve band {code}: {vtune:.2f} V {frequency / 1e6:.2f} MHz, {load * 1e6:.2f} uA from vtune")
    gain = fit["k1"]
    figure("preset_mhz", f_preset / 1e6)
    figure("kvco_mhz_per_v", gain / 1e6)
    figure("fit_residual_mhz", residual / 1e6)
    figure("divider_delay_ps", delay * 1e12)
    figure("vtune_load_ua", float(np.interp(preset, CURVE, drawn)) * 1e6)
    note(f"fit {fit}")

    # settling run
    def settling():
        buffered = measure.edge_times(table["time"], table["refin"], bench.vdd / 2)
        sources = measure.edge_times(table["time"], table["ref"], bench.vdd / 2)
        buffer_delay = float(np.median(measure.phase_errors(sources, buffered)))

        # A settling time later than 2 us before the end asks for a longer run. A loop that never
        # settles is given the run's length, which is past the specification's limit.
        stop = options.settle_us * 1e-6
        settled, held = settle(bench, fit, delay, buffer_delay, stop)
        if settled is not None and settled > stop - 2e-6:
            stop = options.settle_long_us * 1e-6
            settled, held = settle(bench, fit, delay, buffer_delay, stop)
        if settled is None:
            note("the settling run never held the phase error within 50 ps")
            settled = stop
        figure("settling_time_us", settled * 1e6)
        figure("settling_error_ps", held * 1e12)

    # ten-cycle transistor runs
    def cycles():
        try:
            guess = measure.crossing(CURVE, curve, TARGET)
        except measure.MeasureError:
            guess = preset
        offset = guess - fit["vcentre"]
        slope = fit["k1"] + offset * (2 * fit["k2"] + 3 * offset * fit["k3"])
        result = ten_cycles(bench, code, guess, slope, offset=options.preset_offset_mv * 1e-3)
        note(f"ten cycles: {result}")
        for count in result["counts"]:
            figure("cycles_count", count)
        figure("cycles_error_ratio", result["ratio"])
        figure("cycles_step_first_ps", result["first"] * 1e12)
        figure("cycles_step_tenth_ps", result["tenth"] * 1e12)
        figure("cycles_vtune_v", result["vtune"])
        figure("cycles_offset_mhz", (result["frequency"] - TARGET) / 1e6)
        figure("cycles_power_mw", result["power"] * 1e3)
        if options.preset_offset_mv:
            figure("twin_offset_shift_pct", result["shift"])
            figure("twin_ratio_nominal", result["ratio"])
            figure("twin_ratio_offset", result["offset_ratio"])

    # A run whose waveform can't be measured leaves its rows unmeasured; a failed simulation stops the bench.
    for part in (cycles,) if options.cycles_only else (settling, cycles):
        try:
            part()
        except measure.MeasureError as error:
            note(f"{part.__name__}: {error}")
            print(f"loop bench: the {part.__name__} run could not be measured: {error}", file=sys.stderr)
    for name, seconds in bench.times.items():
        note(f"time {name}: {seconds:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
