import copy
import math
from dataclasses import dataclass, field

import numba
import numpy as np

F_REF = 400e6
T_REF = 1 / F_REF
CODES = 1024
BANDS = 8
DIVIDE_SELECT = {6: 0, 8: 1, 10: 2}
MAX_EDGES = 8
MAX_HALF_EDGES = 16

# switching points of the segmented dac: a unit or h0 where L passes 7 to 8, h1 where L passes 23 to 24
SWITCH_CODES = np.sort(np.concatenate((32 * np.arange(32) + 8, 32 * np.arange(32) + 24)))


class ModelError(Exception):
    pass


def _extended_interp(x, points, values):
    inside = np.interp(x, points, values)
    low_slope = (values[1] - values[0]) / (points[1] - points[0])
    high_slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
    inside = np.where(x < points[0], values[0] + low_slope * (x - points[0]), inside)
    return np.where(x > points[-1], values[-1] + high_slope * (x - points[-1]), inside)


@dataclass
class BiasNoise:
    frequency_hz: np.ndarray
    current_a_per_rthz: np.ndarray
    gain_hz_per_a: float

    def __post_init__(self):
        self.frequency_hz = np.asarray(self.frequency_hz, dtype=float)
        self.current_a_per_rthz = np.asarray(self.current_a_per_rthz, dtype=float)
        if (self.frequency_hz.ndim != 1 or self.frequency_hz.size < 2
                or self.frequency_hz.shape != self.current_a_per_rthz.shape):
            raise ModelError("bias noise needs matching frequency and current arrays of two points or more")
        if np.any(np.diff(self.frequency_hz) <= 0) or self.frequency_hz[0] <= 0:
            raise ModelError("bias noise frequencies must be positive and increasing")
        if not (np.all(np.isfinite(self.current_a_per_rthz)) and np.all(self.current_a_per_rthz > 0)):
            raise ModelError("bias noise currents must be positive and finite")
        if not (math.isfinite(self.gain_hz_per_a) and self.gain_hz_per_a > 0):
            raise ModelError(f"oscillator gain {self.gain_hz_per_a} Hz/A is not positive")

    def current(self, frequency):
        # log-log interpolation, held flat beyond the simulated points
        logf = np.log(np.clip(frequency, self.frequency_hz[0], self.frequency_hz[-1]))
        return np.exp(np.interp(logf, np.log(self.frequency_hz), np.log(self.current_a_per_rthz)))

    def fm_density(self, frequency):
        """One-sided frequency-noise density of the oscillator, Hz^2/Hz."""
        return (self.gain_hz_per_a * self.current(frequency)) ** 2


class NoiseTable:
    """A one-sided density on a rising frequency grid, interpolated in log-log and held flat beyond it."""

    def __init__(self, frequency_hz, density, name="noise"):
        self.frequency_hz = np.asarray(frequency_hz, dtype=float)
        self.density = np.asarray(density, dtype=float)
        self.name = name
        if (self.frequency_hz.ndim != 1 or self.frequency_hz.size < 2
                or self.frequency_hz.shape != self.density.shape):
            raise ModelError(f"{name} needs matching frequency and density arrays of two points or more")
        if np.any(np.diff(self.frequency_hz) <= 0) or self.frequency_hz[0] <= 0:
            raise ModelError(f"{name} frequencies must be positive and increasing")
        if not (np.all(np.isfinite(self.density)) and np.all(self.density > 0)):
            raise ModelError(f"{name} densities must be positive and finite")

    def __call__(self, frequency):
        logf = np.log(np.clip(frequency, self.frequency_hz[0], self.frequency_hz[-1]))
        return np.exp(np.interp(logf, np.log(self.frequency_hz), np.log(self.density)))


