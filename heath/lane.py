"""The whole transistor lane of one DQ and the strobe, as a deck and the evaluation of its run."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from heath import channel, energy, measure, prbs, pulse, rxload, spice, zq
from heath.stimulus import (
    AGGRESSOR_EDGE_S, AGGRESSOR_OHM, AGGRESSOR_SEEDS, DATA_SEED, SOURCE_EDGE_S, SOURCE_OHM, WORD_UI, unit_interval_s,
)

ROOT = spice.ROOT
PREAMBLE_UI = 16
SYNC_UI = 8
POSTAMBLE_UI = 24
SYNC_CLOCK_S = 2e-9
SYNC_CLOCK_DELAY_S = 0.3e-9
PAD_LOAD_OHM = 75.0

# last mux2 and driver, ck4 edge to the pad's mid-rail crossing (0.44 UI at 8 Gb/s)
TX_PATH_S = 55e-12

# make stepcheck holds this step to the 1 ps reference
MAX_STEP_S = 1.5e-12
REFERENCE_STEP_S = 1e-12

# turnaround at the minimum gap, each time the start of a bench source's edge
TURN_OFF_S = 0.2e-9
CLAMP_HOLD_S = 1e-9
GAP_S = 2e-9  # one 500 MHz core cycle

# oe's edge to the pad's step halfway from VTT to its low level, heath_tx into 75 ohm at tt
ENABLE_PATH_S = 65e-12

MODES = ("write", "read")
PACKAGE = 4

# the controller's pads are dq_pad and dqs_pad, package 4's dq_tap and dqs_tap
SENDING_PAD = {"write": "pad", "read": "tap"}
RECEIVING_PAD = {"write": "tap", "read": "pad"}


@dataclass
class Burst:
    """Serial slots of one burst as the transmitters send them, slot 0 at the start of the run.

    The words are low until the strobe starts at an even slot, so the preamble at the pad
    runs from the driver's enable to the first strobe edge.
    """

    data_bits: np.ndarray
    strobe_start_ui: int
    sync_ui: int = SYNC_UI
    postamble_ui: int = POSTAMBLE_UI

    @property
    def data_start_ui(self):
        return self.strobe_start_ui + self.sync_ui

    @property
    def data_stop_ui(self):
        return self.data_start_ui + len(self.data_bits)

    @property
    def strobe_stop_ui(self):
        return self.data_stop_ui + self.postamble_ui

    @property
    def slots(self):
        # the word sources need whole words
        return -(-self.strobe_stop_ui // WORD_UI) * WORD_UI

    def dq(self):
        bits = np.zeros(self.slots, dtype=np.uint8)
        bits[self.data_start_ui:self.data_stop_ui] = self.data_bits
        return bits

    def dqs(self):
        bits = np.zeros(self.slots, dtype=np.uint8)
        slots = np.arange(self.strobe_start_ui, self.strobe_stop_ui)
        bits[slots] = (slots - self.strobe_start_ui + 1) % 2
        return bits


def make_burst(nbits, strobe_start_ui):
    if nbits % WORD_UI:
        raise ValueError(f"a burst holds whole words, not {nbits} bits")
    if strobe_start_ui % 2:
        raise ValueError(f"the strobe must start on an even slot, not {strobe_start_ui}")
    return Burst(prbs.prbs7(nbits, DATA_SEED), strobe_start_ui)


# the lane's DQ takes the codes that training finds for this bit of the byte
LANE_BIT = 3
STROBE_LANE = 8


@dataclass
class Codes:
    """Driver codes, both receivers' trims and thresholds, and the bit's delay code."""

    pu: int
    pd: int
    slew: int
    dq: rxload.RxCodes = field(default_factory=rxload.RxCodes)
    dqs: rxload.RxCodes = field(default_factory=rxload.RxCodes)
    delay: int = 0
    notes: dict = field(default_factory=dict)

    @classmethod
    def trained(cls, driver, trained, bit=LANE_BIT):
        """Codes of one bit and the strobe from the logic's registers (heath.model.Codes)."""

        def receiver(lane):
            return rxload.RxCodes(int(trained.trim_p[lane]), int(trained.trim_n[lane]),
                                  int(trained.threshold_up[lane]), int(trained.threshold_dn[lane]))

        return cls(pu=driver["pu"], pd=driver["pd"], slew=driver["slew"], dq=receiver(bit),
                   dqs=receiver(STROBE_LANE), delay=int(trained.delay[bit]))

    def figures(self):
        out = {"code_pu": self.pu, "code_pd": self.pd, "code_slew": self.slew, "code_delay": self.delay}
        for name, codes in (("dq", self.dq), ("dqs", self.dqs)):
            for field_name in ("trim_p", "trim_n", "threshold_up", "threshold_dn"):
                out[f"code_{name}_{field_name}"] = getattr(codes, field_name)
        return out


