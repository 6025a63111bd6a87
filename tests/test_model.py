import math
from pathlib import Path
from types import SimpleNamespace

import numba
import numpy as np
import pytest

from wootick import model
from wootick.model import ModelError

CASES = Path(__file__).parent / "cases"

# stand-in for the logic copy: the filter, weight and sigma-delta of the loop with no sequencer
ACC, DAC, BAND, WEIGHT, RUN, SEEN, LAST, DECISIONS, RESIDUE, FAST, LOCK, STATE = range(12)
KI, KR, CODE, PRESET_BAND, PRESET_WEIGHT, ADAPT_OFF = range(6)


@numba.njit
def stub_rising(state, regs, early, div_count, half_count, hold):
    s = -1 if early else 1
    adaptive = state[DECISIONS] >= regs[ADAPT_OFF]
    change = state[SEEN] == 1 and early != state[LAST]
    if not adaptive:
        state[WEIGHT] = regs[PRESET_WEIGHT]
        state[RUN] = 0
    elif change:
        state[WEIGHT] = max(state[WEIGHT] - 1, 0)
        state[RUN] = 1
    elif state[RUN] == 7:
        state[WEIGHT] = min(state[WEIGHT] + 1, 8)
        state[RUN] = 0
    else:
        state[RUN] += 1
    state[ACC] = min(max(state[ACC] + s * (1 << (regs[KI] + state[WEIGHT])), 0), 1023 * 256)
    code = min(max(state[ACC] + s * (1 << (regs[KR] + state[WEIGHT])), 0), 1023 * 256)
    total = state[RESIDUE] + (code & 255)
    state[RESIDUE] = total & 255
    state[DAC] = min((code >> 8) + (total >> 8), 1023)
    state[SEEN] = 1
    state[LAST] = early
    state[DECISIONS] += 1


def stub_registers(code, band, weight=0, adapt_off=0, ki=1, kr=6):
    regs = np.zeros(6, dtype=np.int64)
    regs[[KI, KR, CODE, PRESET_BAND, PRESET_WEIGHT, ADAPT_OFF]] = ki, kr, code, band, weight, adapt_off
    return regs


def stub_reset(regs):
    state = np.zeros(12, dtype=np.int64)
    state[ACC] = regs[CODE] * 256
    state[DAC] = regs[CODE]
    state[BAND] = regs[PRESET_BAND]
    state[WEIGHT] = regs[PRESET_WEIGHT]
    state[STATE] = 4
    return state


STUB = SimpleNamespace(rising=stub_rising, reset=stub_reset, registers=stub_registers, DAC_CODE=DAC, BAND=BAND,
                       FAST=FAST, LOCK=LOCK, WEIGHT_EXP=WEIGHT, STATE=STATE, BOOST=WEIGHT, ACC=ACC)


def target_preset(params, target=3.2e9):
    table = params.frequency_table()
    band = 4
    return band, int(np.searchsorted(table[band], target))


# parameters and tables
def test_synthetic_tables_cover_the_range_with_margin_at_both_spreads():
    for spread in (0.694, 1.405):
        table = model.synthetic_params(spread).frequency_table()
        assert table[0, 0] * 1.03 <= 2.4e9 and table[7, 1023] >= 4.0e9 * 1.03
        top, bottom = table[:-1, -1], table[1:, 0]
        assert np.all(top > bottom)
    # the span is centred on the plan's spreads, so it misses them by as much at each end
    slow = 4.0e9 * 1.03 / model.synthetic_params(0.65).frequency_table()[7, 1023]
    fast = model.synthetic_params(1.5).frequency_table()[0, 0] / (2.4e9 / 1.03)
    assert slow == pytest.approx(fast, rel=2e-3) and slow > 1


def test_typical_band_zero_and_fine_range():
    table = model.synthetic_params(1.0).frequency_table()
    assert table[0, 0] == pytest.approx(1.658e9, rel=0.01)
    assert table[3, 1023] / table[3, 0] == pytest.approx(1.23, abs=0.01)
    assert table[4, 1] / table[3, 1] == pytest.approx(1.165, rel=1e-3)


