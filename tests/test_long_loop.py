import copy
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import long_loop  # noqa: E402
import logic  # noqa: E402

CASES = ROOT / "tests/cases/long_loop"


# edge errors

def test_edge_errors_read_late_feedback_as_positive():
    reference = np.arange(1, 11) / 150e6
    times, errors = long_loop.edge_errors(reference, reference + 5e-12)
    assert len(times) == 10
    assert errors == pytest.approx(np.full(10, 5e-12), abs=1e-16)


def test_edge_errors_read_early_feedback_as_negative():
    reference = np.arange(1, 11) / 150e6
    _, errors = long_loop.edge_errors(reference, reference - 12e-12)
    assert errors == pytest.approx(np.full(10, -12e-12), abs=1e-16)


def test_edge_errors_pick_the_nearest_feedback_edge():
    reference = np.arange(1, 6) / 150e6
    feedback = np.sort(np.concatenate([reference + 1e-9, reference + 1e-9 + 3.3e-9]))
    _, errors = long_loop.edge_errors(reference, feedback)
    assert errors == pytest.approx(np.full(5, 1e-9), abs=1e-16)


def test_edge_errors_refuse_too_few_or_unordered_edges():
    with pytest.raises(long_loop.LongLoopError):
        long_loop.edge_errors([1e-9], [1e-9])
    with pytest.raises(long_loop.LongLoopError):
        long_loop.edge_errors([2e-9, 1e-9], [1e-9])


# harness log and edge file

def test_harness_log_is_read():
    log = long_loop.read_log(CASES / "harness.log", 299.7e-6)
    times = [time for time, _ in log["states"]]
    assert times[-1] == pytest.approx(212.01e-6)
    assert log["states"][2][1]["rdata"] == 65 and log["states"][3][1]["rdata"] == 246
    assert log["states"][-1][1]["locked"] == 1 and log["states"][-1][1]["band"] == 4
    assert log["writes"] == [(pytest.approx(12e-6), 1, 20)]


def test_harness_log_that_stops_early_fails():
    with pytest.raises(long_loop.LongLoopError, match="end"):
        long_loop.read_log(CASES / "truncated.log")
    with pytest.raises(long_loop.LongLoopError, match="before"):
        long_loop.read_log(CASES / "harness.log", 400e-6)


def test_missing_or_garbled_harness_log_fails(tmp_path):
    with pytest.raises(long_loop.LongLoopError, match="not written"):
        long_loop.read_log(tmp_path / "harness.log")
    with pytest.raises(long_loop.LongLoopError, match="garbled"):
        long_loop.read_log(CASES / "garbled.log")


# eprvcd's layout with known edges, written here rather than committed as a waveform
EDGES_VCD = """$date December 25, 2026 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! ref_d $end
$var wire 1 " fb_d $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#3333333
1!
#3338333
1"
#6666667
0!
#6671667
0"
#10000000
1!
#10005000
1"
#13333333
0!
"""


def written_edges(folder, text=EDGES_VCD):
    path = folder / "edges.vcd"
    path.write_text(text)
    return path


def test_edges_are_read_in_seconds(tmp_path):
    reference, feedback = long_loop.read_edges(written_edges(tmp_path))
    assert reference == pytest.approx([3.333333e-9, 10e-9], abs=1e-18)
    assert feedback == pytest.approx([3.338333e-9, 10.005e-9], abs=1e-18)
    _, errors = long_loop.edge_errors(reference, feedback)
    assert errors == pytest.approx([5e-12, 5e-12], abs=1e-18)


def test_missing_or_garbled_edges_fail(tmp_path):
    with pytest.raises(long_loop.LongLoopError, match="not written"):
        long_loop.read_edges(tmp_path / "edges.vcd")
    with pytest.raises(long_loop.LongLoopError, match="garbled"):
        long_loop.read_edges(written_edges(tmp_path, EDGES_VCD.replace("#10000000", "#1000x000")))


# deck

