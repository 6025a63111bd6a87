import json
import os
import traceback
from collections import deque
from dataclasses import replace
from pathlib import Path

import numpy as np

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadWrite, RisingEdge

from wootick import logic, model, strobe_logic, strobe_model
from wootick.logic_bench import mean_shift, relaxed

PERIOD_PS = 2500
HALF_PS = 1250
FIRST_RISE_PS = 1250
SLOTS = 8
HALF_SLOTS = 16
HALF_BASE = 22 + 16 * SLOTS
SELECT = {6: 0, 8: 1, 10: 2}
RATIO = {select: ratio for ratio, select in SELECT.items()}

LOCK_BUDGET = 800
REACQUIRE_BUDGET = 400
SETTLED_S = 5e-12
COUNT_WINDOW = 64
HOLD_CYCLES = 80_000
BOOST_RETURN = 256
BIAS_WAIT = logic.BIAS_CYCLES
WATCHDOG = 1024
TARGET_LOW = 2.4e9
TARGET_HIGH = 4.0e9
RANGE_MARGIN = 1.03

OFF, BIAS, SEARCH, STEP, ACQUIRE, TRACK, HOLD, FAIL = range(8)
STATE_NAMES = ("off", "bias", "search", "step", "acquire", "track", "hold", "fail")

# the poller samples status on the edge after the one that updated it
STATUS_LAG = 1
# the reset release passes two flops before the first decision
RESET_EDGES = 2

STRAPS = {f"preset_{name}": logic.DEFAULTS[name] for name in ("skip", "band", "code", "weight", "adapt_off", "ki", "kr")}
STROBE_STRAPS = {"strobe_enable": 1, "strobe_skip": 0, "strobe_code": strobe_logic.MINIMUM_DELAY}
STROBE = 0x10
S_OFF, S_WAIT, S_COARSE, S_NEAR, S_TRACK, S_HOLD, S_RESUME = range(7)
STROBE_NAMES = ("off", "wait", "coarse", "near", "track", "hold", "resume")
QLOCK_BUDGET = strobe_model.QLOCK_BUDGET
# minimum line delay of each ratio in its own periods, each within a third of a period to one period
LINE_MINIMA = {6: 0.45, 8: 0.6, 10: 0.85}
LINE_NOISE_S = 0.2e-12


def thermometer(bits):
    count = bin(bits).count("1")
    return count if bits == (1 << count) - 1 else None


def dac_sum(units, binary, h0, h1):
    return 32 * units + binary + 16 * (h0 + h1)


def oscillator_hz(params, band, code):
    return float(params.frequency_table()[band, code])


def spread_limits():
    """Slowest spread at which band 7's top and fastest at which band 0's bottom clear their targets by the margin.

    The tables scale with the spread, so both follow from the typical table."""
    typical = model.synthetic_params(1.0).frequency_table()
    return TARGET_HIGH * RANGE_MARGIN / typical[7, 1023], TARGET_LOW / RANGE_MARGIN / typical[0, 0]


SPREAD_SLOW, SPREAD_FAST = spread_limits()


class Pulses:
    """One clock that the testbench drives as pulses, and the edges that its capture flop has seen."""

    def __init__(self, name, slots):
        self.name = name
        self.slots = slots
        self.pending = deque()
        self.counted = 0
        self.last_edge_ps = None
        self.last_fall_ps = -1
        self.unschedulable = 0
        self.overlaps = 0

    def capture(self, falling):
        while self.pending and self.pending[0] < falling:
            self.pending.popleft()
            self.counted += 1
        return self.counted

    def schedule(self, times, now, origin, delay_ps, period_s):
        """Offsets from now (ps) and the pulse width for one cycle's edges (s from the plant's origin)."""
        offsets = []
        for time in times:
            at = int(round(origin + time * 1e12)) + delay_ps
            # an edge on the capture edge is a race in an event simulator, so it is moved by 1 ps
            if (at - FIRST_RISE_PS) % PERIOD_PS == HALF_PS:
                at += 1
            # reference jitter can put an edge a fraction of a picosecond before the present edge
            if at <= now:
                if at < now - 1:
                    self.unschedulable += 1
                    continue
                at = now + 1
            if at <= self.last_fall_ps:
                self.overlaps += 1
            offsets.append(at - now)
            self.pending.append(at)
        if len(offsets) > self.slots:
            raise RuntimeError(f"{len(offsets)} {self.name} edges in one reference cycle")
        width = int(0.4 * period_s * 1e12)
        previous = self.last_edge_ps
        for offset in offsets:
            at = now + offset
            if previous is not None:
                width = min(width, int(0.4 * (at - previous)))
            previous = at
        width = max(1, width)
        if offsets:
            self.last_edge_ps = now + offsets[-1]
            self.last_fall_ps = self.last_edge_ps + width
        return offsets, width


class Line:
    """The delay line and its detector on the model's synthetic tables, one decision a reference cycle.

    The delay follows the range bits and the code, and scale stretches it as a drift of the line would. The
    period is the ring's over the cycle, so decisions are meaningless until the loop has locked."""

    def __init__(self, seed, minima=None, noise_s=LINE_NOISE_S, offset_s=0.0, duty=0.5):
        self.tables = {strobe_model.RANGE_OF_RATIO[ratio]: strobe_model.synthetic_table(ratio, minimum,
                                                                                         span=max(2.45, 1.3 / minimum))
                       for ratio, minimum in (minima or LINE_MINIMA).items()}
        self.rng = np.random.default_rng(seed)
        self.noise_s = noise_s
        self.offset_s = offset_s
        self.duty = duty
        self.scale = 1.0

    def delay(self, code, range_bits):
        return float(self.tables[min(range_bits, 2)].delays[code]) * self.scale

    def decide(self, code, range_bits, period):
        draws = self.rng.standard_normal(3) * self.noise_s
        return strobe_model.decide(self.delay(code, range_bits), period, self.duty, self.offset_s, draws)


