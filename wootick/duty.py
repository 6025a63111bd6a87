import argparse
import hashlib
import re
import sys
from pathlib import Path

import numpy as np

from wootick import measure, tuning
from wootick.mismatch import MismatchError, seeded_netlist
from wootick.ngspice import BenchError, cpu_seconds, environment

TARGET_HZ = 3.2e9
CELLS = {"bias", "band", "dac", "ring", "buffer", "divider", "line_input"}
SEEDS = range(1, 17)
SIGMA_MV = 20
FIRST_BAND = 5
LOW_CODE = 256
HIGH_CODE = 768
INSIDE = (64, 960)
# a seed starts from the nominal's running state, and the buffer's coupled inputs then take a few
# periods to find their own bias, which moves the first periods' duty cycle by up to half a percent
SETTLE_S = 0.5e-9
# the nominal starts from band 5 code 512, farther from its own state
NOMINAL_SETTLE_S = 2e-9
# an even count, because the divider's first stage loads alternate periods differently
PERIODS = 4
# the run is sized for a seed this much slower than nominal, and repeated once if it falls short
SLOWEST = 0.9
# duty of the window's two halves must agree this closely, or the run has not settled
SETTLED_PCT = 0.2
CHAIN_NODES = ("nbias", "vbp", "vring")
CHAIN_BLOCKS = ("xbias.", "xband.", "xdac.")


def read_netlist(path):
    text = Path(path).read_text()
    cells = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if not CELLS <= cells:
        raise BenchError(f"the netlist lacks {', '.join(sorted(CELLS - cells))}")
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    print(f"read netlist {path} (sha256 {digest}, {len(text.splitlines())} lines)")


class ShortRun(measure.MeasureError):
    pass


