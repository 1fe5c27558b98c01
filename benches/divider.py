# Divider chain and output buffer bench
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, edge_times, read_waveforms, worst  # noqa: E402

NOMINAL_GHZ = 4.8
RATIO = 32

# One test frequency for every corner, 11% above the highest band that the oscillator has
# shown anywhere (5.93 GHz at ff_cold). It is fixed here rather than read from that
# bench, so the oscillator can move without this bench following it.
TEST_GHZ = 6.6

# Tank seen from the buffers: centre tap at vdd, 0.4 V peak a side (the least that the
# oscillator bench shows near 4.8 GHz), and half the differential parallel resistance
# of a Q = 10, 2 nH tank at 4.8 GHz
TANK_PEAK_V = 0.4
TANK_SOURCE_OHM = 300

SETTLE_NS = 8.0
# The first 20 input cycles are start-up. 60 cycles in place of 40 found the same highest
# frequency at tt and one bisection step (21 MHz) lower at ss_hot.
TOGGLE_CYCLES = 40
TOGGLE_START = 20
OUTPUT_PERIODS = 4

# first-stage search
SEARCH_HIGH_GHZ = 12.0
SEARCH_STEPS = 8

SENSES = {"bufp": "inp", "bufn": "inn", "cmlp": "inp", "cmln": "inn"}
CHAIN = ["vin", "clk", "q1", "q2", "q3", "fb"]
BLOCKS = {"vco_buf": "vdd_buf", "cml_out": "vdd_cml", "tspc1": "vdd_div1", "tspc2": "vdd_div2",
          "tspc3": "vdd_div3", "div4": "vdd_div4"}

# The bias block runs from its own supply, so that its current stays out of the blocks'
# power figures. Outputs that no block here uses go into mirror inputs like their users'.
BIAS = "\n".join(["Xbias vdd_bias 0 ib_tail ibias_buf ibias_cml ib_pump ib_mon ib_bank bias"]
                 + [f"XUser_{name} ib_{name} ib_{name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
                    for name in ("tail", "pump", "mon", "bank")])


def tank_source(vdd, ghz):
    """The tank seen from the buffer inputs inp and inn, centred on vdd."""
    return (f"Vtankp tankp 0 sin({vdd} {TANK_PEAK_V} {ghz}g)\n"
            f"Vtankn tankn 0 sin({vdd} {-TANK_PEAK_V} {ghz}g)\n"
            f"Rtankp tankp inp {TANK_SOURCE_OHM}\n"
            f"Rtankn tankn inn {TANK_SOURCE_OHM}")


def control(step_ps, stop_ns, waves, probes):
    """A transient run on one thread that writes the probes to waves.

    Device bypass skips the bias block and the idle loads between edges. Against full evaluation it
    moved every delay by under 0.2 ps, every power by under 0.2 % and the first stage's highest
    dividing frequency by 0.6 % (tt, build/work/div_d2_tt).
    """
    return f"""\
.option bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran {step_ps}p {stop_ns}n 0 {step_ps}p
wrdata {waves} {probes}
.endc
.end"""


