import math
import re
from pathlib import Path

import numpy as np
import pytest

from wootick import loop, model
from wootick.ngspice import BenchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
NOT_RECORDS = [["a", "b"], [40.0, math.nan, -1.0], [[40.0, 30.0], [20.0, -10.0]], None, [40.0]]


def ramp(start, slope, first, cycles):
    """Phase held at start until edge first, then a straight slew."""
    index = np.arange(cycles)
    return np.where(index < first, start, start + slope * (index - first + 1))


# crossing

def test_crossing_known_answers():
    assert loop.first_crossing([40, 30, 20, 10, -10]) == pytest.approx(3.5)
    assert loop.first_crossing([-6, -2, 2, 6]) == pytest.approx(1.5)
    assert loop.first_crossing([4, 0, -4]) == pytest.approx(1.0)
    assert loop.first_crossing([40, 10, -30, 20, -5]) == pytest.approx(1.25)


@pytest.mark.parametrize("values", [[40, 30, 20, 10, 1], [-3, -2, -1, -0.5], [0, -2, -4]])
def test_crossing_missing_fails(values):
    with pytest.raises(BenchError):
        loop.first_crossing(values)


@pytest.mark.parametrize("values", NOT_RECORDS)
def test_crossing_garbled_fails(values):
    with pytest.raises(BenchError):
        loop.first_crossing(values)


# turning edge and slew cycles

def test_turning_edge_passes_over_dither():
    codes = [779, 779, 779, 787, 787, 788, 789, 788, 789, 790, 774, 773]
    assert loop.turning_edge(codes, 779) == 10
    assert loop.turning_edge([610, 610, 602, 601, 602, 600, 617], 610) == 6


@pytest.mark.parametrize("codes", [[779, 787, 788, 789, 790], [779, 779, 779], [779, 787, 780, 779]])
def test_turning_edge_missing_fails(codes):
    with pytest.raises(BenchError):
        loop.turning_edge(codes, 779)


@pytest.mark.parametrize("codes", NOT_RECORDS)
def test_turning_edge_garbled_fails(codes):
    with pytest.raises(BenchError):
        loop.turning_edge(codes, 779)


def test_slew_cycles():
    assert loop.slew_cycles(14) == slice(4, 15)
    assert loop.slew_cycles(30) == slice(4, 15)
    assert loop.slew_cycles(10) == slice(4, 11)
    with pytest.raises(BenchError):
        loop.slew_cycles(6)


# slew figures

def test_slew_figures_known_answer():
    errors = ramp(40.0, -4.0, 4, 30)
    slope, crossing = loop.slew_figures(errors, slice(4, 15))
    assert slope == pytest.approx(-4.0)
    assert crossing == pytest.approx(13.0)

    # the same record from edge 3 counts in the same edges
    slope, crossing = loop.slew_figures(errors[3:], slice(4, 15), shift=3)
    assert slope == pytest.approx(-4.0)
    assert crossing == pytest.approx(13.0)


def test_slew_figures_short_record_fails():
    with pytest.raises(BenchError):
        loop.slew_figures(ramp(40.0, -4.0, 4, 12), slice(4, 15))
    with pytest.raises(BenchError):
        loop.slew_figures(ramp(40.0, -4.0, 4, 30), slice(4, 15), shift=5)


# step figure

def test_step_error_known_answer():
    assert loop.step_error_pct([-4.0, 12.0], [-4.4, 12.6]) == pytest.approx(10.0)
    assert loop.step_error_pct([-4.0, 12.0], [-4.2, 13.2]) == pytest.approx(10.0)
    assert loop.step_error_pct([-4.0, 10.0], [-5.0, 10.0]) == pytest.approx(25.0)
    assert loop.step_error_pct([-5.0, 10.0], [-4.0, 10.0]) == pytest.approx(20.0)


@pytest.mark.parametrize("measured, modelled", [([-4.0, 12.0], [4.0, 12.0]), ([-4.0, 12.0], [-4.0, -12.0]),
                                                ([-4.0, 12.0], [-4.0]), ([0.0, 12.0], [-4.0, 12.0])])
