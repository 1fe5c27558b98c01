import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
from measure import MeasureError, printed  # noqa: E402

MONITOR = BENCHES / "monitor.sp"
PRESET = BENCHES / "monitor_preset.sp"
VDD = 1.8


def section(deck, begin, end):
    text = deck.read_text()
    start = text.index(begin)
    return text[start:text.index(end, start) + len(end)]


def line(deck, pattern):
    found = re.findall(pattern, deck.read_text(), re.M)
    assert len(found) == 1, pattern
    return found[0]


def run(tmp_path, netlist, control):
    """Output of ngspice on a small deck; a failed run returns its output too, for the parse to refuse."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / "deck.sp").write_text(f"* monitor deck section\n{netlist}\n.control\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


# thresholds and hysteresis

def ramp_times():
    """The bench's vtune ramp as (time, volts) corners."""
    source = line(PRESET, r"^vramp ramp 0 pwl\((.*)\)$").split()
    values = [float(x.replace("u", "e-6")) for x in source]
    return list(zip(values[0::2], values[1::2]))


def when(volts, rising):
    """Time at which the bench's ramp passes volts, going up or down."""
    corners = ramp_times()
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v1 > v0) == rising and v0 != v1 and min(v0, v1) <= volts <= max(v0, v1):
            return t0 + (volts - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"the ramp does not pass {volts} V")


def step(time, before, after, edge=1e-9):
    return f"{time - edge:.9g} {before} {time + edge:.9g} {after}"


def threshold_output(tmp_path, hi_on, hi_off, lo_on, lo_off, drop=None):
    """The bench's threshold measurement on ideal outputs: vt_hi rises when the ramp passes hi_on going up and
    falls at hi_off going down; vt_lo rises at lo_on going down and falls at lo_off going up."""
    ramp = " ".join(f"{t:.9g} {v}" for t, v in ramp_times())
    hi = f"pwl(0 0 {step(when(hi_on, True), 0, VDD)} {step(when(hi_off, False), VDD, 0)})"
    lo = f"pwl(0 {VDD} {step(when(lo_off, True), VDD, 0)} {step(when(lo_on, False), 0, VDD)})"
    sources = {"mc": f"vramp mc 0 pwl({ramp})", "hc": f"vhc hc 0 {hi}", "lc": f"vlc lc 0 {lo}"}
    if drop:
        sources[drop] = f"v{drop} {drop}_elsewhere 0 0"
    netlist = "\n".join([f"vsupply vdd 0 {VDD}", line(PRESET, r"^(ehalf half 0 vdd 0 0\.5)$"), *sources.values()])
    control = line(PRESET, r"^(tran .*)$") + "\n" + section(PRESET, "* thresholds and hysteresis",
                                                            "print mon_hi_hyst_mv mon_lo_hyst_mv mon_window_v")
    return run(tmp_path, netlist, control)


@pytest.mark.parametrize("levels", [(1.21, 1.17, 0.70, 0.74), (1.15, 1.125, 0.65, 0.695)])
def test_thresholds_and_hysteresis_of_known_edges(tmp_path, levels):
    hi_on, hi_off, lo_on, lo_off = levels
    output = threshold_output(tmp_path, *levels)
    assert printed(output, "mon_hi_rise_v") == pytest.approx(hi_on, abs=1e-3)
    assert printed(output, "mon_hi_fall_v") == pytest.approx(hi_off, abs=1e-3)
    assert printed(output, "mon_lo_fall_v") == pytest.approx(lo_on, abs=1e-3)
    assert printed(output, "mon_lo_rise_v") == pytest.approx(lo_off, abs=1e-3)
    assert printed(output, "mon_hi_hyst_mv") == pytest.approx((hi_on - hi_off) * 1e3, abs=1)
    assert printed(output, "mon_lo_hyst_mv") == pytest.approx((lo_off - lo_on) * 1e3, abs=1)
    assert printed(output, "mon_window_v") == pytest.approx(hi_on - lo_on, abs=1e-3)


@pytest.mark.parametrize("vector", ["hc", "lc", "mc"])
def test_thresholds_without_a_vector_fail(tmp_path, vector):
    output = threshold_output(tmp_path, 1.21, 1.17, 0.70, 0.74, drop=vector)
    with pytest.raises(MeasureError):
        for name in ("mon_hi_hyst_mv", "mon_lo_hyst_mv", "mon_window_v"):
            printed(output, name)


# preset level, settling and release step

def preset_output(tmp_path, level, settle_at, release_step, drop=False):
    """The bench's preset measurement on an ideal vtune that rises from 0.5 V at 5 us straight to level at
    settle_at plus 1 us (so it passes level - 5 mV 1/90 of the way earlier), and moves by release_step
    when the preset falls at 60 us."""
    end = settle_at + 1e-6
    wave = f"pwl(0 0.5 5u 0.5 {end:.9g} {level} 60u {level} 60.5u {level + release_step} 1m {level + release_step})"
    netlist = f"vsupply vdd 0 {VDD}\n" + ("" if drop else f"vfb fb 0 {wave}\n") + "rfb fb 0 1meg"
    control = "tran 20n 100u\n" + section(PRESET, "meas tran preset_v", "print preset_off_step_mv preset_settle_us")
    return run(tmp_path, netlist, control), end


