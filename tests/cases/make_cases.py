# Writes the wrdata files in this folder. Rerun it after changing a case.
# The layout matches ngspice 45 wrdata with wr_singlescale and wr_vecnames.
from pathlib import Path

NAMES = ["time", "v(out)", "v(in)", "i(v1)"]
ROWS = [
    [0.0, 0.0, 0.0, 0.0],
    [1e-11, 0.0, 0.0, 0.0],
    [2e-11, 0.035, 0.7, -6.65e-4],
    [3e-11, 0.3325, 0.7, -3.675e-4],
    [4e-11, 0.5163, 0.7, -1.837e-4],
    [5e-11, 0.6081, 0.7, -9.19e-5],
]


def header(names):
    return "".join(f" {name:<15}" for name in names)


def row(values):
    return "".join(f"{value: .8e} " for value in values)


def write(name, lines, ending="\n"):
    text = "\n".join(lines) + ending if lines else ""
    (Path(__file__).parent / name).write_text(text)


good = [header(NAMES)] + [row(values) for values in ROWS]
write("rc.txt", good)
write("empty.txt", [])
write("header_only.txt", good[:1])

garbled = list(good)
garbled[4] = garbled[4].replace("3.32500000e-01", "3.325OOOOOe-01")
write("garbled_number.txt", garbled)

short = list(good)
short[3] = row(ROWS[2][:3])
write("short_line.txt", short)

not_finite = list(good)
not_finite[5] = not_finite[5].replace("5.16300000e-01", "-nan          ")
write("not_finite.txt", not_finite)

# cut part way through the last row, as a killed run leaves it
truncated = good[:-1] + [good[-1][:30]]
write("truncated.txt", truncated, ending="")

repeated = list(good)
repeated[5] = row([ROWS[3][0]] + ROWS[4][1:])
write("repeated_time.txt", repeated)
