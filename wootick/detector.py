import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wootick import measure
from wootick.ngspice import BenchError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = ROOT / "build/kit/asap7sc7p5t_28_L_cdl.sp"
F_REF = 400e6
T_REF = 1 / F_REF
STEP = "2p"
START = 1e-9
# the odd 0.37 ps keeps the two sources' breakpoints apart, which ngspice cannot step between
BREAK = 0.37e-12

OFFSET_STEPS = 9
WINDOW_SPAN = 0.6e-12
WINDOW_STEPS = 9
VALID = 0.2
NOISE_BAND = (1e6, 1e13)
SWEEP_POINTS = 1000
SWEEP_LEVELS = 2

LATCH = ["v(xbbpd.clk)", "v(xbbpd.out_div)", "v(xbbpd.out_divb)", "v(xbbpd.hold)"]
GATES = ["v(xbbpd.div_gate)", "v(xbbpd.divb_gate)"]
BUFFER = "onoise_n.xbbpd.ndata_"


@dataclass
class Window:
    seconds: float
    upper_bound: bool
    resolution: float
    tau: float
    available: float
    extrapolated_log10: float


@dataclass
class Noise:
    sigma: float
    input_rms: float
    output_rms: float
    gain: float
    slope: float
    noise_bandwidth: float
    clock_level: float
    common_mode: float
    gate_level: float
    latch_sigma: float
    buffer_sigma: float


def reference_source(vdd, rising, frequency=F_REF):
    """A sine through the kit buffer, rising through vdd/2 at the given time and every period from it.

    A sine has no breakpoints, which a pulse's edges gave ngspice to trip on (timestep too small)."""
    phase = -360 * ((rising * frequency) % 1)
    return f"vrefsource ref_source 0 sin({vdd / 2} {vdd / 2} {frequency:.6e} 0 0 {phase:.6f})"


def _kit():
    if not KIT.exists():
        raise BenchError(f"{KIT} is missing; run make")
    return KIT


