import numpy as np
import pytest

from heath import pulse, spice
from heath.channel import line_ports
from heath.measure import MeasureError
from heath.prbs import edges as pattern_edges
from heath.rxload import TapLoad

PS = 1e-12
VDD_V = 0.7
VTT_V = 0.35
DELAY_S = 700 * PS

# runs of at least three bits, so that each pulse and its decoys stand apart from the next edge
BITS = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 0],
                dtype=np.uint8)
PAD_EDGE_S = 20 * PS

# where the search must look: from 25 ps before the edge reaches coupler 4, for one UI
LEAD_S = 25 * PS
WINDOW_S = 125 * PS


def triangle(time_s, centre_s, half_width_s, height_v):
    return height_v * np.clip(1 - np.abs(time_s - centre_s) / half_width_s, 0, None)


def waveforms(heights_mv, decoy_mv=100.0):
    """Driver pad, far tap and VTT for BITS.

    The k-th transition gives a pulse of heights_mv[k] (sign of its edge) peaking 15 ps after
    the pad crossing plus DELAY_S. Every window also has a larger decoy of the same sign 10 ps
    outside each end, and an opposite pulse of half its edge's size sits in the window's
    second half, so a shifted window, a longer one or a swapped sign reads something else.
    """
    sent = pattern_edges(BITS, pulse.UI_S, pulse.START_S)
    assert len(sent) == len(heights_mv)
    time_s = np.arange(0, pulse.START_S + (len(BITS) + 10) * pulse.UI_S, 0.25 * PS)
    pad_v = np.zeros_like(time_s)
    tap_v = np.full_like(time_s, VTT_V)
    for (edge_s, polarity), height_mv in zip(sent, heights_mv):
        level = np.clip((time_s - edge_s) / PAD_EDGE_S + 0.5, 0, 1) * VDD_V
        after = time_s >= edge_s - PAD_EDGE_S / 2
        pad_v[after] = level[after] if polarity > 0 else VDD_V - level[after]
        start_s = edge_s + DELAY_S - LEAD_S
        stop_s = start_s + WINDOW_S
        tap_v += polarity * triangle(time_s, edge_s + DELAY_S + 15 * PS, 25 * PS, height_mv * 1e-3)
        tap_v -= polarity * triangle(time_s, edge_s + DELAY_S + 70 * PS, 10 * PS, height_mv * 0.5e-3)
        for decoy_s in (start_s - 10 * PS, stop_s + 10 * PS):
            tap_v += polarity * triangle(time_s, decoy_s, 3 * PS, decoy_mv * 1e-3)
    return time_s, pad_v, tap_v, np.full_like(time_s, VTT_V)


def heights(heights_mv, **kwargs):
    time_s, pad_v, tap_v, vtt_v = waveforms(heights_mv, **kwargs)
    return pulse.far_tap_heights(time_s, pad_v, tap_v, vtt_v, BITS, VDD_V, DELAY_S)


@pytest.mark.parametrize("heights_mv, rise_mv, fall_mv", [
    ([60, 58, 55, 62, 70, 57, 66, 61], 55, 57),
    ([70, 61, 66, 57, 55, 62, 60, 58], 55, 57),
    ([50, 80, 80, 80, 80, 80, 80, 45], 50, 45),
])
def test_smallest_pulse_of_each_sign_in_any_order(heights_mv, rise_mv, fall_mv):
    rise_v, fall_v = heights(heights_mv)
    assert rise_v == pytest.approx(rise_mv * 1e-3, abs=0.05e-3)
    assert fall_v == pytest.approx(fall_mv * 1e-3, abs=0.05e-3)


def test_the_decoys_sit_just_outside_the_window():
    # the same waveforms with decoys as small as the pulses read the same
    assert heights([60] * 8, decoy_mv=1.0) == pytest.approx(heights([60] * 8))


@pytest.mark.parametrize("shift_ps", [-15, 15])
def test_a_shifted_window_reads_a_decoy(shift_ps):
    time_s, pad_v, tap_v, vtt_v = waveforms([60] * 8)
    shifted = pulse.far_tap_heights(time_s, pad_v, tap_v, vtt_v, BITS, VDD_V, DELAY_S + shift_ps * PS)
    assert shifted == pytest.approx((0.1, 0.1), abs=1e-3)


