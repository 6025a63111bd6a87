import argparse
import csv
import hashlib
import os
import re
import sys
from pathlib import Path

import numpy as np

from wootick import measure, tuning
from wootick.mismatch import MismatchError, seeded_netlist
from wootick.ngspice import BenchError, cpu_seconds, environment

TARGET_HZ = 3.2e9
SEEDS = range(1, 17)
SIGMA_MV = 20
DRAWS = 1000
DRAW_SEED = 5
CELLS = {"bias", "band", "dac", "ring", "buffer", "divider", "line_input"}
CHECK_CODES = (0, 519, 520, 1023)
# direct operating points scatter by about 0.02 lsb, so the superposition must land within 0.1 lsb of them
SUPERPOSITION_LIMIT_LSB = 0.1
RANGE_SPAN = 3.2
# gates in series of every switched dac source (l=1200n), for the estimate that counts nfin alone
STACK_GATES = 60
CURVE_FILE = "tuning_curve.csv"
CURVE_STRIDE = 8


def read_netlist(path, needed=CELLS):
    text = Path(path).read_text()
    cells = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if not needed <= cells:
        raise BenchError(f"the netlist lacks {', '.join(sorted(needed - cells))}")
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    print(f"read netlist {path} (sha256 {digest}, {len(text.splitlines())} lines)")


def linear_gain(points, band):
    low, high = points[(band, 0)], points[(band, 1023)]
    return (high["freq_hz"] - low["freq_hz"]) / (high["current_a"] - low["current_a"])


def quadratic_gain(points, band, codes):
    """Slope of a parabola through the band's (current, frequency) points, as a function of current."""
    current = np.array([points[(band, code)]["current_a"] for code in codes])
    freq = np.array([points[(band, code)]["freq_hz"] for code in codes])
    curve = np.polyfit(current, freq, 2)
    return lambda at: 2 * curve[0] * np.asarray(at) + curve[1]


def step_hz(currents, gain):
    """Frequency step of every code transition, from the current steps and the gain at each."""
    middle = 0.5 * (currents[1:] + currents[:-1])
    return np.diff(currents) * gain(middle)


def largest_step(currents, gains, bands):
    """Largest frequency step of any code transition in the given bands."""
    return max(float(step_hz(currents[band], gains[band]).max()) for band in bands)


def smallest_switching_step(currents, gains):
    """Smallest frequency step across any msb or half-msb switching point of any band."""
    below = np.array(tuning.switching_points())[:, 0]
    return min(float(step_hz(currents[band], gains[band])[below].min()) for band in currents)


def holding_bands(hz):
    bands = [band for band in range(len(hz)) if hz[band, 0] <= TARGET_HZ <= hz[band, -1]]
    if not bands:
        raise BenchError(f"no band holds {TARGET_HZ / 1e9:.1f} GHz")
    return bands


def overlaps_pct(hz):
    """Overlap of each pair of adjacent bands as a share of the narrower band's fine range."""
    hz = np.asarray(hz, dtype=float)
    if hz.ndim != 2 or hz.shape[0] < 2 or hz.shape[1] < 2 or not np.all(np.isfinite(hz)):
        raise BenchError("the band table needs two or more bands with a low and a high code")
    spans = hz[:, -1] - hz[:, 0]
    if np.any(spans <= 0):
        raise BenchError(f"a band's frequency falls from code 0 to its top (band {int(np.argmin(spans))})")
    shared = hz[:-1, -1] - hz[1:, 0]
    return 100 * shared / np.minimum(spans[:-1], spans[1:])


def unit_spread(nominal, seeded):
    """Relative spread of one lsb of source, from the seeds' source shares against nominal.

    The deviation common to every source of a seed (the band mirror's offset) is removed first. Each
    source is weighted by its lsb count, since its own spread falls as the root of its size."""
    weights = np.array([tuning.WEIGHTS[name] for name in tuning.DAC_CONTROLS], dtype=float)
    deviations = np.array(seeded) / nominal - 1
    deviations -= (deviations @ weights / weights.sum())[:, None]
    return float(np.sqrt(np.mean(deviations ** 2 * weights)))


