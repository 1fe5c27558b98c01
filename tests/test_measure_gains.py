import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


# band-curve gains

def test_local_gains_of_a_bent_curve():
    vtune = np.round(np.arange(0.5, 1.31, 0.1), 2)
    freq = 4.8e9 + 300e6 * (vtune - 0.9) - 500e6 * (vtune - 0.9) ** 2
    least, greatest = measure.local_gains(vtune, freq)
    # slopes of the chords 0.7-0.8 and 1.1-1.2
    assert greatest == pytest.approx(300e6 + 500e6 * 0.3, rel=1e-6)
    assert least == pytest.approx(300e6 - 500e6 * 0.5, rel=1e-6)


def test_local_gains_ignore_points_outside_the_window():
    vtune = np.round(np.arange(0.5, 1.31, 0.1), 2)
    freq = 4.8e9 + 200e6 * vtune
    freq[0] -= 100e6
    freq[-1] += 100e6
    assert measure.local_gains(vtune, freq) == pytest.approx((200e6, 200e6), rel=1e-6)


def test_local_gains_need_the_window_covered():
    with pytest.raises(measure.MeasureError):
        measure.local_gains([0.8, 0.9, 1.0, 1.1], [1, 2, 3, 4])
    with pytest.raises(measure.MeasureError):
        measure.local_gains([0.7, 1.2, 0.9], [1, 2, 3])


def test_gain_at_a_point_keeps_its_sign():
    vtune = np.linspace(0.5, 1.3, 9)
    assert measure.gain_at(vtune, 4.8e9 - 250e6 * vtune, 0.95) == pytest.approx(-250e6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(vtune, vtune, 1.28)


# detector gain

def test_detector_gain_of_an_ideal_pump():
    lags = np.array([-20e-12, -10e-12, 0, 10e-12, 20e-12])
    charges = 120e-6 * lags + 3e-15
    assert measure.detector_gain(lags, charges) == pytest.approx(120e-6, rel=1e-9)


def test_detector_gain_sign_follows_the_charge():
    lags = np.array([20e-12, -20e-12])
    assert measure.detector_gain(lags, -240e-6 * lags) == pytest.approx(-240e-6, rel=1e-9)


def test_detector_gain_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.detector_gain([1e-12], [1e-16])
    with pytest.raises(measure.MeasureError):
        measure.detector_gain([1e-12, 1e-12], [1e-16, 2e-16])
    with pytest.raises(measure.MeasureError):
        measure.detector_gain([1e-12, 2e-12], [np.nan, 2e-16])


# spur

def test_tone_amplitude_picks_its_own_frequency():
    time = np.linspace(0, 40e-9, 20001)
    ripple = 2e-3 * np.sin(2 * np.pi * 150e6 * time + 0.3) + 5e-3 * np.sin(2 * np.pi * 300e6 * time) + 0.9
    assert measure.tone_amplitude(time, ripple, 150e6) == pytest.approx(2e-3, rel=1e-3)
    assert measure.tone_amplitude(time, ripple, 300e6) == pytest.approx(5e-3, rel=1e-3)


def test_tone_amplitude_needs_a_whole_period():
    time = np.linspace(0, 5e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(time), 150e6)


def test_spur_of_a_known_ripple():
    # 300 MHz/V and 1 mV at 150 MHz: beta = 2e-3, sideband -60 dBc
    assert measure.spur_dbc(300e6, 1e-3, 150e6) == pytest.approx(-60.0, abs=1e-9)
    assert measure.spur_dbc(600e6, 1e-3, 150e6) == pytest.approx(-60.0 + 6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(300e6, 0, 150e6)


# model against transistors

def test_correction_error_known_answer():
    transistors = np.array([-100, -90, -80, -70, -60, -55, -50, -45, -40, -50.0])
    model = transistors.copy()
    model[4] += 5
    # the transistors' correction at the last edge is 50 ps, so 5 ps is 10 %
    error, edge = measure.correction_error_pct(model, transistors)
    assert error == pytest.approx(10.0)
    assert edge == 4


def test_correction_error_picks_the_worst_in_either_order():
    transistors = np.array([-100, -80, -60, -50.0])
    early = transistors + np.array([0, 10, 2, 0])
    late = transistors + np.array([0, 2, 10, 0])
    assert measure.correction_error_pct(early, transistors) == pytest.approx((20.0, 1))
    assert measure.correction_error_pct(late, transistors) == pytest.approx((20.0, 2))


def test_correction_error_ignores_a_common_offset_but_not_a_scale():
    transistors = np.array([-100, -80, -60, -50.0])
    assert measure.correction_error_pct(transistors + 7, transistors)[0] == pytest.approx(0.0)
    assert measure.correction_error_pct(2 * transistors, transistors)[0] == pytest.approx(100.0)


def test_correction_error_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.correction_error_pct([1, 2], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.correction_error_pct([0, 1], [5, 5])
    with pytest.raises(measure.MeasureError):
        measure.correction_error_pct([0, np.inf], [0, 1])
