"""Cuts the waveform cases of tests/cases from a bench's wrdata tables.

    python3 tests/cases/cut_cases.py prerun PRERUN_WAVE.txt loop_prerun_fast_hot.csv
    python3 tests/cases/cut_cases.py search SEARCH.txt model_search_slow_cold.csv

loop_prerun_fast_hot.csv was cut from the chosen pre-run of a loop bench run at ff_cold moved to 125 C and
1.71 V, and model_search_slow_cold.csv from band 2's search deck at ss_hot moved to -40 C, run to 80 ns
(both schematic).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402


def prerun(source, target):
    table = measure.read_waveforms(source)
    time = np.round(np.arange(0.0, table["time"][-1], 10e-12), 15)
    columns = [np.interp(time, table["time"], table[f"v({name})"]) for name in ("xtop.refin", "fb", "xtop.up", "xtop.dn")]
    rows = np.column_stack([time * 1e9] + columns)
    np.savetxt(target, rows, delimiter=",", header="time_ns,refin,fb,up,dn", comments="", fmt=["%.2f"] + ["%.4f"] * 4)


def search(source, target, begin=8e-9, end=40e-9):
    table = measure.read_waveforms(source)
    edges = measure.edge_times(table["time"], table["v(outp)"] - table["v(outn)"], 0.0)
    edges = edges[(edges >= begin) & (edges <= end)]
    np.savetxt(target, edges * 1e9, header="rising_ns", comments="", fmt="%.6f")


if __name__ == "__main__":
    kind, source, target = sys.argv[1:4]
    {"prerun": prerun, "search": search}[kind](source, target)
