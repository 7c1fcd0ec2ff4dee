import numpy as np
import pytest

from heath.measure import (
    MeasureError,
    align_and_compare,
    crossings,
    edge_spread_ps,
    energy_per_bit_pj,
    eye_centre_s,
    eye_height_v,
    eye_width_ui,
    pulse_heights,
    pulse_peaks,
    sample,
    sampling_position_ps,
)
from heath.prbs import edges, prbs7

UI_S = 125e-12
PS = 1e-12


def nrz(bits, t0_s, jitter_s, low_v=0.0, high_v=0.7, edge_s=20e-12):
    """Corner points of an NRZ pattern whose k-th transition is moved by jitter_s[k]."""
    time_s = [0.0]
    volts = [low_v]
    for (edge_time_s, polarity), shift_s in zip(edges(bits, UI_S, t0_s), jitter_s):
        before, after = (low_v, high_v) if polarity > 0 else (high_v, low_v)
        time_s += [edge_time_s + shift_s - edge_s / 2, edge_time_s + shift_s + edge_s / 2]
        volts += [before, after]
    time_s.append(t0_s + (len(bits) + 2) * UI_S)
    volts.append(volts[-1])
    return np.array(time_s), np.array(volts)


def jitter(bits, t0_s, early_rising_s, late_falling_s):
    """Small jitter on every edge, with the earliest on a rising edge and the latest on a falling one."""
    polarities = [polarity for _, polarity in edges(bits, UI_S, t0_s)]
    shifts_s = [[0.0, 5 * PS, -5 * PS, 3 * PS][index % 4] for index in range(len(polarities))]
    shifts_s[polarities.index(1, 10)] = early_rising_s
    shifts_s[polarities.index(-1, 20)] = late_falling_s
    return shifts_s


# crossings

def test_crossings_interpolate_and_direction():
    time_s = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 1.0, 0.0])

    times_s, directions = crossings(time_s, volts, 0.25)
    assert np.allclose(times_s, [0.25e-9, 1.75e-9], rtol=1e-12)
    assert directions.tolist() == [1, -1]

    times_s, directions = crossings(time_s, 1 - volts, 0.25)
    assert np.allclose(times_s, [0.75e-9, 1.25e-9], rtol=1e-12)
    assert directions.tolist() == [-1, 1]


def test_crossings_sample_on_level_counts_once():
    times_s, directions = crossings([0, 1, 2, 3, 4], [-1, 0, 1, 0, -1], 0.0)
    assert times_s.tolist() == [1.0, 3.0]
    assert directions.tolist() == [1, -1]


@pytest.mark.parametrize("time_s, volts", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([1, 1], [0, 1]),
])
def test_crossings_reject_bad_waveforms(time_s, volts):
    with pytest.raises(MeasureError):
        crossings(time_s, volts, 0.5)


# eye width

def test_eye_width_known_spread():
    bits = prbs7(127)
    t0_s = 1040 * PS
    time_s, volts = nrz(bits, t0_s, jitter(bits, t0_s, -10 * PS, 15 * PS))
    stop_s = t0_s + 127 * UI_S

    # crossings sit at phases 30 to 55 ps, so 25 ps of the 125 ps UI are spread
    assert eye_width_ui(time_s, volts, 0.35, UI_S, 0.0, stop_s) == pytest.approx(0.8, abs=1e-9)
    assert eye_centre_s(time_s, volts, 0.35, UI_S, 0.0, stop_s) == pytest.approx(105 * PS, abs=1e-18)


def test_eye_width_across_fold_boundary():
    bits = prbs7(127)
    t0_s = 1000 * PS
    time_s, volts = nrz(bits, t0_s, jitter(bits, t0_s, -12 * PS, 8 * PS))
    stop_s = t0_s + 127 * UI_S

    # phases run from 113 ps through the UI boundary to 8 ps
    assert eye_width_ui(time_s, volts, 0.35, UI_S, 0.0, stop_s) == pytest.approx(0.84, abs=1e-9)
    assert eye_centre_s(time_s, volts, 0.35, UI_S, 0.0, stop_s) == pytest.approx(60.5 * PS, abs=1e-18)


def test_eye_width_clean_pattern_is_open():
    bits = prbs7(127)
    time_s, volts = nrz(bits, 500 * PS, [0.0] * 127)
    assert eye_width_ui(time_s, volts, 0.35, UI_S, 0.0, time_s[-1]) == pytest.approx(1.0, abs=1e-9)


