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


def test_first_line_names_generator_run_and_verdict(run_dir):
    first = generate(run_dir).splitlines()[0]
    assert first.startswith(".. generated by heath/results.py")
    assert str(run_dir) in first and "verdict SIGNOFF OPEN" in first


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
