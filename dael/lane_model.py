import json
import math
from pathlib import Path

import numpy as np

NOISE_V_RMS = 0.5e-3  # at the slicer input, the specification's
RJ_PS_RMS = 1.0  # random jitter of each sampling instant, the specification's
WORD_BITS = 16
ZCAL_TARGET_OHM = 50.0

CODE_KEYS = ("zu", "zd", "mid", "rc", "eg", "ofs", "ofs_s", "trim_even", "trim_odd", "ph", "ckofs", "ckofs_s")
CODE_BITS = {"zu": 5, "zd": 5, "mid": 1, "rc": 3, "eg": 5, "ofs": 6, "ofs_s": 1, "trim_even": 5, "trim_odd": 5,
             "ph": 6, "ckofs": 6, "ckofs_s": 1}
CURSOR_KEYS = ("ph", "ckofs", "ckofs_s", "eg", "rc", "mid")  # codes that move a lane's cursors
OFFSET_KEYS = ("ofs", "ofs_s", "trim_even", "trim_odd")  # codes that move a lane's offset and thresholds

SLOT = np.arange(WORD_BITS)
FAR_OWN = np.array([[1, 0], [0, 1]])  # of two ends' words, the far and own ones of each end
BIT_LEVELS = np.unpackbits(np.arange(256, dtype=np.uint8)[:, None], axis=1, bitorder="little") - 0.5  # byte, bit
PARITY = SLOT % 2  # 0 even slicer (q0), 1 odd slicer (q1)


class ParamsError(ValueError):
    """The characterisation output is missing, not JSON, or lacks or garbles a value."""


# PARAMETERS

SCALARS = ("ui_ps", "dt_ps", "vdd", "temp", "ofsdac_step_v", "trim_step_v", "mid_offset_v", "package_mm")
SECTIONS = {
    "far_gain": ("own_quiet", "own_sending"),
    "clock": ("odd_minus_even_ps", "ckofs_skew_ps_per_code"),
    "drift": ("delay_ps_per_v", "delay_ps_per_c", "hyb_offset_v_per_v", "hyb_offset_v_per_c",
              "odd_minus_even_ps_per_v"),
    "sigma": ("hyb_v", "slicer_v", "clock_skew_ps"),
}


def finite_array(value, name, dimensions=1, least=2):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"{name} is not an array of numbers") from None
    if array.ndim != dimensions or array.shape[-1] < least:
        raise ParamsError(f"{name} must be a {dimensions}-D array of at least {least} samples, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{name} holds a value that is not finite")
    return array


def finite_number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def check_params(params):
    """Raise ParamsError unless params holds every value the model reads, well formed."""
    if not isinstance(params, dict):
        raise ParamsError("the characterisation output is not a JSON object")
    for key in SCALARS:
        if key not in params:
            raise ParamsError(f"characterisation output lacks {key}")
        finite_number(params[key], key)
    if params["ui_ps"] <= 0 or params["dt_ps"] <= 0 or params["package_mm"] <= 0:
        raise ParamsError("ui_ps, dt_ps and package_mm must be positive")
    for section, keys in SECTIONS.items():
        if not isinstance(params.get(section), dict):
            raise ParamsError(f"characterisation output lacks {section}")
        for key in keys:
            if key not in params[section]:
                raise ParamsError(f"characterisation output lacks {section}.{key}")
            finite_number(params[section][key], f"{section}.{key}")
    for key in ("hyb_v", "slicer_v", "clock_skew_ps"):
        if params["sigma"][key] < 0:
            raise ParamsError(f"sigma.{key} is negative")

    far = params.get("far_pulse")
    if not isinstance(far, dict):
        raise ParamsError("characterisation output lacks far_pulse")
    for key in ("own_quiet", "own_sending"):
        finite_array(far.get(key), f"far_pulse.{key}")

    echo = params.get("echo_pulse")
    if not isinstance(echo, dict):
        raise ParamsError("characterisation output lacks echo_pulse")
    eg = finite_array(echo.get("eg"), "echo_pulse.eg", least=1)
    rc = finite_array(echo.get("rc"), "echo_pulse.rc", least=1)
    pulse = finite_array(echo.get("pulse"), "echo_pulse.pulse", dimensions=3)
    if pulse.shape[:2] != (eg.size, rc.size):
        raise ParamsError(f"echo_pulse.pulse is {pulse.shape[0]} x {pulse.shape[1]}, not eg x rc = {eg.size} x {rc.size}")
    for name, codes in (("eg", eg), ("rc", rc)):
        if np.any(np.diff(codes) <= 0):
            raise ParamsError(f"echo_pulse.{name} codes must increase")

    ph = finite_array(params["clock"].get("ph"), "clock.ph")
    delay = finite_array(params["clock"].get("delay_ps"), "clock.delay_ps")
    if ph.size != delay.size or np.any(np.diff(ph) <= 0):
        raise ParamsError("clock.ph must increase and match clock.delay_ps in length")
    ckofs = finite_array(params["clock"].get("ckofs_code"), "clock.ckofs_code")
    for key in ("ckofs_even_ps", "ckofs_skew_ps"):
        if finite_array(params["clock"].get(key), f"clock.{key}").size != ckofs.size:
            raise ParamsError(f"clock.{key} must match clock.ckofs_code in length")
    if np.any(np.diff(ckofs) <= 0):
        raise ParamsError("clock.ckofs_code must increase")

    zcal = params.get("zcal")
    if not isinstance(zcal, dict):
        raise ParamsError("characterisation output lacks zcal")
    code = finite_array(zcal.get("code"), "zcal.code")
    for key in ("z_up_ohm", "z_down_ohm"):
        values = finite_array(zcal.get(key), f"zcal.{key}")
        if values.size != code.size or np.any(values <= 0):
            raise ParamsError(f"zcal.{key} must be positive and match zcal.code in length")
    if np.any(np.diff(code) <= 0):
        raise ParamsError("zcal.code must increase")
    return params


