import argparse
import csv
import datetime
import math
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/wootick.toml"
SIGNOFF = "signoff"

CROSSING_BENCHES = ("osc", "duty", "model", "strobe")
# slow and cold, fast and hot at low supply, then passives at the far end of their spread from the transistors
CROSSINGS = (
    ("ss_cold", "ss", {"temp": 0}),
    ("ff_hot_low", "ff", {"temp": 105, "vdd": 0.665}),
    ("ss_rc_low", "ss", {"res_scale": 0.85, "cap_scale": 0.85}),
    ("ff_rc_high", "ff", {"res_scale": 1.15, "cap_scale": 1.15}),
)
CROSSING_TITLES = {
    "ss_cold": "ss, 0 C",
    "ff_hot_low": "ff, 105 C, 0.665 V",
    "ss_rc_low": "ss, R and C x0.85",
    "ff_rc_high": "ff, R and C x1.15",
}

WIRE_BENCHES = ("osc", "duty", "model", "loop")
WIRE_CORNERS = ("tt", "ss", "ff")
# the closed loop is the longest bench, so it runs at the slow corner alone
WIRE_ONLY = {"loop": ("ss",)}
WIRES = (("1x", {}), ("2x", {"wire_local_ff": 0.3, "wire_block_ff": 2}))

# the transistor loop in the two other modes, with divide by 8 and its run across a unit switching point beside them
MODE_RUNS = tuple((f"div{ratio}_{corner}", corner, {"ratio": ratio}) for ratio in (6, 10) for corner in WIRE_CORNERS) + (
    ("div8_tt", "tt", {}),
    ("div8_tt_switching", "tt", {"switching": 1}),
)
MODE_FIGURES = ("locked", "worst_phase_ps", "spur_dbc", "duty_pct", "power_mw", "reference_shift_pct", "switch_passes",
                "preset_band", "preset_code", "cpu_s")

SOURCES = {"model": "model", "loop.step_error_pct": "model and schematic"}
ESTIMATES = {"model.jitter_ps", "model.bias_jitter_ps"}
# signoff's own time-out is the bench's minutes for each point, so this only catches a hung signoff
SPARE_MINUTES = 5

VALUE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SweepError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    at: dict = field(default_factory=dict)
    corners: tuple = ()
    about: str = ""

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"

    @property
    def source(self):
        words = SOURCES.get(self.key, SOURCES.get(self.bench, "schematic"))
        return words + " (estimate)" * (self.key in ESTIMATES)

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


@dataclass
class Point:
    where: str
    conditions: dict
    folder: Path
    fault: str = ""
    values: dict = field(default_factory=dict)


@dataclass
class Run:
    name: str
    bench: str
    corner: str
    at: dict
    folder: Path
    log: Path
    label: str = ""
    fault: str = ""
    points: list = field(default_factory=list)
    reused: bool = False
    shown_as: str = ""

    @property
    def failed(self):
        return bool(self.fault) or any(point.fault for point in self.points)

    @property
    def reason(self):
        return self.fault or next((point.fault for point in self.points if point.fault), "")


@dataclass
class Verdict:
    status: str
    value: float = math.nan
    margin: float = math.nan
    count: int = 0
    note: str = ""
    where: str = ""


# rows and limits

def read_toml(path, seen=None):
    """Every [[spec]] and [[bench]] entry of a configuration and the files it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return [], []
    seen.add(path.resolve())
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise SweepError(f"can't read {path}: {problem}") from None
    specs, benches = list(data.get("spec", [])), list(data.get("bench", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_specs, more_benches = read_toml(ROOT / name if not Path(name).is_absolute() else name, seen)
        specs += more_specs
        benches += more_benches
    return specs, benches


def make_row(entry):
    figure = entry.get("figure", "")
    if figure.count(".") != 1 or "name" not in entry:
        raise SweepError(f"row {entry.get('name', '?')} has no figure of the form BENCH.NAME")
    if "min" not in entry and "max" not in entry:
        raise SweepError(f"row {entry['name']} has neither min nor max")
    bench, name = figure.split(".")
    return Row(entry["name"], bench, name.lower(), entry.get("min"), entry.get("max"), entry.get("unit", ""),
               bool(entry.get("stretch", False)), dict(entry.get("at", {})), tuple(entry.get("corners", ())),
               entry.get("about", ""))


def load_rows(config=ROOT / CONFIG):
    specs, benches = read_toml(config)
    rows = [make_row(entry) for entry in specs]
    minutes = {entry["name"]: entry.get("minutes", 30) for entry in benches if "name" in entry}
    return rows, minutes


def judge(row, values):
    """Worst of every value printed under a row's figure, with its margin (positive inside the limit)."""
    values = list(values)
    if not values:
        return Verdict("failed", note="no value printed")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        return Verdict("failed", count=len(values), note="a value is not a finite number")

    def margin(value):
        sides = []
        if row.low is not None:
            sides.append(value - row.low)
        if row.high is not None:
            sides.append(row.high - value)
        return min(sides)

    worst = min(values, key=margin)
    status = "stretch" if row.stretch else "pass" if margin(worst) >= 0 else "miss"
    return Verdict(status, worst, margin(worst), len(values))


