import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pump.sp"
DEVICE = re.compile(r"@m\.xdut\.(\w+)\.msky130_fd_pr__\w+\[(\w+)\]")
FIGURES = ["mismatch_pct", "up_current_min_ua", "down_current_min_ua", "margin_up_source_mv",
           "margin_up_cascode_mv", "margin_down_source_mv", "margin_down_cascode_mv",
           "drop_up_switch_mv", "drop_down_switch_mv", "off_current_na", "floor_v", "lost_reference_min_v",
           "enable_early_min_v"]


class DeckFailed(Exception):
    pass


def control():
    """The bench's control section, with each device reading taken from a node of the same name."""
    text = BENCH.read_text()
    section = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return DEVICE.sub(lambda match: f"v({match.group(1)}_{match.group(2)})", section)


def readings(order):
    """Ideal node voltages standing in for the device readings, each a line in v(out).

    With order = 1 every margin is tightest at 1.3 V, with order = -1 at 0.5 V. PMOS readings are
    negative, as the kit gives them, so a missing abs() shows.
    """
    ramp = f"({order} * (v(out) - 0.9))"
    lines = {
        "xmps_vds": f"-(0.30 - 0.10 * {ramp})", "xmps_vdsat": "-0.15",
        "xmpco_vds": f"-(0.40 - 0.05 * {ramp})", "xmpco_vdsat": "-0.12",
        "xmpswo_vds": f"-(0.040 + 0.010 * (v(out) - 0.9))",
        "xmns_vds": f"0.28 - 0.10 * {ramp}", "xmns_vdsat": "0.13",
        "xmnco_vds": f"0.35 - 0.20 * {ramp}", "xmnco_vdsat": "0.11",
        "xmnswo_vds": f"0.010 + 0.005 * (v(out) - 0.9)",
    }
    return "\n".join(f"B{name} {name} 0 V = {value}" for name, value in lines.items())


def dips(times_ns, lows_v, ramp_ns=20):
    """A pwl of out at 1.0 V with a 2 ns dip to each low at each time."""
    points = ["0, 1.0"]
    for time, low in zip(times_ns, lows_v):
        points += [f"{time - ramp_ns}n, 1.0", f"{time}n, {low}", f"{time + 2}n, {low}",
                   f"{time + 2 + ramp_ns}n, 1.0"]
    return f"pwl(time, {', '.join(points)}, 2u, 1.0)"


def netlist(order=1, lost_dip_ns=(50, 900), lost_low_v=(0.43, 0.46), early_dip_ns=(40, 300, 950),
            early_low_v=(0.44, 0.42, 0.45), drop=(), knee_v=0.47):
    """Ideal pump: up and down currents that differ by a known line, a leak when disabled, a floor
    that sources 10 mS below knee_v, and in the lost-reference and enable cases known waveforms on out."""
    skew = f"(3u * {order} * (v(out) - 0.9) + 1.5u)"
    # a dip before en rises at 20 ns, which the enable case must not count
    before = dips((12,), (0.2,), ramp_ns=5)[len("pwl(time, "):-len(", 2u, 1.0)")]
    early = dips(early_dip_ns, early_low_v).replace("pwl(time, 0, 1.0", f"pwl(time, {before}", 1)
    parts = {
        "params": (".param upon=1\n.param rsource=1k\n.param enon=1\n.param lost=0\n.param rout=1m\n"
                   ".param early=0\n.param vdd=1.8"),
        "supply": "Vvdd vdd 0 {vdd}",
        "out": "Vout outsrc 0 1.0\nRout outsrc out {rout}",
        "pump": ("Bpump 0 out I = (1 - lost) * (1 - early) * (enon * (upon * (120u + " + skew + ") - (1 - upon) * 120u"
                 f" + (1 - upon) * 10m * max({knee_v} - v(out), 0)) - (1 - enon) * (2n + 3n * (v(out) - 0.5)))"),
        "lost": ("Rlost out 0 {1e12 - (lost + early) * (1e12 - 1k)}\n"
                 f"Blost 0 out I = lost * {dips(lost_dip_ns, lost_low_v)} / 1k\n"
                 f"Bearly 0 out I = early * {early} / 1k"),
        "readings": readings(order),
    }
    return "\n".join(text for name, text in parts.items() if name not in drop)


def run(tmp_path, deck_netlist, section=None):
    if shutil.which("ngspice") is None:
        raise DeckFailed("ngspice is not on the path")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "pump.sp").write_text(f"* pump bench measurements on an ideal pump\n{deck_netlist}\n"
                                      f"{section or control()}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "pump.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S*)", done.stdout, re.M):
        if name in FIGURES:
            values[name] = value
    missing = [name for name in FIGURES if not re.fullmatch(r"[-+0-9.eE]+", values.get(name, ""))]
    if done.returncode != 0 or missing:
        raise DeckFailed(f"no value for {missing}: {done.stdout[-1500:]} {done.stderr[-1500:]}")
    return {name: float(values[name]) for name in FIGURES}


