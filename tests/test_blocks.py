import json
import math

import numpy as np
import pytest

from heath import block_deck, blocks, comparator_runs, edge_runs, spice, strobe_runs, trip_runs, zq
from heath import channel as channel_lines
from heath.block_deck import Bisection, BlockError
from heath.blocks import BlockRuns
from heath.edge_runs import Direction
from heath.rxload import TapLoad

PS = 1e-12
VDD = 0.7


def square(time_s, edges_s, vdd=VDD, edge_s=10 * PS):
    """A rail-to-rail wave that starts low and toggles at each of edges_s with a linear ramp."""
    volts = np.zeros_like(time_s)
    level = 0.0
    for at_s in edges_s:
        target = vdd - level
        ramp = np.clip((time_s - at_s) / edge_s + 0.5, 0, 1)
        volts = np.where(time_s >= at_s - edge_s / 2, level + (target - level) * ramp, volts)
        level = target
    return volts


# edge pairing

def test_paired_delay_known_value():
    delays = block_deck.paired_delays([100 * PS, 225 * PS], [1, -1], [137 * PS, 262 * PS], [1, -1])
    assert delays == pytest.approx([37 * PS, 37 * PS], abs=1e-16)


def test_delay_longer_than_a_period_pairs_by_rank():
    # a 352 ps path under a 250 ps strobe period: the next clock edge after a strobe edge
    # belongs to the strobe edge before it
    time_s = np.arange(0, 1.2e-9, 0.5 * PS)
    strobe_s = [100 * PS + k * 125 * PS for k in range(4)]
    strobe = square(time_s, strobe_s)
    clock = square(time_s, [at_s + 352 * PS for at_s in strobe_s])
    directions = [1, -1, 1, -1]
    starts_s = block_deck.edge_sequence(time_s, strobe, VDD / 2, directions, "strobe")
    stops_s = block_deck.edge_sequence(time_s, clock, VDD / 2, directions, "clock")
    assert block_deck.paired_delays(starts_s, directions, stops_s, directions) == pytest.approx([352 * PS] * 4, abs=0.01 * PS)


def test_strobe_edge_paired_with_next_clock_edge_fails():
    starts_s, directions = [100 * PS, 225 * PS, 350 * PS, 475 * PS], [1, -1, 1, -1]
    clocks_s = [400 * PS, 525 * PS, 650 * PS, 775 * PS]
    with pytest.raises(BlockError, match="opposite directions"):
        block_deck.paired_delays(starts_s, directions, clocks_s[1:] + [900 * PS], [-1, 1, -1, 1])
    with pytest.raises(BlockError, match="4 start edges and 3 stop edges"):
        block_deck.paired_delays(starts_s, directions, clocks_s[1:], [-1, 1, -1])


def test_stop_before_start_fails():
    with pytest.raises(BlockError, match="before its start"):
        block_deck.paired_delays([100 * PS], [1], [90 * PS], [1])


def test_edge_sequence_rejects_missing_and_extra_edges():
    time_s = np.arange(0, 600 * PS, PS)
    wave = square(time_s, [100 * PS, 225 * PS, 350 * PS])
    with pytest.raises(BlockError, match="expected"):
        block_deck.edge_sequence(time_s, wave, VDD / 2, [1, -1], "wave")
    with pytest.raises(BlockError, match="expected"):
        block_deck.edge_sequence(time_s, wave, VDD / 2, [1, -1, 1, -1], "wave")
    found = block_deck.edge_sequence(time_s, wave, VDD / 2, [1, -1, 1], "wave")
    assert found == pytest.approx([100 * PS, 225 * PS, 350 * PS], abs=0.01 * PS)


def test_edge_sequence_skips_settling():
    time_s = np.arange(0, 600 * PS, PS)
    wave = square(time_s, [20 * PS, 40 * PS, 200 * PS])
    found = block_deck.edge_sequence(time_s, wave, VDD / 2, [1], "wave", after_s=100 * PS)
    assert found == pytest.approx([200 * PS], abs=0.01 * PS)


def test_truncated_run_loses_its_last_edge():
    time_s = np.arange(0, 600 * PS, PS)
    wave = square(time_s, [100 * PS, 500 * PS])
    cut = time_s < 450 * PS
    with pytest.raises(BlockError):
        block_deck.edge_sequence(time_s[cut], wave[cut], VDD / 2, [1, -1], "wave")


def test_single_edge_direction_and_count():
    time_s = np.arange(0, 300 * PS, PS)
    wave = square(time_s, [120.5 * PS])
    assert block_deck.single_edge(time_s, wave, VDD / 2, 1, "d") == pytest.approx(120.5 * PS, abs=0.01 * PS)
    with pytest.raises(BlockError, match="once falling"):
        block_deck.single_edge(time_s, wave, VDD / 2, -1, "d")
    with pytest.raises(BlockError):
        block_deck.single_edge(time_s, square(time_s, [100 * PS, 200 * PS]), VDD / 2, 1, "d")