@dataclass
class Params:
    band_codes: np.ndarray
    band_hz: np.ndarray
    msb_step_error_lsb: np.ndarray | None = None
    msb_step_codes: np.ndarray = field(default_factory=lambda: SWITCH_CODES.copy())
    fine_slopes: tuple = ()
    detector_offset_s: float = 20e-12
    detector_sigma_s: float = 1e-12
    metastable_s: float = 0.1e-12
    ref_jitter_s: float = 0.3e-12
    vbp_tau_s: float = 2.5e-9
    white_fm_hz2_per_hz: float = 0.0
    bias_noise: BiasNoise | None = None
    # further oscillator noise: frequency noise in Hz^2/Hz, and edge-time noise in s^2/Hz of the output
    fm_noise: tuple = ()
    pm_noise: tuple = ()
    fm_scale: float = 1.0
    bias_settling_s: float = 0.0
    bias_filter_tau_s: float = 4e-6
    # after fast falls: the step that it injects, and the leakage offset that the filter walks toward
    fast_kick: float = 0.0
    walk: float = 0.0
    walk_tau_s: float = 150e-6

    def __post_init__(self):
        self.band_codes = np.asarray(self.band_codes, dtype=float)
        self.band_hz = np.asarray(self.band_hz, dtype=float)
        codes = self.band_codes
        if codes.ndim != 1 or codes.size < 2 or np.any(np.diff(codes) <= 0):
            raise ModelError("band codes must be an increasing list of two codes or more")
        if codes[0] != 0 or codes[-1] != CODES - 1:
            raise ModelError(f"band codes must span 0 to {CODES - 1}, got {codes[0]:.0f} to {codes[-1]:.0f}")
        if self.band_hz.shape != (BANDS, codes.size):
            raise ModelError(f"band table must be {BANDS} x {codes.size}, got {self.band_hz.shape}")
        if not (np.all(np.isfinite(self.band_hz)) and np.all(self.band_hz > 0)):
            raise ModelError("band table holds a frequency that is not positive and finite")
        if np.any(np.diff(self.band_hz, axis=1) <= 0):
            raise ModelError("band table does not rise with code in every band")
        if self.msb_step_error_lsb is not None:
            self.msb_step_error_lsb = np.asarray(self.msb_step_error_lsb, dtype=float)
            self.msb_step_codes = np.asarray(self.msb_step_codes, dtype=int)
            if self.msb_step_error_lsb.shape != self.msb_step_codes.shape:
                raise ModelError("msb step errors and their codes differ in length")
        for name in ("detector_sigma_s", "metastable_s", "ref_jitter_s", "white_fm_hz2_per_hz", "bias_settling_s"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} = {value} must be finite and not negative")
        if not (math.isfinite(self.fm_scale) and self.fm_scale > 0):
            raise ModelError(f"fm_scale = {self.fm_scale} must be positive")
        for name in ("fast_kick", "walk"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"{name} = {getattr(self, name)} must be finite")
        for name in ("vbp_tau_s", "bias_filter_tau_s", "walk_tau_s"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} = {value} must be positive")

    def frequency_table(self):
        """Ring frequency for every band and code, 8 x 1024, in Hz."""
        code = np.arange(CODES, dtype=float)
        if self.msb_step_error_lsb is not None:
            code = code + np.array([self.msb_step_error_lsb[self.msb_step_codes <= c].sum() for c in range(CODES)])
        table = np.array([_extended_interp(code, self.band_codes, self.band_hz[band]) for band in range(BANDS)])

        # a measured local slope replaces the table's near its code and blends back over 128 codes
        for band, centre, slope in self.fine_slopes:
            index = np.arange(CODES)
            table_slope = np.gradient(table[band])[int(centre)]
            blend = np.clip(1 - np.abs(index - centre) / 128, 0, None)
            table[band] += (slope - table_slope) * (index - centre) * blend
        return table

    def fm_density(self, frequency):
        density = np.full_like(np.asarray(frequency, dtype=float), self.white_fm_hz2_per_hz)
        if self.bias_noise is not None:
            density = density + self.bias_noise.fm_density(frequency)
        for table in self.fm_noise:
            density = density + table(frequency)
        return self.fm_scale * density

    def cycle_fm_density(self, frequency, f_out):
        """Density of the per-cycle frequency deviation that the plant integrates (Hz^2/Hz).

        Edge-time noise enters through the exact first difference of one reference cycle, so that the
        summed phase holds its density at every sample however close to half the reference rate."""
        frequency = np.asarray(frequency, dtype=float)
        density = self.fm_density(frequency)
        difference = (2 * np.sin(np.pi * frequency * T_REF) / T_REF) ** 2
        for table in self.pm_noise:
            density = density + f_out ** 2 * difference * table(frequency)
        return density

    def vector(self):
        return np.array([self.detector_offset_s, self.detector_sigma_s, self.metastable_s, self.ref_jitter_s,
                         self.vbp_tau_s, self.bias_settling_s, self.bias_filter_tau_s, self.fast_kick,
                         self.walk, self.walk_tau_s])


OFFSET, SIGMA, METASTABLE, REF_JITTER, VBP_TAU, BIAS_SETTLING, FILTER_TAU, FAST_KICK, WALK, WALK_TAU = range(10)

# plant state
CYCLE, TIME, PHASE, BAND_ERROR, BIAS_ERROR, WALK_OFFSET, WALK_ACTIVE, LAST_BAND, LAST_FAST, FREQUENCY = range(10)
PLANT_STATE = 10


SYNTHETIC_BASE_HZ = 1.658e9
SYNTHETIC_STEP = 1.165


def synthetic_params(spread=1.0):
    """Tables of the model's own, shaped as the tuning plan with its widest band step, scaled by spread.

    The span of 3.58:1 is centred on spreads 0.65 to 1.5, so band 7's top clears 4.0 GHz by 3 % down to a
    spread of 0.694 and band 0's bottom clears 2.4 GHz by 3 % up to 1.405."""
    if not 0.5 <= spread <= 2.0:
        raise ModelError(f"spread {spread} lies outside 0.5 to 2.0")
    codes = np.array([0, 256, 512, 768, 1023], dtype=float)
    x = codes / (CODES - 1)
    shape = 1 + 0.23 * x - 0.02 * x * (1 - x)
    band_hz = np.array([SYNTHETIC_BASE_HZ * spread * SYNTHETIC_STEP ** band * shape for band in range(BANDS)])
    errors = np.random.default_rng(7).normal(0, 0.15, SWITCH_CODES.size)

    # ring near -94 dBc/Hz at 1 MHz (white fm 2 f^2 L), chain 0.44 nA/rtHz with a 200 kHz flicker corner
    # behind a 20 kHz filter, and 5 pA/rtHz from the band legs and dac after it
    # a kick of about +1 lsb and a walk of about -2 lsb at the 3.2 GHz slope (2.0e-4 of f a code)
    frequency = np.logspace(3, 9, 61)
    chain = 0.44e-9 * np.sqrt(1 + 200e3 / frequency) / np.sqrt(1 + (frequency / 20e3) ** 2)
    current = np.sqrt(chain ** 2 + 5e-12 ** 2)
    white_fm = 2 * (1e6) ** 2 * 10 ** (-94 / 10)
    return Params(band_codes=codes, band_hz=band_hz, msb_step_error_lsb=errors,
                  detector_offset_s=20e-12, detector_sigma_s=1e-12, metastable_s=0.1e-12, ref_jitter_s=0.3e-12,
                  vbp_tau_s=2.5e-9, white_fm_hz2_per_hz=white_fm,
                  bias_noise=BiasNoise(frequency, current, 0.885e12),
                  bias_settling_s=150e-9, bias_filter_tau_s=1 / (2 * math.pi * 20e3), fast_kick=2.2e-4,
                  walk=-4.0e-4, walk_tau_s=150e-6)


def frequency_noise(params, cycles, seed, f_out=3.2e9):
    """Per reference cycle frequency deviation of the oscillator (Hz) with the params' noise."""
    length = 1 << max(4, int(math.ceil(math.log2(max(cycles, 2)))))
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.standard_normal(length))
    frequency = np.fft.rfftfreq(length, T_REF)
    scale = np.zeros_like(frequency)
    scale[1:] = np.sqrt(params.cycle_fm_density(frequency[1:], f_out) * F_REF / 2)
    return np.fft.irfft(spectrum * scale, n=length)[:cycles]


