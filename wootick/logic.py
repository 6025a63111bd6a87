"""Bit-exact copy of the loop logic at reference-cycle granularity ("Loop logic", section "Python copy")."""
import numpy as np
from numba import njit

COUNT_BITS = 12

# register fields
REG_ENABLE = 0
REG_DIV_SEL = 1
REG_HOLD = 2
REG_KI = 3
REG_KR = 4
REG_CODE = 5
REG_BAND = 6
REG_WEIGHT = 7
REG_ADAPT_OFF = 8
REG_SKIP = 9
REGISTER_COUNT = 10

FIELDS = {"enable": REG_ENABLE, "div_sel": REG_DIV_SEL, "hold": REG_HOLD, "ki": REG_KI, "kr": REG_KR,
          "code": REG_CODE, "band": REG_BAND, "weight": REG_WEIGHT, "adapt_off": REG_ADAPT_OFF, "skip": REG_SKIP}
WIDTHS = {REG_ENABLE: 1, REG_DIV_SEL: 2, REG_HOLD: 1, REG_KI: 4, REG_KR: 4, REG_CODE: 10, REG_BAND: 3,
          REG_WEIGHT: 4, REG_ADAPT_OFF: 8, REG_SKIP: 1}
DEFAULTS = {"enable": 1, "div_sel": 1, "hold": 0, "ki": 1, "kr": 6, "code": 512, "band": 3, "weight": 5,
            "adapt_off": 0, "skip": 0}

# register addresses
CONTROL = 0x00
GAINS = 0x04
PRESETS = 0x08
STATUS = 0x0C

# sequencer states
OFF = 0
BIAS = 1
SEARCH = 2
STEP = 3
ACQUIRE = 4
TRACK = 5
HOLD = 6
FAIL = 7

# state array: outputs
DAC_CODE = 0
BAND = 1
FAST = 2
LOCK = 3
WEIGHT_EXP = 4
ACC = 5
STATE = 6
ERROR = 7
HOLD_MISS = 8
LOSS_COUNT = 9
# state array: inner registers
RESIDUE = 10
CYCLE = 11
SEEN = 12
EARLY_PREVIOUS = 13
RUN = 14
DOUBLINGS = 15
AT_ONE = 16
BOOST = 17
TIMER = 18
WINDOW_START = 19
BIT = 20
RESULT = 21
PHASE = 22
COUNT_LOW = 23
DIVISOR = 24
REMAINDER = 25
QUOTIENT = 26
NEGATIVE = 27
HOLD_FIRST = 28
HOLD_SYNCED = 29
COUNT_FIRST = 30
COUNT_SYNCED = 31
RESTART = 32
SLEWING = 33
SHORT_RETURN = 34
RETRIES = 35
DOWN = 36
STATE_SIZE = 37

# frequency step phases
CHECK = 0
LOW = 1
HIGH = 2
DIVIDE = 3

WEIGHT_MAX = 8
ACQUIRE_WEIGHT = 8
GAIN_EXP_MAX = 12
RUN_LAST = 7
DOUBLINGS_FOR_BOOST = 3
CYCLES_AT_ONE = 256
CYCLES_AT_ONE_SHORT = 64
SLEW_LAST = 6
CODE_MAX = 1023 * 256
BIAS_CYCLES = 32
SETTLE_EDGES = 11
SEARCH_COUNT = 32
FINAL_COUNT = 128
STEP_COUNT = 64
LOCK_COUNT = 64
HOLD_COUNT = 1024
HOLD_TOLERANCE = 2
DIVIDE_STEPS = 18
CENTRE_CODE = 816 * 256
LOW_CODE = 256 * 256
HIGH_CODE = 768 * 256
STEP_BASE = 256 * 256
RETRY_LIMIT = 2
COUNT_MASK = (1 << COUNT_BITS) - 1


