import json
import math

import numpy as np
import pytest

from heath import plant
from heath.blocks import BlockRuns
from heath.model import (
    Model, ModelError, first_crossing, first_crossings, pulse_width_s, pulse_widths_s, superpose, transitions_of,
)
from heath.plant import BytePlant, Codes, PlantError
from conftest import PEAK_S, PS, TIME_S, UI_S, make_blocks, triangle
import plant_record

PREAMBLE = 32
BITS = 160


def pulse_blocks(height_v=40e-3, **fields):
    rise_v = triangle(PEAK_S, height_v)
    table = dict(victim_rise_v=rise_v, victim_fall_v=-rise_v, strobe_rise_v=rise_v, strobe_fall_v=-rise_v,
                 dac_step_up_v=2.5e-3, dac_step_dn_v=2.5e-3, noise_v_rms=0.05e-3)
    table.update(fields)
    return make_blocks(**table)


def quiet_plant(blocks=None, offsets_v=None):
    blocks = blocks or pulse_blocks()
    offsets_v = np.zeros((9, 2)) if offsets_v is None else offsets_v
    return BytePlant.from_blocks(blocks, offsets_v, np.zeros(8), plant.byte_neighbours(), aggressor_offset_s=0.0)


def burst():
    dq, dqs, _ = plant.prbs_burst(BITS, PREAMBLE)
    return dq, dqs


def errors(received, sent):
    return plant.burst_errors(received, sent, PREAMBLE)


def trained(channel_plant, lane=0):
    codes, _ = channel_plant.lane_model(lane).train(lane)
    return codes


def test_trim_raises_the_trip_point_of_either_comparator():
    offsets_v = np.zeros((9, 2))
    offsets_v[3] = [6e-3, -6e-3]
    channel = quiet_plant(make_blocks(noise_v_rms=0.5e-3), offsets_v)
    rng = np.random.default_rng(7)

    def share(side, trim):
        return np.mean([channel.comparator_high(3, side, trim, rng) for _ in range(200)])

    # p trips at 6 mV + 2 mV a trim code, n at -6 mV + 2 mV a code, noise 0.5 mV
    assert share("p", -2) < 0.02 and share("p", -4) > 0.98
    assert share("n", 4) < 0.02 and share("n", 2) > 0.98
    assert 0.2 < share("p", -3) < 0.8


def test_positive_trim_loses_a_pulse_near_its_threshold():
    channel = quiet_plant()
    dq, dqs = burst()
    rng = np.random.default_rng(1)
    codes = trained(channel)
    codes.threshold_up[0] = 13
    assert errors(channel.receive(dq, dqs, codes, rng)[0], dq[0]) == 0
    codes.trim_p[0] = 2
    assert errors(channel.receive(dq, dqs, codes, rng)[0], dq[0]) > 10
    codes.trim_p[0] = -2
    codes.threshold_up[0] = 15
    assert errors(channel.receive(dq, dqs, codes, rng)[0], dq[0]) == 0


def test_threshold_window_of_a_known_pulse():
    # a 40 mV pulse needs 4 mV of overdrive: codes 1 to 14 of 2.5 mV pass, code 0 sees no pulse edge
    channel = quiet_plant()
    window = channel.lane_model(0).threshold_window(trained(channel), 0, 1)
    assert (window.low, window.high) == (1, 14)

    dq, dqs = burst()
    rng = np.random.default_rng(3)
    codes = trained(channel)
    counts = []
    for code in range(16):
        codes.threshold_up[0] = code
        counts.append(errors(channel.receive(dq, dqs, codes, rng)[0], dq[0]))
    assert counts[1:15] == [0] * 14
    assert counts[0] > 10 and counts[15] > 10


def test_sampler_takes_the_level_between_edges():
    rng = np.random.default_rng(0)
    data_s = np.array([0.0, 100.0, 200.0]) * PS
    directions = np.array([1, -1, 1])
    clock_s = np.array([-50.0, 50.0, 150.0, 250.0]) * PS
    assert plant.sample(data_s, directions, clock_s, 5 * PS, 3 * PS, rng).tolist() == [0, 1, 0, 1]


def test_sampler_leaves_a_setup_or_hold_violation_to_chance():
    data_s = np.array([0.0, 100.0]) * PS
    directions = np.array([1, -1])

    # setup 5 ps before the clock, hold 3 ps after it
    for clock_ps in (104.0, 98.0):
        seen = {int(plant.sample(data_s, directions, np.array([clock_ps]) * PS, 5 * PS, 3 * PS,
                                 np.random.default_rng(seed))[0]) for seed in range(20)}
        assert seen == {0, 1}
    rng = np.random.default_rng(0)
    assert plant.sample(data_s, directions, np.array([106.0, 96.0]) * PS, 5 * PS, 3 * PS, rng).tolist() == [0, 1]


