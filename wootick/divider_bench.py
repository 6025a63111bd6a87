import argparse
import sys
from pathlib import Path

import numpy as np

from wootick import measure, tuning
from wootick.ngspice import BenchError, cpu_seconds, environment
from wootick.osc import read_netlist

TOP_BAND = 7
TOP_CODE = 1023
MARGIN = 1.1
# select bits (s1, s0) of each ratio
RATIOS = {6: (0, 0), 8: (0, 1), 10: (1, 0)}
HALF_RATIO = 2
# edges are counted, not timed, and 30 steps a cycle gave the same counts as 50 in two thirds of the time
STEPS_PER_CYCLE = 30
# the counter has no reset, so its first period may pass through states outside its cycle
SETTLE_PERIODS = 1
SETTLE_S = 0.5e-9
PERIODS = 6
# the detector's div and divb pins, above its 0.27 fF small-signal input at mid-swing (ff, 105 C),
# because the whole detector on both outputs doubled the cpu time of each run
DETECTOR_PIN_FF = 0.3
# every clock period at the divider's input must lie this close to the drive's, or the drive is at fault
CLOCK_TOLERANCE = 0.05


def division_errors(clock_edges, output_edges, ratio, start, stop):
    """Output periods in [start, stop] that do not hold exactly ratio clock edges, and the number counted.

    An interval with no output edge at either end of the window holds up to ratio clock edges in a
    working divider, so each further ratio of clock edges there counts as one missing period."""
    clock = np.asarray(clock_edges, dtype=float)
    output = np.asarray(output_edges, dtype=float)
    clock = clock[(clock >= start) & (clock <= stop)]
    output = output[(output >= start) & (output <= stop)]
    if clock.size < 2 * ratio + 1:
        raise measure.MeasureError(f"{clock.size} clock edges in the window, at least {2 * ratio + 1} needed")
    if output.size == 0:
        return int((clock.size - 1) // ratio), 0
    counts = np.diff(np.searchsorted(clock, output, side="left"))
    leading = np.searchsorted(clock, output[0], side="left")
    trailing = clock.size - np.searchsorted(clock, output[-1], side="left")
    missing = sum(max(0, int(gap - 1) // ratio) for gap in (leading, trailing))
    return int(np.count_nonzero(counts != ratio)) + missing, int(counts.size)


def check_clock(edges, drive_hz, start, stop, tolerance=CLOCK_TOLERANCE):
    """Mean frequency of the clock edges in [start, stop], which must all be one drive period apart."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} clock edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    periods = np.diff(edges) * drive_hz
    if np.any(np.abs(periods - 1) > tolerance):
        raise measure.MeasureError(f"clock periods from {periods.min():.3f} to {periods.max():.3f} of the drive's, "
                                   "the buffer does not follow it")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def read_division(path, vdd, ratio, drive_hz, start, stop):
    """Errors of div, divb and half against the clock, from one run's wrdata."""
    names = ["v(clk_out)", "v(div)", "v(divb)", "v(half)"]
    wave = measure.read_wrdata(path, names, t_end=stop)
    edges = {name: measure.crossings(wave["time"], wave[name], vdd / 2, "rise") for name in names}
    clock = edges["v(clk_out)"]
    reading = {"clock_hz": check_clock(clock, drive_hz, start, stop)}
    for name, divide in (("div", ratio), ("divb", ratio), ("half", HALF_RATIO)):
        reading[f"{name}_errors"], reading[f"{name}_periods"] = division_errors(
            clock, edges[f"v({name})"], divide, start, stop)
    return reading


def window(ratio, drive_hz):
    """Start and stop of the counted window of one run."""
    start = SETTLE_S + SETTLE_PERIODS * ratio / drive_hz
    return start, start + (PERIODS + 1) * ratio / drive_hz


def divider_deck(env, folder, name, ratio, drive_hz, swing_v, stop):
    vdd = float(env["SIGNOFF_VDD"])
    step = 1 / (STEPS_PER_CYCLE * drive_hz)
    select = dict(zip(("s1", "s0"), RATIOS[ratio]))
    lines = [f"* wootick divider bench, {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {tuning.KIT}", "",
             f"vsupply vdd 0 {vdd}", f"vtreesupply vdd_tree 0 {vdd}", f"vpinsupply vdd_pin 0 {vdd}"]
    for net, level in select.items():
        lines += [f"vc_{net} {net} 0 {vdd if level else 0}", f"cw_{net} {net} 0 {{wire_block_ff*1f}}"]

    # the ring's two outputs, in antiphase, swinging between ground and the ring's supply
    lines += ["", "* ring outputs",
              f"vp p 0 sin({swing_v / 2:.6f} {swing_v / 2:.6f} {drive_hz:.6e} 0 0 0)",
              f"vn n 0 sin({swing_v / 2:.6f} {swing_v / 2:.6f} {drive_hz:.6e} 0 0 180)",
              "",
              "* buffer and its loads as in the loop deck",
              "xbuffer vdd 0 p n clk_out outb buffer",
              f"vlinesupply vdd_line 0 {vdd}",
              "xlineload vdd_line 0 clk_out outb line_input",
              "cwoutb outb 0 {wire_block_ff*1f}",
              "xdivider vdd 0 clk_out s0 s1 div divb half divider",
              "xtree clk_out vdd_tree 0 tree_in BUFx12f_ASAP7_75t_L",
              "ctree tree_in 0 5f",
              "xhalfpin half vdd_pin 0 half_pin BUFx8_ASAP7_75t_L",
              f"cdetector_div div 0 {DETECTOR_PIN_FF}f", f"cdetector_divb divb 0 {DETECTOR_PIN_FF}f",
              "cwclk_out clk_out 0 {wire_block_ff*1f}", "cwdiv div 0 {wire_block_ff*1f}",
              "cwdivb divb 0 {wire_block_ff*1f}", "cwhalf half 0 {wire_block_ff*1f}",
              "",
              # dynamic nodes of the divider float at the operating point without a shunt
              ".options rshunt=1e9 klu",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "save v(clk_out) v(div) v(divb) v(half)",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              f"wrdata {name}.dat v(clk_out) v(div) v(divb) v(half)",
              ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    argparse.ArgumentParser(prog="wootick.divider_bench").parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    env = environment(("SIGNOFF_TEMP",))
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    read_netlist(env["SIGNOFF_NETLIST"])
    print(f"corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C")

    # oscillator point
    top = tuning.oscillator_point(env, folder, f"top_b{TOP_BAND}_c{TOP_CODE}", TOP_BAND, TOP_CODE)
    drive_hz = MARGIN * top["freq_hz"]
    print(f"band {TOP_BAND} code {TOP_CODE}: {top['freq_hz'] / 1e9:.4f} GHz, vring {top['vring_v']:.4f} V")

    # divider runs
    errors = 0
    for ratio in RATIOS:
        name = f"divider_r{ratio}"
        start, stop = window(ratio, drive_hz)
        path = divider_deck(env, folder, name, ratio, drive_hz, top["vring_v"], stop)
        tuning.run_ngspice(path, folder / f"{name}.log")
        reading = read_division(folder / f"{name}.dat", vdd, ratio, drive_hz, start, stop)
        print(f"ratio {ratio}: clock {reading['clock_hz'] / 1e9:.4f} GHz, "
              + ", ".join(f"{net} {reading[f'{net}_errors']} wrong of {reading[f'{net}_periods']} periods"
                          for net in ("div", "divb", "half")))
        errors += reading["div_errors"] + reading["divb_errors"] + reading["half_errors"]

    # rows
    print(f"divider_f_top_ghz = {top['freq_hz'] / 1e9:.4f}")
    print(f"divider_drive_ghz = {drive_hz / 1e9:.4f}")
    print(f"divider_errors = {errors}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tuning.TuningError, measure.MeasureError, OSError) as problem:
        print(f"divider bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
