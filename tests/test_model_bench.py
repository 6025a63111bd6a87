import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.signal import lfilter
from scipy.stats import norm

from wootick import logic, model, model_bench
from wootick.model import ModelError
from wootick.ngspice import BenchError

GRID = np.geomspace(1e3, 1e9, 25)


def noisy_params(sigma=None):
    params = model.synthetic_params(1.0)
    model_bench.add_oscillator_noise(params, model_bench.synthetic_sources())
    if sigma is not None:
        params.detector_sigma_s = sigma
    return params


def densities(params):
    return {"white": params.white_fm_hz2_per_hz, "bias": params.bias_noise.fm_density(GRID),
            "fm": [table(GRID) for table in params.fm_noise], "pm": [table(GRID) for table in params.pm_noise],
            "total": params.fm_density(GRID), "cycle": params.cycle_fm_density(GRID, 3.2e9)}


# scaled copy
def test_scaled_copy_scales_every_source_by_the_factor():
    params = noisy_params()
    before = densities(params)
    assert before["white"] > 0 and before["fm"] and before["pm"]
    after = densities(model.noise_scaled(params, 0.3))
    assert after["white"] == pytest.approx(0.3 * before["white"])
    for name in ("bias", "total", "cycle"):
        assert after[name] == pytest.approx(0.3 * before[name], rel=1e-9)
    for name in ("fm", "pm"):
        assert len(after[name]) == len(before[name])
        for scaled, original in zip(after[name], before[name]):
            assert scaled == pytest.approx(0.3 * original, rel=1e-9)


def test_scaled_copy_leaves_the_original_and_the_loop_sources_untouched():
    params = noisy_params()
    before = densities(params)
    scaled = model.noise_scaled(model.at_ratio(params, 10), 4.0)
    after = densities(params)
    for name in ("bias", "total", "cycle"):
        assert np.array_equal(after[name], before[name])
    assert after["white"] == before["white"]
    for name in ("fm", "pm"):
        for now, then in zip(after[name], before[name]):
            assert np.array_equal(now, then)
    assert scaled.fm_scale == pytest.approx(1.5625) and params.fm_scale == 1.0
    for name in ("detector_sigma_s", "ref_jitter_s", "detector_offset_s", "metastable_s", "bias_settling_s"):
        assert getattr(scaled, name) == getattr(params, name)
    assert np.array_equal(scaled.frequency_table(), params.frequency_table())


def test_scale_zero_switches_the_oscillator_noise_off():
    quiet = model.noise_scaled(noisy_params(), 0)
    assert quiet.bias_noise is None and quiet.fm_noise == () and quiet.pm_noise == ()
    assert np.all(quiet.cycle_fm_density(GRID, 3.2e9) == 0)
    with pytest.raises(ModelError):
        model.noise_scaled(noisy_params(), -0.5)
    with pytest.raises(ModelError):
        model.noise_scaled(noisy_params(), math.nan)


# scale search
def test_search_on_a_known_curve_reaches_both_targets():
    def measure(factor):
        return 1e-12 * math.sqrt(0.16 + 2.09 * factor * (1 + 0.1 * factor))

    nominal = measure(1.0)
    for share in (0.5, 2.0):
        found = model.scale_for_rms(None, 8, 1, share * nominal, 0.03, 8, known=((1.0, nominal),),
                                    measure=measure)
        assert found.reached
        assert found.rms_s == pytest.approx(share * nominal, rel=0.03)
        assert found.rms_s == measure(found.factor)
        assert 1 <= len(found.tries) <= 8


def test_search_that_runs_out_of_tries_returns_its_closest_and_says_so():
    def measure(factor):
        return 1e-12 * (1 + factor) ** 0.05

    found = model.scale_for_rms(None, 8, 1, 2e-12, 0.03, 3, measure=measure)
    assert not found.reached
    assert len(found.tries) == 3
    assert found.rms_s == max(rms for _, rms in found.tries)


def test_search_on_synthetic_params_doubles_the_rms():
    params = noisy_params()
    nominal = model.detector_jitter(params, 8, model_bench.TRANSFER_SEED)
    found = model.scale_for_rms(params, 8, model_bench.TRANSFER_SEED, 2 * nominal, 0.03, 8,
                                known=((1.0, nominal),))
    assert found.reached and found.factor > 1
    again = model.detector_jitter(model.noise_scaled(params, found.factor), 8, model_bench.TRANSFER_SEED)
    assert again == pytest.approx(2 * nominal, rel=0.03)


