import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import vco  # noqa: E402


def sine(freq, stop=4e-9, step=4e-12, phase=0.3, offset=0.0, size=0.6):
    time = np.arange(0, stop, step)
    return time, offset + size * np.sin(2 * np.pi * freq * time + phase)


# frequency and crossings

def test_frequency_of_a_sine():
    time, signal = sine(4.8e9)
    assert vco.frequency(time, signal, 1e-9) == pytest.approx(4.8e9, rel=1e-3)


def test_frequency_tells_half_from_double():
    time, signal = sine(2.4e9)
    assert vco.frequency(time, signal, 0) == pytest.approx(2.4e9, rel=1e-3)


def test_crossings_are_rising_only():
    time = np.linspace(0, 1, 1001)
    edges = vco.rising_crossings(time, np.sin(2 * np.pi * 3 * time + 0.1))
    assert edges.size == 3
    assert np.allclose(np.diff(edges), 1 / 3, atol=1e-4)
    assert edges[0] == pytest.approx((1 - 0.1 / (2 * np.pi)) / 3, abs=1e-4)


def test_crossing_level():
    time = np.linspace(0, 1, 101)
    assert vco.rising_crossings(time, time, 0.25)[0] == pytest.approx(0.25)


def test_frequency_needs_enough_cycles():
    time, signal = sine(4.8e9, stop=0.5e-9)
    with pytest.raises(vco.MeasureError):
        vco.frequency(time, signal, 0)


def test_garbled_waveform_raises():
    time, signal = sine(4.8e9)
    signal[100] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.frequency(time, signal, 0)
    with pytest.raises(vco.MeasureError):
        vco.frequency(time[::-1], signal, 0)
    with pytest.raises(vco.MeasureError):
        vco.frequency(time[:-1], signal, 0)


def test_amplitude_is_half_the_peak_to_peak():
    time, signal = sine(4.8e9, offset=1.8, size=0.55)
    assert vco.amplitude(time, signal, 1e-9) == pytest.approx(0.55, rel=1e-3)


# band curves

def band(centre, gain=250.0):
    vtune = np.linspace(0.5, 1.3, 9)
    return vtune, centre + gain * (vtune - 0.9)


def test_overlap_share_in_either_order():
    # each band spans 200 MHz, steps of 100 and 150 MHz overlap by 100% and 33%
    curves = [band(4700), band(4800), band(4950)]
    assert vco.overlaps(curves) == pytest.approx([100, 100 * 50 / 150])
    assert min(vco.overlaps(curves[::-1])) == pytest.approx(100 * 50 / 150)


def test_overlap_negative_for_a_gap():
    assert vco.overlaps([band(4700), band(5000)])[0] == pytest.approx(-100 / 3)


def test_overlap_step_over_the_shared_levels():
    # a bent band swept at three levels next to its staircase neighbour: the step is 100 MHz at every level
    def bent(centre, vtune):
        return vtune, centre + 250 * (vtune - 0.9) + 400 * (vtune - 0.9) ** 2
    full = bent(4800, np.linspace(0.5, 1.3, 9))
    ends = bent(4700, np.array([0.5, 0.9, 1.3]))
    overlap = 100 * (ends[1].max() - full[1].min()) / 100
    assert vco.overlaps([ends, full]) == pytest.approx([overlap])
    assert vco.overlaps([full, ends]) == pytest.approx([overlap])
    with pytest.raises(vco.MeasureError):
        vco.overlaps([bent(4700, np.array([0.5, 1.3])), bent(4800, np.array([0.7, 0.9]))])


def test_sweep_holds_and_windows():
    corners = vco.sweep_corners([0.5, 0.9, 1.3], 24, 4)
    assert corners == [(0, 0.5), (24, 0.5), (28, 0.9), (34, 0.9), (38, 1.3), (44, 1.3)]
    assert vco.measure_windows([0.5, 0.9, 1.3], 24, 4) == [(20, 24), (30, 34), (40, 44)]
    assert vco.measure_windows([0.5, 0.6])[-1] == (33, 37)


def test_overlap_needs_two_distinct_bands():
    with pytest.raises(vco.MeasureError):
        vco.overlaps([band(4800)])
    with pytest.raises(vco.MeasureError):
        vco.overlaps([band(4800), band(4800)])


