import numpy as np
import pytest

from heath.energy import COUNTED, SUPPLIES, dynamic_mw, split_pj, static_mw, transmit_pj
from heath.measure import MeasureError

UI_S = 125e-12
NBITS = 16
START_S = 1e-9
DELAY_S = 0.75e-9
VDD_V = 0.7
TIME_S = np.arange(0, 5001) * 1e-12


def pulse_a(start_s, stop_s, amps):
    """A current drawn from a supply between start_s and stop_s, with 10 ps ramps."""
    corners_s = [0, start_s - 10e-12, start_s, stop_s, stop_s + 10e-12, TIME_S[-1]]
    return np.interp(TIME_S, corners_s, [0, 0, -amps, -amps, 0, 0])


def steady(amps=1e-3):
    return {name: np.full_like(TIME_S, -amps) for name in SUPPLIES}


def per_bit_pj(amps, seconds):
    return VDD_V * amps * seconds / NBITS * 1e12


def test_steady_draw_and_strobe_share():
    total_pj, parts = split_pj(TIME_S, steady(), VDD_V, START_S, NBITS, UI_S, DELAY_S)
    each_pj = per_bit_pj(1e-3, NBITS * UI_S)
    assert parts["tx_dq"] == pytest.approx(each_pj, rel=1e-9)
    assert parts["rx_dq"] == pytest.approx(each_pj, rel=1e-9)
    assert parts["deser"] == pytest.approx(each_pj, rel=1e-9)
    for name in ("tx_dqs", "rx_dqs", "strobe"):
        assert parts[name] == pytest.approx(each_pj / 8, rel=1e-9)
    assert total_pj == pytest.approx(each_pj * (3 + 3 / 8), rel=1e-9)


def test_strobe_buffer_alone_counts_one_eighth():
    currents = steady()
    currents["strobe"] = currents["strobe"] + pulse_a(1.9e-9, 2.1e-9, 8e-3)
    _, quiet = split_pj(TIME_S, steady(), VDD_V, START_S, NBITS, UI_S, DELAY_S)
    _, parts = split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S)
    assert parts["strobe"] - quiet["strobe"] == pytest.approx(per_bit_pj(8e-3, 0.21e-9) / 8, rel=1e-6)


def test_receive_side_windows_follow_the_channel_delay():
    # a pulse seen only by the window at the transmitter and a smaller one seen only by the
    # window shifted by the channel delay
    early = pulse_a(1.2e-9, 1.4e-9, 4e-3)
    late = pulse_a(3.1e-9, 3.3e-9, 2e-3)
    currents = steady()
    for name in SUPPLIES:
        currents[name] = currents[name] + early + late
    _, quiet = split_pj(TIME_S, steady(), VDD_V, START_S, NBITS, UI_S, DELAY_S)
    _, parts = split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S)
    assert parts["tx_dq"] - quiet["tx_dq"] == pytest.approx(per_bit_pj(4e-3, 0.21e-9), rel=1e-6)
    assert parts["rx_dq"] - quiet["rx_dq"] == pytest.approx(per_bit_pj(2e-3, 0.21e-9), rel=1e-6)
    assert parts["deser"] - quiet["deser"] == pytest.approx(per_bit_pj(2e-3, 0.21e-9), rel=1e-6)
    assert parts["rx_dqs"] - quiet["rx_dqs"] == pytest.approx(per_bit_pj(2e-3, 0.21e-9) / 8, rel=1e-6)


def test_currents_with_the_wrong_sign_fail():
    currents = {name: -values for name, values in steady().items()}
    with pytest.raises(MeasureError, match="sign"):
        split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S)


def test_bad_input_fails():
    currents = steady()
    del currents["deser"]
    with pytest.raises(MeasureError, match="deser"):
        split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S)
    with pytest.raises(MeasureError):
        split_pj(TIME_S, steady(), VDD_V, START_S, NBITS, UI_S, -DELAY_S)
    with pytest.raises(MeasureError, match="outside"):
        split_pj(TIME_S, steady(), VDD_V, START_S, NBITS, UI_S, 3e-9)
    currents = steady()
    currents["rx_dq"] = currents["rx_dq"][:-10]
    with pytest.raises(MeasureError):
        split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S)
    currents = steady()
    currents["tx_dq"][500] = np.nan
    with pytest.raises(MeasureError):
        split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S)


