import pathlib
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import window  # noqa: E402
from measure import MeasureError  # noqa: E402

GOOD = """window_low_v = 0.6994
window_high_v = 1.2066
window_low_release_v = 0.7383
window_high_release_v = 1.1695
"""


# parsing the printed levels

def test_thresholds_read_back():
    assert window.thresholds(GOOD) == (0.6994, 1.2066)


def test_levels_in_their_order():
    assert window.levels(GOOD) == (0.6994, 1.2066, 0.7383, 1.1695)


def test_error_is_a_measure_error():
    assert issubclass(window.WindowError, MeasureError)


@pytest.mark.parametrize("name", window.NAMES)
def test_missing_value_fails(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name + " "))
    with pytest.raises(window.WindowError):
        window.thresholds(text)


@pytest.mark.parametrize("garbled", ["window_high_v = ", "window_high_v = nan", "window_high_v = 1.2x",
                                     "window_high_v = -1.2", "window_high_v = 12"])
def test_garbled_value_fails(garbled):
    with pytest.raises(window.WindowError):
        window.thresholds(re.sub(r"^window_high_v = .*$", garbled, GOOD, flags=re.M))


def test_value_printed_twice_fails():
    with pytest.raises(window.WindowError):
        window.thresholds(GOOD + "window_low_v = 0.7\n")


def test_swapped_thresholds_fail():
    swapped = GOOD.replace("window_low_v = 0.6994", "window_low_v = 1.2066").replace(
        "window_high_v = 1.2066", "window_high_v = 0.6994")
    with pytest.raises(window.WindowError):
        window.thresholds(swapped)


def test_equal_thresholds_fail():
    with pytest.raises(window.WindowError):
        window.thresholds(GOOD.replace("window_high_v = 1.2066", "window_high_v = 0.6994"))


@pytest.mark.parametrize("line", ["window_low_release_v = 0.6900", "window_low_release_v = 0.6994",
                                  "window_high_release_v = 1.2100", "window_high_release_v = 1.2066"])
def test_release_outside_the_window_fails(line):
    # A sweep that lost the branch shows no hysteresis or one of the wrong sign.
    name = line.split()[0]
    with pytest.raises(window.WindowError):
        window.thresholds(re.sub(rf"^{name} = .*$", line, GOOD, flags=re.M))


# the deck

def test_body_holds_the_monitor_fed_from_the_bias_block():
    body = window.threshold_body(1.8)
    assert re.search(r"^xwindow_bias window_vdd 0 (\w+ ){6}bias$", body, re.M)
    assert re.search(r"^xwindow_monitor window_tune window_hi window_lo window_mon window_vdd 0 tune_monitor$",
                     body, re.M)
    assert "window_mon" in body.split("xwindow_bias", 1)[1].splitlines()[0]
    for output in ("tail", "buf", "cml", "pump", "bank"):
        assert f"xwindow_user_{output} window_{output} 0 window_bias_user" in body
    for output in ("hi", "lo"):
        assert f"xwindow_load_{output} window_{output} window_vdd 0 window_flop_load" in body
    assert ".lib" not in body and ".include" not in body and "m=" not in body


@pytest.mark.parametrize("vdd", [1.71, 1.89])
def test_ramp_spans_both_thresholds_both_ways(vdd):
    points = window.ramp(vdd)
    volts = [v for _, v in points]
    assert min(volts) < 0.41 * vdd - 0.03 and max(volts) > 0.67 * vdd + 0.03
    assert volts[0] == volts[-1] and points[2][0] < points[-1][0]
    rate = (points[2][1] - points[1][1]) / (points[2][0] - points[1][0])
    assert rate == pytest.approx(2.5e3)


def test_supply_out_of_range_fails():
    with pytest.raises(window.WindowError):
        window.threshold_body(18)


def run_control(tmp_path, vdd, crossings):
    """The deck's ramp and .control section on ideal outputs that switch when the ramp passes the given
    levels: (vt_lo assert, vt_hi assert, vt_lo release, vt_hi release)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    points = window.ramp(vdd)
    (_, bottom), (start, _), (top, peak), (turn, _), (stop, _) = points
    rate = (peak - bottom) / (top - start)

    def up(volts):
        return start + (volts - bottom) / rate

    def down(volts):
        return turn + (peak - volts) / rate

    low, high, low_release, high_release = crossings
    edge = 1e-9
    hi = f"pwl(0 0 {up(high) - edge:.9g} 0 {up(high) + edge:.9g} {vdd} {down(high_release) - edge:.9g} {vdd} " \
         f"{down(high_release) + edge:.9g} 0)"
    lo = f"pwl(0 {vdd} {up(low_release) - edge:.9g} {vdd} {up(low_release) + edge:.9g} 0 " \
         f"{down(low) - edge:.9g} 0 {down(low) + edge:.9g} {vdd})"
    deck = "\n".join(["* window control on ideal outputs", window.ramp_source(vdd),
                      f"vhi window_hi 0 {hi}", f"vlo window_lo 0 {lo}",
                      "rhi window_hi 0 1meg", "rlo window_lo 0 1meg",
                      window.threshold_control(vdd), ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout


@pytest.mark.parametrize("vdd, crossings", [(1.8, (0.70, 1.21, 0.74, 1.17)), (1.71, (0.667, 1.146, 0.70, 1.11))])
def test_known_crossings_are_read_back(tmp_path, vdd, crossings):
    output = run_control(tmp_path, vdd, crossings)
    read = window.levels(output)
    assert read == pytest.approx(crossings, abs=1e-3)
    assert window.thresholds(output) == pytest.approx(crossings[:2], abs=1e-3)


def test_missing_vector_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = "\n".join(["* window control without vt_hi", window.ramp_source(1.8),
                      "vlo window_lo 0 0", "rlo window_lo 0 1meg", window.threshold_control(1.8), ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    with pytest.raises(window.WindowError):
        window.thresholds(done.stdout)