def test_lock_band_picks_the_nearest_to_the_preset():
    curves = [band(4700), band(4800), band(4900)]
    assert vco.lock_band(curves, 4800, 0.95) == 1
    assert vco.lock_band(curves[::-1], 4800, 0.95) == 1
    assert vco.lock_band(curves, 4760, 1.3) == 0
    assert vco.lock_band(curves, 4760, 0.5) == 1
    with pytest.raises(vco.MeasureError):
        vco.lock_band(curves, 6000, 0.95)


# line step

def ramp(rising, low=0.7, high=1.8, start=2e-6, full=10e-6):
    time = np.linspace(0, 30e-6, 3001)
    share = np.clip((time - start) / full, 0, 1)
    return time, (low + share * (high - low)) if rising else (high - share * (high - low))


def test_full_swing_time_of_a_ramp_both_ways():
    for rising in (True, False):
        time, line = ramp(rising)
        assert vco.full_swing_time(time, line, 0, 0.7, 1.8) == pytest.approx(10e-6, rel=1e-3)


def test_full_swing_time_tells_slow_from_fast():
    time, line = ramp(True, full=5e-6)
    assert vco.full_swing_time(time, line, 0, 0.7, 1.8) == pytest.approx(5e-6, rel=1e-3)


def test_unfinished_step_raises():
    time, line = ramp(True, full=60e-6)
    with pytest.raises(vco.MeasureError):
        vco.full_swing_time(time, line, 0, 0.7, 1.8)
    with pytest.raises(vco.MeasureError):
        vco.full_swing_time(time, line, 0, 1.8, 0.7)


# stress and files

def test_unit_stress_counts_on_and_off_units():
    outp = np.array([1.3, 2.3])
    outn = np.array([2.3, 1.3])
    assert vco.unit_stress(outp, outn, 0.7, 1.8, True, False) == pytest.approx(1.6)
    assert vco.unit_stress(outp, outn, 0.7, 1.8, False, True) == pytest.approx(0.5)
    assert vco.unit_stress(outp, outn, 0.0, 1.8, True, True) == pytest.approx(2.3)


def test_read_columns_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(vco.MeasureError):
        vco.read_columns(tmp_path / "absent.txt", 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp)\n" + "1 2 3\n" * 20)
    with pytest.raises(vco.MeasureError):
        vco.read_columns(garbled, 4)
    text = tmp_path / "text.txt"
    text.write_text("time v(outp)\n" + "1 x\n" * 20)
    with pytest.raises(vco.MeasureError):
        vco.read_columns(text, 2)


# start-up

def test_held_oscillation_starts_and_a_decaying_one_does_not():
    time = np.arange(0, 40e-9, 8e-12)
    carrier = np.sin(2 * np.pi * 4.8e9 * time)
    growing = 0.01 * np.minimum(np.exp(time / 4e-9), 50) * carrier
    decaying = 0.5 * np.exp(-time / 8e-9) * carrier
    middle, late = (20e-9, 25e-9), (35e-9, 40e-9)
    assert vco.starts(time, growing, middle, late)
    assert not vco.starts(time, decaying, middle, late)
    assert not vco.starts(time, 0.02 * carrier, middle, late)
    with pytest.raises(vco.MeasureError):
        vco.starts(time, growing, middle, (50e-9, 60e-9))


# lock points and gains

def test_lock_points_find_each_band_that_reaches_the_target():
    curves = [band(4700), band(4800), band(4900), band(5200)]
    found = dict(vco.lock_points(curves, 4800, 0.5, 1.3))
    assert sorted(found) == [0, 1, 2]
    assert found[0] == pytest.approx(1.3)
    assert found[1] == pytest.approx(0.9)
    assert found[2] == pytest.approx(0.5)
    assert [code for code, _ in vco.lock_points(curves, 4840, 0.7, 1.2)] == [1]


def test_lock_points_window_excludes_edges_beyond_it():
    curves = [band(4700, gain=250), band(4800), band(4900)]
    # band 0 reaches 4800 at 1.3 V and band 2 at 0.5 V, both outside 0.7 to 1.2 V
    assert [code for code, _ in vco.lock_points(curves, 4800, 0.7, 1.2)] == [1]
    assert [code for code, _ in vco.lock_points(curves[::-1], 4800, 0.7, 1.2)] == [1]


