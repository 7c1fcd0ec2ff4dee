"""Block runs that the peak-distortion model is built from, all made at the corner in force."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from heath import lane, offset, rxload, spice, spine, zq
from heath.measure import crossings

ROOT = spice.ROOT
UI_S = 125e-12
GRID_S = 1e-12
RESPONSE_S = 1.6e-9
WORKERS = 2

# bench sources
DATA_EDGE_S = 15e-12
DATA_OHM = 50.0
AGGRESSOR_EDGE_S = lane.AGGRESSOR_EDGE_S
AGGRESSOR_OHM = lane.AGGRESSOR_OHM

# edge runs
EDGE_AT_S = 50e-12
AGGRESSOR_SPACING_S = 1.1e-9

# comparator runs
THRESHOLD_CODE = 10
PULSE_LEAD = 0.1
PULSE_TAIL = 0.25
SHAPE_STEP_S = 4e-12
WIDTH_FACTORS = (0.75, 1.0, 1.3)
OVERDRIVE_MAX_V = 12e-3
OVERDRIVE_ROUNDS = 5
DELAY_SWEEP_V = (5e-3, 7e-3, 10e-3, 15e-3, 24e-3, 40e-3)
DELAY_POINTS = 6
TOP_UP_FACTORS = (1.15, 1.4, 1.8, 2.5, 3.5, 5.0)
CLEAR_LEAD_S = 30e-12
CLEAR_HOLD_S = 20e-12
LATCH_WAIT_S = 25e-12

# strobe path
# The codes are split over two runs, because the low ones are through long before code 63.
# A wait too short for a corner stops with an edge count error. At ss the sampler clock falls
# about 400 ps (code 32) and 576 ps (code 63) after the strobe does, and the waits are about 40% longer
# to allow for doubled wire loads.
STROBE_RUNS = (((0, 8, 16, 24, 32), 560e-12), ((40, 48, 56, 63), 800e-12))
CLEAR_RELEASE_S = 5e-12
SET_LEAD_S = 30e-12
STROBE_START_S = 50e-12
SET_PULSE_S = 40e-12

# sampler aperture
APERTURE_RANGE_S = (-10e-12, 30e-12)
APERTURE_ROUNDS = 6
SETTLE_S = 100e-12
APERTURE_CLOCK_S = SETTLE_S + 50e-12
APERTURE_READ_S = 60e-12
APERTURE_LEVEL = 0.1


# comparator noise and trim
TRIM_CODES = (-8, 8)
NOISE_BAND_HZ = (1e6, 1e12)
NOISE_NODE = "o3"
NOISE_NETWORK = ("Cac", "Rac", "Cref_up", "Cref_dn", "Cw_tap_ac", "Cw_cm", "Cw_ref_up", "Cw_ref_dn")

RAW_OFFSET_SEEDS = range(1, 19)

# Tight local truncation error control gives edges within 0.1 ps of a 1 ps fixed step
# through the channel ladder, whose capacitors hold far less than the default chgtol.
FINE = {"options": ".options klu trtol=1 chgtol=1e-16", "max_step_s": 5e-12}
COARSE = {"options": ".options klu", "max_step_s": 5e-12}
DIGITAL = {"options": ".options klu", "max_step_s": 1e-12}
DIGITAL_FROM_REST = {"options": ".options klu", "max_step_s": 1e-12, "uic": True}


class BlockError(ValueError):
    pass


def _finite_array(values, name, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise BlockError(f"{name} is not an array of numbers") from err
    if array.ndim != ndim:
        raise BlockError(f"{name} has {array.ndim} dimensions, not {ndim}")
    if array.size == 0:
        raise BlockError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise BlockError(f"{name} holds values that are not finite")
    return array


def _finite(value, name):
    if isinstance(value, bool):
        raise BlockError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise BlockError(f"{name} must be a number, not {value!r}") from err
    if not math.isfinite(number):
        raise BlockError(f"{name} is {number}")
    return number


def _trace(time_s, volts, name="volts"):
    time_s = _finite_array(time_s, "time_s")
    volts = _finite_array(volts, name)
    if volts.size != time_s.size or time_s.size < 2:
        raise BlockError(f"{name} has {volts.size} points and time_s has {time_s.size}")
    if np.any(np.diff(time_s) < 0):
        raise BlockError("time_s runs backwards")
    return time_s, volts


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise BlockError(f"{name} must be an integer from {low} to {high}, not {value!r}")
    return int(value)


def read_record(path):
    """The fields of a block runs file, as written."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise BlockError(f"{path}: {err}") from err
    if not isinstance(record, dict):
        raise BlockError(f"{path} does not hold a record of block runs")
    return record


@dataclass
class BlockRuns:
    corner: str
    vdd_v: float
    ui_s: float
    codes: dict
    response_time_s: np.ndarray
    victim_rise_v: np.ndarray
    victim_fall_v: np.ndarray
    aggressor_rise_v: np.ndarray
    aggressor_fall_v: np.ndarray
    strobe_rise_v: np.ndarray
    strobe_fall_v: np.ndarray
    overdrive_v: np.ndarray
    delay_s: np.ndarray
    pulse_width_s: np.ndarray
    least_overdrive_v: np.ndarray
    noise_v_rms: float
    trim_step_v: float
    dac_step_up_v: float
    dac_step_dn_v: float
    dac_zero_up_v: float
    dac_zero_dn_v: float
    raw_offsets_v: np.ndarray
    strobe_codes: np.ndarray
    strobe_rise_delay_s: np.ndarray
    strobe_fall_delay_s: np.ndarray
    spine_rise_delay_s: np.ndarray
    spine_fall_delay_s: np.ndarray
    data_path_delay_s: float
    setup_s: float
    hold_s: float
    cpu_s: float

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise BlockError(f"corner must be a name, not {self.corner!r}")
        for name in ("vdd_v", "ui_s", "noise_v_rms", "trim_step_v", "dac_step_up_v", "dac_step_dn_v",
                     "dac_zero_up_v", "dac_zero_dn_v", "data_path_delay_s", "setup_s", "hold_s", "cpu_s"):
            setattr(self, name, _finite(getattr(self, name), name))
        for name in ("vdd_v", "ui_s", "noise_v_rms", "dac_step_up_v", "dac_step_dn_v"):
            if getattr(self, name) <= 0:
                raise BlockError(f"{name} must be positive, not {getattr(self, name)}")
        if self.trim_step_v <= 0:
            raise BlockError(f"trim_step_v is {self.trim_step_v}: a positive trim code must raise comparator P's trip point")
        if self.cpu_s < 0:
            raise BlockError(f"cpu_s is negative ({self.cpu_s})")
        self.codes = check_codes(self.codes)

        time_s = _finite_array(self.response_time_s, "response_time_s")
        if time_s.size < 2 or time_s[0] != 0 or not np.allclose(np.diff(time_s), GRID_S, rtol=1e-6, atol=0):
            raise BlockError(f"response_time_s must start at 0 and step by {GRID_S:g} s")
        self.response_time_s = time_s
        for name in ("victim_rise_v", "victim_fall_v", "strobe_rise_v", "strobe_fall_v"):
            values = _finite_array(getattr(self, name), name)
            if values.size != time_s.size:
                raise BlockError(f"{name} has {values.size} points, response_time_s has {time_s.size}")
            setattr(self, name, values)
        for name in ("aggressor_rise_v", "aggressor_fall_v"):
            values = _finite_array(getattr(self, name), name, ndim=2)
            if values.shape != (2, time_s.size):
                raise BlockError(f"{name} has shape {values.shape}, not (2, {time_s.size})")
            setattr(self, name, values)

        self.overdrive_v, self.delay_s = _pair(self, "overdrive_v", "delay_s", 6)
        self.pulse_width_s, self.least_overdrive_v = _pair(self, "pulse_width_s", "least_overdrive_v", 3)
        for name in ("overdrive_v", "pulse_width_s"):
            values = getattr(self, name)
            if np.any(values <= 0) or np.any(np.diff(values) <= 0):
                raise BlockError(f"{name} must be positive and rising")
        for name in ("delay_s", "least_overdrive_v"):
            if np.any(getattr(self, name) <= 0):
                raise BlockError(f"{name} must be positive")

        self.raw_offsets_v = _finite_array(self.raw_offsets_v, "raw_offsets_v")
        if self.raw_offsets_v.size < len(RAW_OFFSET_SEEDS):
            raise BlockError(f"raw_offsets_v holds {self.raw_offsets_v.size} values, fewer than {len(RAW_OFFSET_SEEDS)}")

        codes = np.asarray(self.strobe_codes)
        if codes.ndim != 1 or codes.size < 9 or not np.issubdtype(codes.dtype, np.integer):
            raise BlockError("strobe_codes must be at least 9 integer delay codes")
        if codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0):
            raise BlockError("strobe_codes must rise from 0 to 63")
        self.strobe_codes = codes.astype(int)
        for name in ("strobe_rise_delay_s", "strobe_fall_delay_s"):
            values = _finite_array(getattr(self, name), name)
            if values.size != codes.size:
                raise BlockError(f"{name} has {values.size} values for {codes.size} codes")
            if np.any(values <= 0):
                raise BlockError(f"{name} must be positive")
            setattr(self, name, values)
        for name in ("spine_rise_delay_s", "spine_fall_delay_s"):
            values = _finite_array(getattr(self, name), name)
            if values.size != spine.BITS or np.any(values <= 0):
                raise BlockError(f"{name} must hold {spine.BITS} positive delays, DQ0 to DQ7")
            setattr(self, name, values)

    def to_json(self, path):
        record = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                value = value.tolist()
            record[item.name] = value
        Path(path).write_text(json.dumps(record, allow_nan=False) + "\n")

    @classmethod
    def from_json(cls, path):
        record = read_record(path)
        names = [item.name for item in fields(cls)]
        missing = [name for name in names if name not in record]
        unknown = [name for name in record if name not in names]
        if missing or unknown:
            raise BlockError(f"{path}: missing fields {missing}, unknown fields {unknown}")
        return cls(**record)


