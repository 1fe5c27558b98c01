import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
from measure import MeasureError  # noqa: E402

DECK = BENCHES / "supply.sp"
VDD = 1.8
POISON_MV = 10e3


def run(tmp_path, lines, supply_ok, ready):
    """The supply deck's sources and control block around ideal stand-ins for the lines, the detector's
    output and ready."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    text = DECK.read_text()
    sources = text[text.index("* Every section"):text.index("* mirror input")]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    netlist = [f".param vdd={VDD}", *lines,
               ".subckt supply_probe vdd", f"bok supply_ok 0 v = {supply_ok}", ".ends", "xdriver vdd supply_probe",
               f"bready ready 0 v = {ready}"]
    (tmp_path / "deck.sp").write_text("* supply deck stand-ins\n" + sources + "\n".join(netlist) + "\n"
                                      + control + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def bank(gain=None, bump_mv=0.0, missing=None):
    """Lines at 0.7 V that follow the supply's move from 1.89 V by their gain, and b11 with a 100 ns bump
    at 5 us, inside the window after the return."""
    gain = gain or {}
    lines = []
    for index in range(15):
        if index == missing:
            continue
        if index == 11:
            top = 0.7 + bump_mv * 1e-3
            lines.append(f"vb11 b11 0 pwl(0 0.7 4.9u 0.7 5u {top:.6g} 5.1u 0.7 200u 0.7)")
        else:
            lines.append(f"bb{index} b{index} 0 v = 0.7 + {gain.get(index, 0.0)} * (v(vdd) - 1.89)")
    return lines


def printed(output, name):
    """A figure of the deck. A meas line and the deck's print line both show the detector's readings, and
    signoff judges both, so every line under the name must agree."""
    found = {float(value) for value in re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S+)[ \t]*$", output, re.M)}
    if len(found) != 1:
        raise MeasureError(f"{name} was printed with {len(found)} values")
    return found.pop()


DETECTOR = "v(vdd) > (time < 56u ? {trip} : {release}) ? 1.8 : 0"
READY = "time > (5u + 3 * t1) ? 1.8 : 0"


# line departure

@pytest.mark.parametrize("gain, bump_mv, expected_mv", [({2: 0.05}, 12.0, 12.0), ({2: 0.1}, 12.0, 18.0),
                                                       ({9: 0.1, 3: 0.05}, 4.0, 18.0)])
def test_line_departure_takes_the_worst_window_in_both_orders(tmp_path, gain, bump_mv, expected_mv):
    output = run(tmp_path, bank(gain, bump_mv), DETECTOR.format(trip=1.5, release=1.56), READY)
    assert printed(output, "line_departure_mv") == pytest.approx(expected_mv, abs=0.05)


def test_line_departure_without_a_line_fails(tmp_path):
    output = run(tmp_path, bank({2: 0.05}, 12.0, missing=7), DETECTOR.format(trip=1.5, release=1.56), READY)
    assert printed(output, "line_departure_mv") == pytest.approx(POISON_MV)


# detector thresholds

@pytest.mark.parametrize("trip, release", [(1.5, 1.56), (1.45, 1.62)])
def test_detector_thresholds_of_known_edges(tmp_path, trip, release):
    output = run(tmp_path, bank(), DETECTOR.format(trip=trip, release=release), READY)
    assert printed(output, "supply_trip_v") == pytest.approx(trip, abs=1e-3)
    assert printed(output, "supply_release_v") == pytest.approx(release, abs=1e-3)
    assert printed(output, "supply_hysteresis_mv") == pytest.approx((release - trip) * 1e3, abs=1)


def test_detector_that_never_switches_fails_every_row(tmp_path):
    output = run(tmp_path, bank(), "1.8", READY)
    assert printed(output, "supply_trip_v") > 1.65
    assert printed(output, "supply_release_v") > 1.68
    assert printed(output, "supply_hysteresis_mv") < 20


# time to ready

@pytest.mark.parametrize("ready, worst_s", [("time > (5u + 3 * t1) ? 1.8 : 0", 11e-6 - 2e-6 * 1.7099 / VDD),
                                            ("time > (12u - 3 * t1) ? 1.8 : 0", 11.7e-6 - 100e-9 * 1.7099 / VDD)])
def test_time_to_ready_takes_the_worse_ramp_in_both_orders(tmp_path, ready, worst_s):
    output = run(tmp_path, bank(), DETECTOR.format(trip=1.5, release=1.56), ready)
    assert printed(output, "ready_after_supply_us") == pytest.approx(worst_s * 1e6, abs=0.02)


def test_ready_that_never_rises_fails(tmp_path):
    output = run(tmp_path, bank(), DETECTOR.format(trip=1.5, release=1.56), "0")
    assert printed(output, "ready_after_supply_us") > 50


def test_a_figure_never_printed_fails():
    with pytest.raises(MeasureError):
        printed("supply_trip_v = 1.5\n", "supply_release_v")