def test_search_on_synthetic_params_reports_a_half_out_of_reach():
    # the synthetic detector's own 1 ps lies above half of the 1.4 ps at the detector
    params = noisy_params()
    nominal = model.detector_jitter(params, 8, model_bench.TRANSFER_SEED)
    found = model.scale_for_rms(params, 8, model_bench.TRANSFER_SEED, nominal / 2, 0.03, 8,
                                known=((1.0, nominal),))
    assert not found.reached
    assert found.factor == 0 and found.rms_s > nominal / 2 * 1.03
    assert found.tries == [(0.0, found.rms_s)]


def test_search_on_synthetic_params_halves_the_rms_with_a_quiet_detector():
    params = noisy_params(sigma=0.02e-12)
    params.ref_jitter_s = 0.1e-12
    nominal = model.detector_jitter(params, 8, model_bench.TRANSFER_SEED)
    found = model.scale_for_rms(params, 8, model_bench.TRANSFER_SEED, nominal / 2, 0.03, 8,
                                known=((1.0, nominal),))
    assert found.reached and 0 < found.factor < 1
    assert found.rms_s == pytest.approx(nominal / 2, rel=0.03)


# lock flag figure
def test_flag_not_held_gives_the_run_length():
    length = model_bench.LOCK_CYCLES * model.T_REF
    assert model_bench.flag_figure(None) == (length, False)
    assert model_bench.flag_figure(1.25e-6) == (1.25e-6, True)
    assert model_bench.flag_figure(None, 1000) == (1000 * model.T_REF, False)
    assert length * 1e6 > 1.6


def fake_lock(flag):
    zeros = np.zeros(model_bench.LOCK_CYCLES)
    record = model.Record(zeros, zeros, *(np.zeros(zeros.size, dtype=np.int64) for _ in range(8)))
    return model.Lock(1.2e-6, 1.2e-6, 1.1e-6, flag, record)


def flag_figures(text):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("lock_flag_us =")]


def test_lock_figures_print_a_flag_for_every_seed_and_mode(monkeypatch, capsys):
    flags = iter([1.3e-6, None] + [1.4e-6] * 10)
    monkeypatch.setattr(model, "cold_lock_time", lambda *arguments: fake_lock(next(flags)))
    model_bench.lock_figures(model.synthetic_params(1.0))
    text = capsys.readouterr().out
    values = flag_figures(text)
    assert len(values) == 3 * len(model_bench.LOCK_SEEDS)
    assert values[:3] == [1.3, model_bench.LOCK_CYCLES * model.T_REF * 1e6, 1.4]
    lines = text.splitlines()
    bound = lines.index(f"lock_flag_us = {values[1]:.4f}")
    assert "÷8" in lines[bound - 1] and "seed 2" in lines[bound - 1] and "fails the row" in lines[bound - 1]
    assert "÷10" in lines[-2]


def test_unsettled_seed_prints_the_flag_bound(monkeypatch, capsys):
    def unsettled(*arguments):
        raise ModelError("phase never stays within 5.0 ps of lock for 400 cycles")

    monkeypatch.setattr(model, "cold_lock_time", unsettled)
    model_bench.lock_figures(model.synthetic_params(1.0))
    values = flag_figures(capsys.readouterr().out)
    assert values == [model_bench.LOCK_CYCLES * model.T_REF * 1e6] * (3 * len(model_bench.LOCK_SEEDS))


def test_quantization_of_a_gaussian_error_follows_bussgang():
    sigma = 1.5e-12
    error = np.random.default_rng(3).normal(0, sigma, 1 << 16)
    record = SimpleNamespace(error=error, early=(error > 0).astype(float), weight=np.zeros(error.size),
                             boost=np.zeros(error.size))
    frequency, density, slope = model_bench.quantization_density(record, 0.4, model_bench.KR)
    assert slope == pytest.approx(math.sqrt(2 / math.pi) / sigma, rel=0.02)
    assert np.all(np.isfinite(density)) and np.all(density >= 0)

    # inside the loop's band the transfer is near one, so the density is the white (pi/2 - 1) sigma^2
    low = frequency < 1e6
    white = 2 * (math.pi / 2 - 1) * sigma ** 2 / model.F_REF
    assert np.mean(density[low]) == pytest.approx(white, rel=0.15)


