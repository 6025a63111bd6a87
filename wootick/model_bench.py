import argparse
import hashlib
import importlib
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wootick import jitter, logic, model
from wootick.ngspice import BenchError, cpu_seconds, environment

TARGETS = {6: 2.4e9, 8: 3.2e9, 10: 4.0e9}
TABLE_CODES = (0, 512, 1023)
SLOPE_SPAN = 32
LOCK_SEEDS = (1, 2, 3, 4)
LOCK_CYCLES = 4000
LOCK_WINDOW = 400
MODES = {8: "÷8 at 3.2 GHz", 6: "÷6 at 2.4 GHz", 10: "÷10 at 4.0 GHz"}
TWICE = 2.0
RMS_TARGETS = (("half the rms", 0.5), ("twice the rms", TWICE))
SCALE_TOLERANCE = 0.03
SCALE_TRIES = 8
SWEEP_HZ = np.array([1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 17, 20, 25, 30, 40, 60]) * 1e6
# dense about the loop's bandwidth, where the rejection peaks above one and log-log interpolation between
# decades would cut the peak
REJECTION_HZ = np.array([0.01, 0.03, 0.1, 0.3, 1, 3, 5, 7, 10, 14, 20, 30, 50, 100, 190]) * 1e6
TRANSFER_SEED = 11
NOISE_GRID = np.geomspace(1e3, 1e9, 121)
PROFILE_GRID = np.geomspace(10e3, 200e6, 88)
JITTER_LENGTH = 1 << 20
# the chain's sources from the jitter deck and the chain deck are one .noise and must agree
CHAIN_AGREEMENT = 0.2
KI = 1 / 128
KR = 1 / 4
REFERENCE_JITTER = 0.3e-12


def netlist_summary(path):
    text = Path(path).read_text()
    cells = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    needed = {"bias", "band", "dac", "ring", "buffer", "divider", "bbpd", "line_input"}
    if not needed <= cells:
        raise BenchError(f"the netlist lacks {sorted(needed - cells)}")
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    print(f"read netlist {path} (sha256 {digest}, {len(text.splitlines())} lines)")


def block_module(name):
    try:
        return importlib.import_module(f"wootick.{name}")
    except ImportError as problem:
        raise BenchError(f"wootick.{name} cannot be imported: {problem}") from None


def measured(what, call, *args, **options):
    """Runs one block measurement and turns any failure of it into a bench failure that names it."""
    try:
        return call(*args, **options)
    except BenchError:
        raise
    except Exception as problem:
        raise BenchError(f"{what} failed: {type(problem).__name__}: {problem}") from None


def unpacked(what, value, count):
    if not isinstance(value, tuple) or len(value) != count:
        raise BenchError(f"{what} returned {type(value).__name__} {value!r:.80}, expected {count} values")
    return value


