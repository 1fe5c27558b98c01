import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import decks  # noqa: E402


def test_kit_cells_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(decks.SimulationError, match="PDK_ROOT is not set"):
        decks.kit_cells()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(decks.SimulationError, match="PDK_ROOT is not set"):
        decks.kit_cells()


def test_kit_cells_refuse_a_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(decks.SimulationError, match="holds no"):
        decks.kit_cells()
    path = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    path.parent.mkdir(parents=True)
    path.write_text("* cells\n")
    assert decks.kit_cells() == path


def test_reference_edges_keep_the_period_and_the_source_resistance():
    class Supply:
        vdd = 1.8

    text = decks.Bench.reference(Supply(), [2e-9, 2e-9 + decks.PERIOD], 20e-9)
    times = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()[0::2]]
    assert times[1] == pytest.approx(2e-9 - decks.EDGE / 2)
    assert times[5] == pytest.approx(2e-9 + decks.PERIOD - decks.EDGE / 2)
    assert times == sorted(times)
    assert f"Rref ref_source ref {decks.SOURCE_OHMS}" in text


def test_bias_loads_leave_out_the_users_in_the_deck():
    text = decks.bias_loads(("ib_pump", "ib_mon"))
    assert text.startswith("Xbias vdd 0 ib_tail")
    assert "XLtail" in text and "XLbank" in text
    assert "XLpump" not in text and "XLmon" not in text
