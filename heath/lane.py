"""The whole transistor lane: one DQ and the strobe through transmitters, channel and receivers."""

import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from heath import energy, measure, prbs, pulse, spice, zq
from heath.channel import make_options

ROOT = spice.ROOT
WORD_UI = 8
PREAMBLE_UI = 16
SYNC_UI = 8
POSTAMBLE_UI = 24
TX_EDGE_S = 15e-12
SOURCE_OHM = 50.0
AGGRESSOR_EDGE_S = 20e-12
AGGRESSOR_OHM = 75.0
AGGRESSOR_SEEDS = (0x15, 0x6A)
DATA_SEED = 0x7F
PULSE_BITS = 48
SYNC_CLOCK_S = 2e-9
SYNC_CLOCK_DELAY_S = 0.3e-9
PAD_LOAD_OHM = 75.0

# make stepcheck holds this step to the 1 ps reference
MAX_STEP_S = 1.5e-12
REFERENCE_STEP_S = 1e-12


@dataclass
class Burst:
    """Serial slots of one burst as the transmitters send them, slot 0 at the start of the run.

    The run starts from the idle operating point, in which both drivers hold their pads low,
    so the preamble is counted at the pads from time 0 and the strobe starts at an even slot.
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


@dataclass
class Codes:
    pu: int
    pd: int
    trim_p: int = 0
    trim_n: int = 0
    threshold_up: int = 8
    threshold_dn: int = 8
    delay: int = 0
    notes: dict = field(default_factory=dict)


def rail(bit):
    return "vdd_codes" if bit else "0"


def code_rails(code, width):
    if not 0 <= code < (1 << width):
        raise ValueError(f"code {code} does not fit {width} bits")
    return " ".join(rail((code >> index) & 1) for index in range(width))


def trim_rails(code):
    """Sign-magnitude trim, t4 the sign: negative codes set it."""
    if not -15 <= code <= 15:
        raise ValueError(f"trim code {code} is outside -15..15")
    magnitude = abs(code)
    return code_rails(magnitude, 4) + " " + rail(code < 0)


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
    """Clock phases and word timing of slice/tx.sp, scaled from its 8 Gb/s figures."""
    scale = ui_s / 125e-12
    half_edge_s = TX_EDGE_S / 2
    return TxTiming(
        ui_s=ui_s,
        clock_delay_s={
            "ck1": 0.5e-9 * scale - half_edge_s,
            "ck2": 0.14e-9 * scale - half_edge_s,
            "ck4": 0.22e-9 * scale - half_edge_s,
        },
        word_change_s=0.25e-9 * scale,
        launch_ui=3.76,
        latency_ui=4.2,
    )


def clock_source(name, period_s, delay_s, vdd, edge_s=TX_EDGE_S, ohm=SOURCE_OHM):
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
        body = prbs.pwl(bits, timing.word_s, timing.word_change_s, 0.0, vdd, TX_EDGE_S)
        text += table_source(f"{prefix}_d{pin}", f"{prefix}_d{pin}", body, SOURCE_OHM)
    return text


def control_source(name, node, pulses, vdd, edge_s=TX_EDGE_S, ohm=SOURCE_OHM):
    """A level that is high over each (start, stop) interval, from a bench source."""
    points = [(0.0, 0.0)]
    for start_s, stop_s in pulses:
        points += [(start_s, 0.0), (start_s + edge_s, vdd), (stop_s, vdd), (stop_s + edge_s, 0.0)]
    if points[1][0] == 0.0:
        points = points[1:]
        points[0] = (0.0, vdd)
    text = "\n".join(f"+ {time_s:.12g} {volts:.12g}" for time_s, volts in points)
    return table_source(name, node, text, ohm)


@dataclass
class LanePlan:
    """Everything a lane deck needs besides the codes."""

    corner: dict
    tx: TxTiming
    burst: Burst
    channel_delay_s: float = 0.75e-9

    @property
    def ui_s(self):
        return self.tx.ui_s

    def tx_time_s(self, slot_ui):
        """Time at which serial slot slot_ui leaves the driver pad."""
        return self.tx.word_change_s + (self.tx.latency_ui + slot_ui) * self.ui_s

    def launch_s(self, slot_ui):
        """ck4 edge that starts serial slot slot_ui in the last mux stage."""
        return self.tx.word_change_s + (self.tx.launch_ui + slot_ui) * self.ui_s

    @property
    def preamble_s(self):
        return self.tx_time_s(self.burst.strobe_start_ui)

    @property
    def release_s(self):
        # latches and dividers come out of reset in the middle of the preamble at the receiver
        return self.preamble_s - PREAMBLE_UI / 2 * self.ui_s + self.channel_delay_s

    @property
    def gate_s(self):
        # the strobe gate moves in the middle of a ck4 low phase
        start_s = self.launch_s(self.burst.strobe_start_ui) - (self.ui_s + TX_EDGE_S) / 2
        stop_s = self.launch_s(self.burst.strobe_stop_ui) - (self.ui_s + TX_EDGE_S) / 2
        return start_s, stop_s

    @property
    def stop_s(self):
        # the last strobe pulse has reached the receiver; the last data word is out long before
        return self.tx_time_s(self.burst.strobe_stop_ui) + self.channel_delay_s


def make_plan(corner, rate_gbps=8.0, nbits=128):
    """The shortest burst that keeps a 16 UI preamble at the pads from the start of the run."""
    timing = tx_timing(1e-9 / rate_gbps)
    slot = int(np.ceil(PREAMBLE_UI - timing.word_change_s / timing.ui_s - timing.latency_ui - 1e-9))
    slot = max(0, slot + slot % 2)
    plan = LanePlan(corner=corner, tx=timing, burst=make_burst(nbits, slot))
    if plan.preamble_s < PREAMBLE_UI * plan.ui_s * (1 - 1e-9) or plan.gate_s[0] <= 0:
        raise ValueError(f"a strobe from slot {slot} leaves a preamble of {plan.preamble_s / plan.ui_s:.2f} UI")
    return plan


# deck sections, shared by the lane and its starting-point runs


def supplies():
    lines = [f"Vsupply_{name} vdd_{name} 0 {{vdd}}" for name in energy.SUPPLIES]
    lines += ["Vcodes vdd_codes 0 {vdd}", "Vtt vtt 0 {vdd/2}"]
    return "\n".join(lines) + "\n"


def transmitter_sources(plan):
    vdd = plan.corner["vdd"]
    ui_s = plan.ui_s
    text = ""
    for name, period_s in (("ck1", 8 * ui_s), ("ck2", 4 * ui_s), ("ck4", 2 * ui_s)):
        text += clock_source(name, period_s, plan.tx.clock_delay_s[name], vdd)
    text += tx_word_sources("dq", plan.burst.dq(), plan.tx, vdd)
    text += control_source("gate", "dqs_gate", [plan.gate_s], vdd)
    return text


def transmitters(codes):
    """Both transmitter instances: every driver code net of the lane is set here."""
    rails = {"vdd": "vdd_codes", "vss": "0"}
    driver_codes = " ".join(rails[net] for net in zq.code_nets(codes.pu, codes.pd))
    data = " ".join(f"dq_d{pin}" for pin in range(WORD_UI))
    return (
        f"Xtx_dq {data} ck1 ck1b ck2 ck2b ck4 ck4b vdd_codes {driver_codes} dq_pad vdd_tx_dq 0 heath_tx\n"
        f"Xtx_dqs dqs_gate ck4 ck4b vdd_codes {driver_codes} dqs_pad vdd_tx_dqs 0 heath_strobe_tx\n"
    )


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


def receiver_sources(plan):
    """Clear and reset until the preamble, and the 500 MHz core clock of the synchronisers."""
    vdd = plan.corner["vdd"]
    release = [(0.0, plan.release_s)]
    return (
        control_source("clr", "clr", release, vdd)
        + control_source("rst", "rst", release, vdd)
        + clock_source("sck", SYNC_CLOCK_S, SYNC_CLOCK_DELAY_S, vdd)
    )


def receivers(codes):
    """Both receivers with their trims and thresholds tied to the rails."""
    settings = (
        f"{trim_rails(codes.trim_p)} {trim_rails(codes.trim_n)} "
        f"{code_rails(codes.threshold_up, 4)} {code_rails(codes.threshold_dn, 4)}"
    )
    return "".join(
        f"Xrx_{name} {name}_tap clr sck sckb {settings} "
        f"{name}_outp {name}_outn {name}_q {name}_qb {name}_syncp {name}_syncn vdd_rx_{name} 0 heath_rx\n"
        for name in ("dq", "dqs")
    )


def strobe_and_deserializer(codes):
    """The strobe buffer with the other bits' delay lines, and one bit's deserializer."""
    word = " ".join(f"q{index}" for index in range(WORD_UI))
    lines = [
        "Xstrobe dqs_q strobe strobe_b vdd_strobe 0 heath_strobe",
        f"Xdeser dq_q strobe rst {code_rails(codes.delay, 6)} {word} wclk vdd_deser 0 heath_deser",
        "Cload_wclk wclk 0 {2f*cscale}",
    ]
    lines += [f"Cload_q{index} q{index} 0 {{1f*cscale}}" for index in range(WORD_UI)]
    return "\n".join(lines) + "\n"


def includes(names):
    return "".join(f".include {ROOT / 'slice' / f'{name}.sp'}\n" for name in names)


SLICES = ("tx", "strobe_tx", "rx", "strobe", "deser")
SAVED = [
    "dq_pad", "dqs_pad", "dq_tap", "dqs_tap", "xrx_dq.tap_ac", "xrx_dq.cm", "dq_q", "dqs_q",
    "strobe", "xdeser.ck", "wclk", "clr",
] + [f"q{index}" for index in range(WORD_UI)]


def deck(plan, codes, netlist, start="", max_step_s=MAX_STEP_S, aggressors=True):
    out = [f"heath lane {1e-9 / plan.ui_s:.3g} Gb/s", netlist, includes(SLICES)]
    out.append(f".include {ROOT / 'channel' / 'heath_channel.sp'}")
    out.append(".options klu")
    out.append(supplies())

    out.append(transmitter_sources(plan))
    out.append(transmitters(codes))
    out.append(aggressor_sources(plan, aggressors))

    out.append("Xchannel dq_pad ag1 ag2 dq_tap vtt heath_channel")
    out.append("Xstrobe_channel dqs_pad dqs_tap vtt heath_strobe_channel")

    out.append(receiver_sources(plan))
    out.append(receivers(codes))
    out.append(strobe_and_deserializer(codes))

    out.append(start)
    saved = " ".join(f"v({node})" for node in SAVED)
    currents = " ".join(f"i(vsupply_{name})" for name in energy.SUPPLIES)
    out.append(f".save {saved} {currents}")
    out.append(f".tran {max_step_s / 2:.3g} {plan.stop_s:.6g} 0 {max_step_s:.3g}")
    out.append(".end")
    return "\n".join(out) + "\n"


# starting point from the blocks' own bias


def bias_decks(plan, codes, netlist):
    """Operating points of the blocks, each with its neighbours replaced by its DC load.

    Every node keeps its name in the lane. The pads and taps see 75 ohm to VTT as through
    the channel, and the deserializer's inputs are held low as the cleared latches hold them.
    """
    head = [netlist, supplies()]
    tx = head + [includes(["tx", "strobe_tx"]), transmitter_sources(plan), transmitters(codes)]
    tx += [f"Rload_{name} {name}_pad vtt {PAD_LOAD_OHM}" for name in ("dq", "dqs")]
    rx = head + [includes(["rx"]), receiver_sources(plan), receivers(codes)]
    rx += [f"Rload_{name} {name}_tap vtt {PAD_LOAD_OHM}" for name in ("dq", "dqs")]
    deser = head + [includes(["strobe", "deser"]), receiver_sources(plan), strobe_and_deserializer(codes)]
    deser += ["Vhold_dq dq_q 0 0", "Vhold_dqs dqs_q 0 0"]
    decks = {"tx": (tx, ()), "rx": (rx, ()), "deser": (deser, ("v(dq_q)", "v(dqs_q)"))}
    return {name: ("\n".join([f"heath lane bias, {name}"] + lines), held) for name, (lines, held) in decks.items()}


def operating_point(workdir, name, text):
    """Node voltages of a deck's operating point.

    It is taken as the first point of a 1 ps transient, because the deserializer's dynamic
    latches fail the .op analysis by every stepping method and converge in the transient's own
    operating point by source stepping.
    """
    plots, _ = spice.run(f"{text}\n.options klu\n.tran 1p 1p\n.end\n", workdir, name)
    point = spice.transient(plots)
    return {vector: float(values[0]) for vector, values in point.items() if vector.startswith("v(")}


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
    """.nodeset lines for every node of the transmitters, receivers and deserializer."""
    voltages = {}
    for name, (text, held) in bias_decks(plan, codes, netlist).items():
        point = operating_point(Path(workdir), f"bias_{name}", text)
        voltages.update({vector: volts for vector, volts in point.items() if vector not in held})
    return nodesets(voltages)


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
    """Measured pad crossings of the sent transitions, with their slots and polarities."""
    vdd = plan.corner["vdd"]
    previous = np.concatenate(([0], bits[:-1]))
    slots = np.flatnonzero(bits != previous)
    found_s, directions = measure.crossings(time_s, pad_v, vdd / 2)
    polarities = np.where(bits[slots] == 1, 1, -1)
    if len(found_s) != len(slots) or np.any(directions != polarities):
        raise measure.MeasureError(f"the {name} pad made {len(found_s)} transitions for {len(slots)} sent")
    return found_s, slots, polarities


def tap_peaks(plan, time_s, tap_v, edges_s, polarities):
    """Peak of every transition's pulse at the far tap, against VTT."""
    delay_s = make_options().taps_ps[-1] * 1e-12 - pulse.LEAD_S
    edges = list(zip(edges_s + delay_s, polarities))
    return measure.pulse_peaks(time_s, tap_v - plan.corner["vdd"] / 2, edges, pulse.WINDOW_S)