def test_data_path_delay_is_the_larger_of_both_edges():
    time_s = np.arange(0, 600 * PS, 0.5 * PS)
    latch = square(time_s, [100 * PS, 300 * PS])
    slow_rise = square(time_s, [104 * PS, 301 * PS])
    slow_fall = square(time_s, [101 * PS, 304 * PS])
    assert strobe_runs.data_path_delay(time_s, latch, slow_rise, VDD) == pytest.approx(4 * PS, abs=0.01 * PS)
    assert strobe_runs.data_path_delay(time_s, latch, slow_fall, VDD) == pytest.approx(4 * PS, abs=0.01 * PS)
    assert strobe_runs.data_path_delay(time_s, latch, latch, VDD) == 0.0


# responses

def test_response_less_value_before_edge():
    time_s = np.arange(0, 3e-9, 0.7 * PS)
    tau_s, arrive_s, edge_s = 80 * PS, 900 * PS, 150.3 * PS
    volts = 0.3 + np.where(time_s > arrive_s, 0.05 * (1 - np.exp(-(time_s - arrive_s) / tau_s)), 0.0)
    values = block_deck.response(time_s, volts, edge_s, 1600)
    assert values.size == 1600
    assert values[0] == pytest.approx(0.0, abs=1e-12)
    at = int(round((arrive_s + tau_s - edge_s) / PS))
    assert values[at] == pytest.approx(0.05 * (1 - math.exp(-(at * PS + edge_s - arrive_s) / tau_s)), abs=2e-5)


def test_response_past_the_run_fails():
    time_s = np.arange(0, 1.5e-9, PS)
    with pytest.raises(BlockError, match="runs past"):
        block_deck.response(time_s, np.zeros_like(time_s), 50 * PS, 1600)


def test_full_width_half_max_of_a_triangle():
    time_s = np.arange(0, 400 * PS, 0.5 * PS)
    volts = np.clip(1 - np.abs(time_s - 200 * PS) / (60 * PS), 0, None)
    assert block_deck.full_width_half_max(time_s, volts) == pytest.approx(60 * PS, abs=0.01 * PS)
    with pytest.raises(BlockError):
        block_deck.full_width_half_max(time_s, volts + np.clip(1 - np.abs(time_s - 330 * PS) / (20 * PS), 0, None))


def test_pulse_shape_keeps_the_peak_and_closes_at_rest():
    time_s = np.arange(1600) * PS
    pad = 0.074 * np.exp(-0.5 * ((time_s - 760 * PS) / (30 * PS)) ** 2)
    shape_time_s, shape = comparator_runs.pulse_shape(pad, 0.95 * pad)
    assert shape[0] == 0 and shape[-1] == 0
    assert shape.max() == pytest.approx(1.0, abs=0.01)
    assert np.allclose(np.diff(shape_time_s), comparator_runs.SHAPE_STEP_S)


# comparator and latch

def comparator_trace(peak_v, delay_s, set_latch=True, threshold_v=0.03):
    time_s = np.arange(0, 400 * PS, 0.5 * PS)
    input_v = (threshold_v + peak_v) * np.clip(1 - np.abs(time_s - 200 * PS) / (80 * PS), 0, None)
    crossing_s = 200 * PS - 80 * PS * (1 - threshold_v / (threshold_v + peak_v))
    q_v = square(time_s, [crossing_s + delay_s]) if set_latch else np.zeros_like(time_s)
    return time_s, input_v, q_v


def test_pulse_result_known_overdrive_and_delay():
    time_s, input_v, q_v = comparator_trace(5e-3, 37 * PS)
    result = comparator_runs.pulse_result(time_s, input_v, 0.03, q_v, VDD, 50 * PS, 380 * PS)
    assert result.latched
    assert result.overdrive_v == pytest.approx(5e-3, abs=1e-6)
    assert result.delay_s == pytest.approx(37 * PS, abs=0.05 * PS)


def test_pulse_result_without_set():
    time_s, input_v, q_v = comparator_trace(2e-3, 0, set_latch=False)
    result = comparator_runs.pulse_result(time_s, input_v, 0.03, q_v, VDD, 50 * PS, 380 * PS)
    assert not result.latched and result.overdrive_v == pytest.approx(2e-3, abs=1e-6)


def test_pulse_result_rejects_a_latch_set_without_input():
    time_s, input_v, q_v = comparator_trace(5e-3, -60 * PS)
    with pytest.raises(BlockError, match="before the input"):
        comparator_runs.pulse_result(time_s, input_v, 0.03, q_v, VDD, 50 * PS, 380 * PS)
    with pytest.raises(BlockError, match="already set"):
        comparator_runs.pulse_result(time_s, input_v, 0.03, np.full_like(time_s, VDD), VDD, 50 * PS, 380 * PS)


def test_pulse_result_rejects_a_garbled_trace():
    time_s, input_v, q_v = comparator_trace(5e-3, 37 * PS)
    input_v[300] = np.nan
    with pytest.raises(BlockError):
        comparator_runs.pulse_result(time_s, input_v, 0.03, q_v, VDD, 50 * PS, 380 * PS)


def bisect(search, boundary, rounds=12):
    for _ in range(rounds):
        value = search.midpoint()
        search.add(value, value >= boundary if search.sense > 0 else value <= boundary)
    return search.result()


