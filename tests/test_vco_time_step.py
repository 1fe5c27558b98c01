import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402


def shown(true_hz, step_ps):
    """Frequency at which the trapezoidal rule at a fixed step turns a lossless tank of true_hz."""
    step = step_ps * 1e-12
    return math.atan(math.pi * true_hz * step) / (math.pi * step)


ENVIRONMENT = {"header": "header.spice", "netlist": "cells.spice", "root": "/rumelo", "oscillator": "oscillator",
               "extra": [], "step": 7}


# conversion to the reference step

def test_a_7_ps_reading_converts_to_its_3_5_ps_reading():
    # a 5.000 GHz tank reads 4979.99 MHz at 7 ps and 4994.97 MHz at 3.5 ps
    assert shown(5e9, 7) / 1e6 == pytest.approx(4979.99, abs=0.01)
    assert vco.reference_frequency(shown(5e9, 7), 7) / 1e6 == pytest.approx(4994.97, abs=0.01)


def test_the_reference_step_reads_unchanged():
    assert vco.reference_frequency(4.8e9, vco.REFERENCE_STEP_PS) == pytest.approx(4.8e9, rel=1e-12)


def test_a_shorter_step_than_the_reference_converts_down():
    assert vco.reference_frequency(shown(5.9e9, 2), 2) == pytest.approx(shown(5.9e9, 3.5), rel=1e-12)
    assert vco.reference_frequency(shown(5.9e9, 2), 2) < shown(5.9e9, 2)


def test_conversion_keeps_an_array_in_order():
    true = np.array([4.4e9, 5.2e9, 5.9e9])
    converted = vco.reference_frequency(np.array([shown(value, 7) for value in true]), 7)
    assert isinstance(converted, np.ndarray)
    assert converted == pytest.approx([shown(value, 3.5) for value in true], rel=1e-12)


@pytest.mark.parametrize("freq, step", [(0.0, 7), (-4.8e9, 7), (float("nan"), 7), (4.8e9, 0), (4.8e9, 60)])
def test_conversion_refuses_what_it_cannot_use(freq, step):
    with pytest.raises(vco.MeasureError):
        vco.reference_frequency(freq, step)


# decks at the bench's step

def test_curves_deck_steps_at_the_environments_step():
    deck = vco.curves_deck(ENVIRONMENT, 1.8, [2, 5])
    assert deck.count("tran 7p ") == 2
    assert "3.5p" not in deck
    assert deck.index("save v(outp) v(outn)") < deck.index("tran 7p")


@pytest.mark.parametrize("build", [
    lambda: vco.pump_deck(ENVIRONMENT, 1.8, 4),
    lambda: vco.ripple_deck(ENVIRONMENT, 1.8, 4, 0.91),
    lambda: vco.temperature_deck(ENVIRONMENT, 1.8, 4, 27),
    lambda: vco.snapshot_deck(ENVIRONMENT, 1.8, 7, [[0.7] * vco.UNITS, [1.8] * vco.UNITS]),
])
def test_every_oscillator_deck_steps_at_the_environments_step(build):
    deck = build()
    steps = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert steps and all(line.startswith("tran 7p ") and line.endswith(" 0 7p") for line in steps)


def test_load_deck_keeps_the_reference_step():
    steps = [line for line in vco.load_deck(ENVIRONMENT, 1.8, 4).splitlines() if line.startswith("tran ")]
    assert len(steps) == 1 and steps[0].startswith("tran 3.5p ") and steps[0].endswith(" 0 3.5p")


# readings at the bench's step

def write_curve(folder, code, freq_at, step_ps):
    """A band curve file whose tank runs at freq_at(vtune) and steps at step_ps."""
    stop = vco.sweep_corners(vco.VTUNE, vco.CURVE_SETTLE_NS)[-1][0] * 1e-9
    time = np.arange(0, stop, step_ps * 1e-12)
    corners = vco.sweep_corners(vco.VTUNE, vco.CURVE_SETTLE_NS)
    vtune = np.interp(time, [moment * 1e-9 for moment, _ in corners], [level for _, level in corners])
    phase = 2 * np.pi * np.cumsum(freq_at(vtune)) * step_ps * 1e-12
    outp, outn = 1.2 + 0.4 * np.sin(phase), 1.2 - 0.4 * np.sin(phase)
    table = np.column_stack([time, outp, outn, np.full_like(time, 0.3), np.full_like(time, 1.8),
                             np.full_like(time, 0.7), vtune])
    header = "time v(outp) v(outn) v(x_osc.tail) v(x_osc.b0) v(x_osc.b14) v(vtune)"
    np.savetxt(folder / f"curve{code:02d}.txt", table, header=header, comments="")


def test_band_curve_reads_in_reference_terms(tmp_path):
    # the file holds what a 7 ps run of a tank at 5.0 + 0.3 GHz/V (vtune - 0.9) shows
    true = lambda vtune: 5e9 + 0.3e9 * (vtune - 0.9)  # noqa: E731
    write_curve(tmp_path, 3, lambda vtune: np.array([shown(value, 7) for value in true(vtune)]), 7)
    stress = {"unit": 0.0, "tune": 0.0, "pair": 0.0}
    curves, _ = vco.band_curves(tmp_path, stress, [3], vco.VTUNE, vco.CURVE_SETTLE_NS, step=7)
    levels, freq = curves[3]
    expected = [shown(true(level), 3.5) / 1e6 for level in levels]
    assert freq == pytest.approx(expected, abs=0.05)
    # read as a 3.5 ps run it would be about 15 MHz low at 5 GHz
    curves, _ = vco.band_curves(tmp_path, stress, [3], vco.VTUNE, vco.CURVE_SETTLE_NS, step=3.5)
    assert np.all(curves[3][1] < np.array(expected) - 10)


def test_pushing_at_7_ps_ignores_a_wiggle_at_the_start():
    # a 7 ps record of a tank pushed at 30 MHz/V whose first samples cross zero on a 0.1 nV wiggle
    step, true_hz, pushing_hz_per_v = 7e-12, 5.3e9, 30e6
    time = np.arange(0, 131e-9, step)
    supply = 1.8 + 0.02 * np.sin(2 * np.pi * 10e6 * time)
    deviation = pushing_hz_per_v * 0.02
    angle = 2 * np.pi * true_hz * time - deviation / 10e6 * np.cos(2 * np.pi * 10e6 * time)
    # the record shows the warped phase of a 7 ps trapezoidal run, which turns 2 atan(w h / 2) a step
    angle = angle * shown(true_hz, 7) / true_hz
    signal = 0.8 * np.sin(angle - 1.0)
    signal[:4] = [0.0, -1e-10, 0.0, -3e-10]
    converted = vco.pushing(time, signal, supply, 10e6, 30e-9, 130e-9, 7)
    assert converted == pytest.approx(pushing_hz_per_v * shown(true_hz, 3.5) / true_hz, rel=0.02)
