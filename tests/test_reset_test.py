import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from wootick import reset_test

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "reset_unknown.patch"


def copy_rtl(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder / "rtl"


def test_clean_logic_has_no_unknown_output(tmp_path):
    _, total = reset_test.run(copy_rtl(tmp_path))
    assert total == 0


def test_planted_reset_slip_is_caught(tmp_path):
    assert PATCH.read_text().startswith("deliberate test bug")
    rtl = copy_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PATCH)], check=True, capture_output=True)
    _, total = reset_test.run(rtl)
    assert total > 0


def test_command_prints_the_figure():
    result = subprocess.run([sys.executable, "-m", "wootick.reset_test"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "unknown_outputs = 0" in result.stdout.splitlines()


def test_missing_logic_fails(tmp_path):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.run(tmp_path)
    result = subprocess.run([sys.executable, "-m", "wootick.reset_test", "--rtl", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "unknown_outputs" not in result.stdout


def test_unfinished_simulation_fails():
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse("checked reset asserted before the first edge: 0 unknown bits\n")
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse("")
