import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILT = ROOT / "build" / "flow"
RESULTS = Path("results/asap7/wootick_logic/base")
ROUTE_METRICS = Path("logs/asap7/wootick_logic/base/5_2_route.json")
ROUTE_REPORT = Path("reports/asap7/wootick_logic/base/5_route_drc.rpt")

# the kit's Liberty corners: slow is SS at 0.63 V and 100 C, fast is FF at 0.77 V and 25 C
CORNERS = {"slow": "SS", "fast": "FF", "typical": "TT"}
LIBRARIES = ["asap7sc7p5t_AO_LVT_{}_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_LVT_{}_nldm_220122.lib.gz",
             "asap7sc7p5t_OA_LVT_{}_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_LVT_{}_nldm_211120.lib.gz",
             "asap7sc7p5t_SEQ_LVT_{}_nldm_220123.lib"]

# decisions are random in lock, so early changes on half of the reference cycles
EARLY_ACTIVITY = 0.5

# a rerun under a planted fault shares the machine with the other faults
FAULT_CORES = 4


class FlowError(Exception):
    pass


def inputs():
    rtl = re.findall(r"[\w.]+\.sv", (ROOT / "mk/rtl.mk").read_text())
    return sorted(FLOW.glob("*")) + [ROOT / "mk/rtl.mk"] + [ROOT / "rtl" / name for name in rtl]


def digest():
    total = hashlib.sha256()
    for path in inputs():
        total.update(path.relative_to(ROOT).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return total.hexdigest()


def current(folder):
    stamp = Path(folder) / "inputs.sha256"
    return stamp.is_file() and stamp.read_text().strip() == digest()


def run_flow(folder, cores):
    done = subprocess.run([str(FLOW / "run.sh"), str(folder), str(cores)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow failed: {done.stderr.strip()[-600:]}")


def libraries(corner):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    paths = [Path(flow_home) / "platforms/asap7/lib/NLDM" / name.format(CORNERS[corner]) for name in LIBRARIES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FlowError(f"missing Liberty: {', '.join(missing)}")
    return " ".join(map(str, paths))


def openroad(script, folder, corner, log, extra=None):
    results = Path(folder) / RESULTS
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBS=libraries(corner), FLOW_SDC=str(FLOW / "constraint.sdc"),
               **(extra or {}))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / script)], env=env,
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise FlowError(f"openroad exited with {done.returncode} on {script} at the {corner} corner, see {log}")
    errors = re.findall(r"^(?:Error|\[ERROR [^\]]*\]).*$", text, re.M)
    if errors:
        raise FlowError(f"{errors[0]} ({log})")
    return text


def number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def timing(folder, corner, log):
    text = openroad("slack.tcl", folder, corner, log)
    if number(r"^setup_clean (\d)$", text, "check_setup") != "1":
        raise FlowError(f"check_setup found unconstrained or unclocked paths at the {corner} corner, see {log}")
    electrical = int(number(r"^electrical_violations (\d+)$", text, "electrical violations"))
    setup = float(number(r"^setup_slack_ps (-?[\d.]+)$", text, "setup slack"))
    hold = float(number(r"^hold_slack_ps (-?[\d.]+)$", text, "hold slack"))
    return setup / 1e3, hold / 1e3, electrical


def route_violations(folder):
    metrics = Path(folder) / ROUTE_METRICS
    report = Path(folder) / ROUTE_REPORT
    if not metrics.is_file() or not report.is_file():
        raise FlowError(f"detailed routing left no {metrics.name} or {report.name}")
    data = json.loads(metrics.read_text())
    if "detailedroute__route__drc_errors" not in data:
        raise FlowError(f"{metrics} has no detailedroute__route__drc_errors")
    count = int(data["detailedroute__route__drc_errors"])
    if (count == 0) != (report.read_text().strip() == ""):
        raise FlowError(f"the route metrics give {count} violations but {report.name} is {'not ' if count == 0 else ''}empty")
    return count


def logic_power_mw(folder=BUILT, log=None):
    """Power of the routed logic at the typical corner from OpenSTA, with the extracted parasitics."""
    if not current(folder):
        raise FlowError(f"{folder} is not the flow of the current logic and constraints; run make flow")
    log = log or Path(folder) / "power.log"
    text = openroad("power.tcl", folder, "typical", log, {"FLOW_EARLY_ACTIVITY": str(EARLY_ACTIVITY)})
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not total:
        raise FlowError(f"no power total in {log}")
    power = float(total[4])
    if not power > 0:
        raise FlowError(f"the power total in {log} is not positive")
    return power * 1e3


def strobe_power_mw(folder=BUILT, log=None):
    """Power of the strobe logic's flops and the cells in their input cones at the typical corner."""
    if not current(folder):
        raise FlowError(f"{folder} is not the flow of the current logic and constraints; run make flow")
    log = log or Path(folder) / "strobe_power.log"
    text = openroad("strobe_power.tcl", folder, "typical", log, {"FLOW_EARLY_ACTIVITY": str(EARLY_ACTIVITY)})
    block = re.search(r"^strobe instances begin$(.*)^strobe instances end$", text, re.M | re.S)
    if not block:
        raise FlowError(f"no strobe power table in {log}")
    rows = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", block[1], re.M)
    values = []
    for row in rows:
        try:
            values.append(float(row[3]))
        except ValueError:
            continue
    counted = re.search(r"^strobe flops (\d+), cone cells (\d+)$", text, re.M)
    if not counted or not values or len(values) != int(counted[1]) + int(counted[2]):
        raise FlowError(f"the strobe power table in {log} does not list every counted cell")
    return sum(values) * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", nargs="?", choices=["bench", "digest"], default="bench")
    arguments = parser.parse_args()
    if arguments.action == "digest":
        print(digest())
        return

    sys.stdout.reconfigure(line_buffering=True)
    out = Path(os.environ.get("SIGNOFF_DIR") or "build/flow_bench")
    out.mkdir(parents=True, exist_ok=True)
    if current(BUILT):
        folder = BUILT
        print(f"timing {folder}, the flow of the current logic and constraints from make flow")
    else:
        folder = out / "flow"
        print(f"make flow left no flow of the current inputs, so the flow runs in {folder} on {FAULT_CORES} cores")
        run_flow(folder, FAULT_CORES)

    figures = {}
    for corner in ("slow", "fast"):
        figures[corner] = timing(folder, corner, out / f"sta_{corner}.log")
    for corner, (setup, hold, electrical) in figures.items():
        print(f"{corner} corner ({CORNERS[corner]} Liberty): setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, "
              f"{electrical} slew, capacitance or fanout violations")
    for corner, (setup, hold, _) in figures.items():
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {route_violations(folder)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
