import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402


# filter values from two admittances

def admittance(r, c1, c2, omega):
    s = 1j * omega
    return s * c2 + 1 / (r + 1 / (s * c1))


def test_filter_values_known_answer():
    low, high = 2 * math.pi * 1e3, 2 * math.pi * 20e6
    r, c1, c2 = model.filter_values(admittance(12.7e3, 37e-12, 0.9e-12, low).imag, low,
                                    admittance(12.7e3, 37e-12, 0.9e-12, high), high)
    assert r == pytest.approx(12.7e3, rel=1e-3)
    assert c1 == pytest.approx(37e-12, rel=1e-3)
    assert c2 == pytest.approx(0.9e-12, rel=1e-3)


def test_filter_values_tell_r_from_c2():
    low, high = 2 * math.pi * 1e3, 2 * math.pi * 20e6
    r, _, c2 = model.filter_values(admittance(25e3, 37e-12, 2e-12, low).imag, low,
                                   admittance(25e3, 37e-12, 2e-12, high), high)
    assert r == pytest.approx(25e3, rel=1e-3)
    assert c2 == pytest.approx(2e-12, rel=1e-3)


def test_filter_values_refuse_a_garbled_admittance():
    low, high = 2 * math.pi * 1e3, 2 * math.pi * 20e6
    with pytest.raises(measure.MeasureError):
        model.filter_values(-1e-7, low, complex(8e-5, 1.2e-4), high)
    with pytest.raises(measure.MeasureError):
        model.filter_values(2.4e-7, low, complex(-8e-5, 1.2e-4), high)


# printed figures of a deck

def test_printed_reads_one_value():
    assert measure.printed("x\nload_susceptance = 2.5e-05\n", "load_susceptance") == 2.5e-5


def test_printed_refuses_a_missing_repeated_or_garbled_value():
    with pytest.raises(measure.MeasureError):
        measure.printed("other = 1\n", "load_susceptance")
    with pytest.raises(measure.MeasureError):
        measure.printed("load_susceptance = 1\nload_susceptance = 2\n", "load_susceptance")
    with pytest.raises(measure.MeasureError):
        measure.printed("load_susceptance = nope\n", "load_susceptance")
    with pytest.raises(measure.MeasureError):
        measure.printed("load_susceptance =\n2.5e-05\n", "load_susceptance")


# band curves

def band(f_at_07, gain):
    return np.array([f_at_07 + gain * (v - 0.7) for v in model.CURVE])


def test_lock_point_and_holding_bands():
    rising = band(4.78e9, 200e6)
    assert model.holds_lock(rising, (0.7, 1.2))
    assert model.lock_point(rising) == pytest.approx(0.8)
    assert not model.holds_lock(band(4.81e9, 200e6), (0.7, 1.2))
    assert not model.holds_lock(band(4.60e9, 200e6), (0.7, 1.2))


def test_holding_bands_follow_the_measured_window():
    # 4.80 GHz at 0.685 V lies inside the window at 1.71 V (0.667 V) and outside the one at 1.89 V (0.737 V)
    low_lock = band(4.803e9, 200e6)
    assert model.holds_lock(low_lock, (0.667, 1.146))
    assert not model.holds_lock(low_lock, (0.737, 1.266))
    high_lock = band(4.70e9, 200e6)
    assert model.holds_lock(high_lock, (0.737, 1.266))
    assert not model.holds_lock(high_lock, (0.667, 1.146))


def steps_of(first, count, step=60e6):
    """Band curves of count codes, each step above the one below, with 200 MHz/V of gain."""
    return {code: band(first + step * code, 200e6) for code in range(count)}


def test_bands_beyond_reach_out_while_a_band_holds_lock():
    # 4.80 GHz lies within 0.7 to 1.2 V (100 MHz at 200 MHz/V) of codes 5 and 6 only
    every = steps_of(4.42e9, 16)
    assert [c for c in range(16) if model.holds_lock(every[c], (0.7, 1.2))] == [5, 6]
    measured = {c: every[c] for c in (4, 5, 6)}
    assert model.beyond(measured, 5, (0.7, 1.2)) == [7]
    measured[7] = every[7]
    assert model.beyond(measured, 5, (0.7, 1.2)) == []
    measured = {c: every[c] for c in (5, 6, 7)}
    assert model.beyond(measured, 6, (0.7, 1.2)) == [4]


