import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

F_REF = 400e6
T_REF = 1 / F_REF
CODES = 1024
MINIMUM_CODE = CODES - 1
RANGE_OF_RATIO = {6: 0, 8: 1, 10: 2}
RATIO_OF_RANGE = {bits: ratio for ratio, bits in RANGE_OF_RATIO.items()}
COLUMNS = ("range", "code", "delay_s", "tap1_share", "duty")
QLOCK_BUDGET = 64


class StrobeModelError(Exception):
    pass


def _hyperbola(x, points, values):
    """Delay between three measured codes on a + b / (code + c), the law of a line fed by a current that is
    linear in its code. Falls back to straight lines where the points do not bend that way."""
    x0, x1, x2 = points
    d0, d1, d2 = values
    slope_low = (d0 - d1) / (x1 - x0)
    slope_high = (d1 - d2) / (x2 - x1)
    if slope_low > slope_high * (1 + 1e-9):
        c = (slope_high * x2 - slope_low * x0) / (slope_low - slope_high)
        if x0 + c > 0:
            b = slope_low * (x0 + c) * (x1 + c)
            return d0 - b / (x0 + c) + b / (x + c)
    return np.interp(x, points, values)


def interpolate_delay(codes, delays, query=None):
    """Delay at every code from 0 to 1023 (or at query) from a table measured at fewer codes."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    query = np.arange(CODES, dtype=float) if query is None else np.asarray(query, dtype=float)
    if codes.size == 2:
        # two points: one over the delay straight in code, as for a current with no fixed delay
        inverse = np.interp(query, codes, 1 / delays)
        return 1 / inverse
    result = np.empty_like(query)
    index = np.clip(np.searchsorted(codes, query, side="right") - 1, 0, codes.size - 2)
    for interval in np.unique(index):
        first = min(interval, codes.size - 3)
        chosen = slice(first, first + 3)
        where = index == interval
        result[where] = _hyperbola(query[where], codes[chosen], delays[chosen])
    return result


@dataclass
class LineTable:
    """One range of the line: its delay from tap 0 to tap 4 against the fine code, tap 1's share of that
    delay and tap 0's duty cycle, as the strobe bench measures them."""

    range_bits: int
    codes: np.ndarray
    delay_s: np.ndarray
    tap1_share: np.ndarray
    duty: np.ndarray

    def __post_init__(self):
        if self.range_bits not in RATIO_OF_RANGE:
            raise StrobeModelError(f"range {self.range_bits} is not one of {sorted(RATIO_OF_RANGE)}")
        self.codes = np.asarray(self.codes, dtype=float)
        self.delay_s = np.asarray(self.delay_s, dtype=float)
        self.tap1_share = np.asarray(self.tap1_share, dtype=float)
        self.duty = np.asarray(self.duty, dtype=float)
        name = f"range {self.range_bits}"
        if self.codes.ndim != 1 or self.codes.size < 2:
            raise StrobeModelError(f"{name} needs two codes or more")
        if not (self.delay_s.shape == self.tap1_share.shape == self.duty.shape == self.codes.shape):
            raise StrobeModelError(f"{name} has columns of different lengths")
        if np.any(self.codes != np.round(self.codes)) or np.any(np.diff(self.codes) <= 0):
            raise StrobeModelError(f"{name} codes must be whole and rising")
        if self.codes[0] != 0 or self.codes[-1] != MINIMUM_CODE:
            raise StrobeModelError(f"{name} codes must span 0 to {MINIMUM_CODE}, got "
                                   f"{self.codes[0]:.0f} to {self.codes[-1]:.0f}")
        if not (np.all(np.isfinite(self.delay_s)) and np.all(self.delay_s > 0)):
            raise StrobeModelError(f"{name} holds a delay that is not positive and finite")
        if np.any(np.diff(self.delay_s) >= 0):
            raise StrobeModelError(f"{name} delay does not fall as the code rises")
        if not (np.all(self.tap1_share > 0) and np.all(self.tap1_share < 1)):
            raise StrobeModelError(f"{name} holds a tap 1 share outside 0 to 1")
        if not (np.all(self.duty > 0) and np.all(self.duty < 1)):
            raise StrobeModelError(f"{name} holds a duty cycle outside 0 to 1")
        self.delays = interpolate_delay(self.codes, self.delay_s)
        if np.any(np.diff(self.delays) >= 0):
            raise StrobeModelError(f"{name} interpolated delay does not fall at every code")
        everything = np.arange(CODES)
        self.shares = np.interp(everything, self.codes, self.tap1_share)
        self.duties = np.interp(everything, self.codes, self.duty)

    @property
    def ratio(self):
        return RATIO_OF_RANGE[self.range_bits]

    @property
    def period_s(self):
        return T_REF / self.ratio

    def preset_limit(self):
        """Lowest code whose delay lies within a third of a period above the minimum, the least that the logic's
        preset floor may be."""
        within = np.flatnonzero(self.delays <= self.delays[MINIMUM_CODE] + self.period_s / 3)
        return int(within[0])

    def largest_step(self):
        """Largest delay change of one code as a share of the delay."""
        return float(np.max(-np.diff(self.delays) / self.delays[1:]))


