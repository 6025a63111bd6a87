import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from wootick import osc, sweep

CASES = Path(__file__).parent / "cases"
COLD = {"temp": 0, "vdd": 0.665}


def row(low=None, high=None, stretch=False, at=None, corners=()):
    return sweep.Row("range", "osc_range", "f_high_ghz", low, high, "GHz", stretch, at or {}, corners)


def case_run(tmp_path, name, folder=None):
    """A run folder as signoff sim leaves it, rebuilt from a case that holds what its spec folder had."""
    run = sweep.Run(name, "osc_range", "tt", dict(COLD), tmp_path / name, CASES / f"{name}.log")
    if (CASES / (folder or name)).is_dir():
        shutil.copytree(CASES / (folder or name), run.folder / "spec")
    return sweep.collect(run, run.log.read_text())


# judging

def test_min_takes_the_lowest_value_in_both_orders():
    for values in ([4.2, 3.9, 4.5], [4.5, 3.9, 4.2]):
        found = sweep.judge(row(low=4.0), values)
        assert (found.status, found.value, found.count) == ("miss", 3.9, 3)
        assert found.margin == pytest.approx(-0.1)
    assert sweep.judge(row(low=4.0), [4.0, 4.3]).status == "pass"


def test_max_takes_the_highest_value_in_both_orders():
    for values in ([2.1, 2.5], [2.5, 2.1]):
        found = sweep.judge(row(high=2.4), values)
        assert (found.status, found.value) == ("miss", 2.5)
        assert found.margin == pytest.approx(-0.1)
    found = sweep.judge(row(high=2.4), [1.9, 2.2])
    assert (found.status, found.value) == ("pass", 2.2)
    assert found.margin == pytest.approx(0.2)


def test_both_limits_take_the_value_nearest_either_side():
    duty = row(low=47, high=53)
    for values in ([48.0, 52.5], [52.5, 48.0]):
        found = sweep.judge(duty, values)
        assert (found.status, found.value) == ("pass", 52.5)
        assert found.margin == pytest.approx(0.5)
    for values in ([46.0, 53.5], [53.5, 46.0]):
        found = sweep.judge(duty, values)
        assert (found.status, found.value) == ("miss", 46.0)
        assert found.margin == pytest.approx(-1.0)


def test_a_stretch_row_never_fails():
    found = sweep.judge(row(high=1.0, stretch=True), [1.7, 0.4])
    assert (found.status, found.value) == ("stretch", 1.7)
    assert found.margin == pytest.approx(-0.7)
    assert sweep.overall(row(high=1.0, stretch=True), [found]) == "stretch"


def test_no_value_or_a_garbled_one_fails():
    assert sweep.judge(row(low=4.0), []).status == "failed"
    assert sweep.judge(row(low=4.0), [4.5, math.nan]).status == "failed"
    assert sweep.judge(row(low=4.0), [math.inf]).status == "failed"


def test_overall_needs_every_judged_cell_to_pass():
    good, bad = sweep.Verdict("pass", 4.2, 0.2), sweep.Verdict("failed")
    assert sweep.overall(row(low=4.0), [good, sweep.Verdict("n/a")]) == "pass"
    assert sweep.overall(row(low=4.0), [good, bad]) == "miss"
    assert sweep.overall(row(low=4.0), [bad, good]) == "miss"
    assert sweep.worst_of([good, bad]) is bad
    low = sweep.Verdict("pass", 4.1, 0.1)
    assert sweep.worst_of([good, low]) is low and sweep.worst_of([low, good]) is low


def test_rows_come_from_both_files():
    rows, minutes = sweep.load_rows()
    names = {one.name: one for one in rows}
    assert names["duty"].low == 47 and names["duty"].high == 53 and names["duty"].key == "duty.duty_pct"
    assert names["range_high_cold"].at == {"temp": 0, "res_scale": 1.15}
    assert names["jitter_stretch"].stretch and not names["jitter"].stretch
    assert names["lock_time"].source == "model" and names["range_low"].source == "schematic"
    assert minutes["osc"] > 0


def test_a_row_without_a_limit_is_refused():
    with pytest.raises(sweep.SweepError):
        sweep.make_row({"name": "loose", "figure": "osc.f_low_ghz"})
    with pytest.raises(sweep.SweepError):
        sweep.make_row({"name": "nameless", "figure": "f_low_ghz", "max": 1})


# collection from a run's folder

def test_collects_each_point_of_a_real_run(tmp_path):
    run = case_run(tmp_path, "sweep_run")
    assert not run.failed
    assert [point.conditions for point in run.points] == [
        {"res_scale": 1.15, "temp": 0.0, "vdd": 0.665}, {"res_scale": 0.85, "temp": 0.0, "vdd": 0.665}]
    assert run.points[0].values["f_high_ghz"] == [3.5188]
    assert run.points[1].values["f_low_ghz"] == [1.4251]