def read_params(path):
    """The characterisation JSON of one corner, checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"cannot read the characterisation output {path}: {error}") from error
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not valid JSON: {error}") from error
    try:
        return check_params(params)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None


# PULSES AND CODES

def interpolate(x, points, values):
    """Piecewise-linear through (points, values), extended linearly past both ends."""
    x = np.asarray(x, dtype=float)
    points, values = np.asarray(points, float), np.asarray(values, float)
    if points.size == 1:
        return np.full(x.shape, values[0])
    inside = np.interp(x, points, values)
    below = values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0])
    above = values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2])
    return np.where(x < points[0], below, np.where(x > points[-1], above, inside))


def interpolation_weights(x, points):
    """Weights on each point that interpolate (or extend) linearly to the scalar x."""
    points = np.asarray(points, float)
    weights = np.zeros(points.size)
    if points.size == 1:
        weights[0] = 1.0
        return weights
    right = int(np.clip(np.searchsorted(points, x), 1, points.size - 1))
    fraction = (x - points[right - 1]) / (points[right] - points[right - 1])
    weights[right - 1], weights[right] = 1 - fraction, fraction
    return weights


def pulse_at(pulse, dt_ps, t_ps):
    """A pulse sampled every dt_ps from t = 0, linearly between samples, zero outside its record."""
    t_ps = np.asarray(t_ps, dtype=float)
    grid = np.arange(len(pulse)) * dt_ps
    return np.interp(t_ps, grid, pulse, left=0.0, right=0.0)


def pulse_slope_at(pulse, dt_ps, t_ps):
    """d pulse / dt in V/ps, by central differences, zero outside the record."""
    return pulse_at(np.gradient(np.asarray(pulse, float), dt_ps), dt_ps, t_ps)


def far_pulse(params, own_sending):
    return np.asarray(params["far_pulse"]["own_sending" if own_sending else "own_quiet"], dtype=float)


def echo_pulse(params, eg, rc, table=None):
    """The echo pulse at (eg, rc), linear in each code between the characterised ones. table: the echo pulses
    as one array, when the caller holds them so."""
    echo = params["echo_pulse"]
    table = np.asarray(echo["pulse"], dtype=float) if table is None else table
    return np.einsum("e,r,ers->s", interpolation_weights(eg, echo["eg"]), interpolation_weights(rc, echo["rc"]), table)


def signed(magnitude, sign):
    """A magnitude code with its sign bit: sign 0 keeps the characterised direction, 1 reverses it."""
    return np.asarray(magnitude) * (1 - 2 * np.asarray(sign))


def trim_code(field):
    """The 5-bit trim field as a signed code: bits 3..0 the magnitude, bit 4 the sign."""
    field = np.asarray(field)
    return signed(field & 15, (field >> 4) & 1)


def clock_delay_ps(params, ph):
    """Far clock source edge to the even slicer's clock edge at ckofs 0, interpolated in ph."""
    return interpolate(ph, params["clock"]["ph"], params["clock"]["delay_ps"])


