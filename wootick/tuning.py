import hashlib
import re
from pathlib import Path

import numpy as np

from wootick import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT = ROOT / "build/kit/asap7sc7p5t_28_L_cdl.sp"
BANDS = 8
CODES = 1024
DIVIDE_SELECT = 1
# a 4 ps ceiling read the period within 0.05 % of a 1 ps run, at 50 steps a cycle at 4.4 GHz
STEP = "4p"
START_BAND = 5
START_CODE = 512
START_STOP = 2e-9
START_MARGIN = 0.15e-9
SKIP_EDGES = 1
MEASURED_PERIODS = 2
BAND_RATIO = 1.16
VRING_GUESS = 0.33
BAND_ORDER = (4, 5, 6, 7, 3, 2, 1, 0)
# the operating point under the first kick failed at ss, 0 C and +15 % resistors, so others follow it.
# the last also sets the buffer's two cross-coupled pairs, whose balance left the matrix singular at ss
# with its output driver's pmos at two fins
KICKS = (".ic v(xring.p1)=0 v(xring.n1)=0.25", ".ic v(xring.p1)=0.1", ".ic v(xring.p1)=0",
         ".ic v(xring.p1)=0 v(xbuffer.x2)={vdd} v(xbuffer.y2)=0 v(xbuffer.x3)=0 v(xbuffer.y3)={vdd}")

THERMOMETER = [f"t{index}" for index in range(31)]
BINARY = [f"l{index}" for index in range(5)]
HALF = ["h0", "h1"]
DAC_CONTROLS = THERMOMETER + BINARY + HALF
BAND_CONTROLS = [f"g{index}" for index in range(1, 8)]
WEIGHTS = {**{name: 32 for name in THERMOMETER}, **{name: 1 << index for index, name in enumerate(BINARY)},
           "h0": 16, "h1": 16}

# switched sources of the dac and the device that carries each one's current into vring
STEER = {**{name: f"n.xdac.nswitch_{name}" for name in THERMOMETER},
         **{name: f"n.xdac.nsteer_{name}" for name in BINARY + HALF}}
BASE = "n.xdac.nbase"
SOURCE_NODE = re.compile(r"xdac\.(?:cell_)?([tlh]\d+)[bd]?$")
LEG_NODE = re.compile(r"xband\.(?:leg|stack|off|on)(\d)$")

# tight tolerances because one lsb is near 1e-4 of the output current, then looser sets for the
# rare operating point that none of ngspice's homotopies reach under the first (ss, code 1023)
TOLERANCES = ("reltol=1e-6 vntol=1e-10 abstol=1e-15", "reltol=1e-5 vntol=1e-9 abstol=1e-13",
              "reltol=1e-4 vntol=1e-8 abstol=1e-12")


class TuningError(Exception):
    pass


def run_ngspice(deck_path, log_path):
    """The shared run, with TuningError, and also failing on a log that mentions no convergence or an error."""
    try:
        text = ngspice.run_ngspice(deck_path, log_path)
    except ngspice.BenchError as problem:
        raise TuningError(str(problem)) from None
    for bad in ("no convergence", "error"):
        if bad in text.lower():
            raise TuningError(f"ngspice: '{bad}' in {log_path}")
    return text


def decode(band, code, select=DIVIDE_SELECT):
    """Band legs, dac switch controls and divider select as the logic's decoders drive them.

    The dac decoder shows code + 16 lsb everywhere, and moves an msb unit only where the five low bits
    pass 7 to 8."""
    if not (0 <= band < BANDS and 0 <= code < CODES):
        raise TuningError(f"band {band} code {code} out of range")
    units, low = code >> 5, code & 31
    if 8 <= low <= 23:
        binary, half1, half0 = low, 0, 1
    elif low >= 24:
        binary, half1, half0 = low - 16, 1, 1
    elif units >= 1:
        binary, half1, half0, units = low + 16, 1, 1, units - 1
    else:
        binary, half1, half0 = low + 16, 0, 0
    state = {name: int(index < units) for index, name in enumerate(THERMOMETER)}
    state |= {name: (binary >> index) & 1 for index, name in enumerate(BINARY)}
    state |= {"h0": half0, "h1": half1, "s0": select & 1, "s1": (select >> 1) & 1}
    state |= {name: int(band > index) for index, name in enumerate(BAND_CONTROLS)}
    return state