def code_rails(code, width):
    return rxload.code_nets(code, width, "vdd_codes", "0")


def trim_rails(code):
    """Sign-magnitude trim, t4 the sign: negative codes set it."""
    return rxload.trim_nets(code, "vdd_codes", "0")


def pwl_source(name, node, text, ohm):
    return f"V{name} {node}_src 0 pwl(\n{text}\n+ )\nR{name} {node}_src {node} {ohm}\n"


def table_source(name, node, text, ohm):
    """pwl_source's waveform from a behavioural source, which sets no breakpoints.

    ngspice cuts its step tenfold after every corner of a pwl or pulse source, and the
    lane's bench sources have about 60 corners a nanosecond. The table's pwl() extrapolates
    its last segment, so its last level is repeated at 1 s.
    """
    points = [line.split()[1:] for line in text.splitlines()]
    points.append(["1", points[-1][1]])
    pairs = ",\n+ ".join(", ".join(point) for point in points)
    return f"B{name} {node}_src 0 V=pwl(time,\n+ {pairs})\nR{name} {node}_src {node} {ohm}\n"


@dataclass
class TxTiming:
    """Bench clocks and word inputs of heath_tx, as slice/tx.sp documents them."""

    ui_s: float
    order: tuple = (0, 1, 2, 3, 4, 5, 6, 7)
    clock_delay_s: dict = field(default_factory=lambda: {"ck1": 0.0, "ck2": 0.0, "ck4": 0.0})
    word_change_s: float = 0.0
    launch_ui: float = 0.0
    latency_ui: float = 0.0

    @property
    def word_s(self):
        return WORD_UI * self.ui_s


def tx_timing(ui_s):
    """Clock phases and word timing of slice/tx.sp, scaled from its 8 Gb/s figures.

    The clock phases scale with the unit interval and the path from ck4 to the pad does not.
    """
    scale = ui_s / 125e-12
    half_edge_s = SOURCE_EDGE_S / 2
    return TxTiming(
        ui_s=ui_s,
        clock_delay_s={
            "ck1": 0.5e-9 * scale - half_edge_s,
            "ck2": 0.14e-9 * scale - half_edge_s,
            "ck4": 0.22e-9 * scale - half_edge_s,
        },
        word_change_s=0.25e-9 * scale,
        launch_ui=3.76,
        latency_ui=round(3.76 + TX_PATH_S / ui_s, 9),
    )


def clock_source(name, period_s, delay_s, vdd, edge_s=SOURCE_EDGE_S, ohm=SOURCE_OHM):
    """True and complement bench clocks through a source resistance.

    Each is the trapezoid of pulse(0 vdd delay_s edge_s edge_s period_s/2-edge_s period_s),
    low before delay_s, from a behavioural source for the reason given at table_source().
    """
    phase = f"(time-{delay_s:.6g}-{period_s:.6g}*floor((time-{delay_s:.6g})/{period_s:.6g}))"
    rise = f"{phase}/{edge_s:.6g}"
    fall = f"({period_s / 2 + edge_s:.6g}-{phase})/{edge_s:.6g}"
    shape = f"u(time-{delay_s:.6g})*min(1,max(0,min({rise},{fall})))"
    lines = []
    for suffix, low, high in (("", 0, vdd), ("b", vdd, 0)):
        node = f"{name}{suffix}"
        lines.append(f"B{node} {node}_src 0 V={low:g}+({high - low:g})*{shape}")
        lines.append(f"R{node} {node}_src {node} {ohm}")
    return "\n".join(lines) + "\n"


def tx_word_sources(prefix, serial_bits, timing, vdd):
    """Eight 1 Gb/s word inputs of one transmitter, one PWL source a pin."""
    words = np.asarray(serial_bits).reshape(-1, WORD_UI)
    text = ""
    for pin in range(WORD_UI):
        slot = timing.order.index(pin)
        bits = words[:, slot]
        body = prbs.pwl(bits, timing.word_s, timing.word_change_s, 0.0, vdd, SOURCE_EDGE_S)
        text += table_source(f"{prefix}_d{pin}", f"{prefix}_d{pin}", body, SOURCE_OHM)
    return text


def control_source(name, node, pulses, vdd, edge_s=SOURCE_EDGE_S, ohm=SOURCE_OHM):
    """A level that is high over each (start, stop) interval, from a bench source; a stop of None holds it high."""
    points = [(0.0, 0.0)]
    for start_s, stop_s in pulses:
        points += [(start_s, 0.0), (start_s + edge_s, vdd)]
        if stop_s is not None:
            points += [(stop_s, vdd), (stop_s + edge_s, 0.0)]
    if points[1][0] == 0.0:
        points = points[1:]
        points[0] = (0.0, vdd)
    text = "\n".join(f"+ {time_s:.12g} {volts:.12g}" for time_s, volts in points)
    return table_source(name, node, text, ohm)