def deck(header, netlist, vdd, ghz, stop_ns, step_ps, waves):
    supplies = "\n".join(f"V{node} {node} 0 {vdd}" for node in BLOCKS.values())
    probes = " ".join(["v(inp)", "v(inn)", "v(clk)", "v(q1)", "v(q2)", "v(q3)", "v(fb)", "v(adcp)", "v(adcn)"]
                      + [f"i(v{node})" for node in BLOCKS.values()] + [f"i(vsense_{side})" for side in SENSES])
    return f"""* divider chain at {ghz:.4f} GHz
.include {header}
.include {netlist}

* block supplies
{supplies}
Vload vdd_load 0 {vdd}

* bias block
Vbias vdd_bias 0 {vdd}
{BIAS}

* tank stand-in
{tank_source(vdd, ghz)}

* input current of each buffer
Vsense_bufp inp bufp 0
Vsense_bufn inn bufn 0
Vsense_cmlp inp cmlp 0
Vsense_cmln inn cmln 0

* chain under test
Xbuf bufp bufn clk ibias_buf vdd_buf 0 vco_buf
Xdiv1 clk q1 qb1 vdd_div1 0 tspc_div2
Xdiv2 q1 q2 qb2 vdd_div2 0 tspc_div2
Xdiv3 q2 q3 qb3 vdd_div3 0 tspc_div2
Xdiv4 q3 fb vdd_div4 0 div4
Xcml cmlp cmln adcp adcn ibias_cml vdd_cml 0 cml_out

* detector and logic inputs on fb, two NAND inputs and a flop clock, kit sizes
XLoadN1 0 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.17 as=0.17 pd=1.82 ps=1.82
XLoadP1 vdd_load fb vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
XLoadN2 0 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.17 as=0.17 pd=1.82 ps=1.82
XLoadP2 vdd_load fb vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.26 as=0.26 pd=2.52 ps=2.52
XLoadN3 0 fb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.11 as=0.11 pd=1.36 ps=1.36
XLoadP3 vdd_load fb vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 ad=0.17 as=0.17 pd=1.8 ps=1.8
Cw_fb fb 0 10f

* ADC clock input
Cadcp adcp 0 100f
Cadcn adcn 0 100f

{control(step_ps, stop_ns, waves, probes)}
"""


def first_stage_deck(header, netlist, vdd, ghz, stop_ns, step_ps, waves):
    return f"""* first divider stage at {ghz:.4f} GHz
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
{BIAS}
{tank_source(vdd, ghz)}
Xbuf inp inn clk ibias_buf vdd 0 vco_buf
Xdiv1 clk q1 qb1 vdd 0 tspc_div2
Xdiv2 q1 q2 qb2 vdd 0 tspc_div2

{control(step_ps, stop_ns, waves, "v(inp) v(inn) v(clk) v(q1)")}
"""


def causal_delays(chain, outputs):
    """Delay from the input edge that starts each output edge, walking back one stage at a time.

    chain holds the rising edge times of each stage from the input to the output. Each stage's
    edge is taken as caused by the latest edge of the stage before it, which holds while every
    stage is faster than the period at its input.
    """
    if len(chain) < 2:
        raise MeasureError("a chain needs an input and an output")
    chain = [np.asarray(edges, dtype=float) for edges in chain]
    delays = []
    for end in outputs:
        time = end
        for edges in reversed(chain[:-1]):
            index = np.searchsorted(edges, time) - 1
            if index < 0:
                raise MeasureError(f"no earlier edge for the output edge at {end:g} s")
            time = edges[index]
        delays.append(end - time)
    if not delays:
        raise MeasureError("no output edge to measure")
    return np.array(delays)


def cycle_swing(time, value, edges):
    """Peak-to-peak of value in each interval between successive edges."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(edges) < 2:
        raise MeasureError("a swing needs two edges or more")
    swings = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        if inside.sum() < 4:
            raise MeasureError("a cycle holds fewer than four samples")
        swings.append(value[inside].max() - value[inside].min())
    return np.array(swings)


def fundamental(time, value, hertz, begin, cycles):
    """Complex amplitude of value at hertz over a whole number of cycles from begin."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    end = begin + cycles / hertz
    if cycles < 1 or time[0] > begin or time[-1] < end:
        raise MeasureError("the waveform does not cover the cycles asked for")
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 8 * cycles:
        raise MeasureError("too few samples a cycle for a fundamental")
    grid = np.linspace(begin, end, 64 * cycles, endpoint=False)
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * hertz * grid))


def input_capacitance_ff(time, voltage, current, hertz, begin, cycles):
    """Large-signal capacitance at the fundamental, from the current into a node and its voltage."""
    admittance = fundamental(time, current, hertz, begin, cycles) / fundamental(time, voltage, hertz, begin, cycles)
    return admittance.imag / (2 * np.pi * hertz) * 1e15


