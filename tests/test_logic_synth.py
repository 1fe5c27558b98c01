import functools
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_synth  # noqa: E402
from logic_icarus import LogicError  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases"
GENERIC = (CASES / "logic_synth/generic.stat").read_text()
MAPPED = (CASES / "logic_synth/mapped.stat").read_text()
LOG = "2.1. Executing SLANG frontend.\nFound and reported 0 problems.\nEnd of script. Logfile hash: 0\n"

def needs_yosys(test):
    """A missing yosys fails the test, never skips it."""
    def run(*args, **kwargs):
        assert shutil.which("yosys"), "yosys is not installed"
        return test(*args, **kwargs)
    return functools.wraps(test)(run)


def with_latches(text, before, latch, number):
    """text with the row of cell type before turned into number latches of type latch, the total kept."""
    lines = text.splitlines()
    total = next(index for index, line in enumerate(lines) if logic_synth.TOTAL.match(line))
    row = next(index for index, line in enumerate(lines) if line.split() and line.split()[-1] == before)
    old = int(lines[row].split()[0])
    lines[row] = f"{number:9d}   {latch}"
    lines[total] = f"{int(lines[total].split()[0]) - old + number:9d} cells"
    return "\n".join(lines) + "\n"


# reading known statistics

def test_counts_from_a_known_run():
    assert logic_synth.summarise(LOG, GENERIC, MAPPED) == {"cells": 1022, "latches": 0, "flops": 211}


def test_generic_rows():
    counts = logic_synth.parse_stat(GENERIC)
    assert counts["$_DFF_PN0_"] == 99
    assert counts["$_DFFE_PN1P_"] == 21
    assert sum(counts.values()) == 1220


def test_error_is_a_measure_error():
    assert issubclass(LogicError, MeasureError)


def test_delay_cells_are_not_latches():
    mapped = with_latches(MAPPED, "sky130_fd_sc_hd__a2111oi_0", "sky130_fd_sc_hd__dlygate4sd3_1", 1)
    assert logic_synth.summarise(LOG, GENERIC, mapped)["latches"] == 0


@pytest.mark.parametrize("generic_latches, mapped_latches", [(2, 1), (1, 2)])
def test_latches_take_the_greater_count(generic_latches, mapped_latches):
    generic = with_latches(GENERIC, "$_MUX_", "$_DLATCH_P_", generic_latches)
    mapped = with_latches(MAPPED, "sky130_fd_sc_hd__a2111oi_0", "sky130_fd_sc_hd__dlxtp_1", mapped_latches)
    assert logic_synth.summarise(LOG, generic, mapped)["latches"] == 2


def test_latch_inferred_in_the_log():
    log = "Latch inferred for signal `\\rumelo_ctrl.\\rdata' from process\n" + LOG
    assert logic_synth.summarise(log, GENERIC, MAPPED)["latches"] == 1


# what must fail

def test_rows_that_do_not_add_up_fail():
    garbled = MAPPED.replace("       92  460.442   sky130_fd_sc_hd__a21oi_1", "       29  460.442   sky130_fd_sc_hd__a21oi_1")
    assert garbled != MAPPED
    with pytest.raises(LogicError):
        logic_synth.summarise(LOG, GENERIC, garbled)


@pytest.mark.parametrize("which", ["log", "generic", "mapped"])
def test_empty_input_fails(which):
    texts = {"log": LOG, "generic": GENERIC, "mapped": MAPPED}
    texts[which] = ""
    with pytest.raises(LogicError):
        logic_synth.summarise(texts["log"], texts["generic"], texts["mapped"])


def test_truncated_log_fails():
    with pytest.raises(LogicError):
        logic_synth.summarise(LOG.replace("End of script.", ""), GENERIC, MAPPED)


def test_error_in_the_log_fails():
    with pytest.raises(LogicError):
        logic_synth.summarise("ERROR: Module `\\rumelo_ctrl' not found!\n" + LOG, GENERIC, MAPPED)


def test_unmapped_cell_fails():
    mapped = MAPPED.replace("sky130_fd_sc_hd__a2111oi_0", "$_AND_")
    with pytest.raises(LogicError):
        logic_synth.summarise(LOG, GENERIC, mapped)


def test_statistics_of_another_module_fail():
    with pytest.raises(LogicError):
        logic_synth.summarise(LOG, GENERIC, MAPPED.replace("=== rumelo_ctrl ===", "=== rumelo_regs ==="))


# yosys runs

@needs_yosys
def test_logic_synthesises_without_latches(tmp_path):
    result = logic_synth.synthesise(tmp_path)
    assert result["latches"] == 0
    assert 150 <= result["flops"] <= 400
    assert result["cells"] > result["flops"]


@needs_yosys
def test_latch_fails(tmp_path):
    with pytest.raises(LogicError, match="latch"):
        logic_synth.synthesise(tmp_path, [CASES / "latch_ctrl.sv"])


@needs_yosys
def test_source_that_does_not_parse_fails(tmp_path):
    with pytest.raises(LogicError):
        logic_synth.synthesise(tmp_path, [CASES / "broken_ctrl.sv"])


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError):
        logic_synth.synthesise(tmp_path, [CASES / "no_such_ctrl.sv"])


def test_missing_pdk_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LogicError):
        logic_synth.synthesise(tmp_path)
