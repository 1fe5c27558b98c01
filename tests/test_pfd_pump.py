import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import pfd_pump  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_cycle_charge_of_a_pulse():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time < 2.5e-9), 120e-6, 0.0)
    assert pfd_pump.cycle_charge(time, current, 1e-9, 7.67e-9) == pytest.approx(60e-18, rel=0.03)
    assert pfd_pump.cycle_charge(time, -current, 1e-9, 7.67e-9) == pytest.approx(-60e-18, rel=0.03)


def test_cycle_charge_refuses_a_window_outside_the_record():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(MeasureError):
        pfd_pump.cycle_charge(time, np.zeros_like(time), 1e-9, 7e-9)
    with pytest.raises(MeasureError):
        pfd_pump.cycle_charge(time, np.full_like(time, np.nan), 1e-9, 2e-9)


def test_zero_lag_and_slope():
    lags = np.array([-20e-12, 0.0, 20e-12])
    charges = 120e-6 * (lags + 8e-12)
    zero, slope = pfd_pump.zero_lag(lags, charges)
    assert zero == pytest.approx(-8e-12, abs=1e-15)
    assert slope == pytest.approx(120e-6, rel=1e-9)


def test_zero_lag_needs_a_rising_charge():
    lags = np.array([-20e-12, 0.0, 20e-12])
    with pytest.raises(MeasureError):
        pfd_pump.zero_lag(lags, -120e-6 * lags)


def test_worst_magnitude_in_both_orders():
    assert pfd_pump.worst_magnitude([-12e-12, 5e-12]) == pytest.approx(12e-12)
    assert pfd_pump.worst_magnitude([5e-12, -12e-12]) == pytest.approx(12e-12)
    with pytest.raises(MeasureError):
        pfd_pump.worst_magnitude([])
    with pytest.raises(MeasureError):
        pfd_pump.worst_magnitude([1.0, float("nan")])


def test_gain_error_in_both_orders():
    assert pfd_pump.gain_error_pct([108e-6, 126e-6], 120e-6) == pytest.approx(10.0)
    assert pfd_pump.gain_error_pct([126e-6, 108e-6], 120e-6) == pytest.approx(10.0)
    assert pfd_pump.gain_error_pct([240e-6], 120e-6) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        pfd_pump.gain_error_pct([], 120e-6)
    with pytest.raises(MeasureError):
        pfd_pump.gain_error_pct([120e-6], 0.0)


def test_step_load_of_a_capacitor_under_an_oscillation():
    # 0.4 pF charged by a 0.1 V step, with a large 9.6 GHz current on top
    capacitance, step = 0.4e-12, 0.1
    time = np.linspace(0, 10e-9, 20001)
    voltage = np.where(time < 5e-9, 0.0, np.minimum((time - 5e-9) / 0.2e-9, 1.0) * step)
    current = capacitance * np.gradient(voltage, time) + 2e-3 * np.sin(2 * np.pi * 9.6e9 * time)
    load = pfd_pump.step_load(time, current, (2e-9, 5e-9), (6.5e-9, 10e-9), step)
    assert load == pytest.approx(capacitance, rel=0.05)
    load = pfd_pump.step_load(time, -current, (2e-9, 5e-9), (6.5e-9, 10e-9), step)
    assert load == pytest.approx(-capacitance, rel=0.05)


def test_step_load_refuses_an_empty_window():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        pfd_pump.step_load(time, np.zeros_like(time), (2e-9, 2.01e-9), (6e-9, 9e-9), 0.1)
    with pytest.raises(MeasureError):
        pfd_pump.step_load(time, np.zeros_like(time), (2e-9, 5e-9), (6e-9, 9e-9), 0.0)


def test_oscillation_frequency():
    time = np.linspace(0, 5e-9, 5001)
    signal = np.sin(2 * np.pi * 4.8e9 * time)
    assert pfd_pump.oscillation_frequency(time, signal, 1e-9, 5e-9) == pytest.approx(4.8e9, rel=1e-3)
    with pytest.raises(MeasureError):
        pfd_pump.oscillation_frequency(time, np.zeros_like(time), 1e-9, 5e-9)


def bank_frequency(code, falling=False):
    # 2.32 nH with 12 fF a unit, 4.80 GHz in band 4
    inductance, unit = 2.32e-9, 12e-15
    fixed = 1 / ((2 * np.pi * 4.8e9) ** 2 * inductance) - 11 * unit
    units = code if falling else 15 - code
    return 1 / (2 * np.pi * np.sqrt(inductance * (fixed + units * unit)))


