import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(period, delay, duration, step=1e-12, vdd=1.8):
    time = np.arange(0, duration, step)
    value = np.where(((time - delay) % period) < period / 2, vdd, 0.0)
    value[time < delay] = 0.0
    return time, value


# causal delay through a chain

def test_delay_through_two_stages():
    inputs = np.arange(0, 20e-9, 0.2e-9)
    middle = inputs[::2] + 70e-12
    outputs = middle[::4] + 300e-12
    delays = divider.causal_delays([inputs, middle, outputs], outputs[1:])
    assert delays == pytest.approx(370e-12, abs=1e-15)


def test_delay_longer_than_an_input_period():
    inputs = np.arange(0, 20e-9, 0.2e-9)
    middle = inputs[::2] + 150e-12
    outputs = middle[::4] + 180e-12
    delays = divider.causal_delays([inputs, middle, outputs], outputs[1:])
    assert delays == pytest.approx(330e-12, abs=1e-15)


def test_delay_without_an_earlier_input_edge_raises():
    with pytest.raises(MeasureError):
        divider.causal_delays([np.array([5e-9]), np.array([1e-9])], np.array([1e-9]))


def test_delay_needs_a_chain_and_an_output():
    with pytest.raises(MeasureError):
        divider.causal_delays([np.array([1e-9])], np.array([2e-9]))
    with pytest.raises(MeasureError):
        divider.causal_delays([np.array([1e-9]), np.array([2e-9])], np.array([]))


# ratio and first-stage check

def test_ratio_picks_the_value_farthest_from_32():
    assert divider.ratio_figure([32, 32, 33]) == 33
    assert divider.ratio_figure([30, 32, 33]) == 30
    assert divider.ratio_figure([33, 32, 30]) == 30
    assert divider.ratio_figure([2, 3], target=2) == 3


def test_ratio_of_nothing_raises():
    with pytest.raises(MeasureError):
        divider.ratio_figure([])


def test_interval_ratio_of_a_divide_by_32():
    inputs = np.arange(0, 100e-9, 0.2083e-9)
    outputs = inputs[5::32] + 0.6e-9
    assert divider.interval_ratios(inputs, outputs) == pytest.approx(32, abs=1e-6)


def test_interval_ratio_with_outputs_on_input_edges():
    inputs = np.arange(0, 20e-9, 0.162e-9)
    outputs = inputs[3::2] + np.where(np.arange(len(inputs[3::2])) % 2, 1e-13, -1e-13)
    assert divider.interval_ratios(inputs, outputs) == pytest.approx(2, abs=0.01)


def test_interval_ratio_sees_a_missed_edge():
    inputs = np.arange(0, 20e-9, 0.2e-9)
    outputs = np.concatenate([inputs[1:20:2], inputs[22:40:2]]) + 50e-12
    ratios = divider.interval_ratios(inputs, outputs)
    assert ratios.max() == pytest.approx(3)
    assert divider.ratio_figure(ratios, target=2) == pytest.approx(3)


def test_interval_ratio_needs_inputs_around_the_outputs():
    with pytest.raises(MeasureError):
        divider.interval_ratios(np.arange(5e-9, 10e-9, 0.2e-9), np.array([1e-9, 7e-9]))
    with pytest.raises(MeasureError):
        divider.interval_ratios(np.arange(0, 10e-9, 0.2e-9), np.array([1e-9]))


def first_stage(output_period):
    time = np.arange(0, 40e-9, 2e-12)
    vin = np.sin(2 * np.pi * time / 1e-9)
    q1 = np.where(((time - 0.3e-9) % output_period) < output_period / 2, 1.8, 0.0)
    return {"time": time, "vin": vin, "v(q1)": q1}


def test_first_stage_dividing_by_two_passes():
    assert divider.first_stage_divides(first_stage(2e-9), 1.8)


def test_first_stage_dividing_by_three_fails():
    assert not divider.first_stage_divides(first_stage(3e-9), 1.8)


def test_first_stage_that_stops_fails():
    data = first_stage(2e-9)
    data["v(q1)"] = np.zeros_like(data["time"])
    assert not divider.first_stage_divides(data, 1.8)


def test_search_ends_just_under_the_first_failure():
    tried = []

    def divides(ghz):
        tried.append(ghz)
        return ghz < 7.3

    highest = divider.highest_dividing_ghz(divides, 6.5, 12.0, 8)
    assert 7.3 - 5.5 / 2 ** 8 <= highest < 7.3
    assert len(tried) == 10


