import importlib.util
import math

import numpy as np
import pytest

from heath import model, prbs
from heath.model import Codes, Model, ModelError
from conftest import PEAK_S, PS, TIME_S, UI_S, make_blocks, triangle, two_tap

NOISE_1E12_V = model.Q_1E12 * 0.5e-3

BENCH = importlib.util.spec_from_file_location("model_bench", model.__file__.replace("heath/model.py", "benches/model.py"))
bench = importlib.util.module_from_spec(BENCH)
BENCH.loader.exec_module(bench)


def codes_at(threshold=10, delay=24):
    return Codes.uniform(threshold_up=threshold, threshold_dn=threshold, delay=delay)


def two_tap_blocks(post_v, **fields):
    rise_v = two_tap(50e-3, post_v)
    return make_blocks(victim_rise_v=rise_v, victim_fall_v=-rise_v, strobe_rise_v=rise_v, strobe_fall_v=-rise_v, **fields)


def test_q_at_1e12():
    assert model.Q_1E12 == pytest.approx(7.034, abs=1e-3)


def test_two_tap_worst_pattern_is_a_fall_one_bit_before():
    margins = Model(two_tap_blocks(6e-3)).margins(codes_at())
    rising = margins.sides[1]
    assert rising.pulse_min_v == pytest.approx(44e-3, abs=1e-9)
    assert rising.pulse_max_v == pytest.approx(50e-3, abs=1e-9)
    # on a low bit after a low one the post tap can only come from a fall
    assert rising.disturbance_v == pytest.approx(0.0, abs=1e-9)
    bits = rising.worst_bits[rising.cursor - 2:rising.cursor + 1]
    assert bits.tolist() == [1, 0, 1]
    falling = margins.sides[-1]
    assert falling.worst_bits[falling.cursor - 2:falling.cursor + 1].tolist() == [0, 1, 0]


def test_two_tap_voltage_margin_in_closed_form():
    # threshold 18 mV: above 44 - 18 - 4 = 22 mV, below 18 - 0 mV, less the noise
    margins = Model(two_tap_blocks(6e-3)).margins(codes_at(threshold=9))
    assert margins.offset_v == 0
    assert margins.noise_v == pytest.approx(NOISE_1E12_V)
    assert margins.margin_v == pytest.approx(18e-3 - NOISE_1E12_V, abs=1e-9)
    assert margins.sides[1].above_v == pytest.approx(22e-3, abs=1e-9)


def test_negative_post_tap_cannot_shrink_a_pulse():
    # a rise can only follow a fall, whose post tap here adds to the pulse and disturbs a low bit
    margins = Model(two_tap_blocks(-6e-3)).margins(codes_at(threshold=9))
    assert margins.sides[1].pulse_min_v == pytest.approx(50e-3, abs=1e-9)
    assert margins.sides[1].pulse_max_v == pytest.approx(56e-3, abs=1e-9)
    assert margins.sides[1].disturbance_v == pytest.approx(6e-3, abs=1e-9)
    assert margins.margin_v == pytest.approx(12e-3 - NOISE_1E12_V, abs=1e-9)


def test_next_pulse_skirt_is_no_disturbance():
    # an 8 mV precursor a UI early: it lowers a pulse followed by a fall, but on a quiet low
    # bit it can only come from a rise, which makes that bit no longer quiet
    rise_v = two_tap(50e-3, 0.0) + triangle(PEAK_S - UI_S, 8e-3)
    margins = Model(make_blocks(victim_rise_v=rise_v, victim_fall_v=-rise_v)).margins(codes_at(threshold=9))
    assert margins.sides[1].pulse_min_v == pytest.approx(42e-3, abs=1e-9)
    assert margins.sides[1].pulse_max_v == pytest.approx(50e-3, abs=1e-9)
    assert margins.sides[1].disturbance_v == pytest.approx(0.0, abs=1e-9)