def read_table(path):
    """The strobe bench's table: a CSV with the columns range, code, delay_s, tap1_share and duty, where
    range is the line DAC's range bits r1 r0 as a number (0 at divide by 6, 1 at 8, 2 at 10). Returns a
    LineTable for each range that it holds."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            missing = [column for column in COLUMNS if column not in header]
            if missing:
                raise StrobeModelError(f"{path} lacks the columns {', '.join(missing)}")
            rows = list(reader)
    except OSError as problem:
        raise StrobeModelError(f"cannot read {path}: {problem}") from None

    grouped = {}
    for number, row in enumerate(rows, start=2):
        try:
            range_bits = int(row["range"])
            code = int(row["code"])
            values = tuple(float(row[column]) for column in COLUMNS[2:])
        except (TypeError, ValueError):
            raise StrobeModelError(f"{path} line {number} is not a row of numbers: {row}") from None
        if not all(math.isfinite(value) for value in values):
            raise StrobeModelError(f"{path} line {number} holds a value that is not finite")
        grouped.setdefault(range_bits, []).append((code, *values))
    if not grouped:
        raise StrobeModelError(f"{path} holds no rows")

    tables = {}
    for range_bits, entries in sorted(grouped.items()):
        entries.sort()
        columns = list(zip(*entries))
        tables[range_bits] = LineTable(range_bits, *(np.array(column) for column in columns))
    return tables


def write_table(path, tables):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for table in tables.values():
            for code, delay, share, duty in zip(table.codes, table.delay_s, table.tap1_share, table.duty):
                writer.writerow((table.range_bits, int(code), f"{delay:.6e}", f"{share:.5f}", f"{duty:.5f}"))


def synthetic_table(ratio, minimum_periods, span=3.0, offset_share=0.3, points=33, share=0.25, duty=0.5):
    """A table of the model's own on a + b / (c0 + code), whose minimum at code 1023 is minimum_periods of
    the ratio's period and whose delay at code 0 is span times that. offset_share is a's share of the
    minimum."""
    if not (0 < offset_share < 1 and span > 1 and minimum_periods > 0):
        raise StrobeModelError("a synthetic line needs 0 < offset_share < 1, span > 1 and a positive minimum")
    period = T_REF / ratio
    minimum = minimum_periods * period
    a = offset_share * minimum
    # (a + b / c0) = span * minimum and (a + b / (c0 + 1023)) = minimum
    low, high = span * minimum - a, minimum - a
    c0 = MINIMUM_CODE * high / (low - high)
    b = low * c0
    codes = np.unique(np.round(np.linspace(0, MINIMUM_CODE, points)))
    delays = a + b / (c0 + codes)
    return LineTable(RANGE_OF_RATIO[ratio], codes, delays, np.full(codes.size, share), np.full(codes.size, duty))


def tap_high(delay, period, duty):
    """Level of a tap whose edges trail tap 0 by delay, at a rising edge of tap 0 that is high for duty of
    each period."""
    return ((-delay) % period) < duty * period


def decide(delay, period, duty, offset, noise):
    """late, far and over at one sampling edge. noise holds the standard draws of taps 2, 3 and 4; each
    tap's noise grows as the root of its cells."""
    taps = (0.5 * delay, 0.75 * delay, delay)
    times = [tap + offset + noise[index] * math.sqrt((index + 2) / 4) for index, tap in enumerate(taps)]
    late = not tap_high(times[2], period, duty)
    far = not tap_high(times[1], period, duty)
    over = tap_high(times[0], period, duty)
    return int(late), int(far), int(over)