def failure_rate(shares, spreads, totals, gains, draws=DRAWS, seed=DRAW_SEED):
    """Share of Gaussian draws of the dac whose smallest step across a switching point is negative.

    One draw gives every source one offset, in units of its own spread, which reaches each band
    through that band's measured spread of one lsb."""
    pairs = np.array(tuning.switching_points())
    matrix = tuning.control_matrix(range(tuning.CODES))
    below, above = matrix[pairs[:, 0]], matrix[pairs[:, 1]]
    weights = np.array([tuning.WEIGHTS[name] for name in tuning.DAC_CONTROLS], dtype=float)
    rng = np.random.default_rng(seed)
    offsets = rng.standard_normal((draws, len(weights))) / np.sqrt(weights)
    smallest = np.full(draws, np.inf)
    for band, share in shares.items():
        drawn = share * (1 + spreads[band] * offsets)
        step = (drawn @ (above - below).T) * gains[band](totals[band] + drawn @ below.T)
        smallest = np.minimum(smallest, step.min(axis=1))
    return float(np.mean(smallest < 0)), smallest


def band_currents(total, share):
    return total + tuning.control_matrix(range(tuning.CODES)) @ share


def curve_rows(points, currents, gains, stride=CURVE_STRIDE):
    """Measured points, then every stride-th code of each band from its dc currents and gain.

    The dc curve starts at the band's measured code 0 and adds the step of every code transition."""
    rows = [(band, code, "point", value["current_a"], value["freq_hz"], "")
            for (band, code), value in sorted(points.items())]
    for band in sorted(currents):
        steps = step_hz(currents[band], gains[band])
        freq = points[(band, 0)]["freq_hz"] + np.concatenate(([0.0], np.cumsum(steps)))
        slope = np.asarray(gains[band](currents[band]), dtype=float)
        codes = sorted(set(range(0, len(freq), stride)) | {len(freq) - 1})
        rows += [(band, code, "dac", currents[band][code], freq[code], slope[code]) for code in codes]
    return rows


def write_curve(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "code", "kind", "current_a", "freq_hz", "gain_hz_per_a"])
        for band, code, kind, current, freq, gain in rows:
            writer.writerow([band, code, kind, f"{current:.6e}", f"{freq:.6e}", gain if gain == "" else f"{gain:.5e}"])


def run_range(env, folder):
    high = tuning.oscillator_point(env, folder, "range_b7_c1023", 7, 1023)
    low = tuning.oscillator_point(env, folder, "range_b0_c0", 0, 0, expect_hz=high["freq_hz"] / RANGE_SPAN)
    print(f"temperature {env['SIGNOFF_TEMP']} C, res_scale {os.environ.get('SIGNOFF_RES_SCALE', 'unset')}")
    print(f"f_low_ghz = {low['freq_hz'] / 1e9:.4f}")
    print(f"f_high_ghz = {high['freq_hz'] / 1e9:.4f}")