def test_two_tap_timing_margin_in_closed_form():
    margins = Model(two_tap_blocks(6e-3)).margins(codes_at(delay=24))

    # triangles cross 20 mV at 30 * 20 / 50 and 30 * 20 / 44 ps up their leading side
    early_s = PEAK_S - 30 * PS + 30 * PS * 20 / 50 + 30 * PS
    late_s = PEAK_S - 30 * PS + 30 * PS * 20 / 44 + 30 * PS
    assert margins.sides[1].edge_early_s == pytest.approx(early_s, abs=1e-15)
    assert margins.sides[1].edge_late_s == pytest.approx(late_s, abs=1e-15)
    assert margins.edge_spread_s == pytest.approx(late_s - early_s, abs=1e-15)

    half_s = (UI_S - (late_s - early_s)) / 2
    clock_s = late_s + (100 + 4 * 24) * PS
    offset_s = math.remainder(clock_s - (late_s + 10 * PS + half_s), UI_S)
    assert margins.sampling_offset_s[1] == pytest.approx(offset_s, abs=1e-15)

    rj_s = model.Q_1E12 * math.hypot(0.3 * PS, 0.3 * PS)
    assert margins.rj_s == pytest.approx(rj_s, rel=1e-6)
    assert margins.deskew_step_s == pytest.approx(4 * PS)
    setup_s = half_s + offset_s - 5 * PS
    hold_s = half_s - offset_s - 3 * PS
    assert margins.margin_s == pytest.approx(min(setup_s, hold_s) - rj_s - 2 * PS, abs=1e-15)
    assert margins.margin_ui == pytest.approx(margins.margin_s / UI_S)


def test_small_overdrive_makes_the_latest_edge():
    # 39 mV threshold: the largest pulse has 11 mV of overdrive (34.7 ps), the smallest 5 mV (42.67 ps)
    delays_s = np.array([60, 45, 38, 35, 32, 30]) * PS
    channel = Model(two_tap_blocks(6e-3, delay_s=delays_s, dac_step_up_v=2.6e-3, dac_step_dn_v=2.6e-3))
    margins = channel.margins(codes_at(threshold=15))
    early_s = PEAK_S - 30 * PS + 30 * PS * 39 / 50 + 34.7 * PS
    late_s = PEAK_S - 30 * PS + 30 * PS * 39 / 44 + (45 - 7 / 3) * PS
    assert margins.sides[1].edge_early_s == pytest.approx(early_s, abs=1e-15)
    assert margins.sides[1].edge_late_s == pytest.approx(late_s, abs=1e-15)
    assert margins.edge_spread_s == pytest.approx(late_s - early_s, abs=1e-15)


@pytest.mark.parametrize("early", [True, False])
def test_timing_margin_takes_the_smaller_side(early):
    # the clock sits 20 ps from the eye centre, towards the setup side or the hold side
    zero = Model(two_tap_blocks(6e-3)).margins(codes_at(delay=24))
    shift = -5 if early else 5
    moved = Model(two_tap_blocks(6e-3)).margins(codes_at(delay=24 + shift))
    side = moved.setup_side_s if early else moved.hold_side_s
    other = moved.hold_side_s if early else moved.setup_side_s
    assert side[1] < other[1]
    assert moved.margin_s == pytest.approx(side[1] - moved.rj_s - 2 * PS, abs=1e-15)
    assert moved.margin_s < zero.margin_s - 15 * PS


@pytest.mark.parametrize("rise_mv, fall_mv", [(50, 40), (40, 50)])
def test_smaller_polarity_sets_the_voltage_margin(rise_mv, fall_mv):
    blocks = make_blocks(victim_rise_v=triangle(PEAK_S, rise_mv * 1e-3), victim_fall_v=-triangle(PEAK_S, fall_mv * 1e-3))
    margins = Model(blocks).margins(codes_at())
    assert margins.margin_v == pytest.approx(40e-3 - 20e-3 - 4e-3 - NOISE_1E12_V, abs=1e-9)


@pytest.mark.parametrize("heights_mv", [(3, 1), (1, 3)])
def test_each_neighbour_counts_at_its_worst_alignment(heights_mv):
    rows = np.array([triangle(PEAK_S - 60 * PS, height * 1e-3, 40 * PS) for height in heights_mv])
    blocks = make_blocks(aggressor_rise_v=rows, aggressor_fall_v=-rows)
    both = Model(blocks).margins(codes_at()).sides[1]
    assert both.pulse_min_v == pytest.approx(46e-3, abs=1e-9)
    assert both.disturbance_v == pytest.approx(4e-3, abs=1e-9)
    for row in (0, 1):
        alone = Model(blocks, neighbours=(row,)).margins(codes_at()).sides[1]
        assert alone.pulse_min_v == pytest.approx(50e-3 - heights_mv[row] * 1e-3, abs=1e-9)


