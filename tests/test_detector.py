import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import detector  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = detector.PERIOD


# near-lock fit

def test_near_lock_gain_uses_only_the_lags_inside_the_span():
    lags = np.array([-100, -40, -20, -10, 0, 10, 20, 40, 100]) * 1e-12
    # 120 uA near lock, and a far part that would pull a fit over every lag
    charges = 120e-6 * lags + np.where(np.abs(lags) > 25e-12, 60e-6 * lags, 0.0)
    assert measure.detector_gain_near_lock(lags, charges) == pytest.approx(120e-6, rel=1e-9)
    assert measure.detector_gain_near_lock(lags[::-1], charges[::-1]) == pytest.approx(120e-6, rel=1e-9)
    assert measure.detector_gain_near_lock(lags, charges, 105e-12) > 150e-6


def test_near_lock_gain_keeps_its_sign():
    lags = np.array([-20, -10, 0, 10, 20]) * 1e-12
    assert measure.detector_gain_near_lock(lags, -240e-6 * lags + 1e-16) == pytest.approx(-240e-6, rel=1e-9)


@pytest.mark.parametrize("lags", [[-20e-12, 0.0], [5e-12, 10e-12, 20e-12], [-20e-12, -10e-12, 0.0],
                                  [-60e-12, 0.0, 60e-12, 10e-12]])
def test_near_lock_gain_needs_lags_on_both_sides(lags):
    with pytest.raises(MeasureError):
        measure.detector_gain_near_lock(lags, 120e-6 * np.asarray(lags))


def test_near_lock_gain_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.detector_gain_near_lock([-1e-11, 0.0, 1e-11], [1e-16, 2e-16])
    with pytest.raises(MeasureError):
        measure.detector_gain_near_lock([-1e-11, np.nan, 1e-11], [1e-16, 2e-16, 3e-16])
    with pytest.raises(MeasureError):
        measure.detector_gain_near_lock([-1e-11, 0.0, 1e-11], [1e-16, np.nan, 3e-16])
    with pytest.raises(MeasureError):
        measure.detector_gain_near_lock([-1e-11, 0.0, 1e-11], [1e-16, 2e-16, 3e-16], span=0.0)


# plan and deck

def test_plan_measures_the_second_cycle_of_each_lag():
    reference, feedback, measured, (up, down), stop = detector.plan([-20e-12, 30e-12])
    rises = [rise for rise, _ in reference]
    assert measured == pytest.approx([rises[3], rises[5]])
    lags = [fb[0] - ref[0] for ref, fb in zip(reference[:6], feedback[:6])]
    assert lags == pytest.approx([0, 0, -20e-12, -20e-12, 30e-12, 30e-12], abs=1e-18)
    assert up > rises[5] and down > up + detector.HELD and stop > down + detector.HELD


def test_plan_refuses_a_lag_past_a_quarter_period():
    with pytest.raises(MeasureError):
        detector.plan([PERIOD / 3])
    with pytest.raises(MeasureError):
        detector.plan([])


def test_body_holds_vtune_and_feeds_the_pump_from_the_bias_block():
    text = detector.body(VDD, 0.9512, "kit_ref", "kit_fb")
    assert re.search(r"^Vout out 0 0\.951200$", text, re.M)
    assert re.search(r"^Xpump up upb dn dnb en out ib_pump vdd 0 charge_pump$", text, re.M)
    assert re.search(r"^Xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias$", text, re.M)
    assert "refin kit_ref" in text and "fbin kit_fb" in text
    assert "ib_pump ib_pump" not in text and ".include" not in text and "m=" not in text.lower()


def test_control_writes_every_vector():
    text = detector.control()
    assert all(vector in text.split("wrdata", 1)[1] for vector in detector.VECTORS)


def test_plan_without_held_spans_stops_after_the_last_measured_cycle():
    full = detector.plan(detector.GAIN_LAGS)
    short = detector.plan(detector.GAIN_LAGS, held=False)
    assert short[2] == full[2] and short[3] == ()
    assert short[0] == full[0][:-2] and short[1] == full[1][:-2]
    assert short[4] == pytest.approx(full[2][-1] + PERIOD, abs=1e-15)
    assert short[4] == pytest.approx(full[3][0], abs=1e-15)


def test_control_keeps_its_step_unless_given_one():
    assert re.search(r"^tran 2p 3\.1300e-07 0 5p$", detector.control(), re.M)
    text = detector.control(detector.GAIN_LAGS, held=False, ceiling=7e-12)
    assert re.search(r"^tran 2p 1\.4867e-07 0 7p$", text, re.M)
    for ceiling in (1e-12, 1e-9):
        with pytest.raises(MeasureError):
            detector.control(ceiling=ceiling)