class Loop:
    """One closed loop: the RTL in Icarus, the plant stepped once a reference cycle, the copy alongside."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = []
        self.notes = []
        self.edge = RisingEdge(dut.ref_clk)
        self.readwrite = ReadWrite()
        self.mismatches = 0
        self.first_mismatch = None
        self.strobe_mismatches = 0
        self.first_strobe_mismatch = None
        self.searches = []
        self.unknown = 0
        self.undelivered = {"divided": [0, 0], "half-rate": [0, 0]}
        self.flags = []
        self.lock_without_count = 0
        self.first_lock_without_count = None
        self.lock_kept = 0
        self.decoder_faults = 0
        self.bus_faults = 0
        self.select_faults = 0
        self.trace = None
        self.total = 0
        self.polls = 0
        self.pollable = 0
        self.starts = 0

    def check(self, name, passed, detail=""):
        self.checks.append({"check": name, "passed": bool(passed), "detail": detail})
        return passed

    async def start(self, params, ratio, seed, straps=None, delay_ps=0, trace=False, cold=True, start_phase_s=0.0,
                    label="reset", strobe=None, line=None):
        dut = self.dut
        self.starts += 1
        self.deliveries()
        self.close_flag()
        self.straps = dict(STRAPS, **(straps or {}))
        self.strobe_straps = dict(STROBE_STRAPS, **(strobe or {}))
        for field, value in self.strobe_straps.items():
            getattr(dut, field).value = value
        self.line = line or Line(seed)
        self.line_pipe = (0, 0, 0)
        dut.line_plan.value = 0
        self.select = SELECT[ratio]
        self.params = params
        self.table = params.frequency_table()
        self.delay_ps = delay_ps
        for field, value in self.straps.items():
            getattr(dut, field).value = value
        dut.div_sel.value = self.select
        dut.hold.value = 0
        dut.rst_n.value = 0
        dut.plan.value = 0
        for _ in range(4):
            await self.edge
        await self.readwrite
        dut.rst_n.value = 1

        now = get_sim_time(unit="ps")
        self.now = FIRST_RISE_PS + round((now - FIRST_RISE_PS) / PERIOD_PS) * PERIOD_PS
        if self.now != now:
            raise RuntimeError(f"reset released at {now} ps, off the reference grid")
        self.origin = None
        self.toggle = 0
        self.early_pipe = deque([0, 0])
        self.hold_pin = 0
        self.hold_exempt = 0
        self.divided = Pulses("divided", SLOTS)
        self.halves = Pulses("half-rate", HALF_SLOTS)
        self.count_history = deque([0] * (COUNT_WINDOW + 1), maxlen=COUNT_WINDOW + 1)
        self.status_history = deque([0] * STATUS_LAG, maxlen=STATUS_LAG)
        self.pending_write = None
        self.disturbance = 0
        self.lock_before = 0
        self.wrong_since = None
        self.plant = model.Plant(params, ratio, seed, band=self.straps["preset_band"], code=self.straps["preset_code"],
                                 cold=cold, start_phase_s=start_phase_s)
        self.regs = logic.registers(div_sel=self.select, **self.straps)
        self.copy = None
        self.cycle = 0
        self.band = self.straps["preset_band"]
        self.code = self.straps["preset_code"]
        self.ratio = ratio
        self.history = {key: [] for key in ("state", "lock", "fast", "en", "band", "code", "acc", "weight", "error",
                                            "phase", "frequency", "line_code", "range", "qlock", "strobe_state",
                                            "decisions", "line_periods")}
        self.strobe = strobe_logic.StrobeLogic(div_sel=self.select, enable=int(self.regs[logic.REG_ENABLE]),
                                               **self.strobe_straps)
        self.status_reads = []
        if trace or os.environ.get("WOOTICK_TRACE_ALL"):
            self.trace = []
        self.mark(label)

    def mark(self, label):
        """Opens a lock-flag count at this cycle, which reports the first rise of lock after it."""
        self.flags.append({"at": label, "from": self.cycle, "cycle": None})

    def close_flag(self):
        """A mark at which lock was already up and never fell reports held."""
        if self.flags and self.flags[-1]["cycle"] is None:
            lock = self.history["lock"][self.flags[-1]["from"]:]
            if lock and all(value == 1 for value in lock):
                self.flags[-1]["cycle"] = "held"

    def deliveries(self):
        for pulses in getattr(self, "divided", None), getattr(self, "halves", None):
            if pulses is not None:
                self.undelivered[pulses.name][0] += pulses.unschedulable
                self.undelivered[pulses.name][1] += pulses.overlaps
                pulses.unschedulable = pulses.overlaps = 0

    def write(self, address, data):
        """Hands one APB write to the wrapper's master; the copy applies it on the edge that the RTL does."""
        toggle = 1 - (int(self.dut.request.value) & 1)
        self.dut.request.value = toggle | (address << 1) | (data << 9)
        self.pending_write = (address, data)

    async def write_through(self, address, data, limit=8):
        self.write(address, data)
        for _ in range(limit):
            await self.step()
            if self.pending_write is None:
                return self.cycle
        raise RuntimeError(f"a write to {address:#04x} did not complete in {limit} cycles")

    def set_hold(self, level):
        self.dut.hold.value = level
        self.hold_pin = level

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    async def step(self):
        dut = self.dut
        hold_sampled = self.hold_pin
        await self.edge
        await self.readwrite
        self.now += PERIOD_PS
        self.cycle += 1
        self.total += 1

        # edges that the capture flops saw at the falling edge before this rising edge
        falling = self.now - HALF_PS
        counted = self.divided.capture(falling)
        half_counted = self.halves.capture(falling)
        self.count_history.append(counted)
        early = self.early_pipe.popleft()
        late, far, over = self.line_pipe

        # rtl outputs after this edge
        value = dut.observe.value
        try:
            word = value.to_unsigned()
        except ValueError:
            word = None
            self.unknown += 1
        if word is not None:
            rtl_code = word & 0x3FF
            rtl_acc = (word >> 10) & 0x3FF
            rtl_weight = (word >> 20) & 0xF
            rtl_fast = (word >> 24) & 1
            rtl_lock = (word >> 25) & 1
            fresh = (word >> 26) & 1
            written = (word >> 27) & 1
            if (word >> 28) & 1:
                self.bus_faults += 1
            select = (word >> 29) & 3
            legs = (word >> 31) & 0x7F
            units = thermometer((word >> 45) & 0x7FFFFFFF)
            binary = (word >> 40) & 0x1F
            h1 = (word >> 38) & 1
            h0 = (word >> 39) & 1
            status = (word >> 76) & 0xFFFFFFFF
            rtl_state = (word >> 108) & 7
            rtl_en = (word >> 111) & 1
            rtl_line = ((word >> 112) & 0x3FF, (word >> 122) & 3, (word >> 124) & 1, (word >> 125) & 7)
            rtl_band = thermometer(legs)
            if rtl_band is None or units is None or dac_sum(units, binary, h0, h1) != rtl_code + 16:
                self.decoder_faults += 1
                rtl_band = self.band if rtl_band is None else rtl_band
        else:
            rtl_code, rtl_acc, rtl_weight, rtl_fast, rtl_lock = self.code, -1, -1, -1, -1
            rtl_band, fresh, written, status, select, rtl_state = self.band, 0, 0, None, self.select, -1
            rtl_en = -1
            rtl_line = None

        # copy of the same edge, the strobe's from the loop's flags before it
        if self.cycle <= RESET_EDGES:
            self.copy = logic.reset(self.regs)
            line = self.strobe.reset(div_sel=int(self.regs[logic.REG_DIV_SEL]),
                                     enable=int(self.regs[logic.REG_ENABLE]), **self.strobe_straps)
        else:
            line = self.strobe.rising(late, far, over, int(self.copy[logic.LOCK]),
                                      int(self.copy[logic.STATE]) == HOLD, div_sel=int(self.regs[logic.REG_DIV_SEL]),
                                      restart=int(self.copy[logic.RESTART]), enable=int(self.regs[logic.REG_ENABLE]),
                                      **self.strobe_straps)
            logic.rising(self.copy, self.regs, early, counted % (1 << logic.COUNT_BITS),
                         half_counted % (1 << logic.HALF_COUNT_BITS), hold_sampled)
        if written and self.pending_write is not None:
            self.polls += 1
            address, data = self.pending_write
            logic.write(self.copy, self.regs, address, data)
            if address == STROBE:
                self.strobe_straps = {"strobe_enable": data & 1, "strobe_skip": (data >> 1) & 1,
                                      "strobe_code": (data >> 2) & 1023}
            self.pending_write = None
        expected_line = (line["code"], line["range"], line["qlock"], line["state"])
        if rtl_line is None:
            rtl_line = expected_line
        elif rtl_line != expected_line and not (self.cycle <= RESET_EDGES and rtl_line[:3] == expected_line[:3]):
            self.strobe_mismatch(f"strobe (code range qlock state) rtl {rtl_line} copy {expected_line}")
        if word is not None and select != int(self.regs[logic.REG_DIV_SEL]):
            self.select_faults += 1
        state = self.copy
        expected = (int(state[logic.DAC_CODE]), int(state[logic.ACC]) >> 8, int(state[logic.WEIGHT_EXP]),
                    int(state[logic.FAST]), int(state[logic.LOCK]), int(state[logic.BAND]), int(state[logic.EN]),
                    int(state[logic.STATE]))
        seen = (rtl_code, rtl_acc, rtl_weight, rtl_fast, rtl_lock, rtl_band, rtl_en, rtl_state)
        # until the release has passed the synchroniser the sequencer still shows its reset state
        if expected != seen and not (self.cycle <= RESET_EDGES and expected[:7] == seen[:7]):
            self.mismatch(f"outputs (code acc weight fast lock band en state) rtl {seen} copy {expected}")
        self.pollable += self.cycle > RESET_EDGES
        if fresh and status is not None and self.cycle > RESET_EDGES:
            self.polls += 1
            self.status_reads.append((self.cycle, status))
            if status != self.status_history[0]:
                self.mismatch(f"status rtl {status:#010x} copy {self.status_history[0]:#010x}")
        self.status_history.append(int(logic.status(state)))

        # lock rises only on an exact count, and falls within a window of a wrong one
        if self.hold_exempt:
            self.hold_exempt -= 1
        exact = self.count_history[-1] - self.count_history[0] == COUNT_WINDOW
        judged = not self.hold_pin and not self.hold_exempt and int(state[logic.STATE]) != HOLD
        if rtl_lock == 1 and self.lock_before == 0 and self.flags[-1]["cycle"] is None:
            self.flags[-1]["cycle"] = self.cycle - self.flags[-1]["from"]
        if rtl_lock == 1 and self.lock_before == 0 and not exact:
            self.lock_without_count += 1
            if self.first_lock_without_count is None:
                self.first_lock_without_count = self.cycle
        if rtl_lock == 1 and judged and not exact:
            self.wrong_since = self.cycle if self.wrong_since is None else self.wrong_since
            if self.cycle - self.wrong_since == COUNT_WINDOW + 4:
                self.lock_kept += 1
        else:
            self.wrong_since = None
        self.lock_before = rtl_lock

        # plant over the next cycle
        self.band, self.code = rtl_band, rtl_code
        if select != self.select and word is not None:
            self.select = select
            self.ratio = RATIO.get(select, self.ratio)
            self.plant.ratio = self.ratio
        if self.origin is None:
            self.origin = self.now
        plant_code = min(1023, max(0, rtl_code + self.disturbance))
        # the bias restarts from zero while the logic holds en low, as on a cold start
        enabled = rtl_en if rtl_en >= 0 else int(state[logic.EN])
        if enabled == 0 and self.params.bias_settling_s > 0:
            self.plant.state[model.BIAS_ERROR] = -1.0
        times, decision, phase = self.plant.advance(rtl_band, plant_code, fast=max(rtl_fast, 0))
        self.early_pipe.append(int(decision))
        frequency = self.table[rtl_band, plant_code]
        ring = float(self.plant.state[model.FREQUENCY])
        line_code, range_bits = rtl_line[0], rtl_line[1]
        self.line_pipe = self.line.decide(line_code, range_bits, 1 / ring if ring > 0 else 1.0)
        dut.line_plan.value = self.line_pipe[0] | self.line_pipe[1] << 1 | self.line_pipe[2] << 2
        divided, width = self.divided.schedule(times, self.now, self.origin, self.delay_ps, self.ratio / frequency)
        halves, half_width = self.halves.schedule(self.plant.half_times, self.now, self.origin, self.delay_ps,
                                                  2 / frequency)
        self.toggle ^= 1
        plan = self.toggle | int(decision) << 1 | len(divided) << 2 | width << 6
        for slot, offset in enumerate(divided):
            plan |= offset << (22 + 16 * slot)
        plan |= len(halves) << HALF_BASE | half_width << (HALF_BASE + 5)
        for slot, offset in enumerate(halves):
            plan |= offset << (HALF_BASE + 21 + 16 * slot)
        dut.plan.value = plan

        history = self.history
        history["state"].append(int(state[logic.STATE]))
        history["lock"].append(rtl_lock)
        history["fast"].append(rtl_fast)
        history["en"].append(rtl_en)
        history["band"].append(rtl_band)
        history["code"].append(rtl_code)
        history["acc"].append(rtl_acc)
        history["weight"].append(rtl_weight)
        history["error"].append(int(state[logic.ERROR]))
        history["phase"].append(float(phase))
        history["frequency"].append(float(self.plant.state[model.FREQUENCY]))
        history["line_code"].append(rtl_line[0])
        history["range"].append(rtl_line[1])
        history["qlock"].append(rtl_line[2])
        history["strobe_state"].append(rtl_line[3])
        history["decisions"].append(line["decisions"])
        history["line_periods"].append(self.line.delay(line_code, range_bits) * ring)
        if self.trace is not None:
            self.trace.append((self.cycle, (self.now - self.origin) * 1e-3, int(state[logic.STATE]), rtl_band, rtl_code,
                               int(state[logic.ACC]) / 256, rtl_weight, int(state[logic.BOOST]), rtl_fast, rtl_lock,
                               phase * 1e12, self.plant.state[model.FREQUENCY] / 1e9))

    def strobe_mismatch(self, detail):
        self.strobe_mismatches += 1
        if self.first_strobe_mismatch is None:
            self.first_strobe_mismatch = f"cycle {self.cycle}: {detail}"

    def mismatch(self, detail):
        self.mismatches += 1
        if self.first_mismatch is None:
            self.first_mismatch = f"cycle {self.cycle}: {detail}"

    def finish_checks(self):
        self.check("copy matches rtl every cycle", self.mismatches == 0,
                   f"{self.mismatches} cycles differ, first at {self.first_mismatch}" if self.mismatches else "")
        self.check("strobe copy matches rtl every cycle", self.strobe_mismatches == 0,
                   f"{self.strobe_mismatches} cycles differ, first at {self.first_strobe_mismatch}"
                   if self.strobe_mismatches else "")
        self.check("a bus transfer every third cycle", 3 * self.polls >= self.pollable - 3 * self.starts,
                   f"{self.polls} transfers in {self.pollable} cycles")
        self.check("every register write completed", self.pending_write is None)
        self.check("outputs known", self.unknown == 0, f"{self.unknown} cycles with unknown outputs")
        self.check("decoders consistent", self.decoder_faults == 0,
                   f"{self.decoder_faults} cycles where legs or dac controls disagree with the code")
        self.check("divider select follows the register", self.select_faults == 0, f"{self.select_faults} cycles")
        self.check("no slave fault response", self.bus_faults == 0)
        self.deliveries()
        for name, (past, overlapping) in self.undelivered.items():
            self.check(f"{name} edges delivered", past == 0 and overlapping == 0,
                       f"{past} edges in the past, {overlapping} overlapping pulses")
        self.check("lock rises only on an exact count", self.lock_without_count == 0,
                   f"{self.lock_without_count} rises, first at cycle {self.first_lock_without_count}")
        self.check("lock falls within a window of a wrong count", self.lock_kept == 0,
                   f"{self.lock_kept} times lock stayed up {COUNT_WINDOW + 4} cycles past a wrong count")

    def array(self, key, start=0, stop=None):
        return np.asarray(self.history[key][start:stop])

    def first(self, key, value, start=0):
        values = self.history[key]
        for index in range(start, len(values)):
            if values[index] == value:
                return index
        return None

    def settled_from(self, start=0):
        """First cycle from which the phase error stays within the settled band to the end of the run."""
        phase = np.abs(self.array("phase", start))
        outside = np.nonzero(phase > SETTLED_S)[0]
        if not len(outside):
            return start
        if outside[-1] == len(phase) - 1:
            return None
        return start + int(outside[-1]) + 1