def registers(**fields):
    """Register fields after reset, from the straps; names as in the register table, preset_ prefixes allowed."""
    values = dict(DEFAULTS)
    for name, value in fields.items():
        key = name.removeprefix("preset_")
        if key not in FIELDS:
            raise KeyError(f"no register field {name}")
        values[key] = int(value)
    regs = np.zeros(REGISTER_COUNT, dtype=np.int64)
    for key, index in FIELDS.items():
        regs[index] = values[key] & ((1 << WIDTHS[index]) - 1)
    return regs


@njit
def _weight_preset(regs):
    return min(regs[REG_WEIGHT], WEIGHT_MAX)


@njit
def _load_loop(state, regs, acquiring):
    state[CYCLE] = 255 if acquiring else 0
    state[SEEN] = 0
    state[EARLY_PREVIOUS] = 0
    state[WEIGHT_EXP] = ACQUIRE_WEIGHT if acquiring else _weight_preset(regs)
    state[SLEWING] = 1 if acquiring else 0
    state[SHORT_RETURN] = 1 if acquiring else 0
    state[RUN] = 0
    state[DOUBLINGS] = 0
    state[AT_ONE] = 0
    state[BOOST] = 0


@njit
def _sigma_delta(code, residue):
    total = residue + (code & 255)
    rounded = (code >> 8) + (total >> 8)
    return min(rounded, 1023), total & 255


@njit
def _saturated_step(base, step, down):
    if down:
        return 0 if step > base else base - step
    return min(base + step, CODE_MAX)


@njit
def reset_state(regs):
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    enable = regs[REG_ENABLE]
    skip = regs[REG_SKIP]
    state[STATE] = OFF if enable == 0 else (ACQUIRE if skip else BIAS)
    state[BAND] = regs[REG_BAND]
    state[BIT] = 2
    state[PHASE] = CHECK
    state[FAST] = 1 if (enable and not skip) else 0
    state[ACC] = regs[REG_CODE] << 8
    state[DAC_CODE] = regs[REG_CODE]
    _load_loop(state, regs, False)
    return state


def reset(regs):
    """State once the release of rst_n has passed the synchroniser; the next rising() is the first decision."""
    return reset_state(np.asarray(regs, dtype=np.int64))