def test_body_without_held_spans_ends_its_clocks_at_the_stop():
    text = detector.body(VDD, 0.9, "kit_ref", "kit_fb", detector.GAIN_LAGS, held=False)
    stop = detector.plan(detector.GAIN_LAGS, held=False)[4]
    for name in ("ref", "fb"):
        points = re.search(rf"^V{name} {name}_source 0 pwl\((.*)\)$", text, re.M).group(1).split()
        assert float(points[-2]) == pytest.approx(stop, rel=1e-6)
        assert max(float(t) for t in points[::2]) == float(points[-2])


# figures from a synthetic run

def synthetic(gain=120e-6, up=121e-6, down=119e-6, offset=3e-12, lags=detector.LAGS, drop=None, held=True):
    """Waveforms of an ideal detector and pump: each measured cycle carries gain times its lag as one
    current pulse, the feedback path lags the reference by offset, and the held spans carry up and down."""
    reference, feedback, measured, spans, stop = detector.plan(lags, held)
    time = np.arange(0.0, stop, 2e-12)

    def clock(intervals, shift=0.0):
        wave = np.zeros_like(time)
        for rise, fall in intervals:
            wave[(time >= rise + shift) & (time < fall + shift)] = VDD
        return wave

    current = np.zeros_like(time)
    for edge, lag in zip(measured, lags):
        charge = gain * (lag + offset)
        current[(time >= edge + 100e-12) & (time < edge + 300e-12)] += charge / 200e-12
    for begin, level in zip(spans, (up, -down)):
        current[(time >= begin) & (time < begin + detector.HELD)] = level
    pulse = np.zeros_like(time)
    zero = measured[int(np.argmin(np.abs(np.asarray(lags) + offset)))]
    pulse[(time >= zero + 50e-12) & (time < zero + 600e-12)] = VDD
    table = {"time": time, "v(refin)": clock(reference), "v(fbin)": clock(feedback, offset),
             "v(up)": pulse, "v(dn)": pulse, "i(vout)": current}
    if drop:
        del table[drop]
    return table


def test_figures_of_an_ideal_detector_and_pump():
    found = detector.figures(synthetic(), VDD)
    assert np.all(np.diff(found["lag"]) > 0)
    assert found["lag"][0] == pytest.approx(-160e-12 + 3e-12, abs=3e-12)
    near, wide = detector.gains(found)
    assert near == pytest.approx(120e-6, rel=0.02)
    assert wide == pytest.approx(120e-6, rel=0.02)
    assert found["up_current"] == pytest.approx(121e-6, rel=1e-3)
    assert found["down_current"] == pytest.approx(-119e-6, rel=1e-3)
    assert found["pump_current"] == pytest.approx(120e-6, rel=1e-3)
    assert found["reset_pulse"] == pytest.approx(550e-12, abs=5e-12)


def test_figures_without_held_spans():
    found = detector.figures(synthetic(held=False), VDD, held=False)
    near, wide = detector.gains(found)
    assert near == pytest.approx(120e-6, rel=0.02)
    assert wide == pytest.approx(120e-6, rel=0.02)
    assert found["reset_pulse"] == pytest.approx(550e-12, abs=5e-12)
    assert "pump_current" not in found
    halved = detector.figures(synthetic(gain=60e-6, held=False), VDD, held=False)
    assert detector.gains(halved)[0] == pytest.approx(60e-6, rel=0.02)


def test_a_run_without_held_spans_gives_no_currents_to_the_full_figures():
    with pytest.raises(MeasureError):
        detector.figures(synthetic(held=False), VDD)


def test_figures_follow_a_halved_gain_and_a_swapped_sign():
    assert detector.gains(detector.figures(synthetic(gain=60e-6), VDD))[0] == pytest.approx(60e-6, rel=0.02)
    assert detector.gains(detector.figures(synthetic(gain=-120e-6), VDD))[0] == pytest.approx(-120e-6, rel=0.02)


def test_figures_accept_names_without_v():
    table = {re.sub(r"^v\((.*)\)$", r"\1", key): value for key, value in synthetic().items()}
    assert detector.gains(detector.figures(table, VDD))[0] == pytest.approx(120e-6, rel=0.02)


@pytest.mark.parametrize("vector", ["v(refin)", "v(fbin)", "v(up)", "i(vout)", "time"])
def test_missing_vector_fails(vector):
    with pytest.raises(MeasureError):
        detector.figures(synthetic(drop=vector), VDD)


def test_held_currents_of_the_wrong_sign_fail():
    with pytest.raises(MeasureError):
        detector.figures(synthetic(down=-119e-6), VDD)