def _pair(runs, first, second, least):
    a = _finite_array(getattr(runs, first), first)
    b = _finite_array(getattr(runs, second), second)
    if a.size != b.size or a.size < least:
        raise BlockError(f"{first} and {second} must hold the same number of points, at least {least}")
    return a, b


def check_codes(codes):
    if not isinstance(codes, dict) or set(codes) != {"pu", "pd", "slew"}:
        raise BlockError(f"codes must hold exactly pu, pd and slew, not {codes!r}")
    slew = codes["slew"]
    return {
        "pu": _integer(codes["pu"], "pu code", 0, zq.CODE_MAX),
        "pd": _integer(codes["pd"], "pd code", 0, zq.CODE_MAX),
        "slew": None if slew is None else _integer(slew, "slew code", 0, zq.SLEW_MAX),
    }


# edge timing

def single_edge(time_s, volts, level, direction, name):
    """Time of the only crossing of level, which must go in the given direction."""
    times_s, directions = crossings(time_s, volts, level)
    if len(times_s) != 1 or directions[0] != direction:
        found = ", ".join("rising" if d > 0 else "falling" for d in directions) or "none"
        raise BlockError(f"{name} must cross {level:.4g} V once {'rising' if direction > 0 else 'falling'}; found {found}")
    return float(times_s[0])


def edge_sequence(time_s, volts, level, directions, name, after_s=None):
    """Crossings of level (after after_s), which must come in exactly the given order of directions."""
    times_s, found = crossings(time_s, volts, level)
    if after_s is not None:
        times_s, found = times_s[times_s > after_s], found[times_s > after_s]
    if [int(d) for d in found] != [int(d) for d in directions]:
        raise BlockError(f"{name} crossed {level:.4g} V as {list(map(int, found))}, expected {list(directions)}")
    return times_s


def paired_delays(start_s, start_directions, stop_s, stop_directions):
    """Delay of a non-inverting path from each start edge to the stop edge of the same rank.

    Both edge lists must be counted from rest. The path can hold more than one edge at a
    time, so an edge is paired by its rank and not by the next stop edge after it.
    """
    start_s = _finite_array(start_s, "start edges")
    stop_s = _finite_array(stop_s, "stop edges")
    if start_s.size != stop_s.size:
        raise BlockError(f"{start_s.size} start edges and {stop_s.size} stop edges")
    if list(map(int, start_directions)) != list(map(int, stop_directions)):
        raise BlockError("start and stop edges of the same rank go in opposite directions")
    delays_s = stop_s - start_s
    if np.any(delays_s < 0):
        raise BlockError("a stop edge comes before its start edge")
    return delays_s


def response(time_s, volts, edge_s, points, step_s=GRID_S):
    """volts on a uniform grid from edge_s, less its value at edge_s."""
    time_s, volts = _trace(time_s, volts)
    grid_s = edge_s + step_s * np.arange(points)
    if edge_s < time_s[0] or grid_s[-1] > time_s[-1] * (1 + 1e-12):
        raise BlockError(f"a response of {points} points from {edge_s:.4g} s runs past the simulated {time_s[-1]:.4g} s")
    return np.interp(grid_s, time_s, volts) - np.interp(edge_s, time_s, volts)


def full_width_half_max(time_s, volts):
    """Width of a single positive pulse at half its peak."""
    time_s, volts = _trace(time_s, volts)
    peak = volts.max()
    if peak <= 0:
        raise BlockError("the pulse has no positive peak")
    times_s, directions = crossings(time_s, volts, peak / 2)
    if len(times_s) != 2 or list(directions) != [1, -1]:
        raise BlockError(f"the pulse crosses half its peak {len(times_s)} times, not once each way")
    return float(times_s[1] - times_s[0])


# comparator and latch

@dataclass
class PulseResult:
    overdrive_v: float
    latched: bool
    delay_s: float = float("nan")


def pulse_result(time_s, input_v, threshold_v, q_v, vdd_v, start_s, stop_s):
    """Overdrive of one test pulse and, if it set the latch, its input-to-q delay.

    input_v is the comparator input less cm, threshold_v the threshold before the pulse.
    The latch starts cleared. q must rise at most once inside the window, and only after
    the input has passed the threshold.
    """
    time_s, input_v = _trace(time_s, input_v, "input_v")
    _, q_v = _trace(time_s, q_v, "q_v")
    inside = (time_s >= start_s) & (time_s <= stop_s)
    if np.count_nonzero(inside) < 3:
        raise BlockError(f"the window {start_s:.4g} to {stop_s:.4g} s holds too few points")
    window_s = time_s[inside]
    excess_v = input_v[inside] - threshold_v
    overdrive_v = float(excess_v.max())
    if q_v[inside][0] > vdd_v / 2:
        raise BlockError(f"the latch was already set at {start_s:.4g} s")
    q_times_s, q_directions = crossings(window_s, q_v[inside], vdd_v / 2)
    if len(q_times_s) == 0:
        return PulseResult(overdrive_v, False)
    if len(q_times_s) != 1 or q_directions[0] != 1:
        raise BlockError(f"q crossed mid-rail {len(q_times_s)} times in the pulse at {start_s:.4g} s")
    if overdrive_v <= 0:
        raise BlockError(f"q rose at {q_times_s[0]:.4g} s with the input below threshold")
    in_times_s, in_directions = crossings(window_s, excess_v, 0.0)
    rising = in_times_s[in_directions > 0]
    if len(rising) == 0 or rising[0] > q_times_s[0]:
        raise BlockError(f"q rose at {q_times_s[0]:.4g} s before the input passed the threshold")
    return PulseResult(overdrive_v, True, float(q_times_s[0] - rising[0]))


class Bisection:
    """Bracket of a pass/fail boundary that shrinks by trials at its midpoint.

    fail_at and pass_at are the ends of the search. A trial's value may differ from the
    midpoint that was asked for (a measured overdrive or offset), and it is what moves the
    bracket. A trial outside the bracket must agree with the side it lies on. The result
    needs a pass seen inside the search.
    """

    def __init__(self, fail_at, pass_at, name):
        self.fail_at = float(fail_at)
        self.pass_at = float(pass_at)
        self.sense = 1.0 if self.pass_at > self.fail_at else -1.0
        self.name = name
        self.seen_pass = False

    def midpoint(self):
        return (self.fail_at + self.pass_at) / 2

    def add(self, value, passed):
        value = float(value)
        if not math.isfinite(value):
            raise BlockError(f"{self.name}: a trial at {value}")
        beyond_pass = (value - self.pass_at) * self.sense >= 0
        beyond_fail = (value - self.fail_at) * self.sense <= 0
        if beyond_pass or beyond_fail:
            if passed != beyond_pass:
                raise BlockError(f"{self.name}: a trial at {value:.4g} {'passed' if passed else 'failed'}, "
                                 f"against the bracket from {self.fail_at:.4g} (fail) to {self.pass_at:.4g} (pass)")
            if beyond_pass and value == self.pass_at:
                self.seen_pass = True
            return
        if passed:
            self.pass_at, self.seen_pass = value, True
        else:
            self.fail_at = value

    def result(self):
        if not self.seen_pass:
            raise BlockError(f"{self.name}: no trial passed inside the search, which ends at {self.pass_at:.4g}")
        return self.pass_at


