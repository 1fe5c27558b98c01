import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import power_up  # noqa: E402

MeasureError = power_up.MeasureError


def tank(stop=40e-9, step=4e-12, freq=4.8e9, size=0.4, centre=1.8):
    time = np.arange(0, stop, step)
    swing = size * np.sin(2 * np.pi * freq * time)
    return time, centre + swing, centre - swing


# ready

def test_rise_time_interpolates():
    time = np.linspace(0, 10e-6, 101)
    ready = np.where(time < 7.2e-6, 0.0, 1.8)
    assert power_up.rise_time(time, ready, 0.9) == pytest.approx(7.15e-6, abs=1e-9)


def test_rise_time_ignores_a_fall():
    time = np.linspace(0, 1, 11)
    signal = np.array([0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0], dtype=float)
    assert power_up.rise_time(time, signal, 0.5) == pytest.approx(0.55)


def test_ready_that_never_rises_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        power_up.rise_time(time, np.zeros(11), 0.9)


def test_ready_that_starts_high_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        power_up.rise_time(time, np.full(11, 1.8), 0.9)


# oxide

def test_pair_oxide_reads_drain_to_gate():
    time, outp, outn = tank(size=0.45)
    tail = np.full(time.size, 0.3)
    # drain to gate is twice the single-ended swing, gate to source is the top less the tail
    assert power_up.pair_oxide(outp, outn, tail) == pytest.approx(2.25 - 0.3, abs=1e-3)
    tail = np.full(time.size, 1.6)
    assert power_up.pair_oxide(outp, outn, tail) == pytest.approx(0.9, abs=1e-3)


def test_pair_oxide_is_a_magnitude_either_way():
    time, outp, outn = tank()
    tail = np.full(time.size, 0.5)
    assert power_up.pair_oxide(outp, outn, tail) == pytest.approx(power_up.pair_oxide(outn, outp, tail))


def test_tune_oxide_counts_vtune_above_the_tank():
    time, outp, outn = tank(size=0.2, centre=1.0)
    assert power_up.tune_oxide(outp, outn, np.full(time.size, 0.5)) == pytest.approx(0.7, abs=1e-3)
    assert power_up.tune_oxide(outp, outn, np.full(time.size, 2.0)) == pytest.approx(1.2, abs=1e-3)


def test_unit_oxide_takes_the_worst_line_in_either_order():
    time, outp, outn = tank(size=0.45)
    on, off = np.full(time.size, 0.7), np.full(time.size, 1.8)
    assert power_up.unit_oxide(outp, outn, [on, off]) == pytest.approx(2.25 - 0.7, abs=1e-3)
    assert power_up.unit_oxide(outp, outn, [off, on]) == pytest.approx(2.25 - 0.7, abs=1e-3)
    assert power_up.unit_oxide(outp, outn, [off]) == pytest.approx(0.45, abs=1e-3)


def test_unit_oxide_needs_lines_of_the_tank_length():
    time, outp, outn = tank()
    with pytest.raises(MeasureError):
        power_up.unit_oxide(outp, outn, [])
    with pytest.raises(MeasureError):
        power_up.unit_oxide(outp, outn, [np.zeros(time.size - 1)])


# tail current and swing

def test_start_over_running_reads_the_bump_not_the_ripple():
    time = np.arange(0, 300e-9, 3.5e-12)
    period = 1 / 4.8e9
    ripple = 0.8e-3 * np.sin(2 * np.pi * 2 * time / period)
    bump = 2e-3 * np.exp(-((time - 100e-9) / 20e-9) ** 2)
    current = 2e-3 + bump + ripple
    ratio, running = power_up.start_over_running(time, current, period, 40e-9)
    assert running == pytest.approx(2e-3, rel=1e-3)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_start_over_running_of_a_flat_current_is_one():
    time = np.arange(0, 300e-9, 3.5e-12)
    ratio, _ = power_up.start_over_running(time, np.full(time.size, 1.5e-3), 208e-12, 40e-9)
    assert ratio == pytest.approx(1.0, rel=1e-6)


