import numpy as np
import pytest

from heath import spine
from heath.spine import SpineError

PS = 1e-12
VDD = 0.7
TIME_S = np.arange(0, 400.5, 0.5) * PS
RISE_S = 50 * PS
FALL_S = 175 * PS


def pulse(rise_at_s, fall_at_s, rise_edge_s, fall_edge_s):
    """Rail-to-rail high pulse whose 20 to 80% edges are exactly those given, centred on their times."""
    rise_full_s = rise_edge_s / 0.6
    fall_full_s = fall_edge_s / 0.6
    up = np.clip((TIME_S - rise_at_s) / rise_full_s + 0.5, 0, 1)
    down = np.clip((TIME_S - fall_at_s) / fall_full_s + 0.5, 0, 1)
    return VDD * (up - down)


def waves(tap_delays_s, input_delays_s, edges_s=None):
    latch_v = pulse(RISE_S, FALL_S, 10 * PS, 10 * PS)
    edges_s = edges_s or [(20 * PS, 16 * PS)] * spine.BITS
    taps_v = [pulse(RISE_S + rise_s, FALL_S + fall_s, *edge_s)
              for (rise_s, fall_s), edge_s in zip(tap_delays_s, edges_s)]
    inputs_v = [pulse(RISE_S + rise_s, FALL_S + fall_s, 8 * PS, 8 * PS) for rise_s, fall_s in input_delays_s]
    return latch_v, taps_v, inputs_v


def test_known_delays_and_edges():
    taps = [((27 - bit) * PS, (25 - bit) * PS) for bit in range(8)]
    inputs = [((37 - bit) * PS, (36 - bit) * PS) for bit in range(8)]
    edges = [((22 - bit) * PS, (18 - bit / 2) * PS) for bit in range(8)]
    latch_v, taps_v, inputs_v = waves(taps, inputs, edges)
    result = spine.figures(TIME_S, latch_v, taps_v, inputs_v, VDD)
    assert result.tap_rise_delay_s == pytest.approx([rise for rise, _ in taps], abs=0.01 * PS)
    assert result.tap_fall_delay_s == pytest.approx([fall for _, fall in taps], abs=0.01 * PS)
    assert result.input_rise_delay_s == pytest.approx([rise for rise, _ in inputs], abs=0.01 * PS)
    assert result.input_fall_delay_s == pytest.approx([fall for _, fall in inputs], abs=0.01 * PS)
    assert result.tap_rise_edge_s == pytest.approx([rise for rise, _ in edges], abs=0.05 * PS)
    assert result.tap_fall_edge_s == pytest.approx([fall for _, fall in edges], abs=0.05 * PS)


@pytest.mark.parametrize("rise_ps, fall_ps", [(24, 18), (18, 24)])
def test_largest_edge_of_either_direction(rise_ps, fall_ps):
    edges = [(15 * PS, 15 * PS)] * 8
    edges[0] = (rise_ps * PS, fall_ps * PS)
    latch_v, taps_v, inputs_v = waves([(20 * PS, 20 * PS)] * 8, [(30 * PS, 30 * PS)] * 8, edges)
    figures = spine.summary(spine.figures(TIME_S, latch_v, taps_v, inputs_v, VDD))
    assert figures["edge_max_ps"] == pytest.approx(24, abs=0.05)
    assert figures["farthest_rise_edge_ps"] == pytest.approx(rise_ps, abs=0.05)
    assert figures["farthest_fall_edge_ps"] == pytest.approx(fall_ps, abs=0.05)


def test_wire_delays_against_the_strobe_bit():
    rise_s = np.array([37, 36, 34, 30, 31, 34, 36, 38]) * PS
    fall_s = np.array([39, 37, 35, 31, 31, 35, 37, 38]) * PS
    wires_s = spine.wire_delays_s(rise_s, fall_s)
    assert wires_s == pytest.approx(np.array([7.5, 6, 4, 0, 0.5, 4, 6, 7.5]) * PS)
    assert spine.wire_delays_s(rise_s, fall_s, reference=0)[0] == 0
    assert spine.wire_delays_s(rise_s, fall_s, reference=0)[3] == pytest.approx(-7.5 * PS)


def test_wire_delays_need_every_bit():
    with pytest.raises(SpineError):
        spine.wire_delays_s(np.ones(7) * PS, np.ones(7) * PS)
    with pytest.raises(ValueError):
        spine.wire_delays_s(np.full(8, np.nan), np.ones(8) * PS)


def test_tap_that_falls_first_fails():
    latch_v, taps_v, inputs_v = waves([(20 * PS, 20 * PS)] * 8, [(30 * PS, 30 * PS)] * 8)
    taps_v[5] = VDD - taps_v[5]
    with pytest.raises(SpineError):
        spine.figures(TIME_S, latch_v, taps_v, inputs_v, VDD)


def test_edge_that_never_reaches_80_percent_fails():
    latch_v, taps_v, inputs_v = waves([(20 * PS, 20 * PS)] * 8, [(30 * PS, 30 * PS)] * 8)
    taps_v[0] = np.minimum(taps_v[0], 0.7 * VDD)
    with pytest.raises(SpineError):
        spine.figures(TIME_S, latch_v, taps_v, inputs_v, VDD)


def test_missing_tap_and_truncated_run_fail():
    latch_v, taps_v, inputs_v = waves([(20 * PS, 20 * PS)] * 8, [(30 * PS, 30 * PS)] * 8)
    with pytest.raises(SpineError):
        spine.figures(TIME_S, latch_v, taps_v[:7], inputs_v[:7], VDD)
    cut = TIME_S < 190 * PS
    with pytest.raises(SpineError):
        spine.figures(TIME_S[cut], latch_v[cut], [tap[cut] for tap in taps_v], [wave[cut] for wave in inputs_v], VDD)