# sampler aperture

def captured_level(time_s, storage_v, clock_s, read_s):
    """Level held by a latch storage node read_s after its clock edge closed it."""
    time_s, storage_v = _trace(time_s, storage_v, "storage_v")
    at_s = clock_s + read_s
    if at_s > time_s[-1]:
        raise BlockError(f"the run stops before {at_s:.4g} s, where the captured level is read")
    return float(np.interp(at_s, time_s, storage_v))


def captured(level_v, intended_v, vdd_v, share=APERTURE_LEVEL):
    """A capture passes when the stored level lies within share of vdd of the intended rail."""
    return abs(level_v - intended_v) <= share * vdd_v


# noise and trim

def integrated_noise_v(freq_hz, output_density_v, input_density_v):
    """Input-referred rms noise: output noise integrated over the sweep, over the gain at its low end."""
    freq_hz = _finite_array(freq_hz, "freq_hz")
    output_v = _finite_array(output_density_v, "output noise density")
    input_v = _finite_array(input_density_v, "input noise density")
    if not freq_hz.size == output_v.size == input_v.size or freq_hz.size < 10:
        raise BlockError("the noise sweep needs at least 10 points of frequency, output and input density")
    if np.any(np.diff(freq_hz) <= 0) or freq_hz[0] <= 0:
        raise BlockError("noise frequencies must be positive and rising")
    if np.any(output_v < 0) or np.any(input_v <= 0):
        raise BlockError("noise densities must be positive")
    gain = output_v[0] / input_v[0]
    total_v = math.sqrt(float(np.sum((output_v[1:] ** 2 + output_v[:-1] ** 2) * np.diff(freq_hz)) / 2))
    return total_v / gain


def trim_step_v(codes, trips_v):
    """Least-squares slope of trip point against signed trim code."""
    codes = _finite_array(codes, "trim codes")
    trips_v = _finite_array(trips_v, "trip points")
    if codes.size != trips_v.size or codes.size < 2 or np.ptp(codes) == 0:
        raise BlockError("a trim step needs trip points at two different codes at least")
    slope, _ = np.polyfit(codes, trips_v, 1)
    return float(slope)


# decks

def code_nets(codes):
    if codes.get("slew") is None:
        return zq.code_nets(codes["pu"], codes["pd"])
    return zq.code_nets(codes["pu"], codes["pd"], codes["slew"])


def driver(name, data, pad, codes):
    """The transmit driver, enabled, with its codes on the rails, and its pad."""
    rails = {"vdd": "vdd", "vss": "0"}
    nets = " ".join(rails[net] for net in code_nets(codes))
    return f"X{name} {data} vdd {nets} {pad} vdd 0 driver\nXpad_{name} {pad} 0 pad"


def receiver(name, pad, clr, out, threshold=THRESHOLD_CODE):
    """heath_rx with trims at 0 and both thresholds at one code."""
    settings = rxload.RxCodes(threshold_up=threshold, threshold_dn=threshold)
    return rxload.receiver_line(name, pad, settings, clr=clr, sck="0", sckb="vdd_rx", out=out, vdd="vdd_rx",
                                vss="0", high="vdd_codes", low="0").rstrip()


def step_source(name, node, rising, at_s, vdd_v, edge_s=DATA_EDGE_S, ohm=DATA_OHM):
    before, after = (0.0, vdd_v) if rising else (vdd_v, 0.0)
    points = f"0 {before} {at_s - edge_s / 2:.6g} {before} {at_s + edge_s / 2:.6g} {after}"
    return f"V{name} {node}_src 0 pwl({points})\nR{name} {node}_src {node} {ohm:g}"