def test_band_frequency_follows_the_capacitance():
    probes = (bank_frequency(4), bank_frequency(10))
    assert pfd_pump.band_frequency((4, 10), probes, 7) == pytest.approx(bank_frequency(7), abs=1e3)
    assert pfd_pump.band_frequency((10, 4), probes[::-1], 7) == pytest.approx(bank_frequency(7), abs=1e3)
    assert pfd_pump.band_frequency((4, 10), probes, 15) == pytest.approx(5651.17e6, abs=0.1e6)
    assert pfd_pump.band_frequency((4, 10), probes, 0) == pytest.approx(4573.94e6, abs=0.1e6)


def test_band_frequency_refuses_garbled_probes():
    for probes in ((4.8e9, 4.8e9), (4.8e9, float("nan")), (0.0, 5.2e9), (-4.8e9, 5.2e9)):
        with pytest.raises(MeasureError):
            pfd_pump.band_frequency((4, 10), probes, 7)
    with pytest.raises(MeasureError):
        pfd_pump.band_frequency((4, 4), (4.8e9, 5.2e9), 7)


def test_nearest_band_in_both_directions():
    probes = (bank_frequency(4), bank_frequency(10))
    assert pfd_pump.nearest_band((4, 10), probes, 4.8e9) == 4
    assert pfd_pump.nearest_band((10, 4), probes[::-1], 4.8e9) == 4
    # a straight line in frequency would give band 15 here
    assert pfd_pump.nearest_band((4, 10), probes, 5.53e9) == 14
    assert pfd_pump.nearest_band((4, 10), probes, 6e9) == 15
    assert pfd_pump.nearest_band((4, 10), probes, 4e9) == 0
    falling = (bank_frequency(4, falling=True), bank_frequency(10, falling=True))
    assert pfd_pump.nearest_band((4, 10), falling, bank_frequency(7, falling=True)) == 7
    with pytest.raises(MeasureError):
        pfd_pump.nearest_band((4, 10), (4.8e9, 4.8e9), 4.8e9)


def test_nearer_neighbour_on_either_side():
    probes = (bank_frequency(4), bank_frequency(10))
    # band 4 steps 62 MHz up and 60 MHz down
    assert pfd_pump.nearer_neighbour(4, 4.8e9, 4.8e9, (4, 10), probes) == 4
    assert pfd_pump.nearer_neighbour(4, 4.78e9, 4.8e9, (4, 10), probes) == 4
    assert pfd_pump.nearer_neighbour(4, 4.76e9, 4.8e9, (4, 10), probes) == 5
    assert pfd_pump.nearer_neighbour(4, 4.84e9, 4.8e9, (4, 10), probes) == 3
    assert pfd_pump.nearer_neighbour(4, 4.76e9, 4.8e9, (10, 4), probes[::-1]) == 5
    assert pfd_pump.nearer_neighbour(4, 4.84e9, 4.8e9, (10, 4), probes[::-1]) == 3
    assert pfd_pump.nearer_neighbour(15, 5.5e9, 5.7e9, (4, 10), probes) == 15
    assert pfd_pump.nearer_neighbour(0, 4.7e9, 4.5e9, (4, 10), probes) == 0
    falling = (bank_frequency(4, falling=True), bank_frequency(10, falling=True))
    assert pfd_pump.nearer_neighbour(7, 4.90e9, 5.0e9, (4, 10), falling) == 6
    with pytest.raises(MeasureError):
        pfd_pump.nearer_neighbour(4, 4.76e9, 4.8e9, (4, 10), (4.8e9, float("nan")))