@pytest.mark.parametrize("dq_code, strobe_code", [(10, 1), (1, 10)])
def test_least_voltage_margin_over_dq_and_strobe(dq_code, strobe_code):
    # code 1 leaves 2 mV above a quiet line, under the noise at 1e-12; code 10 leaves 20 mV
    codes = codes_at(threshold=dq_code)
    codes.threshold_up[model.STROBE] = codes.threshold_dn[model.STROBE] = strobe_code
    channel = Model(make_blocks())
    margins = channel.margins(codes)
    assert margins.dq_margin_v == pytest.approx(2e-3 * dq_code - NOISE_1E12_V, abs=1e-9)
    assert margins.strobe_margin_v == pytest.approx(2e-3 * strobe_code - NOISE_1E12_V, abs=1e-9)
    assert margins.margin_v == pytest.approx(2e-3 - NOISE_1E12_V, abs=1e-9)
    printed = bench.figures(channel, codes, {}, margins)
    assert printed["margin_mv"] == pytest.approx((2e-3 - NOISE_1E12_V) * 1e3, abs=1e-6)
    assert printed["dq_margin_mv"] == pytest.approx(margins.dq_margin_v * 1e3)
    assert printed["strobe_margin_mv"] == pytest.approx(margins.strobe_margin_v * 1e3)


def test_strobe_pulse_under_its_threshold_closes_both_margins():
    # a 25 mV strobe pulse never reaches the strobe comparators at code 15 (30 mV)
    strobe_v = two_tap(25e-3, 0.0)
    channel = Model(make_blocks(strobe_rise_v=strobe_v, strobe_fall_v=-strobe_v))
    codes = codes_at()
    codes.threshold_up[model.STROBE] = codes.threshold_dn[model.STROBE] = 5
    open_margins = channel.margins(codes)
    assert open_margins.margin_v == pytest.approx(10e-3 - NOISE_1E12_V, abs=1e-9)
    assert open_margins.margin_ui > 0.3
    codes.threshold_up[model.STROBE] = codes.threshold_dn[model.STROBE] = 15
    margins = channel.margins(codes)
    assert margins.dq_margin_v == pytest.approx(open_margins.dq_margin_v)
    assert margins.margin_v == pytest.approx(25e-3 - 30e-3 - 4e-3 - NOISE_1E12_V, abs=1e-9)
    assert margins.margin_s == pytest.approx(-UI_S / 2 - margins.rj_s - 2 * PS, abs=1e-15)
    printed = bench.figures(channel, codes, {}, margins)
    assert printed["margin_ui"] == pytest.approx(margins.margin_s / UI_S)
    assert printed["margin_mv"] == pytest.approx(margins.margin_v * 1e3)


def test_strobe_jitter_in_the_timing_margin_and_the_eye_width():
    # a strobe pulse of half the data's slope: 0.5 mV of noise gives 0.6 ps against 0.3
    strobe_v = triangle(PEAK_S, 50e-3, 60 * PS)
    rise_v = two_tap(50e-3, 6e-3)
    channel = Model(make_blocks(victim_rise_v=rise_v, victim_fall_v=-rise_v, strobe_rise_v=strobe_v, strobe_fall_v=-strobe_v,
                                pulse_width_s=np.array([20, 40, 60]) * PS))
    margins = channel.margins(codes_at())
    assert margins.rj_s_rms == pytest.approx(0.3 * PS, rel=1e-6)
    assert margins.strobe_rj_s_rms == pytest.approx(0.6 * PS, rel=1e-6)
    rj_s = model.Q_1E12 * math.hypot(0.3 * PS, 0.6 * PS)
    assert margins.rj_s == pytest.approx(rj_s, rel=1e-6)
    setup_s, hold_s = margins.setup_side_s, margins.hold_side_s
    least_s = min(min(setup_s[sign], hold_s[sign]) for sign in (1, -1))
    assert margins.margin_s == pytest.approx(least_s - rj_s - 2 * PS, abs=1e-16)

    # jitter closes the eye from both of its edges
    spread_s = 30 * PS * 20 / 44 - 30 * PS * 20 / 50
    assert margins.edge_spread_s == pytest.approx(spread_s, abs=1e-16)
    assert margins.eye_width_s == pytest.approx(UI_S - spread_s - 2 * rj_s, abs=1e-16)
    printed = bench.figures(channel, codes_at(), {}, margins)
    assert printed["eye_width_1e12_ui"] == pytest.approx((UI_S - spread_s - 2 * rj_s) / UI_S, rel=1e-9)
    assert printed["rj_1e12_ps"] == pytest.approx(rj_s / PS, rel=1e-9)


