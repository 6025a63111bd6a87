"""Bit-exact copy of the loop logic at reference-cycle granularity ("Loop logic", section "Python copy")."""
import numpy as np
from numba import njit

COUNT_BITS = 12
HALF_COUNT_BITS = 4
HALF_TOTAL_BITS = 9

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
EN = 10
# state array: inner registers
RESIDUE = 11
CYCLE = 12
SEEN = 13
EARLY_PREVIOUS = 14
RUN = 15
DOUBLINGS = 16
RETURN_COUNT = 17
BOOST = 18
TIMER = 19
WINDOW_START = 20
BIT = 21
RESULT = 22
PHASE = 23
COUNT_LOW = 24
DIVISOR = 25
REMAINDER = 26
QUOTIENT = 27
NEGATIVE = 28
HOLD_FIRST = 29
HOLD_SYNCED = 30
COUNT_FIRST = 31
COUNT_SYNCED = 32
RESTART = 33
SLEWING = 34
SHORT_RETURN = 35
RETRIES = 36
DOWN = 37
HALF_FIRST = 38
HALF_SYNCED = 39
WATCH = 40
RAIL = 41
QUALIFIED = 42
WATCHED = 43
HALF_PREVIOUS = 44
HALF_TOTAL = 45
ACC_HIGH = 46
ACC_LOW = 47
OPENING = 48
STATE_SIZE = 49

# frequency step phases
CHECK = 0
LOW = 1
HIGH = 2
DIVIDE = 3

WEIGHT_MAX = 8
ACQUIRE_WEIGHT = 8
GAIN_EXP_MAX = 12
# nine equal signs double w. with eight, w = 2 came often enough in a settled loop to lift the bandwidth to
# 20.4 MHz at half the rms at ff with R and C +15 %
RUN_LAST = 8
DOUBLINGS_FOR_BOOST = 3
RETURN_DECISIONS = 256
RETURN_DECISIONS_SHORT = 64
SLEW_LAST = 6
# an acquisition that starts near half a reference period from lock sees the detector's sign flip across
# the wrap, and halving w on those flips left it to slew 1.25 ns at w = 8 to 32, so w holds for the first
# decisions
OPENING_DECISIONS = 8
CODE_MAX = 1023 * 256
# the bias settles to 0.1 % within 140 ns at worst (ss, and ss at 0 C with R +15 %)
BIAS_CYCLES = 64
SETTLE_EDGES = 11
FINAL_CYCLES = 32
SEARCH_CYCLES = (22, 16, 13, 13)
SEARCH_EXPECTED = (66, 64, 65, 65)
FINAL_EXPECTED = (96, 128, 160, 160)
LOCK_COUNT = 64
HOLD_COUNT = 1024
HOLD_TOLERANCE = 2
DIVIDE_STEPS = 18
WATCH_LAST = 1023
RAIL_LAST = 255
SWING_LAST = 16
LOCK_WEIGHT_LAST = 2
CENTRE_CODE = 848 * 256
LOW_CODE = 256 * 256
HIGH_CODE = 768 * 256
STEP_BASE = 256 * 256
RETRY_LIMIT = 2
COUNT_MASK = (1 << COUNT_BITS) - 1
HALF_MASK = (1 << HALF_COUNT_BITS) - 1
HALF_TOTAL_MASK = (1 << HALF_TOTAL_BITS) - 1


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
    state[OPENING] = OPENING_DECISIONS if acquiring else 0
    state[SHORT_RETURN] = 1 if acquiring else 0
    state[RUN] = 0
    state[DOUBLINGS] = 0
    state[RETURN_COUNT] = 0
    state[BOOST] = 0


@njit
def synchroniser(state, first, synced, value):
    """wootick_synchroniser: two flops; returns what the second one shows before this edge."""
    shown = state[synced]
    state[synced] = state[first]
    state[first] = value
    return shown


@njit
def edge_counter(state, first, synced, captured, mask):
    """wootick_edge_counter: the count captured on the falling edge, through two flops."""
    return synchroniser(state, first, synced, captured & mask)


