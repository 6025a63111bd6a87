import numpy as np
import pytest

from wootick.divider_bench import check_clock, division_errors, read_division, window
from wootick.measure import MeasureError

DRIVE_HZ = 6.6e9
PERIOD = 1 / DRIVE_HZ
VDD = 0.665
DELAY = 0.3 * PERIOD
# 60 clock edges, 59 periods
START, STOP = 1e-9, 1e-9 + 60 * PERIOD


def clock_edges(count=120):
    return np.arange(count) * PERIOD


def divided_edges(ratio, count=120, offset=0):
    return np.arange(offset, count, ratio) * PERIOD + DELAY


def square(rises, falls, t, edge=8e-12):
    """Trapezoid wave from rising and falling mid-swing times, low before the first rise."""
    corners_t, corners_v = [t[0]], [0.0]
    for time, level in sorted([(rise, VDD) for rise in rises] + [(fall, 0.0) for fall in falls]):
        corners_t += [time - edge / 2, time + edge / 2]
        corners_v += [VDD - level, level]
    corners_t.append(t[-1])
    corners_v.append(corners_v[-1])
    return np.interp(t, corners_t, corners_v)


def write_run(path, ratio, stop, drop=None):
    """wrdata of clk_out, div, divb and half for a divider that divides exactly, less one div rise if asked."""
    t = np.arange(0, stop + 5e-12, 1e-12)
    clock = clock_edges(int(stop / PERIOD) + 2)
    div = divided_edges(ratio, clock.size)
    half = divided_edges(2, clock.size)
    div_keep = div if drop is None else np.delete(div, drop)
    div_fall = div + ratio / 2 * PERIOD
    div_fall_keep = div_fall if drop is None else np.delete(div_fall, drop)
    columns = [square(clock, clock + PERIOD / 2, t), square(div_keep, div_fall_keep, t),
               square(div_fall, div, t), square(half, half + PERIOD, t)]
    with open(path, "w") as handle:
        handle.write("time v(clk_out) v(div) v(divb) v(half)\n")
        for row in zip(t, *columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


# known answers

@pytest.mark.parametrize("ratio", [2, 6, 8, 10])
def test_exact_division_has_no_errors(ratio):
    errors, periods = division_errors(clock_edges(), divided_edges(ratio), ratio, START, STOP)
    assert errors == 0
    assert periods >= 60 // ratio - 1


@pytest.mark.parametrize("offset", range(10))
def test_window_ends_are_not_errors(offset):
    assert division_errors(clock_edges(), divided_edges(10, offset=offset), 10, START, STOP)[0] == 0


def test_wrong_ratio_counts_every_period():
    errors, periods = division_errors(clock_edges(), divided_edges(9), 10, START, STOP)
    assert errors == periods > 0


def test_dropped_edge_counts():
    edges = np.delete(divided_edges(8), 5)
    assert division_errors(clock_edges(), edges, 8, START, STOP)[0] == 1


def test_glitch_counts_twice():
    edges = np.sort(np.append(divided_edges(8), divided_edges(8)[4] + 3 * PERIOD))
    assert division_errors(clock_edges(), edges, 8, START, STOP)[0] == 2


def test_stuck_output_counts_every_period():
    assert division_errors(clock_edges(), [], 6, START, STOP)[0] == 59 // 6


def test_output_that_stops_counts_the_rest():
    edges = divided_edges(6)
    edges = edges[edges < START + 20 * PERIOD]
    assert division_errors(clock_edges(), edges, 6, START, STOP)[0] == 6


def test_output_that_starts_late_counts_the_start():
    edges = divided_edges(6)
    edges = edges[edges > START + 30 * PERIOD]
    assert division_errors(clock_edges(), edges, 6, START, STOP)[0] == 5


def test_short_window_fails():
    with pytest.raises(MeasureError, match="clock edges in the window"):
        division_errors(clock_edges(), divided_edges(10), 10, START, START + 15 * PERIOD)


# clock at the divider's input

def test_clock_frequency():
    assert check_clock(clock_edges(), DRIVE_HZ, START, STOP) == pytest.approx(DRIVE_HZ, rel=1e-9)


def test_clock_with_a_dropped_edge_fails():
    with pytest.raises(MeasureError, match="does not follow"):
        check_clock(np.delete(clock_edges(), 20), DRIVE_HZ, START, STOP)


def test_clock_without_edges_fails():
    with pytest.raises(MeasureError, match="clock edges between"):
        check_clock(clock_edges(3), DRIVE_HZ, START, STOP)


# wrdata files

def test_window_holds_the_counted_periods():
    start, stop = window(10, DRIVE_HZ)
    assert start > 10 / DRIVE_HZ
    assert (stop - start) * DRIVE_HZ == pytest.approx(70)


@pytest.mark.parametrize("ratio", [6, 8, 10])
def test_run_file_known(tmp_path, ratio):
    start, stop = window(ratio, DRIVE_HZ)
    path = write_run(tmp_path / "run.dat", ratio, stop)
    reading = read_division(path, VDD, ratio, DRIVE_HZ, start, stop)
    assert reading["clock_hz"] == pytest.approx(DRIVE_HZ, rel=1e-6)
    assert reading["div_errors"] == reading["divb_errors"] == reading["half_errors"] == 0
    assert reading["div_periods"] == reading["divb_periods"] == 6
    assert reading["half_periods"] >= 3 * ratio - 1


def test_run_file_with_a_missing_rise(tmp_path):
    start, stop = window(8, DRIVE_HZ)
    missing = int(np.ceil(start * DRIVE_HZ / 8)) + 2
    path = write_run(tmp_path / "run.dat", 8, stop, drop=missing)
    reading = read_division(path, VDD, 8, DRIVE_HZ, start, stop)
    assert reading["div_errors"] == 1
    assert reading["divb_errors"] == reading["half_errors"] == 0


def test_truncated_run_file_fails(tmp_path):
    start, stop = window(6, DRIVE_HZ)
    path = write_run(tmp_path / "run.dat", 6, stop)
    with pytest.raises(MeasureError, match="before"):
        read_division(path, VDD, 6, DRIVE_HZ, start, stop + 1e-9)


def test_run_file_without_half_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(clk_out) v(div) v(divb)\n0 0 0 0\n1e-12 0 0 0\n")
    with pytest.raises(MeasureError, match="no vector v\\(half\\)"):
        read_division(path, VDD, 6, DRIVE_HZ, 0, 1e-12)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_division(tmp_path / "absent.dat", VDD, 6, DRIVE_HZ, 0, 1e-9)