def positive(what, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{what} came back as {value}")
    return value


def oscillator_slope(tuning, env, folder, band, code, expect_hz):
    low = min(max(code - SLOPE_SPAN // 2, 0), model.CODES - 1 - SLOPE_SPAN)
    points = [measured(f"oscillator point band {band} code {at}", tuning.oscillator_point, env, folder,
                       f"slope_b{band}_c{at}", band, at, expect_hz=expect_hz) for at in (low, low + SLOPE_SPAN)]
    slope = (points[1]["freq_hz"] - points[0]["freq_hz"]) / SLOPE_SPAN
    if not slope > 0:
        raise BenchError(f"ring frequency falls with code at band {band} code {code}: {slope:.4g} Hz a code")
    share = (code - low) / SLOPE_SPAN
    return slope, points[0]["vring_v"] + share * (points[1]["vring_v"] - points[0]["vring_v"])


def msb_step_errors(tuning, env, folder, band, vring):
    """Step error (lsb) at every switching point of the dac, from its currents at the band and vring."""
    pairs = measured("switching points", tuning.switching_points)
    below, above = (np.array([pair[index] for pair in pairs]) for index in (0, 1))
    if not np.array_equal(np.sort(above), model.SWITCH_CODES):
        raise BenchError("the oscillator bench's switching points differ from the model's")
    codes = np.concatenate(([0, model.CODES - 1], below, above))
    currents = np.asarray(measured("dac currents", tuning.dac_currents, env, folder, "msb", band, codes, vring),
                          dtype=float)
    if currents.shape != codes.shape or not np.all(np.isfinite(currents)):
        raise BenchError(f"dac currents came back with shape {currents.shape}, expected {codes.shape}")
    lsb = (currents[1] - currents[0]) / (model.CODES - 1)
    if not lsb > 0:
        raise BenchError(f"dac current falls from code 0 to {model.CODES - 1}")
    count = len(pairs)
    errors = (currents[2 + count:] - currents[2:2 + count]) / lsb - (above - below)
    order = np.argsort(above)
    return errors[order]


def bias_walk(chain, env, folder, band, code, vring):
    """Total walk (lsb, signed) of the dac current once fast is low, and the filter's time constant (s)."""
    if not hasattr(chain, "walk_after_fast"):
        raise BenchError("wootick.chain has no walk_after_fast, so the bias walk cannot be measured")
    total, tau = unpacked("bias walk", measured("bias walk", chain.walk_after_fast, env, folder, band, code, vring), 2)
    try:
        total, tau = float(total), float(tau)
    except (TypeError, ValueError):
        raise BenchError(f"bias walk came back as {total!r:.40} lsb with {tau!r:.40} s") from None
    if not math.isfinite(total):
        raise BenchError(f"bias walk came back as {total} lsb")
    return total, positive("bias filter time constant", tau)


def walk_figures(chain, env, folder, band, code, vring, change):
    """Prints the bias walk and returns it (lsb), the filter's time constant (s) and the step after fast falls
    (lsb) that leaves the chain's change over its drift window."""
    walk_lsb, tau = bias_walk(chain, env, folder, band, code, vring)
    print(f"bias walk with fast low, the dac current with the filter settled less that with fast high: "
          f"{walk_lsb:+.3f} lsb, approached with a time constant of {tau * 1e6:.1f} us")
    print(f"bias_walk_lsb = {abs(walk_lsb):.4f}")
    print(f"bias_walk_tau_us = {tau * 1e6:.2f}")
    kick_lsb = kick_after_fast(change, walk_lsb, tau, chain.DRIFT_WINDOW)
    print(f"after fast falls the model takes a step of {kick_lsb:+.4f} lsb that relaxes toward the walk with "
          f"{tau * 1e6:.1f} us, which leaves the chain's {change:+.4f} lsb after {chain.DRIFT_WINDOW * 1e6:g} us")
    return walk_lsb, tau, kick_lsb


def kick_after_fast(change_lsb, walk_lsb, tau_s, window):
    """Step (lsb) that fast's falling edge leaves on nbias, from the change of the dac current over window.

    The model takes the current after the fall as walk + (step - walk) exp(-t / tau), the injected step
    relaxing through the filter toward the leakage offset, so the change over the window is the step's
    remainder plus the walk's own share, walk (1 - exp(-window / tau))."""
    values = (change_lsb, walk_lsb, tau_s, window)
    if not (all(math.isfinite(value) for value in values) and tau_s > 0 and window >= 0):
        raise BenchError(f"a change of {change_lsb} lsb over {window} s with a walk of {walk_lsb} lsb and a time "
                         f"constant of {tau_s} s is not usable")
    remainder = math.exp(-window / tau_s)
    return (change_lsb - walk_lsb * (1 - remainder)) / remainder


def block_params(env, folder):
    tuning, detector, chain = block_module("tuning"), block_module("detector"), block_module("chain")

    # tuning tables
    points = {}
    codes, table = unpacked("band table", measured("band table", tuning.band_table, env, folder, codes=TABLE_CODES,
                                                   points=points), 2)
    table = np.asarray(table, dtype=float)
    if tuple(codes) != TABLE_CODES or table.shape != (model.BANDS, len(TABLE_CODES)):
        raise BenchError(f"band table came back for codes {codes} with shape {table.shape}")
    coarse = model.Params(band_codes=TABLE_CODES, band_hz=table)
    print("band table from the oscillator bench (GHz), codes " + " ".join(str(code) for code in TABLE_CODES))
    for band in range(model.BANDS):
        print(f"  band {band}: " + " ".join(f"{value / 1e9:.4f}" for value in table[band]))

    slopes, targets = [], {}
    for ratio, target in TARGETS.items():
        try:
            band, code = model.preset_for(coarse, target)
        except model.ModelError as problem:
            raise BenchError(str(problem)) from None
        slope, vring = oscillator_slope(tuning, env, folder, band, code, target)
        slopes.append((band, code, slope))
        targets[ratio] = (band, code, slope, vring)
        print(f"fine slope near {target / 1e9:.1f} GHz: band {band} code {code}, {slope / 1e6:.4f} MHz a code, "
              f"vring {vring:.4f} V")

    band, code, slope, vring = targets[8]
    errors = msb_step_errors(tuning, env, folder, band, vring)
    worst = int(np.argmax(np.abs(errors)))
    print(f"dac steps at band {band} differ from one lsb by at most {errors[worst]:+.3f} lsb (code "
          f"{model.SWITCH_CODES[worst]}) over {errors.size} switching points")

    # detector
    offset, _ = unpacked("detector offset", measured("detector offset", detector.offset, env, folder), 2)
    print(f"detector_offset_ps = {offset * 1e12:.3f}")
    noise = measured("detector noise", detector.noise_sigma, env, folder, offset)
    sigma = positive("detector sigma", getattr(noise, "sigma", noise))
    print("detector sigma below: estimate from .noise of the detector's devices at its sampling bias")
    print(f"detector_sigma_ps = {sigma * 1e12:.4f}")
    window = measured("metastable window", detector.metastable_window, env, folder, offset)
    seconds = float(getattr(window, "seconds", window))
    if not (math.isfinite(offset) and math.isfinite(seconds) and seconds >= 0):
        raise BenchError(f"detector offset {offset} or window {seconds} is not usable")
    bound = " (an upper bound)" if getattr(window, "upper_bound", False) else ""
    print(f"metastable window{bound}, from transient bisection:")
    print(f"metastable_window_ps = {seconds * 1e12:.5f}")

    # bias chain at the 3.2 GHz point
    lsb = positive("lsb current", measured("lsb current", chain.lsb_current, env, folder, band, code, vring))
    gain = slope / lsb
    print(f"oscillator_gain_ghz_per_ma = {gain / 1e9 * 1e-3:.4f}")
    frequency, density, shares = unpacked("chain noise", measured("chain noise", chain.chain_noise, env, folder,
                                                                  band, code, vring), 3)
    print("chain current noise into vring, estimates from .noise with fast low:")
    for label, at in (("1khz", 1e3), ("1mhz", 1e6), ("10mhz", 1e7)):
        value = float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))
        top = ", ".join(f"{name} {share:.0%}" for name, share in list(shares[at].items())[:3])
        print(f"chain_noise_{label}_pa = {value * 1e12:.3f}")
        print(f"  largest shares at {at:.0e} Hz: {top}")
    settling = positive("bias settling", unpacked("bias settling", measured("bias settling", chain.bias_settling,
                                                                           env, folder, band, code, vring), 3)[0])
    print(f"bias_settling_ns = {settling * 1e9:.2f}")
    change, rate, _ = unpacked("drift after fast", measured("drift after fast", chain.drift_after_fast, env, folder,
                                                            band, code, vring), 3)
    print(f"bias_drift_lsb = {change:.4f}")
    print(f"bias_drift_lsb_per_cycle = {rate:.6f}")
    vbp = max(positive("vbp settling", measured(f"vbp settling band {band_from} to {band_to}", chain.vbp_settling,
                                                env, folder, band_from, band_to, code, vring))
              for band_from, band_to in ((band - 1, band), (band + 1, band)) if 0 <= band_from < model.BANDS)
    print(f"vbp_settling_ns = {vbp * 1e9:.3f}")
    walk_lsb, tau, kick_lsb = walk_figures(chain, env, folder, band, code, vring, float(change))
    f_target = TARGETS[8]

    # oscillator noise by source
    phase_noise = block_module("phase_noise")
    sources = measured("oscillator noise sources", phase_noise.oscillator_sources, env, folder, band, code, vring,
                       gain, NOISE_GRID)
    check_sources(sources, frequency, density, gain)

    params = model.Params(band_codes=TABLE_CODES, band_hz=table, msb_step_error_lsb=errors,
                          fine_slopes=tuple(slopes), detector_offset_s=offset, detector_sigma_s=sigma,
                          metastable_s=seconds, ref_jitter_s=REFERENCE_JITTER,
                          vbp_tau_s=vbp / -math.log(chain.BAND_TOLERANCE), white_fm_hz2_per_hz=0.0,
                          bias_noise=model.BiasNoise(frequency, density, gain),
                          bias_settling_s=settling, fast_kick=kick_lsb * slope / f_target,
                          walk=walk_lsb * slope / f_target, walk_tau_s=tau, bias_filter_tau_s=tau)
    add_oscillator_noise(params, sources)
    return params, sources


def source_density(source, grid=NOISE_GRID):
    total = np.asarray(source.flicker, dtype=float) + np.asarray(source.thermal, dtype=float)
    if total.shape != grid.shape or not np.all(np.isfinite(total)) or np.any(total < 0):
        raise BenchError(f"noise source {source!r:.60} does not hold a density on the grid")
    return np.maximum(total, 1e-300)


def is_chain(name, source):
    return source.kind == "fm" and name != "ring"


def check_sources(sources, frequency, density, gain):
    if "ring" not in sources or not any(source.kind == "pm" for source in sources.values()):
        raise BenchError(f"the oscillator noise sources lack the ring or an edge-time source: {list(sources)}")
    for name, source in sources.items():
        if source.kind not in ("fm", "pm"):
            raise BenchError(f"noise source {name} has kind {source.kind!r}")
        source_density(source)
    chain = sum(source_density(source) for name, source in sources.items() if is_chain(name, source))
    at = int(np.argmin(np.abs(np.log(NOISE_GRID / 1e6))))
    expected = (gain * float(np.exp(np.interp(math.log(NOISE_GRID[at]), np.log(frequency), np.log(density))))) ** 2
    if abs(chain[at] / expected - 1) > CHAIN_AGREEMENT:
        raise BenchError(f"the chain sources give {chain[at]:.4g} Hz^2/Hz at 1 MHz against {expected:.4g} from the "
                         f"chain's own .noise")
    print(f"chain sources at 1 MHz within {abs(chain[at] / expected - 1):.1%} of the chain's own .noise")


def add_oscillator_noise(params, sources):
    """The ring's frequency noise and the buffer's edge noise join the chain's in the plant."""
    params.fm_noise = tuple(model.NoiseTable(NOISE_GRID, source_density(source), name)
                            for name, source in sources.items() if source.kind == "fm" and not is_chain(name, source))
    params.pm_noise = tuple(model.NoiseTable(NOISE_GRID, source_density(source), name)
                            for name, source in sources.items() if source.kind == "pm")


def free_time_density(source, frequency, f_out, part=None):
    """Edge-time density (s^2/Hz) of the free-running output from one source, or from its flicker or thermal part."""
    values = source_density(source) if part is None else np.maximum(np.asarray(getattr(source, part)), 1e-300)
    table = model.NoiseTable(NOISE_GRID, values, "source")(frequency)
    if source.kind == "fm":
        return table / (2 * np.pi * frequency * f_out) ** 2
    return table


def quantization_density(record, gain, kr):
    """Output density (s^2/Hz) of the detector's weighted decisions less their linear part in the phase error.

    A bang-bang detector's gain goes as the inverse of the whole jitter at its input, and what it adds beyond
    that gain is as large as the jitter itself. Each step that reaches the filter, sign times the weight and the
    boost, is split as K error + q with q uncorrelated with the error (Bussgang), and q / K is passed as input
    noise through the fitted loop. q holds the quantization of the whole jitter at the detector, the weight's
    and the boost's bursts, and the detector's own noise, which the runs without the oscillator's noise also
    count."""
    step = (2.0 * record.early - 1.0) * 2.0 ** record.weight * (1.0 + record.boost)
    error = record.error - np.mean(record.error)
    slope = np.mean(step * error) / np.mean(error * error)
    if not math.isfinite(slope) or slope == 0:
        raise BenchError("the detector's decisions are not correlated with the phase error")
    frequency, density = model.periodogram((step - slope * error) / slope)
    return frequency[1:], density[1:] * np.abs(model.linear_transfer(frequency[1:], gain, KI, kr)) ** 2, slope


def jitter_figures(params, sources, sweep, rejection, folder, corner, gain, kr):
    f_out = TARGETS[8]
    low, high = PROFILE_GRID[0], PROFILE_GRID[-1]
    step = math.sqrt(PROFILE_GRID[1] / PROFILE_GRID[0])
    edges = np.concatenate(([PROFILE_GRID[0] / step], PROFILE_GRID * step))

    def profile_of(record):
        frequency, density = model.periodogram(record.output)
        centres, means = model.binned_density(frequency, density, edges)
        if centres.size != PROFILE_GRID.size:
            raise BenchError(f"the record's periodogram fills {centres.size} of {PROFILE_GRID.size} bins")
        return means

    # whole loop, every source at once
    record = model.settled_record(params, 8, TRANSFER_SEED, 1.0, length=JITTER_LENGTH)
    total = model.integrated_jitter(record.output)
    columns = {"total": profile_of(record)}

    # the detector's quantization of the whole jitter, from the same record
    frequency, density, slope = quantization_density(record, gain, kr)
    centres, means = model.binned_density(frequency, density, edges)
    if centres.size != PROFILE_GRID.size:
        raise BenchError(f"the quantization density fills {centres.size} of {PROFILE_GRID.size} bins")
    columns["quantization"] = means
    print(f"gain of the weighted decisions in the settled record {abs(slope) * 1e-12:.4f} per ps, against sqrt(2/pi) over the rms at "
          f"the detector for a gaussian error")

    # the loop's own sources switched on in turn
    steps = [("dither", model.noiseless(params)), ("detector", model.noiseless(params, sigma=True)),
             ("reference", model.noiseless(params, sigma=True, reference=True))]
    previous = np.zeros(PROFILE_GRID.size)
    own = {}
    for name, quiet in steps:
        density = profile_of(model.settled_record(quiet, 8, TRANSFER_SEED, 1.0, length=JITTER_LENGTH))
        columns[name] = np.maximum(density - previous, 1e-40)
        own[name] = density
        previous = density

    # oscillator sources through the measured rejection
    held = np.clip(np.log(PROFILE_GRID), math.log(sweep[0]), math.log(sweep[-1]))
    suppression = np.exp(np.interp(held, np.log(sweep), np.log(rejection))) ** 2
    parts = {}
    for name, source in sources.items():
        columns[name] = suppression * free_time_density(source, PROFILE_GRID, f_out)
        parts[name] = [jitter.integrate(PROFILE_GRID, model.phase_noise_dbc(np.maximum(suppression * free_time_density(
            source, PROFILE_GRID, f_out, part), 1e-50), f_out), f_out, low, high) for part in ("flicker", "thermal")]

    path = Path(folder) / "phase_noise.csv"
    # a source far below the others is written at a floor of about -300 dBc/Hz
    jitter.write_profile(path, PROFILE_GRID, {name: model.phase_noise_dbc(np.maximum(values, 1e-50), f_out)
                                              for name, values in columns.items()}, f_out, corner,
                         lines=[f"closed loop at the settled gain, seed {TRANSFER_SEED}, {JITTER_LENGTH} cycles",
                                "oscillator sources through the model's measured rejection, the loop's own "
                                "sources from its records"])
    try:
        _, lines = jitter.report(jitter.read_profile(path))
    except jitter.ProfileError as problem:
        raise BenchError(str(problem)) from None

    print(f"output phase noise by source, estimates from simulated sensitivities and device noise, "
          f"written to {path}:")
    for name, source in sources.items():
        free = model.phase_noise_dbc(free_time_density(source, np.array([1e6]), f_out), f_out)[0]
        flicker, thermal = parts[name]
        print(f"  {name}: {free:.1f} dBc/Hz at 1 MHz free running; closed loop {flicker * 1e12:.3f} ps from "
              f"flicker, {thermal * 1e12:.3f} ps thermal ({source.description})")
    for line in lines[1:]:
        print(line)
    print(f"  the loop's own sources come from noiseless records with the detector's {params.detector_sigma_s * 1e12:.4f}"
          f" ps and the reference's {params.ref_jitter_s * 1e12:.2f} ps added in turn; the dither record has no "
          f"random source and is the loop's deterministic bang-bang and sigma-delta pattern")
    print(f"integrated random jitter below: estimate from simulated sensitivities and device noise, through the "
          f"model, {low / 1e3:g} kHz to {high / 1e6:g} MHz at {f_out / 1e9:.1f} GHz")
    print(f"jitter_ps = {total * 1e12:.4f}")


def flag_figure(flag, cycles=LOCK_CYCLES):
    """The lock flag's time (s) and whether it held, with the run's length standing for a flag not held to the end."""
    if flag is None:
        return cycles * model.T_REF, False
    return flag, True


def print_flag(ratio, seed, flag, reason="the flag is not held to the end of the run"):
    value, held = flag_figure(flag)
    if held:
        print(f"  lock flag at {MODES[ratio]}, seed {seed}: held from {value * 1e6:.3f} us to the end of the run")
    else:
        print(f"  lock flag at {MODES[ratio]}, seed {seed}: {reason}, so the run's length of {value * 1e6:.1f} us "
              f"stands as a bound that fails the row")
    print(f"lock_flag_us = {value * 1e6:.4f}")


def lock_figures(params):
    print(f"lock time: the later of the noiseless run's phase error within 5 ps on every edge to the end of the run "
          f"and the noisy run's {model.SETTLED_MEAN}-edge mean within 5 ps for {LOCK_WINDOW} edges. The ÷6 and ÷10 "
          f"runs scale the oscillator's frequency noise from 3.2 GHz by the larger of f/3.2 GHz and its square. "
          f"The lock flag's time is that of the noisy run, from reset")
    for ratio, name in ((8, "lock_time_us"), (6, "lock_time_div6_us"), (10, "lock_time_div10_us")):
        scaled = model.at_ratio(params, ratio)
        for seed in LOCK_SEEDS:
            try:
                lock = model.cold_lock_time(scaled, ratio, seed, LOCK_CYCLES, LOCK_WINDOW)
            except model.ModelError as problem:
                # an unsettled seed is printed at the run's length, a bound that fails the row
                print(f"{name} seed {seed}: {problem} within {LOCK_CYCLES * model.T_REF * 1e6:.1f} us")
                print(f"{name} = {LOCK_CYCLES * model.T_REF * 1e6:.4f}")
                print_flag(ratio, seed, None, "the run did not settle")
                continue
            late = lock.record.error[-LOCK_WINDOW:]
            try:
                every = f"{model.lock_time(lock.record.error, window=LOCK_WINDOW) * 1e6:.3f} us"
            except model.ModelError:
                every = "not within the run"
            flag = "not held to the end" if lock.flag is None else f"{lock.flag * 1e6:.3f} us"
            print(f"  seed {seed}: noiseless {lock.settled * 1e6:.3f} us, noisy mean {lock.mean * 1e6:.3f} us, "
                  f"noisy every edge {every}, lock flag {flag}; last {LOCK_WINDOW} edges "
                  f"{np.std(late) * 1e12:.2f} ps rms, {np.max(np.abs(late)) * 1e12:.2f} ps at most")
            print(f"{name} = {lock.time * 1e6:.4f}")
            print_flag(ratio, seed, lock.flag)


def noise_scales(params):
    """Density factors of the oscillator's noise that halve and double the rms at the detector, with the
    estimate's own, as (label, factor, rms) in rising factor, and the search's settled record at the factor
    found for twice the rms (None where that factor was not a try of its own)."""
    records = {}

    def measure(factor):
        scaled = model.noise_scaled(params, factor)
        record = model.settled_record(scaled, 8, TRANSFER_SEED)
        records[factor] = record
        return model.record_jitter(scaled, record)

    nominal = model.detector_jitter(params, 8, TRANSFER_SEED)
    print(f"noise scales: every frequency-noise and edge-time-noise source of the oscillator (the ring's, the "
          f"chain's and the buffer's) is scaled together in density until the rms at the detector of the settled "
          f"loop halves and doubles, within {SCALE_TOLERANCE:.0%}, in at most {SCALE_TRIES} tries each. The "
          f"reference, the detector's own noise and the dither stay as estimated")
    print(f"  at the estimate the rms at the detector is {nominal * 1e12:.3f} ps")
    scales = [("the estimate", 1.0, nominal)]
    kept = None
    for label, share in RMS_TARGETS:
        records.clear()
        found = model.scale_for_rms(params, 8, TRANSFER_SEED, share * nominal, SCALE_TOLERANCE, SCALE_TRIES,
                                    known=((1.0, nominal),), measure=measure)
        if share == TWICE:
            kept = records.get(found.factor)
        records.clear()
        for count, (factor, rms) in enumerate(found.tries, 1):
            print(f"  {label}, {found.target_s * 1e12:.3f} ps, try {count}: noise at {factor:.4g} of its density, "
                  f"rms at the detector {rms * 1e12:.3f} ps")
        if found.reached:
            print(f"  {label}: noise at {found.factor:.4g} of its density gives {found.rms_s * 1e12:.3f} ps")
        elif found.factor == 0:
            print(f"  {label} is out of reach: with the oscillator's and the chain's noise off, the reference, the "
                  f"detector's own noise and the dither alone leave {found.rms_s * 1e12:.3f} ps at the detector, "
                  f"above the target of {found.target_s * 1e12:.3f} ps. Bandwidth and peaking for {label} are "
                  f"judged at that lowest rms instead")
        else:
            print(f"  {label}: no try came within {SCALE_TOLERANCE:.0%} of {found.target_s * 1e12:.3f} ps in "
                  f"{SCALE_TRIES}, so bandwidth and peaking are judged at the closest, noise at {found.factor:.4g} "
                  f"of its density and {found.rms_s * 1e12:.3f} ps")
        scales.append((label, found.factor, found.rms_s))
    return sorted(scales, key=lambda scale: scale[1]), kept


def transfer_figures(params, scales):
    f_out = TARGETS[8]
    estimate = None
    for label, factor, rms in scales:
        nominal = label == "the estimate"
        scaled = params if nominal else model.noise_scaled(params, factor)
        frequency, transfer, weights, boost = model.settled_transfer(scaled, 8, TRANSFER_SEED, SWEEP_HZ)
        bandwidth, peaking = model.bandwidth_peaking(frequency, np.abs(transfer))
        kr = KR * (2 if boost > 0.5 else 1)
        gain = model.fit_gain(frequency, transfer, KI, kr)
        fitted = model.linear_transfer(frequency, gain, KI, kr)
        misfit = np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(transfer))))
        shares = np.bincount(weights, minlength=9) / weights.size
        print(f"settled loop with the oscillator's and the chain's noise at {factor:.4g} of its density ({label}):")
        print("  weight exponent shares " + ", ".join(f"{exponent}: {share:.4f}"
                                                   for exponent, share in enumerate(shares) if share > 0))
        print(f"  kr boost on for {boost:.1%} of the record")
        print("  jitter transfer (dB) " + ", ".join(f"{f / 1e6:.1f} MHz {20 * math.log10(abs(h)):+.2f}"
                                                  for f, h in zip(frequency, transfer)))
        print(f"  linearised loop gain {gain:.4f} at kr {kr:g}, within {misfit:.2f} dB of the transfer sweep")
        print(f"  bandwidth and peaking below at noise scale {factor:.4g} ({label}), {rms * 1e12:.3f} ps rms at the "
              f"detector")
        print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"peaking_db = {peaking:.3f}")
        if not nominal:
            continue

        def guess(frequency, gain=gain, kr=kr):
            return abs(1 - model.linear_transfer(frequency, gain, KI, kr))

        sweep, rejection = model.rejection(params, 8, TRANSFER_SEED, REJECTION_HZ, guess)
        grid = np.geomspace(10e3, 200e6, 4000)
        bias = model.rejected_jitter(grid, model.bias_density(params, grid, f_out), sweep, rejection)
        linear = model.bias_share(params, gain, KI, kr, f_out)
        print("  ring noise rejection (dB) " + ", ".join(f"{f / 1e6:.2f} MHz {20 * math.log10(r):+.2f}"
                                                       for f, r in zip(sweep, rejection)))
        print("  bias-chain share below, at the estimated noise alone: estimate from .noise times the oscillator "
              f"gain, through the measured rejection ({linear * 1e12:.3f} ps through the linearised loop)")
        print(f"bias_jitter_ps = {bias * 1e12:.4f}")
        estimate = sweep, rejection, gain, kr
    return estimate