def test_lock_points_reject_a_falling_or_garbled_curve():
    vtune, freq = band(4800)
    with pytest.raises(vco.MeasureError):
        vco.lock_points([(vtune, freq[::-1])], 4800, 0.7, 1.2)
    with pytest.raises(vco.MeasureError):
        vco.lock_points([(vtune[:-1], freq)], 4800, 0.7, 1.2)


# load on vtune

PERIOD = 1 / 4.8e9


def charging(capacitance, step=0.02, leak=3e-6):
    """Current of a source that steps a capacitor by step at 10 ns, with a steady leak and the tank's ripple."""
    time = np.arange(0, 20e-9, 2e-12)
    tau = 0.2e-9
    rate = np.where(time >= 10e-9, np.exp(-(time - 10e-9) / tau) / tau, 0.0)
    ripple = 120e-6 * np.sin(2 * np.pi * 2 / PERIOD * time + 0.4)
    return time, leak + capacitance * step * rate + ripple


def test_load_capacitance_of_a_known_step():
    for capacitance in (0.25e-12, 0.5e-12):
        time, current = charging(capacitance)
        assert vco.load_capacitance(time, current, 10e-9, PERIOD, 20, 0.02) == pytest.approx(capacitance, rel=0.02)


def test_load_capacitance_sign_follows_the_step():
    time, current = charging(0.4e-12, step=-0.02)
    assert vco.load_capacitance(time, current, 10e-9, PERIOD, 20, -0.02) == pytest.approx(0.4e-12, rel=0.02)
    assert vco.load_capacitance(time, current, 10e-9, PERIOD, 20, 0.02) == pytest.approx(-0.4e-12, rel=0.02)


def test_load_capacitance_needs_the_windows():
    time, current = charging(0.4e-12)
    with pytest.raises(vco.MeasureError):
        vco.load_capacitance(time, current, 10e-9, PERIOD, 60, 0.02)
    with pytest.raises(vco.MeasureError):
        vco.load_capacitance(time, current, 10e-9, PERIOD, 20, 0.0)
    current[5] = np.nan
    with pytest.raises(measure.MeasureError):
        vco.load_capacitance(time, current, 10e-9, PERIOD, 20, 0.02)


# start-up margin

def tank(freq, gm, loss=1 / 700, inductance=1.16e-9, capacitance=0.95e-12):
    """Differential impedance of a parallel tank whose loss the pair's -gm/2 partly cancels."""
    omega = 2 * np.pi * freq
    # the differential tank is two halves in series
    admittance = (loss - gm / 2) + 1j * (omega * capacitance / 2 - 1 / (omega * 2 * inductance))
    return 1 / admittance


def test_startup_margin_of_a_known_tank():
    freq = np.linspace(3e9, 7e9, 2001)
    for margin in (2.0, 4.0):
        gm = 2 * margin / 700
        found, resonance = vco.startup_margin(freq, tank(freq, gm), gm)
        assert found == pytest.approx(margin, rel=1e-3)
        assert resonance == pytest.approx(1 / (2 * np.pi * np.sqrt(1.16e-9 * 0.95e-12)), rel=1e-3)


def test_startup_margin_below_one_for_a_weak_pair():
    freq = np.linspace(3e9, 7e9, 2001)
    found, _ = vco.startup_margin(freq, tank(freq, 1 / 700), 1 / 700)
    assert found == pytest.approx(0.5, rel=1e-3)


def test_startup_margin_needs_one_resonance():
    freq = np.linspace(6e9, 7e9, 201)
    with pytest.raises(vco.MeasureError):
        vco.startup_margin(freq, tank(freq, 0.01), 0.01)
    freq = np.linspace(3e9, 7e9, 2001)
    impedance = tank(freq, 0.01)
    impedance[10] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.startup_margin(freq, impedance, 0.01)
    with pytest.raises(vco.MeasureError):
        vco.startup_margin(freq[::-1], tank(freq, 0.01), 0.01)
