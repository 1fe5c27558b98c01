# Writing and running the ngspice decks of the command benches
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]

REFERENCE = 150e6
RATIO = 32
TARGET = REFERENCE * RATIO
PERIOD = 1 / REFERENCE
EDGE = 100e-12
SOURCE_OHMS = 100
COUNT_CYCLES = 1024

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|is not a valid .* line|^Undefined parameter|Unable to open|"
                     r"^Too (few|many) parameters|unknown subckt|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    pass


def kit_cells():
    """The kit's standard-cell netlist under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not path.is_file():
        raise SimulationError(f"PDK_ROOT={root} holds no {path.relative_to(root)}")
    return path


def reference_buffer(path):
    """Cell name of the reference buffer, from the Xref line of the top level."""
    found = re.findall(r"(?im)^xref\s.*?(\S+)\s*$", Path(path).read_text())
    if len(found) != 1:
        raise SimulationError(f"{path} holds {len(found)} Xref lines")
    return found[0]


def output_stage(path, port="out"):
    """Kit cell that drives a block's output port (the last node before the cell name of its instance)."""
    found = re.findall(rf"(?im)^x\S*\s.*\s{port}\s+(sky130_fd_sc_\w+)\s*$", Path(path).read_text())
    if len(found) != 1:
        raise SimulationError(f"{path} holds {len(found)} kit cells driving {port}")
    return found[0]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Bench:
    def __init__(self, oscillator, model):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.oscillator = (ROOT / oscillator).resolve()
        self.model = (ROOT / model).resolve()
        self.times = {}
        self.cpu = {}
        self.buffer = reference_buffer(ROOT / "blocks/rumelo.spice")
        self.divider_output = output_stage(ROOT / "blocks/div4.spice")
        self.cells = self._cells()

    def _cells(self):
        """The netlist, with the kit cells that the decks add where no block brought them."""
        text = self.netlist.read_text()
        lines = [f'.include "{self.netlist}"']
        missing = sorted({cell for cell in (self.buffer, self.divider_output)
                          if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text)})
        if missing:
            path = kit_cells()
            kit = path.read_text()
            found = [re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", kit) for cell in missing]
            if not all(found):
                raise SimulationError(f"{path} lacks one of {', '.join(missing)}")
            copy = self.folder / "kit_cells.spice"
            copy.write_text("\n".join(match[0] for match in found) + "\n")
            lines.append(f'.include "{copy}"')
        return "\n".join(lines)

    def deck(self, title, body, control, osdi=()):
        loads = "".join(f"pre_osdi {path}\n" for path in osdi)
        return (f"* {title}\n.include \"{self.header}\"\n{self.cells}\n{body}\n.option klu\n"
                f".control\n{loads}set wr_singlescale\nset wr_vecnames\noption numdgt=12\n{control}\n.endc\n.end\n")

    def simulate(self, name, text):
        deck, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(text)
        start = time.time()
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
            # wait4 gives this run's own CPU time, which the children's total can't while runs overlap
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.times[name] = time.time() - start
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        output = log.read_text(errors="replace")
        problems = [line.strip() for line in output.split("\n") if FAILURE.search(line)]
        if process.returncode or problems:
            raise SimulationError(f"{name}: ngspice {process.returncode}: {'; '.join(problems[:3])}; see {log}")
        return output

    def log_times(self, log):
        """Wall and CPU seconds of every run, and the CPU summed."""
        for name, seconds in self.times.items():
            log(f"time {name}: {seconds:.1f} s, CPU {self.cpu.get(name, 0.0):.1f} s")
        log(f"CPU of every run: {sum(self.cpu.values()):.1f} s")

    def waveforms(self, name):
        path = self.folder / name
        table = measure.read_waveforms(path)
        return {re.sub(r"^v\((.*)\)$", r"\1", key): value for key, value in table.items()}

    # sources

    def logic(self, name, node, level_from, level_to, at):
        low, high = (self.vdd if level_from else 0), (self.vdd if level_to else 0)
        return (f"V{name} {node}_source 0 pwl(0 {low} {at:.6e} {low} {at + EDGE:.6e} {high})\n"
                f"R{name} {node}_source {node} {SOURCE_OHMS}\n")

    def reference(self, edges, stop, high=False, edge=EDGE):
        points = [(0.0, 0.0)]
        if high:
            points = [(0.0, self.vdd), (0.3e-9, self.vdd), (0.3e-9 + edge, 0.0)]
        for rising in edges:
            for start, level in ((rising - edge / 2, 0.0), (rising + edge / 2, self.vdd),
                                 (rising + PERIOD / 2 - edge / 2, self.vdd), (rising + PERIOD / 2 + edge / 2, 0.0)):
                if start > points[-1][0]:
                    points.append((start, level))
        points.append((stop, points[-1][1]))
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        return f"Vref ref_source 0 pwl({text})\nRref ref_source ref {SOURCE_OHMS}\n"

    def band_sources(self, code):
        return "".join(f"Vband{bit} band{bit} 0 {self.vdd if code >> bit & 1 else 0}\n" for bit in range(4))


class Runner:
    """Runs a bench's ngspice decks, at most jobs of them at once."""

    def __init__(self, bench, jobs):
        self.bench = bench
        self.slots = threading.Semaphore(jobs)

    def simulate(self, name, text):
        with self.slots:
            return self.bench.simulate(name, text)

    def together(self, calls):
        """Call each of calls (functions of no argument) in its own thread and return their results in order."""
        with ThreadPoolExecutor(max_workers=len(calls)) as pool:
            futures = [pool.submit(call) for call in calls]
            return [future.result() for future in futures]


# sources and stages

def pulse_source(bench, name, node, intervals, stop):
    """A clock through the bench's source resistance, high over each (rise, fall) interval, with real edges."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, bench.vdd), (fall - EDGE / 2, bench.vdd), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"V{name} {node}_source 0 pwl({text})\nR{name} {node}_source {node} {SOURCE_OHMS}\n"


def bias_loads(used):
    """The bias block with the input devices of its users that a deck leaves out."""
    devices = {
        "ib_tail": "XLtail ib_tail ib_tail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6",
        "ib_buf": "XLbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "ib_cml": "XLcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "ib_pump": "XLpump ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "ib_mon": "XLmon ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "ib_bank": "XLbank ib_bank ib_bank 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    }
    lines = [device for node, device in devices.items() if node not in used]
    return "Xbias vdd 0 ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank bias\n" + "\n".join(lines) + "\n"


def divider_delay(table, vdd):
    """Delay from the oscillator's rising crossing to the feedback edge, summed stage by stage."""
    stages = [measure.edge_times(table["time"], table["outp"] - table["outn"], 0.0)]
    stages += [measure.edge_times(table["time"], table[node], vdd / 2) for node in ("clk", "div2", "div4", "div8", "fb")]
    return measure.chain_delay(stages)