# collection

def read_values(text):
    """{name in lower case: [values]} of the lines 'name = number'; a value that is no number is nan."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        number = NUMBER.fullmatch(match[2])
        found.setdefault(match[1].lower(), []).append(float(number[0]) if number else math.nan)
    return found


def parse_where(where):
    """Corner and the changed conditions of a point as signoff prints it (tt res_scale=1.15 temp=0.0)."""
    words = where.split()
    if not words or any("=" not in word for word in words[1:]):
        raise SweepError(f"can't read the point '{where}'")
    conditions = {}
    for word in words[1:]:
        name, value = word.split("=", 1)
        conditions[name] = float(value) if NUMBER.fullmatch(value) else value
    return words[0], conditions


def folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def collect(run, text):
    """Points of a finished signoff sim from its printed summary, with the values each one's command.log holds."""
    summary = re.compile(rf"^{re.escape(run.bench)} ([^:]+): (.*)$")
    for line in text.splitlines():
        match = summary.match(line)
        if not match:
            continue
        try:
            _, conditions = parse_where(match[1])
        except SweepError as problem:
            run.points.append(Point(match[1], {}, run.folder, fault=str(problem)))
            continue
        folder = run.folder / "spec" / run.bench / folder_name(match[1])
        point = Point(match[1], conditions, folder)
        if not re.match(r"[\w.]+=", match[2]):
            point.fault = match[2]
        else:
            log = folder / "command.log"
            try:
                point.values = read_values(log.read_text(errors="replace"))
            except OSError:
                point.fault = f"no {log}"
        run.points.append(point)
    if not run.points and not run.fault:
        last = [line for line in text.splitlines() if line.strip()]
        run.fault = "signoff printed no run of the bench" + (f" ({last[-1].strip()})" if last else "")
    return run


def close(one, other):
    if isinstance(one, float) and isinstance(other, (int, float)):
        return math.isclose(one, float(other), rel_tol=1e-9, abs_tol=1e-12)
    return str(one) == str(other)


def matches(row, run, point):
    """A point serves a row when its changes are exactly the row's own conditions under the sweep's."""
    wanted = row.at | run.at
    if set(point.conditions) != set(wanted):
        return False
    for name, value in wanted.items():
        choices = value if isinstance(value, list) else [value]
        if not any(close(point.conditions[name], choice) for choice in choices):
            return False
    return True


def verdict(row, run):
    if row.corners and run.corner not in row.corners:
        return Verdict("n/a", note=f"the row holds at {', '.join(row.corners)} only")
    if run.fault:
        return Verdict("failed", note=run.fault)
    points = [point for point in run.points if matches(row, run, point)]
    if not points:
        return Verdict("failed", note="no run of the row's conditions")
    broken = [point for point in points if point.fault]
    if broken:
        return Verdict("failed", note=broken[0].fault)
    values = [value for point in points for value in point.values.get(row.figure, [])]
    found = judge(row, values)
    found.where = next((point.where for point in points if found.value in point.values.get(row.figure, [])), "")
    return found


# runs

def command(run):
    folder = Path(run.folder).resolve()
    inside = folder.is_relative_to(ROOT.resolve())
    words = [SIGNOFF, "sim", CONFIG, run.bench, "--corner", run.corner, "-j", "1", "--out",
             str(folder.relative_to(ROOT.resolve())) if inside else str(folder)]
    for name, value in run.at.items():
        words += ["--at", f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}"]
    return words


