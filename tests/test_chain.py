import math
from pathlib import Path

import numpy as np
import pytest

from wootick import chain
from wootick.chain import (SETTLE_RECORD, WALK_RECORD, WALK_STEPS, Untimed, block_densities, growing_settling,
                           noise_spectrum, operating_points, printed, relaxation_time, settling_time, shares,
                           timed_relaxation, walk_after_fast, worst_slope)
from wootick.loop import BenchError

CASES = Path(__file__).parent / "cases"
SPECTRUM = CASES / "chain_noise_spectrum.txt"
ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.665"}


# noise rawfile

def test_spectrum_reads_totals_and_devices():
    frequency, total, devices = noise_spectrum(SPECTRUM, 3)
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    assert total == pytest.approx([5e-9, 4.582575694955840e-11, 1e-11])
    assert sorted(devices) == ["xband.nlower0", "xbias.ndiode", "xbias.rfilter"]
    assert devices["xbias.ndiode"] == pytest.approx([3e-9, 4e-11, 6e-12])
    assert devices["xbias.rfilter"] == pytest.approx([4e-9, 2e-11, 0])


def test_spectrum_devices_add_up_to_the_total():
    _, total, devices = noise_spectrum(SPECTRUM)
    assert np.sqrt(sum(density ** 2 for density in devices.values())) == pytest.approx(total)


def test_spectrum_wrong_length_fails():
    with pytest.raises(BenchError, match="expected 61"):
        noise_spectrum(SPECTRUM, 61)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:len(text) // 2], "values"),
    (lambda text: text.replace("4.000000000000000e-09", "4.0e-0x"), "not a number"),
    (lambda text: text.replace("6.000000000000000e-12", "nan"), "not finite"),
    (lambda text: text.replace("Noise Spectral Density Curves", "Integrated Noise"), "not a noise spectrum"),
    (lambda text: text.replace("No. Points: 3", ""), "No. Points"),
    (lambda text: text.replace("onoise_spectrum", "onoise_total"), "onoise_spectrum"),
    (lambda text: text.replace(" 1\t1.000000000000000e+06", " 1\t1.000000000000000e+02"), "increasing"),
    (lambda text: "", "Plotname"),
])
def test_spectrum_damaged_fails(tmp_path, damage, message):
    path = tmp_path / "damaged.raw"
    path.write_text(damage(SPECTRUM.read_text()))
    with pytest.raises(BenchError, match=message):
        noise_spectrum(path)


def test_spectrum_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        noise_spectrum(tmp_path / "absent.raw")


# contributors

def test_shares_rank_at_nearest_frequency():
    frequency, total, devices = noise_spectrum(SPECTRUM)
    low = shares(total, devices, frequency, 1.2e3, count=2)
    assert list(low) == ["xbias.rfilter", "xbias.ndiode"]
    assert low["xbias.rfilter"] == pytest.approx(0.64)
    assert low["xbias.ndiode"] == pytest.approx(0.36)
    middle = shares(total, devices, frequency, 0.8e6, count=2)
    assert list(middle) == ["xbias.ndiode", "xbias.rfilter"]
    assert middle["xbias.ndiode"] == pytest.approx(16 / 21)


def test_shares_without_noise_fail():
    frequency = np.array([1e3, 1e6])
    with pytest.raises(BenchError, match="no output noise"):
        shares(np.zeros(2), {"xbias.ndiode": np.zeros(2)}, frequency, 1e3)


def test_block_densities_sum_power_by_prefix():
    _, _, devices = noise_spectrum(SPECTRUM)
    blocks = block_densities(devices, {"bias": "xbias.", "band": "xband."})
    assert blocks["bias"] == pytest.approx([5e-9, math.sqrt(20) * 1e-11, 6e-12])
    assert blocks["band"] == pytest.approx([0, 1e-11, 8e-12])
    with pytest.raises(BenchError, match="xdac"):
        block_densities(devices, {"dac": "xdac."})


# settling

def exponential(final, start_value, tau, start, stop, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, start_value, final + (start_value - final) * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("start_value", [0.0, 0.5])
def test_settling_of_an_exponential_from_either_side(start_value):
    tau = 40e-9
    time, value = exponential(0.32, start_value, tau, 10e-9, 1e-6)
    expected = tau * math.log(abs(start_value - 0.32) / (1e-3 * 0.32))
    assert settling_time(time, value, 0.32, 1e-3, 10e-9) == pytest.approx(expected, rel=2e-3)


def test_settling_counts_a_late_kick():
    time = np.linspace(0, 100e-9, 1001)
    value = np.ones_like(time)
    value[(time > 60e-9) & (time < 70e-9)] = 1.05
    settled = settling_time(time, value, 1.0, 0.01, 10e-9)
    assert 59e-9 < settled < 61e-9


def test_settling_already_inside_is_zero():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.full(101, 2e-3), 2e-3, 0.01, 0.0) == 0.0


