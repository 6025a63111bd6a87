import re
from pathlib import Path

import numpy as np
import pytest

from wootick import measure, osc, tuning

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
WEIGHTS = np.array([tuning.WEIGHTS[name] for name in tuning.DAC_CONTROLS])


# decoder

def test_every_code_shows_code_plus_16_lsb():
    assert np.array_equal(tuning.control_matrix(range(1024)) @ WEIGHTS, np.arange(1024) + 16)


def test_units_move_only_where_low_bits_pass_7_to_8():
    matrix = tuning.control_matrix(range(1024))
    units = matrix[:, :31].sum(axis=1)
    moves = [code for code in range(1023) if units[code + 1] != units[code]]
    assert moves == [32 * unit + 7 for unit in range(1, 32)]
    assert units[1023] == 31 and units[0] == 0


def test_switching_points():
    pairs = tuning.switching_points()
    assert len(pairs) == 64
    assert (7, 8) in pairs and (39, 40) in pairs and (23, 24) in pairs and (1015, 1016) in pairs
    assert (31, 32) not in pairs and (15, 16) not in pairs
    matrix = tuning.control_matrix(range(1024))
    halves = matrix[:, 31 + 5:]
    units = matrix[:, :31]
    changed = [code for code in range(1023)
               if np.any(halves[code + 1] != halves[code]) or np.any(units[code + 1] != units[code])]
    assert changed == [low for low, _ in pairs]


def test_band_legs_and_divider_select():
    state = tuning.decode(3, 0, select=2)
    assert [state[f"g{index}"] for index in range(1, 8)] == [1, 1, 1, 0, 0, 0, 0]
    assert (state["s0"], state["s1"]) == (0, 1)
    assert sum(tuning.decode(0, 5)[f"g{index}"] for index in range(1, 8)) == 0
    assert sum(tuning.decode(7, 5)[f"g{index}"] for index in range(1, 8)) == 7


def test_divider_instances_follow_its_ports():
    ports = re.search(r"(?im)^\.subckt\s+divider\s+(.*)$", (ROOT / "spice/divider.sp").read_text())[1].split()
    assert ports[-3:] == ["div", "divb", "half"]
    decks = {"pll": (ROOT / "spice/pll.sp").read_text().splitlines(), "oscillator": tuning.ring_and_loads(0.7)}
    for name, lines in decks.items():
        instances = [line.split() for line in lines if line.lower().startswith("xdivider ")]
        assert len(instances) == 1, name
        nets = instances[0][1:-1]
        assert instances[0][-1] == "divider" and len(nets) == len(ports), name

        # the half-rate output carries its wire between blocks
        half = nets[ports.index("half")]
        loads = [line.split() for line in lines if line.lower().startswith("cw")]
        assert [half, "{wire_block_ff*1f}"] in [[fields[1], fields[3]] for fields in loads], name


def test_same_controls_as_the_loop_bench():
    from wootick import loop
    for band in (0, 3, 7):
        for code in range(0, 1024, 7):
            ours = tuning.decode(band, code)
            theirs = loop.decode(band, code)
            assert {name: theirs[name] for name in ours} == ours


def test_codes_out_of_range_fail():
    with pytest.raises(tuning.TuningError):
        tuning.decode(0, 1024)
    with pytest.raises(tuning.TuningError):
        tuning.decode(8, 0)


# oscillator point reader

def test_point_reads_frequency_current_and_vring():
    point = tuning.read_point(CASES / "osc_point.txt", 0.7, 1.4e-9)
    assert point["freq_hz"] == pytest.approx(3.125e9, rel=1e-4)
    assert point["current_a"] == pytest.approx(2.5e-3, rel=1e-3)
    assert point["vring_v"] == pytest.approx(0.33, rel=1e-3)


def test_short_point_asks_for_a_longer_run():
    with pytest.raises(tuning.ShortRun):
        tuning.read_point(CASES / "osc_point_short.txt", 0.7, 0.9e-9)


def test_truncated_point_fails():
    with pytest.raises(measure.MeasureError):
        tuning.read_point(CASES / "osc_point_truncated.txt", 0.7, 1.4e-9)


def test_unsettled_point_fails():
    with pytest.raises(tuning.TuningError):
        tuning.read_point(CASES / "osc_point_drifting.txt", 0.7, 1.4e-9)


def test_missing_point_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        tuning.read_point(tmp_path / "absent.txt", 0.7, 1.4e-9)