@numba.njit
def _average(error, interval, tau):
    return error * tau / interval * (1 - math.exp(-interval / tau))


@numba.njit
def decide(phase, frequency, ratio, vector, noise, uniform):
    """Detector decision at a reference edge: 1 (early) when the divided clock is high at the switching instant."""
    if frequency <= 0:
        return 0
    sample = phase / ratio + frequency * (vector[OFFSET] + vector[SIGMA] * noise) / ratio
    fraction = sample - math.floor(sample)
    distance = min(fraction, 1 - fraction) * ratio / frequency
    if distance < vector[METASTABLE] / 2:
        return 1 if uniform < 0.5 else 0
    return 1 if fraction < 0.5 else 0


@numba.njit
def phase_error(phase, frequency, ratio, vector):
    """Nearest divided edge minus the reference edge, less the detector offset (s)."""
    if frequency <= 0:
        return np.nan
    sample = (phase + frequency * vector[OFFSET]) / ratio
    return -(sample - math.floor(sample + 0.5)) * ratio / frequency


@numba.njit
def advance_cycle(state, table, vector, ratio, band, code, fast, next_offset, frequency_noise, edges, half_edges):
    """Integrates the ring from one reference edge to the next. Returns the divided edge count, the divided
    count at the falling reference edge between them, and the same two for the half-rate edges."""
    # band change settles on vbp
    last = int(state[LAST_BAND])
    if band != last:
        state[BAND_ERROR] = (1 + state[BAND_ERROR]) * table[last, code] / table[band, code] - 1
        state[LAST_BAND] = band
    # fast falling injects a step on nbias, which then relaxes toward the leakage offset through the filter.
    # fast high bypasses the filter and clears both
    if state[LAST_FAST] > 0.5 and fast == 0:
        state[WALK_OFFSET] = vector[FAST_KICK]
        state[WALK_ACTIVE] = 1
    elif fast:
        state[WALK_OFFSET] = 0.0
        state[WALK_ACTIVE] = 0
    state[LAST_FAST] = fast

    start = state[TIME]
    stop = (state[CYCLE] + 1) * T_REF + next_offset
    interval = stop - start
    bias_tau = vector[BIAS_SETTLING] / math.log(1000) if fast else vector[FILTER_TAU]
    factor = (1 + _average(state[BAND_ERROR], interval, vector[VBP_TAU]))
    if bias_tau > 0:
        factor *= 1 + _average(state[BIAS_ERROR], interval, bias_tau)
    else:
        factor *= 1 + state[BIAS_ERROR]
    # mean over the cycle of walk + (offset - walk) exp(-t / tau)
    walk = vector[WALK]
    if state[WALK_ACTIVE] > 0.5:
        factor *= 1 + walk + _average(state[WALK_OFFSET] - walk, interval, vector[WALK_TAU])
    frequency = max(table[band, code] * factor + frequency_noise, 0.0)

    phase = state[PHASE]
    advanced = phase + frequency * interval
    first = math.floor(phase / ratio) + 1
    last_edge = math.floor(advanced / ratio)
    count = 0
    for m in range(int(first), int(last_edge) + 1):
        if count < edges.size:
            edges[count] = start + (m * ratio - phase) / frequency
        count += 1
    falling = math.floor((phase + frequency * interval / 2) / ratio)

    # the divider's first stage halves the ring, so its edges lie at every second ring cycle
    half_first = math.floor(phase / 2) + 1
    half_last = math.floor(advanced / 2)
    half_count = 0
    for m in range(int(half_first), int(half_last) + 1):
        if half_count < half_edges.size:
            half_edges[half_count] = start + (m * 2 - phase) / frequency
        half_count += 1
    half_falling = math.floor((phase + frequency * interval / 2) / 2)

    state[BAND_ERROR] *= math.exp(-interval / vector[VBP_TAU])
    state[BIAS_ERROR] = state[BIAS_ERROR] * math.exp(-interval / bias_tau) if bias_tau > 0 else 0.0
    if state[WALK_ACTIVE] > 0.5:
        state[WALK_OFFSET] = walk + (state[WALK_OFFSET] - walk) * math.exp(-interval / vector[WALK_TAU])
    state[PHASE] = advanced
    state[TIME] = stop
    state[CYCLE] += 1
    state[FREQUENCY] = frequency
    return count, int(falling), half_count, int(half_falling)


def start_state(params, table, band, code, start_phase_s=0.0, cold=False):
    state = np.zeros(PLANT_STATE)
    frequency = table[band, code]
    state[LAST_BAND] = band
    state[LAST_FAST] = 1 if cold else 0
    state[BIAS_ERROR] = -1.0 if cold and params.bias_settling_s > 0 else 0.0
    state[FREQUENCY] = frequency

    # place the divided edge start_phase_s after the detector's switching point
    state[PHASE] = -frequency * (params.detector_offset_s + start_phase_s)
    return state


