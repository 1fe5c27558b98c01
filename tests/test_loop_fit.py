import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def test_band_fit_recovers_a_cubic():
    voltages = [0.5, 0.7, 0.9, 1.1, 1.3]
    frequencies = [4.8e9 + 250e6 * (v - 0.9) - 100e6 * (v - 0.9) ** 3 for v in voltages]
    fit, residual = loop.fit_band(voltages, frequencies, 0.9)
    assert fit["f0"] == pytest.approx(4.8e9, rel=1e-9)
    assert fit["k1"] == pytest.approx(250e6, rel=1e-6)
    assert fit["k3"] == pytest.approx(-100e6, rel=1e-6)
    assert residual < 1.0


def test_band_fit_keeps_the_sign_of_the_gain():
    voltages = [0.5, 0.7, 0.9, 1.1, 1.3]
    frequencies = [4.8e9 - 200e6 * (v - 0.9) for v in voltages]
    fit, _ = loop.fit_band(voltages, frequencies, 0.9)
    assert fit["k1"] == pytest.approx(-200e6, rel=1e-6)


def test_read_state_takes_the_first_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("Title: x\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(fb)\tvoltage\n\t2\tv(xtop.up)\tvoltage\n"
                    "Values:\n 0\t0.0\n\t1.8\n\t0.0\n\n 1\t1e-12\n\t1.7\n\t0.1\n")
    assert loop.read_state(path) == {"time": 0.0, "v(fb)": 1.8, "v(xtop.up)": 0.0}


def test_read_state_refuses_a_short_or_foreign_file(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("Variables:\n\t0\ttime\ttime\n\t1\tv(fb)\tvoltage\nValues:\n 0\t0.0\n")
    with pytest.raises(loop.measure.MeasureError):
        loop.read_state(path)
    path.write_text("time v(fb)\n0 1.8\n")
    with pytest.raises(loop.measure.MeasureError):
        loop.read_state(path)


def test_state_nodes_leave_out_device_internals():
    assert loop.STATE.match("v(xtop.xdiv4.xf1.a_27_47#)")
    assert loop.STATE.match("v(xtop.xpfd.ur1)")
    assert loop.STATE.match("v(fb)")
    assert not loop.STATE.match("v(m.xtop.xdiv4.xb1.x0.msky130_fd_pr__nfet_01v8#body)")
    assert not loop.STATE.match("v(xtop.vtune)")