def test_msb_step_error_moves_only_codes_above_its_point():
    base = model.synthetic_params(1.0)
    errors = np.zeros(model.SWITCH_CODES.size)
    errors[list(model.SWITCH_CODES).index(520)] = 2.0
    stepped = model.Params(base.band_codes, base.band_hz, msb_step_error_lsb=errors)
    plain = model.Params(base.band_codes, base.band_hz).frequency_table()
    table = stepped.frequency_table()
    lsb = plain[2, 520] - plain[2, 519]
    assert table[2, 519] == pytest.approx(plain[2, 519])
    assert table[2, 520] - table[2, 519] == pytest.approx(3 * lsb, rel=1e-6)


def test_bad_tables_fail():
    base = model.synthetic_params(1.0)
    with pytest.raises(ModelError):
        model.Params(base.band_codes, base.band_hz[:7])
    with pytest.raises(ModelError):
        model.Params(base.band_codes[1:], base.band_hz[:, 1:])
    garbled = base.band_hz.copy()
    garbled[3, 2] = np.nan
    with pytest.raises(ModelError):
        model.Params(base.band_codes, garbled)
    falling = base.band_hz.copy()
    falling[3, 2] = falling[3, 1] * 0.9
    with pytest.raises(ModelError):
        model.Params(base.band_codes, falling)


# plant
def test_free_running_plant_slews_at_the_frequency_error():
    params = model.synthetic_params(1.0)
    params.ref_jitter_s = 0.0
    params.white_fm_hz2_per_hz = 0.0
    params.bias_noise = None
    table = params.frequency_table()
    band, code = 4, 300
    plant = model.Plant(params, 8, 1, band=band, code=code, start_phase_s=0.0)
    errors = [plant.advance(band, code)[2] for _ in range(10)]
    slope = 8 / table[band, code] - model.T_REF
    assert np.diff(errors) == pytest.approx(np.full(9, slope), rel=1e-6)


def test_plant_decision_sign():
    params = model.synthetic_params(1.0)
    params.detector_sigma_s = 0.0
    params.ref_jitter_s = 0.0
    params.white_fm_hz2_per_hz = 0.0
    params.bias_noise = None
    table = params.frequency_table()
    band = 4
    code = int(np.searchsorted(table[band], 3.2e9))
    late = model.Plant(params, 8, 1, band=band, code=code, start_phase_s=5e-12)
    early = model.Plant(params, 8, 1, band=band, code=code, start_phase_s=-5e-12)
    assert late.early == 0 and early.early == 1
    assert late.advance(band, code)[1] == 0 and early.advance(band, code)[1] == 1


def test_plant_counts_divided_edges():
    params = model.synthetic_params(1.0)
    params.bias_noise = None
    table = params.frequency_table()
    plant = model.Plant(params, 6, 3, band=7, code=1023)
    counts = [len(plant.advance(7, 1023)[0]) for _ in range(400)]
    expected = 400 * table[7, 1023] * model.T_REF / 6
    assert sum(counts) == pytest.approx(expected, abs=1.5)
    assert set(counts) == {2, 3}