def test_least_overdrive_bisection_finds_boundary():
    least = bisect(Bisection(0.0, 12e-3, "od"), 3.3e-3)
    assert 3.3e-3 <= least < 3.3e-3 + 12e-3 / 2**11


def test_setup_bisection_runs_the_other_way():
    # setup passes for an early data edge (negative offset) and fails for a late one
    boundary = bisect(Bisection(40 * PS, -40 * PS, "setup"), -6.5 * PS)
    assert -6.5 * PS - 80 * PS / 2**11 < boundary <= -6.5 * PS


def test_bisection_takes_measured_values_and_rejects_contradictions():
    search = Bisection(0.0, 12e-3, "od")
    search.add(5.7e-3, True)
    search.add(2.1e-3, False)
    search.add(20e-3, True)
    assert (search.fail_at, search.pass_at) == (2.1e-3, 5.7e-3)
    with pytest.raises(BlockError, match="against the bracket"):
        search.add(1.0e-3, True)
    with pytest.raises(BlockError, match="against the bracket"):
        search.add(8e-3, False)


def test_bisection_without_a_pass_fails():
    search = Bisection(0.0, 12e-3, "od")
    for _ in range(5):
        search.add(search.midpoint(), False)
    with pytest.raises(BlockError, match="no trial passed"):
        search.result()


# sampler aperture

@pytest.mark.parametrize("first, second", [(6.7, 4.1), (4.1, 6.7)])
def test_aperture_worst_in_both_orders(first, second):
    boundaries = {
        ("even", True, "setup"): -first * PS, ("odd", True, "setup"): -second * PS,
        ("even", True, "hold"): -first / 3 * PS, ("odd", True, "hold"): -second / 3 * PS,
    }
    setup_s, hold_s = strobe_runs.aperture_figures(boundaries)
    assert setup_s == pytest.approx(6.7 * PS)
    assert hold_s == pytest.approx(-4.1 / 3 * PS)


def test_captured_level_read_after_the_clock():
    time_s = np.arange(0, 300 * PS, PS)
    storage = np.where(time_s < 150 * PS, VDD, 0.02)
    assert strobe_runs.captured_level(time_s, storage, 100 * PS, 60 * PS) == pytest.approx(0.02)
    assert strobe_runs.captured(0.02, 0.0, VDD) and not strobe_runs.captured(0.2, 0.0, VDD)
    with pytest.raises(BlockError):
        strobe_runs.captured_level(time_s, storage, 280 * PS, 60 * PS)


# noise and trim

def single_pole_noise(input_density_v, gain, pole_hz):
    freq_hz = np.logspace(6, 12, 121)
    output_v = gain * input_density_v / np.sqrt(1 + (freq_hz / pole_hz) ** 2)
    flat_input_v = np.full_like(freq_hz, input_density_v)
    expected_v = input_density_v * math.sqrt(pole_hz * (math.atan(1e12 / pole_hz) - math.atan(1e6 / pole_hz)))
    return freq_hz, output_v, flat_input_v, expected_v


def test_noise_of_a_single_pole():
    freq_hz, output_v, input_v, expected_v = single_pole_noise(2.6e-9, 150.0, 8.4e9)
    assert trip_runs.integrated_noise_v(freq_hz, output_v, input_v) == pytest.approx(expected_v, rel=0.01)
    assert expected_v == pytest.approx(0.30e-3, rel=0.02)


def test_noise_of_a_garbled_sweep_fails():
    freq_hz, output_v, input_v, _ = single_pole_noise(2.6e-9, 150.0, 8.4e9)
    with pytest.raises(BlockError):
        trip_runs.integrated_noise_v(freq_hz[::-1], output_v, input_v)
    with pytest.raises(BlockError):
        trip_runs.integrated_noise_v(freq_hz, output_v[:-5], input_v)
    output_v[40] = np.nan
    with pytest.raises(BlockError):
        trip_runs.integrated_noise_v(freq_hz, output_v, input_v)


@pytest.mark.parametrize("densities_v", [(3.0e-9, 2.6e-9), (2.6e-9, 3.0e-9)])
def test_noise_run_keeps_the_noisier_comparator(monkeypatch, tmp_path, densities_v):
    spectra = {1: single_pole_noise(densities_v[0], 150.0, 8.4e9), -1: single_pole_noise(densities_v[1], 150.0, 8.4e9)}
    monkeypatch.setattr(trip_runs, "noise_spectrum", lambda workdir, vdd_v, sign: spectra[sign][:3])
    expected_v = max(spectrum[3] for spectrum in spectra.values())
    assert trip_runs.noise_run(tmp_path, VDD) == pytest.approx(expected_v, rel=0.01)


def test_noise_deck_holds_the_receiver_network():
    lines = trip_runs.noise_body("Vtrip acbias cm dc 0 ac 1")
    names = [line.split()[0] for line in lines]
    for name in trip_runs.NOISE_NETWORK:
        assert names.count(name) == 1
    assert "Rac tap_ac acbias" in " ".join(lines)
    assert any(line.startswith("Cref_up ref_up 0 ") for line in lines)
    assert any(line.startswith("Xcomp_p tap_ac ref_up ") for line in lines)
    assert any(line.startswith("Xcomp_n ref_dn tap_ac ") for line in lines)


