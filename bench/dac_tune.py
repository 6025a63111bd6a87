#!/usr/bin/env python3
"""Deck writer and runner for the DAC development bench (spice/dac.sp)."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tempfile

import numpy as np

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DAC = os.path.join(REPO, "spice", "dac.sp")
CORNER_DIR = os.path.join(REPO, "bench", "corner")
THERMOMETER = [f"t{i}" for i in range(31)]
BINARY = [f"l{i}" for i in range(5)]
HALF = ["h0", "h1"]
CONTROLS = THERMOMETER + BINARY + HALF
SIGMA_ONE_FIN = 0.020
GATE_PITCH = 20e-9


def decode(code):
    """Control levels (0 or 1) that the loop logic shows for a fine code."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} out of range")
    units, low = divmod(code, 32)
    if 8 <= low <= 23:
        binary, h1, h0 = low, 0, 1
    elif low >= 24:
        binary, h1, h0 = low - 16, 1, 1
    elif units >= 1:
        binary, h1, h0 = low + 16, 1, 1
        units -= 1
    else:
        binary, h1, h0 = low + 16, 0, 0
    levels = {name: int(i < units) for i, name in enumerate(THERMOMETER)}
    levels.update({name: (binary >> i) & 1 for i, name in enumerate(BINARY)})
    levels.update(h0=h0, h1=h1)
    return levels


def weight(levels):
    """Ideal output above the base in LSB."""
    total = 32 * sum(levels[name] for name in THERMOMETER)
    total += sum(levels[name] << i for i, name in enumerate(BINARY))
    return total + 16 * (levels["h0"] + levels["h1"])


def corner_vdd(corner):
    text = open(os.path.join(CORNER_DIR, f"{corner}.inc")).read()
    return float(re.search(r"\bvdd\s*=\s*([0-9.]+)", text).group(1))


def source_devices(netlist):
    """Names, fins and gate counts of the vbp-gated sources, in file order."""
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("N") and fields[2] == "vbp":
            nfin = int(re.search(r"nfin=(\d+)", line).group(1))
            length = float(re.search(r"\bl=([0-9.]+)n", line).group(1)) * 1e-9
            found.append((fields[0], nfin, round(length / GATE_PITCH)))
    if not found:
        raise RuntimeError("no vbp sources found in the DAC netlist")
    return found


def lsb_fins(netlist):
    """Fins of the one-LSB source, which sets the mirror ratio to the band diode."""
    for name, nfin, _ in source_devices(netlist):
        if name == "Nsource_l0":
            return nfin
    raise RuntimeError("no Nsource_l0 in the DAC netlist")


def check_decoder():
    for code in range(1024):
        if weight(decode(code)) != code + 16:
            raise RuntimeError(f"decoder gives {weight(decode(code))} lsb at code {code}")


def with_mismatch(netlist, seed):
    """Copy of the DAC with a fixed-seed threshold offset on every source."""
    rng = np.random.default_rng(seed)
    offsets = {}
    for name, nfin, gates in source_devices(netlist):
        offsets[name] = SIGMA_ONE_FIN / math.sqrt(nfin * gates) * rng.standard_normal()
    lines = []
    for line in netlist.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in offsets:
            line += f" delvtrand={offsets[name]:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n", offsets


def header(corner, temperature, lsb, vring, dac_text, diode_fins):
    vdd = corner_vdd(corner)
    gates = source_devices(dac_text)[0][2]
    lines = [
        "* dac tune",
        f".include {os.path.join(CORNER_DIR, corner + '.inc')}",
    ]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    lines += [
        dac_text,
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "* band stand-in at the DAC length",
        f"Ndiode vbp vbp vdd vdd pmos_lvt nfin={diode_fins} l={gates * 20}n {junction(diode_fins)}",
        f"Iband vbp 0 {lsb * diode_fins / lsb_fins(dac_text):.6e}",
        f"Vring vring 0 {vring}",
    ]
    for name in CONTROLS:
        lines.append(f"V{name} {name} 0 0")
    lines.append("Xdac vdd vss vbp " + " ".join(CONTROLS) + " vring dac")
    return vdd, lines


# tight tolerances because one step is 1e-4 of the output current, with further sets for the
# rare operating point that runs into NaN under the first
TOLERANCES = ["reltol=1e-5 vntol=1e-9 abstol=1e-13", "reltol=1e-6 vntol=1e-10 abstol=1e-15",
              "reltol=1e-4 vntol=1e-8 abstol=1e-12"]