def test_pulse_width_takes_the_high_part():
    time = np.linspace(0, 4e-9, 4001)
    signal = np.where((time >= 1e-9) & (time < 1.6e-9), 1.8, 0.0)
    assert pfd_pump.pulse_width(time, signal, 0.9, 0.5e-9, 3e-9) == pytest.approx(0.6e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        pfd_pump.pulse_width(time, 1.8 - signal, 0.9, 1.2e-9, 3e-9)


def test_printed_figure_must_be_there():
    assert pfd_pump.printed("up_ua = 120.5\n", "up_ua") == pytest.approx(120.5)
    with pytest.raises(MeasureError):
        pfd_pump.printed("up_ua = \n", "up_ua")
    with pytest.raises(MeasureError):
        pfd_pump.printed("down_ua = 120.5\n", "up_ua")


def test_table_refuses_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    bench = pfd_pump.Bench()
    with pytest.raises(MeasureError):
        bench.table("missing.txt", 2)
    (tmp_path / "garbled.txt").write_text("time v(out)\n0 1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        bench.table("garbled.txt", 2)


# staircase of the lock band

def test_schedule_counts_each_level_after_its_step():
    steps, windows = pfd_pump.schedule([0.95, 0.70, 1.21])
    assert windows[0] == pytest.approx((pfd_pump.OSC_SETTLE, pfd_pump.OSC_SETTLE + pfd_pump.OSC_COUNT))
    assert steps == pytest.approx([windows[0][1], windows[1][1]])
    for step, (start, stop) in zip(steps, windows[1:]):
        assert start == pytest.approx(step + pfd_pump.OSC_SKIP)
        assert stop - start == pytest.approx(pfd_pump.OSC_COUNT)


def test_staircase_moves_every_level_by_the_offset():
    text = pfd_pump.staircase([0.95, 0.70], -0.025)
    values = [float(x) for x in text[4:-1].split()]
    assert values[1] == pytest.approx(0.925) and values[-1] == pytest.approx(0.675)
    times = values[0::2]
    assert all(b > a for a, b in zip(times, times[1:]))


def curve(vtune):
    return 4.6e9 + 300e6 * (vtune - 0.7) - 200e6 * (vtune - 0.95) ** 2


def slope(vtune):
    return 300e6 - 400e6 * (vtune - 0.95)


LEVELS = [0.95, 0.70, 1.21]


def test_hermite_gives_a_quadratic_back_in_any_order():
    freqs, gains = [curve(v) for v in LEVELS], [slope(v) for v in LEVELS]
    for at in (0.7, 0.8, 1.0, 1.21):
        value, gain = pfd_pump.hermite(LEVELS, freqs, gains, at)
        assert value == pytest.approx(curve(at), abs=1e3)
        assert gain == pytest.approx(slope(at), rel=1e-6)
    order = [1, 0, 2]
    assert pfd_pump.hermite([LEVELS[k] for k in order], [freqs[k] for k in order], [gains[k] for k in order],
                            0.8)[0] == pytest.approx(curve(0.8), abs=1e3)


def test_hermite_refuses_a_point_outside_or_garbled_levels():
    freqs, gains = [curve(v) for v in LEVELS], [slope(v) for v in LEVELS]
    with pytest.raises(MeasureError):
        pfd_pump.hermite(LEVELS, freqs, gains, 1.3)
    with pytest.raises(MeasureError):
        pfd_pump.hermite([0.7, 0.7], freqs[:2], gains[:2], 0.7)
    with pytest.raises(MeasureError):
        pfd_pump.hermite(LEVELS, [freqs[0], np.nan, freqs[2]], gains, 0.8)


def test_lock_point_on_a_known_curve():
    freqs, gains = [curve(v) for v in LEVELS], [slope(v) for v in LEVELS]
    target = curve(0.83)
    at, gain = pfd_pump.lock_point(LEVELS, freqs, gains, target)
    assert at == pytest.approx(0.83, abs=1e-6)
    assert gain == pytest.approx(slope(0.83), rel=1e-6)


def test_lock_point_outside_the_band_or_on_a_falling_band_fails():
    freqs, gains = [curve(v) for v in LEVELS], [slope(v) for v in LEVELS]
    with pytest.raises(MeasureError):
        pfd_pump.lock_point(LEVELS, freqs, gains, curve(1.3))
    with pytest.raises(MeasureError):
        pfd_pump.lock_point(LEVELS, [-f for f in freqs], [-g for g in gains], -curve(0.83))


def test_greatest_gain_inside_the_window_and_at_either_end():
    # gain peaking at 0.95 V, between the thresholds
    def peaked(v):
        return 4.6e9 + 300e6 * (v - 0.95) - 400e6 * (v - 0.95) ** 3 / 3

    def peaked_slope(v):
        return 300e6 - 400e6 * (v - 0.95) ** 2

    gain, at = pfd_pump.greatest_gain(LEVELS, [peaked(v) for v in LEVELS], [peaked_slope(v) for v in LEVELS])
    assert gain == pytest.approx(300e6, rel=1e-3) and at == pytest.approx(0.95, abs=0.01)
    for sign in (1, -1):
        gains = [300e6 + sign * 100e6 * (v - 0.95) for v in LEVELS]
        freqs = [4.8e9 + 300e6 * (v - 0.95) + sign * 50e6 * (v - 0.95) ** 2 for v in LEVELS]
        gain, at = pfd_pump.greatest_gain(LEVELS, freqs, gains)
        assert at == pytest.approx(1.21 if sign > 0 else 0.70)
        assert gain == pytest.approx(300e6 + 100e6 * (0.26 if sign > 0 else 0.25), rel=1e-6)


def trapezoidal_frequency(frequency, step, cycles=40):
    """Frequency of x'' = -w**2 x integrated by the trapezoidal rule, from its rising zero crossings."""
    omega = 2 * np.pi * frequency
    count = int(cycles / (frequency * step))
    update = np.linalg.solve([[1, -step / 2], [omega ** 2 * step / 2, 1]], [[1, step / 2], [-omega ** 2 * step / 2, 1]])
    state, trace = np.array([0.0, 1.0]), np.empty(count)
    for k in range(count):
        state = update @ state
        trace[k] = state[0]
    return pfd_pump.oscillation_frequency(np.arange(1, count + 1) * step, trace, 0.0, count * step)


def test_trap_mapped_onto_a_finer_step():
    coarse, fine = trapezoidal_frequency(4.8e9, 8e-12), trapezoidal_frequency(4.8e9, 4e-12)
    # trap reads 4.8 GHz about 24 MHz low at 8 ps and 6 MHz low at 4 ps
    assert 4.8e9 - coarse == pytest.approx(24e6, rel=0.1)
    assert pfd_pump.trap_mapped(coarse, 8e-12, 4e-12) == pytest.approx(fine, abs=0.2e6)
    assert pfd_pump.trap_mapped(fine, 4e-12, 8e-12) == pytest.approx(coarse, abs=0.2e6)
    assert pfd_pump.trap_mapped(4.8e9, 4e-12, 4e-12) == pytest.approx(4.8e9)
    with pytest.raises(MeasureError):
        pfd_pump.trap_mapped(70e9, 8e-12, 4e-12)
    with pytest.raises(MeasureError):
        pfd_pump.trap_mapped(float("nan"), 8e-12, 4e-12)


def test_nearer_neighbour_within_the_margin():
    probes = (bank_frequency(4), bank_frequency(10))
    # band 4 steps 62 MHz up: at 4.770 GHz band 5 is predicted at 4.832 GHz, 2 MHz farther than band 4
    assert pfd_pump.nearer_neighbour(4, 4.770e9, 4.8e9, (4, 10), probes) == 4
    assert pfd_pump.nearer_neighbour(4, 4.770e9, 4.8e9, (4, 10), probes, margin=3e6) == 5
    assert pfd_pump.nearer_neighbour(4, 4.765e9, 4.8e9, (4, 10), probes, margin=3e6) == 5
    assert pfd_pump.nearer_neighbour(4, 4.790e9, 4.8e9, (4, 10), probes, margin=3e6) == 4


def test_both_charge_runs_start_with_the_detector_reset():
    assert pfd_pump.DETECTOR_RESET.startswith(".ic ")
    for node in ("xpfd.uq)=0", "xpfd.dq)=0", "xpfd.uqb)={vdd}", "xpfd.dqb)={vdd}"):
        assert node in pfd_pump.DETECTOR_RESET
    assert pfd_pump.DETECTOR_RESET in pfd_pump.filter_body(type("B", (), {"vdd": 1.8})(), 400e-15)


class Captured(Exception):
    pass


def held_deck(vtune):
    """Body and control of the held run that held_charges writes, caught before ngspice runs."""
    class Bench:
        vdd = 1.8

        def run(self, name, body, control=None):
            raise Captured(body, control)

    with pytest.raises(Captured) as caught:
        pfd_pump.held_charges(Bench(), vtune)
    return caught.value.args


def test_held_run_starts_with_the_detector_reset():
    body, _ = held_deck(0.92)
    assert ".ic v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.uqb)=1.8 v(xpfd.dqb)=1.8" in body
    assert "Vout out 0 0.920000" in body


def test_held_run_stops_after_the_last_measured_cycle():
    _, control = held_deck(0.92)
    stop = pfd_pump.detector.plan(pfd_pump.detector.GAIN_LAGS, held=False)[4]
    assert f"tran 2p {stop:.4e} 0 {pfd_pump.HELD_STEP * 1e12:.3g}p" in control
    assert stop < pfd_pump.detector.plan(pfd_pump.detector.GAIN_LAGS)[4] - 2 * pfd_pump.detector.HELD


def test_free_running_decks_use_trap_and_klu():
    class Captured(Exception):
        pass

    class Bench:
        vdd = 1.8
        root = pathlib.Path("/nowhere")

        def run(self, name, body, control=None):
            raise Captured(control)

    with pytest.raises(Captured) as caught:
        pfd_pump.free_running(Bench(), "osc_probe", [(4, 0.95)], 8e-9)
    lines = str(caught.value).splitlines()
    assert lines[:2] == ["option method=trap", "option klu"]
    assert "tran 8e-12 8e-09 0 8e-12" in lines


def test_filter_runs_print_at_the_step_under_their_ceiling():
    class Captured(Exception):
        pass

    class Bench:
        vdd = 1.8

        def run(self, name, body, control=None):
            raise Captured(control)

    with pytest.raises(Captured) as caught:
        pfd_pump.filter_runs(Bench(), 400e-15, [("locked", 0.9, 0.0), ("edge_low", 0.7, 0.0)])
    lines = str(caught.value).splitlines()
    assert lines.count("tran 3e-12 2.1e-08 0 4e-12") == 2
    assert pfd_pump.STEP <= pfd_pump.FILTER_CEILING < 5e-12


# seed loop

def closed_form(detector_gain, kvco, resistance, c1, delay):
    """Crossover (Hz) and margin (deg) of Kd Kv / (N s) (R + 1 / (s C1)) exp(-s delay)."""
    k = detector_gain * kvco / 32
    omega = np.sqrt(((k * resistance) ** 2 + np.sqrt((k * resistance) ** 4 + 4 * (k / c1) ** 2)) / 2)
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * resistance * c1) - omega * delay)