def forced_source(name, node, points):
    """A node forced to a piecewise-linear wave by a behavioural source.

    A pwl voltage source makes every corner a breakpoint, and ngspice cuts its time step
    to a tenth after each one; a dense pulse shape then costs a third more run time.
    """
    pairs = [f"{time_s:.9g}, {volts:.9g}" for time_s, volts in points]
    rows = [", ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return f"B{name} {node} 0 v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")"


def pwl_source(name, node, points, ohm=None):
    text = "\n".join(f"+ {time_s:.9g} {volts:.9g}" for time_s, volts in points)
    if ohm is None:
        return f"V{name} {node} 0 pwl(\n{text}\n+ )"
    return f"V{name} {node}_src 0 pwl(\n{text}\n+ )\nR{name} {node}_src {node} {ohm:g}"


SUPPLIES = ["Vdd vdd 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vcodes vdd_codes 0 {vdd}", "Vtt vtt 0 {vdd/2}"]


def deck(title, body, includes=(), analysis=""):
    lines = [title, spice.corner_header(), spice.cell_netlist()]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += SUPPLIES + list(body) + [analysis, ".end"]
    return "\n".join(lines) + "\n"


def transient(stop_s, settings, saved):
    # A start from rest (uic) skips an operating point that the dynamic nodes of the clocked
    # cells push into source stepping, at several seconds a run; such a deck waits SETTLE_S.
    start = " uic" if settings.get("uic") else ""
    return "\n".join([
        settings["options"],
        ".save " + " ".join(saved),
        f".tran {GRID_S:g} {stop_s:.6g} 0 {settings['max_step_s']:g}{start}",
    ])


def nodeset(text, workdir, name):
    """.nodeset lines that hold every node voltage of an operating-point deck.

    The receiver's operating point needs about a thousand Newton iterations of gmin
    stepping from scratch, and a few from these.
    """
    plots, _ = spice.run(text, workdir, name)
    point = plots[0]

    # KLU takes no .nodeset on a node that a source already sets
    forced = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "vVbBeE":
            forced.update(f"v({node.lower()})" for node in words[1:3])
    entries = [f"{vector}={float(values[0]):.9g}" for vector, values in point.items()
               if vector.startswith("v(") and "#" not in vector and vector not in forced]
    if not entries:
        raise BlockError(f"the operating point {name} gave no node voltages")
    rows = [" ".join(entries[index:index + 6]) for index in range(0, len(entries), 6)]
    return ".nodeset " + "\n+ ".join(rows)


def run_transient(text, workdir, name, stop_s):
    plots, _ = spice.run(text, workdir, name)
    wave = spice.transient(plots)
    spice.require_span(wave["time"], stop_s, name)
    return wave


def deser_clock_path():
    """heath_deser with only the stages that load the strobe or the sampler clock.

    The 1 GHz divider and the demultiplexers load neither, so they are left out, with the
    wire loads of the nets that only they used, to save run time. The subcircuit keeps the
    ports of slice/deser.sp.
    """
    text = (ROOT / "slice" / "deser.sp").read_text()
    clock_nets = {"strobe", "strobe_late", "ck", "ckb"}
    lines = text.splitlines()
    used = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            nets = [word for word in words[1:-1] if "=" not in word]
            if clock_nets & set(nets):
                used.update(nets)
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and not used & set(words[1:-1]) & clock_nets:
            continue
        if words and words[0][0] in "cC" and words[1] not in used:
            continue
        kept.append(line)
    body = "\n".join(kept) + "\n"
    if not re.search(r"(?im)^\s*x\S*\s.*\bdline\b", body):
        raise BlockError("slice/deser.sp holds no delay line on the strobe")
    return re.sub(r"\bheath_deser\b", "heath_deser_clock", body)


# runs

def edge_runs(workdir, codes, rising, vdd_v, tap_load):
    """The victim's and the strobe's own transition, one polarity, each through its own line."""
    stop_s = EDGE_AT_S + RESPONSE_S + 10e-12
    body = [
        tap_load.params(),
        "Vclr clr 0 {vdd}",
        step_source("dq", "dq_d", rising, EDGE_AT_S, vdd_v),
        step_source("dqs", "dqs_d", rising, EDGE_AT_S, vdd_v),
        driver("tx_dq", "dq_d", "dq_pad", codes),
        driver("tx_dqs", "dqs_d", "dqs_pad", codes),
        "Vag1 ag1_src 0 0", f"Rag1 ag1_src ag1 {AGGRESSOR_OHM:g}",
        "Vag2 ag2_src 0 0", f"Rag2 ag2_src ag2 {AGGRESSOR_OHM:g}",
        "Xchannel dq_pad ag1 ag2 dq_tap vtt heath_channel",
        "Xstrobe_channel dqs_pad dqs_tap vtt heath_strobe_channel",
        receiver("rx_dq", "dq_tap", "clr", "dq"),
        receiver("rx_dqs", "dqs_tap", "clr", "dqs"),
    ]
    saved = ["v(dq_d)", "v(dqs_d)", "v(dq_tap)", "v(dqs_tap)", "v(vtt)",
             "v(xrx_dq.tap_ac)", "v(xrx_dq.cm)", "v(xrx_dqs.tap_ac)", "v(xrx_dqs.cm)"]
    name = "edges_rise" if rising else "edges_fall"
    text = deck(f"edge responses, {'rising' if rising else 'falling'}", body,
                ("slice/rx.sp", "channel/heath_channel.sp"), transient(stop_s, FINE, saved))
    wave = run_transient(text, workdir, name, stop_s)

    points = int(round(RESPONSE_S / GRID_S))
    direction = 1 if rising else -1
    out = {}
    for line in ("dq", "dqs"):
        edge_s = single_edge(wave["time"], wave[f"v({line}_d)"], vdd_v / 2, direction, f"{line} driver input")
        tap_v = wave[f"v(xrx_{line}.tap_ac)"] - wave[f"v(xrx_{line}.cm)"]
        out[line] = response(wave["time"], tap_v, edge_s, points)
        out[f"{line}_pad"] = response(wave["time"], wave[f"v({line}_tap)"] - wave["v(vtt)"], edge_s, points)
    return out


AGGRESSOR_EVENTS = (("ag1", 1), ("ag2", 1), ("ag1", -1), ("ag2", -1))


def aggressor_runs(workdir, codes, vdd_v, tap_load):
    """Each neighbour's isolated transition at the victim's comparator input, one after another."""
    times_s = {line: [] for line in ("ag1", "ag2")}
    for index, (line, direction) in enumerate(AGGRESSOR_EVENTS):
        times_s[line].append((EDGE_AT_S + index * AGGRESSOR_SPACING_S, direction))
    stop_s = EDGE_AT_S + (len(AGGRESSOR_EVENTS) - 1) * AGGRESSOR_SPACING_S + RESPONSE_S + 10e-12
    body = [
        tap_load.params(),
        "Vclr clr 0 {vdd}",
        "Vdq dq_d_src 0 0", f"Rdq dq_d_src dq_d {DATA_OHM:g}",
        driver("tx_dq", "dq_d", "dq_pad", codes),
    ]
    for line, events in times_s.items():
        points = [(0.0, 0.0)]
        level = 0.0
        for at_s, direction in events:
            after = vdd_v if direction > 0 else 0.0
            points += [(at_s - AGGRESSOR_EDGE_S / 2, level), (at_s + AGGRESSOR_EDGE_S / 2, after)]
            level = after
        body.append(pwl_source(line, line, points, AGGRESSOR_OHM))
    body += ["Xchannel dq_pad ag1 ag2 dq_tap vtt heath_channel", receiver("rx_dq", "dq_tap", "clr", "dq")]
    saved = ["v(ag1_src)", "v(ag2_src)", "v(xrx_dq.tap_ac)", "v(xrx_dq.cm)"]
    text = deck("aggressor responses", body, ("slice/rx.sp", "channel/heath_channel.sp"),
                transient(stop_s, COARSE, saved))
    wave = run_transient(text, workdir, "aggressors", stop_s)

    points = int(round(RESPONSE_S / GRID_S))
    tap_v = wave["v(xrx_dq.tap_ac)"] - wave["v(xrx_dq.cm)"]
    rise = np.zeros((2, points))
    fall = np.zeros((2, points))
    for index, line in enumerate(("ag1", "ag2")):
        directions = [direction for _, direction in times_s[line]]
        edges_s = edge_sequence(wave["time"], wave[f"v({line}_src)"], vdd_v / 2, directions, f"{line} source")
        rise[index] = response(wave["time"], tap_v, edges_s[0], points)
        fall[index] = response(wave["time"], tap_v, edges_s[1], points)
    return rise, fall


def pulse_shape(pad_response_v, tap_response_v):
    """The channel's pad pulse from PULSE_LEAD of its peak to PULSE_TAIL of it, on a SHAPE_STEP_S grid.

    Below those levels the pulse lies far under any threshold, so it is closed by a ramp of
    one grid step at each end. A coarse grid keeps the forced pad source from cutting the
    time step at every point.
    """
    peak = int(np.argmax(tap_response_v))
    top_v = pad_response_v[peak]
    below = np.flatnonzero(pad_response_v[:peak] < PULSE_LEAD * top_v)
    after = np.flatnonzero(pad_response_v[peak:] < PULSE_TAIL * top_v)
    if below.size == 0 or after.size == 0:
        raise BlockError("the victim's pad pulse does not rise from and fall back to rest")
    first, last = below[-1], peak + after[0]
    step = SHAPE_STEP_S / GRID_S
    samples = np.arange(first, last + step / 2, step)
    shape = np.interp(samples, np.arange(first, last + 1), pad_response_v[first:last + 1]) / top_v
    shape = np.concatenate(([0.0], shape, [0.0]))
    return SHAPE_STEP_S * np.arange(shape.size), shape


class ComparatorBench:
    """heath_rx with its pad forced to scaled copies of the channel's pulse, one run a round."""

    def __init__(self, workdir, shape, tap_gain, vdd_v):
        self.workdir = Path(workdir)
        self.shape_time_s, self.shape = shape
        self.tap_gain = tap_gain
        self.vdd_v = vdd_v
        self.runs = 0
        self.nodeset = None

    def run(self, pulses, threshold_v):
        """pulses: (stretch, target overdrive); returns a PulseResult for each, in order."""
        vdd_v = self.vdd_v
        pad = [(0.0, vdd_v / 2)]
        clear = [(0.0, vdd_v)]
        windows = []
        at_s = CLEAR_LEAD_S + 2 * DATA_EDGE_S
        for stretch, target_v in pulses:
            amplitude_v = (threshold_v + target_v) / self.tap_gain
            times_s = at_s + stretch * self.shape_time_s
            pad += [(t, vdd_v / 2 + amplitude_v * v) for t, v in zip(times_s, self.shape)]
            release_s = at_s - CLEAR_LEAD_S
            stop_s = times_s[-1] + LATCH_WAIT_S
            clear += [(release_s, vdd_v), (release_s + DATA_EDGE_S, 0.0),
                      (stop_s, 0.0), (stop_s + DATA_EDGE_S, vdd_v)]
            windows.append((release_s + DATA_EDGE_S, stop_s))
            at_s = stop_s + DATA_EDGE_S + CLEAR_HOLD_S + CLEAR_LEAD_S
        stop_s = at_s - CLEAR_LEAD_S
        body = [
            forced_source("pad", "pad", pad),
            pwl_source("clr", "clr", clear, DATA_OHM),
            receiver("rx", "pad", "clr", "rx"),
            "Xload rx_q 0 vdd rx_even rx_odd vdd 0 sampler",
        ]
        # every run starts from the same operating point, found once
        if self.nodeset is None:
            self.nodeset = nodeset(deck("comparator operating point", body, ("slice/rx.sp",), ".op"),
                                   self.workdir, "comparator_op")
        saved = ["v(xrx.tap_ac)", "v(xrx.cm)", "v(xrx.ref_up)", "v(rx_q)"]
        name = f"comparator_{self.runs}"
        text = deck("comparator and latch against overdrive", body + [self.nodeset], ("slice/rx.sp",),
                    transient(stop_s, FINE, saved))
        wave = run_transient(text, self.workdir, name, stop_s)
        self.runs += 1

        time_s = wave["time"]
        input_v = wave["v(xrx.tap_ac)"] - wave["v(xrx.cm)"]
        threshold_now_v = wave["v(xrx.ref_up)"] - wave["v(xrx.cm)"]
        results = []
        for start, stop in windows:
            level_v = float(np.interp(start, time_s, threshold_now_v))
            results.append(pulse_result(time_s, input_v, level_v, wave["v(rx_q)"], vdd_v, start, stop))
        return results


def comparator_runs(workdir, edges, threshold_v, vdd_v):
    """Least overdrive at three pulse widths by bisection, and delay against overdrive.

    The first run also holds a fixed sweep at the channel's own width. Every pulse at that
    width narrows its bracket, and every one that sets the latch is a point of delay
    against overdrive.
    """
    pad_v, tap_v = edges["dq_pad"], edges["dq"]
    shape = pulse_shape(pad_v, tap_v)
    tap_gain = float(tap_v.max() / pad_v[np.argmax(tap_v)])
    width_s = full_width_half_max(GRID_S * np.arange(tap_v.size), np.clip(tap_v, 0, None))
    bench = ComparatorBench(workdir, shape, tap_gain, vdd_v)

    searches = {factor: Bisection(0.0, OVERDRIVE_MAX_V, f"least overdrive at {factor:g} times the pulse width")
                for factor in WIDTH_FACTORS}
    points = []
    for round_index in range(OVERDRIVE_ROUNDS):
        pulses = [(factor, search.midpoint()) for factor, search in searches.items()]
        if round_index == 0:
            pulses += [(1.0, target_v) for target_v in DELAY_SWEEP_V]
        for (factor, _), result in zip(pulses, bench.run(pulses, threshold_v)):
            searches[factor].add(result.overdrive_v, result.latched)
            if factor == 1.0 and result.latched:
                points.append((result.overdrive_v, result.delay_s))

    # where the least overdrive lies above the fixed sweep's first points (a comparator with
    # less gain), the sweep is topped up from the least overdrive found
    if len(points) < DELAY_POINTS:
        least_v = searches[1.0].result()
        top_up = [(1.0, least_v * factor) for factor in TOP_UP_FACTORS]
        for result in bench.run(top_up, threshold_v):
            if result.latched:
                points.append((result.overdrive_v, result.delay_s))
    points.sort()
    return {
        "pulse_width_s": width_s * np.array(WIDTH_FACTORS),
        "least_overdrive_v": np.array([search.result() for search in searches.values()]),
        "overdrive_v": np.array([overdrive_v for overdrive_v, _ in points]),
        "delay_s": np.array([delay_s for _, delay_s in points]),
        "comparator_runs": bench.runs,
    }


def sampler_input(instance, nets):
    """Vector of the node on the sampler's d pin inside one heath_deser_clock instance.

    nets maps the ports of heath_deser to the nets of the instance.
    """
    text = (ROOT / "slice" / "deser.sp").read_text()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1] == "sampler":
            node = words[1]
            return f"v({nets[node]})" if node in nets else f"v({instance}.{node})"
    raise BlockError("slice/deser.sp holds no sampler")