def test_side_eye_height_from_the_smallest_pulse():
    # a rise after a fall carries the fall's -6 mV post tap as +6: pulses of 50 and 56 mV, 6 mV on a quiet bit
    channel = Model(two_tap_blocks(-6e-3))
    margins = channel.margins(codes_at(threshold=9))
    side = margins.sides[1]
    assert (side.pulse_min_v, side.pulse_max_v, side.disturbance_v) == pytest.approx((50e-3, 56e-3, 6e-3), abs=1e-9)
    assert side.eye_height_v == pytest.approx(44e-3, abs=1e-9)
    printed = bench.figures(channel, codes_at(threshold=9), {}, margins)
    assert printed["rise_eye_height_mv"] == pytest.approx(44.0, abs=1e-6)
    assert printed["fall_eye_height_mv"] == pytest.approx(44.0, abs=1e-6)


def asymmetric_blocks():
    """A 50 mV rise with a 6 mV post tap, a wider 40 mV fall with a 4 mV one, strobe fall 10 ps behind its rise."""
    codes = np.arange(9) * 8
    codes[-1] = 63
    rise_v = triangle(PEAK_S, 50e-3) + triangle(PEAK_S + UI_S, 6e-3)
    fall_v = -(triangle(PEAK_S, 40e-3, 40 * PS) + triangle(PEAK_S + UI_S, 4e-3))
    return make_blocks(victim_rise_v=rise_v, victim_fall_v=fall_v, strobe_codes=codes,
                       strobe_rise_delay_s=(100 + 4.0 * codes) * PS, strobe_fall_delay_s=(110 + 4.0 * codes) * PS)


def test_sampling_of_unequal_comparators_and_strobe_edges():
    channel = Model(asymmetric_blocks())
    codes = codes_at(threshold=10, delay=24)
    sides = channel.sides(codes, 0)

    # rise: 50 mV alone, 46 mV after a fall; fall: 40 mV alone, 40 - 6 mV after a rise (34 - 0.8 x
    # at x ps before the peak); 20 mV thresholds and 30 ps latch delay
    rise_early_s = PEAK_S - 30 * PS + 30 * PS * 20 / 50 + 30 * PS
    rise_late_s = PEAK_S - 30 * PS + 30 * PS * 20 / 46 + 30 * PS
    fall_early_s = PEAK_S - 20 * PS + 30 * PS
    fall_late_s = PEAK_S - 17.5 * PS + 30 * PS
    assert sides[1].edge_early_s == pytest.approx(rise_early_s, abs=1e-15)
    assert sides[1].edge_late_s == pytest.approx(rise_late_s, abs=1e-15)
    assert sides[-1].edge_early_s == pytest.approx(fall_early_s, abs=1e-15)
    assert sides[-1].edge_late_s == pytest.approx(fall_late_s, abs=1e-15)

    # the latest late edge is the rise's, the earliest early edge the fall's
    spread_s, offsets, setup, hold = channel.sampling(sides, channel.strobe_sides(codes), 24)
    assert spread_s == pytest.approx(rise_late_s - fall_early_s, abs=1e-15)
    half_s = (UI_S - spread_s) / 2
    centre_s = rise_late_s + 10 * PS + half_s
    strobe_edge_s = PEAK_S - 30 * PS + 30 * PS * 20 / 50 + 30 * PS
    for sign, path_ps in ((1, 196), (-1, 206)):
        offset_s = math.remainder(strobe_edge_s + path_ps * PS - centre_s, UI_S)
        assert offsets[sign] == pytest.approx(offset_s, abs=1e-15)
        assert setup[sign] == pytest.approx(half_s + offset_s - 5 * PS, abs=1e-15)
        assert hold[sign] == pytest.approx(half_s - offset_s - 3 * PS, abs=1e-15)
    assert offsets[-1] - offsets[1] == pytest.approx(10 * PS, abs=1e-15)

    # the timing margin is the smaller side of the worse strobe edge
    margins = channel.margins(codes)
    sides_s = [min(setup[sign], hold[sign]) for sign in (1, -1)]
    assert abs(sides_s[0] - sides_s[1]) > 5 * PS
    assert margins.margin_s == pytest.approx(min(sides_s) - margins.rj_s - margins.deskew_step_s / 2, abs=1e-15)