def test_decisions_that_ignore_the_error_are_refused():
    record = SimpleNamespace(error=np.zeros(1024), early=np.ones(1024), weight=np.zeros(1024), boost=np.zeros(1024))
    with pytest.raises(model_bench.BenchError):
        model_bench.quantization_density(record, 0.4, model_bench.KR)


# bias walk and the step after fast falls
def stand_in_chain(result):
    return SimpleNamespace(walk_after_fast=lambda env, folder, band, code, vring_v: result, DRIFT_WINDOW=2e-6)


def test_kick_is_the_change_less_the_walk_share():
    kick, walk, tau = 0.35, -43.0, 150e-6
    remainder = math.exp(-2e-6 / tau)
    change = kick * remainder + walk * (1 - remainder)
    assert model_bench.kick_after_fast(change, walk, tau, 2e-6) == pytest.approx(kick, rel=1e-9)
    assert change < kick - 0.5
    assert model_bench.kick_after_fast(change, 0.0, tau, 2e-6) == pytest.approx(change / remainder)
    for garbled in ((math.nan, walk, tau), (change, walk, 0.0), (change, math.inf, tau)):
        with pytest.raises(BenchError):
            model_bench.kick_after_fast(*garbled, 2e-6)


def test_walk_figure_is_the_magnitude_with_the_signed_total_before_it(capsys):
    walk, tau, kick = model_bench.walk_figures(stand_in_chain((-43.2, 170e-6)), {}, ".", 5, 780, 0.34, -0.5)
    lines = capsys.readouterr().out.splitlines()
    assert walk == -43.2 and tau == 170e-6
    assert lines.index("bias_walk_lsb = 43.2000") == 1 and "-43.200 lsb" in lines[0] and "170.0 us" in lines[0]
    assert "bias_walk_tau_us = 170.00" in lines
    assert kick == pytest.approx(model_bench.kick_after_fast(-0.5, -43.2, 170e-6, 2e-6))


@pytest.mark.parametrize("result", [(-1.0,), (-1.0, 150e-6, 0.0), (math.nan, 150e-6), (-1.0, -150e-6),
                                    (-1.0, 0.0), ("x", 150e-6), [-1.0, 150e-6]])
def test_walk_fails_on_a_garbled_result(result):
    with pytest.raises(BenchError):
        model_bench.bias_walk(stand_in_chain(result), {}, ".", 5, 780, 0.34)


def test_walk_fails_without_the_chain_function():
    with pytest.raises(BenchError):
        model_bench.bias_walk(SimpleNamespace(), {}, ".", 5, 780, 0.34)


# tail fit of the loss-of-lock statistics
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_tail_fit_of_an_exponential_extrapolates_within_a_factor_of_two(seed):
    scale = 2.0
    values = np.random.default_rng(seed).exponential(scale, 1 << 18)
    limit = scale * math.log(1e8)
    tail = model_bench.tail_fit(values, limit)
    assert tail.log10_survival == pytest.approx(-8, abs=math.log10(2))
    assert tail.slope == pytest.approx(-1 / (scale * math.log(10)), rel=0.05)
    assert tail.windows == values.size and tail.bottom == pytest.approx(30 / values.size)


def test_tail_fit_of_a_gaussian_is_close_inside_and_conservative_beyond():
    values = np.abs(np.random.default_rng(4).normal(0, 1.5, 1 << 18))
    tail = model_bench.tail_fit(values, 9.0)
    inside = norm.isf(0.5e-3) * 1.5
    assert tail.intercept + tail.slope * inside == pytest.approx(-3, abs=math.log10(2))
    truth = math.log10(2 * norm.sf(6))
    assert truth + 1 < tail.log10_survival < truth + 3


def test_tail_fit_ignores_the_order_of_the_values():
    values = np.random.default_rng(5).exponential(1.0, 20000)
    fits = [model_bench.tail_fit(order, 20.0) for order in (values, np.sort(values), np.sort(values)[::-1])]
    assert fits[0] == fits[1] == fits[2]


@pytest.mark.parametrize("values", [[], np.zeros((100, 100)), ["a"] * 1000, [np.nan] + [1.0] * 9999,
                                    -np.random.default_rng(6).exponential(1.0, 10000),
                                    np.random.default_rng(6).exponential(1.0, 200),
                                    np.round(np.random.default_rng(6).exponential(0.3, 10000)),
                                    np.ones(10000)])