def data_eye_height_mv(plan, time_s, trace, dq_edges_s, dq_slots):
    """Eye height of the data bits at the DQ comparator input."""
    burst = plan.burst
    grid_s = float(np.mean(dq_edges_s - dq_slots * plan.ui_s))
    bits = burst.dq()
    slots = np.arange(burst.data_start_ui, burst.data_stop_ui)
    transitions = bits[slots].astype(int) - bits[slots - 1].astype(int)
    peak_s = grid_s + slots * plan.ui_s + make_options().taps_ps[-1] * 1e-12 + pulse.LEAD_S
    comparator_v = trace["v(xrx_dq.tap_ac)"] - trace["v(xrx_dq.cm)"]
    return measure.eye_height_mv(time_s, comparator_v, peak_s, transitions, plan.ui_s)


@dataclass
class LaneRun:
    figures: dict
    dq_peaks_v: np.ndarray
    dqs_peaks_v: np.ndarray


def evaluate(plan, trace, log_text):
    """Bits, eye, sampling, energy and tap pulses of one lane run."""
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

    dq_edges_s, dq_slots, dq_polarities = pad_edges(plan, time_s, trace["v(dq_pad)"], plan.burst.dq(), "DQ")
    dqs_edges_s, dqs_slots, dqs_polarities = pad_edges(plan, time_s, trace["v(dqs_pad)"], plan.burst.dqs(), "DQS")
    dq_grid_s = float(np.mean(dq_edges_s - dq_slots * ui_s))
    skew_ps = float(np.mean(measure.fold(dqs_edges_s - dqs_slots * ui_s - dq_grid_s, ui_s)) * 1e12)
    height_mv = data_eye_height_mv(plan, time_s, trace, dq_edges_s, dq_slots)

    currents = {name: trace[f"i(vsupply_{name})"] for name in energy.SUPPLIES}
    start_s = plan.tx_time_s(plan.burst.data_start_ui)
    total_pj, parts = energy.split_pj(time_s, currents, vdd, start_s, len(plan.burst.data_bits), ui_s, plan.channel_delay_s)

    stats = spice.statistics(log_text)
    figures = {
        "errors": errors,
        "bits": bits,
        "eye_width_ui": eye_ui,
        "eye_height_mv": height_mv,
        "edge_spread_ps": spread_ps,
        "sampling_position_ps": position_ps,
        "energy_pj": total_pj,
        **{f"energy_{name}_pj": value for name, value in parts.items()},
        "strobe_skew_ps": skew_ps,
        "word_shift": shift,
        "op_iterations": stats["op_iterations"],
        "timepoints": stats["timepoints"],
    }
    return LaneRun(
        figures=figures,
        dq_peaks_v=tap_peaks(plan, time_s, trace["v(dq_tap)"], dq_edges_s, dq_polarities),
        dqs_peaks_v=tap_peaks(plan, time_s, trace["v(dqs_tap)"], dqs_edges_s, dqs_polarities),
    )