def test_far_off_moves_the_neighbour_s_curve_onto_the_search_reading():
    inner = band(4.70e9, 200e6)
    # inner reads 4.75 GHz at 0.95 V; a band 50 MHz below it spans 4.65 to 4.75 GHz over the window
    assert model.far_off((4.70e9, 0.95), inner, (0.7, 1.2))
    # 25 MHz short of the target is past CLEAR, 15 MHz short is not
    assert model.far_off((4.725e9, 0.95), inner, (0.7, 1.2))
    assert not model.far_off((4.735e9, 0.95), inner, (0.7, 1.2))
    # above the target, 50 and 5 MHz clear of it at the low threshold
    assert model.far_off((4.90e9, 0.95), inner, (0.7, 1.2))
    assert not model.far_off((4.855e9, 0.95), inner, (0.7, 1.2))
    assert not model.far_off(None, inner, (0.7, 1.2))


def test_bands_beyond_skip_a_band_that_the_search_places_far_off():
    every = steps_of(4.42e9, 16)
    measured = {c: every[c] for c in (4, 5, 6)}
    reading = lambda c: (float(np.interp(0.95, model.CURVE, every[c])), 0.95)
    # band 7 starts 40 MHz above the target at 0.7 V and band 4 ends 40 MHz below it at 1.2 V
    assert model.beyond(measured, 5, (0.7, 1.2), {7: reading(7), 4: reading(4)}) == []
    assert model.beyond(measured, 5, (0.7, 1.2), {4: reading(4)}) == [7]
    # a reading 30 MHz nearer the target than the curve leaves the band to be run
    near = (reading(7)[0] - 30e6, 0.95)
    assert model.beyond(measured, 5, (0.7, 1.2), {7: near}) == [7]


def test_bands_beyond_stop_at_the_ends_of_the_code():
    every = steps_of(4.79e9, 16, step=5e6)
    assert model.beyond({c: every[c] for c in (0, 1)}, 0, (0.7, 1.2)) == [2]
    every = steps_of(4.72e9, 16, step=5e6)
    assert model.beyond({c: every[c] for c in (14, 15)}, 15, (0.7, 1.2)) == [13]
    assert model.beyond({c: every[c] for c in range(16)}, 15, (0.7, 1.2)) == []


def test_holding_bands_refuse_a_window_off_the_curve():
    for edges in ((0.45, 1.2), (0.7, 1.35), (1.2, 0.7)):
        with pytest.raises(measure.MeasureError):
            model.holds_lock(band(4.78e9, 200e6), edges)


def test_tank_frequency_and_drawn_current():
    time = np.arange(0, 4.5e-9, 2e-12)
    table = {"time": time, "outp": 0.9 + 0.4 * np.sin(2 * np.pi * 4.8e9 * time),
             "outn": 0.9 - 0.4 * np.sin(2 * np.pi * 4.8e9 * time),
             "i(vtune)": -250e-9 + 1e-4 * np.sin(2 * np.pi * 9.6e9 * time)}
    frequency, drawn = model.tank_frequency(table, 2e-9)
    assert frequency == pytest.approx(4.8e9, rel=1e-4)
    assert drawn == pytest.approx(250e-9, rel=0.05)


def test_tank_frequency_refuses_a_dead_tank():
    time = np.arange(0, 4.5e-9, 2e-12)
    table = {"time": time, "outp": np.full(len(time), 0.9), "outn": np.full(len(time), 0.9)}
    with pytest.raises(measure.MeasureError):
        model.tank_frequency(table, 2e-9)


# settled readings and the band search

CASES = Path(__file__).resolve().parent / "cases"


def tank_table(time, frequency):
    """Tank outputs whose frequency follows frequency (one value per time point), rising through zero at whole cycles."""
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    swing = 0.4 * np.sin(2 * np.pi * phase)
    return {"time": time, "outp": 0.9 + swing, "outn": 0.9 - swing, "vtune": np.full(len(time), 0.9)}


