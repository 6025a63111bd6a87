"""Cycle-exact copy of the strobe logic at reference-cycle granularity ("Loop logic", sections "Strobe logic" and
"Python copy")."""
import numpy as np
from numba import njit

# strobe states
OFF = 0
WAIT = 1
COARSE = 2
NEAR = 3
TRACK = 4
HOLD = 5
RESUME = 6

# state array: outputs
CODE = 0
RANGE = 1
QLOCK = 2
STATE = 3
DECISIONS = 4
# state array: inner registers
STEP = 5
LATE_PREVIOUS = 6
SEEN = 7
RUN = 8
COUNT = 9
GROUP = 10
VOTES = 11
RESUME_STATE = 12
STATE_SIZE = 13

# the search starts at the minimum delay, which lies between a third of a period and one period
MINIMUM_DELAY = 1023
CODE_MAX = 1023
COARSE_STEP = 64
NEAR_STEP = 32
# a preset lies at most a third of a period above the minimum delay
PRESET_FLOOR = 384
LOCK_DECISIONS = 32
RUN_LAST = 4
GROUP_LAST = 2
DECISIONS_MAX = 4095

STRAPS = {"strobe_enable": 1, "strobe_skip": 0, "strobe_code": MINIMUM_DELAY, "div_sel": 1, "enable": 1}


@njit
def moved(code, step, up):
    """Saturating step of the code."""
    if up:
        return min(code + step, CODE_MAX)
    return 0 if step > code else code - step


@njit
def reset_state(enable, strobe_enable, skip, code, div_sel):
    """State once the release of rst_n has passed the synchroniser; skip and code are taken at the start."""
    state = np.zeros(STATE_SIZE, dtype=np.int64)
    state[STATE] = WAIT if (enable and strobe_enable) else OFF
    state[CODE] = MINIMUM_DELAY
    state[RANGE] = div_sel & 3
    state[STEP] = COARSE_STEP
    state[RESUME_STATE] = OFF
    return state


@njit
def _start(state):
    state[DECISIONS] = 0
    state[SEEN] = 0
    state[RUN] = 0
    state[COUNT] = 0
    state[GROUP] = 0
    state[VOTES] = 0


