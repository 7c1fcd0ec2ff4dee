import numpy as np
import pytest

from heath import channel, plots
from heath.plots import PlotError

UI_S = 125e-12


def pulses(time_s, centre_s, signs, half_s=30e-12):
    volts = np.zeros_like(time_s)
    for k, sign in enumerate(signs):
        volts += sign * np.clip(1 - np.abs(time_s - centre_s - k * UI_S) / half_s, 0, None)
    return volts


def test_fold_centres_every_bit_on_its_window():
    time_s = np.arange(0, 2e-9, 1e-12)
    centre_s = 300e-12
    signs = [1, -1, 1, 1, -1, 0, 1]
    segments = plots.fold(time_s, pulses(time_s, centre_s, signs), centre_s, UI_S, 0, len(signs) - 1)
    assert len(segments) == len(signs)
    for (offset_ui, volts), sign in zip(segments, signs):
        if sign:
            assert offset_ui[np.argmax(sign * volts)] == pytest.approx(0, abs=0.01)
            assert sign * volts.max(initial=0) <= 1 and np.max(sign * volts) == pytest.approx(1)
    assert segments[0][0].min() == pytest.approx(-1, abs=0.01) and segments[0][0].max() == pytest.approx(1, abs=0.01)


def test_fold_a_window_off_the_waveform_fails():
    time_s = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(PlotError, match="outside the waveform"):
        plots.fold(time_s, np.zeros_like(time_s), 300e-12, UI_S, 0, 20)


def test_lane_rates():
    assert plots.lane_rate_gbps("lane") == 8.0 and plots.lane_rate_gbps("lane10g") == 10.0
    with pytest.raises(PlotError, match="not a lane bench"):
        plots.lane_rate_gbps("model")


def test_an_unfinished_lane_run_fails(tmp_path):
    folder = tmp_path / "spec" / "lane" / "ss"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("bits = 128\ncode_delay = 30\n")
    with pytest.raises(PlotError, match="has not finished"):
        plots.lane_eye(tmp_path, "lane", "ss")


def test_peaks_are_taken_by_polarity_and_either_order():
    time_s = np.arange(0, 2.2e-9, 1e-12)
    rising = np.exp(-((time_s - 0.84e-9) / 20e-12) ** 2)
    falling = np.exp(-((time_s - 1.84e-9) / 20e-12) ** 2)
    found = plots.TapPulse(time_s, 0.08 * rising - 0.07 * falling, 0.07 * rising - 0.08 * falling).peaks()
    assert found[1][0][1] == pytest.approx(0.08) and found[1][1][1] == pytest.approx(0.07, rel=1e-3)
    assert found[-1][0][1] == pytest.approx(-0.07, rel=1e-3) and found[-1][1][1] == pytest.approx(-0.08)
    assert found[1][0][0] == pytest.approx(0.84e-9) and found[-1][0][0] == pytest.approx(1.84e-9)


def test_tap_pulse_that_the_plot_draws_matches_the_fft(tmp_path):
    pulse = plots.tap_pulse(tmp_path)
    for sign, (spice_peak, fft_peak) in pulse.peaks().items():
        assert spice_peak[1] == pytest.approx(fft_peak[1], rel=0.015)
        assert spice_peak[0] == pytest.approx(fft_peak[0], abs=2e-12)
        assert 0.40 < sign * spice_peak[1] / (2 * 0.25 * channel.PULSE_SOURCE_V / 2) < 0.55
    path = tmp_path / "tap_pulse.png"
    plots.plot_tap_pulse(pulse, path)
    assert 0 < path.stat().st_size < 80_000


def test_margin_scan_moves_one_code_and_keeps_the_trained_one(tmp_path):
    from conftest import make_blocks
    from heath import model

    runs = make_blocks()
    scan = plots.margin_scan(runs)
    trained = int(scan.codes.delay[0])
    assert scan.delay_margin_s[trained] == pytest.approx(model.Model(runs).margins(scan.codes).margin_s)
    assert len(scan.delay_margin_s) == model.DELAY_CODES and min(scan.delay_margin_s) < scan.delay_margin_s[trained]
    # below the window each threshold code buys one DAC step of margin under the threshold
    low = scan.threshold_margin_v["threshold_up"]
    assert low[1] - low[0] == pytest.approx(runs.dac_step_up_v)
    path = tmp_path / "margins.png"
    plots.plot_margin_scan(scan, path, "test")
    assert 0 < path.stat().st_size < 80_000
