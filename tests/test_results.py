import json
import shutil
from pathlib import Path

import pytest

from heath import results
from heath.results import ResultsError

CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "results_config.toml"
WIRES = CASES / "results_wires.csv"


@pytest.fixture
def run_dir(tmp_path):
    folder = tmp_path / "heath"
    shutil.copytree(CASES / "results_run", folder)
    return folder


def generate(run_dir, wires=WIRES):
    return results.generate(run_dir, CONFIG, wires)


def table_rows(text, caption):
    """Cells of each row of the list-table under caption, header first."""
    lines = text.split(f".. list-table:: {caption}\n", 1)[1].split("\n\n", 2)[1].splitlines()
    found = []
    for line in lines:
        if line.startswith("   * - "):
            found.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            found[-1].append(line[len("     - "):])
        else:
            break
    return {cells[0]: cells[1:] for cells in found}


def run_rows(text):
    return table_rows(text, "Rows of the sign-off run")


def corner_rows(text):
    return table_rows(text, "Rows judged at one corner, at tt, ss and ff with the estimated wire loads (make wires)")


def test_rows_come_from_the_included_file_first():
    names = [row.name for row in results.rows(CONFIG)]
    assert names == ["eye_width", "pulse_rise", "driver_pullup", "lane_10g_errors", "margin_voltage",
                     "logic_failures", "flow_violations", "model_sampling_error"]


def test_every_row_of_the_project_is_read():
    text = (results.ROOT / "signoff" / "heath.limits.toml").read_text()
    text += (results.ROOT / "signoff" / "heath.toml").read_text()
    names = [row.name for row in results.rows()]
    assert len(names) == text.count("[[spec]]")
    assert names[0] == "lane_tt_errors" and "tx_jitter" in names


def test_limits_read_both_ways_and_one_way():
    rows = {row.name: row for row in results.rows(CONFIG)}
    assert rows["driver_pullup"].limit() == "67.5 to 82.5"
    assert rows["eye_width"].limit() == "at least 0.55"
    assert rows["model_sampling_error"].limit(unit=True) == "at most 6 ps"
    assert rows["lane_10g_errors"].limit(unit=True) == "at most 0 bits, stretch"


def test_figures_are_listed_at_each_corner_in_corner_order(run_dir):
    rows = run_rows(generate(run_dir))
    assert rows["eye_width"][2] == "0.874 (tt), 0.862 (ss), 0.881 (ff)"
    assert rows["model_sampling_error"][2] == "0.6 (tt), 0.3 (ss), 0.96 (ff)"
    assert rows["pulse_rise"][2] == "55.2 (ss)"


def test_a_row_without_a_figure_is_printed_as_such(run_dir):
    rows = run_rows(generate(run_dir))
    assert rows["flow_violations"][2] == "no figure"
    assert rows["flow_violations"][3] == "not met, pending (the flow is not built yet)"


