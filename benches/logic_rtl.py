# Register and sequencing checks of the control logic in Icarus
import re
import sys
from pathlib import Path

from logic_icarus import RTL, ROOT, LogicError, simulate

BENCH = ROOT / "benches/logic/rtl_tb.sv"
CHECK = re.compile(r"^check (\S+) (pass|fail)$")
SUMMARY = re.compile(r"^failures = (\d+)$")


def parse_checks(text):
    """(failures, cases) from the testbench's output, where cases maps each check to True when it
    passed. The summary must come once, last, and agree with the checks."""
    cases = {}
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check "):
            match = CHECK.match(line)
            if not match:
                raise LogicError(f"unreadable check line: {line!r}")
            if match[1] in cases:
                raise LogicError(f"check {match[1]} printed twice")
            cases[match[1]] = match[2] == "pass"
        elif line.startswith("failures"):
            match = SUMMARY.match(line)
            if not match:
                raise LogicError(f"unreadable summary line: {line!r}")
            summaries.append(int(match[1]))
    if len(summaries) != 1:
        raise LogicError(f"expected one summary line, found {len(summaries)}")
    if not cases:
        raise LogicError("no check was printed")
    failures = summaries[0]
    if failures != sum(not passed for passed in cases.values()):
        raise LogicError(f"summary says {failures} failures, the checks say otherwise")
    return failures, cases


def run_checks(folder, sources=None):
    text = simulate(folder, list(sources or RTL) + [BENCH], "rtl_checks")
    return parse_checks(text)


if __name__ == "__main__":
    failures, cases = run_checks(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/work/logic_rtl")
    for name, passed in cases.items():
        print(f"{name}: {'pass' if passed else 'fail'}")
    print(f"failures = {failures}")
    sys.exit(1 if failures else 0)