@njit
def rising(state, regs, early, div_count, hold):
    """One rising reference edge: early is the decision sampled on it, div_count the divided edges
    seen up to the falling edge before it (modulo 2^COUNT_BITS), hold the level of the hold pin."""
    early = 1 if early else 0
    enable = regs[REG_ENABLE]
    skip = regs[REG_SKIP]
    restart = state[RESTART]
    held = state[HOLD_SYNCED] != 0 or regs[REG_HOLD] != 0
    edge_count = state[COUNT_SYNCED]
    current = state[STATE]
    timer = state[TIMER]
    count = (edge_count - state[WINDOW_START]) & COUNT_MASK
    if current == SEARCH:
        length = FINAL_COUNT if state[BIT] == 0 else SEARCH_COUNT
    else:
        length = STEP_COUNT
    window_open = timer == SETTLE_EDGES - 1
    window_close = timer == SETTLE_EDGES - 1 + length

    # frequency step operands
    difference = count - state[COUNT_LOW]
    offset = STEP_COUNT - state[COUNT_LOW]
    magnitude = -offset if offset < 0 else offset
    subtract = state[REMAINDER] >= state[DIVISOR]
    if state[PHASE] == DIVIDE:
        quotient_next = ((state[QUOTIENT] << 1) | (1 if subtract else 0)) & ((1 << 18) - 1)
    else:
        quotient_next = 0
    stepped = STEP_BASE - quotient_next if state[NEGATIVE] else STEP_BASE + quotient_next
    retries = state[RETRIES]
    may_lower = state[BAND] != 0 and (retries == 0 or (state[DOWN] != 0 and retries != RETRY_LIMIT))
    may_raise = state[BAND] != 7 and (retries == 0 or (state[DOWN] == 0 and retries != RETRY_LIMIT))

    state_next = current
    band_next = state[BAND]
    timer_next = (timer + 1) & 1023
    window_next = state[WINDOW_START]
    bit_next = state[BIT]
    result_next = state[RESULT]
    phase_next = state[PHASE]
    count_low_next = state[COUNT_LOW]
    divisor_next = state[DIVISOR]
    remainder_next = state[REMAINDER]
    negative_next = state[NEGATIVE]
    lock_next = state[LOCK]
    error_next = state[ERROR]
    hold_miss_next = state[HOLD_MISS]
    loss_next = state[LOSS_COUNT]
    retries_next = retries
    down_next = state[DOWN]
    loop_run = False
    acc_load = False
    acc_value = CENTRE_CODE
    acquire_start = False
    acquire_adaptive = False
    begin_search = False
    begin_preset = False
    begin_acquire = False
    begin_step = False
    begin_retry = False
    retry_down = False
    step_band = state[BAND]
    failed = False

    if not enable:
        state_next = OFF
        lock_next = 0
    elif restart or current == OFF:
        error_next = 0
        hold_miss_next = 0
        lock_next = 0
        if skip:
            begin_preset = True
        elif current == OFF:
            state_next = BIAS
            timer_next = 0
        else:
            begin_search = True
    elif current == BIAS:
        if timer == BIAS_CYCLES - 1:
            begin_search = True
    elif current == SEARCH:
        if retries != 0:
            if timer == SETTLE_EDGES - 1:
                state_next = STEP
                timer_next = 0
        else:
            if window_open:
                window_next = edge_count
            if window_close:
                higher = 1 if count < length else 0
                result_next = state[RESULT] | (higher << state[BIT])
                timer_next = 0
                if state[BIT] == 0:
                    begin_step = True
                    step_band = result_next
                else:
                    bit_next = state[BIT] - 1
                    band_next = result_next | ((1 << bit_next) - 1)
    elif current == STEP:
        if state[PHASE] == DIVIDE:
            remainder_next = ((state[REMAINDER] - (state[DIVISOR] if subtract else 0)) << 1) & 8191
            if timer == DIVIDE_STEPS - 1:
                phase_next = CHECK
                acc_load = True
                if stepped <= 0 and may_lower:
                    begin_retry = True
                    retry_down = True
                elif stepped >= CODE_MAX and may_raise:
                    begin_retry = True
                elif stepped <= 0:
                    acc_value = 0
                    failed = state[BAND] != 0
                    begin_acquire = state[BAND] == 0
                elif stepped >= CODE_MAX:
                    acc_value = CODE_MAX
                    failed = state[BAND] != 7
                    begin_acquire = state[BAND] == 7
                else:
                    acc_value = stepped
                    begin_acquire = True
        else:
            if window_open:
                window_next = edge_count
            if window_close:
                timer_next = 0
                if state[PHASE] == CHECK:
                    band = state[BAND]
                    if (band == 0 and count > STEP_COUNT) or (band == 7 and count < STEP_COUNT):
                        failed = True
                    else:
                        phase_next = LOW
                        acc_load = True
                        acc_value = LOW_CODE
                elif state[PHASE] == LOW:
                    count_low_next = count
                    phase_next = HIGH
                    acc_load = True
                    acc_value = HIGH_CODE
                else:
                    if difference > 0 and magnitude >= 2 * difference and (may_lower if offset < 0 else may_raise):
                        begin_retry = True
                        retry_down = offset < 0
                    elif difference <= 0 or magnitude >= 2 * difference:
                        failed = True
                    else:
                        phase_next = DIVIDE
                        divisor_next = difference
                        remainder_next = magnitude
                        negative_next = 1 if offset < 0 else 0
    elif current == ACQUIRE or current == TRACK:
        if held:
            state_next = HOLD
            window_next = edge_count
            timer_next = 0
            hold_miss_next = 0
        else:
            loop_run = True
            if current == ACQUIRE and state[WEIGHT_EXP] > 1:
                window_next = edge_count
                timer_next = 0
            elif timer == LOCK_COUNT - 1:
                window_next = edge_count
                timer_next = 0
                if current == ACQUIRE:
                    if count != LOCK_COUNT:
                        begin_search = True
                    elif state[BOOST] == 0:
                        state_next = TRACK
                        lock_next = 1
                elif count != LOCK_COUNT:
                    loss_next = min(state[LOSS_COUNT] + 1, 255)
                    begin_search = True
    elif current == HOLD:
        if not held:
            state_next = ACQUIRE
            lock_next = 0
            acquire_start = True
            acquire_adaptive = True
            window_next = edge_count
            timer_next = 0
        elif timer == HOLD_COUNT - 1:
            window_next = edge_count
            timer_next = 0
            if abs(count - HOLD_COUNT) > HOLD_TOLERANCE:
                hold_miss_next = 1

    if failed:
        state_next = FAIL
        error_next = 1
        lock_next = 0
    if begin_retry:
        state_next = SEARCH
        step_band = state[BAND] - 1 if retry_down else state[BAND] + 1
        retries_next = retries + 1
        down_next = 1 if retry_down else 0
        timer_next = 0
    if begin_step:
        state_next = STEP
    if begin_step or begin_retry:
        band_next = step_band
        acc_load = True
        if step_band == 0:
            phase_next = CHECK
            acc_value = 0
        elif step_band == 7:
            phase_next = CHECK
            acc_value = CODE_MAX
        else:
            phase_next = LOW
            acc_value = LOW_CODE
    if begin_search:
        state_next = SEARCH
        band_next = 3
        bit_next = 2
        result_next = 0
        phase_next = CHECK
        retries_next = 0
        down_next = 0
        timer_next = 0
        lock_next = 0
        loop_run = False
        acc_load = True
        acc_value = CENTRE_CODE
    if begin_preset or begin_acquire:
        state_next = ACQUIRE
        acquire_start = True
        acquire_adaptive = begin_acquire
        acc_load = True
        window_next = edge_count
        timer_next = 0
    if begin_preset:
        band_next = regs[REG_BAND]
        acc_value = regs[REG_CODE] << 8

    # loop datapath
    if loop_run:
        weight_q = state[WEIGHT_EXP]
        run_q = state[RUN]
        doublings_q = state[DOUBLINGS]
        adaptive = state[CYCLE] >= regs[REG_ADAPT_OFF]
        sign_change = state[SEEN] != 0 and early != state[EARLY_PREVIOUS]
        overflow = adaptive and not sign_change and run_q == RUN_LAST
        exempt = state[SLEWING] != 0 and weight_q >= WEIGHT_MAX
        weight = weight_q
        run = (run_q + 1) & 7
        doublings = doublings_q
        if not adaptive:
            weight = _weight_preset(regs)
            run = 0
            doublings = 0
        elif sign_change:
            weight = max(weight_q - 1, 0)
            run = 1
            doublings = 0
        elif overflow:
            weight = WEIGHT_MAX if weight_q >= WEIGHT_MAX else weight_q + 1
            run = 0
            if not exempt:
                doublings = min(doublings_q + 1, DOUBLINGS_FOR_BOOST)
        trigger = overflow and not exempt and doublings == DOUBLINGS_FOR_BOOST
        at_one_last = CYCLES_AT_ONE_SHORT if state[SHORT_RETURN] else CYCLES_AT_ONE
        if not adaptive or trigger:
            at_one = 0
        elif weight != 0:
            at_one = state[AT_ONE]
        else:
            at_one = min(state[AT_ONE] + 1, at_one_last)
        if not adaptive:
            boost = 0
        elif trigger:
            boost = 1
        elif at_one == at_one_last:
            boost = 0
        else:
            boost = state[BOOST]

        ki = min(regs[REG_KI], GAIN_EXP_MAX)
        kr = min(regs[REG_KR], GAIN_EXP_MAX)
        acc = _saturated_step(state[ACC], 1 << (ki + weight), early)
        code = _saturated_step(acc, 1 << (kr + weight + boost), early)
        dac, residue = _sigma_delta(code, state[RESIDUE])

        state[CYCLE] = min(state[CYCLE] + 1, 255)
        state[SEEN] = 1
        state[EARLY_PREVIOUS] = early
        state[WEIGHT_EXP] = weight
        state[RUN] = run
        state[DOUBLINGS] = doublings
        state[AT_ONE] = at_one
        state[BOOST] = boost
        state[SLEWING] = 1 if (state[SLEWING] != 0 and weight >= SLEW_LAST) else 0
        state[ACC] = acc
        state[DAC_CODE] = dac
        state[RESIDUE] = residue
    else:
        if acquire_start:
            _load_loop(state, regs, acquire_adaptive)
        acc = acc_value if acc_load else state[ACC]
        dac, residue = _sigma_delta(acc, state[RESIDUE])
        state[ACC] = acc
        state[DAC_CODE] = dac
        state[RESIDUE] = residue

    state[STATE] = state_next
    state[BAND] = band_next
    state[TIMER] = timer_next
    state[WINDOW_START] = window_next
    state[BIT] = bit_next
    state[RESULT] = result_next
    state[PHASE] = phase_next
    state[COUNT_LOW] = count_low_next
    state[DIVISOR] = divisor_next
    state[REMAINDER] = remainder_next
    state[QUOTIENT] = quotient_next
    state[NEGATIVE] = negative_next
    settling = state_next == STEP and state[FAST] != 0 and not (current == STEP and window_open)
    state[FAST] = 1 if (state_next == BIAS or state_next == SEARCH or settling) else 0
    state[LOCK] = lock_next
    state[ERROR] = error_next
    state[HOLD_MISS] = hold_miss_next
    state[LOSS_COUNT] = loss_next
    state[RETRIES] = retries_next
    state[DOWN] = down_next

    # synchronisers
    state[HOLD_SYNCED] = state[HOLD_FIRST]
    state[HOLD_FIRST] = 1 if hold else 0
    state[COUNT_SYNCED] = state[COUNT_FIRST]
    state[COUNT_FIRST] = div_count & COUNT_MASK
    state[RESTART] = 0