def test_static_power_from_the_first_point():
    currents = steady(2e-3)
    currents["rx_dq"] = currents["rx_dq"] + pulse_a(START_S, START_S + 1e-9, 1e-3)
    currents["tx_dqs"] = np.full_like(TIME_S, -0.5e-3)
    power = static_mw(currents, VDD_V)
    assert power["rx_dq"] == pytest.approx(1.4, rel=1e-9)
    assert power["tx_dqs"] == pytest.approx(0.35, rel=1e-9)


def test_dynamic_power_is_the_burst_less_the_idle_whole_domain():
    currents = steady(1e-3)
    for name in ("tx_dq", "strobe"):
        currents[name] = currents[name] + pulse_a(START_S, START_S + 20e-9, 2e-3)
    _, parts = split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, 0.0)
    power = dynamic_mw(parts, static_mw(currents, VDD_V), UI_S)
    assert power["tx_dq"] == pytest.approx(1.4, rel=1e-3)
    assert power["strobe"] == pytest.approx(1.4, rel=1e-3)
    assert power["rx_dq"] == pytest.approx(0.0, abs=1e-9)


def test_a_supply_that_sinks_at_the_operating_point_fails():
    currents = steady(1e-3)
    currents["deser"] = -currents["deser"]
    with pytest.raises(MeasureError, match="deser sinks"):
        static_mw(currents, VDD_V)


def test_static_power_needs_every_supply():
    currents = steady()
    del currents["strobe"]
    with pytest.raises(MeasureError, match="strobe"):
        static_mw(currents, VDD_V)


def test_a_read_counts_the_receive_path_alone():
    currents = steady()
    _, parts = split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S)
    read_pj, read_parts = split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S, mode="read")
    each_pj = per_bit_pj(1e-3, NBITS * UI_S)
    assert read_parts == parts
    assert read_pj == pytest.approx(each_pj * (2 + 2 / 8), rel=1e-9)
    assert transmit_pj(read_parts) == pytest.approx(each_pj * (1 + 1 / 8), rel=1e-9)
    assert set(COUNTED["read"]) == {"rx_dq", "rx_dqs", "strobe", "deser"}


def test_the_idle_transmitters_count_in_neither_mode():
    currents = steady()
    for name in ("idle_dq", "idle_dqs"):
        currents[name] = currents[name] + pulse_a(1.2e-9, 3.5e-9, 20e-3)
    for mode in ("write", "read"):
        quiet_pj, _ = split_pj(TIME_S, steady(), VDD_V, START_S, NBITS, UI_S, DELAY_S, mode=mode)
        busy_pj, parts = split_pj(TIME_S, currents, VDD_V, START_S, NBITS, UI_S, DELAY_S, mode=mode)
        assert busy_pj == pytest.approx(quiet_pj, rel=1e-12)
        assert parts["idle_dq"] == pytest.approx(8 * parts["idle_dqs"], rel=1e-9) and parts["idle_dq"] > 0
    assert not any(name.startswith("idle") for names in COUNTED.values() for name in names)


def test_idle_domains_have_their_static_power():
    currents = steady(1e-3)
    currents["idle_dq"] = np.full_like(TIME_S, -3e-3)
    power = static_mw(currents, VDD_V)
    assert power["idle_dq"] == pytest.approx(2.1, rel=1e-9)
    del currents["idle_dqs"]
    with pytest.raises(MeasureError, match="idle_dqs"):
        static_mw(currents, VDD_V)


def test_an_unknown_mode_or_missing_parts_fail():
    with pytest.raises(MeasureError, match="mode"):
        split_pj(TIME_S, steady(), VDD_V, START_S, NBITS, UI_S, DELAY_S, mode="loopback")
    with pytest.raises(MeasureError, match="tx_dqs"):
        transmit_pj({"tx_dq": 0.1})