def simulate(workdir, plan, codes, netlist, start, max_step_s=MAX_STEP_S, name="lane"):
    text = deck(plan, codes, netlist, start, max_step_s)
    plots, log_text, lane_s = spice.run_timed(text, workdir, name)
    result = evaluate(plan, spice.transient(plots), log_text)
    result.figures["cpu_lane_s"] = lane_s
    result.figures["devices"] = spice.count_devices(text)
    return result


# code searches at the corner in force


def comparator_offset_v(workdir, trim, cells, header):
    """Input offset of one comparator with its real bias, from a DC sweep at one trim code."""
    text = "\n".join([
        "comparator offset",
        header,
        cells,
        "Vdd vdd 0 {vdd}",
        "Vcode code 0 {vdd}",
        "Xbias cm ibias0 ibias1 ibias2 ibias3 vdd 0 rxbias",
        "Ndummy1 ibias1 ibias1 0 0 nmos_lvt l=21e-9 nfin=4",
        "Xup cm ref_up 0 0 0 code ibias2 vdd 0 thdac_up",
        "Xdn cm ref_dn 0 0 0 code ibias3 vdd 0 thdac_dn",
        "Einp inp cm vin 0 1",
        "Vin vin 0 0",
        f"Xcomp inp cm {trim_rails(trim)} ibias0 out vdd 0 comparator",
        "Cload out 0 1f",
        ".dc Vin -40m 40m 0.1m",
        ".end",
    ]).replace("vdd_codes", "vdd")
    plots, _ = spice.run(text, workdir, f"offset_{trim:+d}")
    sweep = plots[0]
    vdd = float(sweep["v(vdd)"][0])
    found, _ = measure.crossings(sweep["v(vin)"], sweep["v(out)"], vdd / 2)
    if len(found) != 1:
        raise measure.MeasureError(f"comparator output crossed mid-rail {len(found)} times at trim {trim}")
    return float(found[0])