def test_deck_holds_every_unit_and_the_case(tmp_path):
    case = {"stop": 50e-6, "offset": -2e6, "temperature": [(0, 27), (40e-6, 60)],
            "writes": [(1e-6, 1, 0x14)], "edges": True}
    (tmp_path / "loop_filter_model.osdi").write_text("")
    path = long_loop.deck(logic.NOMINAL, case, tmp_path, osdi=tmp_path)
    text = path.read_text()
    assert text.startswith("* long-run loop")
    assert text.count("Bshare") == 15 and text.count("v(share") == 15
    assert "Voffset offset 0 -0.002" in text and "Vtemp temp 0 pwl(0.000000000e+00 27 4.000000000e-05 60)" in text
    assert "eprvcd" in text and "xtrtol=100" in text
    include = (tmp_path / "case.svh").read_text()
    assert "write_at(1000.000, 3'd1, 8'd20);" in include
    assert "READY_RISE = 10000.000" in include


def test_parameters_that_are_missing_or_impossible_fail(tmp_path):
    for change in ("detector_gain", "lines", "monitor", "pump_range"):
        parameters = copy.deepcopy(logic.NOMINAL)
        del parameters[change]
        with pytest.raises(long_loop.LongLoopError):
            long_loop.deck(parameters, {"stop": 1e-6}, tmp_path)
    parameters = copy.deepcopy(logic.NOMINAL)
    parameters["monitor"]["hi_rise"] = 0.5
    with pytest.raises(long_loop.LongLoopError, match="monitor"):
        long_loop.deck(parameters, {"stop": 1e-6}, tmp_path)
    parameters = copy.deepcopy(logic.NOMINAL)
    del parameters["bands"]["freq"][7]
    with pytest.raises(long_loop.LongLoopError, match="consecutive"):
        long_loop.deck(parameters, {"stop": 1e-6}, tmp_path)


def test_cases_out_of_order_or_range_fail(tmp_path):
    for case in ({"stop": 1e-6, "writes": [(2e-6, 1, 0)]},
                 {"stop": 1e-6, "writes": [(0.5e-6, 1, 0), (0.2e-6, 1, 0)]},
                 {"stop": 1e-6, "ref_stop": 0.5e-6},
                 {"stop": 1e-6, "ref_stop": 0.5e-6, "ref_resume": 0.4e-6}):
        with pytest.raises(long_loop.LongLoopError):
            long_loop.deck(logic.NOMINAL, case, tmp_path)


def test_edge_errors_take_the_nearer_edge_on_either_side():
    reference = np.array([10e-9, 20e-9, 30e-9])
    early = np.array([9.9e-9, 19.9e-9, 29.9e-9, 35e-9])
    late = np.array([5e-9, 10.1e-9, 20.1e-9, 30.1e-9])
    assert long_loop.edge_errors(reference, early)[1] == pytest.approx([-0.1e-9] * 3, abs=1e-18)
    assert long_loop.edge_errors(reference, late)[1] == pytest.approx([0.1e-9] * 3, abs=1e-18)


def test_edge_differences_find_the_largest_in_either_run():
    reference = np.arange(1, 7) * 10e-9
    feedback = reference + 2e-12
    other = feedback.copy()
    other[1] += 5e-12
    other[4] -= 3e-12
    result = long_loop.edge_differences(reference, feedback, other, spans=(1e-9,))
    assert result["largest"] == pytest.approx(5e-12, abs=1e-18)
    swapped = long_loop.edge_differences(reference, other, feedback, spans=(1e-9,))
    assert swapped["largest"] == pytest.approx(5e-12, abs=1e-18)
    far = feedback.copy()
    far[1] += 3e-9
    result = long_loop.edge_differences(reference, far, feedback, spans=(1e-9,))
    assert result["largest"] == pytest.approx(3e-9, abs=1e-18) and result[1e-9] == pytest.approx(0, abs=1e-18)


def test_edge_differences_refuse_runs_of_unequal_length():
    reference = np.arange(1, 7) * 10e-9
    with pytest.raises(long_loop.LongLoopError):
        long_loop.edge_differences(reference, reference, reference[:3])
