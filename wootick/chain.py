import math
import re
from pathlib import Path

import numpy as np

from wootick import measure
from wootick.loop import ROOT, decode
from wootick.ngspice import BenchError, run_ngspice

T_REF = 2.5e-9
KIT = ROOT / "build/kit/asap7sc7p5t_28_L_cdl.sp"
DAC_CONTROLS = [f"t{index}" for index in range(31)] + [f"l{index}" for index in range(5)] + ["h0", "h1"]
LEGS = [f"g{index}" for index in range(1, 8)]
NOISE_SWEEP = "dec 10 1k 1g"
NOISE_POINTS = 61
CONTRIBUTORS = 8
EDGE = 15e-12
SETTLE_TOLERANCE = 1e-3
# a slow bias gets a longer record, up to 1.2, 4.8 and 19.2 us
SETTLE_RECORD = 1.2e-6
SETTLE_GROWTH = 4
SETTLE_RECORDS = 3
BAND_TOLERANCE = 1e-2
DRIFT_WINDOW = 2e-6
DRIFT_SLOPE_WINDOW = 200e-9
# the charge injected as fast falls lands within 20 ns, a step that the frequency step absorbs
DRIFT_EDGE_SKIP = 20e-9
LSB_SPAN = 32
# records of the walk start at 200 us and are drawn again until one covers five time constants in steps
# of at most a twentieth of one
WALK_RECORD = 200e-6
WALK_STEPS = 400
WALK_RECORDS = 4
WALK_SPAN = 5
WALK_RESOLUTION = 20
WALK_END = 0.05
# a walk under a quarter lsb is timed on the filter's charge from zero instead, through the same resistor
WALK_TIMED = 0.25
# the default reltol of 1e-3 is four lsb of the dac current
PRECISE = ".options reltol=1e-5"
# ngspice finds no operating point for about one state in a hundred at ff, where skipping the direct
# iteration for gmin stepping finds it, so a deck that fails so runs once more with noopiter
NO_OPERATING_POINT = "operating point could not be simulated"
RETRY = ".options noopiter"