@pytest.mark.parametrize("cut", ["Cref_dn", "Rac"])
def test_noise_deck_without_a_network_part_fails(tmp_path, cut):
    netlist = tmp_path / "rx.sp"
    text = (block_deck.ROOT / "slice" / "rx.sp").read_text()
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith(cut + " ")))
    with pytest.raises(BlockError, match=cut):
        trip_runs.receiver_network(netlist)


@pytest.mark.parametrize("step_v", [1.55e-3, -1.55e-3])
def test_trim_step_keeps_its_sign(step_v):
    trips_v = [0.4e-3 + code * step_v for code in (-8, 8)]
    assert trip_runs.trim_step_v((-8, 8), trips_v) == pytest.approx(step_v)


def test_trim_step_needs_two_codes():
    with pytest.raises(BlockError):
        trip_runs.trim_step_v((8, 8), (1e-3, 2e-3))


# decks

def test_clock_path_keeps_the_clock_loads_only():
    text = strobe_runs.deser_clock_path()
    instances = [line.split()[-2] if "=" in line.split()[-1] else line.split()[-1]
                 for line in text.splitlines() if line[:1] and line[:1] in "xX"]
    assert sorted(instances) == ["clkbuf", "div2", "dline", "sampler"]
    capacitors = [line.split()[1] for line in text.splitlines() if line[:1] and line[:1] in "cC"]
    assert "ck" in capacitors and "ck1" not in capacitors and "even_early" not in capacitors
    assert ".subckt heath_deser_clock" in text and ".ends heath_deser_clock" in text


def test_sampler_input_follows_the_port():
    nets = dict(zip(strobe_runs.deser_ports(), ["data_q"] + ["n"] * 30))
    assert strobe_runs.sampler_input("xdeser_0", nets) == "v(data_q)"


def test_driver_passes_the_slew_code_when_present(monkeypatch):
    calls = []

    def code_nets(*args):
        calls.append(args)
        return ["vss"] * (10 + 2 * (len(args) == 3))

    monkeypatch.setattr(zq, "code_nets", code_nets)
    block_deck.driver("tx", "d", "pad", {"pu": 10, "pd": 11, "slew": None})
    block_deck.driver("tx", "d", "pad", {"pu": 10, "pd": 11, "slew": 2})
    assert calls == [(10, 11), (10, 11, 2)]


@pytest.mark.parametrize("slew", [0, 5, zq.SLEW_MAX])
def test_codes_take_every_slew_code(slew):
    assert blocks.check_codes({"pu": 10, "pd": 11, "slew": slew})["slew"] == slew


@pytest.mark.parametrize("slew", [-1, zq.SLEW_MAX + 1, 2.0, True])
def test_codes_refuse_a_slew_code_off_the_range(slew):
    with pytest.raises(BlockError, match="slew code"):
        blocks.check_codes({"pu": 10, "pd": 11, "slew": slew})


# record

def sample_runs(**changes):
    points = 50
    time_s = np.arange(points) * PS
    pulse = np.exp(-0.5 * ((time_s - 25 * PS) / (5 * PS)) ** 2)
    values = dict(
        corner="ss", vdd_v=0.665, ui_s=125e-12, codes={"pu": 23, "pd": 21, "slew": None},
        response_time_s=time_s, victim_rise_v=0.06 * pulse, victim_fall_v=-0.06 * pulse,
        aggressor_rise_v=np.vstack([0.002 * pulse, 0.0019 * pulse]),
        aggressor_fall_v=np.vstack([-0.002 * pulse, -0.0019 * pulse]),
        strobe_rise_v=0.061 * pulse, strobe_fall_v=-0.061 * pulse,
        overdrive_v=np.array([3.1, 5, 7, 10, 15, 24, 40]) * 1e-3,
        delay_s=np.array([44, 38, 35, 33, 31, 29, 28.3]) * PS,
        pulse_width_s=np.array([71, 95, 123]) * PS, least_overdrive_v=np.array([3.8, 2.7, 2.2]) * 1e-3,
        noise_v_rms=0.43e-3, trim_step_v=1.78e-3, dac_step_up_v=2.78e-3, dac_step_dn_v=2.78e-3,
        dac_zero_up_v=1e-5, dac_zero_dn_v=-2e-5, raw_offsets_v=np.linspace(-4e-3, 5e-3, 18),
        strobe_codes=np.array([0, 8, 16, 24, 32, 40, 48, 56, 63]),
        strobe_rise_delay_s=np.linspace(162, 455, 9) * PS, strobe_fall_delay_s=np.linspace(161, 453, 9) * PS,
        spine_rise_delay_s=np.array([36.6, 35.9, 33.7, 29.9, 29.9, 33.7, 35.9, 36.6]) * PS,
        spine_fall_delay_s=np.array([36.9, 36.2, 34.0, 30.0, 30.0, 34.0, 36.2, 36.9]) * PS,
        data_path_delay_s=0.0, setup_s=7.5 * PS, hold_s=-1.2 * PS, cpu_s=131.0,
    )
    values.update(changes)
    return BlockRuns(**values)


def assert_same(first, second):
    for name, value in vars(first).items():
        other = getattr(second, name)
        if isinstance(value, np.ndarray):
            assert value.dtype.kind == other.dtype.kind and np.array_equal(value, other), name
        else:
            assert value == other, name


