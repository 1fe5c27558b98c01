import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def sine(frequency, duration, step=1e-12):
    time = np.arange(0, duration, step)
    return time, 0.9 - 0.9 * np.cos(2 * np.pi * frequency * time)


# edges and periods

def test_rising_edges_of_a_sine():
    time, value = sine(150e6, 40e-9, step=10e-12)
    edges = measure.edge_times(time, value, 0.9)
    assert edges[1] - edges[0] == pytest.approx(1 / 150e6, rel=1e-4)
    assert edges[0] == pytest.approx(0.25 / 150e6, rel=1e-3)


def test_falling_edges_sit_half_a_period_later():
    time, value = sine(150e6, 40e-9, step=10e-12)
    rising = measure.edge_times(time, value, 0.9)
    falling = measure.edge_times(time, value, 0.9, rising=False)
    assert falling[0] == pytest.approx(0.75 / 150e6, rel=1e-3)
    assert rising[1] - falling[0] == pytest.approx(0.5 / 150e6, rel=1e-3)


def test_interpolated_edge_between_points():
    edges = measure.edge_times([0, 1, 2], [0, 0.5, 1.5], 1.0)
    assert edges == pytest.approx([1.5])


def test_frequency_and_periods():
    time, value = sine(4.8e9, 5e-9)
    edges = measure.edge_times(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(4.8e9, rel=1e-4)
    assert measure.periods(edges) == pytest.approx(np.full(len(edges) - 1, 1 / 4.8e9), rel=1e-3)


def test_garbled_waveforms_raise():
    with pytest.raises(measure.MeasureError):
        measure.edge_times([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edge_times([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.edge_times([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.periods([2e-9, 1e-9])


# counts

def test_count_of_fast_edges_in_each_slow_period():
    fast = np.arange(0, 100e-9, 1 / 4.8e9) + 10e-12
    slow = np.arange(1e-9, 60e-9, 32 / 4.8e9)
    assert list(measure.counts_between(fast, slow)) == [32] * (len(slow) - 1)


def test_count_catches_a_missing_edge():
    fast = np.arange(0, 100e-9, 1 / 4.8e9) + 10e-12
    fast = np.delete(fast, 40)
    slow = np.arange(1e-9, 30e-9, 32 / 4.8e9)
    assert list(measure.counts_between(fast, slow))[:2] == [32, 31]


def test_count_needs_fast_edges_spanning():
    with pytest.raises(measure.MeasureError):
        measure.counts_between([5e-9, 6e-9], [1e-9, 7e-9])


# phase error

def test_phase_error_sign_and_size():
    reference = np.arange(1, 11) * 1e-9
    assert measure.phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert measure.phase_errors(reference, reference - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_phase_error_takes_the_nearest_edge():
    reference = np.array([10e-9, 20e-9])
    feedback = np.array([9.9e-9, 15e-9, 20.2e-9, 30e-9])
    assert measure.phase_errors(reference, feedback) == pytest.approx([-0.1e-9, 0.2e-9])


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([1e-9], [])


# settling

def test_settling_time_of_a_decay():
    times = np.arange(0, 5e-6, 1 / 150e6)
    errors = 1e-9 * np.exp(-times / 0.5e-6) * np.cos(2 * np.pi * 1e6 * times)
    settled = measure.settling_time(times, errors, 50e-12)
    assert 0.5e-6 * np.log(20) * 0.8 < settled < 0.5e-6 * np.log(20) * 1.1


def test_settling_time_counts_a_late_excursion():
    times = np.arange(0, 5e-6, 1 / 150e6)
    errors = np.zeros(len(times))
    errors[300] = -60e-12
    assert measure.settling_time(times, errors, 50e-12) == pytest.approx(times[301])


def test_settling_time_is_none_when_never_settled():
    times = np.arange(0, 5e-6, 1 / 150e6)
    errors = np.full(len(times), 0.2e-9)
    errors[:10] = 0
    assert measure.settling_time(times, errors, 50e-12) is None


def held_record():
    """+80 ps before 3 us and after 4 us, alternating +10 and -30 ps from 3 to 4 us."""
    times = np.arange(0, 5e-6, 1e-8)
    errors = np.where(np.arange(len(times)) % 2 == 0, 10e-12, -30e-12)
    outside = (times < 3e-6 - 1e-12) | (times > 4e-6 + 1e-12)
    return times, np.where(outside, 80e-12, errors)


def test_window_mean_magnitude_reads_only_the_window():
    times, errors = held_record()
    assert measure.window_mean_magnitude(times, errors, 3e-6, 4e-6) == pytest.approx(20e-12, rel=0.05)
    assert measure.window_mean_magnitude(times, errors, 0, 5e-6) > 50e-12
    with pytest.raises(measure.MeasureError):
        measure.window_mean_magnitude(times, errors, 5e-6, 6e-6)


def test_window_mean_keeps_the_sign():
    times, errors = held_record()
    assert measure.window_mean(times, errors, 3e-6, 4e-6) == pytest.approx(-10e-12, rel=0.1)
    assert measure.window_mean(times, -errors, 3e-6, 4e-6) == pytest.approx(10e-12, rel=0.1)
    assert measure.window_mean(times, errors, 0, 2e-6) == pytest.approx(80e-12)


def test_window_mean_refuses_an_empty_window_or_garbled_record():
    times, errors = held_record()
    with pytest.raises(measure.MeasureError):
        measure.window_mean(times, errors, 6e-6, 7e-6)
    errors[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.window_mean(times, errors, 0, 5e-6)


# worst of a sweep

def test_worst_in_both_orders():
    assert measure.worst([1.0, 3.0, 2.0]) == (3.0, 1)
    assert measure.worst([3.0, 1.0, 2.0]) == (3.0, 0)
    assert measure.worst([1.0, 3.0, 2.0], largest=False) == (1.0, 0)
    assert measure.worst([3.0, 2.0, 1.0], largest=False) == (1.0, 2)


def test_worst_refuses_bad_sweeps():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, np.nan])


# crossing and band search

def test_crossing_in_both_directions():
    assert measure.crossing([0.5, 0.9, 1.3], [4.7e9, 4.8e9, 4.9e9], 4.85e9) == pytest.approx(1.1)
    assert measure.crossing([0.5, 0.9, 1.3], [4.9e9, 4.8e9, 4.7e9], 4.85e9) == pytest.approx(0.7)
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.5, 0.9], [4.7e9, 4.75e9], 4.8e9)
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.5, 0.9, 1.3], [4.7e9, 4.9e9, 4.8e9], 4.8e9)


def bands(descending):
    table = 5.3e9 - 58e6 * np.arange(16)
    return table if descending else table[::-1]


@pytest.mark.parametrize("descending", [True, False])
def test_band_search_finds_the_closest_band(descending):
    table = bands(descending)
    for target in (4.45e9, 4.8e9, 4.83e9, 5.2e9):
        code, seen = measure.band_search(lambda code: table[code], target, descending=descending)
        assert code == int(np.argmin(np.abs(table - target)))
        assert len(seen) <= 6


def test_band_search_refuses_a_dead_band():
    with pytest.raises(measure.MeasureError):
        measure.band_search(lambda code: 0.0, 4.8e9)


# waveform files

def test_read_waveforms(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(fb)\n 0 0\n 1e-9 1.8\n")
    table = measure.read_waveforms(path)
    assert list(table) == ["time", "v(fb)"]
    assert table["v(fb)"][1] == 1.8


def test_read_waveforms_refuses_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(tmp_path / "missing.txt")
    path = tmp_path / "short.txt"
    path.write_text(" time v(fb)\n 0 0\n 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path)
    path.write_text(" time v(fb)\n 0 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path)
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path)


# chain delay

def test_chain_delay_sums_the_stages():
    clock = np.arange(0, 10e-9, 0.2e-9)
    half = clock[::2] + 50e-12
    quarter = half[::2] + 70e-12
    assert measure.chain_delay([clock, half, quarter]) == pytest.approx(120e-12)
    assert measure.chain_delay([clock, quarter + 30e-12]) == pytest.approx(150e-12)


def test_chain_delay_refuses_a_dead_stage():
    with pytest.raises(measure.MeasureError):
        measure.chain_delay([[1e-9, 2e-9], []])
    with pytest.raises(measure.MeasureError):
        measure.chain_delay([[5e-9], [1e-9]])
    with pytest.raises(measure.MeasureError):
        measure.chain_delay([[1e-9]])


def test_centred_count_ignores_a_coincident_edge():
    fast = np.arange(0, 100e-9, 1 / 4.8e9)
    slow = fast[10::32][:6] + 1e-12
    slow[2] -= 2e-12
    assert list(measure.counts_between(fast, slow)) != [32] * 5
    assert list(measure.counts_between(fast, measure.centred(slow, fast))) == [32] * 5


def test_centred_count_keeps_a_real_miscount():
    fast = np.arange(0, 100e-9, 1 / 4.8e9)
    slow = np.concatenate([fast[10:75:32], fast[107::32][:3]]) + 50e-12
    assert list(measure.counts_between(fast, measure.centred(slow, fast))) == [32, 32, 33, 32, 32]


def test_centred_needs_an_earlier_fast_edge():
    with pytest.raises(measure.MeasureError):
        measure.centred([0.5e-9, 2e-9], np.arange(1e-9, 3e-9, 0.2e-9))


# twin difference moved by an offset

def test_twin_shift_known_answer():
    nominal = np.array([-100e-12, -90e-12, -70e-12, -40e-12])
    shifted = nominal + np.array([0.5e-12, -3e-12, 1e-12, 2e-12])
    assert measure.twin_shift(nominal, shifted) == pytest.approx((3.0, 1))


def test_twin_shift_takes_the_move_not_the_magnitudes():
    nominal = np.array([-100e-12, -5e-12])
    shifted = np.array([-100e-12, 5e-12])
    assert measure.twin_shift(nominal, shifted) == pytest.approx((10.0, 1))
    assert measure.twin_shift(-nominal, -shifted) == pytest.approx((10.0, 1))


def test_twin_shift_picks_the_worst_in_either_order():
    nominal = np.array([-100e-12, -80e-12, -60e-12, -40e-12])
    early = nominal + np.array([0, 4e-12, 1e-12, 0])
    late = nominal + np.array([0, 1e-12, 0, -4e-12])
    assert measure.twin_shift(nominal, early) == pytest.approx((4.0, 1))
    assert measure.twin_shift(nominal, late) == pytest.approx((4.0, 3))
    assert measure.twin_shift(early, nominal)[0] == pytest.approx(4.0)


def test_twin_shift_garbled_input_raises():
    with pytest.raises(measure.MeasureError):
        measure.twin_shift([], [])
    with pytest.raises(measure.MeasureError):
        measure.twin_shift([-100e-12, -90e-12], [-100e-12])
    with pytest.raises(measure.MeasureError):
        measure.twin_shift([-100e-12, np.nan], [-100e-12, -90e-12])
    with pytest.raises(measure.MeasureError):
        measure.twin_shift([-100e-12, -90e-12], [np.nan, -90e-12])
    with pytest.raises(measure.MeasureError):
        measure.twin_shift([0.0, -90e-12], [-1e-12, -90e-12])
    with pytest.raises(measure.MeasureError):
        measure.twin_shift([[-100e-12, -90e-12]], [[-100e-12, -90e-12]])
