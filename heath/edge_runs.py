"""Step responses through the channel to the comparator input, which the model superposes for every bit pattern."""

import math
import re
from dataclasses import dataclass

import numpy as np

from heath import rxload, spice
from heath.block_deck import (
    COARSE, FINE, GRID_S, RESPONSE_S, BlockError, deck, driver, edge_sequence, pwl_source, receiver, response,
    single_edge, step_source, transient,
)
from heath.channel import ChannelError, line_ports, make_options, place
from heath.stimulus import AGGRESSOR_EDGE_S, AGGRESSOR_OHM, SOURCE_OHM

EDGE_AT_S = 50e-12
AGGRESSOR_SPACING_S = 1.1e-9
MODES = ("write", "read")
PACKAGES = (1, 2, 3, 4)
INCLUDES = ("slice/rx.sp", "channel/heath_channel.sp")
AGGRESSOR_EVENTS = (("ag1", 1), ("ag2", 1), ("ag1", -1), ("ag2", -1))

# The controller's pad and the aggressors' controller ends are at high impedance in a read, so
# echoes come back to them: from the other packages' taps up to 2.2 ns after the edge, and a
# neighbour's crosstalk again once its reflection has run to the far end, up to 2.7 ns.
READ_RESPONSE_S = 2.8e-9


@dataclass(frozen=True)
class Direction:
    """Which end of each line transmits and which receives.

    In a write the controller drives the mainlines' ends and the package's receiver sits on its
    taps. In a read the package drives its taps, its neighbouring pins drive the aggressors' taps,
    and the controller's receiver sits on the mainline's end.
    """

    mode: str
    package: int

    def __post_init__(self):
        if self.mode not in MODES:
            raise BlockError(f"mode must be one of {', '.join(MODES)}, not {self.mode!r}")
        if isinstance(self.package, bool) or not isinstance(self.package, (int, np.integer)) \
                or self.package not in PACKAGES:
            raise BlockError(f"package must be an integer from {PACKAGES[0]} to {PACKAGES[-1]}, not {self.package!r}")

    def port(self, line, transmit):
        at_controller = transmit == (self.mode == "write")
        return line if at_controller else f"{line}_tap{self.package}"

    @property
    def response_s(self):
        return RESPONSE_S if self.mode == "write" else READ_RESPONSE_S

    @property
    def aggressor_spacing_s(self):
        """Time between a run's aggressor events.

        In a write the next event's crosstalk must reach the victim after this event's window
        closes, as it does 1.1 ns apart at package 4, and it arrives earlier at a nearer
        package. In a read an event's own echoes last nearly its whole window.
        """
        if self.mode == "read":
            return READ_RESPONSE_S
        taps_s = [tap_ps * 1e-12 for tap_ps in make_options().taps_ps]
        return AGGRESSOR_SPACING_S + taps_s[-1] - taps_s[self.package - 1]

    def nets(self, strobe, transmit_net, receive_net, aggressor_nets=None):
        """place()'s ports of one line set: the victim's two ends and, on the data lines, the aggressors' driven ends."""
        line = "dqs" if strobe else "dq"
        nets = {self.port(line, True): transmit_net, self.port(line, False): receive_net}
        for aggressor, net in (aggressor_nets or {}).items():
            nets[self.port(aggressor, True)] = net
        return nets


@dataclass(frozen=True)
class Termination:
    """An ideal load from a port of the lines to vtt: a resistor, with a capacitor in series when farad is given."""

    ohm: float
    farad: float = None

    def __post_init__(self):
        for name in ("ohm", "farad"):
            value = getattr(self, name)
            if value is None and name == "farad":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
                    or not math.isfinite(value) or value <= 0:
                raise BlockError(f"a termination's {name} must be a positive number, not {value!r}")

    def elements(self, net):
        if self.farad is None:
            return [f"Rload_{net} {net} vtt {self.ohm:g}"]
        return [f"Rload_{net} {net} {net}_load {self.ohm:g}", f"Cload_{net} {net}_load vtt {self.farad:g}"]


def check_terminations(terminations):
    """The terminations as a dict of port to Termination, every port one of the lines' own."""
    if terminations is None:
        return {}
    if not isinstance(terminations, dict):
        raise BlockError(f"terminations must map ports of the lines to terminations, not {terminations!r}")
    ports = set(line_ports(False)) | set(line_ports(True))
    unknown = sorted(str(port) for port in terminations if port not in ports)
    if unknown:
        raise BlockError(f"no port {', '.join(unknown)} on the lines; ports are {', '.join(sorted(ports))}")
    for port, termination in terminations.items():
        if not isinstance(termination, Termination):
            raise BlockError(f"the termination of {port} must be a Termination, not {termination!r}")
    return dict(terminations)


# decks

def lines(name, strobe, nets, terminations=None):
    try:
        text = [place(name, strobe, nets).rstrip()]
    except ChannelError as err:
        raise BlockError(str(err)) from err
    for port, termination in check_terminations(terminations).items():
        if port in line_ports(strobe):
            text += termination.elements(nets.get(port, f"{name}_{port}"))
    return "\n".join(text)