@dataclass
class StrobeRun:
    """One run of the line and its logic, a row for each reference edge from the search's start."""

    period_s: float
    code: np.ndarray
    qlock: np.ndarray
    state: np.ndarray
    decisions: np.ndarray
    late: np.ndarray
    far: np.ndarray
    over: np.ndarray
    delay_s: np.ndarray
    tap1_s: np.ndarray
    # the rising edge at which the search started, counted from the first edge of the run
    start: int

    @property
    def qlock_decisions(self):
        """The logic's own decision count at the first rise of qlock, or None."""
        rises = np.flatnonzero(self.qlock == 1)
        return None if not rises.size else int(self.decisions[rises[0]])

    def locked(self, skip=0):
        """Edges of the last stretch of qlock, which must last to the end, less its first skip edges."""
        mask = np.zeros(self.code.size, bool)
        if not self.code.size or self.qlock[-1] != 1:
            return mask
        low = np.flatnonzero(self.qlock == 0)
        mask[(low[-1] + 1 if low.size else 0) + skip:] = True
        return mask

    def tap1_degrees(self, mask=None):
        phase = 360 * self.tap1_s / self.period_s
        return phase if mask is None else phase[mask]

    def dither(self):
        """rms about the mean and peak-to-peak of tap 1's phase after tap 0 over the locked edges (degrees)."""
        phase = self.tap1_degrees(self.locked())
        if not phase.size:
            return None, None
        return float(np.std(phase)), float(np.ptp(phase))

    def locked_code(self):
        codes = self.code[self.locked()]
        if not codes.size:
            return None
        values, counts = np.unique(codes, return_counts=True)
        return int(values[np.argmax(counts)])

    def periods(self):
        """Mean line delay over the locked edges in periods, near 1 in a right lock and 2 in a false one."""
        delay = self.delay_s[self.locked()]
        return None if not delay.size else float(np.mean(delay) / self.period_s)


def _as_factor(scale, edges):
    if scale is None:
        return np.ones(edges)
    if callable(scale):
        return np.array([float(scale(edge)) for edge in range(edges)])
    factor = np.asarray(scale, dtype=float)
    if factor.ndim != 1 or factor.size < edges:
        raise StrobeModelError(f"a delay scale needs {edges} values, got {factor.size}")
    return factor[:edges]