def test_settling_not_reached_fails():
    time, value = exponential(1.0, 0.0, 1e-6, 0.0, 1e-6)
    with pytest.raises(BenchError, match="not settled"):
        settling_time(time, value, 1.0, 1e-3, 0.0)


@pytest.mark.parametrize("time, value, start", [
    (np.linspace(0, 1, 10), np.ones(9), 0.1),
    (np.linspace(0, 1, 10), np.r_[np.ones(9), np.nan], 0.1),
    (np.r_[0, 0.2, 0.1, np.linspace(0.3, 1, 7)], np.ones(10), 0.1),
    (np.linspace(0, 1, 10), np.ones(10), 2.0),
    (np.array([0.0]), np.array([1.0]), 0.0),
])
def test_settling_bad_record_fails(time, value, start):
    with pytest.raises(BenchError):
        settling_time(time, value, 1.0, 0.01, start)


class Records:
    """An exponential from 0 to final starting at start, sampled over whatever record is asked for."""

    def __init__(self, tau, final=1.0, start=2e-9, points=20001):
        self.tau, self.final, self.start, self.points = tau, final, start, points
        self.stops = []

    def __call__(self, stop):
        self.stops.append(stop)
        return exponential(self.final, 0.0, self.tau, self.start, stop, self.points)


def test_growing_settling_keeps_the_first_record_when_it_settles():
    records = Records(40e-9)
    settled = growing_settling(records, 1.0, 1e-3, 2e-9)
    assert settled == pytest.approx(40e-9 * math.log(1e3), rel=2e-3)
    assert records.stops == [SETTLE_RECORD]


@pytest.mark.parametrize("tau, count", [(300e-9, 2), (1e-6, 3)])
def test_growing_settling_lengthens_a_slow_record(tau, count):
    records = Records(tau)
    settled = growing_settling(records, 1.0, 1e-3, 2e-9)
    assert settled == pytest.approx(tau * math.log(1e3), rel=2e-3)
    assert records.stops == pytest.approx([SETTLE_RECORD * 4 ** index for index in range(count)])


def test_growing_settling_gives_up_after_its_last_record():
    records = Records(5e-6)
    with pytest.raises(BenchError, match="longest record"):
        growing_settling(records, 1.0, 1e-3, 2e-9)
    assert len(records.stops) == 3


def test_growing_settling_passes_a_bad_record_on():
    with pytest.raises(BenchError, match="not finite"):
        growing_settling(lambda stop: (np.linspace(0, stop, 11), np.full(11, np.nan)), 1.0, 1e-3, 0.0)


# drift rate

@pytest.mark.parametrize("slopes", [(2.0, 5.0), (5.0, 2.0), (-5.0, 2.0)])
def test_worst_slope_finds_the_steeper_part(slopes):
    time = np.linspace(0, 2e-6, 2001)
    rate = np.where(time < 1e-6, slopes[0], slopes[1])
    value = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    assert worst_slope(time, value, 200e-9, 20e-9) == pytest.approx(5.0, rel=1e-3)


def test_worst_slope_skips_the_edge():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time < 10e-9, 0.0, 1.0) + 0.5 * time
    assert worst_slope(time, value, 100e-9, 20e-9) == pytest.approx(0.5, rel=1e-6)


def test_worst_slope_short_record_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(BenchError, match="shorter"):
        worst_slope(time, time, 200e-9, 0.0)