def noise_table(path, points=None):
    """Names and values of an ascii ngspice rawfile of a noise analysis, checked: (names, table), the
    first column the frequency, positive and increasing."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as failure:
        raise BenchError(f"cannot read {path}: {failure}") from None

    def field(name):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(name + ":")]
        if not found:
            raise BenchError(f"{path} has no '{name}' line")
        return found[0]

    if not field("Plotname").startswith("Noise Spectral Density"):
        raise BenchError(f"{path} is not a noise spectrum")
    try:
        count, length = int(field("No. Variables")), int(field("No. Points"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except ValueError:
        raise BenchError(f"{path} has a garbled header") from None
    names = [line.split()[1] if len(line.split()) >= 3 else "" for line in lines[start:start + count]]
    if len(names) != count or not names or names[0] != "frequency":
        raise BenchError(f"{path} lists no frequency")

    fields = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(fields) != count * length:
        raise BenchError(f"{path} holds {len(fields)} values, expected {count * length}")
    try:
        table = np.array(fields, dtype=float).reshape(length, count)
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds a value that is not finite")
    if points is not None and length != points:
        raise BenchError(f"{path} holds {length} frequencies, expected {points}")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{path} frequencies are not positive and increasing")
    return names, table


def noise_spectrum(path, points=None):
    """Reads an ascii ngspice rawfile of a noise analysis: frequencies, total output noise, device contributions.

    Every device total (onoise_<letter>.<instance>) is kept, its sub-sources (_id, _1overf and the like) are not."""
    names, table = noise_table(path, points)
    if "onoise_spectrum" not in names:
        raise BenchError(f"{path} lists no onoise_spectrum")
    frequency = table[:, 0]
    total = table[:, names.index("onoise_spectrum")]
    devices = {}
    for column, name in enumerate(names):
        found = re.fullmatch(r"onoise_[a-z]\.(\S+)", name)
        if found and not re.search(r"_(1overf|corl|id|ig\w*|rd|rg|rs|thermal|shot|flicker)$", found[1]):
            devices.setdefault(found[1], table[:, column])
    return frequency, total, devices


def shares(total, devices, frequency, at, count=CONTRIBUTORS):
    """The largest contributors to the noise power at the frequency nearest to at, as {device: share}."""
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    power = total[index] ** 2
    if not power > 0:
        raise BenchError(f"no output noise at {frequency[index]:.3g} Hz")
    ranked = sorted(devices, key=lambda name: devices[name][index], reverse=True)[:count]
    return {name: float(devices[name][index] ** 2 / power) for name in ranked}


def checked_record(time, value, final, start, what):
    """The record as float arrays, once it is one-dimensional, finite, increasing in time and holds start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise BenchError(f"{what} needs two equal one-dimensional records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and np.isfinite(final)):
        raise BenchError(f"{what} record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{what} record time is not increasing")
    if not time[0] <= start < time[-1]:
        raise BenchError(f"{what} starts at {start:.4g} s, outside the record")
    return time, value


class Unsettled(BenchError):
    """A record that ends outside the settling band."""


def settling_time(time, value, final, tolerance, start):
    """Time from start until value stays within tolerance times |final| of final to the end of the record."""
    time, value = checked_record(time, value, final, start, "settling")
    band = tolerance * abs(final)
    if not band > 0:
        raise BenchError("settling band is empty")

    after = time >= start
    outside = np.flatnonzero(after & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise Unsettled(f"not settled within {tolerance:.3g} by the end of the record")
    # interpolate the final exit from the band
    low, high = value[last] - final, value[last + 1] - final
    edge = band if low > 0 else -band
    fraction = (edge - low) / (high - low)
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def growing_settling(simulate, final, tolerance, start, stop=SETTLE_RECORD, records=SETTLE_RECORDS):
    """Settling time as settling_time, over records that grow SETTLE_GROWTH times longer until one settles.

    simulate(stop) returns the (time, value) record up to stop."""
    for _ in range(records):
        time, value = simulate(stop)
        try:
            return settling_time(time, value, final, tolerance, start)
        except Unsettled:
            stop *= SETTLE_GROWTH
    raise BenchError(f"not settled within {tolerance:.3g} by {stop / SETTLE_GROWTH:.3g} s, "
                     f"the end of the longest record")


def worst_slope(time, value, window, start):
    """Largest |change| over any window-long stretch of the record after start, per second."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise BenchError("slope record is not two equal finite records")
    if np.any(np.diff(time) <= 0):
        raise BenchError("slope record time is not increasing")
    if time[-1] - start < window:
        raise BenchError("slope record is shorter than one window")
    ends = np.arange(start + window, time[-1] + window / 2, window / 4)
    ends = ends[ends <= time[-1]]
    late = np.interp(ends, time, value)
    early = np.interp(ends - window, time, value)
    return float(np.max(np.abs(late - early)) / window)


def _level(on):
    return "{vdd}" if on else "0"


def _chain(env, vring_v, band, code, dynamic=()):
    """Bias, band mirror and dac with their wire loads, the dac output held at vring_v.

    Controls in dynamic are left for the caller to drive."""
    levels = decode(band, code)
    lines = [f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", "",
             "vsupply vdd 0 {vdd}", "vbiassupply vdd_bias 0 {vdd}", "",
             "xbias vdd_bias 0 en fast nbias nline bias",
             "xband vdd 0 nbias " + " ".join(LEGS) + " vbp band",
             "xdac vdd 0 vbp " + " ".join(DAC_CONTROLS) + " vring dac",
             "Cwnbias nbias 0 {wire_block_ff*1f}", "Cwvbp vbp 0 {wire_block_ff*1f}",
             "Cwvring vring 0 {wire_block_ff*1f}", "",
             "* ring supply held at its running voltage",
             f"vhold vring 0 dc {vring_v:.6g}", ""]
    lines += [f"v{net} {net} 0 {_level(levels[net])}" for net in DAC_CONTROLS + LEGS if net not in dynamic]
    lines += [f"Cw{net} {net} 0 {{wire_block_ff*1f}}" for net in DAC_CONTROLS + LEGS]
    return lines


def _step(net, before, after, when):
    # a kit inverter gives the net real edges, so its pwl carries the complement
    return [f"vdrive_{net} drive_{net} 0 pwl(0 {_level(not before)} {when:.6e} {_level(not before)} "
            f"{when + EDGE:.6e} {_level(not after)})",
            f"xdrive_{net} drive_{net} vdd 0 {net} INVx1_ASAP7_75t_L"]


def _write(folder, name, lines):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(f"* wootick chain, {name}\n" + "\n".join(lines) + "\n.end\n")
    return path


def printed(text, names, path):
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise BenchError(f"{path} printed no {name}")
        try:
            found[name] = [float(value) for value in values]
        except ValueError:
            raise BenchError(f"{path} printed a garbled {name}") from None
    return found


def operating_points(env, folder, name, states, vring_v, fast):
    """DC operating points of the chain at (band, code) states in turn, as a list of
    {"current": dac output current, "nbias": filtered nbias, "bias_supply": bias supply current}."""
    band, code = states[0]
    lines = _chain(env, vring_v, band, code)
    lines += ["ven en 0 {vdd}", f"vfast fast 0 {_level(fast)}", "Cwfast fast 0 {wire_block_ff*1f}",
              "Cwen en 0 {wire_block_ff*1f}", PRECISE, ".control", "op",
              "print i(vhold) v(nbias) i(vbiassupply)"]
    vdd = float(env["SIGNOFF_VDD"])
    previous = decode(band, code)
    for band, code in states[1:]:
        levels = decode(band, code)
        for net in DAC_CONTROLS + LEGS:
            if levels[net] != previous[net]:
                lines.append(f"alter v{net} dc={vdd if levels[net] else 0}")
        lines += ["op", "print i(vhold) v(nbias) i(vbiassupply)"]
        previous = levels
    lines += [".endc"]
    path, text = _solved(folder, name, lines, lambda path: run_ngspice(path, Path(path).with_suffix(".log")))
    values = printed(text, ["i(vhold)", "v(nbias)", "i(vbiassupply)"], path)
    if any(len(found) != len(states) for found in values.values()):
        raise BenchError(f"{path} printed {len(values['i(vhold)'])} operating points, expected {len(states)}")
    return [{"current": values["i(vhold)"][index], "nbias": values["v(nbias)"][index],
             "bias_supply": -values["i(vbiassupply)"][index]} for index in range(len(states))]


def lsb_current(env, folder, band, code, vring_v, fast=False):
    """Mean LSB current at a band, from two codes LSB_SPAN apart around code."""
    low = min(max(code - LSB_SPAN // 2, 0), 1023 - LSB_SPAN)
    points = operating_points(env, folder, f"lsb_b{band}_c{code}", [(band, low), (band, low + LSB_SPAN)], vring_v, fast)
    lsb = (points[1]["current"] - points[0]["current"]) / LSB_SPAN
    if not lsb > 0:
        raise BenchError(f"dac current falls with code at band {band}: {lsb:.4g} A an lsb")
    return lsb


def chain_noise(env, folder, band, code, vring_v):
    """Current-noise density into vring (A/sqrt(Hz)) of bias, band mirror and dac, with fast low.

    Returns (frequency, density, shares), shares holding the largest devices' shares of the noise
    power at 1 kHz, 1 MHz and 10 MHz ({frequency: {device: share}})."""
    frequency, total, _, parts = chain_noise_blocks(env, folder, band, code, vring_v)
    return frequency, total, parts


def chain_noise_blocks(env, folder, band, code, vring_v):
    """As chain_noise, returning (frequency, density, blocks, shares), where blocks holds the density
    of each block's own devices ({"bias": ..., "band": ..., "dac": ...})."""
    folder = Path(folder)
    name = f"noise_b{band}_c{code}"
    lines = _chain(env, vring_v, band, code)
    # ngspice aborts the noise analysis when its input source has no ac value
    lines[lines.index("vsupply vdd 0 {vdd}")] = "vsupply vdd 0 dc {vdd} ac 1"
    lines += ["ven en 0 {vdd}", "vfast fast 0 0", "Cwfast fast 0 {wire_block_ff*1f}",
              "Cwen en 0 {wire_block_ff*1f}",
              "* dac output current as a voltage for the noise analysis",
              "hsense sense 0 vhold 1",
              ".control", "set filetype=ascii", f"noise v(sense) vsupply {NOISE_SWEEP} 1",
              "setplot noise1", f"write {name}.raw all", ".endc"]
    path = _write(folder, name, lines)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    run_ngspice(path, folder / f"{name}.log")
    frequency, total, devices = noise_spectrum(raw, NOISE_POINTS)
    if not np.all(total > 0):
        raise BenchError(f"{raw} holds a zero noise density")
    blocks = block_densities(devices, {"bias": "xbias.", "band": "xband.", "dac": "xdac."})
    parts = {at: shares(total, devices, frequency, at) for at in (1e3, 1e6, 1e7)}
    raw.unlink()
    return frequency, total, blocks, parts


def block_densities(devices, prefixes):
    """Noise density of each group of devices, summed in power, by instance-name prefix."""
    blocks = {}
    for block, prefix in prefixes.items():
        members = [density for name, density in devices.items() if name.startswith(prefix)]
        if not members:
            raise BenchError(f"no noise contribution from {prefix}*")
        blocks[block] = np.sqrt(np.sum(np.square(members), axis=0))
    return blocks


def _transient(folder, name, lines, saved, stop, step, most):
    lines = lines + [".include " + str(KIT), PRECISE, ".control", "set wr_singlescale", "set wr_vecnames",
                     "set numdgt=15", "save " + " ".join(saved), f"tran {step} {stop:.6e} 0 {most}",
                     f"wrdata {name}.dat " + " ".join(saved), ".endc"]
    return _solved(folder, name, lines, lambda path: run_wave(path, folder, name, saved, stop))[1]


def _solved(folder, name, lines, run):
    """Writes a deck and runs it with run(path), again with RETRY when ngspice finds no operating point.

    Returns the deck that ran and what run returned."""
    path = _write(folder, name, lines)
    try:
        return path, run(path)
    except BenchError:
        log = path.with_suffix(".log")
        if not (log.exists() and NO_OPERATING_POINT in log.read_text(errors="replace")):
            raise
    retried = lines[:lines.index(PRECISE) + 1] + [RETRY] + lines[lines.index(PRECISE) + 1:]
    path = _write(folder, f"{name}_noopiter", retried)
    return path, run(path)


def run_wave(path, folder, name, saved, stop):
    """Runs a deck that writes name.dat with wrdata, and reads the saved vectors to stop."""
    data = Path(folder) / f"{name}.dat"
    data.unlink(missing_ok=True)
    run_ngspice(path, Path(folder) / f"{name}.log")
    try:
        return measure.read_wrdata(data, saved, t_end=stop)
    except measure.MeasureError as failure:
        raise BenchError(str(failure)) from None


def bias_settling(env, folder, band=5, code=780, vring_v=0.337):
    """Time from en rising, with fast high, until the filtered nbias stays within 0.1 % of its final value.

    Returns (settling time, final nbias, bias supply current)."""
    enable = 2e-9
    final = operating_points(env, folder, "bias_final", [(band, code)], vring_v, fast=True)[0]
    lines = _chain(env, vring_v, band, code)
    lines += ["vfast_drive drive_fast 0 0", "xdrive_fast drive_fast vdd 0 fast INVx1_ASAP7_75t_L",
              "Cwfast fast 0 {wire_block_ff*1f}", "Cwen en 0 {wire_block_ff*1f}"]
    lines += _step("en", False, True, enable)

    # the step grows with the record, so every record costs about the same
    def simulate(stop):
        step = f"{stop / SETTLE_RECORD:.6g}n"
        wave = _transient(folder, "bias_settling", lines, ["v(nbias)"], stop, step, step)
        return wave["time"], wave["v(nbias)"]

    settled = growing_settling(simulate, final["nbias"], SETTLE_TOLERANCE, enable)
    return settled, final["nbias"], final["bias_supply"]


def drift_after_fast(env, folder, band, code, vring_v):
    """Change of the dac current over the 2 us after fast falls, from a state settled with fast high.

    Returns (change in lsb, worst rate in lsb per reference cycle, lsb current)."""
    fall = 10e-9
    stop = fall + DRIFT_WINDOW
    lsb = lsb_current(env, folder, band, code, vring_v)
    lines = _chain(env, vring_v, band, code)
    lines += ["ven en 0 {vdd}", "Cwfast fast 0 {wire_block_ff*1f}", "Cwen en 0 {wire_block_ff*1f}"]
    lines += _step("fast", True, False, fall)
    wave = _transient(folder, f"drift_b{band}_c{code}", lines, ["i(vhold)"], stop, "1n", "2n")
    time, current = wave["time"], wave["i(vhold)"]
    before = np.interp(fall - 1e-9, time, current)
    change = (current[-1] - before) / lsb
    rate = worst_slope(time, current, DRIFT_SLOPE_WINDOW, fall + DRIFT_EDGE_SKIP) * T_REF / lsb
    return float(change), float(rate), float(lsb)


def vbp_settling(env, folder, band_from, band_to, code, vring_v=0.337):
    """Time from a band change, with fast high, until the dac current stays within 1 % of its final value."""
    switch, stop = 5e-9, 50e-9
    final = operating_points(env, folder, f"band_final_b{band_to}", [(band_to, code)], vring_v, fast=True)[0]
    before, after = decode(band_from, code), decode(band_to, code)
    lines = _chain(env, vring_v, band_from, code, dynamic=LEGS)
    lines += ["ven en 0 {vdd}", "vfast fast 0 {vdd}", "Cwfast fast 0 {wire_block_ff*1f}",
              "Cwen en 0 {wire_block_ff*1f}"]
    for net in LEGS:
        lines += _step(net, before[net], after[net], switch)
    wave = _transient(folder, f"band_b{band_from}_b{band_to}", lines, ["i(vhold)"], stop, "5p", "50p")
    return settling_time(wave["time"], wave["i(vhold)"], final["current"], BAND_TOLERANCE, switch)


class Untimed(BenchError):
    """A relaxation too small to time."""


def relaxation_time(time, value, final, start, smallest):
    """Time from start until value has covered 1 - 1/e of its way from its value at start to final.

    The record must end within WALK_END of that way from final. A way shorter than smallest raises Untimed."""
    time, value = checked_record(time, value, final, start, "relaxation")

    begin = float(np.interp(start, time, value))
    way = final - begin
    if not abs(way) >= smallest:
        raise Untimed(f"a way of {way:.4g} to the settled value is under {smallest:.4g}")
    covered = np.concatenate(([0.0], (value[time > start] - begin) / way))
    after = np.concatenate(([start], time[time > start]))
    target = 1 - math.exp(-1)
    reached = np.flatnonzero(covered >= target)
    if reached.size == 0:
        raise Unsettled(f"the record ends {covered[-1]:.1%} of the way to the settled value")
    if abs(1 - covered[-1]) > WALK_END:
        raise Unsettled(f"the record ends {abs(1 - covered[-1]):.1%} of the way short of the settled value")
    high = reached[0]
    fraction = (target - covered[high - 1]) / (covered[high] - covered[high - 1])
    return float(after[high - 1] + fraction * (after[high] - after[high - 1]) - start)


def timed_relaxation(simulate, final, start, smallest, stop=WALK_RECORD, records=WALK_RECORDS):
    """Time constant as relaxation_time, from records that cover WALK_SPAN time constants after start in steps
    of at most 1/WALK_RESOLUTION of one.

    simulate(stop) returns the (time, value) record up to stop. A record that ends unsettled is lengthened
    SETTLE_GROWTH times, and one too short or too coarse for its time constant is drawn again at twice
    WALK_SPAN time constants."""
    for _ in range(records):
        time, value = simulate(stop)
        try:
            tau = relaxation_time(time, value, final, start, smallest)
        except Unsettled:
            stop *= SETTLE_GROWTH
            continue
        if time[-1] - start >= WALK_SPAN * tau and np.max(np.diff(time)) <= tau / WALK_RESOLUTION:
            return tau
        stop = 2 * WALK_SPAN * tau
    raise BenchError(f"no record up to {stop:.3g} s covered {WALK_SPAN} time constants of the relaxation")


def walk_after_fast(env, folder, band, code, vring_v):
    """Walk of the dac current once fast falls, as the gate leakage on nbias crosses the filter resistor.

    Returns (total in lsb, time constant in s). The total is the settled current with fast low less the
    current with fast high, from operating points. The time constant is the time that the current takes
    to cover 1 - 1/e of its way from just after the kick to the settled value. A way under WALK_TIMED lsb
    is too small to time, so the filter is then timed on nbias as it charges from zero with fast held low
    from enable, which also counts the core's start of some 0.1 us."""
    fall = enable = 10e-9
    lsb = lsb_current(env, folder, band, code, vring_v)
    fast, slow = (operating_points(env, folder, f"walk_{label}_b{band}_c{code}", [(band, code)], vring_v, high)[0]
                  for label, high in (("fast", True), ("slow", False)))
    total = (slow["current"] - fast["current"]) / lsb

    lines = _chain(env, vring_v, band, code)
    lines += ["ven en 0 {vdd}", "Cwfast fast 0 {wire_block_ff*1f}", "Cwen en 0 {wire_block_ff*1f}"]
    lines += _step("fast", True, False, fall)

    def record(name, lines, saved, start, scale=1.0):
        def simulate(stop):
            step = f"{stop / WALK_STEPS:.6g}"
            wave = _transient(folder, name, lines, [saved], start + stop, step, step)
            return wave["time"], wave[saved] / scale
        return simulate

    walk = record(f"walk_b{band}_c{code}", lines, "i(vhold)", fall, lsb)
    try:
        tau = timed_relaxation(walk, slow["current"] / lsb, fall + DRIFT_EDGE_SKIP, WALK_TIMED)
    except Untimed:
        lines = _chain(env, vring_v, band, code)
        lines += ["vfast fast 0 0", "Cwfast fast 0 {wire_block_ff*1f}", "Cwen en 0 {wire_block_ff*1f}"]
        lines += _step("en", False, True, enable)

        charge = record(f"walk_charge_b{band}_c{code}", lines, "v(nbias)", enable)
        try:
            tau = timed_relaxation(charge, slow["nbias"], enable, abs(slow["nbias"]) / 2)
        except Untimed as failure:
            raise BenchError(f"nbias did not charge from zero with fast low: {failure}") from None
    return float(total), float(tau)