def parameters(detector_gain=100e-6, divider_delay=700e-12):
    lags = [-100e-12, 0.0, 100e-12]
    return {"reference": 150e6, "ratio": 32, "kvco": 250e6, "vtune_load": 0.0, "vtune_leak": [0.0, 0.0],
            "band": {"vtune": [0.5, 0.8, 1.0, 1.3], "freq": [4.6e9, 4.7e9, 4.8e9, 4.9e9]},
            "detector_gain": detector_gain, "pump_current": 110e-6, "reset_pulse": 600e-12,
            "detector_charge": {"lag": lags, "charge": [detector_gain * lag for lag in lags]},
            # C2 so small that the filter is R and C1 alone
            "filter": {"r": 12.7e3, "c1": 37e-12, "c2": 1e-18}, "divider_delay": divider_delay}


def test_seed_loop_matches_the_closed_form():
    delay = 0.5 / 150e6 + 700e-12
    for gain, kvco in ((100e-6, 250e6), (91e-6, 175e6), (200e-6, 250e6)):
        rows, least, greatest, margin = pfd_pump.seed_loop(parameters(gain), [(3, "vt_lo", 0.66, kvco)])
        bandwidth, expected = closed_form(gain, kvco, 12.7e3, 37e-12, delay)
        assert least == greatest == rows[0]["bandwidth"]
        assert least == pytest.approx(bandwidth, rel=1e-4)
        assert margin == pytest.approx(expected, abs=0.01)
    # 1.613 MHz and 75.8 deg with 100 uA and 250 MHz/V, 3.2 MHz at twice the gain
    assert closed_form(100e-6, 250e6, 12.7e3, 37e-12, delay)[0] == pytest.approx(1.613e6, rel=1e-3)
    assert closed_form(200e-6, 250e6, 12.7e3, 37e-12, delay)[0] == pytest.approx(3.18e6, rel=1e-2)