def test_window_mean():
    t = np.linspace(0, 2e-9, 2001)
    assert tuning.window_mean(t, 3 + np.sin(2 * np.pi * 1e9 * t), 0.5e-9, 1.5e-9) == pytest.approx(3, abs=1e-6)
    assert tuning.window_mean(t, t, 0, 1e-9) == pytest.approx(0.5e-9)
    with pytest.raises(tuning.TuningError):
        tuning.window_mean(t, t, 1e-9, 3e-9)


# printed values

def test_prints_read_in_order():
    text = "i(vhold) = 2.5e-03\nv(vbp) = 3.1e-01\n@n.xdac.nbase[ids] = -1.9e-03\n"
    values = tuning.read_prints(text, ["v(vbp)", "i(vhold)", "@n.xdac.nbase[ids]"])
    assert list(values) == [0.31, 2.5e-3, -1.9e-3]


def test_missing_print_fails():
    with pytest.raises(tuning.TuningError):
        tuning.read_prints("i(vhold) = 2.5e-03\n", ["i(vhold)", "v(vbp)"])


def test_garbled_print_fails():
    with pytest.raises(tuning.TuningError):
        tuning.read_prints("i(vhold) = 2.5e-0x3\n", ["i(vhold)"])
    with pytest.raises(tuning.TuningError):
        tuning.read_prints("i(vhold) = nan\n", ["i(vhold)"])


# operating point starts

def write_nodes(path, nodes, value):
    path.write_text("".join(f".nodeset v({node}) = {value}\n" for node in nodes))


def test_state_start_takes_each_source_from_its_own_state(tmp_path):
    nodes = ["vbp", "xdac.cell_t3", "xdac.t3b", "xdac.cell_l4", "xdac.l4b", "xdac.l4d"]
    write_nodes(tmp_path / "nodeset_b2_off.ns", nodes, "0.1")
    write_nodes(tmp_path / "nodeset_b2_on.ns", nodes, "0.2")
    state = tuning.decode(2, 0)
    assert state["l4"] == 1 and state["t3"] == 0
    start = tuning.read_nodes(tuning.state_start(tmp_path, 2, state, tmp_path / "mix.ns"))
    assert start == {"vbp": "0.1", "xdac.cell_t3": "0.1", "xdac.t3b": "0.1",
                     "xdac.cell_l4": "0.2", "xdac.l4b": "0.2", "xdac.l4d": "0.2"}


def test_state_start_needs_both_states(tmp_path):
    write_nodes(tmp_path / "nodeset_b2_off.ns", ["vbp"], "0.4")
    assert tuning.state_start(tmp_path, 2, tuning.decode(2, 0), tmp_path / "mix.ns") is None


def test_neighbour_start_frees_the_legs_that_switch(tmp_path):
    nodes = [f"xband.{kind}{leg}" for kind in ("leg", "stack", "off", "on") for leg in range(1, 8)] + ["nbias"]
    write_nodes(tmp_path / "nodeset_b1_off.ns", nodes, "0.1")
    write_nodes(tmp_path / "nodeset_b5_off.ns", nodes, "0.5")
    start = tuning.read_nodes(tuning.neighbour_start(tmp_path, 2, tmp_path / "b2.ns"))
    assert set(start.values()) == {"0.1"}
    assert set(nodes) - set(start) == {"xband.leg2", "xband.stack2", "xband.off2", "xband.on2"}
    (tmp_path / "empty").mkdir()
    assert tuning.neighbour_start(tmp_path / "empty", 2, tmp_path / "none.ns") is None


def test_a_point_that_fails_from_scratch_retries_from_its_fallback(tmp_path, monkeypatch):
    (tmp_path / "kit.sp").write_text("")
    monkeypatch.setattr(tuning, "KIT", tmp_path / "kit.sp")
    decks = []

    def run(deck, log):
        decks.append(Path(deck).read_text())
        if len(decks) == 1:
            raise tuning.TuningError("no convergence")
        return "converged"

    monkeypatch.setattr(tuning, "run_ngspice", run)
    env = {"SIGNOFF_HEADER": "header.sp", "SIGNOFF_NETLIST": "cells.sp", "SIGNOFF_VDD": "0.7"}
    fallback = tmp_path / "start.ns"
    text = tuning.solve_dc(env, tmp_path, "point", 2, 0.33, 0, None, None, fallback, None, probes=False)
    assert text == "converged" and len(decks) == 2
    assert f".include {fallback}" not in decks[0] and f".include {fallback}" in decks[1]
    assert all(f".options {tuning.TOLERANCES[0]}" in deck for deck in decks)


