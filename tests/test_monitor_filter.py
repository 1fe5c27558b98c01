import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
BENCH = BENCHES / "monitor.sp"
TANK = BENCHES / "monitor_tank.sp"
START = "* filter values from the impedance"
END = "print filter_r_kohm filter_c1_pf filter_c2_pf"


def extraction():
    text = BENCH.read_text()
    begin, end = text.index(START), text.index(END)
    return text[begin:end + len(END)]


def read_filter(tmp_path, r_ohm, c1_f, c2_f):
    """Run the bench's own filter extraction on an ideal R, C1 and C2 network."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = f"""* filter extraction on a known network
iac 0 fa dc 0 ac 1
rzero fa zero {r_ohm}
cintegrate zero 0 {c1_f}
cripple fa 0 {c2_f}
rhold fa hold 100k
vhold hold 0 0.95
.control
{extraction()}
.endc
.end
"""
    (tmp_path / "filter.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "filter.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"^(filter_\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or len(values) != 3:
        pytest.fail(f"extraction did not run: {done.stdout[-2000:]} {done.stderr[-2000:]}")
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("r_ohm, c1_pf, c2_pf", [(12.7e3, 37, 1.0), (9.5e3, 44, 0.6), (16e3, 31, 1.4)])
def test_known_filter_is_read_back(tmp_path, r_ohm, c1_pf, c2_pf):
    values = read_filter(tmp_path, r_ohm, c1_pf * 1e-12, c2_pf * 1e-12)
    assert values["filter_r_kohm"] == pytest.approx(r_ohm / 1e3, rel=1e-3)
    assert values["filter_c1_pf"] == pytest.approx(c1_pf, rel=1e-3)
    # The series branch adds about 2% of C2 at 20 MHz, so a slip in its sign shows here.
    assert values["filter_c2_pf"] == pytest.approx(c2_pf, rel=2e-3)


def test_extraction_is_in_the_bench():
    assert START in BENCH.read_text() and END in BENCH.read_text()
    assert "- xc1 /" in extraction()


def test_tank_deck_reads_the_filter_as_the_bench_does():
    # The tank deck takes C1 and C2 for the headroom from the same extraction, without printing them.
    lines = [line for line in extraction().splitlines() if not line.startswith("print")]
    tank = TANK.read_text()
    assert all(line in tank for line in lines)
    assert "print filter_r" not in tank and "print filter_c" not in tank


def section(begin, end, deck=TANK):
    text = deck.read_text()
    start = text.index(begin)
    return text[start:text.index(end, start)]


def run_control(tmp_path, netlist, control, names):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / "deck.sp").write_text(f"* monitor bench section\n{netlist}\n.control\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or any(name not in values for name in names):
        pytest.fail(f"section did not run: {done.stdout[-2000:]} {done.stderr[-2000:]}")
    return {name: float(values[name]) for name in names}


def tank_measurement():
    """The bench's vtune source and the measurement on it, without the oscillator."""
    source = section("vtune_osc vtune_osc 0 pwl(", "\n\n")
    control = section("tran 3.5p", "let tank_high")
    control = "\n".join(line for line in control.splitlines() if "osc_swing_v" not in line)
    return source, control


@pytest.mark.parametrize("load_pf", [0.25, 0.53])
def test_tank_load_of_a_known_capacitor(tmp_path, load_pf):
    source, control = tank_measurement()
    # A steady leak and a ripple at twice the tank frequency, as the oscillating tank
    # puts on vtune, must both drop out.
    netlist = f"""{source}
cload vtune_osc 0 {load_pf}p
ileak 0 vtune_osc dc 2u
iripple 0 vtune_osc sin(0 0.3m 9.6g)"""
    names = ["tank_load_070_pf", "tank_load_095_pf", "tank_load_120_pf"]
    values = run_control(tmp_path, netlist, control + "\nprint " + " ".join(names), names)
    for name in names:
        assert values[name] == pytest.approx(load_pf, abs=0.01)


@pytest.mark.parametrize("loads", [(0.3, 0.5, 0.4), (0.5, 0.4, 0.3), (0.3, 0.4, 0.5), (0.4, 0.3, 0.2)])
def test_largest_tank_load_in_any_order(tmp_path, loads):
    lets = "\n".join(f"let tank_load_{point}_pf = {value}" for point, value in zip(("070", "095", "120"), loads))
    control = "op\n" + lets + "\n" + section("let tank_high", "print osc_swing_v") + "print tank_load_pf"
    values = run_control(tmp_path, "vdummy dummy 0 0\nrdummy dummy 0 1k", control, ["tank_load_pf"])
    assert values["tank_load_pf"] == pytest.approx(max(loads))


def test_headroom_subtracts_every_load():
    line = section("let filter_vtune_headroom_pf", "\n")
    assert "ac2.filter_c1_pf / 30" in line and "- ac2.filter_c2_pf" in line and "- tank_load_pf" in line
