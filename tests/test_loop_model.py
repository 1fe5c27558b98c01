import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_model  # noqa: E402

OSDI = ROOT / "build/model"


def parameters(**changes):
    vtune = np.round(np.arange(0.5, 1.31, 0.1), 2)
    lag = np.linspace(-100e-12, 100e-12, 21)
    result = {
        "reference": 150e6, "ratio": 32,
        "band": {"vtune": vtune, "freq": 4.8e9 + 300e6 * (vtune - 0.95)},
        "kvco": 300e6, "vtune_load": 0.05e-12, "vtune_leak": [0.0, 0.0],
        "detector_gain": 120e-6, "detector_charge": {"lag": lag, "charge": 120e-6 * lag},
        "pump_current": 120e-6, "reset_pulse": 300e-12,
        "filter": {"r": 12.7e3, "c1": 10e-9, "c2": 0.05e-12}, "divider_delay": 0.0,
    }
    result.update(changes)
    return result


# loop gain

def test_crossover_of_a_loop_that_is_nearly_an_integrator():
    # Kd R Kvco / N = 100 uA * 10 kOhm * 300 MHz/V / 32 = 9.375 Mrad/s, or 1.4921 MHz.
    # C1 puts the zero at wc / 100 and C2 the pole at 100 wc, so the margin is
    # 90 + atan(100) - atan(0.01) - wc (3.333 ns + 0.5 ns) = 90 + 89.427 - 0.573 - 2.059 = 86.80 deg.
    omega = 9.375e6
    values = parameters(kvco=300e6, detector_gain=100e-6, vtune_load=0.0, divider_delay=0.5e-9,
                        filter={"r": 10e3, "c1": 100 / (10e3 * omega), "c2": 1 / (100 * 10e3 * omega)})
    bandwidth, margin = loop_model.bandwidth_and_margin(values)
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(86.80, abs=0.05)


def test_margin_at_the_peak_between_zero_and_pole():
    # C1 = 30 pF against C2 + load = 1 pF gives b = 31, with the zero at 1 / (R C1) = 3.333 Mrad/s and the
    # pole b times higher. We set Kvco so that unity gain falls at sqrt(b) times the zero, 18.559 Mrad/s
    # (2.9538 MHz), where |L| = Kd Kvco sqrt(b) / (N w^2 (C1 + C2)). The margin there is
    # atan(sqrt b) - atan(1 / sqrt b) - w * 3.333 ns = 79.823 - 10.177 - 3.545 = 66.10 deg.
    b, zero = 31, 1 / (10e3 * 30e-12)
    omega = math.sqrt(b) * zero
    kvco = 32 * omega ** 2 * 31e-12 / (100e-6 * math.sqrt(b))
    values = parameters(kvco=1.0, detector_gain=100e-6, vtune_load=0.2e-12,
                        filter={"r": 10e3, "c1": 30e-12, "c2": 0.8e-12})
    bandwidth, margin = loop_model.bandwidth_and_margin(values, kvco=kvco)
    assert bandwidth == pytest.approx(2.9538e6, rel=1e-3)
    assert margin == pytest.approx(66.10, abs=0.05)


def test_more_oscillator_gain_widens_the_loop_in_either_order():
    values = parameters(filter={"r": 12.7e3, "c1": 37e-12, "c2": 0.9e-12}, vtune_load=0.4e-12)
    low = loop_model.bandwidth_and_margin(values, kvco=150e6)
    high = loop_model.bandwidth_and_margin(values, kvco=400e6)
    assert high[0] > 1.5 * low[0]
    assert loop_model.bandwidth_and_margin(values, kvco=150e6) == low