def tap_delay_s(package=PACKAGE):
    """Delay of the channel between the controller's pad and a package's tap, either way."""
    return channel.make_options().taps_ps[package - 1] * 1e-12


@dataclass
class LanePlan:
    """Everything a lane deck needs besides the codes.

    The end that receives the burst starts by ending one of its own: its driver holds its pad
    low with oe high and its receivers are clamped. The sending end's driver is disabled until
    its low preamble is timed to reach the receiving pad GAP_S after TURN_OFF_S.
    """

    corner: dict
    tx: TxTiming
    burst: Burst
    mode: str = "write"
    channel_delay_s: float = 0.75e-9
    tap_delay_s: float = field(default_factory=tap_delay_s)
    tap_load: rxload.TapLoad | None = None
    own_load: rxload.TapLoad | None = None

    def __post_init__(self):
        if self.mode not in MODES:
            raise ValueError(f"a lane runs in mode {' or '.join(MODES)}, not {self.mode!r}")

    @property
    def ui_s(self):
        return self.tx.ui_s

    def sending_pad(self, line):
        return f"{line}_{SENDING_PAD[self.mode]}"

    def receiving_pad(self, line):
        return f"{line}_{RECEIVING_PAD[self.mode]}"

    def tx_time_s(self, slot_ui):
        """Time at which serial slot slot_ui leaves the driver pad."""
        return self.tx.word_change_s + (self.tx.latency_ui + slot_ui) * self.ui_s

    def launch_s(self, slot_ui):
        """ck4 edge that starts serial slot slot_ui in the last mux stage."""
        return self.tx.word_change_s + (self.tx.launch_ui + slot_ui) * self.ui_s

    # turnaround

    @property
    def turn_off_s(self):
        return TURN_OFF_S

    @property
    def clamp_release_s(self):
        return TURN_OFF_S + CLAMP_HOLD_S

    @property
    def arrival_s(self):
        """The preamble's half-size falling pulse at the receiving pad."""
        return TURN_OFF_S + GAP_S

    @property
    def enable_pad_s(self):
        return self.arrival_s - self.tap_delay_s

    @property
    def enable_s(self):
        return self.enable_pad_s - ENABLE_PATH_S

    @property
    def preamble_s(self):
        return self.tx_time_s(self.burst.strobe_start_ui)

    @property
    def release_s(self):
        # latches and dividers come out of reset in the middle of the preamble at the receiver
        return self.preamble_s - PREAMBLE_UI / 2 * self.ui_s + self.channel_delay_s

    @property
    def settled_s(self):
        """From here on the sending pad crosses mid-rail only on the burst's own edges."""
        return self.preamble_s - PREAMBLE_UI / 2 * self.ui_s

    @property
    def gate_s(self):
        # the strobe gate moves in the middle of a ck4 low phase
        start_s = self.launch_s(self.burst.strobe_start_ui) - (self.ui_s + SOURCE_EDGE_S) / 2
        stop_s = self.launch_s(self.burst.strobe_stop_ui) - (self.ui_s + SOURCE_EDGE_S) / 2
        return start_s, stop_s

    @property
    def stop_s(self):
        # the last strobe pulse has reached the receiver; the last data word is out long before
        return self.tx_time_s(self.burst.strobe_stop_ui) + self.channel_delay_s

    def turnaround(self):
        """The turnaround times in ps, as the bench prints them."""
        return {
            "turn_off_ps": self.turn_off_s * 1e12,
            "clamp_release_ps": self.clamp_release_s * 1e12,
            "enable_ps": self.enable_s * 1e12,
            "preamble_arrival_ps": self.arrival_s * 1e12,
            "latch_release_ps": self.release_s * 1e12,
        }


def make_plan(corner, rate_gbps=8.0, nbits=128, mode="write"):
    """The shortest burst that leaves a 16 UI preamble at the pads after the turnaround."""
    timing = tx_timing(unit_interval_s(rate_gbps))
    plan = LanePlan(corner=corner, tx=timing, burst=make_burst(nbits, 0), mode=mode)
    first_s = plan.enable_pad_s + PREAMBLE_UI * plan.ui_s
    slot = int(np.ceil((first_s - timing.word_change_s) / timing.ui_s - timing.latency_ui - 1e-9))
    slot = max(0, slot + slot % 2)
    plan.burst = make_burst(nbits, slot)
    if plan.preamble_s - plan.enable_pad_s < PREAMBLE_UI * plan.ui_s * (1 - 1e-9) or plan.gate_s[0] <= plan.enable_s:
        raise ValueError(f"a strobe from slot {slot} leaves a preamble of "
                         f"{(plan.preamble_s - plan.enable_pad_s) / plan.ui_s:.2f} UI")
    order = [plan.turn_off_s, plan.clamp_release_s, plan.arrival_s, plan.release_s]
    if plan.enable_s <= 0 or any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise ValueError(f"the turnaround is out of order: {plan.turnaround()}")
    return plan