def test_unequal_strobe_delays_show_as_duty_error():
    codes = np.array([0, 8, 16, 24, 32, 40, 48, 56, 63])
    for rise_ps, fall_ps in ((100, 103), (103, 100)):
        blocks = make_blocks(strobe_rise_delay_s=(rise_ps + 4.0 * codes) * PS, strobe_fall_delay_s=(fall_ps + 4.0 * codes) * PS)
        assert Model(blocks).margins(codes_at()).duty_error_s == pytest.approx(3 * PS, abs=1e-15)


def test_windows_of_the_two_tap_case():
    channel = Model(two_tap_blocks(6e-3))
    window = channel.delay_window(codes_at())
    assert (window.low, window.high, window.open_ended) == (11, 38, False)
    assert window.centre == 24
    # 2 mV codes: code 1 leaves under five noise sigmas above a quiet low bit
    up = channel.threshold_window(codes_at(), 0, 1)
    assert (up.low, up.high, up.open_ended) == (2, 15, True)


def test_longest_closed_run_wins():
    passed = [True] * 10 + [False] * 3 + [True] * 8 + [False] * 2 + [True] * 4
    window = model.passing_window(passed)
    assert (window.low, window.high, window.open_ended) == (13, 20, False)
    assert model.passing_window([False] * 5) is None
    assert model.passing_window(passed, prefer_closed=False).low == 0


def test_equal_closed_runs_go_to_the_lower_codes():
    passed = [False] + [True] * 3 + [False] * 2 + [True] * 3 + [False]
    window = model.passing_window(passed)
    assert (window.low, window.high) == (1, 3)


def test_deskew_step_at_either_end_of_the_codes():
    channel = Model(make_blocks())
    for code in (0, 24, 63):
        assert channel.deskew_step(code) == pytest.approx(4 * PS, rel=1e-9)


def test_every_passing_run_in_code_order():
    passed = [False, True, True, False, True] + [False] * 3 + [True] * 2
    runs = model.passing_runs(passed)
    assert [(run.low, run.high, run.open_ended) for run in runs] == [(1, 2, False), (4, 4, False), (8, 9, True)]
    assert model.passing_runs([False] * 4) == []
    assert [(run.low, run.high) for run in model.passing_runs([True] * 3)] == [(0, 2)]


def test_trim_nulls_the_code_zero_trip_point():
    channel = Model(make_blocks(dac_zero_up_v=5e-3, trim_step_v=2e-3))
    assert channel.null_trim(1) == -2
    assert channel.null_trim(1, offset_v=-9e-3) == 2
    assert channel.threshold_v(1, 10, 3) == pytest.approx(5e-3 + 20e-3 + 6e-3)


def test_residual_offset_is_the_worst_seed_after_its_own_trim():
    offsets_v = np.zeros(18)
    offsets_v[[3, 11]] = [2.9e-3, -0.7e-3]
    channel = Model(make_blocks(raw_offsets_v=offsets_v, trim_step_v=2e-3))
    assert channel.residual_offset_v() == pytest.approx(0.9e-3)


def test_residual_offset_comes_off_every_voltage_figure():
    offsets_v = np.zeros(18)
    offsets_v[5] = 2.9e-3
    zero = Model(two_tap_blocks(6e-3)).margins(codes_at(threshold=9))
    margins = Model(two_tap_blocks(6e-3, raw_offsets_v=offsets_v, trim_step_v=2e-3)).margins(codes_at(threshold=9))
    assert margins.offset_v == pytest.approx(0.9e-3)
    for name in ("margin_v", "dq_margin_v", "strobe_margin_v"):
        assert getattr(margins, name) == pytest.approx(getattr(zero, name) - 0.9e-3, abs=1e-9)


