import math
from pathlib import Path

import numpy as np
import pytest

from wootick import phase_noise
from wootick.ngspice import BenchError
from wootick.phase_noise import (Isf, Source, chain_group, cyclostationary, device_sensitivity, gate_noise,
                                 kick_charges, kick_schedule, kick_shifts, node_delays, periodic_interp, read_noise,
                                 supply_charge)

CASES = Path(__file__).parent / "cases"
SPECTRUM = CASES / "phase_noise_spectrum.txt"
DEVICES = ["n.xring.npull_down_p", "n.xring.npull_up_p"]
F0 = 3.2e9
T = 1 / F0


# cyclostationary combination

def test_constant_sensitivity_and_noise():
    h, noise = 2e-4, 1e-22
    white, flicker = cyclostationary(np.full(12, h), np.full((12, 3), noise), np.full((12, 3), noise), F0)
    assert white == pytest.approx(np.full(3, F0 ** 2 * h ** 2 * noise), rel=1e-12)
    assert flicker == pytest.approx(np.full(3, F0 ** 2 * h ** 2 * noise), rel=1e-12)
    assert white[0] == pytest.approx(4.096e-11, rel=1e-9)


def test_sensitivity_averaging_to_zero_has_no_flicker():
    h = 2e-4 * np.where(np.arange(12) < 6, 1.0, -1.0)
    white, flicker = cyclostationary(h, np.full((12, 1), 1e-22), np.full((12, 1), 1e-22), F0)
    assert flicker == pytest.approx([0.0], abs=1e-30)
    assert white == pytest.approx([F0 ** 2 * 4e-8 * 1e-22], rel=1e-12)


def test_flicker_follows_the_sensitivity_where_the_noise_is():
    # noise four times stronger where h is positive leaves half of the amplitude uncancelled
    h = 2e-4 * np.array([1.0, -1.0])
    noise = 1e-22 * np.array([[4.0], [1.0]])
    white, flicker = cyclostationary(h, noise, noise, F0)
    assert flicker == pytest.approx([F0 ** 2 * 4e-8 * 1e-22 / 4], rel=1e-12)
    assert white == pytest.approx([F0 ** 2 * 4e-8 * 1e-22 * 2.5], rel=1e-12)


def test_combination_rejects_mismatched_points():
    with pytest.raises(BenchError, match="same bias points"):
        cyclostationary(np.ones(3), np.ones((4, 2)), np.ones((4, 2)), F0)
    with pytest.raises(BenchError, match="negative"):
        cyclostationary(np.ones(2), -np.ones((2, 1)), np.ones((2, 1)), F0)


def _isf(node, vring):
    phase = np.arange(4) * T / 4
    return Isf(period_s=T, phase_s=phase, node_s_per_c=np.full(4, node), held_s_per_c=np.full(4, node),
               vring_s_per_c=vring, charge_c=1e-15, linearity=1.0, delays_s={"p": 0.0, "xring.p1": T / 4})


def test_device_sensitivity_is_drain_less_source():
    isf = _isf(1e-4, -3e-4)
    phases = np.array([0.0, T / 2])
    # a pull-up from vring into p, and a pull-down from p to ground
    assert device_sensitivity(isf, "p", "vring", phases) == pytest.approx([4e-4, 4e-4])
    assert device_sensitivity(isf, "p", "vss", phases) == pytest.approx([1e-4, 1e-4])
    assert device_sensitivity(isf, "vring", "p", phases) == pytest.approx([-4e-4, -4e-4])


def test_node_sensitivity_follows_its_delay():
    phase = np.arange(8) * T / 8
    values = np.arange(8, dtype=float)
    isf = Isf(period_s=T, phase_s=phase, node_s_per_c=values, held_s_per_c=values, vring_s_per_c=0.0,
              charge_c=1e-15, linearity=1.0, delays_s={"p": 0.0, "xring.p1": 2 * T / 8})
    assert isf.at("xring.p1", np.array([2 * T / 8, 5 * T / 8])) == pytest.approx([0.0, 3.0])
    assert isf.at("0", np.array([0.0])) == pytest.approx([0.0])
    with pytest.raises(BenchError, match="no sensitivity"):
        isf.at("xring.q9", np.array([0.0]))


def test_periodic_interpolation_wraps():
    phase = np.array([0.0, 0.25, 0.5, 0.75]) * T
    values = np.array([0.0, 1.0, 2.0, 3.0])
    assert periodic_interp(np.array([0.875 * T, 1.125 * T]), phase, values, T) == pytest.approx([1.5, 0.5])


