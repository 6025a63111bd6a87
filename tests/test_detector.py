import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from wootick.detector import (
    edge_noise,
    integrate_density,
    level_crossing,
    logic_level,
    read_table,
    regeneration_fit,
    slope_at_crossing,
    split_density,
    window_search,
)
from wootick.ngspice import BenchError, run_ngspice

CASES = Path(__file__).parent / "cases"


def close(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


# table reader

def test_table_reads_columns_by_name():
    table = read_table(CASES / "detector_sweep.txt", ["v(div)", "V(XBBPD.CLK)"], "v-sweep")
    assert table["v-sweep"] == pytest.approx([0.0, 0.1, 0.2])
    assert table["v(div)"] == pytest.approx([0.7, 0.5, 0.1])
    assert table["V(XBBPD.CLK)"] == pytest.approx([1e-6, 0.2, 0.6])


@pytest.mark.parametrize("case", ["detector_garbled.txt", "detector_short_row.txt", "detector_repeated.txt",
                                  "detector_not_finite.txt", "empty.txt", "header_only.txt", "no_such_file.txt"])
def test_table_rejects_bad_files(case):
    with pytest.raises(BenchError):
        read_table(CASES / case, ["v(div)"], "v-sweep")


def test_table_reads_an_operating_point():
    point = read_table(CASES / "detector_op.txt", ["v(xbbpd.clk_late)", "v(div)"])
    assert point["v(xbbpd.clk_late)"] == close([0.12])
    assert point["v(div)"] == close([0.2895])
    with pytest.raises(BenchError, match="not one operating point"):
        read_table(CASES / "detector_sweep.txt", ["v(div)"])


def test_table_rejects_missing_vector_and_wrong_scale():
    with pytest.raises(BenchError, match="no vector"):
        read_table(CASES / "detector_sweep.txt", ["v(divb)"], "v-sweep")
    with pytest.raises(BenchError, match="frequency"):
        read_table(CASES / "detector_sweep.txt", ["v(div)"], "frequency")


# levels and crossings

def test_logic_level():
    assert logic_level(0.69, 0.7) == 1
    assert logic_level(0.01, 0.7) == 0
    assert logic_level(0.35, 0.7) is None
    assert logic_level(0.15, 0.7) is None
    with pytest.raises(BenchError):
        logic_level(math.nan, 0.7)


def test_level_crossing_rising_and_falling():
    x = np.linspace(0.0, 1.0, 11)
    where, index = level_crossing(x, 2.0 * x, 0.5)
    assert where == pytest.approx(0.25)
    assert index == 2
    where, _ = level_crossing(x, 1.0 - x, 0.3)
    assert where == pytest.approx(0.7)


def test_level_crossing_needs_exactly_one():
    x = np.linspace(0.0, 1.0, 11)
    with pytest.raises(BenchError):
        level_crossing(x, x, 2.0)
    with pytest.raises(BenchError):
        level_crossing(x, np.abs(x - 0.5), 0.2)
    with pytest.raises(BenchError):
        level_crossing(x[:1], x[:1], 0.0)


def test_slope_at_crossing_picks_the_nearest_edge():
    t = np.arange(0.0, 200e-12, 1e-12)
    # rising at 2e10 V/s through zero at 50 ps, falling at -4e10 V/s through zero at 150 ps
    v = np.where(t < 100e-12, 2e10 * (t - 50e-12), -4e10 * (t - 150e-12))
    when, slope = slope_at_crossing(t, v, 0.0, 60e-12)
    assert when == pytest.approx(50e-12, abs=1e-15)
    assert slope == close(2e10, 1e-6)
    when, slope = slope_at_crossing(t, v, 0.0, 140e-12)
    assert when == pytest.approx(150e-12, abs=1e-15)
    assert slope == close(-4e10, 1e-6)


def test_slope_at_crossing_fails_without_one():
    t = np.arange(0.0, 10e-12, 1e-12)
    with pytest.raises(BenchError):
        slope_at_crossing(t, np.ones_like(t), 0.0, 5e-12)


# noise integral

def test_integral_of_white_density():
    frequency = np.linspace(0.0, 1e9, 101)
    density = np.full_like(frequency, 3e-9)
    assert integrate_density(frequency, density) == close(9e-18 * 1e9)


def test_integral_of_single_pole_density():
    corner = 2e9
    frequency = np.logspace(math.log10(corner) - 6, math.log10(corner) + 6, 2401)
    density = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    assert integrate_density(frequency, density) == close(1e-16 * corner * math.pi / 2, 2e-3)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 2.0, 3.0], [1.0, -1.0, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, math.nan, 1.0]),
    ([1.0, 3.0, 2.0], [1.0, 1.0, 1.0]),
    ([1.0], [1.0]),
    ([1.0, 2.0], [1.0, 1.0, 1.0]),
])
def test_integral_rejects_bad_density(frequency, density):
    with pytest.raises(BenchError):
        integrate_density(frequency, density)