def test_eye_width_window_only():
    bits = prbs7(127)
    t0_s = 1040 * PS
    shifts_s = jitter(bits, t0_s, -10 * PS, 15 * PS)
    time_s, volts = nrz(bits, t0_s, shifts_s)

    # the two outlying edges lie before this window
    edge_times_s = [time for time, _ in edges(bits, UI_S, t0_s)]
    start_s = max(edge_times_s[shifts_s.index(-10 * PS)], edge_times_s[shifts_s.index(15 * PS)]) + UI_S / 2
    width_ui = eye_width_ui(time_s, volts, 0.35, UI_S, start_s, t0_s + 127 * UI_S)
    assert width_ui == pytest.approx(1 - 10 / 125, abs=1e-9)


def test_eye_width_rejects_bad_input():
    bits = prbs7(127)
    time_s, volts = nrz(bits, 500 * PS, [0.0] * 127)
    with pytest.raises(MeasureError, match="crossings"):
        eye_width_ui(time_s, volts, 0.35, UI_S, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="outside"):
        eye_width_ui(time_s, volts, 0.35, UI_S, 0.0, time_s[-1] + UI_S)
    with pytest.raises(MeasureError):
        eye_width_ui(time_s, volts, 0.35, UI_S, 5e-9, 4e-9)
    with pytest.raises(MeasureError):
        eye_width_ui(time_s, volts, 0.35, 0.0, 0.0, time_s[-1])
    with pytest.raises(MeasureError, match="crossings"):
        eye_width_ui(time_s, volts, 0.9, UI_S, 0.0, time_s[-1])
    volts[3] = np.nan
    with pytest.raises(MeasureError):
        eye_width_ui(time_s, volts, 0.35, UI_S, 0.0, time_s[-1])


def test_eye_width_needs_its_least_crossings_inside_the_waveform():
    bits = prbs7(127)
    time_s, volts = nrz(bits, 500 * PS, [0.0] * 127)
    times_s, _ = crossings(time_s, volts, 0.35)
    stop_s = (times_s[9] + times_s[10]) / 2
    with pytest.raises(MeasureError, match="10 crossings"):
        eye_width_ui(time_s, volts, 0.35, UI_S, 0.0, stop_s)
    assert eye_width_ui(time_s, volts, 0.35, UI_S, 0.0, stop_s, min_crossings=10) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="outside"):
        eye_width_ui(time_s, volts, 0.35, UI_S, time_s[0] - UI_S, time_s[-1])


def test_edge_spread_known_answer():
    bits = prbs7(127)
    t0_s = 1040 * PS
    time_s, volts = nrz(bits, t0_s, jitter(bits, t0_s, -10 * PS, 15 * PS))
    assert edge_spread_ps(time_s, volts, 0.35, UI_S, 0.0, t0_s + 127 * UI_S) == pytest.approx(25.0, abs=1e-6)
    with pytest.raises(MeasureError, match="crossings"):
        edge_spread_ps(time_s, volts, 0.9, UI_S, 0.0, t0_s + 127 * UI_S)


# sampling position

def square_clock(edges_s, stop_s, high_v=0.7, edge_s=10e-12):
    """A clock that toggles at each of edges_s, starting low."""
    time_s = [0.0]
    volts = [0.0]
    level = 0.0
    for edge_time_s in edges_s:
        time_s += [edge_time_s - edge_s / 2, edge_time_s + edge_s / 2]
        volts += [level, high_v - level]
        level = high_v - level
    time_s.append(stop_s)
    volts.append(level)
    return np.array(time_s), np.array(volts)


@pytest.mark.parametrize("offset_ps, expected_ps", [(10, 10), (-20, -20), (70, -55)])
def test_sampling_position_known_answer(offset_ps, expected_ps):
    bits = prbs7(127)
    t0_s = 1040 * PS
    data_time_s, data_v = nrz(bits, t0_s, jitter(bits, t0_s, -10 * PS, 15 * PS))
    stop_s = t0_s + 127 * UI_S

    # the eye centre sits at a phase of 105 ps, and the clock toggles once a UI
    clock_edges_s = 105 * PS + offset_ps * PS + np.arange(10, 130) * UI_S
    clock_time_s, clock_v = square_clock(clock_edges_s, data_time_s[-1])
    time_s = np.union1d(data_time_s, clock_time_s)
    data_v = np.interp(time_s, data_time_s, data_v)
    clock_v = np.interp(time_s, clock_time_s, clock_v)
    position_ps = sampling_position_ps(time_s, data_v, clock_v, 0.35, UI_S, 0.0, stop_s)
    assert position_ps == pytest.approx(expected_ps, abs=1e-6)