def test_step_error_unusable_fails(measured, modelled):
    with pytest.raises(BenchError):
        loop.step_error_pct(measured, modelled)


@pytest.mark.parametrize("values", NOT_RECORDS)
def test_step_error_garbled_fails(values):
    with pytest.raises(BenchError):
        loop.step_error_pct(values, [-4.0, 12.0])
    with pytest.raises(BenchError):
        loop.step_error_pct([-4.0, 12.0], values)


# model side

def test_model_params_line_and_silence():
    params = loop.model_params(5, 779, 3.2e9, 0.6e6, 22e-12)
    table = params.frequency_table()
    assert table[5, 779] == pytest.approx(3.2e9)
    assert table[5, 789] - table[5, 779] == pytest.approx(6e6)
    assert table[6, 779] / table[5, 779] == pytest.approx(loop.BAND_RATIO)
    assert params.detector_offset_s == 22e-12
    assert params.detector_sigma_s == params.ref_jitter_s == params.metastable_s == 0
    assert params.white_fm_hz2_per_hz == 0 and params.bias_noise is None and params.msb_step_error_lsb is None


@pytest.mark.parametrize("arguments", [(5, 779, -3.2e9, 0.6e6), (5, 779, 3.2e9, -0.6e6), (5, 1024, 3.2e9, 0.6e6)])
def test_model_params_bad_line_fails(arguments):
    with pytest.raises(BenchError):
        loop.model_params(*arguments, 22e-12)


def test_model_slew_first_step():
    params = loop.model_params(5, 779, loop.F_TARGET, 0.6e6, 22e-12)
    record = loop.model_slew(params, 5, 779, 40e-12, 20)
    assert record.error[0] == pytest.approx(40e-12, abs=1e-15)

    # eight codes up from the first decision, which the divided edge just after that reference edge already
    # runs at, so it comes 3.837 ps earlier a cycle later
    assert record.code[0] == 787
    faster = loop.F_TARGET + 8 * 0.6e6
    residue = loop.F_TARGET * (40e-12 + 22e-12)
    expected = (residue + loop.RATIO) / faster - loop.T_REF - 22e-12
    assert record.error[1] == pytest.approx(expected, abs=0.01e-12)
    assert record.error[1] - record.error[0] == pytest.approx(-3.837e-12, abs=0.005e-12)


def test_model_slew_mirrored_sign_fails(monkeypatch):
    real = model.run

    def mirrored(*arguments, **options):
        record = real(*arguments, **options)
        record.error = -record.error
        return record

    monkeypatch.setattr(loop.model, "run", mirrored)
    params = loop.model_params(5, 779, loop.F_TARGET, 0.6e6, 22e-12)
    with pytest.raises(BenchError):
        loop.model_slew(params, 5, 779, 40e-12, 20)


# whole comparison on the cycle table of a loop bench run at tt (band 5, code 779) made while designing

def recorded_run():
    rows = np.genfromtxt(CASES / "loop_cycles_recorded.csv", delimiter=",", names=True)
    words = {"dac": rows["dac_code"].astype(int), "acc": rows["acc_code"].astype(int),
             "wexp": rows["weight_exponent"].astype(int)}
    return rows["phase_error_ps"], words


def test_agreement_on_recorded_run(capsys):
    errors, words = recorded_run()
    loop.agreement(errors, words, 5, 779, 3.200025e9, (3.1936e9 - 2.8843e9) / 512, 22.717e-12)
    text = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    assert float(figures["step_slope_ps_per_cycle"]) == pytest.approx(-4.4225, abs=1e-3)
    assert float(figures["step_crossing_cycle"]) == pytest.approx(12.473, abs=1e-3)
    assert -4.9 < float(figures["step_slope_model_ps_per_cycle"]) < -4.0
    assert 11.5 < float(figures["step_crossing_model_cycle"]) < 13.5
    assert 0 <= float(figures["step_error_pct"]) < 10
    assert not [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]


