import math

import numpy as np
import pytest

from heath import channel as line_model
from heath import x16
from heath.x16 import X16Error
from conftest import PS, TIME_S, make_blocks

CASES = x16.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def lossy():
    return line_model.Channel()


def gaussian(peak_v=60e-3, centre_s=400e-12, sigma_s=30e-12):
    time_s = np.arange(1600) * PS
    return peak_v * np.exp(-0.5 * ((time_s - centre_s) / sigma_s) ** 2)


def test_lossless_line_leaves_a_response_alone():
    flat = line_model.Channel(line_model.make_options(lossless=True))
    pulse_v = gaussian()
    assert np.allclose(x16.lengthen(pulse_v, PS, 50e-12, flat), pulse_v, atol=1e-9)


def test_more_line_lowers_the_peak_keeps_the_area_and_the_time(lossy):
    pulse_v = gaussian()
    once_v = x16.lengthen(pulse_v, PS, 50e-12, lossy)
    twice_v = x16.lengthen(pulse_v, PS, 100e-12, lossy)
    assert once_v.max() < pulse_v.max()
    assert once_v.sum() == pytest.approx(pulse_v.sum(), rel=1e-2)
    assert abs(int(np.argmax(once_v)) - int(np.argmax(pulse_v))) <= 3
    loss_once = math.log(pulse_v.max() / once_v.max())
    loss_twice = math.log(pulse_v.max() / twice_v.max())
    assert loss_twice / loss_once == pytest.approx(2.0, rel=0.15)
    assert np.allclose(x16.lengthen(once_v, PS, 50e-12, lossy), twice_v, atol=1e-4 * pulse_v.max())
    assert np.allclose(x16.lengthen(-pulse_v, PS, 50e-12, lossy), -once_v)


def test_line_loss_at_4ghz_scales_with_the_channel(lossy):
    # 700 ps of plain line less the couplers gives about 5 dB, so 50 ps adds about a fourteenth
    loss_db = -20 * np.log10(abs(x16.line_transfer(lossy, np.array([4e9]), 50e-12)[0]))
    assert 0.25 < loss_db < 0.45
    assert x16.line_transfer(lossy, np.array([0.0]), 50e-12)[0] == pytest.approx(1.0)


def test_lengthen_refuses_bad_input(lossy):
    pulse_v = gaussian()
    bad_v = pulse_v.copy()
    bad_v[10] = np.nan
    with pytest.raises(X16Error, match="finite"):
        x16.lengthen(bad_v, PS, 50e-12, lossy)
    with pytest.raises(X16Error, match="at least 0"):
        x16.lengthen(pulse_v, PS, -1e-12, lossy)
    with pytest.raises(X16Error, match="one-dimensional"):
        x16.lengthen(np.vstack((pulse_v, pulse_v)), PS, 50e-12, lossy)


def test_second_byte_blocks(lossy):
    blocks = make_blocks()
    offsets_v = np.arange(18) * 1e-4
    first = x16.byte_blocks(blocks, 0, offsets_v, lossy)
    second = x16.byte_blocks(blocks, 1, offsets_v, lossy)
    assert np.array_equal(first.victim_rise_v, blocks.victim_rise_v)
    assert np.array_equal(first.raw_offsets_v, offsets_v)
    assert second.victim_rise_v.max() < blocks.victim_rise_v.max()
    assert second.strobe_rise_v.max() < second.victim_rise_v.max()
    assert second.victim_fall_v.min() == pytest.approx(-second.victim_rise_v.max(), rel=1e-6)


def test_neighbours_across_the_bus():
    first = x16.layout_neighbours(x16.LAYOUT, 0)
    second = x16.layout_neighbours(x16.LAYOUT, 1)
    assert first[0] == [[1, 1]]
    assert first[3] == [[2, 0], [4, 1]]
    assert first[7] == [[6, 0], [0, 1]]
    assert second[0] == [[7, 0], [1, 1]]
    assert second[7] == [[6, 0]]
    assert first[8] == second[8] == []
    assert x16.neighbour_names(x16.LAYOUT, 7) == ["DQ6", "DQ8"]
    assert x16.neighbour_names(x16.LAYOUT, 15) == ["DQ14"]


