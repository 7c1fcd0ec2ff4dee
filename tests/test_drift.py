import json
import math
from pathlib import Path

import pytest

from heath import drift, spice
from heath.drift import DriftError


def test_path_skew_is_strobe_less_data():
    assert drift.path_skew_s(200e-12, 50e-12) == pytest.approx(150e-12)
    assert drift.path_skew_s(50e-12, 200e-12) == pytest.approx(-150e-12)
    with pytest.raises(DriftError):
        drift.path_skew_s(float("nan"), 0.0)
    with pytest.raises(DriftError):
        drift.path_skew_s(200e-12, None)


def test_slope_follows_the_conditions():
    assert drift.slope(10.0, 30.0, 0.0, 100.0) == pytest.approx(0.2)
    assert drift.slope(30.0, 10.0, 100.0, 0.0) == pytest.approx(0.2)
    assert drift.slope(10.0, 30.0, 100.0, 0.0) == pytest.approx(-0.2)
    with pytest.raises(DriftError, match="no slope"):
        drift.slope(10.0, 30.0, 25.0, 25.0)
    with pytest.raises(DriftError):
        drift.slope(10.0, float("inf"), 0.0, 100.0)


@pytest.mark.parametrize("changes, expected", [([1.0, -3.0, 2.0], -3.0), ([2.0, -3.0, 1.0], -3.0),
                                               ([-1.0, 4.0], 4.0), ([4.0, -1.0], 4.0), ([2.0, -2.0], 2.0)])
def test_worst_keeps_the_sign_of_the_largest(changes, expected):
    assert drift.worst(changes) == expected


def test_worst_of_nothing_or_garbage_fails():
    with pytest.raises(DriftError):
        drift.worst([])
    with pytest.raises(DriftError):
        drift.worst([1.0, float("nan")])


def test_interval_is_allowed_drift_over_the_drift_rate():
    # 20 ps over 0.1 ps/C x 1 C/s + 0.2 ps/mV x 15 mV/s = 3.1 ps/s
    interval_s = drift.deskew_interval_s(20e-12, 0.1e-12, 0.2e-9)
    assert interval_s == pytest.approx(20 / 3.1)
    assert drift.deskew_interval_s(20e-12, -0.1e-12, -0.2e-9) == pytest.approx(interval_s)
    assert drift.deskew_interval_s(40e-12, 0.1e-12, 0.2e-9) == pytest.approx(2 * interval_s)
    assert drift.deskew_interval_s(20e-12, 0.2e-12, 0.0) == pytest.approx(100.0)
    assert drift.deskew_interval_s(20e-12, 0.0, 0.2e-9, supply_rate_v_s=30e-3) == pytest.approx(20 / 6)
    assert math.isinf(drift.deskew_interval_s(20e-12, 0.0, 0.0))


@pytest.mark.parametrize("allowed_s, rate", [(0.0, 1.0), (-5e-12, 1.0), (float("nan"), 1.0), (20e-12, -1.0)])
def test_interval_without_budget_or_with_a_negative_rate_fails(allowed_s, rate):
    with pytest.raises(DriftError):
        drift.deskew_interval_s(allowed_s, 0.1e-12, 0.2e-9, temperature_rate_c_s=rate)


def test_interval_register_counts_whole_units_of_1024_core_cycles():
    # one unit is 1,024 x 2 ns = 2.048 us
    assert drift.interval_register(0.01) == 4882
    assert drift.interval_register(2.048e-6) == 1
    assert drift.interval_register(1.0) == 0xFFFF
    assert drift.interval_register(math.inf) == 0xFFFF
    with pytest.raises(DriftError, match="shorter than one"):
        drift.interval_register(1e-6)
    for bad in (0.0, -1.0, float("nan")):
        with pytest.raises(DriftError):
            drift.interval_register(bad)


def test_allowed_drift_is_the_least_margin_above_the_row():
    assert drift.allowed_drift_s([41.6e-12, 45e-12], 125e-12) == pytest.approx(22.85e-12)
    assert drift.allowed_drift_s([45e-12, 41.6e-12], 125e-12) == pytest.approx(22.85e-12)
    with pytest.raises(DriftError):
        drift.allowed_drift_s([], 125e-12)