def test_record_round_trips_exactly(tmp_path):
    runs = sample_runs()
    runs.to_json(tmp_path / "blocks.json")
    again = BlockRuns.from_json(tmp_path / "blocks.json")
    assert_same(runs, again)
    again.to_json(tmp_path / "again.json")
    assert (tmp_path / "blocks.json").read_text() == (tmp_path / "again.json").read_text()


@pytest.mark.parametrize("edit", [
    lambda record: record.pop("hold_s"),
    lambda record: record.update(victim_rise_v=record["victim_rise_v"][:-1]),
    lambda record: record.update(aggressor_fall_v=record["aggressor_fall_v"][:1]),
    lambda record: record.update(noise_v_rms=float("nan")),
    lambda record: record.update(strobe_codes=record["strobe_codes"][:-1]),
    lambda record: record.update(raw_offsets_v=record["raw_offsets_v"][:17]),
    lambda record: record.pop("spine_fall_delay_s"),
    lambda record: record.update(spine_rise_delay_s=record["spine_rise_delay_s"][:7]),
    lambda record: record.update(spine_rise_delay_s=[-value for value in record["spine_rise_delay_s"]]),
    lambda record: record.update(extra=1),
    lambda record: record.update(codes={"pu": 23, "pd": 21}),
    lambda record: record.update(response_time_s=[t * 2 for t in record["response_time_s"]]),
])
def test_record_with_a_bad_field_fails(tmp_path, edit):
    sample_runs().to_json(tmp_path / "blocks.json")
    record = json.loads((tmp_path / "blocks.json").read_text())
    edit(record)
    (tmp_path / "bad.json").write_text(json.dumps(record))
    with pytest.raises(BlockError):
        BlockRuns.from_json(tmp_path / "bad.json")


def test_record_that_is_cut_short_fails(tmp_path):
    sample_runs().to_json(tmp_path / "blocks.json")
    text = (tmp_path / "blocks.json").read_text()
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(BlockError):
        BlockRuns.from_json(tmp_path / "cut.json")
    with pytest.raises(BlockError):
        BlockRuns.from_json(tmp_path / "missing.json")


def test_trim_sign_convention_is_enforced():
    with pytest.raises(BlockError, match="trim"):
        sample_runs(trim_step_v=-1.78e-3)


# circuit

def test_positive_trim_raises_the_trip_point_of_comparator_p(tmp_path):
    # t0..t3 steer the trim current out of o1p while t4 is low, so a positive code needs
    # a higher input to trip
    trips_v = trip_runs.trip_points(tmp_path, (-8, 8), 0.7, "trim")
    assert trips_v[1] - trips_v[0] > 16 * 1.0e-3
    assert trip_runs.trim_run(tmp_path, 0.7) == pytest.approx(1.55e-3, rel=0.1)


def test_receiver_noise_holds_the_coupling_resistor(tmp_path, monkeypatch):
    # below the coupling corner the input noise is Rac's own thermal noise, five times the comparator's
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    corner = spice.corners()["tt"]
    kelvin = float(corner["temp"]) + 273.15
    rac_ohm = 40e3 * float(corner.get("params", {}).get("rscale", 1.0))
    for sign in (1, -1):
        freq_hz, _, input_v = trip_runs.noise_spectrum(tmp_path, corner["vdd"], sign)
        assert freq_hz[0] == pytest.approx(1e6)
        assert input_v[0] == pytest.approx(math.sqrt(4 * 1.380649e-23 * kelvin * rac_ohm), rel=0.15)


@pytest.mark.parametrize("ui_s", [100.5e-12, 0.0, -125e-12, float("nan")])
def test_measure_refuses_a_unit_interval_off_the_response_grid(tmp_path, ui_s):
    with pytest.raises(BlockError):
        blocks.measure(tmp_path, ui_s=ui_s)
    assert not any(tmp_path.iterdir())


class StandInComparator:
    """Latches on a pulse of any width whose overdrive passes least_v, with a delay that falls with overdrive."""

    def __init__(self, least_v):
        self.least_v = least_v
        self.runs = 0
        self.pulses = []

    def run(self, pulses, threshold_v):
        self.runs += 1
        self.pulses.append(list(pulses))
        results = []
        for stretch, target_v in pulses:
            latched = target_v >= self.least_v
            delay_s = 20e-12 + 1e-15 / target_v if latched else float("nan")
            results.append(comparator_runs.PulseResult(target_v, latched, delay_s))
        return results


def comparator_edges():
    time_s = 1e-12 * np.arange(400)
    pulse_v = 0.05 * np.exp(-0.5 * ((time_s - 150e-12) / 30e-12) ** 2)
    return {"dq_pad": pulse_v, "dq": 0.8 * pulse_v}