# units of the phase noise

def test_frequency_noise_to_dbc():
    grid = np.array([1e5, 1e6, 1e7])
    source = Source("fm", np.zeros(3), np.full(3, 2e2), "test")
    assert source.dbc(grid, 1e6, F0) == pytest.approx(10 * math.log10(2e2 / (2 * 1e12)))


def test_edge_noise_to_dbc():
    grid = np.array([1e5, 1e6, 1e7])
    source = Source("pm", np.full(3, 1e-30), np.full(3, 1e-30), "test")
    assert source.dbc(grid, 1e6, F0) == pytest.approx(10 * math.log10((2 * math.pi * F0) ** 2 * 2e-30 / 2))


# impulse sensitivity from edge times

def _edges(shifts, kick_cycles, count=40, settle=0):
    reference = np.arange(count) * T
    lateness = np.zeros(count)
    for cycle, shift in zip(kick_cycles, shifts):
        after = np.arange(count) > cycle
        lateness[after] += shift
        if settle:
            # the first edge after a kick has moved only part of the way
            lateness[cycle + 1] -= settle * shift
    return reference, reference + lateness


def test_kick_shifts_recovers_known_shifts_and_phases():
    shifts = np.array([30e-15, -80e-15, 55e-15])
    cycles = np.array([3, 6, 9])
    reference, kicked = _edges(shifts, cycles)
    times = cycles * T + np.array([0.1, 0.5, 0.9]) * T
    phase, found, change = kick_shifts(reference, kicked, times)
    assert found == pytest.approx(shifts, abs=1e-20)
    assert phase / T == pytest.approx([0.1, 0.5 - 30e-15 / T, 0.9 - (30e-15 - 80e-15) / T], abs=1e-9)
    assert change == pytest.approx(np.zeros(3), abs=1e-20)


def test_kick_shifts_sign_follows_the_run_order():
    shifts = np.array([30e-15, -80e-15])
    reference, kicked = _edges(shifts, np.array([3, 6]))
    times = np.array([3.2, 6.2]) * T
    _, found, _ = kick_shifts(kicked, reference, times)
    assert found == pytest.approx(-shifts, abs=1e-20)


def test_kick_shifts_reads_the_settled_edge():
    shifts = np.array([40e-15, 40e-15])
    reference, kicked = _edges(shifts, np.array([3, 7]), settle=0.5)
    _, found, change = kick_shifts(reference, kicked, np.array([3.3, 7.3]) * T)
    assert found == pytest.approx(shifts, abs=1e-20)
    assert change == pytest.approx([0.0, 0.0], abs=1e-20)
    reference, kicked = _edges(shifts, np.array([3, 7]), settle=0.5)
    kicked[5] += 10e-15
    _, found, change = kick_shifts(reference, kicked, np.array([3.3, 7.3]) * T)
    assert change[0] == pytest.approx(-10e-15)


def test_kick_shifts_rejects_unpaired_edges():
    reference, kicked = _edges([30e-15], [3])
    with pytest.raises(BenchError, match="edges and the reference"):
        kick_shifts(reference, kicked[:-1], [3.2 * T])
    with pytest.raises(BenchError, match="quarter period"):
        kick_shifts(reference, kicked + 0.3 * T, [3.2 * T])
    with pytest.raises(BenchError, match="two after"):
        kick_shifts(reference, kicked, [38.5 * T])


def test_supply_charge_between_edges():
    time = np.linspace(0, 10 * T, 20001)
    current = np.full(time.size, -2.5e-3)
    current[(time > 4 * T) & (time < 4 * T + 100e-12)] -= 1e-3
    edges = np.arange(11) * T
    spans = supply_charge(time, current, edges)
    assert spans[0] == pytest.approx(2.5e-3 * T, rel=1e-9)
    reference = np.full(10, 2.5e-3 * T)
    moved = kick_charges(edges, [3.5 * T, 6.5 * T], reference, spans)
    assert moved[0] == pytest.approx(1e-13, rel=0.01)
    assert moved[1] == pytest.approx(0.0, abs=1e-20)


