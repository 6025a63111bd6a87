import math
import re
import resource
from collections import OrderedDict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wootick import chain, measure, tuning
from wootick.ngspice import BenchError, run_ngspice

RING_KICKS = 20
CYCLES_APART = 3
SETTLE_CYCLES = 3
TAIL_CYCLES = 3
STEPS_PER_CYCLE = 200
KICK_WIDTH = 2e-12
# about 1.5 % of the charge a ring node swings, and the shifts stand well above the numerical edge noise
KICK_CHARGE = 2e-15
LINEARITY_LIMIT = 0.1
BIAS_POINTS = 24
NOISE_SWEEP = "dec 3 1k 1g"
NOISE_POINTS = 19
# the shape of a node after its delay must match p to this share of the swing
SYMMETRY_LIMIT = 0.1
# once the two runs' time steps part, the trapezoidal period error alone moves an edge by up to 30 fs a
# cycle, 3 to 5 % of the largest shift at ss
SETTLED_SHIFT_LIMIT = 0.1
HELD_LIMIT = 0.03
OFFSET_HZ = 1e6
UNIFORM_PHASES = 240
PILOT_CYCLES = 6
# parts of a device's noise in ngspice's output, as the osdi bsim-cmg names them
PART = re.compile(r"1overf|corl|id|ig[a-z]*|r[dgs]|thermal|shot|flicker")

RING_NODES = ("p", "n", "xring.p1", "xring.n1", "xring.p2", "xring.n2")
RING_PORTS = {"vring": "vring", "vss": "0", "p": "p", "n": "n"}
BUFFER_STAGES = ("x1", "y1", "x2", "y2", "x3", "y3", "out")
BUFFER_NODES = ("a", "b", "x1", "y1", "x2", "y2", "x3", "y3")
BUFFER_PORTS = {"vdd": "vdd", "vss": "0", "inp": "p", "inn": "n", "out": "clk_out", "outb": "outb"}
BUFFER_NETS = (*[f"xbuffer.{node}" for node in BUFFER_NODES], "outb")
# the input amplifiers' gates and the self-bias resistors that tie them to their outputs
COUPLING = {"x1": ("a", "rfp"), "y1": ("b", "rfn")}

CHAIN_SOURCES = (
    ("bias_core", "bias core", "constant-gm devices and Rdegen behind the nbias filter"),
    ("nbias_filter", "nbias filter resistor", "Rfilter"),
    ("filter_bypass", "filter bypass", "Nbypassn and Nbypassp, off with fast low"),
    ("band_mirror", "band mirror", "legs and PMOS diode, which drives vbp directly with no filter resistor"),
    ("dac_base", "dac base source", "Nbase"),
    ("dac_units", "dac thermometer and half-msb units", "msb units and half-msb sources with their switches"),
    ("dac_lsb", "dac lsb sources", "binary lsb sources with their steering"),
)


@dataclass
class Source:
    kind: str
    flicker: np.ndarray
    thermal: np.ndarray
    description: str

    @property
    def total(self):
        return self.flicker + self.thermal

    def dbc(self, frequency, at, carrier_hz):
        """Free-running single-sideband phase noise (dBc/Hz) at offset at, flicker and thermal together."""
        density = _log_interp(at, frequency, self.total)
        if self.kind == "fm":
            return 10 * math.log10(density / (2 * at ** 2))
        return 10 * math.log10((2 * math.pi * carrier_hz) ** 2 * density / 2)


@dataclass
class Isf:
    """Edge shift per coulomb injected at ring node p, against the phase of the injection after a rising
    zero crossing of p - n, for the ring fed by the dac's current. linearity is the difference between a
    kick of twice the charge and one at the same phase, per coulomb, as a share of the ISF's rms."""
    period_s: float
    phase_s: np.ndarray
    node_s_per_c: np.ndarray
    held_s_per_c: np.ndarray
    vring_s_per_c: float
    charge_c: float
    linearity: float
    delays_s: dict = field(default_factory=dict)
    shape_error: dict = field(default_factory=dict)
    settling: float = 0.0

    def at(self, node, tau):
        """Sensitivity of a ring node, vring or ground at phases tau (s after a rising crossing of p - n)."""
        tau = np.asarray(tau, dtype=float)
        if node == "0":
            return np.zeros_like(tau)
        if node == "vring":
            return np.full_like(tau, self.vring_s_per_c)
        if node not in self.delays_s:
            raise BenchError(f"no sensitivity for node {node}")
        return periodic_interp(tau - self.delays_s[node], self.phase_s, self.node_s_per_c, self.period_s)

    def _uniform(self):
        return self.at("p", np.arange(UNIFORM_PHASES) * self.period_s / UNIFORM_PHASES)

    @property
    def rms(self):
        return float(np.sqrt(np.mean(np.square(self._uniform()))))

    @property
    def dc(self):
        return float(np.mean(self._uniform()))


