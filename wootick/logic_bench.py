"""Logic bench: cocotb drives the RTL in Icarus and the edge model closes each loop around it."""

import argparse
import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests/cocotb"
TOP = "tb_wootick"
CASES = ["cold_start_div6_slow", "cold_start_div6_fast", "cold_start_div8_slow", "cold_start_div8_fast",
         "cold_start_div10_slow", "cold_start_div10_fast", "band_top_target", "band_edge_sweep",
         "band_edge_sweep_div6", "band_edge_sweep_div10", "step_retry", "end_band_targets", "near_rail_target",
         "top_beyond_reach_div10", "top_within_reach_div10", "bottom_beyond_reach_div6", "bottom_within_reach_div6",
         "calibration_fail_high", "calibration_fail_low", "hold_200us", "long_lock_skew", "loss_of_lock",
         "divider_write", "gains_high_in_lock", "enable_restart", "disable_in_lock", "preset_start_enable",
         "hold_after_lock_walk", "kr_boost", "strobe_cold_div6", "strobe_cold_div8", "strobe_cold_div10",
         "strobe_hold", "strobe_divider_write", "strobe_pll_loss", "strobe_disable", "strobe_drift"]
MODES = {"div6": 6, "div8": 8, "div10": 10}
STATE_NAMES = ("off", "bias", "search", "step", "acquire", "track", "hold", "fail")
T_REF_NS = 2.5


class BenchError(Exception):
    pass


def sources():
    found = sorted(path for path in (ROOT / "rtl").glob("*.sv") if not path.name.endswith("_cosim.sv"))
    if not any(path.name == "wootick_logic.sv" for path in found):
        raise BenchError("rtl/wootick_logic.sv is missing")
    return [*found, TESTBENCH / "tb_wootick.sv"]


def simulate(folder, cases, extra=None):
    """Builds the testbench with Icarus and runs the named cocotb cases; returns one record for each case."""
    from cocotb_tools.runner import get_runner

    build = folder / "sim_build"
    results = folder / "cases.jsonl"
    summary = folder / "results.xml"
    results.unlink(missing_ok=True)
    summary.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     build_args=["-g2012"], always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as problem:
        raise BenchError(f"icarus build failed ({problem}); see {folder / 'build.log'}")
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(TESTBENCH), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # the cases hold no asserts, and rewriting every imported module costs seconds
    environment = {"WOOTICK_RESULTS": str(results), "COCOTB_REWRITE_ASSERTION_FILES": "", **(extra or {})}
    try:
        xml = runner.test(test_module="loop_cases", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                          testcase=cases, extra_env=environment, results_xml=str(summary),
                          log_file=folder / "sim.log", seed=1)
    except (RuntimeError, SystemExit) as problem:
        raise BenchError(f"the simulation stopped ({problem}); see {folder / 'sim.log'}")

    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry
    try:
        tree = ElementTree.parse(xml)
    except (OSError, ElementTree.ParseError) as problem:
        raise BenchError(f"the simulation left no readable results ({problem}); see {folder / 'sim.log'}")
    ran = set()
    for testcase in tree.getroot().iter("testcase"):
        name = testcase.get("name")
        ran.add(name)
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            entry = records.setdefault(name, {"case": name, "cycles": 0, "checks": [], "notes": []})
            entry["checks"].append({"check": "cocotb reported the case as passed", "passed": False,
                                    "detail": "see sim.log"})
    return records, ran


def reset_test():
    done = subprocess.run([sys.executable, "-m", "wootick.reset_test"], cwd=ROOT, capture_output=True, text=True)
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        tail = (done.stdout + done.stderr).strip()[-400:]
        raise BenchError(f"the reset test did not run (exit {done.returncode}): {tail}")
    return int(found[0])


def flag_line(flags):
    """Cycle of the first lock rise after each start or event of a case, counted from it."""
    def value(flag):
        cycle = flag.get("cycle")
        return "none" if cycle is None else "held" if cycle == "held" else f"cycle {cycle}"

    if not flags:
        return "lock flag: no start"
    if len(flags) == 1 and flags[0].get("at") == "reset":
        return f"lock flag: {value(flags[0])}"
    return "lock flag: " + "; ".join(f"{flag.get('at')} {value(flag)}" for flag in flags)


def search_line(searches):
    """Decisions from each strobe search's start to qlock, by the start or event that began it."""
    parts = []
    for search in searches:
        decisions = search.get("decisions")
        text = "none" if decisions is None else f"{decisions} decisions"
        if search.get("periods") is not None:
            text += f" at {search['periods']:.4f} periods, code {search['code']}"
        parts.append(f"{search.get('at')} {text}")
    return "qlock: " + "; ".join(parts)