def run_bench(env, folder):
    netlist = env["SIGNOFF_NETLIST"]

    # oscillator points
    points = {}
    codes, hz = tuning.band_table(env, folder, (0, 1023), points=points)
    bands = holding_bands(hz)
    chosen = min(bands, key=lambda band: abs(np.log(TARGET_HZ / np.sqrt(hz[band, 0] * hz[band, 1]))))
    points[(chosen, 512)] = tuning.oscillator_point(env, folder, f"point_b{chosen}_c512", chosen, 512,
                                                    expect_hz=TARGET_HZ)
    gains = {band: (lambda at, k=linear_gain(points, band): np.full(np.shape(at), k)) for band in range(tuning.BANDS)}
    gains[chosen] = quadratic_gain(points, chosen, (0, 512, 1023))
    hold = {band: 0.5 * (points[(band, 0)]["vring_v"] + points[(band, 1023)]["vring_v"])
            for band in range(tuning.BANDS)}

    # nominal dac currents
    totals, shares, currents = {}, {}, {}
    for band in range(tuning.BANDS):
        totals[band], shares[band] = tuning.source_currents(env, folder, f"dc_b{band}", band, hold[band])
        currents[band] = band_currents(totals[band], shares[band])
    direct = tuning.direct_currents(env, folder, f"direct_b{chosen}", chosen, CHECK_CODES, hold[chosen])
    lsb_a = (currents[chosen][-1] - currents[chosen][0]) / (tuning.CODES - 1)
    check = np.max(np.abs(currents[chosen][list(CHECK_CODES)] - direct)) / lsb_a
    running = max(abs(currents[band][code] / points[(band, code)]["current_a"] - 1)
                  for band in range(tuning.BANDS) for code in (0, 1023))

    # band table
    print(f"oscillator points: {len(points)}; dc currents with vring held at the band's running voltage")
    print("band  code 0  code 512  code 1023 (GHz)  vring (V)")
    for band in range(tuning.BANDS):
        middle = points[(band, 512)]["freq_hz"] if (band, 512) in points else (
            hz[band, 0] + (currents[band][512] - currents[band][0]) * gains[band](currents[band][0]))
        mark = "" if (band, 512) in points else " (code 512 from its dc current)"
        print(f"{band:4d}  {hz[band, 0] / 1e9:6.4f}  {middle / 1e9:8.4f}  {hz[band, 1] / 1e9:9.4f}  "
              f"{hold[band]:9.4f}{mark}")
    at_target = np.interp(TARGET_HZ, [points[(chosen, code)]["freq_hz"] for code in (0, 512, 1023)],
                          [points[(chosen, code)]["current_a"] for code in (0, 512, 1023)])
    gain_target = float(gains[chosen](at_target))
    print(f"band_3g2 = {chosen}")
    print(f"gain_hz_per_a = {gain_target:.5e}")
    print(f"lsb_mhz = {gain_target * lsb_a / 1e6:.4f}")
    print(f"superposition_check_lsb = {check:.4f}")
    print(f"dc_running_current_pct = {100 * running:.3f}")
    if check > SUPERPOSITION_LIMIT_LSB:
        raise BenchError(f"superposition departs from direct operating points by {check:.3f} lsb")
    write_curve(folder / CURVE_FILE, curve_rows(points, currents, gains))

    # nominal and seeded steps
    def fine_and_msb(by_band):
        return largest_step(by_band, gains, bands), smallest_switching_step(by_band, gains)

    fine, msb = fine_and_msb(currents)
    fines, msbs = [fine], [msb]
    print(f"mismatch: delvtrand on every device, {SIGMA_MV} mV/sqrt(fins) times a Gaussian draw, seeds "
          f"{SEEDS.start} to {SEEDS.stop - 1}; a device longer than one gate counts nfin times its gates")
    seeded_shares = {band: [] for band in range(tuning.BANDS)}
    for seed in SEEDS:
        copy = folder / f"seed{seed}.sp"
        seeded_netlist(netlist, seed, copy, SIGMA_MV)
        seeded = {}
        for band in range(tuning.BANDS):
            total, share = tuning.source_currents(env, folder, f"dc_s{seed}_b{band}", band, hold[band], copy)
            seeded[band] = band_currents(total, share)
            seeded_shares[band].append(share)
        fine, msb = fine_and_msb(seeded)
        fines.append(fine)
        msbs.append(msb)
        print(f"seed {seed:2d}: largest fine step {fine / 1e6:.4f} MHz, smallest switching step {msb / 1e6:.4f} MHz")

    # failure estimate
    spreads = {band: unit_spread(shares[band], seeded_shares[band]) for band in range(tuning.BANDS)}
    rate, smallest = failure_rate(shares, spreads, totals, gains)
    print(f"unit spread of one lsb source: {min(spreads.values()) * 100:.2f} to {max(spreads.values()) * 100:.2f} % "
          f"over the bands ({SIGMA_MV} mV/sqrt(fins), {len(SEEDS)} seeds)")
    print(f"msb_failure_rate = {rate:.4f}")
    print(f"msb_failure_rate_16_seeds = {1 - (1 - rate) ** len(SEEDS):.4f}")
    print(f"msb_step_draw_p001_mhz = {np.quantile(smallest, 0.001) / 1e6:.4f}")
    unstacked = {band: spread * np.sqrt(STACK_GATES) for band, spread in spreads.items()}
    print(f"msb_failure_rate_unstacked = {failure_rate(shares, unstacked, totals, gains)[0]:.4f}")

    # rows
    print(f"f_low_ghz = {hz[0, 0] / 1e9:.4f}")
    print(f"f_high_ghz = {hz[-1, -1] / 1e9:.4f}")
    for value in overlaps_pct(hz):
        print(f"overlap_pct = {value:.2f}")
    for value in fines:
        print(f"fine_step_mhz = {value / 1e6:.4f}")
    for value in msbs:
        print(f"msb_step_mhz = {value / 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser(prog="wootick.osc")
    parser.add_argument("--range", action="store_true", help="only the lowest and highest frequency")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    env = environment(("SIGNOFF_TEMP",))
    folder = Path(env["SIGNOFF_DIR"])
    read_netlist(env["SIGNOFF_NETLIST"])
    print(f"corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C")
    if args.range:
        run_range(env, folder)
    else:
        run_bench(env, folder)
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tuning.TuningError, measure.MeasureError, MismatchError, OSError) as problem:
        print(f"osc bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
