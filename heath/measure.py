"""Waveform measurements for the lane and block benches."""

import math

import numpy as np

MIN_EYE_CROSSINGS = 16
MIN_COMPARED_BITS = 32


class MeasureError(ValueError):
    pass


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{name} must be a number, not {value!r}") from err
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{name} is not an array of numbers") from err
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds {np.count_nonzero(~np.isfinite(array))} values that are not finite")
    return array


def _waveform(time_s, values, name="volts"):
    time_s = _array(time_s, "time_s")
    values = _array(values, name)
    if values.size != time_s.size:
        raise MeasureError(f"{name} has {values.size} points and time_s has {time_s.size}")
    if time_s.size < 2 or time_s[-1] <= time_s[0]:
        raise MeasureError("time_s must span a positive interval")
    if np.any(np.diff(time_s) < 0):
        raise MeasureError("time_s runs backwards")
    return time_s, values


def _window(time_s, start_s, stop_s):
    start_s = _number(start_s, "start_s")
    stop_s = _number(stop_s, "stop_s")
    if stop_s <= start_s:
        raise MeasureError(f"window stops at {stop_s:.6g} s, not after its start at {start_s:.6g} s")
    if start_s < time_s[0] or stop_s > time_s[-1]:
        raise MeasureError(
            f"window {start_s:.6g} to {stop_s:.6g} s lies outside the simulated span "
            f"{time_s[0]:.6g} to {time_s[-1]:.6g} s"
        )
    return start_s, stop_s


