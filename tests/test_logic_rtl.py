import functools
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_rtl  # noqa: E402
from logic_icarus import RTL, LogicError  # noqa: E402

CASES = ROOT / "tests/cases"
GOOD = """check reset_outputs pass
check count_plus_2 pass
  at 336.964 us: band 12 en 0 preset 1
check search_short fail
failures = 1
rtl_tb.sv:294: $finish called at 1580770841923 (1fs)
"""

# every rule of the logic's documentation that the testbench covers
EXPECTED = {
    "reset_outputs", "reset_band", "reset_ctrl", "reset_band_register", "reset_status", "hold_reserved",
    "ready_wait", "ready_timeout", "ready_timeout_status", "ready_timeout_state",
    "restart_clears", "restart_waits", "restart_times_out",
    "count_plus_2", "count_plus_5", "count_minus_5",
    "search_below", "search_above", "search_code_0", "search_short",
    "force_waits", "lock", "lol_one_edge_a_window", "lol_sticky", "lol_clear", "lol_slip",
    "ready_fall", "ready_lost", "ready_lost_clear",
    "ref_lost_time", "ref_lost_forces", "ref_lost_held", "ref_lost_restart",
    "tracker_up", "tracker_wait", "tracker_next", "tracker_down_wait", "tracker_down", "tracker_off",
    "limit_before_lock", "limit_after_lock", "enable_low",
}

def needs_icarus(test):
    """A missing Icarus fails the test, never skips it."""
    def run(*args, **kwargs):
        assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
        return test(*args, **kwargs)
    return functools.wraps(test)(run)


# reading the checks

def test_checks_read_back():
    failures, cases = logic_rtl.parse_checks(GOOD)
    assert failures == 1
    assert cases == {"reset_outputs": True, "count_plus_2": True, "search_short": False}


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("failures = 1\n", ""),
    GOOD.replace("failures = 1", "failures = 0"),
    GOOD.replace("failures = 1", "failures = one"),
    GOOD + "failures = 1\n",
    GOOD.replace("check count_plus_2 pass", "check count_plus_2 maybe"),
    GOOD.replace("check search_short fail", "check count_plus_2 fail"),
    "failures = 0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(LogicError):
        logic_rtl.parse_checks(text)


# Icarus runs

@needs_icarus
def test_logic_passes_every_check(tmp_path):
    failures, cases = logic_rtl.run_checks(tmp_path)
    assert set(cases) == EXPECTED
    assert [name for name, passed in cases.items() if not passed] == []
    assert failures == 0


@needs_icarus
def test_counter_that_halves_the_edges_fails(tmp_path):
    # the deliberate test bug is a patch on a copy of the counter
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl/rumelo_fb_counter.sv", copy)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(CASES / "fb_counter_halved.patch")], check=True)
    sources = [path for path in RTL if path.name != "rumelo_fb_counter.sv"] + [copy / "rumelo_fb_counter.sv"]
    failures, cases = logic_rtl.run_checks(tmp_path / "run", sources)
    assert not cases["count_plus_2"] and not cases["count_plus_5"] and not cases["lock"]
    assert failures > 3


@needs_icarus
def test_source_that_does_not_compile_fails(tmp_path):
    with pytest.raises(LogicError):
        logic_rtl.run_checks(tmp_path, [CASES / "broken_ctrl.sv"])
