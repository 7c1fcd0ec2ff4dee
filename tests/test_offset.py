import re

import numpy as np
import pytest

from heath import offset, spice
from heath.offset import OffsetError, Ramp, crossing, read_ramp, search_trim, seeded_header, trim_bits, worst

VDD = 0.665


def signoff_header():
    """A header as signoff writes it, with the kit under PDK_ROOT."""
    model = spice.pdk_root() / "asap7" / "models" / "ngspice" / "7nm_SS.pm"
    return f"* ss\n.include {model}\n.option seed=1 \n.temp 105\n.param vdd=0.665\n"


def comparator_wave(ramp, offset_v, lag_s=60e-12, width_v=0.05e-3):
    """A comparator output that follows the ramp a fixed time late."""
    time_s = np.arange(0, ramp.stop_s, 2e-12)
    times, values = zip(*ramp.points)
    vdiff_v = np.interp(time_s, times, values)
    seen_v = np.interp(time_s - lag_s, times, values)
    out_v = VDD / 2 * (1 + np.tanh((seen_v - offset_v) / width_v))
    return time_s, vdiff_v, out_v


def linear_comparator(offset_v, step_v):
    calls = []

    def trip_at(code):
        calls.append(code)
        return offset_v + code * step_v
    return trip_at, calls


def best_code(offset_v, step_v):
    return min(offset.TRIM_CODES, key=lambda code: abs(offset_v + code * step_v))


# trip point reader

@pytest.mark.parametrize("offset_v", [1.3e-3, -2.1e-3, 0.04e-3])
def test_ramp_reads_known_offset(offset_v):
    ramp = Ramp(0.0, offset.WIDE_WINDOW_V)
    reading = read_ramp(*comparator_wave(ramp, offset_v), VDD / 2, ramp)
    assert reading.slow
    assert reading.trip_v == pytest.approx(offset_v, abs=3e-6)

    # the lag shows as a gap between the two crossings, and the mean removes it
    assert reading.up_v - reading.down_v == pytest.approx(2 * 60e-12 * offset.SLOW_SLOPE_V_S, rel=0.05)


def test_ramp_outside_slow_part_is_flagged():
    ramp = Ramp(0.0, offset.NARROW_WINDOW_V)
    reading = read_ramp(*comparator_wave(ramp, 6e-3), VDD / 2, ramp)
    assert not reading.slow
    assert reading.trip_v == pytest.approx(6e-3, abs=0.5e-3)


def test_crossing_interpolates():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossing(x, np.array([0.0, 0.1, 0.5, 0.6]), 0.3) == pytest.approx(1.5)
    assert crossing(x, np.array([0.6, 0.5, 0.1, 0.0]), 0.3) == pytest.approx(1.5)


@pytest.mark.parametrize("wave", [
    [0.0, 0.1, 0.2, 0.1, 0.0],
    [0.7, 0.7, 0.7, 0.7, 0.7],
    [0.0, 0.6, 0.1, 0.6, 0.6],
    [0.0, 0.6, 0.6, 0.0, 0.0],
])
def test_crossing_not_once_raises(wave):
    with pytest.raises(OffsetError, match="times, not once"):
        crossing(np.arange(5.0), np.array(wave), 0.3)


def test_ramp_without_crossing_raises():
    ramp = Ramp(0.0, offset.WIDE_WINDOW_V)
    time_s, vdiff_v, _ = comparator_wave(ramp, 0.0)
    with pytest.raises(OffsetError, match="0 times"):
        read_ramp(time_s, vdiff_v, np.zeros_like(time_s), VDD / 2, ramp)


def test_ramp_window_must_fit_span():
    with pytest.raises(ValueError):
        Ramp(39e-3, 3e-3)


class SyntheticBench(offset.OffsetBench):
    """Ramp runs answered by a comparator model with a known offset and trim step."""

    def __init__(self, offset_v, step_v=1.78e-3, lag_s=150e-12):
        super().__init__("", "", "unused")
        self.offset_v, self.step_v, self.lag_s = offset_v, step_v, lag_s

    def read(self, seed, code, ramp, name):
        self.runs += 1
        trip_v = self.offset_v + code * self.step_v
        return read_ramp(*comparator_wave(ramp, trip_v, self.lag_s), VDD / 2, ramp)


@pytest.mark.parametrize("offset_v", [-2.98e-3, 2.98e-3, 5.5e-3])
def test_trip_near_window_edge_is_found_again(offset_v):
    bench = SyntheticBench(offset_v)
    assert bench.trip(1, 0) == pytest.approx(offset_v, abs=5e-6)
    assert bench.runs == 2


@pytest.mark.parametrize("offset_v", [4.1e-3, -4.1e-3, 0.3e-3])
def test_measure_trims_model_comparator(offset_v):
    result = SyntheticBench(offset_v).measure(1)
    assert result.raw_v == pytest.approx(offset_v, abs=5e-6)
    assert result.code == best_code(offset_v, 1.78e-3)
    assert result.trimmed_v == pytest.approx(offset_v + result.code * 1.78e-3, abs=5e-6)
    assert offset.trim_step([result]) == pytest.approx(1.78e-3, rel=1e-3)


