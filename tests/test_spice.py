import re
from pathlib import Path

import numpy as np
import pytest

from heath import spice
from heath.measure import energy_per_bit_pj
from heath.spice import SpiceError, count_devices, count_elements, measures, read_raw, require_span, run, run_timed, statistics, transient

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("rc")
    plots, _ = run((CASES / "spice_rc.sp").read_text(), workdir, "rc")
    return workdir / "rc.raw", transient(plots)


def garbled(raw_path, tmp_path, old, new):
    data = raw_path.read_bytes()
    assert data.count(old) == 1
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(old, new))
    return path


# runs

def test_run_rc_step_known_answer(rc_raw):
    _, tran = rc_raw
    time_s = tran["time"]
    require_span(time_s, 600e-12)

    # 100 ps time constant from a step centred at 100.5 ps
    late = time_s > 150e-12
    expected_v = 0.7 * (1 - np.exp(-(time_s[late] - 100.5e-12) / 100e-12))
    assert np.max(np.abs(tran["v(out)"][late] - expected_v)) < 2e-3
    assert np.max(np.abs(tran["v(out)"][time_s < 99e-12])) < 1e-9

    # ngspice reads a supply that delivers current as negative
    assert np.allclose(tran["i(vdd)"], -0.35e-3, rtol=1e-6)


def test_supply_energy_from_ngspice_currents(rc_raw):
    _, tran = rc_raw
    energy_pj = energy_per_bit_pj(tran["time"], {"vdd": tran["i(vdd)"]}, 0.7, 100e-12, 600e-12, 4)
    assert energy_pj == pytest.approx(0.7 * 0.35e-3 * 500e-12 / 4 * 1e12, rel=1e-6)


def test_run_aborted_transient_raises(tmp_path):
    with pytest.raises(SpiceError, match="(?i)timestep too small"):
        run((CASES / "spice_abort.sp").read_text(), tmp_path, "abort")

    # ngspice still writes the raw file and exits 0, so only the log and the span show the abort
    tran = transient(read_raw(tmp_path / "abort.raw"))
    assert tran["time"][-1] < 250e-12
    with pytest.raises(SpiceError, match="stopped"):
        require_span(tran["time"], 1e-9)


def test_run_undefined_subcircuit_raises(tmp_path):
    with pytest.raises(SpiceError):
        run((CASES / "spice_nosubckt.sp").read_text(), tmp_path, "nosubckt")


def test_run_timed_gives_the_run_its_own_cpu(tmp_path):
    deck = "rc step\nV1 a 0 pwl(0 0 10p 1)\nR1 a b 1k\nC1 b 0 1p\n.tran 0.1p 2n 0 0.1p\n.end\n"
    plots, log, cpu_s = run_timed(deck, tmp_path, "timed")
    assert 0 < cpu_s < 60
    assert statistics(log)["timepoints"] >= 2000
    assert transient(plots)["v(b)"][-1] > 0.8


def test_run_title_is_not_read_as_a_message(tmp_path):
    deck = "timestep too small in the title only\nR1 a 0 1k\nI1 0 a dc 1m\n.tran 1p 10p\n.end\n"
    plots, _ = run(deck, tmp_path, "title")
    assert np.allclose(transient(plots)["v(a)"], 1.0)


def test_run_rejects_malformed_decks(tmp_path):
    with pytest.raises(SpiceError, match=".end"):
        run("no end line\nR1 a 0 1k\n.tran 1p 10p\n", tmp_path, "noend")
    with pytest.raises(SpiceError, match="control"):
        run("own control\nR1 a 0 1k\n.control\nrun\n.endc\n.end\n", tmp_path, "control")


# raw files