@njit
def edge_total(state, previous, total, read, mask, total_mask):
    """wootick_edge_counter's total: the short count's steps between two reads, added up."""
    step = (read - state[previous]) & mask
    count = (state[total] + step) & total_mask
    state[previous] = read
    state[total] = count
    return count


@njit
def sigma_delta(code, residue_q):
    """wootick_sigma_delta: returns the next residue and the dac code."""
    total = residue_q + (code & 255)
    rounded = (code >> 8) + (total >> 8)
    return total & 255, min(rounded, 1023)


@njit
def _saturated_step(base, step, down):
    if down:
        return 0 if step > base else base - step
    return min(base + step, CODE_MAX)


@njit
def loop_filter(early, acc_q, weight_exp, boost, ki_exp, kr_exp):
    """wootick_loop_filter: returns the next acc and the code before the sigma-delta."""
    ki_limited = min(ki_exp, GAIN_EXP_MAX)
    kr_limited = min(kr_exp, GAIN_EXP_MAX)
    acc_d = _saturated_step(acc_q, 1 << (ki_limited + weight_exp), early)
    code = _saturated_step(acc_d, 1 << (kr_limited + weight_exp + boost), early)
    return acc_d, code


@njit
def gain_adapt(early, adaptive, seen, early_q, weight_preset, weight_q, run_q, doublings_q, return_count_q, boost_q,
               slewing_q, short_return, opening_q):
    """wootick_gain_adapt: returns weight, run, doublings, return count, boost and slewing after the decision."""
    sign_change = seen != 0 and early != early_q
    overflow = adaptive and not sign_change and run_q == RUN_LAST

    # the opening slew at w_max is exempt from the boost until w first falls below 64
    exempt = slewing_q != 0 and weight_q >= WEIGHT_MAX

    weight_d = weight_q
    run_d = (run_q + 1) & 15
    doublings_d = doublings_q
    if not adaptive:
        weight_d = weight_preset
        run_d = 0
        doublings_d = 0
    elif sign_change:
        weight_d = weight_q if opening_q != 0 else max(weight_q - 1, 0)
        run_d = 1
        doublings_d = 0
    elif overflow:
        weight_d = WEIGHT_MAX if weight_q >= WEIGHT_MAX else weight_q + 1
        run_d = 0
        if not (exempt or doublings_q == DOUBLINGS_FOR_BOOST):
            doublings_d = doublings_q + 1
    slewing_d = 1 if (slewing_q != 0 and weight_d >= SLEW_LAST) else 0

    # kr boost
    trigger = overflow and not exempt and doublings_d == DOUBLINGS_FOR_BOOST
    return_last = RETURN_DECISIONS_SHORT if short_return else RETURN_DECISIONS
    return_weight = 1 if short_return else 0
    if not adaptive or trigger:
        return_count_d = 0
    elif weight_d > return_weight or return_count_q == return_last:
        return_count_d = return_count_q
    else:
        return_count_d = return_count_q + 1

    if not adaptive:
        boost_d = 0
    elif trigger:
        boost_d = 1
    elif return_count_d == return_last:
        boost_d = 0
    else:
        boost_d = boost_q
    return weight_d, run_d, doublings_d, return_count_d, boost_d, slewing_d


@njit
def loop_step(state, regs, early, adaptive):
    """wootick_loop_step: the loop state after one decision, written into state."""
    weight, run, doublings, return_count, boost, slewing = gain_adapt(
        early, adaptive, state[SEEN], state[EARLY_PREVIOUS], _weight_preset(regs), state[WEIGHT_EXP], state[RUN],
        state[DOUBLINGS], state[RETURN_COUNT], state[BOOST], state[SLEWING], state[SHORT_RETURN],
        state[OPENING])
    acc, code = loop_filter(early, state[ACC], weight, boost, regs[REG_KI], regs[REG_KR])
    residue, dac = sigma_delta(code, state[RESIDUE])

    state[CYCLE] = min(state[CYCLE] + 1, 255)
    state[SEEN] = 1
    state[EARLY_PREVIOUS] = early
    state[WEIGHT_EXP] = weight
    state[RUN] = run
    state[DOUBLINGS] = doublings
    state[RETURN_COUNT] = return_count
    state[BOOST] = boost
    state[SLEWING] = slewing
    state[OPENING] = max(state[OPENING] - 1, 0)
    state[ACC] = acc
    state[DAC_CODE] = dac
    state[RESIDUE] = residue


