import numpy as np
import pytest

from heath import zq
from heath.edge import Edge

PS = 1e-12


def weak_below(threshold, calls=None):
    def weak(code):
        if calls is not None:
            calls.append(code)
        return code < threshold
    return weak


@pytest.mark.parametrize("threshold", [1, 2, 10, 11, 16, 17, 30, 31])
def test_search_finds_last_weak_code(threshold):
    assert zq.binary_search(weak_below(threshold)) == threshold - 1


def test_search_takes_one_step_a_bit_msb_first():
    calls = []
    zq.binary_search(weak_below(11, calls))
    assert calls == [16, 8, 12, 10, 11]


def test_search_fails_on_top_rail():
    with pytest.raises(zq.ZQError, match="still weaker"):
        zq.binary_search(weak_below(40))


def test_search_fails_on_bottom_rail():
    with pytest.raises(zq.ZQError, match="already stronger"):
        zq.binary_search(weak_below(0))


def test_comparator_sides():
    # 75 ohm driver against 75 ohm to VDD/2 puts the pad at 3/4 or 1/4 of VDD
    assert zq.is_weak("pullup", 0.50, 0.70)
    assert not zq.is_weak("pullup", 0.53, 0.70)
    assert zq.is_weak("pulldown", 0.20, 0.70)
    assert not zq.is_weak("pulldown", 0.17, 0.70)
    with pytest.raises(zq.ZQError):
        zq.is_weak("middle", 0.35, 0.70)


def test_code_nets_polarity():
    nets = zq.code_nets(0b00101, 0b10010, 0b110)
    assert nets[:5] == ["vss", "vdd", "vss", "vdd", "vdd"]
    assert nets[5:10] == ["vss", "vdd", "vss", "vss", "vdd"]
    assert nets[10:] == ["vss", "vdd", "vdd"]
    assert zq.code_nets(0, 0, 0b001)[10:] == ["vdd", "vss", "vss"]


def test_driver_line_follows_the_port_order():
    # driver d oe pu0..pu4 pd0..pd4 sl0 sl1 sl2 pad vdd vss
    fields = zq.driver_line("dut", "ser", 1, 16, 4, "pad").split()
    assert fields[0] == "Xdut" and fields[-1] == "driver"
    assert fields[1:3] == ["ser", "vdd"]
    assert fields[3:8] == ["vss", "vdd", "vdd", "vdd", "vdd"]
    assert fields[8:13] == ["vss", "vss", "vss", "vss", "vdd"]
    assert fields[13:16] == ["vss", "vss", "vdd"]
    assert fields[16:19] == ["pad", "vdd", "vss"]


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "7"])
def test_code_nets_rejects_bad_codes(code):
    with pytest.raises(zq.ZQError):
        zq.code_nets(code, 0, 0)
    with pytest.raises(zq.ZQError):
        zq.code_nets(0, code, 0)


@pytest.mark.parametrize("code", [-1, 8, 1.0, False, "2"])
def test_code_nets_rejects_bad_slew_codes(code):
    with pytest.raises(zq.ZQError):
        zq.code_nets(0, 0, code)


def test_large_signal_impedance():
    # 60 ohm pull-up into 75 ohm to 0.35 V: pad at 0.35 + 0.35 * 75 / 135
    pad_v = 0.35 + 0.35 * 75 / 135
    assert zq.impedance(0.70, pad_v, 0.35) == pytest.approx(60.0)
    # 90 ohm pull-down from the same line
    pad_v = 0.35 * 90 / 165
    assert zq.impedance(0.0, pad_v, 0.35) == pytest.approx(90.0)


def test_impedance_rejects_a_pad_that_draws_nothing():
    with pytest.raises(zq.ZQError):
        zq.impedance(0.70, 0.35, 0.35)
    with pytest.raises(zq.ZQError):
        zq.impedance(0.70, 0.30, 0.35)


def test_incremental_impedance():
    # linear 80 ohm source at 0.7 V into 75 ohm, VTT stepped by 5 mV either way
    vtt_v = [0.345, 0.350, 0.355]
    pad_v = [(0.70 * 75 + vtt * 80) / 155 for vtt in vtt_v]
    assert zq.incremental_impedance(pad_v, vtt_v) == pytest.approx(80.0)
    with pytest.raises(zq.ZQError):
        zq.incremental_impedance([0.5, 0.5, 0.5], [0.35, 0.35, 0.35])


# pad order of the impedance measurement

def sweep(pullup_ohm, pulldown_ohm, vdd_v=0.70):
    """VTT sweep of two linear drivers into 75 ohm, as measure_deck's .dc gives it."""
    vtt_v = np.array([0.345, 0.350, 0.355])
    high_v = (vdd_v * 75 + vtt_v * pullup_ohm) / (75 + pullup_ohm)
    low_v = vtt_v * pulldown_ohm / (75 + pulldown_ohm)
    return {"v(vtt)": vtt_v, "v(pad_high)": high_v, "v(pad_low)": low_v}


@pytest.mark.parametrize("pullup_ohm, pulldown_ohm", [(60.0, 90.0), (90.0, 60.0)])
def test_sweep_impedances_known_answer(pullup_ohm, pulldown_ohm):
    result = zq.sweep_impedances(sweep(pullup_ohm, pulldown_ohm), 0.70)
    assert result["pullup_ohm"] == pytest.approx(pullup_ohm)
    assert result["pulldown_ohm"] == pytest.approx(pulldown_ohm)
    assert result["pullup_incr_ohm"] == pytest.approx(pullup_ohm)
    assert result["pulldown_incr_ohm"] == pytest.approx(pulldown_ohm)


