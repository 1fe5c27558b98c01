import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402


def test_filter_start_puts_the_taps_between_the_ends():
    values = loop.filter_start(1.0, 0.96)
    assert values["xtop.vtune"] == 1.0
    assert values["xtop.xfilter.zero"] == pytest.approx(0.96)
    assert values["xtop.xfilter.r2"] == pytest.approx(0.98)


def test_start_dip_traces_the_gap_back_to_zero():
    time = np.arange(0, 7.5e-9, 1e-12)
    zero = np.full(len(time), 0.95)
    table = {"time": time, "zero": zero, "vtune": zero - 9e-3 * np.exp(-time / 15e-9)}
    assert loop.start_dip(table, 3e-9, 15e-9) == pytest.approx(9e-3, rel=0.01)
    table["vtune"] = zero + 9e-3 * np.exp(-time / 15e-9)
    assert loop.start_dip(table, 3e-9, 15e-9) == pytest.approx(-9e-3, rel=0.01)


def test_fine_grid_and_largest_step():
    grid = loop.fine_grid([1e-9, 2e-9, 10e-9], 1.5e-9, 5e-9)
    times = [float(word) for line in grid.split("\n") if line.startswith("+ ") and len(line) > 3
             for word in line[2:].split()[0::2]]
    assert times[0] == pytest.approx(2e-9 + loop.FINE_SPAN[0])
    assert times[-1] == pytest.approx(2e-9 + loop.FINE_SPAN[1])
    assert np.diff(times).max() == pytest.approx(loop.FINE_STEP)
    steps = np.concatenate([np.arange(0, 1.6e-9, 50e-12), np.arange(1.6e-9, 3.5e-9, 5e-12), [3.6e-9]])
    assert loop.largest_step(steps, [2e-9]) == pytest.approx(5e-12)
    assert loop.largest_step(steps, [2e-9, 0.5e-9]) == pytest.approx(50e-12)
    with pytest.raises(measure.MeasureError):
        loop.largest_step(steps, [])


def test_idle_detector_takes_the_last_quiet_moment():
    time = np.arange(0, 10e-9, 10e-12)
    low = np.zeros(len(time))
    table = {"time": time, "refin": np.where((time > 2e-9) & (time < 5e-9), 1.8, 0.0), "fb": low.copy(),
             "up": np.where((time > 2e-9) & (time < 2.5e-9), 1.8, 0.0), "dn": low.copy(),
             "xtop.xpfd.node": time * 1e8}
    table["dn"][time > 9.9e-9] = 1.8
    values, high = loop.idle_detector(table, ["xtop.xpfd.node", "up"], 1.8)
    assert values["xtop.xpfd.node"] == pytest.approx(0.989, abs=0.002)
    assert high is False
    table["up"][:] = 1.8
    assert loop.idle_detector(table, ["xtop.xpfd.node"], 1.8) == (None, None)


def test_reference_plan_follows_the_pre_run_until_the_judged_cycles():
    # a feedback period 200 ps long before warm, as while the swing settles
    feedback = np.array([3e-9 + k * (loop.PERIOD + 200e-12) for k in range(5)])
    aligned, first = loop.reference_plan(feedback, 16e-9, 90e-12, 10e-12)
    anchor = feedback[feedback > 16e-9][0]
    early = feedback[feedback < anchor]
    assert first == len(early)
    assert len(aligned) == first + 11
    assert np.allclose(aligned[:first], early - 100e-12)
    assert aligned[first] == pytest.approx(anchor - 100e-12)
    assert np.allclose(np.diff(aligned[first:]), loop.PERIOD)


def test_reference_plan_keeps_the_sign_of_the_lag_and_drops_edges_at_the_start():
    feedback = np.array([0.85e-9, 0.85e-9 + loop.PERIOD, 0.85e-9 + 2 * loop.PERIOD, 0.85e-9 + 3 * loop.PERIOD])
    leading, _ = loop.reference_plan(feedback, 16e-9, 0.0, 20e-12)
    trailing, _ = loop.reference_plan(feedback, 16e-9, 0.0, -20e-12)
    assert leading[0] == pytest.approx(feedback[0] - 20e-12)
    assert trailing[0] == pytest.approx(feedback[0] + 20e-12)
    dropped, first = loop.reference_plan(feedback, 16e-9, 90e-12, 0.0)
    assert first == 2
    assert dropped[0] == pytest.approx(feedback[1] - 90e-12)


def test_reference_plan_refuses_a_pre_run_without_a_late_feedback_edge():
    with pytest.raises(measure.MeasureError):
        loop.reference_plan(np.array([3e-9, 9.7e-9]), 16e-9, 90e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        loop.reference_plan(np.array([]), 16e-9, 90e-12, 0.0)