def test_agreement_late_first_decision_fails():
    errors, words = recorded_run()
    words["dac"] = np.concatenate(([779], words["dac"][:-1]))
    with pytest.raises(BenchError):
        loop.agreement(errors, words, 5, 779, 3.200025e9, (3.1936e9 - 2.8843e9) / 512, 22.717e-12)


# deck wiring against the pll's pins and the cosim wrapper's vectors

def subckt_ports(path, cell):
    return re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", Path(path).read_text())[1].split()


def cosim_vectors():
    text = (ROOT / "rtl/wootick_cosim.sv").read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"(?m)^\s*(?:input|output)\s+logic\s*\[(\d+):0\]\s*(\w+)", text)}
    inputs = [name.strip() for name in re.search(r"assign\s*\{([^}]*)\}\s*=\s*vin\s*;", text)[1].split(",")]
    return widths, inputs


def written_deck(tmp_path, monkeypatch):
    for part in ("build/kit/asap7sc7p5t_28_L_cdl.sp", "build/cosim/wootick_cosim.so"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / part).write_text("")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "0.7"}
    path, _ = loop.deck(env, tmp_path, "loop", 5, 512, 1e-9)
    return [line.split() for line in path.read_text().splitlines() if line.strip()]


def test_deck_wires_every_pll_pin(tmp_path, monkeypatch):
    lines = written_deck(tmp_path, monkeypatch)
    instance = [fields for fields in lines if fields[0] == "xpll"]
    assert len(instance) == 1 and instance[0][-1] == "pll_loop"
    ports = subckt_ports(ROOT / "spice/pll.sp", "pll_loop")
    nets = dict(zip(ports, instance[0][1:-1]))
    assert len(instance[0]) - 2 == len(ports)
    assert [nets[pin] for pin in ("div", "divb", "half", "clk_out")] == ["div", "divb", "half", "clk_out"]
    assert ["xhalfpin", "half"] in [fields[:2] for fields in lines]
    # the strobe line's first cell loads the buffer's out and outb as in the whole pll
    assert ["xlineload", "vdd_line", "0", nets["clk_out"], nets["outb"], "line_input"] in lines


def test_deck_feeds_the_cosim_input_vector_in_order(tmp_path, monkeypatch):
    lines = written_deck(tmp_path, monkeypatch)
    widths, inputs = cosim_vectors()
    text = " ".join(" ".join(fields) for fields in lines)
    vectors = re.search(r"acosim \[([^]]*)\] \+ \[([^]]*)\] logic", text)
    fed, driven = vectors[1].split(), vectors[2].split()
    assert len(fed) == widths["vin"] and len(driven) == widths["vout"]

    # deck nets are named after the pins except the reference and reset
    renamed = {"ref_clk": "ref", "rst_n": "reset"}
    head = [renamed.get(name, name) for name in inputs[:inputs.index("hold") + 1]]
    assert [net.removesuffix("_d") for net in fed[:len(head)]] == head == loop.INPUTS
    bridge = re.search(r"ainputs \[([^]]*)\] \[([^]]*)\] bridge_in", text)
    assert dict(zip(bridge[1].split(), bridge[2].split()))["half"] == "half_d"


