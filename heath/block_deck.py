"""Deck building and waveform checks shared by the block runs, so that every run is set up and judged alike."""

import math
import os
import resource

import numpy as np

from heath import rxload, spice, zq
from heath.measure import crossings
from heath.stimulus import CLEAR_RELEASE_S, SET_LEAD_S, SET_PULSE_S, SOURCE_EDGE_S, SOURCE_OHM

ROOT = spice.ROOT
GRID_S = 1e-12
RESPONSE_S = 1.6e-9
THRESHOLD_CODE = 10

# tight local truncation error control gives edges within 0.1 ps of a 1 ps fixed step
# through the channel ladder, whose capacitors hold far less than the default chgtol.
FINE = {"options": ".options klu trtol=1 chgtol=1e-16", "max_step_s": 5e-12}
COARSE = {"options": ".options klu", "max_step_s": 5e-12}
DIGITAL = {"options": ".options klu", "max_step_s": 1e-12}
DIGITAL_FROM_REST = {"options": ".options klu", "max_step_s": 1e-12, "uic": True}


class BlockError(ValueError):
    pass


def finite_array(values, name, ndim=1):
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


def checked_trace(time_s, volts, name="volts"):
    time_s = finite_array(time_s, "time_s")
    volts = finite_array(volts, name)
    if volts.size != time_s.size or time_s.size < 2:
        raise BlockError(f"{name} has {volts.size} points and time_s has {time_s.size}")
    if np.any(np.diff(time_s) < 0):
        raise BlockError("time_s runs backwards")
    return time_s, volts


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
    start_s = finite_array(start_s, "start edges")
    stop_s = finite_array(stop_s, "stop edges")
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
    time_s, volts = checked_trace(time_s, volts)
    grid_s = edge_s + step_s * np.arange(points)
    if edge_s < time_s[0] or grid_s[-1] > time_s[-1] * (1 + 1e-12):
        raise BlockError(f"a response of {points} points from {edge_s:.4g} s runs past the simulated {time_s[-1]:.4g} s")
    return np.interp(grid_s, time_s, volts) - np.interp(edge_s, time_s, volts)


def full_width_half_max(time_s, volts):
    """Width of a single positive pulse at half its peak."""
    time_s, volts = checked_trace(time_s, volts)
    peak = volts.max()
    if peak <= 0:
        raise BlockError("the pulse has no positive peak")
    times_s, directions = crossings(time_s, volts, peak / 2)
    if len(times_s) != 2 or list(directions) != [1, -1]:
        raise BlockError(f"the pulse crosses half its peak {len(times_s)} times, not once each way")
    return float(times_s[1] - times_s[0])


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
    """heath_rx with trims at 0, both thresholds at one code and its clamp off."""
    settings = rxload.RxCodes(threshold_up=threshold, threshold_dn=threshold)
    return rxload.receiver_line(name, pad, settings, clr=clr, sck="0", sckb="vdd_rx", out=out, vdd="vdd_rx",
                                vss="0", high="vdd_codes", low="0", clamp="0").rstrip()


def step_source(name, node, rising, at_s, vdd_v, edge_s=SOURCE_EDGE_S, ohm=SOURCE_OHM):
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


def latch_sources(vdd_v, rise_s, fall_s):
    """Clear, set and reset sources of an RS latch that rises at rise_s and falls at fall_s."""
    set_points, reset_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for points, at_s in ((set_points, rise_s), (reset_points, fall_s)):
        lead_s = at_s - SET_LEAD_S
        points += [(lead_s, 0.0), (lead_s + SOURCE_EDGE_S, vdd_v),
                   (lead_s + SET_PULSE_S, vdd_v), (lead_s + SET_PULSE_S + SOURCE_EDGE_S, 0.0)]
    clear = [(0.0, vdd_v), (CLEAR_RELEASE_S, vdd_v), (CLEAR_RELEASE_S + SOURCE_EDGE_S, 0.0)]
    return [pwl_source("clear", "clear", clear, SOURCE_OHM),
            pwl_source("set", "set", set_points, SOURCE_OHM),
            pwl_source("reset", "reset", reset_points, SOURCE_OHM)]


SUPPLIES = ["Vdd vdd 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vcodes vdd_codes 0 {vdd}", "Vtt vtt 0 {vdd/2}"]


def deck(title, body, includes=(), analysis=""):
    lines = [title, spice.corner_header(), spice.cell_netlist()]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += SUPPLIES + list(body) + [analysis, ".end"]
    return "\n".join(lines) + "\n"


def transient(stop_s, settings, saved):
    # a start from rest (uic) skips an operating point that the dynamic nodes of the clocked
    # cells push into source stepping, at several seconds a run; such a deck lets them settle
    # before its first edge.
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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
