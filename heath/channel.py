"""The XTL channel, as the generated ngspice ladder and as an analytic model of its lossy coupled lines."""

import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "heath_channel.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

PS = 1e-12
FIT_LOW_HZ = 30e6
FIT_HIGH_HZ = 60e9

# relaxation band of the wideband Debye (Djordjevic-Sarkar) dielectric
DIELECTRIC_LOW_HZ = 10e6
DIELECTRIC_HIGH_HZ = 1e12

VICTIM = "dq"
AGGRESSORS = ("ag1", "ag2")
STROBE = "dqs"


class ChannelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Options:
    z0_ohm: float = 75.0
    # coupled step over incident step on matched lines, the coupling ratio Kb of "High-speed,
    # high-bandwidth DRAM memory bus with Crosstalk Transfer Logic (XTL) interface", Experimental results (2)
    kb: float = 0.25
    coupler_ps: float = 25.0
    taps_ps: tuple = (400.0, 500.0, 600.0, 700.0)
    end_ps: float = 750.0
    neighbour_k: float = 0.04
    loss_db: float = 5.0
    loss_hz: float = 4e9
    skin_share: float = 0.5
    skin_ac_dc_ratio: float = 10.0
    pad_f: float = 150e-15
    # a receiving pin's series equivalent at 4 GHz, tt: the receiver and its own disabled driver
    # (python3 -m heath.rxload tt); a deck that includes the netlist sets its own corner's values
    # as rx_tap_f and rx_tap_ohm
    receiver_f: float = 39.6e-15
    receiver_ohm: float = 73.8
    cell_ps: float = 5.0
    coupler_cell_ps: float = 5.0
    lump_ps: float = 100.0
    loss_sections: int = 5
    lossless: bool = False