def trim_code(workdir, cells, header):
    """Trim that brings the zero-mismatch offset nearest zero, from two sweeps."""
    offset0 = comparator_offset_v(workdir, 0, cells, header)
    offset4 = comparator_offset_v(workdir, 4, cells, header)
    step = (offset4 - offset0) / 4
    if abs(step) < 0.5e-3:
        raise measure.MeasureError(f"trim step of {step * 1e3:.2f} mV is too small to use")
    code = int(np.clip(round(-offset0 / step), -15, 15))
    return code, offset0, step


def dac_step_v(workdir, cells, header):
    """Threshold step of both DACs at the corner, from operating points at codes 0 and 15."""
    text = "\n".join([
        "threshold dac step",
        header,
        cells,
        "Vdd vdd 0 {vdd}",
        "Vcode code 0 {vdd}",
        "Xbias cm ibias0 ibias1 ibias2 ibias3 vdd 0 rxbias",
        "Ndummy0 ibias0 ibias0 0 0 nmos_lvt l=21e-9 nfin=4",
        "Ndummy1 ibias1 ibias1 0 0 nmos_lvt l=21e-9 nfin=4",
        "Xup cm ref_up code code code code ibias2 vdd 0 thdac_up",
        "Xdn cm ref_dn code code code code ibias3 vdd 0 thdac_dn",
        "Nload_up 0 ref_up 0 0 nmos_slvt l=21e-9 nfin=96",
        "Nload_dn 0 ref_dn 0 0 nmos_slvt l=21e-9 nfin=96",
        ".dc Vcode 0 {vdd} {vdd}",
        ".end",
    ])
    plots, _ = spice.run(text, workdir, "dac_step")
    sweep = plots[0]
    span_up = sweep["v(ref_up)"] - sweep["v(cm)"]
    span_dn = sweep["v(cm)"] - sweep["v(ref_dn)"]
    step_up = (span_up[-1] - span_up[0]) / 15
    step_dn = (span_dn[-1] - span_dn[0]) / 15
    for name, step in (("up", step_up), ("dn", step_dn)):
        if not 1e-3 < step < 5e-3:
            raise measure.MeasureError(f"threshold DAC {name} step of {step * 1e3:.2f} mV is implausible")
    return step_up, step_dn