def deser_ports():
    text = (ROOT / "slice" / "deser.sp").read_text()
    found = re.search(r"(?im)^\.subckt\s+heath_deser\s+([^\n]*)$", text)
    if not found:
        raise BlockError("slice/deser.sp holds no heath_deser")
    return [word for word in found.group(1).split() if "=" not in word]


def strobe_runs(workdir, vdd_v, codes, wait_s, name, data_path=False, ui_s=UI_S):
    """Strobe latch output to the sampler clock at each delay code, and data latch to sampler input.

    Each code has its own strobe latch, heath_strobe (the spine buffers and the M6 spine, with
    the seven other bits' delay-line inputs at their taps) and clock path on DQ3's tap. The
    delays run from a reference latch that follows the same set and reset pulses into a
    sampler's d, the load under which the comparator runs time the latch, so the strobe
    latch's own heavier load counts in the strobe path. With data_path, a data latch follows
    the same pulses into the first clock path's sampler input, as the lane wires the
    receiver's q to heath_deser's d. Returns the rising and falling delay of each code, and
    the data path delay or None.
    """
    rise_s = STROBE_START_S
    fall_s = STROBE_START_S + ui_s
    stop_s = fall_s + wait_s
    set_points, reset_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for points, at_s in ((set_points, rise_s), (reset_points, fall_s)):
        lead_s = at_s - SET_LEAD_S
        points += [(lead_s, 0.0), (lead_s + DATA_EDGE_S, vdd_v),
                   (lead_s + SET_PULSE_S, vdd_v), (lead_s + SET_PULSE_S + DATA_EDGE_S, 0.0)]
    clear = [(0.0, vdd_v), (CLEAR_RELEASE_S, vdd_v), (CLEAR_RELEASE_S + DATA_EDGE_S, 0.0)]
    body = [
        "Vrst rst 0 {vdd}",
        pwl_source("clear", "clear", clear, DATA_OHM),
        pwl_source("set", "set", set_points, DATA_OHM),
        pwl_source("reset", "reset", reset_points, DATA_OHM),
        deser_clock_path(),
        "Xreference_latch set reset clear reference reference_b vdd 0 rslatch",
        "Cw_reference_b reference_b 0 {cwire*cscale}",
        "Xreference_load reference 0 vdd reference_even reference_odd vdd 0 sampler",
    ]
    if data_path:
        body += ["Xdata_latch set reset clear data_q data_qb vdd 0 rslatch", "Cw_data_qb data_qb 0 {cwire*cscale}"]
    ports = deser_ports()
    saved = ["v(reference)"] + (["v(data_q)"] if data_path else [])
    probe = None
    for code in codes:
        nets = ["data_q" if data_path and code == codes[0] else "0", f"strobe_{code}", "rst"]
        nets += rxload.code_nets(code, 6, "vdd", "0").split()
        nets += [f"q{index}_{code}" for index in range(lane.WORD_UI)] + [f"wclk_{code}", "vdd", "0"]
        if len(nets) != len(ports):
            raise BlockError(f"heath_deser has {len(ports)} ports, the strobe deck connects {len(nets)}")
        body += [
            f"Xlatch_{code} set reset clear latch_{code} latch_b_{code} vdd 0 rslatch",
            f"Cw_latch_b_{code} latch_b_{code} 0 {{cwire*cscale}}",
            f"Xstrobe_{code} latch_{code} strobe_{code} vdd 0 heath_strobe",
            f"Xdeser_{code} {' '.join(nets)} heath_deser_clock",
        ]
        saved += [f"v(latch_{code})", f"v(xdeser_{code}.ck)"]
        if data_path and probe is None:
            probe = sampler_input(f"xdeser_{code}", dict(zip(ports, nets)))
            saved.append(probe)
    text = deck("strobe path delay", body, ("slice/strobe.sp",), transient(stop_s, DIGITAL, sorted(set(saved))))
    wave = run_transient(text, workdir, name, stop_s)

    time_s = wave["time"]
    directions = [1, -1]
    delays = {}
    starts_s = edge_sequence(time_s, wave["v(reference)"], vdd_v / 2, directions, "reference latch")
    for code in codes:
        edge_sequence(time_s, wave[f"v(latch_{code})"], vdd_v / 2, directions, f"strobe latch {code}")
        stops_s = edge_sequence(time_s, wave[f"v(xdeser_{code}.ck)"], vdd_v / 2, directions, f"sampler clock {code}")
        delays[code] = paired_delays(starts_s, directions, stops_s, directions)
    data_path_s = data_path_delay(time_s, wave["v(data_q)"], wave[probe], vdd_v) if data_path else None
    return delays, data_path_s


def data_path_delay(time_s, latch_q_v, sampler_d_v, vdd_v, after_s=None):
    """Largest delay from the data latch output to the sampler input over its edges."""
    directions = [1, -1]
    starts_s = edge_sequence(time_s, latch_q_v, vdd_v / 2, directions, "data latch q", after_s)
    stops_s = edge_sequence(time_s, sampler_d_v, vdd_v / 2, directions, "sampler d", after_s)
    return float(np.max(paired_delays(starts_s, directions, stops_s, directions)))