def write_density(path, latch, buffer, total=None, frequency=(1e6, 1e9, 1e13)):
    """A .noise density table with latch and data buffer devices of flat densities (V/sqrt(Hz))."""
    names = [f"xbbpd.nlatch{index}" for index in range(len(latch))]
    names += [f"xbbpd.ndata_in{index}" for index in range(len(buffer))]
    values = list(latch) + list(buffer)
    if total is None:
        total = math.sqrt(sum(value ** 2 for value in values)) * 1.01
    header = ["frequency", "onoise_spectrum"]
    for name in names:
        header += [f"onoise_n.{name}", f"onoise_n.{name}_id"]
    rows = []
    for f in frequency:
        row = [f, total]
        for value in values:
            row += [value, value * 0.9]
        rows.append(" ".join(f"{field:.15e}" for field in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path


def test_split_density_keeps_latch_and_buffer_apart(tmp_path):
    path = write_density(tmp_path / "density.txt", [1e-9] * 9 + [3e-9], [2e-9, 2e-9, 2e-9, 2e-9])
    frequency, latch, buffer = split_density(path, 1e6, 1e13)
    assert frequency == close([1e6, 1e9, 1e13])
    assert latch == close([math.sqrt(9e-18 + 9e-18)] * 3)
    assert buffer == close([4e-9] * 3)
    path = write_density(tmp_path / "swapped.txt", [1e-9] * 10, [2e-9, 2e-9, 2e-9, 6e-9])
    _, latch, buffer = split_density(path, 1e6, 1e13)
    assert latch == close([math.sqrt(10) * 1e-9] * 3)
    assert buffer == close([math.sqrt(48) * 1e-9] * 3)


def test_split_density_rejects_short_and_inconsistent_runs(tmp_path):
    with pytest.raises(BenchError, match="3 data buffer"):
        split_density(write_density(tmp_path / "few.txt", [1e-9] * 10, [1e-9] * 3), 1e6, 1e13)
    with pytest.raises(BenchError, match="9 latch"):
        split_density(write_density(tmp_path / "latch.txt", [1e-9] * 9, [1e-9] * 4), 1e6, 1e13)
    with pytest.raises(BenchError, match="covers"):
        split_density(write_density(tmp_path / "band.txt", [1e-9] * 10, [1e-9] * 4), 1e6, 1e14)
    with pytest.raises(BenchError, match="more noise"):
        split_density(write_density(tmp_path / "total.txt", [1e-9] * 10, [1e-9] * 4, total=1e-9), 1e6, 1e13)
    garbled = write_density(tmp_path / "garbled.txt", [1e-9] * 10, [1e-9] * 4)
    garbled.write_text(garbled.read_text().replace("e-09", "e-0x", 1))
    for path in (garbled, tmp_path / "missing.txt", CASES / "empty.txt"):
        with pytest.raises(BenchError):
            split_density(path, 1e6, 1e13)


def test_edge_noise_counts_the_density_above_the_edge_rate():
    frequency = np.linspace(0.0, 1e12, 100001)
    density = np.full_like(frequency, 1e-9)
    slope, swing = 1e11, 1.0
    cutoff = slope / (2 * math.pi * swing)
    expected = 1e-9 * math.sqrt(1e12 - cutoff) / slope
    assert edge_noise(frequency, density, slope, swing) == close(expected, 1e-4)
    # a steeper edge counts less of the band and divides by more
    assert edge_noise(frequency, density, 2 * slope, swing) == close(1e-9 * math.sqrt(1e12 - 2 * cutoff) / (2 * slope), 1e-4)
    density[frequency < cutoff] = 1e-6
    assert edge_noise(frequency, density, slope, swing) == close(expected, 1e-2)


@pytest.mark.parametrize("slope, swing, top", [(-1e11, 1.0, 1e12), (1e11, 0.0, 1e12), (1e11, 1.0, 1e9)])
def test_edge_noise_rejects_a_falling_edge_and_a_short_band(slope, swing, top):
    frequency = np.linspace(0.0, top, 101)
    with pytest.raises(BenchError):
        edge_noise(frequency, np.full_like(frequency, 1e-9), slope, swing)


# decisions

def test_regeneration_fit_recovers_tau():
    distances = np.array([6e-13, 3e-13, 7.5e-14, 1e-14, 2e-15])
    times = 20e-12 - 3e-12 * np.log(distances / 1e-12)
    t0, tau = regeneration_fit(distances, times)
    assert tau == close(3e-12)
    assert t0 == close(20e-12 - 3e-12 * math.log(1e12))


def test_regeneration_fit_rejects_backward_and_short_data():
    distances = np.array([6e-13, 3e-13, 7.5e-14])
    with pytest.raises(BenchError):
        regeneration_fit(distances, 20e-12 + 3e-12 * np.log(distances / 1e-12))
    with pytest.raises(BenchError):
        regeneration_fit(distances[:2], [1e-11, 2e-11])


# metastability search

def latch(flip, available, tau=3e-12, t0=-60e-12, late_available=None):
    """A synthetic latch: resolution time t0 - tau ln|delay - flip|, valid when it beats the time available."""
    calls = []

    def decide(name, delay):
        calls.append(delay)
        distance = abs(delay - flip)
        resolve = t0 - tau * math.log(distance) if distance > 0 else math.inf
        budget = late_available if late_available is not None and delay > flip else available
        valid = resolve < budget
        return {"valid": valid, "early": delay < flip if valid else None, "resolve": resolve, "available": budget}

    return decide, calls


def test_window_search_bounds_a_narrow_window():
    decide, calls = latch(flip=0.3137e-12, available=1.25e-9)
    window = window_search(decide, -0.6e-12, 0.6e-12, 9)
    assert window.upper_bound
    assert window.seconds == close(1.2e-12 / 512)
    assert window.tau == close(3e-12, 1e-2)
    expected = math.log10(2) + (-60e-12 - 1.25e-9) / 3e-12 / math.log(10)
    assert window.extrapolated_log10 == pytest.approx(expected, abs=1.0)
    assert len(calls) == 11


def test_window_search_measures_a_wide_window():
    # invalid within 20 fs of the flip: resolve exceeds 0 s there
    flip = 0.1e-12
    available = -60e-12 - 3e-12 * math.log(20e-15)
    decide, _ = latch(flip=flip, available=available)
    window = window_search(decide, -0.6e-12, 0.6e-12, 12)
    assert not window.upper_bound
    assert abs(window.seconds - 40e-15) <= window.resolution
    assert window.resolution < 10e-15
    assert window.tau == close(3e-12, 1e-2)


def test_window_search_takes_the_shortest_time_available():
    for early_budget, late_budget in ((1.25e-9, 1.20e-9), (1.20e-9, 1.25e-9)):
        decide, _ = latch(flip=0.05e-12, available=early_budget, late_available=late_budget)
        assert window_search(decide, -0.6e-12, 0.6e-12, 9).available == close(1.20e-9)


def test_window_search_needs_a_bracket():
    decide, _ = latch(flip=0.8e-12, available=1.25e-9)
    with pytest.raises(BenchError, match="does not change"):
        window_search(decide, -0.6e-12, 0.6e-12, 9)
    decide, _ = latch(flip=0.0, available=1.25e-9)
    with pytest.raises(BenchError, match="does not change"):
        window_search(decide, 0.6e-12, -0.6e-12, 9)


# simulator runs

def test_run_ngspice_passes_a_clean_run(tmp_path):
    deck = tmp_path / "rc.sp"
    shutil.copy(CASES / "detector_rc.sp", deck)
    run_ngspice(deck, tmp_path / "rc.log")
    assert (tmp_path / "ok.dat").exists()


@pytest.mark.parametrize("case, message", [("detector_missing_vector.sp", "no such vector"),
                                           ("detector_source_loop.sp", "exit")])
def test_run_ngspice_fails_a_broken_run(tmp_path, case, message):
    deck = tmp_path / case
    shutil.copy(CASES / case, deck)
    with pytest.raises(BenchError, match=message):
        run_ngspice(deck, tmp_path / "run.log")


def test_run_ngspice_fails_an_abort_with_exit_zero(tmp_path, monkeypatch):
    deck = tmp_path / "rc.sp"
    shutil.copy(CASES / "detector_rc.sp", deck)
    real = __import__("subprocess").run

    def aborting(command, stdout, **options):
        done = real(command, stdout=stdout, **options)
        stdout.write("tran simulation(s) aborted\n")
        return done

    monkeypatch.setattr("wootick.ngspice.subprocess.run", aborting)
    with pytest.raises(BenchError, match="aborted"):
        run_ngspice(deck, tmp_path / "rc.log")