def stepped(begin, stop, levels):
    """Frequency levels (start, value) from begin to stop, on a 2 ps grid."""
    time = np.arange(begin, stop, 2e-12)
    frequency = np.zeros(len(time))
    for start, value in levels:
        frequency[time >= start] = value
    return time, frequency


def test_settled_frequency_known_answer():
    table = tank_table(*stepped(0.0, 32.5e-9, [(0.0, 4.8e9)]))
    assert model.settled_frequency(table, 28e-9, 32.5e-9, "band") == pytest.approx(4.8e9, rel=1e-4)
    table = tank_table(*stepped(0.0, 32.5e-9, [(0.0, 2.4e9)]))
    assert model.settled_frequency(table, 28e-9, 32.5e-9, "band") == pytest.approx(2.4e9, rel=1e-4)


def test_settled_frequency_refuses_a_moving_tank_in_both_directions():
    for low, high in ((4.80e9, 4.83e9), (4.83e9, 4.80e9)):
        table = tank_table(*stepped(0.0, 32.5e-9, [(0.0, low), (30.25e-9, high)]))
        with pytest.raises(measure.MeasureError, match="still moves"):
            model.settled_frequency(table, 28e-9, 32.5e-9, "band 2")
    table = tank_table(*stepped(0.0, 32.5e-9, [(0.0, 4.800e9), (30.25e-9, 4.804e9)]))
    assert 4.800e9 < model.settled_frequency(table, 28e-9, 32.5e-9, "band 2") < 4.804e9


def test_settled_frequency_refuses_a_dead_tank():
    time = np.arange(0, 32.5e-9, 2e-12)
    table = {"time": time, "outp": np.full(len(time), 0.9), "outn": np.full(len(time), 0.9)}
    with pytest.raises(measure.MeasureError):
        model.settled_frequency(table, 28e-9, 32.5e-9, "band 2")


def test_settled_frequency_replays_the_slow_cold_search():
    # rising crossings of band 2 at the preset, ss at -40 C, from 8 to 40 ns, where it comes to rest at 4892.4 MHz
    edges = np.loadtxt(CASES / "model_search_slow_cold.csv", skiprows=1) * 1e-9
    assert len(edges) > 100
    time = np.arange(edges[0], edges[-1], 2e-12)
    phase = np.interp(time, edges, np.arange(len(edges)))
    swing = 0.4 * np.sin(2 * np.pi * phase)
    table = {"time": time, "outp": 0.9 + swing, "outn": 0.9 - swing}
    with pytest.raises(measure.MeasureError, match="still moves"):
        model.settled_frequency(table, 16e-9, 20.5e-9, "band 2 at the preset")
    settled = model.settled_frequency(table, model.CURVE_SETTLE, model.CURVE_SETTLE + model.SEARCH_SPAN, "band 2")
    assert settled == pytest.approx(4892.4e6, abs=3e6)


def curve_plan():
    starts = [0.0] + [model.CURVE_SETTLE + k * model.CURVE_LEVEL for k in range(len(model.CURVE) - 1)]
    return starts, starts[-1] + model.CURVE_LEVEL


def test_curve_readings_known_answer():
    starts, stop = curve_plan()
    levels = [4.70e9 + 30e6 * k for k in range(len(starts))]
    table = tank_table(*stepped(0.0, stop, list(zip(starts, levels))))
    expected = [measure.trapezoidal_frequency(level, model.TANK_STEP) for level in levels]
    assert expected[0] - levels[0] > 5e6
    assert model.curve_readings(table, starts, stop, "band 2") == pytest.approx(expected, rel=1e-4)


def test_curve_readings_refuse_a_first_level_still_moving():
    starts, stop = curve_plan()
    levels = [4.70e9 + 30e6 * k for k in range(len(starts))]
    for late in (4.66e9, 4.74e9):
        moving = list(zip(starts, levels)) + [(starts[1] - 1e-9, late)]
        moving.sort()
        table = tank_table(*stepped(0.0, stop, moving))
        with pytest.raises(measure.MeasureError, match="still moves"):
            model.curve_readings(table, starts, stop, "band 2 at 0.5 V")


