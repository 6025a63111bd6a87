import math
import re
from pathlib import Path

import numpy as np
import pytest

from wootick.mismatch import MismatchError, fin_count, own_copies, seeded_netlist

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "mismatch_netlist.sp"


def offsets_in(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        found = re.search(r"delvtrand=(\S+)", line)
        if found:
            values[len(values)] = float(found[1])
    return values


def test_every_device_gets_one_value(tmp_path):
    out = tmp_path / "seeded.sp"
    offsets = seeded_netlist(NETLIST, 3, out)
    assert sorted(offsets) == ["pair.Nlong", "pair.Nsmall", "pair.Nwide"]
    text = out.read_text()
    assert text.count("delvtrand") == 3
    assert "delvtrand=0.5" not in text
    assert re.search(r"^\+ l=1200n delvtrand=\S+$", text, re.M)
    assert "Rload mid out {10k*res_scale}" in text


def test_reproducible_and_different_across_seeds(tmp_path):
    first = seeded_netlist(NETLIST, 7, tmp_path / "a.sp")
    again = seeded_netlist(NETLIST, 7, tmp_path / "b.sp")
    other = seeded_netlist(NETLIST, 8, tmp_path / "c.sp")
    assert first == again
    assert (tmp_path / "a.sp").read_text() == (tmp_path / "b.sp").read_text()
    assert all(first[name] != other[name] for name in first)


def test_sigma_scales_with_fins():
    assert fin_count("Na d g s b nmos_lvt nfin=16 l=20n") == 16
    assert fin_count("Na d g s b nmos_lvt nfin=4 l=1200n") == 240
    assert fin_count("Na d g s b nmos_lvt nfin=4 l=1.2u") == 240
    assert fin_count("Na d g s b nmos_lvt nfin=4 l=1200n", gate_length_nm=None) == 4


def test_spread_over_many_seeds(tmp_path):
    draws = {"pair.Nsmall": [], "pair.Nwide": [], "pair.Nlong": []}
    for seed in range(400):
        for name, value in seeded_netlist(NETLIST, seed, tmp_path / "s.sp", sigma_mv=20).items():
            draws[name].append(value)
    spread = {name: np.std(values) for name, values in draws.items()}
    assert spread["pair.Nsmall"] == pytest.approx(0.020, rel=0.1)
    assert spread["pair.Nwide"] == pytest.approx(0.020 / 4, rel=0.1)
    assert spread["pair.Nlong"] == pytest.approx(0.020 / math.sqrt(240), rel=0.1)


def test_written_values_match_returned(tmp_path):
    out = tmp_path / "seeded.sp"
    offsets = seeded_netlist(NETLIST, 11, out)
    written = offsets_in(out)
    assert [written[index] for index in range(3)] == pytest.approx(
        [offsets["pair.Nsmall"], offsets["pair.Nwide"], offsets["pair.Nlong"]], rel=1e-5)


def test_netlist_without_devices_fails(tmp_path):
    with pytest.raises(MismatchError):
        seeded_netlist(CASES / "mismatch_no_devices.sp", 1, tmp_path / "out.sp")


def test_device_without_fins_fails(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt x a b\nNbad a b b b nmos_lvt l=20n\n.ends x\n")
    with pytest.raises(MismatchError):
        seeded_netlist(bad, 1, tmp_path / "out.sp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        seeded_netlist(tmp_path / "absent.sp", 1, tmp_path / "out.sp")


def test_own_copies_give_each_cell_its_draw(tmp_path):
    copied = tmp_path / "copied.sp"
    made = own_copies(CASES / "mismatch_cells.sp", ["line"], copied)
    assert made == ["line_x1_cell", "line_x2_cell", "line_xbuf_pair", "line_xbuf_pair_x1_cell", "line_xbuf_pair_x2_cell"]
    text = copied.read_text()
    assert "x1 a b vss line_x1_cell" in text and ".ends line_xbuf_pair_x2_cell" in text
    # the pair outside the line keeps its shared cell
    assert "x1 a m vss cell" in text
    offsets = seeded_netlist(copied, 1, tmp_path / "seeded.sp")
    cells = [value for name, value in offsets.items() if name.startswith("line_")]
    assert len(cells) == 4 and len(set(cells)) == 4


def test_own_copies_of_a_missing_parent_fail(tmp_path):
    with pytest.raises(MismatchError, match="no subcircuit nothere"):
        own_copies(CASES / "mismatch_cells.sp", ["nothere"], tmp_path / "copied.sp")