def lock_run(table, period_s=None, offset_s=0.0, noise_s=0.0, duty=None, seed=1, start_code=None, skip=False,
             decisions=200, scale=None, settle_cycles=0, logic=None):
    """Runs the line, its detector and the strobe logic's copy from the search's start for decisions edges.

    table is a LineTable (or a dict of them, from which the range of period_s is taken). offset_s is added
    to the line's delay at each decision, so the line locks at the period less the offset. The delay is
    scaled by scale (an array or a function of the decision's index from the search's start), duty replaces
    the table's duty cycle, and settle_cycles adds reference cycles between a code's write and the first
    decision that sees it. The PLL's lock flag is high from the first edge."""
    if logic is None:
        from wootick import strobe_logic as logic
    if isinstance(table, dict):
        if period_s is None:
            raise StrobeModelError("a dict of tables needs the period to pick its range")
        ratio = round(T_REF / period_s)
        if ratio not in RANGE_OF_RATIO or RANGE_OF_RATIO[ratio] not in table:
            raise StrobeModelError(f"no table for a period of {period_s * 1e12:.1f} ps")
        table = table[RANGE_OF_RATIO[ratio]]
    period = table.period_s if period_s is None else float(period_s)
    if not math.isclose(period, table.period_s, rel_tol=1e-3):
        raise StrobeModelError(f"range {table.range_bits} runs at {table.period_s * 1e12:.1f} ps, "
                               f"not {period * 1e12:.1f} ps")
    for name, value in (("offset", offset_s), ("noise", noise_s)):
        if not math.isfinite(value):
            raise StrobeModelError(f"{name} {value} is not finite")
    if noise_s < 0:
        raise StrobeModelError(f"noise {noise_s} is negative")
    if duty is not None and not 0 < duty < 1:
        raise StrobeModelError(f"duty {duty} lies outside 0 to 1")
    if decisions < 1 or settle_cycles < 0:
        raise StrobeModelError("a run needs one decision or more and no negative settling")

    select = table.range_bits
    code = 1023 if start_code is None else int(start_code)
    strobe = logic.StrobeLogic(strobe_enable=1, strobe_skip=int(bool(skip)), strobe_code=code, div_sel=select,
                               enable=1)
    rng = np.random.default_rng(seed)
    factor = _as_factor(scale, decisions + 1)
    draws = rng.standard_normal((decisions + 1, 3)) * noise_s

    # codes on the line, oldest first: the reset code until the first write
    line = [MINIMUM_CODE] * (settle_cycles + 1)
    rows = {name: [] for name in ("code", "qlock", "state", "decisions", "late", "far", "over", "delay", "tap1")}
    start = None
    edge = 0
    while len(rows["code"]) < decisions:
        if edge > decisions + 64:
            raise StrobeModelError("the logic never started its search")
        shown = line[0]
        step = len(rows["code"])
        delay = table.delays[shown] * factor[step]
        level = table.duties[shown] if duty is None else duty
        late, far, over = decide(delay, period, level, offset_s, draws[step])
        out = strobe.rising(late, far, over, 1, 0, div_sel=select)
        edge += 1
        line = line[1:] + [int(out["code"])]
        if start is None:
            if out["state"] in (logic.OFF, logic.WAIT):
                continue
            start = edge
            # the edge that starts the search takes no decision
            continue
        rows["code"].append(shown)
        rows["qlock"].append(int(out["qlock"]))
        rows["state"].append(int(out["state"]))
        rows["decisions"].append(int(out["decisions"]))
        rows["late"].append(late)
        rows["far"].append(far)
        rows["over"].append(over)
        rows["delay"].append(delay)
        rows["tap1"].append(table.shares[shown] * delay)
    return StrobeRun(period, *(np.array(rows[name]) for name in ("code", "qlock", "state", "decisions", "late",
                                                                 "far", "over", "delay", "tap1")), start)


def figures(run):
    """The lock row's figures of one run."""
    rms, peak = run.dither()
    locked = run.tap1_degrees(run.locked())
    return {"qlock_decisions": run.qlock_decisions, "periods": run.periods(), "locked_code": run.locked_code(),
            "tap1_deg": float(np.mean(locked)) if locked.size else None, "dither_rms_deg": rms,
            "dither_pp_deg": peak}


def lock_rows(tables, offset_s=0.0, noise_s=0.0, seed=1, decisions=200, **options):
    """figures of a search from the minimum at every range of tables, keyed by divide ratio."""
    rows = {}
    for range_bits, table in sorted(tables.items()):
        run = lock_run(table, table.period_s, offset_s, noise_s, None, seed + range_bits, decisions=decisions,
                       **options)
        rows[table.ratio] = figures(run)
    return rows