def results_path():
    return Path(os.environ["WOOTICK_RESULTS"])


def record(loop, crashed=None):
    if crashed:
        loop.check("case ran to completion", False, crashed)
    loop.close_flag()
    flags = [{"at": flag["at"], "cycle": flag["cycle"]} for flag in loop.flags]
    entry = {"case": loop.name, "cycles": loop.total, "checks": loop.checks, "notes": loop.notes, "flags": flags,
             "searches": loop.searches}
    with open(results_path(), "a") as handle:
        handle.write(json.dumps(entry) + "\n")
    if loop.trace is not None:
        folder = Path(os.environ["WOOTICK_TRACE"])
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / f"{loop.name}.csv", "w") as handle:
            handle.write("cycle,time_ns,state,band,dac_code,acc,weight_exponent,boost,fast,lock,phase_error_ps,oscillator_ghz\n")
            for row in loop.trace:
                handle.write("%d,%.3f,%d,%d,%d,%.4f,%d,%d,%d,%d,%.4f,%.6f\n" % row)


def case(function):
    """Runs a case body, records its checks, and turns a crash into a failed check of that case."""

    async def wrapper(dut):
        loop = Loop(dut, function.__name__)
        try:
            await function(dut, loop)
            loop.finish_checks()
        except Exception:
            record(loop, traceback.format_exc(limit=4))
            return
        record(loop)

    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__name__
    return cocotb.test()(wrapper)


def state_phases(loop, start=0):
    """Cycles spent in each calibration state and the cycle at which lock first rose."""
    states = loop.array("state", start)
    spent = {name: int(np.count_nonzero(states == index)) for index, name in enumerate(STATE_NAMES)}
    lock = loop.first("lock", 1, start)
    return spent, None if lock is None else lock - start + 1


def order_of_states(states):
    order = []
    for value in states:
        if not order or order[-1] != value:
            order.append(int(value))
    return order


def fast_expected(states):
    expected = np.isin(states, (OFF, BIAS, SEARCH))
    entry = None
    for index, value in enumerate(states):
        if value != STEP:
            entry = None
            continue
        if entry is None:
            entry = index
        expected[index] = index - entry < logic.SETTLE_EDGES
    return expected


# cases

def spread_params(spread):
    return model.synthetic_params(spread)


def lock_check(loop, label, lock, start=0, budget=LOCK_BUDGET):
    lock = None if lock is None else lock - start
    loop.check(f"{label}lock within the budget", lock is not None and lock < budget,
               f"lock at cycle {None if lock is None else lock + 1}, budget {budget}")


def sequence_checks(loop, start=0, prefix=""):
    """Order of states, the bias wait and the bias filter bypass from a start of calibration with the bias."""
    states, fast = loop.array("state", start), loop.array("fast", start)
    order = order_of_states(states)
    while order and order[0] == OFF:
        order.pop(0)
    loop.check(f"{prefix}sequence bias, search, step, acquire, track", order[:5] == [BIAS, SEARCH, STEP, ACQUIRE, TRACK]
               and FAIL not in order, f"states {[STATE_NAMES[value] for value in order[:12]]}")
    bias = int(np.count_nonzero(states == BIAS))
    loop.check(f"{prefix}bias wait of {BIAS_WAIT} cycles", bias >= BIAS_WAIT, f"{bias} cycles in bias")
    calibrating = fast_expected(states)
    loop.check(f"{prefix}fast high in off, bias, search and the settling of the step",
               np.all(fast[calibrating] == 1) and np.all(fast[~calibrating] == 0),
               f"{int(np.count_nonzero(fast != calibrating))} cycles differ")


async def cold_start(loop, ratio, spread, seed, trace=False):
    params = spread_params(spread)
    await loop.start(params, ratio, seed, trace=trace)
    await loop.run(LOCK_BUDGET + 400)
    target = ratio * 400e6
    sequence_checks(loop)
    lock = loop.first("lock", 1)
    lock_check(loop, "", lock)
    if lock is not None:
        loop.check("lock held to the end", np.all(loop.array("lock", lock) == 1),
                   f"{int(np.count_nonzero(loop.array('lock', lock) == 0))} cycles low after lock")
    settled = loop.settled_from()
    loop.check("phase settled within 5 ps in the budget", settled is not None and settled < LOCK_BUDGET,
               f"settled from cycle {settled}")
    band, code = loop.history["band"][-1], loop.history["code"][-1]
    low, high = oscillator_hz(params, band, 0), oscillator_hz(params, band, 1023)
    loop.check("chosen band reaches the target", low <= target <= high and 16 <= code <= 1007,
               f"band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz, code {code}")
    spent, lock_cycle = state_phases(loop)
    loop.notes.append({"phases": spent, "lock_cycle": lock_cycle, "settled_cycle": settled, "band": band, "code": code})
    return params


@case
async def cold_start_div6_slow(dut, loop):
    await cold_start(loop, 6, SPREAD_SLOW, 11)


@case
async def cold_start_div6_fast(dut, loop):
    await cold_start(loop, 6, SPREAD_FAST, 12)


@case
async def cold_start_div8_slow(dut, loop):
    await cold_start(loop, 8, SPREAD_SLOW, 13)


@case
async def cold_start_div8_fast(dut, loop):
    await cold_start(loop, 8, SPREAD_FAST, 14)


@case
async def cold_start_div10_slow(dut, loop):
    await cold_start(loop, 10, SPREAD_SLOW, 15)


@case
async def cold_start_div10_fast(dut, loop):
    await cold_start(loop, 10, SPREAD_FAST, 16)


@case
async def cold_start_trace(dut, loop):
    ratio = int(os.environ.get("WOOTICK_RATIO", "8"))
    await cold_start(loop, ratio, 1.0, 20 + ratio, trace=True)
    loop.name = f"cold_start_div{ratio}"