@pytest.mark.parametrize("ratio", [6, 8, 10])
def test_half_rate_edges_fall_on_every_second_ring_cycle(ratio):
    params = quiet_params()
    table = params.frequency_table()
    band, code = 4, 300
    plant = model.Plant(params, ratio, 3, band=band, code=code)
    divided, halves = [], []
    for _ in range(200):
        edges = plant.advance(band, code)[0]
        divided.extend(edges)
        halves.extend(plant.half_times)
    divided, halves = np.array(divided), np.array(halves)
    assert np.diff(halves) == pytest.approx(np.full(halves.size - 1, 2 / table[band, code]), rel=1e-9)
    assert len(halves) == pytest.approx(200 * model.T_REF * table[band, code] / 2, abs=1.5)
    # every divided edge is a half-rate edge, and ratio / 2 half-rate edges lie between two of them
    nearest = np.abs(halves[:, None] - divided[None, :]).min(axis=0)
    assert np.all(nearest < 1e-15)
    between = np.searchsorted(halves, divided[1:] - 1e-15) - np.searchsorted(halves, divided[:-1] - 1e-15)
    assert np.all(between == ratio // 2)


def test_half_rate_count_reads_the_falling_edge():
    params = quiet_params()
    table = params.frequency_table()
    plant = model.Plant(params, 8, 3, band=7, code=1023)
    seen = 0
    for _ in range(50):
        start = plant.time
        plant.advance(7, 1023)
        seen += np.sum(plant.half_times < start + model.T_REF / 2)
        assert plant.half_count == seen
        seen += np.sum(plant.half_times >= start + model.T_REF / 2)
    assert table[7, 1023] * model.T_REF / 2 > 6


def test_band_change_settles_with_the_vbp_time_constant():
    params = model.synthetic_params(1.0)
    params.ref_jitter_s = 0.0
    params.white_fm_hz2_per_hz = 0.0
    params.bias_noise = None
    table = params.frequency_table()
    plant = model.Plant(params, 8, 1, band=3, code=500)
    plant.advance(3, 500)
    frequencies = []
    for _ in range(40):
        plant.advance(4, 500)
        frequencies.append(plant.state[model.FREQUENCY])
    step = table[4, 500] - table[3, 500]
    remaining = (table[4, 500] - np.array(frequencies)) / step
    ratio = remaining[21] / remaining[11]
    assert ratio == pytest.approx(math.exp(-10 * model.T_REF / params.vbp_tau_s), rel=1e-3)


def test_plant_rejects_bad_codes():
    plant = model.Plant(model.synthetic_params(1.0), 8, 1)
    with pytest.raises(ModelError):
        plant.advance(8, 100)
    with pytest.raises(ModelError):
        plant.advance(2, 1024)
    with pytest.raises(ModelError):
        model.Plant(model.synthetic_params(1.0), 7, 1)


def test_frequency_noise_has_the_white_level():
    params = model.synthetic_params(1.0)
    params.bias_noise = None
    noise = model.frequency_noise(params, 1 << 16, 5)
    assert np.std(noise) == pytest.approx(math.sqrt(params.white_fm_hz2_per_hz * model.F_REF / 2), rel=0.02)


# closed loop around the stand-in
def quiet_params():
    params = model.synthetic_params(1.0)
    params.detector_sigma_s = 0.0
    params.ref_jitter_s = 0.0
    params.white_fm_hz2_per_hz = 0.0
    params.bias_noise = None
    return params


@pytest.mark.parametrize("start", [40e-12, -40e-12])
def test_decision_moves_the_phase_two_edges_later(start):
    params = quiet_params()
    table = params.frequency_table()
    band, code = target_preset(params)
    regs = stub_registers(code, band, weight=5, adapt_off=200)
    record = model.run(params, regs, 12, 1, cold=False, start_phase_s=start, logic=STUB)

    # the start phase is set one edge before the first, so edge 0 still runs at the preset code
    assert record.error[0] - start == pytest.approx(8 / table[band, code] - model.T_REF, abs=1e-16)
    kick = 8 if start > 0 else -8
    assert abs(record.code[0] - code - kick) <= 1
    # the error of an edge that falls after the reference edge is read with the last cycle's frequency
    for k in range(6):
        slew = record.error[k + 1] - record.error[k]
        assert slew == pytest.approx(8 / table[band, record.code[k]] - model.T_REF, rel=0.03)
    assert np.sign(record.error[6] - record.error[0]) == -np.sign(start)


def test_loop_locks_and_hunts_around_the_switching_point():
    params = model.synthetic_params(1.0)
    band, code = target_preset(params)
    regs = stub_registers(code - 20, band, weight=5, adapt_off=0)
    record = model.run(params, regs, 4000, 2, cold=False, start_phase_s=30e-12, logic=STUB)
    settled = record.error[2000:]
    assert abs(np.mean(settled)) < 1e-12
    assert np.std(settled) < 4e-12


# measurements
def test_lock_time_finds_the_start_of_the_settled_window():
    errors = np.full(1000, 1e-12)
    errors[:100] = 20e-12
    errors[300] = -6e-12
    assert model.lock_time(errors, window=400) == pytest.approx(301 * model.T_REF)
    assert model.lock_time(errors, window=150) == pytest.approx(100 * model.T_REF)


def test_lock_time_on_the_mean_ignores_random_jitter_but_not_a_step():
    rng = np.random.default_rng(3)
    errors = 2e-12 * rng.standard_normal(2000)
    errors[:100] += 30e-12
    assert np.max(np.abs(errors[100:])) > 5e-12
    with pytest.raises(ModelError):
        model.lock_time(errors, window=1500)
    settled = model.lock_time(errors, window=1500, average=16)
    assert 100 * model.T_REF <= settled <= 116 * model.T_REF

    offset = errors.copy()
    offset[1000:] += 6e-12
    with pytest.raises(ModelError):
        model.lock_time(offset, window=1500, average=16)


def test_lock_time_mean_counts_edges_before_its_first_full_mean_as_outside():
    errors = np.zeros(500)
    assert model.lock_time(errors, window=400, average=16) == pytest.approx(15 * model.T_REF)
    with pytest.raises(ModelError):
        model.lock_time(errors, window=400, average=0)
    with pytest.raises(ModelError):
        model.lock_time(errors, window=400, average=2.5)


def test_lock_time_to_the_end_sees_a_late_offset():
    errors = np.zeros(2000)
    errors[:100] = 20e-12
    assert model.lock_time(errors, window=400, to_end=True) == pytest.approx(100 * model.T_REF)
    errors[1000:] += 6e-12
    assert model.lock_time(errors, window=400) == pytest.approx(100 * model.T_REF)
    with pytest.raises(ModelError):
        model.lock_time(errors, window=400, to_end=True)


@pytest.mark.parametrize("frequency", [25e6, 50e6])
def test_fast_limit_cycle_passes_the_mean_but_not_every_edge(frequency):
    cycle = 8e-12 * np.sin(2 * np.pi * frequency * np.arange(2000) * model.T_REF)
    assert model.lock_time(cycle, window=400, average=16) == pytest.approx(15 * model.T_REF)
    with pytest.raises(ModelError):
        model.lock_time(cycle, window=400, to_end=True)


def test_flag_time_needs_the_flag_held_to_the_end():
    assert model.flag_time([0, 0, 1, 1, 0, 1, 1]) == pytest.approx(5 * model.T_REF)
    assert model.flag_time([1, 1, 1]) == 0.0
    assert model.flag_time([0, 1, 0]) is None


def test_noise_scale_follows_the_ratio():
    params = model.synthetic_params(1.0)
    assert model.at_ratio(params, 8).fm_scale == pytest.approx(1.0)
    assert model.at_ratio(params, 6).fm_scale == pytest.approx(0.75)
    assert model.at_ratio(params, 10).fm_scale == pytest.approx(1.5625)
    assert params.fm_scale == 1.0
    scaled = model.at_ratio(params, 10)
    assert scaled.fm_density(np.array([1e6]))[0] == pytest.approx(1.5625 * params.fm_density(np.array([1e6]))[0])


def test_noiseless_copy_keeps_the_tables():
    params = model.synthetic_params(1.0)
    quiet = model.noiseless(params, sigma=True)
    assert quiet.bias_noise is None and quiet.ref_jitter_s == 0 and quiet.white_fm_hz2_per_hz == 0
    assert quiet.detector_sigma_s == params.detector_sigma_s
    assert params.bias_noise is not None and params.ref_jitter_s > 0


def test_lock_time_fails_when_never_settled():
    errors = np.full(1000, 1e-12)
    errors[::300] = 6e-12
    with pytest.raises(ModelError):
        model.lock_time(errors, window=400)
    with pytest.raises(ModelError):
        model.lock_time(np.full(1000, np.nan), window=400)
    with pytest.raises(ModelError):
        model.lock_time(errors[:100], window=400)
    with pytest.raises(ModelError):
        model.lock_time(["1e-12", "x"] * 300, window=400)


def test_tone_reads_amplitude_and_phase():
    index = np.arange(4096)
    frequency = 25 * model.F_REF / 4096
    values = 3e-12 * np.sin(2 * np.pi * frequency * index / model.F_REF) + 1e-12 * np.cos(0.3 * index)
    amplitude = model.tone(values, frequency)
    assert abs(amplitude) == pytest.approx(3e-12, rel=0.02)
    assert np.angle(amplitude) == pytest.approx(-np.pi / 2, abs=0.02)
    with pytest.raises(ModelError):
        model.tone(values, frequency * 1.01)
    values[7] = np.nan
    with pytest.raises(ModelError):
        model.tone(values, frequency)


def test_bandwidth_and_peaking_of_a_second_order_response():
    # second order with zeta 0.5: peaking 1.25 dB, -3 dB at 1.27 times the natural frequency
    natural = 10e6
    frequency = np.geomspace(0.5e6, 60e6, 200)
    s = 1j * frequency / natural
    magnitude = np.abs(1 / (s ** 2 + s + 1))
    bandwidth, peaking = model.bandwidth_peaking(frequency, magnitude)
    assert peaking == pytest.approx(1.249, abs=0.01)
    assert bandwidth == pytest.approx(1.272 * natural, rel=0.01)


def test_bandwidth_fails_on_a_short_or_garbled_sweep():
    frequency = np.array([1e6, 2e6, 4e6, 8e6])
    with pytest.raises(ModelError):
        model.bandwidth_peaking(frequency, np.array([1.0, 1.1, 0.9, 0.8]))
    with pytest.raises(ModelError):
        model.bandwidth_peaking(frequency[::-1], np.array([1.0, 0.9, 0.5, 0.2]))
    with pytest.raises(ModelError):
        model.bandwidth_peaking(frequency, np.array([0.5, 0.4, 0.3, 0.2]))
    with pytest.raises(ModelError):
        model.bandwidth_peaking(frequency, np.array([1.0, np.nan, 0.5, 0.2]))


def test_integrated_jitter_of_tones_inside_and_outside_the_band():
    index = np.arange(1 << 18)
    inside = 2e-12 * np.sin(2 * np.pi * 1e6 * index / model.F_REF)
    outside = 5e-12 * np.sin(2 * np.pi * 2e3 * index / model.F_REF)
    assert model.integrated_jitter(inside + outside) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)
    assert model.integrated_jitter(2 * inside) == pytest.approx(2 * 2e-12 / math.sqrt(2), rel=0.02)


