import math

import numpy as np
import pytest

from wootick import strobe_model as sm

RATIOS = (6, 8, 10)
MINIMA = (0.34, 0.5, 0.75, 0.97)
PRESET_FLOOR = 384


def line(ratio, minimum, **options):
    return sm.synthetic_table(ratio, minimum, span=max(2.45, 1.3 / minimum), **options)


# table and interpolation

def test_interpolation_is_exact_on_the_current_law():
    codes = np.array([0, 100, 300, 600, 1023], dtype=float)
    law = 20e-12 + 4e-9 / (150 + np.arange(1024))
    delays = sm.interpolate_delay(codes, 20e-12 + 4e-9 / (150 + codes))
    assert np.allclose(delays, law, rtol=1e-9)


def test_interpolation_beats_straight_lines():
    table = line(8, 0.5, points=9)
    exact = line(8, 0.5, points=1024).delays
    straight = np.interp(np.arange(1024), table.codes, table.delay_s)
    assert np.max(np.abs(table.delays / exact - 1)) < 1e-9
    assert np.max(np.abs(straight / exact - 1)) > 1e-3


def test_interpolation_of_a_bend_the_wrong_way_stays_straight():
    codes = np.array([0, 512, 1023], dtype=float)
    delays = np.array([3e-10, 2.8e-10, 1e-10])
    assert sm.interpolate_delay(codes, delays, [256])[0] == pytest.approx(2.9e-10)


def test_largest_step_at_either_end():
    codes = np.array([0, 1, 1023], dtype=float)
    # the first bends as a current law, so its largest step is the measured one at code 0; the second bends the
    # other way and is straight from code 1, so its largest share is at code 1023
    for delays, step in (([3.0e-10, 2.97e-10, 1e-10], 0.03 / 2.97), ([3e-10, 2.999e-10, 1e-10], 1.999 / 1022)):
        table = sm.LineTable(1, codes, np.array(delays), np.full(3, 0.25), np.full(3, 0.5))
        assert table.largest_step() == pytest.approx(step, rel=1e-6)


def test_table_round_trip(tmp_path):
    tables = {bits: line(sm.RATIO_OF_RANGE[bits], 0.5) for bits in (0, 1, 2)}
    path = tmp_path / "line.csv"
    sm.write_table(path, tables)
    read = sm.read_table(path)
    assert sorted(read) == [0, 1, 2]
    for bits, table in tables.items():
        assert read[bits].ratio == sm.RATIO_OF_RANGE[bits]
        assert np.allclose(read[bits].delays, table.delays, rtol=1e-5)


def write_rows(path, rows, header="range,code,delay_s,tap1_share,duty"):
    path.write_text(header + "\n" + "".join(row + "\n" for row in rows))
    return path


GOOD = ["1,0,9e-10,0.25,0.5", "1,512,4e-10,0.25,0.5", "1,1023,2e-10,0.25,0.5"]


def test_good_rows_read(tmp_path):
    table = sm.read_table(write_rows(tmp_path / "line.csv", GOOD[::-1]))[1]
    assert table.delays[0] == pytest.approx(9e-10)
    assert table.delays[1023] == pytest.approx(2e-10)


@pytest.mark.parametrize("rows, header", [
    (GOOD, "range,code,delay_s,duty"),
    ([GOOD[0], "1,512,x,0.25,0.5", GOOD[2]], None),
    ([GOOD[0], "1,512,nan,0.25,0.5", GOOD[2]], None),
    ([GOOD[0], "1,512,1e-9,0.25,0.5", GOOD[2]], None),
    ([GOOD[0], GOOD[1]], None),
    ([GOOD[0], "1,512,4e-10,1.25,0.5", GOOD[2]], None),
    ([row.replace("1,", "3,", 1) for row in GOOD], None),
    ([], None),
])
def test_bad_tables_fail(tmp_path, rows, header):
    path = write_rows(tmp_path / "line.csv", rows, *(() if header is None else (header,)))
    with pytest.raises(sm.StrobeModelError):
        sm.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(sm.StrobeModelError):
        sm.read_table(tmp_path / "absent.csv")


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "line.csv"
    sm.write_table(path, {1: line(8, 0.5)})
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rsplit(",", 1)[0])
    with pytest.raises(sm.StrobeModelError):
        sm.read_table(path)


# detector

@pytest.mark.parametrize("duty", [0.47, 0.5, 0.53])
def test_decisions_about_one_period(duty):
    period = 312.5e-12
    quiet = np.zeros(3)
    # over is read only while far is set, and near one period its boundary moves with the duty cycle
    assert sm.decide(0.99 * period, period, duty, 0.0, quiet)[:2] == (0, 0)
    assert sm.decide(1.01 * period, period, duty, 0.0, quiet)[:2] == (1, 0)
    assert sm.decide(0.6 * period, period, duty, 0.0, quiet) == (0, 1, 0)
    assert sm.decide(1.45 * period, period, duty, 0.0, quiet) == (1, 1, 1)


def test_offset_moves_the_fine_decision():
    period = 312.5e-12
    quiet = np.zeros(3)
    assert sm.decide(0.99 * period, period, 0.5, 0.02 * period, quiet)[0] == 1
    assert sm.decide(1.01 * period, period, 0.5, -0.02 * period, quiet)[0] == 0