def band_top_params(ratio):
    """Typical tables scaled so that the target sits 0.3 % below the top of a band, inside its overlap with the next."""
    target = ratio * 400e6
    typical = spread_params(1.0)
    for band in range(7):
        top = oscillator_hz(typical, band, 1023)
        spread = target / top * 1.003
        if SPREAD_SLOW <= spread <= SPREAD_FAST:
            return band, spread_params(spread)
    raise RuntimeError("no band top reaches the target within the spread")


@case
async def band_top_target(dut, loop):
    ratio = 8
    band, params = band_top_params(ratio)
    target = ratio * 400e6
    await loop.start(params, ratio, 31)
    await loop.run(LOCK_BUDGET + 400)
    lock = loop.first("lock", 1)
    final_band, code = loop.history["band"][-1], loop.history["code"][-1]
    low, high = oscillator_hz(params, final_band, 0), oscillator_hz(params, final_band, 1023)
    loop.notes.append({"top_band": band, "top_ghz": oscillator_hz(params, band, 1023) / 1e9, "chosen_band": final_band,
                       "code": code})
    loop.check("chosen band reaches the target", low <= target <= high and 16 <= code <= 1007,
               f"target at the top of band {band}; chose band {final_band} ({low / 1e9:.4f} to {high / 1e9:.4f} GHz), "
               f"code {code}")
    lock_check(loop, "", lock)
    settled = loop.settled_from()
    loop.check("phase settled within 5 ps in the budget", settled is not None and settled < LOCK_BUDGET,
               f"settled from cycle {settled}")


EDGE_SIDES = (1.003, 0.997)


async def edge_sweep(loop, ratio, seed):
    """Targets 0.3 % either side of the top of every band but the last whose spread lies within the tables'
    range at this ratio, each calibrated from reset and run to lock."""
    typical = spread_params(1.0).frequency_table()
    target = ratio * 400e6
    starts = []
    for band in range(7):
        for side in EDGE_SIDES:
            spread = target * side / typical[band, 1023]
            if SPREAD_SLOW <= spread <= SPREAD_FAST:
                starts.append((band, side, spread))
    loop.check(f"divide by {ratio}: band tops within the spread", len(starts) > 0)
    for index, (band, side, spread) in enumerate(starts):
        label = f"band {band} top x{side}"
        params = spread_params(spread)
        await loop.start(params, ratio, seed + index, label=label)
        await loop.run(LOCK_BUDGET, until=lambda loop: loop.history["lock"][-1] == 1 or loop.history["state"][-1] == FAIL)
        table = params.frequency_table()
        acquire = loop.first("state", ACQUIRE)
        if acquire is None:
            loop.check(f"{label}: chosen band reaches the target", False,
                       f"divide by {ratio}, no acquisition, state {STATE_NAMES[loop.history['state'][-1]]}")
        else:
            chosen, code = loop.history["band"][acquire], loop.history["code"][acquire]
            loop.check(f"{label}: chosen band reaches the target", table[chosen, 16] <= target <= table[chosen, 1007],
                       f"divide by {ratio}, chose band {chosen} at code {code}")
        lock_check(loop, f"{label}: ", loop.first("lock", 1))


@case
async def band_edge_sweep(dut, loop):
    typical = spread_params(1.0).frequency_table()
    for band in range(7):
        for side in EDGE_SIDES:
            ratios = [r for r in SELECT if SPREAD_SLOW <= r * 400e6 * side / typical[band, 1023] <= SPREAD_FAST]
            loop.check(f"band {band} top x{side}: a ratio within the spread", len(ratios) > 0)
    await edge_sweep(loop, 8, 100)


@case
async def band_edge_sweep_div6(dut, loop):
    await edge_sweep(loop, 6, 140)


@case
async def band_edge_sweep_div10(dut, loop):
    await edge_sweep(loop, 10, 160)


def step_entries(states):
    return [index for index in range(1, len(states)) if states[index] == STEP and states[index - 1] != STEP]


@case
async def step_retry(dut, loop):
    """Cold starts with a slow bias, settling over 430 ns at divide by 8 and 420 ns at divide by 10, and the target
    0.5 % below band 4's bottom. The first count of the band search, on band 3 where it overlaps band 4, reads the
    ring a few percent slow, so the search ends one band too high and the step moves down one band and runs again.
    The bias times are chosen for each ratio so that the search is misled this way after the 64-cycle bias wait.
    Of the other times tried, 440, 450 and 525 ns at divide by 8 and 430, 440, 450, 460 and 490 ns at divide by
    10 left the step's result at or near code 0 of band 4 with the target below it, and the loop did not lock
    within the budget; 420 ns at divide by 8 locked in band 4 without a retry, and 460 and 490 ns at divide by 8
    retried as here. The design's bias settles in 140 ns at worst."""
    typical = spread_params(1.0).frequency_table()
    for ratio, seed, settling in ((8, 111, 430e-9), (10, 112, 420e-9)):
        spread = ratio * 400e6 / (0.995 * typical[4, 0])
        label = f"divide by {ratio} at {spread:.4f}"
        params = replace(spread_params(spread), bias_settling_s=settling)
        target = ratio * 400e6
        await loop.start(params, ratio, seed, label=label)
        await loop.run(LOCK_BUDGET + 400)
        states = loop.array("state")
        bands, fast = loop.array("band"), loop.array("fast")
        order = order_of_states(states)
        steps = step_entries(states)
        moved = [int(bands[later]) - int(bands[earlier]) for earlier, later in zip(steps, steps[1:])]
        loop.check(f"{label}: step retried one band down", len(steps) == 2 and moved == [-1],
                   f"states {[STATE_NAMES[value] for value in order[:10]]}, band moves {moved}")
        if len(steps) >= 2:
            change = next((index for index in range(steps[0] + 1, steps[1] + 1) if bands[index] != bands[index - 1]),
                          None)
            count = steps[1] + logic.SETTLE_EDGES
            loop.check(f"{label}: fast high from the band change to the first count of the next step",
                       change is not None and count < len(fast) and np.all(fast[change:count] == 1) and fast[count] == 0,
                       f"band change at cycle {None if change is None else change + 1}, second step at {steps[1] + 1}")
        loop.check(f"{label}: no calibration failure", FAIL not in order and not np.any(loop.array("error") == 1))
        lock = loop.first("lock", 1)
        lock_check(loop, f"{label}: ", lock)
        settled = loop.settled_from()
        loop.check(f"{label}: phase settled within 5 ps in the budget", settled is not None and settled < LOCK_BUDGET,
                   f"settled from cycle {settled}")
        final, code = int(bands[-1]), int(loop.history["code"][-1])
        table = params.frequency_table()
        loop.check(f"{label}: chosen band reaches the target",
                   table[final, 0] <= target <= table[final, 1023] and 16 <= code <= 1007,
                   f"band {final}, code {code}")
        spent, lock_cycle = state_phases(loop)
        loop.notes.append({"start": label, "phases": spent, "lock_cycle": lock_cycle, "settled_cycle": settled,
                           "band": final, "code": code})


async def calibrated_lock(loop, label, params, ratio, seed):
    target = ratio * 400e6
    await loop.start(params, ratio, seed, label=label)
    await loop.run(LOCK_BUDGET + 400)
    states = loop.array("state")
    order = order_of_states(states)
    loop.check(f"{label}: no calibration failure", FAIL not in order and not np.any(loop.array("error") == 1),
               f"states {[STATE_NAMES[value] for value in order[:10]]}")
    lock_check(loop, f"{label}: ", loop.first("lock", 1))
    final, code = int(loop.history["band"][-1]), int(loop.history["code"][-1])
    table = params.frequency_table()
    loop.check(f"{label}: chosen band reaches the target", table[final, 0] <= target <= table[final, 1023],
               f"band {final}, code {code}")
    spent, lock_cycle = state_phases(loop)
    loop.notes.append({"start": label, "phases": spent, "lock_cycle": lock_cycle, "band": final, "code": code})
    return states


@case
async def end_band_targets(dut, loop):
    """Targets near the far ends of band 7 and band 0, where a step result on or beyond the rail must load
    that rail and acquire."""
    typical = spread_params(1.0).frequency_table()
    starts = [(10, TARGET_HIGH * 1.005 / typical[7, 1023], 7, seed) for seed in (121, 122)]
    starts += [(6, TARGET_LOW * 0.987 / typical[0, 0], 0, seed) for seed in (123, 124)]
    for ratio, spread, band, seed in starts:
        label = f"divide by {ratio} at {spread:.4f}, seed {seed}"
        states = await calibrated_lock(loop, label, spread_params(spread), ratio, seed)
        loop.check(f"{label}: acquired in band {band}", int(loop.history["band"][-1]) == band,
                   f"band {loop.history['band'][-1]}")
        loop.check(f"{label}: no retry", len(step_entries(states)) == 1, f"{len(step_entries(states))} steps")