def test_integrated_jitter_of_white_phase_counts_only_its_band():
    phase = 1e-12 * np.random.default_rng(3).standard_normal(1 << 18)
    share = (100e6 - 10e3) / (model.F_REF / 2)
    expected = 1e-12 * math.sqrt(share)
    assert model.integrated_jitter(phase, high=100e6) == pytest.approx(expected, rel=0.03)
    with pytest.raises(ModelError):
        model.integrated_jitter(phase[:1000])
    with pytest.raises(ModelError):
        model.integrated_jitter(phase, high=300e6)


def test_integrate_density_of_a_flat_density():
    frequency = np.geomspace(1e3, 1e9, 61)
    density = np.full(61, 1e-30)
    assert model.integrate_density(frequency, density) == pytest.approx(math.sqrt(1e-30 * (200e6 - 10e3)), rel=1e-3)
    with pytest.raises(ModelError):
        model.integrate_density(frequency[20:], density[20:])
    density[5] = -1
    with pytest.raises(ModelError):
        model.integrate_density(frequency, density)


def test_fitted_gain_recovers_the_linear_loop():
    frequency = np.geomspace(1e6, 60e6, 12)
    transfer = model.linear_transfer(frequency, 0.37, 1 / 128, 1 / 4)
    assert model.fit_gain(frequency, transfer, 1 / 128, 1 / 4) == pytest.approx(0.37, rel=0.01)
    double = model.linear_transfer(frequency, 0.74, 1 / 128, 1 / 4)
    assert model.fit_gain(frequency, double, 1 / 128, 1 / 4) == pytest.approx(0.74, rel=0.01)


