"""Peak-distortion model of one DQ and the strobe, built from the block runs of a corner."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import special

from heath import measure

Q_1E12 = math.sqrt(2) * special.erfcinv(2e-12)
LANES = 9
STROBE = 8
TRIM_RANGE = (-15, 15)
THRESHOLD_CODES = 16
DELAY_CODES = 64
COARSE_THRESHOLD = 8
RESPONSE_STEP_S = 1e-12

# a response must have died down to this share of its peak over its last SETTLED_S; crosstalk
# is judged against the victim's peak, because its own ripple is a large share of its peak
SETTLED_SHARE = 0.05
CROSSTALK_SETTLED_SHARE = 0.01
SETTLED_S = 50e-12

# a comparator is left to its noise within this many sigmas of its threshold
NOISE_GUARD = 5.0

# bit pairs (previous, this) of a pulse of each sign, and of a quiet bit on which an excursion
# of that sign would flip the latch; a quiet bit must be followed by another, because the next
# pulse's leading skirt reaches back into the window
PULSE_PAIRS = {1: {(0, 1)}, -1: {(1, 0)}}
QUIET_PAIRS = {1: {(0, 0)}, -1: {(1, 1)}}

BLOCK_FIELDS = (
    "corner", "vdd_v", "ui_s", "response_time_s",
    "victim_rise_v", "victim_fall_v", "aggressor_rise_v", "aggressor_fall_v",
    "strobe_rise_v", "strobe_fall_v", "overdrive_v", "delay_s",
    "pulse_width_s", "least_overdrive_v", "noise_v_rms", "trim_step_v",
    "dac_step_up_v", "dac_step_dn_v", "dac_zero_up_v", "dac_zero_dn_v", "raw_offsets_v",
    "strobe_codes", "strobe_rise_delay_s", "strobe_fall_delay_s",
    "data_path_delay_s", "setup_s", "hold_s",
)


class ModelError(ValueError):
    pass


def _scalar(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise ModelError(f"{name} must be a number, not {value!r}") from err
    if not math.isfinite(number):
        raise ModelError(f"{name} is {number}")
    if positive and number <= 0:
        raise ModelError(f"{name} must be positive, not {number}")
    return number


def _vector(values, name, length=None, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise ModelError(f"{name} is not an array of numbers") from err
    if array.ndim != 1:
        raise ModelError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if length is not None and array.size != length:
        raise ModelError(f"{name} holds {array.size} values, not {length}")
    if array.size < least:
        raise ModelError(f"{name} holds {array.size} values, at least {least} are needed")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds values that are not finite")
    return array


def _rising(array, name):
    if np.any(np.diff(array) <= 0):
        raise ModelError(f"{name} must rise at every point")
    return array


def _settled(response_v, name, step_s, limit_v=None):
    limit_v = SETTLED_SHARE * np.max(np.abs(response_v)) if limit_v is None else limit_v
    tail = max(1, int(round(SETTLED_S / step_s)))
    if np.max(np.abs(response_v[-tail:])) > limit_v:
        raise ModelError(f"{name} has not settled at its end, so the run looks truncated")
    return response_v


def _pulse(response_v, sign, name):
    """A transition's response must peak with its own sign."""
    if np.max(sign * response_v) <= np.max(-sign * response_v):
        word = "positive" if sign > 0 else "negative"
        raise ModelError(f"{name} does not peak {word}, so rise and fall may be swapped")
    return response_v


def fold(time_s, ui_s):
    """Times folded into [-ui_s/2, ui_s/2)."""
    return np.mod(np.asarray(time_s) + ui_s / 2, ui_s) - ui_s / 2