def test_neighbours_refuse_a_strobe_beside_data():
    layout = ("DQS0", *(f"DQ{bit}" for bit in range(16)), None, "DQS1")
    with pytest.raises(X16Error, match="DQS0"):
        x16.layout_neighbours(layout, 0)
    with pytest.raises(X16Error, match="no DQ8"):
        x16.layout_neighbours(("DQS0", None, *(f"DQ{bit}" for bit in range(8))), 1)


def test_code_headroom():
    assert x16.code_headroom([18, 16, 21]) == (16, 21, 16, 42)
    assert x16.code_headroom([0, 63]) == (0, 63, 0, 0)
    with pytest.raises(X16Error):
        x16.code_headroom([12, 64])
    with pytest.raises(X16Error):
        x16.code_headroom([])


def test_bits_a_ui_away_from_their_byte():
    def row(bit, delay):
        return {"bit": bit, "byte": bit // 8, "codes": {"delay": delay}}

    rows = [row(bit, 20) for bit in range(8)] + [row(8 + bit, 16) for bit in range(8)]
    rows[10] = row(10, 44)
    rows[3] = row(3, 30)
    assert [item["bit"] for item in x16.away_by_a_ui(rows, 4.6e-12, 125e-12)] == [10]
    assert [item["bit"] for item in x16.away_by_a_ui(rows, 9.0e-12, 125e-12)] == [3, 10]


def test_worst_in_both_orders():
    low, high = {"bit": 3, "margin_v": 1.0e-3}, {"bit": 9, "margin_v": 2.0e-3}
    assert x16.worst([low, high], "margin_v")["bit"] == 3
    assert x16.worst([high, low], "margin_v")["bit"] == 3
    with pytest.raises(X16Error):
        x16.worst([low, {"bit": 4, "margin_v": math.nan}], "margin_v")
    with pytest.raises(X16Error):
        x16.worst([], "margin_v")


def test_energy_with_two_strobes_and_one():
    parts = {"total": 0.326, "tx_dq": 0.104, "rx_dq": 0.173, "deser": 0.013}
    two = x16.energy_pj(parts, 16, 2)
    one = x16.energy_pj(parts, 16, 1)
    assert two["own_pj"] == pytest.approx(0.290)
    assert two["strobe_path_pj"] == pytest.approx(0.288)
    assert two["per_bit_pj"] == pytest.approx(0.326)
    assert two["total_pj"] == pytest.approx(5.216)
    assert one["per_bit_pj"] == pytest.approx(0.308)
    with pytest.raises(X16Error, match="evenly"):
        x16.energy_pj(parts, 16, 3)
    with pytest.raises(X16Error, match="add up"):
        x16.energy_pj({**parts, "total": 0.2}, 16, 2)


def test_long_spine_has_eight_taps_a_half():
    lines = x16.long_spine_lines()
    wires = [line.split() for line in lines if line.startswith("xwire_")]
    assert len(wires) == 16
    assert sum(line.startswith("xinput_") for line in lines) == 8
    assert sum(line.startswith("Cw_") for line in lines) == 16
    low = [wire[2] for wire in wires if wire[0].startswith("xwire_low")]
    assert low[0] == "dq3" and low[-1] == "dq0" and low.index("dq2") < low.index("dq1")
    high = [wire[2] for wire in wires if wire[0].startswith("xwire_high")]
    assert high[0] == "dq4" and high[-1] == "dq7"
    assert wires[0][1] == "low" and wires[1][1] == "dq3"
    with pytest.raises(X16Error, match="no tap 8"):
        x16.long_spine_lines(4)


def test_spine_reach_in_both_orders():
    rise_s = np.array([60, 50, 44, 40, 41, 45, 52, 64]) * PS
    fall_s = np.array([62, 52, 46, 42, 41, 45, 52, 66]) * PS
    reach = x16.spine_reach(rise_s, fall_s)
    assert reach["nearest_s"] == pytest.approx(41 * PS)
    assert reach["farthest_s"] == pytest.approx(65 * PS)
    assert reach["spread_s"] == pytest.approx(24 * PS)
    assert x16.spine_reach(rise_s[::-1], fall_s[::-1]) == reach


def test_spine_reach_refuses_bad_input():
    good_s = np.full(8, 40 * PS)
    with pytest.raises(X16Error, match="8 rising"):
        x16.spine_reach(good_s[:7], good_s)
    bad_s = good_s.copy()
    bad_s[2] = np.nan
    with pytest.raises(X16Error, match="finite"):
        x16.spine_reach(good_s, bad_s)
    with pytest.raises(X16Error, match="positive"):
        x16.spine_reach(-good_s, good_s)


def test_fan_out_reads_the_spine_runs():
    blocks = make_blocks()
    record = {"long_spine_rise_delay_s": (np.array([37, 36, 34, 30, 30, 34, 36, 37]) + [60, 40, 20, 8, 8, 20, 40, 60]) * PS,
              "long_spine_fall_delay_s": (np.array([38, 37, 35, 31, 31, 35, 37, 38]) + [60, 40, 20, 10, 10, 20, 40, 60]) * PS}
    fan = x16.fan_out(blocks, record)
    assert fan[8]["nearest_s"] == pytest.approx(30.5 * PS)
    assert fan[8]["spread_s"] == pytest.approx(7 * PS)
    assert fan[16]["farthest_s"] == pytest.approx(97.5 * PS)
    assert fan[16]["per_buffer"] == 8 and fan[8]["per_buffer"] == 4
    # code 0 at 100 ps, 63 at 352 ps; DQ3's tap is 8 ps later rising and 10 ps falling on the long spine
    assert fan[8]["code0_s"] == pytest.approx((100 * PS, 100 * PS))
    assert fan[16]["code0_s"] == pytest.approx((108 * PS, 110 * PS))
    assert fan[16]["code63_s"] == pytest.approx((360 * PS, 362 * PS))


def test_assemble_counts():
    def part(finfets, resistors, capacitors, wires):
        return {"finfets": finfets, "resistors": resistors, "capacitors": capacitors, "wire_loads": wires}

    parts = {
        "DQ transmitter": part(10, 1, 0, 5), "DQ receiver": part(20, 2, 1, 6),
        "DQ deserializer and delay line": part(30, 0, 0, 7), "strobe transmitter": part(4, 1, 0, 2),
        "strobe receiver": part(20, 2, 1, 6), "strobe buffer": part(3, 0, 0, 1),
    }
    counts = x16.assemble(parts)
    assert counts["bit"] == part(60, 3, 1, 18)
    assert counts["strobe"] == part(27, 3, 1, 9)
    assert counts["byte"] == part(8 * 60 + 27, 27, 9, 8 * 18 + 9)
    assert counts["bus"] == part(16 * 60 + 54, 54, 18, 16 * 18 + 18)
    assert counts["per_bit"]["finfets"] == pytest.approx((16 * 60 + 54) / 16)


def test_read_cells():
    cells = x16.read_cells(CASES / "x16_cells.txt")
    assert cells == {"cells": 12, "area_um2": 6.5, "flops": 7}
    with pytest.raises(X16Error, match="missing"):
        x16.read_cells(CASES / "x16_no_cells.txt")


def test_read_cells_refuses_a_garbled_report(tmp_path):
    text = (CASES / "x16_cells.txt").read_text()
    path = tmp_path / "cells.txt"
    path.write_text(text.replace("cells\n", "\n", 1))
    with pytest.raises(X16Error, match="once"):
        x16.read_cells(path)
    path.write_text(text.replace("DFF", "BUF"))
    with pytest.raises(X16Error, match="flip-flops"):
        x16.read_cells(path)


def test_trained_codes_need_a_training_that_ended_in_done():
    outcome = {"done": True, "fail": False, "trim_p": [0] * 9, "trim_n": [0] * 9, "threshold_up": [8] * 9,
               "threshold_dn": [8] * 9, "delay": [20] * 8}
    assert x16.trained_codes(outcome, 0).delay.tolist() == [20] * 8
    with pytest.raises(X16Error, match="fail"):
        x16.trained_codes({**outcome, "fail": True}, 1)
    with pytest.raises(X16Error, match="delay"):
        x16.trained_codes({key: value for key, value in outcome.items() if key != "delay"}, 0)
