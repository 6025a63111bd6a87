#!/usr/bin/env python3
import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TOP = "wootick_logic"
LIBRARIES = [
    "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz",
    "asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_OA_LVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib",
]
# decisions are random in lock, so early changes on half of the cycles
EARLY_ACTIVITY = 0.5
# each output drives the input of a dac or band switch driver
OUTPUT_LOAD_FF = 1.0
SYN = Path(__file__).resolve().parent


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def stage_libraries(out):
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        fail("FLOW_HOME is not set")
    source = Path(flow) / "platforms" / "asap7" / "lib" / "NLDM"
    staged = []
    (out / "lib").mkdir(parents=True, exist_ok=True)
    for name in LIBRARIES:
        path = source / name
        if not path.is_file():
            fail(f"missing Liberty {path}")
        target = out / "lib" / name.removesuffix(".gz")
        if name.endswith(".gz"):
            with gzip.open(path, "rb") as packed, open(target, "wb") as plain:
                shutil.copyfileobj(packed, plain)
        else:
            shutil.copyfile(path, target)
        staged.append(str(target))
    return staged


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    text = Path(log).read_text()
    if result.returncode != 0:
        print(text[-4000:], file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in ("synth", "power"):
        fail("usage: logic_power.py synth|power OUT_DIR [RTL...]")
    mode, out, rtl = sys.argv[1], Path(sys.argv[2]).resolve(), [str(Path(f).resolve()) for f in sys.argv[3:]]
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", LOGIC_TOP=TOP, LOGIC_OUT=str(out),
               LOGIC_RTL=" ".join(rtl), LOGIC_EARLY_ACTIVITY=str(EARLY_ACTIVITY),
               LOGIC_OUTPUT_LOAD_FF=str(OUTPUT_LOAD_FF))

    if mode == "synth":
        if not rtl:
            fail("no RTL given")
        env["LOGIC_LIBS"] = " ".join(stage_libraries(out))
        netlist = out / f"{TOP}.v"
        netlist.unlink(missing_ok=True)
        run(["yosys", "-c", str(SYN / "synth.tcl")], out / "yosys.log", env)
        stat = (out / "stat.txt").read_text()
        cells = re.search(r"^\s*(\d+)\s+[\d.]+\s+cells\s*$", stat, re.M) or re.search(r"Number of cells:\s+(\d+)", stat)
        area = re.search(r"Chip area for (?:top )?module.*?:\s*([\d.]+)", stat)
        if not netlist.is_file() or not cells:
            fail("synthesis left no netlist or cell count")
        area_text = f", {float(area.group(1)):.1f} um2" if area else ""
        print(f"synthesised {TOP}: {cells.group(1)} cells{area_text}", file=sys.stderr)
        return

    env["LOGIC_LIBS"] = " ".join(str(out / "lib" / n.removesuffix(".gz")) for n in LIBRARIES)
    if not (out / f"{TOP}.v").is_file():
        fail("no netlist, run synthesis first")
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(SYN / "power.tcl")], out / "sta.log", env)
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        fail(f"sta reported an error, see {out / 'sta.log'}")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    slacks = [float(v) for v in re.findall(r"^\s*(-?[\d.]+)\s+slack", text, re.M)]
    if not total:
        fail("no power total in the sta report")
    power_w = float(total.group(4))
    if not power_w > 0:
        fail("power total is not positive")
    if not slacks:
        fail("no slack in the sta report")
    print(f"worst setup slack at the typical corner: {min(slacks):.1f} ps", file=sys.stderr)
    print(f"logic_power_mw = {power_w * 1e3:.4f}")


if __name__ == "__main__":
    main()