# deck sections, shared by the lane and its starting-point runs


def supplies():
    lines = [f"Vsupply_{name} vdd_{name} 0 {{vdd}}" for name in energy.SUPPLIES]
    lines += ["Vcodes vdd_codes 0 {vdd}", "Vtt vtt 0 {vdd/2}"]
    return "\n".join(lines) + "\n"


def transmitter_sources(plan):
    """Bench clocks, shared by both ends, the sending end's words and strobe gate, and both ends' oe."""
    vdd = plan.corner["vdd"]
    ui_s = plan.ui_s
    text = ""
    for name, period_s in (("ck1", 8 * ui_s), ("ck2", 4 * ui_s), ("ck4", 2 * ui_s)):
        text += clock_source(name, period_s, plan.tx.clock_delay_s[name], vdd)
    text += tx_word_sources("dq", plan.burst.dq(), plan.tx, vdd)
    text += control_source("gate", "dqs_gate", [plan.gate_s], vdd)
    text += control_source("oe_tx", "oe_tx", [(plan.enable_s, None)], vdd)
    text += control_source("oe_idle", "oe_idle", [(0.0, plan.turn_off_s)], vdd)
    return text


def transmitters(codes, plan):
    """The sending end's transmitters and the receiving end's own, which ends its burst as the run starts.

    Both ends calibrate the same driver at the same condition, so one set of codes serves both.
    The receiving end's words and gate are low, and it shares the bench clocks.
    """
    rails = {"vdd": "vdd_codes", "vss": "0"}
    driver_codes = " ".join(rails[net] for net in zq.code_nets(codes.pu, codes.pd, codes.slew))
    data = " ".join(f"dq_d{pin}" for pin in range(WORD_UI))
    low = " ".join("0" for _ in range(WORD_UI))
    clocks = "ck1 ck1b ck2 ck2b ck4 ck4b"
    sending = {line: plan.sending_pad(line) for line in ("dq", "dqs")}
    receiving = {line: plan.receiving_pad(line) for line in ("dq", "dqs")}
    return (
        f"Xtx_dq {data} {clocks} oe_tx {driver_codes} {sending['dq']} vdd_tx_dq 0 heath_tx\n"
        f"Xtx_dqs dqs_gate ck4 ck4b oe_tx {driver_codes} {sending['dqs']} vdd_tx_dqs 0 heath_strobe_tx\n"
        f"Xidle_dq {low} {clocks} oe_idle {driver_codes} {receiving['dq']} vdd_idle_dq 0 heath_tx\n"
        f"Xidle_dqs 0 ck4 ck4b oe_idle {driver_codes} {receiving['dqs']} vdd_idle_dqs 0 heath_strobe_tx\n"
    )


def own_receivers(plan):
    """The sending end's own receivers, clamped beside their drivers, as their series RC."""
    if plan.own_load is None:
        raise ValueError("the plan holds no load for the sending end's clamped receivers")
    lines = [plan.own_load.params("rx_own").rstrip()]
    for line in ("dq", "dqs"):
        lines += [f"Crx_own_{line} {plan.sending_pad(line)} rx_own_{line} {{rx_own_f}}",
                  f"Rrx_own_{line} rx_own_{line} 0 {{rx_own_ohm}}"]
    return "\n".join(lines) + "\n"


def aggressor_sources(plan, aggressors=True):
    """Neighbours, each switching its own PRBS7 on the same bit grid."""
    vdd = plan.corner["vdd"]
    text = ""
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        if aggressors:
            bits = prbs.prbs7(plan.burst.slots, seed)
            body = prbs.pwl(bits, plan.ui_s, plan.tx_time_s(0), 0.0, vdd, AGGRESSOR_EDGE_S)
        else:
            body = f"+ 0 0\n+ {plan.stop_s:.6g} 0"
        text += table_source(f"ag{index}", f"ag{index}", body, AGGRESSOR_OHM)
    return text


def channels(plan):
    """Both channels, the neighbours switching at the sending end: the controller's in a write, package 4's taps in a read."""
    tap = f"tap{PACKAGE}"
    if plan.mode == "write":
        neighbours = {"ag1": "ag1", "ag2": "ag2"}
    else:
        neighbours = {f"ag1_{tap}": "ag1", f"ag2_{tap}": "ag2"}
    return (
        channel.place("channel", False, {"dq": "dq_pad", f"dq_{tap}": "dq_tap", **neighbours})
        + channel.place("strobe_channel", True, {"dqs": "dqs_pad", f"dqs_{tap}": "dqs_tap"})
    )