def mean_power_mw(time, current, vdd, begin, end):
    """Supply power averaged from begin to end. ngspice's source current is negative when it delivers."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2 or end <= begin:
        raise MeasureError("the power window holds fewer than two samples")
    charge = np.trapezoid(current[inside], time[inside])
    return -vdd * charge / (time[inside][-1] - time[inside][0]) * 1e3


def run(folder, header, netlist, vdd, ghz, name, first_stage=False):
    if first_stage:
        stop_ns, build = TOGGLE_CYCLES / ghz, first_stage_deck
    else:
        stop_ns, build = SETTLE_NS + (OUTPUT_PERIODS + 0.5) * RATIO / ghz, deck
    step_ps = 1000 / ghz / 50
    waves = folder / f"{name}.txt"
    (folder / f"{name}.sp").write_text(build(header, netlist, vdd, ghz, round(stop_ns, 3), round(step_ps, 3), waves.name))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted", text):
        raise MeasureError(f"ngspice failed in {name}, see {name}.log")
    data = read_waveforms(waves)
    data["vin"] = data["v(inp)"] - data["v(inn)"]
    return data


def chain_edges(data, vdd, needed=3):
    time = data["time"]
    edges = {"vin": edge_times(time, data["vin"], 0.0)}
    for stage in CHAIN[1:]:
        edges[stage] = edge_times(time, data[f"v({stage})"], vdd / 2)
    settled = edges["fb"][(edges["fb"] > SETTLE_NS * 1e-9) & (edges["fb"] < edges["vin"][-1])]
    if len(settled) < needed:
        raise MeasureError(f"only {len(settled)} settled output edges")
    return edges, settled


def interval_ratios(inputs, outputs):
    """Each output period in input periods, the input period averaged over the outputs' span.

    Periods rather than counts of edges, because a count jumps by one wherever an output edge
    lands on an input edge, as it does when a stage's delay is a whole input period.
    """
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if len(outputs) < 2:
        raise MeasureError("a ratio needs two output edges or more")
    if len(inputs) < 2 or inputs[0] > outputs[0] or inputs[-1] < outputs[-1]:
        raise MeasureError("the input edges must span the output edges")
    inside = inputs[(inputs >= outputs[0]) & (inputs <= outputs[-1])]
    if len(inside) < 2:
        raise MeasureError("too few input edges inside the output span")
    period = (inside[-1] - inside[0]) / (len(inside) - 1)
    return np.diff(outputs) / period


def first_stage_divides(data, vdd):
    """Whether every period of the first stage after its start-up is two input periods."""
    time = data["time"]
    inputs = edge_times(time, data["vin"], 0.0)
    outputs = edge_times(time, data["v(q1)"], vdd / 2)
    if len(inputs) <= TOGGLE_START:
        raise MeasureError("the first-stage run holds too few input edges")
    outputs = outputs[(outputs > inputs[TOGGLE_START]) & (outputs < inputs[-1])]
    if len(outputs) < 4:
        return False
    return bool(np.all(np.abs(interval_ratios(inputs, outputs) - 2) < 0.25))


def highest_dividing_ghz(divides, low_ghz, high_ghz, steps):
    """Bisection for the highest frequency that still divides, or None if low_ghz fails.

    It returns high_ghz when that divides too, and otherwise a frequency that divides and lies
    within (high_ghz - low_ghz) / 2**steps of the first failure.
    """
    if not low_ghz < high_ghz:
        raise MeasureError("the search needs a low frequency under the high one")
    if not divides(low_ghz):
        return None
    if divides(high_ghz):
        return high_ghz
    for _ in range(steps):
        middle = (low_ghz + high_ghz) / 2
        if divides(middle):
            low_ghz = middle
        else:
            high_ghz = middle
    return low_ghz


def ratio_figure(ratios, target=RATIO):
    """The ratio farthest from the intended one."""
    ratios = np.asarray(ratios, dtype=float)
    value, index = worst(np.abs(ratios - target))
    return float(ratios[index])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    data = run(folder, header, netlist, vdd, NOMINAL_GHZ, "nominal")
    edges, settled = chain_edges(data, vdd, needed=0)

    # A chain that does not divide at 4.80 GHz fails its ratio row with 0. Its delay, swing, load and
    # power need the output's edges, so they are not printed and their rows fail unmeasured.
    nominal = len(settled) >= 3
    ratio = 0.0
    if not nominal:
        print(f"divider bench: only {len(settled)} settled output edges at {NOMINAL_GHZ} GHz", file=sys.stderr)
    else:
        ratio = ratio_figure(interval_ratios(edges["vin"], settled))
        delays = causal_delays([edges[stage] for stage in CHAIN], settled)
        stages = {}
        for before, stage in zip(CHAIN[:-1], CHAIN[1:]):
            inside = edges[stage][(edges[stage] >= settled[0]) & (edges[stage] <= settled[-1])]
            stages[stage] = causal_delays([edges[before], edges[stage]], inside)

        time = data["time"]
        window = edges["vin"][(edges["vin"] >= settled[0]) & (edges["vin"] <= settled[-1])]
        swing = worst(cycle_swing(time, data["v(adcp)"] - data["v(adcn)"], window), largest=False)[0]
        cycles = len(window) - 1
        loads = {side: input_capacitance_ff(time, data[f"v({node})"], data[f"i(vsense_{side})"], NOMINAL_GHZ * 1e9, window[0], cycles)
                 for side, node in SENSES.items()}
        power = {block: mean_power_mw(time, data[f"i(v{node})"], vdd, settled[0], settled[-1]) for block, node in BLOCKS.items()}

    # A chain that fails at the test frequency may give too few output edges for a ratio.
    # It is then given a ratio of 0, which fails its row, rather than stopping the bench.
    top = run(folder, header, netlist, vdd, TEST_GHZ, "top")
    top_edges, top_settled = chain_edges(top, vdd, needed=0)
    top_ratio = top_first = 0.0
    if len(top_settled) >= 2:
        top_ratio = ratio_figure(interval_ratios(top_edges["vin"], top_settled))
        first = top_edges["q1"][(top_edges["q1"] >= top_settled[0]) & (top_edges["q1"] <= top_settled[-1])]
        if len(first) >= 2:
            top_first = ratio_figure(interval_ratios(top_edges["vin"], first), 2)

    def divides(ghz):
        return first_stage_divides(run(folder, header, netlist, vdd, ghz, f"toggle_{ghz:.3f}", first_stage=True), vdd)

    # A first stage that fails at the test frequency is given 0, which the crossings record shows.
    highest = highest_dividing_ghz(divides, TEST_GHZ, SEARCH_HIGH_GHZ, SEARCH_STEPS)

    print(f"ratio = {ratio:.1f}")
    print(f"top_ratio = {top_ratio:.1f}")
    print(f"top_first_ratio = {top_first:.2f}")
    print(f"test_mhz = {TEST_GHZ * 1e3:.0f}")
    print(f"first_stage_max_mhz = {(highest or 0) * 1e3:.0f}")
    if nominal:
        print(f"delay_ps = {delays.mean() * 1e12:.2f}")
        print(f"delay_spread_ps = {np.ptp(delays) * 1e12:.3f}")
        for stage, values in stages.items():
            print(f"delay_{stage}_ps = {values.mean() * 1e12:.2f}")
        print(f"cml_swing_v = {swing:.4f}")
        print(f"buf_input_ff = {max(loads['bufp'], loads['bufn']):.2f}")
        print(f"cml_input_ff = {max(loads['cmlp'], loads['cmln']):.2f}")
        for block, value in power.items():
            print(f"power_{block}_mw = {value:.4f}")
        print(f"power_dividers_mw = {sum(power[block] for block in ('tspc1', 'tspc2', 'tspc3', 'div4')):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"divider bench: {error}", file=sys.stderr)
        sys.exit(1)
