import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "bias.sp"
DESIGN = float(re.search(r"^\.param icpr_design=(\S+)", BENCH.read_text(), re.M).group(1))
FIGURES = ["i_up", "i_dn", "i_r", "ib_tail_ua", "ib_buf_ua", "ib_cml_ua", "ib_mon_ua", "ib_bank_ua",
           "bias_power_mw", "icp_ua", "filter_r_kohm", "icpr_v", "icpr_error_pct"]


class DeckFailed(Exception):
    pass


def design_v():
    return float(re.search(r"^\.param icpr_design=(\S+)", BENCH.read_text(), re.M).group(1))


def measurements():
    """The bench's design value, transient and measure lines."""
    lines = [line for line in BENCH.read_text().splitlines()
             if line.startswith((".meas", ".tran", ".param icpr_design"))]
    return "\n".join(lines)


def netlist(up_ua, down_ua, r_kohm, drop=()):
    """Ideal sources in place of the bias and pump: the pump sources up_ua from 20 us and sinks
    down_ua from 30 us, the users' diodes draw 10 to 50 uA and the bias supply 200 uA."""
    pump = (f"pwl(time, 0, 0, 20u, 0, 20.1u, {up_ua}u, 30u, {up_ua}u, 30.1u, -{down_ua}u, 40u, -{down_ua}u)")
    parts = {
        "supply": ".param vdd=1.8\nVvdd vdd 0 {vdd}\nVbias vddb 0 {vdd}\nIbias vddb 0 200u",
        "pump": f"Vout out 0 0.9\nBpump 0 out I = {pump}",
        "resistor": f"Vr rtop 0 1\nRr rtop 0 {r_kohm}k",
        "users": "\n".join(f"Vs{name} {name} 0 0\nI{name} 0 {name} {current}u"
                           for name, current in [("tail", 50), ("buf", 10), ("cml", 20), ("mon", 30), ("bank", 40)]),
    }
    return "\n".join(text for name, text in parts.items() if name not in drop)


def run(tmp_path, deck_netlist, lines=None):
    if shutil.which("ngspice") is None:
        raise DeckFailed("ngspice is not on the path")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "bias.sp").write_text(f"* bias bench measurements on ideal sources\n{deck_netlist}\n"
                                      f"{lines or measurements()}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    failed = re.findall(r"meas tran (\w+) .* failed", done.stdout + done.stderr)
    missing = [name for name in FIGURES if name not in values]
    if done.returncode != 0 or missing or failed:
        raise DeckFailed(f"no value for {missing + failed}: {done.stdout[-1500:]} {done.stderr[-1500:]}")
    return {name: float(values[name]) for name in FIGURES}


@pytest.mark.parametrize("up_ua, down_ua, r_kohm", [(124, 116, 12.5), (116, 124, 16.5), (120, 120, 15.875)])
def test_icp_times_r_of_known_sources(tmp_path, up_ua, down_ua, r_kohm):
    values = run(tmp_path, netlist(up_ua, down_ua, r_kohm))
    icp = (up_ua + down_ua) / 2
    icpr = icp * r_kohm / 1e3
    assert values["icp_ua"] == pytest.approx(icp, rel=1e-3)
    assert values["filter_r_kohm"] == pytest.approx(r_kohm, rel=1e-3)
    assert values["icpr_v"] == pytest.approx(icpr, rel=1e-3)
    assert values["icpr_error_pct"] == pytest.approx(100 * abs(icpr / DESIGN - 1), abs=2e-3)


def test_error_is_read_on_both_sides_of_the_design_value(tmp_path):
    # 12 % low and 11.8 % high of the design value
    low = run(tmp_path, netlist(120, 120, 0.88 * DESIGN / 0.12))["icpr_error_pct"]
    high = run(tmp_path, netlist(120, 120, 1.118 * DESIGN / 0.12))["icpr_error_pct"]
    assert low == pytest.approx(12.0, rel=1e-3)
    assert high == pytest.approx(11.8, rel=1e-3)


def test_bias_currents_and_power(tmp_path):
    values = run(tmp_path, netlist(120, 120, 15.875))
    expected = {"ib_tail_ua": 50, "ib_buf_ua": 10, "ib_cml_ua": 20, "ib_mon_ua": 30, "ib_bank_ua": 40}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-3), name
    assert values["bias_power_mw"] == pytest.approx(1.8 * 0.2, rel=1e-3)


@pytest.mark.parametrize("part", ["resistor", "pump", "users"])
def test_missing_source_fails(tmp_path, part):
    with pytest.raises(DeckFailed):
        run(tmp_path, netlist(120, 120, 15.875, drop=(part,)))


def test_measure_lines_are_the_bench_lines():
    lines = measurements().splitlines()
    assert sum(line.startswith(".meas") for line in lines) == 13
    assert any("icpr_error_pct" in line for line in lines)