@njit
def write(state, regs, address, data):
    """One APB write whose access phase ends on the edge of the last rising()."""
    restart = 0
    if address == CONTROL:
        div_sel = (data >> 1) & 3
        restart = 1 if ((data >> 4) & 1 or div_sel != regs[REG_DIV_SEL]) else 0
        regs[REG_ENABLE] = data & 1
        regs[REG_DIV_SEL] = div_sel
        regs[REG_HOLD] = (data >> 3) & 1
    elif address == GAINS:
        regs[REG_KI] = data & 15
        regs[REG_KR] = (data >> 4) & 15
    elif address == PRESETS:
        regs[REG_CODE] = data & 1023
        regs[REG_BAND] = (data >> 10) & 7
        regs[REG_WEIGHT] = (data >> 13) & 15
        regs[REG_ADAPT_OFF] = (data >> 17) & 255
        regs[REG_SKIP] = (data >> 25) & 1
        restart = 1
    state[RESTART] = restart


@njit
def status(state):
    """The status register as the RTL reads it."""
    return (state[STATE] | (state[BAND] << 3) | (state[DAC_CODE] << 6) | (state[WEIGHT_EXP] << 16)
            | (state[LOCK] << 20) | (state[ERROR] << 21) | (state[HOLD_MISS] << 22) | (state[LOSS_COUNT] << 24))
