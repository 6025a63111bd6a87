# Writes the jitter_*.csv phase-noise profiles in this folder. Rerun it after changing a case.
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
FREQUENCY = np.geomspace(1e3, 1e9, 121)
HEADER = ["# phase noise by source, dBc/Hz, synthetic profile for tests", "# f_out_hz = 3.200000e+09",
          "# corner = synthetic"]


def profile(columns, frequency=FREQUENCY):
    names = list(columns)
    lines = HEADER + ["frequency_hz," + ",".join(names)]
    for index, at in enumerate(frequency):
        lines.append(f"{at:.6e}," + ",".join(f"{columns[name][index]:.6f}" for name in names))
    return lines


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


# flat -100 dBc/Hz: 0.2 rad over 10 kHz to 200 MHz, 9.947 ps at 3.2 GHz
flat = np.full(FREQUENCY.size, -100.0)
# -120 dBc/Hz at 1 MHz falling as 1/f^2: 14.14 mrad, 0.7035 ps
falling = -120 - 20 * np.log10(FREQUENCY / 1e6)
write("jitter_flat.csv", profile({"total": flat, "ring": flat - 3.0103, "buffer": flat - 3.0103}))
write("jitter_falling.csv", profile({"total": falling}))

lines = profile({"total": flat})
lines[10] = lines[10].replace("-100.000000", "-1OO.000000")
write("jitter_garbled.csv", lines)

write("jitter_truncated.csv", profile({"total": flat})[:-30])

lines = profile({"total": flat})
lines[20] = lines[20].rsplit(",", 1)[0]
write("jitter_short_row.csv", profile({"total": flat, "ring": flat})[:20] + [lines[20]]
      + profile({"total": flat, "ring": flat})[21:])

write("jitter_no_total.csv", profile({"ring": flat}))
write("jitter_no_carrier.csv", profile({"total": flat})[:1] + profile({"total": flat})[2:])