def aperture_run(workdir, units, vdd_v, name, ui_s=UI_S):
    """One sampler a unit, each with its own clock buffer, divider and data source.

    A unit is (even_rising, even_offset_s, odd_offset_s). Its data moves once near the
    rising clock edge that closes the even flop's master and back near the falling edge that
    closes the odd one's, each offset from its clock edge at the sources. Returns, for each
    unit and flop, the offset measured at the sampler's pins and the level left on the
    master storage.
    """
    rise_s, fall_s = APERTURE_CLOCK_S, APERTURE_CLOCK_S + ui_s
    clock_points = [(0.0, 0.0), (rise_s - DATA_EDGE_S / 2, 0.0), (rise_s + DATA_EDGE_S / 2, vdd_v),
                    (fall_s - DATA_EDGE_S / 2, vdd_v), (fall_s + DATA_EDGE_S / 2, 0.0)]
    body = [pwl_source("clock", "clock", clock_points, DATA_OHM)]
    stop_s = fall_s + APERTURE_READ_S + 60e-12
    saved = []
    for index, (even_rising, even_offset_s, odd_offset_s) in enumerate(units):
        low, high = (0.0, vdd_v) if even_rising else (vdd_v, 0.0)
        data_points = [(0.0, low)]
        for at_s, before, after in ((rise_s + even_offset_s, low, high), (fall_s + odd_offset_s, high, low)):
            data_points += [(at_s - DATA_EDGE_S / 2, before), (at_s + DATA_EDGE_S / 2, after)]
        body += [
            pwl_source(f"d{index}", f"d{index}", data_points, DATA_OHM),
            f"Xclock{index} clock ck{index} ckb{index} vdd 0 clkbuf",
            f"Xsampler{index} d{index} ck{index} ckb{index} qe{index} qo{index} vdd 0 sampler",
            f"Xdivider{index} ckb{index} vdd ck2_{index} ck2b_{index} vdd 0 div2",
            f"Cw_ck{index} ck{index} 0 {{cwire*cscale}}",
            f"Cw_ckb{index} ckb{index} 0 {{cwire*cscale}}",
        ]
        saved += [f"v(d{index})", f"v(ck{index})", f"v(xsampler{index}.even1_b)", f"v(xsampler{index}.odd1_b)"]
    text = deck("sampler aperture", body, (), transient(stop_s, DIGITAL_FROM_REST, saved))
    wave = run_transient(text, workdir, name, stop_s)

    time_s = wave["time"]
    results = []
    for index, (even_rising, _, _) in enumerate(units):
        direction = 1 if even_rising else -1
        clocks_s = edge_sequence(time_s, wave[f"v(ck{index})"], vdd_v / 2, [1, -1], f"sampler clock {index}", SETTLE_S)
        data_s = edge_sequence(time_s, wave[f"v(d{index})"], vdd_v / 2, [direction, -direction], f"data {index}")
        results.append([
            (data_s[0] - clocks_s[0], captured_level(time_s, wave[f"v(xsampler{index}.even1_b)"], clocks_s[0],
                                                     APERTURE_READ_S)),
            (data_s[1] - clocks_s[1], captured_level(time_s, wave[f"v(xsampler{index}.odd1_b)"], clocks_s[1],
                                                     APERTURE_READ_S)),
        ])
    return results


def aperture_search(workdir, vdd_v, ui_s=UI_S):
    """Setup and hold of both flops and both data edges, by bisection of the data edge.

    The bisection moves the data source against the clock source. Each figure is the data
    edge against the clock edge at the sampler's own pins in the trial that bounds it. One
    unit carries an even and an odd trial of the same side, the odd flop seeing the data
    move back, so it tests the other data edge.
    """
    low_s, high_s = APERTURE_RANGE_S
    searches, measured = {}, {}
    for side in ("setup", "hold"):
        for even_rising in (True, False):
            for flop, rising in (("even", even_rising), ("odd", not even_rising)):
                # setup passes with an early edge, hold with a late one
                ends = (high_s, low_s) if side == "setup" else (low_s, high_s)
                case = (flop, rising, side)
                searches[case] = Bisection(*ends, f"{side} of the {flop} flop, {'rising' if rising else 'falling'} data")
                measured[case] = {}
    units = [(side, even_rising) for side in ("setup", "hold") for even_rising in (True, False)]
    for round_index in range(APERTURE_ROUNDS):
        trials = [(even_rising, searches[("even", even_rising, side)].midpoint(),
                   searches[("odd", not even_rising, side)].midpoint()) for side, even_rising in units]
        results = aperture_run(workdir, trials, vdd_v, f"aperture_{round_index}", ui_s)
        for (side, even_rising), trial, flops in zip(units, trials, results):
            for flop, rising, source_s, (offset_s, level_v) in zip(("even", "odd"), (even_rising, not even_rising),
                                                                  trial[1:], flops):
                # the master storage holds the inverted data
                new_v = 0.0 if rising else vdd_v
                intended_v = new_v if side == "setup" else vdd_v - new_v
                case = (flop, rising, side)
                searches[case].add(source_s, captured(level_v, intended_v, vdd_v))
                measured[case][source_s] = offset_s
    return aperture_figures({case: measured[case][search.result()] for case, search in searches.items()})


def aperture_figures(boundaries_s):
    """Worst setup and hold over the cases, from each case's boundary (data edge less clock edge)."""
    setups_s = [-offset_s for (_, _, side), offset_s in boundaries_s.items() if side == "setup"]
    holds_s = [offset_s for (_, _, side), offset_s in boundaries_s.items() if side == "hold"]
    if not setups_s or not holds_s:
        raise BlockError("the aperture needs at least one setup and one hold boundary")
    return max(setups_s), max(holds_s)


# At code 0 and zero mismatch both comparators of the idle receiver sit within 0.2 mV of
# their trip points, where Newton cycles through their gain (ff with the passives 20% high
# found no operating point). The DAC runs hold both trips this far above with the trims, as
# a positive threshold does, which moves the references by a few nanovolts of gate current.
DAC_RUN_TRIM = 8


def dac_runs(workdir, vdd_v):
    """Code-0 threshold and step of both DACs inside the receiver, at zero mismatch."""
    settings = rxload.RxCodes(trim_p=DAC_RUN_TRIM, trim_n=DAC_RUN_TRIM, threshold_up=15, threshold_dn=15)
    body = [
        "Vpad pad_src 0 {vdd/2}", "Rpad pad_src pad 75", "Vclr clr 0 {vdd}",
        rxload.receiver_line("rx", "pad", settings, clr="clr", sck="0", sckb="vdd_rx", out="rx", vdd="vdd_rx",
                             vss="0", high="vdd_codes", low="0", trim_high="vdd").rstrip(),
    ]
    text = deck("threshold dac", body, ("slice/rx.sp",), ".dc Vcodes 0 {vdd} {vdd}")
    plots, _ = spice.run(text, workdir, "dac")
    sweep = plots[0]
    if sweep["v(xrx.cm)"].size != 2:
        raise BlockError("the DAC sweep did not give codes 0 and 15")
    up_v = sweep["v(xrx.ref_up)"] - sweep["v(xrx.cm)"]
    dn_v = sweep["v(xrx.cm)"] - sweep["v(xrx.ref_dn)"]
    return {
        "dac_zero_up_v": float(up_v[0]), "dac_zero_dn_v": float(dn_v[0]),
        "dac_step_up_v": float(up_v[1] - up_v[0]) / 15, "dac_step_dn_v": float(dn_v[1] - dn_v[0]) / 15,
    }


def comparator_body(trims, inputs):
    """rxbias and both DACs at code 0, with comparator P at each trim code on its own bias output.

    inputs gives the line that sets each comparator's input, inp{index} against cm.
    """
    if len(trims) > 2:
        raise BlockError("rxbias has two comparator bias outputs")
    body = [
        "Xbias cm ibias0 ibias1 ibias2 ibias3 vdd 0 rxbias",
        "Xdac_up cm ref_up 0 0 0 0 ibias2 vdd 0 thdac_up",
        "Xdac_dn cm ref_dn 0 0 0 0 ibias3 vdd 0 thdac_dn",
        "Vmid mid 0 {vdd/2}",
    ]
    for index, trim in enumerate(trims):
        rails = rxload.trim_nets(trim, "vdd", "0")
        body.append(inputs.format(index=index))
        body.append(f"Xcomp{index} inp{index} cm {rails} ibias{index} out{index} vdd 0 comparator")
        body.append(f"Cload{index} out{index} 0 1f")
    for index in range(len(trims), 2):
        body.append(f"Ndummy{index} ibias{index} ibias{index} 0 0 nmos_lvt l=21e-9 nfin=4")
    return body


# Each comparator's input is driven from its own output in negative feedback, so one
# operating point settles it at its trip point. A .dc sweep through the trip point needs
# many Newton iterations a point because of the comparator's gain.
TRIP_LOOP = "Efeedback{index} inp{index} cm out{index} mid -1"