def bench(folder, selected, trace=False):
    records, ran = simulate(folder, selected, {"WOOTICK_TRACE_ALL": "1", "WOOTICK_TRACE": str(folder)} if trace else None)
    failures = 0
    cases = 0
    for name in selected:
        entry = records.get(name)
        if entry is None:
            failures += 1
            print(f"case {name}: miss, no result{' although cocotb ran it' if name in ran else ''}")
            continue
        cases += 1
        failed = [check for check in entry["checks"] if not check["passed"]]
        failures += len(failed)
        verdict = "pass" if not failed else "miss"
        print(f"case {name}: {verdict}, {len(entry['checks'])} checks over {entry['cycles']} reference cycles")
        print(f"    {flag_line(entry.get('flags', []))}")
        if entry.get("searches"):
            print(f"    {search_line(entry['searches'])}")
        for check in failed:
            # a crashed case keeps its traceback in cases.jsonl, and its last line is enough here
            detail = check["detail"].strip().splitlines()[-1] if check["detail"] else ""
            print(f"    failed: {check['check']}{': ' + detail if detail else ''}")
        for note in entry["notes"]:
            print(f"    {json.dumps(note)}")
    return failures, cases


def phase_durations(trace):
    """Time spent in bias, search, step and acquire, and the times of the lock flag and of settling within 5 ps (ns)."""
    try:
        with open(trace) as handle:
            rows = list(csv.DictReader(handle))
        time = [float(row["time_ns"]) for row in rows]
        states = [int(row["state"]) for row in rows]
        lock = [int(row["lock"]) for row in rows]
        phase = [abs(float(row["phase_error_ps"])) for row in rows]
    except (OSError, KeyError, TypeError, ValueError) as problem:
        raise BenchError(f"cannot read {trace}: {problem}")
    if not rows:
        raise BenchError(f"{trace} holds no cycles")
    if any(later - earlier != T_REF_NS for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{trace} skips or repeats a reference cycle")
    durations = {name: states.count(index) * T_REF_NS for index, name in enumerate(STATE_NAMES) if 1 <= index <= 4}
    durations["lock"] = time[lock.index(1)] if 1 in lock else None
    outside = [index for index, value in enumerate(phase) if value > 5]
    settled = 0 if not outside else outside[-1] + 1
    durations["settled"] = time[settled] if settled < len(rows) else None
    durations["run"] = time[-1]
    return durations


def mean_shift(values, first, last, window):
    """Mean of a per-cycle record over window cycles from cycle last, less its mean over window cycles from first."""
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as problem:
        raise BenchError(f"the record is not numeric: {problem}") from None
    if record.ndim != 1 or window < 1 or not 0 <= first <= last or last + window > record.size:
        raise BenchError(f"windows of {window} cycles from {first} and {last} do not fit a record of {record.size}")
    early, late = record[first:first + window], record[last:last + window]
    if not (np.all(np.isfinite(early)) and np.all(np.isfinite(late))):
        raise BenchError("the record holds a value that is not finite")
    return float(np.mean(late) - np.mean(early))


def relaxed(total, tau_s, start_s, stop_s):
    """Change from start_s to stop_s of an offset that relaxes toward total with time constant tau_s from time 0."""
    if not (math.isfinite(total) and math.isfinite(tau_s) and tau_s > 0 and 0 <= start_s <= stop_s):
        raise BenchError(f"no relaxation of {total} with {tau_s} s from {start_s} to {stop_s} s")
    return total * (math.exp(-start_s / tau_s) - math.exp(-stop_s / tau_s))


def model(mode, folder):
    if mode not in MODES:
        raise BenchError(f"MODE must be one of {', '.join(MODES)}")
    ratio = MODES[mode]
    records, _ = simulate(folder, ["cold_start_trace"], {"WOOTICK_RATIO": str(ratio), "WOOTICK_TRACE": str(folder)})
    entry = records.get(f"cold_start_div{ratio}")
    if entry is None:
        raise BenchError("the cold-start case left no result")
    trace = folder / f"cold_start_div{ratio}.csv"
    durations = phase_durations(trace)
    print(f"cold start at {ratio * 0.4:.1f} GHz (divide by {ratio}), typical tuning tables, edge model with the RTL in Icarus")
    for name in ("bias", "search", "step", "acquire"):
        print(f"{name}_ns = {durations[name]:.1f}")
    for name in ("lock", "settled"):
        value = durations[name]
        if value is None:
            print(f"{name}: not reached in {durations['run']:.0f} ns")
        else:
            print(f"{name}_ns = {value:.1f}")
    for check in entry["checks"]:
        if not check["passed"]:
            print(f"missed: {check['check']}{': ' + check['detail'] if check['detail'] else ''}")
    print(f"trace: {trace}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", metavar="MODE")
    parser.add_argument("--out")
    parser.add_argument("--case", action="append", choices=CASES)
    parser.add_argument("--trace", action="store_true", help="write every case's cycles to the run folder")
    arguments = parser.parse_args()
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or "")
    if not str(folder) or str(folder) == ".":
        raise BenchError("no run folder: give --out or run under signoff")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.model:
        model(arguments.model, folder)
        usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
        return 0

    failures, cases = bench(folder, arguments.case or CASES, arguments.trace)
    unknown = reset_test()
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