def test_kick_schedule_covers_one_cycle_and_repeats_the_first_phase():
    times, scale = kick_schedule(T, 3 * T)
    phase = np.mod(times - 3 * T, T) / T
    assert len(times) == phase_noise.RING_KICKS + 1
    single = scale == 1.0
    assert np.sort(phase[single]) == pytest.approx(np.arange(phase_noise.RING_KICKS) / phase_noise.RING_KICKS)
    assert list(scale[:2]) == [1.0, 2.0] and np.sum(scale == 2.0) == 1
    assert math.cos(2 * math.pi * (phase[1] - phase[0])) == pytest.approx(1.0, abs=1e-12)
    assert np.all(np.diff(times) >= phase_noise.CYCLES_APART * T * (1 - 1e-9))


def test_node_delays_from_shifted_waveforms():
    time = np.linspace(0, 6 * T, 6001)

    def wave(delay):
        return 0.17 + 0.17 * np.tanh(4 * np.sin(2 * np.pi * (time - delay) / T))

    waves = {"time": time, "v(p)": wave(0.0), "v(xring.p1)": wave(T / 6), "v(n)": wave(T / 2)}
    waves["v(xring.n1)"] = 0.17 + 0.17 * np.sin(2 * np.pi * (time - T / 3) / T) ** 3
    delays, misfit = node_delays(waves, T, T, nodes=("p", "xring.p1", "n", "xring.n1"))
    assert delays["xring.p1"] / T == pytest.approx(1 / 6, abs=2e-3)
    assert delays["n"] / T == pytest.approx(0.5, abs=2e-3)
    assert misfit["xring.p1"] < 0.01 and misfit["n"] < 0.01
    assert misfit["xring.n1"] > phase_noise.SYMMETRY_LIMIT


# noise rawfiles

def test_noise_parts_split_flicker_from_thermal():
    frequency, parts = read_noise(SPECTRUM, DEVICES, 3)
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    flicker, thermal = parts["n.xring.npull_down_p"]
    assert flicker == pytest.approx(9e-18 * 1e3 / frequency, rel=1e-9)
    assert thermal == pytest.approx(np.full(3, 16e-24 + 9e-24), rel=1e-6)
    flicker, thermal = parts["n.xring.npull_up_p"]
    assert flicker == pytest.approx(36e-18 * 1e3 / frequency, rel=1e-9)
    assert thermal == pytest.approx(np.full(3, 64e-24), rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:len(text) // 2], "values"),
    (lambda text: text.replace("4.000000000000000e-12", "4.0e-1x", 1), "not a number"),
    (lambda text: text.replace("3.000000000000000e-09", "nan", 1), "not finite"),
    (lambda text: text.replace("3.000000000000000e-09", "-3.000000000000000e-09", 1), "negative"),
    (lambda text: text.replace("Noise Spectral Density Curves", "Integrated Noise"), "not a noise spectrum"),
    (lambda text: text.replace("No. Points: 3", ""), "No. Points"),
    (lambda text: text.replace("onoise_n.xring.npull_up_p\t", "onoise_n.xring.npull_up_q\t"), "no noise of"),
    (lambda text: text.replace("\t3.000000000000000e-09\n", "\t1.000000000000000e-09\n", 1), "do not add up"),
    (lambda text: text.replace(" 1\t1.000000000000000e+06", " 1\t1.000000000000000e+02"), "increasing"),
    (lambda text: "", "Plotname"),
])
def test_damaged_noise_file_fails(tmp_path, damage, message):
    path = tmp_path / "damaged.raw"
    path.write_text(damage(SPECTRUM.read_text()))
    with pytest.raises(BenchError, match=message):
        read_noise(path, DEVICES)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_noise(tmp_path / "absent.raw", DEVICES)


def test_wrong_point_count_fails():
    with pytest.raises(BenchError, match="expected 19"):
        read_noise(SPECTRUM, DEVICES, 19)


# chain sources

@pytest.mark.parametrize("device, group", [
    ("n.xbias.ndiode", "bias_core"), ("r.xbias.rdegen", "bias_core"), ("r.xbias.rfilter", "nbias_filter"),
    ("n.xbias.nbypassn", "filter_bypass"), ("n.xbias.nbypassp", "filter_bypass"), ("n.xband.ndiode", "band_mirror"),
    ("n.xband.nupper7", "band_mirror"), ("n.xdac.nbase", "dac_base"), ("n.xdac.nunit_t30", "dac_units"),
    ("n.xdac.nswitch_t0", "dac_units"), ("n.xdac.nsource_h1", "dac_units"), ("n.xdac.nsource_l4", "dac_lsb"),
    ("n.xdac.ndumpp_l0", "dac_lsb"),
])
def test_chain_groups(device, group):
    assert chain_group(device) == group


