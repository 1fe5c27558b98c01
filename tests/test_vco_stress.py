import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402


def tank(peak_p, peak_n, centre=1.8, count=400):
    """Two tank nodes in antiphase about the centre tap, with unequal peaks a side."""
    phase = np.linspace(0, 4 * np.pi, count)
    return centre + peak_p * np.sin(phase), centre - peak_n * np.sin(phase)


# bank units

def test_unit_stress_on_units_see_the_top_over_the_low_level():
    outp, outn = tank(0.5, 0.3)
    assert vco.unit_stress(outp, outn, 0.7, 1.8, True, False) == pytest.approx(2.3 - 0.7, abs=1e-3)
    assert vco.unit_stress(outn, outp, 0.7, 1.8, True, False) == pytest.approx(2.3 - 0.7, abs=1e-3)


def test_unit_stress_off_units_see_the_larger_side():
    outp, outn = tank(0.5, 0.3)
    assert vco.unit_stress(outp, outn, 0.7, 1.8, False, True) == pytest.approx(0.5, abs=1e-3)
    outp, outn = tank(0.3, 0.6)
    assert vco.unit_stress(outp, outn, 0.7, 1.8, False, True) == pytest.approx(0.6, abs=1e-3)


def test_unit_stress_missing_or_garbled_fails():
    outp, outn = tank(0.5, 0.3)
    with pytest.raises(vco.MeasureError):
        vco.unit_stress(outp, None, 0.7, 1.8, True, True)
    with pytest.raises(vco.MeasureError):
        vco.unit_stress(outp, np.array([]), 0.7, 1.8, True, True)
    with pytest.raises(vco.MeasureError):
        vco.unit_stress(outp, outn, 1.8, 0.7, True, True)
    with pytest.raises(vco.MeasureError):
        vco.unit_stress(outp, outn, np.nan, 1.8, True, True)
    outn[7] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.unit_stress(outp, outn, 0.7, 1.8, True, True)


# cross-coupled pair

def test_pair_stress_picks_the_larger_of_gate_to_source_and_gate_to_drain():
    outp, outn = tank(0.5, 0.3)
    tail = np.full_like(outp, 0.2)
    # gate to source: 2.3 - 0.2; gate to drain: 0.5 + 0.3
    assert vco.pair_stress(outp, outn, tail) == pytest.approx(2.1, abs=1e-3)
    assert vco.pair_stress(outn, outp, tail) == pytest.approx(2.1, abs=1e-3)
    tail = np.full_like(outp, 1.6)
    assert vco.pair_stress(outp, outn, tail) == pytest.approx(0.8, abs=1e-3)
    assert vco.pair_stress(outn, outp, tail) == pytest.approx(0.8, abs=1e-3)


def test_pair_stress_missing_vector_fails():
    outp, outn = tank(0.5, 0.3)
    with pytest.raises(vco.MeasureError):
        vco.pair_stress(outp, outn, None)
    with pytest.raises(vco.MeasureError):
        vco.pair_stress(outp, outn, np.zeros(10))


# tuning devices

def test_tune_stress_both_signs_and_both_sides():
    outp, outn = tank(0.5, 0.3)
    low = np.full_like(outp, 0.45)
    assert vco.tune_stress(outp, outn, low) == pytest.approx(2.3 - 0.45, abs=1e-3)
    assert vco.tune_stress(outn, outp, low) == pytest.approx(2.3 - 0.45, abs=1e-3)
    # vtune above the tank's trough: vtune less the lowest tank node
    high = np.full_like(outp, 3.6)
    assert vco.tune_stress(outp, outn, high) == pytest.approx(3.6 - 1.3, abs=1e-3)
    assert vco.tune_stress(outn, outp, high) == pytest.approx(3.6 - 1.3, abs=1e-3)


def test_tune_stress_missing_or_garbled_fails():
    outp, outn = tank(0.5, 0.3)
    with pytest.raises(vco.MeasureError):
        vco.tune_stress(outp, outn, None)
    vtune = np.full_like(outp, 0.9)
    vtune[3] = np.inf
    with pytest.raises(vco.MeasureError):
        vco.tune_stress(outp, outn, vtune)


# readings from the bench's files

def write_pump(folder, rows=4000, drop=None):
    time = np.linspace(0, 120e-9, rows)
    outp, outn = tank(0.45, 0.45, count=rows)
    outp = 1.8 + 0.45 * np.sin(2 * np.pi * 4.8e9 * time)
    outn = 1.8 - 0.45 * np.sin(2 * np.pi * 4.8e9 * time)
    tail = np.full(rows, 0.25)
    line_off, line_on = np.full(rows, 1.8), np.full(rows, 0.7)
    vtune = np.full(rows, 0.44)
    columns = [time, outp, outn, tail, line_off, line_on, vtune]
    names = ["time", "v(outp)", "v(outn)", "v(x_osc.tail)", "v(x_osc.b0)", "v(x_osc.b14)", "v(vtune)"]
    if drop is not None:
        del columns[drop], names[drop]
    np.savetxt(folder / "pump.txt", np.column_stack(columns), header=" ".join(names), comments="")


def test_pump_reading_of_a_known_run(tmp_path):
    write_pump(tmp_path)
    stress = {"unit": 0.0, "tune": 0.0, "pair": 0.0}
    mean, lowest, pump = vco.pump_reading(tmp_path, 4, stress)
    assert mean == pytest.approx(0.44)
    assert pump["tune"] == pytest.approx(2.25 - 0.44, abs=2e-3)
    assert pump["pair"] == pytest.approx(2.25 - 0.25, abs=2e-3)
    assert pump["unit"] == pytest.approx(2.25 - 0.7, abs=2e-3)
    assert stress == pump


def test_pump_reading_keeps_the_larger_stress_in_either_order(tmp_path):
    write_pump(tmp_path)
    stress = {"unit": 3.0, "tune": 0.1, "pair": 0.1}
    _, _, pump = vco.pump_reading(tmp_path, 4, stress)
    assert stress["unit"] == 3.0
    assert stress["tune"] == pytest.approx(pump["tune"])


def test_pump_reading_with_a_missing_vector_fails(tmp_path):
    write_pump(tmp_path, drop=6)
    with pytest.raises(vco.MeasureError):
        vco.pump_reading(tmp_path, 4, {"unit": 0.0, "tune": 0.0, "pair": 0.0})
    with pytest.raises(vco.MeasureError):
        vco.pump_reading(tmp_path / "absent", 4, {"unit": 0.0, "tune": 0.0, "pair": 0.0})