def sending_pin(name, data, pad, codes, own_load=None):
    """The sending end's driver and pad, with its own receiver beside it, clamped, as its series RC."""
    text = driver(name, data, pad, codes)
    if own_load is None:
        return text
    return text + f"\nCrx_own_{name} {pad} {pad}_own {{rx_own_f}}\nRrx_own_{name} {pad}_own 0 {{rx_own_ohm}}"


def load_params(tap_load, own_load=None):
    text = tap_load.params()
    if own_load is not None:
        text += own_load.params(prefix="rx_own")
    return text.rstrip()


def receiving_pin(name, pad, out, codes):
    """The receiving end's pin: its receiver with the clamp released, and its own driver disabled beside it."""
    return "\n".join([
        receiver(name, pad, "clr", out),
        rxload.disabled_driver_line(name, pad, vdd="vdd", vss="0", codes=codes).rstrip(),
    ])


def data_lines(direction, terminations=None):
    return lines("channel", False, direction.nets(False, "dq_tx", "dq_rx", {"ag1": "ag1", "ag2": "ag2"}), terminations)


def edge_body(codes, rising, vdd_v, tap_load, direction, terminations=None, own_load=None):
    return [
        load_params(tap_load, own_load),
        "Vclr clr 0 {vdd}",
        step_source("dq", "dq_d", rising, EDGE_AT_S, vdd_v),
        step_source("dqs", "dqs_d", rising, EDGE_AT_S, vdd_v),
        sending_pin("tx_dq", "dq_d", "dq_tx", codes, own_load),
        sending_pin("tx_dqs", "dqs_d", "dqs_tx", codes, own_load),
        "Vag1 ag1_src 0 0", f"Rag1 ag1_src ag1 {AGGRESSOR_OHM:g}",
        "Vag2 ag2_src 0 0", f"Rag2 ag2_src ag2 {AGGRESSOR_OHM:g}",
        data_lines(direction, terminations),
        lines("strobe_channel", True, direction.nets(True, "dqs_tx", "dqs_rx"), terminations),
        receiving_pin("rx_dq", "dq_rx", "dq", codes),
        receiving_pin("rx_dqs", "dqs_rx", "dqs", codes),
    ]


def aggressor_times_s(direction):
    times_s = {line: [] for line in ("ag1", "ag2")}
    for index, (line, sense) in enumerate(AGGRESSOR_EVENTS):
        times_s[line].append((EDGE_AT_S + index * direction.aggressor_spacing_s, sense))
    return times_s


def aggressor_body(codes, vdd_v, tap_load, direction, terminations=None, own_load=None):
    body = [
        load_params(tap_load, own_load),
        "Vclr clr 0 {vdd}",
        "Vdq dq_d_src 0 0", f"Rdq dq_d_src dq_d {SOURCE_OHM:g}",
        sending_pin("tx_dq", "dq_d", "dq_tx", codes, own_load),
    ]
    for line, events in aggressor_times_s(direction).items():
        points = [(0.0, 0.0)]
        level = 0.0
        for at_s, sense in events:
            after = vdd_v if sense > 0 else 0.0
            points += [(at_s - AGGRESSOR_EDGE_S / 2, level), (at_s + AGGRESSOR_EDGE_S / 2, after)]
            level = after
        body.append(pwl_source(line, line, points, AGGRESSOR_OHM))
    return body + [data_lines(direction, terminations), receiving_pin("rx_dq", "dq_rx", "dq", codes)]


# starting point

def starting_point(workdir, codes, vdd_v, tap_load, mode="write", package=4, rising=True, terminations=None,
                   own_load=None):
    """Node voltages at rest of an edge run, from which that run and the aggressor run can start.

    The clamp's switches send the receiver's operating point through about 2,500 Newton
    iterations of gmin stepping, and with the driver on a tap KLU spends ten times longer
    on each, so this run uses Sparse and the runs that start from it need a few iterations.
    A falling edge run needs its own, because its driver rests high. terminations, when given,
    map ports of the lines to Termination loads beside whatever place() puts there. own_load,
    when given, is the sending pin's own clamped receiver (heath.rxload.measure(clamped=True)),
    placed beside each sending driver.
    """
    direction = Direction(mode, package)
    title = f"starting point, {'rising' if rising else 'falling'}, {mode} at package {package}"
    text = deck(title, edge_body(codes, rising, vdd_v, tap_load, direction, terminations, own_load), INCLUDES, ".op")
    plots, _, cpu_s = spice.run_timed(text, workdir, "start_rise" if rising else "start_fall")
    point = {}
    for vector, values in plots[0].items():
        if vector.startswith("v(") and "#" not in vector:
            volts = float(np.real(values[0]))
            if not np.isfinite(volts):
                raise BlockError(f"the starting point gives {vector} = {volts}")
            point[vector[2:-1]] = volts
    if not point:
        raise BlockError("the starting point gave no node voltages")
    return point, cpu_s