class SearchBench:
    """Stands in for decks.Bench: every band runs at a fixed frequency."""

    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.oscillator, self.vdd, self.corner = "oscillator.spice", 1.8, "tt"

    def band_sources(self, code):
        return f"* band {code}\n"

    def deck(self, title, body, control):
        return title

    def waveforms(self, name):
        code = int(name.removeprefix("search").removesuffix(".txt"))
        # the run shows the trapezoidal rule's lag at the bench's time step
        shown = math.atan(math.pi * self.frequencies[code] * model.TANK_STEP) / (math.pi * model.TANK_STEP)
        return tank_table(*stepped(0.0, model.CURVE_SETTLE + model.SEARCH_SPAN, [(0.0, shown)]))


class SearchRunner:
    def __init__(self):
        self.rounds, self.runs = [], []

    def simulate(self, name, text):
        self.runs.append(name)

    def together(self, calls):
        self.rounds.append(len(calls))
        return [call() for call in calls]


def quantized(frequency):
    count = math.floor(frequency / model.RATIO * decks.COUNT_CYCLES / model.REFERENCE)
    return count * model.REFERENCE * model.RATIO / decks.COUNT_CYCLES


@pytest.mark.parametrize("lowest", [4.77e9, 4.62e9, 4.58e9, 4.40e9, 4.10e9, 3.95e9, 4.85e9])
def test_search_takes_four_runs_and_the_successive_approximation_code(lowest):
    frequencies = [lowest + 58e6 * code for code in range(16)]
    runner = SearchRunner()
    code, found = model.search(SearchBench(frequencies), runner)
    expected, _ = measure.band_search(lambda c: quantized(frequencies[c]), model.TARGET, descending=False)
    assert code == expected
    # codes 0 and 12 run on their own, only when the approximation needs them
    ends_at_zero = quantized(frequencies[1]) >= model.TARGET
    above_eight = quantized(frequencies[8]) < model.TARGET
    assert runner.rounds == [2, 2]
    assert len(runner.runs) == len(set(runner.runs)) == 4 + ends_at_zero + above_eight
    assert ("search0" in runner.runs) == ends_at_zero
    assert ("search12" in runner.runs) == above_eight
    assert found[code][0] == pytest.approx(frequencies[code], rel=1e-4)
    assert found[code][1] == pytest.approx(0.9)


@pytest.mark.parametrize("steps", [[58e6] * 15, [90e6] * 4 + [30e6] * 11, [30e6] * 4 + [90e6] * 11])
@pytest.mark.parametrize("lowest", [4.40e9, 4.55e9, 4.62e9, 4.70e9, 4.77e9])
def test_search_finds_the_code_when_the_guessed_side_is_wrong(steps, lowest):
    frequencies = list(lowest + np.concatenate([[0.0], np.cumsum(steps)]))
    runner = SearchRunner()
    code, _ = model.search(SearchBench(frequencies), runner)
    expected, _ = measure.band_search(lambda c: quantized(frequencies[c]), model.TARGET, descending=False)
    assert code == expected
    assert len(runner.runs) == len(set(runner.runs)) <= 6


def stand_in_loop(monkeypatch):
    monkeypatch.setattr(model.loop_model, "bandwidth_and_margin", lambda parameters, kvco: (kvco / 100, 60.0))
    monkeypatch.setattr(model.loop_model, "closed_loop", lambda parameters, kvco: (kvco / 50, 1.5))


def test_loop_figures_read_point_gains_at_the_lock_point_and_thresholds(monkeypatch):
    stand_in_loop(monkeypatch)
    # slope 150 + 200 (v - 0.5) MHz/V rises over the window, so its extremes are the thresholds
    curved = np.array([4.70e9 + 150e6 * (v - 0.5) + 100e6 * (v - 0.5) ** 2 for v in model.CURVE])
    bands = {3: band(4.60e9, 200e6), 5: curved, 6: band(4.78e9, 200e6)}
    rows = model.loop_figures({}, bands, (0.667, 1.146))
    assert [row["code"] for row in rows] == [5, 5, 5, 6, 6, 6]
    assert [row["label"] for row in rows] == ["lock", "vt_lo", "vt_hi"] * 2
    lock = model.lock_point(curved)
    for row, vtune in zip(rows, (lock, 0.667, 1.146)):
        assert row["vtune"] == pytest.approx(vtune)
        assert row["kvco"] == pytest.approx(150e6 + 200e6 * (vtune - 0.5), rel=1e-6)
        assert row["bandwidth"] == pytest.approx(row["kvco"] / 100)
    assert rows[0]["closed_loop"] == pytest.approx(rows[0]["kvco"] / 50)
    assert all("closed_loop" not in row for row in rows[1:3])
    assert rows[3]["bandwidth"] == pytest.approx(2e6)