def _number(name, value, low=None, high=None, low_open=True, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChannelError(f"channel option {name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ChannelError(f"channel option {name} is {value}")
    if integer and value != int(value):
        raise ChannelError(f"channel option {name} must be a whole number, not {value!r}")
    if low is not None and (value <= low if low_open else value < low):
        word = "above" if low_open else "at least"
        raise ChannelError(f"channel option {name} must be {word} {low:g}, not {value:g}")
    if high is not None and value >= high:
        raise ChannelError(f"channel option {name} must be below {high:g}, not {value:g}")
    return int(value) if integer else float(value)


def make_options(**values):
    """Checked options; an unknown name or a bad value raises ChannelError."""
    known = [field.name for field in dataclasses.fields(Options)]
    unknown = sorted(set(values) - set(known))
    if unknown:
        raise ChannelError(f"unknown channel option {', '.join(unknown)}; options are {', '.join(known)}")
    options = dataclasses.replace(Options(), **values)

    checked = {}
    for name in ("z0_ohm", "coupler_ps", "end_ps", "loss_hz", "pad_f", "receiver_f", "receiver_ohm",
                 "cell_ps", "coupler_cell_ps", "lump_ps"):
        checked[name] = _number(name, getattr(options, name), low=0)
    checked["kb"] = _number("kb", options.kb, low=0, high=1)
    checked["neighbour_k"] = _number("neighbour_k", options.neighbour_k, low=0, high=0.3, low_open=False)
    checked["loss_db"] = _number("loss_db", options.loss_db, low=0, low_open=False)
    checked["skin_share"] = _number("skin_share", options.skin_share, low=0, high=1, low_open=False)
    checked["skin_ac_dc_ratio"] = _number("skin_ac_dc_ratio", options.skin_ac_dc_ratio, low=1)
    checked["loss_sections"] = _number("loss_sections", options.loss_sections, low=1, low_open=False, integer=True)
    if not isinstance(options.lossless, bool):
        raise ChannelError(f"channel option lossless must be true or false, not {options.lossless!r}")

    taps = options.taps_ps
    if isinstance(taps, (str, bytes)) or not hasattr(taps, "__iter__"):
        raise ChannelError(f"channel option taps_ps must be a list of positions in ps, not {taps!r}")
    taps = tuple(_number("taps_ps", value, low=0) for value in taps)
    if not taps:
        raise ChannelError("channel option taps_ps needs at least one tap")
    coupler = checked["coupler_ps"]
    for before, after in zip(taps, taps[1:]):
        if after < before + coupler:
            raise ChannelError(f"taps at {before:g} and {after:g} ps overlap couplers of {coupler:g} ps")
    if checked["end_ps"] < taps[-1] + coupler:
        raise ChannelError(f"end_ps {checked['end_ps']:g} lies inside the last coupler")
    checked["taps_ps"] = taps
    return dataclasses.replace(options, **checked)


def load_options(path):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"channel options file {path} is missing")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise ChannelError(f"channel options file {path} is not valid TOML: {err}") from err
    return make_options(**values)


def line_ports(strobe, taps=len(Options.taps_ps)):
    """Ports of the lines subcircuit but vtt: the controller ends, then every tap line by line."""
    lines = [STROBE] if strobe else [VICTIM, *AGGRESSORS]
    return [*lines, *(f"{line}_tap{coupler}" for line in lines for coupler in range(1, taps + 1))]


def coupling_factor(kb):
    """k = (Z0e - Z0o)/(Z0e + Z0o) of a coupler whose backward step ratio is kb."""
    return 2 * kb / (1 + kb * kb)


def even_odd_ohm(z0_ohm, kb):
    # exact for a step: (Z0e - z0)/(Z0e + z0) = kb; the first-order pair 130/43.3 ohm gives 0.268
    return z0_ohm * (1 + kb) / (1 - kb), z0_ohm * (1 - kb) / (1 + kb)


# loss shapes

def skin_shape(freq_hz, corner_hz):
    """Conductor impedance over its DC value, sqrt(1 + j f/fc), so R follows sqrt(f) well above fc."""
    return np.sqrt(1 + 1j * np.asarray(freq_hz) / corner_hz)


def dielectric_shape(freq_hz):
    """Relative Debye capacitance of the wideband model, 1 at DC; its conductance follows f in band."""
    freq_hz = np.asarray(freq_hz, dtype=complex)
    low, high = DIELECTRIC_LOW_HZ, DIELECTRIC_HIGH_HZ
    return np.log((high + 1j * freq_hz) / (low + 1j * freq_hz)) / math.log(high / low)


def skin_corner_hz(loss_hz, ac_dc_ratio):
    # Re sqrt(1 + jx) = ratio
    x = math.sqrt((2 * ac_dc_ratio**2 - 1) ** 2 - 1)
    return loss_hz / x


def fit_foster(target, freq_hz, sections):
    """Inductance and Foster sections sum(w (s/p)/(1 + s/p)) fitted to target, real and imaginary parts relative.

    Returns the inductance, the poles (rad/s) and the weights (ohm).
    """
    s = 2j * np.pi * freq_hz
    scale_real = np.abs(target.real)
    scale_imag = 2 * np.abs(target.imag)
    goal = np.concatenate([target.real / scale_real, target.imag / scale_imag])

    def solve(log_poles):
        ratio = s[:, None] / np.exp(log_poles)
        basis = np.hstack([s[:, None], ratio / (1 + ratio)])
        rows = np.vstack([basis.real / scale_real[:, None], basis.imag / scale_imag[:, None]])
        weights, _ = optimize.nnls(rows, goal)
        return weights, rows @ weights - goal

    bounds = (math.log(2 * np.pi * 1e6), math.log(2 * np.pi * 1e12))
    start = np.log(2 * np.pi * np.geomspace(freq_hz[0] * 2, freq_hz[-1] / 2, sections))
    result = optimize.least_squares(lambda p: solve(p)[1], start, bounds=bounds, max_nfev=2000,
                                    xtol=1e-12, ftol=1e-12)
    weights, _ = solve(result.x)
    order = np.argsort(result.x)
    return weights[0], np.exp(result.x)[order], weights[1:][order]


class Channel:
    """Line parameters calibrated to the insertion loss, and the sections between the driver and the termination.

    Line quantities are per second of delay of the line (per unit length, the length measured
    as delay), so a lossless line has L = Z0 and C = 1/Z0.
    """

    def __init__(self, options=None):
        self.options = options or make_options()
        opts = self.options
        self.k_coupler = coupling_factor(opts.kb)
        self.sections = self._sections()
        self.skin_corner_hz = skin_corner_hz(opts.loss_hz, opts.skin_ac_dc_ratio)
        self.lossless = opts.lossless or opts.loss_db == 0
        self.attenuation = 0.0 if self.lossless else self._calibrate()
        self._set_loss(self.attenuation)

    # layout

    def _sections(self):
        opts = self.options
        sections = []
        start = 0.0
        for number, tap in enumerate(opts.taps_ps, start=1):
            if tap > start:
                sections.append((start * PS, tap * PS, None))
            sections.append((tap * PS, (tap + opts.coupler_ps) * PS, number))
            start = tap + opts.coupler_ps
        if opts.end_ps > start:
            sections.append((start * PS, opts.end_ps * PS, None))
        return sections

    @property
    def last_coupler(self):
        return len(self.options.taps_ps)

    def boundary_node(self, line, index):
        """Mainline node at boundary index, counted from the driver pad (0) to the termination."""
        if index == 0:
            return line
        if index == len(self.sections):
            return f"{line}_end"
        coupler = self.sections[index][2]
        if coupler is not None:
            return f"{line}_in{coupler}"
        return f"{line}_out{self.sections[index - 1][2]}"

    def tap_node(self, line, coupler):
        return f"{line}_tap{coupler}"

    def ports(self, strobe):
        return line_ports(strobe, self.last_coupler)

    def coupling_matrix(self, count, coupler):
        """Capacitive coupling coefficients of a section: mainlines first, then their coupler traces."""
        size = count * (2 if coupler else 1)
        matrix = np.zeros((size, size))
        for index in range(count - 1):
            matrix[index, index + 1] = matrix[index + 1, index] = self.options.neighbour_k
        if coupler:
            for index in range(count):
                matrix[index, count + index] = matrix[count + index, index] = self.k_coupler
        return matrix

    def section_lc(self, count, coupler):
        """Per-unit L and Maxwell C of a lossless section, and the eigenvalues and vectors of its coupling.

        The medium is homogeneous (stripline), so L = C^-1 / v^2 and every mode travels at the
        same speed, which cancels far-end crosstalk. C = (I - K) / Zn keeps the coupling to the
        neighbours, and Zn = z0 sqrt(1 - k^2) makes the coupler's even and odd impedances
        z0 (1 + kb)/(1 - kb) and z0 (1 - kb)/(1 + kb).
        """
        kmatrix = self.coupling_matrix(count, coupler)
        identity = np.eye(kmatrix.shape[0])
        z_norm = self.options.z0_ohm * (math.sqrt(1 - self.k_coupler**2) if coupler else 1.0)
        inductance = z_norm * np.linalg.inv(identity - kmatrix)
        capacitance = (identity - kmatrix) / z_norm
        eigenvalues, vectors = np.linalg.eigh(kmatrix)
        return inductance, capacitance, z_norm, eigenvalues, vectors

    # loss

    def _set_loss(self, attenuation):
        """Conductor and dielectric parts of the attenuation at loss_hz (neper per second of delay)."""
        opts = self.options
        z0 = opts.z0_ohm
        omega = 2 * np.pi * opts.loss_hz
        skin_ohm = 2 * z0 * attenuation * opts.skin_share
        dielectric_siemens = 2 * attenuation * (1 - opts.skin_share) / z0
        self.r_dc = skin_ohm / opts.skin_ac_dc_ratio
        self.c_debye = dielectric_siemens / (omega * -dielectric_shape(opts.loss_hz).imag)
        # the loss network carries part of the delay, so the lossless part is shortened to keep loss_hz exact
        self.delay_factor = 1 - self.loss_impedance(opts.loss_hz).imag / (2 * z0 * omega)

    def loss_impedance(self, freq_hz):
        """AC loss of a unit of line, the conductor's own plus the dielectric's carried over as z0^2 Y."""
        freq_hz = np.asarray(freq_hz, dtype=float)
        z0 = self.options.z0_ohm
        conductor = self.r_dc * (skin_shape(freq_hz, self.skin_corner_hz) - 1)
        dielectric = z0**2 * 2j * np.pi * freq_hz * self.c_debye * dielectric_shape(freq_hz)
        return conductor + dielectric

    def section_modes(self, count, coupler):
        """Modes of a section and their per-unit series impedance and shunt admittance.

        The loss is the same on every conductor, so the eigenvectors of the coupling decouple
        the section exactly. Plain line splits its loss equally between series and shunt, so
        it stays z0 at every frequency and a lumped loss section reflects nothing to first
        order. Couplers are lossless.
        """
        z0 = self.options.z0_ohm
        _, _, z_norm, eigenvalues, vectors = self.section_lc(count, coupler)
        if coupler:
            factor = 1.0
            series_loss = shunt_loss = lambda f: np.zeros(np.shape(f), dtype=complex)
        else:
            factor = self.delay_factor
            series_loss = lambda f: self.r_dc + self.loss_impedance(f) / 2
            shunt_loss = lambda f: self.loss_impedance(f) / (2 * z0**2)

        def impedance(f):
            return 2j * np.pi * f[:, None] * factor * z_norm / (1 - eigenvalues) + series_loss(f)[:, None]

        def admittance(f):
            return 2j * np.pi * f[:, None] * factor * (1 - eigenvalues) / z_norm + shunt_loss(f)[:, None]

        return vectors, impedance, admittance

    def _calibrate(self):
        opts = self.options

        def excess_db(attenuation):
            self._set_loss(attenuation)
            return insertion_loss_db(self, [opts.loss_hz])[0] - opts.loss_db

        if excess_db(0.0) >= 0:
            raise ChannelError(f"the couplers alone lose more than {opts.loss_db:g} dB at {opts.loss_hz:g} Hz")
        high = 10 * opts.loss_db / 8.686 / (opts.taps_ps[-1] * PS)
        return optimize.brentq(excess_db, 0.0, high, xtol=1e-6, rtol=1e-12)


# analytic model

def section_network(frequency, modes, length_s, z0_ohm, name):
    """A multiconductor section as a scikit-rf Network, its driver-side ports first, every port at z0_ohm.

    Each mode is a two-port from its chain matrix. scikit-rf has no multiconductor line, so the
    modes are turned onto the conductors here: with one real reference impedance on every port,
    the waves transform like the voltages, by the orthogonal eigenvectors of the coupling.
    """
    vectors, impedance, admittance = modes
    z = impedance(frequency.f) * length_s
    y = admittance(frequency.f) * length_s
    theta = np.sqrt(z * y)
    # cosh and sinh(x)/x are even, so the branch of the root does not matter
    cosh = np.cosh(theta)
    sinhc = np.where(np.abs(theta) < 1e-8, 1.0, np.sinh(theta) / np.where(theta == 0, 1, theta))

    # a DefinedGammaZ0 line would be renormalised from the mode's own impedance through Z-parameters,
    # which are singular for whole half wavelengths and cost 1e-9 of the tap transfer near DC
    lines = []
    for mode in range(vectors.shape[1]):
        chain = np.array([[cosh[:, mode], z[:, mode] * sinhc[:, mode]],
                          [y[:, mode] * sinhc[:, mode], cosh[:, mode]]])
        lines.append(skrf.Network(frequency=frequency, a=chain.transpose(2, 0, 1), z0=z0_ohm))
    modal = lines[0] if len(lines) == 1 else skrf.network.concat_ports(lines, port_order="second")
    turn = np.kron(np.eye(2), vectors)
    return skrf.Network(frequency=frequency, s=turn @ modal.s @ turn.T, z0=z0_ohm, name=name)


class Schematic:
    """Multiconductor sections and one-port loads to ground by node, solved as scikit-rf Circuits.

    Ground and vtt are the same node at AC, so every load is a one-port. The first port is the
    source, 1 V open circuit behind its z0, and every other port is an idle z0 load.
    """

    def __init__(self, z0_ohm):
        self.z0_ohm = z0_ohm
        self.lines = []
        self.loads = []
        self.ports = []

    def resistor(self, node, ohm):
        self.loads.append((node, lambda f: np.full(np.shape(f), ohm, dtype=complex)))

    def capacitor(self, node, farad):
        self.loads.append((node, lambda f: 1 / (2j * np.pi * f * farad)))

    def series_rc(self, node, farad, ohm):
        self.loads.append((node, lambda f: ohm + 1 / (2j * np.pi * f * farad)))

    def port(self, node):
        self.ports.append(node)

    def line(self, nodes_a, nodes_b, modes, length_s):
        """Multiconductor section given as (eigenvectors, modal impedance, modal admittance) per unit."""
        self.lines.append((list(nodes_a), list(nodes_b), modes, length_s))

    def _port(self, frequency, node):
        return skrf.circuit.Circuit.Port(frequency, f"port_{node}", z0=self.z0_ohm)

    def s_parameters(self, freq_hz, probes=()):
        """scikit-rf Network between the ports and then the probe nodes, with every other node reduced.

        A probe is a z0 port of this network, so it must be left open to leave its node as it is.
        """
        freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
        if not (np.all(np.isfinite(freq_hz)) and freq_hz[0] > 0 and np.all(np.diff(freq_hz) > 0)):
            raise ChannelError("frequencies must be finite, positive and increasing")
        frequency = skrf.Frequency.from_f(freq_hz, unit="Hz")
        members = {}
        for number, (nodes_a, nodes_b, modes, length_s) in enumerate(self.lines):
            section = section_network(frequency, modes, length_s, self.z0_ohm, f"section{number}")
            for index, node in enumerate(nodes_a + nodes_b):
                members.setdefault(node, []).append((section, index))
        for number, (node, impedance) in enumerate(self.loads):
            load = skrf.Network.from_z(impedance(frequency.f)[:, None, None], frequency=frequency,
                                       z0=self.z0_ohm, name=f"load{number}")
            members.setdefault(node, []).append((load, 0))

        outer = [*self.ports, *probes]
        missing = [node for node in outer if node not in members]
        if missing:
            raise ChannelError(f"no node {', '.join(missing)} in the channel")
        connections = [[(self._port(frequency, node), 0), *members[node]] for node in outer]
        connections += [nodes for node, nodes in members.items() if node not in outer]
        network = skrf.circuit.Circuit(connections, auto_reduce=True).network
        network.name = "channel"
        return network

    def voltages(self, freq_hz, names):
        """Voltages at the named nodes, shape (frequencies, names)."""
        if not self.ports:
            raise ChannelError("the channel has no source port")
        probes = list(dict.fromkeys(name for name in names if name not in self.ports))
        network = self.s_parameters(freq_hz, probes)

        # the source and idle ports at z0, and the probes open
        connections = [[(self._port(network.frequency, node), 0), (network, index)]
                       for index, node in enumerate(self.ports)]
        connections += [[(network, index)] for index in range(len(self.ports), network.nports)]
        start = np.cumsum([0] + [len(members) for members in connections])
        first = dict(zip([*self.ports, *probes], start))

        # a source of 1 V behind z0 sends a = 1/(2 sqrt(z0)), which scikit-rf takes as a peak power a^2/2
        power = np.zeros(len(self.ports))
        power[0] = 1 / (8 * self.z0_ohm)
        volts = skrf.circuit.Circuit(connections).voltages(power, np.zeros(len(self.ports)))
        return volts[:, [first[name] for name in names]]


def channel_lines(strobe):
    return [STROBE] if strobe else [AGGRESSORS[0], VICTIM, AGGRESSORS[1]]


def lines_network(channel, strobe=False):
    """The coupled sections with the mainlines' terminations and the couplers' far ports, nothing else."""
    opts = channel.options
    lines = channel_lines(strobe)
    network = Schematic(opts.z0_ohm)
    for index, (start_s, stop_s, coupler) in enumerate(channel.sections):
        nodes_a = [channel.boundary_node(line, index) for line in lines]
        nodes_b = [channel.boundary_node(line, index + 1) for line in lines]
        if coupler:
            nodes_a += [channel.tap_node(line, coupler) for line in lines]
            nodes_b += [f"{line}_far{coupler}" for line in lines]
        network.line(nodes_a, nodes_b, channel.section_modes(len(lines), coupler), stop_s - start_s)
        if coupler:
            for line in lines:
                network.resistor(f"{line}_far{coupler}", opts.z0_ohm)
    for line in lines:
        network.resistor(f"{line}_end", opts.z0_ohm)
    return network


def receiving_pad(channel, network, node):
    opts = channel.options
    network.capacitor(node, opts.pad_f)
    network.series_rc(node, opts.receiver_f, opts.receiver_ohm)


def build_network(channel, strobe=False, driven=None, tap_load=None, matched_tap=False):
    """The channel with its driven line behind z0 and every other line port idle at z0 to vtt.

    tap4 carries tap_load (default, a pad and receiver like every other tap), or a second z0 port
    if matched_tap. A receiver is its series RC (receiver_f, receiver_ohm).
    """
    opts = channel.options
    lines = channel_lines(strobe)
    victim = STROBE if strobe else VICTIM
    driven = driven or victim
    if driven not in lines:
        raise ChannelError(f"line {driven!r} is not in the channel; lines are {', '.join(lines)}")
    network = lines_network(channel, strobe)
    network.port(driven)
    for line in lines:
        if line != driven:
            network.resistor(line, opts.z0_ohm)
        for coupler in range(1, channel.last_coupler + 1):
            tap = channel.tap_node(line, coupler)
            if line == victim and coupler == channel.last_coupler and matched_tap:
                network.port(tap)
            elif line == victim and coupler == channel.last_coupler and tap_load is not None:
                network.capacitor(tap, tap_load)
            else:
                receiving_pad(channel, network, tap)
    return network


def build_read_network(channel, strobe=False, package=4, pad_load=None, matched=False):
    """The channel driven at one package's tap behind z0, read at the controller end of the same line.

    The aggressors' taps of that package idle at z0 to vtt, and every other tap and the aggressors'
    controller ends carry a pad and a receiver. The controller end is z0 to vtt if matched, pad_load
    alone if given, else a pad and a receiver.
    """
    opts = channel.options
    if isinstance(package, bool) or package not in range(1, channel.last_coupler + 1):
        raise ChannelError(f"package {package!r} has no tap; packages are 1 to {channel.last_coupler}")
    victim = STROBE if strobe else VICTIM
    network = lines_network(channel, strobe)
    network.port(channel.tap_node(victim, package))
    for line in channel_lines(strobe):
        for coupler in range(1, channel.last_coupler + 1):
            tap = channel.tap_node(line, coupler)
            if coupler != package:
                receiving_pad(channel, network, tap)
            elif line != victim:
                network.resistor(tap, opts.z0_ohm)
        if line != victim:
            receiving_pad(channel, network, line)
        elif matched:
            network.resistor(line, opts.z0_ohm)
        elif pad_load is not None:
            network.capacitor(line, pad_load)
        else:
            receiving_pad(channel, network, line)
    return network


def _last_coupler_index(channel):
    return max(index for index, (*_, coupler) in enumerate(channel.sections) if coupler)


def insertion_loss_db(channel, freq_hz, strobe=False):
    """Driver pad to the mainline at the last coupler, as -20 log |2 V / Vs| between z0 ports."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    network = build_network(channel, strobe=strobe)
    line = STROBE if strobe else VICTIM
    node = channel.boundary_node(line, _last_coupler_index(channel))
    return -20 * np.log10(np.abs(2 * network.voltages(freq_hz, [node])[:, 0]))


def tap_transfer(channel, freq_hz, strobe=False, tap_load=None, matched_tap=False, driven=None):
    """V(tap4) over the open-circuit voltage of the z0 source at the driven line's pad."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    network = build_network(channel, strobe=strobe, driven=driven, tap_load=tap_load, matched_tap=matched_tap)
    victim = STROBE if strobe else VICTIM
    return network.voltages(freq_hz, [channel.tap_node(victim, channel.last_coupler)])[:, 0]


def read_transfer(channel, freq_hz, strobe=False, package=4, pad_load=None, matched=False):
    """V(controller end) over the open-circuit voltage of the z0 source at the package's tap."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    network = build_read_network(channel, strobe=strobe, package=package, pad_load=pad_load, matched=matched)
    return network.voltages(freq_hz, [STROBE if strobe else VICTIM])[:, 0]


def s21(channel, freq_hz, strobe=False):
    """S21 from the driver pad to tap4, both z0 ports."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    return build_network(channel, strobe=strobe, matched_tap=True).s_parameters(freq_hz).s21.s[:, 0, 0]


def step_response(channel, step_v, rise_s, window_s=10e-9, resolution_s=0.5e-12, band_hz=100e9, read=False,
                  **transfer):
    """tap4 after a source step of step_v (open circuit) with a linear edge of rise_s starting at t = 0.

    The tap transfer times the spectrum of the edge's slope, up to band_hz and zero above, is
    inverted by an FFT and summed. The tap returns to its DC level, so the window only has to
    outlast the channel's tail. With read, the source is at a package's tap and the response
    is that of the controller end (read_transfer, which takes the keywords in transfer).
    """
    if min(rise_s, window_s, resolution_s, band_hz) <= 0:
        raise ChannelError("rise, window, resolution and band must be positive")
    count = int(round(window_s / resolution_s))
    freq_hz = np.fft.rfftfreq(count, resolution_s)
    used = freq_hz <= band_hz
    spectrum = np.zeros(freq_hz.size, dtype=complex)
    probe_hz = np.maximum(freq_hz[used], 1.0)
    slope = np.sinc(probe_hz * rise_s) * np.exp(-1j * np.pi * probe_hz * rise_s)
    spectrum[used] = (read_transfer if read else tap_transfer)(channel, probe_hz, **transfer) * slope
    # trapezoidal sum: a plain running sum puts the step half a sample early
    impulse = np.fft.irfft(spectrum, count)
    return np.arange(count) * resolution_s, step_v * (np.cumsum(impulse) - impulse / 2)


# ladder

def _value(number):
    return f"{number:.6g}"


class Ladder:
    """Ladder of one subcircuit: LC cells, with a matched loss section every lump_ps of plain line.

    Adjacent cells share a twelfth of a cell's inductance, which cancels the ladder's leading
    dispersion term and lets 5 ps cells hold the phase to 20 GHz.
    """

    def __init__(self, channel, strobe):
        self.channel = channel
        self.lines = channel_lines(strobe)
        self.elements = []
        self.ground = {}
        self.mutual = {}
        self.counters = {}
        if not channel.lossless:
            opts = channel.options
            freq_hz = np.geomspace(FIT_LOW_HZ, FIT_HIGH_HZ, 240)
            self.henry, self.poles, self.weights = fit_foster(channel.loss_impedance(freq_hz), freq_hz,
                                                              opts.loss_sections)

    def inner_node(self, conductor):
        self.counters[conductor] = self.counters.get(conductor, 0) + 1
        return f"{conductor}_{self.counters[conductor]}"

    def build(self):
        for index, section in enumerate(self.channel.sections):
            self.section(index, *section)
        for node, farad in self.ground.items():
            self.elements.append(f"C{node} {node} 0 {_value(farad)}")
        for (a, b), farad in self.mutual.items():
            self.elements.append(f"C{a}_{b} {a} {b} {_value(farad)}")
        return self.elements

    def section(self, index, start_s, stop_s, coupler):
        channel = self.channel
        opts = channel.options
        length = stop_s - start_s
        cells = max(1, math.ceil(length / PS / (opts.coupler_cell_ps if coupler else opts.cell_ps) - 1e-9))
        delta = length / cells
        inductance, capacitance, *_ = channel.section_lc(len(self.lines), coupler)
        conductors = list(self.lines)
        ends_a = [channel.boundary_node(line, index) for line in self.lines]
        ends_b = [channel.boundary_node(line, index + 1) for line in self.lines]
        if coupler:
            conductors += [f"{line}_t{coupler}" for line in self.lines]
            ends_a += [channel.tap_node(line, coupler) for line in self.lines]
            ends_b += [f"{line}_far{coupler}" for line in self.lines]
        if coupler or channel.lossless:
            factor = 1.0
        else:
            # the loss fit's own inductance is spread over the cells, with its dual capacitance
            factor = channel.delay_factor + self.henry / (2 * opts.z0_ohm)
        nodes = [[a, *(self.inner_node(c) for _ in range(cells - 1)), b]
                 for c, a, b in zip(conductors, ends_a, ends_b)]

        # loss sections at the cell boundaries nearest the centres of equal shares
        lumps = {}
        if not coupler and not channel.lossless:
            count = math.ceil(length / (opts.lump_ps * PS) - 1e-9)
            for share in range(count):
                boundary = min(cells - 1, int(round((share + 0.5) * cells / count - 0.5 + 1e-9)))
                lumps[boundary] = lumps.get(boundary, 0.0) + length / count

        # mutuals below 1e-3 are dropped; only the strong ones get the adjacent-cell correction
        cell_henry = factor * delta * inductance
        diagonal = np.sqrt(np.outer(np.diag(inductance), np.diag(inductance)))
        coefficient = inductance / diagonal
        size = len(conductors)
        pairs = [(i, j) for i in range(size) for j in range(i + 1, size) if abs(coefficient[i, j]) >= 1e-3]
        strong = {(i, j) for i, j in pairs if abs(coefficient[i, j]) >= 0.1}

        def share(cell):
            return 1 - ((cell > 1) + (cell < cells)) / 12

        for cell in range(1, cells + 1):
            names = []
            for number in range(size):
                start = nodes[number][cell - 1]
                if cell - 1 in lumps:
                    start = self.loss_section(start, lumps[cell - 1])
                name = f"L{nodes[number][cell]}"
                self.elements.append(f"{name} {start} {nodes[number][cell]} "
                                     f"{_value(cell_henry[number, number] * share(cell))}")
                names.append(name)
            for i, j in pairs:
                value = coefficient[i, j] * (1 if (i, j) in strong else 1 / share(cell))
                self.elements.append(f"K{names[i][1:]}_{conductors[j]} {names[i]} {names[j]} {_value(value)}")
            if cell == 1:
                continue

            # a twelfth of each cell's inductance is shared with the cell before
            scale = 1 / (12 * math.sqrt(share(cell - 1) * share(cell)))
            for number in range(size):
                self.elements.append(f"K{nodes[number][cell]}_prev L{nodes[number][cell - 1]} "
                                     f"L{nodes[number][cell]} {_value(scale)}")
            for i, j in sorted(strong):
                for a, b in ((i, j), (j, i)):
                    self.elements.append(f"K{nodes[a][cell]}_prev_{conductors[b]} L{nodes[a][cell - 1]} "
                                         f"L{nodes[b][cell]} {_value(coefficient[i, j] * scale)}")

        # capacitance, half a cell to each end of it
        cell_farad = factor * delta * capacitance
        for cell in range(cells + 1):
            weight = 0.5 if cell in (0, cells) else 1.0
            for i in range(size):
                node = nodes[i][cell]
                self.ground[node] = self.ground.get(node, 0.0) + weight * cell_farad[i].sum()
                for j in range(i + 1, size):
                    if cell_farad[i, j]:
                        pair = (node, nodes[j][cell])
                        self.mutual[pair] = self.mutual.get(pair, 0.0) - weight * cell_farad[i, j]

    def loss_section(self, node, length_s):
        """Series R0 and Foster R||L sections, with their duals as shunt R-C branches split over both ends.

        The halves of the shunt on either side make the section symmetric, so its reflection is
        third order in its loss. Returns the far end.
        """
        channel = self.channel
        z0 = channel.options.z0_ohm
        base = f"{node}_s"
        self.elements.append(f"R{base}0 {node} {base}0 {_value(channel.r_dc * length_s)}")
        previous = f"{base}0"
        series = []
        for number, (pole, weight) in enumerate(zip(self.poles, self.weights), start=1):
            if weight <= 0:
                continue
            ohm = weight * length_s / 2
            inner = f"{base}{number}"
            self.elements.append(f"R{inner} {previous} {inner} {_value(ohm)}")
            self.elements.append(f"L{inner} {previous} {inner} {_value(ohm / pole)}")
            series.append((number, ohm, ohm / pole))
            previous = inner
        for end, tag in ((node, "a"), (previous, "b")):
            for number, ohm, henry in series:
                branch = f"{node}_g{tag}{number}"
                self.elements.append(f"R{branch} {end} {branch} {_value(2 * z0**2 / ohm)}")
                self.elements.append(f"C{branch} {branch} 0 {_value(henry / z0**2 / 2)}")
        return previous


def lines_subcircuit(channel, strobe):
    opts = channel.options
    name = "heath_strobe_lines" if strobe else "heath_lines"
    loads = []
    for line in channel_lines(strobe):
        loads.append(f"Rterm_{line} {line}_end vtt {_value(opts.z0_ohm)}")
        for coupler in range(1, channel.last_coupler + 1):
            loads.append(f"Rfar_{line}_{coupler} {line}_far{coupler} vtt {_value(opts.z0_ohm)}")
    body = Ladder(channel, strobe).build()
    text = [f".subckt {name} {' '.join(channel.ports(strobe))} vtt", "* terminations", *loads,
            "* line ladder", *body, f".ends {name}"]
    return "\n".join(text) + "\n"


def pad_and_receiver(node, pad_f):
    return [f"Cpad_{node} {node} 0 {{{pad_f * 1e15:g}f*cscale}}",
            f"Crx_{node} {node} {node}_rx {{rx_tap_f}}",
            f"Rrx_{node} {node}_rx 0 {{rx_tap_ohm}}"]


def wrapper_subcircuit(channel, strobe):
    opts = channel.options
    lines = channel_lines(strobe)
    victim = STROBE if strobe else VICTIM
    name = "heath_strobe_channel" if strobe else "heath_channel"
    outer = [STROBE] if strobe else [VICTIM, *AGGRESSORS]
    tap = f"tap{channel.last_coupler}"
    nets = {port: port for port in channel.ports(strobe)}
    nets[channel.tap_node(victim, channel.last_coupler)] = tap

    loads = []
    for line in lines:
        for coupler in range(1, channel.last_coupler + 1):
            node = nets[channel.tap_node(line, coupler)]
            if node != tap:
                loads += pad_and_receiver(node, opts.pad_f)
    lines_name = "heath_strobe_lines" if strobe else "heath_lines"
    text = [f".subckt {name} {' '.join(outer)} {tap} vtt", "* tap loads", *loads,
            f"Xlines {' '.join(nets.values())} vtt {lines_name}", f".ends {name}"]
    return "\n".join(text) + "\n"


def netlist(channel):
    opts = channel.options
    z_even, z_odd = even_odd_ohm(opts.z0_ohm, opts.kb)
    last = channel.last_coupler
    if channel.lossless:
        loss = "lossless"
    else:
        loss = (f"{insertion_loss_db(channel, [opts.loss_hz])[0]:.2f} dB at {opts.loss_hz / 1e9:g} GHz "
                f"from the driver pad to coupler {last}")
    head = [
        "* generated by heath/channel.py (python3 -m heath.channel); do not edit by hand",
        f"* mainlines {opts.z0_ohm:g} ohm, {loss}",
        f"* couplers Kb {opts.kb:g} (Z0e {z_even:.1f} ohm, Z0o {z_odd:.1f} ohm, {opts.coupler_ps:g} ps) "
        f"at {', '.join(f'{tap:g}' for tap in opts.taps_ps)} ps, termination at {opts.end_ps:g} ps",
        "* heath_lines and heath_strobe_lines are the bare lines, with every controller end and every tap "
        "as a port, the far terminations and the couplers' far ports inside, and no pad or receiver",
        f"* heath_channel and heath_strobe_channel are those lines with a pad and a receiver's series RC "
        f"on every tap but tap{last}, rx_tap_f and rx_tap_ohm, which the including deck sets (heath/rxload.py)",
        "",
    ]
    subcircuits = [lines_subcircuit(channel, strobe=False), wrapper_subcircuit(channel, strobe=False),
                   lines_subcircuit(channel, strobe=True), wrapper_subcircuit(channel, strobe=True)]
    return "\n".join(head) + "\n".join(subcircuits)


def place(name, strobe, nets):
    """One instance X{name} of the lines subcircuit, the ports in nets on the deck's nets.

    Every port left out gets a pad and a receiver's series RC on a net of its own, {name}_{port}.
    """
    if not isinstance(name, str) or not name or any(character.isspace() for character in name):
        raise ChannelError(f"an instance needs a name, not {name!r}")
    ports = line_ports(strobe)
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise ChannelError(f"no port {', '.join(unknown)} on {'heath_strobe_lines' if strobe else 'heath_lines'}; "
                           f"ports are {', '.join(ports)}")
    for port, net in nets.items():
        if not isinstance(net, str) or not net or any(character.isspace() for character in net):
            raise ChannelError(f"port {port} needs a net name, not {net!r}")
    connected = [nets.get(port, f"{name}_{port}") for port in ports]
    lines_name = "heath_strobe_lines" if strobe else "heath_lines"
    text = [f"X{name} {' '.join(connected)} vtt {lines_name}"]
    for port in ports:
        if port not in nets:
            text += pad_and_receiver(f"{name}_{port}", Options().pad_f)
    return "\n".join(text) + "\n"


def write_netlist(channel, path=NETLIST):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(channel))
    return path