def even_delay_ps(params, ph, ckofs, ckofs_s):
    """Far clock source edge to the even slicer's clock edge: ckofs moves it as well as the odd one, by its
    characterised shifts interpolated in the signed code."""
    clock = params["clock"]
    return clock_delay_ps(params, ph) + interpolate(signed(ckofs, ckofs_s), clock["ckofs_code"], clock["ckofs_even_ps"])


def odd_skew_ps(params, ckofs, ckofs_s):
    """Odd slicer's edge minus (even slicer's edge + 1 UI), before mismatch and drift."""
    clock = params["clock"]
    return clock["odd_minus_even_ps"] + interpolate(signed(ckofs, ckofs_s), clock["ckofs_code"], clock["ckofs_skew_ps"])


def ofsdac_shift_v(params, ofs, ofs_s):
    """Slicer-input shift of the offset DAC."""
    return signed(ofs, ofs_s) * params["ofsdac_step_v"]


def trim_shift_v(params, field):
    """Threshold shift of a slicer's trim."""
    return trim_code(field) * params["trim_step_v"]


CODE_LIMITS = np.array([1 << CODE_BITS[key] for key in CODE_KEYS])[:, None]
OFFSET_ROWS = slice(CODE_KEYS.index(OFFSET_KEYS[0]), CODE_KEYS.index(OFFSET_KEYS[-1]) + 1)
assert CODE_KEYS[OFFSET_ROWS] == OFFSET_KEYS
CKOFS_MAX = (1 << CODE_BITS["ckofs"]) - 1


def code_matrix(codes, lanes):
    """The codes as an int64 array (key, lane), from a dict of CODE_KEYS or from such an array; each key present
    and inside its field."""
    if isinstance(codes, np.ndarray):
        if codes.shape != (len(CODE_KEYS), lanes):
            raise ValueError(f"a code matrix must be {len(CODE_KEYS)} x {lanes}, not {codes.shape}")
        matrix = codes.astype(np.int64)
    else:
        missing = [key for key in CODE_KEYS if key not in codes]
        if missing:
            raise KeyError(f"codes lack {', '.join(missing)}")
        try:
            matrix = np.array([codes[key] for key in CODE_KEYS], dtype=np.int64)
            if matrix.shape != (len(CODE_KEYS), lanes):
                raise ValueError
        except ValueError:
            matrix = np.array([np.broadcast_to(np.asarray(codes[key], dtype=np.int64), (lanes,)) for key in CODE_KEYS])
    # a negative code reads as a huge unsigned one
    if (matrix.view(np.uint64) >= CODE_LIMITS.astype(np.uint64)).any():
        bad = [key for key, row, limit in zip(CODE_KEYS, matrix, CODE_LIMITS[:, 0]) if np.any((row < 0) | (row >= limit))]
        raise ValueError(f"codes outside their fields: {', '.join(bad)}")
    return matrix


def check_codes(codes, lanes):
    """The code dict as int64 arrays of one value a lane."""
    return dict(zip(CODE_KEYS, code_matrix(codes, lanes)))


def word_bits(words, lanes):
    """uint16 words as bits, bit 0 first in time: shape (lanes, 16)."""
    words = np.ascontiguousarray(np.broadcast_to(np.asarray(words, dtype="<u2"), (lanes,)))
    return np.unpackbits(words.view(np.uint8).reshape(lanes, 2), axis=1, bitorder="little")


def word_of(bits):
    packed = np.packbits(np.asarray(bits, dtype=np.uint8), axis=-1, bitorder="little")
    return packed.view("<u2")[..., 0]


def superpose(pulse, dt_ps, ui_ps, symbols, times_ps, launch_ps=0.0):
    """sum_m symbols[m] pulse(t - launch - m UI) at each time, over the bits whose pulse reaches it."""
    symbols = np.asarray(symbols, dtype=float)
    times_ps = np.asarray(times_ps, dtype=float)
    if symbols.size == 0:
        return np.zeros(times_ps.shape)
    reach = math.ceil(len(pulse) * dt_ps / ui_ps) + 1
    bits = np.floor((times_ps[..., None] - launch_ps) / ui_ps).astype(np.int64) - np.arange(reach)
    inside = (bits >= 0) & (bits < symbols.size)
    values = pulse_at(pulse, dt_ps, times_ps[..., None] - launch_ps - bits * ui_ps)
    return np.sum(np.where(inside, symbols[np.clip(bits, 0, symbols.size - 1)] * values, 0.0), axis=-1)


