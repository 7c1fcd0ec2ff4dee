import numpy as np
import pytest

from heath import dac
from heath.dac import DacError, check_draws, figures, staircase_mv, thresholds_mv

STEP_MV = 2.76
CODES = np.arange(dac.CODES)


def ideal(step_mv=STEP_MV, zero_up_mv=-0.2, zero_dn_mv=0.0):
    return np.array([zero_up_mv + step_mv * CODES, zero_dn_mv + step_mv * CODES])


def point(up_mv, dn_mv, cm_v=0.45):
    return {"v(cm)": cm_v, "v(refup)": cm_v + up_mv * 1e-3, "v(refdn)": cm_v - dn_mv * 1e-3, "v(vdd)": 0.665}


# thresholds from operating points

def test_thresholds_sign_and_scale():
    assert thresholds_mv(point(20.0, 12.5)) == pytest.approx([20.0, 12.5], abs=1e-9)

    # refup below cm and refdn above it read as negative thresholds
    assert thresholds_mv(point(-3.0, -4.0)) == pytest.approx([-3.0, -4.0], abs=1e-9)


def test_staircase_from_points():
    expected = ideal()
    stairs = staircase_mv(point(up, dn) for up, dn in expected.T)
    assert stairs.shape == (2, dac.CODES)
    assert np.allclose(stairs, expected, atol=1e-9)


@pytest.mark.parametrize("name", ["v(cm)", "v(refup)", "v(refdn)"])
def test_missing_node_raises(name):
    values = point(1.0, 1.0)
    del values[name]
    with pytest.raises(DacError, match="no"):
        thresholds_mv(values)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "0.4x", None])
def test_garbled_node_raises(bad):
    values = point(1.0, 1.0)
    values["v(refup)"] = bad
    with pytest.raises(DacError):
        thresholds_mv(values)


def test_staircase_needs_every_code():
    points = [point(up, dn) for up, dn in ideal().T]
    with pytest.raises(DacError, match="15 operating points"):
        staircase_mv(points[:-1])
    with pytest.raises(DacError, match="17 operating points"):
        staircase_mv(points + points[:1])


# span and steps

def test_ideal_staircase_known_answer():
    result = figures([ideal(), ideal()], ideal())
    assert result["span_mv"] == pytest.approx(15 * STEP_MV)
    assert result["step_max_mv"] == pytest.approx(STEP_MV)
    assert result["step_min_mv"] == pytest.approx(STEP_MV)
    assert result["span_nominal_mv"] == pytest.approx(15 * STEP_MV)
    assert result["step_nominal_mv"] == pytest.approx(STEP_MV)
    assert result["seeds"] == 2


def test_halved_step_halves_every_figure():
    half = ideal(STEP_MV / 2)
    result = figures([half], half)
    assert result["span_mv"] == pytest.approx(20.7)
    assert result["step_max_mv"] == pytest.approx(1.38)
    assert result["step_nominal_mv"] == pytest.approx(1.38)

    # one halved DAC among full ones sets the worst span
    result = figures([ideal(), np.array([ideal()[0], half[1]])], ideal())
    assert result["span_mv"] == pytest.approx(20.7)
    assert result["step_min_mv"] == pytest.approx(1.38)
    assert result["step_max_mv"] == pytest.approx(STEP_MV)


def test_offset_does_not_count_as_span():
    shifted = ideal(zero_up_mv=5.0, zero_dn_mv=-3.0)
    assert figures([shifted], shifted)["span_mv"] == pytest.approx(15 * STEP_MV)


def big_step(dac_index, code, extra_mv):
    stairs = ideal()
    stairs[dac_index, code:] += extra_mv
    return stairs


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_values_in_either_order(order):
    narrow = ideal(2.70)
    wide_up_step = big_step(0, 8, 0.2)
    small_dn_step = big_step(1, 4, -0.3)
    seeds = [[narrow, wide_up_step][i] for i in order] + [small_dn_step]
    result = figures(seeds, ideal())
    assert result["span_mv"] == pytest.approx(15 * 2.70)
    assert result["step_max_mv"] == pytest.approx(STEP_MV + 0.2)
    assert result["step_min_mv"] == pytest.approx(STEP_MV - 0.3)


@pytest.mark.parametrize("dac_index", [0, 1])
def test_worst_dac_in_either_row(dac_index):
    stairs = ideal()
    stairs[dac_index] = ideal(2.9)[dac_index]
    stairs[1 - dac_index] = ideal(2.6)[1 - dac_index]
    result = figures([stairs], stairs)
    assert result["span_mv"] == pytest.approx(39.0)
    assert result["span_nominal_mv"] == pytest.approx(39.0)
    assert result["step_max_mv"] == pytest.approx(2.9)
    assert result["step_nominal_mv"] == pytest.approx(2.75)


def test_non_monotonic_code_is_caught():
    stairs = big_step(1, 8, -3.5)
    result = figures([ideal(), stairs], ideal())
    assert result["step_min_mv"] == pytest.approx(STEP_MV - 3.5)
    assert result["step_min_mv"] < 0


@pytest.mark.parametrize("runs, nominal", [
    (np.zeros((0, 2, 16)), ideal()),
    (np.zeros((2, 16)), ideal()),
    (np.zeros((3, 2, 15)), ideal()),
    (np.zeros((3, 3, 16)), ideal()),
    ([ideal()], ideal()[:, :-1]),
    ([ideal()], [ideal()]),
])
def test_wrong_shapes_raise(runs, nominal):
    with pytest.raises(DacError):
        figures(runs, nominal)


def test_non_finite_raises():
    stairs = ideal()
    stairs[0, 5] = np.nan
    with pytest.raises(DacError, match="not finite"):
        figures([ideal(), stairs], ideal())
    with pytest.raises(DacError, match="not finite"):
        figures([ideal()], stairs)


# draws against seeds

def seed_runs():
    return [ideal() + 0.01 * seed * np.sin(CODES + seed) for seed in range(1, 4)]


def test_draws_that_follow_the_seed_pass():
    runs = seed_runs()
    check_draws(runs, ideal(), runs[0][:, [0, 15]].T, (0, 15))


def test_repeat_that_differs_raises():
    runs = seed_runs()
    repeat = runs[0][:, [0, 15]].T.copy()
    repeat[1, 0] += 1e-6
    with pytest.raises(DacError, match="second run"):
        check_draws(runs, ideal(), repeat, (0, 15))

    # both thresholds of a code in the right place: a transposed repeat is caught
    with pytest.raises(DacError):
        check_draws(runs, ideal(), runs[0][:, [0, 15]], (0, 15))


def test_equal_seeds_raise():
    runs = seed_runs()
    runs[2] = runs[1].copy()
    with pytest.raises(DacError, match="same thresholds"):
        check_draws(runs, ideal(), runs[0][:, [0, 15]].T, (0, 15))


def test_seed_without_mismatch_raises():
    runs = seed_runs()
    runs[1] = ideal()
    with pytest.raises(DacError, match="without mismatch"):
        check_draws(runs, ideal(), runs[0][:, [0, 15]].T, (0, 15))