def test_trained_strobe_samples_the_bit_centre_not_its_edge():
    channel = quiet_plant()
    codes = trained(channel)
    lane_model = channel.lane_model(0)
    margins = lane_model.margins(codes, 0)
    step_s = lane_model.deskew_step(int(codes.delay[0]))
    assert all(abs(offset) <= step_s for offset in margins.sampling_offset_s.values())

    dq, dqs = burst()
    rng = np.random.default_rng(5)
    assert errors(channel.receive(dq, dqs, codes, rng)[0], dq[0]) == 0

    # half a UI away the clock lands on the data edges
    half = int(round(UI_S / 2 / step_s))
    codes.delay[0] += half if codes.delay[0] + half < 64 else -half
    assert errors(channel.receive(dq, dqs, codes, rng)[0], dq[0]) > 10


def test_dead_strobe_gives_empty_samples():
    channel = quiet_plant()
    dq, dqs = burst()
    received = channel.receive(dq, np.zeros_like(dqs), trained(channel), np.random.default_rng(0))
    assert len(received) == 8
    assert all(bits.size == 0 for bits in received)


def test_every_strobe_edge_gives_one_sample_starting_with_a_rising_one():
    channel = quiet_plant()
    dq, dqs = burst()
    received = channel.receive(dq, dqs, trained(channel), np.random.default_rng(0))
    edges = int(np.count_nonzero(np.diff(np.concatenate(([0], dqs)))))
    assert all(bits.size == edges for bits in received)


def test_edge_bits_have_one_neighbour():
    rows = np.array([triangle(PEAK_S - 60 * PS, 3e-3, 40 * PS), triangle(PEAK_S - 60 * PS, 1e-3, 40 * PS)])
    blocks = pulse_blocks(aggressor_rise_v=rows, aggressor_fall_v=-rows)
    channel = quiet_plant(blocks)
    dq, dqs = burst()
    _, waves = channel.tap_waveforms(dq, dqs)
    length = waves[0].size

    def wave(lane, rise_v, fall_v):
        return superpose(transitions_of(dq[lane]), rise_v, fall_v, round(UI_S / PS), length=length)

    own = wave(0, blocks.victim_rise_v, blocks.victim_fall_v)
    assert np.allclose(waves[0], own + wave(1, rows[1], -rows[1]))
    middle = wave(4, blocks.victim_rise_v, blocks.victim_fall_v) + wave(3, rows[0], -rows[0]) + wave(5, rows[1], -rows[1])
    assert np.allclose(waves[4], middle)
    assert plant.byte_neighbours()[7] == [[6, 0]]
    assert plant.byte_neighbours()[8] == []
    assert all(len(pairs) == 2 for pairs in plant.lane_neighbours()[:8])


def test_lane_plant_has_zero_offsets_and_the_spine_wires():
    channel = plant.lane_plant(make_blocks())
    assert channel.lanes == 9
    assert channel.ui_s == UI_S
    assert not channel.offsets_v.any()
    assert channel.wire_delay_s == pytest.approx(np.array([7, 6, 4, 0, 0, 4, 6, 7]) * PS)


def test_lane_plant_of_a_read_record_uses_its_own_responses():
    # a read's record differs from a write's in its mode, package and channel responses alone
    time_s = np.arange(TIME_S.size) * PS
    write = BlockRuns(**vars(pulse_blocks(response_time_s=time_s)))
    read = BlockRuns(**{**vars(pulse_blocks(height_v=36e-3, response_time_s=time_s)), "mode": "read", "package": 4})
    assert (write.mode, read.mode) == ("write", "read")
    write_plant, read_plant = plant.lane_plant(write), plant.lane_plant(read)
    assert read_plant.model.rise_v.max() == pytest.approx(36e-3)
    assert write_plant.model.rise_v.max() == pytest.approx(40e-3)
    assert read_plant.wire_delay_s == pytest.approx(write_plant.wire_delay_s)
    assert Model(read).margins(Codes.uniform(delay=24)).sides[1].pulse_min_v == pytest.approx(36e-3)


def test_byte_plant_takes_its_wires_from_the_spine_run():
    rise_s = np.array([40, 35, 30, 20, 21, 31, 36, 41]) * PS
    fall_s = np.array([42, 37, 32, 22, 22, 33, 38, 44]) * PS
    channel = plant.byte_plant(make_blocks(spine_rise_delay_s=rise_s, spine_fall_delay_s=fall_s,
                                           raw_offsets_v=np.arange(18) * 1e-4))
    assert channel.wire_delay_s == pytest.approx(np.array([20, 15, 10, 0, 0.5, 11, 16, 21.5]) * PS)


