import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import long_runs  # noqa: E402
import measure  # noqa: E402

GRID = [round(0.5 + 0.1 * k, 2) for k in range(9)]


def line(f0, gain=250e6, centre=0.9):
    return np.array([f0 + gain * (v - centre) for v in GRID])


# bands that the fit did not measure

def test_a_band_with_a_reading_is_moved_onto_it():
    curves = {3: line(4.76e9), 4: line(4.82e9)}
    readings = {2: (4.70e9, 0.95), 8: (5.11e9, 0.95)}
    table, notes = long_runs.band_table(GRID, curves, readings)
    assert set(table) == set(range(16))
    assert np.interp(0.95, GRID, table[2]) == pytest.approx(4.70e9)
    # band 2 takes the shape of band 3, its nearest measured neighbour
    assert table[2][-1] - table[2][0] == pytest.approx(200e6)
    assert table[4] is not None and table[4][4] == pytest.approx(4.82e9)
    assert any(note.startswith("band 2: band 3's curve") for note in notes)


def test_a_band_without_a_reading_is_interpolated_between_readings():
    curves = {4: line(4.82e9)}
    readings = {4: (4.8325e9, 0.95), 8: (5.0725e9, 0.95)}
    table, notes = long_runs.band_table(GRID, curves, readings)
    # codes 4 and 8 are 240 MHz apart, so code 6 lies half way and code 12 as far beyond 8
    assert np.interp(0.95, GRID, table[6]) == pytest.approx(4.9525e9)
    assert np.interp(0.95, GRID, table[12]) == pytest.approx(5.3125e9)
    assert np.interp(0.95, GRID, table[0]) == pytest.approx(4.5925e9)
    assert any("interpolated from the search readings of bands 4 and 8" in note for note in notes)
    assert any("band 12" in note and "extrapolated" in note for note in notes)


def test_band_table_refuses_missing_inputs():
    with pytest.raises(measure.MeasureError):
        long_runs.band_table(GRID, {}, {4: (4.8e9, 0.95), 8: (5.1e9, 0.95)})
    with pytest.raises(measure.MeasureError):
        long_runs.band_table(GRID, {4: line(4.82e9)}, {4: (4.8e9, 0.95)})
    with pytest.raises(measure.MeasureError):
        long_runs.band_table(GRID, {4: line(4.82e9)[:-1]}, {4: (4.8e9, 0.95), 8: (5.1e9, 0.95)})
    with pytest.raises(measure.MeasureError):
        long_runs.band_table(GRID, {4: line(4.82e9)}, {2: (4.7e9, 1.6), 8: (5.1e9, 0.95)})


# the drift run's start

def test_start_band_heads_for_the_threshold_that_the_drift_crosses():
    table = {code: line(4.80e9 + (code - 4) * 60e6) for code in range(16)}
    # -1 MHz/C from 27 C puts every band 67 MHz higher at -40 C, so bands 3 and 2 lock at 0.872 and 1.112 V
    code, vtune, edge = long_runs.start_band(GRID, table, 4.8e9, (0.73, 1.2), -1e6, 27.0)
    assert (code, edge) == (2, 1.2)
    assert vtune == pytest.approx(0.9 + 53e6 / 250e6)
    # a rising coefficient drifts vtune down, so the start sits nearest vt_lo
    code, vtune, edge = long_runs.start_band(GRID, table, 4.8e9, (0.73, 1.2), 1e6, 27.0)
    assert (code, edge) == (5, 0.73)
    assert vtune == pytest.approx(0.9 + 7e6 / 250e6)


def test_start_band_refuses_no_coefficient_or_no_band():
    table = {code: line(4.80e9 + (code - 4) * 60e6) for code in range(16)}
    with pytest.raises(measure.MeasureError):
        long_runs.start_band(GRID, table, 4.8e9, (0.73, 1.2), 0.0, 27.0)
    with pytest.raises(measure.MeasureError):
        long_runs.start_band(GRID, {4: line(5.5e9)}, 4.8e9, (0.73, 1.2), -1e6, 27.0)


def test_temperature_points_go_up_and_back():
    points = long_runs.temperature_points(100e-6, 1e-3)
    assert [t for t, _ in points] == pytest.approx([0.0, 100e-6, 600e-6, 1100e-6])
    assert [c for _, c in points] == [-40.0, -40.0, 125.0, -40.0]
    with pytest.raises(measure.MeasureError):
        long_runs.temperature_points(100e-6, 0.0)


# readings of the long runs

def test_lock_time_is_the_first_rise_after_reset():
    time = np.arange(401) * 1e-6
    locked = (time > 229.5e-6).astype(float)
    assert long_runs.lock_time(time, locked) == pytest.approx(230e-6)
    assert long_runs.lock_time(time, locked, reset=10e-6) == pytest.approx(220e-6)


def test_lock_time_fails_when_never_locked_or_garbled():
    time = np.linspace(0, 400e-6, 401)
    with pytest.raises(measure.MeasureError):
        long_runs.lock_time(time, np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        long_runs.lock_time(time, np.full_like(time, np.nan))
    with pytest.raises(measure.MeasureError):
        long_runs.lock_time(time[:-1], np.zeros_like(time))


def test_steps_and_their_landing():
    time = np.linspace(0, 1e-3, 1001)
    band = np.where(time < 300e-6, 3, np.where(time < 700e-6, 4, 3)).astype(float)
    locked = (time >= 100e-6).astype(float)
    lol = np.zeros_like(time)
    steps = long_runs.band_steps(time, band, 100e-6)
    assert [(round(at * 1e6), before, after) for at, before, after in steps] == [(300, 3, 4), (700, 4, 3)]
    assert len(long_runs.landed(steps, time, locked, lol, 60e-6)) == 2
    # a loss of lock after the second step leaves one step landed
    lol[time >= 720e-6] = 1.0
    assert [after for _, _, after in long_runs.landed(steps, time, locked, lol, 60e-6)] == [4]


def test_band_steps_refuse_a_code_that_is_not_whole():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(measure.MeasureError):
        long_runs.band_steps(time, np.full(11, 3.5), 0.0)


def test_peak_errors_after_each_step_in_either_sign():
    edges = np.arange(0, 200e-6, 1 / 150e6)
    errors = np.zeros_like(edges)
    errors[(edges > 10e-6) & (edges < 12e-6)] = 30e-12
    errors[(edges > 110e-6) & (edges < 111e-6)] = -45e-12
    steps = [(10e-6, 3, 4), (110e-6, 4, 3)]
    assert long_runs.peak_errors(steps, edges, errors, 60e-6) == pytest.approx([30e-12, 45e-12])
    with pytest.raises(measure.MeasureError):
        long_runs.peak_errors([(300e-6, 3, 4)], edges, errors, 60e-6)