def receiver_sources(plan):
    """Clamp until the hold after the turn-off, clear and reset until the preamble, and the synchronisers' clock."""
    vdd = plan.corner["vdd"]
    release = [(0.0, plan.release_s)]
    return (
        control_source("clamp", "clamp", [(0.0, plan.clamp_release_s)], vdd)
        + control_source("clr", "clr", release, vdd)
        + control_source("rst", "rst", release, vdd)
        + clock_source("sck", SYNC_CLOCK_S, SYNC_CLOCK_DELAY_S, vdd)
    )


def receivers(codes, plan):
    """Both receivers with their own trims and thresholds tied to the rails, no pad cell of their own."""
    return "".join(
        rxload.receiver_line(f"rx_{name}", plan.receiving_pad(name), getattr(codes, name), clr="clr", sck="sck",
                             sckb="sckb", out=name, vdd=f"vdd_rx_{name}", vss="0", high="vdd_codes", low="0",
                             clamp="clamp", pads=0)
        for name in ("dq", "dqs")
    )


def strobe_and_deserializer(codes):
    """The strobe buffer with the other bits' delay lines, and one bit's deserializer."""
    word = " ".join(f"q{index}" for index in range(WORD_UI))
    lines = [
        "Xstrobe dqs_q strobe vdd_strobe 0 heath_strobe",
        f"Xdeser dq_q strobe rst {code_rails(codes.delay, 6)} {word} wclk vdd_deser 0 heath_deser",
        "Cload_wclk wclk 0 {2f*cscale}",
    ]
    lines += [f"Cload_q{index} q{index} 0 {{1f*cscale}}" for index in range(WORD_UI)]
    return "\n".join(lines) + "\n"


def includes(names):
    return "".join(f".include {ROOT / 'slice' / f'{name}.sp'}\n" for name in names)


SLICES = ("tx", "strobe_tx", "rx", "strobe", "deser")
SAVED = [
    "xtx_dq.ser", "dq_pad", "dqs_pad", "dq_tap", "dqs_tap", "xrx_dq.tap_ac", "xrx_dq.cm", "xrx_dqs.tap_ac",
    "xrx_dqs.cm", "dq_q", "dqs_q", "strobe", "xdeser.ck", "wclk", "clr", "clamp", "oe_tx", "oe_idle",
] + [f"q{index}" for index in range(WORD_UI)]


def deck(plan, codes, netlist, start="", max_step_s=MAX_STEP_S, aggressors=True):
    out = [f"heath lane, {plan.mode}, {1e-9 / plan.ui_s:.3g} Gb/s", netlist, includes(SLICES)]
    out.append(f".include {ROOT / 'channel' / 'heath_channel.sp'}")
    if plan.tap_load is None:
        raise ValueError("the plan holds no receiver load for the channel's other taps")
    out.append(plan.tap_load.params())
    out.append(".options klu")
    out.append(supplies())

    out.append(transmitter_sources(plan))
    out.append(transmitters(codes, plan))
    out.append(own_receivers(plan))
    out.append(aggressor_sources(plan, aggressors))

    out.append(channels(plan))

    out.append(receiver_sources(plan))
    out.append(receivers(codes, plan))
    out.append(strobe_and_deserializer(codes))

    out.append(latch_states(plan.corner["vdd"]))
    out.append(start)
    saved = " ".join(f"v({node})" for node in SAVED)
    currents = " ".join(f"i(vsupply_{name})" for name in energy.SUPPLIES)
    out.append(f".save {saved} {currents}")
    out.append(f".tran {max_step_s / 2:.3g} {plan.stop_s:.6g} 0 {max_step_s:.3g}")
    out.append(".end")
    return "\n".join(out) + "\n"


# starting point from the blocks' own bias

SHUNT_OHM = 1e12


def bias_decks(plan, codes, netlist):
    """Operating points of the blocks, each with its neighbours replaced by its DC load.

    Every node keeps its name in the lane. The pads see 75 ohm to VTT as through the channel,
    so the receiving end's driver holds its pads low and the sending end's pads float at VTT.
    The receivers' pads are left to the transmitters' deck, because their AC coupling keeps
    the pads' level out of the receivers' bias. The deserializer's inputs are held low as the
    cleared latches hold them.
    """
    pads = [plan.sending_pad(line) for line in ("dq", "dqs")] + [plan.receiving_pad(line) for line in ("dq", "dqs")]
    head = [netlist, supplies()]
    tx = head + [includes(["tx", "strobe_tx"]), transmitter_sources(plan), transmitters(codes, plan),
                 latch_states(plan.corner["vdd"])]
    tx += [f"Rload_{pad} {pad} vtt {PAD_LOAD_OHM}" for pad in pads]
    rx = head + [includes(["rx"]), receiver_sources(plan), receivers(codes, plan)]
    rx += [f"Rload_{pad} {pad} vtt {PAD_LOAD_OHM}" for pad in pads[2:]]
    deser = head + [includes(["strobe", "deser"]), receiver_sources(plan), strobe_and_deserializer(codes)]
    deser += ["Vhold_dq dq_q 0 0", "Vhold_dqs dqs_q 0 0"]
    decks = {"tx": (tx, ()), "rx": (rx, tuple(f"v({pad})" for pad in pads[2:])),
             "deser": (deser, ("v(dq_q)", "v(dqs_q)"))}
    return {name: ("\n".join([f"heath lane bias, {name}"] + lines), held) for name, (lines, held) in decks.items()}