def test_search_tells_a_low_limit_from_a_high_one():
    low = divider.highest_dividing_ghz(lambda ghz: ghz < 7.0, 6.5, 12.0, 8)
    high = divider.highest_dividing_ghz(lambda ghz: ghz < 10.0, 6.5, 12.0, 8)
    assert low == pytest.approx(7.0, abs=0.03)
    assert high == pytest.approx(10.0, abs=0.03)


def test_search_is_none_when_the_low_end_fails():
    assert divider.highest_dividing_ghz(lambda ghz: False, 6.5, 12.0, 8) is None


def test_search_returns_the_high_end_when_it_divides():
    assert divider.highest_dividing_ghz(lambda ghz: True, 6.5, 12.0, 8) == 12.0


def test_search_needs_an_ordered_range():
    with pytest.raises(MeasureError):
        divider.highest_dividing_ghz(lambda ghz: True, 12.0, 6.5, 8)


# swing, fundamental and power

def test_swing_of_each_cycle():
    time = np.arange(0, 4e-9, 1e-12)
    value = np.where(time < 2e-9, 0.4, 0.6) * np.sin(2 * np.pi * time / 1e-9)
    swings = divider.cycle_swing(time, value, [0, 1e-9, 2e-9, 3e-9])
    assert swings == pytest.approx([0.8, 0.8, 1.2], rel=1e-3)
    assert divider.cycle_swing(time, value[::-1], [0, 1e-9, 2e-9, 3e-9]) == pytest.approx([1.2, 1.2, 0.8], rel=1e-3)


def test_swing_needs_two_edges():
    with pytest.raises(MeasureError):
        divider.cycle_swing(np.arange(10.0), np.arange(10.0), [1.0])


def test_capacitor_current_gives_its_capacitance():
    time = np.arange(0, 2e-9, 0.5e-12)
    hertz = 4.8e9
    voltage = 1.8 + 0.5 * np.sin(2 * np.pi * hertz * time)
    current = 20e-15 * 0.5 * 2 * np.pi * hertz * np.cos(2 * np.pi * hertz * time)
    assert divider.input_capacitance_ff(time, voltage, current, hertz, 0.2e-9, 8) == pytest.approx(20, rel=1e-3)
    assert divider.input_capacitance_ff(time, voltage, -current, hertz, 0.2e-9, 8) == pytest.approx(-20, rel=1e-3)


def test_fundamental_outside_the_run_raises():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        divider.fundamental(time, np.sin(time), 4.8e9, 0.5e-9, 8)


def test_power_of_a_steady_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert divider.mean_power_mw(time, current, 1.8, 1e-9, 9e-9) == pytest.approx(3.6)


def test_power_of_a_pulsed_current():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time % 2e-9 < 0.5e-9, -4e-3, 0.0)
    assert divider.mean_power_mw(time, current, 1.8, 0, 8e-9) == pytest.approx(1.8, rel=0.01)


def test_power_with_an_empty_window_raises():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        divider.mean_power_mw(time, np.zeros_like(time), 1.8, 3.1e-9, 3.2e-9)


# settled output edges

def chain_waves(fb_period):
    time = np.arange(0, 20e-9, 5e-12)
    data = {"time": time, "vin": np.sin(2 * np.pi * time / 0.25e-9)}
    for stage, period in (("clk", 0.25e-9), ("q1", 0.5e-9), ("q2", 1e-9), ("q3", 2e-9), ("fb", fb_period)):
        data[f"v({stage})"] = np.where(((time - 0.1e-9) % period) < period / 2, 1.8, 0.0)
    return data


def test_settled_edges_stop_before_the_last_input_edge():
    edges, settled = divider.chain_edges(chain_waves(2e-9), 1.8)
    assert len(settled) == 6
    assert settled[0] > divider.SETTLE_NS * 1e-9
    assert settled[-1] < edges["vin"][-1]


def test_too_few_settled_edges_raise_unless_allowed():
    with pytest.raises(MeasureError):
        divider.chain_edges(chain_waves(8e-9), 1.8)
    edges, settled = divider.chain_edges(chain_waves(8e-9), 1.8, needed=0)
    assert len(settled) == 2