@pytest.mark.parametrize("least_mv, top_up", [(3.0, False), (11.0, True)])
def test_delay_points_are_topped_up_from_the_least_overdrive(monkeypatch, least_mv, top_up):
    made = []

    def bench(*args):
        made.append(StandInComparator(least_mv * 1e-3))
        return made[-1]

    monkeypatch.setattr(comparator_runs, "ComparatorBench", bench)
    found = comparator_runs.comparator_runs("unused", comparator_edges(), 0.025, 0.7)
    assert found["overdrive_v"].size >= comparator_runs.DELAY_POINTS
    assert np.all(found["overdrive_v"] >= least_mv * 1e-3)
    assert np.all(np.diff(found["overdrive_v"]) > 0)

    # with the least overdrive under the fixed sweep, the sweep alone gives the points
    assert made[0].runs == comparator_runs.OVERDRIVE_ROUNDS + top_up
    assert found["least_overdrive_v"][1] == pytest.approx(least_mv * 1e-3, abs=0.4e-3)


# modes and packages

TAP_LOAD = TapLoad(farad=36.8e-15, ohm=82.5, freq_hz=4e9)
OWN_LOAD = TapLoad(farad=123e-15, ohm=563.0, freq_hz=4e9)
CODES = {"pu": 10, "pd": 10, "slew": 2}


@pytest.mark.parametrize("mode, package, transmit, receive, aggressor", [
    ("write", 4, "dq", "dq_tap4", "ag1"),
    ("write", 1, "dq", "dq_tap1", "ag1"),
    ("read", 4, "dq_tap4", "dq", "ag1_tap4"),
    ("read", 2, "dq_tap2", "dq", "ag1_tap2"),
])
def test_direction_puts_each_end_on_its_port(mode, package, transmit, receive, aggressor):
    direction = Direction(mode, package)
    assert direction.port("dq", True) == transmit
    assert direction.port("dq", False) == receive
    assert direction.port("ag1", True) == aggressor
    assert direction.nets(True, "tx", "rx") == {transmit.replace("dq", "dqs"): "tx", receive.replace("dq", "dqs"): "rx"}


@pytest.mark.parametrize("mode, package", [("both", 4), ("Read", 4), ("read", 0), ("read", 5), ("write", True),
                                           ("write", 4.0), ("write", "4")])
def test_direction_refuses_an_unknown_mode_or_package(mode, package):
    with pytest.raises(BlockError):
        Direction(mode, package)


def instance_ports(text, subcircuit):
    """Port name to net of the one instance of a lines subcircuit in a deck."""
    found = [line.split() for line in text.splitlines() if line.split()[-1:] == [subcircuit]]
    assert len(found) == 1, f"{len(found)} instances of {subcircuit}"
    ports = channel_lines.line_ports(subcircuit == "heath_strobe_lines")
    assert len(found[0]) == len(ports) + 3
    return dict(zip(ports + ["vtt"], found[0][1:-1]))


def test_read_deck_drives_the_tap_and_reads_the_controller_end():
    text = "\n".join(edge_runs.edge_body(CODES, True, VDD, TAP_LOAD, Direction("read", 3)))
    nets = instance_ports(text, "heath_lines")
    assert (nets["dq_tap3"], nets["dq"], nets["ag1_tap3"], nets["ag2_tap3"]) == ("dq_tx", "dq_rx", "ag1", "ag2")
    assert nets["ag1"] == "channel_ag1" and nets["dq_tap4"] == "channel_dq_tap4" and nets["vtt"] == "vtt"
    strobe = instance_ports(text, "heath_strobe_lines")
    assert (strobe["dqs_tap3"], strobe["dqs"], strobe["dqs_tap4"]) == ("dqs_tx", "dqs_rx", "strobe_channel_dqs_tap4")

    # the ports left out carry a pad each, the two ends in use none
    pads = {line.split()[1] for line in text.splitlines() if line.startswith("Cpad_")}
    assert "channel_ag1" in pads and "channel_dq_tap4" in pads and "strobe_channel_dqs_tap1" in pads
    assert not pads & {"dq_tx", "dq_rx", "ag1", "ag2", "dqs_tx", "dqs_rx"}


def test_receiving_pin_has_its_own_disabled_driver_and_one_pad():
    for direction in (Direction("write", 4), Direction("read", 4)):
        lines = edge_runs.edge_body(CODES, False, VDD, TAP_LOAD, direction)
        text = "\n".join(lines)
        for line in ("dq", "dqs"):
            receivers = [row.split() for row in text.splitlines() if row.startswith(f"Xrx_{line} ")]
            drivers = [row.split() for row in text.splitlines() if row.startswith(f"Xdrv_rx_{line} ")]
            assert len(receivers) == len(drivers) == 1
            assert receivers[0][1] == drivers[0][-4] == f"{line}_rx"
            assert "pads=0" not in receivers[0]

            # oe low, and the transmitter's own pad cell on the transmitting end alone
            assert drivers[0][1:3] == ["0", "0"]
            assert f"Xpad_tx_{line} {line}_tx 0 pad" in text
            assert f"{line}_rx 0 pad" not in text