def trip_points(workdir, trims, vdd_v, name):
    """Input offset of comparator P at each trim code, at the operating point of a feedback loop."""
    text = deck("comparator trip points", comparator_body(trims, TRIP_LOOP), (), ".op")
    plots, _ = spice.run(text, workdir, name)
    point = plots[0]
    trips_v = []
    for index, trim in enumerate(trims):
        residual_v = abs(float(point[f"v(out{index})"][0]) - vdd_v / 2)
        if residual_v > 0.1 * vdd_v:
            raise BlockError(f"comparator at trim {trim:+d} settled {residual_v:.3f} V from mid-rail, off its trip point")
        trips_v.append(float(point[f"v(inp{index})"][0] - point["v(cm)"][0]))
    return trips_v


def trim_run(workdir, vdd_v):
    """Trim step, fitted through the trip points at the trim codes of TRIM_CODES."""
    return trim_step_v(TRIM_CODES, trip_points(workdir, TRIM_CODES, vdd_v, "trim"))


def run_spectrum(text, workdir, name):
    """Run a .noise deck and return its spectrum plot.

    spice.run writes only the last plot, which for .noise holds the integrals, so this run
    asks for the spectrum plot by name. The log gets the same checks as spice.run's.
    """
    body = re.sub(r"(?im)^\s*\.end\s*$", "", text.rstrip())
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spice.spiceinit())
    raw_path = workdir / f"{name}.raw"
    raw_path.unlink(missing_ok=True)
    control = f".control\nset filetype=binary\nrun\nsetplot noise1\nwrite {raw_path.name}\nquit\n.endc\n"
    (workdir / f"{name}.sp").write_text(body + "\n" + control + ".end\n")
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (workdir / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode}; see {workdir / name}.log")
    for line in text.splitlines():
        if not line.startswith("Circuit:") and any(pattern.search(line) for pattern in spice.FATAL_PATTERNS):
            raise BlockError(f"ngspice: {line.strip()} (see {workdir / name}.log)")
    if re.search(r"(?i)using klu", text):
        raise BlockError("the noise run used KLU, which gives wrong .noise results")
    for plot in spice.read_raw(raw_path):
        if "onoise_spectrum" in plot and "inoise_spectrum" in plot:
            return plot
    raise BlockError(f"{raw_path} holds no noise spectrum")


def receiver_network(netlist=None):
    """Coupling, reference and wire capacitors of the receiver, with Rac returned to acbias."""
    netlist = Path(netlist) if netlist is not None else ROOT / "slice" / "rx.sp"
    try:
        text = netlist.read_text()
    except OSError as err:
        raise BlockError(f"{netlist}: {err}") from err
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in NOISE_NETWORK:
            if len(words) != 4:
                raise BlockError(f"{netlist}: cannot read {line.strip()!r}")
            found[words[0]] = words
    missing = [name for name in NOISE_NETWORK if name not in found]
    if missing:
        raise BlockError(f"{netlist} has no {', '.join(missing)}")
    if found["Rac"][1:3] != ["tap_ac", "cm"]:
        raise BlockError(f"{netlist}: Rac no longer runs from tap_ac to cm")
    found["Rac"][2] = "acbias"
    return [" ".join("0" if word == "vss" else word for word in found[name]) for name in NOISE_NETWORK]


def noise_body(bias):
    """Both comparators at trim 0 on rxbias and the DACs at code 0, inside the receiver's network."""
    rails = rxload.trim_nets(0, "vdd", "0")
    return [
        "Xbias cm ibias0 ibias1 ibias2 ibias3 vdd 0 rxbias",
        "Xdac_up cm ref_up 0 0 0 0 ibias2 vdd 0 thdac_up",
        "Xdac_dn cm ref_dn 0 0 0 0 ibias3 vdd 0 thdac_dn",
        "Vmid mid 0 {vdd/2}",
        "Vpad pad 0 {vdd/2}",
        bias,
        f"Xcomp_p tap_ac ref_up {rails} ibias0 outp vdd 0 comparator",
        f"Xcomp_n ref_dn tap_ac {rails} ibias1 outn vdd 0 comparator",
        "Cload_p outp 0 1f",
        "Cload_n outn 0 1f",
        *receiver_network(),
    ]


def noise_spectrum(workdir, vdd_v, sign):
    """Frequency, output and input-referred noise density of comparator P (sign +1) or N (-1).

    The pad is held by an ideal source, so Rac's kT/C and the reference networks are seen as
    in the receiver. The input is set to the comparator's trip point by a source in series
    with Rac, whose value a loop from the comparator's own output finds first. The noise is
    read at o3, the last linear stage, because the output buffer's narrow band at mid-rail
    would hide most of it. The run uses Sparse.
    """
    label, out = ("p", "outp") if sign > 0 else ("n", "outn")
    loop = deck("receiver trip point", noise_body(f"Efeedback acbias cm {out} mid {-sign}"), (), ".op")
    plots, _ = spice.run(loop, workdir, f"noise_trip_{label}")
    point = plots[0]
    residual_v = abs(float(point[f"v({out})"][0]) - vdd_v / 2)
    if residual_v > 0.1 * vdd_v:
        raise BlockError(f"comparator {label.upper()} settled {residual_v:.3f} V from mid-rail, off its trip point")
    trip_v = float(point["v(acbias)"][0] - point["v(cm)"][0])

    low_hz, high_hz = NOISE_BAND_HZ
    body = noise_body(f"Vtrip acbias cm dc {trip_v:.9g} ac 1")
    text = deck("receiver noise", body, (), f".noise v(xcomp_{label}.{NOISE_NODE}) Vtrip dec 20 {low_hz:g} {high_hz:g}")
    plot = run_spectrum(text, workdir, f"noise_{label}")
    return np.real(plot["frequency"]), np.abs(plot["onoise_spectrum"]), np.abs(plot["inoise_spectrum"])


def noise_run(workdir, vdd_v):
    """The larger input-referred noise of the two comparators, which the model takes for both."""
    return max(integrated_noise_v(*noise_spectrum(workdir, vdd_v, sign)) for sign in (1, -1))