@pytest.mark.parametrize("offset_ps, falling_ps", [(10, 6), (-20, -6)])
def test_sampling_position_counts_both_clock_edges(offset_ps, falling_ps):
    bits = prbs7(127)
    t0_s = 1040 * PS
    data_time_s, data_v = nrz(bits, t0_s, jitter(bits, t0_s, -10 * PS, 15 * PS))
    stop_s = t0_s + 127 * UI_S

    # rising clock edges at the offset, falling ones falling_ps after them, and one rising edge 24 ps late
    slots = np.arange(10, 130)
    clock_edges_s = 105 * PS + offset_ps * PS + slots * UI_S + np.where(slots % 2, falling_ps * PS, 0.0)
    clock_edges_s[40] += 24 * PS
    clock_time_s, clock_v = square_clock(clock_edges_s, data_time_s[-1])
    time_s = np.union1d(data_time_s, clock_time_s)
    data_v = np.interp(time_s, data_time_s, data_v)
    clock_v = np.interp(time_s, clock_time_s, clock_v)
    position_ps = sampling_position_ps(time_s, data_v, clock_v, 0.35, UI_S, 0.0, stop_s)
    assert position_ps == pytest.approx(offset_ps + falling_ps / 2 + 24 / 120, abs=1e-6)


def test_sampling_position_rejects_a_dead_clock_and_bad_input():
    bits = prbs7(127)
    time_s, data_v = nrz(bits, 1040 * PS, [0.0] * 127)
    with pytest.raises(MeasureError, match="clock"):
        sampling_position_ps(time_s, data_v, np.zeros_like(data_v), 0.35, UI_S, 0.0, time_s[-1])
    with pytest.raises(MeasureError):
        sampling_position_ps(time_s, data_v, data_v[:-1], 0.35, UI_S, 0.0, time_s[-1])
    clock_v = data_v.copy()
    clock_v[4] = np.nan
    with pytest.raises(MeasureError):
        sampling_position_ps(time_s, data_v, clock_v, 0.35, UI_S, 0.0, time_s[-1])


# sampling

def test_sample_bits_and_margin():
    bits = prbs7(40)
    t0_s = 200 * PS
    time_s, volts = nrz(bits, t0_s, [0.0] * 40, low_v=0.1, high_v=0.6)
    centres_s = t0_s + (np.arange(40) + 0.5) * UI_S

    received, margin_v = sample(time_s, volts, centres_s, 0.3)
    assert received.tolist() == bits.tolist()
    assert margin_v == pytest.approx(0.2, abs=1e-12)

    received, margin_v = sample(time_s, volts, centres_s, 0.4)
    assert received.tolist() == bits.tolist()
    assert margin_v == pytest.approx(0.2, abs=1e-12)


def test_sample_rejects_edge_and_span():
    bits = prbs7(40)
    t0_s = 200 * PS
    time_s, volts = nrz(bits, t0_s, [0.0] * 40)
    first_edge_s = edges(bits, UI_S, t0_s)[0][0]

    with pytest.raises(MeasureError, match="mV"):
        sample(time_s, volts, [first_edge_s], 0.35)
    with pytest.raises(MeasureError, match="mV"):
        sample(time_s, volts, [first_edge_s + 0.2 * PS], 0.35, min_margin_v=0.01)
    with pytest.raises(MeasureError, match="outside"):
        sample(time_s, volts, [time_s[-1] + 1 * PS], 0.35)
    with pytest.raises(MeasureError):
        sample(time_s, volts, [], 0.35)


@pytest.mark.parametrize("ones_v, zeros_v", [
    ([0.55, 0.62, 0.60], [0.12, 0.05, 0.20]),
    ([0.62, 0.60, 0.55], [0.20, 0.12, 0.05]),
])
def test_eye_height_picks_worst_in_any_order(ones_v, zeros_v):
    values_v = [value for pair in zip(ones_v, zeros_v) for value in pair]
    bits = [1, 0] * 3
    time_s = np.arange(len(values_v)) * UI_S
    assert eye_height_v(time_s, values_v, time_s, bits) == pytest.approx(0.35, abs=1e-12)
    assert eye_height_v(time_s, values_v, time_s, [1 - bit for bit in bits]) == pytest.approx(-0.57, abs=1e-12)


