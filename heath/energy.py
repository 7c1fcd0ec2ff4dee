"""Energy a bit of one DQ, split over the lane's supply domains."""

from heath.measure import MeasureError, energy_per_bit_pj

SUPPLIES = ("tx_dq", "tx_dqs", "rx_dq", "rx_dqs", "strobe", "deser")
TRANSMIT = ("tx_dq", "tx_dqs")

# one strobe path serves the eight bits of a byte
STROBE_PATH = ("tx_dqs", "rx_dqs", "strobe")
BITS_PER_STROBE = 8


def share(name):
    return 1.0 / BITS_PER_STROBE if name in STROBE_PATH else 1.0


def split_pj(time_s, currents_a, vdd_v, start_s, nbits, ui_s, channel_delay_s):
    """Energy a bit of every domain, scaled by its share, and their sum, in pJ.

    currents_a maps every name in SUPPLIES to the current of its source as ngspice reads
    it. The window is nbits UI from start_s for the transmitters, and channel_delay_s later
    for the other domains, which see the same bits only once they have crossed the channel.
    """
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
    return sum(parts.values()), parts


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