def write_plot(channel, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    opts = channel.options
    freq_hz = np.linspace(50e6, 20e9, 400)
    loss_db = insertion_loss_db(channel, freq_hz)
    marked_db = insertion_loss_db(channel, [opts.loss_hz])[0]
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(freq_hz / 1e9, -loss_db, color="tab:blue", linewidth=1.5, label="dq, driver pad to coupler 4")
    axes.plot([opts.loss_hz / 1e9], [-marked_db], "o", color="tab:red")
    axes.annotate(f"{marked_db:.2f} dB loss at {opts.loss_hz / 1e9:g} GHz", (opts.loss_hz / 1e9, -marked_db),
                  xytext=(8, 8), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_xlim(0, freq_hz[-1] / 1e9)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="upper right")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m heath.channel", description=__doc__)
    parser.add_argument("--options", help="TOML file of channel options")
    parser.add_argument("--lossless", action="store_true", help="drop the line loss")
    parser.add_argument("--output", default=str(NETLIST), help="netlist to write")
    parser.add_argument("--plot", nargs="?", const=str(PLOT), help="also write the insertion-loss plot")
    args = parser.parse_args(argv)
    try:
        options = load_options(args.options) if args.options else make_options()
        if args.lossless:
            options = dataclasses.replace(options, lossless=True)
        channel = Channel(options)
        print(f"wrote {write_netlist(channel, args.output)}")
        if args.plot:
            print(f"wrote {write_plot(channel, args.plot)}")
    except ChannelError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    return 0


# tap 4's pulse: a 0.7 V source through 75 ohm with 20 ps edges, held for 1 ns, into tap 4 with 155 fF;
# the read pulse is the same source at tap 4 into the controller pad with 155 fF
PULSE_VTT_V = 0.35
PULSE_SOURCE_V = 0.7
PULSE_EDGE_S = 20e-12
PULSE_START_S = 100e-12
PULSE_LENGTH_S = 1000e-12
PULSE_TAP_F = 155e-15
PULSE_STOP_S = 2.2e-9


def tap_pulse_deck(strobe=False, netlist=NETLIST, read=False):
    options = make_options()
    line = "dqs" if strobe else "dq"
    start_s, edge_s, length_s, source_v = PULSE_START_S, PULSE_EDGE_S, PULSE_LENGTH_S, PULSE_SOURCE_V
    head = (f".param cscale=1\n.param rx_tap_f={options.receiver_f:g} rx_tap_ohm={options.receiver_ohm:g}\n"
            f".include {netlist}\nVvtt vtt 0 {PULSE_VTT_V}\n"
            f"Vs source 0 PWL(0 0 {start_s:g} 0 {start_s + edge_s:g} {source_v} "
            f"{start_s + length_s:g} {source_v} {start_s + length_s + edge_s:g} 0)\n")
    if read:
        nets = {line: "pad", f"{line}_tap4": "tap4"}
        idle = ""
        if not strobe:
            nets.update(ag1_tap4="ag1_tap4", ag2_tap4="ag2_tap4")
            idle = "Rag1 ag1_tap4 vtt 75\nRag2 ag2_tap4 vtt 75\n"
        return (f"* read pulse against the fft of the read transfer\n{head}"
                f"Rs source tap4 75\nCpad pad 0 {PULSE_TAP_F:g}\n{idle}{place('ch', strobe, nets)}"
                f".save v(pad)\n.tran 1p {PULSE_STOP_S:g} 0 1p\n.end\n")
    if strobe:
        instance = "X1 dqs tap4 vtt heath_strobe_channel"
    else:
        instance = "X1 dq ag1 ag2 tap4 vtt heath_channel\nRag1 ag1 vtt 75\nRag2 ag2 vtt 75"
    return (f"* tap pulse against the fft of s21\n{head}"
            f"Rs source {line} 75\nCtap tap4 0 {PULSE_TAP_F:g}\n{instance}\n"
            f".save v(tap4)\n.tran 1p {PULSE_STOP_S:g} 0 1p\n.end\n")


def tap_pulse(workdir, strobe=False, netlist=NETLIST, read=False):
    """Tap 4 less VTT from ngspice on the channel netlist, and the same pulse from the FFT of the model.

    With read, the source is at tap 4 and the pulse is that of the controller pad.
    """
    from heath import spice

    name = ("read_pulse" if read else "tap_pulse") + ("_strobe" if strobe else "")
    plots, _ = spice.run(tap_pulse_deck(strobe, netlist, read), workdir, name)
    result = spice.transient(plots)
    spice.require_span(result["time"], PULSE_STOP_S)
    time_s = result["time"]
    if read:
        model_s, model_v = step_response(Channel(), PULSE_SOURCE_V, PULSE_EDGE_S, read=True, strobe=strobe,
                                         pad_load=PULSE_TAP_F)
    else:
        model_s, model_v = step_response(Channel(), PULSE_SOURCE_V, PULSE_EDGE_S, strobe=strobe,
                                         tap_load=PULSE_TAP_F)
    fft_v = (np.interp(time_s - PULSE_START_S, model_s, model_v, left=0)
             - np.interp(time_s - PULSE_START_S - PULSE_LENGTH_S, model_s, model_v, left=0))
    return time_s, result["v(pad)" if read else "v(tap4)"] - PULSE_VTT_V, fft_v


if __name__ == "__main__":
    sys.exit(main())