@dataclass
class Codes:
    """Trims and thresholds of the nine comparator pairs (DQ0..DQ7, DQS) and the eight delay codes."""

    trim_p: np.ndarray
    trim_n: np.ndarray
    threshold_up: np.ndarray
    threshold_dn: np.ndarray
    delay: np.ndarray

    def __post_init__(self):
        limits = {
            "trim_p": (LANES, *TRIM_RANGE),
            "trim_n": (LANES, *TRIM_RANGE),
            "threshold_up": (LANES, 0, THRESHOLD_CODES - 1),
            "threshold_dn": (LANES, 0, THRESHOLD_CODES - 1),
            "delay": (LANES - 1, 0, DELAY_CODES - 1),
        }
        for name, (length, low, high) in limits.items():
            values = np.asarray(getattr(self, name))
            if values.shape != (length,):
                raise ModelError(f"codes {name} must hold {length} values, not shape {values.shape}")
            if not np.all(np.equal(np.mod(values, 1), 0)):
                raise ModelError(f"codes {name} must be integers")
            values = values.astype(int)
            if values.min() < low or values.max() > high:
                raise ModelError(f"codes {name} lie outside {low}..{high}: {values.tolist()}")
            setattr(self, name, values)

    @classmethod
    def uniform(cls, trim_p=0, trim_n=0, threshold_up=COARSE_THRESHOLD, threshold_dn=COARSE_THRESHOLD, delay=0):
        return cls(np.full(LANES, trim_p), np.full(LANES, trim_n), np.full(LANES, threshold_up),
                   np.full(LANES, threshold_dn), np.full(LANES - 1, delay))

    def copy(self):
        return Codes(self.trim_p.copy(), self.trim_n.copy(), self.threshold_up.copy(),
                     self.threshold_dn.copy(), self.delay.copy())

    def to_dict(self):
        return {name: getattr(self, name).tolist() for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay")}


@dataclass
class Window:
    """A run of passing codes; open_ended when it touches the end of the code range."""

    low: int
    high: int
    open_ended: bool

    @property
    def centre(self):
        return (self.low + self.high) // 2

    @property
    def size(self):
        return self.high - self.low + 1


def passing_runs(passed):
    """Every run of passing codes, in code order."""
    passed = np.asarray(passed, dtype=bool)
    runs = []
    start = None
    for code, ok in enumerate(np.append(passed, False)):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            runs.append(Window(start, code - 1, start == 0 or code - 1 == len(passed) - 1))
            start = None
    return runs


def passing_window(passed, prefer_closed=True):
    """The longest run of passing codes, a closed run beating an open-ended one; None if none pass."""
    runs = passing_runs(passed)
    if not runs:
        return None
    if prefer_closed and any(not run.open_ended for run in runs):
        runs = [run for run in runs if not run.open_ended]
    return max(runs, key=lambda run: (run.size, -run.low))


@dataclass
class Side:
    """Worst-case pulses of one comparator: sign +1 is comparator P, -1 comparator N."""

    sign: int
    threshold_v: float
    pulse_min_v: float
    pulse_max_v: float
    disturbance_v: float
    width_s: float
    least_overdrive_v: float
    crossing_early_s: float
    crossing_late_s: float
    edge_early_s: float
    edge_late_s: float
    slope_v_s: float
    worst_bits: np.ndarray
    cursor: int

    @property
    def above_v(self):
        return self.pulse_min_v - self.threshold_v - self.least_overdrive_v

    @property
    def below_v(self):
        return self.threshold_v - self.disturbance_v

    @property
    def eye_height_v(self):
        return self.pulse_min_v - self.disturbance_v


@dataclass
class Margins:
    margin_v: float
    margin_s: float
    ui_s: float
    sides: dict
    strobe_sides: dict
    noise_v_rms: float
    noise_v: float
    offset_v: float
    rj_s_rms: float
    strobe_rj_s_rms: float
    rj_s: float
    setup_s: float
    hold_s: float
    duty_error_s: float
    deskew_step_s: float
    edge_spread_s: float
    eye_width_s: float
    sampling_offset_s: dict
    setup_side_s: dict
    hold_side_s: dict
    dq_margin_v: float
    strobe_margin_v: float

    @property
    def margin_ui(self):
        return self.margin_s / self.ui_s


@dataclass
class Prediction:
    eye_height_v: float
    eye_width_s: float
    edge_spread_s: float
    sampling_position_s: float
    time_s: np.ndarray = field(repr=False)
    tap_v: np.ndarray = field(repr=False)
    edges_s: np.ndarray = field(repr=False)
    clock_s: np.ndarray = field(repr=False)


def worst_sums(rise_taps, fall_taps, allowed, largest):
    """Extreme over every bit sequence of the sum of transition responses, for each column.

    rise_taps[j] and fall_taps[j] hold the response of a rising and a falling transition
    into slot j at every evaluation point (columns). The transition into slot j depends on
    bits j-1 and j, so the extreme is found exactly by dynamic programming over the bits.
    allowed maps a slot to the (previous, next) bit pairs that its transition may have.
    Returns the extreme and the bits (slot -1 to the last slot) that reach it, per column.
    """
    slots, columns = rise_taps.shape
    choose = np.maximum if largest else np.minimum
    best = np.zeros((2, columns))
    came_from = np.zeros((slots, 2, columns), dtype=np.int8)
    forbidden = -np.inf if largest else np.inf

    for slot in range(slots):
        gain = np.zeros((2, 2, columns))
        gain[0, 1] = rise_taps[slot]
        gain[1, 0] = fall_taps[slot]
        if slot in allowed:
            for previous in (0, 1):
                for bit in (0, 1):
                    if (previous, bit) not in allowed[slot]:
                        gain[previous, bit] = forbidden
        total = best[:, None, :] + gain
        pick = np.argmax(total, axis=0) if largest else np.argmin(total, axis=0)
        came_from[slot] = pick
        best = choose(total[0], total[1])

    last = np.argmax(best, axis=0) if largest else np.argmin(best, axis=0)
    value = choose(best[0], best[1])
    bits = np.zeros((slots + 1, columns), dtype=np.uint8)
    bits[-1] = last
    state = last
    for slot in range(slots - 1, -1, -1):
        state = came_from[slot, state, np.arange(columns)]
        bits[slot] = state
    return value, bits


def superpose(transitions, rise_v, fall_v, samples_per_ui, shift=0, length=None):
    """Waveform of a transition train: +1 rise, -1 fall, 0 none, one per slot.

    Slot k's transition starts its response at sample k * samples_per_ui + shift.
    """
    transitions = np.asarray(transitions)
    slots = transitions.size
    taps = -(-rise_v.size // samples_per_ui)
    padded = taps * samples_per_ui
    rise = np.zeros(padded)
    fall = np.zeros(padded)
    rise[:rise_v.size] = rise_v
    fall[:fall_v.size] = fall_v
    rise = rise.reshape(taps, samples_per_ui)
    fall = fall.reshape(taps, samples_per_ui)

    rising = (transitions > 0).astype(float)[:, None]
    falling = (transitions < 0).astype(float)[:, None]
    grid = np.zeros((slots + taps, samples_per_ui))
    for tap in range(taps):
        grid[tap:tap + slots] += rising * rise[tap] + falling * fall[tap]
    wave = grid.reshape(-1)

    if shift:
        wave = np.concatenate((np.zeros(shift), wave)) if shift > 0 else wave[-shift:]
    total = length if length is not None else wave.size
    out = np.zeros(total)
    out[:min(total, wave.size)] = wave[:total]
    return out


def transitions_of(bits, initial=0):
    bits = np.asarray(bits).astype(int)
    return np.diff(np.concatenate(([initial], bits)))


def pulse_width_s(wave_v, peak_index, step_s):
    """Full width at half maximum of the pulse that peaks at peak_index."""
    if not wave_v[peak_index] > 0:
        raise ModelError("a pulse must peak above zero")
    half = wave_v[peak_index] / 2
    left = peak_index
    while left > 0 and wave_v[left - 1] > half:
        left -= 1
    right = peak_index
    while right < wave_v.size - 1 and wave_v[right + 1] > half:
        right += 1
    if left == 0 or right == wave_v.size - 1:
        raise ModelError("the pulse does not fall to half its peak inside the response")
    start = left - 1 + (half - wave_v[left - 1]) / (wave_v[left] - wave_v[left - 1])
    stop = right + (wave_v[right] - half) / (wave_v[right] - wave_v[right + 1])
    return (stop - start) * step_s


def first_crossing(values_v, level_v, start=0, stop=None):
    """Fractional index where values first reach level inside [start, stop); None if never."""
    stop = values_v.size if stop is None else stop
    above = np.flatnonzero(values_v[start:stop] >= level_v)
    if above.size == 0:
        return None
    index = start + above[0]
    if index == 0:
        return 0.0
    before, after = values_v[index - 1], values_v[index]
    if index == start or after == before:
        return float(index)
    return index - 1 + (level_v - before) / (after - before)


class Model:
    """One DQ between its neighbours, and the strobe, from the block runs of one corner.

    neighbours lists the aggressor rows (0, 1 or both) that reach this DQ, offsets_v is its
    own comparator offset (p, n) and that of the strobe, and wire_delay_s the strobe's own
    wire to this bit's delay line.
    """

    def __init__(self, blocks, neighbours=(0, 1), offsets_v=(0.0, 0.0), strobe_offsets_v=(0.0, 0.0),
                 wire_delay_s=0.0):
        for name in BLOCK_FIELDS:
            if not hasattr(blocks, name):
                raise ModelError(f"the block runs have no field {name}")
        self.corner = str(blocks.corner)
        self.vdd_v = _scalar(blocks.vdd_v, "vdd_v", positive=True)
        self.ui_s = _scalar(blocks.ui_s, "ui_s", positive=True)

        # responses
        self.time_s = _rising(_vector(blocks.response_time_s, "response_time_s", least=3), "response_time_s")
        steps_s = np.diff(self.time_s)
        self.step_s = float(np.mean(steps_s))
        if np.max(np.abs(steps_s - self.step_s)) > 1e-3 * self.step_s:
            raise ModelError("response_time_s is not uniform")
        samples = self.ui_s / self.step_s
        if abs(samples - round(samples)) > 1e-6:
            raise ModelError(f"the unit interval is {samples:.4f} response steps, not a whole number")
        self.samples_per_ui = int(round(samples))
        self.first_s = float(self.time_s[0])
        count = self.time_s.size
        self.rise_v = self._response(blocks, "victim_rise_v", 1)
        self.fall_v = self._response(blocks, "victim_fall_v", -1)
        self.strobe_rise_v = self._response(blocks, "strobe_rise_v", 1)
        self.strobe_fall_v = self._response(blocks, "strobe_fall_v", -1)
        aggressors = {}
        for name in ("aggressor_rise_v", "aggressor_fall_v"):
            array = np.asarray(getattr(blocks, name), dtype=float)
            if array.shape != (2, count):
                raise ModelError(f"{name} must have shape (2, {count}), not {array.shape}")
            limit_v = CROSSTALK_SETTLED_SHARE * np.max(np.abs(self.rise_v))
            aggressors[name] = np.array([_settled(_vector(row, f"{name}[{index}]"), f"{name}[{index}]", self.step_s, limit_v)
                                         for index, row in enumerate(array)])
        self.aggressor_rise_v = aggressors["aggressor_rise_v"]
        self.aggressor_fall_v = aggressors["aggressor_fall_v"]
        neighbours = tuple(int(row) for row in neighbours)
        if any(row not in (0, 1) for row in neighbours) or len(set(neighbours)) != len(neighbours):
            raise ModelError(f"neighbours must be distinct aggressor rows 0 and 1, not {neighbours}")
        self.neighbours = neighbours

        # comparator and latch
        self.overdrive_v = _rising(_vector(blocks.overdrive_v, "overdrive_v", least=6), "overdrive_v")
        self.delay_s = _vector(blocks.delay_s, "delay_s", self.overdrive_v.size)
        if np.any(self.delay_s <= 0) or np.any(self.overdrive_v <= 0):
            raise ModelError("overdrive_v and delay_s must be positive")
        self.width_table_s = _rising(_vector(blocks.pulse_width_s, "pulse_width_s", least=3), "pulse_width_s")
        self.least_overdrive_table_v = _vector(blocks.least_overdrive_v, "least_overdrive_v", self.width_table_s.size)
        if np.any(self.least_overdrive_table_v <= 0) or np.any(self.width_table_s <= 0):
            raise ModelError("pulse_width_s and least_overdrive_v must be positive")
        self.noise_v_rms = _scalar(blocks.noise_v_rms, "noise_v_rms", positive=True)
        self.trim_step_v = _scalar(blocks.trim_step_v, "trim_step_v", positive=True)
        self.dac_step_v = {1: _scalar(blocks.dac_step_up_v, "dac_step_up_v", positive=True),
                           -1: _scalar(blocks.dac_step_dn_v, "dac_step_dn_v", positive=True)}
        self.dac_zero_v = {1: _scalar(blocks.dac_zero_up_v, "dac_zero_up_v"),
                           -1: _scalar(blocks.dac_zero_dn_v, "dac_zero_dn_v")}
        self.raw_offsets_v = _vector(blocks.raw_offsets_v, "raw_offsets_v", least=2 * LANES)
        self.offsets_v = {1: _scalar(offsets_v[0], "offset p"), -1: _scalar(offsets_v[1], "offset n")}
        self.strobe_offsets_v = {1: _scalar(strobe_offsets_v[0], "strobe offset p"),
                                 -1: _scalar(strobe_offsets_v[1], "strobe offset n")}

        # clock and data paths
        self.strobe_codes = _rising(_vector(blocks.strobe_codes, "strobe_codes", least=9), "strobe_codes")
        if self.strobe_codes[0] != 0 or self.strobe_codes[-1] != DELAY_CODES - 1:
            raise ModelError("strobe_codes must run from 0 to 63")
        self.strobe_delay_s = {
            1: _vector(blocks.strobe_rise_delay_s, "strobe_rise_delay_s", self.strobe_codes.size),
            -1: _vector(blocks.strobe_fall_delay_s, "strobe_fall_delay_s", self.strobe_codes.size),
        }
        if any(np.any(delays <= 0) for delays in self.strobe_delay_s.values()):
            raise ModelError("strobe path delays must be positive")
        self.data_path_delay_s = _scalar(blocks.data_path_delay_s, "data_path_delay_s")
        if self.data_path_delay_s < 0:
            raise ModelError(f"data_path_delay_s is negative ({self.data_path_delay_s})")
        self.setup_s = _scalar(blocks.setup_s, "setup_s")
        self.hold_s = _scalar(blocks.hold_s, "hold_s")
        self.wire_delay_s = _scalar(wire_delay_s, "wire_delay_s")

        # bit window centred on the isolated pulse peak
        self.peak_delay_s = self.first_s + self.step_s * 0.5 * (np.argmax(self.rise_v) + np.argmin(self.fall_v))
        self._aggressor_bands = None
        self._worst_pulses = {}
        self._strobe_pulses = {}
        self._sides = {}

    def _response(self, blocks, name, sign):
        response_v = _vector(getattr(blocks, name), name, self.time_s.size)
        return _pulse(_settled(response_v, name, self.step_s), sign, name)

    # thresholds and offsets

    def threshold_v(self, sign, code, trim, offset_v=0.0):
        """How far the input must pass cm for one comparator to trip (positive for both).

        A positive trim raises the trip point of either comparator, away from cm.
        """
        return self.dac_zero_v[sign] + code * self.dac_step_v[sign] + offset_v + trim * self.trim_step_v

    def null_trim(self, sign, offset_v=0.0):
        """Trim that brings the code-0 trip point nearest cm, as the trim loop finds it."""
        trip_v = self.dac_zero_v[sign] + offset_v
        return int(np.clip(round(-trip_v / self.trim_step_v), *TRIM_RANGE))

    def residual_offset_v(self):
        """Largest code-0 trip point left after each of the seeds' own trims, either comparator."""
        worst_v = 0.0
        for sign in (1, -1):
            for offset_v in self.raw_offsets_v:
                trim = self.null_trim(sign, offset_v)
                worst_v = max(worst_v, abs(self.dac_zero_v[sign] + offset_v + trim * self.trim_step_v))
        return worst_v

    def least_overdrive(self, width_s, strict=True):
        """Least overdrive for a pulse of this width (or an array of widths), linear between the table's points.

        Narrower pulses follow the first segment and wider ones keep the last value. When
        strict, a width more than half the table's reach outside it raises.
        """
        table_s = self.width_table_s
        table_v = self.least_overdrive_table_v
        reach_s = table_s[-1] - table_s[0]
        widths_s = np.asarray(width_s, dtype=float)
        outside_s = widths_s[~((table_s[0] - 0.5 * reach_s <= widths_s) & (widths_s <= table_s[-1] + 0.5 * reach_s))]
        if strict and outside_s.size:
            raise ModelError(f"a pulse of {outside_s[0] * 1e12:.1f} ps lies far outside the least-overdrive "
                             f"table ({table_s[0] * 1e12:.1f} to {table_s[-1] * 1e12:.1f} ps)")
        index = np.clip(np.searchsorted(table_s, widths_s) - 1, 0, table_s.size - 2)
        slope = (table_v[index + 1] - table_v[index]) / (table_s[index + 1] - table_s[index])
        least_v = np.where(widths_s >= table_s[-1], table_v[-1], table_v[index] + slope * (widths_s - table_s[index]))
        return float(least_v) if least_v.ndim == 0 else least_v

    def latch_delay(self, overdrive_v):
        """Comparator and latch delay (of one overdrive or an array); held at the table's ends outside it."""
        delay_s = np.interp(overdrive_v, self.overdrive_v, self.delay_s)
        return float(delay_s) if np.ndim(delay_s) == 0 else delay_s

    def strobe_path_delay(self, sign, code):
        return float(np.interp(code, self.strobe_codes, self.strobe_delay_s[sign])) + self.wire_delay_s

    def deskew_step(self, code):
        low, high = max(code - 1, 0), min(code + 1, DELAY_CODES - 1)
        steps = [(self.strobe_path_delay(sign, high) - self.strobe_path_delay(sign, low)) / (high - low) for sign in (1, -1)]
        return float(np.mean(steps))

    # taps of the responses at evaluation points

    def _taps(self, response_v, columns, slots):
        """response at column - slot * UI for every slot (rows) and column (sample index on the response axis)."""
        index = columns[None, :] - slots[:, None] * self.samples_per_ui
        inside = (index >= 0) & (index < response_v.size)
        taps = np.zeros(index.shape)
        taps[inside] = response_v[index[inside]]
        return taps

    def _slots(self, columns):
        low = int(np.floor((columns.min() - self.rise_v.size) / self.samples_per_ui))
        high = int(np.ceil(columns.max() / self.samples_per_ui))
        return np.arange(low, high + 1)

    def _window_columns(self):
        centre = int(round((self.peak_delay_s - self.first_s) / self.step_s))
        half = self.samples_per_ui // 2
        return np.arange(centre - half, centre - half + self.samples_per_ui)

    def _extreme(self, sign, rise_v, fall_v, allowed, largest, columns):
        """Extreme over the bits at each column; allowed maps slots (0 the cursor) to their bit pairs."""
        slots = self._slots(columns)
        index = {int(np.flatnonzero(slots == slot)[0]): pairs for slot, pairs in allowed.items()}
        value, bits = worst_sums(sign * self._taps(rise_v, columns, slots), sign * self._taps(fall_v, columns, slots),
                                 index, largest)
        return value, bits, slots

    def aggressor_bands(self):
        """Least and largest sum of the neighbours' crosstalk at the worst alignment, for each sign."""
        if self._aggressor_bands is None:
            columns = np.arange(self.samples_per_ui) + self.rise_v.size
            bands = {}
            for sign in (1, -1):
                low = high = 0.0
                for row in self.neighbours:
                    rise, fall = self.aggressor_rise_v[row], self.aggressor_fall_v[row]
                    low += float(np.min(self._extreme(sign, rise, fall, {}, False, columns)[0]))
                    high += float(np.max(self._extreme(sign, rise, fall, {}, True, columns)[0]))
                bands[sign] = (low, high)
            self._aggressor_bands = bands
        return self._aggressor_bands

    def aggressor_alignment_s(self):
        """Common delay of both neighbours' source edges behind the victim's that swings its pulse peak most."""
        if not self.neighbours:
            return 0.0
        peak = int(round((self.peak_delay_s - self.first_s) / self.step_s))
        columns = peak - np.arange(self.samples_per_ui)
        swing_v = np.zeros(self.samples_per_ui)
        for row in self.neighbours:
            rise, fall = self.aggressor_rise_v[row], self.aggressor_fall_v[row]
            swing_v += self._extreme(1, rise, fall, {}, True, columns)[0]
            swing_v -= self._extreme(1, rise, fall, {}, False, columns)[0]
        return float(np.argmax(swing_v) * self.step_s)

    # worst-case pulses of one comparator

    def _slope(self, isolated_v, threshold_v):
        """Slope of an isolated pulse where it crosses threshold, or its steepest if it never does."""
        top = int(np.argmax(isolated_v))
        crossing = first_crossing(isolated_v, threshold_v, 0, top + 1)
        if crossing is None or crossing < 1:
            return float(np.max(np.diff(isolated_v[:top + 1])) / self.step_s)
        index = int(np.ceil(crossing))
        return float((isolated_v[index] - isolated_v[index - 1]) / self.step_s)

    def _worst(self, sign):
        """Worst patterns of one comparator and the width of its smallest pulse, which no threshold moves."""
        if sign not in self._worst_pulses:
            pulse_bits = {0: PULSE_PAIRS[sign]}
            quiet_bits = {0: QUIET_PAIRS[sign], 1: QUIET_PAIRS[sign]}
            columns = self._window_columns()
            band_low, band_high = self.aggressor_bands()[sign]

            lowest, lowest_bits, slots = self._extreme(sign, self.rise_v, self.fall_v, pulse_bits, False, columns)
            highest, _, _ = self._extreme(sign, self.rise_v, self.fall_v, pulse_bits, True, columns)
            quiet, _, _ = self._extreme(sign, self.rise_v, self.fall_v, quiet_bits, True, columns)

            at = int(np.argmax(lowest))
            pulse_min_v = float(lowest[at]) + band_low
            pulse_max_v = float(np.max(highest)) + band_high
            disturbance_v = float(np.max(quiet)) + band_high

            # width of the worst pattern's own pulse
            bits = lowest_bits[:, at]
            wave_v = sign * superpose(transitions_of(bits[1:], bits[0]), self.rise_v, self.fall_v, self.samples_per_ui)
            offset = -slots[0] * self.samples_per_ui
            window = wave_v[columns + offset]
            width_s = pulse_width_s(wave_v, columns[0] + offset + int(np.argmax(window)), self.step_s)
            least_v = self.least_overdrive(width_s)
            self._worst_pulses[sign] = (columns, slots, lowest, highest, at, pulse_min_v, pulse_max_v,
                                        disturbance_v, bits, width_s, least_v)
        return self._worst_pulses[sign]

    def side(self, sign, threshold_v):
        columns, slots, lowest, highest, at, pulse_min_v, pulse_max_v, disturbance_v, bits, width_s, least_v = \
            self._worst(sign)
        band_low, band_high = self.aggressor_bands()[sign]

        # threshold crossings on the leading side, then the latch edges
        early = first_crossing(highest + band_high, threshold_v, 0, int(np.argmax(highest)) + 1)
        late = first_crossing(lowest + band_low, threshold_v, 0, at + 1)
        start_s = self.first_s + columns[0] * self.step_s
        if early is None or late is None:
            early_s = late_s = edge_early_s = edge_late_s = math.nan
        else:
            early_s = start_s + early * self.step_s
            late_s = start_s + late * self.step_s
            edge_early_s = early_s + self.latch_delay(pulse_max_v - threshold_v)
            edge_late_s = late_s + self.latch_delay(pulse_min_v - threshold_v)

        slope_v_s = self._slope(sign * (self.rise_v if sign > 0 else self.fall_v), threshold_v)
        return Side(sign, threshold_v, pulse_min_v, pulse_max_v, disturbance_v, width_s, least_v,
                    early_s, late_s, edge_early_s, edge_late_s, slope_v_s, bits, 1 - int(slots[0]))

    def _strobe_worst(self, sign):
        """The strobe's own pulse in the bit window and its width, which no threshold moves."""
        if sign not in self._strobe_pulses:
            columns = self._window_columns()
            slots = self._slots(columns)
            cursor = int(np.flatnonzero(slots == 0)[0]) + 1
            level = 1 if sign > 0 else 0
            bits = np.array([level ^ ((cursor - index) % 2) for index in range(slots.size + 1)], dtype=np.uint8)
            wave_v = sign * superpose(transitions_of(bits[1:], bits[0]), self.strobe_rise_v, self.strobe_fall_v,
                                      self.samples_per_ui)
            offset = -slots[0] * self.samples_per_ui
            own_v = wave_v[columns + offset]
            at = int(np.argmax(own_v))
            width_s = pulse_width_s(wave_v, columns[at] + offset, self.step_s)
            self._strobe_pulses[sign] = (columns, cursor, bits, own_v, at, width_s, self.least_overdrive(width_s))
        return self._strobe_pulses[sign]

    def strobe_side(self, sign, threshold_v):
        """The strobe toggles every slot, so its pattern is fixed and it has no neighbours."""
        columns, cursor, bits, own_v, at, width_s, least_v = self._strobe_worst(sign)

        # every bit of the strobe's toggling has a transition, so only the idle line is quiet
        peak_v = float(own_v[at])
        quiet_v = 0.0
        crossing = first_crossing(own_v, threshold_v, 0, at + 1)
        if crossing is None:
            cross_s = edge_s = math.nan
        else:
            cross_s = self.first_s + (columns[0] + crossing) * self.step_s
            edge_s = cross_s + self.latch_delay(peak_v - threshold_v)
        slope_v_s = self._slope(sign * (self.strobe_rise_v if sign > 0 else self.strobe_fall_v), threshold_v)
        return Side(sign, threshold_v, peak_v, peak_v, quiet_v, width_s, least_v,
                    cross_s, cross_s, edge_s, edge_s, slope_v_s, bits, cursor)

    # margins at a set of codes

    def _cached(self, kind, sign, threshold_v):
        key = (kind, sign, round(threshold_v * 1e9))
        if key not in self._sides:
            method = self.side if kind == "dq" else self.strobe_side
            self._sides[key] = method(sign, threshold_v)
        return self._sides[key]

    def sides(self, codes, bit):
        return {sign: self._cached("dq", sign, self.threshold_v(sign, *self._lane_codes(codes, bit, sign), self.offsets_v[sign]))
                for sign in (1, -1)}

    def strobe_sides(self, codes):
        return {sign: self._cached("dqs", sign, self.threshold_v(sign, *self._lane_codes(codes, STROBE, sign),
                                                                 self.strobe_offsets_v[sign]))
                for sign in (1, -1)}

    @staticmethod
    def _lane_codes(codes, lane, sign):
        if sign > 0:
            return int(codes.threshold_up[lane]), int(codes.trim_p[lane])
        return int(codes.threshold_dn[lane]), int(codes.trim_n[lane])

    def sampling(self, sides, strobe_sides, code):
        """Setup and hold side of each strobe edge against the data eye at the sampler, noise-free.

        The eye centre is placed half an opening after the latest data edge, and each
        strobe edge's distance from it is folded into one UI.
        """
        # a side whose worst pulse never crosses its threshold closes the eye
        edges_s = [value for side in sides.values() for value in (side.edge_early_s, side.edge_late_s)]
        if all(math.isfinite(value) for value in edges_s):
            late_s = max(side.edge_late_s for side in sides.values())
            spread_s = late_s - min(side.edge_early_s for side in sides.values())
        else:
            late_s, spread_s = 0.0, self.ui_s
        half_s = (self.ui_s - spread_s) / 2
        centre_s = late_s + self.data_path_delay_s + half_s
        offsets, setup, hold = {}, {}, {}
        for sign, strobe in strobe_sides.items():
            if not math.isfinite(strobe.edge_early_s):
                offsets[sign] = self.ui_s / 2
                setup[sign] = hold[sign] = -self.ui_s / 2
                continue
            clock_s = strobe.edge_early_s + self.strobe_path_delay(sign, code)
            offset_s = float(fold(clock_s - centre_s, self.ui_s))
            offsets[sign] = offset_s
            setup[sign] = half_s + offset_s - self.setup_s
            hold[sign] = half_s - offset_s - self.hold_s
        return spread_s, offsets, setup, hold

    def margins(self, codes, bit=0):
        sides = self.sides(codes, bit)
        strobe_sides = self.strobe_sides(codes)
        code = int(codes.delay[bit])
        spread_s, offsets, setup, hold = self.sampling(sides, strobe_sides, code)

        noise_v = Q_1E12 * self.noise_v_rms
        offset_v = self.residual_offset_v()
        voltage = [value - offset_v - noise_v for side in sides.values() for value in (side.above_v, side.below_v)]
        strobe_voltage = [value - offset_v - noise_v for side in strobe_sides.values()
                          for value in (side.above_v, side.below_v)]

        rj_s_rms = max(self.noise_v_rms / side.slope_v_s for side in sides.values())
        strobe_rj_s_rms = max(self.noise_v_rms / side.slope_v_s for side in strobe_sides.values())
        # data and strobe jitter in quadrature, for the margin and the eye width alike
        rj_s = Q_1E12 * math.hypot(rj_s_rms, strobe_rj_s_rms)
        step_s = self.deskew_step(code)
        timing = [min(setup[sign], hold[sign]) - rj_s - step_s / 2 for sign in (1, -1)]
        phases = {sign: strobe_sides[sign].edge_early_s + self.strobe_path_delay(sign, code) for sign in (1, -1)}
        duty_error_s = abs(float(fold(phases[-1] - phases[1], self.ui_s)))

        return Margins(
            margin_v=min(*voltage, *strobe_voltage), margin_s=min(timing), ui_s=self.ui_s,
            sides=sides, strobe_sides=strobe_sides,
            noise_v_rms=self.noise_v_rms, noise_v=noise_v, offset_v=offset_v,
            rj_s_rms=rj_s_rms, strobe_rj_s_rms=strobe_rj_s_rms, rj_s=rj_s,
            setup_s=self.setup_s, hold_s=self.hold_s, duty_error_s=duty_error_s, deskew_step_s=step_s,
            edge_spread_s=spread_s, eye_width_s=self.ui_s - spread_s - 2 * rj_s,
            sampling_offset_s=offsets, setup_side_s=setup, hold_side_s=hold, dq_margin_v=min(voltage),
            strobe_margin_v=min(strobe_voltage),
        )

    # windows that training should find

    def _passes(self, codes, bit):
        sides = self.sides(codes, bit)
        strobe_sides = self.strobe_sides(codes)
        guard_v = NOISE_GUARD * self.noise_v_rms
        if any(min(side.above_v, side.below_v) < guard_v for side in (*sides.values(), *strobe_sides.values())):
            return False
        _, _, setup, hold = self.sampling(sides, strobe_sides, int(codes.delay[bit]))
        return all(setup[sign] >= 0 and hold[sign] >= 0 for sign in (1, -1))

    def delay_passes(self, codes, bit=0):
        """Whether each delay code of the bit passes, every other code held."""
        trial = codes.copy()
        passed = []
        for code in range(DELAY_CODES):
            trial.delay[bit] = code
            passed.append(self._passes(trial, bit))
        return passed

    def delay_window(self, codes, bit=0):
        return passing_window(self.delay_passes(codes, bit))

    def threshold_window(self, codes, lane, sign, bit=0):
        """Passing codes of one comparator of the DQ (lane = bit) or the strobe (lane = 8)."""
        trial = codes.copy()
        name = "threshold_up" if sign > 0 else "threshold_dn"
        passed = []
        for code in range(THRESHOLD_CODES):
            getattr(trial, name)[lane] = code
            passed.append(self._passes(trial, bit))
        return passing_window(passed, prefer_closed=False)

    def trimmed(self, bit=0):
        """Codes after the trim phase: trims nulled, thresholds at COARSE_THRESHOLD, delays at code 0."""
        codes = Codes.uniform()
        for lane, offsets in ((bit, self.offsets_v), (STROBE, self.strobe_offsets_v)):
            codes.trim_p[lane] = self.null_trim(1, offsets[1])
            codes.trim_n[lane] = self.null_trim(-1, offsets[-1])
        return codes

    def train(self, bit=0):
        """Codes the training sequence should reach, and the windows it finds on the way."""
        codes = self.trimmed(bit)
        windows = {"coarse": self.delay_window(codes, bit)}
        if windows["coarse"] is None:
            raise ModelError(f"no delay code passes at threshold code {COARSE_THRESHOLD}")
        codes.delay[bit] = windows["coarse"].centre
        for lane, label in ((bit, "dq"), (STROBE, "dqs")):
            for sign, name in ((1, "threshold_up"), (-1, "threshold_dn")):
                window = self.threshold_window(codes, lane, sign, bit)
                if window is None:
                    raise ModelError(f"no {name} code of the {label} comparator passes")
                windows[f"{label}_{name}"] = window
                getattr(codes, name)[lane] = window.centre
        windows["delay"] = self.delay_window(codes, bit)
        if windows["delay"] is None:
            raise ModelError("no delay code passes at the trained thresholds")
        codes.delay[bit] = windows["delay"].centre
        return codes, windows

    # the exact sequences of the transistor lane

    def tap_waveform(self, dq_bits, aggressor_bits, aggressor_offset_s):
        dq_bits = np.asarray(dq_bits)
        slots = dq_bits.size
        length = slots * self.samples_per_ui + self.rise_v.size
        wave_v = superpose(transitions_of(dq_bits), self.rise_v, self.fall_v, self.samples_per_ui, length=length)
        shift = int(round(aggressor_offset_s / self.step_s))
        for row in self.neighbours:
            wave_v += superpose(transitions_of(aggressor_bits[row]), self.aggressor_rise_v[row],
                                self.aggressor_fall_v[row], self.samples_per_ui, shift, length)
        time_s = self.first_s + np.arange(length) * self.step_s
        return time_s, wave_v

    def predict(self, dq_bits, aggressor_bits, dqs_bits, codes, bit=0, aggressor_offset_s=None):
        """Eye height, eye width, edge spread and sampling position for exact bit sequences.

        Slot k's edge leaves the driver input at k * UI; the neighbours' source edges lag
        it by aggressor_offset_s, by default the alignment that lowers the pulse most.
        """
        dq_bits = _bit_array(dq_bits, "dq_bits")
        dqs_bits = _bit_array(dqs_bits, "dqs_bits", dq_bits.size)
        aggressor_bits = np.asarray(aggressor_bits)
        if aggressor_bits.shape != (2, dq_bits.size):
            raise ModelError(f"aggressor_bits must have shape (2, {dq_bits.size}), not {aggressor_bits.shape}")
        aggressor_bits = np.array([_bit_array(row, "aggressor_bits") for row in aggressor_bits])
        if aggressor_offset_s is None:
            aggressor_offset_s = self.aggressor_alignment_s()

        time_s, tap_v = self.tap_waveform(dq_bits, aggressor_bits, aggressor_offset_s)
        height_v = eye_height(time_s, tap_v, dq_bits, 0.0, self.ui_s, self.peak_delay_s)

        thresholds = {sign: self.threshold_v(sign, *self._lane_codes(codes, bit, sign), self.offsets_v[sign]) for sign in (1, -1)}
        edges_s, directions = self.latch_edges(time_s, tap_v, thresholds)
        edges_s = edges_s + self.data_path_delay_s
        strobe_time_s, strobe_v = self._strobe_waveform(dqs_bits)
        strobe_thresholds = {sign: self.threshold_v(sign, *self._lane_codes(codes, STROBE, sign), self.strobe_offsets_v[sign])
                             for sign in (1, -1)}
        strobe_edges_s, strobe_directions = self.latch_edges(strobe_time_s, strobe_v, strobe_thresholds)
        code = int(codes.delay[bit])
        clock_s = np.array([edge_s + self.strobe_path_delay(int(direction), code)
                            for edge_s, direction in zip(strobe_edges_s, strobe_directions)])
        if clock_s.size == 0:
            raise ModelError("the strobe made no latch edges")

        q_time_s, q_v = step_waveform(edges_s, directions, self.vdd_v, time_s[0], time_s[-1] + self.data_path_delay_s)
        start_s, stop_s = q_time_s[0], q_time_s[-1]
        width_ui = measure.eye_width_ui(q_time_s, q_v, self.vdd_v / 2, self.ui_s, start_s, stop_s)
        centre_s = measure.eye_centre_s(q_time_s, q_v, self.vdd_v / 2, self.ui_s, start_s, stop_s)
        position_s = float(np.mean(fold(clock_s - centre_s, self.ui_s)))
        return Prediction(height_v, width_ui * self.ui_s, (1 - width_ui) * self.ui_s, position_s,
                          time_s, tap_v, edges_s, clock_s)

    def _strobe_waveform(self, dqs_bits):
        length = dqs_bits.size * self.samples_per_ui + self.strobe_rise_v.size
        wave_v = superpose(transitions_of(dqs_bits), self.strobe_rise_v, self.strobe_fall_v, self.samples_per_ui,
                           length=length)
        return self.first_s + np.arange(length) * self.step_s, wave_v

    def latch_edges(self, time_s, tap_v, thresholds_v, noise_v=None, known=None):
        """Latch output edges (time, +1 set or -1 reset) of one lane, the latch starting clear.

        A pulse sets or resets the latch when its peak passes the threshold by the least
        overdrive for its width. The edge comes the latch delay for that overdrive after the
        threshold crossing. noise_v, when given, draws a threshold shift for each pulse.
        known, a dict that the caller keeps for this tap waveform, holds the candidate pulses
        of every threshold met so far, since the noise never moves them.
        """
        step_s = time_s[1] - time_s[0]
        guard_v = NOISE_GUARD * self.noise_v_rms if noise_v is not None else 0.0
        known = {} if known is None else known
        times_s, signs = [], []
        for sign in (1, -1):
            values_v = sign * tap_v
            key = (sign, thresholds_v[sign] - guard_v)
            if key not in known:
                known[key] = candidate_pulses(values_v, key[1], step_s, self)
            cross_s, peak_v, threshold_v = pulses(time_s, values_v, thresholds_v[sign], known[key], noise_v)
            times_s.append(cross_s + self.latch_delay(peak_v - threshold_v))
            signs.append(np.full(cross_s.size, sign))
        times_s = np.concatenate(times_s)
        signs = np.concatenate(signs)
        order = np.lexsort((signs, times_s))
        times_s, signs = times_s[order], signs[order]

        # a set of a latch already set, or a reset of one already clear, makes no edge
        edge = signs != np.concatenate(([-1], signs[:-1]))
        return times_s[edge], signs[edge]


def runs_above(values_v, floor_v):
    """First sample and first peak of every run of values above floor_v."""
    above = values_v > floor_v
    change = np.flatnonzero(np.diff(above.astype(np.int8)))
    starts = change[~above[change]] + 1
    stops = change[above[change]] + 1
    if above.size and above[0]:
        starts = np.concatenate(([0], starts))
    if above.size and above[-1]:
        stops = np.concatenate((stops, [above.size]))
    peaks = np.array([start + np.argmax(values_v[start:stop]) for start, stop in zip(starts, stops)], dtype=int)
    return starts, peaks


def candidate_pulses(values_v, floor_v, step_s, model):
    """Runs of values above floor_v: first sample, peak sample, peak and least overdrive for its width.

    The least overdrive is NaN where the pulse does not fall to half its peak inside the waveform.
    """
    starts, peaks = runs_above(values_v, floor_v)
    width_s = pulse_widths_s(values_v, peaks, step_s)
    return starts, peaks, values_v[peaks], model.least_overdrive(width_s, strict=False)


def pulses(time_s, values_v, threshold_v, candidates, noise_v=None):
    """Candidate pulses that set a comparator: crossing times, peaks and thresholds used.

    Candidates are the runs above the threshold less a guard for the noise. With noise_v,
    a callable giving that many draws, each candidate gets its own threshold shift.
    """
    starts, peaks, peak_v, least_v = candidates
    level_v = threshold_v + (noise_v(peaks.size) if noise_v is not None else np.zeros(peaks.size))
    sets = (peak_v > level_v) & (peak_v - level_v >= least_v)
    step_s = time_s[1] - time_s[0]
    crossing = first_crossings(values_v, level_v[sets], np.maximum(starts[sets] - 1, 0), peaks[sets] + 1)
    return time_s[0] + crossing * step_s, peak_v[sets], level_v[sets]


def _first_past(values_v, starts, direction, level_v, reach):
    """Index of the first sample at or below level_v, stepping away from each start.

    The index is -1 where the waveform ends first and -2 where no such sample lies within reach.
    """
    index = starts[:, None] + direction * np.arange(1, reach + 1)
    inside = (index >= 0) & (index < values_v.size)
    hit = inside & (values_v[np.clip(index, 0, values_v.size - 1)] <= level_v[:, None])
    first = index[np.arange(starts.size), np.argmax(hit, axis=1)]
    return np.where(hit.any(axis=1), first, np.where(inside[:, -1], -2, -1))


def pulse_widths_s(wave_v, peaks, step_s, reach=256):
    """pulse_width_s of many peaks at once, NaN where it would raise.

    A half-maximum point more than reach samples from its peak is left to pulse_width_s.
    """
    widths_s = np.full(peaks.size, np.nan)
    half = wave_v[peaks] / 2
    before = _first_past(wave_v, peaks, -1, half, reach)
    after = _first_past(wave_v, peaks, 1, half, reach)
    positive = wave_v[peaks] > 0
    found = positive & (before >= 0) & (after >= 0)
    left, right, level = before[found], after[found], half[found]
    start = left + (level - wave_v[left]) / (wave_v[left + 1] - wave_v[left])
    stop = right - 1 + (wave_v[right - 1] - level) / (wave_v[right - 1] - wave_v[right])
    widths_s[found] = (stop - start) * step_s
    for index in np.flatnonzero(positive & ((before == -2) | (after == -2))):
        try:
            widths_s[index] = pulse_width_s(wave_v, peaks[index], step_s)
        except ModelError:
            pass
    return widths_s


def first_crossings(values_v, levels_v, starts, stops, reach=64):
    """first_crossing of many windows at once; every window must reach its level."""
    index = starts[:, None] + np.arange(reach)
    hit = (index < stops[:, None]) & (values_v[np.minimum(index, values_v.size - 1)] >= levels_v[:, None])
    at = index[np.arange(starts.size), np.argmax(hit, axis=1)]
    before, after = values_v[at - 1], values_v[at]
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = np.where((at == starts) | (after == before), at, at - 1 + (levels_v - before) / (after - before))
    for row in np.flatnonzero(~hit.any(axis=1)):
        found = first_crossing(values_v, levels_v[row], starts[row], stops[row])
        if found is None:
            raise ModelError(f"samples {starts[row]} to {stops[row]} never reach {levels_v[row]:.6g} V")
        crossing[row] = found
    return crossing


def step_waveform(edges_s, directions, vdd_v, start_s, stop_s, edge_s=1e-12):
    """A latch output that starts low and moves rail to rail at each edge, centred on it."""
    points_s = [start_s]
    points_v = [0.0]
    for time_s, direction in zip(edges_s, directions):
        before, after = (0.0, vdd_v) if direction > 0 else (vdd_v, 0.0)
        points_s += [time_s - edge_s / 2, time_s + edge_s / 2]
        points_v += [before, after]
    points_s.append(max(stop_s, points_s[-1] + edge_s))
    points_v.append(points_v[-1])
    return np.array(points_s), np.array(points_v)


def eye_height(time_s, tap_v, bits, first_edge_s, ui_s, peak_delay_s):
    """Vertical opening of the comparator input, the smaller of the two polarities.

    Bit k's window is the UI centred on first_edge_s + k * ui_s + peak_delay_s, where
    first_edge_s is slot 0's edge at the driver input and peak_delay_s the isolated
    pulse's delay from there to its peak. For each polarity, the smallest peak in the
    window of a transition of that sign, less the largest excursion of that sign in the
    window of a quiet bit that such an excursion would flip: for the positive sign a low bit
    between low bits, for the negative sign a high bit between high bits. A window outside
    the waveform raises.
    """
    time_s = _rising(_vector(time_s, "time_s", least=2), "time_s")
    tap_v = _vector(tap_v, "tap_v", time_s.size)
    bits = _bit_array(bits, "bits")
    previous = np.concatenate(([0], bits[:-1]))
    starts_s = first_edge_s + np.arange(bits.size) * ui_s + peak_delay_s - ui_s / 2
    if starts_s[0] < time_s[0] or starts_s[-1] + ui_s > time_s[-1]:
        raise ModelError("bit windows lie outside the waveform")
    index = np.searchsorted(time_s, np.concatenate((starts_s, [starts_s[-1] + ui_s])))
    heights = []
    for sign in (1, -1):
        peaks, quiet = [], []
        for slot in range(bits.size):
            window_v = sign * tap_v[index[slot]:index[slot + 1]]
            if window_v.size == 0:
                raise ModelError("a bit window holds no samples")
            pair = (int(previous[slot]), int(bits[slot]))
            following = (int(bits[slot]), int(bits[slot + 1])) if slot + 1 < bits.size else None
            if pair in PULSE_PAIRS[sign]:
                peaks.append(float(window_v.max()))
            elif pair in QUIET_PAIRS[sign] and following in QUIET_PAIRS[sign]:
                quiet.append(float(window_v.max()))
        if not peaks:
            raise ModelError(f"the bits hold no {'rising' if sign > 0 else 'falling'} transition")
        heights.append(min(peaks) - (max(quiet) if quiet else 0.0))
    return float(min(heights))


def _bit_array(bits, name, length=None):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name} must be a non-empty one-dimensional array")
    if length is not None and array.size != length:
        raise ModelError(f"{name} holds {array.size} bits, not {length}")
    if not np.all((array == 0) | (array == 1)):
        raise ModelError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)
