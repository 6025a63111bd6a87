import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "wootick_dac_decoder.sv", ROOT / "tests" / "tb" / "tb_dac_decoder.sv"]
LINE = re.compile(r"code (\d+) units ([01]{31}) binary (\d+) h0 ([01]) h1 ([01])$")

UNIT_WEIGHT = 32
HALF_WEIGHT = 16
OFFSET = 16


def dac_sum(units, binary, h0, h1):
    return UNIT_WEIGHT * units + binary + HALF_WEIGHT * (h0 + h1)


def parse(text):
    rows = {}
    finished = False
    for line in text.splitlines():
        if line.strip() == "done":
            finished = True
            continue
        match = LINE.match(line.strip())
        if not match:
            continue
        code, thermometer, binary, h0, h1 = match.groups()
        count = thermometer.count("1")
        assert thermometer == "0" * (31 - count) + "1" * count, f"code {code}: units not a thermometer"
        rows[int(code)] = (count, int(binary), int(h0), int(h1))
    assert finished, "decoder testbench did not finish"
    assert sorted(rows) == list(range(1024)), "decoder testbench did not report every code"
    return [rows[code] for code in range(1024)]


@pytest.fixture(scope="module")
def decoded(tmp_path_factory):
    compiler = shutil.which("iverilog")
    runner = shutil.which("vvp")
    assert compiler and runner, "Icarus Verilog (iverilog, vvp) is required"
    image = tmp_path_factory.mktemp("decoder") / "tb_dac_decoder.vvp"
    subprocess.run([compiler, "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    result = subprocess.run([runner, "-n", str(image)], check=True, capture_output=True, text=True)
    return parse(result.stdout)


def test_sum_is_code_plus_offset(decoded):
    for code, row in enumerate(decoded):
        assert dac_sum(*row) == code + OFFSET, f"code {code}: {row}"


def test_every_step_is_one_lsb(decoded):
    sums = [dac_sum(*row) for row in decoded]
    for code in range(1, 1024):
        assert sums[code] - sums[code - 1] == 1, f"step into code {code}"


def test_units_switch_only_where_lsb_passes_7_to_8(decoded):
    # below code 32 no unit is on, so the first switch is at 39 to 40
    for code in range(1, 1024):
        changed = decoded[code][0] != decoded[code - 1][0]
        assert changed == (code % 32 == 8 and code > 32), f"unit count change into code {code}"


def test_binary_field_in_range(decoded):
    for code, (units, binary, h0, h1) in enumerate(decoded):
        assert 0 <= binary <= 31 and units <= 31, f"code {code}"


def test_parser_rejects_truncated_output():
    with pytest.raises(AssertionError):
        parse("code 0 units " + "0" * 31 + " binary 16 h0 0 h1 0\ndone\n")
    with pytest.raises(AssertionError):
        parse("")


def test_sum_rule_catches_swapped_halves():
    # h1 on and h0 off below code 8 gives a 15 LSB drop into code 8
    assert dac_sum(0, 23, 0, 1) - dac_sum(0, 8, 1, 0) != 1


def test_bench_preset_decoder_matches_logic(decoded):
    # the loop bench shows the decoded preset at the operating point, before d_cosim drives the bridges
    from wootick.loop import decode

    for code, (units, binary, h0, h1) in enumerate(decoded):
        levels = decode(0, code)
        shown = sum(levels[f"t{index}"] for index in range(31))
        assert shown == units, f"code {code}: units"
        assert sum(levels[f"l{index}"] << index for index in range(5)) == binary, f"code {code}: binary"
        assert (levels["h0"], levels["h1"]) == (h0, h1), f"code {code}: halves"
        assert all(levels[f"t{index}"] == int(index < units) for index in range(31)), f"code {code}: thermometer"