def test_sending_pin_carries_its_own_clamped_receiver():
    for direction in (Direction("write", 4), Direction("read", 2)):
        edge = "\n".join(edge_runs.edge_body(CODES, True, VDD, TAP_LOAD, direction, own_load=OWN_LOAD))
        aggressors = "\n".join(edge_runs.aggressor_body(CODES, VDD, TAP_LOAD, direction, own_load=OWN_LOAD))
        for text, lines in ((edge, ("dq", "dqs")), (aggressors, ("dq",))):
            assert ".param rx_own_f=1.23e-13 rx_own_ohm=563" in text
            for line in lines:
                assert f"Crx_own_tx_{line} {line}_tx {line}_tx_own {{rx_own_f}}" in text
                assert f"Rrx_own_tx_{line} {line}_tx_own 0 {{rx_own_ohm}}" in text
            assert "_rx_own" not in text

    # without it the sending pad carries the driver and its pad alone
    bare = "\n".join(edge_runs.edge_body(CODES, True, VDD, TAP_LOAD, Direction("write", 4)))
    assert "rx_own" not in bare


def test_write_deck_matches_the_wrapper_at_package_4():
    # the wrapper loads every tap but tap4, as place() does when dq, ag1, ag2 and dq_tap4 are given
    text = "\n".join(edge_runs.aggressor_body(CODES, VDD, TAP_LOAD, Direction("write", 4)))
    nets = instance_ports(text, "heath_lines")
    loaded = {port for port, net in nets.items() if net.startswith("channel_")}
    assert loaded == set(channel_lines.line_ports(False)) - {"dq", "ag1", "ag2", "dq_tap4"}
    assert (nets["dq"], nets["dq_tap4"], nets["ag1"], nets["ag2"]) == ("dq_tx", "dq_rx", "ag1", "ag2")


def test_nodeset_keeps_the_deck_nodes_that_no_source_sets():
    text = ("deck\n.option seed=1\n.options gmin=1e-15\nVdq dq_d_src 0 0\nRdq dq_d_src dq_d 50\n"
            "Xrx_dq dq_rx clr heath_rx\nCx dq_rx 0 1f\n.options klu\n.tran 1p 1n\n.end\n")
    point = {"dq_d_src": 0.0, "dq_d": 0.01, "dq_rx": 0.35, "xrx_dq.tap_ac": 0.448, "xrx_dqs.tap_ac": 0.447,
             "dqs_rx": 0.35}
    lines = edge_runs.nodeset(text, point)
    assert lines.startswith(".nodeset ")
    entries = set(lines[len(".nodeset "):].replace("\n+ ", " ").split())
    assert entries == {"v(dq_d)=0.01", "v(dq_rx)=0.35", "v(xrx_dq.tap_ac)=0.448"}
    started = edge_runs.with_start(text, point)
    assert started.index(".options gmin") < started.index(".nodeset") < started.index(".options klu")
    assert started.replace(lines + "\n", "") == text
    assert edge_runs.with_start(text, None) == text
    with pytest.raises(BlockError, match="no node"):
        edge_runs.nodeset(text, {"dqs_rx": 0.35})
    with pytest.raises(BlockError, match="options"):
        edge_runs.with_start(text.replace(".options klu\n", "").replace(".options gmin=1e-15\n", ""), point)


def test_record_keeps_mode_and_package(tmp_path):
    runs = sample_runs(mode="read", package=2)
    runs.to_json(tmp_path / "read.json")
    again = BlockRuns.from_json(tmp_path / "read.json")
    assert (again.mode, again.package) == ("read", 2)
    assert_same(runs, again)
    assert (sample_runs().mode, sample_runs().package) == ("write", 4)


@pytest.mark.parametrize("changes", [{"mode": "both"}, {"mode": None}, {"package": 0}, {"package": 5},
                                     {"package": 4.0}, {"package": True}])
def test_record_refuses_a_bad_mode_or_package(changes):
    with pytest.raises(BlockError):
        sample_runs(**changes)


def test_record_written_before_the_read_runs_reads_as_a_write_to_package_4(tmp_path):
    sample_runs().to_json(tmp_path / "blocks.json")
    record = json.loads((tmp_path / "blocks.json").read_text())
    del record["mode"], record["package"]
    (tmp_path / "old.json").write_text(json.dumps(record))
    old = BlockRuns.from_json(tmp_path / "old.json")
    assert (old.mode, old.package) == ("write", 4)

    # one of the two alone is a damaged record
    record["mode"] = "read"
    (tmp_path / "half.json").write_text(json.dumps(record))
    with pytest.raises(BlockError, match="both mode and package"):
        BlockRuns.from_json(tmp_path / "half.json")


@pytest.mark.parametrize("mode, package", [("read", 7), ("sideways", 4)])
def test_measure_refuses_a_bad_mode_or_package_before_any_run(tmp_path, mode, package):
    with pytest.raises(BlockError):
        blocks.measure(tmp_path, mode=mode, package=package)
    assert not any(tmp_path.iterdir())