def _point_deck(env, folder, name, delay, stop, saved):
    vdd = float(env["SIGNOFF_VDD"])
    high = T_REF / 2 - 20e-12
    edge = START + delay + BREAK
    lines = [f"* detector point, {name}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {_kit()}", f"vsupply vdd 0 {vdd}",
             reference_source(vdd, START),
             "xrefbuffer ref_source vdd 0 ref BUFx2_ASAP7_75t_L",
             f"vdivsource div_source 0 pulse({vdd} 0 {edge:.7e} 20p 20p {high:.6e} {T_REF:.6e})",
             # divb gets its own source so that both cross together, as the divider's outputs do within 2 ps
             f"vdivbsource divb_source 0 pulse(0 {vdd} {edge:.7e} 20p 20p {high:.6e} {T_REF:.6e})",
             "xdivdrive div_source vdd 0 div INVx2_ASAP7_75t_L", "xdivbdrive divb_source vdd 0 divb INVx2_ASAP7_75t_L",
             "xbbpd vdd 0 ref div divb early bbpd",
             "cwref ref 0 {wire_block_ff*1f}", "cwdiv div 0 {wire_block_ff*1f}", "cwdivb divb 0 {wire_block_ff*1f}",
             "cwearly early 0 {wire_block_ff*1f+2f}",
             ".options rshunt=1e12", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=15", f"tran {STEP} {stop:.6e} 0 {STEP}", f"wrdata {name}.dat {' '.join(saved)}", ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def _point_run(env, folder, name, delay, stop, saved):
    path = _point_deck(env, folder, name, delay, stop, saved)
    run_ngspice(path, Path(folder) / f"{name}.log")
    try:
        return measure.read_wrdata(Path(folder) / f"{name}.dat", saved, t_end=stop)
    except measure.MeasureError as failure:
        raise BenchError(f"detector point {name}: {failure}") from None


def detector_point(env, folder, name, delay):
    """Whether the detector calls the divided edge early when it trails the reference by delay, at the pins."""
    vdd = float(env["SIGNOFF_VDD"])
    stop = START + 2.9 * T_REF
    wave = _point_run(env, folder, name, delay, stop, ["v(ref)", "v(div)", "v(early)"])
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(div)"], vdd / 2, "rise")
    if len(ref) < 3 or len(div) < 2:
        raise BenchError(f"detector point {name} gave {len(ref)} reference and {len(div)} divided edges")
    lag = div[1] - ref[1]
    delay = ref[1] - (START + T_REF)
    early = np.interp(ref[2] - 0.2e-9, t, wave["v(early)"])
    if vdd * 0.2 < early < vdd * 0.8:
        raise BenchError(f"detector point {name}: early at {early:.3f} V is not a logic level")
    return lag, early > vdd / 2, delay


def detector_offset(env, folder, steps=OFFSET_STEPS):
    """The lag of the divided edge at which the detector's decision changes, by bisection at the pins.

    Also gives the delay from the reference source to the detector's pin, which aims the loop's start phase."""
    low, high = -40e-12, 80e-12
    lag_low, early_low, delay = detector_point(env, folder, "detector_low", low)
    lag_high, early_high, _ = detector_point(env, folder, "detector_high", high)
    if not early_low or early_high:
        raise BenchError(f"detector does not change its decision between lags {lag_low * 1e12:.1f} and {lag_high * 1e12:.1f} ps")
    for step in range(steps):
        middle = (low + high) / 2
        lag, early, _ = detector_point(env, folder, f"detector_{step}", middle)
        if early:
            low, lag_low = middle, lag
        else:
            high, lag_high = middle, lag
    return (lag_low + lag_high) / 2, delay


def offset(env, folder):
    """Switching point (divided edge after reference at the pins, s) and the reference source-to-pin delay (s)."""
    lag, delay = detector_offset(env, folder)
    return float(lag), float(delay)


# readers

def read_table(path, names, scale=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first column must be the named scale, strictly increasing. An operating point has a single row and
    no scale of its own, so it is read with scale None. Every value must be a finite number."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as failure:
        raise BenchError(f"cannot read {path}: {failure}") from None
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data rows")
    header = [field.lower() for field in lines[0]]
    if scale is None and len(lines) != 2:
        raise BenchError(f"{path} holds {len(lines) - 1} rows, not one operating point")
    if scale is not None and header[0] != scale.lower():
        raise BenchError(f"{path} does not start with a {scale} column")
    columns = []
    for name in names:
        if name.lower() not in header:
            raise BenchError(f"{path} has no vector {name}")
        columns.append(header.index(name.lower()))
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a non-number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path} {scale} is not strictly increasing")
    result = {} if scale is None else {scale: data[:, 0]}
    for name, column in zip(names, columns):
        result[name] = data[:, column]
    return result


def logic_level(value, vdd):
    """1 or 0 for a level within 20 % of a rail, None between."""
    if not math.isfinite(value):
        raise BenchError(f"level {value} is not finite")
    if value >= (1 - VALID) * vdd:
        return 1
    if value <= VALID * vdd:
        return 0
    return None


def level_crossing(x, y, level):
    """The x at which a monotonic sweep y(x) passes level, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.size != y.size or not np.all(np.isfinite(y)):
        raise BenchError("sweep is too short, uneven or not finite")
    above = y >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise BenchError(f"sweep passes {level:.6g} {changes.size} times, not once")
    index = changes[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return float(x[index] + fraction * (x[index + 1] - x[index])), index


def slope_at_crossing(t, v, level, near):
    """Time and slope (per second) of the crossing of level nearest to near, from the two samples about it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.concatenate((measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall")))
    if times.size == 0:
        raise BenchError(f"signal never crosses {level:.6g}")
    crossing = times[np.argmin(np.abs(times - near))]
    index = int(np.clip(np.searchsorted(t, crossing), 1, t.size - 1))
    return float(crossing), float((v[index] - v[index - 1]) / (t[index] - t[index - 1]))


def integrate_density(frequency, density):
    """Integral of an amplitude density (unit/sqrt(Hz)) squared over frequency, in unit^2, by trapezoids."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise BenchError("noise density needs at least two points on its own frequency grid")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BenchError("noise density holds a negative or non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("noise frequencies are not strictly increasing")
    power = density ** 2
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency)))


def regeneration_fit(distances, times):
    """Resolution time against distance from the flip point: t = t0 - tau * ln(distance). Gives (t0, tau)."""
    distances = np.asarray(distances, dtype=float)
    times = np.asarray(times, dtype=float)
    if distances.size < 3 or distances.size != times.size or np.any(distances <= 0):
        raise BenchError("a regeneration fit needs three or more points at positive distances")
    slope, intercept = np.polyfit(np.log(distances), times, 1)
    if slope >= 0:
        raise BenchError("resolution time does not grow toward the flip point")
    return float(intercept), float(-slope)


# metastability

def _pin_shift(env, folder, name, delay):
    """Pin lag less source delay, from a run that stops just after the decision edge."""
    vdd = float(env["SIGNOFF_VDD"])
    stop = START + T_REF + 0.1e-9
    wave = _point_run(env, folder, name, delay, stop, ["v(ref)", "v(div)"])
    ref = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(wave["time"], wave["v(div)"], vdd / 2, "rise")
    if len(ref) < 2 or len(div) < 2:
        raise BenchError(f"{name} gave {len(ref)} reference and {len(div)} divided edges")
    return div[1] - ref[1] - delay


def _decision(env, folder, name, delay):
    """One decision with the latch's resolution time and the levels that the retiming and the logic read."""
    vdd = float(env["SIGNOFF_VDD"])
    stop = START + 2 * T_REF + 0.1e-9
    saved = ["v(ref)", "v(div)", "v(divb)", "v(early)"] + LATCH + GATES
    wave = _point_run(env, folder, name, delay, stop, saved)
    t = wave["time"]
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(div)"], vdd / 2, "rise")
    clock_rise = measure.crossings(t, wave["v(xbbpd.clk)"], vdd / 2, "rise")
    clock_fall = measure.crossings(t, wave["v(xbbpd.clk)"], vdd / 2, "fall")
    if len(ref) < 3 or len(div) < 2 or len(clock_rise) < 2:
        raise BenchError(f"{name}: {len(ref)} reference, {len(div)} divided and {len(clock_rise)} clock edges")
    rise = clock_rise[1]
    falls = clock_fall[clock_fall > rise]
    if falls.size == 0:
        raise BenchError(f"{name}: the latch clock does not fall after the decision edge")
    fall = falls[0]

    split = np.abs(wave["v(xbbpd.out_div)"] - wave["v(xbbpd.out_divb)"])
    after = (t >= rise) & (t <= fall)
    resolved = measure.crossings(t[after], split[after], vdd / 2, "rise")
    resolve = resolved[0] - rise if resolved.size else math.inf
    hold = logic_level(float(np.interp(fall, t, wave["v(xbbpd.hold)"])), vdd)
    early = logic_level(float(np.interp(ref[2], t, wave["v(early)"])), vdd)
    valid = math.isfinite(resolve) and hold is not None and early is not None
    return {"lag": div[1] - ref[1], "valid": valid, "early": bool(early) if valid else None, "resolve": resolve,
            "available": fall - rise, "wave": wave, "edge": div[1]}


def window_search(decide, low, high, steps):
    """Bisects for the span of delay in which decide(name, delay) gives no valid decision.

    decide returns a dict with valid, early, resolve (s) and available (s). low must decide early and high
    late. Until an invalid point turns up the search closes on the flip point. After that it splits the
    wider of the two gaps between the invalid span and the valid points that bound it."""
    points = [(low, decide("window_low", low)), (high, decide("window_high", high))]
    if not (points[0][1]["valid"] and points[0][1]["early"]) or not (points[1][1]["valid"] and not points[1][1]["early"]):
        raise BenchError(f"the decision does not change cleanly between {low:.4g} and {high:.4g} s")

    inner_low = inner_high = None
    for step in range(steps):
        if inner_low is None:
            middle = (low + high) / 2
        elif inner_low - low >= high - inner_high:
            middle = (low + inner_low) / 2
        else:
            middle = (inner_high + high) / 2
        point = decide(f"window_{step}", middle)
        points.append((middle, point))
        if not point["valid"]:
            inner_low = middle if inner_low is None else min(inner_low, middle)
            inner_high = middle if inner_high is None else max(inner_high, middle)
        elif point["early"]:
            low = middle
        else:
            high = middle
        if inner_low is not None and not low < inner_low <= inner_high < high:
            raise BenchError(f"valid and invalid decisions interleave near {middle:.6g} s")

    available = min(point["available"] for _, point in points)
    flip = (low + high) / 2 if inner_low is None else (inner_low + inner_high) / 2
    # points near the flip are left out of the fit, because the flip is known only to the final bracket
    fitted = [(abs(delay - flip), point["resolve"]) for delay, point in points
              if point["valid"] and abs(delay - flip) > 4 * (high - low)]
    if len(fitted) < 3:
        raise BenchError(f"only {len(fitted)} valid points far enough from the flip for the regeneration fit")
    t0, tau = regeneration_fit(*zip(*fitted))
    # the width at which the resolution time reaches the time available, far below a double as a plain number
    extrapolated = math.log10(2) + (t0 - available) / tau / math.log(10)
    available, extrapolated = float(available), float(extrapolated)
    if inner_low is None:
        return Window(float(high - low), True, float(high - low), tau, available, extrapolated)
    outer, inner = float(high - low), float(inner_high - inner_low)
    return Window((outer + inner) / 2, False, (outer - inner) / 2, tau, available, extrapolated)


def metastable_window(env, folder, lag0, steps=WINDOW_STEPS):
    """Span of lag about the switching point in which the retimed decision is not a logic level when read.

    A point is valid when the latch outputs split by vdd/2 before its clock falls, the SR latch holds a
    logic level when the retiming flop closes, and early holds one on the next rising reference edge. Lags
    are bisected in source delay, which moves the pin lag one for one. When no invalid point is found, the
    result is the final bracket, marked as an upper bound, and extrapolated_log10 gives the width that the
    fitted regeneration time constant predicts."""
    centre = lag0 - _pin_shift(env, folder, "window_probe", lag0)

    def decide(name, delay):
        return _decision(env, folder, name, delay)

    return window_search(decide, centre - WINDOW_SPAN, centre + WINDOW_SPAN, steps)


# noise

def _bias_deck(env, folder, name, ref_level, common_mode, commands, nodeset=None):
    """A deck that holds the detector at a DC bias through the kit cells.

    Each cell's input is tied to a rail, so its output follows its own supply, which sets the pin level.
    The differential stimulus rides on the two driver supplies, which sit on one common-mode source."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"* detector noise, {name}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {_kit()}", f"vsupply vdd 0 {vdd}",
             f"vrefsupply vdd_ref 0 dc {ref_level:.15g}",
             "xrefbuffer vdd_ref vdd_ref 0 ref BUFx2_ASAP7_75t_L",
             f"vcommon vdd_common 0 dc {common_mode:.15g}",
             "vdivsupply vdd_div vdd_common dc 0 ac 1",
             "vdivbsupply vdd_divb vdd_common dc 0 ac 1 180",
             "xdivdrive 0 vdd_div 0 div INVx2_ASAP7_75t_L", "xdivbdrive 0 vdd_divb 0 divb INVx2_ASAP7_75t_L",
             "xbbpd vdd 0 ref div divb early bbpd",
             "cwref ref 0 {wire_block_ff*1f}", "cwdiv div 0 {wire_block_ff*1f}", "cwdivb divb 0 {wire_block_ff*1f}",
             "cwearly early 0 {wire_block_ff*1f+2f}", ".options rshunt=1e12"]
    lines += [f".nodeset v({node})={value:.15g}" for node, value in (nodeset or {}).items()]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", *commands,
              ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    text = run_ngspice(path, Path(folder) / f"{name}.log")
    if re.search(r"(?i)using klu", text):
        raise BenchError(f"{name} ran on KLU, which gives wrong .noise results")
    return text


def _node_columns(path):
    header = Path(path).read_text().split("\n", 1)[0].split()
    return [name for name in header[1:] if "#" not in name and name.lower() not in ("v-sweep", "frequency")]


def _sweep(env, folder, name, source, low, high, ref_level, common_mode, nodeset):
    """A DC sweep of one source of the bias deck, read back with every node."""
    step = (high - low) / SWEEP_POINTS
    _bias_deck(env, folder, name, ref_level, common_mode,
               [f"dc {source} {low:.15g} {high:.15g} {step:.15g}", f"wrdata {name}.dat all"], nodeset)
    path = Path(folder) / f"{name}.dat"
    nodes = _node_columns(path)
    sweep = read_table(path, nodes, "v-sweep")
    if sweep["v-sweep"][-1] < high - step / 2:
        raise BenchError(f"{name} stops at {sweep['v-sweep'][-1]:.6g} V, short of {high:.6g} V")
    return sweep, nodes


def _input_level(env, folder, vdd, gate_level, ref_level, nodeset):
    """Pin level, and the node voltages, at which the data buffer holds the input pair's gates at gate_level.

    The reference stays at its noise bias. The buffer's gain near its switching point is in the hundreds,
    so a second, finer sweep starts from the first one's bracket."""
    low, high = 0.0, vdd
    for level in range(SWEEP_LEVELS):
        sweep, nodes = _sweep(env, folder, f"input_sweep{level}", "vcommon", low, high, ref_level, low, nodeset)
        levels = sweep["v-sweep"]
        _, index = level_crossing(levels, sweep["xbbpd.div_gate"], gate_level)
        if level == SWEEP_LEVELS - 1:
            return float(levels[index]), {node: sweep[node][index] for node in nodes}
        first = max(index - 1, 0)
        low, high = levels[first], levels[min(index + 2, levels.size - 1)]
        nodeset = {node: sweep[node][first] for node in nodes}


def _bias_point(env, folder, vdd, common_mode):
    """Reference buffer supply, and the node voltages, at the last bias before the bypass engages.

    Two inverters lie between the ref pin and the latch clock and two more before the bypass gates, so the
    whole transition spans about a millivolt of ref. A second, finer sweep starts from the first one's
    converged point through .nodeset, because the operating point alone does not converge there."""
    low, high, nodeset = 0.0, vdd, None
    for level in range(SWEEP_LEVELS):
        sweep, nodes = _sweep(env, folder, f"noise_sweep{level}", "vrefsupply", low, high, low, common_mode, nodeset)
        levels = sweep["v-sweep"]
        _, index = level_crossing(levels, sweep["xbbpd.clk_late"], VALID * vdd)
        if level == SWEEP_LEVELS - 1:
            return levels[index], {node: sweep[node][index] for node in nodes}
        first = max(index - 1, 0)
        low, high = levels[first], levels[min(index + 2, levels.size - 1)]
        nodeset = {node: sweep[node][first] for node in nodes}


def split_density(path, low, high):
    """Frequency and the output noise densities of the detector's latch and of its data buffer, from .noise.

    The file must cover low to high Hz and name at least ten latch devices and four buffer devices."""
    try:
        header = Path(path).read_text().split("\n", 1)[0].split()
    except (OSError, UnicodeDecodeError) as failure:
        raise BenchError(f"cannot read {path}: {failure}") from None
    # a device's total sits beside its parts, of which the drain current noise is one
    devices = sorted({name for name in header if name.startswith("onoise_n.xbbpd.") and f"{name}_id" in header})
    buffer = [name for name in devices if name.startswith(BUFFER)]
    latch = [name for name in devices if not name.startswith(BUFFER)]
    if len(latch) < 10 or len(buffer) < 4:
        raise BenchError(f"{path} lists {len(latch)} latch and {len(buffer)} data buffer devices")
    density = read_table(path, ["onoise_spectrum", *devices], "frequency")
    frequency = density["frequency"]
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise BenchError(f"{path} covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    parts = [np.sqrt(sum(density[name] ** 2 for name in group)) for group in (latch, buffer)]
    if np.any(parts[0] ** 2 + parts[1] ** 2 > density["onoise_spectrum"] ** 2 * (1 + 1e-6)):
        raise BenchError(f"{path}: the detector's devices give more noise than the whole bench")
    return frequency, parts[0], parts[1]


def edge_noise(frequency, density, slope, swing):
    """Timing noise (s rms) of an edge of the given slope (V/s) and swing (V), from a noise density at its node.

    The edge passes its switching point in swing / slope, so only the density above 1 / (2 pi) of the
    inverse of that time is counted."""
    if not slope > 0 or not swing > 0:
        raise BenchError(f"an edge needs a positive slope and swing, not {slope:.3g} V/s and {swing:.3g} V")
    frequency = np.asarray(frequency, dtype=float)
    above = frequency >= slope / (2 * math.pi * swing)
    if above.sum() < 2:
        raise BenchError(f"the noise density ends below {slope / (2 * math.pi * swing):.3g} Hz")
    return math.sqrt(integrate_density(frequency[above], np.asarray(density, dtype=float)[above])) / slope


def noise_sigma(env, folder, lag):
    """Input-referred timing noise of the detector (Noise.sigma, s rms), an estimate from simulated device noise.

    The latch is held at DC where it integrates, with the clock raised until just before the bypass
    engages, so the tail and the input pair conduct, the drains have begun to fall and the outputs are
    still precharged. The pins sit at the level that holds the input pair's gates where they cross at the
    switching point, so the data buffer sits at its own switching point too. The .noise of the latch's
    devices at the drains is integrated over the band, referred to the gates through the low-frequency
    gain from gates to drains, and divided by the slope of the gate difference at its crossing in a
    transient at the switching point. The data buffer's devices are counted by their .noise at the gates
    above 1/(2 pi t), where t is the duration of the gate edge, over the same slope. The buffer passes its
    switching point within that time, so its DC gain of some hundreds never builds up in a real edge.
    The two parts add in power. The kit cells of the bench are left out of both sums."""
    vdd = float(env["SIGNOFF_VDD"])
    edge = _decision(env, folder, "noise_edge", lag - _pin_shift(env, folder, "noise_probe", lag))
    wave = edge["wave"]
    crossing, slope = slope_at_crossing(wave["time"], wave["v(div)"] - wave["v(divb)"], 0.0, edge["edge"])
    if slope <= 0:
        raise BenchError(f"div - divb falls ({slope:.3g} V/s) where it should rise")
    gate_crossing, gate_slope = slope_at_crossing(wave["time"], wave[GATES[0]] - wave[GATES[1]], 0.0, crossing)
    if gate_slope <= 0 or not 0 <= gate_crossing - crossing < T_REF / 4:
        raise BenchError(f"the gates cross {(gate_crossing - crossing) * 1e12:.1f} ps after the pins, "
                         f"with slope {gate_slope:.3g} V/s")
    gate_level = float(np.interp(gate_crossing, wave["time"], wave[GATES[0]]))

    # the clock and the data buffer are each brought to their switching points alone, because an
    # operating point with both at high gain does not converge from a cold start
    pin_level = float(np.interp(crossing, wave["time"], wave["v(div)"]))
    ref_level, nodeset = _bias_point(env, folder, vdd, pin_level)
    common_mode, nodeset = _input_level(env, folder, vdd, gate_level, ref_level, nodeset)
    if min(nodeset["xbbpd.out_div"], nodeset["xbbpd.out_divb"]) < (1 - VALID) * vdd:
        raise BenchError("the latch outputs have left the precharge level at the noise bias")
    low, high = NOISE_BAND
    _bias_deck(env, folder, "noise_small", ref_level, common_mode,
               ["op", f"wrdata noise_op.dat v(xbbpd.clk) v(xbbpd.clk_late) v(div) v(divb) {GATES[0]}",
                f"ac dec 20 {low:g} {high:g}",
                "let gain = real((v(xbbpd.drain_div) - v(xbbpd.drain_divb)) / (v(xbbpd.div_gate) - v(xbbpd.divb_gate)))",
                "wrdata noise_gain.dat gain",
                f"noise v(xbbpd.drain_div,xbbpd.drain_divb) vdivsupply dec 20 {low:g} {high:g} 1",
                "setplot noise1", "wrdata noise_density.dat all"], nodeset)
    _bias_deck(env, folder, "noise_gates", ref_level, common_mode,
               [f"noise v(xbbpd.div_gate,xbbpd.divb_gate) vdivsupply dec 20 {low:g} {high:g} 1",
                "setplot noise1", "wrdata noise_gate_density.dat all"], nodeset)

    bias = read_table(Path(folder) / "noise_op.dat", ["v(xbbpd.clk)", "v(xbbpd.clk_late)", "v(div)", GATES[0]])
    clock, late = float(bias["v(xbbpd.clk)"][0]), float(bias["v(xbbpd.clk_late)"][0])
    gate = float(bias[GATES[0]][0])
    if late > VALID * vdd or abs(bias["v(div)"][0] - common_mode) > 0.02 * vdd or abs(gate - gate_level) > 0.02 * vdd:
        raise BenchError(f"the noise bias moved: clk_late {late:.3f} V, div {bias['v(div)'][0]:.3f} V, "
                         f"gate {gate:.3f} V against {gate_level:.3f} V")
    response = read_table(Path(folder) / "noise_gain.dat", ["gain"], "frequency")
    if response["frequency"][0] > low * 1.001 or response["frequency"][-1] < high * 0.999:
        raise BenchError(f"the gain run covers {response['frequency'][0]:.3g} to {response['frequency'][-1]:.3g} Hz")
    gain = float(response["gain"][0])
    if not gain < 0:
        raise BenchError(f"the input stage gain is {gain:.3g}, so the latch is regenerating at its bias")

    frequency, latch, _ = split_density(Path(folder) / "noise_density.dat", low, high)
    if latch[-1] > 0.03 * latch.max():
        raise BenchError(f"the output noise has not rolled off by {high:g} Hz")
    power = integrate_density(frequency, latch)
    input_rms = math.sqrt(power) / abs(gain)
    latch_sigma = input_rms / gate_slope

    gate_frequency, _, buffer = split_density(Path(folder) / "noise_gate_density.dat", low, high)
    if buffer[-1] > 0.03 * buffer.max():
        raise BenchError(f"the data buffer noise has not rolled off by {high:g} Hz")
    # the gate difference swings twice the supply
    buffer_sigma = edge_noise(gate_frequency, buffer, gate_slope, 2 * vdd)
    return Noise(math.hypot(latch_sigma, buffer_sigma), input_rms, math.sqrt(power), gain, gate_slope,
                 float(power / latch[0] ** 2), clock, common_mode, gate_level, latch_sigma, buffer_sigma)