# bench arithmetic

def ideal_currents(lsb=1e-6, base=1e-3):
    share = WEIGHTS * lsb
    return base, share, osc.band_currents(base, share)


def constant(value):
    return lambda at: np.full(np.shape(at), value)


def test_ideal_dac_steps_one_lsb():
    _, _, currents = ideal_currents()
    steps = osc.step_hz(currents, constant(1e9))
    assert steps == pytest.approx(np.full(1023, 1e3))


def test_largest_and_smallest_steps_pick_the_worst_band_either_way():
    _, share, currents = ideal_currents()
    dipped = currents.copy()
    dipped[520:] -= 1.5e-6
    raised = currents.copy()
    raised[300:] += 2e-6
    for first, second in ((dipped, raised), (raised, dipped)):
        by_band = {0: first, 1: second}
        gains = {0: constant(1e9), 1: constant(1e9)}
        assert osc.smallest_switching_step(by_band, gains) == pytest.approx(-500)
        assert osc.largest_step(by_band, gains, [0, 1]) == pytest.approx(3000)
    assert osc.largest_step({0: dipped, 1: raised}, {0: constant(1e9), 1: constant(1e9)}, [0]) == pytest.approx(1000)


def test_dip_off_a_switching_point_is_not_an_msb_step():
    _, _, currents = ideal_currents()
    dipped = currents.copy()
    dipped[32:] -= 1.5e-6
    assert osc.smallest_switching_step({0: dipped}, {0: constant(1e9)}) == pytest.approx(1000)


def test_overlap_shares_the_narrower_band():
    hz = np.array([[2.0e9, 2.5e9], [2.4e9, 3.2e9]])
    assert osc.overlaps_pct(hz) == pytest.approx([20.0])
    hz = np.array([[2.0e9, 2.9e9], [2.4e9, 2.8e9]])
    assert osc.overlaps_pct(hz) == pytest.approx([125.0])
    gap = np.array([[2.0e9, 2.3e9], [2.4e9, 2.8e9]])
    assert osc.overlaps_pct(gap) == pytest.approx([-100 / 3])


def test_overlap_of_a_falling_band_fails():
    with pytest.raises(osc.BenchError):
        osc.overlaps_pct(np.array([[2.5e9, 2.0e9], [2.4e9, 3.2e9]]))
    with pytest.raises(osc.BenchError):
        osc.overlaps_pct(np.array([[2.0e9, 2.5e9]]))


def test_holding_bands():
    hz = np.array([[2.0e9, 2.5e9], [2.4e9, 3.0e9], [2.9e9, 3.5e9], [3.1e9, 3.8e9]])
    assert osc.holding_bands(hz) == [2, 3]
    with pytest.raises(osc.BenchError):
        osc.holding_bands(hz[:2])


def test_quadratic_gain_of_a_parabola():
    points = {(0, code): {"current_a": current, "freq_hz": 1e12 * current + 1e14 * current ** 2}
              for code, current in ((0, 1e-3), (512, 1.5e-3), (1023, 2e-3))}
    gain = osc.quadratic_gain(points, 0, (0, 512, 1023))
    assert gain(1.5e-3) == pytest.approx(1e12 + 2e14 * 1.5e-3)
    assert osc.linear_gain(points, 0) == pytest.approx(1e12 + 1e14 * 3e-3)


def test_unit_spread_recovers_a_known_spread():
    rng = np.random.default_rng(1)
    nominal = WEIGHTS * 1e-6
    seeded = [nominal * (1 + 0.01 / np.sqrt(WEIGHTS) * rng.standard_normal(WEIGHTS.size) + 0.05)
              for _ in range(400)]
    assert osc.unit_spread(nominal, seeded) == pytest.approx(0.01, rel=0.05)


def test_failure_rate_of_a_clean_and_a_poor_dac():
    base, share, _ = ideal_currents()
    rate, smallest = osc.failure_rate({0: share}, {0: 0.0}, {0: base}, {0: constant(1e9)}, draws=50)
    assert rate == 0 and smallest == pytest.approx(np.full(50, 1000))
    rate, _ = osc.failure_rate({0: share}, {0: 0.5}, {0: base}, {0: constant(1e9)}, draws=200)
    assert rate > 0.5
    rate, _ = osc.failure_rate({0: share}, {0: 0.01}, {0: base}, {0: constant(1e9)}, draws=200)
    assert rate == 0