def test_wrong_pattern_or_garbled_pad_fails():
    time_s, pad_v, tap_v, vtt_v = waveforms([60] * 8)
    other = BITS.copy()
    other[-3] = 1
    with pytest.raises(MeasureError, match="transitions"):
        pulse.far_tap_heights(time_s, pad_v, tap_v, vtt_v, other, VDD_V, DELAY_S)
    with pytest.raises(MeasureError):
        pulse.far_tap_heights(time_s, np.where(time_s > 1e-9, np.nan, pad_v), tap_v, vtt_v, BITS, VDD_V, DELAY_S)
    cut = time_s < pulse.START_S + 10 * pulse.UI_S
    with pytest.raises(MeasureError):
        pulse.far_tap_heights(time_s[cut], pad_v[cut], tap_v[cut], vtt_v[cut], BITS, VDD_V, DELAY_S)


# decks of both modes

CODES = {"pu_code": 10, "pd_code": 11, "slew_code": 2}


def deck_lines(mode, monkeypatch):
    monkeypatch.setattr(spice, "corner_header", lambda *args, **kwargs: "* corner\n")
    monkeypatch.setattr(spice, "cell_netlist", lambda: "* cells\n")
    text, victim, stop_s = pulse.deck(CODES, TapLoad(36.8e-15, 82.5, 4e9), VDD_V, 16, mode)
    assert stop_s == pytest.approx(pulse.START_S + 16 * pulse.UI_S + pulse.TAIL_S)
    return text.splitlines()


def lines_ports(lines):
    found = [line.split() for line in lines if line.endswith(" heath_lines")]
    assert len(found) == 1
    return dict(zip(line_ports(False) + ["vtt"], found[0][1:-1]))


@pytest.mark.parametrize("mode, sent, received, aggressor", [
    ("write", "dq", "dq_tap4", "ag1"),
    ("read", "dq_tap4", "dq", "ag1_tap4"),
])
def test_each_mode_sends_and_receives_at_its_own_ends(monkeypatch, mode, sent, received, aggressor):
    lines = deck_lines(mode, monkeypatch)
    ports = lines_ports(lines)
    assert (ports[sent], ports[received], ports[aggressor]) == ("pad", "rx_pad", "ag1")
    assert ports[aggressor.replace("ag1", "ag2")] == "ag2"
    assert sum(1 for net in ports.values() if net.startswith("channel_")) == len(ports) - 5

    # one receiver and one disabled driver on the receiving pad, the enabled driver on the other
    receivers = [line.split() for line in lines if line.startswith("Xrx ")]
    drivers = [line.split() for line in lines if line.startswith("Xdrv_rx ")]
    assert len(receivers) == len(drivers) == 1 and receivers[0][1] == drivers[0][-4] == "rx_pad"
    assert drivers[0][1:3] == ["vss", "vss"]
    assert [line.split()[1] for line in lines if line.startswith("Xdrv ")] == ["data"]
    assert "Xpad_tx pad vss pad" in lines
    assert f"Rag1 ag1_src ag1 {pulse.AGGRESSOR_OHM:g}" in lines


def test_both_modes_look_for_their_pulse_after_the_delay_to_coupler_4():
    assert pulse.pulse_delay_s("write") == pytest.approx(700 * PS)
    assert pulse.pulse_delay_s("read") == pytest.approx(700 * PS)


def test_an_unknown_mode_fails(monkeypatch):
    with pytest.raises(MeasureError, match="mode"):
        deck_lines("both", monkeypatch)
    with pytest.raises(MeasureError, match="mode"):
        pulse.pulse_delay_s("Read")


@pytest.mark.parametrize("mode", ["write", "read"])
def test_sending_pad_carries_its_own_clamped_receiver_when_given(monkeypatch, mode):
    monkeypatch.setattr(spice, "corner_header", lambda *args, **kwargs: "* corner\n")
    monkeypatch.setattr(spice, "cell_netlist", lambda: "* cells\n")
    own = TapLoad(123e-15, 563.0, 4e9)
    text, _, _ = pulse.deck(CODES, TapLoad(36.8e-15, 82.5, 4e9), VDD_V, 16, mode, own)
    lines = text.splitlines()
    assert ".param rx_own_f=1.23e-13 rx_own_ohm=563" in lines
    assert "Crx_own pad pad_own {rx_own_f}" in lines and "Rrx_own pad_own 0 {rx_own_ohm}" in lines
    assert not any("rx_own" in line for line in deck_lines(mode, monkeypatch))
