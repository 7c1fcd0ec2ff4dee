import numpy as np
import pytest

from heath import lane, measure, prbs


def test_burst_places_data_after_the_toggling_word():
    burst = lane.make_burst(64)
    dq = burst.dq()
    start = burst.data_start_ui
    assert start == (burst.idle_words + burst.preamble_words + burst.sync_words) * 8
    assert not dq[:start].any()
    assert np.array_equal(dq[start:start + 64], prbs.prbs7(64, lane.DATA_SEED))
    assert not dq[start + 64:].any()


def test_strobe_rises_first_and_toggles_every_slot():
    burst = lane.make_burst(64)
    dqs = burst.dqs()
    first = burst.strobe_start_ui
    assert not dqs[:first].any()
    assert dqs[first] == 1
    window = dqs[first:burst.strobe_stop_ui]
    assert np.all(window[1:] != window[:-1])
    assert burst.strobe_stop_ui - burst.data_start_ui == 64 + 8 * burst.postamble_words
    assert not dqs[burst.strobe_stop_ui:].any()


def test_burst_must_hold_whole_words():
    with pytest.raises(ValueError):
        lane.make_burst(100)


def test_code_rails_are_lsb_first():
    assert lane.code_rails(0b000110, 6) == "0 vdd_codes vdd_codes 0 0 0"
    with pytest.raises(ValueError):
        lane.code_rails(16, 4)


@pytest.mark.parametrize("code, rails", [
    (3, "vdd_codes vdd_codes 0 0 0"),
    (-3, "vdd_codes vdd_codes 0 0 vdd_codes"),
    (0, "0 0 0 0 0"),
])
def test_trim_rails_are_sign_magnitude(code, rails):
    assert lane.trim_rails(code) == rails


def test_trim_out_of_range_raises():
    with pytest.raises(ValueError):
        lane.trim_rails(16)


def test_tx_words_send_pin_zero_first():
    timing = lane.tx_timing(125e-12)
    serial = np.zeros(16, dtype=np.uint8)
    serial[8] = 1
    text = lane.tx_word_sources("dq", serial, timing, 0.7)
    first_pin = text.split("Vdq_d1")[0]
    assert "0.7" in first_pin
    assert "0.7" not in text.split("Vdq_d1")[1].split("Vdq_d2")[0]


def _plan(nbits=64):
    values = {"vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}
    return lane.LanePlan(corner=values, tx=lane.tx_timing(125e-12), burst=lane.make_burst(nbits), strobe_load_f=1e-15)


def test_compare_finds_shift_and_counts_errors():
    plan = _plan()
    sent = plan.burst.dq()
    received = np.roll(sent, 5)[10:150].copy()
    data_index = plan.burst.data_start_ui + 5 - 10
    received[data_index + 7] ^= 1
    received[data_index + 20] ^= 1
    errors, bits, shift = lane.compare(plan, received)
    assert (errors, shift) == (2, -5)
    assert bits == 64


def test_compare_counts_only_data_bits_inside_the_overlap():
    plan = _plan()
    sent = plan.burst.dq()
    received = sent[:plan.burst.data_start_ui + 40].copy()
    errors, bits, shift = lane.compare(plan, received)
    assert (errors, bits, shift) == (0, 40, 0)


def test_compare_rejects_a_dead_line():
    plan = _plan()
    with pytest.raises(measure.MeasureError):
        lane.compare(plan, np.zeros(150, dtype=np.uint8))


def _words_trace(words, vdd=0.7, period_s=1e-9):
    """Word clock rising mid-period and q0..q7 holding each word for a period."""
    step_s = 5e-12
    time_s = np.arange(0, len(words) * period_s, step_s)
    phase = (time_s % period_s) / period_s
    trace = {"time": time_s, "v(wclk)": np.where(phase < 0.5, 0.0, vdd)}
    index = np.minimum((time_s // period_s).astype(int), len(words) - 1)
    for output in range(8):
        trace[f"v(q{output})"] = vdd * np.asarray(words)[index, output].astype(float)
    return time_s, trace


def test_received_stream_keeps_output_order():
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0], [0, 0, 0, 0, 1, 1, 1, 0], [1, 1, 0, 0, 0, 0, 0, 0], [0, 0, 0, 1, 0, 0, 0, 0]])
    time_s, trace = _words_trace(words)
    stream, edges_s = lane.received_stream(time_s, trace, 0.7, 0.0)
    assert np.array_equal(stream, words.reshape(-1))
    assert len(edges_s) == len(words)


def test_received_stream_needs_word_clock_edges():
    words = np.zeros((2, 8), dtype=np.uint8)
    time_s, trace = _words_trace(words)
    with pytest.raises(measure.MeasureError):
        lane.received_stream(time_s, trace, 0.7, 0.0)


def test_energy_shares_strobe_path_over_eight_bits():
    plan = _plan()
    time_s = np.linspace(0, plan.stop_s, 20001)
    trace = {f"i(vsupply_{name})": np.full_like(time_s, -1e-3) for name in lane.SUPPLIES}
    total, parts = lane.energy_pj(plan, time_s, trace)
    per_domain = 0.7 * 1e-3 * plan.ui_s * 1e12
    assert parts["tx_dq"] == pytest.approx(per_domain, rel=1e-6)
    assert parts["strobe"] == pytest.approx(per_domain / 8, rel=1e-6)
    assert total == pytest.approx(per_domain * (3 + 3 / 8), rel=1e-6)
