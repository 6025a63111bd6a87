"""Draws a cold start from the trace that make model writes.

usage: python doc/plot_cold_start.py build/model/div8/cold_start_div8.csv doc/cold_start.png
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

STATE_NAMES = ("off", "bias", "search", "step", "acquire", "track", "hold", "fail")
SHADES = {1: "0.93", 2: "#dde8f4", 3: "#f4e8d8", 4: "#e4f0e0"}


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{source} holds no cycles")
    time = [float(row["time_ns"]) for row in rows]
    state = [int(row["state"]) for row in rows]
    frequency = [float(row["oscillator_ghz"]) for row in rows]
    code = [int(row["dac_code"]) for row in rows]
    weight = [2 ** int(row["weight_exponent"]) for row in rows]
    lock = [int(row["lock"]) for row in rows]
    error = [max(-100.0, min(100.0, float(row["phase_error_ps"]))) for row in rows]
    ratio = source.stem.removeprefix("cold_start_div")

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 7.6), sharex=True)
    start = 0
    for index in range(1, len(state) + 1):
        if index == len(state) or state[index] != state[start]:
            for axis in axes:
                axis.axvspan(time[start], time[index - 1], color=SHADES.get(state[start], "white"), linewidth=0)
            axes[0].text((time[start] + time[index - 1]) / 2, 1.02, STATE_NAMES[state[start]], fontsize=6,
                         ha="center", transform=axes[0].get_xaxis_transform())
            start = index

    top, second, third, bottom = axes
    top.plot(time, frequency, linewidth=0.8)
    top.axhline(int(ratio) * 0.4, color="0.4", linewidth=0.6, linestyle="--")
    top.set_ylabel("ring (GHz)")
    second.step(time, code, where="post", linewidth=0.8)
    second.set_ylabel("dac code")
    third.step(time, weight, where="post", linewidth=0.8)
    third.set_yscale("log", base=2)
    third.set_ylabel("weight w")
    bottom.plot(time, error, linewidth=0.6)
    bottom.axhspan(-5, 5, color="0.75")
    bottom.step(time, [100 * value - 100 for value in lock], where="post", color="tab:red", linewidth=1.0, label="lock")
    bottom.set_ylim(-110, 110)
    bottom.set_ylabel("phase (ps)")
    bottom.set_xlabel("time from reset release (ns)")
    bottom.legend(loc="lower right", fontsize=6)
    figure.suptitle(f"Cold start at divide by {ratio}, edge model with the RTL in Icarus, typical tuning tables",
                    fontsize=9)
    figure.text(0.01, 0.005, f"drawn by doc/plot_cold_start.py from {source.name} of make model; model, not transistors",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.01, 1, 0.98))
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()