def whole_periods(t, v, level, after, periods):
    """Rising-edge times that bound the given count of whole periods, from the first rising edge after a time."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises > after]
    if rises.size < periods + 1:
        raise ShortRun(f"{rises.size} rising edges after {after * 1e9:.3f} ns, "
                       f"{periods + 1} needed for {periods} periods")
    return rises[:periods + 1]


def window_duty(t, v, level, first, last, margin):
    """Duty cycle in percent between two rising edges, from the samples within a margin of them."""
    inside = (t > first - margin) & (t < last + margin)
    return measure.duty_pct(t[inside], v[inside], level)


def duty_reading(t, v, level, after, periods=PERIODS):
    """Duty cycle and frequency over whole periods, with the duty of each half as a settling check."""
    if periods < 4 or periods % 4:
        raise measure.MeasureError(f"halves of an even count of periods are needed, not {periods} periods")
    edges = whole_periods(t, v, level, after, periods)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    spans = np.diff(edges)
    if spans.max() > 1.05 * spans.min():
        raise measure.MeasureError(f"periods from {spans.min() * 1e12:.2f} to {spans.max() * 1e12:.2f} ps")
    margin = 0.25 * spans.min()
    middle = edges[periods // 2]
    whole = window_duty(t, v, level, edges[0], edges[-1], margin)
    halves = (window_duty(t, v, level, edges[0], middle, margin),
              window_duty(t, v, level, middle, edges[-1], margin))
    return {"duty_pct": whole, "freq_hz": periods / (edges[-1] - edges[0]), "halves_pct": halves}


def band_code(env, folder):
    """Walks the bands from band 5 until 3.2 GHz lies well inside one, from two points in each band tried."""
    band = FIRST_BAND
    tried = {}
    for _ in range(tuning.BANDS):
        low = tuning.oscillator_point(env, folder, f"point_b{band}_c{LOW_CODE}", band, LOW_CODE)
        high = tuning.oscillator_point(env, folder, f"point_b{band}_c{HIGH_CODE}", band, HIGH_CODE,
                                       expect_hz=low["freq_hz"] * 1.1)
        slope = (high["freq_hz"] - low["freq_hz"]) / (HIGH_CODE - LOW_CODE)
        if slope <= 0:
            raise BenchError(f"band {band}: frequency falls from code {LOW_CODE} to {HIGH_CODE}")
        code = LOW_CODE + (TARGET_HZ - low["freq_hz"]) / slope
        print(f"band {band}: code {LOW_CODE} {low['freq_hz'] / 1e9:.4f} GHz, code {HIGH_CODE} "
              f"{high['freq_hz'] / 1e9:.4f} GHz, 3.2 GHz at code {code:.0f}")
        tried[band] = code
        if INSIDE[0] <= code <= INSIDE[1]:
            return band, int(round(code))
        band += 1 if code > INSIDE[1] else -1
        if not 0 <= band < tuning.BANDS or band in tried:
            break
    raise BenchError("3.2 GHz lies inside no band tried: "
                     + ", ".join(f"band {band} code {code:.0f}" for band, code in tried.items()))


def read_duty(path, vdd, stop, after):
    wave = measure.read_wrdata(path, ["v(clk_out)"], t_end=stop)
    return duty_reading(wave["time"], wave["v(clk_out)"], vdd / 2, after)


def seed_start(snapshot, out_path):
    """The nominal's running state of the ring and its loads as .ic lines, and its tuning chain as a nodeset.

    The nodeset brings each seed's operating point within a few iterations of the nominal's."""
    lines = tuning.start_state(snapshot, out_path).read_text().splitlines()
    guesses = []
    for line in Path(snapshot).read_text().splitlines():
        found = re.match(r"\.ic v\(([^)#]+)\) = (\S+)$", line)
        if found and (found[1] in CHAIN_NODES or found[1].startswith(CHAIN_BLOCKS)):
            guesses.append(f".nodeset v({found[1]}) = {found[2]}")
    if not guesses:
        raise BenchError(f"{snapshot} holds no node of the tuning chain")
    Path(out_path).write_text("\n".join(lines + guesses) + "\n")
    return Path(out_path)


def check_settled(reading, limit=SETTLED_PCT):
    first, second = reading["halves_pct"]
    if abs(first - second) > limit:
        raise measure.MeasureError(f"duty of the two halves {first:.3f} and {second:.3f} %, the run has not settled")


def duty_run(env, folder, name, band, code, start, expect_hz, settle=SETTLE_S, netlist=None, snapshot=None):
    """Ring, buffer and loads from a running start at one band and code; duty and frequency of clk_out."""
    vdd = float(env["SIGNOFF_VDD"])
    bias = tuning.bias_state(env, folder, band, netlist)
    stop = settle + (PERIODS + 1.3) / (SLOWEST * expect_hz)
    for attempt in range(2):
        path = tuning.oscillator_deck(env, folder, name, band, code, stop, netlist, start, snapshot, bias)
        tuning.run_ngspice(path, folder / f"{name}.log")
        try:
            reading = read_duty(folder / f"{name}.dat", vdd, stop, settle)
            break
        except ShortRun:
            if attempt:
                raise
            stop = settle + 2 * (stop - settle)
    try:
        check_settled(reading)
    except measure.MeasureError as problem:
        raise BenchError(f"{name}: {problem}") from None
    return reading


def main():
    argparse.ArgumentParser(prog="wootick.duty").parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    env = environment(("SIGNOFF_TEMP",))
    folder = Path(env["SIGNOFF_DIR"])
    netlist = env["SIGNOFF_NETLIST"]
    read_netlist(netlist)
    print(f"corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C")

    # band and code
    band, code = band_code(env, folder)
    print(f"band = {band}")
    print(f"code = {code}")

    # nominal
    start, _ = tuning.running_start(env, folder)
    snapshot = folder / "duty_nominal.ic"
    nominal = duty_run(env, folder, "duty_nominal", band, code, start, TARGET_HZ, NOMINAL_SETTLE_S,
                       snapshot=snapshot)
    print(f"nominal: band {band} code {code}, {nominal['freq_hz'] / 1e9:.4f} GHz, duty {nominal['duty_pct']:.3f} %")
    values = [nominal["duty_pct"]]
    settled = seed_start(snapshot, folder / "duty_start.ic")

    # seeds
    print(f"mismatch: delvtrand on every device, {SIGMA_MV} mV/sqrt(fins) times a Gaussian draw, seeds "
          f"{SEEDS.start} to {SEEDS.stop - 1}; a device longer than one gate counts nfin times its gates")
    for seed in SEEDS:
        copy = folder / f"seed{seed}.sp"
        seeded_netlist(netlist, seed, copy, SIGMA_MV)
        reading = duty_run(env, folder, f"duty_s{seed}", band, code, settled, nominal["freq_hz"], netlist=copy)
        values.append(reading["duty_pct"])
        print(f"seed {seed:2d}: band {band} code {code}, {reading['freq_hz'] / 1e9:.4f} GHz, "
              f"duty {reading['duty_pct']:.3f} %")

    # rows
    for value in values:
        print(f"duty_pct = {value:.3f}")
    print(f"duty spread {min(values):.3f} to {max(values):.3f} %")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tuning.TuningError, measure.MeasureError, MismatchError, OSError) as problem:
        print(f"duty bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