def test_eye_height_needs_both_rails():
    time_s = np.arange(4) * UI_S
    with pytest.raises(MeasureError):
        eye_height_v(time_s, [0.6, 0.6, 0.6, 0.6], time_s, [1, 1, 1, 1])


# alignment

def test_align_known_shift_and_errors():
    sent = prbs7(127)
    received = np.concatenate((np.zeros(5, dtype=np.uint8), sent[:-5]))
    for index in (20, 50, 100):
        received[index] ^= 1
    assert align_and_compare(received, sent, 10) == (3, 122, 5)


def test_align_negative_shift():
    sent = prbs7(127)
    assert align_and_compare(sent[4:], sent, 10) == (0, 123, -4)


@pytest.mark.parametrize("value", [0, 1])
def test_align_constant_stream_never_passes(value):
    with pytest.raises(MeasureError, match="all"):
        align_and_compare(np.full(127, value), prbs7(127), 10)


def test_align_tie_is_ambiguous():
    pattern = np.tile([0, 1], 64)
    with pytest.raises(MeasureError, match="tie"):
        align_and_compare(pattern, pattern, 4)


def test_align_rejects_short_overlap_and_bad_bits():
    sent = prbs7(127)

    # a shift of 8 leaves exactly the 32 bits needed, one of 9 leaves 31
    assert align_and_compare(sent[:40], sent[:40], 8) == (0, 40, 0)
    with pytest.raises(MeasureError, match="31 bits"):
        align_and_compare(sent[:40], sent[:40], 9)
    with pytest.raises(MeasureError, match="compare"):
        align_and_compare(sent[:40], sent, 10)
    with pytest.raises(MeasureError):
        align_and_compare(np.array([0, 1, 2] * 20), sent, 2)
    with pytest.raises(MeasureError):
        align_and_compare([], sent, 2)
    with pytest.raises(MeasureError):
        align_and_compare(sent, sent, -1)


# pulse heights

def pulse_train(amplitudes_v, baseline_v):
    time_s = np.arange(0, 1100) * PS
    edge_times_s = [200 * PS, 400 * PS, 600 * PS, 800 * PS]
    pad_v = np.array(baseline_v, dtype=float) * np.ones_like(time_s)
    for edge_time_s, amplitude_v in zip(edge_times_s, amplitudes_v):
        pad_v = pad_v + amplitude_v * np.exp(-0.5 * ((time_s - edge_time_s - 30 * PS) / (8 * PS)) ** 2)
    polarities = [1 if amplitude_v > 0 else -1 for amplitude_v in amplitudes_v]
    return time_s, pad_v, list(zip(edge_times_s, polarities))


@pytest.mark.parametrize("amplitudes_v", [
    [0.060, -0.050, 0.045, -0.070],
    [0.045, -0.070, 0.060, -0.050],
])
def test_pulse_heights_smallest_of_each_polarity(amplitudes_v):
    time_s, pad_v, pad_edges = pulse_train(amplitudes_v, 0.35)
    rise_v, fall_v = pulse_heights(time_s, pad_v, 0.35, pad_edges)
    assert rise_v == pytest.approx(0.045, rel=1e-6)
    assert fall_v == pytest.approx(0.050, rel=1e-6)


def test_pulse_peaks_each_edge():
    time_s, pad_v, pad_edges = pulse_train([0.060, -0.050, 0.045, -0.070], 0.0)
    peaks_v = pulse_peaks(time_s, pad_v, pad_edges, 100 * PS)
    assert peaks_v == pytest.approx([0.060, 0.050, 0.045, 0.070], rel=1e-6)
    with pytest.raises(MeasureError):
        pulse_peaks(time_s, pad_v, pad_edges, 0.0)
    with pytest.raises(MeasureError, match="pair"):
        pulse_peaks(time_s, pad_v, [(200 * PS,)], 100 * PS)


def test_pulse_heights_follow_baseline_array():
    time_s = np.arange(0, 1100) * PS
    baseline_v = 0.30 + 0.1 * time_s / time_s[-1]
    _, pad_v, pad_edges = pulse_train([0.060, -0.050, 0.045, -0.070], baseline_v)
    rise_v, fall_v = pulse_heights(time_s, pad_v, baseline_v, pad_edges)
    assert rise_v == pytest.approx(0.045, rel=1e-6)
    assert fall_v == pytest.approx(0.050, rel=1e-6)


