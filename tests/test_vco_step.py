import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402

LOW, HIGH = 0.7, 1.8


def lines_with(moving, glitch=None, glitch_v=0.0):
    """Fifteen lines, one ramping from LOW to HIGH over 10 us from 2 us, and one that may bump by glitch_v."""
    time = np.linspace(0, 30e-6, 1501)
    lines = np.array([np.full_like(time, HIGH if unit < 7 else LOW) for unit in range(15)])
    lines[moving] = LOW + np.clip((time - 2e-6) / 10e-6, 0, 1) * (HIGH - LOW)
    if glitch is not None:
        lines[glitch] = lines[glitch] + glitch_v * np.exp(-((time - 3e-6) / 0.5e-6) ** 2)
    return time, lines


# lines that move

def test_one_line_moves():
    time, lines = lines_with(7)
    assert vco.lines_moved(time, lines, 2e-6, 30e-6, HIGH - LOW) == 1


def test_a_glitch_over_a_tenth_counts_and_one_under_does_not():
    time, lines = lines_with(7, glitch=8, glitch_v=0.2)
    assert vco.lines_moved(time, lines, 2e-6, 30e-6, HIGH - LOW) == 2
    time, lines = lines_with(7, glitch=8, glitch_v=-0.2)
    assert vco.lines_moved(time, lines, 2e-6, 30e-6, HIGH - LOW) == 2
    time, lines = lines_with(7, glitch=8, glitch_v=0.05)
    assert vco.lines_moved(time, lines, 2e-6, 30e-6, HIGH - LOW) == 1


def test_lines_moved_rejects_garbled_input():
    time, lines = lines_with(7)
    with pytest.raises(vco.MeasureError):
        vco.lines_moved(time[:-1], lines, 2e-6, 30e-6, HIGH - LOW)
    with pytest.raises(vco.MeasureError):
        vco.lines_moved(time, lines, 2e-6, 30e-6, 0)
    lines[3, 20] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.lines_moved(time, lines, 2e-6, 30e-6, HIGH - LOW)


# snapshots

def test_snapshots_follow_the_moving_line():
    time, lines = lines_with(7)
    moments = vco.snapshot_times(time, lines, 2e-6, 30e-6, (0.2, 0.5, 0.8))
    assert moments == pytest.approx([4e-6, 7e-6, 10e-6], rel=1e-3)


def test_snapshots_of_a_falling_line():
    time, lines = lines_with(7)
    lines[7] = lines[7][::-1]
    moments = vco.snapshot_times(time, lines, 0, 30e-6, (0.5,))
    assert moments == pytest.approx([23e-6], rel=1e-3)


def test_snapshots_need_a_moving_line():
    time = np.linspace(0, 30e-6, 101)
    with pytest.raises(vco.MeasureError):
        vco.snapshot_times(time, np.ones((15, 101)), 2e-6, 30e-6)


# excursion

def test_excursion_of_a_clean_and_an_overshooting_step():
    assert vco.step_excursion([4800, 4820, 4850, 4870]) == pytest.approx((70, 1.0))
    assert vco.step_excursion([4870, 4850, 4820, 4800]) == pytest.approx((70, 1.0))
    # a carry that passes through seven extra units on the way
    assert vco.step_excursion([4800, 5200, 4900, 4870]) == pytest.approx((400, 400 / 70))
    assert vco.step_excursion([4870, 4470, 4770, 4800]) == pytest.approx((400, 400 / 70))


def test_excursion_needs_a_step():
    with pytest.raises(vco.MeasureError):
        vco.step_excursion([4800, 4810, 4800])
    with pytest.raises(vco.MeasureError):
        vco.step_excursion([4800, 4870])
    with pytest.raises(vco.MeasureError):
        vco.step_excursion([4800, np.nan, 4870])


def test_snapshot_plan_shares_the_turning_point():
    up = [["a"], ["b"], ["c"]]
    down = [["c"], ["d"], ["a"]]
    assert vco.snapshot_plan([up, down]) == [["a"], ["b"], ["c"], ["d"], ["a"]]


# lock point's move for one step

def band(centre, gain=250.0):
    vtune = np.linspace(0.5, 1.3, 9)
    return vtune, centre + gain * (vtune - 0.9)


def test_moves_from_each_threshold():
    # steps of 60 and 80 MHz at 250 MHz/V move the operating point by 0.24 and 0.32 V
    curves = [band(4740), band(4800), band(4880)]
    found = {(band_, other): move for band_, other, move in vco.tracker_moves(curves, 4800, 0.7, 1.2)}
    assert sorted(found) == [(0, 1), (1, 0), (1, 2)]
    assert found[(1, 0)] == pytest.approx(0.24)
    assert found[(1, 2)] == pytest.approx(0.32)
    reversed_moves = vco.tracker_moves([band(4880), band(4800), band(4740)], 4800, 0.7, 1.2)
    assert max(move for _, _, move in reversed_moves) == pytest.approx(0.32)


def test_moves_follow_the_curve_at_the_threshold():
    # the band above is flat below 0.8 V, which a step from the high threshold never reaches
    vtune = np.linspace(0.5, 1.3, 9)
    flat = (vtune, 4830 + np.where(vtune < 0.8, 20 * (vtune - 0.8), 250 * (vtune - 0.8)))
    curves = [band(4800), flat]
    found = {(band_, other): move for band_, other, move in vco.tracker_moves(curves, 4800, 0.7, 1.2)}
    # band 0 at 1.2 V runs at 4875 MHz, which the band above reaches at 0.98 V
    assert found[(0, 1)] == pytest.approx(0.22)


def test_a_neighbour_that_misses_the_frequency_fails():
    curves = [band(4800), band(5200)]
    with pytest.raises(vco.MeasureError):
        vco.tracker_moves(curves, 4800, 0.7, 1.2)


def test_moves_need_a_band_in_the_window():
    with pytest.raises(vco.MeasureError):
        vco.tracker_moves([band(4500), band(4600)], 4800, 0.7, 1.2)
