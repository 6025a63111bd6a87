"""Draws the lock transient of a loop bench run from its loop_cycles.csv.

usage: python doc/plot_lock.py RUN_FOLDER doc/lock_transient.png
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    with open(folder / "loop_cycles.csv") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{folder / 'loop_cycles.csv'} holds no cycles")
    cycle = [int(row["cycle"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    code = [int(row["dac_code"]) for row in rows]
    weight = [2 ** int(row["weight_exponent"]) for row in rows]

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    top.plot(cycle, error, marker=".", linewidth=1)
    top.axhspan(-5, 5, color="0.9")
    top.set_ylabel("phase error (ps)")
    middle.step(cycle, code, where="post", linewidth=1)
    middle.set_ylabel("dac code")
    bottom.step(cycle, weight, where="post", linewidth=1)
    bottom.set_yscale("log", base=2)
    bottom.set_ylabel("weight w")
    bottom.set_xlabel("reference cycle")
    figure.suptitle("Lock transient on transistors, tt, 3.2 GHz", fontsize=10)
    figure.text(0.01, 0.005, f"drawn by doc/plot_lock.py from {folder.name}/loop_cycles.csv of the loop bench", fontsize=6)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()