def test_pulse_heights_swapped_polarity_reads_no_pulse():
    time_s, pad_v, pad_edges = pulse_train([0.060, -0.050, 0.045, -0.070], 0.35)
    swapped = [(edge_time_s, -polarity) for edge_time_s, polarity in pad_edges]
    rise_v, fall_v = pulse_heights(time_s, pad_v, 0.35, swapped)
    assert rise_v < 1e-6 and fall_v < 1e-6


def test_pulse_heights_reject_bad_input():
    time_s, pad_v, pad_edges = pulse_train([0.060, -0.050, 0.045, -0.070], 0.35)
    with pytest.raises(MeasureError, match="falling"):
        pulse_heights(time_s, pad_v, 0.35, [edge for edge in pad_edges if edge[1] > 0])
    with pytest.raises(MeasureError, match="rising"):
        pulse_heights(time_s, pad_v, 0.35, [edge for edge in pad_edges if edge[1] < 0])
    with pytest.raises(MeasureError, match="outside"):
        pulse_heights(time_s, pad_v, 0.35, pad_edges + [(1050 * PS, 1)])
    with pytest.raises(MeasureError, match="polarity"):
        pulse_heights(time_s, pad_v, 0.35, pad_edges + [(500 * PS, 0)])
    with pytest.raises(MeasureError):
        pulse_heights(time_s, pad_v, np.full(10, 0.35), pad_edges)
    with pytest.raises(MeasureError):
        pulse_heights(time_s, pad_v, 0.35, [])
    pad_v[500] = np.inf
    with pytest.raises(MeasureError):
        pulse_heights(time_s, pad_v, 0.35, pad_edges)


# energy per bit

def supply_waveforms():
    # a 7 ps grid puts neither window end on a sample
    time_s = np.arange(0, 4001e-12, 7e-12)
    steady_a = np.full_like(time_s, -2e-3)
    ramp_a = -1e-3 * time_s / 1e-9
    return time_s, steady_a, ramp_a


def test_energy_known_answer():
    time_s, steady_a, ramp_a = supply_waveforms()

    # 0.7 V x 2 mA x 2 ns plus 0.7 V x 4 pC, over 16 bits
    energy_pj = energy_per_bit_pj(time_s, {"vdd": steady_a, "vddq": ramp_a}, 0.7, 1e-9, 3e-9, 16)
    assert energy_pj == pytest.approx(0.35, rel=1e-9)

    energy_pj = energy_per_bit_pj(time_s, [steady_a, ramp_a], [0.7, 0.35], 1e-9, 3e-9, 16)
    assert energy_pj == pytest.approx(0.2625, rel=1e-9)

    energy_pj = energy_per_bit_pj(time_s, {"vdd": steady_a}, {"vdd": np.full_like(time_s, 0.7)}, 1e-9, 3e-9, 8)
    assert energy_pj == pytest.approx(0.35, rel=1e-9)


def test_energy_sign_convention():
    time_s, steady_a, _ = supply_waveforms()

    # a source that absorbs current reads positive and takes energy back
    absorbing_a = np.full_like(time_s, 1e-3)
    energy_pj = energy_per_bit_pj(time_s, [steady_a, absorbing_a], 0.7, 1e-9, 3e-9, 16)
    assert energy_pj == pytest.approx(0.0875, rel=1e-9)

    with pytest.raises(MeasureError, match="sign"):
        energy_per_bit_pj(time_s, [-steady_a], 0.7, 1e-9, 3e-9, 16)


def test_energy_rejects_bad_input():
    time_s, steady_a, ramp_a = supply_waveforms()
    with pytest.raises(MeasureError, match="outside"):
        energy_per_bit_pj(time_s, [steady_a], 0.7, 1e-9, 5e-9, 16)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(time_s, [steady_a], 0.7, 1e-9, 3e-9, 0)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(time_s, [steady_a[:-1]], 0.7, 1e-9, 3e-9, 16)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(time_s, [], 0.7, 1e-9, 3e-9, 16)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(time_s, {"vdd": steady_a}, {"vddq": 0.7}, 1e-9, 3e-9, 16)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(time_s, [steady_a, ramp_a], [0.7], 1e-9, 3e-9, 16)
    steady_a[100] = np.nan
    with pytest.raises(MeasureError):
        energy_per_bit_pj(time_s, [steady_a], 0.7, 1e-9, 3e-9, 16)