def _bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty one-dimensional array")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def _integral(time_s, values, start_s, stop_s):
    inside = (time_s > start_s) & (time_s < stop_s)
    t = np.concatenate(([start_s], time_s[inside], [stop_s]))
    y = np.concatenate(([np.interp(start_s, time_s, values)], values[inside], [np.interp(stop_s, time_s, values)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def crossings(time_s, volts, level):
    """Times where the waveform crosses level, by linear interpolation, and their directions.

    Directions are +1 for rising and -1 for falling. A sample exactly on the level counts
    as above it.
    """
    time_s, volts = _waveform(time_s, volts)
    level = _number(level, "level")

    above = volts >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time_s[index], time_s[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    times_s = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(above[index + 1], 1, -1)
    return times_s, directions


def _eye(time_s, volts, level, ui_s, start_s, stop_s, min_crossings):
    time_s, volts = _waveform(time_s, volts)
    ui_s = _number(ui_s, "ui_s")
    if ui_s <= 0:
        raise MeasureError(f"ui_s must be positive, not {ui_s}")
    start_s, stop_s = _window(time_s, start_s, stop_s)
    if isinstance(min_crossings, bool) or not isinstance(min_crossings, (int, np.integer)) or min_crossings < 2:
        raise MeasureError(f"min_crossings must be an integer of at least 2, not {min_crossings!r}")

    times_s, _ = crossings(time_s, volts, level)
    times_s = times_s[(times_s >= start_s) & (times_s <= stop_s)]
    if times_s.size < min_crossings:
        raise MeasureError(
            f"{times_s.size} crossings of {level} V between {start_s:.6g} and {stop_s:.6g} s, "
            f"at least {min_crossings} are needed"
        )

    # the fold origin that gives the least spread sits in the widest gap between phases
    phase_ui = np.sort(np.mod(times_s, ui_s) / ui_s)
    gaps_ui = np.diff(np.concatenate((phase_ui, [phase_ui[0] + 1])))
    widest = int(np.argmax(gaps_ui))
    spread_ui = 1 - gaps_ui[widest]
    centre_ui = np.mod(phase_ui[widest] + gaps_ui[widest] / 2, 1)
    return 1 - spread_ui, centre_ui * ui_s


def eye_width_ui(time_s, volts, level, ui_s, start_s, stop_s, min_crossings=MIN_EYE_CROSSINGS):
    """Horizontal opening of an NRZ eye at level, in UI.

    Every crossing in [start_s, stop_s] is folded modulo ui_s (phases counted from time 0)
    and the result is 1 - spread / UI, where spread is the shortest arc of the UI circle
    that holds every crossing phase. Crossings of both directions count together, and
    fewer than min_crossings of them in the window raise.
    """
    width_ui, _ = _eye(time_s, volts, level, ui_s, start_s, stop_s, min_crossings)
    return float(width_ui)


def eye_centre_s(time_s, volts, level, ui_s, start_s, stop_s, min_crossings=MIN_EYE_CROSSINGS):
    """Phase of the middle of the eye opening, modulo ui_s and counted from time 0."""
    _, centre_s = _eye(time_s, volts, level, ui_s, start_s, stop_s, min_crossings)
    return float(centre_s)


def edge_spread_ps(time_s, volts, level, ui_s, start_s, stop_s, min_crossings=MIN_EYE_CROSSINGS):
    """Peak-to-peak spread of the crossings about the bit grid, in ps: (1 - eye width) x UI."""
    width_ui, _ = _eye(time_s, volts, level, ui_s, start_s, stop_s, min_crossings)
    return float((1 - width_ui) * ui_s * 1e12)


def fold(delta_s, ui_s):
    """Time differences folded into [-ui_s/2, ui_s/2)."""
    return np.mod(np.asarray(delta_s, dtype=float) + ui_s / 2, ui_s) - ui_s / 2


def sampling_position_ps(time_s, data_v, clock_v, level, ui_s, start_s, stop_s, min_crossings=MIN_EYE_CROSSINGS):
    """Mean place of the sampling clock's edges in the data eye, in ps, 0 at the eye centre.

    The eye centre is eye_centre_s() of data_v. Every clock crossing of level in
    [start_s, stop_s], rising and falling, is taken less the centre and folded into
    [-UI/2, UI/2) before the mean, so a positive figure means that the clock samples late.
    """
    time_s, clock_v = _waveform(time_s, clock_v, "clock_v")
    _, centre_s = _eye(time_s, data_v, level, ui_s, start_s, stop_s, min_crossings)
    edges_s, _ = crossings(time_s, clock_v, level)
    edges_s = edges_s[(edges_s >= start_s) & (edges_s <= stop_s)]
    if edges_s.size < 2:
        raise MeasureError(f"the clock crossed {level} V {edges_s.size} times between {start_s:.6g} and {stop_s:.6g} s")
    return float(np.mean(fold(edges_s - centre_s, ui_s)) * 1e12)


def sample(time_s, volts, at_s, level, min_margin_v=0.01):
    """Bits at the given instants (1 above level) and the smallest distance from level.

    An instant outside the waveform, or a sample closer to level than min_margin_v (or
    exactly on it), raises.
    """
    time_s, volts = _waveform(time_s, volts)
    at_s = _array(np.atleast_1d(at_s), "at_s")
    level = _number(level, "level")
    min_margin_v = _number(min_margin_v, "min_margin_v")
    if min_margin_v < 0:
        raise MeasureError(f"min_margin_v must not be negative, not {min_margin_v}")

    outside = np.flatnonzero((at_s < time_s[0]) | (at_s > time_s[-1]))
    if outside.size:
        raise MeasureError(
            f"{outside.size} sampling instants lie outside {time_s[0]:.6g} to {time_s[-1]:.6g} s, "
            f"the first at {at_s[outside[0]]:.6g} s"
        )

    values_v = np.interp(at_s, time_s, volts)
    distance_v = np.abs(values_v - level)
    worst = int(np.argmin(distance_v))
    if distance_v[worst] == 0 or distance_v[worst] < min_margin_v:
        raise MeasureError(
            f"sample at {at_s[worst]:.6g} s is {distance_v[worst] * 1e3:.3g} mV from {level} V, "
            f"under the {min_margin_v * 1e3:.3g} mV needed"
        )
    return (values_v > level).astype(np.uint8), float(distance_v[worst])


def eye_height_v(time_s, volts, at_s, bits):
    """Vertical opening at the given instants: the lowest 1 less the highest 0.

    bits gives the value expected at each instant. A closed eye gives a negative height.
    """
    time_s, volts = _waveform(time_s, volts)
    at_s = _array(np.atleast_1d(at_s), "at_s")
    bits = _bits(bits, "bits")
    if bits.size != at_s.size:
        raise MeasureError(f"{bits.size} bits for {at_s.size} instants")
    if np.any((at_s < time_s[0]) | (at_s > time_s[-1])):
        raise MeasureError(f"sampling instants lie outside {time_s[0]:.6g} to {time_s[-1]:.6g} s")
    if bits.min() == bits.max():
        raise MeasureError(f"every bit is {bits[0]}, so the eye has no other rail to measure against")

    values_v = np.interp(at_s, time_s, volts)
    return float(values_v[bits == 1].min() - values_v[bits == 0].max())


def align_and_compare(received_bits, sent_bits, max_shift, min_bits=MIN_COMPARED_BITS):
    """Errors, bits compared and shift at the best alignment of received against sent.

    At shift s, received[k] is compared with sent[k - s] wherever both exist, so a
    positive shift means the received stream lags. Every shift in [-max_shift, max_shift]
    is tried and the one with the fewest errors is kept. A received stream that is all
    zeros or all ones, a tie for the fewest errors, or a shift that leaves fewer than
    min_bits to compare raises, so none of them can count as a pass.
    """
    received = _bits(received_bits, "received_bits")
    sent = _bits(sent_bits, "sent_bits")
    if isinstance(max_shift, bool) or not isinstance(max_shift, (int, np.integer)) or max_shift < 0:
        raise MeasureError(f"max_shift must be a non-negative integer, not {max_shift!r}")
    if received.min() == received.max():
        raise MeasureError(f"received bits are all {received[0]}s")

    results = []
    for shift in range(-int(max_shift), int(max_shift) + 1):
        first = max(0, shift)
        last = min(received.size, sent.size + shift)
        compared = last - first
        if compared < min_bits:
            raise MeasureError(f"shift {shift} leaves {max(compared, 0)} bits to compare, fewer than {min_bits}")
        errors = int(np.count_nonzero(received[first:last] != sent[first - shift:last - shift]))
        results.append((errors, compared, shift))

    fewest = min(errors for errors, _, _ in results)
    best = [result for result in results if result[0] == fewest]
    if len(best) > 1:
        shifts = ", ".join(str(shift) for _, _, shift in best)
        raise MeasureError(f"shifts {shifts} tie at {fewest} errors, so the alignment is ambiguous")
    return best[0]


def pulse_heights(time_s, pad_v, baseline_v, edges, window_s=100e-12):
    """Smallest rising peak and smallest falling peak magnitude at the pad, in volts.

    edges holds (time at the pad, polarity +1 or -1). Each edge's peak is the largest
    polarity * (pad_v - baseline_v) within [t, t + window_s]. A pulse of the wrong sign
    gives a negative peak, which is returned as it is. baseline_v is a scalar or an array
    like pad_v.
    """
    time_s, pad_v = _waveform(time_s, pad_v, "pad_v")
    baseline = np.asarray(baseline_v, dtype=float)
    if baseline.ndim == 0:
        baseline = np.full_like(pad_v, _number(baseline_v, "baseline_v"))
    else:
        _, baseline = _waveform(time_s, baseline, "baseline_v")
    peaks_v = pulse_peaks(time_s, pad_v - baseline, edges, window_s)
    polarities = np.array([edge[1] for edge in edges])
    for polarity, name in ((1, "rising"), (-1, "falling")):
        if not np.any(polarities == polarity):
            raise MeasureError(f"no {name} edges given")
    return float(peaks_v[polarities == 1].min()), float(peaks_v[polarities == -1].min())


def _largest(time_s, volts, start_s, stop_s):
    """Largest sample in [start_s, stop_s], the window ends interpolated."""
    inside = (time_s > start_s) & (time_s < stop_s)
    ends_v = np.interp([start_s, stop_s], time_s, volts)
    return float(np.max(np.concatenate((ends_v, volts[inside]))))


def pulse_peaks(time_s, pulse_v, edges, window_s):
    """Peak of each edge's pulse, polarity x pulse_v at its largest in [t, t + window_s].

    edges holds (time, polarity +1 or -1) pairs. A pulse of the wrong sign gives a
    negative peak, which is returned as it is.
    """
    time_s, pulse_v = _waveform(time_s, pulse_v, "pulse_v")
    window_s = _number(window_s, "window_s")
    if window_s <= 0:
        raise MeasureError(f"window_s must be positive, not {window_s}")
    if len(edges) == 0:
        raise MeasureError("no edges given")
    peaks_v = []
    for edge in edges:
        try:
            edge_s, polarity = edge
        except (TypeError, ValueError) as err:
            raise MeasureError(f"edge {edge!r} is not a (time, polarity) pair") from err
        if polarity not in (1, -1):
            raise MeasureError(f"edge at {edge_s} s has polarity {polarity!r}, not +1 or -1")
        start_s, stop_s = _window(time_s, edge_s, _number(edge_s, "edge time") + window_s)
        peaks_v.append(_largest(time_s, polarity * pulse_v, start_s, stop_s))
    return np.array(peaks_v)


def energy_per_bit_pj(time_s, supply_currents_a, vdd_v, start_s, stop_s, nbits):
    """Energy the supplies deliver between start_s and stop_s, over nbits, in pJ.

    Currents are as ngspice gives them for a voltage source, i(vdd), which flows into the
    positive terminal, so a supply that delivers current reads negative. Each source
    delivers -integral(v * i) dt. supply_currents_a is a dict of name to array or a list
    of arrays. vdd_v is one scalar or array like time_s for every source, or a dict or list
    of those matching supply_currents_a. A total that is not positive raises, because it
    almost always means that a current went in with its sign swapped.
    """
    time_s = _array(time_s, "time_s")
    if isinstance(supply_currents_a, dict):
        names = list(supply_currents_a)
        currents = [supply_currents_a[name] for name in names]
    elif isinstance(supply_currents_a, (list, tuple)):
        names = [f"supply {index}" for index in range(len(supply_currents_a))]
        currents = list(supply_currents_a)
    else:
        raise MeasureError("supply_currents_a must be a dict or a list of arrays")
    if not currents:
        raise MeasureError("no supply currents given")

    if isinstance(vdd_v, dict):
        if set(vdd_v) != set(names):
            raise MeasureError(f"vdd_v names {sorted(vdd_v)} do not match the currents {sorted(names)}")
        voltages = [vdd_v[name] for name in names]
    elif isinstance(vdd_v, (list, tuple)):
        if len(vdd_v) != len(currents):
            raise MeasureError(f"{len(vdd_v)} supply voltages for {len(currents)} currents")
        if not isinstance(supply_currents_a, (list, tuple)):
            raise MeasureError("vdd_v is a list but supply_currents_a is a dict")
        voltages = list(vdd_v)
    else:
        voltages = [vdd_v] * len(currents)
    if isinstance(nbits, bool) or not isinstance(nbits, (int, np.integer)) or nbits < 1:
        raise MeasureError(f"nbits must be a positive integer, not {nbits!r}")

    energy_j = 0.0
    for name, current, voltage in zip(names, currents, voltages):
        time_s, current_a = _waveform(time_s, current, f"current of {name}")
        if np.ndim(voltage) == 0:
            voltage_v = np.full_like(current_a, _number(voltage, f"voltage of {name}"))
        else:
            _, voltage_v = _waveform(time_s, voltage, f"voltage of {name}")
        start_s, stop_s = _window(time_s, start_s, stop_s)
        energy_j -= _integral(time_s, voltage_v * current_a, start_s, stop_s)

    if energy_j <= 0:
        raise MeasureError(
            f"the supplies delivered {energy_j:.4g} J in all; a supply that delivers current "
            "reads negative in ngspice, so a current may have its sign swapped"
        )
    return energy_j / nbits * 1e12
