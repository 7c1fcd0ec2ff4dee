"""The smallest coupled pulse at the receiving pad, the calibrated driver sending PRBS7 past both aggressors."""

from heath import measure, prbs, rxload, spice, zq
from heath.channel import ChannelError, make_options, place
from heath.stimulus import AGGRESSOR_EDGE_S, AGGRESSOR_OHM, AGGRESSOR_SEEDS, DATA_SEED, SOURCE_EDGE_S, SOURCE_OHM, UI_S

START_S = 0.5e-9
STEP_S = 1e-12
TAIL_S = 0.9e-9
PACKAGE = 4

# the tap pulse starts when the edge reaches coupler 4 and lasts twice the coupler's delay,
# so each edge is looked for from a little before that point
LEAD_S = 25e-12
WINDOW_S = 125e-12

# ports of the driver, the receiving pad and the aggressors' sources
ENDS = {
    "write": {"dq": "pad", f"dq_tap{PACKAGE}": "rx_pad", "ag1": "ag1", "ag2": "ag2"},
    "read": {f"dq_tap{PACKAGE}": "pad", "dq": "rx_pad", f"ag1_tap{PACKAGE}": "ag1", f"ag2_tap{PACKAGE}": "ag2"},
}


def source(name, node, bits, edge_s, ohm, vdd_v):
    text = prbs.pwl(bits, UI_S, START_S, 0.0, vdd_v, edge_s)
    return f"V{name} {node}_src 0 pwl(\n{text}\n+ )\nR{name} {node}_src {node} {ohm:g}\n"


def pulse_delay_s(mode):
    """Delay from the driver pad to the receiving pad's pulse.

    In a read the backward wave leaves coupler 4's near end as the package's edge enters the
    coupler, and then runs the mainline to the controller, so it takes the write's delay.
    """
    if mode not in ENDS:
        raise measure.MeasureError(f"mode must be one of {', '.join(ENDS)}, not {mode!r}")
    return make_options().taps_ps[PACKAGE - 1] * 1e-12


def deck(codes, load, vdd_v, nbits, mode="write", own_load=None):
    if mode not in ENDS:
        raise measure.MeasureError(f"mode must be one of {', '.join(ENDS)}, not {mode!r}")
    victim = prbs.prbs7(nbits, DATA_SEED)
    stop_s = START_S + nbits * UI_S + TAIL_S
    driver_codes = {"pu": codes["pu_code"], "pd": codes["pd_code"], "slew": codes["slew_code"]}
    try:
        lines_text = place("channel", False, ENDS[mode]).rstrip()
    except ChannelError as err:
        raise measure.MeasureError(str(err)) from err
    receiving = "the far tap" if mode == "write" else "the controller's pad"
    lines = [
        f"* coupled pulses at {receiving}, {mode} with package {PACKAGE}",
        spice.corner_header(),
        spice.cell_netlist(),
        f".include {rxload.RX_NETLIST}",
        f".include {spice.ROOT / 'channel' / 'heath_channel.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vtt vtt 0 {vdd/2}",
        "",
        "* victim through the driver",
        source("data", "data", victim, SOURCE_EDGE_S, SOURCE_OHM, vdd_v),
        zq.driver_line("drv", "data", codes["pu_code"], codes["pd_code"], codes["slew_code"], "pad"),
        "Xpad_tx pad vss pad",
        *own_receiver(own_load),
        "",
        "* aggressors",
    ]
    for index, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        lines.append(source(f"ag{index}", f"ag{index}", prbs.prbs7(nbits, seed),
                            AGGRESSOR_EDGE_S, AGGRESSOR_OHM, vdd_v))
    lines += [
        "* lines, every other port loaded by a pad and the receiver's series RC",
        load.params().rstrip(),
        lines_text,
        "",
        "* receiving pin",
        rxload.receiver_line("rx", "rx_pad").rstrip(),
        rxload.disabled_driver_line("rx", "rx_pad", codes=driver_codes).rstrip(),
        "",
        "* KLU took a third less CPU than Sparse here, with the same figures",
        ".options klu",
        ".save v(pad) v(rx_pad) v(vtt)",
        f".tran {STEP_S:g} {stop_s:.6g} 0 {STEP_S:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n", victim, stop_s


def own_receiver(own_load):
    """The sending pin's own receiver, clamped, as its series RC beside the driver."""
    if own_load is None:
        return []
    return [own_load.params(prefix="rx_own").rstrip(), "Crx_own pad pad_own {rx_own_f}", "Rrx_own pad_own 0 {rx_own_ohm}"]


def far_tap_heights(time_s, pad_v, tap_v, vtt_v, victim_bits, vdd_v, delay_s):
    """Smallest rising and falling pulse at the receiving pad (tap_v), in volts.

    Each transition of the driver pad must match one of the pattern's, in order and sign.
    Its pulse is looked for over WINDOW_S from LEAD_S before the pad crossing plus delay_s.
    """
    sent = prbs.edges(victim_bits, UI_S, START_S)
    found_s, directions = measure.crossings(time_s, pad_v, vdd_v / 2)
    if len(found_s) != len(sent) or any(int(d) != p for d, (_, p) in zip(directions, sent)):
        raise measure.MeasureError(f"the driver pad made {len(found_s)} transitions for {len(sent)} sent")
    edges = [(edge_s + delay_s - LEAD_S, int(d)) for edge_s, d in zip(found_s, directions)]
    return measure.pulse_heights(time_s, tap_v, vtt_v, edges, WINDOW_S)


def smallest_pulses(workdir, codes, load, nbits, mode="write", own_load=None):
    """Smallest rising and falling pulse at the receiving pad over the pattern, in volts.

    In a write the controller sends and tap 4 receives, in a read package 4 sends and the
    controller's pad receives. codes is what zq.calibrate() returns and load what
    rxload.measure() gives at the same corner, and own_load, when given, the sending pin's own
    clamped receiver (rxload.measure(clamped=True)).
    """
    vdd_v = spice.corner_values()["vdd"]
    text, victim, stop_s = deck(codes, load, vdd_v, nbits, mode, own_load)
    plots, _ = spice.run(text, workdir, "pulse" if mode == "write" else "pulse_read")
    wave = spice.transient(plots)
    time_s = wave["time"]
    spice.require_span(time_s, stop_s)
    return far_tap_heights(time_s, wave["v(pad)"], wave["v(rx_pad)"], wave["v(vtt)"], victim, vdd_v, pulse_delay_s(mode))