@case
async def near_rail_target(dut, loop):
    """A target at code 60 of a band, which lies in the band's overlap with the band below. Whichever of the
    two the search takes, the step result stands without a retry."""
    ratio = 8
    code = 60
    typical = spread_params(1.0).frequency_table()
    band = next(b for b in range(1, 8) if SPREAD_SLOW <= ratio * 400e6 / typical[b, code] <= SPREAD_FAST)
    spread = ratio * 400e6 / typical[band, code]
    label = f"code {code} of band {band} at {spread:.4f}"
    states = await calibrated_lock(loop, label, spread_params(spread), ratio, 131)
    loop.check(f"{label}: no retry", len(step_entries(states)) == 1, f"{len(step_entries(states))} steps")
    loop.check(f"{label}: acquired in band {band - 1} or {band}", int(loop.history["band"][-1]) in (band - 1, band),
               f"band {loop.history['band'][-1]}")
    steps = step_entries(states)
    acquire = loop.first("state", ACQUIRE)
    loop.notes.append({"step_band": None if not steps else int(loop.history["band"][steps[0]]),
                       "step_code": None if acquire is None else int(loop.history["code"][acquire])})


def range_end_params(ratio, reach):
    """Typical tables scaled so that band 7's top at ÷10, or band 0's bottom at ÷6, lies at reach times the
    target."""
    typical = spread_params(1.0).frequency_table()
    if ratio == 10:
        return spread_params(TARGET_HIGH * reach / typical[7, 1023])
    return spread_params(TARGET_LOW * reach / typical[0, 0])


async def beyond_reach(loop, ratio, reach, seed):
    """The range's end falls short of the target, so calibration ends in fail with the error bit, through the
    range check or the acquisition watchdog, and never locks."""
    params = range_end_params(ratio, reach)
    await loop.start(params, ratio, seed)
    failed_for = 0

    def settled_in_fail(loop):
        nonlocal failed_for
        failed_for = failed_for + 1 if loop.history["state"][-1] == FAIL else 0
        return failed_for >= 200

    # calibration, then at most two watched acquisitions before fail
    await loop.run(LOCK_BUDGET + 2 * WATCHDOG + 400, until=settled_in_fail)
    fail = loop.first("state", FAIL)
    error = loop.first("error", 1)
    steps = step_entries(loop.array("state"))
    loop.notes.append({"fail_cycle": None if fail is None else fail + 1, "steps": len(steps),
                       "bands": sorted({int(loop.history["band"][index]) for index in steps})})
    loop.check("fail bit set in status", error is not None, f"set at cycle {None if error is None else error + 1}")
    loop.check("ends in fail", loop.history["state"][-1] == FAIL,
               f"final state {STATE_NAMES[loop.history['state'][-1]]} after {loop.cycle} cycles, "
               f"states {[STATE_NAMES[value] for value in order_of_states(loop.array('state'))[:12]]}")
    loop.check("lock never raised", not np.any(loop.array("lock") == 1),
               f"{int(np.count_nonzero(loop.array('lock') == 1))} cycles with lock")
    if fail is not None:
        loop.check("stays failed", np.all(loop.array("state", fail) == FAIL))


async def within_reach(loop, ratio, reach, seed):
    band = 7 if ratio == 10 else 0
    label = f"range end at {reach} of the target"
    states = await calibrated_lock(loop, label, range_end_params(ratio, reach), ratio, seed)
    loop.check(f"{label}: acquired in band {band}", int(loop.history["band"][-1]) == band,
               f"band {loop.history['band'][-1]}")
    loop.check(f"{label}: no retry", len(step_entries(states)) == 1, f"{len(step_entries(states))} steps")
    settled = loop.settled_from()
    loop.check(f"{label}: phase settled within 5 ps in the budget", settled is not None and settled < LOCK_BUDGET,
               f"settled from cycle {settled}")


@case
async def top_beyond_reach_div10(dut, loop):
    await beyond_reach(loop, 10, 0.995, 141)


@case
async def top_within_reach_div10(dut, loop):
    await within_reach(loop, 10, 1.005, 142)


@case
async def bottom_beyond_reach_div6(dut, loop):
    await beyond_reach(loop, 6, 1.005, 143)


@case
async def bottom_within_reach_div6(dut, loop):
    await within_reach(loop, 6, 0.995, 144)


async def impossible(loop, ratio, scale, seed):
    params = spread_params(SPREAD_SLOW if scale < 1 else SPREAD_FAST)
    params = replace(params, band_hz=np.asarray(params.band_hz) * scale)
    await loop.start(params, ratio, seed)
    await loop.run(LOCK_BUDGET + 400)
    error = loop.first("error", 1)
    loop.check("fail bit set in status", error is not None, f"set at cycle {error}")
    loop.check("ends in fail", loop.history["state"][-1] == FAIL, f"final state {STATE_NAMES[loop.history['state'][-1]]}")
    loop.check("lock never raised", not np.any(loop.array("lock") == 1),
               f"{int(np.count_nonzero(loop.array('lock') == 1))} cycles with lock")
    if error is not None:
        loop.check("stays failed", np.all(loop.array("state", error) == FAIL))


@case
async def calibration_fail_high(dut, loop):
    # the slow tables scaled to 0.6 top out far below 4.0 GHz at band 7 code 1023
    await impossible(loop, 10, 0.6, 41)


@case
async def calibration_fail_low(dut, loop):
    # the fast tables scaled to 1.7 start far above 2.4 GHz at band 0 code 0
    await impossible(loop, 6, 1.7, 42)


def preset_for(params, ratio):
    """Band and code whose tuning-table frequency lies nearest the target, away from the band ends."""
    table = params.frequency_table()
    target = ratio * 400e6
    band = next(b for b in range(8) if table[b, 64] <= target <= table[b, 960])
    return band, int(np.argmin(np.abs(table[band] - target)))


async def lock_first(loop, ratio, seed, spread=1.0, **options):
    """Locks from the preset start that the transistor loop uses, so that a case begins in lock whatever
    the cold start does; the cold-start cases cover calibration."""
    params = spread_params(spread)
    band, code = preset_for(params, ratio)
    straps = {"preset_skip": 1, "preset_band": band, "preset_code": code}
    await loop.start(params, ratio, seed, straps=straps, cold=False, label="preset start", **options)
    locked = await loop.run(LOCK_BUDGET + 400, until=lambda loop: loop.history["lock"][-1] == 1)
    if not locked:
        raise RuntimeError(f"no lock within {LOCK_BUDGET + 400} cycles before the case proper")
    await loop.run(200)
    return params


@case
async def hold_200us(dut, loop):
    await lock_first(loop, 8, 51)
    entry = loop.cycle
    turns = loop.plant.state[model.PHASE], loop.plant.state[model.CYCLE]
    loop.set_hold(1)
    await loop.run(HOLD_CYCLES)
    release = loop.cycle
    ahead = loop.plant.state[model.PHASE] - turns[0] - loop.ratio * (loop.plant.state[model.CYCLE] - turns[1])

    # two synchroniser flops and the state change
    frozen = slice(entry + 3, release)
    states = loop.array("state")[frozen]
    acc, code = loop.array("acc")[frozen], loop.array("code")[frozen]
    loop.check("state hold throughout", np.all(states == HOLD),
               f"states {[STATE_NAMES[value] for value in order_of_states(states)]}")
    loop.check("acc, band and weight frozen", len(set(acc)) == 1 and len(set(loop.array("band")[frozen])) == 1
               and len(set(loop.array("weight")[frozen])) == 1)
    loop.check("dac code dithers on the frozen acc", np.all((code >= acc) & (code <= acc + 1)))
    drift = ahead / (loop.ratio * 400e6)
    loop.notes.append({"hold_drift_ns": float(drift * 1e9), "hold_miss": int(loop.copy[logic.HOLD_MISS])})
    loop.check("phase walked over a divided period in hold", abs(drift) > PERIOD_PS * 1e-12,
               f"{drift * 1e9:.2f} ns")

    loop.set_hold(0)
    loop.mark("release")
    loop.hold_exempt = COUNT_WINDOW + 8
    await loop.run(REACQUIRE_BUDGET + 600)
    states = loop.array("state", entry)
    loop.check("no band search or frequency step from hold entry on", not np.any(np.isin(states, (SEARCH, STEP, BIAS))),
               f"states {[STATE_NAMES[value] for value in order_of_states(states)]}")
    relock = None
    lock_after = loop.array("lock", release)
    for index in range(len(lock_after)):
        if np.all(lock_after[index:] == 1):
            relock = index
            break
    loop.check("lock reported again within the budget after release", relock is not None and relock < REACQUIRE_BUDGET,
               f"lock held from {relock} cycles after release, budget {REACQUIRE_BUDGET}")
    settled = loop.settled_from(release)
    loop.check("phase settled after release", settled is not None and settled - release < REACQUIRE_BUDGET,
               f"settled {None if settled is None else settled - release} cycles after release")


@case
async def long_lock_skew(dut, loop):
    cycles = 20_000
    skew_low, skew_high = -1000, 1000
    # the divided clock is delayed by a whole reference period so that a negative skew can still be scheduled ahead
    await lock_first(loop, 8, 61, delay_ps=PERIOD_PS + skew_low)
    start = loop.cycle
    jitter = np.random.default_rng(62)
    for index in range(cycles):
        loop.delay_ps = PERIOD_PS + skew_low + (skew_high - skew_low) * index // cycles + int(jitter.integers(-3, 4))
        await loop.step()
    lock = loop.array("lock", start)
    loop.check("lock held over the skew sweep", np.all(lock == 1), f"{int(np.count_nonzero(lock == 0))} cycles low")
    loop.check("no loss of lock counted", int(loop.copy[logic.LOSS_COUNT]) == 0,
               f"loss count {int(loop.copy[logic.LOSS_COUNT])}")
    phase = loop.array("phase", start)
    loop.notes.append({"skew_ps": [skew_low, skew_high], "worst_phase_ps": float(np.max(np.abs(phase)) * 1e12),
                       "rms_phase_ps": float(np.sqrt(np.mean(phase ** 2)) * 1e12)})