@njit
def sequencer(state, regs, edge_count, half_count, hold):
    """wootick_sequencer: updates its registers in state and returns loop_run, acc_load, acc_value,
    acquire_start and acquire_adaptive."""
    enable = regs[REG_ENABLE]
    skip = regs[REG_SKIP]
    select = regs[REG_DIV_SEL]
    state_q = state[STATE]
    band_q = state[BAND]
    timer_q = state[TIMER]
    bit_q = state[BIT]
    phase_q = state[PHASE]
    acc_q = state[ACC]

    count = (edge_count - state[WINDOW_START]) & COUNT_MASK
    half_window = (half_count - state[WINDOW_START]) & HALF_TOTAL_MASK
    final_expected = FINAL_EXPECTED[select]
    searching = state_q == SEARCH and bit_q != 0
    length = SEARCH_CYCLES[select] if searching else FINAL_CYCLES
    expected = SEARCH_EXPECTED[select] if searching else final_expected
    window_open = timer_q == SETTLE_EDGES - 1
    window_close = timer_q == SETTLE_EDGES - 1 + length

    # frequency step operands
    difference = half_window - state[COUNT_LOW]
    offset = final_expected - state[COUNT_LOW]
    offset_negative = offset < 0
    magnitude = -offset if offset_negative else offset
    subtract = state[REMAINDER] >= state[DIVISOR]
    quotient_d = ((state[QUOTIENT] << 1) | (1 if subtract else 0)) & ((1 << 18) - 1) if phase_q == DIVIDE else 0
    stepped = STEP_BASE - quotient_d if state[NEGATIVE] else STEP_BASE + quotient_d
    below_rail = stepped <= 0
    above_rail = stepped >= CODE_MAX
    slope = difference

    # the quotient must stay below 2, or the step would leave acc on a rail
    rising_slope = difference > 0
    too_far = magnitude >= 2 * slope
    unusable = not rising_slope or too_far

    retries_q = state[RETRIES]
    may_lower = band_q != 0 and (retries_q == 0 or (state[DOWN] != 0 and retries_q != RETRY_LIMIT))
    may_raise = band_q != 7 and (retries_q == 0 or (state[DOWN] == 0 and retries_q != RETRY_LIMIT))

    # swing of acc's integer part over the lock window so far
    acc_code = acc_q >> 8
    window_high = max(acc_code, state[ACC_HIGH])
    window_low = min(acc_code, state[ACC_LOW])
    wide = window_high - window_low > SWING_LAST

    at_low_rail = acc_q == 0
    at_rail = at_low_rail or acc_q == CODE_MAX
    low_half = acc_q < 512 * 256

    state_d = state_q
    band_d = band_q
    timer_d = (timer_q + 1) & 1023
    window_start_d = state[WINDOW_START]
    bit_d = bit_q
    result_d = state[RESULT]
    phase_d = phase_q
    count_low_d = state[COUNT_LOW]
    divisor_d = state[DIVISOR]
    remainder_d = state[REMAINDER]
    negative_d = state[NEGATIVE]
    lock_d = state[LOCK]
    error_d = state[ERROR]
    hold_miss_d = state[HOLD_MISS]
    loss_count_d = state[LOSS_COUNT]
    retries_d = retries_q
    down_d = state[DOWN]
    watch_d = state[WATCH]
    rail_d = state[RAIL]
    qualified_d = state[QUALIFIED]
    watched_d = state[WATCHED]
    acc_high_d = window_high
    acc_low_d = window_low
    loop_run = False
    acc_load = False
    acc_value = CENTRE_CODE
    acquire_start = False
    acquire_adaptive = False
    false_lock = False
    resting = False
    timeout = False
    begin_search = False
    search_again = False
    begin_preset = False
    begin_acquire = False
    begin_step = False
    begin_retry = False
    retry_down = False
    watchdog = False
    step_band = band_q
    failed = False

    if not enable:
        state_d = OFF
        lock_d = 0
    elif state_q == OFF:
        # every start through enable waits for the bias, and a preset start shows its band and code meanwhile
        error_d = 0
        hold_miss_d = 0
        lock_d = 0
        state_d = BIAS
        timer_d = 0
        if skip:
            band_d = regs[REG_BAND]
            acc_load = True
            acc_value = regs[REG_CODE] << 8
    elif state[RESTART] and state_q != BIAS:
        error_d = 0
        hold_miss_d = 0
        lock_d = 0
        if skip:
            begin_preset = True
        else:
            begin_search = True
    elif state_q == BIAS:
        if timer_q == BIAS_CYCLES - 1:
            if skip:
                begin_preset = True
            else:
                begin_search = True

    # successive approximation, each count taken on the lower band of the boundary
    elif state_q == SEARCH:
        if retries_q != 0:
            if timer_q == SETTLE_EDGES - 1:
                state_d = STEP
                timer_d = 0
        else:
            if window_open:
                window_start_d = half_count
            if window_close:
                higher = 1 if half_window < expected else 0
                result_d = state[RESULT] | (higher << bit_q)
                timer_d = 0
                if bit_q == 0:
                    begin_step = True
                    step_band = result_d
                else:
                    bit_d = bit_q - 1
                    band_d = result_d | ((1 << bit_d) - 1)

    elif state_q == STEP:
        if phase_q == DIVIDE:
            remainder_d = ((state[REMAINDER] - (state[DIVISOR] if subtract else 0)) << 1) & 1023
            if timer_q == DIVIDE_STEPS - 1:
                phase_d = CHECK
                acc_load = True
                if below_rail and may_lower:
                    begin_retry = True
                    retry_down = True
                elif above_rail and may_raise:
                    begin_retry = True
                elif below_rail:
                    acc_value = 0
                    failed = band_q != 0
                    begin_acquire = band_q == 0
                elif above_rail:
                    acc_value = CODE_MAX
                    failed = band_q != 7
                    begin_acquire = band_q == 7
                else:
                    acc_value = stepped
                    begin_acquire = True
        else:
            if window_open:
                window_start_d = half_count
            if window_close:
                timer_d = 0
                if phase_q == CHECK:
                    if (band_q == 0 and half_window > final_expected) or (band_q == 7 and half_window < final_expected):
                        failed = True
                    else:
                        phase_d = LOW
                        acc_load = True
                        acc_value = LOW_CODE
                elif phase_q == LOW:
                    count_low_d = half_window
                    phase_d = HIGH
                    acc_load = True
                    acc_value = HIGH_CODE
                else:
                    if rising_slope and too_far and (may_lower if offset_negative else may_raise):
                        begin_retry = True
                        retry_down = offset_negative
                    elif unusable:
                        failed = True
                    else:
                        phase_d = DIVIDE
                        divisor_d = slope
                        remainder_d = magnitude
                        negative_d = 1 if offset_negative else 0

    elif state_q == ACQUIRE:
        if hold:
            state_d = HOLD
            window_start_d = edge_count
            timer_d = 0
            hold_miss_d = 0
        else:
            loop_run = True
            watch_d = (state[WATCH] + 1) & 1023
            rail_d = (state[RAIL] + 1) & 255 if at_rail else 0

            # a window restarts while w is above 4, so it closes on 64 edges at w <= 4
            if state[WEIGHT_EXP] > LOCK_WEIGHT_LAST:
                window_start_d = edge_count
                timer_d = 0
                qualified_d = 0
                acc_high_d = acc_code
                acc_low_d = acc_code
            elif timer_q == LOCK_COUNT - 1:
                window_start_d = edge_count
                timer_d = 0
                false_lock = count != LOCK_COUNT
                qualified_d = 0 if false_lock else 1
                acc_high_d = acc_code
                acc_low_d = acc_code

            resting = at_rail and state[RAIL] == RAIL_LAST
            timeout = state[WATCH] == WATCH_LAST

            # the boost returns alongside the window, so lock follows whichever ends later
            if false_lock or resting or timeout:
                watchdog = True
            elif qualified_d and state[BOOST] == 0:
                state_d = TRACK
                lock_d = 1

    elif state_q == TRACK:
        if hold:
            state_d = HOLD
            window_start_d = edge_count
            timer_d = 0
            hold_miss_d = 0
        else:
            loop_run = True
            if timer_q == LOCK_COUNT - 1:
                window_start_d = edge_count
                timer_d = 0
                acc_high_d = acc_code
                acc_low_d = acc_code
            if (timer_q == LOCK_COUNT - 1 and count != LOCK_COUNT) or wide:
                loss_count_d = min(state[LOSS_COUNT] + 1, 255)
                begin_search = True

    elif state_q == HOLD:
        if not hold:
            state_d = ACQUIRE
            lock_d = 0
            acquire_start = True
            acquire_adaptive = True
            window_start_d = edge_count
            timer_d = 0
            watch_d = 0
            rail_d = 0
            qualified_d = 0
            watched_d = 0
        elif timer_q == HOLD_COUNT - 1:
            window_start_d = edge_count
            timer_d = 0
            if abs(count - HOLD_COUNT) > HOLD_TOLERANCE:
                hold_miss_d = 1

    # one more calibration for an acquisition that neither locks nor settles
    if watchdog:
        if state[WATCHED]:
            failed = True
        elif false_lock:
            search_again = True
            begin_search = True
        else:
            retry_down = at_low_rail if resting else low_half
            if band_q == (0 if retry_down else 7):
                failed = True
            else:
                begin_retry = True

    if failed:
        state_d = FAIL
        error_d = 1
        lock_d = 0

    # a retry moves one band and shows search
    if begin_retry:
        state_d = SEARCH
        step_band = band_q - 1 if retry_down else band_q + 1
        retries_d = 1 if watchdog else retries_q + 1
        down_d = 1 if retry_down else 0
        watched_d = 1 if (state[WATCHED] or watchdog) else 0
        timer_d = 0
        loop_run = False

    if begin_step:
        state_d = STEP

    if begin_step or begin_retry:
        band_d = step_band
        acc_load = True
        if step_band == 0:
            phase_d = CHECK
            acc_value = 0
        elif step_band == 7:
            phase_d = CHECK
            acc_value = CODE_MAX
        else:
            phase_d = LOW
            acc_value = LOW_CODE

    if begin_search:
        state_d = SEARCH
        band_d = 3
        bit_d = 2
        result_d = 0
        phase_d = CHECK
        retries_d = 0
        down_d = 0
        watched_d = 1 if search_again else 0
        timer_d = 0
        lock_d = 0
        loop_run = False
        acc_load = True
        acc_value = CENTRE_CODE

    if begin_preset or begin_acquire:
        state_d = ACQUIRE
        acquire_start = True
        acquire_adaptive = begin_acquire
        acc_load = True
        window_start_d = edge_count
        timer_d = 0
        watch_d = 0
        rail_d = 0
        qualified_d = 0

    if begin_preset:
        band_d = regs[REG_BAND]
        acc_value = regs[REG_CODE] << 8
        watched_d = 0

    # the first lock window opens on the acc that acquisition starts from
    if acquire_start:
        acc_high_d = (acc_value if acc_load else acc_q) >> 8
        acc_low_d = acc_high_d

    # fast is high in off and stays high in the step until its first window opens
    settling = state_d == STEP and state[FAST] != 0 and not (state_q == STEP and window_open)
    fast_d = 1 if (state_d == OFF or state_d == BIAS or state_d == SEARCH or settling) else 0

    state[STATE] = state_d
    state[BAND] = band_d
    state[TIMER] = timer_d
    state[WINDOW_START] = window_start_d
    state[BIT] = bit_d
    state[RESULT] = result_d
    state[PHASE] = phase_d
    state[COUNT_LOW] = count_low_d
    state[DIVISOR] = divisor_d
    state[REMAINDER] = remainder_d
    state[QUOTIENT] = quotient_d
    state[NEGATIVE] = negative_d
    state[RETRIES] = retries_d
    state[DOWN] = down_d
    state[WATCH] = watch_d
    state[RAIL] = rail_d
    state[QUALIFIED] = qualified_d
    state[WATCHED] = watched_d
    state[ACC_HIGH] = acc_high_d
    state[ACC_LOW] = acc_low_d
    state[FAST] = fast_d
    state[LOCK] = lock_d
    state[ERROR] = error_d
    state[HOLD_MISS] = hold_miss_d
    state[LOSS_COUNT] = loss_count_d
    return loop_run, acc_load, acc_value, acquire_start, acquire_adaptive