def test_far_boundaries():
    period = 312.5e-12
    quiet = np.zeros(3)
    assert sm.decide(0.65 * period, period, 0.5, 0.0, quiet)[1] == 1
    assert sm.decide(0.68 * period, period, 0.5, 0.0, quiet)[1] == 0
    assert sm.decide(1.32 * period, period, 0.5, 0.0, quiet)[1] == 0
    assert sm.decide(1.35 * period, period, 0.5, 0.0, quiet)[1] == 1


# lock runs on the logic's copy

@pytest.mark.parametrize("ratio", RATIOS)
@pytest.mark.parametrize("minimum", MINIMA)
def test_lock_from_the_minimum(ratio, minimum):
    table = line(ratio, minimum)
    run = sm.lock_run(table, table.period_s, 0.0, 0.0, None, 1)
    assert run.code[0] == sm.MINIMUM_CODE
    assert run.qlock_decisions is not None and run.qlock_decisions <= sm.QLOCK_BUDGET
    assert run.periods() == pytest.approx(1.0, abs=0.004)
    rms, peak = run.dither()
    assert peak <= 0.25 and rms <= 0.125
    assert run.tap1_degrees(run.locked()).mean() == pytest.approx(90, abs=0.25)


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_lock_at_the_duty_ends(duty):
    table = line(8, 0.4)
    run = sm.lock_run(table, table.period_s, 0.0, 0.0, duty, 1)
    assert run.qlock_decisions is not None and run.qlock_decisions <= sm.QLOCK_BUDGET
    assert run.periods() == pytest.approx(1.0, abs=0.004)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_shifts_the_lock(sign):
    table = line(8, 0.5)
    offset = sign * 0.03 * table.period_s
    run = sm.lock_run(table, table.period_s, offset, 0.0, None, 1)
    assert run.periods() == pytest.approx(1 - sign * 0.03, abs=0.003)


# the line's delay in ps at codes 0, 256, 511, 768 and 1023 at divide by 6, tt (where a third of a period
# above the minimum lies at the highest code) and ff, from its schematic tables while it was designed
DESIGNED = {"tt": (604.6, 467.0, 388.5, 344.1, 310.9), "ff": (560.7, 427.5, 358.8, 316.1, 283.7)}


@pytest.mark.parametrize("corner", sorted(DESIGNED))
def test_start_at_the_preset_floor(corner):
    codes = [0, 256, 511, 768, 1023]
    delays = np.array(DESIGNED[corner]) * 1e-12
    table = sm.LineTable(0, codes, delays, np.full(5, 0.25), np.full(5, 0.5))
    assert table.preset_limit() <= PRESET_FLOOR
    assert table.delays[table.preset_limit()] <= table.delays[sm.MINIMUM_CODE] + table.period_s / 3
    assert table.delays[table.preset_limit() - 1] > table.delays[sm.MINIMUM_CODE] + table.period_s / 3
    for code in (PRESET_FLOOR, 0):
        run = sm.lock_run(table, table.period_s, 0.0, 0.0, None, 1, start_code=code, skip=True)
        assert run.code[0] == PRESET_FLOOR
        assert run.qlock_decisions is not None and run.qlock_decisions <= sm.QLOCK_BUDGET
        assert run.periods() == pytest.approx(1.0, abs=0.004)


def test_drift_beyond_four_thirds_returns_to_the_minimum():
    table = line(8, 0.5)
    first = sm.lock_run(table, table.period_s, 0.0, 0.0, None, 1)
    start = int(np.flatnonzero(first.qlock == 1)[0]) + 20
    ramp = 60

    # faster than track's step of one code in three decisions can follow
    def scale(edge):
        return 1 + 0.45 * min(max(edge - start, 0), ramp) / ramp

    run = sm.lock_run(table, table.period_s, 0.0, 0.0, None, 1, decisions=start + ramp + 200, scale=scale)
    fell = start + int(np.flatnonzero(run.qlock[start:] == 0)[0])
    assert run.delay_s[fell] > 4 / 3 * table.period_s
    assert run.code[fell + 1] == sm.MINIMUM_CODE
    again = fell + int(np.flatnonzero(run.qlock[fell:] == 1)[0])
    assert run.decisions[again] <= sm.QLOCK_BUDGET
    assert np.all(run.qlock[again:] == 1)
    assert run.periods() == pytest.approx(1.0, abs=0.004)


def test_noise_is_seeded():
    table = line(10, 0.6)
    runs = [sm.lock_run(table, table.period_s, 0.0, 0.01 * table.period_s, None, seed) for seed in (3, 3, 4)]
    assert np.array_equal(runs[0].code, runs[1].code)
    assert not np.array_equal(runs[0].code, runs[2].code)
    for run in runs:
        assert run.qlock_decisions is not None
        assert run.periods() == pytest.approx(1.0, abs=0.01)


def test_lock_rows_of_every_range():
    tables = {sm.RANGE_OF_RATIO[ratio]: line(ratio, minimum) for ratio, minimum in zip(RATIOS, (0.4, 0.6, 0.9))}
    rows = sm.lock_rows(tables)
    assert sorted(rows) == list(RATIOS)
    for row in rows.values():
        assert row["qlock_decisions"] <= sm.QLOCK_BUDGET
        assert row["tap1_deg"] == pytest.approx(90, abs=0.25)
        assert math.isfinite(row["dither_pp_deg"])


def test_wrong_period_fails():
    table = line(8, 0.5)
    with pytest.raises(sm.StrobeModelError):
        sm.lock_run(table, 1 / 4.0e9)
