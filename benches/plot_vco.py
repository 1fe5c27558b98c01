# Tuning curves of the vco bench, one panel per run folder
import argparse
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(folder):
    path = pathlib.Path(folder) / "band_curves.csv"
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            vtune, freq = curves.setdefault(int(row["band"]), ([], []))
            vtune.append(float(row["vtune_v"]))
            freq.append(float(row["freq_mhz"]) / 1000)
    if not curves:
        raise SystemExit(f"{path} holds no band curve")
    return curves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="run folders of the vco bench, one per corner")
    parser.add_argument("--output", default="doc/plots/tuning_curves.png")
    parser.add_argument("--made-by", default="make lock", help="the run that made the bench's folders, for the title")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, len(arguments.folders), figsize=(3.2 * len(arguments.folders), 3.6),
                                sharey=True, squeeze=False)
    for axis, folder in zip(axes[0], arguments.folders):
        for band, (vtune, freq) in sorted(read_curves(folder).items()):
            axis.plot(vtune, freq, color=plt.cm.viridis(band / 15), linewidth=1)
        axis.axhline(4.8, color="black", linestyle="--", linewidth=0.8)
        axis.axvspan(0.7, 1.2, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(pathlib.Path(folder).name, fontsize=9)
        axis.set_xlabel("vtune (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz)", fontsize=8)
    figure.suptitle(f"Band curves, vco bench on the schematic ({arguments.made_by})", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=70)


if __name__ == "__main__":
    main()