def stand_in_channel(monkeypatch, calls):
    """Edge and aggressor runs whose responses name their mode and package: 1 mV a package, read negative."""

    def level(mode, package):
        return (-1e-3 if mode == "read" else 1e-3) * package

    def shape(mode, package):
        points = int(round(Direction(mode, package).response_s / PS))
        return np.exp(-0.5 * ((np.arange(points) - 700) / 30.0) ** 2)

    def starting_point(workdir, codes, vdd_v, tap_load, mode, package, rising=True, own_load=None):
        assert own_load is OWN_LOAD
        calls.append(("start", mode, package, rising))
        return {"dq_rx": 0.35 if rising else 0.36}, 1.5

    def started(start, rising):
        assert start == {"dq_rx": 0.35 if rising else 0.36}
        return True

    def edge_runs(workdir, codes, rising, vdd_v, tap_load, mode, package, start=None, own_load=None):
        assert own_load is OWN_LOAD
        calls.append(("rise" if rising else "fall", mode, package, started(start, rising)))
        value = (1 if rising else -1) * (0.06 + level(mode, package)) * shape(mode, package)
        return {"dq": value, "dqs": 1.01 * value, "dq_pad": value, "dqs_pad": value, "cpu_s": 2.0}

    def aggressor_runs(workdir, codes, vdd_v, tap_load, mode, package, start=None, own_load=None):
        assert own_load is OWN_LOAD
        calls.append(("aggressors", mode, package, started(start, True)))
        row = level(mode, package) * shape(mode, package)
        return np.vstack([row, row]), -np.vstack([row, row]), 3.0

    monkeypatch.setattr(blocks, "starting_point", starting_point)
    monkeypatch.setattr(blocks, "edge_runs", edge_runs)
    monkeypatch.setattr(blocks, "aggressor_runs", aggressor_runs)


def test_channel_copies_replace_the_channel_runs_alone(monkeypatch, tmp_path):
    calls = []
    stand_in_channel(monkeypatch, calls)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setattr(spice, "corner_values", lambda corner=None: {"vdd": 0.665})
    runs = sample_runs()
    copies = blocks.channel_copies(runs, tmp_path, [("read", 4), ("write", 2)], TAP_LOAD, own_load=OWN_LOAD)
    assert set(copies) == {("read", 4), ("write", 2)}

    read = copies[("read", 4)]
    assert (read.mode, read.package) == ("read", 4)
    assert read.response_time_s.size == read.victim_rise_v.size == 2800
    assert copies[("write", 2)].response_time_s.size == 1600
    assert read.victim_rise_v.max() == pytest.approx(0.056)
    assert read.strobe_fall_v.min() == pytest.approx(-1.01 * 0.056)
    assert read.aggressor_rise_v[1].min() == pytest.approx(-0.004)
    assert read.aggressor_fall_v.max() == pytest.approx(0.004)
    assert copies[("write", 2)].victim_fall_v.min() == pytest.approx(-0.062)
    assert read.cpu_s == pytest.approx(runs.cpu_s + 1.5 + 1.5 + 2.0 + 2.0 + 3.0)

    # every other field is the record's own
    for name in ("overdrive_v", "least_overdrive_v", "strobe_rise_delay_s", "raw_offsets_v", "codes", "setup_s"):
        assert np.array_equal(getattr(read, name), getattr(runs, name)), name
    assert (runs.mode, runs.package) == ("write", 4)
    assert runs.victim_rise_v.max() == pytest.approx(0.06)

    # the falling run starts from its own operating point, the others from the rising one's
    assert ("fall", "read", 4, True) in calls and ("rise", "read", 4, True) in calls
    assert ("aggressors", "write", 2, True) in calls
    assert calls.count(("start", "read", 4, True)) == calls.count(("start", "read", 4, False)) == 1
    assert not any(call[0] == "start" and call[1:3] == ("write", 2) for call in calls)
    assert copies[("write", 2)].cpu_s == pytest.approx(read.cpu_s)


@pytest.mark.parametrize("corner, directions", [
    ("tt", [("read", 4)]),
    ("ss", [("read", 4), ("read", 4)]),
    ("ss", []),
    ("ss", [("read", 9)]),
])
def test_channel_copies_refuse_another_corner_or_a_bad_list(monkeypatch, tmp_path, corner, directions):
    calls = []
    stand_in_channel(monkeypatch, calls)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setattr(spice, "corner_values", lambda name=None: {"vdd": 0.665 if corner == "ss" else 0.7})
    with pytest.raises(BlockError):
        blocks.channel_copies(sample_runs(), tmp_path, directions, TAP_LOAD)
    assert not calls


@pytest.mark.parametrize("mode, package, window_ps, spacing_ps", [
    ("write", 4, 1600, 1100), ("write", 1, 1600, 1400), ("read", 4, 2800, 2800), ("read", 1, 2800, 2800),
])
def test_aggressor_events_stand_apart_by_their_windows(mode, package, window_ps, spacing_ps):
    # the next event's crosstalk reaches the victim after the mainline's delay to the package's
    # coupler (400 to 700 ps), which must come after this event's window closes
    direction = Direction(mode, package)
    assert direction.response_s == pytest.approx(window_ps * PS)
    assert direction.aggressor_spacing_s == pytest.approx(spacing_ps * PS)
    arrival_ps = 300 + 100 * package
    assert spacing_ps + arrival_ps > window_ps
    times_s = edge_runs.aggressor_times_s(direction)
    starts_s = sorted(at_s for events in times_s.values() for at_s, _ in events)
    assert np.diff(starts_s) == pytest.approx([spacing_ps * PS] * 3)
    assert [sense for _, sense in times_s["ag1"]] == [1, -1] and [sense for _, sense in times_s["ag2"]] == [1, -1]