# trim search

@pytest.mark.parametrize("offset_v", [5.3e-3, -5.3e-3, 2.4e-3, -0.7e-3, 0.2e-3, 0.0])
def test_trim_search_linear_model(offset_v):
    step_v = 1.78e-3
    trip_at, calls = linear_comparator(offset_v, step_v)
    trim = search_trim(trip_at, offset_v)
    assert trim.code == best_code(offset_v, step_v)
    assert trim.trip_v == pytest.approx(offset_v + trim.code * step_v)
    assert abs(trim.trip_v) <= step_v / 2 + 1e-12
    assert len(calls) <= 3


@pytest.mark.parametrize("offset_v", [7.9e-3, -7.9e-3])
def test_trim_search_with_wrong_step_guess(offset_v):
    step_v = 1.1e-3
    trip_at, _ = linear_comparator(offset_v, step_v)
    trim = search_trim(trip_at, offset_v, step_v=1.8e-3)
    assert trim.code == best_code(offset_v, step_v)


@pytest.mark.parametrize("offset_v, code", [(40e-3, -15), (-40e-3, 15)])
def test_trim_search_out_of_reach_reports_residual(offset_v, code):
    step_v = 1.78e-3
    trip_at, _ = linear_comparator(offset_v, step_v)
    trim = search_trim(trip_at, offset_v)
    assert trim.code == code
    assert trim.trip_v == pytest.approx(offset_v + code * step_v)
    assert abs(trim.trip_v) > 10e-3


def test_trim_bits_are_sign_magnitude():
    assert trim_bits(5) == [1, 0, 1, 0, 0]
    assert trim_bits(-5) == [1, 0, 1, 0, 1]
    assert trim_bits(-15) == [1, 1, 1, 1, 1]
    assert trim_bits(0) == [0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        trim_bits(16)


# worst of the seeds

@pytest.mark.parametrize("values, expected", [
    ([1e-3, -5e-3], 5e-3),
    ([-5e-3, 1e-3], 5e-3),
    ([3e-3, -1e-3], 3e-3),
    ([-1e-3, 3e-3], 3e-3),
])
def test_worst_is_largest_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(OffsetError):
        worst([])
    with pytest.raises(OffsetError):
        worst([1e-3, np.nan])


# seed lines

def seed_lines(text):
    return [line for line in text.splitlines() if re.search(r"(?i)^\s*\.options?\b.*\bseed\s*=", line)]


def test_header_seed_is_replaced():
    text = seeded_header(signoff_header(), 7)
    assert seed_lines(text) == [".option seed=7"]
    assert ".temp 105" in text and "7nm_SS.pm" in text


def test_seed_dropped_from_shared_option_line():
    text = seeded_header(".OPTIONS reltol=1e-4 SEED=3\n.temp 27\n", 2)
    assert seed_lines(text) == [".option seed=2"]
    assert ".OPTIONS reltol=1e-4" in text


def test_header_without_seed_gets_one():
    assert seed_lines(seeded_header(".temp 27\n", 4)) == [".option seed=4"]


def test_bad_seed_raises():
    for seed in (0, -1, 1.5, True):
        with pytest.raises(ValueError):
            seeded_header(signoff_header(), seed)


def test_deck_holds_one_seed_and_mismatch_everywhere():
    deck = offset.offset_deck(signoff_header(), "", 12, -3, Ramp(0.0, 1e-3))
    assert seed_lines(deck) == [".option seed=12"]
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert [line.split()[-2] for line in instances] == ["comparator", "rslatch", "sampler"]
    assert all(line.endswith("mis=1") for line in instances)
    assert instances[0].split()[3:8] == ["vdd", "vdd", "0", "0", "vdd"]
    assert deck.rstrip().endswith(".end")


# ngspice draw against the seed

def one_device_current(tmp_path, header, name):
    deck = f"""seed check
{header}Vd d 0 0.5
Vg g 0 0.4
Nm d g 0 0 nmos_lvt l=21e-9 nfin=1 delvtrand={{agauss(0,0.015,1)}}
.op
.end
"""
    plots, _ = spice.run(deck, tmp_path, name)
    return float(plots[0]["i(vd)"][0])


def test_ngspice_draw_follows_own_seed(tmp_path):
    header = ".option seed=1\n" + spice.corner_header("tt")
    first = one_device_current(tmp_path, seeded_header(header, 2), "seed2")
    again = one_device_current(tmp_path, seeded_header(header, 2), "seed2_again")
    other = one_device_current(tmp_path, seeded_header(header, 3), "seed3")
    assert first == again
    assert first != other

    # appending a seed behind the header's own one changes nothing
    stale = one_device_current(tmp_path, header + ".option seed=3\n", "stale")
    assert stale == one_device_current(tmp_path, seeded_header(header, 1), "seed1")