@case
async def loss_of_lock(dut, loop):
    await lock_first(loop, 8, 71)
    start = loop.cycle
    loop.disturbance = -150
    loop.mark("disturbance")
    await loop.run(LOCK_BUDGET + 800)
    fell = loop.first("lock", 0, start)
    loop.check("lock falls after the disturbance", fell is not None and fell - start < 4 * COUNT_WINDOW,
               f"fell {None if fell is None else fell - start} cycles after")
    if fell is None:
        return
    states = loop.array("state", fell)
    search = loop.first("state", SEARCH, fell)
    loop.check("band search rerun", search is not None, f"states {[STATE_NAMES[v] for v in order_of_states(states)[:8]]}")
    if search is not None:
        stop = loop.first("state", STEP, search)
        fast = loop.array("fast", search, stop)
        loop.check("fast high through the search", len(fast) > 0 and np.all(fast == 1))
    back = loop.first("lock", 1, fell)
    loop.check("lock returns within the budget", back is not None and back - fell < LOCK_BUDGET,
               f"lock back {None if back is None else back - fell} cycles after it fell")
    loop.check("loss of lock counted", int(loop.copy[logic.LOSS_COUNT]) >= 1)
    settled = loop.settled_from(fell)
    loop.check("phase settled again", settled is not None and settled - fell < LOCK_BUDGET,
               f"settled {None if settled is None else settled - fell} cycles after the fall")


@case
async def divider_write(dut, loop):
    await lock_first(loop, 8, 81)
    start = loop.cycle
    loop.write(logic.CONTROL, 1 | SELECT[10] << 1)
    loop.mark("write")
    await loop.run(LOCK_BUDGET + 400)
    fell = loop.first("lock", 0, start)
    loop.check("lock falls on the write", fell is not None and fell - start <= 6,
               f"fell {None if fell is None else fell - start} cycles after the write")
    loop.check("ratio changed to 10", loop.ratio == 10, f"ratio {loop.ratio}")
    back = loop.first("lock", 1, start)
    loop.check("lock returns at the new ratio", back is not None and back - start < LOCK_BUDGET,
               f"lock back {None if back is None else back - start} cycles after the write")
    states = loop.array("state", start)
    loop.check("calibration restarted", SEARCH in states)
    settled = loop.settled_from(start)
    loop.check("phase settled at the new ratio", settled is not None and settled - start < LOCK_BUDGET,
               f"settled {None if settled is None else settled - start} cycles after the write")


@case
async def gains_high_in_lock(dut, loop):
    """Both gain registers written to 15 while locked, far above the settled gains. The loop then swings within
    a divided period with exact counts, and lock must still fall."""
    await lock_first(loop, 8, 171)
    start = loop.cycle
    loop.write(logic.GAINS, 15 | 15 << 4)
    loop.mark("write")
    await loop.run(LOCK_BUDGET + 400)
    fell = loop.first("lock", 0, start)
    phase = loop.array("phase", start)
    loop.notes.append({"worst_phase_ps": float(np.nanmax(np.abs(phase)) * 1e12),
                       "fell_after": None if fell is None else fell - start})
    loop.check("lock falls after the gains are written", fell is not None and fell - start < 4 * COUNT_WINDOW,
               f"fell {None if fell is None else fell - start} cycles after the write")
    loop.check("loss of lock counted", int(loop.copy[logic.LOSS_COUNT]) >= 1,
               f"loss count {int(loop.copy[logic.LOSS_COUNT])}")
    if fell is not None:
        loop.check("band search rerun", SEARCH in loop.array("state", fell),
                   f"states {[STATE_NAMES[v] for v in order_of_states(loop.array('state', fell))[:8]]}")


@case
async def enable_restart(dut, loop):
    """control.enable written low and high again while tracking. The bias starts from zero, and the sequencer
    waits the bias time again before the band search."""
    ratio = 8
    params = await cold_start(loop, ratio, 1.0, 181)
    requested = loop.cycle
    disabled = await loop.write_through(logic.CONTROL, SELECT[ratio] << 1)
    await loop.run(100)
    enabled = await loop.write_through(logic.CONTROL, 1 | SELECT[ratio] << 1)
    loop.mark("enable")
    await loop.run(LOCK_BUDGET + 400)

    fell = loop.first("lock", 0, requested)
    loop.check("lock falls when enable goes low", fell is not None and fell - requested <= 6,
               f"fell {None if fell is None else fell - requested} cycles after the write")
    off = loop.array("state", disabled + 1, enabled)
    loop.check("off while enable is low", len(off) > 0 and np.all(off == OFF),
               f"states {[STATE_NAMES[v] for v in order_of_states(off)]}")
    sequence_checks(loop, enabled, "after enable: ")
    lock_check(loop, "after enable: ", loop.first("lock", 1, enabled), enabled)
    settled = loop.settled_from(enabled)
    loop.check("after enable: phase settled within 5 ps in the budget",
               settled is not None and settled - enabled < LOCK_BUDGET,
               f"settled {None if settled is None else settled - enabled} cycles after enable")
    target = ratio * 400e6
    band, code = loop.history["band"][-1], loop.history["code"][-1]
    low, high = oscillator_hz(params, band, 0), oscillator_hz(params, band, 1023)
    loop.check("after enable: chosen band reaches the target", low <= target <= high and 16 <= code <= 1007,
               f"band {band} spans {low / 1e9:.4f} to {high / 1e9:.4f} GHz, code {code}")
    spent, lock_cycle = state_phases(loop, enabled)
    loop.notes.append({"after_enable": spent, "lock_cycle": lock_cycle})


def enable_checks(loop, disabled, enabled, prefix=""):
    """en low exactly while control.enable reads low, state off and the bypass on meanwhile."""
    en = loop.array("en")
    low = np.zeros(len(en), bool)
    low[disabled - 1:enabled - 1] = True
    loop.check(f"{prefix}en follows control.enable", np.all(en[low] == 0) and np.all(en[~low] == 1),
               f"{int(np.count_nonzero(en[low] != 0))} cycles high while disabled, "
               f"{int(np.count_nonzero(en[~low] != 1))} low while enabled")
    off = loop.array("state", disabled + 1, enabled)
    loop.check(f"{prefix}off while enable is low", len(off) > 0 and np.all(off == OFF),
               f"states {[STATE_NAMES[v] for v in order_of_states(off)]}")
    fast = loop.array("fast", disabled + 1, enabled)
    loop.check(f"{prefix}fast high while disabled", len(fast) > 0 and np.all(fast == 1),
               f"{int(np.count_nonzero(fast != 1))} of {len(fast)} cycles low")


async def cycle_enable(loop, ratio, cycles):
    """control.enable written low, held low for cycles and written high; returns the cycles of both writes."""
    disabled = await loop.write_through(logic.CONTROL, SELECT[ratio] << 1)
    await loop.run(cycles)
    enabled = await loop.write_through(logic.CONTROL, 1 | SELECT[ratio] << 1)
    loop.mark("enable")
    return disabled, enabled


@case
async def disable_in_lock(dut, loop):
    """control.enable low for 400 cycles while tracking after a cold start at divide by 6, then high. en powers the
    bias down, so after enable the sequencer must wait the bias time on the bypass before the band search."""
    ratio = 6
    await loop.start(spread_params(1.0), ratio, 191)
    locked = await loop.run(LOCK_BUDGET + 400, until=lambda loop: loop.history["lock"][-1] == 1)
    if not locked:
        raise RuntimeError(f"no lock within {LOCK_BUDGET + 400} cycles before the case proper")
    await loop.run(200)
    disabled, enabled = await cycle_enable(loop, ratio, 400)
    await loop.run(LOCK_BUDGET + 400)

    enable_checks(loop, disabled, enabled)
    fell = loop.first("lock", 0, disabled)
    loop.check("lock falls when enable goes low", fell is not None and fell - disabled <= 2,
               f"fell {None if fell is None else fell - disabled} cycles after the write")
    sequence_checks(loop, enabled, "after enable: ")
    lock_check(loop, "after enable: ", loop.first("lock", 1, enabled), enabled)
    spent, lock_cycle = state_phases(loop, enabled)
    loop.notes.append({"after_enable": spent, "lock_cycle": lock_cycle})


@case
async def preset_start_enable(dut, loop):
    """A preset start through enable: the skip bit set, control.enable low for 300 cycles after lock and high again.
    The bias starts from zero, so the bias wait with fast high must come before the acquisition at the presets,
    where a bias recovering through the slow filter would make the first window a false lock."""
    ratio = 8
    await lock_first(loop, ratio, 201)
    band = loop.straps["preset_band"]
    disabled, enabled = await cycle_enable(loop, ratio, 300)
    await loop.run(LOCK_BUDGET + 400)

    enable_checks(loop, disabled, enabled)
    states, fast = loop.array("state", enabled), loop.array("fast", enabled)
    order = order_of_states(states)
    while order and order[0] == OFF:
        order.pop(0)
    loop.check("after enable: sequence bias, acquire, track and no band search", order == [BIAS, ACQUIRE, TRACK],
               f"states {[STATE_NAMES[value] for value in order[:12]]}")
    bias = states == BIAS
    loop.check(f"after enable: bias wait of {BIAS_WAIT} cycles with fast high", np.count_nonzero(bias) >= BIAS_WAIT
               and np.all(fast[bias] == 1), f"{int(np.count_nonzero(bias))} cycles in bias, "
               f"{int(np.count_nonzero(fast[bias] != 1))} with fast low")
    loop.check("after enable: preset band shown through the bias wait", np.all(loop.array("band", enabled)[bias] == band))
    running = np.isin(states, (ACQUIRE, TRACK))
    loop.check("after enable: fast low from the acquisition on", np.all(fast[running] == 0),
               f"{int(np.count_nonzero(fast[running] != 0))} cycles high")
    lock = loop.first("lock", 1, enabled)
    lock_check(loop, "after enable: ", lock, enabled)
    if lock is not None:
        loop.check("after enable: lock held to the end", np.all(loop.array("lock", lock) == 1),
                   f"{int(np.count_nonzero(loop.array('lock', lock) == 0))} cycles low after lock")
    settled = loop.settled_from(enabled)
    loop.check("after enable: phase settled within 5 ps in the budget",
               settled is not None and settled - enabled < LOCK_BUDGET,
               f"settled {None if settled is None else settled - enabled} cycles after enable")
    spent, lock_cycle = state_phases(loop, enabled)
    loop.notes.append({"after_enable": spent, "lock_cycle": lock_cycle})