def op_deck(corner, temperature, lsb, vring, dac_text, diode_fins, cases, result_file, probes=(), attempt=0):
    """One operating point per case, i(vring), v(vbp) and probes appended to result_file."""
    vdd, lines = header(corner, temperature, lsb, vring, dac_text, diode_fins)
    # rshunt avoids singular first Newton steps, one of which once left vring off its source value
    lines += [f".options rshunt=1e12 {TOLERANCES[attempt]}",
              ".control", "set numdgt=12", f"shell rm -f {result_file}"]
    state = {name: 0 for name in CONTROLS}
    for index, levels in enumerate(cases):
        for name in CONTROLS:
            if levels.get(name, 0) != state[name]:
                lines.append(f"alter V{name} dc={vdd if levels.get(name, 0) else 0}")
                state[name] = levels.get(name, 0)
        lines += [f"echo case {index} >> {result_file}", "op",
                  "print i(Vring) v(vbp) v(vring) v(vdd) " + " ".join(f"v({p})" for p in probes) + f" >> {result_file}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, path, failed_op_allowed=False):
    """Run ngspice on deck and fail on any sign of a broken run."""
    with open(path, "w") as handle:
        handle.write(deck)
    log = path[:-3] + ".log"
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(REPO, "bench"))
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT, env=env, check=False)
    text = open(log).read()
    if failed_op_allowed:
        # a failed operating point leaves a NaN row that the caller repeats
        known = ("aborted", "Timestep too small", "Transient op failed", "operating point could not be simulated",
                 "incomplete or empty netlist")
        text = "\n".join(line for line in text.splitlines() if not any(phrase in line for phrase in known))
    for bad in ("aborted", "Timestep too small", "Error", "ERROR", "No convergence"):
        if bad in text:
            raise RuntimeError(f"{log}: {bad}")
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start


def read_results(result_file, count, vring, vdd, columns=4):
    """Rows of values by case, NaN where an operating point failed."""
    rows = np.full((count, columns), np.nan)
    case, values = None, []
    with open(result_file) as handle:
        for line in list(handle) + ["case end"]:
            if line.startswith("case"):
                if case is not None and len(values) == columns:
                    rows[case] = values
                case = None if line.split()[1] == "end" else int(line.split()[1])
                values = []
            elif "=" in line:
                values.append(float(line.split("=")[1]))
    good = np.all(np.isfinite(rows), axis=1)
    off = good & ((np.abs(rows[:, 2] - vring) > 1e-6) | (np.abs(rows[:, 3] - vdd) > 1e-6))
    if np.any(off):
        raise RuntimeError(f"{result_file}: operating point with a supply off its source value")
    return rows


def operating_points(args, dac_text, cases, stem, vring, probes=()):
    """Run every case, repeating failed operating points with the next tolerance set."""
    vdd = corner_vdd(args.corner)
    columns = 4 + len(probes)
    rows = np.full((len(cases), columns), np.nan)
    todo = list(range(len(cases)))
    cpu = 0.0
    for attempt in range(len(TOLERANCES)):
        name = f"{stem}_{attempt}" if attempt else stem
        deck = op_deck(args.corner, args.temp, args.lsb, vring, dac_text, args.diode_fins,
                       [cases[i] for i in todo], name + ".txt", probes, attempt)
        cpu += run(deck, name + ".sp", failed_op_allowed=True)
        found = read_results(name + ".txt", len(todo), vring, vdd, columns)
        for position, index in enumerate(todo):
            rows[index] = found[position]
        todo = [i for i in todo if not np.all(np.isfinite(rows[i]))]
        if not todo:
            return rows, cpu
    raise RuntimeError(f"{stem}: {len(todo)} operating points failed under every tolerance set")