def test_sweep_with_its_pads_swapped_fails():
    swapped = sweep(60.0, 90.0)
    swapped["v(pad_high)"], swapped["v(pad_low)"] = swapped["v(pad_low)"], swapped["v(pad_high)"]
    with pytest.raises(zq.ZQError):
        zq.sweep_impedances(swapped, 0.70)


def test_sweep_missing_or_short_fails():
    short = {name: values[:2] for name, values in sweep(75.0, 75.0).items()}
    with pytest.raises(zq.ZQError):
        zq.sweep_impedances(short, 0.70)
    missing = sweep(75.0, 75.0)
    del missing["v(pad_low)"]
    with pytest.raises(zq.ZQError):
        zq.sweep_impedances(missing, 0.70)


def test_measure_deck_drives_each_pad_to_its_own_rail():
    deck = zq.measure_deck(10, 12, 0.35, corner="tt")
    instances = {line.split()[0]: line.split() for line in deck.splitlines() if line.endswith(" driver")}
    assert instances["Xhigh"][1] == "vdd" and instances["Xhigh"][16] == "pad_high"
    assert instances["Xlow"][1] == "vss" and instances["Xlow"][16] == "pad_low"
    assert "Rline_high pad_high vtt 75" in deck and "Rline_low pad_low vtt 75" in deck


# slew code search

def edges(*widths_ps):
    return [Edge(index * 125 * PS, 1 if index % 2 == 0 else -1, width * PS) for index, width in enumerate(widths_ps)]


@pytest.mark.parametrize("widths", [(19.0, 24.0), (24.0, 19.0)])
def test_slew_error_is_the_farthest_edge_in_any_order(widths):
    assert zq.slew_error_s(edges(*widths)) == pytest.approx(4.0 * PS)


def test_slew_error_rejects_no_edges():
    with pytest.raises(zq.ZQError):
        zq.slew_error_s([])


def searched(widths_by_code):
    calls = []

    def edges_at(code):
        calls.append(code)
        return edges(*widths_by_code[code])

    code, tried = zq.slew_search(edges_at)
    return code, calls, tried


LADDER = {0: (30.0, 32.0), 1: (21.0, 22.5), 2: (16.0, 17.0), 3: (14.0, 15.0),
          4: (13.0, 13.5), 5: (12.0, 12.5), 6: (11.5, 12.0), 7: (11.0, 11.5)}


def test_slew_search_stops_past_the_best_code():
    # worst distances from 20 ps: 12, 2.5, 4, 6
    code, calls, tried = searched(LADDER)
    assert code == 1
    assert calls == [0, 1, 2]
    assert set(tried) == {0, 1, 2}


def test_slew_search_stops_inside_the_upper_codes():
    # worst distances from 20 ps: 21, 14, 9, 4.5, 1.5, 0.6, 1.2
    widths = {0: (38.0, 41.0), 1: (30.0, 34.0), 2: (26.0, 29.0), 3: (22.5, 24.5),
              4: (20.5, 21.5), 5: (19.4, 20.2), 6: (18.8, 19.3), 7: (18.0, 18.6)}
    code, calls, _ = searched(widths)
    assert code == 5
    assert calls == [0, 1, 2, 3, 4, 5, 6]


def test_slew_search_slowest_code_at_a_fast_corner():
    code, calls, _ = searched({code: (19.0, 21.5) if code == 0 else widths for code, widths in LADDER.items()})
    assert code == 0
    assert calls == [0, 1]


def test_slew_search_fastest_code_at_a_slow_corner():
    widths = {0: (45.0, 48.0), 1: (38.0, 40.0), 2: (33.0, 35.0), 3: (29.0, 31.0),
              4: (26.0, 27.5), 5: (24.0, 25.0), 6: (22.0, 23.0), 7: (19.5, 20.5)}
    code, calls, _ = searched(widths)
    assert code == 7
    assert calls == list(range(8))


def test_carried_codes_are_searched_at_one_end_and_measured_at_the_other(monkeypatch, tmp_path):
    searched, measured = [], []

    def fake_search(side, workdir, corner):
        searched.append((side, corner.overrides.get("temp")))
        return 9 if corner.overrides.get("temp") == 0 else 14

    def fake_measure(pu, pd, workdir, corner):
        measured.append((pu, pd, corner.overrides.get("temp")))
        hot = corner.overrides.get("temp") == 105
        return {"pullup_ohm": 86.4 if hot else 75.0, "pulldown_ohm": 83.7 if hot else 74.0}

    monkeypatch.setattr(zq, "search", fake_search)
    monkeypatch.setattr(zq, "measure", fake_measure)
    lines = zq.carried(tmp_path, cases=(("tt", {"vdd": 0.735, "temp": 0}, {"vdd": 0.665, "temp": 105}),))
    assert lines == ["tt 0.735 V 0 C: codes 9/9 give 75.0/74.0 ohm; at tt 0.665 V 105 C they give 86.4/83.7 ohm, "
                     "where the search finds 14/14"]
    assert measured == [(9, 9, 0), (9, 9, 105)]
    assert searched == [("pullup", 0), ("pulldown", 0), ("pullup", 105), ("pulldown", 105)]
