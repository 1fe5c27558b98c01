import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

TANK = """* tank
.subckt tank outp outn tail vtune
+ b0 vss
X_pair_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40
X_tune_np vtune outp vtune vss sky130_fd_pr__nfet_01v8 L=0.15 W=60
X_tune_pn outn vtune outn outn sky130_fd_pr__pfet_01v8 L=0.35 W=24
* X_tune_old vtune inner vtune vss sky130_fd_pr__nfet_01v8
X_unit0_p b0 outp b0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36
.ends tank
"""
OSCILLATOR = """* oscillator
.subckt oscillator outp outn vtune band0 ready ib_tail vdd vss
X_tank outp outn tail vtune b0 vss tank
.ends oscillator
"""
TOP = """* top
.subckt rumelo ref band0 band1 band2 band3 en preset vt_hi vt_lo ready fb adc_p adc_n vdd vss
Xosc outp outn vtune band0 ready ib_tail vdd vss oscillator
.ends rumelo
"""


def test_tuning_devices_take_gate_and_channel_through_the_levels():
    devices = loop.tuning_devices(TANK, OSCILLATOR, TOP)
    assert devices == [("xtop.outp", ["xtop.vtune"]), ("xtop.vtune", ["xtop.outn"])]


def test_tuning_devices_name_inner_nodes_by_their_level():
    tank = TANK.replace("X_tune_pn outn vtune outn outn", "X_tune_pn mid vtune outn outn")
    devices = loop.tuning_devices(tank, OSCILLATOR, TOP)
    assert devices[1] == ("xtop.vtune", ["xtop.outn", "xtop.xosc.x_tank.mid"])


def test_tuning_devices_of_the_project_tank():
    blocks = Path(__file__).resolve().parents[1] / "blocks"
    devices = loop.tuning_devices(*((blocks / name).read_text() for name in ("tank.spice", "oscillator.spice", "rumelo.spice")))
    assert len(devices) == 4
    assert {gate for gate, _ in devices} == {"xtop.outp", "xtop.outn", "xtop.vtune"}
    assert all(channels for _, channels in devices)


def test_tuning_devices_refuse_a_tank_without_them_or_a_missing_level():
    with pytest.raises(measure.MeasureError):
        loop.tuning_devices(TANK.replace("X_tune", "X_other"), OSCILLATOR, TOP)
    with pytest.raises(measure.MeasureError):
        loop.tuning_devices(TANK, OSCILLATOR.replace(" tank\n", " tank2\n"), TOP)
    with pytest.raises(measure.MeasureError):
        loop.tuning_devices(TANK, OSCILLATOR, TOP.replace("oscillator\n", "other\n"))


def tank_table(vtune_low=0.3, swing=0.8, vdd=1.8):
    """A tank swinging about vdd at 4.8 GHz with vtune falling to vtune_low and back after 50 ns."""
    time = np.arange(0, 200e-9, 2e-12)
    phase = 2 * np.pi * 4.8e9 * time
    vtune = 0.95 - (0.95 - vtune_low) * np.exp(-((time - 60e-9) / 20e-9) ** 2)
    return {"time": time, "xtop.outp": vdd + swing / 2 * np.sin(phase), "xtop.outn": vdd - swing / 2 * np.sin(phase),
            "xtop.vtune": vtune}


DEVICES = [("xtop.outp", ["xtop.vtune"]), ("xtop.vtune", ["xtop.outn"])]


def test_stress_figures_known_answer():
    figures = loop.stress_figures(tank_table(), DEVICES, 10e-9)
    assert figures["vtune_min"] == pytest.approx(0.3, abs=1e-3)
    assert figures["tune"] == pytest.approx(1.8 + 0.4 - 0.3, abs=2e-3)


def test_stress_figures_take_the_worst_device_in_either_order():
    table = tank_table()
    table["xtop.outn"] = 1.8 - 0.3 * np.sin(2 * np.pi * 4.8e9 * table["time"])
    for devices in (DEVICES, DEVICES[::-1]):
        assert loop.stress_figures(table, devices, 10e-9)["tune"] == pytest.approx(1.9, abs=2e-3)
    # a pfet device with its gate on vtune counts the channel above the gate as well
    table["xtop.vtune"] = np.full(len(table["time"]), 1.8)
    table["xtop.outn"] = np.full(len(table["time"]), 0.2)
    assert loop.stress_figures(table, DEVICES[1:], 10e-9)["tune"] == pytest.approx(1.6)


def test_stress_figures_count_only_from_the_enable():
    table = tank_table()
    assert loop.stress_figures(table, DEVICES, 150e-9)["vtune_min"] == pytest.approx(0.95, abs=1e-3)


