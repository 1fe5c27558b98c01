# Icarus runs of the control logic, compiled with iverilog and run with vvp
import subprocess
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))


class LogicError(MeasureError):
    pass


def simulate(folder, sources, name):
    """Compile sources into folder/NAME.vvp and run it. Returns what vvp printed; raises LogicError when
    either step fails or prints an error."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"{source} does not exist")

    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {name}: {compiled.stderr.strip()[-2000:]}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {name} with code {run.returncode}: {run.stderr.strip()[-2000:]}")
    if "ERROR" in run.stderr or "error" in run.stderr.lower():
        raise LogicError(f"vvp reported an error on {name}: {run.stderr.strip()[-2000:]}")
    return run.stdout