class Plant:
    """Ring, divider and detector for one reference cycle at a time."""

    def __init__(self, params, ratio, seed, band=0, code=512, start_phase_s=0.0, cold=False, block=1 << 18):
        if ratio not in DIVIDE_SELECT:
            raise ModelError(f"divide ratio {ratio} is not one of {sorted(DIVIDE_SELECT)}")
        self.params = params
        self.ratio = ratio
        self.table = params.frequency_table()
        self.vector = params.vector()
        self.rng = np.random.default_rng(seed)
        self.block = block
        self.noise = np.zeros(0)
        self.used = 0
        self.state = start_state(params, self.table, band, code, start_phase_s, cold)
        self.edges = np.zeros(MAX_EDGES)
        self.half_edges = np.zeros(MAX_HALF_EDGES)
        self.half_times = np.zeros(0)
        self.fast = 1 if cold else 0
        self.count = 0
        self.half_count = 0
        self.early = decide(self.state[PHASE], self.state[FREQUENCY], ratio, self.vector,
                            self.rng.standard_normal(), self.rng.random())

    @property
    def time(self):
        return float(self.state[TIME])

    def advance(self, band, dac_code, fast=None):
        """Runs to the next reference edge with band and dac_code applied from the present edge.

        Returns the divided rising-edge times in between (s), the detector decision at the next edge
        (1 = early) and the phase error there (s, from the detector's switching point). The half-rate
        rising-edge times of the same cycle are left in half_times."""
        if not (0 <= band < BANDS and 0 <= dac_code < CODES):
            raise ModelError(f"band {band} or code {dac_code} out of range")
        if fast is not None:
            self.fast = int(fast)
        if self.used >= self.noise.size:
            self.noise = frequency_noise(self.params, self.block, int(self.rng.integers(1 << 31)),
                                         self.ratio * F_REF)
            self.used = 0
        offset = self.params.ref_jitter_s * self.rng.standard_normal()
        count, falling, half_count, half_falling = advance_cycle(
            self.state, self.table, self.vector, float(self.ratio), int(band), int(dac_code), self.fast, offset,
            self.noise[self.used], self.edges, self.half_edges)
        self.used += 1
        if count > MAX_EDGES:
            raise ModelError(f"{count} divided edges in one reference cycle")
        if half_count > MAX_HALF_EDGES:
            raise ModelError(f"{half_count} half-rate edges in one reference cycle")
        self.count = falling + 1
        self.half_count = half_falling + 1
        self.half_times = self.half_edges[:half_count].copy()
        frequency = self.state[FREQUENCY]
        self.early = decide(self.state[PHASE], frequency, self.ratio, self.vector,
                            self.rng.standard_normal(), self.rng.random())
        return self.edges[:count].copy(), int(self.early), float(phase_error(self.state[PHASE], frequency,
                                                                             self.ratio, self.vector))


_kernels = {}


def _kernel(logic):
    rising = logic.rising
    if rising in _kernels:
        return _kernels[rising]
    dac_index, band_index, fast_index = logic.DAC_CODE, logic.BAND, logic.FAST
    lock_index, weight_index, state_index, acc_index = logic.LOCK, logic.WEIGHT_EXP, logic.STATE, logic.ACC
    boost_index = getattr(logic, "BOOST", logic.WEIGHT_EXP)
    mask = (1 << getattr(logic, "COUNT_BITS", 62)) - 1
    half_mask = (1 << getattr(logic, "HALF_COUNT_BITS", 62)) - 1

    @numba.njit
    def kernel(table, vector, ratio, plant, logic_state, regs, offsets, noise, hold_from, hold_to, seed,
               error, output, code, band, state, lock, weight, early, boost, acc):
        np.random.seed(seed)
        edges = np.zeros(MAX_EDGES)
        half_edges = np.zeros(MAX_HALF_EDGES)
        cycles = error.size

        # the plant starts one edge early, so that the logic's first edge samples a real decision
        previous = decide(plant[PHASE], plant[FREQUENCY], ratio, vector, np.random.standard_normal(),
                          np.random.random())
        edge_count, falling, half_edge_count, half_falling = advance_cycle(
            plant, table, vector, ratio, int(plant[LAST_BAND]), logic_state[dac_index], logic_state[fast_index],
            offsets[0], noise[cycles], edges, half_edges)
        count = falling + 1
        half_count = half_falling + 1
        decision = decide(plant[PHASE], plant[FREQUENCY], ratio, vector, np.random.standard_normal(),
                          np.random.random())
        for k in range(cycles):
            # edge k: the logic samples the decision of edge k-1
            hold = 1 if hold_from <= k < hold_to else 0
            rising(logic_state, regs, previous, count & mask, half_count & half_mask, hold)
            code[k] = logic_state[dac_index]
            band[k] = logic_state[band_index]
            state[k] = logic_state[state_index]
            lock[k] = logic_state[lock_index]
            weight[k] = logic_state[weight_index]
            boost[k] = logic_state[boost_index]
            acc[k] = logic_state[acc_index]
            early[k] = decision
            error[k] = phase_error(plant[PHASE], plant[FREQUENCY], ratio, vector)
            output[k] = error[k] + offsets[k]

            edge_count, falling, half_edge_count, half_falling = advance_cycle(
                plant, table, vector, ratio, band[k], code[k], logic_state[fast_index], offsets[k + 1], noise[k],
                edges, half_edges)
            if edge_count > MAX_EDGES or half_edge_count > MAX_HALF_EDGES:
                return k
            count = falling + 1
            half_count = half_falling + 1
            previous = decision
            decision = decide(plant[PHASE], plant[FREQUENCY], ratio, vector, np.random.standard_normal(),
                              np.random.random())
        return cycles

    _kernels[rising] = kernel
    return kernel


@dataclass
class Record:
    error: np.ndarray
    output: np.ndarray
    code: np.ndarray
    band: np.ndarray
    state: np.ndarray
    lock: np.ndarray
    weight: np.ndarray
    early: np.ndarray
    boost: np.ndarray
    # in fractions of 1/256 lsb
    acc: np.ndarray

    @property
    def time(self):
        return np.arange(self.error.size) * T_REF