def mux2_latch_states(instance, slice_name, vdd):
    """.ic lines that hold every mux2 latch of one transmitter instance at its idle low bit."""
    lines = []
    for line in (ROOT / "slice" / f"{slice_name}.sp").read_text().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1] == "mux2":
            node = f"{instance}.{words[0].lower()}"
            lines += [f".ic v({node}.l_x)=0", f".ic v({node}.l_b)={vdd:.6g}"]
    if not lines:
        raise spice.SpiceError(f"slice/{slice_name}.sp holds no mux2")
    return lines


def latch_states(vdd):
    """.ic lines that hold every mux2 latch of all four transmitters at a low bit.

    The latches are opaque while the bench clocks start low, so their keepers can settle either
    way at DC, and at 0.735 V and 0 C they settled high and left both pads high. A .nodeset was
    lost in the gmin stepping that the deck needs, so the states are held with .ic, which the
    transient's own operating point keeps. The receiving end's driver is enabled at the start,
    so a latch that settled high there would drive its pad high.
    """
    lines = []
    for prefix in ("xtx", "xidle"):
        lines += mux2_latch_states(f"{prefix}_dq", "tx", vdd) + mux2_latch_states(f"{prefix}_dqs", "strobe_tx", vdd)
    return "\n".join(lines) + "\n"


def operating_point(workdir, name, text):
    """Node voltages of a deck's operating point, and .ic lines for the nodes it holds.

    It is taken as the first point of a 1 ps transient, because the deserializer's dynamic
    latches fail the .op analysis by every stepping method and converge in the transient's own
    operating point by source stepping. At 0 C they fail that too, and a deck that fails is run
    again with a shunt of 1 Tohm on every node, which only this starting guess sees. At ss and
    0 C that fails as well, and the deck is then powered up from rest (from_rest), whose end
    state holds the nodes inside its instances. No lines are held unless the deck needs them.
    """
    try:
        plots, _ = spice.run(f"{text}\n.options klu\n.tran 1p 1p\n.end\n", workdir, name)
        return first_point(plots), ""
    except spice.SpiceError:
        pass
    try:
        plots, _ = spice.run(f"{text}\n.options klu rshunt={SHUNT_OHM:g}\n.tran 1p 1p\n.end\n", workdir, f"{name}_shunt")
        return first_point(plots), ""
    except spice.SpiceError:
        pass

    plots, _ = spice.run(f"{from_rest(text)}\n.options klu\n.tran 1p {REST_S:g} 0 5p uic\n.end\n", workdir, f"{name}_rest")
    wave = spice.transient(plots)
    spice.require_span(wave["time"], REST_S, f"{name} from rest")
    end = {vector: float(values[-1]) for vector, values in wave.items() if vector.startswith("v(") and "#" not in vector}
    held = {vector: volts for vector, volts in end.items() if "." in vector}
    if not held:
        raise spice.SpiceError(f"{name} from rest gave no node inside an instance to hold")
    clamps = "".join(f".ic {vector}={volts:.9g}\n" for vector, volts in sorted(held.items()))
    free = {vector: volts for vector, volts in end.items() if vector not in held}
    try:
        plots, _ = spice.run(f"{text}\n{nodesets(free)}{clamps}.options klu\n.tran 1p 1p\n.end\n", workdir, f"{name}_held")
    except spice.SpiceError as err:
        raise spice.SpiceError(f"{name} found no operating point, plain, shunted or held from rest: {err}") from err
    point = first_point(plots)
    return {vector: volts for vector, volts in point.items() if vector not in held}, clamps


def first_point(plots):
    return {vector: float(values[0]) for vector, values in spice.transient(plots).items() if vector.startswith("v(")}


# power-up from rest
REST_RAMP_S = 200e-12
REST_S = 3e-9
SUPPLY_LINE = re.compile(r"^(V\S+ \S+ 0) \{(vdd(?:/2)?)\}$")