def test_cold_bias_settles_with_fast_high_and_stalls_with_fast_low():
    params = quiet_params()
    table = params.frequency_table()
    band, code = 4, 300
    tau = params.bias_settling_s / math.log(1000)
    deficits = {}
    for fast in (1, 0):
        plant = model.Plant(params, 8, 1, band=band, code=code, cold=True)
        frequencies = []
        for _ in range(30):
            plant.advance(band, code, fast=fast)
            frequencies.append(plant.state[model.FREQUENCY])
        deficits[fast] = 1 - np.array(frequencies) / table[band, code]
    assert deficits[1][20] / deficits[1][10] == pytest.approx(math.exp(-10 * model.T_REF / tau), rel=1e-3)
    assert deficits[0][20] / deficits[0][10] == pytest.approx(math.exp(-10 * model.T_REF / params.bias_filter_tau_s),
                                                             rel=1e-3)


def walk_shifts(params, band, code, falls, cycles):
    """Relative frequency shift on every cycle with fast low, after fast high for a cycle before each fall."""
    table = params.frequency_table()
    plant = model.Plant(params, 8, 1, band=band, code=code)
    shifts = []
    for _ in range(falls):
        plant.advance(band, code, fast=1)
        shifts.append([])
        for _ in range(cycles):
            plant.advance(band, code, fast=0)
            shifts[-1].append(plant.state[model.FREQUENCY] / table[band, code] - 1)
    return plant, np.array(shifts)


