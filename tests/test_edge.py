import numpy as np
import pytest
from ramps import nrz

from heath import edge
from heath.measure import MeasureError
from heath.prbs import edges as pattern_edges
from heath.prbs import prbs7

UI_S = 125e-12
PS = 1e-12
T0_S = 0.3e-9
LOW_V = 0.175
HIGH_V = 0.525
BITS = prbs7(40, 0x5A)


def burst(rise_s, fall_s, shifts_s=None, slow=None):
    stop_s = T0_S + (len(BITS) + 2) * UI_S
    return nrz(BITS, UI_S, T0_S, stop_s, LOW_V, HIGH_V, rise_s, fall_s, shifts_s=shifts_s, slow=slow)


def window():
    return T0_S - UI_S / 2, T0_S + (len(BITS) + 1) * UI_S


# levels

def test_levels_are_the_settled_rails():
    time_s, volts = burst(25 * PS, 25 * PS)
    low_v, high_v = edge.levels(time_s, volts, *window())
    assert low_v == pytest.approx(LOW_V, abs=1e-6)
    assert high_v == pytest.approx(HIGH_V, abs=1e-6)


def test_levels_ignore_short_overshoot():
    time_s, volts = burst(25 * PS, 25 * PS)
    volts = volts.copy()
    volts[np.argmax(volts > LOW_V + 0.9 * (HIGH_V - LOW_V))] += 0.1
    low_v, high_v = edge.levels(time_s, volts, *window())
    assert high_v == pytest.approx(HIGH_V, abs=1e-6)


# edge widths

@pytest.mark.parametrize("rise_ps, fall_ps", [(25, 35), (35, 25)])
def test_linear_ramps_give_sixty_percent_in_both_orders(rise_ps, fall_ps):
    time_s, volts = burst(rise_ps * PS, fall_ps * PS)
    edges = edge.transitions(time_s, volts, *window())
    figures = edge.summary_ps(edges)
    assert figures["edge_rise_ps"] == pytest.approx(0.6 * rise_ps, abs=0.02)
    assert figures["edge_fall_ps"] == pytest.approx(0.6 * fall_ps, abs=0.02)
    assert figures["edge_min_ps"] == pytest.approx(0.6 * min(rise_ps, fall_ps), abs=0.02)
    assert figures["edge_max_ps"] == pytest.approx(0.6 * max(rise_ps, fall_ps), abs=0.02)
    assert len(edges) == len(pattern_edges(BITS, UI_S, T0_S))


@pytest.mark.parametrize("index", [0, -1])
def test_one_slow_edge_sets_the_largest_wherever_it_is(index):
    count = len(pattern_edges(BITS, UI_S, T0_S))
    time_s, volts = burst(25 * PS, 25 * PS, slow=(index % count, 40 * PS))
    figures = edge.summary_ps(edge.transitions(time_s, volts, *window()))
    assert figures["edge_max_ps"] == pytest.approx(24.0, abs=0.02)
    assert figures["edge_min_ps"] == pytest.approx(15.0, abs=0.02)


def test_exponential_edge_is_tau_ln4():
    tau_s = 10 * PS
    time_s = np.arange(0, 1e-9, 0.1 * PS)
    volts = np.where(time_s < 200 * PS, LOW_V,
                     HIGH_V - (HIGH_V - LOW_V) * np.exp(-(time_s - 200 * PS) / tau_s))
    fall = time_s >= 600 * PS
    volts[fall] = LOW_V + (volts[np.flatnonzero(fall)[0] - 1] - LOW_V) * np.exp(-(time_s[fall] - 600 * PS) / tau_s)
    edges = edge.transitions(time_s, volts, 100 * PS, 900 * PS, LOW_V, HIGH_V)
    assert [item.polarity for item in edges] == [1, -1]
    for item in edges:
        assert item.width_s == pytest.approx(tau_s * np.log(4), rel=1e-3)


# jitter

def test_jitter_is_the_spread_of_crossings_about_the_grid():
    count = len(pattern_edges(BITS, UI_S, T0_S))
    shifts_s = [0.0] * count
    shifts_s[3] = 1.5 * PS
    shifts_s[count - 2] = -1.5 * PS
    time_s, volts = burst(25 * PS, 25 * PS, shifts_s=shifts_s)
    jitter_s = edge.jitter_s(time_s, volts, UI_S, *window(), LOW_V, HIGH_V)
    assert jitter_s == pytest.approx(3.0 * PS, abs=0.01 * PS)


def test_clean_burst_has_no_jitter():
    time_s, volts = burst(25 * PS, 25 * PS)
    assert edge.jitter_s(time_s, volts, UI_S, *window(), LOW_V, HIGH_V) < 0.01 * PS


# launched wave

@pytest.mark.parametrize("forward_v, backward_v", [(0.1, 0.02), (0.02, 0.1), (-0.1, 0.03)])
def test_incident_wave_drops_the_backward_wave(forward_v, backward_v):
    z0_ohm = 75.0
    reference_v = np.full(3, 0.35)
    volts = reference_v + forward_v + backward_v
    current_a = np.full(3, (forward_v - backward_v) / z0_ohm)
    launched = edge.incident_wave(volts, reference_v, current_a, z0_ohm)
    assert launched == pytest.approx(reference_v + forward_v, abs=1e-12)


def test_incident_wave_rejects_bad_input():
    with pytest.raises(MeasureError):
        edge.incident_wave([0.4, 0.5], 0.35, [1e-3], 75.0)
    with pytest.raises(MeasureError):
        edge.incident_wave([0.4, np.nan], 0.35, [1e-3, 1e-3], 75.0)
    with pytest.raises(MeasureError):
        edge.incident_wave([0.4, 0.5], 0.35, [1e-3, 1e-3], 0.0)
    with pytest.raises(MeasureError):
        edge.incident_wave([0.4, 0.5], [0.35, 0.35, 0.35], [1e-3, 1e-3], 75.0)


# bad input

def test_a_runt_transition_fails():
    time_s, volts = burst(25 * PS, 25 * PS)
    volts = volts.copy()
    # the first rise stops at 70% and falls back at the next transition
    (first_s, _), (second_s, _) = pattern_edges(BITS, UI_S, T0_S)[:2]
    inside = (time_s > first_s) & (time_s < second_s)
    volts[inside] = np.minimum(volts[inside], LOW_V + 0.7 * (HIGH_V - LOW_V))
    with pytest.raises(MeasureError, match="does not pass both"):
        edge.transitions(time_s, volts, *window(), LOW_V, HIGH_V)


def test_garbled_and_truncated_waveforms_fail():
    time_s, volts = burst(25 * PS, 25 * PS)
    with pytest.raises(MeasureError):
        edge.transitions(time_s, np.where(time_s > 1e-9, np.nan, volts), *window())
    with pytest.raises(MeasureError, match="outside the simulated span"):
        edge.transitions(time_s[: time_s.size // 2], volts[: time_s.size // 2], *window())
    with pytest.raises(MeasureError):
        edge.transitions(time_s, volts[:-1], *window())
    with pytest.raises(MeasureError, match="no transition"):
        edge.levels(time_s, np.full(time_s.size, LOW_V), *window())
    with pytest.raises(MeasureError, match="not above"):
        edge.transitions(time_s, volts, *window(), HIGH_V, LOW_V)


def test_summary_needs_both_directions():
    with pytest.raises(MeasureError, match="both are needed"):
        edge.summary_ps([edge.Edge(1e-9, 1, 20 * PS)])
    with pytest.raises(MeasureError, match="both are needed"):
        edge.summary_ps([])