def from_rest(text, ramp_s=REST_RAMP_S):
    """A bias deck powered up from rest: supplies and bench sources ramp from 0 to their levels at time 0.

    The dynamic nodes then take the state that power-up gives them, where the .op at ss and 0 C
    has too little leakage to decide them.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += "\n" + line
        else:
            lines.append(line)
    out = []
    for line in lines:
        supply = SUPPLY_LINE.match(line)
        if supply:
            line = f"{supply.group(1)} pwl(0 0 {ramp_s:g} {{{supply.group(2)}}})"
        elif line[:1] in "bB" and "V=" in line:
            head, level = line.split("V=", 1)
            level = re.sub(r"\btime\b", "0", level)
            line = f"{head}V=min(1,time/{ramp_s:g})*({level})"
        out.append(line)
    return "\n".join(out)


def nodesets(voltages):
    """.nodeset lines for the nodes that a source does not fix.

    A device's own internal nodes (named with #) can't take a nodeset, and under KLU a node
    that only a voltage source touches has no matrix entry for one, so both are left out.
    """
    free = {
        vector: volts for vector, volts in voltages.items()
        if "#" not in vector and not vector.startswith("v(vdd_") and not vector.endswith("_src)") and vector != "v(vtt)"
    }
    return "".join(f".nodeset {vector}={volts:.9g}\n" for vector, volts in sorted(free.items()))


def starting_point(workdir, plan, codes, netlist):
    """.nodeset lines for every node of the transmitters, receivers and deserializer.

    A block that needed holding from rest adds .ic lines for its own nodes in place of nodesets.
    """
    voltages = {}
    clamps = ""
    for name, (text, held) in bias_decks(plan, codes, netlist).items():
        point, block_clamps = operating_point(Path(workdir), f"bias_{name}", text)
        voltages.update({vector: volts for vector, volts in point.items() if vector not in held})
        clamps += block_clamps
    return nodesets(voltages) + clamps


# reading the run


# serial position in a word of each deserializer output, as slice/deser.sp maps them
DESER_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)


def received_stream(time_s, trace, vdd, start_s):
    """Words taken from q0..q7 at every rising word-clock edge after start_s, in serial order."""
    edges_s, directions = measure.crossings(time_s, trace["v(wclk)"], vdd / 2)
    rising_s = edges_s[(directions > 0) & (edges_s > start_s)]
    if len(rising_s) < 4:
        raise measure.MeasureError(f"the word clock rose {len(rising_s)} times after release")
    stream = np.zeros((len(rising_s), WORD_UI), dtype=np.uint8)
    for output, position in enumerate(DESER_ORDER):
        bits, _ = measure.sample(time_s, trace[f"v(q{output})"], rising_s, vdd / 2, min_margin_v=0.05 * vdd)
        stream[:, position] = bits
    return stream.reshape(-1), rising_s


def compare(plan, received, max_shift=40):
    """Errors over the whole overlap at the best alignment, and the data bits inside it."""
    sent = plan.burst.dq()
    errors, compared, shift = measure.align_and_compare(received, sent, max_shift)
    first = max(0, shift) - shift
    last = min(len(received), len(sent) + shift) - shift
    data_first = plan.burst.data_start_ui
    data_last = plan.burst.data_stop_ui
    bits = max(0, min(last, data_last) - max(first, data_first))
    return errors, bits, shift


def pad_edges(plan, time_s, pad_v, bits, name):
    """Measured pad crossings of the sent transitions, with their slots and polarities.

    Only crossings after the middle of the preamble count, because a disabled driver's pad
    rests at VTT, which is mid-rail.
    """
    vdd = plan.corner["vdd"]
    previous = np.concatenate(([0], bits[:-1]))
    slots = np.flatnonzero(bits != previous)
    found_s, directions = measure.crossings(time_s, pad_v, vdd / 2)
    after = found_s > plan.settled_s
    found_s, directions = found_s[after], directions[after]
    polarities = np.where(bits[slots] == 1, 1, -1)
    if len(found_s) != len(slots) or np.any(directions != polarities):
        raise measure.MeasureError(f"the {name} pad made {len(found_s)} transitions for {len(slots)} sent")
    return found_s, slots, polarities


def tap_peaks(plan, time_s, tap_v, edges_s, polarities):
    """Peak of every transition's pulse at the far tap, against VTT."""
    delay_s = plan.tap_delay_s - pulse.LEAD_S
    edges = list(zip(edges_s + delay_s, polarities))
    return measure.pulse_peaks(time_s, tap_v - plan.corner["vdd"] / 2, edges, pulse.WINDOW_S)


@dataclass
class LaneRun:
    figures: dict
    dq_peaks_v: np.ndarray
    dqs_peaks_v: np.ndarray
    trace: dict = field(repr=False, default=None)


def enable_edge_s(plan, time_s, pad_v):
    """The sending pad's step from VTT towards its low level as the driver is enabled."""
    vdd = plan.corner["vdd"]
    window = (time_s > plan.enable_s - plan.ui_s) & (time_s < plan.settled_s)
    found_s, directions = measure.crossings(time_s[window], pad_v[window], 3 * vdd / 8)
    if len(found_s) == 0 or directions[0] > 0:
        raise measure.MeasureError(f"the sending pad did not step low after oe rose at {plan.enable_s * 1e12:.1f} ps")
    return float(found_s[0])


