# Writes the duty-cycle cases in this folder. Rerun it after changing a case.
# The layout matches ngspice 45 wrdata with wr_singlescale and wr_vecnames.
from pathlib import Path

import numpy as np

NAMES = ["time", "v(clk_out)", "v(vring)", "i(vringground)"]
PERIOD = 312.5e-12
EDGE = 20e-12
STEP = 4e-12
VDD = 0.7


def clock(stop, duty):
    """Trapezoid clock whose mid-swing crossings fall at k*PERIOD and k*PERIOD + duty(k)*PERIOD."""
    corners_t, corners_v = [], []
    for cycle in range(-1, int(stop / PERIOD) + 2):
        rise = cycle * PERIOD
        fall = rise + duty(rise) * PERIOD
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0, stop + STEP / 2, STEP)
    rows = np.column_stack([t, np.interp(t, corners_t, corners_v), np.full(t.size, 0.33), np.full(t.size, 2.5e-3)])
    return rows


def write(name, rows, keep=None, replace=None):
    lines = ["".join(f" {name:<15}" for name in NAMES)]
    lines += ["".join(f"{value: .12e} " for value in row) for row in rows]
    if keep is not None:
        lines = lines[:keep]
    if replace is not None:
        number, old, new = replace
        lines[number] = lines[number].replace(old, new, 1)
    (Path(__file__).parent / name).write_text("\n".join(lines) + "\n")


# 30 % while the buffer settles, 40 % from 1 ns on
settling = clock(4e-9, lambda rise: 0.30 if rise < 1e-9 else 0.40)
write("duty_clock.txt", settling)
write("duty_truncated.txt", settling, keep=600)
write("duty_garbled.txt", settling, replace=(700, "e-", "O-"))

# duty_snapshot.ic is the nominal's wrnodev snapshot from the duty bench at tt (band 5, code 794)
snapshot = (Path(__file__).parent / "duty_snapshot.ic").read_text().splitlines()
chain = ("v(nbias)", "v(vbp)", "v(vring)", "v(xbias.", "v(xband.", "v(xdac.")
kept = [line for line in snapshot if not any(line.startswith(f".ic {node}") for node in chain)]
(Path(__file__).parent / "duty_snapshot_no_chain.ic").write_text("\n".join(kept) + "\n")