def test_prediction_of_a_prbs_burst():
    channel = Model(two_tap_blocks(6e-3))
    dq = np.concatenate((np.zeros(8, dtype=np.uint8), prbs.prbs7(127), np.zeros(8, dtype=np.uint8)))
    dqs = np.zeros(dq.size, dtype=np.uint8)
    dqs[4:-4] = (np.arange(dq.size - 8) + 1) % 2
    neighbours = np.zeros((2, dq.size), dtype=np.uint8)
    prediction = channel.predict(dq, neighbours, dqs, codes_at(delay=24))
    assert prediction.eye_height_v == pytest.approx(44e-3, abs=1e-9)
    spread_s = 30 * PS * 20 / 44 - 30 * PS * 20 / 50
    assert prediction.edge_spread_s == pytest.approx(spread_s, abs=1e-15)
    assert prediction.eye_width_s == pytest.approx(UI_S - spread_s, abs=1e-15)
    expected = channel.margins(codes_at(delay=24)).sampling_offset_s[1]
    assert prediction.sampling_position_s == pytest.approx(expected, abs=0.1 * PS)


def test_predicted_clock_takes_each_strobe_edge_its_own_path():
    codes = np.array([0, 8, 16, 24, 32, 40, 48, 56, 63])
    channel = Model(two_tap_blocks(6e-3, strobe_fall_delay_s=(110 + 4.0 * codes) * PS))
    dq = np.concatenate((np.zeros(8, dtype=np.uint8), prbs.prbs7(127), np.zeros(8, dtype=np.uint8)))
    dqs = np.zeros(dq.size, dtype=np.uint8)
    dqs[4:-4] = (np.arange(dq.size - 8) + 1) % 2
    prediction = channel.predict(dq, np.zeros((2, dq.size), dtype=np.uint8), dqs, codes_at(delay=24))

    # the first strobe edge rises, and every fall reaches the sampler 10 ps later in its UI; the
    # first pulse has no edge before it, so its latch edge is left out
    gaps_s = model.fold(np.diff(prediction.clock_s), UI_S)
    assert gaps_s[2::2] == pytest.approx(np.full(gaps_s[2::2].size, 10 * PS), abs=1e-15)
    assert gaps_s[1::2] == pytest.approx(np.full(gaps_s[1::2].size, -10 * PS), abs=1e-15)


def test_eye_height_of_a_known_waveform():
    bits = np.array([0, 1, 1, 1, 0, 0, 0, 1, 0])
    time_s = np.arange(0, 1500) * PS
    tap_v = np.zeros(time_s.size)
    heights = {1: 30e-3, 7: 40e-3, 4: -35e-3, 8: -45e-3}
    for slot, height in heights.items():
        tap_v += triangle(100 * PS + slot * UI_S, height, time_s=time_s)

    # excursions that would flip the latch: up on a low bit between low ones, down on a high one
    tap_v += triangle(100 * PS + 5 * UI_S + 20 * PS, 5e-3, time_s=time_s)
    tap_v += triangle(100 * PS + 2 * UI_S - 20 * PS, -7e-3, time_s=time_s)

    # larger ones of the harmless sign, and one on a low bit before a rise
    tap_v += triangle(100 * PS + 2 * UI_S + 30 * PS, 9e-3, 20 * PS, time_s=time_s)
    tap_v += triangle(100 * PS + 5 * UI_S - 30 * PS, -9e-3, 20 * PS, time_s=time_s)
    tap_v += triangle(100 * PS + 6 * UI_S, 12e-3, 20 * PS, time_s=time_s)
    height_v = model.eye_height(time_s, tap_v, bits, 0.0, UI_S, 100 * PS)
    assert height_v == pytest.approx(min(30e-3 - 5e-3, 35e-3 - 7e-3), abs=1e-12)


def test_eye_height_takes_the_largest_of_several_quiet_excursions():
    bits = np.array([0, 1, 0, 0, 0, 0, 1, 1, 1, 1, 0])
    time_s = np.arange(0, 1600) * PS
    tap_v = np.zeros(time_s.size)
    for slot, height in {1: 30e-3, 2: -35e-3, 6: 40e-3, 10: -45e-3}.items():
        tap_v += triangle(100 * PS + slot * UI_S, height, time_s=time_s)

    # two quiet low bits (slots 3 and 4) and two quiet high bits (7 and 8), the larger first in one pair
    for slot, height in {3: 5e-3, 4: 2e-3, 7: -3e-3, 8: -7e-3}.items():
        tap_v += triangle(100 * PS + slot * UI_S, height, 20 * PS, time_s=time_s)
    height_v = model.eye_height(time_s, tap_v, bits, 0.0, UI_S, 100 * PS)
    assert height_v == pytest.approx(min(30e-3 - 5e-3, 35e-3 - 7e-3), abs=1e-12)


