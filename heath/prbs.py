"""PRBS7 patterns and the PWL sources that carry them into a bench."""

import math

import numpy as np


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a positive integer, not {value!r}")
    return int(value)


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} must be a number, not {value!r}") from err
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}")
    return number


def _bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("bits must be a non-empty sequence")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must hold only 0 and 1")
    return array.astype(np.uint8)


def prbs7(nbits, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 Fibonacci LFSR, period 127.

    Every new bit is state bit 6 XOR state bit 5, and it is both the output and the bit
    shifted in at bit 0. The output therefore obeys b[n] = b[n-6] ^ b[n-7], with bit 6 of
    the seed as b[-7] and bit 0 as b[-1].
    """
    nbits = _count(nbits, "nbits")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 0x80:
        raise ValueError(f"seed must be a nonzero 7-bit value, not {seed!r}")

    state = int(seed)
    bits = np.empty(nbits, dtype=np.uint8)
    for index in range(nbits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def edges(bits, ui_s, t0_s):
    """(time_s, polarity) of every transition of the pattern as pwl() draws it.

    Bit k starts at t0_s + k * ui_s and the line is low before t0_s, so a leading 1 gives
    a rising edge at t0_s. Polarity is +1 for a rising edge and -1 for a falling one.
    """
    bits = _bits(bits)
    ui_s = _finite(ui_s, "ui_s")
    t0_s = _finite(t0_s, "t0_s")
    if ui_s <= 0:
        raise ValueError(f"ui_s must be positive, not {ui_s}")

    previous = np.concatenate(([0], bits[:-1]))
    changed = np.flatnonzero(bits != previous)
    return [(t0_s + index * ui_s, 1 if bits[index] else -1) for index in changed]


def pwl(bits, ui_s, t0_s, low_v, high_v, edge_s):
    """Corner points of an NRZ pattern for an ngspice PWL source, one '+ t v' line each.

    The line is at low_v from time 0 until bit 0 starts at t0_s. Each transition is a
    linear ramp of edge_s from 0 to 100%, centred on its bit boundary, so the 50%
    crossing falls exactly on t0_s + k * ui_s. The text goes between the source's
    opening line and a closing line, as in "Vdata d 0 pwl(\\n" + text + "\\n+ )".
    """
    ui_s = _finite(ui_s, "ui_s")
    t0_s = _finite(t0_s, "t0_s")
    low_v = _finite(low_v, "low_v")
    high_v = _finite(high_v, "high_v")
    edge_s = _finite(edge_s, "edge_s")
    if not 0 < edge_s < ui_s:
        raise ValueError(f"edge_s must lie between 0 and ui_s, not {edge_s}")
    if t0_s - edge_s / 2 <= 0:
        raise ValueError(f"t0_s of {t0_s} s leaves no room for the first ramp of {edge_s} s")
    if low_v == high_v:
        raise ValueError("low_v and high_v are equal")

    points = [(0.0, low_v)]
    for time_s, polarity in edges(bits, ui_s, t0_s):
        before, after = (low_v, high_v) if polarity > 0 else (high_v, low_v)
        points.append((time_s - edge_s / 2, before))
        points.append((time_s + edge_s / 2, after))
    return "\n".join(f"+ {time_s:.12g} {volts:.12g}" for time_s, volts in points)


def pwl_clock(ncycles, period_s, t0_s, low_v, high_v, edge_s):
    """A clock of ncycles periods that rises at t0_s and ends low, in pwl() form.

    Swapping low_v and high_v gives the complementary clock, which falls at t0_s.
    """
    ncycles = _count(ncycles, "ncycles")
    period_s = _finite(period_s, "period_s")
    return pwl([1, 0] * ncycles, period_s / 2, t0_s, low_v, high_v, edge_s)