def test_read_raw_missing_and_empty(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(SpiceError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_read_raw_truncated_binary(rc_raw, tmp_path):
    raw_path, _ = rc_raw
    data = raw_path.read_bytes()
    header_end = data.index(b"Binary:\n") + len(b"Binary:\n")

    (tmp_path / "short.raw").write_bytes(data[:header_end + (len(data) - header_end) // 2])
    with pytest.raises(SpiceError, match="cut short"):
        read_raw(tmp_path / "short.raw")

    (tmp_path / "header.raw").write_bytes(data[:header_end - 20])
    with pytest.raises(SpiceError):
        read_raw(tmp_path / "header.raw")

    (tmp_path / "last.raw").write_bytes(data[:-1])
    with pytest.raises(SpiceError, match="cut short"):
        read_raw(tmp_path / "last.raw")


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pointz:"),
    (b"No. Variables: 6", b"No. Variables: six"),
    (b"No. Variables: 6", b"No. Variables: 7"),
    (b"No. Variables: 6", b"No. Variables: 5"),
    (b"Variables:\n", b"Variablez:\n"),
    (b"Binary:", b"Binery:"),
])
def test_read_raw_garbled_header(rc_raw, tmp_path, old, new):
    raw_path, _ = rc_raw
    with pytest.raises(SpiceError):
        read_raw(garbled(raw_path, tmp_path, old, new))


def test_read_raw_non_finite_value(rc_raw, tmp_path):
    raw_path, _ = rc_raw
    data = bytearray(raw_path.read_bytes())
    data[-8:] = np.array([np.nan]).astype("<f8").tobytes()
    (tmp_path / "nan.raw").write_bytes(bytes(data))
    with pytest.raises(SpiceError, match="finite"):
        read_raw(tmp_path / "nan.raw")


def test_read_raw_ascii_two_plots(tmp_path):
    plots = read_raw(CASES / "spice_ascii_raw.txt")
    assert [plot["__name__"] for plot in plots] == ["Operating Point", "Transient Analysis"]
    assert plots[0]["v(out)"].tolist() == [0.35]
    tran = transient(plots)
    assert tran["time"].tolist() == [0.0, 1e-10, 2e-10]
    assert tran["v(out)"].tolist() == [0.0, 0.25, 0.5]
    assert tran["i(vdd)"].tolist() == [-3.5e-4] * 3

    text = (CASES / "spice_ascii_raw.txt").read_text()
    (tmp_path / "short.txt").write_text(text[:text.rindex("5.000000000000000e-01")])
    with pytest.raises(SpiceError, match="cut short"):
        read_raw(tmp_path / "short.txt")
    (tmp_path / "value.txt").write_text(text.replace("2.500000000000000e-01", "2.5OOe-01"))
    with pytest.raises(SpiceError, match="garbled"):
        read_raw(tmp_path / "value.txt")


def test_transient_missing(tmp_path):
    plots = read_raw(CASES / "spice_ascii_raw.txt")
    with pytest.raises(SpiceError, match="no transient"):
        transient(plots[:1])


# span and measures

def test_require_span():
    time_s = np.linspace(0, 1e-9, 101)
    require_span(time_s, 1e-9)
    with pytest.raises(SpiceError, match="stopped"):
        require_span(time_s[:60], 1e-9)
    with pytest.raises(SpiceError, match="backwards"):
        require_span(time_s[[0, 2, 1, 3, 100]], 1e-9)
    with pytest.raises(SpiceError, match="points"):
        require_span(time_s[:1], 1e-9)


def test_measures():
    log = "tdelay              =  1.250000e-11 targ=  2.1e-10 trig=  2.0e-10\nswing = 6.5e-01\n"
    assert measures(log, ["tdelay", "swing"]) == {"tdelay": 1.25e-11, "swing": 0.65}
    with pytest.raises(SpiceError, match="0 times"):
        measures(log, ["rise"])
    with pytest.raises(SpiceError, match="2 times"):
        measures(log + "swing = 6.6e-01\n", ["swing"])


def test_statistics_from_the_run_log(rc_raw):
    log = (rc_raw[0].parent / "rc.log").read_text()
    values = statistics(log)
    assert values["timepoints"] > 100 and values["equations"] >= 3
    assert values["op_iterations"] == values["iterations"] - values["transient_iterations"] > 0


def test_statistics_need_every_line():
    log = (
        "Total iterations = 130\nTransient iterations = 120\nCircuit Equations = 5373\n"
        "Accepted timepoints = 57\nRejected timepoints = 0\n"
    )
    values = statistics(log)
    assert (values["op_iterations"], values["timepoints"], values["equations"]) == (10, 57, 5373)
    with pytest.raises(SpiceError, match="Accepted"):
        statistics(log.replace("Accepted", "Taken"))
    with pytest.raises(SpiceError, match="Rejected"):
        statistics(log.replace("= 0", "= none"))


def test_count_devices_follows_instances_and_includes():
    deck = (
        "title Nn is not a device\n"
        f".include {CASES / 'spice_count.sp'}\n"
        ".include /models/missing.pm\n"
        "Xone in mid vdd 0 buffer mis=1\n"
        "Xtwo mid out vdd 0 buffer\n"
        "Xthree out last vdd 0 inverter\n"
        "Nkeeper 0 last 0 0 nmos_lvt l=21e-9 nfin=1 $ Xfake\n"
        "* Ncomment a b c d\n"
    )
    assert count_devices(deck) == 2 * 5 + 2 + 1
    with pytest.raises(SpiceError, match="not defined"):
        count_devices(deck + "Xfour a b vdd 0 nothing\n")


def test_count_elements_by_kind():
    deck = (
        "title Rr and Cc are not devices\n"
        f".include {CASES / 'spice_elements.sp'}\n"
        "Xpair in out vdd 0 pair\n"
        "Rterm out 0 50\n"
        "Cpad in 0 150f\n"
    )
    assert count_elements(deck) == {"finfets": 4, "resistors": 3, "capacitors": 2, "wire_loads": 3}
    assert count_elements(deck, top="pair") == {"finfets": 4, "resistors": 2, "capacitors": 1, "wire_loads": 3}
    assert count_elements(deck, top="stage") == {"finfets": 2, "resistors": 1, "capacitors": 0, "wire_loads": 1}
    assert count_devices(deck) == 4
    with pytest.raises(SpiceError, match="not defined"):
        count_elements(deck, top="triple")
    with pytest.raises(SpiceError, match="missing"):
        count_elements(deck.replace("spice_elements.sp", "spice_missing.sp"))


def test_corner_header_unknown_corner():
    with pytest.raises(SpiceError, match="unknown corner"):
        spice.corner_header("nokit")


# seeds

def seed_lines(text):
    return [line for line in text.splitlines() if re.search(r"(?i)^\s*\.options?\b.*\bseed\s*=", line)]


def test_header_seed_is_replaced(signoff_header):
    text = spice.with_seed(signoff_header, 7)
    assert seed_lines(text) == [".option seed=7"]
    assert ".temp 105" in text and "7nm_SS.pm" in text


def test_seed_dropped_from_shared_option_line():
    text = spice.with_seed(".OPTIONS reltol=1e-4 SEED=3\n.temp 27\n", 2)
    assert seed_lines(text) == [".option seed=2"]
    assert ".OPTIONS reltol=1e-4" in text


def test_header_without_seed_gets_one():
    assert seed_lines(spice.with_seed(".temp 27\n", 4)) == [".option seed=4"]


def test_bad_seed_raises(signoff_header):
    for seed in (0, -1, 1.5, True, "3"):
        with pytest.raises(ValueError):
            spice.with_seed(signoff_header, seed)


def test_corner_header_takes_seed_under_signoff(tmp_path, monkeypatch, signoff_header):
    header = tmp_path / "header.sp"
    header.write_text(signoff_header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = spice.corner_header(seed=9, overrides={"cwire": "0.3e-15"})
    assert seed_lines(text) == [".option seed=9"]
    assert ".param cwire=0.3e-15" in text and ".param vdd=0.665" in text
    assert [line.strip() for line in seed_lines(spice.corner_header())] == [".option seed=1"]


def test_corner_header_takes_seed_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = spice.corner_header("ss", seed=5)
    assert seed_lines(text) == [".option seed=5"]
    assert ".temp 105" in text
    assert seed_lines(spice.corner_header("ss")) == []


# ngspice draw against the seed

def one_device_current(tmp_path, header, name):
    deck = f"""seed check
{header}Vd d 0 0.5
Vg g 0 0.4
Nm d g 0 0 nmos_lvt l=21e-9 nfin=1 delvtrand={{agauss(0,0.015,1)}}
.op
.end
"""
    plots, _ = run(deck, tmp_path, name)
    return float(plots[0]["i(vd)"][0])


def test_ngspice_draw_follows_own_seed(tmp_path):
    header = ".option seed=1\n" + spice.corner_header("tt")
    first = one_device_current(tmp_path, spice.with_seed(header, 2), "seed2")
    again = one_device_current(tmp_path, spice.with_seed(header, 2), "seed2_again")
    other = one_device_current(tmp_path, spice.with_seed(header, 3), "seed3")
    assert first == again
    assert first != other

    # appending a seed behind the header's own one changes nothing
    stale = one_device_current(tmp_path, header + ".option seed=3\n", "stale")
    assert stale == one_device_current(tmp_path, spice.with_seed(header, 1), "seed1")
