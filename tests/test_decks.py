import os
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


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    bench = object.__new__(decks.Bench)
    bench.folder, bench.times, bench.cpu = tmp_path, {}, {}
    return bench


def test_simulate_keeps_each_run_s_own_cpu_time(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, "i=0\nwhile [ $i -lt 200000 ]; do i=$((i + 1)); done\necho done\n")
    assert "done" in bench.simulate("busy", "* busy\n.end\n")
    assert (tmp_path / "busy.sp").read_text() == "* busy\n.end\n"
    assert bench.cpu["busy"] > 0.05
    assert bench.times["busy"] >= bench.cpu["busy"] * 0.5
    lines = []
    bench.log_times(lines.append)
    assert lines[0].startswith("time busy: ") and "CPU" in lines[0]
    assert lines[-1] == f"CPU of every run: {bench.cpu['busy']:.1f} s"


@pytest.mark.parametrize("script, reason", [("exit 3\n", "ngspice 3"), ("echo 'Error: no such vector'\n", "Error: no such vector"),
                                            ("kill -9 $$\n", "ngspice -9")])
def test_simulate_fails_on_an_exit_code_an_error_line_or_a_signal(tmp_path, monkeypatch, script, reason):
    bench = fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(decks.SimulationError, match=reason):
        bench.simulate("broken", "* broken\n.end\n")