def threshold_codes(workdir, codes, cells, header):
    """Thresholds at half the smallest pulse, from the pulse height and the DAC step."""
    rise_v, fall_v = pulse.smallest_pulses(workdir, codes.pu, codes.pd, PULSE_BITS)
    step_up, step_dn = dac_step_v(workdir, cells, header)
    up = int(np.clip(round(0.5 * rise_v / step_up), 1, 15))
    dn = int(np.clip(round(0.5 * fall_v / step_dn), 1, 15))
    return up, dn, rise_v, fall_v, step_up, step_dn


def strobe_delay_s(workdir, code, plan, cells, header):
    """Delay from the strobe latch output to the sampler clock of one bit at one delay code."""
    vdd = plan.corner["vdd"]
    cycles = 5
    period_s = 2 * plan.ui_s
    clock = prbs.pwl_clock(cycles, period_s, 0.2e-9, 0.0, vdd, TX_EDGE_S)
    word = " ".join(f"q{index}" for index in range(WORD_UI))
    text = "\n".join([
        "strobe path delay",
        header,
        cells,
        includes(["strobe", "deser"]),
        "Vdd vdd 0 {vdd}",
        pwl_source("clock", "clock", clock, SOURCE_OHM),
        "Xshape clock latch_b latch vdd 0 clkbuf",
        "Xstrobe latch strobe strobe_b vdd 0 heath_strobe",
        f"Xdeser 0 strobe 0 {code_rails(code, 6).replace('vdd_codes', 'vdd')} {word} wclk vdd 0 heath_deser",
        f".tran 0.5p {0.2e-9 + cycles * period_s:.6g} 0 1p",
        ".end",
    ])
    plots, _ = spice.run(text, workdir, f"strobe_delay_{code}")
    wave = spice.transient(plots)
    time_s = wave["time"]
    start_s, start_dir = measure.crossings(time_s, wave["v(latch)"], vdd / 2)
    stop_s, stop_dir = measure.crossings(time_s, wave["v(xdeser.ck)"], vdd / 2)
    # the clock starts from rest, so the n-th rising edges of both belong together; the
    # second pair is taken because the first edge leaves a chain that was idle
    latch_rising = start_s[start_dir > 0]
    clock_rising = stop_s[stop_dir > 0]
    if len(latch_rising) < 3 or len(clock_rising) < 2:
        raise measure.MeasureError(
            f"the strobe path delay run at code {code} made {len(latch_rising)} strobe and {len(clock_rising)} clock edges")
    return float(clock_rising[1] - latch_rising[1])