def slicer_input(params, codes, far_bits, own_bits, own_to_far_ps, times_ps, far_quiet=False):
    """Noiseless slicer input (V) of an unseeded lane at the given times (ps from the far source's bit 0 edge).

    far_bits and own_bits are bit sequences from bit 0; each bit k is launched at k UI (own: plus own_to_far_ps).
    Offsets are left out: the caller adds the lane's.
    """
    ui, dt = params["ui_ps"], params["dt_ps"]
    own_sending = not int(codes["mid"])
    far_symbols = np.zeros(0) if far_quiet else np.asarray(far_bits, float) - 0.5
    own_symbols = np.asarray(own_bits, float) - 0.5 if own_sending else np.zeros(0)
    far = far_pulse(params, own_sending)
    echo = echo_pulse(params, codes["eg"], codes["rc"])
    return (superpose(far, dt, ui, far_symbols, times_ps)
            + superpose(echo, dt, ui, own_symbols, times_ps, own_to_far_ps))


# LANE BANK
# Slicer input at sample s of a lane, taken at T_s = s UI + D + [s odd] S + j_s:
#   v_s = sum_m (far_m - 1/2) p_far(T_s - m UI) + sum_m (own_m - 1/2) p_echo(T_s - m UI - own_to_far)
#         + mid_offset + hyb + ofsdac(ofs) + drift_offset + n_s
#   decision_s = v_s > slicer_p + trim_p(trim)
# with D = delay(ph) + ckofs even step x ckofs + drift_delay, S = odd_minus_even + clock_skew + ckofs skew step x ckofs
# + drift_skew,
# n_s and j_s Gaussian. A quiet end's bits are 0 (its symbol is mid). The first-order term j_s v'(T_s) stands
# for the jitter, so one set of cursors serves every draw.

DRAW_KEYS = ("hyb_v", "slicer_even_v", "slicer_odd_v", "clock_skew_ps")  # a lane's mismatch, in this order


