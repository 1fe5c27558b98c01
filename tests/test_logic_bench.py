import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import long_loop  # noqa: E402
from logic_icarus import LogicError  # noqa: E402

US = 1e-6
RESET = {"band": 8, "en": 0, "preset": 1, "locked": 0, "lol": 0, "cal_fail": 0, "ref_lost": 0, "ready": 0,
         "vt_hi": 0, "vt_lo": 0, "rdata": 0}


def record(*changes, end=100 * US, writes=()):
    """A record from (time, {changes}) pairs applied in order to the reset state."""
    states, state = [(0.0, dict(RESET))], dict(RESET)
    for moment, change in changes:
        state = dict(state, **change)
        states.append((moment, state))
    return logic.Record({"states": states, "writes": list(writes), "end": end})


# record

def test_record_reads_states_in_time():
    log = record((10 * US, {"ready": 1}), (40 * US, {"band": 4}), (60 * US, {"band": 5}), (70 * US, {"band": 5}))
    assert log.at(5 * US)["ready"] == 0 and log.at(10 * US)["ready"] == 1
    assert log.first("band", 4) == pytest.approx(40 * US)
    assert log.first("band", 8, 50 * US) is None
    assert log.over("band", 30 * US, 65 * US) == {8, 4, 5}
    assert log.bands(0, log.end) == [8, 4, 5]


def test_signed_count():
    assert logic.signed(254) == -2 and logic.signed(2) == 2 and logic.signed(128) == -128


# checks on known records

def count_verdict(share, rdata):
    _, check = logic.count_offset(share)
    checks, _ = check(record((46 * US, {"rdata": rdata})))
    return all(passed for _, passed in checks)


def test_count_reads_its_edges_and_sign():
    assert count_verdict(0.002, 2)
    assert count_verdict(-0.005, 256 - 5)
    assert not count_verdict(0.002, 256 - 2)
    assert not count_verdict(0.002, 4)
    assert not count_verdict(-0.005, 5)


def test_ready_fall_needs_the_reset_values():
    _, check = logic.ready_falls()
    good = record((90 * US, {"locked": 1, "en": 1, "preset": 0}),
                  (120.03 * US, {"locked": 0, "en": 0, "preset": 1, "band": 8, "rdata": logic.READY_LOST}))
    late = record((90 * US, {"locked": 1, "en": 1, "preset": 0}),
                  (121 * US, {"locked": 0, "en": 0, "preset": 1, "band": 8, "rdata": logic.READY_LOST}))
    assert all(passed for _, passed in check(good)[0])
    assert not all(passed for _, passed in check(late)[0])


def test_loss_of_lock_must_follow_the_slip():
    _, check = logic.drift_beyond_range()
    base = [(150 * US, {"band": 15, "en": 1, "preset": 0}), (200 * US, {"locked": 1})]
    after = record(*base, (370 * US, {"lol": 1, "locked": 0}), end=420 * US)
    before = record(*base, (300 * US, {"lol": 1, "locked": 0}), end=420 * US)
    never = record(*base, end=420 * US)
    assert all(passed for _, passed in check(after)[0])
    assert not all(passed for _, passed in check(before)[0])
    assert not all(passed for _, passed in check(never)[0])


def test_lost_reference_must_hold_the_pump_off():
    _, check = logic.reference_lost()
    base = [(60 * US, {"locked": 1, "en": 1, "preset": 0}),
            (101 * US, {"ref_lost": 1, "locked": 0, "en": 0, "preset": 1}),
            (126.03 * US, {"ref_lost": 0, "en": 1, "preset": 0}), (180 * US, {"locked": 1})]
    assert all(passed for _, passed in check(record(*base, end=210 * US))[0])
    leaky = base[:2] + [(110 * US, {"en": 1})] + base[2:]
    assert not all(passed for _, passed in check(record(*leaky, end=210 * US))[0])


# verdicts

def test_tally_counts_cases_and_failures():
    lines = ["case cold_start pass (locked at 212.01 us)", "case ready_falls fail (run failed: no log)"]
    assert logic.tally(lines) == (2, 1)


def test_tally_refuses_garbled_repeated_or_missing_lines():
    with pytest.raises(LogicError):
        logic.tally(["case cold_start passed"])
    with pytest.raises(LogicError):
        logic.tally(["case a pass (x)", "case a fail (y)"])
    with pytest.raises(LogicError):
        logic.tally([])


def test_a_run_that_fails_is_a_failed_case(monkeypatch, tmp_path):
    def broken(*arguments, **keywords):
        raise long_loop.LongLoopError("harness.log was not written")
    monkeypatch.setattr(long_loop, "run", broken)
    passed, count, line = logic.run_case("cold_start", tmp_path, [], tmp_path)
    assert not passed and count == 1
    assert line.startswith("case cold_start fail (run failed: harness.log was not written")


def test_a_garbled_log_is_a_failed_case(monkeypatch, tmp_path):
    def garbled(*arguments, **keywords):
        return long_loop.read_log(ROOT / "tests/cases/long_loop/garbled.log")
    monkeypatch.setattr(long_loop, "run", garbled)
    passed, count, line = logic.run_case("ready_falls", tmp_path, [], tmp_path)
    assert not passed and "garbled" in line


def test_slip_must_set_lol_after_it_and_soon():
    _, check = logic.injected_slip()
    base = [(60 * US, {"locked": 1, "en": 1, "preset": 0})]
    assert all(passed for _, passed in check(record(*base, (105 * US, {"lol": 1, "locked": 0}), end=135 * US))[0])
    assert not all(passed for _, passed in check(record(*base, (90 * US, {"lol": 1, "locked": 0}), end=135 * US))[0])
    assert not all(passed for _, passed in check(record(*base, (133 * US, {"lol": 1, "locked": 0}), end=135 * US))[0])