def run(params, regs, cycles, seed, ratio=8, cold=True, start_phase_s=0.0, logic=None, hold=(0, 0),
        modulation=None, fm=None, sigma_scale=1.0):
    """Closes the loop of the plant and the logic copy for a number of reference cycles.

    modulation is (amplitude s, frequency Hz) of sinusoidal phase modulation on the reference edges, fm is
    (amplitude Hz, frequency Hz) of sinusoidal frequency modulation on the ring."""
    if logic is None:
        from wootick import logic
    if ratio not in DIVIDE_SELECT:
        raise ModelError(f"divide ratio {ratio} is not one of {sorted(DIVIDE_SELECT)}")
    if cycles < 1:
        raise ModelError("a run needs at least one cycle")
    if hasattr(logic, "REG_DIV_SEL") and DIVIDE_SELECT[ratio] != regs[logic.REG_DIV_SEL]:
        raise ModelError(f"divide ratio {ratio} differs from the logic's select {regs[logic.REG_DIV_SEL]}")
    table = params.frequency_table()
    vector = params.vector()
    vector[SIGMA] *= sigma_scale
    logic_state = logic.reset(regs)
    plant = start_state(params, table, int(logic_state[logic.BAND]), int(logic_state[logic.DAC_CODE]),
                        start_phase_s, cold)
    plant[CYCLE] = -1
    plant[TIME] = -T_REF

    rng = np.random.default_rng(seed)
    offsets = params.ref_jitter_s * rng.standard_normal(cycles + 1)
    edge_index = np.arange(cycles + 1)
    if modulation is not None:
        amplitude, frequency = modulation
        offsets += amplitude * np.sin(2 * np.pi * frequency * edge_index * T_REF)
    noise = frequency_noise(params, cycles + 1, int(rng.integers(1 << 31)), ratio * F_REF)
    if fm is not None:
        amplitude, frequency = fm
        noise[:cycles] += amplitude * np.cos(2 * np.pi * frequency * (edge_index[:-1] + 0.5) * T_REF)

    record = Record(*(np.zeros(cycles) for _ in range(2)), *(np.zeros(cycles, dtype=np.int64) for _ in range(8)))
    done = _kernel(logic)(table, vector, float(ratio), plant, logic_state, regs, offsets, noise, hold[0], hold[1],
                          int(rng.integers(1 << 31)), record.error, record.output, record.code, record.band,
                          record.state, record.lock, record.weight, record.early, record.boost, record.acc)
    if done != cycles:
        raise ModelError(f"more than {MAX_EDGES} divided or {MAX_HALF_EDGES} half-rate edges in reference cycle "
                         f"{done}")
    return record


def _series(values, name, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as problem:
        raise ModelError(f"{name} is not numeric: {problem}") from None
    if array.ndim != 1 or array.size < minimum:
        raise ModelError(f"{name} must be one-dimensional with at least {minimum} values")
    return array


def lock_time(errors, limit=5e-12, window=400, period=T_REF, average=1, to_end=False):
    """Time of the first reference edge from which the phase error stays within limit for window edges,
    or with to_end from which it stays within limit to the end of the record, at least window edges.

    With average above one the error is the mean of the last average edges. Edges before the first full
    mean count as outside."""
    errors = _series(errors, "phase errors", window)
    if not (isinstance(average, int) and 1 <= average <= window):
        raise ModelError(f"average of {average} edges is not a count from 1 to the window")
    if average > 1:
        sums = np.convolve(errors, np.ones(average), mode="valid") / average
        errors = np.concatenate((np.full(average - 1, np.nan), sums))
    outside = np.concatenate(([-1], np.flatnonzero(~(np.abs(errors) <= limit)), [errors.size]))
    if to_end:
        last = outside[-2]
        if errors.size - 1 - last < window:
            raise ModelError(f"phase leaves {limit * 1e12:.1f} ps within {window} cycles of the end of the record")
        return (last + 1) * period
    gaps = np.flatnonzero(np.diff(outside) > window)
    if not gaps.size:
        raise ModelError(f"phase never stays within {limit * 1e12:.1f} ps of lock for {window} cycles")
    return (outside[gaps[0]] + 1) * period


def tone(values, frequency, rate=F_REF):
    """Complex amplitude of one tone, over a whole number of its periods."""
    values = _series(values, "record", 16)
    if not np.all(np.isfinite(values)):
        raise ModelError("record holds a value that is not finite")
    periods = values.size * frequency / rate
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise ModelError(f"record holds {periods:.4f} periods of {frequency:.6g} Hz, not a whole number")
    index = np.arange(values.size)
    return 2 / values.size * np.sum(values * np.exp(-2j * np.pi * frequency * index / rate))


def bandwidth_peaking(frequency, magnitude):
    """Closed-loop -3 dB frequency and peaking (dB) of a jitter transfer, from a sweep in rising frequency."""
    frequency = _series(frequency, "frequencies", 3)
    magnitude = _series(magnitude, "magnitudes", 3)
    if frequency.size != magnitude.size or np.any(np.diff(frequency) <= 0) or np.any(~(magnitude > 0)):
        raise ModelError("sweep needs rising frequencies and positive magnitudes of equal length")
    gain_db = 20 * np.log10(magnitude)
    if gain_db[0] < -3:
        raise ModelError(f"the sweep starts {gain_db[0]:.2f} dB down, above the bandwidth")
    peak = int(np.argmax(gain_db))
    below = np.flatnonzero(gain_db[peak:] < -3)
    if not below.size:
        raise ModelError(f"the sweep ends at {gain_db[-1]:.2f} dB, short of -3 dB")
    upper = peak + below[0]
    lower = upper - 1
    share = (gain_db[lower] + 3) / (gain_db[lower] - gain_db[upper])
    bandwidth = math.exp(math.log(frequency[lower]) + share * math.log(frequency[upper] / frequency[lower]))
    return bandwidth, max(0.0, float(gain_db[peak]))


def periodogram(phase, rate=F_REF):
    """One-sided density (s^2/Hz) of a detrended phase record, Hann-windowed, with its frequencies."""
    phase = _series(phase, "phase record", 64)
    if not np.all(np.isfinite(phase)):
        raise ModelError("phase record holds a value that is not finite")
    index = np.arange(phase.size)
    detrended = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(phase.size)
    spectrum = np.abs(np.fft.rfft(detrended * window)) ** 2
    density = 2 * spectrum / (rate * np.sum(window ** 2))
    density[0] /= 2
    if phase.size % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(phase.size, 1 / rate), density


def integrated_jitter(phase, rate=F_REF, low=10e3, high=200e6):
    """rms of a phase record (s) between low and high, from a Hann-windowed periodogram."""
    phase = _series(phase, "phase record", 64)
    resolution = rate / phase.size
    if low < 2 * resolution:
        raise ModelError(f"record of {phase.size} samples resolves {resolution:.4g} Hz, too coarse for {low:.4g} Hz")
    if high > rate / 2 * (1 + 1e-9):
        raise ModelError(f"upper limit {high:.4g} Hz lies above half the rate {rate:.4g} Hz")
    frequency, density = periodogram(phase, rate)
    inside = (frequency >= low) & (frequency <= high)
    return float(math.sqrt(np.sum(density[inside]) * resolution))


def binned_density(frequency, density, edges):
    """Mean of a density within each pair of edges, at the bins' geometric centres; empty bins are dropped."""
    frequency = _series(frequency, "frequencies", 2)
    density = _series(density, "densities", 2)
    edges = _series(edges, "bin edges", 2)
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if np.any(inside):
            centres.append(math.sqrt(low * high))
            means.append(float(np.mean(density[inside])))
    return np.array(centres), np.array(means)


def phase_noise_dbc(time_density, f_out):
    """Single-sideband phase noise (dBc/Hz) of a carrier at f_out from its edge-time density (s^2/Hz)."""
    time_density = np.asarray(time_density, dtype=float)
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * np.pi * f_out) ** 2 * time_density / 2)


