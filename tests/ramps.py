import numpy as np

from heath.prbs import edges as pattern_edges


def nrz(bits, ui_s, start_s, stop_s, low_v, high_v, rise_s, fall_s=None, shifts_s=None, slow=None,
        step_s=0.25e-12):
    """NRZ waveform of bits with linear ramps (0 to 100% in rise_s or fall_s) centred on each transition.

    shifts_s moves the k-th transition, and slow = (k, ramp_s) gives the k-th transition its own ramp.
    """
    fall_s = rise_s if fall_s is None else fall_s
    transitions = pattern_edges(bits, ui_s, start_s)
    shifts_s = shifts_s if shifts_s is not None else [0.0] * len(transitions)
    time_s = np.arange(0, stop_s, step_s)
    volts = np.full(time_s.size, low_v)
    for index, ((centre_s, polarity), shift_s) in enumerate(zip(transitions, shifts_s)):
        ramp_s = rise_s if polarity > 0 else fall_s
        if slow is not None and slow[0] == index:
            ramp_s = slow[1]
        begin_v, end_v = (low_v, high_v) if polarity > 0 else (high_v, low_v)
        share = np.clip((time_s - centre_s - shift_s) / ramp_s + 0.5, 0, 1)
        after = time_s >= centre_s + shift_s - ramp_s / 2
        volts[after] = begin_v + (end_v - begin_v) * share[after]
    return time_s, volts