def test_start_over_running_without_current_fails():
    time = np.arange(0, 300e-9, 3.5e-12)
    with pytest.raises(MeasureError):
        power_up.start_over_running(time, np.zeros(time.size), 208e-12, 40e-9)


def test_settled_swing():
    time, outp, outn = tank(stop=200e-9)
    peak, before, settled = power_up.swing_settled(time, outp, outn, 40e-9, 0.02)
    assert peak == pytest.approx(0.8, abs=2e-3) and before == pytest.approx(0.8, abs=2e-3)
    assert settled


def test_growing_swing_is_not_settled():
    time, outp, outn = tank(stop=200e-9)
    grow = 1 + 0.5 * time / time[-1]
    peak, before, settled = power_up.swing_settled(time, 1.8 + (outp - 1.8) * grow, 1.8 + (outn - 1.8) * grow,
                                                   40e-9, 0.02)
    assert peak > before
    assert not settled


def test_dead_tank_fails():
    time = np.arange(0, 200e-9, 4e-12)
    with pytest.raises(MeasureError):
        power_up.swing_settled(time, np.full(time.size, 1.8), np.full(time.size, 1.8), 40e-9, 0.02)


def test_garbled_waveform_fails():
    time, outp, outn = tank()
    outp[5] = np.nan
    with pytest.raises(MeasureError):
        power_up.swing_settled(time, outp, outn, 10e-9, 0.02)
    with pytest.raises(MeasureError):
        power_up.rise_time(time[::-1], outn, 1.8)


# raw files and state

def write_raw(path, names, values, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else values.shape[0]}",
              "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype(np.float64).tobytes())


def test_read_raw(tmp_path):
    values = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5], [2e-9, 1.7, 0.3]])
    write_raw(tmp_path / "a.raw", ["time", "v(X_osc.tail)", "v(vtune)"], values)
    table = power_up.read_raw(tmp_path / "a.raw")
    assert list(table) == ["time", "v(x_osc.tail)", "v(vtune)"]
    assert table["v(vtune)"][-1] == 0.3
    assert table["v(x_osc.tail)"][1] == 1.5


def test_short_or_missing_raw_fails(tmp_path):
    values = np.array([[0.0, 1.0], [1e-9, 1.5], [2e-9, 1.7]])
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], values, points=4)
    with pytest.raises(MeasureError):
        power_up.read_raw(tmp_path / "short.raw")
    with pytest.raises(MeasureError):
        power_up.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Values:\n0 1\n")
    with pytest.raises(MeasureError):
        power_up.read_raw(tmp_path / "text.raw")


def test_state_skips_sources_coil_and_inner_nodes():
    last = np.array([0.0, 1.25])
    state = {"time": last, "v(vdd)": last, "v(x_osc.ready)": last, "v(x_osc.x_coil.series_p)": last,
             "v(m.x_bias.xmn1.msky130_fd_pr__nfet_01v8#body)": last, "i(l.x_osc.x_coil.l_p)": last,
             "v(vtune)": np.array([1.8, 0.95])}
    lines = power_up.state_lines(state, {"vdd"})
    assert lines == [".ic v(x_osc.ready)=1.25", ".ic v(vtune)=0.95"]


def test_empty_state_fails():
    with pytest.raises(MeasureError):
        power_up.state_lines({"time": np.zeros(2), "v(vdd)": np.zeros(2)}, {"vdd"})


# time to ready from the supply floor

def ramp(stop=20e-6, ramp_s=100e-9, vdd=1.8, points=200001):
    time = np.linspace(0, stop, points)
    return time, np.minimum(time / ramp_s, 1.0) * vdd


def test_supply_to_ready_counts_from_the_floor():
    time, supply = ramp()
    ready = np.where(time < 7.2e-6, 0.0, 1.8)
    # the floor is reached 1.709 / 1.8 of the way up the 100 ns ramp
    expected = 7.2e-6 - 0.5 * (time[1] - time[0]) - 100e-9 * 1.709 / 1.8
    assert power_up.supply_to_ready(time, supply, ready, 0.9) == pytest.approx(expected, abs=1e-9)


