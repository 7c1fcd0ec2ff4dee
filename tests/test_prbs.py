import numpy as np
import pytest

from heath import measure, spice
from heath.prbs import edges, prbs7, pwl, pwl_clock

UI_S = 125e-12


def recurrence(nbits, seed):
    history = [(seed >> shift) & 1 for shift in range(6, -1, -1)]
    for _ in range(nbits):
        history.append(history[-6] ^ history[-7])
    return history[7:]


def points(text):
    rows = [line.split() for line in text.splitlines()]
    assert all(row[0] == "+" and len(row) == 3 for row in rows)
    return np.array([float(row[1]) for row in rows]), np.array([float(row[2]) for row in rows])


# prbs7

def test_prbs7_first_bits():
    assert prbs7(15).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0]


def test_prbs7_matches_recurrence():
    for seed in (0x7F, 0x01, 0x55):
        assert prbs7(300, seed).tolist() == recurrence(300, seed)


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert np.count_nonzero(bits[:127]) == 64

    # every nonzero 7-bit word appears once per period
    words = {tuple(np.roll(bits[:127], -start)[:7]) for start in range(127)}
    assert len(words) == 127
    assert (0,) * 7 not in words


def test_prbs7_rejects_bad_input():
    for nbits, seed in ((0, 1), (-5, 1), (10, 0), (10, 0x80), (10, -1), (2.5, 1), (True, 1)):
        with pytest.raises(ValueError):
            prbs7(nbits, seed)


# edges and pwl

def test_edges_idle_low():
    assert edges([1, 0, 0, 1, 1], UI_S, 100e-12) == [(100e-12, 1), (225e-12, -1), (475e-12, 1)]
    assert edges([0, 1], UI_S, 100e-12) == [(225e-12, 1)]


def test_pwl_ramps_centred_on_boundaries():
    time_s, volts = points(pwl([1, 0, 0, 1], UI_S, 100e-12, 0.1, 0.6, 20e-12))
    expected_s = [0, 90e-12, 110e-12, 215e-12, 235e-12, 465e-12, 485e-12]
    assert np.allclose(time_s, expected_s, rtol=0, atol=1e-18)
    assert np.allclose(volts, [0.1, 0.1, 0.6, 0.6, 0.1, 0.1, 0.6])

    times_s, directions = measure.crossings(time_s, volts, 0.35)
    assert np.allclose(times_s, [100e-12, 225e-12, 475e-12], rtol=0, atol=1e-18)
    assert directions.tolist() == [1, -1, 1]


def test_pwl_clock_and_complement():
    time_s, volts = points(pwl_clock(3, 500e-12, 50e-12, 0.0, 0.7, 20e-12))
    times_s, directions = measure.crossings(time_s, volts, 0.35)
    assert np.allclose(times_s, 50e-12 + 250e-12 * np.arange(6), rtol=0, atol=1e-18)
    assert directions.tolist() == [1, -1] * 3

    time_s, volts = points(pwl_clock(3, 500e-12, 50e-12, 0.7, 0.0, 20e-12))
    assert volts[0] == 0.7
    assert measure.crossings(time_s, volts, 0.35)[1].tolist() == [-1, 1] * 3


def test_pwl_rejects_bad_input():
    good = dict(bits=[0, 1], ui_s=UI_S, t0_s=50e-12, low_v=0.0, high_v=0.7, edge_s=20e-12)
    for change in (
        dict(bits=[]),
        dict(bits=[0, 2]),
        dict(edge_s=0.0),
        dict(edge_s=UI_S),
        dict(t0_s=10e-12),
        dict(ui_s=-UI_S),
        dict(high_v=0.0),
        dict(low_v=float("nan")),
    ):
        with pytest.raises(ValueError):
            pwl(**{**good, **change})


def test_pwl_source_in_ngspice(tmp_path):
    bits = prbs7(12)
    text = pwl(bits, UI_S, 50e-12, 0.0, 0.7, 20e-12)
    deck = "\n".join([
        "prbs source check",
        "Vdata src 0 pwl(",
        text,
        "+ )",
        "R1 src 0 1k",
        ".tran 1p 1.7n",
        ".end",
    ])
    plots, _ = spice.run(deck, tmp_path, "pwl")
    tran = spice.transient(plots)
    spice.require_span(tran["time"], 1.7e-9)

    times_s, directions = measure.crossings(tran["time"], tran["v(src)"], 0.35)
    expected = edges(bits, UI_S, 50e-12)
    assert np.allclose(times_s, [time for time, _ in expected], rtol=0, atol=0.2e-12)
    assert directions.tolist() == [polarity for _, polarity in expected]
