"""Reset test of the loop logic in Icarus: counts the output bits of wootick_logic that are unknown
while reset is held and after its release, before and after a reference edge."""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "tb" / "tb_reset.sv"
CHECKED = re.compile(r"checked (.+): (\d+) unknown bits$")
TOTAL = re.compile(r"unknown (\d+)$")
MOMENTS = 5


class ResetTestError(Exception):
    pass


def parse(text):
    moments = []
    total = None
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if found := CHECKED.match(line):
            moments.append((found[1], int(found[2])))
        elif found := TOTAL.match(line):
            total = int(found[1])
        elif line == "done":
            finished = True
    if not finished or total is None or len(moments) != MOMENTS:
        raise ResetTestError("the reset testbench did not finish")
    if sum(count for _, count in moments) != total:
        raise ResetTestError("the reset testbench counts do not add up")
    return moments, total


def run(rtl):
    compiler = shutil.which("iverilog")
    runner = shutil.which("vvp")
    if not compiler or not runner:
        raise ResetTestError("Icarus Verilog (iverilog, vvp) is not installed")
    sources = sorted(Path(rtl).glob("wootick_*.sv"))
    if not any(source.name == "wootick_logic.sv" for source in sources):
        raise ResetTestError(f"no wootick_logic.sv in {rtl}")
    with tempfile.TemporaryDirectory(prefix="reset_test_") as folder:
        image = Path(folder) / "tb_reset.vvp"
        built = subprocess.run([compiler, "-g2012", "-o", str(image), *map(str, sources), str(BENCH)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise ResetTestError(f"iverilog failed:\n{built.stderr.strip()}")
        try:
            result = subprocess.run([runner, "-n", str(image)], capture_output=True, text=True, timeout=120)
        except subprocess.TimeoutExpired as timeout:
            raise ResetTestError("the reset testbench timed out") from timeout
        if result.returncode != 0:
            raise ResetTestError(f"vvp exited with {result.returncode}:\n{result.stderr.strip()}")
    return parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder holding the logic's SystemVerilog")
    options = parser.parse_args(argv)
    try:
        moments, total = run(options.rtl)
    except ResetTestError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    for moment, count in moments:
        print(f"{moment}: {count} newly unknown output bits")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