def test_closed_loop_of_a_second_order_loop():
    # With C2, the load and the delays negligible, L(s) = K (R C1 s + 1) / (C1 s^2) with K = Kd Kvco / N,
    # so wn^2 = K / C1 and 2 z wn = K R. Kd = 100 uA, Kvco = 320 MHz/V, N = 32 give K = 1000 A/(V s), and
    # C1 = 25 pF and R = 8.944 kOhm make wn = 6.325 Mrad/s and z = 0.7071. The -3 dB point is then
    # 2.0582 wn (2.0718 MHz), with 2.09 dB of peaking.
    natural, damping = math.sqrt(1e3 / 25e-12), 1 / math.sqrt(2)
    values = parameters(kvco=320e6, detector_gain=100e-6, vtune_load=0.0, divider_delay=0.0, reference=1e15,
                        filter={"r": 2 * damping * natural / 1e3, "c1": 25e-12, "c2": 1e-21})
    corner, peaking = loop_model.closed_loop(values)
    assert corner == pytest.approx(2.0582 * natural / (2 * math.pi), rel=2e-3)
    assert peaking == pytest.approx(2.09, abs=0.01)
    # the closed loop reaches past the open loop's crossover
    assert corner > 1.2 * loop_model.bandwidth_and_margin(values)[0]


def test_closed_loop_peaks_more_with_less_margin():
    wide = parameters(filter={"r": 16e3, "c1": 37e-12, "c2": 0.6e-12}, vtune_load=0.4e-12)
    narrow = parameters(filter={"r": 16e3, "c1": 37e-12, "c2": 2.4e-12}, vtune_load=0.4e-12)
    assert loop_model.closed_loop(narrow, kvco=300e6)[1] > loop_model.closed_loop(wide, kvco=300e6)[1] + 0.3


# twin runs

def test_twin_difference_decays_as_a_first_order_loop(tmp_path):
    # C2 + load of 0.1 pF through 12.7 kOhm settles in 1.27 ns, and the 10 nF C1 holds still over ten
    # cycles, so each cycle removes Kd R Kvco / (N fref) = 120 uA * 12.7 kOhm * 300 MHz/V / 4.8 GHz
    # = 0.0953 of the error: -100 ps * 0.9047^k gives -90.5 ps at the second edge and -36.8 ps at the eleventh.
    result = loop_model.twin_difference(parameters(), {"vtune": 0.95, "step": 100e-12, "cycles": 10}, tmp_path, OSDI)
    difference = result["difference"] * 1e12
    assert len(difference) == 11
    assert difference[0] == pytest.approx(-100, abs=0.5)
    assert difference[1] == pytest.approx(-90.5, abs=0.7)
    assert difference[10] == pytest.approx(-36.8, abs=1.5)
    assert result["seconds"] > 0
    assert result["simulated"] > 10 * 2 / 150e6


def test_twin_difference_follows_the_sign_of_the_step(tmp_path):
    result = loop_model.twin_difference(parameters(), {"vtune": 0.95, "step": -100e-12, "cycles": 10}, tmp_path, OSDI)
    difference = result["difference"] * 1e12
    assert difference[0] == pytest.approx(100, abs=0.5)
    assert difference[10] == pytest.approx(36.8, abs=1.5)


def test_each_side_of_the_charge_curve_drives_its_own_direction(tmp_path):
    # In the first-order loop above, a charge q moves the next feedback edge by
    # (Kvco / N) q R / fref = 0.794 ps per fC. A feedback edge 100 ps early draws 60 uA * 100 ps = 6 fC
    # through the curve's early side, and one 100 ps late gets 12 fC from its late side.
    lag = np.linspace(-100e-12, 100e-12, 21)
    values = parameters(detector_charge={"lag": lag, "charge": np.where(lag < 0, 60e-6, 120e-6) * lag})
    early = loop_model.twin_difference(values, {"vtune": 0.95, "step": 100e-12, "cycles": 2}, tmp_path, OSDI)
    late = loop_model.twin_difference(values, {"vtune": 0.95, "step": -100e-12, "cycles": 2}, tmp_path, OSDI)
    assert early["difference"][1] * 1e12 == pytest.approx(-100 + 4.76, abs=0.4)
    assert late["difference"][1] * 1e12 == pytest.approx(100 - 9.53, abs=0.4)


def test_the_pump_current_flows_past_the_end_of_the_curve(tmp_path):
    # A 200 ps step takes 120 uA * 100 ps from the curve and 240 uA * 100 ps beyond it, 36 fC or 28.6 ps.
    result = loop_model.twin_difference(parameters(pump_current=240e-6), {"vtune": 0.95, "step": 200e-12, "cycles": 2},
                                        tmp_path, OSDI)
    assert result["difference"][1] * 1e12 == pytest.approx(-200 + 28.6, abs=0.6)