def test_loop_figures_add_an_extreme_inside_the_window_in_either_direction(monkeypatch):
    stand_in_loop(monkeypatch)
    for sign, label in ((1, "greatest"), (-1, "least")):
        # slope 250 - sign 600 (v - 0.95)^2 MHz/V, with its extreme at 0.95 V
        peaked = np.array([4.80e9 + 250e6 * (v - 0.95) - sign * 200e6 * (v - 0.95) ** 3 for v in model.CURVE])
        rows = model.loop_figures({}, {4: peaked}, (0.7, 1.2))
        assert [row["label"] for row in rows] == ["lock", "vt_lo", "vt_hi", label]
        assert rows[3]["vtune"] == pytest.approx(0.95, abs=0.005)
        assert rows[3]["kvco"] == pytest.approx(250e6, rel=1e-3)


def test_loop_figures_refuse_when_no_band_holds_lock():
    with pytest.raises(measure.MeasureError):
        model.loop_figures({}, {3: band(4.60e9, 200e6)}, (0.7, 1.2))


# deck helpers

def test_output_stage_names_the_cell_that_drives_the_port(tmp_path):
    path = tmp_path / "div4.spice"
    path.write_text(".subckt div4 clk out vdd vss\nXF1 clk back vss vss vdd vdd first sky130_fd_sc_hd__dfxtp_1\n"
                    "XB1 second vss vss vdd vdd out sky130_fd_sc_hd__buf_8\n.ends div4\n")
    assert decks.output_stage(path) == "sky130_fd_sc_hd__buf_8"
    path.write_text(".subckt div4 clk out vdd vss\nXB1 second vss vss vdd vdd other sky130_fd_sc_hd__buf_8\n.ends div4\n")
    with pytest.raises(decks.SimulationError):
        decks.output_stage(path)


def stand_in_fit(monkeypatch, tmp_path, code, curve):
    """The fit's runs replaced by known readings, with the searched band code and the curve given; returns a bench."""
    charge = {"lag": np.array([-1e-11, 0.0, 1e-11]), "charge": np.array([-1e-15, 0.0, 1e-15]), "pump_current": 1.2e-4,
              "up_current": 1.2e-4, "down_current": -1.2e-4, "reset_pulse": 5.6e-10}
    monkeypatch.setattr(model, "search", lambda bench, runner: (code, {code: (4.83e9, 0.95)}))
    monkeypatch.setattr(model, "curve", curve)
    monkeypatch.setattr(model, "tracking_window", lambda bench, runner: ((0.7, 1.2), (0.74, 1.16)))
    monkeypatch.setattr(model, "temperature_run", lambda bench, runner, code, vtune, temperature: [(27, 4.8e9), (67, 4.76e9)])
    step = {"low": 0.72, "high": 1.8, "rise": 9e-6, "fall": 6e-6}
    monkeypatch.setattr(model, "line_step", lambda bench, runner, code: step)
    monkeypatch.setattr(model, "line_run", lambda bench, runner, code, vtune:
                        (model.line_levels(1.8), 4.8e9 + 60e6 * (np.array(model.line_levels(1.8)) - 0.6) / 1.2))
    monkeypatch.setattr(model, "pump_and_preset", lambda bench, runner, vtune:
                        {"floor": 0.46, "ceiling": 1.73, "preset_level": 0.955, "preset_resistance": 5e4})
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(model, "lock_run", lambda bench, runner, code, vtune: (7e-10, 1.4e-10, 3.2e-13, 1e-8))
    monkeypatch.setattr(model, "charge_run", lambda bench, runner, vtune: charge)
    monkeypatch.setattr(model, "loads", lambda bench, runner, vtune: ({"r": 1.2e4, "c1": 3.7e-11, "c2": 6e-13}, 1.35e-13))
    monkeypatch.setattr(model.detector, "gains", lambda found: (1.18e-4, 1.1e-4))

    class Bench:
        folder = tmp_path

    return Bench()