def strobe_record(vdd, temp, codes=(18, 30), fall_shift_s=0.0):
    """A strobe run whose path skew is 180 ps + 0.1 ps/C and -0.2 ps/mV away from 25 C and 0.7 V."""
    skew_s = 180e-12 + 0.1e-12 * (temp - 25) - 0.2e-12 * (vdd - 0.7) * 1e3
    return {"vdd": vdd, "temp": temp, "data_path_s": 20e-12, "cpu_s": 1.0,
            "strobe_s": {str(code): [20e-12 + skew_s + 1e-12 * code, 20e-12 + skew_s + 1e-12 * code + fall_shift_s]
                         for code in codes}}


def results(fall_shift_s=0.0):
    strobe = {}
    for name, condition in drift.all_conditions().items():
        values = condition.values()
        shift = fall_shift_s if name in ("hot", "tt_105c", "tt_0v665") else 0.0
        strobe[name] = {"name": name, **strobe_record(values["vdd"], values["temp"], fall_shift_s=shift)}
    margins = {f"{case}_{label}": {"margin_mv": 15.0, "margin_ui": 0.3, "margin_ps": margin_ps, "ui_s": 125e-12}
               for (case, _, _), margin_ps in zip(drift.CASES, (40.0, 44.0)) for label in ("carried", "own")}
    return {"strobe": strobe, "codes": [18, 30], "margins": margins}


def test_budget_of_known_skews():
    figures = drift.budget(results())
    # cold 0 C, 0.735 V to hot 105 C, 0.665 V: +10.5 ps from temperature, +14 ps from supply
    assert figures["range_drift_s"] == pytest.approx(24.5e-12)
    assert figures["temperature_s_per_c"] == pytest.approx(0.1e-12)
    assert figures["supply_s_per_v"] == pytest.approx(-0.2e-9)
    assert figures["temperature_change_s"] == pytest.approx(10.5e-12)
    assert figures["supply_change_s"] == pytest.approx(-14e-12)
    assert figures["allowed_s"] == pytest.approx(40e-12 - 18.75e-12)
    assert figures["interval_s"] == pytest.approx(21.25 / 3.1)
    assert figures["interval_register"] == 0xFFFF


def test_process_ends_give_their_own_drift_or_none():
    record = results()
    record["strobe"]["ff_hot"]["strobe_s"] = {code: [delay_s + 3e-12 for delay_s in pair]
                                              for code, pair in record["strobe"]["ff_hot"]["strobe_s"].items()}
    record["strobe"]["ss_hot"] = {"name": "ss_hot", "failed": "timestep too small"}
    figures = drift.budget(record)
    assert figures["process_drift_s"]["ff"] == pytest.approx(27.5e-12)
    assert figures["process_drift_s"]["ss"] is None
    assert figures["range_drift_s"] == pytest.approx(24.5e-12)
    record["strobe"]["tt_0c"] = {"name": "tt_0c", "failed": "timestep too small"}
    with pytest.raises(DriftError, match="tt_0c"):
        drift.budget(record)


def test_budget_takes_the_worse_strobe_edge():
    # the falling edge drifts 2 ps further late at the hot, 105 C and 0.665 V ends
    figures = drift.budget(results(fall_shift_s=2e-12))
    assert figures["range_drift_s"] == pytest.approx(26.5e-12)
    assert figures["temperature_s_per_c"] == pytest.approx(12.5e-12 / 105)
    assert figures["supply_s_per_v"] == pytest.approx(-16e-12 / 0.07)


def test_budget_of_missing_or_garbled_runs_fails():
    broken = results()
    del broken["strobe"]["tt_0c"]
    with pytest.raises(DriftError, match="tt_0c"):
        drift.budget(broken)
    broken = results()
    del broken["strobe"]["hot"]["data_path_s"]
    with pytest.raises(DriftError):
        drift.budget(broken)
    broken = results()
    broken["strobe"]["cold"]["strobe_s"]["18"] = [180e-12]
    with pytest.raises(DriftError):
        drift.budget(broken)
    broken = results()
    del broken["strobe"]["tt"]["strobe_s"]["30"]
    with pytest.raises(DriftError, match="codes"):
        drift.budget(broken)


def lanes(errors=(0, 0)):
    return {case: {"errors": count, "bits": 128} for (case, _, _), count in zip(drift.CASES, errors)}