def test_a_weak_loop_keeps_the_step_and_a_strong_one_pulls_it_back(tmp_path):
    start = {"vtune": 0.95, "step": 100e-12, "cycles": 10}
    lag = np.linspace(-100e-12, 100e-12, 21)
    weak = parameters(detector_gain=1e-6, detector_charge={"lag": lag, "charge": 1e-6 * lag})
    strong = parameters(detector_gain=240e-6, detector_charge={"lag": lag, "charge": 240e-6 * lag})
    for first, second in ((weak, strong), (strong, weak)):
        one = loop_model.twin_difference(first, start, tmp_path / "one", OSDI)["difference"]
        two = loop_model.twin_difference(second, start, tmp_path / "two", OSDI)["difference"]
        held, pulled = (one, two) if first is weak else (two, one)
        assert np.all(np.abs(held * 1e12 + 100) < 2)
        assert pulled[10] * 1e12 > -20


def test_the_nominal_twin_holds_the_lag_that_balances_the_leak(tmp_path):
    # 1 uA drawn from vtune needs 6.67 fC a cycle, which the curve gives 55.6 ps past its 5 ps zero
    lag = np.linspace(-100e-12, 100e-12, 21)
    values = parameters(vtune_leak=[1e-6, 2e-6], detector_charge={"lag": lag, "charge": 120e-6 * (lag - 5e-12)})
    assert loop_model.lock_lag(loop_model.checked(values)["detector_charge"], 1e-6, 150e6) == pytest.approx(60.56e-12, rel=1e-3)
    result = loop_model.twin_difference(values, {"vtune": 0.95, "step": 100e-12, "cycles": 10}, tmp_path, OSDI)
    assert np.all(np.abs(result["nominal"] * 1e12 - 60.56) < 2)


# garbled inputs

@pytest.mark.parametrize("key", ["reference", "band", "kvco", "vtune_load", "vtune_leak", "detector_gain",
                                 "detector_charge", "reset_pulse", "filter", "divider_delay"])
def test_a_missing_key_raises(key):
    values = parameters()
    del values[key]
    with pytest.raises(loop_model.ModelError):
        loop_model.bandwidth_and_margin(values)


@pytest.mark.parametrize("changes", [
    {"vtune_load": -0.1e-12},
    {"filter": {"r": 12.7e3, "c1": 37e-12, "c2": -1e-12}},
    {"filter": {"r": 12.7e3, "c1": 37e-12}},
    {"kvco": float("nan")},
    {"detector_gain": "fast"},
    {"vtune_leak": [1e-9]},
    {"band": {"vtune": [0.5, 0.7, 0.6, 0.9], "freq": [1e9, 2e9, 3e9, 4e9]}},
    {"detector_charge": {"lag": [10e-12, 20e-12, 30e-12], "charge": [1e-15, 2e-15, 3e-15]}},
    {"detector_charge": {"lag": [-10e-12, 0.0, 10e-12], "charge": [1e-15, 2e-15]}},
])
def test_a_garbled_parameter_raises(changes):
    with pytest.raises(loop_model.ModelError):
        loop_model.bandwidth_and_margin(parameters(**changes))


def test_a_garbled_start_raises_before_a_run(tmp_path):
    for start in ({"step": 100e-12, "cycles": 10}, {"vtune": 0.95, "step": 100e-12, "cycles": 10, "lead": 0},
                  {"vtune": 2.0, "step": 100e-12, "cycles": 10}):
        with pytest.raises(loop_model.ModelError):
            loop_model.twin_difference(parameters(), start, tmp_path, OSDI)
    assert not list(tmp_path.glob("*.sp"))


def test_a_missing_model_raises(tmp_path):
    with pytest.raises(loop_model.ModelError):
        loop_model.twin_difference(parameters(), {"vtune": 0.95, "step": 100e-12, "cycles": 10}, tmp_path, tmp_path)


def test_a_leak_that_the_curve_cannot_balance_raises():
    charge = loop_model.checked(parameters())["detector_charge"]
    with pytest.raises(loop_model.ModelError):
        loop_model.lock_lag(charge, 1e-3, 150e6)