def delay_code(workdir, plan, cells, header):
    """Code that puts the sampler clock in the middle of the bit after the strobe edge.

    The data latch output goes straight to the sampler, so the sampling point is the strobe
    path delay modulo the UI; the first target at or past the code-0 delay is taken.
    """
    ui_s = plan.ui_s
    first = strobe_delay_s(workdir, 0, plan, cells, header)
    last = strobe_delay_s(workdir, 63, plan, cells, header)
    if last <= first:
        raise measure.MeasureError("the delay line is not monotonic between codes 0 and 63")
    target = (np.floor((first - ui_s / 2) / ui_s) + 1) * ui_s + ui_s / 2
    if target > last:
        raise measure.MeasureError(f"no code reaches {target * 1e12:.1f} ps")
    code = int(round(63 * (target - first) / (last - first)))
    delay = strobe_delay_s(workdir, code, plan, cells, header)
    slope = (last - first) / 63
    code = int(np.clip(code + round((target - delay) / slope), 0, 63))
    return code, target, {"delay_code0_ps": first * 1e12, "delay_code63_ps": last * 1e12}


def find_codes(workdir, plan, cells, header):
    workdir = Path(workdir)
    calibration = zq.calibrate(workdir / "zq")
    codes = Codes(pu=calibration["pu_code"], pd=calibration["pd_code"])
    trim, offset_v, trim_step_v = trim_code(workdir / "trim", cells, header)
    codes.trim_p = codes.trim_n = trim
    up, dn, rise_v, fall_v, step_up, step_dn = threshold_codes(workdir / "threshold", codes, cells, header)
    codes.threshold_up, codes.threshold_dn = up, dn
    codes.delay, target_s, delays = delay_code(workdir / "deskew", plan, cells, header)
    codes.notes = {
        "pullup_ohm": calibration["pullup_ohm"],
        "pulldown_ohm": calibration["pulldown_ohm"],
        "offset_mv": offset_v * 1e3,
        "trim_step_mv": trim_step_v * 1e3,
        "pulse_rise_mv": rise_v * 1e3,
        "pulse_fall_mv": fall_v * 1e3,
        "dac_step_mv": 0.5e3 * (step_up + step_dn),
        "sample_target_ps": target_s * 1e12,
        **delays,
    }
    return codes


def cpu_s(*who):
    """CPU seconds of this process and its waited-for children, or of those named."""
    usages = [resource.getrusage(kind) for kind in (who or (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))]
    return sum(usage.ru_utime + usage.ru_stime for usage in usages)


def prepare(workdir, rate_gbps=8.0, nbits=128):
    """Plan, codes and the starting point at the corner in force."""
    workdir = Path(workdir)
    header = spice.corner_header()
    cells = spice.cell_netlist()
    plan = make_plan(spice.corner_values(), rate_gbps, nbits)
    codes = find_codes(workdir / "codes", plan, cells, header)
    start = starting_point(workdir / "bias", plan, codes, header + cells)
    return plan, codes, header + cells, start


def run(workdir, rate_gbps=8.0, nbits=128, max_step_s=MAX_STEP_S):
    """Codes, starting point, then the whole lane; returns the figures and the codes."""
    workdir = Path(workdir)
    plan, codes, netlist, start = prepare(workdir, rate_gbps, nbits)
    codes_s = cpu_s()
    result = simulate(workdir, plan, codes, netlist, start, max_step_s)
    result.figures["cpu_codes_s"] = codes_s
    return result.figures, codes