def test_a_row_reads_only_the_point_of_its_own_conditions(tmp_path):
    run = case_run(tmp_path, "sweep_run")
    cold = sweep.verdict(row(low=4.0, at={"temp": 0, "res_scale": 1.15}), run)
    assert (cold.status, cold.value) == ("miss", 3.5188)
    assert cold.where == "tt res_scale=1.15 temp=0.0 vdd=0.665"
    hot_row = sweep.Row("hot", "osc_range", "f_low_ghz", None, 2.4, "GHz", at={"temp": 105, "res_scale": 0.85})
    hot = sweep.verdict(hot_row, run)
    assert (hot.status, hot.value) == ("pass", 1.4251)
    assert sweep.verdict(row(low=4.0, at={"temp": 0, "res_scale": 1.0}), run).status == "failed"


def test_a_row_held_at_other_corners_is_not_judged(tmp_path):
    run = case_run(tmp_path, "sweep_run")
    assert sweep.verdict(row(low=4.0, at={"temp": 0, "res_scale": 1.15}, corners=("ss",)), run).status == "n/a"


def test_a_garbled_value_fails(tmp_path):
    run = case_run(tmp_path, "sweep_garbled")
    found = sweep.verdict(row(low=4.0, at={"res_scale": 1.15}), run)
    assert found.status == "failed"


def test_a_missing_command_log_fails(tmp_path):
    run = case_run(tmp_path, "sweep_missing")
    assert run.failed and "command.log" in run.reason
    assert sweep.verdict(row(low=4.0, at={"res_scale": 1.15}), run).status == "failed"


def test_a_faulted_point_fails_its_rows_only(tmp_path):
    run = case_run(tmp_path, "sweep_fault", folder="sweep_run")
    assert run.failed and "exited with 1" in run.reason
    assert sweep.verdict(row(low=4.0, at={"res_scale": 1.15}), run).status == "failed"
    hot = sweep.Row("hot", "osc_range", "f_low_ghz", None, 2.4, "GHz", at={"res_scale": 0.85})
    assert sweep.verdict(hot, run).status == "pass"


def test_a_log_with_no_point_fails(tmp_path):
    run = sweep.Run("empty", "osc_range", "tt", {}, tmp_path / "empty", CASES / "empty.txt")
    sweep.collect(run, "")
    assert run.failed
    assert sweep.verdict(row(low=4.0), run).status == "failed"


def test_the_point_name_is_read_back():
    assert sweep.parse_where("ss temp=0.0 vdd=0.665") == ("ss", {"temp": 0.0, "vdd": 0.665})
    assert sweep.folder_name("ss temp=0.0 vdd=0.665") == "ss_temp_0.0_vdd_0.665"
    with pytest.raises(sweep.SweepError):
        sweep.parse_where("ss sample 3")


# runs that can't finish

def fake_signoff(tmp_path, body):
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


@pytest.mark.parametrize("body", ["exit 2", "exit 0", "echo 'osc_range tt: f_low_ghz=1.0'"])
def test_a_run_that_stops_short_is_failed(tmp_path, monkeypatch, body):
    monkeypatch.setattr(sweep, "SIGNOFF", fake_signoff(tmp_path, body))
    run = sweep.Run("short", "osc_range", "tt", {}, tmp_path / "short", tmp_path / "short.log")
    sweep.execute(run, 1)
    assert run.failed and run.log.is_file()
    assert f"(log {sweep.shown(run.log)})" in "\n".join(sweep.failed_list([run]))
    assert sweep.verdict(row(low=4.0), run).status == "failed"


def test_a_run_that_hangs_is_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SIGNOFF", fake_signoff(tmp_path, "sleep 30"))
    run = sweep.Run("hung", "osc_range", "tt", {}, tmp_path / "hung", tmp_path / "hung.log")
    sweep.execute(run, 0.02)
    assert run.failed and "timed out" in run.reason


def test_a_missing_signoff_is_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SIGNOFF", str(tmp_path / "nowhere"))
    run = sweep.Run("absent", "osc_range", "tt", {}, tmp_path / "absent", tmp_path / "absent.log")
    sweep.execute(run, 1)
    assert run.failed and "can't start" in run.reason


def test_the_command_sets_corner_and_conditions():
    run = sweep.Run("x", "osc", "ff", {"temp": 105, "vdd": 0.665}, Path("/tmp/x"), Path("/tmp/x.log"))
    words = sweep.command(run)
    assert words[:6] == [sweep.SIGNOFF, "sim", "signoff/wootick.toml", "osc", "--corner", "ff"]
    assert words[-4:] == ["--at", "temp=105", "--at", "vdd=0.665"]


# tuning curve of the osc bench