class LaneBank:
    def __init__(self, params, lanes, seeds, own_to_far_ps, delay_bits, rng_seed,
                 noise_v_rms=NOISE_V_RMS, rj_ps_rms=RJ_PS_RMS, draws=None):
        self.params = check_params(params)
        self.lanes = int(lanes)
        if self.lanes < 1:
            raise ValueError("a lane bank needs at least one lane")
        self.seeds = list(seeds) if seeds is not None else [None] * self.lanes
        self.own_to_far_ps = np.broadcast_to(np.asarray(own_to_far_ps, float), (self.lanes,)).copy()
        self.delay_bits = np.broadcast_to(np.asarray(delay_bits, np.int64), (self.lanes,)).copy()
        if len(self.seeds) != self.lanes:
            raise ValueError(f"{len(self.seeds)} seeds for {self.lanes} lanes")
        if np.any(self.delay_bits < 0) or np.any(self.delay_bits % 2):
            # The word keeps q0 in its even bits, so the bit stream can only move by slicer pairs.
            raise ValueError(f"delay_bits must be even and not negative: {self.delay_bits}")
        self.noise_v_rms, self.rj_ps_rms = float(noise_v_rms), float(rj_ps_rms)
        self.rng = np.random.default_rng(rng_seed)
        self.ui, self.dt = params["ui_ps"], params["dt_ps"]
        self.vdd, self.temp = params["vdd"], params["temp"]

        # mismatch draws, in this order: hyb, even slicer, odd slicer, clock skew
        sigma = params["sigma"]
        self.draws = np.zeros((self.lanes, 4))
        for lane, seed in enumerate(self.seeds):
            if seed is not None:
                scale = [sigma["hyb_v"], sigma["slicer_v"], sigma["slicer_v"], sigma["clock_skew_ps"]]
                self.draws[lane] = np.random.default_rng(seed).normal(0.0, 1.0, 4) * scale

        # explicit draws (a dict of DRAW_KEYS or None a lane), such as offsets measured on transistors
        if draws is not None:
            if len(draws) != self.lanes:
                raise ValueError(f"{len(draws)} draws for {self.lanes} lanes")
            for lane, given in enumerate(draws):
                if given is None:
                    continue
                if self.seeds[lane] is not None:
                    raise ValueError(f"lane {lane} has both a seed and explicit draws")
                missing = [key for key in DRAW_KEYS if key not in given]
                if missing:
                    raise ValueError(f"the draws of lane {lane} lack {', '.join(missing)}")
                self.draws[lane] = [finite_number(given[key], f"draws[{lane}].{key}") for key in DRAW_KEYS]

        # cursor span: up to ahead bits after the sample's own slot and behind bits before it
        self.far_pulses = {sending: far_pulse(params, sending) for sending in (False, True)}
        self.echo_table = np.asarray(params["echo_pulse"]["pulse"], dtype=float)
        record_ps = self.dt * max(len(self.far_pulses[True]), len(self.far_pulses[False]), self.echo_table.shape[-1])
        earliest, latest = self.instant_range()
        ahead_ps = np.maximum(latest, latest - self.own_to_far_ps)
        behind_ps = record_ps - np.minimum(earliest, earliest - self.own_to_far_ps)
        self.ahead = 2 * np.ceil(np.maximum(ahead_ps, 0.0) / self.ui / 2).astype(np.int64) + 2
        self.behind = int(math.ceil(max(behind_ps.max(), 0.0) / self.ui)) + 1
        self.k = np.arange(-self.ahead.max(), self.behind)

        # bit history, newest last; a lane's word of this cycle comes out ahead + delay_bits bits late
        self.latency = self.ahead + self.delay_bits
        self.history_bits = WORD_BITS * math.ceil((self.latency.max() + self.behind + WORD_BITS) / WORD_BITS) + WORD_BITS
        self.history = np.zeros((self.lanes, 2, self.history_bits))  # far, own
        self.position = self.history_bits - WORD_BITS + SLOT[None, :, None] - self.latency[:, None, None] - self.k
        self.reach = self.k[None, :] >= -self.ahead[:, None]  # lane, k: bits that can be known in time

        # Each slot's cursors laid over the history, so that one product gives the word's inputs and slopes.
        self.response = np.zeros((self.lanes, 2, self.history_bits, 2, WORD_BITS))  # lane, far|own, bit, value|slope, slot
        self.cursor_codes = np.full((len(CURSOR_KEYS), self.lanes), -1, dtype=np.int64)
        self.code_cache = self.last_codes = self.code_given = None

        # clock path at every ph and signed ckofs code, before drift and mismatch
        ckofs = np.arange(-CKOFS_MAX, CKOFS_MAX + 1)
        magnitude, sign = np.abs(ckofs), (ckofs < 0).astype(np.int64)
        self.even_delay_table = even_delay_ps(params, np.arange(1 << CODE_BITS["ph"])[:, None], magnitude, sign)
        self.odd_skew_table = odd_skew_ps(params, magnitude, sign)

        # cursor placement: each lane's reached instants and where their cursors land in the response
        self.far_slopes = {sending: np.gradient(pulse, self.dt) for sending, pulse in self.far_pulses.items()}
        self.far_grid = {sending: np.arange(len(pulse)) * self.dt for sending, pulse in self.far_pulses.items()}
        self.echo_grid = np.arange(self.echo_table.shape[-1]) * self.dt
        self.echo_memo = {}
        self.held_codes, self.held_cursors = [None] * self.lanes, [{} for _ in range(self.lanes)]
        self.reach_ps = [self.k[self.reach[lane]] * self.ui for lane in range(self.lanes)]
        block = np.arange(self.response[0].size).reshape(self.response.shape[1:])
        self.cursor_index = []
        for lane in range(self.lanes):
            bits = self.position[lane][:, self.reach[lane]]
            self.cursor_index.append(lane * block.size + np.array([[block[source, bits, kind, SLOT[:, None]]
                                                                    for kind in (0, 1)] for source in (0, 1)]).ravel())

    def instant_range(self):
        """Earliest and latest sampling instant against its slot (ps), over every code, mismatch and condition."""
        params, drift = self.params, self.params["drift"]
        delays = np.concatenate([even_delay_ps(params, np.arange(64), 63, sign) for sign in (0, 1)])
        skews = odd_skew_ps(params, 63, np.array([0, 1]))
        # room for 10 % of supply and 150 C of drift, 6 sigma of skew (or the largest drawn), 8 sigma of jitter
        # and a UI besides
        skew = max(6 * params["sigma"]["clock_skew_ps"], float(np.abs(self.draws[:, 3]).max()))
        spread = (abs(drift["delay_ps_per_v"]) * 0.1 * params["vdd"] + abs(drift["delay_ps_per_c"]) * 150
                  + abs(drift["odd_minus_even_ps_per_v"]) * 0.1 * params["vdd"]
                  + skew + 8 * self.rj_ps_rms + self.ui)
        earliest = min(delays.min(), delays.min() + skews.min()) - spread
        latest = max(delays.max(), delays.max() + skews.max()) + spread
        return earliest, latest

    def set_condition(self, vdd, temp):
        self.vdd, self.temp = float(vdd), float(temp)
        self.cursor_codes[:] = -1
        self.held_codes = [None] * self.lanes
        self.code_cache = None

    def sampling_instants(self, codes):
        """Even slicer's instant D against its slot and the odd slicer's skew S (ps), per lane; codes as
        check_codes gives them."""
        drift = self.params["drift"]
        supply, heat = self.vdd - self.params["vdd"], self.temp - self.params["temp"]
        ckofs = signed(codes["ckofs"], codes["ckofs_s"]) + CKOFS_MAX
        delay = (self.even_delay_table[codes["ph"], ckofs]
                 + drift["delay_ps_per_v"] * supply + drift["delay_ps_per_c"] * heat)
        skew = (self.odd_skew_table[ckofs] + self.draws[:, 3]
                + drift["odd_minus_even_ps_per_v"] * supply)
        return delay, skew

    def input_offset_v(self, codes):
        """What adds to the slicer input besides the pulses and noise, per lane."""
        drift = self.params["drift"]
        supply, heat = self.vdd - self.params["vdd"], self.temp - self.params["temp"]
        static = self.params["mid_offset_v"] + self.draws[:, 0] + ofsdac_shift_v(self.params, codes["ofs"], codes["ofs_s"])
        return static + drift["hyb_offset_v_per_v"] * supply + drift["hyb_offset_v_per_c"] * heat

    def thresholds_v(self, codes):
        """Each slicer's threshold, shape (lanes, 2): even, odd."""
        thresholds = np.stack([self.draws[:, 1] + trim_shift_v(self.params, codes["trim_even"]),
                               self.draws[:, 2] + trim_shift_v(self.params, codes["trim_odd"])], axis=1)
        return thresholds

    def echo_pulses(self, eg, rc):
        """The echo pulse at (eg, rc) and its slope, made once a code pair."""
        key = (int(eg), int(rc))
        if key not in self.echo_memo:
            echo = echo_pulse(self.params, eg, rc, self.echo_table)
            self.echo_memo[key] = (echo, np.gradient(echo, self.dt))
        return self.echo_memo[key]

    def update_cursors(self, codes):
        key = np.array([codes[name] for name in CURSOR_KEYS])  # key, lane
        changed = np.flatnonzero((key != self.cursor_codes).any(0))
        if changed.size == 0:
            return
        delay = skew = None
        parity = np.array([[0], [1]])
        response = self.response.ravel()  # a view: the response is contiguous
        for lane, (ph, *rest) in zip(changed, key[:, changed].T.tolist()):
            # cursors kept per ph code while the lane's other cursor codes hold
            if self.held_codes[lane] != rest:
                self.held_codes[lane], self.held_cursors[lane] = rest, {}
            cursors = self.held_cursors[lane].get(ph)
            if cursors is None:
                if delay is None:
                    delay, skew = self.sampling_instants(codes)
                sending = not codes["mid"][lane]
                far, far_slope, far_grid = self.far_pulses[sending], self.far_slopes[sending], self.far_grid[sending]
                echo, echo_slope = self.echo_pulses(codes["eg"][lane], codes["rc"][lane])
                t = (self.reach_ps[lane] + delay[lane])[None, :] + parity * skew[lane]  # even, odd; k
                t_own = t - self.own_to_far_ps[lane]
                cursors = np.array([[np.interp(t, far_grid, far, left=0.0, right=0.0),
                                     np.interp(t, far_grid, far_slope, left=0.0, right=0.0)],
                                    [np.interp(t_own, self.echo_grid, echo, left=0.0, right=0.0),
                                     np.interp(t_own, self.echo_grid, echo_slope, left=0.0, right=0.0)]])
                cursors = cursors[:, :, PARITY].ravel()  # far|own, value|slope, slot, k
                self.held_cursors[lane][ph] = cursors
            # the same places each time
            response[self.cursor_index[lane]] = cursors
        self.cursor_codes[:, changed] = key[:, changed]

    def take_codes(self, codes):
        """Bring the cursors, offsets and thresholds to codes: a dict of CODE_KEYS, or the matrix (key, lane) of
        code_matrix, which is checked only when it differs from the last. A read-only matrix that is the very
        one of the last call is taken as unchanged."""
        if codes is self.code_given and self.code_cache is not None:
            return
        self.code_given = codes if isinstance(codes, np.ndarray) and not codes.flags.writeable else None
        if isinstance(codes, np.ndarray) and self.code_cache is not None and np.array_equal(codes, self.code_cache):
            return
        matrix = code_matrix(codes, self.lanes)
        if self.code_cache is not None:
            moved = matrix != self.code_cache
            if not moved.any():
                return
        codes = dict(zip(CODE_KEYS, matrix))
        self.update_cursors(codes)
        if self.code_cache is None or moved[OFFSET_ROWS].any():
            self.offset_cache = self.input_offset_v(codes)[:, None]
            self.threshold_cache = self.thresholds_v(codes)[:, PARITY]
        self.sending_cache = (1 - codes["mid"])[:, None]
        self.code_cache, self.last_codes = matrix, codes

    def receive(self, codes, own_words, far_words, far_mid):
        """The lanes' received words of this cycle; codes as take_codes takes them."""
        self.take_codes(codes)

        # bits of this cycle into the history; a quiet end sends mid
        words = np.empty((2, self.lanes), "<u2")
        words[0], words[1] = far_words, own_words
        bits = np.unpackbits(words.view(np.uint8).reshape(2, self.lanes, 2), axis=2, bitorder="little")
        far_sending = (1 - np.broadcast_to(np.asarray(far_mid, int), (self.lanes,)))[:, None]
        self.history[:, :, :-WORD_BITS] = self.history[:, :, WORD_BITS:]
        self.history[:, 0, -WORD_BITS:] = (bits[0] - 0.5) * far_sending
        self.history[:, 1, -WORD_BITS:] = (bits[1] - 0.5) * self.sending_cache

        # slicer input at each of the word's sixteen instants
        product = self.history.reshape(self.lanes, 1, -1) @ self.response.reshape(self.lanes, -1, 2 * WORD_BITS)
        value, slope = product[:, 0, :WORD_BITS], product[:, 0, WORD_BITS:]
        noise, jitter = self.rng.standard_normal((2, self.lanes, WORD_BITS))
        decisions = value + self.rj_ps_rms * jitter * slope + self.noise_v_rms * noise + self.offset_cache > self.threshold_cache
        return word_of(decisions)

    def offsets(self, lane):
        """The lane's mismatch draws, and the slicer-referred offset of each slicer at the last codes."""
        result = {"hyb_v": self.draws[lane, 0], "slicer_even_v": self.draws[lane, 1],
                  "slicer_odd_v": self.draws[lane, 2], "clock_skew_ps": self.draws[lane, 3],
                  "mid_offset_v": self.params["mid_offset_v"]}
        if self.last_codes is not None:
            shift = self.input_offset_v(self.last_codes)[lane]
            thresholds = self.thresholds_v(self.last_codes)[lane]
            result["even_v"], result["odd_v"] = float(shift - thresholds[0]), float(shift - thresholds[1])
        return {key: float(value) for key, value in result.items()}