@njit
def reset_state(regs):
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    enable = regs[REG_ENABLE]
    skip = regs[REG_SKIP]
    state[STATE] = OFF if enable == 0 else (ACQUIRE if skip else BIAS)
    state[BAND] = regs[REG_BAND]
    state[BIT] = 2
    state[PHASE] = CHECK
    state[FAST] = 0 if (enable and skip) else 1
    state[EN] = enable
    state[ACC] = regs[REG_CODE] << 8
    state[DAC_CODE] = regs[REG_CODE]
    state[ACC_HIGH] = regs[REG_CODE]
    state[ACC_LOW] = regs[REG_CODE]
    _load_loop(state, regs, False)
    return state


def reset(regs):
    """State once the release of rst_n has passed the synchroniser; the next rising() is the first decision."""
    return reset_state(np.asarray(regs, dtype=np.int64))


@njit
def rising(state, regs, early, div_count, half_count, hold):
    """wootick_logic at one rising reference edge: early is the decision sampled on it, div_count and
    half_count the divided and half-rate edges seen up to the falling edge before it (modulo 2^COUNT_BITS
    and 2^HALF_COUNT_BITS), hold the level of the hold pin."""
    early = 1 if early else 0
    held = state[HOLD_SYNCED] != 0 or regs[REG_HOLD] != 0
    edge_count = edge_counter(state, COUNT_FIRST, COUNT_SYNCED, div_count, COUNT_MASK)
    half_read = edge_counter(state, HALF_FIRST, HALF_SYNCED, half_count, HALF_MASK)
    half = edge_total(state, HALF_PREVIOUS, HALF_TOTAL, half_read, HALF_MASK, HALF_TOTAL_MASK)
    synchroniser(state, HOLD_FIRST, HOLD_SYNCED, 1 if hold else 0)

    loop_run, acc_load, acc_value, acquire_start, acquire_adaptive = sequencer(state, regs, edge_count, half, held)
    if loop_run:
        loop_step(state, regs, early, state[CYCLE] >= regs[REG_ADAPT_OFF])
    else:
        if acquire_start:
            _load_loop(state, regs, acquire_adaptive)
        acc = acc_value if acc_load else state[ACC]
        residue, dac = sigma_delta(acc, state[RESIDUE])
        state[ACC] = acc
        state[DAC_CODE] = dac
        state[RESIDUE] = residue
    state[EN] = regs[REG_ENABLE]
    state[RESTART] = 0


@njit
def write(state, regs, address, data):
    """wootick_registers: one APB write whose access phase ends on the edge of the last rising()."""
    restart = 0
    if address == CONTROL:
        div_sel = (data >> 1) & 3
        restart = 1 if ((data >> 4) & 1 or div_sel != regs[REG_DIV_SEL]) else 0
        regs[REG_ENABLE] = data & 1
        regs[REG_DIV_SEL] = div_sel
        regs[REG_HOLD] = (data >> 3) & 1
        state[EN] = regs[REG_ENABLE]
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