def test_eye_height_outside_the_waveform_raises():
    with pytest.raises(ModelError):
        model.eye_height(np.arange(100) * PS, np.zeros(100), [0, 1, 0], 0.0, UI_S, 100 * PS)


def test_dead_strobe_cannot_be_predicted():
    channel = Model(make_blocks())
    dq = prbs.prbs7(64)
    with pytest.raises(ModelError, match="strobe"):
        channel.predict(dq, np.zeros((2, 64), dtype=np.uint8), np.zeros(64, dtype=np.uint8), codes_at())


def truncated(array):
    cut = np.array(array, copy=True)
    cut[TIME_S > PEAK_S - 5 * PS] = cut[np.searchsorted(TIME_S, PEAK_S - 5 * PS)]
    return cut


GARBLED = {
    "a value that is not finite": {"victim_rise_v": np.where(TIME_S == PEAK_S, np.nan, two_tap(50e-3, 0))},
    "a truncated response": {"victim_rise_v": truncated(two_tap(50e-3, 0))},
    "a short response": {"victim_fall_v": -two_tap(50e-3, 0)[:-10]},
    "rise and fall swapped": {"victim_rise_v": -two_tap(50e-3, 0), "victim_fall_v": two_tap(50e-3, 0)},
    "an uneven time axis": {"response_time_s": np.concatenate((TIME_S[:100], TIME_S[100:] + 0.5 * PS))},
    "a falling overdrive axis": {"overdrive_v": np.array([40, 20, 10, 7, 4, 2]) * 1e-3},
    "too few overdrive points": {"overdrive_v": np.array([2, 10, 40]) * 1e-3, "delay_s": np.full(3, 30 * PS)},
    "too few raw offsets": {"raw_offsets_v": np.zeros(10)},
    "a strobe table without code 63": {"strobe_codes": np.arange(0, 45, 5)},
    "a negative noise": {"noise_v_rms": -0.5e-3},
    "a unit interval off the time grid": {"ui_s": 125.5e-12},
    "one aggressor row": {"aggressor_rise_v": np.zeros((1, TIME_S.size))},
}


@pytest.mark.parametrize("fault", list(GARBLED))
def test_garbled_block_runs_fail(fault):
    with pytest.raises(ModelError):
        Model(make_blocks(**GARBLED[fault]))


def test_missing_field_fails():
    blocks = make_blocks()
    del blocks.setup_s
    with pytest.raises(ModelError, match="setup_s"):
        Model(blocks)


@pytest.mark.parametrize("field, value", [("delay", [0] * 7), ("threshold_up", [16] * 9), ("trim_p", [0.5] * 9)])
def test_bad_codes_fail(field, value):
    table = Codes.uniform().to_dict()
    table[field] = value
    with pytest.raises(ModelError):
        Codes(**table)


@pytest.mark.parametrize("rise_mv, fall_mv", [(50, 20), (20, 50)])
def test_a_pulse_under_its_threshold_closes_the_eye(rise_mv, fall_mv):
    blocks = make_blocks(victim_rise_v=triangle(PEAK_S, rise_mv * 1e-3), victim_fall_v=-triangle(PEAK_S, fall_mv * 1e-3))
    margins = Model(blocks).margins(codes_at(threshold=14))
    assert margins.edge_spread_s == UI_S
    assert margins.margin_s < 0
    assert margins.margin_v < 0


# both modes at every package

def package_records():
    """Victim pulses of 40 + k mV in a write to package k and 45 + k mV in a read from it, strobe 50 mV."""
    records = {}
    for package in bench.PACKAGES:
        for mode, base_v in (("write", 40e-3), ("read", 45e-3)):
            rise_v = two_tap(base_v + package * 1e-3, 0.0)
            records[(mode, package)] = make_blocks(victim_rise_v=rise_v, victim_fall_v=-rise_v)
    return records


def given_codes(records, thresholds):
    """Each record's model on its own threshold code, as train_every gives them."""
    return {key: (Model(runs), codes_at(threshold=thresholds[key]), {}, None) for key, runs in records.items()}