def test_block_runs_without_a_spine_give_no_plant():
    blocks = make_blocks()
    del blocks.spine_fall_delay_s
    with pytest.raises(PlantError):
        plant.lane_plant(blocks)
    with pytest.raises(PlantError):
        plant.lane_plant(make_blocks(spine_rise_delay_s=np.full(7, 30 * PS)))


def test_plant_file_round_trip(tmp_path):
    offsets_v = np.arange(18).reshape(9, 2) * 1e-4
    channel = BytePlant.from_blocks(make_blocks(), offsets_v, np.linspace(0, 7, 8) * PS, plant.byte_neighbours())
    path = tmp_path / "plant_tt.json"
    channel.to_file(path, "generated by a test")
    assert path.read_text().splitlines()[0].startswith('{"generated": "generated by a test"')
    again = BytePlant.from_file(path)
    assert np.allclose(again.offsets_v, offsets_v)
    assert np.allclose(again.wire_delay_s, channel.wire_delay_s)
    assert again.neighbours == channel.neighbours
    assert again.aggressor_offset_s == channel.aggressor_offset_s


@pytest.mark.parametrize("damage", ["missing block field", "short response", "eight lanes", "truncated"])
def test_damaged_plant_file_fails(tmp_path, damage):
    path = tmp_path / "plant.json"
    BytePlant.from_blocks(make_blocks(), np.zeros((9, 2)), np.zeros(8), plant.byte_neighbours()).to_file(path, "test")
    text = path.read_text()
    table = json.loads(text)
    if damage == "missing block field":
        del table["blocks"]["hold_s"]
    elif damage == "short response":
        table["blocks"]["victim_rise_v"] = table["blocks"]["victim_rise_v"][:-5]
    elif damage == "eight lanes":
        table["lanes"] = table["lanes"][:8]
    path.write_text(text[:len(text) // 2] if damage == "truncated" else json.dumps(table))
    with pytest.raises(PlantError):
        BytePlant.from_file(path)


def test_missing_plant_file_fails(tmp_path):
    with pytest.raises(PlantError, match="missing"):
        BytePlant.from_file(tmp_path / "plant_nokit.json")


@pytest.mark.parametrize("shape", [(7, 10), (8, 0)])
def test_bad_bit_arrays_fail(shape):
    channel = quiet_plant()
    with pytest.raises(PlantError):
        channel.receive(np.zeros(shape, dtype=np.uint8), np.zeros(shape[1], dtype=np.uint8), Codes.uniform(),
                        np.random.default_rng(0))


def test_model_of_a_plant_lane_uses_its_own_parameters():
    offsets_v = np.zeros((9, 2))
    offsets_v[2] = [3e-3, -1e-3]
    channel = BytePlant.from_blocks(make_blocks(), offsets_v, np.arange(8) * 5 * PS, plant.byte_neighbours())
    lane = channel.lane_model(2)
    assert isinstance(lane, Model)
    assert lane.offsets_v == {1: 3e-3, -1: -1e-3}
    assert lane.wire_delay_s == pytest.approx(10 * PS)
    assert lane.neighbours == (0, 1)
    assert channel.lane_model(0).neighbours == (1,)


def test_burst_errors_find_the_word_alignment():
    sent = np.zeros(60, dtype=np.uint8)
    sent[20:40] = np.arange(20) % 3 == 0
    received = sent[10 - 3:50 - 3].copy()
    assert plant.burst_errors(received, sent, 10) == 0
    received[5] ^= 1
    assert plant.burst_errors(received, sent, 10) == 1
    assert plant.burst_errors(np.zeros(40, dtype=np.uint8), sent, 10) == 7


def test_sweep_of_a_quiet_plant_finds_the_model_windows():
    channel = quiet_plant()
    codes = trained(channel)
    for lane in range(1, 8):
        for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay"):
            getattr(codes, name)[lane] = getattr(codes, name)[0]
    found = plant.sweep(channel, codes, np.random.default_rng(2), bits=128)
    expected = channel.lane_model(0).delay_window(codes)
    assert all((entry["delay"].low, entry["delay"].high) == (expected.low, expected.high) for entry in found)
    assert all((entry["threshold_up"].low, entry["threshold_up"].high) == (1, 14) for entry in found)


def test_receive_gives_the_recorded_bits():
    record = json.loads((plant.CASES / "plant_bits.json").read_text())
    del record["generated"]
    cases = list(plant_record.cases())
    assert [case[0] for case in cases] == list(record)
    for name, channel, dq, dqs, chain in cases:
        assert plant_record.run(channel, dq, dqs, chain, name) == record[name], name


def pulse_train():
    """Pulses of known width, one cut by the start, one by the end, a negative one and a wide one."""
    time_s = np.arange(0, 2000) * PS
    wave_v = (triangle(10 * PS, 10e-3, time_s=time_s) + triangle(300 * PS, 40e-3, time_s=time_s)
              + triangle(700 * PS, 30e-3, 200 * PS, time_s=time_s) - triangle(1200 * PS, 20e-3, time_s=time_s)
              + triangle(1990 * PS, 25e-3, time_s=time_s))
    return wave_v, np.array([10, 300, 700, 1200, 1990])


@pytest.mark.parametrize("reach", [256, 5])
def test_vector_pulse_widths_match_the_scalar_search(reach):
    wave_v, peaks = pulse_train()
    widths_s = pulse_widths_s(wave_v, peaks, PS, reach)

    # a triangle's full width at half maximum is its half base
    assert widths_s[1] == pytest.approx(30 * PS) and widths_s[2] == pytest.approx(200 * PS)
    for peak, width_s in zip(peaks, widths_s):
        try:
            expected_s = pulse_width_s(wave_v, peak, PS)
        except ModelError:
            assert math.isnan(width_s)
        else:
            assert width_s == expected_s
    assert np.isnan(widths_s[[0, 3, 4]]).all()


@pytest.mark.parametrize("reach", [64, 3])
def test_vector_crossings_match_the_scalar_search(reach):
    wave_v, _ = pulse_train()
    rng = np.random.default_rng(4)
    starts = np.array([0, 250, 280, 290, 600, 650])
    stops = np.array([11, 301, 301, 301, 701, 701])
    levels_v = np.array([1e-3, 5e-3, 20e-3, 39e-3, 2e-3, 25e-3]) + rng.normal(0, 1e-4, 6)
    found = first_crossings(wave_v, levels_v, starts, stops, reach)
    expected = [first_crossing(wave_v, level_v, start, stop) for level_v, start, stop in zip(levels_v, starts, stops)]
    assert found.tolist() == expected
    assert 285 < found[2] < 286
    with pytest.raises(ModelError, match="never reach"):
        first_crossings(wave_v, np.array([50e-3]), np.array([250]), np.array([301]), reach)


def test_least_overdrive_of_an_array_matches_each_width():
    model = Model(make_blocks(least_overdrive_v=np.array([6e-3, 4e-3, 3.5e-3])))
    widths_s = np.array([12, 20, 25, 30, 37, 40, 48, 90]) * PS
    least_v = model.least_overdrive(widths_s, strict=False)
    assert least_v.tolist() == [model.least_overdrive(width_s, strict=False) for width_s in widths_s]
    assert least_v[2] == pytest.approx(5e-3) and least_v[-1] == pytest.approx(3.5e-3)
    with pytest.raises(ModelError, match="90.0 ps"):
        model.least_overdrive(widths_s)


def test_comparators_drawn_together_match_one_at_a_time():
    offsets_v = np.linspace(-8e-3, 8e-3, 18).reshape(9, 2)
    channel = quiet_plant(make_blocks(noise_v_rms=3e-3), offsets_v)
    lanes, trims = [0, 3, 4, 8], [0, -4, 2, 15]
    for side in ("p", "n"):
        together = channel.comparators_high(lanes, side, trims, np.random.default_rng(9))
        rng = np.random.default_rng(9)
        assert together.tolist() == [channel.comparator_high(lane, side, trim, rng) for lane, trim in zip(lanes, trims)]
    with pytest.raises(PlantError):
        channel.comparators_high([0, 9], "p", [0, 0], np.random.default_rng(0))
    with pytest.raises(PlantError):
        channel.comparators_high([0], "p", [16], np.random.default_rng(0))


def test_prbs_burst_takes_each_lanes_own_seed():
    # the logic's seeds, each opening with a one
    seeds = [0x40, 0x30, 0x48, 0x54, 0x38, 0x5A, 0x46, 0x4C]
    dq, dqs, first = plant.prbs_burst(16, 16, 24, seeds)
    assert dq.shape == (8, 16 + 8 + 16 + 24) and first == 16
    assert dq[0, 24:31].tolist() == [1, 0, 0, 0, 0, 0, 1]
    assert dq[1, 24:31].tolist() == [1, 0, 1, 0, 0, 0, 1]
    assert not dq[:, :24].any() and not dq[:, 40:].any()
    assert dqs[:16].sum() == 0 and dqs[16:20].tolist() == [1, 0, 1, 0]


def test_prbs_burst_refuses_a_wrong_number_of_seeds():
    with pytest.raises(PlantError):
        plant.prbs_burst(16, 16, 24, [0x40] * 7)