def nominal(args):
    """Each source alone, code 0 and code 1023, at every vring."""
    dac_text = open(DAC).read()
    names = ["off"] + BINARY + HALF + THERMOMETER + ["code0", "code1023"]
    cases = [{}]
    cases += [{name: 1} for name in BINARY + HALF + THERMOMETER]
    cases += [decode(0), decode(1023)]
    probes = ["xdac.cell_t0", "xdac.cell_l4", "xdac.cell_h0"]
    cpu = 0.0
    for vring in args.vring:
        stem = os.path.join(args.out, f"nominal_{args.corner}_{args.temp}_{vring:.2f}")
        rows, seconds = operating_points(args, dac_text, cases, stem, vring, probes)
        cpu += seconds
        current = dict(zip(names, rows[:, 0]))
        lsb = (current["code1023"] - current["code0"]) / 1023
        print(f"{args.corner} {args.temp} C, vring {vring:.2f} V, vbp {rows[0, 1]:.4f} V")
        print(f"  base (all off) {current['off'] * 1e6:.2f} uA, code 0 {current['code0'] * 1e6:.2f} uA, "
              f"code 1023 {current['code1023'] * 1e6:.2f} uA, lsb {lsb * 1e6:.4f} uA")
        print(f"  base / lsb {current['off'] / lsb:.1f}, full range {(current['code1023'] - current['code0']) / current['code0'] * 100:.2f} %")
        weights = dict(zip(BINARY, [1, 2, 4, 8, 16]), h0=16, h1=16, **{name: 32 for name in THERMOMETER})
        for name in BINARY + HALF:
            extra = (current[name] - current["off"]) / lsb
            print(f"  {name:4s} {extra:8.3f} lsb (ideal {weights[name]})")
        units = np.array([(current[name] - current["off"]) / lsb for name in THERMOMETER])
        print(f"  units {units.min():.3f} to {units.max():.3f} lsb, mean {units.mean():.3f} (ideal 32)")
        drop_unit = rows[names.index("t0"), 4] - vring
        drop_l4 = rows[names.index("l4"), 5] - vring
        drop_h0 = rows[names.index("h0"), 6] - vring
        print(f"  switch drop: unit {drop_unit * 1e3:.1f} mV, l4 {drop_l4 * 1e3:.1f} mV, h0 {drop_h0 * 1e3:.1f} mV")
    print(f"cpu {cpu:.1f} s")


def switching_codes(kind):
    """Code pairs (below, above) at every switching point of one kind."""
    if kind == "msb":
        return [(32 * m + 7, 32 * m + 8) for m in range(1, 32)]
    if kind == "half":
        return [(32 * m + 23, 32 * m + 24) for m in range(32)] + [(7, 8)]
    if kind == "carry":
        return [(32 * m + 15, 32 * m + 16) for m in range(32)] + [(32 * m + 31, 32 * m + 32) for m in range(31)]
    raise ValueError(kind)


def mismatch(args):
    """Step error at switching points for fixed seeds (seed 0 is the nominal netlist)."""
    check_decoder()
    netlist = open(DAC).read()
    pairs = [pair for kind in args.points for pair in switching_codes(kind)]
    codes = sorted({code for pair in pairs for code in pair} | {0, 1023})
    cases = [decode(code) for code in codes]
    cpu = 0.0
    pooled = []
    worst = (0.0, None, None)
    for seed in args.seeds:
        text = netlist if seed == 0 else with_mismatch(netlist, seed)[0]
        stem = os.path.join(args.out, f"mismatch_{args.corner}_{args.temp}_{seed}")
        rows, seconds = operating_points(args, text, cases, stem, args.vring[0])
        cpu += seconds
        current = dict(zip(codes, rows[:, 0]))
        lsb = (current[1023] - current[0]) / 1023
        errors = np.array([(current[high] - current[low]) / lsb - 1 for low, high in pairs])
        if seed != 0:
            pooled.append(errors)
        index = int(np.argmax(np.abs(errors)))
        print(f"seed {seed:2d}: lsb {lsb * 1e6:.4f} uA, worst step error {errors[index]:+.3f} lsb "
              f"at {pairs[index][0]}->{pairs[index][1]}, smallest step {errors.min() + 1:.3f} lsb")
        if seed != 0 and abs(errors[index]) > abs(worst[0]):
            worst = (errors[index], seed, pairs[index])
    if pooled:
        pooled = np.concatenate(pooled)
        print(f"worst over seeds {worst[0]:+.3f} lsb (seed {worst[1]}, {worst[2][0]}->{worst[2][1]})")
        print(f"step error sigma {pooled.std():.3f} lsb, 4.5 sigma {4.5 * pooled.std():.3f} lsb, "
              f"mean {pooled.mean():+.3f} lsb over {pooled.size} steps")
    print(f"cpu {cpu:.1f} s")


def junction(nfin):
    area = nfin * 0.729e-15
    perimeter = nfin * 54e-9 + 54e-9
    return f"asej={area:.4e} adej={area:.4e} psej={perimeter:.4e} pdej={perimeter:.4e}"