def test_chain_group_unknown_device_fails():
    with pytest.raises(BenchError, match="belongs to no source"):
        chain_group("n.xdac.nextra")


def test_every_chain_device_of_the_netlist_has_a_group(tmp_path):
    root = Path(phase_noise.__file__).resolve().parent.parent
    netlist = tmp_path / "cells.sp"
    netlist.write_text("\n".join((root / "spice" / f"{cell}.sp").read_text() for cell in ("bias", "band", "dac")))
    devices = phase_noise.chain_devices(netlist)
    assert len(devices) > 250
    groups = {chain_group(device) for device in devices}
    assert groups == {key for key, _, _ in phase_noise.CHAIN_SOURCES}


# grid

def test_grid_extends_flicker_and_white_slopes():
    measured = np.array([1e3, 1e4, 1e5])
    grid = np.array([1e2, 3e3, 1e6])
    assert phase_noise._on_grid(grid, measured, 1e-18 * 1e3 / measured) == pytest.approx(1e-18 * 1e3 / grid)
    assert phase_noise._on_grid(grid, measured, np.full(3, 4e-24)) == pytest.approx(np.full(3, 4e-24))
    assert phase_noise._on_grid(grid, measured, np.zeros(3)) == pytest.approx(np.zeros(3))


def test_source_lines_print_each_part():
    grid = np.array([1e5, 1e6, 1e7])
    sources = phase_noise.Sources(grid, F0, None, 0.0)
    sources["ring"] = Source("fm", np.full(3, 1e2), np.full(3, 1e2), "ring devices")
    sources["nbias_filter"] = Source("fm", np.zeros(3), np.full(3, 4e2), "resistor")
    lines = sources.lines()
    assert lines[0].startswith("ring at 1 MHz: -100.0 dBc/Hz (flicker -103.0, thermal -103.0)")
    assert "flicker none, thermal -97.0" in lines[1]
    assert sources.dbc()["nbias_filter"] == pytest.approx(10 * math.log10(4e2 / 2e12))


# netlist

def test_ring_devices_come_with_drain_and_source(tmp_path):
    root = Path(phase_noise.__file__).resolve().parent.parent
    devices = phase_noise.subckt_devices(root / "spice" / "ring.sp", "ring")
    assert len(devices) == 24
    assert ("npull_up_p1", "p1", "vring") in devices
    assert ("nkeep_down_n", "n", "vss") in devices


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt buffer vdd vss inp inn out\n.ends buffer\n")
    with pytest.raises(BenchError, match="no subcircuit ring"):
        phase_noise.subckt_devices(netlist, "ring")
    with pytest.raises(BenchError, match="holds no devices"):
        phase_noise.subckt_devices(netlist, "buffer")


def test_bias_points_sample_one_cycle():
    time = np.linspace(0, 4 * T, 4001)
    wave = {"time": time, "v(p)": time / T}
    phases, states = phase_noise.bias_points(wave, T, T, ["p"], count=4)
    assert phases / T == pytest.approx([0, 0.25, 0.5, 0.75])
    assert [state[0] for state in states] == pytest.approx([1, 1.25, 1.5, 1.75])


# coupling resistor noise at a free gate

def test_gate_noise_of_a_coupling_resistor(tmp_path):
    env = {"SIGNOFF_HEADER": str(CASES / "coupling_header.sp"), "SIGNOFF_NETLIST": str(CASES / "coupling_rc.sp")}
    circuit = ["xgate gate out coupled", "ccouple in gate 4f"]
    frequency, density = gate_noise(env, tmp_path, "gate", circuit, ["in", "out"], [0.0, 0.35], "gate",
                                    "r.xgate.rfp")
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e9)
    # 4kTR at ngspice's 27 C, low-pass at 200 kohm against the 9 fF on the gate
    white = 4 * 1.380649e-23 * 300.15 * 200e3
    corner = 1 / (2 * np.pi * 200e3 * 9e-15)
    assert density == pytest.approx(white / (1 + (frequency / corner) ** 2), rel=1e-3)


def test_gate_noise_of_an_absent_resistor_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(CASES / "coupling_header.sp"), "SIGNOFF_NETLIST": str(CASES / "coupling_rc.sp")}
    with pytest.raises(BenchError, match="no noise of r.xgate.rfn"):
        gate_noise(env, tmp_path, "gate", ["xgate gate out coupled", "ccouple in gate 4f"], ["in", "out"],
                   [0.0, 0.35], "gate", "r.xgate.rfn")