def raw_offsets(workdir, seeds=RAW_OFFSET_SEEDS):
    """Raw offset of comparator P at each of the comparator bench's fixed seeds, in seed order.

    This is the dearest part of the block runs (about 2.5 CPU seconds a seed), so a caller
    may run it once a corner and hand the values to measure().
    """
    bench = offset.OffsetBench(spice.corner_header(), spice.cell_netlist(), workdir)
    return np.array([bench.trip(seed, 0) for seed in seeds])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(workdir, raw_offsets_v=None, log=sys.stderr, tap_load=None, ui_s=UI_S, driver_codes=None):
    """Every block run at the corner in force, with its CPU seconds.

    raw_offsets_v, when given, must come from raw_offsets() at the same corner, and its
    runs are then not counted in cpu_s. ui_s sets the strobe's and the sampler clock's high
    phase in the strobe and aperture runs, and the unit interval of the record. driver_codes
    (pu, pd and slew), when given, take the place of the calibration, for codes carried from
    another condition.
    """
    workdir = Path(workdir)
    ui_s = _finite(ui_s, "ui_s")
    if ui_s <= 0 or abs(ui_s / GRID_S - round(ui_s / GRID_S)) > 1e-6:
        raise BlockError(f"the unit interval must be a whole number of {GRID_S:g} s response steps, not {ui_s:g} s")
    start_s = cpu_seconds()
    wall_start_s = time.monotonic()
    vdd_v = spice.corner_values()["vdd"]
    corner = os.environ.get("SIGNOFF_CORNER") or "tt"

    if driver_codes is None:
        calibration = zq.calibrate(workdir / "zq")
        driver_codes = {"pu": calibration["pu_code"], "pd": calibration["pd_code"], "slew": calibration.get("slew_code")}
    codes = check_codes(driver_codes)
    if tap_load is None:
        tap_load, _, _ = rxload.measure(workdir / "rxload")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rise = pool.submit(edge_runs, workdir / "edges_rise", codes, True, vdd_v, tap_load)
        fall = pool.submit(edge_runs, workdir / "edges_fall", codes, False, vdd_v, tap_load)
        dac = pool.submit(dac_runs, workdir / "dac", vdd_v)
        strobe = [pool.submit(strobe_runs, workdir / f"strobe_{index}", vdd_v, run_codes, wait_s, "strobe_path",
                              data_path=index == 0, ui_s=ui_s)
                  for index, (run_codes, wait_s) in enumerate(STROBE_RUNS)]
        spine_run = pool.submit(spine.run, workdir / "spine", vdd_v, ui_s)
        aggressors = pool.submit(aggressor_runs, workdir / "aggressors", codes, vdd_v, tap_load)
        aperture = pool.submit(aperture_search, workdir / "aperture", vdd_v, ui_s)
        trim = pool.submit(trim_run, workdir / "trim", vdd_v)
        noise = pool.submit(noise_run, workdir / "noise", vdd_v)

        # the comparator runs use the victim's own pulse and the threshold at THRESHOLD_CODE
        dac_figures = dac.result()
        threshold_v = dac_figures["dac_zero_up_v"] + THRESHOLD_CODE * dac_figures["dac_step_up_v"]
        comparator = pool.submit(comparator_runs, workdir / "comparator", rise.result(), threshold_v, vdd_v)

        strobe_delays, data_path_s = {}, None
        for future in strobe:
            delays, data_path = future.result()
            strobe_delays.update(delays)
            data_path_s = data_path if data_path is not None else data_path_s
        results = {
            "rise": rise.result(), "fall": fall.result(), "aggressors": aggressors.result(),
            "aperture": aperture.result(), "trim": trim.result(), "noise": noise.result(),
            "comparator": comparator.result(), "spine": spine_run.result(),
        }
    blocks_cpu_s = cpu_seconds() - start_s
    if raw_offsets_v is None:
        raw_offsets_v = raw_offsets(workdir / "offsets")
        print(f"raw offsets of {len(RAW_OFFSET_SEEDS)} seeds: {cpu_seconds() - start_s - blocks_cpu_s:.1f} CPU s",
              file=log)

    code_list = sorted(strobe_delays)
    comparator_figures = results["comparator"]
    runs = BlockRuns(
        corner=corner,
        vdd_v=vdd_v,
        ui_s=ui_s,
        codes=codes,
        response_time_s=GRID_S * np.arange(int(round(RESPONSE_S / GRID_S))),
        victim_rise_v=results["rise"]["dq"],
        victim_fall_v=results["fall"]["dq"],
        aggressor_rise_v=results["aggressors"][0],
        aggressor_fall_v=results["aggressors"][1],
        strobe_rise_v=results["rise"]["dqs"],
        strobe_fall_v=results["fall"]["dqs"],
        overdrive_v=comparator_figures["overdrive_v"],
        delay_s=comparator_figures["delay_s"],
        pulse_width_s=comparator_figures["pulse_width_s"],
        least_overdrive_v=comparator_figures["least_overdrive_v"],
        noise_v_rms=results["noise"],
        trim_step_v=results["trim"],
        raw_offsets_v=raw_offsets_v,
        strobe_codes=np.array(code_list),
        strobe_rise_delay_s=np.array([strobe_delays[code][0] for code in code_list]),
        strobe_fall_delay_s=np.array([strobe_delays[code][1] for code in code_list]),
        spine_rise_delay_s=results["spine"].input_rise_delay_s,
        spine_fall_delay_s=results["spine"].input_fall_delay_s,
        data_path_delay_s=data_path_s,
        setup_s=results["aperture"][0],
        hold_s=results["aperture"][1],
        cpu_s=cpu_seconds() - start_s,
        **dac_figures,
    )
    spine_figures = spine.summary(results["spine"])
    print(f"strobe spine at {corner}: tap edges {spine_figures['edge_max_ps']:.1f} ps at most, wire to DQ0 "
          f"{spine_figures['dq0_wire_ps']:.1f} ps and to DQ7 {spine_figures['dq7_wire_ps']:.1f} ps", file=log)
    print(f"block runs at {corner}: {blocks_cpu_s:.1f} CPU s without the raw offsets, {runs.cpu_s:.1f} CPU s in all, "
          f"{time.monotonic() - wall_start_s:.0f} s wall", file=log)
    return runs


def summary(runs):
    """Headline figures of a record, in the units of the datasheet."""
    figures = {
        "pu_code": runs.codes["pu"], "pd_code": runs.codes["pd"],
        "victim_rise_peak_mv": 1e3 * runs.victim_rise_v.max(),
        "victim_fall_peak_mv": -1e3 * runs.victim_fall_v.min(),
        "strobe_rise_peak_mv": 1e3 * runs.strobe_rise_v.max(),
        "strobe_fall_peak_mv": -1e3 * runs.strobe_fall_v.min(),
        "victim_peak_ps": 1e12 * runs.response_time_s[np.argmax(runs.victim_rise_v)],
    }
    for index in range(2):
        figures[f"aggressor{index + 1}_rise_peak_mv"] = 1e3 * np.abs(runs.aggressor_rise_v[index]).max()
        figures[f"aggressor{index + 1}_fall_peak_mv"] = 1e3 * np.abs(runs.aggressor_fall_v[index]).max()
    for overdrive_v, delay_s in zip(runs.overdrive_v, runs.delay_s):
        figures[f"delay_at_{1e3 * overdrive_v:.2f}_mv_ps"] = 1e12 * delay_s
    for width_s, least_v in zip(runs.pulse_width_s, runs.least_overdrive_v):
        figures[f"least_overdrive_at_{1e12 * width_s:.1f}_ps_mv"] = 1e3 * least_v
    figures.update({
        "noise_mv_rms": 1e3 * runs.noise_v_rms,
        "trim_step_mv": 1e3 * runs.trim_step_v,
        "dac_step_up_mv": 1e3 * runs.dac_step_up_v, "dac_step_dn_mv": 1e3 * runs.dac_step_dn_v,
        "dac_zero_up_mv": 1e3 * runs.dac_zero_up_v, "dac_zero_dn_mv": 1e3 * runs.dac_zero_dn_v,
        "raw_offset_sigma_mv": 1e3 * np.std(runs.raw_offsets_v, ddof=1),
        "raw_offset_worst_mv": 1e3 * np.abs(runs.raw_offsets_v).max(),
    })
    for code, rise_s, fall_s in zip(runs.strobe_codes, runs.strobe_rise_delay_s, runs.strobe_fall_delay_s):
        figures[f"strobe_code{code}_rise_ps"] = 1e12 * rise_s
        figures[f"strobe_code{code}_fall_ps"] = 1e12 * fall_s
    wires_s = spine.wire_delays_s(runs.spine_rise_delay_s, runs.spine_fall_delay_s)
    for bit, (rise_s, fall_s, wire_s) in enumerate(zip(runs.spine_rise_delay_s, runs.spine_fall_delay_s, wires_s)):
        figures[f"spine_dq{bit}_rise_ps"] = 1e12 * rise_s
        figures[f"spine_dq{bit}_fall_ps"] = 1e12 * fall_s
        figures[f"spine_dq{bit}_wire_ps"] = 1e12 * wire_s
    figures.update({
        "data_path_ps": 1e12 * runs.data_path_delay_s,
        "setup_ps": 1e12 * runs.setup_s, "hold_ps": 1e12 * runs.hold_s,
        "cpu_s": runs.cpu_s,
    })
    return figures


def use_corner(name):
    """Set the environment that signoff gives a bench at one of the limits file's corners."""
    table = spice.corners()
    if name not in table:
        raise BlockError(f"unknown corner {name!r}; corners are {', '.join(table)}")
    entry = table[name]
    params = entry.get("params", {})
    os.environ.update({
        "SIGNOFF_CORNER": name, "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(entry["temp"]),
        **{f"SIGNOFF_{key.upper()}": str(value) for key, value in params.items()},
    })


def main():
    parser = argparse.ArgumentParser(description="block runs for the peak-distortion model at one corner")
    parser.add_argument("output", type=Path, help="JSON file for the record")
    parser.add_argument("--corner", help="corner of signoff/heath.limits.toml, when run outside signoff")
    parser.add_argument("--rate", type=float, default=8.0, help="Gb/s")
    args = parser.parse_args()
    try:
        if args.corner:
            use_corner(args.corner)
        corner = os.environ.get("SIGNOFF_CORNER") or "tt"
        workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / "blocks" / corner)
        runs = measure(workdir, ui_s=lane.unit_interval_s(args.rate))
        runs.to_json(args.output)
    except (spice.SpiceError, BlockError, zq.ZQError, ValueError) as err:
        print(f"block runs failed: {err}", file=sys.stderr)
        return 1
    for name, value in summary(runs).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