def turnaround_residue_v(plan, time_s, trace, line):
    """Largest excursion of a receiver's comparator input between the clamp release and the preamble's arrival."""
    inside = (time_s >= plan.clamp_release_s) & (time_s <= plan.arrival_s - plan.ui_s / 2)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("the run holds no points between the clamp release and the preamble")
    volts = trace[f"v(xrx_{line}.tap_ac)"][inside] - trace[f"v(xrx_{line}.cm)"][inside]
    return float(np.max(np.abs(volts)))


def evaluate(plan, trace, log_text):
    """Bits, eye, sampling, energy, turnaround and tap pulses of one lane run."""
    time_s = trace["time"]
    spice.require_span(time_s, plan.stop_s, "lane transient")
    vdd = plan.corner["vdd"]
    ui_s = plan.ui_s
    window = (plan.release_s, plan.stop_s)

    received, _ = received_stream(time_s, trace, vdd, plan.release_s)
    errors, bits, shift = compare(plan, received)
    latch_v = trace["v(dq_q)"]
    eye_ui = measure.eye_width_ui(time_s, latch_v, vdd / 2, ui_s, *window)
    spread_ps = measure.edge_spread_ps(time_s, latch_v, vdd / 2, ui_s, *window)
    position_ps = measure.sampling_position_ps(time_s, latch_v, trace["v(xdeser.ck)"], vdd / 2, ui_s, *window)

    sending = {line: trace[f"v({plan.sending_pad(line)})"] for line in ("dq", "dqs")}
    receiving = {line: trace[f"v({plan.receiving_pad(line)})"] for line in ("dq", "dqs")}
    dq_edges_s, dq_slots, dq_polarities = pad_edges(plan, time_s, sending["dq"], plan.burst.dq(), "DQ")
    dqs_edges_s, dqs_slots, dqs_polarities = pad_edges(plan, time_s, sending["dqs"], plan.burst.dqs(), "DQS")
    enable_error_ps = {line: (enable_edge_s(plan, time_s, sending[line]) - plan.enable_pad_s) * 1e12
                       for line in ("dq", "dqs")}
    dq_grid_s = float(np.mean(dq_edges_s - dq_slots * ui_s))
    skew_ps = float(np.mean(measure.fold(dqs_edges_s - dqs_slots * ui_s - dq_grid_s, ui_s)) * 1e12)

    currents = {name: trace[f"i(vsupply_{name})"] for name in energy.SUPPLIES}
    start_s = plan.tx_time_s(plan.burst.data_start_ui)
    total_pj, parts = energy.split_pj(time_s, currents, vdd, start_s, len(plan.burst.data_bits), ui_s,
                                      plan.channel_delay_s, plan.mode)
    static = energy.static_mw(currents, vdd)
    dynamic = energy.dynamic_mw(parts, static, ui_s)
    sender = {"energy_package_tx_pj": energy.transmit_pj(parts)} if plan.mode == "read" else {}

    stats = spice.statistics(log_text)
    figures = {
        "errors": errors,
        "bits": bits,
        "eye_width_ui": eye_ui,
        "edge_spread_ps": spread_ps,
        "sampling_position_ps": position_ps,
        "energy_pj": total_pj,
        **sender,
        **{f"energy_{name}_pj": value for name, value in parts.items()},
        **{f"static_{name}_mw": value for name, value in static.items()},
        **{f"dynamic_{name}_mw": value for name, value in dynamic.items()},
        "strobe_skew_ps": skew_ps,
        "word_shift": shift,
        **plan.turnaround(),
        "enable_error_dq_ps": enable_error_ps["dq"],
        "enable_error_dqs_ps": enable_error_ps["dqs"],
        "residue_dq_mv": turnaround_residue_v(plan, time_s, trace, "dq") * 1e3,
        "residue_dqs_mv": turnaround_residue_v(plan, time_s, trace, "dqs") * 1e3,
        "op_iterations": stats["op_iterations"],
        "timepoints": stats["timepoints"],
    }
    return LaneRun(
        figures=figures,
        dq_peaks_v=tap_peaks(plan, time_s, receiving["dq"], dq_edges_s, dq_polarities),
        dqs_peaks_v=tap_peaks(plan, time_s, receiving["dqs"], dqs_edges_s, dqs_polarities),
        trace=trace,
    )


def simulate(workdir, plan, codes, netlist, start, max_step_s=MAX_STEP_S, name="lane"):
    text = deck(plan, codes, netlist, start, max_step_s)
    plots, log_text, lane_s = spice.run_timed(text, workdir, name)
    result = evaluate(plan, spice.transient(plots), log_text)
    result.figures["cpu_lane_s"] = lane_s
    result.figures["devices"] = spice.count_devices(text)
    return result
