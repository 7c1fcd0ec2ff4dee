import pytest
from ramps import nrz

from heath import lane, tx
from heath.measure import MeasureError
from heath.prbs import edges as pattern_edges

PS = 1e-12
TIMING = lane.tx_timing(tx.UI_S)
BURST = tx.Burst(data_bits=40)
STOP_S = tx.pad_time_s(TIMING, BURST.slots + 4)


def burst(bits, start_s, low_v, high_v, ramp_s, shifts_s=None):
    return nrz(bits, tx.UI_S, start_s, STOP_S, low_v, high_v, ramp_s, shifts_s=shifts_s)


def test_burst_is_framed_by_idle_words():
    bits = tx.Burst().bits()
    assert bits.size == tx.DATA_BITS + 16 and tx.DATA_BITS >= 127
    assert not bits[:8].any() and not bits[-8:].any()


def test_pad_figures_known_answer():
    bits = BURST.bits()
    start_s = tx.pad_time_s(TIMING, 0)
    count = len(pattern_edges(bits, tx.UI_S, start_s))
    shifts_s = [0.0] * count
    shifts_s[2], shifts_s[-3] = 1.0 * PS, -1.0 * PS
    time_s, pad_v = burst(bits, start_s + 20 * PS, 0.175, 0.525, 30 * PS, shifts_s)
    _, launch_v = burst(bits, start_s + 20 * PS, 0.175, 0.525, 25 * PS)
    _, ser_v = burst(bits, start_s - 10 * PS, 0.0, 0.7, 15 * PS)
    figures = tx.pad_figures(time_s, pad_v, launch_v, ser_v, BURST, TIMING)
    assert figures["edge_min_ps"] == pytest.approx(18.0, abs=0.02)
    assert figures["edge_max_ps"] == pytest.approx(18.0, abs=0.02)
    assert figures["jitter_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["launch_edge_min_ps"] == pytest.approx(15.0, abs=0.02)
    assert figures["launch_edge_max_ps"] == pytest.approx(15.0, abs=0.02)
    assert figures["launch_jitter_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["ser_jitter_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["edges"] == count
    assert figures["low_v"] == pytest.approx(0.175) and figures["high_v"] == pytest.approx(0.525)


def test_pad_that_misses_a_bit_fails():
    bits = BURST.bits().copy()
    start_s = tx.pad_time_s(TIMING, 0)
    time_s, ser_v = burst(bits, start_s, 0.0, 0.7, 15 * PS)
    # an isolated one lost, so two transitions fewer
    assert bits[13:16].tolist() == [0, 1, 0]
    bits[14] = 0
    _, pad_v = burst(bits, start_s, 0.175, 0.525, 30 * PS)
    with pytest.raises(MeasureError, match="transitions"):
        tx.pad_figures(time_s, pad_v, ser_v, ser_v, BURST, TIMING)
    with pytest.raises(MeasureError):
        tx.pad_figures(time_s[:-4000], ser_v[:-4000], ser_v[:-4000], ser_v[:-4000], BURST, TIMING)


def test_tx_line_follows_the_port_order():
    # heath_tx d0..d7 ck1 ck1b ck2 ck2b ck4 ck4b oe pu0..pu4 pd0..pd4 sl0 sl1 sl2 pad vdd vss
    codes = {"pu_code": 3, "pd_code": 16, "slew_code": 6}
    fields = tx.tx_line("tx", "dq", codes, "pad").split()
    assert fields[1:9] == [f"dq_d{pin}" for pin in range(8)]
    assert fields[9:15] == ["ck1", "ck1b", "ck2", "ck2b", "ck4", "ck4b"]
    assert fields[15] == "vdd"
    assert fields[16:21] == ["vss", "vss", "vdd", "vdd", "vdd"]
    assert fields[21:26] == ["vss", "vss", "vss", "vss", "vdd"]
    assert fields[26:29] == ["vss", "vdd", "vdd"]
    assert fields[29:] == ["pad", "vdd", "vss", "heath_tx"]


def test_latch_states_hold_every_mux2_latch_low():
    lines = tx.latch_states("xtx", 0.7)
    stages = ("xs1a", "xs1b", "xs1c", "xs1d", "xs2a", "xs2b", "xs4")
    assert len(lines) == 2 * len(stages)
    for stage in stages:
        assert f".ic v(xtx.{stage}.l_x)=0" in lines
        assert f".ic v(xtx.{stage}.l_b)=0.7" in lines


def test_burst_deck_holds_the_latches():
    codes = {"pu_code": 10, "pd_code": 10, "slew_code": 2}

    class Load:
        def params(self):
            return ".param rx_tap_f=1e-15 rx_tap_ohm=100\n"

    text, _ = tx.deck(codes, Load(), BURST, TIMING, corner="tt")
    assert text.count(".ic v(xtx.") == 14
    assert text.index(".ic v(xtx.") > text.index("Xtx ")
