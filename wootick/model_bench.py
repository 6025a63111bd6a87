import argparse
import hashlib
import importlib
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from wootick import model
from wootick.ngspice import BenchError, environment

TARGETS = {6: 2.4e9, 8: 3.2e9, 10: 4.0e9}
TABLE_CODES = (0, 512, 1023)
SLOPE_SPAN = 32
LOCK_SEEDS = (1, 2, 3, 4)
LOCK_CYCLES = 4000
LOCK_WINDOW = 400
SIGMA_SCALES = (0.5, 1.0, 2.0)
SWEEP_HZ = np.array([1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 17, 20, 25, 30, 40, 60]) * 1e6
REJECTION_HZ = np.array([0.01, 0.03, 0.1, 0.3, 1, 3, 10, 30, 100, 190]) * 1e6
TRANSFER_SEED = 11
KI = 1 / 128
KR = 1 / 4
REFERENCE_JITTER = 0.3e-12


def netlist_summary(path):
    text = Path(path).read_text()
    cells = {cell.lower() for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    needed = {"bias", "band", "dac", "ring", "buffer", "divider", "bbpd"}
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
    kick_lsb, ramp_lsb, ramp_s = model.drift_terms(float(change), float(rate))
    print(f"after fast falls the model takes a kick of {kick_lsb:+.4f} lsb and a ramp of {ramp_lsb * 1e-6:+.4f} lsb/us "
          f"for {ramp_s * 1e6:.2f} us")
    f_target = TARGETS[8]

    params = model.Params(band_codes=TABLE_CODES, band_hz=table, msb_step_error_lsb=errors,
                          fine_slopes=tuple(slopes), detector_offset_s=offset, detector_sigma_s=sigma,
                          metastable_s=seconds, ref_jitter_s=REFERENCE_JITTER,
                          vbp_tau_s=vbp / -math.log(chain.BAND_TOLERANCE), white_fm_hz2_per_hz=0.0,
                          bias_noise=model.BiasNoise(frequency, density, gain),
                          bias_settling_s=settling, fast_kick=kick_lsb * slope / f_target,
                          fast_rate_per_s=ramp_lsb * slope / f_target, fast_ramp_s=ramp_s)
    return params


def lock_figures(params):
    for ratio, name in ((8, "lock_time_us"), (6, "lock_time_div6_us"), (10, "lock_time_div10_us")):
        for seed in LOCK_SEEDS:
            try:
                locked, _ = model.cold_lock_time(params, ratio, seed, LOCK_CYCLES, LOCK_WINDOW)
            except model.ModelError as problem:
                # an unsettled seed is printed at the run's length, a bound that fails the row
                print(f"{name} seed {seed}: {problem} within {LOCK_CYCLES * model.T_REF * 1e6:.1f} us")
                locked = LOCK_CYCLES * model.T_REF
            print(f"{name} = {locked * 1e6:.4f}")


def transfer_figures(params):
    f_out = TARGETS[8]
    for scale in SIGMA_SCALES:
        sigma = params.detector_sigma_s * scale
        total = model.detector_jitter(params, 8, TRANSFER_SEED, scale)
        frequency, transfer, weights, boost = model.settled_transfer(params, 8, TRANSFER_SEED, SWEEP_HZ,
                                                                     sigma_scale=scale)
        bandwidth, peaking = model.bandwidth_peaking(frequency, np.abs(transfer))
        kr = KR * (2 if boost > 0.5 else 1)
        gain = model.fit_gain(frequency, transfer, KI, kr)
        fitted = model.linear_transfer(frequency, gain, KI, kr)
        misfit = np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(transfer))))

        def guess(frequency, gain=gain, kr=kr):
            return abs(1 - model.linear_transfer(frequency, gain, KI, kr))

        sweep, rejection = model.rejection(params, 8, TRANSFER_SEED, REJECTION_HZ, guess, sigma_scale=scale)
        grid = np.geomspace(10e3, 200e6, 4000)
        bias = model.rejected_jitter(grid, model.bias_density(params, grid, f_out), sweep, rejection)
        linear = model.bias_share(params, gain, KI, kr, f_out)
        shares = np.bincount(weights, minlength=9) / weights.size
        print(f"settled loop at detector sigma {sigma * 1e12:.4f} ps ({scale:g} of the estimate):")
        print(f"  rms at the detector {total * 1e12:.3f} ps, its own noise with the loop's dither and bias-chain noise")
        print("  weight exponent shares " + ", ".join(f"{exponent}: {share:.4f}"
                                                   for exponent, share in enumerate(shares) if share > 0))
        print(f"  kr boost on for {boost:.1%} of the record")
        print("  jitter transfer (dB) " + ", ".join(f"{f / 1e6:.1f} MHz {20 * math.log10(abs(h)):+.2f}"
                                                  for f, h in zip(frequency, transfer)))
        print("  ring noise rejection (dB) " + ", ".join(f"{f / 1e6:.2f} MHz {20 * math.log10(r):+.2f}"
                                                       for f, r in zip(sweep, rejection)))
        print(f"  linearised loop gain {gain:.4f} at kr {kr:g}, within {misfit:.2f} dB of the transfer sweep")
        print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"peaking_db = {peaking:.3f}")
        print("  bias-chain share below: estimate from .noise times the oscillator gain, through the measured "
              f"rejection ({linear * 1e12:.3f} ps through the linearised loop)")
        print(f"bias_jitter_ps = {bias * 1e12:.4f}")
        output = model.settled_record(params, 8, TRANSFER_SEED, scale, length=1 << 20).output
        print("  integrated jitter of the output below: estimate from the bias chain's and the detector's .noise, "
              "the reference's 0.3 ps and the loop's dither, without the ring's own noise, so it is not jitter_ps")
        print(f"jitter_without_ring_ps = {model.integrated_jitter(output) * 1e12:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--synthetic", type=float, metavar="SPREAD",
                        help="run the model alone on its own tables at this spread, outside signoff")
    arguments = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    if arguments.synthetic is None:
        env = environment()
        netlist_summary(env["SIGNOFF_NETLIST"])
        folder = Path(env["SIGNOFF_DIR"])
        print(f"corner {env['SIGNOFF_CORNER']}, vdd {env['SIGNOFF_VDD']} V; the model takes its parameters from the "
              f"block simulations that follow, all on the schematic")
        params = block_params(env, folder)
    else:
        print(f"synthetic tables at spread {arguments.synthetic:g}: these are no corner's figures")
        params = model.synthetic_params(arguments.synthetic)
    print(f"reference jitter {params.ref_jitter_s * 1e12:.2f} ps rms; ring noise is not in these runs, "
          f"the oscillator noise is the bias chain's alone")
    params.white_fm_hz2_per_hz = 0.0

    lock_figures(params)
    transfer_figures(params)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