@pytest.mark.parametrize("every_band, expected", [(True, [2, 3, 4, 5, 6]), (False, [4])])
def test_fit_runs_the_other_bands_only_when_asked(monkeypatch, tmp_path, every_band, expected):
    run = []

    def curve(bench, runner, code):
        run.append(code)
        return np.array([4.8e9 + (code - 4) * 60e6 + (v - 0.9) * 300e6 for v in model.CURVE])

    bench = stand_in_fit(monkeypatch, tmp_path, 4, curve)
    measured = model.fit(bench, SearchRunner(), lambda text: None, every_band)
    assert sorted(run) == sorted(measured["bands"]) == expected
    assert measured["code"] == 4
    assert measured["vtune"] == pytest.approx(0.9)
    assert measured["parameters"]["band"]["freq"] == pytest.approx(list(curve(None, None, 4)))
    assert measured["releases"] == (0.74, 1.16)
    if every_band:
        assert measured["drift"]["tc"] == pytest.approx(-1e6)
        assert measured["drift"]["unit"] == pytest.approx(54e6)
    else:
        assert measured["drift"] is None


def test_fit_runs_beside_with_the_searched_band_and_its_lock_point(monkeypatch, tmp_path):
    bench = stand_in_fit(monkeypatch, tmp_path, 5,
                         lambda bench, runner, code: np.array([4.8e9 + (v - 1.1) * 300e6 for v in model.CURVE]))
    seen = []
    measured = model.fit(bench, SearchRunner(), lambda text: None, False, lambda code, vtune: seen.append((code, vtune)) or "run")
    assert seen == [(5, pytest.approx(1.1))]
    assert measured["beside"] == "run"
    assert model.fit(bench, SearchRunner(), lambda text: None, False)["beside"] is None


# the oscillator's drift and the bank lines

def test_shifted_temperature_stays_inside_the_range():
    assert model.shifted_temperature(27) == 67
    assert model.shifted_temperature(-40) == 0
    assert model.shifted_temperature(125) == 85
    with pytest.raises(measure.MeasureError):
        model.shifted_temperature(150)


def test_temperature_coefficient_known_answer_in_both_orders():
    # -1 MHz/C: 40 MHz lower 40 C hotter, read either way round
    assert model.temperature_coefficient([(27, 4.80e9), (67, 4.76e9)]) == pytest.approx(-1e6)
    assert model.temperature_coefficient([(125, 4.70e9), (85, 4.74e9)]) == pytest.approx(-1e6)
    assert model.temperature_coefficient([(-40, 4.80e9), (0, 4.82e9)]) == pytest.approx(0.5e6)


def test_temperature_coefficient_refuses_a_missing_or_garbled_reading():
    for readings in ([(27, 4.8e9)], [(27, 4.8e9), (27, 4.7e9)], [(27, 4.8e9), (67, float("nan"))],
                     [(27, 4.8e9), (67, 0.0)], [(27, 4.8e9), (67, 4.7e9), (0, 4.9e9)]):
        with pytest.raises(measure.MeasureError):
            model.temperature_coefficient(readings)


def test_line_levels_run_from_the_floor_to_the_supply():
    levels = model.line_levels(1.71)
    assert levels[0] == pytest.approx(model.LINE_FLOOR)
    assert levels[-1] == pytest.approx(1.71)
    assert len(levels) == model.LINE_LEVELS


def test_line_share_known_answer():
    levels = np.linspace(0.6, 1.8, 9)
    # the unit's whole share comes in above 1.2 V, so the middle of 0.7 to 1.8 V holds a quarter of it
    freq = 4.8e9 + 60e6 * np.clip((levels - 1.2) / 0.6, 0, 1) ** 2
    shares = model.line_share(levels, freq, 0.7, 1.8)
    assert shares[0] == pytest.approx(0.0)
    assert shares[-1] == pytest.approx(1.0)
    assert float(np.interp(1.5, levels, shares)) == pytest.approx(0.25)