@pytest.mark.parametrize("level, settle_at, release_step", [(0.95, 12e-6, 2e-3), (0.94, 20e-6, -3e-3)])
def test_preset_readings_of_a_known_wave(tmp_path, level, settle_at, release_step):
    output, end = preset_output(tmp_path, level, settle_at, release_step)
    assert printed(output, "preset_ratio_pct") == pytest.approx(level / VDD * 100, abs=1e-3)
    assert printed(output, "preset_off_step_mv") == pytest.approx(abs(release_step) * 1e3, abs=0.01)
    crossing = 5e-6 + (end - 5e-6) * (level - 0.005 - 0.5) / (level - 0.5)
    assert printed(output, "preset_settle_us") == pytest.approx((crossing - 5e-6) * 1e6, abs=0.05)


def test_preset_without_its_vector_fails(tmp_path):
    output, _ = preset_output(tmp_path, 0.95, 12e-6, 2e-3, drop=True)
    with pytest.raises(MeasureError):
        printed(output, "preset_settle_us")


# leakage and power, the worst of two in both orders

def leak_output(tmp_path, low_na, high_na, drop=None):
    sources = {
        "vlow": f"vlow vlow 0 0.5\nrlow vlow 0 {0.5 / (low_na * 1e-9):.6g}",
        "vhigh": f"vhigh vhigh 0 1.3\nrhigh vhigh 0 {1.3 / (high_na * 1e-9):.6g}",
        # 50 uA of monitor supply and 20 uA of bias current at 1.8 V: 0.126 mW
        "vsupply_d": f"vsupply_d vdd_d 0 {VDD}\nrload_d vdd_d 0 {VDD / 50e-6:.6g}",
        "vsense_d": f"vsense_d ibd_source ibd 0\nvbias_d ibd_source 0 0.7\nrbias_d ibd 0 {0.7 / 20e-6:.6g}",
    }
    if drop:
        del sources[drop]
    control = section(MONITOR, "* leakage and power", "print preset_leak_low_na preset_leak_high_na preset_leak_na power_mw")
    return run(tmp_path, "\n".join(sources.values()), control)


@pytest.mark.parametrize("low_na, high_na", [(0.4, 1.5), (1.5, 0.4)])
def test_leakage_takes_the_worst_in_both_orders(tmp_path, low_na, high_na):
    output = leak_output(tmp_path, low_na, high_na)
    assert printed(output, "preset_leak_low_na") == pytest.approx(low_na, rel=1e-4)
    assert printed(output, "preset_leak_high_na") == pytest.approx(high_na, rel=1e-4)
    assert printed(output, "preset_leak_na") == pytest.approx(max(low_na, high_na), rel=1e-4)
    assert printed(output, "power_mw") == pytest.approx(0.126, rel=1e-4)


@pytest.mark.parametrize("vector", ["vlow", "vsense_d"])
def test_leakage_without_a_vector_fails(tmp_path, vector):
    output = leak_output(tmp_path, 0.4, 1.5, drop=vector)
    with pytest.raises(MeasureError):
        printed(output, "preset_leak_na")
        printed(output, "power_mw")


# monitor input capacitance, the largest of three and their spread, in every order

@pytest.mark.parametrize("loads", list(itertools.permutations((18.0, 31.0, 26.0))))
def test_input_capacitance_in_every_order(tmp_path, loads):
    netlist = "\n".join(f"vve{k} ve{k} 0 dc 0.9 ac 1\ncve{k} ve{k} 0 {c}f" for k, c in enumerate(loads, 1))
    control = ("ac lin 1 20meg 20meg\nlet omega = 2 * pi * 20e6\n"
               + section(MONITOR, "* monitor input capacitance\n", "print mon_cin_ff mon_cin_spread_ff"))
    output = run(tmp_path, netlist, control)
    assert printed(output, "mon_cin_ff") == pytest.approx(31.0, rel=1e-4)
    assert printed(output, "mon_cin_spread_ff") == pytest.approx(13.0, rel=1e-4)


def test_input_capacitance_without_a_vector_fails(tmp_path):
    netlist = "vve1 ve1 0 dc 0.9 ac 1\ncve1 ve1 0 20f\nvve2 ve2 0 dc 0.9 ac 1\ncve2 ve2 0 30f"
    control = ("ac lin 1 20meg 20meg\nlet omega = 2 * pi * 20e6\n"
               + section(MONITOR, "* monitor input capacitance\n", "print mon_cin_ff mon_cin_spread_ff"))
    with pytest.raises(MeasureError):
        printed(run(tmp_path, netlist, control), "mon_cin_ff")
