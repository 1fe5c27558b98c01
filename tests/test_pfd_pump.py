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


def test_nearest_band_in_both_directions():
    assert pfd_pump.nearest_band((4, 10), (4.62e9, 4.98e9), 4.8e9) == 7
    assert pfd_pump.nearest_band((10, 4), (4.98e9, 4.62e9), 4.8e9) == 7
    assert pfd_pump.nearest_band((4, 10), (4.62e9, 4.98e9), 6e9) == 15
    with pytest.raises(MeasureError):
        pfd_pump.nearest_band((4, 10), (4.8e9, 4.8e9), 4.8e9)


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
