"""Steps that the driver, pulse and tx benches share."""

import resource

from heath import rxload, zq
from heath.measure import MeasureError
from heath.spice import SpiceError

ERRORS = (SpiceError, zq.ZQError, MeasureError, rxload.LoadError)


def codes_and_load(workdir):
    """Driver codes from calibration and the receiver's tap load, both at the corner in force."""
    codes = zq.calibrate(workdir)
    load, _, _ = rxload.measure(workdir)
    return codes, load


def code_figures(codes, load=None):
    figures = {name: codes[name] for name in ("pu_code", "pd_code", "slew_code")}
    if load is not None:
        figures.update(rx_tap_ff=load.farad * 1e15, rx_tap_ohm=load.ohm)
    return figures


def cpu_s():
    """CPU seconds of every child process so far, ngspice's runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
