#!/usr/bin/env python3
# Lock transient plot from a loop bench run folder
import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing; run the loop bench first")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size == 0:
        raise SystemExit(f"{path} holds no rows")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder of the loop bench, or the folder of its signoff sim")
    parser.add_argument("out", type=Path, nargs="?", default=Path(__file__).resolve().parents[1] / "doc/plots/lock_transient.png")
    parser.add_argument("--made-by", default="make lock", help="the run that made the bench's folders, for the title")
    options = parser.parse_args()

    run = options.run
    if not (run / "settling.csv").exists() and (run / "spec/loop/tt").is_dir():
        run = run / "spec/loop/tt"
    settling = read(run / "settling.csv")
    cycles = read(run / "cycles.csv")

    figure, (error, tuning, twin) = plt.subplots(3, 1, figsize=(6.4, 6.4), constrained_layout=True)
    error.plot(settling["time_us"], settling["phase_error_ps"], lw=0.8)
    error.axhspan(-50, 50, color="0.9")
    error.set_ylim(-1200, 1200)
    error.set_ylabel("phase error (ps)")
    error.set_title("Settling run (behavioural oscillator and dividers)", fontsize=9)

    tuning.plot(settling["time_us"], settling["vtune_v"], lw=0.8)
    tuning.set_xlabel("time (us)")
    tuning.set_ylabel("vtune (V)")

    twin.plot(cycles["edge"], cycles["difference_ps"], "o-", ms=3, label="transistors")
    if (run / "model_twins.csv").exists():
        model = read(run / "model_twins.csv")
        twin.plot(model["edge"], model["model_ps"], "s--", ms=3, label="model")
        twin.legend(fontsize=8)
    twin.axhline(0, color="0.6", lw=0.6)
    twin.set_xlabel("reference edge after the 100 ps step")
    twin.set_ylabel("twin difference (ps)")
    twin.set_title("Ten-cycle twins (transistors) and the fitted model", fontsize=9)

    figure.suptitle(f"Lock at {run.name}, loop bench on the schematic ({options.made_by})", fontsize=10)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out, dpi=80)


if __name__ == "__main__":
    main()
