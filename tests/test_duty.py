from pathlib import Path

import numpy as np
import pytest

from wootick.duty import ShortRun, check_settled, duty_reading, read_duty, seed_start
from wootick.measure import MeasureError
from wootick.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
PERIOD = 312.5e-12
VDD = 0.7


def clock(duty, cycles=20, edge=20e-12, step=1e-12):
    """Trapezoid clock with mid-swing rises at k*PERIOD and the fall of cycle k at duty(k) of its period."""
    corners_t, corners_v = [], []
    for cycle in range(-1, cycles + 1):
        rise = cycle * PERIOD
        fall = rise + duty(cycle) * PERIOD
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0, cycles * PERIOD, step)
    return t, np.interp(t, corners_t, corners_v)


# known answers

def test_duty_and_frequency_known():
    t, v = clock(lambda cycle: 0.40)
    reading = duty_reading(t, v, VDD / 2, 1e-9)
    assert reading["duty_pct"] == pytest.approx(40.0, abs=1e-6)
    assert reading["freq_hz"] == pytest.approx(3.2e9, rel=1e-9)
    assert reading["halves_pct"] == pytest.approx((40.0, 40.0), abs=1e-6)


def test_duty_swapped_edges():
    t, v = clock(lambda cycle: 0.40)
    assert duty_reading(t, VDD - v, VDD / 2, 1e-9)["duty_pct"] == pytest.approx(60.0, abs=1e-6)


def test_periods_before_settling_left_out():
    t, v = clock(lambda cycle: 0.30 if cycle < 4 else 0.40)
    assert duty_reading(t, v, VDD / 2, 1e-9)["duty_pct"] == pytest.approx(40.0, abs=1e-6)
    assert duty_reading(t, v, VDD / 2, 0.5e-9)["duty_pct"] == pytest.approx(35.0, abs=1e-6)


def test_whole_periods_only():
    t, v = clock(lambda cycle: 0.40)
    reading = duty_reading(t, v, VDD / 2, 1.1e-9, periods=8)
    assert reading["duty_pct"] == pytest.approx(40.0, abs=1e-6)


# settling check

@pytest.mark.parametrize("early, late", [(0.45, 0.55), (0.55, 0.45)])
def test_unsettled_halves_fail(early, late):
    t, v = clock(lambda cycle: early if cycle < 6 else late)
    reading = duty_reading(t, v, VDD / 2, 1e-9)
    assert reading["halves_pct"] == pytest.approx((100 * early, 100 * late), abs=1e-6)
    assert reading["duty_pct"] == pytest.approx(50.0, abs=1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        check_settled(reading)


def test_settled_halves_pass():
    t, v = clock(lambda cycle: 0.500 if cycle < 6 else 0.501)
    check_settled(duty_reading(t, v, VDD / 2, 1e-9))


# wrdata cases

def test_case_file_known():
    reading = read_duty(CASES / "duty_clock.txt", VDD, 4e-9, 1e-9)
    assert reading["duty_pct"] == pytest.approx(40.0, abs=1e-6)
    assert reading["freq_hz"] == pytest.approx(3.2e9, rel=1e-9)


def test_case_file_truncated_fails():
    with pytest.raises(MeasureError, match="before"):
        read_duty(CASES / "duty_truncated.txt", VDD, 4e-9, 1e-9)


def test_case_file_garbled_fails():
    with pytest.raises(MeasureError, match="non-number"):
        read_duty(CASES / "duty_garbled.txt", VDD, 4e-9, 1e-9)


def test_case_file_missing_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        read_duty(CASES / "duty_absent.txt", VDD, 4e-9, 1e-9)


# short and garbled inputs

def test_too_few_periods_fail():
    t, v = clock(lambda cycle: 0.40, cycles=6)
    with pytest.raises(ShortRun, match="rising edges"):
        duty_reading(t, v, VDD / 2, 1e-9)


@pytest.mark.parametrize("periods", [3, 6])
def test_halves_of_odd_counts_fail(periods):
    t, v = clock(lambda cycle: 0.40)
    with pytest.raises(MeasureError, match="even count"):
        duty_reading(t, v, VDD / 2, 1e-9, periods=periods)


def test_not_finite_fails():
    t, v = clock(lambda cycle: 0.40)
    v[500] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        duty_reading(t, v, VDD / 2, 1e-9)


def test_uneven_periods_fail():
    t, v = clock(lambda cycle: 0.40)
    t = t * (1 + 0.5 * t / t[-1])
    with pytest.raises(MeasureError, match="periods from"):
        duty_reading(t, v, VDD / 2, 1e-9)


# seed start state

def test_seed_start_holds_ring_and_guesses_chain(tmp_path):
    lines = seed_start(CASES / "duty_snapshot.ic", tmp_path / "start.ic").read_text().splitlines()
    assert ".ic v(clk_out) = 0.699997" in lines
    assert ".nodeset v(vring) = 0.337839" in lines
    assert ".nodeset v(nbias) = 0.320142" in lines
    assert not any(line.startswith(".ic v(vring)") or line.startswith(".ic v(xdac.") for line in lines)
    assert not any("v(vdd)" in line or "v(t0)" in line for line in lines)


def test_seed_start_without_chain_fails(tmp_path):
    with pytest.raises(BenchError, match="tuning chain"):
        seed_start(CASES / "duty_snapshot_no_chain.ic", tmp_path / "start.ic")