def integrate_density(frequency, density, low=10e3, high=200e6):
    """rms from a one-sided density (units^2/Hz) on a frequency grid, trapezoidal between low and high."""
    frequency = _series(frequency, "frequencies", 2)
    density = _series(density, "densities", 2)
    if frequency.size != density.size or np.any(np.diff(frequency) <= 0):
        raise ModelError("density needs rising frequencies of the same length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ModelError("density holds a value that is negative or not finite")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    grid = np.geomspace(low, high, 4000)
    values = np.interp(grid, frequency, density)
    return float(math.sqrt(np.trapezoid(values, grid)))


def linear_transfer(frequency, gain, ki, kr, rate=F_REF):
    """Closed-loop jitter transfer of the linearised loop.

    gain is the phase kick of one LSB a cycle times the detector's linear gain and the weight. A decision
    taken at one edge moves the code at the next, which moves the phase from the edge after."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / rate)
    forward = gain * (ki / (1 - 1 / z) + kr) / (z * (z - 1))
    return forward / (1 + forward)


def fit_gain(frequency, transfer, ki, kr, rate=F_REF):
    """Loop gain of the linearised loop that best fits a measured complex transfer."""
    frequency = _series(frequency, "frequencies", 3)
    transfer = np.asarray(transfer, dtype=complex)
    if transfer.shape != frequency.shape or not np.all(np.isfinite(transfer)):
        raise ModelError("transfer must be finite and match the frequencies")
    candidates = np.geomspace(1e-3, 10, 1201)
    misfit = [np.sum(np.abs(linear_transfer(frequency, gain, ki, kr, rate) - transfer) ** 2) for gain in candidates]
    best = int(np.argmin(misfit))
    if best in (0, candidates.size - 1):
        raise ModelError("fitted loop gain lies at the edge of the search")
    return float(candidates[best])


def preset_for(params, target_hz):
    """Band and code nearest to target_hz, preferring the band where it lies closest to mid code."""
    table = params.frequency_table()
    best = None
    for band in range(BANDS):
        if table[band, 0] <= target_hz <= table[band, -1]:
            code = int(np.argmin(np.abs(table[band] - target_hz)))
            if best is None or abs(code - 512) < abs(best[1] - 512):
                best = (band, code)
    if best is None:
        raise ModelError(f"{target_hz / 1e9:.3f} GHz lies in no band")
    return best


SETTLED_MEAN = 16


def noiseless(params, sigma=False, reference=False):
    """A copy of params with every random source off, or with the detector's or reference's kept."""
    quiet = copy.copy(params)
    quiet.bias_noise, quiet.fm_noise, quiet.pm_noise, quiet.white_fm_hz2_per_hz = None, (), (), 0.0
    quiet.ref_jitter_s = params.ref_jitter_s if reference else 0.0
    quiet.detector_sigma_s = params.detector_sigma_s if sigma else 0.0
    return quiet


def at_ratio(params, ratio):
    """params with the oscillator's frequency noise, measured at 3.2 GHz, scaled to the ratio's output.

    A starved ring's frequency noise goes about as its frequency and a mirrored current's flicker as its
    square, so the larger of the two scales is taken."""
    share = ratio * F_REF / 3.2e9
    scaled = copy.copy(params)
    scaled.fm_scale = params.fm_scale * max(share, share ** 2)
    return scaled


def flag_time(lock, period=T_REF):
    """Time of the first edge from which the lock flag stays asserted to the end, or None."""
    lock = np.asarray(lock)
    low = np.flatnonzero(lock == 0)
    if lock.size == 0 or (low.size and low[-1] == lock.size - 1):
        return None
    return (low[-1] + 1 if low.size else 0) * period


@dataclass
class Lock:
    time: float
    settled: float
    mean: float
    flag: float | None
    record: Record


def cold_lock_time(params, ratio, seed, cycles=4000, window=400, limit=5e-12, logic=None):
    """Lock time from reset through the sequencer, with the bias starting from zero.

    The later of two times: the noiseless run's phase error on every edge within limit to the end of the
    run, which is the loop's own settling, limit cycles and slow faults included, and the noisy run's
    16-edge mean within limit for window edges, which the random jitter does not move much. The jitter
    row bounds the random part apart."""
    if logic is None:
        from wootick import logic
    regs = logic.registers(div_sel=DIVIDE_SELECT[ratio])
    quiet = run(noiseless(params), regs, cycles, seed, ratio=ratio, cold=True, logic=logic)
    settled = lock_time(quiet.error, limit, window, to_end=True)
    record = run(params, regs, cycles, seed, ratio=ratio, cold=True, logic=logic)
    mean = lock_time(record.error, limit, window, average=SETTLED_MEAN)
    return Lock(max(settled, mean), settled, mean, flag_time(record.lock), record)


# a bang-bang detector's linear gain is set by the total jitter that it sees, its own noise and the loop's
# dither and ring noise, so every stimulus leaves a quarter of that total at the detector, which adds
# about 3 % to it
MODULATION_SHARE = 0.25


def settled_from(params, ratio, seed, sigma_scale=1.0, settle=4000, logic=None, longest=16):
    """First cycle, not before settle, from which a cold start stays in acquisition or tracking, with half
    of settle more for the acquisition to end. A loop that calibrates late (a slow bias) is measured once
    it has settled rather than failing the measurement."""
    if logic is None:
        from wootick import logic
    regs = logic.registers(div_sel=DIVIDE_SELECT[ratio])
    cycles = settle * longest
    record = run(params, regs, cycles, seed, ratio=ratio, cold=True, logic=logic, sigma_scale=sigma_scale)
    outside = np.flatnonzero((record.state < logic.ACQUIRE) | (record.state > logic.TRACK))
    if not outside.size:
        return settle
    start = int(outside[-1]) + 1 + settle // 2
    if start > cycles - settle:
        raise ModelError(f"the loop does not stay in acquisition or tracking within {cycles} cycles")
    return max(settle, start)


def settled_record(params, ratio, seed, sigma_scale=1.0, settle=4000, length=1 << 18, logic=None):
    """The part of a cold start's record after it has settled, which must stay in acquisition or tracking."""
    if logic is None:
        from wootick import logic
    settle = settled_from(params, ratio, seed, sigma_scale, settle, logic)
    regs = logic.registers(div_sel=DIVIDE_SELECT[ratio])
    record = run(params, regs, settle + length, seed, ratio=ratio, cold=True, logic=logic, sigma_scale=sigma_scale)
    if np.any(record.state[settle:] < logic.ACQUIRE) or np.any(record.state[settle:] > logic.TRACK):
        raise ModelError("the loop left acquisition or tracking during the settled record")
    return Record(*(getattr(record, name)[settle:] for name in Record.__dataclass_fields__))


def record_jitter(params, record, sigma_scale=1.0):
    """Total rms jitter at the detector in a settled record: its own noise and the phase error there."""
    return math.sqrt(np.var(record.error) + (params.detector_sigma_s * sigma_scale) ** 2)


def detector_jitter(params, ratio, seed, sigma_scale=1.0, settle=4000, length=1 << 18, logic=None):
    """Total rms jitter at the detector in the settled loop."""
    return record_jitter(params, settled_record(params, ratio, seed, sigma_scale, settle, length, logic), sigma_scale)


def settled_transfer(params, ratio, seed, frequencies, sigma_scale=1.0, settle=4000, length=1 << 20, logic=None):
    """Jitter transfer at the gain where the loop settles after a cold start.

    Returns the frequencies used (on the record's bins), the complex transfer and the settled records'
    weight exponents."""
    if logic is None:
        from wootick import logic
    regs = logic.registers(div_sel=DIVIDE_SELECT[ratio])
    amplitude = MODULATION_SHARE * detector_jitter(params, ratio, seed, sigma_scale, settle, logic=logic)
    settle = settled_from(params, ratio, seed, sigma_scale, settle, logic)
    used, transfer, weights, boost = [], [], [], []
    index = np.arange(settle, settle + length)
    for frequency in frequencies:
        frequency = round(frequency * length / F_REF) * F_REF / length
        record = run(params, regs, settle + length, seed, ratio=ratio, cold=True, logic=logic,
                     modulation=(amplitude, frequency), sigma_scale=sigma_scale)
        if np.any(record.state[settle:] != logic.TRACK) and np.any(record.state[settle:] < logic.ACQUIRE):
            raise ModelError(f"the loop left acquisition or tracking during the record at {frequency / 1e6:.2f} MHz")
        stimulus = amplitude * np.sin(2 * np.pi * frequency * index / F_REF)
        transfer.append(tone(record.output[settle:], frequency) / tone(stimulus, frequency))
        used.append(frequency)
        weights.append(record.weight[settle:])
        boost.append(record.boost[settle:].mean())
    return np.array(used), np.array(transfer), np.concatenate(weights), float(np.mean(boost))


def bias_share(params, gain, ki, kr, f_out, low=10e3, high=200e6):
    """Integrated jitter (s) of the bias chain's frequency noise through the linearised loop."""
    if params.bias_noise is None:
        raise ModelError("no bias-chain noise in the parameters")
    frequency = np.geomspace(low, high, 4000)
    time_density = params.bias_noise.fm_density(frequency) / (2 * np.pi * frequency * f_out) ** 2
    rejection = np.abs(1 - linear_transfer(frequency, gain, ki, kr)) ** 2
    return integrate_density(frequency, time_density * rejection, low, high)


def rejection(params, ratio, seed, frequencies, guess, sigma_scale=1.0, settle=4000, length=1 << 20, logic=None):
    """Rejection of ring phase noise, |output phase / free-running phase|, from sinusoidal frequency modulation
    of the ring at the gain where the loop settles. guess(frequency) sizes each modulation so that the phase
    left at the detector is MODULATION_SHARE of the total jitter there."""
    if logic is None:
        from wootick import logic
    regs = logic.registers(div_sel=DIVIDE_SELECT[ratio])
    f_out = ratio * F_REF
    target = MODULATION_SHARE * detector_jitter(params, ratio, seed, sigma_scale, settle, logic=logic)
    settle = settled_from(params, ratio, seed, sigma_scale, settle, logic)
    used, measured = [], []
    index = np.arange(settle + length)
    for frequency in frequencies:
        frequency = round(frequency * length / F_REF) * F_REF / length
        free = target / max(float(guess(frequency)), 1e-4)
        deviation = 2 * np.pi * frequency * f_out * free
        record = run(params, regs, settle + length, seed, ratio=ratio, cold=True, logic=logic,
                     fm=(deviation, frequency), sigma_scale=sigma_scale)
        if np.any(record.state[settle:] < logic.ACQUIRE) or np.any(record.state[settle:] > logic.TRACK):
            raise ModelError(f"the loop left acquisition or tracking during the record at {frequency / 1e6:.3f} MHz")
        modulation = deviation * np.cos(2 * np.pi * frequency * (index + 0.5) * T_REF)
        phase = -np.concatenate(([0.0], np.cumsum(modulation[:-1]))) * T_REF / f_out
        measured.append(abs(tone(record.output[settle:], frequency) / tone(phase[settle:], frequency)))
        used.append(frequency)
    return np.array(used), np.array(measured)


def rejected_jitter(frequency, density, sweep, magnitude, low=10e3, high=200e6):
    """rms (s) of a time-deviation density (s^2/Hz) after a measured rejection, interpolated in log-log and
    held flat beyond the sweep."""
    sweep = _series(sweep, "sweep frequencies", 2)
    magnitude = _series(magnitude, "rejection", 2)
    if sweep.size != magnitude.size or np.any(np.diff(sweep) <= 0) or np.any(~(magnitude > 0)):
        raise ModelError("rejection needs rising frequencies and positive magnitudes of equal length")
    frequency = _series(frequency, "frequencies", 2)
    held = np.clip(np.log(frequency), math.log(sweep[0]), math.log(sweep[-1]))
    gain = np.exp(np.interp(held, np.log(sweep), np.log(magnitude)))
    return integrate_density(frequency, np.asarray(density, dtype=float) * gain ** 2, low, high)


def bias_density(params, frequency, f_out):
    """Time-deviation density (s^2/Hz) of the free-running ring from the bias chain's current noise."""
    if params.bias_noise is None:
        raise ModelError("no bias-chain noise in the parameters")
    frequency = np.asarray(frequency, dtype=float)
    return params.bias_noise.fm_density(frequency) / (2 * np.pi * frequency * f_out) ** 2


def noise_scaled(params, factor):
    """A copy of params with every frequency-noise and edge-time-noise source of the oscillator at factor times
    its density: the white frequency noise, the bias chain, the ring's and the buffer's."""
    factor = float(factor)
    if not (math.isfinite(factor) and factor >= 0):
        raise ModelError(f"noise factor {factor} must be finite and not negative")
    scaled = copy.copy(params)
    scaled.white_fm_hz2_per_hz = params.white_fm_hz2_per_hz * factor
    if factor == 0:
        scaled.bias_noise, scaled.fm_noise, scaled.pm_noise = None, (), ()
        return scaled
    if params.bias_noise is not None:
        bias = params.bias_noise
        scaled.bias_noise = BiasNoise(bias.frequency_hz.copy(), bias.current_a_per_rthz * math.sqrt(factor),
                                      bias.gain_hz_per_a)
    scaled.fm_noise = tuple(NoiseTable(table.frequency_hz.copy(), table.density * factor, table.name)
                            for table in params.fm_noise)
    scaled.pm_noise = tuple(NoiseTable(table.frequency_hz.copy(), table.density * factor, table.name)
                            for table in params.pm_noise)
    return scaled


@dataclass
class NoiseScale:
    target_s: float
    factor: float
    rms_s: float
    reached: bool
    tries: list


def scale_for_rms(params, ratio, seed, target_s, tolerance=0.03, tries=8, known=(), measure=None):
    """Density factor of the oscillator's noise (noise_scaled) that gives target_s rms at the detector of the
    settled loop, within tolerance of it, in at most tries measurements.

    known holds (factor, rms) pairs already measured. A target below the rms with the oscillator's noise off
    can't be reached, and the result then holds factor 0 and that floor, with reached False. A search that
    runs out of tries returns its closest try, also with reached False."""
    if not (math.isfinite(target_s) and target_s > 0 and 0 < tolerance < 1 and tries >= 1):
        raise ModelError(f"a search for {target_s} s within {tolerance} in {tries} tries is not usable")
    if measure is None:
        def measure(factor):
            return detector_jitter(noise_scaled(params, factor), ratio, seed)

    points = dict(known)
    done = []

    def attempt(factor):
        rms = float(measure(factor))
        if not (math.isfinite(rms) and rms > 0):
            raise ModelError(f"rms at the detector came back as {rms} at noise factor {factor:.4g}")
        points[factor] = rms
        done.append((factor, rms))
        return rms

    def result(factor, reached):
        return NoiseScale(target_s, factor, points[factor], reached, done)

    def close(factor):
        return abs(points[factor] / target_s - 1) <= tolerance

    if 1.0 not in points:
        attempt(1.0)
    if close(1.0):
        return result(1.0, True)

    # bracket the target, with the floor below and growing factors above
    if target_s < points[1.0]:
        if 0.0 not in points:
            attempt(0.0)
        if close(0.0):
            return result(0.0, True)
        if points[0.0] > target_s:
            return result(0.0, False)
        low, high = 0.0, 1.0
    else:
        low, high = 1.0, None
        while high is None:
            if len(done) >= tries:
                return result(min(points, key=lambda factor: abs(points[factor] / target_s - 1)), False)
            factor = max(points) * min(max((target_s / points[max(points)]) ** 2, 1.5), 16.0)
            attempt(factor)
            if close(factor):
                return result(factor, True)
            if points[factor] > target_s:
                high = factor
            else:
                low = factor

    # rms squared taken as linear in the factor between the bracket's ends, kept off the ends
    while len(done) < tries:
        share = (target_s ** 2 - points[low] ** 2) / (points[high] ** 2 - points[low] ** 2)
        factor = low + min(max(share, 0.1), 0.9) * (high - low)
        attempt(factor)
        if close(factor):
            return result(factor, True)
        if points[factor] > target_s:
            high = factor
        else:
            low = factor
    return result(min(points, key=lambda factor: abs(points[factor] / target_s - 1)), False)
