import math

import numpy as np
import pytest

from wootick.logic_bench import BenchError, flag_line, mean_shift, phase_durations, relaxed

HEADER = "cycle,time_ns,state,band,dac_code,acc,weight_exponent,boost,fast,lock,phase_error_ps,oscillator_ghz\n"


def trace(tmp_path, states, locks, phases, times=None):
    times = times or [2.5 * index for index in range(len(states))]
    lines = [HEADER]
    for index, (state, lock, phase, time) in enumerate(zip(states, locks, phases, times)):
        lines.append(f"{index + 1},{time:.3f},{state},3,512,512.0,5,0,0,{lock},{phase},3.2\n")
    path = tmp_path / "cold_start_div8.csv"
    path.write_text("".join(lines))
    return path


def test_known_phases(tmp_path):
    states = [1] * 4 + [2] * 3 + [3] * 2 + [4] * 5 + [5] * 6
    locks = [0] * 14 + [1] * 6
    phases = [900.0] * 10 + [7.0, -6.0, 4.0, -3.0] + [1.0] * 6
    durations = phase_durations(trace(tmp_path, states, locks, phases))
    assert durations["bias"] == 10.0
    assert durations["search"] == 7.5
    assert durations["step"] == 5.0
    assert durations["acquire"] == 12.5
    assert durations["lock"] == 35.0
    assert durations["settled"] == 30.0


def test_lock_and_settling_not_reached(tmp_path):
    durations = phase_durations(trace(tmp_path, [4] * 6, [0] * 6, [1.0] * 5 + [-8.0]))
    assert durations["lock"] is None
    assert durations["settled"] is None


def test_settled_from_the_start(tmp_path):
    durations = phase_durations(trace(tmp_path, [5] * 4, [1] * 4, [-4.9, 4.9, 0.0, 1.0]))
    assert durations["settled"] == 0.0


def test_header_only_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text(HEADER)
    with pytest.raises(BenchError):
        phase_durations(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        phase_durations(tmp_path / "absent.csv")


def test_garbled_number_fails(tmp_path):
    path = trace(tmp_path, [1, 2, 3], [0, 0, 0], [1.0, 2.0, 3.0])
    path.write_text(path.read_text().replace(",2,3,512", ",x,3,512", 1))
    with pytest.raises(BenchError):
        phase_durations(path)


def test_skipped_cycle_fails(tmp_path):
    with pytest.raises(BenchError):
        phase_durations(trace(tmp_path, [1, 2, 3], [0, 0, 0], [1.0, 2.0, 3.0], times=[0.0, 2.5, 7.5]))



def test_flag_of_one_start():
    assert flag_line([{"at": "reset", "cycle": 534}]) == "lock flag: cycle 534"


def test_flags_of_starts_and_events():
    flags = [{"at": "reset", "cycle": 534}, {"at": "enable", "cycle": None}, {"at": "release", "cycle": "held"}]
    assert flag_line(flags) == "lock flag: reset cycle 534; enable none; release held"


def test_flag_of_a_case_that_never_started():
    assert flag_line([]) == "lock flag: no start"


def test_mean_shift_of_a_ramp():
    record = 3.2e9 + 625e3 * np.arange(4000) / 1000
    assert mean_shift(record, 100, 2100, 1024) == pytest.approx(1250e3)
    assert mean_shift(record[::-1], 100, 2100, 1024) == pytest.approx(-1250e3)


@pytest.mark.parametrize("first, last, window", [(0, 3500, 1024), (-1, 10, 8), (20, 10, 8), (0, 10, 0)])
def test_mean_shift_outside_the_record_fails(first, last, window):
    with pytest.raises(BenchError):
        mean_shift(np.zeros(4000), first, last, window)


def test_mean_shift_of_a_garbled_record_fails():
    record = np.zeros(100)
    record[60] = np.nan
    with pytest.raises(BenchError):
        mean_shift(record, 0, 50, 20)
    with pytest.raises(BenchError):
        mean_shift(["a"] * 100, 0, 50, 20)


def test_relaxed_known_answers():
    assert relaxed(-4.0, 175e-6, 0.0, 175e-6) == pytest.approx(-4.0 * (1 - math.exp(-1)))
    assert relaxed(4.0, 175e-6, 175e-6, 350e-6) == pytest.approx(4.0 * (math.exp(-1) - math.exp(-2)))
    assert relaxed(4.0, 1e-6, 0.0, 1.0) == pytest.approx(4.0)


@pytest.mark.parametrize("arguments", [(4.0, 0.0, 0.0, 1e-6), (4.0, 1e-6, 2e-6, 1e-6), (math.nan, 1e-6, 0.0, 1e-6)])
def test_relaxed_without_a_time_constant_fails(arguments):
    with pytest.raises(BenchError):
        relaxed(*arguments)

