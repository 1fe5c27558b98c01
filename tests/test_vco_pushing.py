import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402

CARRIER = 4.8e9
RIPPLE = 10e6


def modulated(pushing_hz_per_v, ripple_v=0.02, phase=0.7, drift=2e6 / 100e-9, stop=131e-9, step=3.5e-12):
    """A tank whose frequency follows a supply ripple with the given pushing, plus a slow drift."""
    time = np.arange(0, stop, step)
    supply = 1.8 + ripple_v * np.sin(2 * np.pi * RIPPLE * time + phase)
    deviation = pushing_hz_per_v * ripple_v
    # phase of a carrier whose frequency is CARRIER + drift t + deviation sin(w t + phase)
    angle = (2 * np.pi * CARRIER * time + np.pi * drift * time ** 2
             - 2 * np.pi * deviation / (2 * np.pi * RIPPLE) * np.cos(2 * np.pi * RIPPLE * time + phase))
    return time, 0.8 * np.sin(angle), supply


# instantaneous frequency

def test_instantaneous_frequency_of_a_plain_sine():
    time = np.arange(0, 10e-9, 2e-12)
    middles, freq = vco.instantaneous_frequency(time, np.sin(2 * np.pi * CARRIER * time + 0.2))
    assert np.allclose(freq, CARRIER, rtol=1e-4)
    assert np.allclose(np.diff(middles), 1 / CARRIER, rtol=1e-3)


def test_instantaneous_frequency_needs_three_crossings():
    time = np.linspace(0, 0.3e-9, 200)
    with pytest.raises(vco.MeasureError):
        vco.instantaneous_frequency(time, np.sin(2 * np.pi * CARRIER * time))


# tone

def test_tone_of_a_known_sine_and_cosine():
    time = np.linspace(0, 200e-9, 20001)
    value = 3.0 + 1e6 * time + 0.5 * np.cos(2 * np.pi * RIPPLE * time) + 0.2 * np.sin(2 * np.pi * RIPPLE * time)
    found = vco.tone(time, value, RIPPLE, 30e-9, 130e-9)
    assert found.real == pytest.approx(0.5, rel=1e-3)
    assert found.imag == pytest.approx(-0.2, rel=1e-3)


def test_tone_on_uneven_samples():
    time = np.sort(np.random.default_rng(3).uniform(0, 140e-9, 30000))
    value = 0.02 * np.sin(2 * np.pi * RIPPLE * time)
    assert abs(vco.tone(time, value, RIPPLE, 30e-9, 130e-9)) == pytest.approx(0.02, rel=1e-3)


def test_tone_needs_whole_periods_inside_the_record():
    time = np.linspace(0, 200e-9, 20001)
    value = np.sin(2 * np.pi * RIPPLE * time)
    with pytest.raises(vco.MeasureError):
        vco.tone(time, value, RIPPLE, 30e-9, 180e-9)
    with pytest.raises(vco.MeasureError):
        vco.tone(time, value, RIPPLE, 150e-9, 250e-9)
    with pytest.raises(vco.MeasureError):
        vco.tone(time, value, 0, 30e-9, 130e-9)
    value[50] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.tone(time, value, RIPPLE, 30e-9, 130e-9)


# pushing

@pytest.mark.parametrize("pushing", [-500e6, -250e6, 120e6])
def test_pushing_of_a_known_modulation(pushing):
    time, differential, supply = modulated(pushing)
    found = vco.pushing(time, differential, supply, RIPPLE, 30e-9, 130e-9)
    assert found == pytest.approx(pushing, rel=0.02)


def test_pushing_follows_the_supply_phase():
    # the same modulation read against a supply in antiphase reads the other sign
    time, differential, supply = modulated(300e6)
    found = vco.pushing(time, differential, 2 * 1.8 - supply, RIPPLE, 30e-9, 130e-9)
    assert found == pytest.approx(-300e6, rel=0.02)


def test_pushing_needs_a_ripple_on_the_supply():
    time, differential, _ = modulated(300e6)
    with pytest.raises(vco.MeasureError):
        vco.pushing(time, differential, np.full_like(time, 1.8), RIPPLE, 30e-9, 130e-9)
