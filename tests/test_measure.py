import math
from pathlib import Path

import numpy as np
import pytest

from wootick.measure import (
    MeasureError,
    crossings,
    duty_pct,
    edge_counts,
    locked,
    phase_errors,
    power_mw,
    read_wrdata,
    slope_ps_per_cycle,
    spur_dbc,
)

CASES = Path(__file__).parent / "cases"
F_REF = 400e6
T_REF = 1 / F_REF


def square_wave(period, duty, edge, cycles, start=0.0, vdd=0.7, seed=1):
    corners_t = []
    corners_v = []
    for cycle in range(-1, cycles + 1):
        rise = cycle * period
        fall = rise + duty * period
        corners_t += [rise, rise + edge, fall, fall + edge]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t = np.array(corners_t)
    corners_v = np.array(corners_v)

    # uneven steps, with every corner kept so that interpolation stays exact
    rng = np.random.default_rng(seed)
    stop = cycles * period
    t = np.concatenate((rng.uniform(start, stop, 40 * cycles), corners_t, [start, stop]))
    t = np.unique(t[(t >= start) & (t <= stop)])
    return t, np.interp(t, corners_t, corners_v)


def modulated_edges(f_out, ref_periods, amplitude, f_mod=F_REF, phase=0.3, offset=0.0, start=0.0):
    count = round(f_out / F_REF) * ref_periods
    ideal = start + np.arange(count) / (f_out * (1 + offset))
    return ideal + amplitude * np.sin(2 * np.pi * f_mod * ideal + phase)


# wrdata reader

def test_wrdata_reads_columns():
    data = read_wrdata(CASES / "rc.txt", ["v(out)", "I(V1)"], t_end=5e-11)
    assert set(data) == {"time", "v(out)", "I(V1)"}
    assert data["time"] == pytest.approx([0, 1e-11, 2e-11, 3e-11, 4e-11, 5e-11], abs=1e-20)
    assert data["v(out)"][3] == pytest.approx(0.3325)
    assert data["I(V1)"][2] == pytest.approx(-6.65e-4)


def test_wrdata_run_ending_early_fails():
    with pytest.raises(MeasureError, match="before"):
        read_wrdata(CASES / "rc.txt", ["v(out)"], t_end=6e-11)


def test_wrdata_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector"):
        read_wrdata(CASES / "rc.txt", ["v(out)", "v(ring)"])


def test_wrdata_missing_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(CASES / "absent.txt", ["v(out)"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.txt", "empty"),
        ("header_only.txt", "no data rows"),
        ("garbled_number.txt", "non-number"),
        ("not_finite.txt", "not finite"),
        ("short_line.txt", "fields"),
        ("truncated.txt", "fields"),
        ("repeated_time.txt", "not strictly increasing"),
    ],
)
def test_wrdata_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["v(out)"])


# crossings

def test_crossings_rise_and_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 3.5])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_sample_on_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 1.0, 0.0])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_crossings_bad_input_fails():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")


# phase errors

def test_phase_error_positive_when_divided_clock_late():
    ref = np.arange(20) * T_REF
    assert phase_errors(ref, ref + 3e-12) == pytest.approx(np.full(20, 3e-12), abs=1e-18)
    assert phase_errors(ref, ref - 2e-12) == pytest.approx(np.full(20, -2e-12), abs=1e-18)


def test_phase_error_picks_nearest_edge():
    ref = np.arange(10) * T_REF
    div = np.sort(np.concatenate((ref[::2] + 4e-12, ref[1::2] - 6e-12)))
    expected = np.where(np.arange(10) % 2 == 0, 4e-12, -6e-12)
    assert phase_errors(ref, div) == pytest.approx(expected, abs=1e-18)


def test_phase_error_missing_divided_edge_fails():
    ref = np.arange(10) * T_REF
    div = np.delete(ref + 3e-12, 5)
    with pytest.raises(MeasureError, match="reference edge 5"):
        phase_errors(ref, div)


# edge counts

@pytest.mark.parametrize("ratio", [6, 8, 10])
def test_edge_counts_exact_divide(ratio):
    fast = np.arange(40 * ratio) * T_REF / ratio
    slow = fast[::ratio] + 20e-12
    assert np.all(edge_counts(fast, slow) == ratio)


def test_edge_counts_missing_fast_edge():
    fast = np.arange(320) * T_REF / 8
    slow = fast[::8] + 20e-12
    counts = edge_counts(np.delete(fast, 100), slow)
    assert counts[12] == 7
    assert np.all(np.delete(counts, 12) == 8)


def test_edge_counts_missing_slow_edge():
    fast = np.arange(320) * T_REF / 8
    slow = np.delete(fast[::8] + 20e-12, 10)
    counts = edge_counts(fast, slow)
    assert counts[9] == 16
    assert np.all(np.delete(counts, 9) == 8)


# duty cycle

def test_duty_known_value():
    t, v = square_wave(312.5e-12, 0.40, 15e-12, 20)
    assert duty_pct(t, v, 0.35) == pytest.approx(40.0, abs=1e-6)


def test_duty_swapped_edges():
    t, v = square_wave(312.5e-12, 0.40, 15e-12, 20)
    assert duty_pct(t, 0.7 - v, 0.35) == pytest.approx(60.0, abs=1e-6)


def test_duty_uses_whole_periods_only():
    t, v = square_wave(312.5e-12, 0.40, 15e-12, 20, start=50e-12)
    assert v[0] == 0.7
    assert duty_pct(t, v, 0.35) == pytest.approx(40.0, abs=1e-6)
    assert duty_pct(t, 0.7 - v, 0.35) == pytest.approx(60.0, abs=1e-6)


