# Writes the oscillator-point cases in this folder. Rerun it after changing a case.
# The layout matches ngspice 45 wrdata with wr_singlescale and wr_vecnames.
from pathlib import Path

import numpy as np

NAMES = ["time", "v(clk_out)", "v(vring)", "i(vringground)"]
FREQ = 3.125e9
STEP = 4e-12


def table(stop, phase):
    t = np.arange(0, stop + STEP / 2, STEP)
    clock = 0.35 + 0.3 * np.sin(phase(t))
    vring = 0.33 + 0.01 * np.sin(2 * np.pi * FREQ * t)
    current = 2.5e-3 + 1e-3 * np.sin(4 * np.pi * FREQ * t)
    return np.column_stack([t, clock, vring, current])


def write(name, rows, keep=None):
    lines = ["".join(f" {name:<15}" for name in NAMES)]
    lines += ["".join(f"{value: .12e} " for value in row) for row in rows]
    if keep is not None:
        lines = lines[:keep]
    (Path(__file__).parent / name).write_text("\n".join(lines) + "\n")


steady = table(1.4e-9, lambda t: 2 * np.pi * FREQ * t)
write("osc_point.txt", steady)
write("osc_point_short.txt", table(0.9e-9, lambda t: 2 * np.pi * FREQ * t))
write("osc_point_truncated.txt", steady, keep=200)
# frequency rising 10 % a nanosecond, so its periods differ by more than 1 %
write("osc_point_drifting.txt", table(1.4e-9, lambda t: 2 * np.pi * FREQ * (t + 0.05 * t * t / 1e-9)))
