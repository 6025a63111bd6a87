import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LOW = 10e3
HIGH = 200e6
TOTAL = "total"
NOTE = "estimate from simulated sensitivities and device noise"


class ProfileError(Exception):
    pass


@dataclass
class Profile:
    frequency: np.ndarray
    columns: dict
    f_out: float
    corner: str


def write_profile(path, frequency, columns, f_out, corner, lines=()):
    """Phase noise (dBc/Hz) by source as CSV, with the output frequency and corner in comment lines."""
    frequency = np.asarray(frequency, dtype=float)
    names = list(columns)
    if TOTAL not in names:
        raise ProfileError(f"a profile needs a '{TOTAL}' column")
    with open(path, "w") as handle:
        handle.write(f"# phase noise by source, dBc/Hz, {NOTE}\n")
        handle.write(f"# f_out_hz = {f_out:.6e}\n")
        handle.write(f"# corner = {corner}\n")
        for line in lines:
            handle.write(f"# {line}\n")
        handle.write("frequency_hz," + ",".join(names) + "\n")
        for index, at in enumerate(frequency):
            handle.write(f"{at:.6e}," + ",".join(f"{columns[name][index]:.4f}" for name in names) + "\n")


def read_profile(path, low=LOW, high=HIGH):
    """A profile written by write_profile, which must cover low to high with finite values throughout."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise ProfileError(f"cannot read {path}: {failure}") from None
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    settings = dict(line.split(" = ", 1) for line in comments if " = " in line)
    try:
        f_out = float(settings["f_out_hz"])
    except (KeyError, ValueError):
        raise ProfileError(f"{path} gives no f_out_hz") from None
    if not (math.isfinite(f_out) and f_out > 0):
        raise ProfileError(f"{path} gives f_out_hz {f_out}")
    if len(rows) < 3:
        raise ProfileError(f"{path} holds {max(len(rows) - 1, 0)} rows of values")

    names = rows[0].split(",")
    if names[0] != "frequency_hz" or TOTAL not in names[1:] or len(set(names)) != len(names):
        raise ProfileError(f"{path} has a garbled header: {rows[0][:80]}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split(",")
        if len(fields) != len(names):
            raise ProfileError(f"{path} row {number} holds {len(fields)} fields, expected {len(names)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise ProfileError(f"{path} row {number} holds a value that is not a number") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise ProfileError(f"{path} holds a value that is not finite")
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ProfileError(f"{path} frequencies are not positive and rising")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ProfileError(f"{path} covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    columns = {name: table[:, index] for index, name in enumerate(names) if index}
    return Profile(frequency, columns, f_out, settings.get("corner", "unknown"))


def integrate(frequency, phase_noise_dbc, f_out, low=LOW, high=HIGH):
    """rms jitter (s) of a single-sideband phase-noise profile between low and high.

    Each interval between points is integrated as the power law through its ends, which is exact for
    flat and 1/f^n profiles. The ends are interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = 2 * 10 ** (np.asarray(phase_noise_dbc, dtype=float) / 10)
    if frequency.shape != density.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ProfileError("a profile needs matching frequency and phase-noise arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ProfileError("a profile holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ProfileError("profile frequencies are not positive and rising")
    if not (low < high and frequency[0] <= low * (1 + 1e-9) and frequency[-1] >= high * (1 - 1e-9)):
        raise ProfileError(f"profile covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")

    # band edges
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    logs = np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, 1e-300)))
    values = np.exp(logs)

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total) / (2 * math.pi * f_out)


def report(profile, low=LOW, high=HIGH):
    """Lines giving the total, the band and each source's share of a profile."""
    total = integrate(profile.frequency, profile.columns[TOTAL], profile.f_out, low, high)
    lines = [f"integrated random jitter at {profile.corner}: {total * 1e12:.3f} ps rms, {low / 1e3:g} kHz to "
             f"{high / 1e6:g} MHz at {profile.f_out / 1e9:.2f} GHz, {NOTE}"]
    shares = {name: integrate(profile.frequency, values, profile.f_out, low, high)
              for name, values in profile.columns.items() if name != TOTAL}
    width = max(len(name) for name in shares) if shares else 0
    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        lines.append(f"  {name:{width}}  {value * 1e12:7.3f} ps  {100 * (value / total) ** 2:6.1f} % of the power")
    combined = math.sqrt(sum(value ** 2 for value in shares.values()))
    lines.append(f"  sources added in power give {combined * 1e12:.3f} ps; they come from separate runs and from the "
                 f"measured rejection, so they need not add exactly to the total")
    return total, lines


def plot(profile, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    colours = plt.get_cmap("tab20").colors
    for index, (name, values) in enumerate(profile.columns.items()):
        if name == TOTAL:
            style = {"color": "black", "linewidth": 2.2}
        else:
            style = {"color": colours[(2 * index) % 20 + (index // 10) % 2], "linewidth": 1.1,
                     "linestyle": ("-", "--")[index % 2]}
        axes.semilogx(profile.frequency, values, label=name, **style)
    axes.set_xlim(LOW, HIGH)
    top = max(float(np.max(values)) for values in profile.columns.values())
    axes.set_ylim(top - 70, top + 5)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"output phase noise by source, closed loop, {profile.corner}, {profile.f_out / 1e9:.1f} GHz "
                   f"(model estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="integrated jitter of a phase-noise profile by source")
    parser.add_argument("profile")
    parser.add_argument("--plot", help="draw the profile to this PNG")
    arguments = parser.parse_args()
    try:
        profile = read_profile(arguments.profile)
        _, lines = report(profile)
    except ProfileError as problem:
        print(f"jitter: {problem}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))
    if arguments.plot:
        plot(profile, arguments.plot)
        print(f"drew {arguments.plot}")


if __name__ == "__main__":
    main()