def expected_walk(kick, walk, tau, cycles):
    """Mean shift over each cycle after the fall, with the step relaxing toward the walk."""
    start = np.arange(cycles) * model.T_REF
    return walk + (kick - walk) * np.exp(-start / tau) * tau / model.T_REF * (1 - math.exp(-model.T_REF / tau))


@pytest.mark.parametrize("kick, walk", [(3e-4, -8e-4), (-1e-4, 5e-4)])
def test_walk_after_fast_falls_relaxes_from_the_kick_to_the_walk(kick, walk):
    params = quiet_params()
    params.fast_kick, params.walk, params.walk_tau_s = kick, walk, 2e-6
    tau_cycles = 800
    _, shifts = walk_shifts(params, 4, 300, 1, 5 * tau_cycles)
    shifts = shifts[0]
    assert shifts == pytest.approx(expected_walk(kick, walk, 2e-6, shifts.size), rel=1e-6, abs=1e-12)

    # a third of the way after one time constant, within 1 % of the walk after five, sign kept
    assert (shifts[tau_cycles] - walk) / (kick - walk) == pytest.approx(math.exp(-1), rel=0.01)
    assert shifts[-1] == pytest.approx(walk, rel=0.01)
    assert np.sign(shifts[-1]) == np.sign(walk)
    assert shifts[0] == pytest.approx(kick, rel=0.01)


def test_fast_high_clears_the_walk_and_a_new_fall_starts_it_again():
    params = quiet_params()
    params.fast_kick, params.walk, params.walk_tau_s = 3e-4, -8e-4, 2e-6
    table = params.frequency_table()
    plant, shifts = walk_shifts(params, 4, 300, 2, 2000)
    assert shifts[1] == pytest.approx(shifts[0], rel=1e-9, abs=1e-15)
    plant.advance(4, 300, fast=1)
    assert plant.state[model.FREQUENCY] == table[4, 300]


def test_walk_takes_the_whole_run_and_is_off_without_a_fall():
    params = quiet_params()
    params.fast_kick, params.walk, params.walk_tau_s = 0.0, -4e-4, 150e-6
    _, shifts = walk_shifts(params, 4, 300, 1, 20000)
    assert shifts[0][-1] == pytest.approx(-4e-4 * (1 - math.exp(-20000 * model.T_REF / 150e-6)), rel=0.01)

    # a warm start with fast low from the first edge has no fall, so the table stands
    table = params.frequency_table()
    plant = model.Plant(params, 8, 1, band=4, code=300)
    for _ in range(100):
        plant.advance(4, 300, fast=0)
    assert plant.state[model.FREQUENCY] == table[4, 300]