class Sources(OrderedDict):
    """Sources by name, with the ring frequency, the ISF and the CPU time of the run that made them."""

    def __init__(self, frequency, ring_hz, isf, cpu_s):
        super().__init__()
        self.frequency = frequency
        self.ring_hz = ring_hz
        self.isf = isf
        self.cpu_s = cpu_s

    def dbc(self, at=OFFSET_HZ):
        return OrderedDict((name, source.dbc(self.frequency, at, self.ring_hz)) for name, source in self.items())

    def lines(self, at=OFFSET_HZ):
        """One printable line a source: free-running phase noise at offset at, flicker and thermal apart."""
        rows = []
        for name, source in self.items():
            parts = []
            for label, density in (("flicker", source.flicker), ("thermal", source.thermal)):
                part = Source(source.kind, np.zeros_like(density), density, "")
                value = float(np.interp(at, self.frequency, density))
                parts.append(f"{label} {part.dbc(self.frequency, at, self.ring_hz):.1f}" if value > 0 else
                             f"{label} none")
            rows.append(f"{name} at {at / 1e6:g} MHz: {source.dbc(self.frequency, at, self.ring_hz):.1f} dBc/Hz "
                        f"({', '.join(parts)}), {source.description}")
        return rows


def _log_interp(at, frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:.4g} Hz lies outside the grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    floor = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(floor))))


def periodic_interp(tau, phase, values, period):
    """Linear interpolation of samples taken at phases within one period, wrapped around the period."""
    phase = np.mod(np.asarray(phase, dtype=float), period)
    order = np.argsort(phase)
    phase, values = phase[order], np.asarray(values, dtype=float)[order]
    if phase.size < 2 or np.any(np.diff(phase) <= 0):
        raise BenchError("the sensitivity needs two or more distinct phases")
    return np.interp(np.mod(tau, period), phase, values, period=period)


# impulse sensitivity

def _windows(kicked, kicks):
    """Index of the last edge before each kick and of the first edge over a period after it.

    The shift is read that early because the two runs' time steps part after a kick, and with them the
    trapezoidal rule's period error, which moved the edges by up to 30 fs a cycle at ss."""
    period = float(np.median(np.diff(kicked)))
    bounds = np.append(kicks, np.inf)
    pairs = []
    for index, kick in enumerate(kicks):
        before = np.flatnonzero(kicked < kick)[-1]
        later = np.flatnonzero((kicked > kick + period) & (kicked < bounds[index + 1]))
        if later.size < 2:
            raise BenchError(f"kick {index} is followed by fewer than two edges a period on before the next")
        pairs.append((before, later[0]))
    return pairs


def kick_shifts(reference_edges, kicked_edges, kick_times):
    """Edge shift caused by each kick alone, with its phase after the last kicked edge before it.

    The shift of a kick is the kicked run's lateness against the reference at the first edge over a period
    after it, less that at the last edge before it. Returns (phase, shift, change), change being how much the
    lateness still moved by the edge after that."""
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if reference.size != kicked.size or reference.size < 3:
        raise BenchError(f"the kicked run has {kicked.size} edges and the reference {reference.size}")
    period = float(np.median(np.diff(reference)))
    lateness = kicked - reference
    if np.any(np.abs(lateness) > period / 4):
        raise BenchError("an edge of the kicked run lies over a quarter period from the reference")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise BenchError("kick times must be increasing")
    if kicks[0] <= kicked[0] or kicks[-1] >= kicked[-2]:
        raise BenchError("every kick needs an edge before it and two after it")

    phases, shifts, changes = [], [], []
    for kick, (before, after) in zip(kicks, _windows(kicked, kicks)):
        phases.append(kick - kicked[before])
        shifts.append(lateness[after] - lateness[before])
        changes.append(lateness[after + 1] - lateness[after])
    return np.array(phases), np.array(shifts), np.array(changes)


def kick_schedule(period, start):
    """Kick times and charge scales for ring node p at phases spread over one cycle.

    The second kick carries twice the charge at the phase of the first, for the linearity check. It follows
    the first directly, so that the edges have moved by one kick's shift alone between them."""
    phases = np.arange(RING_KICKS) / RING_KICKS
    slots = np.concatenate(([0], np.arange(2, RING_KICKS + 1)))
    times = start + (slots * CYCLES_APART + phases) * period
    times = np.insert(times, 1, start + CYCLES_APART * period)
    scale = np.ones(RING_KICKS + 1)
    scale[1] = 2.0
    return times, scale


