import shutil
from pathlib import Path

import pytest

from wootick import datasheet

CASES = Path(__file__).parent / "cases" / "record"


def built(tmp_path, record=CASES):
    target = tmp_path / "datasheet.md"
    datasheet.build(record, target)
    return target.read_text()


def row(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(found) == 1, name
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_rows_carry_worst_value_margin_and_status(tmp_path):
    text = built(tmp_path)
    cells = row(text, "range_high")
    assert cells[3:6] == ["4.29", "3.95", "4.56"]
    assert cells[6] == "-0.05"
    assert cells[8] == "missed"

    cells = row(text, "duty")
    assert cells[3:6] == ["51.5", "52.5", ""]
    assert cells[6] == "0.5"
    assert cells[8] == "met"


def test_a_row_without_a_recorded_run_prints_no_figure(tmp_path):
    cells = row(built(tmp_path), "jitter")
    assert cells[3:7] == ["", "", "", ""]
    assert cells[8] == "no recorded figure"


def test_power_by_block_and_flow_corners(tmp_path):
    text = built(tmp_path)
    assert "| Total | 3.400 mW |" in text
    assert "| slow (SS Liberty) | 0.324 ns | 0.041 ns |" in text
    assert "| ÷6 | 00 | 2.4 GHz | 4.8 Gb/s | 1.80 µs |" in text
    assert "| ÷10 | 10 | 4.0 GHz | 8.0 Gb/s | no recorded figure |" in text


def test_a_record_that_does_not_say_it_is_generated_fails(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(CASES, record)
    values = record / "values.csv"
    values.write_text("\n".join(values.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="generated"):
        built(tmp_path, record)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no record"):
        built(tmp_path, tmp_path / "none")


def test_an_unknown_corner_fails(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(CASES, record)
    with open(record / "values.csv", "a") as handle:
        handle.write("spur,fs,-70,dBc,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="corner"):
        built(tmp_path, record)


def test_the_bench_figures_need_every_block(tmp_path):
    run = tmp_path / "run"
    (run / "spec/loop/tt").mkdir(parents=True)
    (run / "spec/flow/tt").mkdir(parents=True)
    (run / "spec/loop/tt/command.log").write_text("".join(f"power_{block}_mw = 0.1\n" for block in datasheet.BLOCK_POWER[:-1]))
    (run / "spec/flow/tt/command.log").write_text(
        "slow corner (SS Liberty): setup slack 0.3 ns, hold slack 0.04 ns, 0 slew, capacitance or fanout violations\n"
        "fast corner (FF Liberty): setup slack 0.7 ns, hold slack 0.01 ns, 0 slew, capacitance or fanout violations\n")
    with pytest.raises(datasheet.DatasheetError, match="logic"):
        datasheet.bench_figures(run)

    with open(run / "spec/loop/tt/command.log", "a") as handle:
        handle.write("power_logic_mw = 0.4\n")
    figures = datasheet.bench_figures(run)
    assert ("hold_slack_fast", "FF", "0.01", "ns") in figures
    assert len(figures) == len(datasheet.BLOCK_POWER) + 4


def test_pin_table_fails_on_an_undescribed_pin(monkeypatch):
    pins = {group: text for group, text in datasheet.PLL_PINS.items() if group != "half"}
    monkeypatch.setattr(datasheet, "PLL_PINS", pins)
    with pytest.raises(datasheet.DatasheetError, match="half"):
        datasheet.pin_table()


def test_the_modes_table_is_read_from_its_document(tmp_path, monkeypatch):
    from wootick import sweep
    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    monkeypatch.setattr(sweep, "provenance", lambda out, written=False: "The runs were made on 2026-12-22 01:00 UTC "
                        "from commit abc1234, in build/modes.")
    folder = tmp_path / "div6_tt" / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    run = sweep.Run("div6_tt", "loop", "tt", {"ratio": 6}, tmp_path / "div6_tt", tmp_path / "div6_tt.log", "div6_tt")
    text = "locked = 1\nworst_phase_ps = 3.2\nspur_dbc = -70.5\nduty_pct = 49.1\npower_mw = 4.1\n"
    run.points.append(sweep.Point("tt", {}, folder, values=sweep.read_values(text)))
    broken = sweep.Run("div10_ss", "loop", "ss", {"ratio": 10}, tmp_path / "div10_ss", tmp_path / "div10_ss.log",
                       fault="timed out after 50 min")
    path = tmp_path / "modes.rst"
    path.write_text(sweep.modes_text([run, broken], tmp_path, "make modes", 600, 6))
    lines = datasheet.modes_lines(path)
    assert lines[0].startswith("Made by `make modes` from commit abc1234 ")
    assert "The runs were made" not in "\n".join(lines)
    assert "| divide by 6 | tt | yes | 3.2 | -70.5 | 49.1 | 4.1 |" in "\n".join(lines)
    assert any("divide by 10 | ss | failed" in line for line in lines)
    assert any(line.startswith("- div10_ss: timed out") for line in lines)


def test_a_modes_document_without_a_table_fails(tmp_path):
    path = tmp_path / "modes.rst"
    path.write_text("Loop modes\n==========\n\nno runs\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.modes_lines(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.modes_lines(tmp_path / "absent.rst")


def test_a_modes_document_that_names_no_commit_fails(tmp_path):
    table = "==== ======\nMode Corner\n==== ======\ndiv6 tt\n==== ======\n"
    path = tmp_path / "modes.rst"
    path.write_text(f"Loop modes\n==========\n\nThe runs were made on 2026-12-22 from commit unknown, in build/modes.\n\n{table}")
    with pytest.raises(datasheet.DatasheetError, match="commit"):
        datasheet.modes_lines(path)


def test_the_standby_power_is_stated_and_required(tmp_path):
    assert "the analog blocks draw 147 µW at tt" in built(tmp_path)
    record = tmp_path / "record"
    shutil.copytree(CASES, record)
    values = record / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("standby")))
    with pytest.raises(datasheet.DatasheetError, match="standby_power"):
        datasheet.build(record, tmp_path / "sheet.md")


def test_the_committed_datasheet_is_built_from_the_committed_inputs(tmp_path):
    fresh = built(tmp_path, datasheet.RECORD)
    committed = (datasheet.ROOT / "doc/datasheet.md").read_text()
    assert fresh == committed, "doc/datasheet.md differs from its inputs; run make datasheet and commit it with them"
