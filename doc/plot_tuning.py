"""Draws the tuning curve of every band at each corner from osc bench runs.

usage: python doc/plot_tuning.py RUN_FOLDER [RUN_FOLDER ...] doc/tuning.png

A run folder is the --out folder of signoff sim or the bench's own folder that holds tuning_curve.csv.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CURVE = "tuning_curve.csv"
MODES_GHZ = (2.4, 3.2, 4.0)


def find_curve(folder):
    folder = Path(folder)
    if (folder / CURVE).is_file():
        return folder / CURVE
    found = sorted(folder.glob(f"spec/osc/*/{CURVE}"))
    if len(found) != 1:
        sys.exit(f"{folder} holds {len(found)} osc runs with {CURVE}, not one")
    return found[0]


def corner_title(folder):
    """The bench's own line for its corner (tt, 0.7 V, 25 C), else the folder's name."""
    log = folder / "command.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("corner "):
                return line[len("corner "):]
    return folder.name


def read_curve(path):
    bands = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            band = bands.setdefault(int(row["band"]), {"point": ([], []), "dac": ([], [])})
            codes, freqs = band[row["kind"]]
            codes.append(int(row["code"]))
            freqs.append(float(row["freq_hz"]) / 1e9)
    if not bands or not all(band["dac"][0] for band in bands.values()):
        sys.exit(f"{path} holds no tuning curve")
    return bands


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__.strip())
    paths, target = [find_curve(folder) for folder in sys.argv[1:-1]], Path(sys.argv[-1])
    curves = [(corner_title(path.parent), read_curve(path)) for path in paths]

    figure, axes = plt.subplots(1, len(curves), figsize=(2.8 * len(curves) + 1.2, 3.8), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, (corner, bands) in zip(axes[0], curves):
        for band, curve in sorted(bands.items()):
            colour = colours(0.9 * band / max(7, len(bands) - 1))
            axis.plot(*curve["dac"], color=colour, linewidth=1.2, label=f"band {band}")
            axis.plot(*curve["point"], linestyle="none", marker="o", markersize=3, color=colour)
        for mode in MODES_GHZ:
            axis.axhline(mode, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("fine code")
        axis.set_xlim(0, 1023)
    axes[0][0].set_ylabel("ring frequency (GHz)")
    axes[0][-1].legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    figure.text(0.01, 0.005, "schematic, osc bench. Lines from dc currents and the band's gain, dots from transients, "
                "dashed at 2.4, 3.2 and 4.0 GHz", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main()