# rfilter 130 k and cfilter 160 p of spice/bias.sp, both 15 % up at ss: 27.5 us
FILTER_TAU_SS = 130e3 * 1.15 * 160e-12 * 1.15
# the bound on the filter's leakage offset, 0.1 % of the band current
WALK_LSB = 4
HOLD_AFTER_FLAG = 50


@case
async def hold_after_lock_walk(dut, loop):
    """A 200 us hold from 50 cycles after the lock flag of a cold start at divide by 8, while the leakage offset
    of the bias filter walks the ring down by the 4 lsb bound with the filter's time constant at ss. The hold's
    counts must not miss, and the release must relock from the frozen acc without a band search."""
    ratio = 8
    params = spread_params(1.0)
    band, code = preset_for(params, ratio)
    table = params.frequency_table()
    slope = (table[band, code + 32] - table[band, code - 32]) / 64
    walk = -WALK_LSB * slope / table[band, code]
    params = replace(params, walk=walk, walk_tau_s=FILTER_TAU_SS)
    await loop.start(params, ratio, 211)
    locked = await loop.run(LOCK_BUDGET + 400, until=lambda loop: loop.history["lock"][-1] == 1)
    if not locked:
        raise RuntimeError(f"no lock within {LOCK_BUDGET + 400} cycles of reset")
    flag = loop.cycle
    await loop.run(HOLD_AFTER_FLAG)
    entry = loop.cycle
    loop.set_hold(1)
    await loop.run(HOLD_CYCLES)
    release = loop.cycle
    loop.set_hold(0)
    loop.mark("release")
    loop.hold_exempt = COUNT_WINDOW + 8
    await loop.run(LOCK_BUDGET + 200)

    loop.check("hold starts within 800 cycles of the lock flag", entry - flag <= LOCK_BUDGET, f"{entry - flag} cycles")
    frozen = slice(entry + 3, release)
    states = loop.array("state")[frozen]
    loop.check("state hold throughout", np.all(states == HOLD),
               f"states {[STATE_NAMES[value] for value in order_of_states(states)]}")

    # the ring over the hold against the kick and walk relaxing from where fast fell, from 1024-cycle means
    fast = loop.array("fast")
    fell = max(index for index in range(1, entry) if fast[index - 1] == 1 and fast[index] == 0)
    window = 1024
    early, late = entry + 3, release - window
    measured = mean_shift(loop.array("frequency"), early, late, window) / slope
    spent = [(start + window / 2 - fell) * PERIOD_PS * 1e-12 for start in (early, late)]
    expected = relaxed((walk - params.fast_kick) * table[band, code] / slope, FILTER_TAU_SS, *spent)
    loop.notes.append({"walk_lsb": round(measured, 3), "walk_expected_lsb": round(expected, 3),
                       "tau_us": round(FILTER_TAU_SS * 1e6, 1), "hold_after_flag": entry - flag})
    loop.check("ring walked with the bias filter during the hold", abs(measured - expected) < 0.25 * abs(expected),
               f"{measured:.2f} lsb, {expected:.2f} expected")

    reads = [status for cycle, status in loop.status_reads if cycle > entry + 3]
    loop.check("hold count miss bit clear in every status read", len(reads) > 0
               and not any(status >> 22 & 1 for status in reads),
               f"{sum(status >> 22 & 1 for status in reads)} of {len(reads)} reads with the miss bit")
    states = loop.array("state", entry)
    loop.check("no band search or frequency step from hold entry on", not np.any(np.isin(states, (SEARCH, STEP, BIAS))),
               f"states {[STATE_NAMES[value] for value in order_of_states(states)]}")
    dropped = loop.first("lock", 0, release)
    back = None if dropped is None else loop.first("lock", 1, dropped)
    lock_check(loop, "after release: ", back, release)
    settled = loop.settled_from(release)
    loop.check("after release: phase settled within 5 ps in the budget",
               settled is not None and settled - release < LOCK_BUDGET,
               f"settled {None if settled is None else settled - release} cycles after release")


@case
async def kr_boost(dut, loop):
    params = spread_params(1.0)
    ratio = 8
    band, code = preset_for(params, ratio)
    # a 1 ns phase step at w = 1 gives the long runs of equal signs that double the weight three times
    straps = {"preset_skip": 1, "preset_band": band, "preset_code": code, "preset_weight": 0}
    await loop.start(params, ratio, 91, straps=straps, cold=False, start_phase_s=1e-9)
    await loop.run(LOCK_BUDGET + 400)

    # boost from the rtl weights alone: on at each third doubling in a row, off at the 256th cycle at w = 1 after it
    weight = loop.array("weight")
    doublings, boost, boost_on, boost_off, at_one = 0, False, None, None, 0
    boosted = np.zeros(len(weight), bool)
    previous = weight[0]
    for index, value in enumerate(weight):
        if value > previous:
            doublings += 1
            if doublings >= 3:
                boost, at_one = True, 0
                boost_on = index if boost_on is None else boost_on
        elif value < previous:
            doublings = 0
        if boost and value == 0:
            at_one += 1
            if at_one == BOOST_RETURN:
                boost = False
                boost_off = index if boost_off is None else boost_off
        boosted[index] = boost
        previous = value
    loop.notes.append({"boost_on": boost_on, "boost_off": boost_off, "band": band, "code": code})
    loop.check("boost after three doublings", boost_on is not None, f"weight exponents {order_of_states(weight)[:16]}")
    loop.check("boost returns after 256 cycles at w = 1", boost_on is not None and boost_off is not None,
               f"boost on at {boost_on}, off at {boost_off}")
    lock = loop.array("lock")
    loop.check("lock waits for the boost", not np.any(lock[boosted] == 1),
               f"{int(np.count_nonzero(lock[boosted] == 1))} boosted cycles with lock")
    first = loop.first("lock", 1)
    loop.check("lock after the boost returns", first is not None and boost_off is not None and first > boost_off,
               f"lock at {first}")


# strobe

def search_starts(loop, start=0):
    """Edges at which the strobe began a search: the first decision count of zero in the coarse or near state."""
    states, decisions = loop.array("strobe_state"), loop.array("decisions")
    return [index for index in range(start, len(states))
            if states[index] in (S_COARSE, S_NEAR) and decisions[index] == 0]


def strobe_states(loop, start=0, stop=None):
    return [STROBE_NAMES[value] for value in order_of_states(loop.array("strobe_state", start, stop))[:10]]


def line_periods(loop, start, stop=None):
    periods = loop.array("line_periods", start, stop)
    return float(np.mean(periods)) if len(periods) else float("nan")


def strobe_search_checks(loop, label, begin, ratio, prefix=""):
    """The first search from begin on: it starts at the minimum delay with the ratio's range bits, qlock rises
    within the budget of decisions and holds to the end, and the line ends at one period."""
    starts = search_starts(loop, begin)
    loop.check(f"{prefix}strobe search started", len(starts) > 0, f"states {strobe_states(loop, begin)}")
    if not starts:
        loop.searches.append({"at": label, "decisions": None})
        return None
    start = starts[0]
    codes, ranges = loop.array("line_code", start), loop.array("range", start)
    loop.check(f"{prefix}search starts at the minimum delay", codes[0] == strobe_logic.MINIMUM_DELAY,
               f"code {codes[0]} at the start")
    loop.check(f"{prefix}range bits follow the divide ratio", np.all(ranges == strobe_model.RANGE_OF_RATIO[ratio]),
               f"range {sorted(set(ranges.tolist()))} for divide by {ratio}")
    rise = loop.first("qlock", 1, start)
    decisions = None if rise is None else rise - start
    loop.check(f"{prefix}qlock within {QLOCK_BUDGET} decisions of the search's start",
               decisions is not None and decisions <= QLOCK_BUDGET, f"qlock after {decisions} decisions")
    if rise is None:
        loop.searches.append({"at": label, "decisions": None})
        return None
    held = loop.array("qlock", rise)
    loop.check(f"{prefix}qlock held to the end", np.all(held == 1), f"{int(np.count_nonzero(held == 0))} cycles low")
    periods = line_periods(loop, max(rise, len(loop.history["qlock"]) - 100))
    loop.check(f"{prefix}line locked at one period", abs(periods - 1) < 0.01, f"{periods:.4f} periods")
    tap1 = 90 * loop.array("line_periods", rise)
    loop.searches.append({"at": label, "start": start - begin, "decisions": decisions,
                          "code": int(codes[-1]), "periods": round(periods, 4),
                          "tap1_pp_deg": round(float(np.ptp(tap1)), 3)})
    return rise