# loss of lock at twice the rms: every whole 64-cycle window in track, read against each rule's limit
WINDOW_CYCLES = 64
WINDOW_S = WINDOW_CYCLES * model.T_REF
YEAR_S = 365.25 * 86400
ALARM_SEEDS = tuple(range(21, 37))
ALARM_LENGTH = 1 << 20
COUNT_LIMIT_S = model.T_REF / 2
# the integer parts of acc lie more than 16 lsb apart only when acc itself swings by more than 15
SWING_LIMIT_LSB = 15.0
TAIL_TOP = 0.1
TAIL_FEWEST = 30
TAIL_POINTS = 4
TAIL_DISTINCT = 8


@dataclass
class Tail:
    windows: int
    slope: float
    intercept: float
    low: float
    high: float
    bottom: float
    misfit: float
    last_slope: float
    log10_survival: float


def tail_fit(values, limit, top=TAIL_TOP, fewest=TAIL_FEWEST, points=TAIL_POINTS, distinct=TAIL_DISTINCT):
    """Straight line of log10 survival against a per-window statistic over its upper tail, from survival top
    down to the fewest windows, extrapolated to limit.

    The points are the empirical survival, the share of windows at or above a value, at values spaced evenly
    in log survival, so that every decade weighs alike. A line through the last decade alone is fitted as
    well, and whichever of the two gives the larger survival at the limit is taken, so a tail that flattens
    at its end is not cut short."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as problem:
        raise BenchError(f"window statistics are not numeric: {problem}") from None
    if values.ndim != 1 or values.size == 0:
        raise BenchError("no window statistics to fit")
    if not (np.all(np.isfinite(values)) and np.all(values >= 0)):
        raise BenchError("a window statistic is negative or not finite")
    if not (math.isfinite(limit) and limit > 0):
        raise BenchError(f"limit {limit} is not positive")
    count = values.size
    bottom = fewest / count
    if bottom > top / 10:
        raise BenchError(f"{count} windows hold less than a decade of tail above {fewest} windows")

    levels = np.geomspace(top, bottom, int(points * math.log10(top / bottom)) + 1)
    ordered = np.sort(values)
    at = np.unique(ordered[count - np.round(levels * count).astype(int)])
    survival = np.log10((count - np.searchsorted(ordered, at, side="left")) / count)
    if at.size < distinct:
        raise BenchError(f"the tail holds {at.size} distinct values, fewer than {distinct}")
    slope, intercept = np.polyfit(at, survival, 1)
    if not slope < 0:
        raise BenchError("the survival does not fall over the tail")
    misfit = float(np.max(np.abs(intercept + slope * at - survival)))

    last = survival <= math.log10(bottom) + 1
    last_slope, last_intercept = np.polyfit(at[last], survival[last], 1) if np.sum(last) >= 3 else (slope, intercept)
    log10_survival = intercept + slope * limit
    if last_slope < 0:
        log10_survival = max(log10_survival, last_intercept + last_slope * limit)
    else:
        log10_survival = 0.0
    return Tail(count, float(slope), float(intercept), float(at[0]), float(at[-1]), float(bottom), misfit,
                float(last_slope), float(min(log10_survival, 0.0)))


def log10_years(log10_survival, window=WINDOW_S):
    """Mean interval between windows above the limit, in log10 years, from the log10 survival of a window."""
    return math.log10(window / YEAR_S) - log10_survival


def window_statistics(record, track):
    """Largest |phase error| (s) and swing of acc (lsb) over every whole 64-cycle window in track."""
    whole = record.error.size // WINDOW_CYCLES * WINDOW_CYCLES
    inside = (record.state[:whole] == track).reshape(-1, WINDOW_CYCLES).all(axis=1)
    error = np.abs(record.error[:whole]).reshape(-1, WINDOW_CYCLES).max(axis=1)
    acc = record.acc[:whole].reshape(-1, WINDOW_CYCLES) / 256
    return error[inside], (acc.max(axis=1) - acc.min(axis=1))[inside]


def losses(record, track):
    """Each exit from track, as the largest |phase error| (s) over the two windows before it and the swing
    of acc (lsb) over the window before it."""
    inside = record.state == track
    found = []
    for edge in np.flatnonzero(inside[:-1] & ~inside[1:]) + 1:
        acc = record.acc[max(0, edge - WINDOW_CYCLES):edge + 1] / 256
        found.append((float(np.max(np.abs(record.error[max(0, edge - 2 * WINDOW_CYCLES):edge + 1]))),
                      float(acc.max() - acc.min())))
    return found


def alarm_records(params, seeds=ALARM_SEEDS, length=ALARM_LENGTH):
    """Settled records of the ÷8 loop from cold starts, without modulation, one seed at a time."""
    regs = logic.registers(div_sel=model.DIVIDE_SELECT[8])
    for seed in seeds:
        settle = model.settled_from(params, 8, seed)
        record = model.run(params, regs, settle + length, seed, ratio=8, cold=True)
        yield model.Record(*(getattr(record, name)[settle:] for name in model.Record.__dataclass_fields__))


def false_alarm_figures(params, scales, kept=None, seeds=ALARM_SEEDS, length=ALARM_LENGTH):
    label = next(label for label, share in RMS_TARGETS if share == TWICE)
    _, factor, rms = next(scale for scale in scales if scale[0] == label)
    scaled = model.noise_scaled(params, factor)
    count_windows, swing_windows, found, lengths = [], [], [], []
    track_cycles = 0
    sources = [kept] if kept is not None else []
    for record in itertools.chain(sources, alarm_records(scaled, seeds, length)):
        error, swing = window_statistics(record, logic.TRACK)
        count_windows.append(error)
        swing_windows.append(swing)
        found += losses(record, logic.TRACK)
        track_cycles += int(np.sum(record.state == logic.TRACK))
        lengths.append(record.error.size)
    count_windows, swing_windows = np.concatenate(count_windows), np.concatenate(swing_windows)
    track_s = track_cycles * model.T_REF
    # a record with no window in track bounds the interval by a single window
    bound_s = max(track_s, WINDOW_S)
    reused = f"the noise scale search's own record of {lengths[0]} cycles and " if kept is not None else ""
    print(f"false alarms of loss of lock at {label}, noise at {factor:.4g} of its density and {rms * 1e12:.3f} ps "
          f"at the detector: {len(lengths)} settled records of the ÷8 loop without modulation, {reused}"
          f"{len(lengths) - len(sources)} from cold starts (seeds {seeds[0]} to {seeds[-1]}), {sum(lengths)} cycles "
          f"in all, {track_s * 1e3:.2f} ms and {count_windows.size} whole windows of {WINDOW_CYCLES} cycles in track")

    count_found = sum(1 for error, _ in found if error >= COUNT_LIMIT_S / 2)
    swing_found = sum(1 for _, swing in found if swing > SWING_LIMIT_LSB)
    other_found = sum(1 for error, swing in found if error < COUNT_LIMIT_S / 2 and swing <= SWING_LIMIT_LSB)
    rules = [("count rule", "largest |phase error| in a window", count_windows * 1e12, COUNT_LIMIT_S * 1e12, "ps",
              count_found),
             ("acc-swing rule", "swing of acc in a window", swing_windows, SWING_LIMIT_LSB, "lsb", swing_found)]
    for rule, statistic, values, limit, unit, lost in rules:
        events = lost + int(np.sum(values >= limit))
        if events:
            print(f"  {rule}: false alarms inside the record, {lost} losses of lock and {events - lost} windows at "
                  f"or above {limit:g} {unit}, so the interval is the record's {track_s * 1e3:.2f} ms in track "
                  f"over their number")
            print(f"false_alarm_log10_years = {math.log10(track_s / events / YEAR_S):.3f}")
            continue
        try:
            tail = tail_fit(values, limit)
        except BenchError as problem:
            print(f"  {rule}: the tail of the {statistic} cannot be fitted ({problem}), so the record bounds the "
                  f"interval only by its own {bound_s * 1e3:.4g} ms in track")
            print(f"false_alarm_log10_years = {math.log10(bound_s / YEAR_S):.3f}")
            continue
        print(f"  {rule}: {statistic} over {values.size} windows, {track_s * 1e3:.2f} ms in track, {np.max(values):.4g} "
              f"{unit} at most. Exponential tail log10 survival = "
              f"{tail.intercept:.3f} {tail.slope:+.4f} x, x in {unit} ({tail.last_slope:+.4f} a {unit} over the last "
              f"decade alone), fitted from survival {TAIL_TOP:g} down to {tail.bottom:.2g} over {tail.low:.4g} to "
              f"{tail.high:.4g} {unit} within {tail.misfit:.2f} decades of the points, gives "
              f"10^{tail.log10_survival:.1f} at {limit:g} {unit}. The mean interval between false alarms below is an "
              f"estimate from a tail fit of the model")
        print(f"false_alarm_log10_years = {log10_years(tail.log10_survival):.3f}")
    if other_found:
        print(f"  {other_found} losses of lock inside the record came with neither a phase error of "
              f"{COUNT_LIMIT_S / 2 * 1e12:g} ps nor a swing of acc over {SWING_LIMIT_LSB:g} lsb, so another rule "
              f"of the logic fired, and its interval is the record's time in track over their number")
        print(f"false_alarm_log10_years = {math.log10(track_s / other_found / YEAR_S):.3f}")


@dataclass
class SyntheticSource:
    kind: str
    flicker: np.ndarray
    thermal: np.ndarray
    description: str


def synthetic_sources():
    """The synthetic tables' own ring noise, and a small buffer and chain term, for runs outside signoff."""
    zero = np.zeros(NOISE_GRID.size)
    ring = model.synthetic_params(1.0).white_fm_hz2_per_hz
    return {"ring": SyntheticSource("fm", ring * 1e5 / NOISE_GRID, np.full(NOISE_GRID.size, ring),
                                    "synthetic, -94 dBc/Hz at 1 MHz"),
            "buffer": SyntheticSource("pm", 1e-35 * 1e6 / NOISE_GRID, np.full(NOISE_GRID.size, 1e-35), "synthetic"),
            "chain": SyntheticSource("fm", zero + 1e-300, zero + 1e-300, "synthetic, in the bias noise")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--synthetic", type=float, metavar="SPREAD",
                        help="run the model alone on its own tables at this spread, outside signoff")
    parser.add_argument("--out", default="build/model/synthetic", help="folder for the synthetic run's profile")
    arguments = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    if arguments.synthetic is None:
        env = environment()
        netlist_summary(env["SIGNOFF_NETLIST"])
        folder = Path(env["SIGNOFF_DIR"])
        corner = env["SIGNOFF_CORNER"]
        print(f"corner {corner}, vdd {env['SIGNOFF_VDD']} V; the model takes its parameters from the "
              f"block simulations that follow, all on the schematic")
        params, sources = block_params(env, folder)
    else:
        print(f"synthetic tables at spread {arguments.synthetic:g}: these are no corner's figures")
        params, sources = model.synthetic_params(arguments.synthetic), synthetic_sources()
        folder, corner = Path(arguments.out), "synthetic"
        folder.mkdir(parents=True, exist_ok=True)
        add_oscillator_noise(params, sources)
    print(f"reference jitter {params.ref_jitter_s * 1e12:.2f} ps rms; the oscillator's noise is the chain's, the "
          f"ring's and the buffer's, estimated from .noise and the ring's impulse sensitivity")
    params.white_fm_hz2_per_hz = 0.0

    lock_figures(params)

    # a loop that never settles leaves the settled-loop rows without a figure, so they fail while the lock
    # rows above keep theirs
    scales = None
    try:
        scales, kept = noise_scales(params)
        sweep, rejection, gain, kr = transfer_figures(params, scales)
        jitter_figures(params, sources, sweep, rejection, folder, corner, gain, kr)
    except model.ModelError as problem:
        print(f"the settled loop could not be measured ({problem}), so bandwidth, peaking, bias_jitter and "
              f"jitter are not printed and their rows fail")
    if scales is None:
        print("without the noise scales there is no record at twice the rms, so false_alarm is not printed and "
              "its row fails")
    else:
        try:
            false_alarm_figures(params, scales, kept)
        except model.ModelError as problem:
            print(f"the records at twice the rms could not be made ({problem}), so false_alarm is not printed "
                  f"and its row fails")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
