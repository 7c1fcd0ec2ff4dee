import numpy as np
import pytest

from heath import energy, lane, measure, prbs, rxload, spice
from heath.stimulus import DATA_SEED, SOURCE_EDGE_S


def test_burst_places_data_after_the_toggling_word():
    burst = lane.make_burst(64, 10)
    dq = burst.dq()
    start = burst.data_start_ui
    assert start == 10 + 8
    assert not dq[:start].any()
    assert np.array_equal(dq[start:start + 64], prbs.prbs7(64, DATA_SEED))
    assert not dq[start + 64:].any()
    assert len(dq) % 8 == 0 and len(dq) >= burst.strobe_stop_ui


def test_strobe_rises_first_and_toggles_every_slot():
    burst = lane.make_burst(64, 10)
    dqs = burst.dqs()
    first = burst.strobe_start_ui
    assert not dqs[:first].any()
    assert dqs[first] == 1
    window = dqs[first:burst.strobe_stop_ui]
    assert np.all(window[1:] != window[:-1])
    assert burst.strobe_stop_ui - burst.data_start_ui == 64 + 24
    assert (burst.strobe_stop_ui - first) % 8 == 0
    assert not dqs[burst.strobe_stop_ui:].any()


def test_burst_must_hold_whole_words_and_start_the_strobe_on_an_even_slot():
    with pytest.raises(ValueError):
        lane.make_burst(100, 10)
    with pytest.raises(ValueError):
        lane.make_burst(64, 11)


def test_plan_keeps_the_burst_rules():
    plan = _plan(128)
    ui_s = plan.ui_s

    # 16 UI low at the pad from the driver's enable, and no more than one slot over
    assert 16 * ui_s <= plan.preamble_s - plan.enable_pad_s < 18 * ui_s
    assert plan.burst.strobe_start_ui % 2 == 0

    # the latches are released inside the preamble as the receiver sees it
    arrival_s = plan.preamble_s + plan.channel_delay_s
    assert arrival_s - 16 * ui_s < plan.release_s < arrival_s

    # the gate moves in the middle of a ck4 low phase, before the first and after the last high one
    rise_s, fall_s = plan.gate_s
    assert rise_s + SOURCE_EDGE_S / 2 == pytest.approx(plan.launch_s(plan.burst.strobe_start_ui) - ui_s / 2)
    assert fall_s + SOURCE_EDGE_S / 2 == pytest.approx(plan.launch_s(plan.burst.strobe_stop_ui) - ui_s / 2)

    # the run ends once the last strobe pulse has reached the receiver
    assert plan.stop_s == pytest.approx(plan.tx_time_s(plan.burst.strobe_stop_ui) + plan.channel_delay_s)


def test_gate_edges_fall_in_ck4_low_phases():
    plan = _plan()
    timing = plan.tx
    period_s = 2 * plan.ui_s
    first_rise_s = timing.clock_delay_s["ck4"] + SOURCE_EDGE_S / 2
    for edge_s in plan.gate_s:
        middle_s = edge_s + SOURCE_EDGE_S / 2
        phase_s = (middle_s - first_rise_s) % period_s
        assert phase_s == pytest.approx(1.5 * plan.ui_s)


def test_lane_deck_holds_a_gated_strobe_stage_at_each_end():
    plan = _plan()
    codes = lane.Codes(pu=10, pd=12, slew=1)
    text = lane.deck(plan, codes, "", start=".nodeset v(dq_q)=0\n", max_step_s=5e-12)
    assert text.count("heath_strobe_tx") == 2 and text.count(" heath_tx") == 2
    assert "Xtx_dqs dqs_gate " in text and "Xidle_dqs 0 " in text
    assert "Xstrobe dqs_q strobe vdd_strobe 0 heath_strobe" in text
    assert ".options klu" in text
    assert ".tran 2.5e-12 " in text and text.rstrip().endswith(".end")
    assert "Cstrobe_load" not in text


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
    first_pin = text.split("Bdq_d1")[0]
    assert "0.7" in first_pin
    assert "0.7" not in text.split("Bdq_d1")[1].split("Bdq_d2")[0]