def test_line_share_follows_the_direction_of_the_step():
    levels = np.linspace(0.6, 1.8, 9)
    freq = 4.8e9 + 60e6 * (levels - 0.6) / 1.2
    shares = model.line_share(levels, freq, 0.6, 1.8)
    assert shares[2] == pytest.approx(0.25)
    # the same table read from off to on turns the shares round
    assert model.line_share(levels, freq, 1.8, 0.6)[2] == pytest.approx(0.75)


def test_line_share_refuses_garbled_input():
    levels = np.linspace(0.6, 1.8, 9)
    freq = 4.8e9 + 60e6 * (levels - 0.6) / 1.2
    with pytest.raises(measure.MeasureError):
        model.line_share(levels, freq, 0.5, 1.8)
    with pytest.raises(measure.MeasureError):
        model.line_share(levels, freq[:-1], 0.7, 1.8)
    with pytest.raises(measure.MeasureError):
        model.line_share(levels, np.full(9, 4.8e9), 0.7, 1.8)
    with pytest.raises(measure.MeasureError):
        model.line_share(levels[::-1], freq, 0.7, 1.8)
    garbled = freq.copy()
    garbled[4] = float("nan")
    with pytest.raises(measure.MeasureError):
        model.line_share(levels, garbled, 0.7, 1.8)


def test_drift_figures_from_the_three_runs():
    levels = np.linspace(0.6, 1.8, 9)
    freq = 4.8e9 + 60e6 * (levels - 0.6) / 1.2
    step = {"low": 0.72, "high": 1.8, "rise": 9e-6, "fall": 6e-6}
    found = model.drift_figures([(27, 4.8e9), (67, 4.76e9)], step, levels, freq)
    assert found["tc"] == pytest.approx(-1e6)
    assert found["unit"] == pytest.approx(54e6)
    assert found["share_mid"] == pytest.approx(0.5)
    assert (found["on"], found["off"], found["rise"], found["fall"]) == (0.72, 1.8, 9e-6, 6e-6)


# the pump's range and the preset

def test_pump_limit_known_answer_in_both_directions():
    volts = np.arange(0.3, 1.81, 0.01)
    # dn held: -120 uA down to 0.5 V, then the floor's follower sources against it
    down = np.where(volts >= 0.5, -120e-6, -120e-6 + (0.5 - volts) * 12e-3)
    assert model.pump_limit(volts, down, 0.9, -1) == pytest.approx(0.495, abs=1e-4)
    # up held: 120 uA falling linearly to none from 1.6 to 1.8 V
    up = 120e-6 * np.clip((1.8 - volts) / 0.2, 0, 1)
    assert model.pump_limit(volts, up, 0.9, 1) == pytest.approx(1.7, abs=1e-4)


def test_pump_limit_refuses_a_current_that_holds_or_garbled_input():
    volts = np.arange(0.3, 1.81, 0.01)
    with pytest.raises(measure.MeasureError):
        model.pump_limit(volts, np.full_like(volts, 120e-6), 0.9, 1)
    with pytest.raises(measure.MeasureError):
        model.pump_limit(volts, np.zeros_like(volts), 0.9, 1)
    with pytest.raises(measure.MeasureError):
        model.pump_limit(volts[::-1], np.full_like(volts, 120e-6), 0.9, 1)
    with pytest.raises(measure.MeasureError):
        model.pump_limit(volts, np.full_like(volts, 120e-6), 2.0, 1)


def test_preset_source_known_answer():
    volts = np.arange(0.7, 1.201, 0.05)
    # 50 kOhm to 0.955 V, the current positive into the source's plus node below the level
    level, resistance = model.preset_source(volts, (0.955 - volts) / 5e4)
    assert level == pytest.approx(0.955)
    assert resistance == pytest.approx(5e4)
    with pytest.raises(measure.MeasureError):
        model.preset_source(volts, (volts - 0.955) / 5e4)
    with pytest.raises(measure.MeasureError):
        model.preset_source(volts[:1], volts[:1])