def test_supply_to_ready_at_a_supply_on_the_floor():
    time, supply = ramp(vdd=1.71, ramp_s=2e-6)
    ready = np.where(time < 12e-6, 0.0, 1.71)
    assert power_up.supply_to_ready(time, supply, ready, 0.855) == pytest.approx(12e-6 - 2e-6 * 1.709 / 1.71, abs=2e-9)


def test_ready_before_the_floor_or_a_low_supply_fails():
    time, supply = ramp(ramp_s=10e-6)
    with pytest.raises(MeasureError):
        power_up.supply_to_ready(time, supply, np.where(time < 3e-6, 0.0, 1.8), 0.9)
    with pytest.raises(MeasureError):
        power_up.supply_to_ready(time, supply * 0.9, np.where(time < 15e-6, 0.0, 1.8), 0.9)


def test_fall_time_and_rise_after():
    time = np.linspace(0, 10, 101)
    signal = np.where((time > 3.05) & (time < 6.05), 0.0, 1.0)
    assert power_up.fall_time(time, signal, 0.5, 1.0) == pytest.approx(3.05)
    assert power_up.fall_time(time, signal, 0.5, 7.0) is None
    assert power_up.rise_after(time, signal, 0.5, 3.5) == pytest.approx(6.05)
    with pytest.raises(MeasureError):
        power_up.rise_after(time, signal, 0.5, 9.95)


# brown-outs

def dip_record(vdd=1.8, low=1.2, clears=True, again=4e-6, offsets=(0.3, 0.0), stop=30e-6):
    """Supply dips from 20 us to 1.2 V for 1 us with 50 ns edges. Each line steps by its offset at the dip
    and relaxes with 2 us; ready clears at the fall and sets again after again from the supply's return."""
    time = np.linspace(0, stop, 300001)
    fall, back = 20e-6, 21.1e-6
    supply = np.interp(time, [0, fall, fall + 50e-9, back - 50e-9, back], [vdd, vdd, low, low, vdd])
    returned = back - 50e-9 + 50e-9 * (1.709 - low) / (vdd - low)
    ready = np.full(time.size, vdd)
    if clears:
        ready[(time > fall + 30e-9) & (time < returned + again)] = 0.0
    lines = []
    for offset in offsets:
        level = 0.7 if offset else vdd
        bump = np.where(time > fall, offset * np.exp(-np.maximum(time - back, 0) / 2e-6), 0.0)
        lines.append(level + bump)
    return time, supply, ready, lines, fall, back


def test_brown_out_reads_clearing_return_and_departure():
    time, supply, ready, lines, fall, back = dip_record()
    cleared, again, departure = power_up.brown_out(time, supply, ready, lines, 1.8, fall, back)
    assert cleared
    assert again == pytest.approx(4e-6, abs=2e-9)
    # read from 1 us after the return, when the step has relaxed to exp(-0.5)
    assert departure == pytest.approx(0.3 * np.exp(-0.5), rel=1e-3)


def test_brown_out_takes_the_worst_line_in_either_order():
    time, supply, ready, lines, fall, back = dip_record(offsets=(0.1, 0.3))
    one = power_up.brown_out(time, supply, ready, lines, 1.8, fall, back)[2]
    other = power_up.brown_out(time, supply, ready, lines[::-1], 1.8, fall, back)[2]
    assert one == other == pytest.approx(0.3 * np.exp(-0.5), rel=1e-3)


def test_brown_out_with_ready_back_before_the_floor():
    time, supply, ready, lines, fall, back = dip_record(again=-20e-9)
    assert power_up.brown_out(time, supply, ready, lines, 1.8, fall, back)[1] == pytest.approx(-20e-9, abs=2e-9)


def test_brown_out_with_ready_held():
    time, supply, ready, lines, fall, back = dip_record(clears=False)
    cleared, again, _ = power_up.brown_out(time, supply, ready, lines, 1.8, fall, back)
    assert not cleared and again == 0.0


