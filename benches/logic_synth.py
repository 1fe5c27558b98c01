# Synthesis check of the control logic with yosys and the sky130hd Liberty
import os
import re
import subprocess
import sys
from pathlib import Path

from logic_icarus import RTL, ROOT, LogicError

TOP = "rumelo_ctrl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

TOTAL = re.compile(r"^\s*(\d+)(?:\s+[\d.Ee+-]+)?\s+cells$")
ROW = re.compile(r"^\s*(\d+)(?:\s+[\d.Ee+-]+)?\s+(\S+)$")
HEADER = re.compile(r"^=== (\S+) ===$")
FLOP = re.compile(r"^(\$_(?:S?DFF|DFFE|SDFFE|SDFFCE|ALDFF|ALDFFE|DFFSR|DFFSRE)\w*|\$(?:a|s|al)?dffe?|\$dffsre?"
                  r"|sky130_fd_sc_hd__s?e?df\w+)$")
LATCH = re.compile(r"^(\$_DLATCH\w*|\$_SR_\w*|\$(?:a)?dlatch\w*|\$sr"
                   r"|sky130_fd_sc_hd__(?:dl[xr]\w+|s?dlclkp\w*|lpflow_inputisolatch\w*))$")


def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    path = Path(root) / LIBERTY
    if not path.is_file():
        raise LogicError(f"{path} does not exist")
    return path


def script(library, sources, folder):
    files = " ".join(str(Path(source).resolve()) for source in sources)
    # The low-power cells (isolation, retention) are kept out, as a place and route flow would.
    return f"""read_liberty -lib {library}
read_slang {files}
synth -flatten -top {TOP}
tee -q -o {folder}/generic.stat stat
dfflibmap -liberty {library} -dont_use *lpflow*
abc -liberty {library} -dont_use *lpflow*
opt_clean
check -assert
tee -q -o {folder}/mapped.stat stat -liberty {library}
"""


def parse_stat(text):
    """Cell counts by type from one module's yosys stat. The rows must add up to the total."""
    headers = [HEADER.match(line.strip()) for line in text.splitlines()]
    modules = [match[1] for match in headers if match]
    if modules != [TOP]:
        raise LogicError(f"expected the statistics of {TOP} alone, found {modules}")

    total = None
    counts = {}
    for line in text.splitlines():
        if total is None:
            match = TOTAL.match(line)
            if match:
                total = int(match[1])
            continue
        if not line.strip():
            if counts:
                break
            continue
        match = ROW.match(line)
        if not match:
            break
        counts[match[2]] = counts.get(match[2], 0) + int(match[1])
    if total is None:
        raise LogicError("no cell count in the statistics")
    if sum(counts.values()) != total:
        raise LogicError(f"cell rows add up to {sum(counts.values())}, not the {total} cells stated")
    return counts


def count(counts, pattern):
    return sum(number for cell, number in counts.items() if pattern.match(cell))


def summarise(log, generic, mapped):
    """Cells, latches and flops from the log and the two statistics; raises when yosys did not finish
    or left a cell unmapped."""
    if "End of script." not in log:
        raise LogicError("yosys log ends before the end of the script")
    errors = [line for line in log.splitlines() if line.startswith("ERROR")]
    if errors:
        raise LogicError(f"yosys: {errors[0]}")
    before = parse_stat(generic)
    after = parse_stat(mapped)
    unmapped = sorted(cell for cell in after if not cell.startswith("sky130_fd_sc_hd__"))
    if unmapped:
        raise LogicError(f"cells left unmapped: {', '.join(unmapped)}")
    inferred = len(re.findall(r"^\s*Latch inferred", log, re.M))
    latches = max(inferred, count(before, LATCH), count(after, LATCH))
    return {"cells": sum(after.values()), "latches": latches, "flops": count(after, FLOP)}


def synthesise(folder, sources=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = list(sources or RTL)
    if not sources:
        raise LogicError("no source to synthesise")
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source} does not exist")

    (folder / "synth.ys").write_text(script(liberty(), sources, folder))
    for name in ("synth.log", "generic.stat", "mapped.stat"):
        (folder / name).unlink(missing_ok=True)
    # abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"), "-s", str(folder / "synth.ys")],
                          capture_output=True, text=True, env=environment, cwd=folder)
    if done.returncode != 0:
        raise LogicError(f"yosys failed with code {done.returncode}: {(done.stdout + done.stderr).strip()[-2000:]}")
    for name in ("synth.log", "generic.stat", "mapped.stat"):
        if not (folder / name).is_file():
            raise LogicError(f"yosys wrote no {name}")
    result = summarise(*((folder / name).read_text() for name in ("synth.log", "generic.stat", "mapped.stat")))
    if result["latches"]:
        raise LogicError(f"{result['latches']} latches inferred")
    return result


if __name__ == "__main__":
    result = synthesise(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/work/logic_synth")
    for name, value in result.items():
        print(f"{name} = {value}")
