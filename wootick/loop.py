"""Closed-loop bench: presets the band and code for 3.2 GHz, then runs the whole loop on transistors.

Run under signoff (command bench), which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the corner.
"""

import hashlib
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wootick import flow, logic, measure, model, tuning
from wootick.detector import detector_offset, reference_source
from wootick.ngspice import BenchError, environment, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
F_REF = 400e6
BLOCKS = ("bias", "band", "dac", "buffer", "divider", "bbpd")
T_REF = 1 / F_REF
RATIO = 8
F_TARGET = RATIO * F_REF
PHASE_START = 40e-12
WEIGHT_EXPONENT = 5
ADAPT_OFF_CYCLES = 12
KI_EXPONENT = 1
KR_EXPONENT = 6
DIVIDE_SELECT = 1
LOOP_CYCLES = 72
LOCK_WINDOW = 16
FIRST_DECISION = 3
SETTLE_STOP = 24e-9
POINT_STOP = 5e-9
PRESET_STOP = 7e-9
# 3.2 GHz lies in band 4 of the widened band table at every corner, and far below band 5's code 64
FIRST_BAND = 4
BAND_TRIES = 8
# a 2 ps ceiling reads the ring frequency within 0.1 % of a 0.25 ps run, and closer than 1 ps does
STEP = "2p"
SLEW = slice(FIRST_DECISION + 1, FIRST_DECISION + ADAPT_OFF_CYCLES)
MIN_SLEW_CYCLES = 4
PROPORTIONAL_CODES = 1 << (KR_EXPONENT + WEIGHT_EXPONENT - 8)
BAND_RATIO = 1.16

SELECTS = {6: 0, 8: 1, 10: 2}
# the switching-point run moves the reference so the loop settles between these two lsb fields
SWITCH_BELOW, SWITCH_ABOVE = 7, 8
SWITCH_SHIFT_LIMIT = 0.01


@dataclass(frozen=True)
class Mode:
    ratio: int = RATIO
    f_ref: float = F_REF

    @property
    def t_ref(self):
        return 1 / self.f_ref

    @property
    def f_target(self):
        return self.ratio * self.f_ref

    @property
    def select(self):
        return SELECTS[self.ratio]

    @property
    def first_band(self):
        """The band that the nominal 16 % grid puts the target in, counted from the band that holds 3.2 GHz."""
        guess = FIRST_BAND + round(math.log(self.ratio * F_REF / F_TARGET) / math.log(BAND_RATIO))
        return min(max(guess, 0), 7)


NOMINAL = Mode()

T_BITS = [f"t{index}" for index in range(30, -1, -1)]
L_BITS = [f"l{index}" for index in range(4, -1, -1)]
G_BITS = [f"g{index}" for index in range(7, 0, -1)]
DEBUG = {"dac": 10, "acc": 10, "wexp": 4}
CONTROLS = T_BITS + L_BITS + ["h0", "h1"] + G_BITS + ["s0", "s1", "fast", "en"]
PLL_PORTS = ([f"t{index}" for index in range(31)] + [f"l{index}" for index in range(5)] + ["h0", "h1"]
             + [f"g{index}" for index in range(1, 8)] + ["s0", "s1"])
INPUTS = ["ref", "reset", "early", "div", "half", "hold"]
OUTPUTS = CONTROLS + ["lock"] + [f"{name}{index}" for name, width in DEBUG.items() for index in range(width - 1, -1, -1)]
# the strobe has its own bench, so here its detector inputs and register straps sit low and its outputs stay digital
STROBE_INPUTS = ["late", "far", "over", "strobe_enable", "strobe_skip", *[f"strobe_code{index}" for index in range(9, -1, -1)]]
STROBE_OUTPUTS = ["r1", "r0", *[f"c{index}" for index in range(9, -1, -1)], "qlock", "strobe_state2", "strobe_state1",
                  "strobe_state0"]


def netlist_summary(path):
    text = Path(path).read_text()
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    return f"read netlist {path} (sha256 {digest}, {len(text.splitlines())} lines, cells {' '.join(cells)})", cells