def test_status_is_the_reports_own(run_dir):
    rows = run_rows(generate(run_dir))
    assert rows["eye_width"][3] == "met"
    assert rows["lane_10g_errors"][3] == "met on the schematic (stretch, gates nothing)"

    report = json.loads((run_dir / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["status"] = "fail"
    (run_dir / "report.json").write_text(json.dumps(report))
    assert run_rows(generate(run_dir))["eye_width"][3] == "not met"


def test_met_rows_are_counted_without_the_stretch_rows(run_dir):
    text = generate(run_dir)
    assert "The run ended SIGNOFF OPEN, with 6 of 7 rows met." in text


def test_sources_name_transistors_model_icarus_and_flow(run_dir):
    rows = run_rows(generate(run_dir))
    assert rows["eye_width"][4] == "transistors on the schematic, lane bench"
    assert rows["model_sampling_error"][4] == "model against transistors on the schematic, lane bench"
    assert rows["margin_voltage"][4].startswith("model,")
    assert rows["logic_failures"][4] == "Icarus, logic bench"
    assert rows["flow_violations"][4] == "flow, flow bench"
    with pytest.raises(ResultsError, match="no source"):
        results.source(results.Row("x", "scope.gain_db", "dB"), "schematic")


def test_single_corner_rows_take_the_estimated_load_at_every_corner(run_dir):
    rows = corner_rows(generate(run_dir))
    assert list(rows)[1:] == ["pulse_rise", "driver_pullup", "lane_10g_errors", "margin_voltage", "logic_failures",
                              "flow_violations"]
    assert rows["pulse_rise"][:5] == ["ss", "at least 30 mV", "59.9", "55.2", "65.7"]
    assert rows["margin_voltage"][2:5] == ["17.4", "15.6", "18.5"]
    assert rows["driver_pullup"][5] == "`signoff sim signoff/heath.toml driver` at tt, ss, ff in make wires"


def test_single_corner_rows_without_a_run_say_so(run_dir):
    rows = corner_rows(generate(run_dir))
    assert rows["lane_10g_errors"][2:6] == ["0", "no figure", "no figure",
                                            "`signoff sim signoff/heath.toml lane10g` at tt in make wires"]
    assert rows["logic_failures"][2:6] == ["no figure"] * 3 + ["none, the logic bench has no circuit corner"]
    assert rows["flow_violations"][5] == "none, the configuration has no flow bench"


def test_first_line_names_generator_and_verdict_and_no_path(run_dir):
    text = generate(run_dir)
    assert text.splitlines()[0].startswith(".. generated by heath/results.py")
    assert "verdict SIGNOFF OPEN" in text.splitlines()[0]
    assert str(run_dir.parent) not in text and "/tmp" not in text


def test_run_name_is_the_runs_words(run_dir):
    text = results.generate(run_dir, CONFIG, WIRES, run_name="the run of .ci/run on a clean clone of commit abc1234")
    assert "in the run of .ci/run on a clean clone of commit abc1234. The run ended" in text


def corner_table(text, caption):
    return table_rows(text, caption)


def test_corner_tables_hold_each_benchs_figures_at_its_corners(run_dir):
    text = generate(run_dir)
    transmitter = corner_table(text, "Transmitter by corner")
    assert transmitter["Figure"] == ["ss", "Bench"]
    assert transmitter["Driver impedance after calibration, pull-up and pull-down (ohm)"] == ["76.5, 75.29", "driver bench"]
    assert transmitter["Calibrated codes, pull-up, pull-down and slew"] == ["23, 21, 3", "driver bench"]
    assert "Pad edge, 20 to 80%, smallest and largest (ps)" not in transmitter
    lane = corner_table(text, "Lane by corner")
    assert lane["Figure"] == ["tt", "ss", "ff", "Bench"]
    assert lane["Codes that the logic chose: DQ trims P/N, thresholds P/N, delay"][:3] == \
        ["0/0, 8/8, 16", "1/1, 7/8, 30", "0/0, 8/8, 26"]
    assert lane["Latch output eye width at the sampler input (UI)"][:3] == ["0.874", "0.862", "0.881"]
    assert lane["Errors in bits compared"][0] == "0 in 128"
    model = corner_table(text, "Voltage budget of the model bench, in mV")
    assert model["Margin below the threshold (P / N)"] == ["16.8 / 15.6", "model bench"]
    assert corner_table(text, "10 Gb/s stretch lane")["Figure"] == ["tt", "Bench"]


def test_corner_tables_are_marked_for_the_datasheet(run_dir):
    text = generate(run_dir)
    for marker in ("transmitter", "receiver", "lane", "stretch_lane", "model_voltage", "model_timing", "model_codes"):
        assert text.count(f".. start of table {marker}\n") == 1 and text.count(f".. end of table {marker}\n") == 1
    assert text.index(".. end of rows") < text.index(".. start of table transmitter")


def test_a_missing_log_fails(run_dir):
    (run_dir / "spec" / "lane" / "ff" / "command.log").unlink()
    with pytest.raises(ResultsError, match="lane/ff/command.log is missing"):
        generate(run_dir)


def test_a_missing_figure_fails(run_dir):
    path = run_dir / "spec" / "model" / "ss" / "command.log"
    path.write_text(path.read_text().replace("fall_below_mv = 15.6\n", ""))
    with pytest.raises(ResultsError, match="model bench at ss printed no fall_below_mv"):
        generate(run_dir)


@pytest.mark.parametrize("old, new, message", [
    ("pullup_ohm = 76.5", "pullup_ohm = nan", "is nan"),
    ("pullup_ohm = 76.5", "pullup_ohm = 76.5 ohm", "unparsed line"),
    ("pullup_ohm = 76.5", "pullup_ohm = 7x6", "must be a number"),
    ("pullup_ohm = 76.5", "pullup_ohm = 76.5\npullup_ohm = 76.6", "printed twice"),
    ("pullup_ohm = 76.5", "driver bench failed: no flip", "unparsed line"),
    ("pullup_ohm = 76.5", "seed 1: raw -1.154 mV, trim +1, trimmed +0.622 mV", "unparsed line"),
])
def test_garbled_logs_fail(run_dir, old, new, message):
    path = run_dir / "spec" / "driver" / "ss" / "command.log"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ResultsError, match=message):
        generate(run_dir)


def test_an_empty_log_fails(run_dir):
    (run_dir / "spec" / "pulse" / "ss" / "command.log").write_text("\n")
    with pytest.raises(ResultsError, match="holds no figure"):
        generate(run_dir)


def test_the_comparators_seed_lines_are_notes(tmp_path):
    folder = tmp_path / "spec" / "comparator" / "ss"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        "seed 1: raw -1.154 mV, trim +1, trimmed +0.622 mV\n"
        "raw_offset_mv = 5.073\ntrimmed_offset_mv = 0.995\nsamples = 30\n"
        "82 runs, 0 repeated with a shorter step, largest ramp lag 0.394 mV\n")
    assert results.read_figures(tmp_path, "comparator", "ss") == {"raw_offset_mv": 5.073, "trimmed_offset_mv": 0.995,
                                                                    "samples": 30.0}
    (folder / "command.log").write_text("seed 1: raw nan mV\nsamples = 30\n")
    with pytest.raises(ResultsError, match="unparsed line"):
        results.read_figures(tmp_path, "comparator", "ss")


