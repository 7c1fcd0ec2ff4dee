import math

import numpy as np
import pytest

from heath import junction
from heath.junction import JunctionError

NM2 = 1e-18
NM = 1e-9


def test_one_fin_single_finger_by_hand():
    found = junction.expected(1, 1)
    assert math.isclose(found.source_area_m2, 675 * NM2) and math.isclose(found.drain_area_m2, 675 * NM2)
    assert math.isclose(found.source_perimeter_m, 77 * NM) and math.isclose(found.drain_perimeter_m, 77 * NM)


def test_twelve_fingers_give_the_source_both_ends():
    found = junction.expected(96, 12)
    assert math.isclose(found.source_area_m2, 8 * 27 * (2 * 25 + 5 * 34) * NM2)
    assert math.isclose(found.drain_area_m2, 8 * 27 * 6 * 34 * NM2)
    assert math.isclose(found.source_perimeter_m, 8 * (2 * 77 + 5 * 68) * NM)
    assert math.isclose(found.drain_perimeter_m, 8 * 6 * 68 * NM)


def test_odd_fingers_split_the_ends():
    found = junction.expected(6, 3)
    assert math.isclose(found.source_area_m2, found.drain_area_m2)
    assert math.isclose(found.source_area_m2, 2 * 27 * (25 + 34) * NM2)


def test_fins_that_do_not_split_fail():
    with pytest.raises(JunctionError, match="do not split"):
        junction.expected(10, 4)


def test_default_capacitance_of_one_fin():
    found = junction.expected(1, 1)
    assert math.isclose(found.drain_default_f, 5e-4 * 675 * NM2 + 5e-10 * 77 * NM)


def test_capacitance_from_the_current_of_a_one_volt_source():
    current = np.array([1e-3 + 2j * math.pi * 1e9 * 40e-18])
    assert math.isclose(junction.capacitance_f(current), 40e-18)
    with pytest.raises(JunctionError, match="ac points"):
        junction.capacitance_f(np.zeros(2, dtype=complex))


def plot_of(with_f, without_f, fins=1, fingers=1):
    plot = {}
    omega = 2 * math.pi * junction.FREQ_HZ
    for bias, scale in (("zero", 1.0), ("vdd", 0.8)):
        plot[f"i(vd_with_{bias}_{fins}_{fingers})"] = np.array([1j * omega * (without_f + scale * with_f)])
        plot[f"i(vd_without_{bias}_{fins}_{fingers})"] = np.array([1j * omega * without_f])
    return plot


def test_drain_junction_is_with_less_without():
    zero_f, vdd_f = junction.drain_capacitance(plot_of(40e-18, 100e-18), 1, 1)
    assert math.isclose(zero_f, 40e-18) and math.isclose(vdd_f, 32e-18)
    plot = plot_of(40e-18, 100e-18)
    del plot["i(vd_without_vdd_1_1)"]
    with pytest.raises(JunctionError, match="no current"):
        junction.drain_capacitance(plot, 1, 1)


def functions_plot(devices=((1, 1),), scale=1.0):
    plot = {}
    for fins, fingers in devices:
        hand = junction.expected(fins, fingers)
        values = (hand.source_area_m2 * 1e18, hand.drain_area_m2 * 1e18, hand.source_perimeter_m * 1e9,
                  hand.drain_perimeter_m * 1e9)
        for (name, _), value in zip(junction.SCALES.items(), values):
            plot[f"v({name}_{fins}_{fingers})"] = np.array([value * scale])
    return plot


def test_functions_are_read_in_metres():
    found = junction.read_functions(functions_plot(), ((1, 1),))
    assert np.allclose(found[1, 1], [675 * NM2, 675 * NM2, 77 * NM, 77 * NM])
    plot = functions_plot()
    del plot["v(jpd_1_1)"]
    with pytest.raises(JunctionError, match="no jpd_1_1"):
        junction.read_functions(plot, ((1, 1),))
    plot = functions_plot()
    plot["v(jas_1_1)"] = np.array([math.nan])
    with pytest.raises(JunctionError, match="is nan"):
        junction.read_functions(plot, ((1, 1),))


def measured(devices, factor=1.0, swap=False, zero_f=40e-18, vdd_f=33e-18):
    found = []
    for fins, fingers in devices:
        hand = junction.expected(fins, fingers)
        areas = (hand.drain_area_m2, hand.source_area_m2) if swap else (hand.source_area_m2, hand.drain_area_m2)
        found.append(junction.Junction(fins, fingers, areas[0] * factor, areas[1], hand.source_perimeter_m,
                                       hand.drain_perimeter_m, zero_f, vdd_f))
    return found


def test_check_catches_a_factor_of_two_a_swap_and_a_wrong_bias():
    junction.check(measured(junction.DEVICES))
    with pytest.raises(JunctionError, match="source_area_m2"):
        junction.check(measured(junction.DEVICES, factor=2.0))
    with pytest.raises(JunctionError, match="source_area_m2"):
        junction.check(measured(((96, 12),), swap=True))
    with pytest.raises(JunctionError, match="reverse bias"):
        junction.check(measured(((1, 1),), zero_f=33e-18, vdd_f=40e-18))


def test_ngspice_gives_the_functions_and_the_default_capacitance(tmp_path):
    found = junction.measure(tmp_path, devices=((1, 1), (96, 12)))
    junction.check(found)
    one, many = found
    assert math.isclose(one.drain_area_m2, 675 * NM2, rel_tol=1e-9)
    assert math.isclose(one.drain_perimeter_m, 77 * NM, rel_tol=1e-9)
    assert math.isclose(one.drain_zero_bias_f, one.drain_default_f, rel_tol=0.01)
    assert math.isclose(many.drain_zero_bias_f, many.drain_default_f, rel_tol=0.01)
    assert 0.7 < one.drain_reverse_vdd_f / one.drain_zero_bias_f < 0.95
