from types import SimpleNamespace

import numpy as np
import pytest

from heath import spice

UI_S = 125e-12
PS = 1e-12
TIME_S = np.arange(-50, 1200) * PS
PEAK_S = 300e-12
HALF_BASE_S = 30e-12


def triangle(peak_s, height_v, half_base_s=HALF_BASE_S, time_s=TIME_S):
    return height_v * np.clip(1 - np.abs(time_s - peak_s) / half_base_s, 0, None)


def two_tap(main_v, post_v):
    """A pulse at PEAK_S and a second one a UI later, both triangles 60 ps at the base."""
    return triangle(PEAK_S, main_v) + triangle(PEAK_S + UI_S, post_v)


def make_blocks(**fields):
    """Block runs with simple known shapes; any field can be replaced."""
    rise_v = two_tap(50e-3, 0.0)
    codes = np.array([0, 8, 16, 24, 32, 40, 48, 56, 63])
    table = dict(
        corner="ss", vdd_v=0.7, ui_s=UI_S, codes={"pu": 10, "pd": 10, "slew": 1},
        response_time_s=TIME_S.copy(),
        victim_rise_v=rise_v, victim_fall_v=-rise_v,
        aggressor_rise_v=np.zeros((2, TIME_S.size)), aggressor_fall_v=np.zeros((2, TIME_S.size)),
        strobe_rise_v=rise_v.copy(), strobe_fall_v=-rise_v,
        overdrive_v=np.array([2, 4, 7, 10, 20, 40]) * 1e-3, delay_s=np.full(6, 30 * PS),
        pulse_width_s=np.array([20, 30, 40]) * PS, least_overdrive_v=np.full(3, 4e-3),
        noise_v_rms=0.5e-3, trim_step_v=2e-3,
        dac_step_up_v=2e-3, dac_step_dn_v=2e-3, dac_zero_up_v=0.0, dac_zero_dn_v=0.0,
        raw_offsets_v=np.zeros(18),
        strobe_codes=codes, strobe_rise_delay_s=(100 + 4.0 * codes) * PS,
        strobe_fall_delay_s=(100 + 4.0 * codes) * PS,
        spine_rise_delay_s=np.array([37, 36, 34, 30, 30, 34, 36, 37]) * PS,
        spine_fall_delay_s=np.array([38, 37, 35, 31, 31, 35, 37, 38]) * PS,
        data_path_delay_s=10 * PS, setup_s=5 * PS, hold_s=3 * PS, cpu_s=1.0,
    )
    table.update(fields)
    return SimpleNamespace(**table)


@pytest.fixture
def blocks():
    return make_blocks


@pytest.fixture
def signoff_header():
    """A slow-corner header as signoff writes it, with the kit under PDK_ROOT."""
    model = spice.pdk_root() / "asap7" / "models" / "ngspice" / "7nm_SS.pm"
    return f"* ss\n.include {model}\n.option seed=1 \n.temp 105\n.param vdd=0.665\n"
