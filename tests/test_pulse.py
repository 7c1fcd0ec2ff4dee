import numpy as np
import pytest

from heath import pulse
from heath.measure import MeasureError
from heath.prbs import edges as pattern_edges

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