def stack_lines(name, drain, gate, source, nfin, gates):
    lines = []
    node = source
    for index in range(gates):
        nxt = drain if index == gates - 1 else f"{name}_{index}"
        lines.append(f"{name}{index} {nxt} {gate} {node} vdd pmos_lvt nfin={nfin} l=20n {junction(nfin)}")
        node = nxt
    return lines


def stack(args):
    """One long device against a true series stack, alone and as a mirror."""
    netlist = open(DAC).read()
    fins = lsb_fins(netlist)
    gates = args.gates or source_devices(netlist)[0][2]
    band = args.lsb * args.diode_fins / fins
    lines = ["* stack check", f".include {os.path.join(CORNER_DIR, args.corner + '.inc')}"]
    if args.temp is not None:
        lines.append(f".temp {args.temp}")
    lines += [
        "Vdd vdd 0 {vdd}",
        f"Ndiode vbp vbp vdd vdd pmos_lvt nfin={args.diode_fins} l={gates * 20}n {junction(args.diode_fins)}",
        f"Iband vbp 0 {band:.6e}",
        f"Vlong long 0 {args.vring[0]}",
        f"Vstack stacked 0 {args.vring[0]}",
        f"Nlong long vbp vdd vdd pmos_lvt nfin={fins} l={gates * 20}n {junction(fins)}",
    ]
    lines += stack_lines("Nstack", "stacked", "vbp", "vdd", fins, gates)
    lines += stack_lines("Nsdiode", "sbp", "sbp", "vdd", args.diode_fins, gates)
    lines += [f"Isband sbp 0 {band:.6e}", f"Vmirror mirror 0 {args.vring[0]}"]
    lines += stack_lines("Nmirror", "mirror", "sbp", "vdd", fins, gates)
    result = os.path.join(args.out, f"stack_{args.corner}_{args.temp}.txt")
    # default tolerances here, the tight ones stall the stacked diode
    lines += [".control", "set numdgt=12", f"shell rm -f {result}"]
    for vring in args.vring:
        lines += [f"alter Vlong dc={vring}", f"alter Vstack dc={vring}", f"alter Vmirror dc={vring}", "op",
                  f"print i(Vlong) i(Vstack) i(Vmirror) v(vbp) v(sbp) >> {result}", "destroy all"]
    lines += [".endc", ".end"]
    cpu = run("\n".join(lines) + "\n", result[:-4] + ".sp")
    with open(result) as handle:
        values = [float(line.split("=")[1]) for line in handle if "=" in line]
    if len(values) != 5 * len(args.vring):
        raise RuntimeError(f"{result}: expected {len(args.vring)} points")
    rows = np.column_stack([args.vring, np.array(values).reshape(-1, 5)])
    for vring, long_current, stacked, mirrored, vbp, sbp in rows:
        print(f"{args.corner} {args.temp} C, vring {vring:.2f} V, vbp {vbp:.4f} V: one device {long_current * 1e6:.4f} uA, "
              f"stack of {gates} {stacked * 1e6:.4f} uA ({stacked / long_current * 100 - 100:+.1f} %), "
              f"stack mirrored from a stacked diode {mirrored * 1e6:.4f} uA ({mirrored / long_current * 100 - 100:+.1f} %)")
    print(f"cpu {cpu:.1f} s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=["nominal", "mismatch", "stack"])
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--temp", type=float, default=None, help="overrides the corner temperature")
    parser.add_argument("--lsb", type=float, default=0.6e-6, help="target LSB current in A")
    parser.add_argument("--vring", type=float, nargs="+", default=[0.30, 0.40, 0.44])
    parser.add_argument("--seeds", type=int, nargs="+", default=[0] + list(range(1, 17)))
    parser.add_argument("--points", nargs="+", default=["msb"], choices=["msb", "half", "carry"])
    parser.add_argument("--gates", type=int, default=None, help="series gates of the true stack, from the DAC by default")
    parser.add_argument("--diode-fins", type=int, default=128, help="fins of the band stand-in diode")
    parser.add_argument("--out", default=None, help="folder for decks, logs and results")
    args = parser.parse_args()
    if args.out is None:
        args.out = tempfile.mkdtemp(prefix="dac_tune_")
    os.makedirs(args.out, exist_ok=True)
    {"nominal": nominal, "mismatch": mismatch, "stack": stack}[args.test](args)


if __name__ == "__main__":
    sys.exit(main())