def test_brown_out_fails_on_a_bad_record():
    time, supply, ready, lines, fall, back = dip_record()
    with pytest.raises(MeasureError):
        power_up.brown_out(time, supply, ready, [], 1.8, fall, back)
    with pytest.raises(MeasureError):
        power_up.brown_out(time, supply, np.zeros(time.size), lines, 1.8, fall, back)
    with pytest.raises(MeasureError):
        power_up.brown_out(time, supply, ready, lines, 1.8, fall, time[-1] - 0.5e-6)
    never = ready.copy()
    never[time > fall + 30e-9] = 0.0
    with pytest.raises(MeasureError):
        power_up.brown_out(time, supply, never, lines, 1.8, fall, back)
    lines[0][100] = np.nan
    with pytest.raises(MeasureError):
        power_up.brown_out(time, supply, ready, lines, 1.8, fall, back)


def test_lines_still_moving_before_the_dip_fail():
    time = np.linspace(0, 20e-6, 2001)
    still, moving = np.full(time.size, 0.7), 0.7 + 0.02 * time / 20e-6
    assert power_up.settled_before(time, [still], 20e-6, 2e-6, 0.01) == pytest.approx(0.0)
    assert power_up.settled_before(time, [moving, still], 20e-6, 2e-6, 0.01) == pytest.approx(0.002)
    with pytest.raises(MeasureError):
        power_up.settled_before(time, [still, moving * 10], 20e-6, 2e-6, 0.01)
    with pytest.raises(MeasureError):
        power_up.settled_before(time, [still], 1e-6, 2e-6, 0.01)


def test_dip_supply_corners():
    assert power_up.dip_supply(1.8, 1.2, 20e-6, 1e-6) == "pwl(0 1.8 2e-05 1.8 2.005e-05 1.2 2.105e-05 1.2 2.11e-05 1.8)"
    with pytest.raises(MeasureError):
        power_up.dip_supply(1.8, 1.9, 20e-6, 1e-6)


def test_swing_settled_at_a_chosen_end():
    time, outp, outn = tank(stop=300e-9)
    grow = np.where(time > 200e-9, 1.5, 1.0)
    outp, outn = 1.8 + (outp - 1.8) * grow, 1.8 + (outn - 1.8) * grow
    assert power_up.swing_settled(time, outp, outn, 40e-9, 0.02, 200e-9)[2]
    assert not power_up.swing_settled(time, outp, outn, 40e-9, 0.02, 230e-9)[2]


OSCILLATOR = """* oscillator
.subckt oscillator outp outn vtune band0 ready ib_tail vdd vss
X_tank outp outn tail vtune b0 vss tank
X_tail tail ib_tail outp outn ready vdd vss vco_tail
X_driver band0 b0 vtune ready ib_bank vdd vss bank_driver
.ends oscillator
"""


def test_held_oscillator_holds_the_tail_alone():
    text = power_up.held_oscillator(OSCILLATOR)
    assert ".subckt oscillator_held outp outn vtune band0 ready ib_tail vdd vss" in text
    assert "X_tail tail ib_tail outp outn vss vdd vss vco_tail" in text
    assert "X_driver band0 b0 vtune ready ib_bank vdd vss bank_driver" in text
    assert ".ends oscillator_held" in text


def test_held_oscillator_of_the_project():
    root = pathlib.Path(__file__).resolve().parents[1]
    text = power_up.held_oscillator((root / "blocks/oscillator.spice").read_text())
    tail = [line for line in text.split("\n") if line.endswith("vco_tail")]
    assert len(tail) == 1 and " ready " not in tail[0]


def test_held_oscillator_needs_one_tail_on_ready():
    with pytest.raises(MeasureError):
        power_up.held_oscillator(OSCILLATOR.replace("vco_tail", "other"))
    with pytest.raises(MeasureError):
        power_up.held_oscillator(OSCILLATOR.replace("outn ready vdd vss vco_tail", "outn en vdd vss vco_tail"))
    with pytest.raises(MeasureError):
        power_up.held_oscillator(OSCILLATOR.replace("oscillator", "other"))
