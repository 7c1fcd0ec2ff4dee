"""Energy a bit of one DQ, split over the lane's supply domains."""

from heath.measure import MeasureError, energy_per_bit_pj

# domains by role: tx is the sending end's transmitters, rx, strobe and deser the receiving
# end's path, idle the receiving end's own transmitters
SUPPLIES = ("tx_dq", "tx_dqs", "rx_dq", "rx_dqs", "strobe", "deser", "idle_dq", "idle_dqs")
TRANSMIT = ("tx_dq", "tx_dqs")
RECEIVE = ("rx_dq", "rx_dqs", "strobe", "deser")

# the idle transmitters end the other direction's burst before the turnaround and count in no mode
COUNTED = {"write": TRANSMIT + RECEIVE, "read": RECEIVE}

# one strobe path serves the eight bits of a byte
STROBE_PATH = ("tx_dqs", "rx_dqs", "strobe", "idle_dqs")
BITS_PER_STROBE = 8


def share(name):
    return 1.0 / BITS_PER_STROBE if name in STROBE_PATH else 1.0


def split_pj(time_s, currents_a, vdd_v, start_s, nbits, ui_s, channel_delay_s, mode="write"):
    """Energy a bit of every domain, scaled by its share, and the sum of those that the mode counts, in pJ.

    currents_a maps every name in SUPPLIES to the current of its source as ngspice reads
    it. The window is nbits UI from start_s for the sending transmitters, and channel_delay_s
    later for the other domains, which see the same bits only once they have crossed the
    channel. A write counts the controller's transmitters and the package's receive path, a
    read the controller's receive path alone.
    """
    if mode not in COUNTED:
        raise MeasureError(f"no energy split for mode {mode!r}")
    missing = [name for name in SUPPLIES if name not in currents_a]
    if missing:
        raise MeasureError(f"no supply current for {', '.join(missing)}")
    if channel_delay_s < 0:
        raise MeasureError(f"channel delay of {channel_delay_s} s is negative")
    stop_s = start_s + nbits * ui_s
    parts = {}
    for name in SUPPLIES:
        shift_s = 0.0 if name in TRANSMIT else channel_delay_s
        energy = energy_per_bit_pj(time_s, {name: currents_a[name]}, vdd_v, start_s + shift_s, stop_s + shift_s, nbits)
        parts[name] = energy * share(name)
    return sum(parts[name] for name in COUNTED[mode]), parts


def transmit_pj(parts_pj):
    """The sending end's transmitters, the strobe's at its share, from split_pj's parts."""
    missing = [name for name in TRANSMIT if name not in parts_pj]
    if missing:
        raise MeasureError(f"no energy for {', '.join(missing)}")
    return sum(parts_pj[name] for name in TRANSMIT)


def static_mw(currents_a, vdd_v):
    """Power of every domain at the idle operating point, the first point of the run, in mW.

    The whole domain counts here, also for the strobe path that eight bits share.
    """
    missing = [name for name in SUPPLIES if name not in currents_a]
    if missing:
        raise MeasureError(f"no supply current for {', '.join(missing)}")
    power = {}
    for name in SUPPLIES:
        current = currents_a[name]
        if len(current) == 0:
            raise MeasureError(f"the supply current of {name} holds no points")
        # a supply that delivers current reads negative
        value = -float(current[0]) * vdd_v * 1e3
        if value < -1e-6:
            raise MeasureError(f"supply {name} sinks {-value:.4g} mW at the operating point")
        power[name] = max(value, 0.0)
    return power


def dynamic_mw(parts_pj, static, ui_s):
    """Power of every domain while the burst runs less its static power, whole domains, in mW."""
    if ui_s <= 0:
        raise MeasureError(f"a unit interval of {ui_s} s")
    power = {}
    for name in SUPPLIES:
        burst_mw = parts_pj[name] / share(name) * 1e-12 / ui_s * 1e3
        power[name] = burst_mw - static[name]
    return power