def test_seed_loop_counts_the_divider_delay():
    _, _, _, with_delay = pfd_pump.seed_loop(parameters(), [(4, "lock", 0.9, 250e6)])
    _, _, _, without = pfd_pump.seed_loop(parameters(divider_delay=0.0), [(4, "lock", 0.9, 250e6)])
    bandwidth = closed_form(100e-6, 250e6, 12.7e3, 37e-12, 0.0)[0]
    assert without - with_delay == pytest.approx(np.degrees(2 * np.pi * bandwidth * 700e-12), abs=0.01)


def test_seed_loop_picks_the_worst_in_both_orders():
    points = [(3, "vt_lo", 0.66, 175e6), (4, "lock", 0.86, 270e6), (4, "greatest", 0.99, 290e6)]
    expected = [closed_form(100e-6, kvco, 12.7e3, 37e-12, 0.5 / 150e6 + 700e-12) for *_, kvco in points]
    for order in (points, points[::-1]):
        rows, least, greatest, margin = pfd_pump.seed_loop(parameters(), order)
        assert least == pytest.approx(expected[0][0], rel=1e-4)
        assert greatest == pytest.approx(expected[2][0], rel=1e-4)
        # the margin falls as the crossover moves up into the delay
        assert margin == pytest.approx(min(m for _, m in expected), abs=0.01)
        assert [row["label"] for row in rows] == [p[1] for p in order]