def decode(band, code, select=DIVIDE_SELECT):
    """Control levels for a preset, with fast and en high for the operating point."""
    return tuning.decode(band, code, select) | {"fast": 1, "en": 1}


def preset_bits(band, code, select=DIVIDE_SELECT):
    fields = [(1, 1), (band, 3), (code, 10), (WEIGHT_EXPONENT, 4), (ADAPT_OFF_CYCLES, 8), (KI_EXPONENT, 4), (KR_EXPONENT, 4),
              (select, 2)]
    return [(value >> bit) & 1 for value, width in fields for bit in range(width - 1, -1, -1)]


def deck(env, folder, name, band, code, stop, ref_start=None, release=None, start=None, snapshot=False, mode=NOMINAL):
    """The whole loop: transistor blocks from the netlist, the logic through d_cosim, the reference through a kit buffer."""
    kit = ROOT / "build/kit/asap7sc7p5t_28_L_cdl.sp"
    library = ROOT / "build/cosim/wootick_cosim.so"
    for needed in (kit, library):
        if not needed.exists():
            raise BenchError(f"{needed} is missing; run make")
    vdd = float(env["SIGNOFF_VDD"])
    presets = preset_bits(band, code, mode.select)
    lines = [f"* wootick loop, {name}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'spice/pll.sp'}",
             f".include {kit}",
             "",
             "* supplies: each block of the ip, the reference buffer and the clock-tree root apart",
             *[f"vsupply_{block} vdd_{block} 0 {vdd}" for block in BLOCKS],
             f"vrefsupply vdd_ref 0 {vdd}",
             f"vtreesupply vdd_tree 0 {vdd}",
             f"vpinsupply vdd_pin 0 {vdd}",
             "",
             "* reference through a kit buffer",
             ]
    if ref_start is None:
        lines.append("vrefsource ref_source 0 0")
    else:
        lines.append(reference_source(vdd, ref_start, mode.f_ref))
    lines += ["xrefbuffer ref_source vdd_ref 0 ref BUFx2_ASAP7_75t_L", "",
              "* clock-tree root on the output",
              "xtree clk_out vdd_tree 0 tree_in BUFx12f_ASAP7_75t_L",
              "ctree tree_in 0 5f", "",
              "* the routed logic roots its div clock on a BUFx8, so half gets the same pin",
              "xhalfpin half vdd_pin 0 half_pin BUFx8_ASAP7_75t_L", "",
              "* the clock loop, whose buffer carries the strobe line's first cell. the strobe has its own bench",
              "xpll " + " ".join(f"vdd_{block}" for block in BLOCKS) + " 0 en fast ref early div divb half clk_out " + " ".join(PLL_PORTS)
              + " outb nline pll_loop",
              f"vlinesupply vdd_line 0 {vdd}",
              "xlineload vdd_line 0 clk_out outb line_input", ""]

    lines += ["* logic", f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
              f".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p",
              f'.model logic d_cosim simulation="{library}" delay=10p',
              ".model tie_high d_pullup", ".model tie_low d_pulldown",
              ".model gate_and d_and rise_delay=1p fall_delay=1p", ".model gate_or d_or rise_delay=1p fall_delay=1p",
              ".model gate_not d_inverter rise_delay=1p fall_delay=1p"]
    # the logic's flops reset on a falling rst_n, which a reset held low from the operating point never gives in
    # the cosim, so reset falls at 10 ps. control.enable then reads its reset value, and en is high by the time
    # the run starts, also in the runs without a reference
    held = f"0 {vdd} 5p {vdd} 10p 0"
    if release is None:
        lines.append(f"vreset reset 0 pwl({held})")
    else:
        lines.append(f"vreset reset 0 pwl({held} {release:.6e} 0 {release + 20e-12:.6e} {vdd})")
    lines.append("ainputs [ref reset early div half] [ref_d reset_d early_d div_d half_d] bridge_in")
    lines.append("ahold hold_d tie_low")
    preset_nets = []
    for index, bit in enumerate(presets):
        preset_nets.append(f"preset{index}_d")
        lines.append(f"apreset{index} preset{index}_d {'tie_high' if bit else 'tie_low'}")
    lines.append("astrobe_low strobe_low_d tie_low")
    lines.append("acosim [" + " ".join(f"{net}_d" for net in INPUTS) + " " + " ".join(preset_nets) + " "
                 + " ".join("strobe_low_d" for _ in STROBE_INPUTS) + "]")
    lines.append("+ [" + " ".join(f"{net}_d" for net in OUTPUTS + STROBE_OUTPUTS) + "] logic")
    # d_cosim gives no output at the operating point, so until 50 ps the bridges show the decoded preset with
    # the bias enabled
    lines += [f"vrun run 0 pwl(0 0 50p 0 51p {vdd})", "arun [run] [run_d] bridge_in", "arun_n run_d run_n_d gate_not"]
    for net, level in decode(band, code, mode.select).items():
        gate = f"[{net}_d run_n_d] {net}_x gate_or" if level else f"[{net}_d run_d] {net}_x gate_and"
        lines.append(f"ainit_{net} {gate}")
    held = [f"{net}_x" if net in CONTROLS else f"{net}_d" for net in OUTPUTS]
    lines.append("aoutputs [" + " ".join(held) + "]")
    lines.append("+ [" + " ".join(OUTPUTS) + "] bridge_out")
    lines.append("")

    saved = ["v(ref)", "v(div)", "v(half)", "v(clk_out)", *[f"i(vsupply_{block})" for block in BLOCKS]] + [f"v({net})" for net in OUTPUTS[len(CONTROLS):]]
    if start is not None:
        lines.append(f".include {start}")
    # dynamic nodes of the divider and detector float at the operating point without a shunt. fast is
    # high at the operating point, so the shunt's nanoampere on the filtered nbias crosses the bypass and
    # not the filter resistor, and the filter holds that voltage once the logic lowers fast at 50 ps. at ff the
    # whole loop's operating point fails from ngspice's first newton step since the bias output leg grew
    # fourfold, and converges by gmin stepping from the start, so that step is skipped
    lines += [".options rshunt=1e9 noopiter", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "save " + " ".join(saved),
              f"tran {STEP} {stop:.6e} 0 {STEP}", f"wrdata {name}.dat " + " ".join(saved), *(["wrnodev snapshot.ic"] if snapshot else []), ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, saved


def simulate(env, folder, name, band, code, stop, **options):
    path, saved = deck(env, folder, name, band, code, stop, **options)
    run_ngspice(path, folder / f"{name}.log")
    return measure.read_wrdata(folder / f"{name}.dat", saved, t_end=stop)


def clock_frequency(wave, vdd, after):
    edges = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")
    edges = edges[edges > after]
    if len(edges) < 4:
        raise BenchError(f"only {len(edges)} output edges after {after * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def start_state(folder):
    """The settled run's node voltages as .ic lines, less the nets that sources drive and the dac's own nodes.

    The dac is solved again at the new code against the held vbp, so a unit that changes state does not kick vbp."""
    driven = {*[f"vdd_{block}" for block in BLOCKS], "vdd_ref", "vdd_tree", "vdd_pin", "vdd_line", "en", "ref_source", "reset", "run", *CONTROLS, *OUTPUTS}
    kept = []
    for line in (folder / "snapshot.ic").read_text().splitlines():
        found = re.match(r"\.ic v\(([^)]+)\) = (\S+)$", line)
        if not found:
            continue
        node = found[1]
        if node in driven or node.startswith("xpll.xdac.") or node == "xpll.vring":
            continue
        kept.append(line)
    if len(kept) < 50:
        raise BenchError(f"the settled state holds only {len(kept)} nodes")
    path = folder / "start.ic"
    path.write_text("\n".join(kept) + "\n")
    return path


def settle(env, folder, band, mode=NOMINAL):
    """A long run at mid code from the operating point; gives the settled frequency and the start state."""
    vdd = float(env["SIGNOFF_VDD"])
    wave = simulate(env, folder, f"settle_b{band}", band, 512, SETTLE_STOP, snapshot=True, mode=mode)
    return clock_frequency(wave, vdd, SETTLE_STOP - 8e-9), start_state(folder)


def band_points(env, folder, band, start, mode=NOMINAL):
    vdd = float(env["SIGNOFF_VDD"])
    points = {}
    for code in (256, 768):
        wave = simulate(env, folder, f"point_b{band}_c{code}", band, code, POINT_STOP, start=start, mode=mode)
        points[code] = clock_frequency(wave, vdd, 1e-9)
    print(f"oscillator points band {band}: code 256 {points[256] / 1e9:.4f} GHz, code 768 {points[768] / 1e9:.4f} GHz")
    slope = (points[768] - points[256]) / 512
    return 256 + (mode.f_target - points[256]) / slope, slope


def choose_preset(env, folder, mode=NOMINAL):
    """Walks the bands from the mode's first band until the target lies well inside one, from two points in each band tried.

    No band step is assumed, since the measured steps differ by band and corner."""
    band = mode.first_band
    tried = {}
    for _ in range(BAND_TRIES):
        f_mid, start = settle(env, folder, band, mode)
        print(f"settled band {band} code 512: {f_mid / 1e9:.4f} GHz")
        code, slope = band_points(env, folder, band, start, mode)
        tried[band] = code
        if 64 <= code <= 960:
            return band, int(round(code)), slope, start
        step = 1 if code > 960 else -1
        if not 0 <= band + step <= 7 or band + step in tried:
            break
        band += step
    raise BenchError(f"{mode.f_target / 1e9:.2f} GHz lies inside no band tried: codes {', '.join(f'band {b} {c:.0f}' for b, c in tried.items())}")


def analyse(wave, vdd, start_edge, t_ref=T_REF):
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    ref = ref[ref >= start_edge - t_ref / 4]
    div = measure.crossings(t, wave["v(div)"], vdd / 2, "rise")
    out = measure.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    errors = np.asarray(measure.phase_errors(ref, div)) * 1e12
    counts = []
    for first, last in zip(ref[:-1], ref[1:]):
        in_cycle = div[(div >= first - t_ref / 2) & (div < last - t_ref / 2)]
        counts.append(len(in_cycle))
    return ref, div, out, errors, np.asarray(counts)


def window_counts(edges, div, first, last, t_ref=T_REF):
    """Edges in each divided period whose divided edges lie within half a reference
    period of the window's first and last reference edges, so that a divided edge a
    few ps before its reference edge still opens its period."""
    slow = div[(div >= first - t_ref / 2) & (div < last + t_ref / 2)]
    if len(slow) < 2:
        raise BenchError(f"{len(slow)} divided edges in the lock window")
    return np.asarray(measure.edge_counts(edges, slow))


def word(wave, prefix, width, at, vdd):
    value = 0
    for bit in range(width - 1, -1, -1):
        value = 2 * value + int(np.interp(at, wave["time"], wave[f"v({prefix}{bit})"]) > vdd / 2)
    return value


def _record(values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as problem:
        raise BenchError(f"phase record is not numeric: {problem}") from None
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise BenchError("a phase record must be a finite series of two values or more")
    return array


def first_crossing(errors_ps):
    """Cycle at which a phase record first reaches zero, interpolated between the two edges around it."""
    values = _record(errors_ps)
    if values[0] == 0:
        raise BenchError("the phase record starts at zero")
    beyond = np.flatnonzero(np.sign(values[0]) * values <= 0)
    if not beyond.size:
        raise BenchError(f"the phase does not reach zero in {values.size} cycles")
    index = int(beyond[0])
    return index - 1 + values[index - 1] / (values[index - 1] - values[index])


def turning_edge(codes, preset):
    """First edge at which the dac code steps back against the slew by a whole proportional step.

    The sigma-delta moves the code by one either way during the slew, so smaller steps back are passed over."""
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as problem:
        raise BenchError(f"code record is not numeric: {problem}") from None
    if codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(codes)):
        raise BenchError("a code record must be a finite series of two values or more")
    moved = np.flatnonzero(codes != preset)
    if not moved.size:
        raise BenchError(f"the code never leaves its preset {preset}")
    direction = np.sign(codes[moved[0]] - preset)
    back = np.flatnonzero(direction * np.diff(codes) <= -PROPORTIONAL_CODES)
    if not back.size:
        raise BenchError(f"the code does not turn back in {codes.size} cycles")
    return int(back[0]) + 1


def slew_cycles(turn):
    """The fixed-weight cycles whose phase still follows the slew, when the code turns back at edge turn."""
    cycles = slice(SLEW.start, min(SLEW.stop, turn + 1))
    if cycles.stop - cycles.start < MIN_SLEW_CYCLES:
        raise BenchError(f"the code turns back at edge {turn}, leaving {max(cycles.stop - cycles.start, 0)} "
                         f"slew cycles from cycle {SLEW.start}")
    return cycles


def slew_figures(errors_ps, cycles, shift=0):
    """Slope (ps a cycle) over cycles and cycle of the first zero crossing of a phase record whose first value
    belongs to reference edge shift of the transistor run, both counted in that run's edges."""
    values = _record(errors_ps)
    if not 0 <= shift <= cycles.start or values.size < cycles.stop - shift:
        raise BenchError(f"a record of {values.size} cycles from edge {shift} does not hold cycles "
                         f"{cycles.start} to {cycles.stop - 1}")
    slope = measure.slope_ps_per_cycle(values[cycles.start - shift:cycles.stop - shift])
    return slope, first_crossing(values) + shift


def step_error_pct(measured, modelled):
    """Largest difference of the model's figures from the transistors' in percent of the transistor figure."""
    measured = _record(measured)
    modelled = _record(modelled)
    if measured.size != modelled.size:
        raise BenchError(f"{measured.size} transistor figures against {modelled.size} from the model")
    if np.any(measured == 0):
        raise BenchError("a transistor figure is zero, so no relative difference can be taken")
    if np.any(np.sign(measured) != np.sign(modelled)):
        raise BenchError(f"the model gives {modelled.tolist()} against {measured.tolist()} from transistors, "
                         "of the other sign")
    return float(np.max(100 * np.abs(modelled - measured) / np.abs(measured)))


def model_params(band, code, f_free, hz_per_code, offset):
    """Edge-model parameters from the run's own oscillator points and detector offset, with every noise zero.

    The preset band is the line through the free-running frequency at the preset code with the slope of the
    points at codes 256 and 768. A slope taken between the preset code and the nearer point would rest on two
    readings a few codes apart."""
    if not (f_free > 0 and hz_per_code > 0 and 0 <= code < model.CODES):
        raise BenchError(f"no usable tuning line from {f_free:.6g} Hz at code {code}, {hz_per_code:.6g} Hz per code")
    line = f_free + hz_per_code * (np.array([0.0, model.CODES - 1]) - code)

    # the other bands are only placed 16 % apart to fill the table, since the slew never leaves the preset band
    band_hz = np.array([line * BAND_RATIO ** (other - band) for other in range(model.BANDS)])
    return model.Params(band_codes=[0, model.CODES - 1], band_hz=band_hz, detector_offset_s=offset,
                        detector_sigma_s=0.0, metastable_s=0.0, ref_jitter_s=0.0, white_fm_hz2_per_hz=0.0,
                        bias_noise=None, bias_settling_s=0.0)


def model_slew(params, band, code, start, cycles, ratio=RATIO):
    """The model loop with the logic copy preset as the transistor loop, from start (s) at the edge before the
    logic's first decision.

    The model's reference is 400 MHz, so a run whose reference is moved comes with its frequencies scaled to it."""
    regs = logic.registers(skip=1, band=band, code=code, weight=WEIGHT_EXPONENT, adapt_off=ADAPT_OFF_CYCLES,
                           ki=KI_EXPONENT, kr=KR_EXPONENT, div_sel=SELECTS[ratio])
    record = model.run(params, regs, cycles, seed=1, ratio=ratio, cold=False, start_phase_s=start, logic=logic)
    if np.any(record.band != band):
        raise BenchError(f"the model left band {band}")

    # a sign slip between the model and the bench would give a mirrored slew, so the first edge is checked
    drift = T_REF * (1 - ratio * F_REF / params.frequency_table()[band, code])
    if abs(record.error[0] - (start - drift)) > 1e-12:
        raise BenchError(f"the model starts at {record.error[0] * 1e12:.2f} ps where {start * 1e12:.2f} ps was set")
    return record


def agreement(errors, words, band, code, f_free, hz_per_code, offset, mode=NOMINAL):
    """Prints the model's slew from the transistor run's own start, tuning line and detector offset, and the
    step figure that compares them."""
    scale = F_REF / mode.f_ref
    f_free, hz_per_code = f_free * scale, hz_per_code * scale
    changed = np.flatnonzero(words["dac"] != code)
    if not changed.size or changed[0] != FIRST_DECISION:
        raise BenchError(f"the dac code first changes at reference edge {changed[0] if changed.size else 'none'}, "
                         f"not at edge {FIRST_DECISION}, where the slew cycles assume it")
    if np.any(words["wexp"][SLEW] != WEIGHT_EXPONENT):
        raise BenchError(f"the weight exponent leaves {WEIGHT_EXPONENT} during the slew cycles")
    params = model_params(band, code, f_free, hz_per_code, offset)
    model_start = errors[0] * 1e-12 - (FIRST_DECISION - 1) * T_REF * (1 - mode.ratio * F_REF / f_free)
    record = model_slew(params, band, code, model_start, len(errors) - FIRST_DECISION, mode.ratio)
    turn = min(turning_edge(words["dac"], code), turning_edge(record.code, code) + FIRST_DECISION)
    cycles = slew_cycles(turn)
    measured = slew_figures(errors, cycles)
    modelled = slew_figures(record.error * 1e12, cycles, shift=FIRST_DECISION)
    print("model run without noise (detector sigma, metastability, reference jitter, bias and ring noise all zero), "
          "so both runs are deterministic")
    print(f"model: reference at {F_REF / 1e6:.0f} MHz, band {band} through {f_free / 1e9:.5f} GHz at code {code} at {hz_per_code / 1e6:.3f} MHz per code, "
          f"detector offset {offset * 1e12:.2f} ps, first decision at reference edge {FIRST_DECISION}, "
          f"{model_start * 1e12:.2f} ps at edge {FIRST_DECISION - 1}")
    shown = slice(SLEW.start - 1, SLEW.stop)
    print(f"dac codes from edge {shown.start} to {shown.stop - 1}: transistors {' '.join(map(str, words['dac'][shown]))}; "
          f"model {' '.join(map(str, record.code[shown.start - FIRST_DECISION:shown.stop - FIRST_DECISION]))}")
    print(f"slew compared over cycles {cycles.start} to {cycles.stop - 1}, crossings counted from the first edge")
    print(f"step_slope_ps_per_cycle = {measured[0]:.4f}")
    print(f"step_slope_model_ps_per_cycle = {modelled[0]:.4f}")
    print(f"step_crossing_cycle = {measured[1]:.3f}")
    print(f"step_crossing_model_cycle = {modelled[1]:.3f}")
    print(f"step_error_pct = {step_error_pct(measured, modelled):.2f}")


def mode_ratio():
    """The divide ratio from the run's ratio parameter (signoff sim --at ratio=6); divide by 8 when unset."""
    text = os.environ.get("SIGNOFF_RATIO", "8")
    try:
        ratio = float(text)
    except ValueError:
        raise BenchError(f"ratio {text!r} is not a number") from None
    if ratio not in SELECTS:
        raise BenchError(f"ratio {text} is not one of {sorted(SELECTS)}")
    return int(ratio)


def switching_run():
    text = os.environ.get("SIGNOFF_SWITCHING", "0")
    if text not in ("0", "1", "0.0", "1.0"):
        raise BenchError(f"switching {text!r} is neither 0 nor 1")
    return float(text) == 1


def switching_point(env, folder, band, code, start, mode):
    """Moves the reference so the loop settles between lsb fields 7 and 8 of the unit nearest the preset, the
    only codes where a unit source switches, and presets the code above it."""
    vdd = float(env["SIGNOFF_VDD"])
    above = code - (code - SWITCH_ABOVE + 16) % 32 + 16
    if not 64 <= above <= 960:
        raise BenchError(f"no switching point near code {code} inside codes 64 to 960")
    points = {}
    for point in (above - 1, above):
        wave = simulate(env, folder, f"switch_c{point}", band, point, PRESET_STOP, start=start, mode=mode)
        points[point] = clock_frequency(wave, vdd, 1e-9)
    f_ref = (points[above - 1] + points[above]) / 2 / mode.ratio
    shift = f_ref / mode.f_ref - 1
    print(f"switching point: band {band} code {above - 1} {points[above - 1] / 1e9:.5f} GHz, code {above} "
          f"{points[above] / 1e9:.5f} GHz, reference moved by {100 * shift:+.3f} % to {f_ref / 1e6:.4f} MHz")
    if abs(shift) >= SWITCH_SHIFT_LIMIT:
        raise BenchError(f"the switching point needs the reference moved by {100 * shift:+.2f} %, not under 1 %")
    print(f"reference_shift_pct = {100 * shift:.4f}")
    return above, Mode(mode.ratio, f_ref)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    summary, cells = netlist_summary(env["SIGNOFF_NETLIST"])
    print(summary)
    needed = {"bias", "band", "dac", "ring", "buffer", "divider", "bbpd", "line_input"}
    if not needed <= {cell.lower() for cell in cells}:
        raise BenchError(f"the netlist lacks {sorted(needed - {cell.lower() for cell in cells})}")

    offset, ref_delay = detector_offset(env, folder)
    print(f"detector switching point: divided edge {offset * 1e12:.2f} ps after the reference at the pins; "
          f"reference source to pin {ref_delay * 1e12:.2f} ps")
    mode = Mode(ratio=mode_ratio())
    print(f"mode: divide by {mode.ratio}, target {mode.f_target / 1e9:.3f} GHz")
    band, code, hz_per_code, start = choose_preset(env, folder, mode)
    if switching_run():
        code, mode = switching_point(env, folder, band, code, start, mode)
    wave = simulate(env, folder, "preset", band, code, PRESET_STOP, start=start, mode=mode)
    f_free = clock_frequency(wave, vdd, 1e-9)
    div = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    div = div[div > 3e-9]
    if not len(div):
        raise BenchError("no divided edge after 3 ns in the preset run")
    ref_start = div[0] - offset - PHASE_START - ref_delay
    release = ref_start + mode.t_ref / 2
    stop = ref_start + (LOOP_CYCLES + 0.6) * mode.t_ref
    print(f"preset band {band} code {code}: free-running {f_free / 1e9:.5f} GHz, {hz_per_code / 1e6:.3f} MHz per code")

    wave = simulate(env, folder, "loop", band, code, stop, ref_start=ref_start, release=release, start=start, mode=mode)
    ref, div, out, errors, counts = analyse(wave, vdd, ref_start, mode.t_ref)
    errors = errors - offset * 1e12
    cycles = len(errors)
    if cycles < LOOP_CYCLES:
        raise BenchError(f"the loop run gave {cycles} reference cycles, expected {LOOP_CYCLES}")

    words = {name: np.array([word(wave, name, width, edge + 0.8 * mode.t_ref, vdd) for edge in ref[:cycles]])
             for name, width in DEBUG.items()}
    table = folder / "loop_cycles.csv"
    with open(table, "w") as handle:
        handle.write("cycle,time_ns,phase_error_ps,dac_code,acc_code,weight_exponent,divided_edges\n")
        for index, (edge, error) in enumerate(zip(ref, errors)):
            handle.write(f"{index},{edge * 1e9:.4f},{error:.3f},{words['dac'][index]},{words['acc'][index]},"
                         f"{words['wexp'][index]},{counts[index] if index < len(counts) else ''}\n")

    window = slice(cycles - LOCK_WINDOW, cycles)
    first, last = ref[window.start], ref[cycles - 1]
    in_window = (out >= first) & (out < last)
    fast_window = window_counts(out, div, first, last, mode.t_ref)
    half = measure.crossings(wave["time"], wave["v(half)"], vdd / 2, "rise")
    half_window = window_counts(half, div, first, last, mode.t_ref)
    counts_ok = len(fast_window) == LOCK_WINDOW - 1 and np.all(fast_window == mode.ratio) and np.all(counts[window.start:cycles - 1] == 1)
    verdict, worst = measure.locked(errors[window], np.full(LOCK_WINDOW, mode.ratio), mode.ratio, window=LOCK_WINDOW)
    locked = verdict and counts_ok

    slew = measure.slope_ps_per_cycle(errors[SLEW])
    spur = measure.spur_dbc(out[in_window], mode.f_ref)
    t = wave["time"]
    span = (t >= first) & (t <= last)
    duty = measure.duty_pct(t[span], wave["v(clk_out)"][span], vdd / 2)
    block_mw = {block: measure.power_mw(t, wave[f"i(vsupply_{block})"], vdd, first, last) for block in BLOCKS}
    analog_mw = sum(block_mw.values())
    try:
        digital_mw = flow.logic_power_mw(log=folder / "logic_power.log")
    except flow.FlowError as error:
        raise BenchError(f"logic power: {error}") from None
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"phase at the first edge {errors[0]:.2f} ps, worst in the last {LOCK_WINDOW} cycles {worst:.2f} ps")
    print(f"divided edges per reference cycle exact: {bool(np.all(counts[window.start:cycles - 1] == 1))}; "
          f"output edges per divided edge exact: {bool(np.all(fast_window == mode.ratio))}; "
          f"half-rate edges per divided edge exact: {bool(np.all(half_window == mode.ratio // 2))}")
    print(f"logic lock flag at the end of the run: {int(np.interp(last, wave['time'], wave['v(lock)']) > vdd / 2)}")
    print(f"supply power of the locked window {analog_mw:.3f} mW, logic power {digital_mw:.3f} mW from OpenSTA on the routed "
          f"logic with its parasitics at the typical corner, 400 MHz, early toggling on {flow.EARLY_ACTIVITY:.0%} of cycles")
    print(f"ratio = {mode.ratio}")
    print(f"reference_mhz = {mode.f_ref / 1e6:.6f}")
    settled = words["dac"][window] % 32
    print(f"lsb fields of the dac code in the last {LOCK_WINDOW} cycles: {' '.join(map(str, settled))}")
    passes = sum(1 for one, next_one in zip(settled[:-1], settled[1:]) if {one, next_one} == {SWITCH_BELOW, SWITCH_ABOVE})
    print(f"switch_passes = {passes}")
    print(f"free_running_ghz = {f_free / 1e9:.6f}")
    print(f"preset_band = {band}")
    print(f"preset_code = {code}")
    print(f"detector_offset_ps = {offset * 1e12:.3f}")
    print(f"phase_start_ps = {errors[0]:.3f}")
    print(f"worst_phase_ps = {worst:.3f}")
    print(f"slew_ps_per_cycle = {slew:.4f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    for block, power in block_mw.items():
        print(f"power_{block}_mw = {power:.4f}")
    print(f"power_logic_mw = {digital_mw:.4f}")
    print(f"power_mw = {analog_mw + digital_mw:.4f}")
    print(f"locked = {int(locked)}")

    agreement(errors, words, band, code, f_free, hz_per_code, offset, mode)

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
