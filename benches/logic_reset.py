# Reset test of the control logic in Icarus
import re
import sys
from pathlib import Path

from logic_icarus import RTL, ROOT, LogicError, simulate

BENCH = ROOT / "benches/logic/reset_tb.sv"
COUNT = re.compile(r"^reset_unknowns = (\d+)$")


def parse_unknowns(text):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("reset_unknowns")]
    if len(lines) != 1:
        raise LogicError(f"expected one reset_unknowns line, found {len(lines)}")
    match = COUNT.match(lines[0])
    if not match:
        raise LogicError(f"unreadable count line: {lines[0]!r}")
    return int(match[1])


def reset_unknowns(folder, sources=None):
    text = simulate(folder, list(sources or RTL) + [BENCH], "reset")
    return parse_unknowns(text)


if __name__ == "__main__":
    count = reset_unknowns(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/work/logic_reset")
    print(f"reset_unknowns = {count}")
    sys.exit(1 if count else 0)
