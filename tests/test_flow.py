import json
import shutil
import subprocess
from pathlib import Path

import pytest

from wootick import flow

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def sta_log(tmp_path, monkeypatch, text):
    monkeypatch.setattr(flow, "openroad", lambda *arguments, **options: text)
    return flow.timing(tmp_path, "slow", tmp_path / "sta.log")


def test_timing_reads_slack_in_ns(tmp_path, monkeypatch):
    text = (CASES / "flow_sta_slow.log").read_text()
    setup, hold, electrical = sta_log(tmp_path, monkeypatch, text)
    assert setup == pytest.approx(0.308694)
    assert hold == pytest.approx(0.033626)
    assert electrical == 0


def test_timing_fails_on_unconstrained_paths(tmp_path, monkeypatch):
    text = (CASES / "flow_sta_slow.log").read_text().replace("setup_clean 1", "setup_clean 0")
    with pytest.raises(flow.FlowError, match="check_setup"):
        sta_log(tmp_path, monkeypatch, text)


@pytest.mark.parametrize("line", ["hold_slack_ps", "setup_slack_ps", "electrical_violations", "setup_clean"])
def test_timing_fails_on_a_missing_line(tmp_path, monkeypatch, line):
    text = "\n".join(row for row in (CASES / "flow_sta_slow.log").read_text().splitlines() if not row.startswith(line))
    with pytest.raises(flow.FlowError):
        sta_log(tmp_path, monkeypatch, text)


def test_timing_fails_on_a_repeated_line(tmp_path, monkeypatch):
    text = (CASES / "flow_sta_slow.log").read_text() + "hold_slack_ps -3.0\n"
    with pytest.raises(flow.FlowError, match="found 2"):
        sta_log(tmp_path, monkeypatch, text)


def test_timing_fails_on_an_unparsed_number(tmp_path, monkeypatch):
    text = (CASES / "flow_sta_slow.log").read_text().replace("hold_slack_ps 33.626", "hold_slack_ps INF")
    with pytest.raises(flow.FlowError):
        sta_log(tmp_path, monkeypatch, text)


def routed(folder, count, report):
    metrics = folder / flow.ROUTE_METRICS
    metrics.parent.mkdir(parents=True)
    if count is not None:
        metrics.write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    else:
        metrics.write_text(json.dumps({"detailedroute__route__wirelength": 1}))
    drc = folder / flow.ROUTE_REPORT
    drc.parent.mkdir(parents=True)
    drc.write_text(report)
    return folder


def test_route_violations_clean(tmp_path):
    assert flow.route_violations(routed(tmp_path, 0, "")) == 0


def test_route_violations_counted(tmp_path):
    assert flow.route_violations(routed(tmp_path, 3, "violation type: Short\n")) == 3


@pytest.mark.parametrize("count,report", [(3, ""), (0, "violation type: Short\n"), (None, "")])
def test_route_violations_disagreeing_or_missing(tmp_path, count, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(routed(tmp_path, count, report))


def test_route_violations_without_reports(tmp_path):
    with pytest.raises(flow.FlowError, match="left no"):
        flow.route_violations(tmp_path)


def test_power_reads_the_total(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "current", lambda folder: True)
    monkeypatch.setattr(flow, "openroad", lambda *arguments, **options: (CASES / "flow_power.log").read_text())
    assert flow.logic_power_mw(tmp_path, tmp_path / "power.log") == pytest.approx(0.4181133)


def test_power_refuses_a_stale_flow(tmp_path):
    with pytest.raises(flow.FlowError, match="make flow"):
        flow.logic_power_mw(tmp_path, tmp_path / "power.log")


def test_power_fails_without_a_total(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "current", lambda folder: True)
    text = "\n".join(row for row in (CASES / "flow_power.log").read_text().splitlines() if not row.startswith("Total"))
    monkeypatch.setattr(flow, "openroad", lambda *arguments, **options: text)
    with pytest.raises(flow.FlowError, match="no power total"):
        flow.logic_power_mw(tmp_path, tmp_path / "power.log")


def test_digest_follows_every_flow_input(tmp_path, monkeypatch):
    root = tmp_path / "project"
    shutil.copytree(flow.FLOW, root / "flow")
    (root / "mk").mkdir()
    shutil.copy(flow.ROOT / "mk/rtl.mk", root / "mk/rtl.mk")
    shutil.copytree(flow.ROOT / "rtl", root / "rtl")
    monkeypatch.setattr(flow, "ROOT", root)
    monkeypatch.setattr(flow, "FLOW", root / "flow")
    before = flow.digest()
    stamp = tmp_path / "built"
    stamp.mkdir()
    (stamp / "inputs.sha256").write_text(before + "\n")
    assert flow.current(stamp)

    for path in ("flow/pins.tcl", "flow/constraint.sdc", "rtl/wootick_edge_counter.sv"):
        edited = root / path
        original = edited.read_text()
        edited.write_text(original + "\n")
        assert flow.digest() != before, path
        assert not flow.current(stamp)
        edited.write_text(original)
    assert flow.digest() == before


def test_project_variables_stay_out_of_the_flow(tmp_path):
    # a stand-in for the flow's make records how it sees CORNER
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\t@echo '$(origin CORNER) $(CORNER)' > $(WORK_HOME)/seen\n")
    out = tmp_path / "flow"
    done = subprocess.run(["make", "-C", str(ROOT), "flow", "CORNER=ss", "MODE=div6", f"FLOW_HOME={flow_home}",
                           f"FLOW_OUT={out}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (out / "seen").read_text().split() == ["undefined"]
    assert (out / "inputs.sha256").read_text().strip()