def _pwl(times, scale, charge):
    peak = charge / (KICK_WIDTH / 2)
    points = ["0 0"]
    for time, size in zip(times, scale):
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH / 2:.6e} {peak * size:.6e}",
                   f"{time + KICK_WIDTH:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


REFERENCE_SAVED = ["v(clk_out)", "i(vhold)", *[f"v({node})" for node in RING_NODES],
                   *[f"v({net})" for net in BUFFER_NETS]]
KICKED_SAVED = ["v(p)", "v(n)", "i(vhold)"]


def kick_deck(env, base, folder, name, vring_v, period, times, scale, charge, saved):
    """Ring with vring held at its running voltage, buffer, divider and tree root, with charge kicks on p."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    start, _ = tuning.running_start(env, base)
    stop = times[-1] + TAIL_CYCLES * period
    step = period / STEPS_PER_CYCLE
    select = tuning.decode(0, 0)
    lines = tuning.header_lines(env, name) + [
        f"vsupply vdd 0 {vdd}",
        f"vc_s0 s0 0 {vdd if select['s0'] else 0}", f"vc_s1 s1 0 {vdd if select['s1'] else 0}",
        "cw_s0 s0 0 {wire_block_ff*1f}", "cw_s1 s1 0 {wire_block_ff*1f}", "",
        "* the tuning chain would quadruple the run, so vring is held and the kicks' supply charge is read",
        f"vhold vring 0 dc {vring_v:.6f}",
        "cwvring vring 0 {wire_block_ff*1f}",
        *tuning.ring_and_loads(vdd),
        "* charge kicks, zero in the reference run so both runs share their breakpoints",
        "ikick 0 p " + _pwl(times, scale, charge),
        f".include {start}",
        ".options rshunt=1e9 klu",
        ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        "save " + " ".join(saved),
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {name}.dat " + " ".join(saved), ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, stop


def _crossings(time, values, level, kind):
    try:
        return measure.crossings(time, values, level, kind)
    except measure.MeasureError as failure:
        raise BenchError(str(failure)) from None


def _rising(time, values, level):
    return _crossings(time, values, level, "rise")


def ring_edges(wave):
    """Rising zero crossings of the ring's differential output p - n.

    The buffer's output alternates by 0.3 ps between periods with the divider's state, and a kick moves
    that pattern by tens of femtoseconds, so the ring's own crossings are timed instead."""
    return _rising(wave["time"], wave["v(p)"] - wave["v(n)"], 0.0)


def supply_charge(time, current, edges):
    """Charge delivered by the vring hold between successive edges (C, one value less than edges)."""
    time = np.asarray(time, dtype=float)
    delivered = -np.asarray(current, dtype=float)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(time))))
    return np.diff(np.interp(edges, time, cumulative))


def kick_charges(kicked_edges, kick_times, reference_spans, kicked_spans):
    """Extra supply charge drawn in the wake of each kick, over the edges that kick_shifts reads.

    Both runs' spans must be taken between the reference run's edges, so that the kicked run's own time
    shift, a whole number of periods apart, adds nothing."""
    kicked = np.asarray(kicked_edges, dtype=float)
    extra = np.asarray(kicked_spans) - np.asarray(reference_spans)
    return np.array([float(np.sum(extra[before:after]))
                     for before, after in _windows(kicked, np.asarray(kick_times, dtype=float))])


def node_delays(wave, period, start, nodes=RING_NODES, reference="p"):
    """Delay of each node's waveform behind the reference node's within one period, and the rms misfit of
    the delayed reference waveform against the node's own, as a share of the swing."""
    time = wave["time"]
    grid = np.linspace(start, start + period, 400, endpoint=False)
    shape = np.interp(grid, time, wave[f"v({reference})"])
    swing = float(np.ptp(shape))
    if not swing > 0:
        raise BenchError(f"node {reference} does not swing")
    level = 0.5 * (shape.max() + shape.min())
    first = _rising(time, wave[f"v({reference})"], level)
    first = first[first >= start][0]
    delays, misfit = {}, {}
    for node in nodes:
        own = wave[f"v({node})"]
        edges = _rising(time, own, level)
        edges = edges[edges >= first]
        if edges.size == 0:
            raise BenchError(f"node {node} does not cross {level:.3f} V after {first:.4g} s")
        delay = float((edges[0] - first) % period)
        trial = np.interp(grid + delay, time, own)
        delays[node] = delay
        misfit[node] = float(np.sqrt(np.mean(np.square(trial - shape))) / swing)
    return delays, misfit