def control_matrix(codes):
    """On (1) or off (0) of every switched dac source, one row a code, columns in DAC_CONTROLS order."""
    rows = []
    for code in codes:
        state = decode(0, int(code))
        rows.append([state[name] for name in DAC_CONTROLS])
    return np.array(rows, dtype=float)


def switching_points():
    """Code pairs (below, above) where an msb unit or a half-msb source changes state."""
    pairs = [(7, 8)]
    for unit in range(CODES // 32):
        if unit:
            pairs.append((32 * unit + 7, 32 * unit + 8))
        pairs.append((32 * unit + 23, 32 * unit + 24))
    return sorted(pairs)


def header_lines(env, name, netlist=None):
    if not KIT.exists():
        raise TuningError(f"{KIT} is missing; run make")
    return [f"* wootick oscillator bench, {name}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {netlist or env['SIGNOFF_NETLIST']}",
            f".include {KIT}", ""]


def source_lines(env, band, code):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", "vfast fast 0 0",
             "* band and code controls, static as the logic holds them"]
    for net, level in decode(band, code).items():
        lines.append(f"vc_{net} {net} 0 {vdd if level else 0}")
        lines.append(f"cw_{net} {net} 0 {{wire_block_ff*1f}}")
    return lines


CHAIN = ["xbias vdd 0 en fast nbias nline bias",
         "xband vdd 0 nbias " + " ".join(BAND_CONTROLS) + " vbp band",
         "xdac vdd 0 vbp " + " ".join(DAC_CONTROLS) + " vring dac",
         "cwnbias nbias 0 {wire_block_ff*1f}", "cwvbp vbp 0 {wire_block_ff*1f}",
         "cwvring vring 0 {wire_block_ff*1f}", "cwfast fast 0 {wire_block_ff*1f}"]


OUTPUT_NODES = ("p", "n", "clk_out", "outb", "div", "divb", "half", "tree_in")
OUTPUT_BLOCKS = ("xring.", "xbuffer.", "xlineload.", "xdivider.", "xtree.")


def start_state(snapshot, out_path):
    """Node voltages of ring, buffer, divider and tree root from a running snapshot, as .ic lines.

    The tuning chain and vring are left free, so the operating point settles them at the new band and code."""
    kept = []
    for line in Path(snapshot).read_text().splitlines():
        found = re.match(r"\.ic v\(([^)#]+)\) = (\S+)$", line)
        if found and (found[1] in OUTPUT_NODES or found[1].startswith(OUTPUT_BLOCKS)):
            kept.append(line)
    if len(kept) < 20:
        raise TuningError(f"{snapshot} holds only {len(kept)} nodes of the ring and its loads")
    Path(out_path).write_text("\n".join(kept) + "\n")
    return Path(out_path)


def ring_and_loads(vdd):
    """The ring on its own ground return, and the buffer loaded by the divider, the clock-tree root and the
    strobe line's first cell."""
    return ["vringground ring_vss 0 0",
            "xring vring ring_vss p n ring",
            "cwp p 0 {wire_block_ff*1f}", "cwn n 0 {wire_block_ff*1f}", "",
            "* buffer loaded by the divider, the clock-tree root and the line's first cell",
            "xbuffer vdd 0 p n clk_out outb buffer",
            f"vlinesupply vdd_line 0 {vdd}",
            "xlineload vdd_line 0 clk_out outb line_input",
            "cwoutb outb 0 {wire_block_ff*1f}",
            "xdivider vdd 0 clk_out s0 s1 div divb half divider",
            f"vtreesupply vdd_tree 0 {vdd}",
            "xtree clk_out vdd_tree 0 tree_in BUFx12f_ASAP7_75t_L",
            "ctree tree_in 0 5f",
            "* half-rate clock into the logic's clock root. the pin is its input capacitance from the kit's",
            "* liberty, because a kit cell there has no node in the running snapshot and stalled the ff start",
            "chalfpin half 0 0.88f",
            "cwclk_out clk_out 0 {wire_block_ff*1f}", "cwdiv div 0 {wire_block_ff*1f}",
            "cwdivb divb 0 {wire_block_ff*1f}", "cwhalf half 0 {wire_block_ff*1f}", ""]