def deskew_record(timing_ui=0.3, voltage_mv=12.0):
    """A drift case that passed, every bit at the given margins after each deskew and 0.1 UI on the carried codes."""
    codes = {"trim_p": [0] * 9, "trim_n": [0] * 9, "threshold_up": [8] * 9, "threshold_dn": [8] * 9}
    trained = {"cold": {**codes, "delay": [20] * 8}, "hot": {**codes, "delay": [12] * 8}}
    margins = {}
    for case, _, _ in drift.CASES:
        margins[f"{case}_carried"] = {"margin_mv": [12.0] * 8, "margin_ui": [0.1] * 8, "ui_s": 125e-12}
        for label in ("deskewed", "own"):
            margins[f"{case}_{label}"] = {"margin_mv": [voltage_mv] * 8, "margin_ui": [timing_ui] * 8, "ui_s": 125e-12}
    return {"command": drift.GENERATOR, "plants": {"cold": "tests/cases/plant_drift_cold.json",
                                                   "hot": "tests/cases/plant_drift_hot.json"},
            "case_passed": True, "misses": [], "trained": trained,
            "followed": {"hot": {**codes, "delay": [13] * 8}, "cold": {**codes, "delay": [19] * 8}},
            "waited_ps": {"hot": 1.5e6, "cold": 1.9e6}, "margins": margins, "plant_drift_s": [46e-12] * 8, "cpu_s": 80.0}


def test_verdict_needs_both_lanes_clean_and_the_deskew_to_hold():
    record = {**results(), "lanes": lanes(), "deskew": deskew_record()}
    assert drift.passed(record)
    for errors in ((1, 0), (0, 1)):
        assert not drift.passed({**record, "lanes": lanes(errors)})
    stopped = lanes()
    stopped["hot_to_cold"] = {"failed": "no operating point"}
    assert not drift.passed({**record, "lanes": stopped})
    assert not drift.passed({key: value for key, value in record.items() if key != "deskew"})


@pytest.mark.parametrize("case", ["cold_to_hot", "hot_to_cold"])
@pytest.mark.parametrize("bit", [0, 7])
def test_deskew_fails_on_any_bit_under_either_row(case, bit):
    for key, value in (("margin_ui", 0.149), ("margin_mv", 5.9)):
        deskew = deskew_record()
        deskew["margins"][f"{case}_deskewed"][key][bit] = value
        assert not drift.deskew_held(deskew)

    # the carried codes' margins are printed but judge nothing
    deskew = deskew_record()
    deskew["margins"][f"{case}_carried"]["margin_ui"][bit] = 0.0
    assert drift.deskew_held(deskew)


def test_deskew_fails_on_a_failed_case_or_a_listed_miss():
    assert drift.deskew_held(deskew_record())
    assert not drift.deskew_held({**deskew_record(), "case_passed": False})
    assert not drift.deskew_held({**deskew_record(), "misses": ["0 C to 105 C: DQ3 delay 20, 13 from a full training"]})


def test_margin_rows_come_from_the_limits():
    assert drift.MARGIN_ROW_UI == 0.15 and drift.MARGIN_ROW_MV == 6


def test_condition_sets_the_environment_of_signoff_sim(monkeypatch, tmp_path):
    # every key that use_condition sets or drops is set here first, so that the test restores it
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "stale.sp"))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_SEED", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                "SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_CWIRE"):
        monkeypatch.setenv(key, "0")
    drift.use_condition(drift.CONDITIONS["hot"], tmp_path)
    values = spice.corner_values()
    assert values["vdd"] == 0.665 and values["temp"] == 105 and values["rscale"] == 1.0
    header = spice.corner_header()
    assert ".temp 105\n" in header and ".param vdd=0.665\n" in header and ".temp 25" not in header
    assert "SIGNOFF_NETLIST" not in __import__("os").environ


