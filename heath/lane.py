"""The whole transistor lane: one DQ and the strobe through transmitters, channel and receivers."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from heath import measure, prbs, pulse, spice, zq

ROOT = spice.ROOT
WORD_UI = 8
TX_EDGE_S = 15e-12
SOURCE_OHM = 50.0
AGGRESSOR_EDGE_S = 20e-12
AGGRESSOR_OHM = 75.0
AGGRESSOR_SEEDS = (0x15, 0x6A)
DATA_SEED = 0x7F
PULSE_BITS = 48


@dataclass
class Burst:
    """Serial slots of one burst, in words of 8 UI, as the transmitters send them."""

    data_bits: np.ndarray
    preamble_words: int = 2
    sync_words: int = 1
    postamble_words: int = 3
    idle_words: int = 1

    @property
    def data_words(self):
        return len(self.data_bits) // WORD_UI

    @property
    def words(self):
        return self.idle_words + self.preamble_words + self.sync_words + self.data_words + self.postamble_words

    @property
    def data_start_ui(self):
        return (self.idle_words + self.preamble_words + self.sync_words) * WORD_UI

    @property
    def strobe_start_ui(self):
        return (self.idle_words + self.preamble_words) * WORD_UI

    @property
    def strobe_stop_ui(self):
        return self.data_start_ui + len(self.data_bits) + self.postamble_words * WORD_UI

    def dq(self):
        bits = np.zeros(self.words * WORD_UI, dtype=np.uint8)
        bits[self.data_start_ui:self.data_start_ui + len(self.data_bits)] = self.data_bits
        return bits

    def dqs(self):
        # the strobe rises at the start of every even slot, so each slot boundary has an edge
        bits = np.zeros(self.words * WORD_UI, dtype=np.uint8)
        slots = np.arange(self.strobe_start_ui, self.strobe_stop_ui)
        bits[slots] = (slots - self.strobe_start_ui + 1) % 2
        return bits


def make_burst(nbits=128):
    if nbits % WORD_UI:
        raise ValueError(f"a burst holds whole words, not {nbits} bits")
    return Burst(prbs.prbs7(nbits, DATA_SEED))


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


@dataclass
class TxTiming:
    """Bench clocks and word inputs of heath_tx, as slice/tx.sp documents them."""

    ui_s: float
    order: tuple = (0, 1, 2, 3, 4, 5, 6, 7)
    clock_delay_s: dict = field(default_factory=lambda: {"ck1": 0.0, "ck2": 0.0, "ck4": 0.0})
    word_change_s: float = 0.0
    latency_ui: float = 0.0

    @property
    def word_s(self):
        return WORD_UI * self.ui_s


def clock_source(name, period_s, delay_s, vdd, edge_s=TX_EDGE_S, ohm=SOURCE_OHM):
    """True and complement bench clocks through a source resistance."""
    high_s = period_s / 2 - edge_s
    lines = []
    for suffix, low, high in (("", 0, vdd), ("b", vdd, 0)):
        node = f"{name}{suffix}"
        lines.append(f"V{node} {node}_src 0 pulse({low} {high} {delay_s:.6g} {edge_s:.6g} {edge_s:.6g} {high_s:.6g} {period_s:.6g})")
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
        text += pwl_source(f"{prefix}_d{pin}", f"{prefix}_d{pin}", body, SOURCE_OHM)
    return text


def rx_instance(name, pad, clr, codes, out):
    """One receiver with its trims and thresholds tied to the rails."""
    return (
        f"X{name} {pad} {clr} {trim_rails(codes.trim_p)} {trim_rails(codes.trim_n)} "
        f"{code_rails(codes.threshold_up, 4)} {code_rails(codes.threshold_dn, 4)} "
        f"{out}_outp {out}_outn {out}_q {out}_qb vdd_rx 0 heath_rx\n"
    )


def tx_instance(name, prefix, codes, pad):
    data = " ".join(f"{prefix}_d{pin}" for pin in range(WORD_UI))
    rails = {"vdd": "vdd_codes", "vss": "0"}
    driver_codes = " ".join(rails[net] for net in zq.code_nets(codes.pu, codes.pd))
    return f"X{name} {data} ck1 ck1b ck2 ck2b ck4 ck4b vdd_codes {driver_codes} {pad} vdd_tx 0 heath_tx\n"


def control_source(name, node, pulses, vdd, edge_s=TX_EDGE_S, ohm=SOURCE_OHM):
    """A level that is high over each (start, stop) interval, from a bench source."""
    points = [(0.0, 0.0)]
    for start_s, stop_s in pulses:
        points += [(start_s, 0.0), (start_s + edge_s, vdd), (stop_s, vdd), (stop_s + edge_s, 0.0)]
    if points[1][0] == 0.0:
        points = points[1:]
        points[0] = (0.0, vdd)
    text = "\n".join(f"+ {time_s:.12g} {volts:.12g}" for time_s, volts in points)
    return pwl_source(name, node, text, ohm)


@dataclass
class LanePlan:
    """Everything a lane deck needs besides the codes."""

    corner: dict
    tx: TxTiming
    burst: Burst
    strobe_load_f: float
    channel_delay_s: float = 0.75e-9
    wire_scale: float = 1.0

    @property
    def ui_s(self):
        return self.tx.ui_s

    def tx_time_s(self, slot_ui):
        """Time at which serial slot slot_ui leaves the driver pad."""
        return self.tx.word_change_s + (self.tx.latency_ui + slot_ui) * self.ui_s

    @property
    def release_s(self):
        # latches and dividers come out of reset in the middle of the preamble at the receiver
        middle_ui = (self.burst.idle_words + self.burst.preamble_words / 2) * WORD_UI
        return self.tx_time_s(middle_ui) + self.channel_delay_s

    @property
    def stop_s(self):
        # the strobe path needs about 0.3 ns after its last pulse reaches the receiver
        return self.tx_time_s(self.burst.strobe_stop_ui) + self.channel_delay_s + 0.4e-9


SUPPLIES = ("tx_dq", "tx_dqs", "rx_dq", "rx_dqs", "strobe", "deser")


def deck(plan, codes, cells, aggressors=True):
    vdd = plan.corner["vdd"]
    ui_s = plan.ui_s
    burst = plan.burst
    out = [f"heath lane {1e-9 / ui_s:.3g} Gb/s", cells]
    out.append(f".include {ROOT / 'slice' / 'tx.sp'}")
    out.append(f".include {ROOT / 'slice' / 'rx.sp'}")
    out.append(f".include {ROOT / 'slice' / 'deser.sp'}")
    out.append(f".include {ROOT / 'channel' / 'heath_channel.sp'}")

    # supplies, one a domain so that energy can be split
    for name in SUPPLIES:
        out.append(f"Vsupply_{name} vdd_{name} 0 {{vdd}}")
    out.append("Vcodes vdd_codes 0 {vdd}")
    out.append("Vtt vtt 0 {vdd/2}")

    # bench clocks of the transmitters
    for name, period_s in (("ck1", 8 * ui_s), ("ck2", 4 * ui_s), ("ck4", 2 * ui_s)):
        out.append(clock_source(name, period_s, plan.tx.clock_delay_s[name], vdd))

    # transmitters
    out.append(tx_word_sources("dq", burst.dq(), plan.tx, vdd))
    out.append(tx_word_sources("dqs", burst.dqs(), plan.tx, vdd))
    out.append(tx_instance("tx_dq", "dq", codes, "dq_pad").replace(" vdd_tx ", " vdd_tx_dq "))
    out.append(tx_instance("tx_dqs", "dqs", codes, "dqs_pad").replace(" vdd_tx ", " vdd_tx_dqs "))

    # neighbours, each switching its own PRBS7 on the same bit grid
    nslots = burst.words * WORD_UI
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        bits = prbs.prbs7(nslots, seed) if aggressors else np.zeros(nslots, dtype=np.uint8)
        if not aggressors:
            bits[0] = 0
        start_s = plan.tx_time_s(0)
        body = prbs.pwl(bits, ui_s, start_s, 0.0, vdd, AGGRESSOR_EDGE_S) if bits.any() else f"+ 0 0\n+ {plan.stop_s:.6g} 0"
        out.append(pwl_source(f"ag{index}", f"ag{index}", body, AGGRESSOR_OHM))

    # channel
    out.append("Xchannel dq_pad ag1 ag2 dq_tap vtt heath_channel")
    out.append("Xstrobe_channel dqs_pad dqs_tap vtt heath_strobe_channel")

    # receivers, latches cleared until the preamble
    release = [(0.0, plan.release_s)]
    out.append(control_source("clr", "clr", release, vdd))
    out.append(control_source("rst", "rst", release, vdd))
    out.append(rx_instance("rx_dq", "dq_tap", "clr", codes, "dq").replace(" vdd_rx ", " vdd_rx_dq "))
    out.append(rx_instance("rx_dqs", "dqs_tap", "clr", codes, "dqs").replace(" vdd_rx ", " vdd_rx_dqs "))

    # strobe buffer, loaded by the other seven delay lines' inputs
    out.append("Xstrobe_buffer dqs_q strobe strobe_b vdd_strobe 0 clkbuf")
    out.append(f"Cstrobe_load strobe 0 {plan.strobe_load_f:.6g}")
    out.append("Cw_strobe_b strobe_b 0 {cwire*cscale}")

    # one bit's deserializer on its own delayed strobe
    word = " ".join(f"q{index}" for index in range(WORD_UI))
    out.append(f"Xdeser dq_q strobe rst {code_rails(codes.delay, 6)} {word} wclk vdd_deser 0 heath_deser")
    out.append(f"Cload_wclk wclk 0 {{2f*cscale}}")
    for index in range(WORD_UI):
        out.append(f"Cload_q{index} q{index} 0 {{1f*cscale}}")

    saved = ["dq_tap", "dqs_tap", "dq_q", "dqs_q", "strobe", "wclk", "clr"] + [f"q{index}" for index in range(WORD_UI)]
    out.append(".save " + " ".join(f"v({node})" for node in saved) + " " + " ".join(f"i(vsupply_{name})" for name in SUPPLIES))
    out.append(f".tran 0.5p {plan.stop_s:.6g} 0 1p")
    out.append(".end")
    return "\n".join(out) + "\n"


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
    data_last = data_first + len(plan.burst.data_bits)
    bits = max(0, min(last, data_last) - max(first, data_first))
    return errors, bits, shift


def energy_pj(plan, time_s, trace):
    """Energy a bit of one DQ, the strobe path counted once for eight bits."""
    vdd = plan.corner["vdd"]
    nbits = len(plan.burst.data_bits)
    start_s = plan.tx_time_s(plan.burst.data_start_ui)
    stop_s = start_s + nbits * plan.ui_s
    total = 0.0
    parts = {}
    for name in SUPPLIES:
        shift_s = 0.0 if name.startswith("tx") else plan.channel_delay_s
        share = 1.0 / 8 if name in ("tx_dqs", "rx_dqs", "strobe") else 1.0
        current = {name: trace[f"i(vsupply_{name})"]}
        part = measure.energy_per_bit_pj(time_s, current, vdd, start_s + shift_s, stop_s + shift_s, nbits)
        parts[name] = part * share
        total += part * share
    return total, parts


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
        f".include {ROOT / 'slice' / 'deser.sp'}",
        "Vdd vdd 0 {vdd}",
        pwl_source("clock", "clock", clock, SOURCE_OHM),
        "Xshape clock latch_b latch vdd 0 clkbuf",
        "Xstrobe_buffer latch strobe strobe_b vdd 0 clkbuf",
        f"Cstrobe_load strobe 0 {plan.strobe_load_f:.6g}",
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
        latency_ui=4.2,
    )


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


def run(workdir, rate_gbps=8.0, nbits=128, strobe_load_f=None):
    """Codes, then the whole lane; returns the figures and the codes."""
    import resource

    workdir = Path(workdir)
    header = spice.corner_header()
    cells = spice.cell_netlist()
    values = spice.corner_values()
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    if strobe_load_f is None:
        strobe_load_f = 7 * (DLINE_GATE_F + values["cwire"] * values["cscale"])
    plan = LanePlan(corner=values, tx=tx_timing(1e-9 / rate_gbps), burst=make_burst(nbits), strobe_load_f=strobe_load_f)
    codes = find_codes(workdir / "codes", plan, cells, header)
    cpu_codes = resource.getrusage(resource.RUSAGE_CHILDREN)

    plots, _ = spice.run(deck(plan, codes, header + cells), workdir, "lane")
    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    trace = spice.transient(plots)
    time_s = trace["time"]
    spice.require_span(time_s, plan.stop_s, "lane transient")
    vdd = values["vdd"]

    received, _ = received_stream(time_s, trace, vdd, plan.release_s)
    errors, bits, shift = compare(plan, received)
    eye_ui = measure.eye_width_ui(time_s, trace["v(dq_q)"], vdd / 2, plan.ui_s, plan.release_s, plan.stop_s)
    energy, parts = energy_pj(plan, time_s, trace)

    def seconds(start, stop):
        return (stop.ru_utime + stop.ru_stime) - (start.ru_utime + start.ru_stime)

    figures = {
        "errors": errors,
        "bits": bits,
        "eye_width_ui": eye_ui,
        "energy_pj": energy,
        "cpu_codes_s": seconds(cpu_start, cpu_codes),
        "cpu_lane_s": seconds(cpu_codes, cpu_end),
        "word_shift": shift,
    }
    figures.update({f"energy_{name}_pj": value for name, value in parts.items()})
    return figures, codes


# The other seven bits' delay lines load the strobe buffer by their input stages, four slvt fins
# of 0.063 fF each (doc/tables/delay.csv) and a wire load apiece.
DLINE_GATE_F = 4 * 0.063e-15