def oscillator_deck(env, folder, name, band, code, stop, netlist=None, start=None, snapshot=None, bias=None,
                    kick=KICKS[0]):
    lines = header_lines(env, name, netlist) + source_lines(env, band, code)
    vdd = float(env["SIGNOFF_VDD"])
    lines += ["", "* tuning chain", *CHAIN, "",
              "* ring on its own ground return, whose current is the dac output", *ring_and_loads(vdd)]
    if start is None:
        # the ring's operating point is its metastable balance, so one stage is pushed off it
        lines.append(kick.format(vdd=vdd))
    else:
        # a running state of the ring and its loads is held through the operating point, which
        # starts the ring mid-swing and leaves only the tuning chain and vring to be solved
        lines.append(f".include {start}")
    if bias is not None:
        lines.append(f".include {bias}")
    # dynamic nodes of the divider float at the operating point without a shunt
    lines += [".options rshunt=1e9 klu",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "save v(clk_out) v(vring) i(vringground)",
              f"tran {STEP} {stop:.6e} 0 {STEP}",
              f"wrdata {name}.dat v(clk_out) v(vring) i(vringground)"]
    if snapshot:
        lines.append(f"wrnodev {snapshot}")
    lines += [".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def window_mean(t, values, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size < 2 or t.size != values.size:
        raise TuningError("waveform is too short or its columns differ in length")
    if not t[0] <= start < stop <= t[-1]:
        raise TuningError(f"window {start:.6g} to {stop:.6g} s lies outside {t[0]:.6g} to {t[-1]:.6g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)) / (stop - start))


def read_point(path, vdd, stop, skip=SKIP_EDGES, periods=MEASURED_PERIODS):
    """Frequency, mean ring current and mean vring over whole periods of clk_out.

    The first edges are skipped while the ring settles, and an even count of periods is kept
    because the divider's first stage loads alternate periods differently."""
    names = ["v(clk_out)", "v(vring)", "i(vringground)"]
    wave = measure.read_wrdata(path, names, t_end=stop)
    edges = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")
    if edges.size < skip + periods + 1:
        raise ShortRun(edges)
    edges = edges[skip:skip + periods + 1]
    spans = np.diff(edges)
    if spans.max() > 1.01 * spans.min():
        raise TuningError(f"{path}: periods from {spans.min() * 1e12:.2f} to {spans.max() * 1e12:.2f} ps, "
                          "the ring has not settled")
    first, last = edges[0], edges[-1]
    return {"freq_hz": float(periods / (last - first)),
            "current_a": window_mean(wave["time"], wave["i(vringground)"], first, last),
            "vring_v": window_mean(wave["time"], wave["v(vring)"], first, last)}


class ShortRun(Exception):
    def __init__(self, edges):
        super().__init__(f"{len(edges)} output edges")
        self.edges = edges


def running_start(env, folder, netlist=None):
    """Start state for the oscillator points of one netlist, made once a folder.

    A run from the full operating point at band 5 code 512 leaves a running snapshot of the ring and its
    loads. Every point then starts from it, so each point settles within a period and all points settle alike."""
    folder = Path(folder)
    key = hashlib.sha256(str(netlist or env["SIGNOFF_NETLIST"]).encode()).hexdigest()[:8]
    start = folder / f"start_{key}.ic"
    if not start.exists():
        snapshot = folder / f"running_{key}.ic"
        name = f"start_{key}"
        bias = bias_state(env, folder, START_BAND, netlist)
        for attempt, kick in enumerate(KICKS):
            path = oscillator_deck(env, folder, name, START_BAND, START_CODE, START_STOP, netlist, None, snapshot,
                                   bias, kick)
            try:
                run_ngspice(path, folder / f"{name}.log")
                break
            except TuningError:
                if attempt == len(KICKS) - 1:
                    raise
        edges = measure.crossings(*_clock(folder / f"{name}.dat", START_STOP), float(env["SIGNOFF_VDD"]) / 2, "rise")
        if edges.size < 4:
            raise TuningError(f"{name}: the ring gave {edges.size} output edges in {START_STOP * 1e9:.1f} ns")
        (folder / f"start_{key}.hz").write_text(f"{(edges.size - 2) / (edges[-1] - edges[1]):.6e}\n")
        start_state(snapshot, start)
    return start, float((folder / f"start_{key}.hz").read_text())


def bias_state(env, folder, band, netlist=None):
    """Bias node voltages at a band from the tuning chain's own operating point, as .ic lines.

    The oscillator decks need rshunt for the divider's dynamic nodes, and 1 Gohm on nbias behind the
    bias filter's megohms would move it by millivolts. The bias is therefore solved here without
    rshunt and held through the oscillator's operating point, and the slow filter keeps it there.
    A band whose operating point ngspice cannot find from scratch starts from the nearest band solved."""
    folder = Path(folder)
    key = hashlib.sha256(str(netlist or env["SIGNOFF_NETLIST"]).encode()).hexdigest()[:8]
    state = folder / f"bias_{key}_b{band}.ic"
    if not state.exists():
        name = f"bias_{key}_b{band}"
        nodeset = folder / f"nodeset_b{band}_off.ns"
        if nodeset.exists():
            start, fallback = nodeset, None
        else:
            start, fallback = None, neighbour_start(folder, band, folder / f"{name}.ns")
        solve_dc(env, folder, name, band, VRING_GUESS, 0, netlist, start, fallback, folder / f"{name}.op",
                 probes=False)
        kept = []
        for line in (folder / f"{name}.op").read_text().splitlines():
            found = re.match(r"\.ic v\(([^)#]+)\) = (\S+)$", line)
            if found and (found[1] == "nbias" or found[1].startswith("xbias.")):
                kept.append(line)
        if not any(line.startswith(".ic v(nbias)") for line in kept):
            raise TuningError(f"{name}: no nbias in the operating point")
        if not nodeset.exists():
            nodeset_from(folder / f"{name}.op", nodeset)
        state.write_text("\n".join(kept) + "\n")
    return state


def _clock(path, stop):
    wave = measure.read_wrdata(path, ["v(clk_out)"], t_end=stop)
    return wave["time"], wave["v(clk_out)"]


def oscillator_point(env, folder, name, band, code, netlist=None, expect_hz=None):
    """Transistor transient of bias, band, dac, ring and buffer at one band and code.

    The tuning chain starts from its operating point at this band and code, and the ring from a running
    snapshot. expect_hz sizes the run; a run that proves too short is repeated once, longer."""
    folder = Path(folder)
    vdd = float(env["SIGNOFF_VDD"])
    start, start_hz = running_start(env, folder, netlist)
    bias = bias_state(env, folder, band, netlist)
    if not expect_hz:
        expect_hz = start_hz * BAND_RATIO ** (band - START_BAND) * (0.9 + 0.2 * code / (CODES - 1))
    stop = START_MARGIN + (SKIP_EDGES + MEASURED_PERIODS + 1.3) / (0.95 * expect_hz)
    for attempt in range(2):
        path = oscillator_deck(env, folder, name, band, code, stop, netlist, start, None, bias)
        run_ngspice(path, folder / f"{name}.log")
        try:
            return read_point(folder / f"{name}.dat", vdd, stop)
        except ShortRun as short:
            if attempt or len(short.edges) < 2:
                raise TuningError(f"{name}: {len(short.edges)} output edges in {stop * 1e9:.2f} ns") from None
            period = float(np.median(np.diff(short.edges)))
            stop = short.edges[0] + (SKIP_EDGES + MEASURED_PERIODS + 0.5) * period


def expected_frequency(points, band, code):
    """A guess at the frequency of a point from those already measured, to size its run."""
    for other in (band - 1, band + 1):
        if (other, code) in points:
            return points[(other, code)]["freq_hz"] * BAND_RATIO ** (band - other)
    same = [value["freq_hz"] for (other, _), value in points.items() if other == band]
    return min(same) if same else None


def band_table(env, folder, codes=(0, 512, 1023), netlist=None, points=None):
    """Ring frequency at each band and code from oscillator points, hz of shape (8, len(codes))."""
    codes = tuple(int(code) for code in codes)
    points = {} if points is None else points
    hz = np.zeros((BANDS, len(codes)))
    # middle bands first, so the first point, which starts from the full operating point, runs near
    # 3 GHz and every later point has a measured neighbour to size its run
    for band in BAND_ORDER:
        for column, code in enumerate(codes):
            if (band, code) not in points:
                points[(band, code)] = oscillator_point(env, folder, f"point_b{band}_c{code}", band, code, netlist,
                                                        expect_hz=expected_frequency(points, band, code))
            hz[band, column] = points[(band, code)]["freq_hz"]
    return codes, hz


def dc_deck(env, folder, name, band, vring_v, on, netlist=None, nodeset=None, snapshot=None, probes=True,
            tolerances=TOLERANCES[0]):
    """Operating point of bias, band and dac with vring held, every switched source on or off."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = header_lines(env, name, netlist) + [f"vsupply vdd 0 {vdd}", f"ven en 0 {vdd}", "vfast fast 0 0",
                                               f"vhold vring 0 {vring_v:.6f}"]
    state = decode(band, 0)
    for net in BAND_CONTROLS:
        lines += [f"vc_{net} {net} 0 {vdd if state[net] else 0}", f"cw_{net} {net} 0 {{wire_block_ff*1f}}"]
    for net in DAC_CONTROLS:
        level = on[net] if isinstance(on, dict) else on
        lines += [f"vc_{net} {net} 0 {vdd if level else 0}", f"cw_{net} {net} 0 {{wire_block_ff*1f}}"]
    lines += CHAIN
    if nodeset is not None:
        lines.append(f".include {nodeset}")
    # the transient op is off, because on these decks it failed (timestep too small) after some 45 s even
    # where a plain operating point exists
    lines += [f".options {tolerances}", ".control", "set numdgt=15", "optran 1 1 1 0 10u 0", "op",
              "print i(vhold) v(vbp)"]
    if probes:
        lines += [f"print @{BASE}[ideff]"] + [f"print @{STEER[net]}[ideff]" for net in DAC_CONTROLS]
    if snapshot is not None:
        lines.append(f"wrnodev {snapshot}")
    lines += [".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_prints(text, names):
    """Values of 'name = number' lines in an ngspice log, in the order asked; any missing one fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise TuningError(f"'{line.strip()}' holds no number") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise TuningError(f"no value printed for {', '.join(missing)}")
    values = np.array([found[name.lower()] for name in names])
    if not np.all(np.isfinite(values)):
        raise TuningError(f"a value printed for {', '.join(names)} is not finite")
    return values


def nodeset_from(snapshot, out_path):
    """Free nodes of an operating point as .nodeset lines; nets driven by sources are left out."""
    driven = {"vdd", "en", "fast", "vring", *DAC_CONTROLS, *BAND_CONTROLS}
    kept = []
    for line in Path(snapshot).read_text().splitlines():
        found = re.match(r"\.ic v\(([^)#]+)\) = (\S+)$", line)
        if found and found[1] not in driven:
            kept.append(f".nodeset v({found[1]}) = {found[2]}")
    if not kept:
        raise TuningError(f"{snapshot} holds no node voltages")
    Path(out_path).write_text("\n".join(kept) + "\n")


def read_nodes(path):
    """Node voltages of a snapshot (.ic lines) or a nodeset file, by node name."""
    return dict(re.findall(r"(?m)^\.(?:ic|nodeset) v\(([^)#]+)\) = (\S+)$", Path(path).read_text()))


def write_nodeset(nodes, out_path):
    Path(out_path).write_text("".join(f".nodeset v({node}) = {value}\n" for node, value in nodes.items()))
    return Path(out_path)


def neighbour_start(folder, band, out_path):
    """Nodeset for the bias at a band from the nearest band already solved in the folder, or None.

    The nodes of every leg that the two bands switch differently are left free."""
    folder = Path(folder)
    solved = [other for other in range(BANDS) if other != band and (folder / f"nodeset_b{other}_off.ns").exists()]
    if not solved:
        return None
    other = min(solved, key=lambda other: abs(other - band))
    ours, theirs = decode(band, 0), decode(other, 0)
    switched = {net[1:] for net in BAND_CONTROLS if ours[net] != theirs[net]}
    nodes = read_nodes(folder / f"nodeset_b{other}_off.ns")
    return write_nodeset({node: value for node, value in nodes.items()
                          if not ((leg := LEG_NODE.match(node)) and leg[1] in switched)}, out_path)


def state_start(folder, band, on, out_path):
    """Nodeset for a mix of sources on and off from the band's two operating points, or None.

    Each source's own nodes come from the point with every source in its state, and the shared nodes
    from the point with all off."""
    extremes = [Path(folder) / f"nodeset_b{band}_{tag}.ns" for tag in ("off", "on")]
    if not all(path.exists() for path in extremes):
        return None
    nodes, all_on = (read_nodes(path) for path in extremes)
    for node in nodes:
        source = SOURCE_NODE.match(node)
        if source and on[source[1]]:
            nodes[node] = all_on[node]
    return write_nodeset(nodes, out_path)


def solve_dc(env, folder, name, band, vring_v, on, netlist, start, fallback, snapshot, probes):
    """Log of the first run of a dc deck that converges, trying each tolerance set from start and then from fallback.

    A start of None leaves ngspice to find the point from scratch."""
    tries = [(tolerances, nodeset) for tolerances in TOLERANCES
             for nodeset in ([start] if fallback is None else [start, fallback])]
    for attempt, (tolerances, nodeset) in enumerate(tries):
        path = dc_deck(env, folder, name, band, vring_v, on, netlist, nodeset, snapshot, probes, tolerances)
        try:
            return run_ngspice(path, Path(folder) / f"{name}.log")
        except TuningError:
            if attempt == len(tries) - 1:
                raise


def operating_point(env, folder, name, band, vring_v, on, netlist=None, probes=True):
    """Runs one dc deck and returns i(vhold), v(vbp) and, with probes, the current each source steers into vring.

    An operating point with every source on or off leaves a nodeset for the same state, because ngspice
    otherwise reaches it only by gmin stepping, some 260 iterations. Any other state that ngspice cannot
    find from scratch starts from a mix of those two nodesets."""
    folder = Path(folder)
    tag = None if isinstance(on, dict) else f"b{band}_{'on' if on else 'off'}"
    nodeset = folder / f"nodeset_{tag}.ns" if tag else None
    fresh = nodeset is None or not nodeset.exists()
    snapshot = folder / f"{name}.ic" if tag and fresh else None
    fallback = state_start(folder, band, on, folder / f"{name}.ns") if tag is None else None
    text = solve_dc(env, folder, name, band, vring_v, on, netlist, None if fresh else nodeset, fallback, snapshot,
                    probes)
    names = ["i(vhold)", "v(vbp)"]
    if probes:
        names += [f"@{BASE}[ideff]"] + [f"@{STEER[net]}[ideff]" for net in DAC_CONTROLS]
    values = read_prints(text, names)
    if snapshot is not None:
        nodeset_from(snapshot, nodeset)
    return values


def source_currents(env, folder, name, band, vring_v, netlist=None):
    """Output with every switched source off, and what each source adds to it when steered into vring.

    The sources' gates sit on vbp and their outputs on the held vring, so each one's share depends on
    its own state alone and the dac output is the sum of the shares of the sources that are on."""
    off = operating_point(env, folder, f"{name}_off", band, vring_v, 0, netlist)
    on = operating_point(env, folder, f"{name}_on", band, vring_v, 1, netlist)
    if abs(on[1] - off[1]) > 1e-4:
        raise TuningError(f"{name}: vbp moves {abs(on[1] - off[1]) * 1e3:.3f} mV between all sources off and on")
    share = -(on[3:] - off[3:])
    return off[0], share


def dac_currents(env, folder, name, band, codes, vring_v, netlist=None):
    """DAC output current into vring held at vring_v, at each code (amperes), by superposition."""
    total_off, share = source_currents(env, folder, name, band, vring_v, netlist)
    return total_off + control_matrix(codes) @ share


def direct_currents(env, folder, name, band, codes, vring_v, netlist=None):
    """The same currents from one operating point per code, to check the superposition."""
    currents = []
    for code in codes:
        state = decode(band, int(code))
        currents.append(operating_point(env, folder, f"{name}_c{code}", band, vring_v, state, netlist,
                                        probes=False)[0])
    return np.array(currents)
