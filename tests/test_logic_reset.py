import functools
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_reset  # noqa: E402
from logic_icarus import LogicError  # noqa: E402

CASES = ROOT / "tests/cases"

def needs_icarus(test):
    """A missing Icarus fails the test, never skips it."""
    def run(*args, **kwargs):
        assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
        return test(*args, **kwargs)
    return functools.wraps(test)(run)


# reading the count

def test_count_read_back():
    assert logic_reset.parse_unknowns("VCD info: nothing\nreset_unknowns = 3\nreset_tb.sv:58: $finish called\n") == 3


@pytest.mark.parametrize("text", [
    "",
    "reset_tb.sv:58: $finish called\n",
    "reset_unknowns = \n",
    "reset_unknowns = x\n",
    "reset_unknowns = -1\n",
    "reset_unknowns = 0\nreset_unknowns = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(LogicError):
        logic_reset.parse_unknowns(text)


# Icarus runs

@needs_icarus
def test_logic_has_no_unknown_output(tmp_path):
    assert logic_reset.reset_unknowns(tmp_path) == 0


@needs_icarus
def test_undriven_output_is_counted(tmp_path):
    assert logic_reset.reset_unknowns(tmp_path, [CASES / "undriven_ctrl.sv"]) == 1


@needs_icarus
def test_source_that_does_not_compile_fails(tmp_path):
    with pytest.raises(LogicError):
        logic_reset.reset_unknowns(tmp_path, [CASES / "broken_ctrl.sv"])


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError):
        logic_reset.reset_unknowns(tmp_path, [CASES / "no_such_ctrl.sv"])