def strobe_waits_for_lock(loop, begin, prefix=""):
    """From begin, a restart of the strobe, to the pll's next lock rise the line stays at the minimum delay in off
    or wait, and its search starts on the edge after the rise."""
    fall = loop.first("lock", 0, begin)
    rise = None if fall is None else loop.first("lock", 1, fall)
    if rise is None:
        loop.check(f"{prefix}pll locked again before the strobe search", False,
                   f"lock {'never fell' if fall is None else 'never rose again'}")
        return None
    states, codes = loop.array("strobe_state", begin, rise + 1), loop.array("line_code", begin, rise + 1)
    loop.check(f"{prefix}strobe waits at the minimum delay for the pll's lock",
               np.all(np.isin(states, (S_OFF, S_WAIT))) and np.all(codes == strobe_logic.MINIMUM_DELAY)
               and not np.any(loop.array("qlock", begin, rise + 1)), f"states {strobe_states(loop, begin, rise + 1)}")
    starts = search_starts(loop, begin)
    loop.check(f"{prefix}search starts on the edge after the pll's lock", bool(starts) and starts[0] == rise + 1,
               f"search at {starts[0] - rise if starts else None} edges after the lock rise")
    return rise


async def strobe_cold(loop, ratio, seed):
    await loop.start(spread_params(1.0), ratio, seed)
    await loop.run(LOCK_BUDGET + 200)
    strobe_waits_for_lock(loop, 0)
    strobe_search_checks(loop, "reset", 0, ratio)


@case
async def strobe_cold_div6(dut, loop):
    await strobe_cold(loop, 6, 201)


@case
async def strobe_cold_div8(dut, loop):
    await strobe_cold(loop, 8, 202)


@case
async def strobe_cold_div10(dut, loop):
    await strobe_cold(loop, 10, 203)


async def strobe_first(loop, ratio, seed, line=None):
    """The preset start in lock, then the strobe's search to qlock and some tracking."""
    await lock_first(loop, ratio, seed, line=line)
    locked = await loop.run(QLOCK_BUDGET * 4, until=lambda loop: loop.history["qlock"][-1] == 1)
    if not locked:
        raise RuntimeError(f"no qlock within {QLOCK_BUDGET * 4} cycles of the pll's lock")
    await loop.run(100)


def strobe_restart_checks(loop, event, prefix="", within=4):
    """A restart after event: the strobe leaves its lock for off or wait within a few edges, at the minimum delay."""
    left = None
    states = loop.array("strobe_state", event)
    for index, value in enumerate(states):
        if value in (S_OFF, S_WAIT):
            left = index
            break
    loop.check(f"{prefix}strobe returns to the start", left is not None and left <= within,
               f"left {left} edges after the event, states {strobe_states(loop, event)}")
    if left is None:
        return None
    loop.check(f"{prefix}qlock low and line at the minimum from the restart",
               loop.history["qlock"][event + left] == 0
               and loop.history["line_code"][event + left] == strobe_logic.MINIMUM_DELAY)
    return event + left


@case
async def strobe_hold(dut, loop):
    ratio = 8
    await strobe_first(loop, ratio, 211)
    entry = loop.cycle
    loop.set_hold(1)
    await loop.run(2000)
    release = loop.cycle
    loop.set_hold(0)
    loop.mark("release")
    loop.hold_exempt = COUNT_WINDOW + 8
    await loop.run(REACQUIRE_BUDGET + 400)

    held = loop.first("strobe_state", S_HOLD, entry)
    loop.check("strobe holds with the pll", held is not None and held - entry <= 4,
               f"hold state {None if held is None else held - entry} edges after the pin")
    if held is None:
        return
    code = loop.history["line_code"][held - 1]
    dropped = loop.first("lock", 0, release)
    back = None if dropped is None else loop.first("lock", 1, dropped)
    loop.check("pll lock back after release", back is not None and back - release < REACQUIRE_BUDGET,
               f"lock back {None if back is None else back - release} cycles after release")
    if back is None:
        return
    frozen = loop.array("line_code", held, back + 1)
    loop.check("code frozen through hold and release until the pll's lock", np.all(frozen == code),
               f"codes {sorted(set(frozen.tolist()))[:6]}, held {code}")
    states = loop.array("strobe_state", held, back + 1)
    loop.check("hold, then resume until the pll's lock", np.all(np.isin(states, (S_HOLD, S_RESUME))),
               f"states {strobe_states(loop, held, back + 1)}")
    after = loop.array("strobe_state", back + 1)
    loop.check("tracking resumes without a search", len(after) > 0 and np.all(after == S_TRACK),
               f"states {strobe_states(loop, back + 1)}")
    qlock = loop.array("qlock", back + 1)
    loop.check("qlock back with the pll's lock and held", len(qlock) > 0 and np.all(qlock == 1),
               f"{int(np.count_nonzero(qlock == 0))} cycles low")
    codes = loop.array("line_code", back + 1)
    loop.check("code within two steps of the held one", np.all(np.abs(codes - code) <= 2),
               f"codes {codes.min()} to {codes.max()}, held {code}")
    loop.notes.append({"held_code": int(code), "qlock_in_hold": int(np.all(loop.array("qlock", held, release) == 1)),
                       "lock_back_after_release": back - release, "periods": round(line_periods(loop, back + 1), 4)})


@case
async def strobe_divider_write(dut, loop):
    await strobe_first(loop, 8, 221)
    start = loop.cycle
    loop.write(logic.CONTROL, 1 | SELECT[10] << 1)
    loop.mark("write")
    await loop.run(LOCK_BUDGET + 300)
    restart = strobe_restart_checks(loop, start, within=8)
    strobe_waits_for_lock(loop, start if restart is None else restart, "after the write: ")
    strobe_search_checks(loop, "write", start, 10, "after the write: ")


@case
async def strobe_pll_loss(dut, loop):
    await strobe_first(loop, 8, 231)
    start = loop.cycle
    loop.disturbance = -150
    loop.mark("disturbance")
    await loop.run(LOCK_BUDGET + 600)
    fell = loop.first("lock", 0, start)
    loop.check("pll lock falls after the disturbance", fell is not None and fell - start < 4 * COUNT_WINDOW,
               f"fell {None if fell is None else fell - start} cycles after")
    if fell is None:
        return
    restart = strobe_restart_checks(loop, fell, within=1)
    strobe_waits_for_lock(loop, fell if restart is None else restart, "after the loss: ")
    strobe_search_checks(loop, "loss", fell, 8, "after the loss: ")


@case
async def strobe_disable(dut, loop):
    await strobe_first(loop, 8, 241)
    start = loop.cycle
    disabled = await loop.write_through(STROBE, strobe_logic.MINIMUM_DELAY << 2)
    await loop.run(100)
    enabled = await loop.write_through(STROBE, 1 | strobe_logic.MINIMUM_DELAY << 2)
    loop.mark("enable")
    await loop.run(QLOCK_BUDGET + 200)

    strobe_restart_checks(loop, start, within=disabled - start + 2)
    off = loop.array("strobe_state", disabled + 1, enabled)
    loop.check("strobe off while disabled", len(off) > 0 and np.all(off == S_OFF)
               and np.all(loop.array("line_code", disabled + 1, enabled) == strobe_logic.MINIMUM_DELAY)
               and not np.any(loop.array("qlock", disabled + 1, enabled)), f"states {strobe_states(loop, start)}")
    loop.check("pll lock held", np.all(loop.array("lock", start) == 1))
    strobe_search_checks(loop, "enable", enabled, 8, "after enable: ")


@case
async def strobe_drift(dut, loop):
    ratio = 8
    await strobe_first(loop, ratio, 251)
    start = loop.cycle
    ramp, stretch = 120, 0.45
    # faster than track's one step in three decisions can follow, so the line crosses 4/3 of a period
    for index in range(ramp):
        loop.line.scale = 1 + stretch * (index + 1) / ramp
        await loop.step()
    loop.mark("drift")
    await loop.run(QLOCK_BUDGET + 300)

    fell = loop.first("qlock", 0, start)
    loop.check("qlock falls as the line drifts", fell is not None, f"states {strobe_states(loop, start)}")
    if fell is None:
        return
    loop.check("far decision beyond 4/3 of a period", loop.history["line_periods"][fell - 1] > 4 / 3,
               f"{loop.history['line_periods'][fell - 1]:.3f} periods at the decision")
    loop.check("search restarts from the minimum", loop.history["line_code"][fell] == strobe_logic.MINIMUM_DELAY
               and loop.history["decisions"][fell] == 0, f"code {loop.history['line_code'][fell]}")
    loop.check("pll lock held", np.all(loop.array("lock", start) == 1))
    rise = loop.first("qlock", 1, fell)
    held = loop.array("qlock", rise) if rise is not None else np.zeros(1)
    loop.check("qlock again and held to the end", rise is not None and np.all(held == 1),
               f"qlock {None if rise is None else rise - fell} decisions after the restart")
    periods = line_periods(loop, len(loop.history["qlock"]) - 100)
    loop.check("line ends at one period, not two", abs(periods - 1) < 0.01, f"{periods:.4f} periods")
    loop.searches.append({"at": "drift", "start": fell - start, "decisions": None if rise is None else rise - fell,
                          "code": int(loop.history["line_code"][-1]), "periods": round(periods, 4)})