class BankPair:
    """The two ends' lane banks of one link, their histories and responses held in one array each, so that a cycle
    of both ends is one product. Each bank draws its noise from its own generator, as it would alone, and can
    still receive alone."""

    def __init__(self, first, second):
        if (first.lanes, first.history_bits) != (second.lanes, second.history_bits):
            raise ValueError("the banks of a pair need the same lanes and history length")
        self.banks = (first, second)
        self.lanes = lanes = first.lanes
        self.history = np.stack([first.history, second.history])  # end, lane, far|own, bit
        self.response = np.stack([first.response, second.response])
        for end, bank in enumerate(self.banks):
            bank.history, bank.response = self.history[end], self.response[end]
        self.draws = np.empty((2, 2, lanes, WORD_BITS))  # end, noise|jitter, lane, slot
        self.rj_ps_rms = np.array([bank.rj_ps_rms for bank in self.banks])[:, None, None]
        self.noise_v_rms = np.array([bank.noise_v_rms for bank in self.banks])[:, None, None]
        # both ends' caches, gathered
        self.held = [(None, None, None), (None, None, None)]
        self.sending = np.empty((2, 2, lanes, 1), np.int64)  # end, far|own, lane
        self.offset = np.empty((2, lanes, 1))
        self.threshold = np.empty((2, lanes, WORD_BITS))

    def receive(self, codes, words):
        """Both ends' received words of this cycle, shape (end, lane). codes: each end's codes, as
        LaneBank.take_codes takes them; words: the words each end sends. Each end receives the other's words, sent
        or quiet by the other's mid, as LaneBank.receive would."""
        lanes = self.lanes
        for end, bank in enumerate(self.banks):
            bank.take_codes(codes[end])
            held = (bank.code_cache, bank.offset_cache, bank.threshold_cache)
            if any(now is not before for now, before in zip(held, self.held[end])):
                self.held[end] = held
                sending = (1 - bank.last_codes["mid"])[:, None]
                self.sending[end, 1], self.sending[1 - end, 0] = sending, sending
                self.offset[end], self.threshold[end] = bank.offset_cache, bank.threshold_cache

        # bits of this cycle into the histories; a quiet end sends mid
        sent = np.empty((2, lanes), "<u2")
        sent[0], sent[1] = words
        bits = BIT_LEVELS[sent.view(np.uint8)[FAR_OWN]].reshape(2, 2, lanes, WORD_BITS)  # end, far|own, lane, slot
        self.history[..., :-WORD_BITS] = self.history[..., WORD_BITS:]
        self.history[..., -WORD_BITS:] = (bits * self.sending).transpose(0, 2, 1, 3)

        # slicer input at each of the word's sixteen instants
        product = (self.history.reshape(2 * lanes, 1, -1)
                   @ self.response.reshape(2 * lanes, -1, 2 * WORD_BITS)).reshape(2, lanes, 2 * WORD_BITS)
        value, slope = product[..., :WORD_BITS], product[..., WORD_BITS:]
        for end, bank in enumerate(self.banks):
            bank.rng.standard_normal(out=self.draws[end])
        noise, jitter = self.draws[:, 0], self.draws[:, 1]
        decisions = value + self.rj_ps_rms * jitter * slope + self.noise_v_rms * noise + self.offset > self.threshold
        return np.packbits(decisions, axis=-1, bitorder="little").view("<u2")[..., 0]


