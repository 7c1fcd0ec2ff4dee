import importlib.util
import re

import numpy as np
import pytest

from heath import rxload, spice

ROOT = spice.ROOT
RX = ROOT / "slice" / "rx.sp"
PAD = ROOT / "cells" / "pad.sp"
FINFET = re.compile(r"^(N\S+) (\S+) (\S+) (\S+) (\S+) ([np]mos_\w+) l=21e-9 nfin=(\d+) (.*)$")


def load_bench():
    spec = importlib.util.spec_from_file_location("clamp_dev", ROOT / "design" / "clamp_dev.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def subckt_line(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words
    raise AssertionError(f"{path} holds no subcircuit {name}")


def clamp_devices():
    devices = {}
    for line in RX.read_text().splitlines():
        found = FINFET.match(line)
        if found and found.group(1).startswith("Nclamp_"):
            devices[found.group(1)] = found
    return devices


def test_receiver_ports_follow_receiver_line():
    words = subckt_line(RX, "heath_rx")
    ports = [word for word in words[2:] if "=" not in word]
    params = dict(word.split("=") for word in words[2:] if "=" in word)
    assert ports[:3] == ["pad", "clr", "clamp"]
    assert params == {"mis": "0", "pads": "1"}
    fields = rxload.receiver_line("rx", "p", clr="c", clamp="k").split()
    assert len(fields) == len(ports) + 2 and fields[1:4] == ["p", "c", "k"]


def test_pad_share():
    words = subckt_line(PAD, "pad")
    assert words[2:] == ["pad", "vss", "mis=0", "share=1"]
    assert re.search(r"^Cpad pad vss \{share\*150f\*cscale\}$", PAD.read_text(), re.MULTILINE)
    assert re.search(r"^Xpad pad vss pad mis=\{mis\} share=\{pads\}$", RX.read_text(), re.MULTILINE)


def test_clamp_devices_carry_junctions_mismatch_and_a_reason():
    devices = clamp_devices()
    assert {"Nclamp_p", "Nclamp_dummy"} <= set(devices)
    for name, found in devices.items():
        fins = found.group(7)
        rest = found.group(8)
        fingers = re.search(r"asej=\{jas\(" + fins + r",(\d+)\)\}", rest)
        assert fingers, f"{name} has no source junction of its {fins} fins"
        nf = fingers.group(1)
        for function, key in (("jad", "adej"), ("jps", "psej"), ("jpd", "pdej")):
            assert f"{key}={{{function}({fins},{nf})}}" in rest, f"{name} lacks {key}"
        assert f"delvtrand={{mis*agauss(0,0.015,1)/sqrt({fins})}}" in rest
        assert re.search(r"\$ \S", rest), f"{name} gives no reason for its size"


def test_clamp_switch_and_dummy_nets():
    devices = clamp_devices()
    switch = devices["Nclamp_p"]
    assert switch.group(2, 3, 4, 5, 6) == ("tap_ac", "clampb", "cm", "vdd", "pmos_lvt")
    dummy = devices["Nclamp_dummy"]
    assert dummy.group(2) == dummy.group(4) == "tap_ac" and dummy.group(6) == switch.group(6)
    # the dummy is a little under half the switch
    assert int(switch.group(7)) / 2.4 <= int(dummy.group(7)) <= int(switch.group(7)) / 2


def test_every_new_net_has_a_wire_load():
    text = RX.read_text()
    for net in ("clampb", "clamp_late"):
        assert re.search(rf"^Cw_{net} {net} vss \{{cwire\*cscale\}}$", text, re.MULTILINE)


def test_bench_strips_exactly_the_clamp():
    bench = load_bench()
    bare = bench.receiver_netlist(clamp=False, name="heath_rx_bare")
    assert ".subckt heath_rx_bare pad clr clamp" in bare and ".ends heath_rx_bare" in bare
    assert "Nclamp_" not in bare and "Ccm_hold" not in bare and "Cw_clampb" not in bare
    kept = set(RX.read_text().splitlines()) - set(bare.splitlines())
    assert all(re.match(r"(Nclamp_|Ccm_hold |Cw_clampb |Cw_clamp_late |\.subckt |\.ends )", line) for line in kept)


def test_bench_settle_and_time_constant():
    bench = load_bench()
    time_s = np.arange(0, 1e-9, 1e-12)
    residual_v = 0.1 * np.exp(-time_s / 80e-12)
    assert bench.time_constant(time_s, residual_v, 0.0, 1e-9) == pytest.approx(80e-12, rel=1e-6)
    assert bench.settle_time(time_s, residual_v, 0.0, 1e-9, 1e-3) == pytest.approx(80e-12 * np.log(100), abs=1e-12)
    assert bench.settle_time(time_s, np.full_like(time_s, 1e-3), 0.0, 1e-9, 1e-4) == float("inf")
    with pytest.raises(spice.SpiceError, match="never falls"):
        bench.time_constant(time_s, np.full_like(time_s, 1e-3), 0.0, 1e-9)


def test_bench_largest_rise_within_a_pulse():
    bench = load_bench()
    time_s = np.arange(0, 400e-12, 0.1e-12)
    ramp_v = np.clip((time_s - 100e-12) / 100e-12, 0, 1) * 0.35
    assert bench.largest_rise(time_s, ramp_v, 50e-12) == pytest.approx(0.175, rel=1e-3)
    assert bench.edge_time(time_s, ramp_v, 0.0, 0.35) == pytest.approx(60e-12, rel=1e-3)
    with pytest.raises(spice.SpiceError, match="never rises"):
        bench.edge_time(time_s, ramp_v, 0.0, 0.5)