def test_synthetic_walk_is_two_lsb_down_over_150_us():
    params = model.synthetic_params(1.0)
    table = params.frequency_table()
    band, code = model.preset_for(params, 3.2e9)
    lsb = np.gradient(table[band])[code] / 3.2e9
    assert params.walk / lsb == pytest.approx(-2, abs=0.1)
    assert params.fast_kick / lsb == pytest.approx(1.1, abs=0.1)
    assert params.walk_tau_s == 150e-6


@pytest.mark.parametrize("name, value", [("walk", math.nan), ("fast_kick", math.inf), ("walk_tau_s", 0.0),
                                         ("walk_tau_s", -1e-6)])
def test_walk_parameters_that_are_not_usable_fail(name, value):
    with pytest.raises(ModelError):
        model.Params(**{**model.synthetic_params(1.0).__dict__, name: value})


def test_record_carries_acc_of_every_cycle():
    params = quiet_params()
    band, code = target_preset(params)
    regs = stub_registers(code - 20, band, weight=5, adapt_off=0)
    record = model.run(params, regs, 400, 2, cold=False, start_phase_s=30e-12, logic=STUB)
    assert record.acc.shape == record.code.shape and record.acc.dtype == np.int64
    # the code is acc's integer part plus the proportional step, 2^(kr + w) fractions at most
    steps = np.abs(record.code - record.acc / 256)
    assert np.all(steps <= 2.0 ** (6 + record.weight) / 256 + 1)
    assert record.acc[0] != record.acc[-1]


# dac step errors from the oscillator bench's currents
def fake_tuning(planted, garble=False):
    pairs = [(7, 8)] + [(32 * unit + 7, 32 * unit + 8) for unit in range(1, 32)]
    pairs += [(32 * unit + 23, 32 * unit + 24) for unit in range(32)]

    def currents(env, folder, name, band, codes, vring):
        codes = np.asarray(codes)
        values = 3e-6 + 0.5e-9 * (codes + 16)
        for code, error in planted.items():
            values = values + 0.5e-9 * error * (codes >= code)
        if garble:
            values[5] = np.nan
        return values

    return SimpleNamespace(switching_points=lambda: sorted(pairs, reverse=True), dac_currents=currents)


def test_step_errors_land_on_their_switching_points():
    from wootick import model_bench
    errors = model_bench.msb_step_errors(fake_tuning({520: -1.5, 24: 0.7}), {}, "", 3, 0.3)
    assert errors.shape == model.SWITCH_CODES.shape
    # the lsb is read from codes 0 and 1023, so it carries the planted errors too
    lsb = 1 + (0.7 - 1.5) / 1023
    assert errors[list(model.SWITCH_CODES).index(520)] == pytest.approx((1 - 1.5) / lsb - 1, abs=1e-9)
    assert errors[list(model.SWITCH_CODES).index(24)] == pytest.approx((1 + 0.7) / lsb - 1, abs=1e-9)
    others = np.delete(errors, [list(model.SWITCH_CODES).index(520), list(model.SWITCH_CODES).index(24)])
    assert np.all(np.abs(others) < 1e-3)


def test_step_errors_fail_on_a_garbled_current():
    from wootick import model_bench
    with pytest.raises(model_bench.BenchError):
        model_bench.msb_step_errors(fake_tuning({}, garble=True), {}, "", 3, 0.3)


def test_rejected_jitter_scales_with_the_rejection():
    frequency = np.geomspace(1e3, 1e9, 200)
    density = np.full(frequency.size, 1e-30)
    sweep = np.array([1e4, 1e6, 2e8])
    flat = model.rejected_jitter(frequency, density, sweep, np.ones(3))
    assert flat == pytest.approx(math.sqrt(1e-30 * (200e6 - 10e3)), rel=1e-3)
    half = model.rejected_jitter(frequency, density, sweep, np.full(3, 0.5))
    assert half == pytest.approx(flat / 2, rel=1e-6)
    with pytest.raises(ModelError):
        model.rejected_jitter(frequency, density, sweep[::-1], np.ones(3))
    with pytest.raises(ModelError):
        model.rejected_jitter(frequency, density, sweep, np.array([1.0, 0.0, 1.0]))