def test_seed_loop_refuses_missing_or_garbled_inputs():
    with pytest.raises(MeasureError):
        pfd_pump.seed_loop(parameters(), [])
    for kvco in (0.0, -175e6, float("nan")):
        with pytest.raises(MeasureError):
            pfd_pump.seed_loop(parameters(), [(3, "vt_lo", 0.66, kvco)])
    for key, value in (("detector_gain", None), ("detector_gain", float("nan")), ("divider_delay", -1e-12),
                       ("filter", {"r": 12.7e3, "c1": 37e-12}), ("vtune_load", "fF")):
        garbled = parameters()
        if value is None:
            del garbled[key]
        else:
            garbled[key] = value
        with pytest.raises(MeasureError):
            pfd_pump.seed_loop(garbled, [(3, "vt_lo", 0.66, 175e6)])


def reading(code, shift=0.0):
    levels = LEVELS
    return {"code": code, "freqs": [curve(v) + shift for v in levels], "gains": [slope(v) for v in levels], "load": 300e-15}


def test_holds_lock_between_the_thresholds():
    # curve() runs from 4.6 GHz at 0.70 V to 4.701 GHz at 1.21 V
    assert pfd_pump.holds_lock(reading(4, 4.8e9 - curve(0.9)))
    assert not pfd_pump.holds_lock(reading(4, 4.8e9 - curve(0.69)))
    assert not pfd_pump.holds_lock(reading(4, 4.8e9 - curve(1.22)))
    falling = reading(4, 4.8e9 - curve(0.9))
    falling["freqs"] = [falling["freqs"][0], falling["freqs"][2], falling["freqs"][1]]
    assert pfd_pump.holds_lock(falling)
    with pytest.raises(KeyError):
        pfd_pump.holds_lock({"gains": [1, 2, 3]})


def test_clear_of_target_moves_the_neighbour_by_the_predicted_step():
    probes = (bank_frequency(4), bank_frequency(10))
    # band 5 lies 62 MHz above band 4, so it starts at 4.812 GHz, within 20 MHz of the target
    inner = reading(4, 4.75e9 - curve(0.70))
    assert not pfd_pump.clear_of_target(5, inner, (4, 10), probes)
    assert not pfd_pump.clear_of_target(3, inner, (4, 10), probes)
    assert pfd_pump.clear_of_target(5, reading(4, 4.76e9 - curve(0.70)), (4, 10), probes)
    low = reading(4, 4.79e9 - curve(1.21))
    assert pfd_pump.clear_of_target(3, low, (4, 10), probes)
    assert not pfd_pump.clear_of_target(5, low, (4, 10), probes)


def test_lock_bands_walk_out_to_the_first_band_that_cannot_hold():
    probes = (bank_frequency(4), bank_frequency(10))
    # Band 4 spans 4.742 to 4.894 GHz over the window and the steps are about 60 MHz, so bands 3 and 4
    # hold 4.80 GHz, band 5 starts 4 MHz above it and band 2 ends 23 MHz below it.
    offsets = {code: bank_frequency(code) - bank_frequency(4) for code in range(16)}
    every = {code: reading(code, 4.742e9 - curve(0.70) + offsets[code]) for code in range(16)}
    assert [c for c in range(16) if pfd_pump.holds_lock(every[c])] == [3, 4]
    ran = []

    def run(codes):
        ran.append(sorted(codes))
        return {code: every[code] for code in codes}

    found = pfd_pump.model.lock_bands({4: every[4]}, 4, pfd_pump.holds_lock,
                                      lambda reach, inner: pfd_pump.clear_of_target(reach, inner, (4, 10), probes), run)
    assert sorted(found) == [3, 4, 5]
    assert ran == [[3, 5]]
    found = pfd_pump.model.lock_bands({3: every[3]}, 3, pfd_pump.holds_lock, lambda reach, inner: False, run)
    assert sorted(found) == [2, 3, 4, 5]


