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
    # pad clr clamp sck sckb tp0..tp4 tn0..tn4 up0..up3 dn0..dn3 outp outn q qb syncp syncn vdd vss
    assert fields[1:6] == ["tap4", "vss", "vss", "vss", "vdd"]
    assert fields[6:16] == ["vss"] * 10
    assert fields[16:20] == ["vss", "vss", "vss", "vdd"]
    assert fields[20:24] == ["vss", "vss", "vss", "vdd"]
    assert fields[-1] == "heath_rx" and len(fields) == 33


def test_receiver_line_clamp_and_pad_share():
    fields = rxload.receiver_line("rx", "pad", clr="clr", clamp="own_oe", pads=0).split()
    assert fields[1:4] == ["pad", "clr", "own_oe"]
    assert fields[-2:] == ["heath_rx", "pads=0"] and len(fields) == 34
    assert rxload.receiver_line("rx", "pad", pads=1).split()[-1] == "heath_rx"
    for pads in (2, -1, 0.5, True, "0"):
        with pytest.raises(LoadError, match="pads"):
            rxload.receiver_line("rx", "pad", pads=pads)


def test_receiver_line_trained_codes():
    codes = rxload.RxCodes(trim_p=-3, trim_n=5, threshold_up=9, threshold_dn=6)
    fields = rxload.receiver_line("rx", "tap", codes, high="hi", low="lo").split()
    assert fields[6:11] == ["hi", "hi", "lo", "lo", "hi"]
    assert fields[11:16] == ["hi", "lo", "hi", "lo", "lo"]
    assert fields[16:20] == ["hi", "lo", "lo", "hi"]
    assert fields[20:24] == ["lo", "hi", "hi", "lo"]
    with pytest.raises(LoadError):
        rxload.receiver_line("rx", "tap", rxload.RxCodes(trim_p=16))
    with pytest.raises(LoadError):
        rxload.receiver_line("rx", "tap", rxload.RxCodes(threshold_up=16))


def test_receiver_line_trim_rail():
    codes = rxload.RxCodes(trim_p=8, trim_n=-1, threshold_up=15, threshold_dn=0)
    fields = rxload.receiver_line("rx", "tap", codes, high="sweep", low="lo", trim_high="hi").split()
    assert fields[6:11] == ["lo", "lo", "lo", "hi", "lo"]
    assert fields[11:16] == ["hi", "lo", "lo", "lo", "hi"]
    assert fields[16:20] == ["sweep"] * 4
    assert fields[20:24] == ["lo"] * 4


def test_disabled_driver_line():
    fields = rxload.disabled_driver_line("dq", "dq_pad", vdd="vdd_io", vss="0",
                                         codes={"pu": 9, "pd": 18, "slew": 5}).split()
    # d oe pu0..pu4 pd0..pd4 sl0..sl2 pad vdd vss
    assert fields[0] == "Xdrv_dq" and fields[-1] == "driver" and len(fields) == 20
    assert fields[1:3] == ["0", "0"]
    assert fields[3:8] == ["0", "vdd_io", "vdd_io", "0", "vdd_io"]
    assert fields[8:13] == ["0", "vdd_io", "0", "0", "vdd_io"]
    assert fields[13:16] == ["vdd_io", "0", "vdd_io"]
    assert fields[16:19] == ["dq_pad", "vdd_io", "0"]
    # a bare driver: the receiver beside it carries the pin's pad
    assert len(rxload.disabled_driver_line("dq", "dq_pad").splitlines()) == 1


def test_disabled_driver_line_codes():
    nominal = rxload.disabled_driver_line("rx", "pad").split()
    codes = dict(rxload.NOMINAL_DRIVER_CODES)
    assert rxload.disabled_driver_line("rx", "pad", codes=codes).split() == nominal
    assert rxload.disabled_driver_line("rx", "pad", codes=dict(codes, slew=None)).split()[13:16] == ["vss"] * 3
    for bad in ({"pu": 10, "pd": 10}, {"pu": 32, "pd": 10, "slew": 2}, {"pu": 10, "pd": 10, "slew": 8}, [10, 10, 2]):
        with pytest.raises(LoadError):
            rxload.disabled_driver_line("rx", "pad", codes=bad)


def test_params_under_other_names():
    load = rxload.TapLoad(farad=1.2e-13, ohm=560.0, freq_hz=4e9)
    assert load.params("rx_own") == ".param rx_own_f=1.2e-13 rx_own_ohm=560\n"
    with pytest.raises(LoadError):
        load.params("rx own")


def test_admittance_without_a_reference():
    freq_hz = np.arange(1, 9) * 1e9
    receiver_s = series_admittance(freq_hz, 120e-15, 560.0)
    run = {"frequency": freq_hz.astype(complex), "i(vrx)": -receiver_s}
    found_hz, admittance_s = rxload.admittance(run, reference=False)
    assert np.allclose(admittance_s, receiver_s, rtol=1e-12)
    with pytest.raises(LoadError, match="i\\(vbare\\)"):
        rxload.admittance(run)


def test_decks_place_the_pin():
    text = rxload.deck("tt")
    lines = [line.split() for line in text.splitlines()]
    receiver = [line for line in lines if line and line[0] == "Xrx"]
    driver = [line for line in lines if line and line[0] == "Xdrv_rx"]
    assert len(receiver) == 1 and receiver[0][1:4] == ["rx_pad", "vss", "vss"] and receiver[0][-1] == "heath_rx"
    assert len(driver) == 1 and driver[0][16] == "rx_pad"
    assert any(line[:2] == ["Xbare", "bare_pad"] for line in lines if line)

    clamped = [line.split() for line in rxload.deck("tt", clamped=True).splitlines()]
    receiver = [line for line in clamped if line and line[0] == "Xrx"]
    assert receiver[0][3] == "vdd" and receiver[0][-1] == "pads=0"
    assert not any(line and line[0] in ("Xdrv_rx", "Xbare", "Vbare") for line in clamped)


def test_measure_rejects_a_clamp_that_is_not_a_flag(tmp_path):
    with pytest.raises(LoadError, match="clamped"):
        rxload.measure(tmp_path, "tt", clamped="yes")
