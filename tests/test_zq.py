import pytest

from heath import zq


def weak_below(threshold, calls=None):
    def weak(code):
        if calls is not None:
            calls.append(code)
        return code < threshold
    return weak


@pytest.mark.parametrize("threshold", [1, 2, 10, 11, 16, 17, 30, 31])
def test_search_finds_last_weak_code(threshold):
    assert zq.binary_search(weak_below(threshold)) == threshold - 1


def test_search_takes_one_step_a_bit_msb_first():
    calls = []
    zq.binary_search(weak_below(11, calls))
    assert calls == [16, 8, 12, 10, 11]


def test_search_fails_on_top_rail():
    with pytest.raises(zq.ZQError, match="still weaker"):
        zq.binary_search(weak_below(40))


def test_search_fails_on_bottom_rail():
    with pytest.raises(zq.ZQError, match="already stronger"):
        zq.binary_search(weak_below(0))


def test_comparator_sides():
    # 75 ohm driver against 75 ohm to VDD/2 puts the pad at 3/4 or 1/4 of VDD
    assert zq.is_weak("pullup", 0.50, 0.70)
    assert not zq.is_weak("pullup", 0.53, 0.70)
    assert zq.is_weak("pulldown", 0.20, 0.70)
    assert not zq.is_weak("pulldown", 0.17, 0.70)
    with pytest.raises(zq.ZQError):
        zq.is_weak("middle", 0.35, 0.70)


def test_code_nets_polarity():
    nets = zq.code_nets(0b00101, 0b10010)
    assert nets[:5] == ["vss", "vdd", "vss", "vdd", "vdd"]
    assert nets[5:] == ["vss", "vdd", "vss", "vss", "vdd"]


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "7"])
def test_code_nets_rejects_bad_codes(code):
    with pytest.raises(zq.ZQError):
        zq.code_nets(code, 0)
    with pytest.raises(zq.ZQError):
        zq.code_nets(0, code)


def test_large_signal_impedance():
    # 60 ohm pull-up into 75 ohm to 0.35 V: pad at 0.35 + 0.35 * 75 / 135
    pad_v = 0.35 + 0.35 * 75 / 135
    assert zq.impedance(0.70, pad_v, 0.35) == pytest.approx(60.0)
    # 90 ohm pull-down from the same line
    pad_v = 0.35 * 90 / 165
    assert zq.impedance(0.0, pad_v, 0.35) == pytest.approx(90.0)


def test_impedance_rejects_a_pad_that_draws_nothing():
    with pytest.raises(zq.ZQError):
        zq.impedance(0.70, 0.35, 0.35)
    with pytest.raises(zq.ZQError):
        zq.impedance(0.70, 0.30, 0.35)


def test_incremental_impedance():
    # linear 80 ohm source at 0.7 V into 75 ohm, VTT stepped by 5 mV either way
    vtt_v = [0.345, 0.350, 0.355]
    pad_v = [(0.70 * 75 + vtt * 80) / 155 for vtt in vtt_v]
    assert zq.incremental_impedance(pad_v, vtt_v) == pytest.approx(80.0)
    with pytest.raises(zq.ZQError):
        zq.incremental_impedance([0.5, 0.5, 0.5], [0.35, 0.35, 0.35])