def nodeset(text, point):
    """.nodeset lines of a deck from a starting point, for the nodes that the deck holds and no source sets.

    A node belongs to the deck when the deck names it or, inside an instance, names the
    instance. KLU takes no .nodeset on a node that a source sets.
    """
    words, forced = set(), set()
    for line in text.splitlines():
        tokens = line.lower().split()
        words.update(tokens)
        if len(tokens) > 2 and tokens[0][0] in "vbe":
            forced.update(tokens[1:3])
    entries = [f"v({node})={volts:.9g}" for node, volts in point.items()
               if node.split(".")[0] in words and node not in forced]
    if not entries:
        raise BlockError("the starting point holds no node of the deck")
    rows = [" ".join(entries[index:index + 6]) for index in range(0, len(entries), 6)]
    return ".nodeset " + "\n+ ".join(rows)


def with_start(text, point):
    """The deck with its .nodeset lines just before the analysis, which opens with its .options line."""
    if point is None:
        return text
    found = list(re.finditer(r"^\.options\b", text, re.MULTILINE))
    if not found:
        raise BlockError("the deck has no .options line to place its .nodeset before")
    at = found[-1].start()
    return text[:at] + nodeset(text, point) + "\n" + text[at:]


def run(text, workdir, name, stop_s):
    """The transient and the CPU seconds of its own ngspice process."""
    plots, _, cpu_s = spice.run_timed(text, workdir, name)
    wave = spice.transient(plots)
    spice.require_span(wave["time"], stop_s, name)
    return wave, cpu_s


# runs

def edge_runs(workdir, codes, rising, vdd_v, tap_load, mode="write", package=4, start=None, terminations=None,
              own_load=None):
    """The victim's and the strobe's own transition, one polarity, each through its own line.

    Returns the responses at the comparator input (dq, dqs) and at the receiving pad less vtt
    (dq_pad, dqs_pad) over the direction's response_s, and the run's CPU seconds (cpu_s).
    start, when given, is a starting_point() of the same mode, package, edge and terminations.
    """
    direction = Direction(mode, package)
    stop_s = EDGE_AT_S + direction.response_s + 10e-12
    saved = ["v(dq_d)", "v(dqs_d)", "v(dq_rx)", "v(dqs_rx)", "v(vtt)",
             "v(xrx_dq.tap_ac)", "v(xrx_dq.cm)", "v(xrx_dqs.tap_ac)", "v(xrx_dqs.cm)"]
    name = "edges_rise" if rising else "edges_fall"
    title = f"edge responses, {'rising' if rising else 'falling'}, {mode} at package {package}"
    text = deck(title, edge_body(codes, rising, vdd_v, tap_load, direction, terminations, own_load), INCLUDES,
                transient(stop_s, FINE, saved))
    wave, cpu_s = run(with_start(text, start), workdir, name, stop_s)

    points = int(round(direction.response_s / GRID_S))
    sense = 1 if rising else -1
    out = {"cpu_s": cpu_s}
    for line in ("dq", "dqs"):
        edge_s = single_edge(wave["time"], wave[f"v({line}_d)"], vdd_v / 2, sense, f"{line} driver input")
        tap_v = wave[f"v(xrx_{line}.tap_ac)"] - wave[f"v(xrx_{line}.cm)"]
        out[line] = response(wave["time"], tap_v, edge_s, points)
        out[f"{line}_pad"] = response(wave["time"], wave[f"v({line}_rx)"] - wave["v(vtt)"], edge_s, points)
    return out


def aggressor_runs(workdir, codes, vdd_v, tap_load, mode="write", package=4, start=None, terminations=None,
                   own_load=None):
    """Each neighbour's isolated transition at the victim's comparator input, one after another.

    Returns the responses to a rising and to a falling edge, one row for each neighbour, and
    the run's CPU seconds.
    """
    direction = Direction(mode, package)
    times_s = aggressor_times_s(direction)
    stop_s = EDGE_AT_S + (len(AGGRESSOR_EVENTS) - 1) * direction.aggressor_spacing_s + direction.response_s + 10e-12
    saved = ["v(ag1_src)", "v(ag2_src)", "v(xrx_dq.tap_ac)", "v(xrx_dq.cm)"]
    text = deck(f"aggressor responses, {mode} at package {package}",
                aggressor_body(codes, vdd_v, tap_load, direction, terminations, own_load), INCLUDES,
                transient(stop_s, COARSE, saved))
    wave, cpu_s = run(with_start(text, start), workdir, "aggressors", stop_s)

    points = int(round(direction.response_s / GRID_S))
    tap_v = wave["v(xrx_dq.tap_ac)"] - wave["v(xrx_dq.cm)"]
    rise = np.zeros((2, points))
    fall = np.zeros((2, points))
    for index, line in enumerate(("ag1", "ag2")):
        senses = [sense for _, sense in times_s[line]]
        edges_s = edge_sequence(wave["time"], wave[f"v({line}_src)"], vdd_v / 2, senses, f"{line} source")
        rise[index] = response(wave["time"], tap_v, edges_s[0], points)
        fall[index] = response(wave["time"], tap_v, edges_s[1], points)
    return rise, fall, cpu_s
