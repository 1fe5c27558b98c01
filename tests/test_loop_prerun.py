import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.71
BUFFER = 110e-12
CLOCK_TO_OUTPUT = 0.27e-9
RESET = 0.54e-9


def fast_hot_pre_run():
    """Pre-run of the top level at ff_cold, 125 C and 1.71 V, on a 10 ps grid."""
    data = np.loadtxt(CASES / "loop_prerun_fast_hot.csv", delimiter=",", skiprows=1)
    table = dict(zip(("time", "refin", "fb", "up", "dn"), data.T))
    table["time"] = table["time"] * 1e-9
    return table


def detector(time, reference, feedback, dn_at_start=False):
    """up and dn of an ideal detector with the clock-to-output delay and reset of the fast, hot corner."""
    up, dn = np.zeros(len(time)), np.zeros(len(time))
    events = sorted([(edge, "up") for edge in reference] + [(edge, "dn") for edge in feedback])
    rise = {"up": None, "dn": 0.0 if dn_at_start else None}
    end = -1.0

    # an edge on a side already set, or during the reset, is lost
    for edge, side in events:
        if rise[side] is not None or edge < end:
            continue
        rise[side] = edge + CLOCK_TO_OUTPUT
        if rise["up"] is not None and rise["dn"] is not None:
            end = max(rise["up"], rise["dn"]) + RESET
            for name, output in (("up", up), ("dn", dn)):
                output[(time >= rise[name]) & (time < end)] = VDD
            rise = {"up": None, "dn": None}
    for name, output in (("up", up), ("dn", dn)):
        if rise[name] is not None:
            output[time >= rise[name]] = VDD
    return up, dn


def square(time, rises, width):
    level = np.zeros(len(time))
    for edge in rises:
        level[(time >= edge) & (time < edge + width)] = VDD
    return level


def test_fast_hot_pre_run_is_idle_only_with_the_feedback_at_its_other_level():
    table = fast_hot_pre_run()
    assert table["fb"][0] > VDD / 2
    assert loop.idle_detector(table, ["up", "dn"], VDD) == (None, None)

    # the same run read with the feedback starting low is idle until dn rises at 17.72 ns
    table["fb"] = np.concatenate([[0.0], table["fb"][1:]])
    values, high = loop.idle_detector(table, ["up", "dn"], VDD)
    assert values["dn"] < 0.1 * VDD
    assert high is True
    index = np.nonzero(table["time"] >= 17.70e-9)[0][0]
    assert values["up"] == pytest.approx(table["up"][index], abs=0.02)


def test_fast_hot_pre_run_leaves_the_detector_idle_only_while_dn_rises():
    table = fast_hot_pre_run()
    half = VDD / 2
    rises = measure.edge_times(table["time"], table["fb"], half)
    dn = measure.edge_times(table["time"], table["dn"], 0.1 * VDD)
    assert np.allclose(rises, [4.126e-9, 10.801e-9, 17.469e-9], rtol=0, atol=15e-12)
    assert 0.2e-9 < np.min(dn - rises) < 0.3e-9


def test_idle_reference_leads_each_feedback_edge_by_the_lag():
    feedback = np.array([0.6e-9 + k * loop.PERIOD for k in range(6)])
    edges = loop.idle_reference(feedback, 16e-9, BUFFER, 20e-12, 20.5e-9)
    assert len(edges) == 3
    assert np.allclose(edges, feedback[:3] - BUFFER - 20e-12, rtol=0, atol=1e-13)
    trailing = loop.idle_reference(feedback, 16e-9, BUFFER, -20e-12, 20.5e-9)
    assert len(trailing) == 3
    assert np.allclose(trailing, feedback[:3] - BUFFER + 20e-12, rtol=0, atol=1e-13)
    assert all(edge + loop.PERIOD / 2 < 20.5e-9 for edge in edges + trailing)