def held_period(env, base, folder, vring_v, guess):
    """Period of the ring with vring held, from a short run of the kick deck without kicks."""
    stop = (SETTLE_CYCLES + PILOT_CYCLES) * guess
    times = np.array([stop - TAIL_CYCLES * guess])
    path, stop = kick_deck(env, base, folder, "isf_pilot", vring_v, guess, times, np.ones(1), 0.0, KICKED_SAVED)
    edges = ring_edges(chain.run_wave(path, folder, "isf_pilot", KICKED_SAVED, stop))
    edges = edges[edges > SETTLE_CYCLES * guess]
    if edges.size < 3:
        raise BenchError(f"the held ring gave {edges.size} edges in {PILOT_CYCLES} expected cycles")
    return float(np.median(np.diff(edges)))


def ring_isf(env, base, folder, vring_v, gain_hz_per_a, period, charge=KICK_CHARGE):
    """Impulse sensitivity of the ring from one kicked and one reference transient.

    vring is held in both runs. Fed by the dac, whose current does not follow vring, a charge q put on
    vring is drawn by the ring within a few cycles and advances the edges by gain q/f0, so the charge that
    each kick moves through the hold is counted at that rate. Returns (Isf, reference wave, its edges)."""
    folder = Path(folder)
    period = held_period(env, base, folder, vring_v, period)
    times, scale = kick_schedule(period, SETTLE_CYCLES * period)
    runs = {}
    for label, size, saved in (("reference", 0.0, REFERENCE_SAVED), ("kicked", charge, KICKED_SAVED)):
        name = f"isf_{label}"
        path, stop = kick_deck(env, base, folder, name, vring_v, period, times, scale, size, saved)
        runs[label] = chain.run_wave(path, folder, name, saved, stop)
    edges = {label: ring_edges(wave) for label, wave in runs.items()}
    phases, shifts, changes = kick_shifts(edges["reference"], edges["kicked"], times)
    measured = float(np.median(np.diff(edges["reference"][edges["reference"] > times[0] - period])))
    spans = {label: supply_charge(runs[label]["time"], runs[label]["i(vhold)"], edges["reference"])
             for label in runs}
    moved = kick_charges(edges["kicked"], times, spans["reference"], spans["kicked"])

    covered = np.sort(np.mod(phases, measured)) / measured
    gap = float(np.max(np.diff(np.append(covered, covered[0] + 1))))
    if gap > 2 / RING_KICKS:
        raise BenchError(f"the kicks leave {gap:.1%} of the cycle unsampled")

    vring = -gain_hz_per_a * measured
    held = shifts / (charge * scale)
    sensitivity = held - vring * moved / (charge * scale)
    settling = float(np.max(np.abs(changes)) / np.max(np.abs(shifts)))
    ring = scale == 1.0
    rms = float(np.sqrt(np.mean(np.square(sensitivity[ring]))))
    linearity = float((sensitivity[1] - sensitivity[0]) / rms)
    if not abs(linearity) <= LINEARITY_LIMIT:
        raise BenchError(f"a kick of {2 * charge:.3g} C moves the edge by {sensitivity[1]:.4g} s/C and one of "
                         f"{charge:.3g} C at the same phase by {sensitivity[0]:.4g} s/C, {linearity:+.1%} of the "
                         "ISF's rms; the kicks are not small")
    if settling > SETTLED_SHIFT_LIMIT:
        raise BenchError(f"an edge shift still moved by {settling:.1%} of the largest shift over the last cycle "
                         "before the next kick")

    delays, misfit = node_delays(runs["reference"], measured, times[0] - 2 * period)
    for node, share in misfit.items():
        if share > SYMMETRY_LIMIT:
            raise BenchError(f"node {node} differs from a delayed copy of p by {share:.1%} of the swing, so the "
                             "ring's symmetry does not give its sensitivity")
    isf = Isf(period_s=measured, phase_s=phases[ring], node_s_per_c=sensitivity[ring], held_s_per_c=held[ring],
              vring_s_per_c=vring, charge_c=charge, linearity=linearity, delays_s=delays, shape_error=misfit,
              settling=settling)
    return isf, runs["reference"], edges["reference"]


# noise rawfiles

