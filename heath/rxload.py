"""Input admittance of a receiving pin at its pad, the series RC that stands for it on the channel's taps, and the lines that place a pin."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from heath import condition, zq
from heath.spice import ROOT, SpiceError, cell_netlist, run

RX_NETLIST = ROOT / "slice" / "rx.sp"

# the Nyquist frequency at 8 Gb/s; the coupled pulse is about 50 ps wide, so the run spans 1 to 8 GHz
FREQUENCY_HZ = 4e9
AC_STEP_HZ = 1e9
AC_POINTS = 8

# trims at zero and both thresholds at code 8, the codes the coarse deskew trains with
TRIM_CODE = 0
THRESHOLD_CODE = 8

# the codes of a disabled driver only set which leg switches are on; these are the ones that
# the calibration chooses at tt
NOMINAL_DRIVER_CODES = {"pu": 10, "pd": 10, "slew": 2}


class LoadError(ValueError):
    pass


@dataclass(frozen=True)
class TapLoad:
    """Series capacitor and resistor from the tap to ground."""

    farad: float
    ohm: float
    freq_hz: float

    def params(self, prefix="rx_tap"):
        if not isinstance(prefix, str) or not prefix.isidentifier():
            raise LoadError(f"{prefix!r} is no parameter name")
        return f".param {prefix}_f={self.farad:.6g} {prefix}_ohm={self.ohm:.6g}\n"


def code_nets(code, width, high="vdd", low="vss"):
    """Rails of a code's bits, bit 0 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << width):
        raise LoadError(f"code {code!r} does not fit {width} bits")
    return " ".join(high if code >> bit & 1 else low for bit in range(width))