def test_loop_points_at_the_lock_point_thresholds_and_an_inner_peak():
    def peaked(v):
        return 4.8e9 + 300e6 * (v - 0.95) - 400e6 * (v - 0.95) ** 3 / 3

    def peaked_slope(v):
        return 300e6 - 400e6 * (v - 0.95) ** 2

    holding = {4: {"freqs": [peaked(v) for v in LEVELS], "gains": [peaked_slope(v) for v in LEVELS]}}
    points = pfd_pump.loop_points(holding, LEVELS)
    labels = {label: (at, gain) for _, label, at, gain in points}
    assert sorted(labels) == ["greatest", "lock", "vt_hi", "vt_lo"]
    assert labels["lock"][0] == pytest.approx(0.95, abs=1e-6)
    assert labels["vt_lo"] == (0.70, peaked_slope(0.70))
    assert labels["vt_hi"] == (1.21, peaked_slope(1.21))
    assert labels["greatest"][1] == pytest.approx(300e6, rel=1e-3)
    # a band that does not reach 4.80 GHz in the window has no lock point
    with pytest.raises(MeasureError):
        pfd_pump.loop_points({4: {"freqs": [peaked(v) + 200e6 for v in LEVELS],
                                  "gains": [peaked_slope(v) for v in LEVELS]}}, LEVELS)


def test_loop_parameters_pass_the_model_s_checks():
    lock = {"levels": LEVELS, "freqs": [curve(v) for v in LEVELS], "gains": [slope(v) for v in LEVELS],
            "kvco": 270e6, "divider_delay": 900e-12}
    found = {"lag": np.array([-100e-12, 0.0, 100e-12]), "charge": np.array([-1e-14, 1e-16, 1e-14]), "reset_pulse": 700e-12}
    values = pfd_pump.loop_parameters(lock, found, 97e-6, 104e-6, {"r": 15e3, "c1": 41e-12, "c2": 0.68e-12}, 450e-15)
    checked = pfd_pump.loop_model.checked(values)
    assert checked["detector_gain"] == 97e-6 and checked["divider_delay"] == 900e-12
    assert checked["vtune_load"] == 450e-15
    assert checked["band"]["freq"][0] == pytest.approx(curve(0.70), abs=1e3)


def test_lock_band_deck_carries_the_divider_into_the_detector():
    class Bench:
        vdd = 1.8
        root = pathlib.Path("/nowhere")

    deck = pfd_pump.oscillator_deck(Bench(), [(4, 0.95), (4, 1.0)], chain=True)
    assert "Xdivider0 div8 fb vdd 0 div4" in deck and "Xpfd refin fb up upb dn dnb vdd 0 pfd" in deck
    assert "Xsecond0 q0 div4" in deck and deck.count("tspc_div2") == 4
    assert "div4" not in pfd_pump.oscillator_deck(Bench(), [(4, 0.95)])


def test_point_readings_cancel_a_straight_drift():
    levels = pfd_pump.point_levels(LEVELS)
    assert levels[:3] == pytest.approx([0.925, 0.975, 0.925])
    # 1 MHz of drift per reading, which two copies used to cancel
    readings = [curve(v) + 1e6 * k for k, v in enumerate(levels)]
    freqs, gains = pfd_pump.point_readings(readings)
    for level, freq, gain, middle in zip(LEVELS, freqs, gains, (1, 4, 7)):
        assert gain == pytest.approx(slope(level), rel=1e-3)
        assert freq == pytest.approx(curve(level) + 1e6 * middle, abs=0.2e6)
    # a reading taken above and below the other way round gives the gain's sign away
    swapped = [readings[1], readings[0], readings[1]] + readings[3:]
    assert pfd_pump.point_readings(swapped)[1][0] < 0


def test_point_readings_refuse_a_missing_or_garbled_reading():
    readings = [curve(v) for v in pfd_pump.point_levels(LEVELS)]
    for garbled in (readings[:-1], readings[:2] + [float("nan")] + readings[3:], []):
        with pytest.raises(MeasureError):
            pfd_pump.point_readings(garbled)