def test_tail_fit_fails_on_garbled_short_or_flat_input(values):
    with pytest.raises(BenchError):
        model_bench.tail_fit(values, 10.0)


def test_interval_of_a_known_survival():
    years = model_bench.log10_years(-20.0)
    assert years == pytest.approx(20 + math.log10(64 * 2.5e-9 / (365.25 * 86400)))
    assert model_bench.log10_years(-15.0) < 1 < model_bench.log10_years(-16.0)


# false-alarm figures from records
def settled_track(seed, cycles=1 << 19, loss_at=None, swing_at=None):
    rng = np.random.default_rng(seed)
    error = rng.normal(0, 3e-12, cycles)
    acc = (512 * 256 + np.round(lfilter([1], [1, -0.95], rng.normal(0, 8, cycles)))).astype(np.int64)
    state = np.full(cycles, logic.TRACK, dtype=np.int64)
    if loss_at is not None:
        error[loss_at - 40:loss_at] = np.linspace(0, 1.2e-9, 40)
        state[loss_at:] = logic.SEARCH
    if swing_at is not None:
        acc[swing_at:swing_at + 10] += 20 * 256
    zeros = np.zeros(cycles, dtype=np.int64)
    return model.Record(error, error, zeros, zeros, state, zeros + 1, zeros, zeros, zeros, acc)


def alarm_figures(monkeypatch, capsys, records):
    monkeypatch.setattr(model_bench, "alarm_records", lambda params, seeds, length: iter(records))
    scales = [("half the rms", 0.2, 0.8e-12), ("the estimate", 1.0, 1.5e-12), ("twice the rms", 4.0, 3e-12)]
    model_bench.false_alarm_figures(model.synthetic_params(1.0), scales, None, seeds=(1, 2, 3, 4), length=1 << 19)
    lines = capsys.readouterr().out.splitlines()
    return [float(line.split("=")[1]) for line in lines if line.startswith("false_alarm_log10_years =")], lines


def test_settled_records_give_passing_figures_from_the_fit(monkeypatch, capsys):
    values, lines = alarm_figures(monkeypatch, capsys, [settled_track(seed) for seed in range(4)])
    assert len(values) == 2 and min(values) > 1
    notes = [line for line in lines if "tail fit of the model" in line]
    assert len(notes) == 2 and "count rule" in notes[0] and "acc-swing rule" in notes[1]
    assert "4 settled records" in lines[0] and "32768 whole windows" in lines[0]


def test_a_loss_of_lock_inside_the_record_fails_the_count_figure(monkeypatch, capsys):
    records = [settled_track(seed) for seed in range(3)] + [settled_track(3, loss_at=40000)]
    values, lines = alarm_figures(monkeypatch, capsys, records)
    assert values[0] < 1 < values[1]
    assert any("false alarms inside the record, 1 losses of lock" in line for line in lines)


def test_a_swing_over_the_limit_inside_the_record_fails_the_swing_figure(monkeypatch, capsys):
    records = [settled_track(0, swing_at=1000)] + [settled_track(seed) for seed in range(1, 4)]
    values, _ = alarm_figures(monkeypatch, capsys, records)
    assert values[1] < 1 < values[0]


def test_a_loss_that_neither_rule_explains_fails_a_figure_of_its_own(monkeypatch, capsys):
    record = settled_track(2, loss_at=40000)
    record.error[39000:40000] = 3e-12
    values, _ = alarm_figures(monkeypatch, capsys, [settled_track(seed) for seed in range(3)] + [record])
    assert len(values) == 3 and values[2] < 1 < min(values[:2])


def test_a_swing_without_a_tail_fails(monkeypatch, capsys):
    flat = [settled_track(seed) for seed in range(4)]
    for record in flat:
        record.acc[:] = 512 * 256
    values, lines = alarm_figures(monkeypatch, capsys, flat)
    assert values[0] > 1 > values[1]
    assert any("cannot be fitted" in line for line in lines)


def test_records_that_never_track_fail_both_figures(monkeypatch, capsys):
    records = [settled_track(seed) for seed in range(4)]
    for record in records:
        record.state[:] = logic.ACQUIRE
    values, _ = alarm_figures(monkeypatch, capsys, records)
    assert len(values) == 2 and max(values) < 1