def test_bench_corners_come_from_the_rows():
    corners = results.bench_corners(results.rows(CONFIG))
    assert corners["lane"] == ["tt", "ss", "ff"] and corners["driver"] == ["ss"] and corners["lane10g"] == ["tt"]


def test_integers_print_whole_and_others_to_four_figures():
    assert results.cell(16.0) == "16" and results.cell(0.8742) == "0.8742" and results.cell(-2.1) == "-2.1"
    assert results.cell(123456.7) == "1.235e+05"


def test_main_writes_the_table(run_dir, tmp_path, monkeypatch):
    output = tmp_path / "results.rst"
    monkeypatch.setattr("sys.argv", ["results", str(run_dir), "--config", str(CONFIG), "--wires", str(WIRES),
                                     "--output", str(output)])
    results.main()
    assert output.read_text() == generate(run_dir)


def test_a_missing_report_fails(run_dir):
    (run_dir / "report.json").unlink()
    with pytest.raises(ResultsError, match="missing"):
        generate(run_dir)


def test_a_truncated_report_fails(run_dir):
    path = run_dir / "report.json"
    path.write_text(path.read_text()[:400])
    with pytest.raises(ResultsError, match="not a signoff report"):
        generate(run_dir)


def test_missing_values_fail(run_dir):
    (run_dir / "spec" / "values.csv").unlink()
    with pytest.raises(ResultsError, match="missing"):
        generate(run_dir)


