import math

import numpy as np
import pytest

from heath import rxload
from heath.rxload import LoadError


def series_admittance(freq_hz, farad, ohm):
    return 1 / (ohm + 1 / (2j * math.pi * freq_hz * farad))


@pytest.mark.parametrize("farad, ohm", [(9e-15, 600.0), (12e-15, 300.0)])
def test_series_rc_known_answer(farad, ohm):
    load = rxload.series_rc(4e9, series_admittance(4e9, farad, ohm))
    assert load.farad == pytest.approx(farad, rel=1e-9)
    assert load.ohm == pytest.approx(ohm, rel=1e-9)
    assert load.freq_hz == 4e9
    assert load.params() == f".param rx_tap_f={farad:.6g} rx_tap_ohm={ohm:.6g}\n"


def test_series_rc_rejects_what_no_series_rc_gives():
    with pytest.raises(LoadError, match="not capacitive"):
        rxload.series_rc(4e9, 1 / (50 + 100j))
    with pytest.raises(LoadError, match="negative real part"):
        rxload.series_rc(4e9, 1 / (-50 - 100j))
    with pytest.raises(LoadError):
        rxload.series_rc(4e9, 0)
    with pytest.raises(LoadError):
        rxload.series_rc(0, 1e-4j)
    with pytest.raises(LoadError):
        rxload.series_rc(4e9, complex(np.nan, 1))


def plot(freq_hz, receiver_s, pad_s):
    # ngspice's source current flows into its positive terminal
    return {"frequency": freq_hz.astype(complex), "i(vrx)": -(receiver_s + pad_s), "i(vbare)": -pad_s}


def test_admittance_is_the_receiver_less_its_pad():
    freq_hz = np.arange(1, 9) * 1e9
    pad_s = 2j * np.pi * freq_hz * 150e-15
    receiver_s = series_admittance(freq_hz, 9e-15, 600.0)
    found_hz, admittance_s = rxload.admittance(plot(freq_hz, receiver_s, pad_s))
    assert np.allclose(found_hz, freq_hz)
    assert np.allclose(admittance_s, receiver_s, rtol=1e-12)
    load = rxload.series_rc(found_hz[3], admittance_s[3])
    assert load.farad == pytest.approx(9e-15) and load.ohm == pytest.approx(600.0)


def test_admittance_rejects_a_missing_or_short_run():
    freq_hz = np.arange(1, 9) * 1e9
    good = plot(freq_hz, 1e-4j * np.ones(8), 1e-3j * np.ones(8))
    missing = dict(good)
    del missing["i(vbare)"]
    with pytest.raises(LoadError, match="i\\(vbare\\)"):
        rxload.admittance(missing)
    short = dict(good, **{"i(vrx)": good["i(vrx)"][:4]})
    with pytest.raises(LoadError):
        rxload.admittance(short)


def test_receiver_line_codes():
    fields = rxload.receiver_line("rx", "tap4").split()
    # pad clr sck sckb tp0..tp4 tn0..tn4 up0..up3 dn0..dn3 outp outn q qb syncp syncn vdd vss
    assert fields[1:5] == ["tap4", "vss", "vss", "vdd"]
    assert fields[5:15] == ["vss"] * 10
    assert fields[15:19] == ["vss", "vss", "vss", "vdd"]
    assert fields[19:23] == ["vss", "vss", "vss", "vdd"]
    assert fields[-1] == "heath_rx" and len(fields) == 32


def test_receiver_line_trained_codes():
    codes = rxload.RxCodes(trim_p=-3, trim_n=5, threshold_up=9, threshold_dn=6)
    fields = rxload.receiver_line("rx", "tap", codes, high="hi", low="lo").split()
    assert fields[5:10] == ["hi", "hi", "lo", "lo", "hi"]
    assert fields[10:15] == ["hi", "lo", "hi", "lo", "lo"]
    assert fields[15:19] == ["hi", "lo", "lo", "hi"]
    assert fields[19:23] == ["lo", "hi", "hi", "lo"]
    with pytest.raises(LoadError):
        rxload.receiver_line("rx", "tap", rxload.RxCodes(trim_p=16))
    with pytest.raises(LoadError):
        rxload.receiver_line("rx", "tap", rxload.RxCodes(threshold_up=16))


def test_receiver_line_trim_rail():
    codes = rxload.RxCodes(trim_p=8, trim_n=-1, threshold_up=15, threshold_dn=0)
    fields = rxload.receiver_line("rx", "tap", codes, high="sweep", low="lo", trim_high="hi").split()
    assert fields[5:10] == ["lo", "lo", "lo", "hi", "lo"]
    assert fields[10:15] == ["hi", "lo", "lo", "lo", "hi"]
    assert fields[15:19] == ["sweep"] * 4
    assert fields[19:23] == ["lo"] * 4