def read_noise(path, devices, points=None):
    """Flicker and white parts (A^2/Hz, squared densities of the 1-ohm sense) of each device in an ascii
    ngspice noise rawfile, as (frequency, {device: (flicker, thermal)}).

    Devices are ngspice's lower-case instance names (n.xring.npull_up_p1). The flicker part is a device's
    _1overf column, and every other part of it is white, so it is counted as thermal."""
    names, table = chain.noise_table(path, points)
    names = [name.lower() for name in names]
    length = table.shape[0]
    if np.any(table < 0):
        raise BenchError(f"{path} holds a value that is negative")
    frequency = table[:, 0]

    parts = {}
    for device in devices:
        total = f"onoise_{device}"
        if total not in names:
            raise BenchError(f"{path} has no noise of {device}")
        power = np.square(table[:, names.index(total)])
        flicker = np.zeros(length)
        members = np.zeros(length)
        for column, name in enumerate(names):
            if name.startswith(total + "_") and PART.fullmatch(name[len(total) + 1:]):
                members += np.square(table[:, column])
                if name == total + "_1overf":
                    flicker += np.square(table[:, column])
        # a device total with parts must be their power sum, which catches a misread column
        if np.any(members > 0) and not np.allclose(members, power, rtol=1e-3, atol=1e-40):
            raise BenchError(f"{path}: the parts of {device} do not add up to its total")
        parts[device] = (flicker, np.maximum(power - flicker, 0.0))
    return frequency, parts


def subckt_devices(netlist, cell):
    """(name, drain, source) of every device of a subcircuit, in the netlist's order."""
    text = Path(netlist).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    devices = []
    for line in found[2].splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Nn":
            if len(fields) < 6:
                raise BenchError(f"{netlist}: device line '{line.strip()}' is short")
            devices.append((fields[0].lower(), fields[1].lower(), fields[3].lower()))
    if not devices:
        raise BenchError(f"{netlist}: subcircuit {cell} holds no devices")
    return devices


def _map_node(node, ports, instance):
    return ports.get(node, f"{instance}.{node}")


# ring noise at the bias points of its cycle