def test_deck_drives_en_from_the_logic(tmp_path, monkeypatch):
    lines = written_deck(tmp_path, monkeypatch)
    text = " ".join(" ".join(fields) for fields in lines)
    instance = next(fields for fields in lines if fields[0] == "xpll")
    nets = dict(zip(subckt_ports(ROOT / "spice/pll.sp", "pll_loop"), instance[1:-1]))
    assert not [fields for fields in lines if fields[0].lower().startswith("v") and nets["en"] in fields[1:3]]

    # en leaves the cosim output vector after fast, and reads high until the run starts
    widths, _ = cosim_vectors()
    order = re.search(r"assign\s+vout\s*=\s*\{([^}]*)\}", (ROOT / "rtl/wootick_cosim.sv").read_text())[1]
    fields = [name.strip() for name in order.split(",")]
    driven = re.search(r"acosim \[[^]]*\] \+ \[([^]]*)\] logic", text)[1].split()
    assert fields[fields.index("fast") + 1] == "en" and driven[driven.index("fast_d") + 1] == "en_d"
    assert ["ainit_en", "[en_d", "run_n_d]", "en_x", "gate_or"] in lines
    bridge = re.search(r"aoutputs \[([^]]*)\] \+ \[([^]]*)\] bridge_out", text)
    assert dict(zip(bridge[2].split(), bridge[1].split()))[nets["en"]] == "en_x"

    # the cosim's flops reset only on a falling rst_n, which must come before the gates open at 50 ps
    points = re.search(r"vreset reset 0 pwl\(([^)]*)\)", text)[1].replace("p", "e-12").split()
    times, levels = [float(value) for value in points[0::2]], [float(value) for value in points[1::2]]
    assert levels[0] == 0.7 and next(time for time, level in zip(times, levels) if level == 0) < 50e-12


def test_the_mode_comes_from_the_ratio_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RATIO", raising=False)
    assert loop.mode_ratio() == 8
    monkeypatch.setenv("SIGNOFF_RATIO", "10.0")
    assert loop.mode_ratio() == 10
    assert loop.Mode(10).f_target == pytest.approx(4.0e9)
    assert loop.Mode(10).select == 2 and loop.Mode(6).select == 0
    for wrong in ("7", "six"):
        monkeypatch.setenv("SIGNOFF_RATIO", wrong)
        with pytest.raises(loop.BenchError):
            loop.mode_ratio()


def test_the_first_band_tried_follows_the_target():
    assert loop.Mode(8).first_band == loop.FIRST_BAND
    assert loop.Mode(6).first_band < loop.FIRST_BAND < loop.Mode(10).first_band <= 7


def test_a_moved_reference_keeps_the_model_in_its_own_units():
    params = loop.model_params(5, 779, 3.2e9 * 1.002, 0.6e6 * 1.002, 22e-12)
    moved = loop.Mode(8, 400e6 * 1.002)
    assert moved.t_ref == pytest.approx(2.5e-9 / 1.002)
    record = loop.model_slew(loop.model_params(5, 779, 3.2e9, 0.6e6, 22e-12), 5, 779, 40e-12, 20)
    assert record.error[0] == pytest.approx(40e-12, abs=1e-12)
    assert params.frequency_table()[5, 779] == pytest.approx(3.2e9 * 1.002)


# lock window counts

def edges_of_a_locked_loop(ratio=8, early=2, lead_ps=-2.5):
    """Reference edges, divided edges a few ps early (with early divided edges from before
    the reference starts, as at ff in the clean-clone CI run of 7cb5959), output edges."""
    t_ref = loop.T_REF
    ref = 5e-9 + t_ref * np.arange(73)
    div = np.concatenate([ref[0] - t_ref * np.arange(early, 0, -1), ref]) + lead_ps * 1e-12
    out = np.arange(div[0], div[-1] + t_ref, t_ref / ratio) + 1e-12
    return ref, div, out


@pytest.mark.parametrize("early", [0, 1, 2, 3])
def test_window_counts_every_period_of_the_window(early):
    ref, div, out = edges_of_a_locked_loop(early=early)
    counts = loop.window_counts(out, div, ref[-16], ref[-1])
    assert len(counts) == 15
    assert np.all(counts == 8)


def test_window_counts_sees_a_missed_divided_edge():
    ref, div, out = edges_of_a_locked_loop()
    counts = loop.window_counts(out, np.delete(div, len(div) - 5), ref[-16], ref[-1])
    assert len(counts) == 14
    assert 16 in counts


def test_window_counts_without_divided_edges_fails():
    ref, div, out = edges_of_a_locked_loop()
    with pytest.raises(BenchError):
        loop.window_counts(out, div[:10], ref[-16], ref[-1])