@njit
def rising(state, late, far, over, lock, hold, restart, enable, strobe_enable, skip, code, div_sel):
    """wootick_strobe at one rising reference edge, with every input as sampled on it."""
    late = 1 if late else 0
    state_q = state[STATE]
    code_q = state[CODE]
    step_q = state[STEP]

    if not (enable and strobe_enable):
        state[STATE] = OFF
        state[CODE] = MINIMUM_DELAY
        state[RANGE] = div_sel & 3
        state[QLOCK] = 0
        return
    if restart or state_q == OFF:
        state[STATE] = WAIT
        state[CODE] = MINIMUM_DELAY
        state[RANGE] = div_sel & 3
        state[QLOCK] = 0
        return

    # a preset start shows its code while it waits
    if state_q == WAIT:
        state[CODE] = max(code & 1023, PRESET_FLOOR) if skip else MINIMUM_DELAY
        state[RANGE] = div_sel & 3
        if lock and not hold:
            _start(state)
            if skip:
                state[STATE] = NEAR
                state[STEP] = NEAR_STEP
            else:
                state[STATE] = COARSE
                state[STEP] = COARSE_STEP

    elif state_q == COARSE or state_q == NEAR or state_q == TRACK:
        if hold:
            state[STATE] = HOLD
            state[RESUME_STATE] = state_q
        elif not lock:
            state[STATE] = WAIT
            state[CODE] = MINIMUM_DELAY
            state[QLOCK] = 0
        else:
            state[DECISIONS] = min(state[DECISIONS] + 1, DECISIONS_MAX)
            majority = state[VOTES] + late
            if far and state_q == TRACK:
                state[STATE] = COARSE
                state[CODE] = MINIMUM_DELAY
                state[QLOCK] = 0
                state[STEP] = COARSE_STEP
                state[DECISIONS] = 0
            elif far:
                state[STATE] = COARSE
                state[STEP] = COARSE_STEP
                state[CODE] = moved(code_q, COARSE_STEP, over)
            elif state_q == TRACK:
                if state[GROUP] == GROUP_LAST:
                    state[CODE] = moved(code_q, 1, majority >= 2)
                    state[GROUP] = 0
                    state[VOTES] = 0
                else:
                    state[GROUP] += 1
                    state[VOTES] = majority
            else:
                # the decision that leaves the coarse search is the first of the near band
                seen = state[SEEN] != 0
                reversal = seen and late != state[LATE_PREVIOUS]
                if seen and not reversal:
                    run = state[RUN] if state[RUN] > RUN_LAST else state[RUN] + 1
                else:
                    run = 1
                if state_q == COARSE:
                    step = NEAR_STEP
                elif reversal and step_q != 1:
                    step = step_q >> 1
                else:
                    step = step_q
                state[CODE] = moved(code_q, step, late)
                state[STATE] = NEAR
                state[STEP] = step
                state[LATE_PREVIOUS] = late
                state[SEEN] = 1
                state[RUN] = 1 if state_q == COARSE else run
                count = 0
                if step == 1 and state_q == NEAR:
                    count = 0 if run > RUN_LAST else state[COUNT] + 1
                    if count == LOCK_DECISIONS:
                        state[STATE] = TRACK
                        state[QLOCK] = 1
                        state[GROUP] = 0
                        state[VOTES] = 0
                state[COUNT] = count

    elif state_q == HOLD:
        if not hold:
            state[STATE] = RESUME
            state[QLOCK] = 0

    # the lock flag falls at the release of hold, so the line stays frozen until it rises again
    elif state_q == RESUME:
        if hold:
            state[STATE] = HOLD
        elif lock:
            state[STATE] = state[RESUME_STATE]
            state[QLOCK] = 1 if state[RESUME_STATE] == TRACK else 0
            state[SEEN] = 0
            state[RUN] = 0
            state[COUNT] = 0
            state[GROUP] = 0
            state[VOTES] = 0

    else:
        state[STATE] = WAIT


def outputs(state):
    return dict(code=int(state[CODE]), range=int(state[RANGE]), qlock=int(state[QLOCK]), state=int(state[STATE]),
                decisions=int(state[DECISIONS]))


def status(state):
    """The strobe status register as the RTL reads it."""
    return (int(state[CODE]) | (int(state[QLOCK]) << 10) | (int(state[STATE]) << 11) | (int(state[RANGE]) << 14)
            | (int(state[DECISIONS]) << 16))


class StrobeLogic:
    """The strobe logic edge by edge, with the strobe register fields and control.enable held between calls."""

    def __init__(self, **straps):
        self.reset(**straps)

    def reset(self, **straps):
        unknown = set(straps) - set(STRAPS)
        if unknown:
            raise KeyError(f"no strap {sorted(unknown)}")
        values = {**STRAPS, **straps}
        self.enable = int(values["enable"]) & 1
        self.strobe_enable = int(values["strobe_enable"]) & 1
        self.strobe_skip = int(values["strobe_skip"]) & 1
        self.strobe_code = int(values["strobe_code"]) & 1023
        self.div_sel = int(values["div_sel"]) & 3
        self.state = reset_state(self.enable, self.strobe_enable, self.strobe_skip, self.strobe_code, self.div_sel)
        return outputs(self.state)

    def rising(self, late, far, over, lock, hold, div_sel=None, restart=0, enable=None, strobe_enable=None,
               strobe_skip=None, strobe_code=None):
        if div_sel is not None:
            self.div_sel = int(div_sel) & 3
        if enable is not None:
            self.enable = int(enable) & 1
        if strobe_enable is not None:
            self.strobe_enable = int(strobe_enable) & 1
        if strobe_skip is not None:
            self.strobe_skip = int(strobe_skip) & 1
        if strobe_code is not None:
            self.strobe_code = int(strobe_code) & 1023
        rising(self.state, 1 if late else 0, 1 if far else 0, 1 if over else 0, 1 if lock else 0, 1 if hold else 0,
               1 if restart else 0, self.enable, self.strobe_enable, self.strobe_skip, self.strobe_code, self.div_sel)
        return outputs(self.state)