def execute(run, minutes):
    """One signoff sim; a failure or time-out is kept on the run with its log, never dropped."""
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    with open(run.log, "w") as log:
        log.write(" ".join(command(run)) + "\n")
        log.flush()
        try:
            process = subprocess.Popen(command(run), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as problem:
            run.fault = f"can't start {SIGNOFF}: {problem}"
            return run
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            run.fault = f"timed out after {minutes} min"
            return run
    text = run.log.read_text(errors="replace")
    if code not in (0, 1) or "Not a sign-off." not in text:
        last = [line.strip() for line in text.splitlines() if line.strip()]
        run.fault = f"signoff sim exited with {code}: {last[-1] if last else 'no output'}"
        return run
    return collect(run, text)


def points_of(rows, bench):
    """Number of distinct condition sets that a bench's rows ask for, to size its time-out."""
    sets = {tuple(sorted((name, str(value)) for name, value in row.at.items())) for row in rows if row.bench == bench}
    return max(1, len(sets))


def finished(run):
    """A run whose log shows that its signoff sim ran to its end, so it can be read again without a rerun."""
    try:
        text = run.log.read_text(errors="replace")
    except OSError:
        return False
    return "Not a sign-off." in text


def reread(run):
    run.reused = True
    return collect(run, run.log.read_text(errors="replace"))


def run_all(runs, rows, minutes, jobs, reuse=False, collect_only=False):
    def one(run):
        if (reuse or collect_only) and finished(run):
            result = reread(run)
            print(f"{result.name}: read again from its log {shown(result.log)}", flush=True)
            return result
        if collect_only:
            run.fault = "not run: no finished log in its folder"
            return run
        budget = minutes.get(run.bench, 30) * points_of(rows, run.bench) + SPARE_MINUTES
        result = execute(run, budget)
        state = f"failed: {result.reason}" if result.failed else "done"
        print(f"{result.name}: {state}" + f" (log {shown(result.log)})" * result.failed, flush=True)
        return result

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, runs))


def crossing_runs(out, benches):
    return [Run(f"{bench}_{name}", bench, corner, dict(at), out / f"{bench}_{name}", out / f"{bench}_{name}.log", name)
            for bench in benches for name, corner, at in CROSSINGS]


def mode_runs(out):
    return [Run(name, "loop", corner, dict(at), out / name, out / f"{name}.log", name) for name, corner, at in MODE_RUNS]


def wire_runs(out, benches):
    runs = []
    for bench in benches:
        for corner in WIRE_ONLY.get(bench, WIRE_CORNERS):
            for wire, at in WIRES:
                name = f"{bench}_{corner}_{wire}"
                runs.append(Run(name, bench, corner, dict(at), out / name, out / f"{name}.log", wire))
    return runs


# tables

def number(value):
    return "" if value is None or not math.isfinite(value) else f"{value:.4g}"


def cell(found):
    if found.status in ("failed", "n/a"):
        return found.status
    return number(found.value) + " (miss)" * (found.status == "miss")


def overall(row, verdicts):
    if row.stretch:
        return "stretch"
    judged = [found for found in verdicts if found.status != "n/a"]
    if not judged:
        return "n/a"
    return "pass" if all(found.status == "pass" for found in judged) else "miss"


def worst_of(verdicts):
    """The verdict with the least margin, a failed one before any."""
    failed = [found for found in verdicts if found.status == "failed"]
    if failed:
        return failed[0]
    judged = [found for found in verdicts if math.isfinite(found.margin)]
    return min(judged, key=lambda found: found.margin) if judged else None


def rst_table(header, lines):
    widths = [max(len(str(row[index])) for row in [header, *lines]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(str(word).ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(str(word).ljust(width) for word, width in zip(row, widths)).rstrip() for row in lines]
    return text + [rule]


def bench_rows(rows, bench):
    return [row for row in rows if row.bench == bench]


def write_csv(path, sweep, runs, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sweep", "run", "bench", "corner", "conditions", "row", "where", "source", "limit", "unit",
                         "value", "margin", "values", "status", "note", "folder", "log"])
        for run in runs:
            for row in bench_rows(rows, run.bench):
                found = verdict(row, run)
                writer.writerow([sweep, run.name, run.bench, run.corner, conditions(run), row.name, found.where,
                                 row.source, row.limit, row.unit, number(found.value), number(found.margin),
                                 found.count, found.status, found.note, run.folder, run.log])


def conditions(run):
    return " ".join(f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}"
                    for name, value in run.at.items())


