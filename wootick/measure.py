import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} holds {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _increasing(values, name, minimum=1):
    array = _array(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def read_wrdata(path, names, t_end=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Names match the header without regard to case. The result holds "time"
    and every requested name. A run whose last time point falls short of
    t_end is taken as truncated.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [field.lower() for field in lines[0][1]]
    if header[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")

    columns = []
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no vector {name}")
        columns.append(header.index(name.lower()))

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path} line {number} has {len(fields)} fields, expected {len(header)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a non-number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    data = np.array(rows)

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} time is not strictly increasing")
    if t_end is not None and time[-1] < t_end * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {time[-1]:.6g} s, before {t_end:.6g} s")

    result = {"time": time}
    for name, column in zip(names, columns):
        result[name] = data[:, column]
    return result


def crossings(t, v, level, edge):
    """Times where v crosses level, edge "rise" or "fall", linearly interpolated.

    A sample equal to level counts as high.
    """
    t = _increasing(t, "time", 2)
    v = _array(v, "signal", 2)
    if t.size != v.size:
        raise MeasureError("time and signal differ in length")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(ref_edges, div_edges):
    """Nearest divided edge minus each reference edge, in seconds (positive when late)."""
    ref_edges = _increasing(ref_edges, "reference edges", 2)
    div_edges = _increasing(div_edges, "divided edges", 1)
    half_period = 0.5 * np.median(np.diff(ref_edges))

    after = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    before = np.clip(after - 1, 0, div_edges.size - 1)
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    missing = np.flatnonzero(np.abs(errors) >= half_period)
    if missing.size:
        raise MeasureError(
            f"no divided edge within half a period of reference edge {missing[0]} "
            f"at {ref_edges[missing[0]]:.6g} s"
        )
    return errors


def edge_counts(fast_edges, slow_edges):
    """Fast rising edges in each interval [slow edge, next slow edge)."""
    fast_edges = _increasing(fast_edges, "fast edges", 1)
    slow_edges = _increasing(slow_edges, "slow edges", 2)
    return np.diff(np.searchsorted(fast_edges, slow_edges, side="left"))


def duty_pct(t, v, level):
    """Mean high time over mean period in percent, whole periods from the first rising edge."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges, no whole period")

    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    high = falls - rises[:-1]
    return float(100.0 * high.sum() / (rises[-1] - rises[0]))


def spur_dbc(edges, f_ref):
    """Reference spur in dBc from rising-edge times, narrow-band phase modulation."""
    edges = _increasing(edges, "edges", 2)
    count = edges.size
    period = (edges[-1] - edges[0]) / (count - 1)
    ref_periods = count * period * f_ref
    whole = round(ref_periods)
    if whole < 2 or count < 3 * whole:
        raise MeasureError(
            f"too few edges: {count} edges over {ref_periods:.3f} reference periods"
        )
    if abs(ref_periods - whole) > 0.05:
        raise MeasureError(
            f"window holds {ref_periods:.3f} reference periods, not a whole number"
        )

    index = np.arange(count)
    slope, offset = np.polyfit(index, edges, 1)
    error = edges - (offset + slope * index)

    amplitude = 2.0 / count * abs(np.sum(error * np.exp(-2j * np.pi * f_ref * edges)))
    beta = 2.0 * np.pi * amplitude / period
    if beta == 0:
        return -math.inf
    return 20.0 * math.log10(beta / 2.0)


def power_mw(t, i_supply, vdd, t_from, t_to):
    """Mean power delivered by a supply over [t_from, t_to] in mW.

    i_supply is the ngspice source current, negative when the source
    delivers power. vdd is a number or a waveform on the same time points.
    """
    t = _increasing(t, "time", 2)
    current = _array(i_supply, "current", 2)
    voltage = _array(np.atleast_1d(vdd), "vdd")
    if current.size != t.size or voltage.size not in (1, t.size):
        raise MeasureError("time, current and vdd differ in length")
    power = -voltage * current
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(
            f"window {t_from:.6g} to {t_to:.6g} s is empty or outside {t[0]:.6g} to {t[-1]:.6g} s"
        )

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(
        ([np.interp(t_from, t, power)], power[inside], [np.interp(t_to, t, power)])
    )
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(1e3 * energy / (t_to - t_from))


def slope_ps_per_cycle(values_ps):
    """Least-squares slope per sample of a series in ps."""
    values = _array(values_ps, "values", 2)
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def locked(phase_errors_ps, counts, ratio, window=16, limit_ps=5.0):
    """Lock verdict and worst absolute phase error in ps over the last window cycles."""
    if window < 1:
        raise MeasureError("window must hold at least one cycle")
    errors = _array(phase_errors_ps, "phase errors", window)[-window:]
    counts = _array(counts, "counts", window)[-window:]
    worst = float(np.max(np.abs(errors)))
    verdict = bool(worst <= limit_ps and np.all(counts == ratio))
    return verdict, worst
