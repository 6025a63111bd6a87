import re
from pathlib import Path

import numpy as np
import pytest

from wootick import strobe

ROOT = Path(__file__).resolve().parents[1]


def test_line_delays_follow_each_edge_down_the_line():
    period = 312.5e-12
    first = np.arange(6) * period
    cells = np.array([80e-12, 78e-12, 79e-12, 77e-12])
    taps = [first]
    for cell in cells:
        taps.append(taps[-1] + cell)
    edges, found = strobe.line_delays(taps, 0, 4 * period)
    assert edges.size == 5
    assert np.allclose(found, cells[:, None])


def test_a_line_without_tap_4_edges_fails():
    first = np.arange(6) * 1e-9
    taps = [first, first + 1e-10, first + 2e-10, first + 3e-10, np.array([0.4e-9])]
    with pytest.raises(strobe.StrobeError, match="tap 4 passes fewer than two"):
        strobe.line_delays(taps, 0, 5e-9)


def test_quadrature_pairs_each_clk_i_edge_with_the_next_clk_q_edge():
    period = 250e-12
    clk_i = np.arange(8) * period
    clk_q = clk_i + period / 4 + 1e-12
    phase = strobe.quadrature(clk_i, clk_q, period, 0, 6 * period)
    assert np.allclose(phase, 90 + 360 * 1e-12 / period)


def test_settled_codes():
    record = {"code": np.array([1023, 900, 500, 410, 402, 404, 403])}
    assert strobe.settled(record, 3, 4)
    assert not strobe.settled(record, 1, 4)


def test_the_deck_feeds_the_strobe_cosim_vectors_in_full():
    text = (ROOT / "rtl/wootick_strobe_cosim.sv").read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"(?m)^\s*(?:input|output)\s+logic\s*\[(\d+):0\]\s*(\w+)", text)}
    lines = strobe.cosim_lines(0.7, 8, 1, 600, 1e-9)
    joined = " ".join(lines)
    fed = re.search(r"acosim \[([^]]*)\] \+ \[([^]]*)\] strobe", joined)
    assert len(fed[1].split()) == widths["vin"] and len(fed[2].split()) == widths["vout"]
    order = [name.strip() for name in re.search(r"assign\s*\{([^}]*)\}\s*=\s*vin", text)[1].split(",")]
    assert order[:5] == ["ref_clk", "rst_n", "late", "far", "over"]


def test_the_preset_and_select_reach_the_constant_pins():
    levels = dict(zip(strobe.CONSTANTS, strobe.constant_levels(10, 1, 0b1000000001)))
    assert levels["lock"] == 1 and levels["hold"] == 0 and levels["skip"] == 1
    assert (levels["sel1"], levels["sel0"]) == (1, 0)
    assert levels["preset9"] == 1 and levels["preset0"] == 1 and levels["preset5"] == 0
