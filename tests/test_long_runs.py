import math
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
    # a tank whose capacitance falls by one unit a code, so 1 / f^2 falls by equal steps
    def tank(code):
        return 1 / math.sqrt(4.0e-20 - 0.12e-20 * code)

    curves = {4: line(4.82e9)}
    readings = {4: (tank(4), 0.95), 8: (tank(8), 0.95)}
    table, notes = long_runs.band_table(GRID, curves, readings)
    for code in (0, 6, 12, 15):
        assert np.interp(0.95, GRID, table[code]) == pytest.approx(tank(code), rel=1e-9)
    # linear in frequency would put code 15 some 86 MHz low
    assert tank(15) - (tank(4) + 11 / 4 * (tank(8) - tank(4))) > 80e6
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


# the long-run deck's inputs

def test_share_table_runs_from_the_on_level_to_the_off_level():
    levels = np.linspace(0.6, 1.8, 9)
    shares = (levels - 0.72) / (1.8 - 0.72)
    table = long_runs.share_table(levels, shares, 0.72, 1.8)
    assert table["voltage"][0] == 0.72 and table["voltage"][-1] == 1.8
    assert table["share"][0] == 0.0 and table["share"][-1] == 1.0
    assert table["voltage"][1:-1] == pytest.approx(list(levels[1:-1]))
    with pytest.raises(measure.MeasureError):
        long_runs.share_table(levels, shares, 1.8, 0.72)
    with pytest.raises(measure.MeasureError):
        long_runs.share_table(levels, shares[:-1], 0.72, 1.8)


def fitted():
    parameters = {"reference": 150e6, "ratio": 32, "detector_gain": 1.18e-4, "reset_pulse": 5.6e-10,
                  "detector_charge": {"lag": [-1e-11, 0, 1e-11], "charge": [-1e-15, 0, 1e-15]},
                  "filter": {"r": 1.27e4, "c1": 3.7e-11, "c2": 6e-13}, "vtune_load": 4.6e-13,
                  "vtune_leak": [1.3e-8, 0.0], "divider_delay": 7.1e-10, "band": {"vtune": GRID, "freq": list(line(4.8e9))}}
    drift = {"tc": -1e6, "on": 0.72, "off": 1.8, "rise": 9e-6, "fall": 6e-6, "levels": list(np.linspace(0.6, 1.8, 9)),
             "shares": list((np.linspace(0.6, 1.8, 9) - 0.72) / 1.08), "floor": 0.46, "ceiling": 1.73,
             "preset_level": 0.955, "preset_resistance": 5e4}
    return {"parameters": parameters, "drift": drift, "window": (0.734, 1.207), "releases": (0.773, 1.170)}


def test_loop_parameters_move_the_bands_to_the_nominal_temperature():
    table = {code: line(4.8e9 + (code - 4) * 60e6) for code in range(16)}
    found = long_runs.loop_parameters(fitted(), table, 125.0, 1.71, 27.0)
    # -1 MHz/C measured at 125 C puts every band 98 MHz higher at 27 C
    assert found["bands"]["freq"][4] == pytest.approx(list(line(4.898e9)))
    assert found["monitor"] == {"hi_rise": 1.207, "hi_fall": 1.170, "lo_fall": 0.734, "lo_rise": 0.773}
    assert found["pump_range"] == [0.46, 1.73]
    assert found["preset"] == {"level": 0.955, "resistance": 5e4}
    assert found["lines"]["low"] == 0.72 and found["lines"]["rise"] == 9e-6
    assert found["supply"] == 1.71 and found["temperature_coefficient"] == -1e6
    assert found["divider_delay"] == 7.1e-10


def test_cases_force_the_band_and_sweep_the_temperature():
    case = long_runs.drift_case(2, 1.11)
    # tracker on and band 2 forced before ready
    assert case["writes"] == [(0.05e-6, 0, 0x05), (0.1e-6, 1, 0x12)]
    assert case["ready_rise"] > 0.1e-6
    assert case["vtune"] == 1.11 and case["edges"]
    assert case["stop"] == pytest.approx(long_runs.DRIFT_LEAD + long_runs.DRIFT_SPAN)
    assert [c for _, c in case["temperature"]] == [-40.0, -40.0, 125.0, -40.0]
    with pytest.raises(measure.MeasureError):
        long_runs.drift_case(16, 1.0)
    assert long_runs.cold_case(125.0) == {"stop": long_runs.COLD_STOP, "ready_rise": long_runs.READY, "temperature": 125.0}


# readings of the long-run deck's log

def state(band=8, locked=0, lol=0, cal_fail=0, ref_lost=0):
    return {"band": band, "en": 1, "preset": 0, "locked": locked, "lol": lol, "cal_fail": cal_fail,
            "ref_lost": ref_lost, "ready": 1, "vt_hi": 0, "vt_lo": 0, "rdata": 0}


def drift_log(lol_at=None):
    states = [(0.0, {key: None for key in state()}), (1e-6, state(band=2)), (70e-6, state(band=2, locked=1)),
              (300e-6, state(band=3, locked=1)), (600e-6, state(band=4, locked=1))]
    if lol_at is not None:
        states.append((lol_at, state(band=4, locked=0, lol=1)))
    return {"states": states, "end": 1.12e-3}


def test_drift_readings_count_landed_steps_and_the_logic_flags():
    found = long_runs.drift_readings(drift_log(), 120e-6)
    assert found["lol"] == 0
    assert [(before, after) for _, before, after in found["landed"]] == [(2, 3), (3, 4)]
    assert found["first_lock"] == pytest.approx(70e-6)
    found = long_runs.drift_readings(drift_log(lol_at=630e-6), 120e-6)
    assert found["lol"] == 1
    assert [(before, after) for _, before, after in found["landed"]] == [(2, 3)]


def test_drift_readings_fail_when_not_locked_or_broken():
    with pytest.raises(measure.MeasureError):
        long_runs.drift_readings(drift_log(), 60e-6)
    log = drift_log()
    log["states"].append((700e-6, state(band=4, locked=1, ref_lost=1)))
    with pytest.raises(measure.MeasureError):
        long_runs.drift_readings(log, 120e-6)
    log = drift_log()
    log["states"].append((700e-6, {**state(band=4, locked=1), "lol": None}))
    with pytest.raises(measure.MeasureError):
        long_runs.drift_readings(log, 120e-6)
    log = drift_log()
    del log["states"][3][1]["lol"]
    with pytest.raises(measure.MeasureError):
        long_runs.drift_readings(log, 120e-6)


def test_cold_readings_give_the_lock_time_and_the_trials():
    states = [(0.0, {key: None for key in state()}), (20e-9, state()), (47e-6, state(band=4)), (84e-6, state(band=2)),
              (121e-6, state(band=3)), (158e-6, state(band=3)), (231e-6, state(band=3, locked=1))]
    found = long_runs.cold_readings({"states": states, "end": 520e-6})
    assert found["lock_time"] == pytest.approx(231e-6)
    assert found["bands"] == [8, 4, 2, 3]
    with pytest.raises(measure.MeasureError):
        long_runs.cold_readings({"states": states[:-1], "end": 520e-6})
    with pytest.raises(measure.MeasureError):
        long_runs.cold_readings({"states": states + [(300e-6, state(band=3, cal_fail=1))], "end": 520e-6})
