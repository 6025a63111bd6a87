import math

import numpy as np
import pytest

from wootick import model, model_bench
from wootick.model import ModelError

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
    record = model.Record(zeros, zeros, *(np.zeros(zeros.size, dtype=np.int64) for _ in range(7)))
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
    from types import SimpleNamespace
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
    from types import SimpleNamespace
    record = SimpleNamespace(error=np.zeros(1024), early=np.ones(1024), weight=np.zeros(1024), boost=np.zeros(1024))
    with pytest.raises(model_bench.BenchError):
        model_bench.quantization_density(record, 0.4, model_bench.KR)