def shown(path):
    """A run folder as the project names it, so no document carries the machine's own folders."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


# what the runs' logs do not record, given with --note and printed after the provenance
NOTES = []


def provenance(out, written=False):
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    note = " with uncommitted changes in the tree" if changed else ""
    extra = "".join(f" {text}" for text in NOTES)
    if written:
        return f"This file was written on {stamp} from commit {commit}{note}, with the runs in {shown(out)}.{extra}"
    return f"The runs were made on {stamp} from commit {commit}{note}, in {shown(out)}.{extra}"


def reused_note(runs):
    again = [run.name for run in runs if run.reused and not run.shown_as]
    note = "".join(f" The run {run.name} is read from {run.shown_as}." for run in runs if run.shown_as)
    if not again:
        return note
    return (f" The runs {', '.join(again)} were read again from the logs that earlier runs in the same folders left, "
            "and were not run for this file." + note)


def heading(text, mark):
    return [text, mark * len(text)]


def failed_list(runs):
    broken = [run for run in runs if run.failed]
    if not broken:
        return []
    lines = ["", *heading("Failed runs", "-"), "",
             "A failed run counts as a miss for every row of its bench.", ""]
    return lines + [f"- {run.name}: {run.reason} (log {shown(run.log)})" for run in broken]


def crossings_text(runs, rows, out, generator):
    benches = list(dict.fromkeys(run.bench for run in runs))
    lines = [*heading("Corner crossings", "="), "",
             f"This file is generated by ``{generator}``. Edit the generator, not this file.", "",
             "The shortest bench of each block is run once at the crossings of the specification's ranges that "
             "the three corners do not pair: ss transistors at 0 C, ff transistors at 105 C and 0.665 V, and each "
             "process corner with its resistors and capacitors at the other end of their 15 % spread. Every value "
             "that a bench prints under a row's figure is judged against that row of the specification, and the "
             "worst one is shown, in the row's unit. The margin is the distance inside the limit at the worst "
             "crossing, so a negative margin is a miss. A run that fails, times out or prints no figure counts as a "
             "miss. Stretch rows are shown and gate nothing. Figures of the model bench come from the model, fitted "
             "to block simulations at the same conditions, and all others from the schematic.", "",
             provenance(out, any(run.reused for run in runs)) + reused_note(runs)]
    names = [name for name, _, _ in CROSSINGS]
    for bench in benches:
        mine = {run.label: run for run in runs if run.bench == bench}
        table = []
        for row in bench_rows(rows, bench):
            found = {name: verdict(row, mine[name]) for name in names if name in mine}
            worst = worst_of(found.values())
            table.append([row.name, row.source, row.limit, *[cell(found[name]) if name in found else "not run"
                                                             for name in names],
                          "" if worst is None else number(worst.margin), overall(row, found.values())])
        lines += ["", *heading(f"Bench {bench}", "-"), ""]
        if table:
            lines += rst_table(["Row", "From", "Limit", *[CROSSING_TITLES[name] for name in names], "Margin", "Result"],
                               table)
        else:
            lines.append("No row of the specification reads this bench.")
    lines += failed_list(runs)
    return "\n".join(lines) + "\n"


def wire_text(runs, rows, out, generator):
    benches = list(dict.fromkeys(run.bench for run in runs))
    lines = [*heading("Doubled wire loads", "="), "",
             f"This file is generated by ``{generator}``. Edit the generator, not this file.", "",
             "Each bench is run as designed (1x) and with both estimated wire loads doubled (2x), which sets "
             "wire_local_ff to 0.3 fF and wire_block_ff to 2 fF. Each bench runs at tt, ss and ff, except the "
             "closed loop, which runs at ss alone. Every value that a bench prints under a row's figure is judged "
             "against that row of the specification. Each cell gives the worst value over the corners, in the row's "
             "unit, with the corner in parentheses, and the margin is its distance inside the limit, so a negative "
             "margin is a miss. The change is the 2x margin less the 1x margin. A failed run counts as a miss. "
             "Stretch rows are shown and gate nothing. Figures of the model bench come from the model and all others "
             "from the schematic.", "",
             provenance(out, any(run.reused for run in runs)) + f" Each run's folder is {shown(out)}/BENCH_CORNER_1x or _2x."
             + reused_note(runs)]
    for bench in benches:
        mine = [run for run in runs if run.bench == bench]
        table = []
        for row in bench_rows(rows, bench):
            cells, margins, results = [], [], []
            for wire, _ in WIRES:
                found = {run.corner: verdict(row, run) for run in mine if run.label == wire}
                worst = worst_of(found.values())
                corner = next((name for name, one in found.items() if one is worst), "")
                margins.append(math.nan if worst is None else worst.margin)
                if worst is None:
                    cells += ["n/a", ""]
                elif worst.status == "failed":
                    cells += [f"failed ({corner})", ""]
                else:
                    cells += [f"{number(worst.value)} ({corner})", number(worst.margin)]
                results.append(overall(row, found.values()))
            table.append([row.name, row.source, row.limit, *cells, number(margins[1] - margins[0]), *results])
        lines += ["", *heading(f"Bench {bench}", "-"), ""]
        if table:
            lines += rst_table(["Row", "From", "Limit", "1x worst", "1x margin", "2x worst", "2x margin", "Change",
                                "1x result", "2x result"], table)
        else:
            lines.append("No row of the specification reads this bench.")
    lines += failed_list(runs)
    return "\n".join(lines) + "\n"


def mode_values(run):
    """The figures of a mode run's single point, or the reason it has none."""
    if run.fault:
        return {}, run.fault
    if len(run.points) != 1:
        return {}, f"{len(run.points)} points where one was run"
    point = run.points[0]
    if point.fault:
        return {}, point.fault
    values = {}
    for name in MODE_FIGURES:
        found = point.values.get(name, [])
        if len(found) > 1:
            return {}, f"{name} printed {len(found)} times"
        if found:
            values[name] = found[0]
    missing = [name for name in MODE_FIGURES[:5] if name not in values]
    if missing:
        return values, f"no {', '.join(missing)} printed"
    return values, ""