VALUES = {"vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15}


def _plan(nbits=64, mode="write", rate_gbps=8.0):
    plan = lane.make_plan(VALUES, rate_gbps, nbits, mode)
    plan.tap_load = rxload.TapLoad(9e-15, 600.0, 4e9)
    plan.own_load = rxload.TapLoad(120e-15, 560.0, 4e9)
    return plan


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
    received = sent[:plan.burst.data_start_ui + 60].copy()
    errors, bits, shift = lane.compare(plan, received)
    assert (errors, bits, shift) == (0, 60, 0)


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


def test_behavioural_sources_match_pulse_and_pwl_sources(tmp_path):
    text = "+ 0 0\n+ 1e-10 0\n+ 1.2e-10 0.7\n+ 4e-10 0.7\n+ 4.15e-10 0"
    deck = "\n".join([
        "bench sources",
        lane.clock_source("ck", 250e-12, 212.5e-12, 0.7),
        "Vref ref 0 pulse(0 0.7 212.5p 15p 15p 110p 250p)",
        "Rload_ref ref 0 1k",
        lane.table_source("table", "table", text, 50),
        lane.pwl_source("pwl", "pwl", text, 50),
        "Rload_table table 0 1k",
        "Rload_pwl pwl 0 1k",
        ".tran 0.5p 1n 0 0.5p",
        ".end",
    ])
    plots, _ = spice.run(deck, tmp_path, "sources")
    wave = spice.transient(plots)
    assert np.max(np.abs(wave["v(ck_src)"] - wave["v(ref)"])) < 1e-6
    assert np.max(np.abs(wave["v(ckb_src)"] + wave["v(ref)"] - 0.7)) < 1e-6
    assert np.max(np.abs(wave["v(table)"] - wave["v(pwl)"])) < 1e-6
    assert wave["v(ck_src)"][0] == 0 and wave["v(ckb_src)"][0] == pytest.approx(0.7)


@pytest.mark.parametrize("mode", lane.MODES)
def test_lane_deck_gives_each_receiver_its_own_codes(mode):
    plan = _plan(mode=mode)
    codes = lane.Codes(pu=10, pd=12, slew=6, dq=rxload.RxCodes(-2, 3, 9, 7), dqs=rxload.RxCodes(1, 0, 5, 6), delay=21)
    text = lane.deck(plan, codes, "", start="", max_step_s=1.5e-12)
    lines = {line.split()[0]: line.split() for line in text.splitlines()
             if line.startswith(("Xrx_", "Xdeser", "Xtx_dq ", "Xidle_dq "))}
    dq, dqs = lines["Xrx_dq"], lines["Xrx_dqs"]
    assert dq[6:11] == ["0", "vdd_codes", "0", "0", "vdd_codes"]
    assert dqs[6:11] == ["vdd_codes", "0", "0", "0", "0"]
    assert dq[16:20] == ["vdd_codes", "0", "0", "vdd_codes"]
    assert dqs[16:20] == ["vdd_codes", "0", "vdd_codes", "0"]
    assert lines["Xdeser"][4:10] == ["vdd_codes", "0", "vdd_codes", "0", "vdd_codes", "0"]
    # pu0..pu4 active low, pd0..pd4 active high, then sl0 sl1 sl2, alike at both ends
    driver = ["vdd_codes", "0", "vdd_codes", "0", "vdd_codes", "0", "0", "vdd_codes", "vdd_codes", "0", "0", "vdd_codes",
              "vdd_codes"]
    assert lines["Xtx_dq"][16:29] == driver and lines["Xidle_dq"][16:29] == driver
    assert ".param rx_tap_f=9e-15 rx_tap_ohm=600" in text
    assert ".param rx_own_f=1.2e-13 rx_own_ohm=560" in text


def test_lane_deck_without_a_tap_load_raises():
    plan = _plan()
    plan.tap_load = None
    with pytest.raises(ValueError, match="receiver load"):
        lane.deck(plan, lane.Codes(pu=10, pd=12, slew=1), "", start="")


def test_lane_deck_without_the_clamped_receivers_load_raises():
    plan = _plan(mode="read")
    plan.own_load = None
    with pytest.raises(ValueError, match="clamped receivers"):
        lane.deck(plan, lane.Codes(pu=10, pd=12, slew=1), "", start="")


def test_ten_gigabit_plan_scales_clocks_but_not_the_transmit_path():
    slow = lane.make_plan(VALUES, 8.0, 64)
    fast = lane.make_plan(VALUES, 10.0, 64)
    assert fast.ui_s == pytest.approx(100e-12)
    assert fast.tx.word_s == pytest.approx(800e-12)
    assert fast.tx.word_change_s == pytest.approx(200e-12)

    # ck1, ck2 and ck4 keep their phases in UI, each less half an edge
    for name, slow_s, fast_s in (("ck1", 500e-12, 400e-12), ("ck2", 140e-12, 112e-12), ("ck4", 220e-12, 176e-12)):
        assert slow.tx.clock_delay_s[name] == pytest.approx(slow_s - SOURCE_EDGE_S / 2)
        assert fast.tx.clock_delay_s[name] == pytest.approx(fast_s - SOURCE_EDGE_S / 2)

    # the first slot leaves the pad 55 ps after its ck4 edge at either rate
    assert slow.tx.latency_ui == 4.2
    assert fast.tx.latency_ui == pytest.approx(4.31)
    for plan in (slow, fast):
        assert plan.tx_time_s(0) - plan.launch_s(0) == pytest.approx(55e-12)

    # the turnaround keeps its times, so the strobe starts at a later slot at 10 Gb/s
    assert (slow.burst.strobe_start_ui, fast.burst.strobe_start_ui) == (22, 26)
    assert fast.enable_pad_s == slow.enable_pad_s
    assert 16 * fast.ui_s <= fast.preamble_s - fast.enable_pad_s < 18 * fast.ui_s
    assert fast.stop_s - fast.channel_delay_s == pytest.approx(fast.tx_time_s(fast.burst.strobe_stop_ui))
    assert fast.tx_time_s(20) - fast.tx_time_s(10) == pytest.approx(1e-9)


def test_ten_gigabit_clock_sources_have_the_scaled_periods():
    text = lane.transmitter_sources(lane.make_plan(VALUES, 10.0, 64))
    for name, period_s in (("ck1", 800e-12), ("ck2", 400e-12), ("ck4", 200e-12)):
        line = next(row for row in text.splitlines() if row.startswith(f"B{name} "))
        assert "floor((time-" in line and f")/{period_s:.6g})" in line


def test_transmitter_latches_start_low():
    lines = lane.latch_states(0.735).splitlines()
    # seven mux2 stages in each DQ transmitter, one in each strobe's, at both ends
    assert len(lines) == 2 * 2 * 8
    assert ".ic v(xtx_dq.xs4.l_x)=0" in lines and ".ic v(xtx_dq.xs4.l_b)=0.735" in lines
    assert ".ic v(xtx_dqs.xs4.l_x)=0" in lines and ".ic v(xtx_dq.xs1a.l_b)=0.735" in lines
    assert ".ic v(xidle_dq.xs4.l_x)=0" in lines and ".ic v(xidle_dqs.xs4.l_b)=0.735" in lines
    assert not any("=0.735" in line for line in lines if line.split("=")[0].endswith("l_x)"))


def test_from_rest_ramps_supplies_and_holds_sources_at_time_zero():
    text = "\n".join([
        "title",
        "Vsupply_deser vdd_deser 0 {vdd}",
        "Vtt vtt 0 {vdd/2}",
        "Vhold_dq dq_q 0 0",
        "Brst rst_src 0 V=pwl(time,",
        "+ 0, 0.7,",
        "+ 1, 0)",
        "Bsck sck_src 0 V=0.7*u(time-3e-10)",
        "Xdeser dq_q strobe rst vdd_deser 0 heath_deser",
    ])
    lines = lane.from_rest(text, ramp_s=1e-10).splitlines()
    assert lines[1] == "Vsupply_deser vdd_deser 0 pwl(0 0 1e-10 {vdd})"
    assert lines[2] == "Vtt vtt 0 pwl(0 0 1e-10 {vdd/2})"
    assert lines[3] == "Vhold_dq dq_q 0 0"
    assert lines[4:7] == ["Brst rst_src 0 V=min(1,time/1e-10)*(pwl(0,", "+ 0, 0.7,", "+ 1, 0))"]
    assert lines[7] == "Bsck sck_src 0 V=min(1,time/1e-10)*(0.7*u(0-3e-10))"
    assert lines[8] == "Xdeser dq_q strobe rst vdd_deser 0 heath_deser"


# both directions and the turnaround


def _instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def _deck(mode):
    return lane.deck(_plan(128, mode), lane.Codes(pu=10, pd=12, slew=2), "", start="")


@pytest.mark.parametrize("mode, sending, receiving", [("write", "pad", "tap"), ("read", "tap", "pad")])
def test_each_end_holds_its_transmitter_and_the_receiving_end_its_receivers(mode, sending, receiving):
    found = _instances(_deck(mode))
    for line in ("dq", "dqs"):
        tx, idle, rx = found[f"Xtx_{line}"], found[f"Xidle_{line}"], found[f"Xrx_{line}"]
        assert tx[-4:] == [f"{line}_{sending}", f"vdd_tx_{line}", "0", "heath_tx" if line == "dq" else "heath_strobe_tx"]
        assert idle[-4:-2] == [f"{line}_{receiving}", f"vdd_idle_{line}"]
        assert "oe_tx" in tx and "oe_idle" in idle and "oe_tx" not in idle
        # pad, clr, clamp, then the synchroniser's clock; no pad cell of its own beside the driver's
        assert rx[1:5] == [f"{line}_{receiving}", "clr", "clamp", "sck"]
        assert rx[-3:] == [f"vdd_rx_{line}", "0", "heath_rx"] or rx[-4:] == [f"vdd_rx_{line}", "0", "heath_rx", "pads=0"]
        assert rx[-1] == "pads=0"
    # the receiving end's own words and gate are low
    assert found["Xidle_dq"][1:9] == ["0"] * 8 and found["Xidle_dqs"][1] == "0"
    assert found["Xtx_dq"][1:9] == [f"dq_d{pin}" for pin in range(8)] and found["Xtx_dqs"][1] == "dqs_gate"


@pytest.mark.parametrize("mode, sending", [("write", "pad"), ("read", "tap")])
def test_the_sending_end_carries_its_clamped_receivers_as_a_series_rc(mode, sending):
    text = _deck(mode)
    for line in ("dq", "dqs"):
        assert f"Crx_own_{line} {line}_{sending} rx_own_{line} {{rx_own_f}}" in text
        assert f"Rrx_own_{line} rx_own_{line} 0 {{rx_own_ohm}}" in text
    assert text.count("Crx_own_") == 2


@pytest.mark.parametrize("mode, aggressors", [("write", ("ag1", "ag2")), ("read", ("ag1_tap4", "ag2_tap4"))])
def test_the_channel_is_placed_with_the_neighbours_at_the_sending_end(mode, aggressors):
    found = _instances(_deck(mode))
    ports = "dq ag1 ag2 dq_tap1 dq_tap2 dq_tap3 dq_tap4 ag1_tap1 ag1_tap2 ag1_tap3 ag1_tap4 ag2_tap1 ag2_tap2 ag2_tap3 ag2_tap4 vtt".split()
    nets = dict(zip(ports, found["Xchannel"][1:-1]))
    assert found["Xchannel"][-1] == "heath_lines"
    assert (nets["dq"], nets["dq_tap4"], nets["vtt"]) == ("dq_pad", "dq_tap", "vtt")
    assert [nets[port] for port in aggressors] == ["ag1", "ag2"]
    # every other port loads itself with a pad and a receiver
    loaded = [port for port, net in nets.items() if net == f"channel_{port}"]
    assert len(loaded) == len(ports) - 1 - 4
    strobe = found["Xstrobe_channel"]
    assert strobe == ["Xstrobe_channel", "dqs_pad", "strobe_channel_dqs_tap1", "strobe_channel_dqs_tap2",
                      "strobe_channel_dqs_tap3", "dqs_tap", "vtt", "heath_strobe_lines"]


@pytest.mark.parametrize("mode", lane.MODES)
@pytest.mark.parametrize("rate_gbps", (8.0, 10.0))
def test_turnaround_order(mode, rate_gbps):
    plan = _plan(128, mode, rate_gbps)
    times = plan.turnaround()
    assert times["turn_off_ps"] == pytest.approx(lane.TURN_OFF_S * 1e12)
    assert times["clamp_release_ps"] - times["turn_off_ps"] == pytest.approx(lane.CLAMP_HOLD_S * 1e12)
    assert times["preamble_arrival_ps"] - times["turn_off_ps"] == pytest.approx(lane.GAP_S * 1e12)
    assert lane.GAP_S == 2e-9 and lane.CLAMP_HOLD_S == 1e-9
    order = ["turn_off_ps", "clamp_release_ps", "preamble_arrival_ps", "latch_release_ps"]
    assert all(times[first] < times[second] for first, second in zip(order, order[1:]))

    # the preamble leaves the sending pad one channel delay and the enable path before its arrival
    assert plan.enable_pad_s + plan.tap_delay_s == pytest.approx(plan.arrival_s)
    assert plan.enable_s == pytest.approx(plan.enable_pad_s - lane.ENABLE_PATH_S)
    assert plan.tap_delay_s == pytest.approx(700e-12)

    # the latches come out of clear in the middle of the preamble at the receiving pad, after the burst's first edge has left
    first_strobe_s = plan.preamble_s + plan.channel_delay_s
    assert first_strobe_s - 16 * plan.ui_s < plan.release_s < first_strobe_s
    assert plan.release_s > plan.arrival_s + 4 * plan.ui_s


def _pwl(text, node):
    """Time and level points of a table_source on node."""
    line = next(row for row in text.replace("\n+ ", " ").splitlines() if row.startswith(f"B{node} "))
    numbers = [float(word) for word in line.split("pwl(time,", 1)[1].rstrip(")").replace(",", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.mark.parametrize("mode", lane.MODES)
def test_every_control_is_a_bench_source_through_the_source_resistance(mode):
    plan = _plan(128, mode)
    text = _deck(mode)
    vdd = plan.corner["vdd"]
    for node in ("oe_tx", "oe_idle", "clamp", "clr", "rst"):
        assert f"R{node} {node}_src {node} 50.0" in text
    level = {node: (lambda t, node=node: np.interp(t, *_pwl(text, node))) for node in ("oe_tx", "oe_idle", "clamp", "clr", "rst")}
    edge_s = SOURCE_EDGE_S

    def high(node, time_s):
        return level[node](time_s) == pytest.approx(vdd, abs=1e-9)

    def low(node, time_s):
        return level[node](time_s) == pytest.approx(0, abs=1e-9)

    # the receiving end's driver holds its pad until the turn-off, its receivers clamp until the hold is over
    assert high("oe_idle", 0) and high("oe_idle", plan.turn_off_s)
    assert low("oe_idle", plan.turn_off_s + edge_s) and low("oe_idle", plan.stop_s)
    assert high("clamp", 0) and high("clamp", plan.clamp_release_s)
    assert low("clamp", plan.clamp_release_s + edge_s) and low("clamp", plan.stop_s)
    # the sending end is disabled until its enable and stays enabled to the end of the run
    assert low("oe_tx", 0) and low("oe_tx", plan.enable_s)
    assert high("oe_tx", plan.enable_s + edge_s) and high("oe_tx", plan.stop_s)
    for node in ("clr", "rst"):
        assert high(node, 0) and high(node, plan.release_s)
        assert low(node, plan.release_s + edge_s) and low(node, plan.stop_s)


def test_control_source_can_stay_high():
    text = lane.control_source("oe", "oe", [(1e-9, None)], 0.7)
    times_s, volts = _pwl(text, "oe")
    assert list(volts) == [0, 0, 0.7, 0.7]
    assert times_s[-1] == 1


@pytest.mark.parametrize("mode", lane.MODES)
def test_every_domain_has_a_supply_and_a_saved_current(mode):
    text = _deck(mode)
    for name in energy.SUPPLIES:
        assert f"Vsupply_{name} vdd_{name} 0 {{vdd}}" in text
        assert f"i(vsupply_{name})" in text
    found = _instances(text)
    assert {name: found[name][-3] for name in ("Xtx_dq", "Xtx_dqs", "Xidle_dq", "Xidle_dqs")} == {
        "Xtx_dq": "vdd_tx_dq", "Xtx_dqs": "vdd_tx_dqs", "Xidle_dq": "vdd_idle_dq", "Xidle_dqs": "vdd_idle_dqs"}
    assert found["Xrx_dq"][-4] == "vdd_rx_dq" and found["Xstrobe"][-3] == "vdd_strobe" and found["Xdeser"][-3] == "vdd_deser"


@pytest.mark.parametrize("mode", lane.MODES)
def test_bias_decks_cover_every_instance_and_the_enabled_driver(mode):
    plan = _plan(128, mode)
    decks = lane.bias_decks(plan, lane.Codes(pu=10, pd=12, slew=2), "")
    tx, _ = decks["tx"]
    rx, rx_held = decks["rx"]
    for name in ("Xtx_dq", "Xtx_dqs", "Xidle_dq", "Xidle_dqs"):
        assert f"\n{name} " in tx
    for pad in ("dq_pad", "dqs_pad", "dq_tap", "dqs_tap"):
        assert f"Rload_{pad} {pad} vtt 75.0" in tx
    assert "Boe_idle " in tx and "Boe_tx " in tx and ".ic v(xidle_dq.xs4.l_x)=0" in tx
    # the receivers' pads take their level from the transmitters' deck
    receiving = [plan.receiving_pad(line) for line in ("dq", "dqs")]
    assert set(rx_held) == {f"v({pad})" for pad in receiving}
    assert "Bclamp " in rx and "\nXrx_dq " in rx and "\nXrx_dqs " in rx


def test_pad_edges_skip_the_disabled_pad_at_mid_rail():
    plan = _plan(64, "read")
    bits = plan.burst.dq()
    vdd = plan.corner["vdd"]
    time_s = np.arange(0, plan.stop_s, 1e-12)
    levels = bits[np.clip(((time_s - plan.tx_time_s(0)) // plan.ui_s).astype(int), 0, len(bits) - 1)]
    pad_v = np.where(levels > 0, 0.75, 0.25) * vdd
    # the disabled pad rests at VTT and wanders across it until the driver is enabled
    resting = time_s < plan.enable_pad_s
    pad_v[resting] = vdd / 2 + 1e-3 * np.sin(time_s[resting] / 20e-12)
    edges_s, slots, polarities = lane.pad_edges(plan, time_s, pad_v, bits, "DQ")
    assert len(edges_s) == np.count_nonzero(np.diff(np.concatenate(([0], bits))))
    assert edges_s[0] == pytest.approx(plan.tx_time_s(slots[0]), abs=1e-12)
    assert lane.enable_edge_s(plan, time_s, pad_v) == pytest.approx(plan.enable_pad_s, abs=1e-12)


def test_an_unknown_mode_raises():
    with pytest.raises(ValueError, match="mode"):
        lane.make_plan(VALUES, 8.0, 64, "loopback")

