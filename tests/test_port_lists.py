import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

LEVELS = {"oscillator": "oscillator.spice", "rumelo": "rumelo.spice"}
# an instance of either level at the start of a line or of a string, in a deck, a block or a bench
INSTANCE = re.compile(r"""(?:^|["'])[ \t]*(X\w*(?:\{\w+\})?)[ \t]+([^"'\n]*?)[ \t]+"""
                      r"""(oscillator|rumelo|\{environment\['oscillator'\]\}|\{oscillator\})(?=["'\s]|$)""", re.M | re.I)

# a bench's field that stands for several nodes
WIDTHS = {"{bands}": 4}


def instances(text):
    found = []
    for match in INSTANCE.finditer(text):
        cell = "oscillator" if match[3].startswith("{") else match[3].lower()
        found.append((match[1], match[2].split(), cell))
    return found


def ports(cell):
    return loop.subckt_ports((ROOT / "blocks" / LEVELS[cell]).read_text().lower(), cell)


def test_ready_is_a_port_of_both_levels():
    assert "ready" in ports("oscillator")
    assert "ready" in ports("rumelo")
    top = (ROOT / "blocks/rumelo.spice").read_text().lower()
    nodes = loop.instance_nodes(top, "oscillator")
    assert nodes[ports("oscillator").index("ready")] == "ready"
    assert "ready" in loop.TOP.lower().split()


def test_ready_reaches_the_tail_and_the_driver():
    oscillator = (ROOT / "blocks/oscillator.spice").read_text().lower()
    assert "ready" in loop.instance_nodes(oscillator, "vco_tail")
    assert "ready" in loop.instance_nodes(oscillator, "bank_driver")


def test_every_instance_of_a_level_matches_its_ports():
    files = sorted((ROOT / "benches").glob("*.py")) + sorted((ROOT / "benches").glob("*.sp"))
    files += sorted((ROOT / "blocks").glob("*.spice"))
    seen = {"oscillator": 0, "rumelo": 0}
    for path in files:
        for name, nodes, cell in instances(path.read_text()):
            count = sum(WIDTHS.get(node, 1) for node in nodes)
            assert count == len(ports(cell)), f"{path.name}: {name} has {count} nodes for {cell}"
            seen[cell] += 1
    # vco, model, pfd_pump, power_up, monitor_tank and the top level
    assert seen["oscillator"] >= 6
    assert seen["rumelo"] >= 1


def test_instance_pattern_reads_each_form():
    text = "\n".join(['    lines = [f"X_osc outp outn vtune {environment[\'oscillator\']}",',
                      'Xosc outp outn vtune oscillator',
                      '        lines += [f"Xosc{k} outp{k} outn{k} oscillator",',
                      'TOP = "Xtop ref fb vdd 0 rumelo"',
                      '* Xosc is the oscillator',
                      'X_other a b c oscillator_nqs'])
    found = instances(text)
    assert [(name, len(nodes), cell) for name, nodes, cell in found] == [
        ("X_osc", 3, "oscillator"), ("Xosc", 3, "oscillator"), ("Xosc{k}", 2, "oscillator"), ("Xtop", 4, "rumelo")]


def test_a_missing_level_fails():
    with pytest.raises(measure.MeasureError):
        loop.subckt_ports("* nothing\n", "oscillator")
