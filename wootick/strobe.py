"""Strobe bench: the quadrature line on transistors around the strobe logic in d_cosim, and the strobe model."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from wootick import flow, measure, mismatch, strobe_model, tuning
from wootick.ngspice import BenchError, cpu_seconds, environment, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = ROOT / "build/kit/asap7sc7p5t_28_L_cdl.sp"
LIBRARY = ROOT / "build/cosim_strobe/wootick_strobe_cosim.so"
CELLS = {"bias", "buffer", "divider", "line_dac", "delay_line", "line_detector"}
F_REF = 400e6
T_REF = 1 / F_REF
RATIOS = (6, 8, 10)
SELECTS = {6: (0, 0), 8: (0, 1), 10: (1, 0)}
NOMINAL_RATIO = 8
SEEDS = range(1, 17)
# the ring's swing at its operating points lies between 0.33 and 0.45 V over bands and corners
SWING_V = 0.40
FINE = [f"c{index}" for index in range(10)]
RANGE = ["r0", "r1"]
TAPS = [f"tap{index}{side}" for index in range(5) for side in ("", "b")]
SUPPLIES = ("bias", "buffer", "divider", "tree", "pin", "ref", "line_dac", "line", "detector")
STROBE_SUPPLIES = ("line_dac", "line", "detector")

# table runs hold each code long enough for vline to settle and the line to pass five edges
TABLE_CODES = (1023, 768, 512, 256, 0)
TABLE_SETTLE_S = 0.7e-9
TABLE_PERIODS = 5
# the longest line, at code 0, is under 1.5 periods, so a tap 0 edge this early in a hold reaches tap 4 in it
LONGEST_PERIODS = 1.5
# a 6.9 ps ceiling lost the time step in the whole strobe at 2.4 GHz, 4 ps did not
STEP_S = 4e-12
EDGE_S = 20e-12
# the detector's tap pins, as its input stage loads them
DETECTOR_PIN_FF = 0.5

# closed-loop runs, limited by reference cycles
RESET_RELEASE_S = 1.0e-9
NEAR_CYCLES = 16
LOCKED_CYCLES = 4
# codes of the measured cycles within this spread, about 1.1 deg of tap 1 at the line's steepest code
SETTLED_CODES = 16
AGREEMENT_PCT = 20


class StrobeError(Exception):
    pass


# measurement

def rising(wave, name, vdd):
    return measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, "rise")


def falling(wave, name, vdd):
    return measure.crossings(wave["time"], wave[f"v({name})"], vdd / 2, "fall")


def following(edges, after):
    """For each time in after, the first edge at or later than it (nan where there is none)."""
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, after, side="left")
    found = np.full(len(after), np.nan)
    inside = index < edges.size
    found[inside] = edges[index[inside]]
    return found


def line_delays(tap_edges, start, stop):
    """Delays of cells 1 to 4 for each rising edge of tap 0 in [start, stop], edge by edge down the line.

    Each cell delays by less than half a period at every code, so the next tap's first rising edge after
    its input's edge is the same edge passed on."""
    first = np.asarray(tap_edges[0], dtype=float)
    first = first[(first >= start) & (first <= stop)]
    if first.size < 2:
        raise StrobeError(f"{first.size} rising edges of tap 0 between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    cells = []
    edge = first
    for tap in range(1, 5):
        later = following(tap_edges[tap], edge)
        cells.append(later - edge)
        edge = later
    cells = np.asarray(cells)
    keep = np.all(np.isfinite(cells), axis=0)
    if keep.sum() < 2:
        raise StrobeError("tap 4 passes fewer than two of tap 0's edges in the window")
    return first[keep], cells[:, keep]


def quadrature(i_edges, q_edges, period, start, stop):
    """Phase of each clk_q edge after the clk_i edge before it, degrees, for clk_i edges in [start, stop]."""
    i_edges = np.asarray(i_edges, dtype=float)
    i_edges = i_edges[(i_edges >= start) & (i_edges <= stop)]
    q_after = following(q_edges, i_edges)
    keep = np.isfinite(q_after)
    if keep.sum() < 2:
        raise StrobeError(f"{keep.sum()} clk_q edges follow clk_i's in the window")
    return 360.0 * (q_after[keep] - i_edges[keep]) / period


def duty_window(wave, name, vdd, start, stop):
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    return measure.duty_pct(time[inside], wave[f"v({name})"][inside], vdd / 2)


def code_at(wave, bits, at, vdd):
    value = 0
    for name in reversed(bits):
        value = 2 * value + int(np.interp(at, wave["time"], wave[f"v({name})"]) > vdd / 2)
    return value


def cycle_record(wave, vdd):
    """Per reference cycle: code, qlock, state and decision count read mid-cycle, where the outputs set on
    the cycle's rising edge are steady."""
    edges = rising(wave, "ref", vdd)
    middles = edges[:-1] + T_REF / 2
    record = {"edge": edges[:-1],
              "code": np.array([code_at(wave, FINE, at, vdd) for at in middles]),
              "qlock": np.array([np.interp(at, wave["time"], wave["v(qlock)"]) > vdd / 2 for at in middles]),
              "state": np.array([code_at(wave, STATE_BITS, at, vdd) for at in middles]),
              "decisions": np.array([code_at(wave, DECISION_BITS, at, vdd) for at in middles])}
    return record


def qlock_cycle(record):
    """Index of the first cycle that shows qlock, and the logic's decision count there, or None."""
    if not np.any(record["state"] >= COARSE):
        raise StrobeError("the strobe never leaves its wait state")
    locked = np.flatnonzero(record["qlock"])
    if locked.size == 0:
        return None, None
    return int(locked[0]), int(record["decisions"][locked[0]])


# decks

def header(env, name, netlist):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* wootick strobe bench, {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {netlist}",
             f".include {KIT}", "",
             "* supplies: the line's blocks apart, so that the strobe's power can be read",
             *[f"vsupply_{block} vdd_{block} 0 {vdd}" for block in SUPPLIES],
             f"ven en 0 {vdd}", "vfast fast 0 0", ""]
    return lines


def drive(ratio, vdd):
    """The ring's antiphase outputs at the mode's frequency, and the buffer with its loads from the loop deck."""
    f_out = ratio * F_REF
    select = dict(zip(("s1", "s0"), SELECTS[ratio]))
    return ["* ring outputs",
            f"vp p 0 sin({SWING_V / 2:.6f} {SWING_V / 2:.6f} {f_out:.6e} 0 0 0)",
            f"vn n 0 sin({SWING_V / 2:.6f} {SWING_V / 2:.6f} {f_out:.6e} 0 0 180)",
            *[f"vc_{net} {net} 0 {vdd if level else 0}" for net, level in select.items()],
            "",
            "* bias, buffer and divider with the loop deck's loads",
            "xbias vdd_bias 0 en fast nbias nline bias",
            "xbuffer vdd_buffer 0 p n clk_out outb buffer",
            "xdivider vdd_divider 0 clk_out s0 s1 div divb half divider",
            "xtree clk_out vdd_tree 0 tree_in BUFx12f_ASAP7_75t_L", "ctree tree_in 0 5f",
            "xhalfpin half vdd_pin 0 half_pin BUFx8_ASAP7_75t_L",
            "cdetector_div div 0 0.3f", "cdetector_divb divb 0 0.3f",
            *[f"cw{net} {net} 0 {{wire_block_ff*1f}}" for net in ("nbias", "clk_out", "outb", "div", "divb", "half")],
            ""]


ROOTS = ["* clk_i and clk_q into identical clock-tree roots, as clk_out's",
         "xrooti clk_i vdd_tree 0 clk_i_root BUFx12f_ASAP7_75t_L", "crooti clk_i_root 0 5f",
         "xrootq clk_q vdd_tree 0 clk_q_root BUFx12f_ASAP7_75t_L", "crootq clk_q_root 0 5f",
         "cwclk_i clk_i 0 {wire_block_ff*1f}", "cwclk_q clk_q 0 {wire_block_ff*1f}", ""]


def strobe_blocks():
    return ["* strobe as pll.sp wires it",
            "xline_dac vdd_line_dac 0 nline r0 r1 " + " ".join(FINE) + " vline line_dac",
            "xline vdd_line 0 vline clk_out outb clk_i clk_q " + " ".join(TAPS) + " delay_line",
            *ROOTS,
            "xdetector vdd_detector 0 ref div " + " ".join(TAPS) + " late far over line_detector",
            *[f"cw{net} {net} 0 {{wire_block_ff*1f}}" for net in ("nline", "vline", *TAPS, *RANGE, *FINE,
                                                               "late", "far", "over")],
            ""]


def control_sources(codes, ratio, vdd, hold, edge=20e-12):
    """Range bits of the mode and the fine code stepped through codes, each held for hold seconds."""
    lines = ["* range and stepped fine code"]
    for net, level in zip(RANGE, reversed(SELECTS[ratio])):
        lines.append(f"vc_{net} {net} 0 {vdd if level else 0}")
    for bit, net in enumerate(FINE):
        points = []
        for index, code in enumerate(codes):
            level = vdd if (code >> bit) & 1 else 0
            at = index * hold
            points += [f"{at + (edge if index else 0):.6e} {level}", f"{(index + 1) * hold:.6e} {level}"]
        lines.append(f"vc_{net} {net} 0 pwl({' '.join(points)})")
    return lines + [""]


def table_hold(ratio):
    return TABLE_SETTLE_S + TABLE_PERIODS / (ratio * F_REF)


def table_deck(env, folder, ratio, netlist):
    """The bias, line dac and line with the fine code stepped through the table's codes, from ideal edges.

    The buffer's edges reach the line through cell 0, which conditions them, and the tap buffers keep the
    detector's pins off the cells, so ideal edges and the pins' capacitance give the closed loop's delays at a
    fraction of its cost."""
    vdd = float(env["SIGNOFF_VDD"])
    name = f"table_r{ratio}"
    period = 1 / (ratio * F_REF)
    hold = table_hold(ratio)
    stop = len(TABLE_CODES) * hold
    saved = ["v(tap0)", "v(tap1)", "v(tap2)", "v(tap3)", "v(tap4)", "v(vline)"]
    lines = header(env, name, netlist)
    lines += ["* ideal antiphase edges at the mode's frequency",
              f"vp clk_out 0 pulse(0 {vdd} {period / 2:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {period / 2 - EDGE_S:.6e} {period:.6e})",
              f"vn outb 0 pulse({vdd} 0 {period / 2:.6e} {EDGE_S:.3e} {EDGE_S:.3e} {period / 2 - EDGE_S:.6e} {period:.6e})",
              "xbias vdd_bias 0 en fast nbias nline bias",
              "xline_dac vdd_line_dac 0 nline r0 r1 " + " ".join(FINE) + " vline line_dac",
              "xline vdd_line 0 vline clk_out outb clk_i clk_q " + " ".join(TAPS) + " delay_line",
              *ROOTS,
              *[f"cpin_{net} {net} 0 {DETECTOR_PIN_FF}f" for net in TAPS],
              *[f"cw{net} {net} 0 {{wire_block_ff*1f}}" for net in ("nbias", "nline", "vline", *TAPS)], ""]
    lines += control_sources(TABLE_CODES, ratio, vdd, hold)
    lines += [".options rshunt=1e9 klu", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "save " + " ".join(saved), f"tran {STEP_S:.1e} {stop:.6e} 0 {STEP_S:.1e}",
              f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, saved, stop


def read_table(wave, vdd, ratio):
    """Line delay, tap 1's share and tap 0's duty at each held code."""
    edges = [rising(wave, f"tap{tap}", vdd) for tap in range(5)]
    hold = table_hold(ratio)
    period = 1 / (ratio * F_REF)
    rows = []
    for index, code in enumerate(TABLE_CODES):
        start = index * hold + TABLE_SETTLE_S
        stop = (index + 1) * hold
        _, cells = line_delays(edges, start, stop - LONGEST_PERIODS * period)
        delay = float(np.mean(cells.sum(axis=0)))
        rows.append({"range": ratio, "code": code, "delay_s": delay,
                     "tap1_share": float(np.mean(cells[0] / cells.sum(axis=0))),
                     "duty": duty_window(wave, "tap0", vdd, start, stop) / 100})
    return rows


# logic through d_cosim

# the strobe cosim's vectors, most significant pin first
CONSTANTS = ["lock", "hold", "restart", "enable", "skip", "sel1", "sel0", *[f"preset{index}" for index in range(9, -1, -1)]]
DECISION_BITS = [f"decision{index}" for index in range(12)]
STATE_BITS = ["state0", "state1", "state2"]
LOGIC_OUTPUTS = ["r1", "r0", *[f"c{index}" for index in range(9, -1, -1)], "qlock", "state2", "state1", "state0",
                 *reversed(DECISION_BITS)]
OFF, WAIT, COARSE, NEAR, TRACK, HOLD, RESUME = range(7)


def constant_levels(ratio, skip, preset):
    """The pll's lock flag high, no hold or restart, the strobe enabled, the mode's select and the preset."""
    sel1, sel0 = SELECTS[ratio]
    levels = {"lock": 1, "hold": 0, "restart": 0, "enable": 1, "skip": skip, "sel1": sel1, "sel0": sel0}
    levels.update({f"preset{index}": (preset >> index) & 1 for index in range(10)})
    return [levels[name] for name in CONSTANTS]


def cosim_lines(vdd, ratio, skip, preset, release):
    lines = ["* strobe logic",
             f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
             f".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p",
             f'.model strobe d_cosim simulation="{LIBRARY}" delay=10p',
             ".model tie_high d_pullup", ".model tie_low d_pulldown",
             # the flops reset on a falling rst_n, which a reset held low from the operating point never gives
             f"vreset reset 0 pwl(0 {vdd} 5p {vdd} 10p 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd})",
             "ainputs [ref reset late far over] [ref_d reset_d late_d far_d over_d] bridge_in",
             "athigh high_d tie_high", "atlow low_d tie_low"]
    constants = ["high_d" if level else "low_d" for level in constant_levels(ratio, skip, preset)]
    lines.append("acosim [ref_d reset_d late_d far_d over_d " + " ".join(constants) + "]")
    lines.append("+ [" + " ".join(f"{net}_d" for net in LOGIC_OUTPUTS) + "] strobe")
    lines.append("aoutputs [" + " ".join(f"{net}_d" for net in LOGIC_OUTPUTS) + "]")
    lines.append("+ [" + " ".join(LOGIC_OUTPUTS) + "] bridge_out")
    return lines + [""]


# the buffer's later stages at the rails one way, then the other where the first finds no operating point
KICKS = (".ic v(xbuffer.x2)={vdd} v(xbuffer.y2)=0 v(xbuffer.x3)=0 v(xbuffer.y3)={vdd}",
         ".ic v(xbuffer.x2)=0 v(xbuffer.y2)={vdd} v(xbuffer.x3)={vdd} v(xbuffer.y3)=0")


def loop_deck(env, folder, name, ratio, netlist, cycles, skip=0, preset=1023, kick=KICKS[0]):
    """The buffer from antiphase sines, the divider, line dac, line and detector, and the strobe logic."""
    vdd = float(env["SIGNOFF_VDD"])
    if not LIBRARY.exists():
        raise BenchError(f"{LIBRARY} is missing; run make cosim")
    stop = RESET_RELEASE_S + cycles * T_REF
    saved = ["v(ref)", "v(div)", "v(tap0)", "v(tap1)", "v(tap2)", "v(tap3)", "v(tap4)", "v(clk_i)", "v(clk_q)",
             "v(qlock)", *[f"v({bit})" for bit in FINE + RANGE + STATE_BITS + DECISION_BITS],
             *[f"i(vsupply_{block})" for block in STROBE_SUPPLIES]]
    lines = header(env, name, netlist) + drive(ratio, vdd) + strobe_blocks()
    lines += ["* reference from the divided clock through a kit buffer, so it is synchronous as in lock",
              "xrefbuffer div vdd_ref 0 ref BUFx2_ASAP7_75t_L", ""]
    lines += cosim_lines(vdd, ratio, skip, preset, RESET_RELEASE_S)
    # the buffer's self-biased input stage sits at its trip point at the operating point, and the line's
    # drivers then find no operating point, so the buffer's later stages start at the rails as in the tuning decks
    lines += [kick.format(vdd=vdd),
              ".options rshunt=1e9 klu", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "save " + " ".join(saved), f"tran {STEP_S:.1e} {stop:.6e} 0 {STEP_S:.1e}",
              f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, saved, stop


def run(path, folder, saved, stop):
    run_ngspice(path, Path(folder) / f"{path.stem}.log")
    return measure.read_wrdata(Path(folder) / f"{path.stem}.dat", saved, t_end=stop)


def locked_window(record, first, cycles):
    """Start and end of the cycles [first, first + cycles) of a record."""
    edges = record["edge"]
    if first + cycles >= edges.size:
        raise StrobeError(f"the run ends {edges.size - first} cycles after its lock, {cycles + 1} needed")
    return edges[first], edges[first + cycles]


def lock_figures(wave, vdd, period, start, stop):
    """Quadrature of rising and falling edges, duty cycles and the line's delay over a window."""
    figures = {"rise_deg": quadrature(rising(wave, "clk_i", vdd), rising(wave, "clk_q", vdd), period, start, stop),
               "fall_deg": quadrature(falling(wave, "clk_i", vdd), falling(wave, "clk_q", vdd), period, start, stop),
               "duty_i_pct": duty_window(wave, "clk_i", vdd, start, stop),
               "duty_q_pct": duty_window(wave, "clk_q", vdd, start, stop)}
    _, cells = line_delays([rising(wave, f"tap{tap}", vdd) for tap in range(5)], start, stop)
    figures["delay_s"] = float(np.mean(cells.sum(axis=0)))
    return figures


def settled(record, first, cycles, spread=SETTLED_CODES):
    codes = record["code"][first:first + cycles]
    return bool(codes.size and codes.max() - codes.min() <= spread)


def model_tables(rows):
    tables = {}
    for ratio in RATIOS:
        entries = sorted((row for row in rows if row["range"] == ratio), key=lambda row: row["code"])
        tables[strobe_model.RANGE_OF_RATIO[ratio]] = strobe_model.LineTable(
            strobe_model.RANGE_OF_RATIO[ratio], [row["code"] for row in entries], [row["delay_s"] for row in entries],
            [row["tap1_share"] for row in entries], [row["duty"] for row in entries])
    return tables


def search(env, folder, ratio, netlist, cycles, name, skip=0, preset=1023):
    vdd = float(env["SIGNOFF_VDD"])
    for kick in KICKS:
        path, saved, stop = loop_deck(env, folder, name, ratio, netlist, cycles, skip, preset, kick)
        try:
            wave = run(path, folder, saved, stop)
        except BenchError as problem:
            if "operating point" not in Path(folder, f"{name}.log").read_text() or kick == KICKS[-1]:
                raise
            print(f"{name}: no operating point with the first start of the buffer ({problem}), trying the other")
            continue
        return wave, cycle_record(wave, vdd)


def print_lock(label, figures):
    print(f"{label}: rising {np.mean(figures['rise_deg']):.3f} deg ({np.min(figures['rise_deg']):.3f} to "
          f"{np.max(figures['rise_deg']):.3f}), falling {np.mean(figures['fall_deg']):.3f} deg, duty clk_i "
          f"{figures['duty_i_pct']:.3f} %, clk_q {figures['duty_q_pct']:.3f} %, line {figures['delay_s'] * 1e12:.3f} ps")


def rows_of(figures):
    print(f"quadrature_rise_deg = {np.mean(figures['rise_deg']):.4f}")
    print(f"quadrature_fall_deg = {np.mean(figures['fall_deg']):.4f}")
    print(f"duty_pct = {figures['duty_i_pct']:.4f}")
    print(f"duty_pct = {figures['duty_q_pct']:.4f}")


def main():
    parser = argparse.ArgumentParser(prog="wootick.strobe")
    # a seed's near-lock run costs as much as the nominal's, so the bench's own budget holds none of them
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds run near lock, from seed 1")
    arguments = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)
    env = environment(("SIGNOFF_TEMP",))
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    netlist = env["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    cells = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if not CELLS <= cells:
        raise BenchError(f"the netlist lacks {', '.join(sorted(CELLS - cells))}")
    print(f"corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C, schematic")

    # delay against code
    rows = []
    for ratio in RATIOS:
        path, saved, stop = table_deck(env, folder, ratio, netlist)
        found = read_table(run(path, folder, saved, stop), vdd, ratio)
        period = 1 / (ratio * F_REF)
        print(f"table at {ratio * F_REF / 1e9:.1f} GHz: " + ", ".join(
            f"code {row['code']} {row['delay_s'] / period:.4f} T" for row in found))
        rows += found
    tables = model_tables(rows)
    strobe_model.write_table(folder / "line_table.csv", tables)
    for ratio in RATIOS:
        table = tables[strobe_model.RANGE_OF_RATIO[ratio]]
        period = table.period_s
        print(f"min_delay_periods = {table.delays[1023] / period:.4f}")
        print(f"max_delay_periods = {table.delays[0] / period:.4f}")

    # the nominal started near lock at each frequency, at the code where the table's line is one period
    nominal = {}
    for ratio in RATIOS:
        table = tables[strobe_model.RANGE_OF_RATIO[ratio]]
        period = table.period_s
        preset = int(np.argmin(np.abs(table.delays - period)))
        wave, record = search(env, folder, ratio, netlist, NEAR_CYCLES, f"near_r{ratio}", skip=1, preset=preset)
        first = record["edge"].size - LOCKED_CYCLES - 1
        if not settled(record, first, LOCKED_CYCLES):
            raise StrobeError(f"the line at {ratio * F_REF / 1e9:.1f} GHz has not settled from code {preset}: codes "
                              f"{record['code'].tolist()}")
        start, stop = locked_window(record, first, LOCKED_CYCLES)
        figures = lock_figures(wave, vdd, period, start, stop)
        figures["code"] = int(np.median(record["code"][first:]))
        figures["offset_s"] = figures["delay_s"] - period
        nominal[ratio] = figures
        print_lock(f"near lock at {ratio * F_REF / 1e9:.1f} GHz from code {preset}, codes "
                   f"{' '.join(map(str, record['code'][first:]))}, detector offset {figures['offset_s'] * 1e12:.3f} ps",
                   figures)
        rows_of(figures)
        if ratio == NOMINAL_RATIO:
            power = sum(measure.power_mw(wave["time"], wave[f"i(vsupply_{block})"], vdd, start, stop)
                        for block in STROBE_SUPPLIES)
            print(f"analog strobe power {power:.4f} mW over the last {LOCKED_CYCLES} cycles at "
                  f"{ratio * F_REF / 1e9:.1f} GHz")
            nominal["power_mw"] = power

    # the model on the table and the measured offset
    for ratio in RATIOS:
        table = tables[strobe_model.RANGE_OF_RATIO[ratio]]
        # the model adds its offset to the line at each decision, so a line that locks long takes it negative
        model = strobe_model.figures(strobe_model.lock_run(table, offset_s=-nominal[ratio]["offset_s"], decisions=200))
        print(f"model at {ratio * F_REF / 1e9:.1f} GHz: qlock after {model['qlock_decisions']} decisions, "
              f"{model['periods']:.4f} periods, dither {model['dither_pp_deg']:.3f} deg peak to peak")
        print(f"lock_decisions = {model['qlock_decisions'] if model['qlock_decisions'] is not None else 999}")

    logic = flow.strobe_power_mw(log=folder / "strobe_power.log")
    print(f"strobe logic {logic:.4f} mW from OpenSTA on the routed logic (its flops and their input cones)")
    print(f"power_mw = {nominal['power_mw'] + logic:.4f}")

    # mismatch seeds started near lock
    for ratio in RATIOS:
        period = 1 / (ratio * F_REF)
        for seed in list(SEEDS)[:arguments.seeds]:
            copied = folder / f"own_copies_{seed}.sp"
            mismatch.own_copies(netlist, ["line_dac", "delay_line", "line_detector"], copied)
            seeded = folder / f"seed_{seed}.sp"
            mismatch.seeded_netlist(copied, seed, seeded)
            wave, record = search(env, folder, ratio, seeded, NEAR_CYCLES, f"seed{seed}_r{ratio}", skip=1,
                                  preset=nominal[ratio]["code"])
            first = record["edge"].size - LOCKED_CYCLES - 1
            if not settled(record, first, LOCKED_CYCLES):
                raise StrobeError(f"seed {seed} at {ratio * F_REF / 1e9:.1f} GHz has not settled: codes "
                                  f"{record['code'][first:].tolist()}")
            start, stop = locked_window(record, first, LOCKED_CYCLES)
            figures = lock_figures(wave, vdd, period, start, stop)
            print_lock(f"seed {seed} at {ratio * F_REF / 1e9:.1f} GHz, code {int(np.median(record['code'][first:]))}",
                       figures)
            rows_of(figures)

    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, StrobeError, strobe_model.StrobeModelError, measure.MeasureError, mismatch.MismatchError,
            tuning.TuningError, flow.FlowError, OSError) as problem:
        print(f"strobe bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