# ZCAL COMPARATOR
# Each leg makes a divider against its target at vdd/2: node = vdd Z_target / (Z_target + Z_leg), so a leg
# weaker than its target pulls the node under vdd/2. The comparator adds its own offset; chop swaps its inputs.

class ZcalModel:
    def __init__(self, params, seed):
        self.params = check_params(params)
        zcal = params["zcal"]
        self.codes = np.asarray(zcal["code"], float)
        self.conductance = {"up": 1 / np.asarray(zcal["z_up_ohm"], float), "down": 1 / np.asarray(zcal["z_down_ohm"], float)}
        # The comparator is a slicer, so its offset takes the slicer's sigma.
        self.offset_v = 0.0 if seed is None else float(np.random.default_rng(seed).normal(0.0, params["sigma"]["slicer_v"]))

    def impedance(self, leg, code):
        """Leg impedance in ohm; conductance is linear in the number of units on."""
        return 1 / float(interpolate(code, self.codes, self.conductance[leg]))

    def compare(self, leg, code, chop, up_code=None):
        """1 when the leg is weaker than its target (chop 0); chop 1 swaps the comparator inputs.

        The pull-up's target is the 50 ohm reference; the pull-down's is the pull-up at up_code when given,
        else 50 ohm.
        """
        if leg not in self.conductance:
            raise ValueError(f"leg must be 'up' or 'down', not {leg!r}")
        target = ZCAL_TARGET_OHM if leg == "up" or up_code is None else self.impedance("up", up_code)
        vdd = self.params["vdd"]
        weakness = vdd / 2 - vdd * target / (target + self.impedance(leg, code))
        return int((-weakness if chop else weakness) + self.offset_v > 0)