def expected(order):
    sweep = [0.5 + 0.02 * step for step in range(41)]
    up = [120e-6 + 3e-6 * order * (v - 0.9) + 1.5e-6 for v in sweep]
    mismatch = [200 * abs(u - 120e-6) / (u + 120e-6) for u in up]
    def margin(base, slope, vdsat):
        return 1000 * min(base - slope * order * (v - 0.9) - vdsat for v in sweep)
    return {
        "mismatch_pct": max(mismatch),
        "up_current_min_ua": 1e6 * min(up),
        "down_current_min_ua": 120.0,
        "margin_up_source_mv": margin(0.30, 0.10, 0.15),
        "margin_up_cascode_mv": margin(0.40, 0.05, 0.12),
        "margin_down_source_mv": margin(0.28, 0.10, 0.13),
        "margin_down_cascode_mv": margin(0.35, 0.20, 0.11),
        "drop_up_switch_mv": 44.0,
        "drop_down_switch_mv": 8.0,
        "off_current_na": 4.4,
        "floor_v": 0.47 - 120e-6 / 10e-3,
    }


@pytest.mark.parametrize("order", [1, -1])
def test_figures_of_a_known_pump(tmp_path, order):
    values = run(tmp_path, netlist(order))
    for name, value in expected(order).items():
        assert values[name] == pytest.approx(value, rel=2e-3, abs=1e-3), name


def test_known_answers_are_far_apart():
    # The known answers tell a halved formula or a lost sign from the right one.
    tight, loose = expected(1), expected(-1)
    assert tight["mismatch_pct"] == pytest.approx(2.225, rel=0.01)
    assert tight["up_current_min_ua"] == pytest.approx(120.3)
    assert expected(1)["margin_up_source_mv"] == pytest.approx(110)
    assert tight["drop_up_switch_mv"] != tight["drop_down_switch_mv"] * 2


@pytest.mark.parametrize("knee_v", [0.47, 0.402, 0.3745, 0.3825, 0.5515])
def test_floor_wherever_it_falls_in_the_sweep(tmp_path, knee_v):
    # a floor on a point of the coarse sweep (0.39 V), just above one (0.3705 V), and in its first
    # and last intervals
    values = run(tmp_path, netlist(knee_v=knee_v))
    assert values["floor_v"] == pytest.approx(knee_v - 120e-6 / 10e-3, abs=1e-4)


@pytest.mark.parametrize("knee_v", [0.3, 0.6])
def test_floor_outside_the_sweep_gives_no_figure(tmp_path, knee_v):
    with pytest.raises(DeckFailed):
        run(tmp_path, netlist(knee_v=knee_v))


@pytest.mark.parametrize("dips, lows, lowest", [((50, 900), (0.43, 0.46), 0.43), ((50, 900), (0.46, 0.41), 0.41)])
def test_lost_reference_lowest_output_over_the_whole_hold(tmp_path, dips, lows, lowest):
    values = run(tmp_path, netlist(lost_dip_ns=dips, lost_low_v=lows))
    assert values["lost_reference_min_v"] == pytest.approx(lowest, abs=2e-3)


@pytest.mark.parametrize("lows, lowest", [((0.44, 0.42, 0.45), 0.42), ((0.41, 0.46, 0.43), 0.41),
                                          ((0.46, 0.45, 0.405), 0.405)])
def test_enable_early_lowest_output_after_en(tmp_path, lows, lowest):
    values = run(tmp_path, netlist(early_low_v=lows))
    assert values["enable_early_min_v"] == pytest.approx(lowest, abs=2e-3)
    assert values["lost_reference_min_v"] == pytest.approx(0.43, abs=2e-3)


@pytest.mark.parametrize("part", ["readings", "out", "pump"])
def test_missing_input_fails(tmp_path, part):
    with pytest.raises(DeckFailed):
        run(tmp_path, netlist(drop=(part,)))


@pytest.mark.parametrize("transient, start_late", [("tran 0.1n 1.01u 0 1n", "tran 0.1n 1.01u 2u 1n"),
                                                   ("tran 0.1n 1.02u 0 0.2n", "tran 0.1n 1.02u 2u 0.2n")])
def test_failed_transient_gives_no_figure(tmp_path, transient, start_late):
    assert transient in control()
    broken = control().replace(transient, start_late)
    with pytest.raises(DeckFailed):
        run(tmp_path, netlist(), broken)


def test_every_device_reading_is_replaced():
    assert "@m." not in control()
    assert len(set(DEVICE.findall(BENCH.read_text()))) == 10