def test_tuning_curve_adds_every_step_from_code_0():
    share = np.array([osc.tuning.WEIGHTS[name] for name in osc.tuning.DAC_CONTROLS], dtype=float) * 1e-7
    currents = {0: osc.band_currents(1e-4, share)}
    gains = {0: lambda at: np.full(np.shape(at), 2e12)}
    points = {(0, 0): {"current_a": currents[0][0], "freq_hz": 2.0e9},
              (0, 1023): {"current_a": currents[0][-1], "freq_hz": 2.2e9}}
    rows = osc.curve_rows(points, currents, gains)
    curve = {code: freq for band, code, kind, _, freq, _ in rows if kind == "dac"}
    assert curve[0] == pytest.approx(2.0e9)
    assert curve[8] == pytest.approx(2.0e9 + 8 * 1e-7 * 2e12)
    assert curve[1023] == pytest.approx(2.0e9 + 1023 * 1e-7 * 2e12)
    assert len([one for one in rows if one[2] == "point"]) == 2


# modes

def mode_run(tmp_path, name, text, at=None):
    run = sweep.Run(name, "loop", "tt", dict(at or {}), tmp_path / name, tmp_path / f"{name}.log", name)
    folder = run.folder / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    run.points.append(sweep.Point("tt", {}, folder, values=sweep.read_values(text)))
    return run


LOCKED = "locked = 1\nworst_phase_ps = 3.2\nspur_dbc = -70.5\nduty_pct = 49.1\npower_mw = 4.1\ncpu_s = 1500\n"


def test_a_locked_mode_gives_its_figures(tmp_path):
    values, fault = sweep.mode_values(mode_run(tmp_path, "div6_tt", LOCKED, {"ratio": 6}))
    assert fault == ""
    assert values["spur_dbc"] == -70.5


def test_a_mode_missing_a_figure_is_failed(tmp_path):
    values, fault = sweep.mode_values(mode_run(tmp_path, "div6_tt", LOCKED.replace("spur_dbc", "spur")))
    assert "spur_dbc" in fault


def test_a_mode_printing_a_figure_twice_is_failed(tmp_path):
    values, fault = sweep.mode_values(mode_run(tmp_path, "div6_tt", LOCKED + "locked = 0\n"))
    assert "locked printed 2 times" in fault


def test_the_modes_table_names_runs_by_the_project_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    runs = [mode_run(tmp_path, "div10_tt", LOCKED, {"ratio": 10}),
            mode_run(tmp_path, "div8_tt_switching", LOCKED + "reference_shift_pct = -0.21\nswitch_passes = 5\n",
                     {"switching": 1})]
    runs.append(sweep.Run("div6_ss", "loop", "ss", {"ratio": 6}, tmp_path / "div6_ss", tmp_path / "div6_ss.log",
                          fault="timed out after 50 min"))
    text = sweep.modes_text(runs, tmp_path, "make modes", 3000, 6)
    assert str(tmp_path) not in text
    assert "divide by 10" in text and "divide by 8, switching point" in text
    assert "-0.210 %" in text and "5 times" in text
    assert "div6_ss: timed out after 50 min" in text
    assert "50 min of wall time at 6 runs" in text


def test_a_folder_outside_the_project_shows_its_name_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", tmp_path / "project")
    assert sweep.shown(tmp_path / "elsewhere" / "run1") == "run1"
    assert sweep.shown(tmp_path / "project" / "build" / "run1") == "build/run1"


def test_a_finished_run_is_read_again_and_a_broken_one_is_not(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SIGNOFF", fake_signoff(tmp_path, "exit 2"))
    done = sweep.Run("done", "osc_range", "tt", {}, tmp_path / "done", tmp_path / "done.log")
    done.log.write_text("signoff sim ...\nosc_range tt: f_low_ghz=1.0\nNot a sign-off. runs in x\n")
    broken = sweep.Run("broken", "osc_range", "tt", {}, tmp_path / "broken", tmp_path / "broken.log")
    broken.log.write_text("signoff sim ...\n")
    runs = sweep.run_all([done, broken], [], {}, 1, reuse=True)
    assert runs[0].reused and not runs[1].reused
    assert runs[1].failed
    assert "were read again" in sweep.reused_note(runs) and "done" in sweep.reused_note(runs)


def test_the_normal_run_is_named_by_its_source(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    run = mode_run(tmp_path, "div8_tt", LOCKED)
    run.reused, run.shown_as = True, "the CI run of commit abc1234"
    text = sweep.modes_text([run], tmp_path, "make modes", 0, 1)
    assert "The run div8_tt is read from the CI run of commit abc1234." in text
    assert "no wall time is given" in text


def test_collecting_runs_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "SIGNOFF", str(tmp_path / "nowhere"))
    absent = sweep.Run("absent", "osc_range", "tt", {}, tmp_path / "absent", tmp_path / "absent.log")
    run = sweep.run_all([absent], [], {}, 1, collect_only=True)[0]
    assert run.failed and run.reason.startswith("not run") and not absent.log.exists()


def test_a_note_follows_the_provenance(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    monkeypatch.setattr(sweep, "NOTES", ["The runs were made on commit abc1234."])
    run = mode_run(tmp_path, "div8_tt", LOCKED)
    text = sweep.modes_text([run], tmp_path, "make modes", 0, 1)
    assert "The runs were made on commit abc1234." in text