@pytest.mark.parametrize("old, new, message", [
    ("55.2,mV,schematic", "55.2", "fields"),
    ("76.5,ohm", "nan,ohm", "is nan"),
    ("76.5,ohm", "7x6,ohm", "must be a number"),
    ("0.874,UI", "0.874,UI,schematic\ntt,0.874,UI", "fields"),
    ("pulse_rise,ss", "pulse_rise,ss,55.2,mV,schematic\npulse_rise,ss", "twice"),
    ("logic_failures,", "gain,tt,40.0,dB,schematic\nlogic_failures,", "configuration lacks"),
    ("55.2,mV", "55.2,V", "'V'"),
    ("row,where", "name,where", "header"),
])
def test_garbled_values_fail(run_dir, old, new, message):
    path = run_dir / "spec" / "values.csv"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ResultsError, match=message):
        generate(run_dir)


def test_a_report_figure_that_values_lack_fails(run_dir):
    report = json.loads((run_dir / "report.json").read_text())
    report["figures"]["spec.pulse_rise"] = 52.0
    (run_dir / "report.json").write_text(json.dumps(report))
    with pytest.raises(ResultsError, match="none of values.csv"):
        generate(run_dir)


def test_wires_without_its_generator_line_or_garbled_fail(run_dir, tmp_path):
    path = tmp_path / "wires.csv"
    path.write_text("\n".join(WIRES.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ResultsError, match="does not start"):
        generate(run_dir, path)
    path.write_text(WIRES.read_text().replace("55.2,55.1,-0.1", "55.2"))
    with pytest.raises(ResultsError, match="fields"):
        generate(run_dir, path)
    with pytest.raises(ResultsError, match="missing"):
        generate(run_dir, tmp_path / "absent.csv")


def sim_folder(tmp_path, name, bench, corner, text):
    folder = tmp_path / name
    (folder / "spec" / bench / corner).mkdir(parents=True)
    (folder / "spec" / bench / corner / "command.log").write_text(text)
    return folder


def test_interim_tables_come_from_signoff_sim_folders(tmp_path):
    driver = sim_folder(tmp_path, "dev.driver", "driver", "ss", (CASES / "results_run" / "spec" / "driver" / "ss" /
                                                                   "command.log").read_text())
    text = results.interim([driver])
    assert text.startswith(".. generated by heath/results.py (make results-interim) from signoff sim runs; not the")
    assert "(driver at ss in dev.driver)" in text and str(tmp_path) not in text
    assert corner_table(text, "Transmitter by corner (interim: driver in dev.driver)")[
        "Calibrated codes, pull-up, pull-down and slew"] == \
        ["23, 21, 3", "driver bench"]
    assert "No run of the comparator, dac, lane, lane10g, lane_read, model, pulse, tx benches" in text


def test_interim_refuses_a_failed_bench_and_a_bench_twice(tmp_path):
    failed = sim_folder(tmp_path, "dev.model", "model", "ss", "model bench failed: sampler clock 32 crossed\n")
    with pytest.raises(ResultsError, match="unparsed line"):
        results.interim([failed])
    first = sim_folder(tmp_path, "one", "dac", "ss", "span_mv = 41.4\n")
    second = sim_folder(tmp_path, "two", "dac", "ss", "span_mv = 41.5\n")
    with pytest.raises(ResultsError, match="in both"):
        results.interim([first, second])
    with pytest.raises(ResultsError, match="holds no spec"):
        results.interim([tmp_path / "absent"])


def test_power_is_static_and_dynamic_by_block_and_the_burst_in_all(run_dir):
    power = corner_table(generate(run_dir), "Power by block at 8 Gb/s, static (idle operating point) and "
                         "dynamic (burst less static), in mW")
    assert power["DQ transmitter, one DQ"][0] == "0.05, 0.81"
    assert power["DQ receiver (comparators, DACs, bias, latch), one DQ"][0] == "1.2, 0.19"
    assert power["Strobe transmitter, whole byte"][0] == "0.05, 0.83"
    assert power["Analog slice of the byte, eight DQ and the strobe, in all while a burst runs"][0] == "20.86"


def test_a_table_without_a_run_keeps_its_markers(tmp_path):
    folder = sim_folder(tmp_path, "dev.dac", "dac", "ss", "span_mv = 41.4\nstep_max_mv = 2.88\nstep_min_mv = 2.64\n"
                        "span_nominal_mv = 41.7\nstep_nominal_mv = 2.78\nseeds = 20\ncomparator_bias_ua = 15.7\n")
    text = results.interim([folder])
    assert ".. start of table lane\n\nLane by corner: no run of the lane bench yet.\n\n.. end of table lane\n" in text
    assert "Transmitter by corner: no run of the driver and tx benches yet." in text


def test_the_block_runs_lines_are_notes_of_the_model_and_lane_benches(tmp_path):
    notes = ("raw offsets of 18 seeds: 68.3 CPU s\n"
             "strobe spine at tt: tap edges 14.4 ps at most, wire to DQ0 4.8 ps and to DQ7 4.8 ps\n"
             "block runs at tt: 138.4 CPU s without the raw offsets, 206.7 CPU s in all, 158 s wall\n")
    for bench in ("model", "lane", "lane10g"):
        folder = sim_folder(tmp_path, bench, bench, "tt", notes + "margin_mv = 16.78\n")
        assert results.read_figures(folder, bench, "tt") == {"margin_mv": 16.78}
    folder = sim_folder(tmp_path, "driver", "driver", "ss", notes + "pullup_ohm = 76.5\n")
    with pytest.raises(ResultsError, match="unparsed line 'raw offsets"):
        results.read_figures(folder, "driver", "ss")


def test_interim_takes_only_the_corners_named(tmp_path):
    folder = sim_folder(tmp_path, "dev.dac", "dac", "ss", "dac bench failed: no operating point\n")
    (folder / "spec" / "dac" / "tt").mkdir()
    (folder / "spec" / "dac" / "tt" / "command.log").write_text(
        "span_mv = 43.2\nstep_max_mv = 3.0\nstep_min_mv = 2.75\nspan_nominal_mv = 43.5\nstep_nominal_mv = 2.9\n"
        "seeds = 20\ncomparator_bias_ua = 20.0\n")
    text = results.interim([f"{folder}=tt"])
    assert corner_table(text, "Receiver by corner (interim: dac in dev.dac)")["Figure"] == ["tt", "Bench"]
    with pytest.raises(ResultsError, match="unparsed line"):
        results.interim([folder])
    with pytest.raises(ResultsError, match="holds no run at ff"):
        results.interim([f"{folder}=ff"])


def test_interim_captions_name_their_runs(tmp_path):
    dac = ("span_mv = 41.4\nstep_max_mv = 2.88\nstep_min_mv = 2.64\nspan_nominal_mv = 41.7\nstep_nominal_mv = 2.78\n"
           "seeds = 20\ncomparator_bias_ua = 15.7\n")
    first = sim_folder(tmp_path, "dev.dac.ss", "dac", "ss", dac)
    second = sim_folder(tmp_path, "dev.dac.tt", "dac", "tt", dac)
    text = results.interim([first, second])
    assert ".. list-table:: Receiver by corner (interim: dac in dev.dac.ss and dev.dac.tt)\n" in text
    assert corner_table(text, "Receiver by corner (interim: dac in dev.dac.ss and dev.dac.tt)")["Figure"] == \
        ["tt", "ss", "Bench"]


def test_a_pending_row_without_a_bench_is_listed_as_not_built():
    row = results.Row("zq_pullup", "zq.pullup_ohm", "ohm", minimum=67.5, maximum=82.5)
    text = "\n".join(results.run_table([(row, [], "not met, pending (the ZQ loop is not built yet)")]))
    assert "none yet, not built (signoff/pending)" in text and "no figure" in text
    with pytest.raises(results.ResultsError, match="no source is known"):
        results.run_table([(row, [], "not met")])