def test_report_from_a_missing_or_truncated_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "RESULTS", tmp_path / "drift.txt")
    monkeypatch.setattr("sys.argv", ["drift", "report", "--workdir", str(tmp_path)])
    assert drift.main() == 1
    text = json.dumps({**results(), "lanes": lanes()})
    (tmp_path / "results.json").write_text(text[: len(text) // 2])
    assert drift.main() == 1
    assert not (tmp_path / "drift.txt").exists()


def full_record(lane_results):
    codes = {"code_pu": 10, "code_pd": 10, "code_slew": 1, "code_delay": 18}
    codes.update({f"code_{side}_{name}": 0 for side in ("dq", "dqs")
                  for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn")})
    trainings = {name: {"lane_codes": codes, "cpu_s": 300.0, "blocks_cpu_s": 200.0} for name in drift.CONDITIONS}
    carried = {case: {"blocks": "", "cpu_s": 150.0} for case, _, _ in drift.CASES}
    return {**results(), "lanes": lane_results, "trainings": trainings, "carried_blocks": carried,
            "deskew": deskew_record()}


def test_report_names_each_case_and_the_drift():
    lane_results = lanes()
    for figures in lane_results.values():
        figures.update(eye_width_ui=0.87, sampling_position_ps=3.5, cpu_case_s=600.0, cpu_lane_s=520.0)
    record = full_record(lane_results)
    text = drift.report(record, drift.budget(record))
    assert text.startswith("# generated by make drift")
    assert "cold_to_hot  tt 0.735 V 0 C     tt 0.665 V 105 C" in text
    assert "+24.50 ps" in text and "+0.1000 ps/C" in text and "-0.2000 ps/mV" in text
    assert "INTERVAL = 65535" in text and text.rstrip().endswith("at least 0.15 UI and 6 mV)")
    assert "verdict: pass" in text
    assert "without a deskew (INTERVAL = 0) the codes carried from tt 0.735 V 0 C keep 0.300 UI" in text
    assert "cold_to_hot  deskewed     13    13    13    13    13    13    13    13     12.0    0.300" in text
    assert "deskew started 1.50 us after the change in cold_to_hot, 1.90 us after the change in hot_to_cold" in text


def test_report_of_a_deskew_run_apart_names_it_and_lists_its_misses():
    lane_results = lanes()
    for figures in lane_results.values():
        figures.update(eye_width_ui=0.87, sampling_position_ps=3.5, cpu_case_s=600.0, cpu_lane_s=520.0)
    record = full_record(lane_results)
    record["deskew"].update(command=drift.DESKEW_GENERATOR, case_passed=False,
                            misses=["0 C to 105 C: DQ5 delay 44 after the deskew, 13 from a full training"])
    text = drift.report(record, drift.budget(record))
    assert text.splitlines()[0].endswith("and the periodic deskew from a run of python3 -m heath.drift deskew "
                                         "on its record; do not edit")
    assert "miss: 0 C to 105 C: DQ5 delay 44" in text and "verdict: FAIL" in text


def test_report_of_a_stopped_lane_fails():
    lane_results = lanes()
    lane_results["cold_to_hot"].update(eye_width_ui=0.87, sampling_position_ps=3.5, cpu_case_s=600.0, cpu_lane_s=520.0)
    lane_results["hot_to_cold"] = {"failed": "no operating point"}
    record = full_record(lane_results)
    text = drift.report(record, drift.budget(record))
    assert "no operating point" in text and "verdict: FAIL" in text


def test_timing_row_comes_from_the_limits(tmp_path):
    assert drift.timing_row_ui() == 0.15
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "margin_voltage"\nmin = 6\n')
    with pytest.raises(DriftError, match="margin_timing"):
        drift.timing_row_ui(limits)
    limits.write_text('[[spec]]\nname = "margin_timing"\nmin = 0.2\n')
    assert drift.timing_row_ui(limits) == 0.2


def test_plant_margins_keep_each_bit_in_its_place():
    path = drift.plant.CASES / "plant_tt.json"
    centres = drift.plant.centre_codes(drift.plant.BytePlant.from_file(path)).to_dict()
    centred = drift.plant_margins(path, centres)
    assert len(centred["margin_ui"]) == 8 and min(centred["margin_ui"]) > 0.15 and min(centred["margin_mv"]) > 6
    moved = {**centres, "delay": [code + 8 if lane == 5 else code for lane, code in enumerate(centres["delay"])]}
    margins = drift.plant_margins(path, moved)
    assert margins["margin_ui"][5] < centred["margin_ui"][5] - 0.1
    assert margins["margin_ui"][:5] + margins["margin_ui"][6:] == centred["margin_ui"][:5] + centred["margin_ui"][6:]
    with pytest.raises(drift.plant.PlantError):
        drift.plant_margins(drift.plant.CASES / "no_such_plant.json", centres)


def test_plant_drift_is_the_hot_skew_less_the_cold_at_each_code():
    cold = drift.plant.CASES / "plant_tt.json"
    codes = [10, 40, 10, 10, 20, 20, 30, 10]
    assert drift.plant_drift_s(cold, cold, codes) == [0.0] * 8
    hot = drift.plant.CASES / "plant_ss.json"
    slow, fast = (drift.plant.BytePlant.from_file(path) for path in (hot, cold))
    drift_s = drift.plant_drift_s(cold, hot, codes)
    for lane, (code, value) in enumerate(zip(codes, drift_s)):
        slow_lane, fast_lane = slow.lane_model(lane), fast.lane_model(lane)
        changes = [slow_lane.strobe_path_delay(sign, code) - slow_lane.data_path_delay_s
                   - fast_lane.strobe_path_delay(sign, code) + fast_lane.data_path_delay_s for sign in (1, -1)]
        assert value == max(changes, key=abs)
    assert drift_s[1] > drift_s[0] > 0
    # DQ0 and DQ3 at one code differ by the change of DQ0's strobe wire alone
    wire_change_s = (slow.wire_delay_s[0] - slow.wire_delay_s[3]) - (fast.wire_delay_s[0] - fast.wire_delay_s[3])
    assert abs(wire_change_s) > 1e-12
    assert drift_s[0] - drift_s[3] == pytest.approx(wire_change_s, abs=1e-15)
    assert drift.plant_drift_s(hot, cold, codes)[0] == pytest.approx(-drift_s[0])
    with pytest.raises(DriftError, match="8 DQ"):
        drift.plant_drift_s(cold, hot, [10, 40])


def spine_record(tmp_path, with_spine):
    paths = {}
    for index, name in enumerate(("cold", "hot", "cold_to_hot", "hot_to_cold")):
        path = tmp_path / f"blocks_{index}.json"
        record = {"corner": "tt"}
        if with_spine[index]:
            record.update(spine_rise_delay_s=[1e-11] * 8, spine_fall_delay_s=[1e-11] * 8)
        path.write_text(json.dumps(record))
        paths[name] = str(path)
    return {"trainings": {name: {"blocks": paths[name]} for name in drift.CONDITIONS},
            "carried_blocks": {case: {"blocks": paths[case]} for case, _, _ in drift.CASES}}


def test_record_with_or_without_the_spine(tmp_path):
    assert drift.lanes_have_spine(spine_record(tmp_path, (True, True, True, True)))
    assert not drift.lanes_have_spine(spine_record(tmp_path, (False, False, False, False)))
    with pytest.raises(DriftError, match="mix"):
        drift.lanes_have_spine(spine_record(tmp_path, (True, False, True, True)))
    record = spine_record(tmp_path, (True, True, True, True))
    Path(record["carried_blocks"]["hot_to_cold"]["blocks"]).write_text('{"corner": ')
    with pytest.raises(DriftError, match="blocks_3"):
        drift.lanes_have_spine(record)
    record["carried_blocks"]["hot_to_cold"]["blocks"] = str(tmp_path / "gone.json")
    with pytest.raises(DriftError, match="gone"):
        drift.lanes_have_spine(record)


def test_report_of_a_run_before_the_spine_says_so():
    lane_results = lanes()
    for figures in lane_results.values():
        figures.update(eye_width_ui=0.87, sampling_position_ps=3.5, cpu_case_s=600.0, cpu_lane_s=520.0)
    record = full_record(lane_results)
    assert "predate the strobe spine" not in drift.report(record, drift.budget(record))
    record["lanes_spine"] = False
    assert "predate the strobe spine" in drift.report(record, drift.budget(record))


def test_model_of_block_runs_before_the_spine(tmp_path, blocks):
    runs = blocks()
    path = tmp_path / "blocks.json"
    record = {name: value.tolist() if hasattr(value, "tolist") else value for name, value in vars(runs).items()}
    del record["spine_rise_delay_s"], record["spine_fall_delay_s"]
    path.write_text(json.dumps(record))
    with pytest.raises(drift.blocks.BlockError, match="spine_rise_delay_s"):
        drift.record_model(path)
    old = drift.record_model(path, with_spine=False)
    assert old.strobe_path_delay(1, 20) == pytest.approx(drift.model.Model(runs).strobe_path_delay(1, 20))
    del record["setup_s"]
    path.write_text(json.dumps(record))
    with pytest.raises(DriftError, match="setup_s"):
        drift.record_model(path, with_spine=False)
    path.write_text('{"corner": ')
    with pytest.raises(DriftError, match="blocks.json"):
        drift.record_model(path, with_spine=False)