def test_duty_without_whole_period_fails():
    t, v = square_wave(312.5e-12, 0.40, 15e-12, 1)
    with pytest.raises(MeasureError):
        duty_pct(t, v, 0.35)


# reference spur

@pytest.mark.parametrize("f_out", [2.4e9, 3.2e9, 4.0e9])
def test_spur_known_modulation(f_out):
    edges = modulated_edges(f_out, 40, 0.1e-12)
    expected = 20 * math.log10(math.pi * f_out * 0.1e-12)
    assert spur_dbc(edges, F_REF) == pytest.approx(expected, abs=0.05)


def test_spur_at_3g2_with_drift_and_offset():
    edges = modulated_edges(3.2e9, 40, 0.1e-12, phase=2.0, offset=2e-5, start=1.7e-9)
    assert spur_dbc(edges, F_REF) == pytest.approx(-59.95, abs=0.05)


def test_spur_scales_with_amplitude():
    small = spur_dbc(modulated_edges(3.2e9, 40, 0.1e-12), F_REF)
    large = spur_dbc(modulated_edges(3.2e9, 40, 0.2e-12), F_REF)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_ignores_other_frequencies():
    assert spur_dbc(modulated_edges(3.2e9, 40, 0.1e-12, f_mod=F_REF / 2), F_REF) < -100
    assert spur_dbc(modulated_edges(3.2e9, 40, 0.0), F_REF) < -150


def test_spur_partial_reference_period_fails():
    edges = modulated_edges(3.2e9, 41, 0.1e-12)[:-4]
    with pytest.raises(MeasureError, match="whole number"):
        spur_dbc(edges, F_REF)


def test_spur_too_few_edges_fails():
    with pytest.raises(MeasureError, match="too few"):
        spur_dbc(modulated_edges(3.2e9, 1, 0.1e-12), F_REF)


# power

def test_power_constant_current():
    t = np.linspace(0, 2e-9, 101)
    assert power_mw(t, np.full(t.size, -10e-3), 0.7, 0, 2e-9) == pytest.approx(7.0, rel=1e-9)
    assert power_mw(t, np.full(t.size, 10e-3), 0.7, 0, 2e-9) == pytest.approx(-7.0, rel=1e-9)


def test_power_uneven_steps():
    t = np.concatenate((np.linspace(0, 1e-9, 1000), np.linspace(1e-9 + 1e-15, 2e-9, 10)))
    current = np.where(t <= 1e-9, -10e-3, -20e-3)
    assert power_mw(t, current, 0.7, 0, 2e-9) == pytest.approx(10.5, rel=1e-5)
    assert power_mw(t, current, 0.7, 0.5e-9, 2e-9) == pytest.approx(0.7 * 25 / 1.5, rel=1e-5)


def test_power_supply_waveform():
    t = np.linspace(0, 1e-9, 11)
    vdd = np.linspace(0.6, 0.8, 11)
    assert power_mw(t, np.full(11, -10e-3), vdd, 0, 1e-9) == pytest.approx(7.0, rel=1e-9)


def test_power_window_outside_run_fails():
    t = np.linspace(0, 2e-9, 101)
    with pytest.raises(MeasureError):
        power_mw(t, np.full(t.size, -10e-3), 0.7, 1e-9, 3e-9)
    with pytest.raises(MeasureError):
        power_mw(t, np.full(t.size, -10e-3), 0.7, 1e-9, 1e-9)


# slope

def test_slope_sign_and_size():
    values = 40.0 - 4.0 * np.arange(10)
    assert slope_ps_per_cycle(values) == pytest.approx(-4.0)
    assert slope_ps_per_cycle(values[::-1]) == pytest.approx(4.0)


def test_slope_one_value_fails():
    with pytest.raises(MeasureError):
        slope_ps_per_cycle([3.0])


# lock verdict

def test_locked_after_settling():
    errors = np.concatenate(([40.0, -30.0, 20.0, -10.0], np.full(16, 1.0)))
    counts = np.concatenate(([7, 9, 8, 8], np.full(16, 8)))
    assert locked(errors, counts, 8) == (True, 1.0)


@pytest.mark.parametrize("pair", [(4.5, -3.0), (-4.5, 3.0)])
def test_locked_worst_in_both_orders(pair):
    errors = np.zeros(16)
    errors[[3, 11]] = pair
    assert locked(errors, np.full(16, 8), 8) == (True, 4.5)
    assert locked(errors[::-1], np.full(16, 8), 8) == (True, 4.5)


@pytest.mark.parametrize("error", [5.5, -5.5])
def test_locked_error_outside_limit(error):
    errors = np.ones(16)
    errors[7] = error
    assert locked(errors, np.full(16, 8), 8) == (False, 5.5)


def test_locked_on_limit():
    errors = np.full(16, -5.0)
    assert locked(errors, np.full(16, 8), 8) == (True, 5.0)


def test_locked_count_off():
    counts = np.full(20, 8)
    counts[10] = 7
    assert locked(np.zeros(20), counts, 8) == (False, 0.0)
    counts[10] = 8
    counts[2] = 7
    assert locked(np.zeros(20), counts, 8) == (True, 0.0)


def test_locked_short_record_fails():
    with pytest.raises(MeasureError):
        locked(np.zeros(15), np.full(15, 8), 8)