def mode_title(run):
    ratio = int(run.at.get("ratio", 8))
    return f"divide by {ratio}" + ", switching point" * bool(run.at.get("switching"))


def modes_text(runs, out, generator, wall_s, jobs):
    lines = [*heading("Loop modes on transistors", "="), "",
             f"This file is generated by ``{generator}``. Edit the generator, not this file.", "",
             "The closed-loop bench runs the whole loop on transistors, with the logic through d_cosim, from a preset "
             "band and code and a 40 ps phase step, for 72 reference cycles at 400 MHz. It runs here at divide by 6 "
             "(2.4 GHz) and divide by 10 (4.0 GHz) at tt, ss and ff, and at divide by 8 at tt twice: once as in CI "
             "and once with the reference moved so that the loop settles between LSB fields 7 and 8 of the DAC code, "
             "where a 32-LSB unit source switches. A run is locked when the last 16 cycles hold the phase error "
             "within the lock window and every divided and output count is exact. The settled error is the worst "
             "phase error of those 16 cycles, and spur, duty and power are taken over the same window. Every figure "
             "comes from the schematic, with the logic's power from OpenSTA on the routed logic.", "",
             provenance(out, any(run.reused for run in runs)) + (f" They took {wall_s / 60:.0f} min of wall time at {jobs} runs at a time."
                                if not any(run.reused for run in runs) else
                                " The runs were made in groups beside other work, so no wall time is given, and each "
                                "run's CPU time is in the table.") + reused_note(runs)]
    table, notes = [], []
    for run in runs:
        values, fault = mode_values(run)
        locked = values.get("locked")
        lock = "failed" if fault else "yes" if locked == 1 else "no"
        table.append([mode_title(run), run.corner, lock, number(values.get("worst_phase_ps")),
                      number(values.get("spur_dbc")), number(values.get("duty_pct")), number(values.get("power_mw")),
                      f"{number(values.get('preset_band'))}/{number(values.get('preset_code'))}",
                      number(values.get("cpu_s")), run.shown_as or shown(run.folder)])
        if fault:
            notes.append(f"- {run.name}: {fault} (log {shown(run.log)})")
        if "reference_shift_pct" in values:
            notes.append(f"- {run.name}: reference moved by {values['reference_shift_pct']:+.3f} %, and the DAC code "
                         f"passed between LSB fields 7 and 8 {number(values.get('switch_passes'))} times in the last "
                         "16 cycles.")
    lines += ["", *rst_table(["Mode", "Corner", "Locked", "Settled error (ps)", "Spur (dBc)", "Duty (%)", "Power (mW)",
                              "Band/code", "CPU (s)", "Run"], table)]
    if notes:
        lines += ["", *notes]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wootick.sweep")
    parser.add_argument("sweep", choices=("crossings", "wire2x", "modes"))
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs and the csv table")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time, one ngspice thread each")
    parser.add_argument("--benches", help="benches, with commas between them, in place of the sweep's own")
    parser.add_argument("--doc", type=Path, help="where to write the rst table (default doc/SWEEP.rst)")
    parser.add_argument("--only", help="run names, with commas between them, to run; the others are left out")
    parser.add_argument("--normal", nargs=2, metavar=("FOLDER", "RUN"),
                        help="modes: take the divide-by-8 run at tt from a loop bench folder of another run, named RUN")
    parser.add_argument("--collect", action="store_true",
                        help="run nothing: read the runs that have finished logs and list the others as not run")
    parser.add_argument("--reuse", action="store_true",
                        help="read a run whose log shows a finished signoff sim again instead of running it")
    parser.add_argument("--note", action="append", default=[],
                        help="a sentence on the runs that their logs do not record, such as the commit that made them")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    NOTES[:] = args.note

    rows, minutes = load_rows()
    default = CROSSING_BENCHES if args.sweep == "crossings" else WIRE_BENCHES
    benches = [name for name in args.benches.split(",") if name] if args.benches else list(default)
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    if args.sweep == "modes":
        made = mode_runs(out)
    else:
        made = crossing_runs(out, benches) if args.sweep == "crossings" else wire_runs(out, benches)
    normal = None
    if args.normal:
        if args.sweep != "modes":
            raise SweepError("--normal serves the modes sweep alone")
        folder = Path(args.normal[0]).resolve()
        try:
            text = (folder / "command.log").read_text(errors="replace")
        except OSError as problem:
            raise SweepError(f"can't read the divide-by-8 run: {problem}") from None
        normal = Run("div8_tt", "loop", "tt", {}, folder, folder / "command.log", "div8_tt", reused=True,
                     shown_as=args.normal[1])
        normal.points.append(Point("tt", {}, folder, values=read_values(text)))
        made = [run for run in made if run.name != "div8_tt"]
    if args.only:
        wanted = {name for name in args.only.split(",") if name}
        unknown = wanted - {run.name for run in made}
        if unknown:
            raise SweepError(f"no run named {', '.join(sorted(unknown))} in the {args.sweep} sweep")
        made = [run for run in made if run.name in wanted]
    print(f"{args.sweep}: {len(made)} runs, {args.jobs} at a time, in {shown(out)}")
    began = time.monotonic()
    runs = run_all(made, rows, minutes, args.jobs, args.reuse, args.collect)
    wall_s = time.monotonic() - began
    if normal is not None:
        runs.insert(len(runs) - 1, normal)

    write_csv(out / f"{args.sweep}.csv", args.sweep, runs, rows)
    generator = " ".join(["build/venv/bin/python -m wootick.sweep", args.sweep, "--out", str(args.out),
                          *(["--jobs", str(args.jobs)] if args.jobs != 1 else []),
                          *(["--benches", args.benches] if args.benches else []),
                          *(["--only", args.only] if args.only else []), *(["--reuse"] if args.reuse else []),
                          *(["--collect"] if args.collect else []),
                          *(["--normal", "FOLDER", repr(args.normal[1])] if args.normal else []),
                          *(word for _ in args.note for word in ("--note", "TEXT"))])
    if args.sweep == "modes":
        text = modes_text(runs, out, generator, wall_s, args.jobs)
        failed = [run.name for run in runs if mode_values(run)[1] or mode_values(run)[0].get("locked") != 1]
    else:
        text = (crossings_text if args.sweep == "crossings" else wire_text)(runs, rows, out, generator)
        failed = [run.name for run in runs if run.failed]
    doc = args.doc or ROOT / "doc" / f"{args.sweep}.rst"
    doc.write_text(text)
    print(text)
    print(f"wrote {doc} and {out / f'{args.sweep}.csv'}")
    if failed:
        print(f"failed runs: {', '.join(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as problem:
        print(f"sweep failed: {problem}", file=sys.stderr)
        sys.exit(2)