def trim_nets(code, high="vdd", low="vss"):
    """Sign-magnitude trim, t4 the sign: negative codes set it."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not -15 <= code <= 15:
        raise LoadError(f"trim code {code!r} is outside -15..15")
    return code_nets(abs(int(code)), 4, high, low) + " " + (high if code < 0 else low)


@dataclass(frozen=True)
class RxCodes:
    trim_p: int = TRIM_CODE
    trim_n: int = TRIM_CODE
    threshold_up: int = THRESHOLD_CODE
    threshold_dn: int = THRESHOLD_CODE


def receiver_line(name, pad, codes=RxCodes(), clr="vss", sck="vss", sckb="vdd", out=None,
                  vdd="vdd", vss="vss", high="vdd", low="vss", trim_high=None, clamp="vss", pads=1):
    """One heath_rx with its codes tied to the rails high and low.

    With the default sck and sckb the trim synchronisers hold still and load the comparator
    outputs as in the lane. trim_high, when given, is the high rail of the trims alone. pads
    is 0 where the pin's transmitter on the same node carries the pad.
    """
    if isinstance(pads, bool) or pads not in (0, 1):
        raise LoadError(f"pads must be 0 or 1, not {pads!r}")
    out = out or name
    trim_high = trim_high or high
    share = " pads=0" if pads == 0 else ""
    return (
        f"X{name} {pad} {clr} {clamp} {sck} {sckb} {trim_nets(codes.trim_p, trim_high, low)} "
        f"{trim_nets(codes.trim_n, trim_high, low)} "
        f"{code_nets(codes.threshold_up, 4, high, low)} {code_nets(codes.threshold_dn, 4, high, low)} "
        f"{out}_outp {out}_outn {out}_q {out}_qb {out}_syncp {out}_syncn {vdd} {vss} heath_rx{share}\n"
    )


def disabled_driver_line(name, pad, vdd="vdd", vss="vss", codes=None):
    """The driver of a receiving pin, oe low, with its codes on the rails and no pad cell of its own."""
    codes = NOMINAL_DRIVER_CODES if codes is None else codes
    if not isinstance(codes, dict) or set(codes) != {"pu", "pd", "slew"}:
        raise LoadError(f"driver codes must hold exactly pu, pd and slew, not {codes!r}")
    slew = zq.STATIC_SLEW if codes["slew"] is None else codes["slew"]
    try:
        nets = zq.code_nets(codes["pu"], codes["pd"], slew)
    except zq.ZQError as err:
        raise LoadError(f"driver codes {codes}: {err}") from err
    rails = {"vdd": vdd, "vss": vss}
    legs = " ".join(rails[net] for net in nets)
    return f"Xdrv_{name} {vss} {vss} {legs} {pad} {vdd} {vss} driver\n"


def deck(corner=None, clamped=False):
    """The receiving pin and, beside it, a bare pad, each driven by its own AC source at VDD/2.

    A receiving pin is the receiver with its clamp low and its own disabled driver. Clamped,
    it is the receiver alone with its clamp high and no pad, as beside its own driver, and
    there is no bare pad.
    """
    if clamped:
        pin = receiver_line("rx", "rx_pad", clamp="vdd", pads=0)
        reference = ""
    else:
        pin = receiver_line("rx", "rx_pad") + disabled_driver_line("rx", "rx_pad")
        reference = "Vbare bare_pad 0 dc {vdd/2} ac 1\nXbare bare_pad vss pad\n"
    return (
        "* receiver input admittance\n"
        + condition.at(corner).header()
        + cell_netlist()
        + f".include {RX_NETLIST}\n"
        + "Vdd vdd 0 {vdd}\nVss vss 0 0\n"
        + "Vrx rx_pad 0 dc {vdd/2} ac 1\n"
        + pin
        + reference
        + f".ac lin {AC_POINTS} {AC_STEP_HZ:g} {AC_POINTS * AC_STEP_HZ:g}\n"
        + ".end\n"
    )


def admittance(plot, reference=True):
    """Receiver admittance less the bare pad's, from the currents of the two AC sources.

    Without a reference the receiver's source alone gives it. ngspice gives a source's current
    flowing into its positive terminal, so the current a source delivers to its pad is -i.
    """
    try:
        freq_hz = np.real(plot["frequency"])
        total = -plot["i(vrx)"]
        pad = -plot["i(vbare)"] if reference else np.zeros_like(total)
    except KeyError as err:
        raise LoadError(f"the AC run holds no {err.args[0]}") from err
    if freq_hz.size == 0 or not (freq_hz.size == total.size == pad.size):
        raise LoadError("the AC run holds no points, or vectors of unequal length")
    return freq_hz, total - pad


def series_rc(freq_hz, admittance_s):
    """Series R and C with the same admittance at freq_hz."""
    freq_hz = float(freq_hz)
    admittance_s = complex(admittance_s)
    if not (freq_hz > 0 and math.isfinite(freq_hz)) or not np.isfinite(admittance_s) or admittance_s == 0:
        raise LoadError(f"no series RC has admittance {admittance_s} at {freq_hz} Hz")
    impedance = 1 / admittance_s
    if impedance.imag >= 0:
        raise LoadError(f"the load is not capacitive at {freq_hz:g} Hz (Z = {impedance:.4g} ohm)")
    if impedance.real < 0:
        raise LoadError(f"the load has a negative real part at {freq_hz:g} Hz (Z = {impedance:.4g} ohm)")
    farad = -1 / (2 * math.pi * freq_hz * impedance.imag)
    return TapLoad(farad=farad, ohm=impedance.real, freq_hz=freq_hz)


def measure(workdir, corner=None, clamped=False):
    """The receiving pin's admittance from 1 to 8 GHz and its series RC at FREQUENCY_HZ, at the corner in force.

    clamped=False gives the load of a receiving pin (receiver and disabled driver) beside its
    pad, clamped=True that of a clamped receiver beside its own transmitting driver.
    """
    if not isinstance(clamped, bool):
        raise LoadError(f"clamped must be True or False, not {clamped!r}")
    plots, _ = run(deck(corner, clamped), workdir, "rx_admittance_clamped" if clamped else "rx_admittance")
    freq_hz, admittance_s = admittance(plots[0], reference=not clamped)
    index = np.flatnonzero(np.isclose(freq_hz, FREQUENCY_HZ, rtol=1e-9))
    if index.size != 1:
        raise LoadError(f"the AC run holds no point at {FREQUENCY_HZ:g} Hz")
    return series_rc(FREQUENCY_HZ, admittance_s[index[0]]), freq_hz, admittance_s


def main():
    parser = argparse.ArgumentParser(description="receiver input admittance at a corner")
    parser.add_argument("corner", choices=["tt", "ss", "ff"])
    parser.add_argument("--clamped", action="store_true", help="the clamped receiver beside its own driver")
    args = parser.parse_args()
    folder = args.corner + ("_clamped" if args.clamped else "")
    load, freq_hz, admittance_s = measure(ROOT / "build" / "dev" / "rxload" / folder, args.corner, args.clamped)
    for freq, value in zip(freq_hz, admittance_s):
        equivalent = series_rc(freq, value)
        print(f"{freq / 1e9:g} GHz: Y = {value.real * 1e3:.4f} + j{value.imag * 1e3:.4f} mS, "
              f"series {equivalent.farad * 1e15:.2f} fF and {equivalent.ohm:.1f} ohm")
    print(load.params("rx_own" if args.clamped else "rx_tap"), end="")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, LoadError) as err:
        sys.exit(f"error: {err}")
