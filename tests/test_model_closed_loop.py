import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

GRID = np.logspace(3, 11, 4001)


def second_order(natural, damping):
    """Open-loop gain of the type-2 loop whose closed loop is (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)."""
    s = 1j * GRID
    return (2 * damping * natural * s + natural ** 2) / s ** 2


def known_corner(natural, damping):
    a = 1 + 2 * damping ** 2
    return natural * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def known_peaking(damping):
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    return 10 * math.log10((1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x))


# closed-loop -3 dB and peaking

@pytest.mark.parametrize("damping", [0.5, 0.707, 1.0])
def test_second_order_loop_known_answer(damping):
    natural = 2 * math.pi * 1.2e6
    corner, peaking = measure.closed_loop(GRID, second_order(natural, damping))
    assert corner == pytest.approx(known_corner(natural, damping), rel=1e-3)
    assert peaking == pytest.approx(known_peaking(damping), abs=0.01)


def test_damping_of_0707_gives_2_06_wn_and_2_1_db():
    natural = 2 * math.pi * 1e6
    corner, peaking = measure.closed_loop(GRID, second_order(natural, 1 / math.sqrt(2)))
    assert corner == pytest.approx(2.058e6, rel=2e-3)
    assert peaking == pytest.approx(2.09, abs=0.01)


def test_first_order_loop_has_its_crossover_as_corner_and_no_peaking():
    crossover = 2 * math.pi * 2e6
    corner, peaking = measure.closed_loop(GRID, crossover / (1j * GRID))
    assert corner == pytest.approx(2e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-4)


def test_lower_damping_peaks_more_in_either_order():
    natural = 2 * math.pi * 1e6
    results = [measure.closed_loop(GRID, second_order(natural, damping))[1] for damping in (0.4, 1.2)]
    assert results[0] > results[1] + 2
    results = [measure.closed_loop(GRID, second_order(natural, damping))[1] for damping in (1.2, 0.4)]
    assert results[1] > results[0] + 2


def test_closed_loop_refuses_garbled_input():
    gain = second_order(2 * math.pi * 1e6, 0.7)
    with pytest.raises(measure.MeasureError):
        measure.closed_loop(GRID[::-1], gain)
    with pytest.raises(measure.MeasureError):
        measure.closed_loop(GRID[:-1], gain)
    with pytest.raises(measure.MeasureError):
        measure.closed_loop(GRID, np.where(GRID > 1e7, np.nan, gain))
    # a grid that starts above the crossover or ends inside the closed loop's band
    with pytest.raises(measure.MeasureError):
        measure.closed_loop(GRID[GRID > 1e7], gain[GRID > 1e7])
    with pytest.raises(measure.MeasureError):
        measure.closed_loop(GRID[GRID < 2e6], gain[GRID < 2e6])


# point gain of a band curve

VTUNE = np.round(np.arange(0.5, 1.31, 0.1), 2)


def bent(v):
    return 4.8e9 + 75e6 * np.tanh((v - 0.9) / 0.25) + 50e6 * (v - 0.9) ** 2


def bent_slope(v):
    return 300e6 / np.cosh((v - 0.9) / 0.25) ** 2 + 100e6 * (v - 0.9)


def test_point_gain_of_a_cubic_is_exact():
    freq = 4.8e9 + 300e6 * (VTUNE - 0.9) - 400e6 * (VTUNE - 0.9) ** 2 + 200e6 * (VTUNE - 0.9) ** 3
    for at in (0.5, 0.667, 0.95, 1.266, 1.3):
        slope = 300e6 - 800e6 * (at - 0.9) + 600e6 * (at - 0.9) ** 2
        assert measure.point_gain(VTUNE, freq, at) == pytest.approx(slope, rel=1e-9)


def test_point_gain_follows_a_bent_curve_at_the_thresholds():
    for at in (0.667, 0.737, 1.146, 1.266):
        assert measure.point_gain(VTUNE, bent(VTUNE), at) == pytest.approx(bent_slope(at), rel=0.01)


def test_point_gain_takes_an_array_and_keeps_the_sign():
    at = np.array([0.7, 0.95, 1.2])
    falling = measure.point_gain(VTUNE, 9.6e9 - bent(VTUNE), at)
    assert falling == pytest.approx(-bent_slope(at), rel=0.01)
    assert measure.point_gain(VTUNE, bent(VTUNE), 0.7) > measure.point_gain(VTUNE, bent(VTUNE), 1.2)


def test_point_gain_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.point_gain(VTUNE, bent(VTUNE), 1.35)
    with pytest.raises(measure.MeasureError):
        measure.point_gain(VTUNE, bent(VTUNE), [0.7, 0.45])
    with pytest.raises(measure.MeasureError):
        measure.point_gain(VTUNE[:3], bent(VTUNE[:3]), 0.6)
    with pytest.raises(measure.MeasureError):
        measure.point_gain(VTUNE[::-1], bent(VTUNE), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.point_gain(VTUNE, np.where(VTUNE > 1, np.nan, bent(VTUNE)), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.point_gain(VTUNE, bent(VTUNE), float("nan"))


# frequency read from a fixed-step trapezoidal run

def trapezoidal_crossings(frequency, step, cycles=40):
    """Rising zero crossings of a lossless resonance at frequency, integrated by the trapezoidal rule."""
    omega = 2 * math.pi * frequency
    system = np.array([[0.0, omega], [-omega, 0.0]])
    advance = np.linalg.solve(np.eye(2) - step / 2 * system, np.eye(2) + step / 2 * system)
    state, values = np.array([0.0, 1.0]), []
    for _ in range(int(cycles / (frequency * step))):
        values.append(state[0])
        state = advance @ state
    time = step * np.arange(len(values))
    return measure.edge_times(time, np.asarray(values), 0.0)


@pytest.mark.parametrize("step", [2e-12, 4e-12])
def test_trapezoidal_frequency_recovers_the_resonance(step):
    read = measure.frequency(trapezoidal_crossings(4.8e9, step))
    assert 4.8e9 - read > 1e6
    assert measure.trapezoidal_frequency(read, step) == pytest.approx(4.8e9, abs=0.05e6)


def test_trapezoidal_frequency_grows_with_the_step_in_either_order():
    low = measure.trapezoidal_frequency(4.8e9, 2e-12) - 4.8e9
    high = measure.trapezoidal_frequency(4.8e9, 4e-12) - 4.8e9
    assert 1.2e6 < low < 1.5e6
    assert high == pytest.approx(4 * low, rel=0.02)


def test_trapezoidal_frequency_refuses_garbled_input():
    for frequency, step in ((0.0, 2e-12), (4.8e9, 0.0), (4.8e9, -2e-12), (float("nan"), 2e-12), (4.8e9, 60e-12)):
        with pytest.raises(measure.MeasureError):
            measure.trapezoidal_frequency(frequency, step)