def test_rejection_of_ring_modulation_follows_the_loop():
    params = model.synthetic_params(1.0)
    params.bias_noise = None
    sweep = np.array([30e3, 100e6])
    linear = lambda f: abs(1 - model.linear_transfer(f, 0.4, 1 / 128, 1 / 4))
    frequency, magnitude = model.rejection(params, 8, 3, sweep, linear, settle=3000, length=1 << 16)
    expected = linear(frequency[0])

    # slow modulation is tracked out, fast modulation passes to the output
    assert magnitude[0] == pytest.approx(expected, rel=0.5)
    assert magnitude[1] == pytest.approx(1.0, abs=0.25)


def test_peaking_takes_the_higher_of_two_peaks_in_either_order():
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 8e6, 16e6])
    first = np.array([1.0, 1.3, 1.0, 1.1, 1.0, 0.6, 0.3])
    second = np.array([1.0, 1.1, 1.0, 1.3, 1.0, 0.6, 0.3])
    for magnitude in (first, second):
        assert model.bandwidth_peaking(frequency, magnitude)[1] == pytest.approx(20 * math.log10(1.3))


# edge-time and added frequency noise

def noiseless_oscillator():
    params = model.synthetic_params(1.0)
    params.white_fm_hz2_per_hz = 0.0
    params.bias_noise = None
    return params


def test_edge_time_noise_comes_back_as_its_own_density():
    params = noiseless_oscillator()
    sigma = 1e-12
    grid = np.geomspace(1e3, 1e9, 31)
    params.pm_noise = (model.NoiseTable(grid, np.full(grid.size, 2 * sigma ** 2 / model.F_REF), "buffer"),)
    noise = model.frequency_noise(params, 1 << 16, 3, f_out=3.2e9)
    phase = np.cumsum(noise) * model.T_REF / 3.2e9
    assert np.std(np.diff(phase)) == pytest.approx(math.sqrt(2) * sigma, rel=0.03)
    assert np.all(params.fm_density(grid) == 0)


def test_added_frequency_noise_adds_to_the_white_level():
    params = noiseless_oscillator()
    grid = np.geomspace(1e3, 1e9, 31)
    params.fm_noise = (model.NoiseTable(grid, np.full(grid.size, 4e3), "ring"),
                       model.NoiseTable(grid, np.full(grid.size, 12e3), "other"))
    assert params.fm_density(np.array([1e5, 1e7])) == pytest.approx([16e3, 16e3])
    noise = model.frequency_noise(params, 1 << 16, 5)
    assert np.std(noise) == pytest.approx(math.sqrt(16e3 * model.F_REF / 2), rel=0.02)


def test_noise_table_interpolates_in_log_log_and_holds_its_ends():
    table = model.NoiseTable([1e3, 1e5], [1e-10, 1e-14], "flicker")
    assert table(np.array([1e4]))[0] == pytest.approx(1e-12)
    assert table(np.array([10.0, 1e9])) == pytest.approx([1e-10, 1e-14])
    with pytest.raises(model.ModelError):
        model.NoiseTable([1e3, 1e3], [1.0, 1.0])
    with pytest.raises(model.ModelError):
        model.NoiseTable([1e3, 1e4], [1.0, -1.0])


def test_phase_noise_of_a_known_time_density():
    # 1 ps rms white over 200 MHz at 3.2 GHz
    density = 2 * (1e-12) ** 2 / 400e6
    expected = 10 * math.log10((2 * math.pi * 3.2e9) ** 2 * density / 2)
    assert model.phase_noise_dbc(density, 3.2e9) == pytest.approx(expected)
    assert model.phase_noise_dbc(density, 6.4e9) == pytest.approx(expected + 6.0206, abs=1e-3)


def test_binned_density_keeps_the_mean_and_drops_empty_bins():
    frequency = np.arange(1.0, 101.0)
    density = np.where(frequency < 50, 1.0, 3.0)
    centres, means = model.binned_density(frequency, density, [1, 50, 101, 200])
    assert means == pytest.approx([1.0, 3.0])
    assert centres == pytest.approx([math.sqrt(50), math.sqrt(50 * 101)])