def test_idle_reference_drops_pulses_that_leave_the_run_or_start_too_early():
    feedback = np.array([0.15e-9 + k * loop.PERIOD for k in range(4)])
    edges = loop.idle_reference(feedback, 16e-9, BUFFER, 0.0, 16.5e-9)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(feedback[1] - BUFFER)
    longer = loop.idle_reference(feedback, 16e-9, BUFFER, 0.0, 17.0e-9)
    assert len(longer) == 2
    assert np.allclose(longer, feedback[1:3] - BUFFER, rtol=0, atol=1e-13)


def test_idle_reference_refuses_a_run_without_room_or_late_feedback():
    feedback = np.array([0.6e-9 + k * loop.PERIOD for k in range(4)])
    with pytest.raises(measure.MeasureError):
        loop.idle_reference(feedback, 16e-9, BUFFER, 0.0, 3.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.idle_reference(feedback[:2], 16e-9, BUFFER, 0.0, 20.5e-9)
    with pytest.raises(measure.MeasureError):
        loop.idle_reference(np.array([]), 16e-9, BUFFER, 0.0, 20.5e-9)


def test_repeat_with_the_reference_leading_finds_the_fast_hot_detector_idle():
    table = fast_hot_pre_run()
    time = table["time"]
    falls = measure.edge_times(time, -table["fb"], -VDD / 2)
    rises = measure.edge_times(time, table["fb"], VDD / 2)
    later = rises[-1] + np.arange(1, 4) * loop.PERIOD
    edges = loop.idle_reference(np.concatenate([rises, later]), 16e-9, BUFFER, 10e-12, time[-1])

    # the fixed pre-run reference, 3.65 ns behind the feedback, with the same ideal detector
    fixed = measure.edge_times(time, table["refin"], VDD / 2)
    lagging = dict(table, refin=square(time, fixed, loop.PERIOD / 2))
    lagging["up"], lagging["dn"] = detector(time, fixed, rises, dn_at_start=True)
    assert loop.idle_detector(lagging, ["up"], VDD) == (None, None)

    refin = square(time, np.asarray(edges) + BUFFER, loop.PERIOD / 2)
    up, dn = detector(time, np.asarray(edges) + BUFFER, rises, dn_at_start=True)
    repeat = dict(table, refin=refin, up=up, dn=dn, moment=time.copy())
    values, high = loop.idle_detector(repeat, ["moment", "up", "dn"], VDD)
    assert values["up"] == 0.0 and values["dn"] == 0.0
    index = np.searchsorted(time, values["moment"])
    assert repeat["fb"][index] > VDD / 2
    assert edges[-1] + BUFFER + CLOCK_TO_OUTPUT + RESET < values["moment"] < falls[falls > edges[-1]][0]
    assert high == (refin[index] > VDD / 2)


def test_idle_detector_needs_every_input():
    table = fast_hot_pre_run()
    del table["refin"]
    with pytest.raises(KeyError):
        loop.idle_detector(table, ["up"], VDD)
    table = fast_hot_pre_run()
    table["up"] = np.full(len(table["time"]), np.nan)
    assert loop.idle_detector(table, ["up"], VDD) == (None, None)


# settled pre-run frequency

def tank_edges(frequency_at, begin=0.0, end=40e-9):
    """Rising crossings of a tank whose frequency follows frequency_at(time)."""
    edges, time = [], begin
    while time < end:
        edges.append(time)
        time += 1 / frequency_at(time)
    return np.array(edges)


def test_settled_frequency_reads_a_steady_tank():
    edges = tank_edges(lambda time: 4.8e9)
    assert measure.settled_frequency(edges, 28e-9, 32.5e-9, loop.PRERUN_SETTLED) == pytest.approx(4.8e9, rel=1e-4)
    assert measure.settled_frequency(edges, 28e-9, 32.5e-9, loop.PRERUN_SETTLED) != pytest.approx(2.4e9, rel=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_frequency_refuses_a_tank_that_still_moves_either_way(sign):
    # 60 MHz across the window, as the swing's recovery at ss and -40 C
    edges = tank_edges(lambda time: 4.8e9 + sign * (time - 16e-9) * 60e6 / 4.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(edges, 16e-9, 20.5e-9, loop.PRERUN_SETTLED)


def test_settled_frequency_passes_a_drift_below_the_limit():
    edges = tank_edges(lambda time: 4.8e9 + (time - 28e-9) * 2e6 / 4.5e-9)
    assert measure.settled_frequency(edges, 28e-9, 32.5e-9, loop.PRERUN_SETTLED) == pytest.approx(4.801e9, rel=2e-4)


def test_settled_frequency_refuses_a_span_without_edges():
    edges = tank_edges(lambda time: 4.8e9, end=20e-9)
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(edges, 28e-9, 32.5e-9, loop.PRERUN_SETTLED)


# search for the pre-runs' vtune

def test_next_prerun_steps_towards_the_target():
    # 3 MHz low on 300 MHz/V from a mean of 0.9 V: 10 mV up
    following, gain = loop.next_prerun([(0.90, 4797e6, 0.90)], 300e6, 300e6)
    assert following == pytest.approx(0.91, abs=1e-9)
    assert gain == 300e6
    # and down when the tank runs high
    following, _ = loop.next_prerun([(0.90, 4803e6, 0.90)], 300e6, 300e6)
    assert following == pytest.approx(0.89, abs=1e-9)


def test_next_prerun_ends_within_the_tolerance_after_the_first():
    assert loop.next_prerun([(0.9, 4800.1e6, 0.9), (0.9, 4800.1e6, 0.9)], 300e6, 300e6)[0] is None
    # the first pre-run only shows the dip, so the search always steps once
    assert loop.next_prerun([(0.9, 4800.1e6, 0.9)], 300e6, 300e6)[0] is not None


def test_next_prerun_ends_where_it_would_repeat_the_last():
    # ff_cold: 0.29 MHz high with the window mean 0.9 mV above the start
    tried = [(1.0376, 4801e6, 1.0380), (1.0377, 4800.29e6, 1.0386)]
    assert loop.next_prerun(tried, 312e6, 312e6)[0] is None
    # with the mean 1.3 mV above the start the step is 0.37 mV and is made
    tried[-1] = (1.0377, 4800.29e6, 1.0390)
    following, _ = loop.next_prerun(tried, 312e6, 312e6)
    assert following == pytest.approx(1.0390 - 0.29e6 / 312e6, abs=1e-9)


def test_next_prerun_takes_the_secant_of_pre_runs_far_enough_apart():
    tried = [(0.90, 4790e6, 0.90), (0.90, 4797e6, 0.90), (0.91, 4799e6, 0.91)]
    following, gain = loop.next_prerun(tried, 300e6, 300e6)
    assert gain == pytest.approx(200e6)
    assert following == pytest.approx(0.915, abs=1e-9)
    # a secant far from the fitted gain is not taken
    tried[-1] = (0.91, 4797.5e6, 0.91)
    assert loop.next_prerun(tried, 300e6, 300e6)[1] == 300e6


def test_next_prerun_stays_inside_its_range():
    assert loop.next_prerun([(1.5, 4000e6, 1.5)], 300e6, 300e6)[0] == 1.6
    assert loop.next_prerun([(0.4, 5600e6, 0.4)], 300e6, 300e6)[0] == 0.3


@pytest.mark.parametrize("tried, gain", [([], 300e6), ([(0.9, float("nan"), 0.9)], 300e6),
                                         ([(0.9, 4797e6, 0.9)], 0.0), ([(0.9, 4797e6, float("inf"))], 300e6)])
def test_next_prerun_refuses_unusable_input(tried, gain):
    with pytest.raises(measure.MeasureError):
        loop.next_prerun(tried, gain, 300e6)


# first pre-run beside the fit

NETWORK = {"r": 12.7e3, "c1": 37e-12, "c2": 0.58e-12, "load": 0.4e-12}


class Stop(Exception):
    pass


def test_first_prerun_is_the_pre_run_that_ten_cycles_makes(monkeypatch):
    calls = []

    def record(*args, **kwargs):
        calls.append((args, kwargs))
        raise Stop

    monkeypatch.setattr(loop, "top_run", record)
    with pytest.raises(Stop):
        loop.first_prerun("bench", "runner", 4, 0.9, warm=28e-9)
    with pytest.raises(Stop):
        loop.ten_cycles("bench", "runner", 4, 0.9, 300e6, NETWORK, warm=28e-9)
    assert calls[0] == calls[1]
    assert calls[0][0][2] == "prerun0"
    assert calls[0][0][4]["xtop.vtune"] == 0.9


def test_ten_cycles_starts_from_a_given_first_pre_run(monkeypatch):
    names = []

    def record(bench, runner, name, *args, **kwargs):
        names.append(name)
        raise Stop

    time = np.arange(0.0, 32.5e-9 + 1e-12, 2e-12)
    first = {"time": time, "tank": np.sin(2 * np.pi * 4.79e9 * time), "vtune": np.full(time.size, 0.9),
             "zero": np.full(time.size, 0.9), "state": {}}
    monkeypatch.setattr(loop, "top_run", record)
    with pytest.raises(Stop):
        loop.ten_cycles("bench", "runner", 4, 0.9, 300e6, NETWORK, warm=28e-9, first=first)
    assert names == ["prerun1"]


def test_ten_cycles_refuses_a_first_pre_run_of_another_length(monkeypatch):
    monkeypatch.setattr(loop, "top_run", lambda *args, **kwargs: pytest.fail("no run expected"))
    time = np.arange(0.0, 20e-9, 2e-12)
    first = {"time": time, "tank": np.sin(2 * np.pi * 4.79e9 * time), "vtune": np.full(time.size, 0.9),
             "zero": np.full(time.size, 0.9), "state": {}}
    with pytest.raises(measure.MeasureError):
        loop.ten_cycles("bench", "runner", 4, 0.9, 300e6, NETWORK, warm=28e-9, first=first)


# twins nudged past a solver stop

def test_nudged_runs_once_more_later_after_too_small_a_step():
    calls = []

    def run(nudge):
        calls.append(nudge)
        if nudge == 0.0:
            raise decks.SimulationError("cycles: ngspice 1: doAnalyses: TRAN:  Timestep too small; time = 2.24909e-08")
        return {"nudge": nudge}

    assert loop.nudged(run) == {"nudge": loop.NUDGE}
    assert calls == [0.0, loop.NUDGE]
    assert 1e-15 <= loop.NUDGE <= 1e-12


def test_nudged_passes_other_failures_and_a_second_stop():
    def other(nudge):
        raise decks.SimulationError("cycles: ngspice 1: Error: no such vector")

    def always(nudge):
        raise decks.SimulationError("cycles: ngspice 1: Timestep too small")

    with pytest.raises(decks.SimulationError, match="no such vector"):
        loop.nudged(other)
    with pytest.raises(decks.SimulationError, match="Timestep too small"):
        loop.nudged(always)


def test_nudged_runs_once_when_nothing_fails():
    calls = []
    assert loop.nudged(lambda nudge: calls.append(nudge) or nudge) == 0.0
    assert calls == [0.0]


def test_reference_edges_stretch_about_their_times():
    bench = decks.Bench.__new__(decks.Bench)
    bench.vdd = 1.8
    plain = bench.reference([5e-9], 12e-9)
    longer = bench.reference([5e-9], 12e-9, edge=decks.EDGE + loop.NUDGE)

    def corners(text):
        values = [float(x) for x in text.split("pwl(")[1].split(")")[0].split()]
        return values[0::2]

    moved = [b - a for a, b in zip(corners(plain), corners(longer))]
    half = loop.NUDGE / 2
    assert moved == pytest.approx([0.0, -half, half, -half, half, 0.0], abs=1e-18)
