import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import delay  # noqa: E402
import gmid  # noqa: E402


# gm/ID columns

def operating_point(sign):
    return {"id": sign * np.array([1e-6, 1e-5]), "gm": np.array([2.5e-5, 2e-4]),
            "gds": np.array([1e-7, 1e-6]), "cgg": np.array([1e-14, 1e-14]),
            "vdsat": np.array([0.05, 0.1]), "vth": sign * np.array([0.45, 0.45])}


@pytest.mark.parametrize("sign", [1, -1])
def test_columns_of_a_known_device(sign):
    table = gmid.derive([0.5, 0.8], operating_point(sign), width=2.0)
    assert table["gm_id_per_v"] == pytest.approx([25, 20])
    assert table["id_w_ua_um"] == pytest.approx([0.5, 5])
    assert table["gm_gds"] == pytest.approx([250, 200])
    assert table["ft_ghz"][1] == pytest.approx(2e-4 / (2 * math.pi * 1e-14) / 1e9)
    assert table["vth_v"] == pytest.approx([0.45, 0.45])


def test_zero_current_is_refused():
    point = operating_point(1)
    point["id"][0] = 0
    with pytest.raises(ValueError):
        gmid.derive([0.5, 0.8], point, width=2.0)


def test_sweep_with_missing_columns_is_refused(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 1 0 2\n0.1 3 0.1 4\n")
    vgs, data = gmid.read_sweep(path, 2)
    assert list(vgs) == [0, 0.1] and data[:, 1].tolist() == [2, 4]
    with pytest.raises(ValueError):
        gmid.read_sweep(path, 3)


# inverter delay

def log_text(skip=None, negative=None):
    lines = []
    for k in range(len(delay.WIDTHS)):
        for n, measure in enumerate(delay.MEASURES):
            key = f"{measure}{k}"
            if key == skip:
                continue
            value = -1e-11 if key == negative else (10 + 10 * k + n) * 1e-12
            lines.append(f"{key}              =  {value:.6e} targ=  3.0e-09 trig=  2.9e-09")
    return "\n".join(lines)


def test_delays_in_picoseconds_in_order():
    table = delay.parse(log_text())
    assert table[0] == pytest.approx([10, 11, 12, 13])
    assert table[2] == pytest.approx([30, 31, 32, 33])


@pytest.mark.parametrize("garble", [{"skip": "tplh1"}, {"negative": "fall3"}])
def test_missing_or_negative_measure_is_refused(garble):
    with pytest.raises(ValueError):
        delay.parse(log_text(**garble))