def test_stress_figures_refuse_missing_or_garbled_input():
    table = tank_table()
    with pytest.raises(measure.MeasureError):
        loop.stress_figures(table, [("xtop.outp", ["xtop.tail"])], 10e-9)
    with pytest.raises(measure.MeasureError):
        loop.stress_figures(table, DEVICES, 300e-9)
    table["xtop.vtune"][50000] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.stress_figures(table, DEVICES, 10e-9)


FEEDBACK = np.array([1.4e-9 + k * 6.62e-9 for k in range(6)])


@pytest.mark.parametrize("lead", [3e-9, -3e-9])
def test_stress_plan_puts_the_lead_at_the_detector(lead):
    pulses, enable, stop = loop.stress_plan(FEEDBACK, 28e-9, 0.1e-9, lead, 300e-9)
    anchor = FEEDBACK[FEEDBACK > 28e-9][0]
    assert enable == pytest.approx(min(anchor, anchor + lead) - 0.5e-9)
    assert stop == pytest.approx(enable + 300e-9)
    at_detector = np.array([rise for rise, _ in pulses]) + 0.1e-9
    regular = at_detector[2:]
    assert regular[0] == pytest.approx(anchor + lead)
    assert np.allclose(np.diff(regular), loop.PERIOD)
    assert all(fall < stop for _, fall in pulses)
    # two reset pulses between the two feedback edges before the anchor, and none from there to the first regular edge
    before, last = FEEDBACK[FEEDBACK < anchor][-2:]
    assert before < at_detector[0] < at_detector[1] and pulses[1][1] + 0.1e-9 < last
    assert not np.any((at_detector > last) & (at_detector < regular[0]))


def test_stress_plan_runs_the_late_reference_before_the_feedback():
    early, _, _ = loop.stress_plan(FEEDBACK, 28e-9, 0.0, 3e-9, 100e-9)
    late, _, _ = loop.stress_plan(FEEDBACK, 28e-9, 0.0, -3e-9, 100e-9)
    assert early[2][0] - late[2][0] == pytest.approx(6e-9)


def test_stress_plan_refuses_a_short_pre_run_or_a_lead_past_half_a_period():
    with pytest.raises(measure.MeasureError):
        loop.stress_plan(FEEDBACK[:4], 28e-9, 0.1e-9, 3e-9, 300e-9)
    with pytest.raises(measure.MeasureError):
        loop.stress_plan(FEEDBACK[4:], 28e-9, 0.1e-9, 3e-9, 300e-9)
    with pytest.raises(measure.MeasureError):
        loop.stress_plan(FEEDBACK, 28e-9, 0.1e-9, 3.5e-9, 300e-9)


class Supply:
    vdd = 1.8
    oscillator = "oscillator.spice"

    def band_sources(self, code):
        return ""

    def logic(self, name, node, level_from, level_to, at):
        return f"{name} {level_from} {level_to} {at:g}\n"

    def reference(self, edges, stop, high=False, edge=None):
        return "edges\n"


def test_top_body_enables_the_pump_and_releases_the_preset_at_a_time():
    held = loop.top_body(Supply(), 4, {"xtop.vtune": 0.95}, [], 1, 40e-9)
    assert "en 1 1 0\n" in held and "preset 0 0 0\n" in held
    switched = loop.top_body(Supply(), 4, {"xtop.vtune": 0.95}, "Vref ref 0 0\n", 29e-9, 40e-9)
    assert "en 0 1 2.9e-08\n" in switched and "preset 1 0 2.9e-08\n" in switched
    assert "Vref ref 0 0\n" in switched and "edges" not in switched


def test_pump_start_finds_the_first_move_either_way():
    time = np.arange(0, 100e-9, 1e-10)
    vtune = np.where(time > 60e-9, 0.95 - (time - 60e-9) * 1e7, 0.95)
    assert loop.pump_start(time, vtune, 20e-9, 0.05) == pytest.approx(65e-9, abs=2e-10)
    assert loop.pump_start(time, 1.9 - vtune, 20e-9, 0.05) == pytest.approx(65e-9, abs=2e-10)
    assert loop.pump_start(time, np.full(len(time), 0.95), 20e-9, 0.05) is None
    with pytest.raises(measure.MeasureError):
        loop.pump_start(time, vtune, 200e-9, 0.05)


def test_stress_trace_keeps_the_worst_of_each_slice():
    rows = loop.stress_trace(tank_table(), DEVICES, 10e-9, 1e-9)
    assert rows[0, 0] == pytest.approx(0.0)
    assert rows[:, 1].min() == pytest.approx(0.3, abs=1e-3)
    assert rows[np.argmin(rows[:, 1]), 0] == pytest.approx(50.0, abs=1.0)
    assert rows[:, 2].max() == pytest.approx(1.9, abs=2e-3)