def held_noise(env, folder, name, circuit, holds, states, sense_nodes, devices):
    """Short-circuit noise of devices into held nodes, one state of the held voltages after another.

    holds lists the held nets, states the voltage of each at every bias point, and the sense is the sum
    of the currents into sense_nodes. Returns the frequency and, per device, flicker and thermal of shape
    (points, frequencies)."""
    folder = Path(folder)
    lines = [f"* wootick phase noise, {name}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", "", *circuit, ""]
    first = states[0]
    for index, net in enumerate(holds):
        source = "ac 1" if index == 0 else ""
        lines.append(f"vhold{index} {net} 0 dc {first[index]:.6f} {source}".rstrip())
    lines.append("* the held currents summed into a noiseless 1-ohm sense")
    for index, net in enumerate(holds):
        if net in sense_nodes:
            lines.append(f"fsense{index} 0 sense vhold{index} 1")
    lines += ["rsense sense 0 1 noisy=0", ".control", "set filetype=ascii"]
    raws = []
    for point, state in enumerate(states):
        for index, value in enumerate(state):
            lines.append(f"alter vhold{index} dc = {value:.6f}")
        raw = folder / f"{name}_{point}.raw"
        raw.unlink(missing_ok=True)
        raws.append(raw)
        lines += [f"noise v(sense) vhold0 {NOISE_SWEEP} 1", f"setplot noise{2 * point + 1}", f"write {raw.name} all"]
    lines += [".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    run_ngspice(path, folder / f"{name}.log")

    flicker = {device: [] for device in devices}
    thermal = {device: [] for device in devices}
    frequency = None
    for raw in raws:
        frequency, parts = read_noise(raw, devices, NOISE_POINTS)
        for device, (low, white) in parts.items():
            flicker[device].append(low)
            thermal[device].append(white)
        raw.unlink()
    return frequency, {device: (np.array(flicker[device]), np.array(thermal[device])) for device in devices}


def cyclostationary(sensitivity, thermal, flicker, f0):
    """Frequency noise (Hz^2/Hz) of one device from its sensitivity h (s/C, at each bias point) and its
    current noise at the same points (A^2/Hz, shape (points, frequencies)).

    White noise adds in power over the cycle, f0^2 mean(h^2 S). Flicker is slow against the cycle, so its
    modulated amplitude adds coherently, f0^2 mean(h sqrt(S))^2."""
    h = np.asarray(sensitivity, dtype=float)[:, None]
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if thermal.shape != flicker.shape or thermal.ndim != 2 or thermal.shape[0] != h.shape[0]:
        raise BenchError("sensitivity and noise need the same bias points")
    if np.any(thermal < 0) or np.any(flicker < 0):
        raise BenchError("a noise density is negative")
    white = f0 ** 2 * np.mean(h ** 2 * thermal, axis=0)
    slow = f0 ** 2 * np.mean(h * np.sqrt(flicker), axis=0) ** 2
    return white, slow


def bias_points(wave, period, edge, nodes, count=BIAS_POINTS):
    """Phases after a rising crossing of p - n and the voltage of each node there, over one settled cycle."""
    phases = np.arange(count) * period / count
    states = [[float(np.interp(edge + phase, wave["time"], wave[f"v({node})"])) for node in nodes]
              for phase in phases]
    return phases, states


def device_sensitivity(isf, drain, source, phases):
    """Edge shift per coulomb of a ring device's channel current, its drain's sensitivity less its source's."""
    return (isf.at(_map_node(drain, RING_PORTS, "xring"), phases)
            - isf.at(_map_node(source, RING_PORTS, "xring"), phases))


def ring_sources(env, folder, isf, wave, edge, vring_v):
    """Frequency noise of the ring's devices (Hz^2/Hz), as (frequency, flicker, thermal)."""
    devices = subckt_devices(env["SIGNOFF_NETLIST"], "ring")
    phases, states = bias_points(wave, isf.period_s, edge, RING_NODES)
    states = [[vring_v, *state] for state in states]
    names = [f"n.xring.{name}" for name, _, _ in devices]
    frequency, noise = held_noise(env, folder, "ring_noise", ["xring vring 0 p n ring"], ["vring", *RING_NODES],
                                  states, set(RING_NODES), names)
    f0 = 1 / isf.period_s
    white, slow = np.zeros(frequency.size), np.zeros(frequency.size)
    for (_, drain, source), device in zip(devices, names):
        h = device_sensitivity(isf, drain, source, phases)
        flicker, thermal = noise[device]
        part_white, part_slow = cyclostationary(h, thermal, flicker, f0)
        white += part_white
        slow += part_slow
    return frequency, slow, white


# buffer

def buffer_sources(env, folder, wave, edge, period):
    """Edge-time noise of the output buffer (s^2/Hz), as (frequency, flicker, white).

    A stage's devices matter only while its node slews through mid-rail, where a charge q moves the crossing
    by q/I with I the node's charging current, so each stage node is held with the rest of the buffer at its
    voltage at the crossing before a rising output edge, .noise gives its devices' current noise S into it
    and the hold gives I. Over the transition time t = vdd/slew that is S t/(I^2 f0) of white edge noise
    and S (t/I)^2 of flicker. The y path reaches the output only through the cross-coupled keepers and
    is counted as if it drove the output, which bounds it from above.

    The coupling resistors' thermal noise moves the input amplifiers' gates, and so their crossings, by its
    voltage at the gate over the gate's slew as the amplifier's output crosses mid-rail. .noise reads that
    voltage with both gates free and the rest held as at that crossing. It is low-pass at the resistor and
    gate capacitance, well below the ring frequency, so its density counts as it is at each offset."""
    vdd = float(env["SIGNOFF_VDD"])
    devices = subckt_devices(env["SIGNOFF_NETLIST"], "buffer")
    nets = ["p", "n", *BUFFER_NETS, "clk_out"]
    circuit = [f"vsupply vdd 0 {vdd}", "xbuffer vdd 0 p n clk_out outb buffer"]
    time = wave["time"]
    f0 = 1 / period
    white, slow, frequency = 0.0, 0.0, None
    for stage in BUFFER_STAGES:
        net = "clk_out" if stage == "out" else f"xbuffer.{stage}"
        trace = wave[f"v({net})"]
        crossings = np.concatenate([_crossings(time, trace, vdd / 2, kind) for kind in ("rise", "fall")])
        crossings = crossings[(crossings <= edge + 1e-15) & (crossings > edge - period / 2)]
        if crossings.size == 0:
            raise BenchError(f"buffer node {stage} does not cross mid-rail in the half cycle before the edge")
        instant = float(crossings.max())
        slew = _slew(time, trace, instant)
        state = [float(np.interp(instant, time, wave[f"v({node})"])) for node in nets]
        attached = [(name, f"n.xbuffer.{name}") for name, drain, _ in devices
                    if _map_node(drain, BUFFER_PORTS, "xbuffer") == net]
        if not attached:
            raise BenchError(f"no buffer device drives {stage}")
        frequency, noise, current = _stage_noise(env, folder, f"buffer_{stage}", circuit, nets, state, net,
                                                 [device for _, device in attached])
        if not (current > 0 and slew > 0):
            raise BenchError(f"buffer node {stage}: charging current {current:.3g} A, slew {slew:.3g} V/s")
        duration = vdd / slew
        for device in attached:
            flicker, thermal = noise[device[1]]
            white = white + thermal * duration / (current ** 2 * f0)
            slow = slow + flicker * (duration / current) ** 2
        if stage in COUPLING:
            gate, resistor = COUPLING[stage]
            slew = _slew(time, wave[f"v(xbuffer.{gate})"], instant)
            if not slew > 0:
                raise BenchError(f"buffer gate {gate} does not slew at the crossing of {stage}")
            gates = {f"xbuffer.{name}" for name, _ in COUPLING.values()}
            held = [index for index, name in enumerate(nets) if name not in gates]
            gate_frequency, density = gate_noise(env, folder, f"buffer_{gate}", circuit,
                                                 [nets[index] for index in held], [state[index] for index in held],
                                                 f"xbuffer.{gate}", f"r.xbuffer.{resistor}")
            if not np.allclose(gate_frequency, frequency, rtol=1e-6):
                raise BenchError(f"buffer gate {gate}: its noise sweep differs from the stages'")
            white = white + density / slew ** 2
    return frequency, slow, white


def _slew(time, trace, instant):
    """|dv/dt| of a sampled waveform over 0.2 ps around an instant."""
    return abs(float(np.interp(instant + 1e-13, time, trace) - np.interp(instant - 1e-13, time, trace))) / 2e-13


def gate_noise(env, folder, name, circuit, nets, state, gate, resistor):
    """Noise voltage (V^2/Hz) of one resistor at a free gate node, with the given nets held."""
    folder = Path(folder)
    lines, raw = _held_lines(env, folder, name, circuit, nets, state)
    lines += [".control", "set filetype=ascii", "set numdgt=12", f"noise v({gate}) vhold0 {NOISE_SWEEP} 1",
              "setplot noise1", f"write {raw.name} all", ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    run_ngspice(path, folder / f"{name}.log")
    frequency, parts = read_noise(raw, [resistor], NOISE_POINTS)
    raw.unlink()
    flicker, thermal = parts[resistor]
    return frequency, flicker + thermal


def _held_lines(env, folder, name, circuit, nets, state):
    """A noise deck's circuit with each net held at its voltage, the first carrying the ac source, and its
    rawfile, cleared."""
    lines = [f"* wootick phase noise, {name}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}", "", *circuit, ""]
    for index, (net, value) in enumerate(zip(nets, state)):
        source = " ac 1" if index == 0 else ""
        lines.append(f"vhold{index} {net} 0 dc {value:.6f}{source}")
    raw = Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    return lines, raw


def _stage_noise(env, folder, name, circuit, nets, state, sense, devices):
    folder = Path(folder)
    lines, raw = _held_lines(env, folder, name, circuit, nets, state)
    held = nets.index(sense)
    lines += [f"hsense sense 0 vhold{held} 1", ".control", "set filetype=ascii", "set numdgt=12", "op",
              f"print i(vhold{held})", f"noise v(sense) vhold0 {NOISE_SWEEP} 1", "setplot noise1",
              f"write {raw.name} all", ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    text = run_ngspice(path, folder / f"{name}.log")
    current = chain.printed(text, [f"i(vhold{held})"], path)[f"i(vhold{held})"][0]
    frequency, parts = read_noise(raw, devices, NOISE_POINTS)
    raw.unlink()
    return frequency, parts, abs(current)


# tuning chain

def chain_group(device):
    """The chain source of a noise contributor, by its ngspice instance name."""
    if device in ("n.xbias.nbypassn", "n.xbias.nbypassp"):
        return "filter_bypass"
    if device == "r.xbias.rfilter":
        return "nbias_filter"
    if ".xbias." in device:
        return "bias_core"
    if ".xband." in device:
        return "band_mirror"
    if device == "n.xdac.nbase":
        return "dac_base"
    if re.fullmatch(r"n\.xdac\.n\w+_[th]\d+", device):
        return "dac_units"
    if re.fullmatch(r"n\.xdac\.n\w+_l\d", device):
        return "dac_lsb"
    raise BenchError(f"chain device {device} belongs to no source")


def chain_devices(netlist):
    """ngspice names of the devices and resistors of bias, band mirror and dac."""
    text = Path(netlist).read_text()
    devices = []
    for cell, instance in (("bias", "xbias"), ("band", "xband"), ("dac", "xdac")):
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+.*?$(.*?)^\.ends", text)
        if not found:
            raise BenchError(f"{netlist} holds no subcircuit {cell}")
        for line in found[1].splitlines():
            fields = line.split()
            if fields and fields[0][0] in "NnRr":
                devices.append(f"{fields[0][0].lower()}.{instance}.{fields[0].lower()}")
    return devices


def chain_sources(env, folder, band, code, vring_v):
    """Current noise (A^2/Hz) of each chain source into vring held at vring_v, with fast low."""
    folder = Path(folder)
    name = f"chain_noise_b{band}_c{code}"
    lines = chain._chain(env, vring_v, band, code)
    # the noise analysis needs an ac value on its input source
    lines[lines.index("vsupply vdd 0 {vdd}")] = "vsupply vdd 0 dc {vdd} ac 1"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    lines += ["ven en 0 {vdd}", "vfast fast 0 0", "Cwfast fast 0 {wire_block_ff*1f}",
              "Cwen en 0 {wire_block_ff*1f}", "hsense sense 0 vhold 1",
              ".control", "set filetype=ascii", f"noise v(sense) vsupply {NOISE_SWEEP} 1", "setplot noise1",
              f"write {raw.name} all", ".endc"]
    path = chain._write(folder, name, lines)
    run_ngspice(path, folder / f"{name}.log")
    devices = chain_devices(env["SIGNOFF_NETLIST"])
    frequency, parts = read_noise(raw, devices, NOISE_POINTS)
    raw.unlink()
    groups = OrderedDict((key, [np.zeros(frequency.size), np.zeros(frequency.size)]) for key, _, _ in CHAIN_SOURCES)
    for device, (flicker, thermal) in parts.items():
        group = groups[chain_group(device)]
        group[0] += flicker
        group[1] += thermal
    return frequency, groups


# one call for the model bench

def _on_grid(frequency, measured, density):
    """Log-log interpolation onto the caller's grid, extended at each end along the last slope."""
    floor = 1e-300
    x = np.log(measured)
    y = np.log(np.maximum(density, floor))
    target = np.log(frequency)
    values = np.interp(target, x, y)
    low, high = target < x[0], target > x[-1]
    values[low] = y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (target[low] - x[0])
    values[high] = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (target[high] - x[-1])
    if np.max(density) <= floor:
        return np.zeros_like(target)
    return np.exp(values)


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def oscillator_sources(env, folder, band, code, vring_v, gain_hz_per_a, frequency):
    """Oscillator noise sources at a band and code, estimated from simulated sensitivities and .noise.

    Returns Sources: name -> Source, with ring_hz, the ISF and the CPU time of the call."""
    started = _cpu()
    base = Path(folder)
    folder = base / "phase_noise"
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequency grid must be positive and rising")
    if not (math.isfinite(gain_hz_per_a) and gain_hz_per_a > 0):
        raise BenchError(f"oscillator gain {gain_hz_per_a} Hz/A is not usable")

    point = tuning.oscillator_point(env, base, f"pilot_b{band}_c{code}", band, code)
    ring_hz = point["freq_hz"]
    isf, reference, edges = ring_isf(env, base, folder, vring_v, gain_hz_per_a, 1 / ring_hz)
    if abs(ring_hz * isf.period_s - 1) > HELD_LIMIT:
        raise BenchError(f"the ring held at {vring_v:.4f} V runs at {1 / isf.period_s / 1e9:.4f} GHz, against "
                         f"{ring_hz / 1e9:.4f} GHz fed by the chain, so vring_v is not its running voltage")
    edge = float(edges[edges.size // 2])
    vdd = float(env["SIGNOFF_VDD"])
    output = _rising(reference["time"], reference["v(clk_out)"], vdd / 2)
    output_edge = float(output[output > edge][0])

    sources = Sources(frequency, ring_hz, isf, 0.0)
    measured, slow, white = ring_sources(env, folder, isf, reference, edge, vring_v)
    sources["ring"] = Source("fm", _on_grid(frequency, measured, slow), _on_grid(frequency, measured, white),
                             f"ring devices: ISF from {RING_KICKS} charge kicks, vring held and its charge counted "
                             f"at the oscillator gain, with .noise at {BIAS_POINTS} bias points, an estimate")
    measured, slow, white = buffer_sources(env, folder, reference, output_edge, isf.period_s)
    edge_rms = math.sqrt(float(np.median(white)) * ring_hz / 2)
    sources["buffer"] = Source("pm", _on_grid(frequency, measured, slow), _on_grid(frequency, measured, white),
                               f"buffer devices: .noise at each stage's crossing over its charging current, and "
                               f"the coupling resistors at the amplifier gates over the gates' slew, "
                               f"{edge_rms * 1e15:.0f} fs rms an edge white, an estimate")
    measured, groups = chain_sources(env, folder, band, code, vring_v)
    gain = gain_hz_per_a ** 2
    for key, label, about in CHAIN_SOURCES:
        flicker, thermal = groups[key]
        sources[key] = Source("fm", gain * _on_grid(frequency, measured, flicker),
                              gain * _on_grid(frequency, measured, thermal),
                              f"{label}, {about}: .noise into vring held at {vring_v:.4f} V times the "
                              f"oscillator gain, an estimate")
    sources.cpu_s = _cpu() - started
    return sources