def test_every_package_on_its_own_codes():
    # a threshold of 2c mV and the 4 mV least overdrive under a pulse of 40 + k mV in a write
    # and 45 + k mV in a read leave 36 + k - 2c above it; the strobe and the quiet line leave more
    thresholds = {(mode, package): 12 + (package + (mode == "read")) % 3
                  for mode in bench.MODES for package in bench.PACKAGES}
    records = package_records()
    printed = bench.package_figures(given_codes(records, thresholds))
    assert len(printed) == 16
    for (mode, package), code in thresholds.items():
        base_mv = 36 if mode == "write" else 41
        assert printed[f"{mode}_margin_mv_p{package}"] == pytest.approx(
            base_mv + package - 2 * code - NOISE_1E12_V * 1e3, abs=1e-6)
        margins = Model(records[(mode, package)]).margins(codes_at(threshold=code))
        assert printed[f"{mode}_margin_ui_p{package}"] == pytest.approx(margins.margin_ui)


def test_every_package_is_trained_on_its_own():
    records = package_records()
    trainings = bench.train_every(records)
    assert set(trainings) == set(records)
    for key, (channel, codes, windows, reason) in trainings.items():
        own, _ = Model(records[key]).train()
        assert reason is None and windows
        assert np.array_equal(codes.threshold_up, own.threshold_up) and np.array_equal(codes.delay, own.delay)


def test_a_stopped_training_of_either_mode_is_counted_for_that_mode_alone():
    trainings = given_codes(package_records(), {(mode, package): 12 for mode in bench.MODES for package in bench.PACKAGES})
    assert bench.stopped(trainings, "write") == 0 and bench.stopped(trainings, "read") == 0
    channel, codes, windows, _ = trainings[("read", 1)]
    trainings[("read", 1)] = (channel, codes, windows, "no delay code passes at threshold code 8")
    assert bench.stopped(trainings, "read") == 1 and bench.stopped(trainings, "write") == 0


def test_a_missing_package_fails():
    records = package_records()
    del records[("read", 2)]
    with pytest.raises(ModelError, match="read at package 2"):
        bench.package_figures(given_codes(records, dict.fromkeys(records, 12)))


def test_read_figures_carry_their_own_codes():
    channel = Model(package_records()[("read", 4)])
    codes, windows = channel.train()
    margins = channel.margins(codes)
    printed = bench.read_figures(codes, windows, margins)
    assert printed["read_margin_mv"] == pytest.approx(margins.margin_v * 1e3)
    assert printed["read_margin_ui"] == pytest.approx(margins.margin_ui)
    assert printed["code_read_dq_threshold_up"] == codes.threshold_up[0]
    assert printed["code_read_dqs_trim_n"] == codes.trim_n[model.STROBE]
    assert printed["code_read_delay"] == codes.delay[0]
    assert printed["window_read_coarse_low"] == windows["coarse"].low
    assert not any(name.startswith("code_dq") or name == "margin_mv" for name in printed)


def test_the_copies_and_the_write_record_cover_both_modes_at_every_package():
    made = [("write", 4)] + bench.COPIES
    assert len(made) == len(set(made)) == 8
    assert set(made) == {(mode, package) for mode in ("write", "read") for package in bench.PACKAGES}


def test_a_training_that_stops_is_judged_on_the_codes_it_reached(monkeypatch, capsys):
    channel = Model(package_records()[("write", 4)])
    codes, windows, stopped = bench.training(channel, "write at package 4")
    assert stopped is None and windows and capsys.readouterr().out == ""
    trimmed = channel.trimmed()
    assert np.array_equal(trimmed.trim_p, codes.trim_p) and np.array_equal(trimmed.trim_n, codes.trim_n)

    def stop(bit=0):
        raise ModelError("no delay code passes at threshold code 8")

    monkeypatch.setattr(channel, "train", stop)
    codes, windows, stopped = bench.training(channel, "write at package 4")
    assert stopped == "no delay code passes at threshold code 8" and windows == {}
    assert "training stopped (write at package 4): no delay code passes" in capsys.readouterr().out
    assert np.all(codes.threshold_up == model.COARSE_THRESHOLD) and np.all(codes.delay == 0)
    assert np.array_equal(codes.trim_p, trimmed.trim_p)
    margins = channel.margins(codes)
    assert np.isfinite(margins.margin_v)