# printed operating points

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
i(vhold) = 2.4486270809e-03
v(nbias) = 3.2023966132e-01
i(vbiassupply) = -3.802716146e-04
i(vhold) = 8.7254694495e-04
v(nbias) = 3.2017148931e-01
i(vbiassupply) = -3.802700000e-04
"""


def test_printed_values_in_order():
    values = printed(LOG, ["i(vhold)", "v(nbias)"], "case.sp")
    assert values["i(vhold)"] == pytest.approx([2.4486270809e-03, 8.7254694495e-04])
    assert values["v(nbias)"] == pytest.approx([0.32023966132, 0.32017148931])


def test_printed_missing_or_garbled_fails():
    with pytest.raises(BenchError, match="printed no"):
        printed(LOG, ["v(vbp)"], "case.sp")
    with pytest.raises(BenchError, match="garbled"):
        printed(LOG.replace("3.2023966132e-01", "3.20239x"), ["v(nbias)"], "case.sp")


# a deck with no operating point runs again

def failing_ngspice(monkeypatch, failures, message="Error: The operating point could not be simulated successfully."):
    """Stands in for ngspice: the first failures runs log message and fail, the others print LOG."""
    decks = []

    def run(path, log_path):
        decks.append(Path(path).read_text())
        if len(decks) <= failures:
            Path(log_path).write_text(message + "\nop simulation(s) aborted\n")
            raise BenchError(f"ngspice: 'aborted' in {log_path}")
        Path(log_path).write_text(LOG)
        return LOG

    monkeypatch.setattr(chain, "run_ngspice", run)
    return decks


def test_operating_point_runs_again_without_the_direct_iteration(monkeypatch, tmp_path):
    decks = failing_ngspice(monkeypatch, 1)
    points = operating_points(ENV, tmp_path, "case", [(4, 512), (4, 544)], 0.336, False)
    assert [point["current"] for point in points] == pytest.approx([2.4486270809e-03, 8.7254694495e-04])
    assert len(decks) == 2
    assert ".options noopiter" not in decks[0] and ".options noopiter" in decks[1]


def test_operating_point_lost_twice_fails(monkeypatch, tmp_path):
    decks = failing_ngspice(monkeypatch, 2)
    with pytest.raises(BenchError, match="aborted"):
        operating_points(ENV, tmp_path, "case", [(4, 512), (4, 544)], 0.336, False)
    assert len(decks) == 2


def test_other_failure_does_not_run_again(monkeypatch, tmp_path):
    decks = failing_ngspice(monkeypatch, 1, message="Error: unknown subckt")
    with pytest.raises(BenchError, match="aborted"):
        operating_points(ENV, tmp_path, "case", [(4, 512), (4, 544)], 0.336, False)
    assert len(decks) == 1


# walk after fast

@pytest.mark.parametrize("begin, final", [(0.3, -2.0), (-0.1, 3.5)])
def test_relaxation_time_of_an_exponential_either_way(begin, final):
    time, value = exponential(final, begin, 27.5e-6, 10e-9, 200e-6)
    assert relaxation_time(time, value, final, 10e-9, 0.25) == pytest.approx(27.5e-6, rel=2e-3)


def test_relaxation_time_leaves_the_kick_out():
    # fine steps after the edge, as ngspice takes them
    time = np.unique(np.r_[np.linspace(0, 200e-6, 4001), np.linspace(10e-9, 60e-9, 51)])
    value = np.where(time < 10e-9, 0.0, -2.0 + 2.3 * np.exp(-(time - 10e-9) / 27.5e-6))
    assert relaxation_time(time, value, -2.0, 30e-9, 0.25) == pytest.approx(27.5e-6, rel=2e-3)


@pytest.mark.parametrize("stop, message", [(55e-6, "short of"), (14e-6, "of the way to")])
def test_relaxation_time_truncated_record_fails(stop, message):
    time, value = exponential(-2.0, 0.0, 27.5e-6, 10e-9, stop)
    with pytest.raises(BenchError, match=message):
        relaxation_time(time, value, -2.0, 10e-9, 0.25)


def test_relaxation_too_small_is_untimed():
    time, value = exponential(0.1, 0.0, 27.5e-6, 10e-9, 200e-6)
    with pytest.raises(Untimed, match="under 0.25"):
        relaxation_time(time, value, 0.1, 10e-9, 0.25)


@pytest.mark.parametrize("time, value, start", [
    (np.linspace(0, 1, 10), np.linspace(0, 1, 9), 0.1),
    (np.linspace(0, 1, 10), np.r_[np.linspace(0, 1, 9), np.nan], 0.1),
    (np.r_[0, 0.2, 0.1, np.linspace(0.3, 1, 7)], np.linspace(0, 1, 10), 0.1),
    (np.linspace(0, 1, 10), np.linspace(0, 1, 10), 1.0),
])
def test_relaxation_bad_record_fails(time, value, start):
    with pytest.raises(BenchError):
        relaxation_time(time, value, 1.0, start, 0.25)


def walk_records(tau):
    """A walk from 0 to -2 with time constant tau from 10 ns, sampled in WALK_STEPS steps over any record."""
    return Records(tau, final=-2.0, start=10e-9, points=WALK_STEPS + 1)


def test_timed_relaxation_keeps_a_record_that_covers_the_walk():
    walks = walk_records(27.5e-6)
    assert timed_relaxation(walks, -2.0, 30e-9, 0.25) == pytest.approx(27.5e-6, rel=5e-3)
    assert walks.stops == [WALK_RECORD]


def test_timed_relaxation_lengthens_a_slow_walk():
    walks = walk_records(172e-6)
    assert timed_relaxation(walks, -2.0, 30e-9, 0.25) == pytest.approx(172e-6, rel=5e-3)
    assert walks.stops == pytest.approx([WALK_RECORD, 4 * WALK_RECORD, 10 * 172e-6], rel=1e-2)


def test_timed_relaxation_redraws_a_coarse_record():
    walks = walk_records(1e-6)
    assert timed_relaxation(walks, -2.0, 30e-9, 0.25) == pytest.approx(1e-6, rel=5e-3)
    assert walks.stops == pytest.approx([WALK_RECORD, 10e-6], rel=3e-2)


def test_timed_relaxation_gives_up():
    walks = walk_records(50e-3)
    with pytest.raises(BenchError, match="no record"):
        timed_relaxation(walks, -2.0, 30e-9, 0.25)
    assert len(walks.stops) == 4


LSB = 0.75e-6


def fake_chain(monkeypatch, walk, tau, kick=0.2, charged=0.3309, truncate=None):
    """Stands in for ngspice: operating points with and without fast, and records of the walk after fast
    falls at 10 ns and of nbias charging from enable at 10 ns."""
    current = {True: 2.5e-3, False: 2.5e-3 + walk * LSB}
    nbias = {True: 0.331, False: 0.3309}
    monkeypatch.setattr(chain, "lsb_current", lambda *args, **options: LSB)
    monkeypatch.setattr(chain, "operating_points", lambda env, folder, name, states, vring_v, fast: [
        {"current": current[fast], "nbias": nbias[fast], "bias_supply": 1e-3}])
    names = []

    def transient(folder, name, lines, saved, stop, step, most):
        names.append(name)
        end = min(stop, truncate or stop)
        time = np.unique(np.r_[np.linspace(0, end, WALK_STEPS + 1), np.linspace(10e-9, 60e-9, 51)])
        decay = np.exp(-np.clip(time - 10e-9, 0, None) / tau)
        if saved == ["i(vhold)"]:
            value = np.where(time < 10e-9, current[True], current[False] + (current[True] + kick * LSB
                                                                             - current[False]) * decay)
        else:
            value = charged * (1 - decay)
        return {"time": time, saved[0]: value}

    monkeypatch.setattr(chain, "_transient", transient)
    return names


@pytest.mark.parametrize("walk", [-2.1, 3.0])
def test_walk_after_fast_total_and_time_constant(monkeypatch, walk):
    names = fake_chain(monkeypatch, walk, 27.5e-6)
    total, tau = walk_after_fast(ENV, "folder", 4, 534, 0.336)
    assert total == pytest.approx(walk, rel=1e-6)
    assert tau == pytest.approx(27.5e-6, rel=5e-3)
    assert names == ["walk_b4_c534"]


def test_walk_too_small_is_timed_on_the_charge(monkeypatch):
    names = fake_chain(monkeypatch, 0.05, 27.5e-6, kick=0.0)
    total, tau = walk_after_fast(ENV, "folder", 4, 534, 0.336)
    assert total == pytest.approx(0.05, rel=1e-6)
    assert tau == pytest.approx(27.5e-6, rel=5e-3)
    assert names == ["walk_b4_c534", "walk_charge_b4_c534"]


def test_walk_with_no_charge_fails(monkeypatch):
    fake_chain(monkeypatch, 0.05, 27.5e-6, kick=0.0, charged=0.0)
    with pytest.raises(BenchError):
        walk_after_fast(ENV, "folder", 4, 534, 0.336)


def test_walk_truncated_run_fails(monkeypatch):
    fake_chain(monkeypatch, -2.1, 27.5e-6, truncate=20e-6)
    with pytest.raises(BenchError, match="no record"):
        walk_after_fast(ENV, "folder", 4, 534, 0.336)


def test_walk_garbled_run_fails(monkeypatch):
    fake_chain(monkeypatch, -2.1, np.nan)
    with pytest.raises(BenchError, match="not finite"):
        walk_after_fast(ENV, "folder", 4, 534, 0.336)

