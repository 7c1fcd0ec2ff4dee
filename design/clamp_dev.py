#!/usr/bin/env python3
"""Design bench for the receiver's input clamp, run by hand and not by signoff."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heath import condition, rxload, spice  # noqa: E402

WORKDIR = ROOT / "build" / "dev" / "clamp"
RX_NETLIST = ROOT / "slice" / "rx.sp"
CLAMP_ELEMENT = re.compile(r"^(Nclamp_|Ccm_hold\s|Cw_clampb\s|Cw_clamp_late\s)", re.MULTILINE)

EDGE_S = 20e-12
LINE_OHM = 75.0
MAX_STEP_S = 1e-12

# turn-off: the pad lets go at STEP_AT_S and the clamp falls CLAMP_HOLD_S later
STEP_AT_S = 0.3e-9
CLAMP_HOLD_S = 1e-9
RELEASE_S = STEP_AT_S + CLAMP_HOLD_S
AFTER_RELEASE_S = (0.5e-9, 1e-9)
STOP_S = RELEASE_S + 1.1e-9

# the charge injection is read this long after the clamp edge, before Rac moves tap_ac
INJECTION_WAIT_S = 100e-12

# the clamp's time constant is fitted where the residual falls through this span
FIT_SPAN_V = (3e-3, 0.3e-3)

# pulse at the comparator input, about the coupled pulse's width
PULSE_AT_S = 0.2e-9
PULSE_WIDTH_S = 50e-12
PULSE_PAD_V = 0.064
PULSE_STOP_S = 0.6e-9

# transmit: a 75 ohm source with a full-swing edge into the pad and the line. A backward
# coupler's pulse follows the pad's rise within the pulse's own width, so that rise is the figure.
EDGE_AT_S = 0.1e-9
EDGE_STOP_S = 0.4e-9
GRID_S = 0.2e-12

AC_FREQUENCY_HZ = 4e9
HOT_C = 105


def receiver_netlist(clamp=True, name="heath_rx"):
    """slice/rx.sp as it is, or without the clamp and its charge store under another subcircuit name."""
    text = RX_NETLIST.read_text()
    if clamp:
        return text
    kept = [line for line in text.splitlines() if not CLAMP_ELEMENT.match(line)]
    if len(kept) == len(text.splitlines()):
        raise spice.SpiceError(f"{RX_NETLIST} holds no clamp devices to take out")
    bare = "\n".join(kept) + "\n"
    return re.sub(r"\bheath_rx\b", name, bare)


def deck(where, title, body, analysis):
    return (f"* {title}\n" + where.header() + spice.cell_netlist() + receiver_netlist()
            + receiver_netlist(clamp=False, name="heath_rx_bare")
            + "Vdd vdd 0 {vdd}\nVss vss 0 0\nVtt vtt 0 {vdd/2}\n" + body + analysis + "\n.end\n")


def receiver(name, pad, clamp, bare=False):
    line = rxload.receiver_line(name, pad, clr="vdd", clamp=clamp, out=name)
    if bare:
        line = re.sub(r"\bheath_rx$", "heath_rx_bare", line.rstrip()) + "\n"
    return line


def pwl(points):
    return "pwl(" + " ".join(f"{time_s:.6g} {value:.6g}" for time_s, value in points) + ")"


def step(before, after, at_s):
    return [(0.0, before), (at_s - EDGE_S / 2, before), (at_s + EDGE_S / 2, after)]


def transient(where, title, body, stop_s, saved, folder, name):
    analysis = f".save {' '.join(saved)}\n.tran {MAX_STEP_S:g} {stop_s:.6g} 0 {MAX_STEP_S:g}"
    plots, log = spice.run(deck(where, title, body, analysis), folder, name)
    wave = spice.transient(plots)
    spice.require_span(wave["time"], stop_s, name)
    return wave, log


def at(time_s, wave, when_s):
    if not time_s[0] <= when_s <= time_s[-1]:
        raise spice.SpiceError(f"{when_s:.4g} s lies outside the run")
    return float(np.interp(when_s, time_s, wave))


def settle_time(time_s, residual_v, from_s, until_s, within_v):
    """Time after from_s from which |residual_v| stays within within_v up to until_s."""
    window = (time_s >= from_s) & (time_s <= until_s)
    outside = np.flatnonzero(np.abs(residual_v[window]) > within_v)
    if outside.size == 0:
        return 0.0
    if outside[-1] == window.sum() - 1:
        return float("inf")
    return float(time_s[window][outside[-1] + 1] - from_s)


def time_constant(time_s, residual_v, from_s, until_s):
    """Decay time constant of |residual_v| fitted on a log scale through FIT_SPAN_V."""
    window = (time_s >= from_s) & (time_s <= until_s)
    magnitude = np.abs(residual_v[window])
    high, low = FIT_SPAN_V
    start = np.flatnonzero(magnitude < high)
    if start.size == 0:
        raise spice.SpiceError(f"the residual never falls below {high * 1e3:g} mV")
    below = np.flatnonzero(magnitude[start[0]:] < low)
    if below.size == 0:
        raise spice.SpiceError(f"the residual never falls below {low * 1e3:g} mV while clamped")
    span = slice(start[0], start[0] + below[0] + 1)
    slope, _ = np.polyfit(time_s[window][span], np.log(magnitude[span]), 1)
    if slope >= 0:
        raise spice.SpiceError("the residual does not decay")
    return -1 / slope


def turn_off(where, folder, clamped):
    """The pad held low by its own driver from DC, let go, and the clamp released CLAMP_HOLD_S later.

    The driver is a current sink that holds the pad at VDD/4 against the line's 75 ohm to VTT
    and falls to zero in EDGE_S. The pin's disabled driver stands beside the receiver for its
    capacitance. Unclamped, the receiver has no clamp devices at all.
    """
    vdd_v = where.values()["vdd"]
    sink_a = vdd_v / 4 / LINE_OHM
    clamp = step(vdd_v, 0.0, RELEASE_S) if clamped else [(0.0, 0.0)]
    body = (f"Rline pad vtt {LINE_OHM:g}\n"
            f"Isink pad 0 {pwl(step(sink_a, 0.0, STEP_AT_S))}\n"
            f"Vclamp clamp 0 {pwl(clamp)}\n"
            + receiver("rx", "pad", "clamp", bare=not clamped) + rxload.disabled_driver_line("rx", "pad"))
    saved = ["v(pad)", "v(clamp)", "v(xrx.tap_ac)", "v(xrx.cm)", "v(xrx.ref_up)"]
    name = "turn_off" if clamped else "turn_off_unclamped"
    wave, _ = transient(where, "clamp turn-off", body, STOP_S, saved, folder, name)
    time_s = wave["time"]
    residual_v = wave["v(xrx.tap_ac)"] - wave["v(xrx.cm)"]
    cm_v = wave["v(xrx.cm)"]
    before_s = RELEASE_S - EDGE_S / 2
    figures = {
        "pad_step_mv": (at(time_s, wave["v(pad)"], RELEASE_S) - at(time_s, wave["v(pad)"], 0.0)) * 1e3,
        "residual_at_release_mv": at(time_s, residual_v, before_s) * 1e3,
        "cm_kick_at_release_mv": (at(time_s, cm_v, before_s) - at(time_s, cm_v, 0.0)) * 1e3,
    }
    if clamped:
        after_edge_s = RELEASE_S + EDGE_S / 2 + INJECTION_WAIT_S
        figures["injection_mv"] = (at(time_s, residual_v, after_edge_s) - at(time_s, residual_v, before_s)) * 1e3
        figures["settle_1mv_ps"] = settle_time(time_s, residual_v, STEP_AT_S, before_s, 1e-3) * 1e12
        figures["settle_0p1mv_ps"] = settle_time(time_s, residual_v, STEP_AT_S, before_s, 0.1e-3) * 1e12
        figures["time_constant_ps"] = time_constant(time_s, residual_v, STEP_AT_S, before_s) * 1e12
    for after_s in AFTER_RELEASE_S:
        figures[f"residual_{after_s * 1e9:g}ns_after_mv"] = at(time_s, residual_v, RELEASE_S + after_s) * 1e3
    figures["cm_kick_1ns_after_mv"] = (at(time_s, cm_v, RELEASE_S + 1e-9) - at(time_s, cm_v, 0.0)) * 1e3
    return figures


def leakage(where, folder):
    """Offset across Rac from the clamp's leakage, clamp low, receiver against one without clamp devices."""
    body = ("Vpad pad 0 {vdd/2}\nVpad_bare pad_bare 0 {vdd/2}\n"
            + receiver("rx", "pad", "0") + receiver("bare", "pad_bare", "0", bare=True))
    plots, _ = spice.run(deck(where, "clamp leakage", body, ".op"), folder, "leakage")
    point = plots[0]
    clamp_v = float(point["v(xrx.tap_ac)"][0] - point["v(xrx.cm)"][0])
    bare_v = float(point["v(xbare.tap_ac)"][0] - point["v(xbare.cm)"][0])
    rac_ohm = 40e3 * where.values()["rscale"]
    return {"offset_uv": (clamp_v - bare_v) * 1e6, "leakage_pa": (clamp_v - bare_v) / rac_ohm * 1e12,
            "offset_bare_uv": bare_v * 1e6}


def pulse(where, folder):
    """An AC-coupled pulse of about 60 mV at the comparator input, with and without the clamp devices."""
    vdd_v = where.values()["vdd"]
    top_s = PULSE_WIDTH_S - EDGE_S
    points = [(0.0, vdd_v / 2), (PULSE_AT_S, vdd_v / 2), (PULSE_AT_S + EDGE_S, vdd_v / 2 + PULSE_PAD_V),
              (PULSE_AT_S + EDGE_S + top_s, vdd_v / 2 + PULSE_PAD_V), (PULSE_AT_S + 2 * EDGE_S + top_s, vdd_v / 2)]
    body = (f"Vpad pad 0 {pwl(points)}\nVpad_bare pad_bare 0 {pwl(points)}\n"
            + receiver("rx", "pad", "0") + receiver("bare", "pad_bare", "0", bare=True))
    saved = ["v(xrx.tap_ac)", "v(xrx.cm)", "v(xbare.tap_ac)", "v(xbare.cm)"]
    wave, _ = transient(where, "pulse at the comparator input", body, PULSE_STOP_S, saved, folder, "pulse")
    clamp_v = wave["v(xrx.tap_ac)"] - wave["v(xrx.cm)"]
    bare_v = wave["v(xbare.tap_ac)"] - wave["v(xbare.cm)"]
    clamp_peak_v = float(clamp_v.max() - clamp_v[0])
    bare_peak_v = float(bare_v.max() - bare_v[0])
    return {"peak_mv": clamp_peak_v * 1e3, "peak_bare_mv": bare_peak_v * 1e3,
            "loss_mv": (bare_peak_v - clamp_peak_v) * 1e3, "loss_pct": (1 - clamp_peak_v / bare_peak_v) * 100}


def input_capacitance(where, folder):
    """Capacitance at tap_ac beside Cac, from the coupling's division at AC_FREQUENCY_HZ."""
    body = ("Vpad pad 0 dc {vdd/2} ac 1\nVpad_bare pad_bare 0 dc {vdd/2} ac 1\n"
            + receiver("rx", "pad", "0") + receiver("bare", "pad_bare", "0", bare=True))
    analysis = f".ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}"
    plots, _ = spice.run(deck(where, "capacitance at tap_ac", body, analysis), folder, "capacitance")
    point = plots[0]
    cac_f = 200e-15 * where.values()["cscale"]
    shunt = {}
    for name in ("rx", "bare"):
        division = abs(complex(point[f"v(x{name}.tap_ac)"][0] - point[f"v(x{name}.cm)"][0]))
        shunt[name] = cac_f * (1 / division - 1)
    return {"tap_ac_ff": shunt["rx"] * 1e15, "tap_ac_bare_ff": shunt["bare"] * 1e15,
            "clamp_ff": (shunt["rx"] - shunt["bare"]) * 1e15}


def edge_time(time_s, volts, low_v, high_v):
    """20 to 80% time of one rising edge from low_v to high_v."""
    marks = []
    for share in (0.2, 0.8):
        level = low_v + share * (high_v - low_v)
        above = np.flatnonzero(volts >= level)
        if above.size == 0 or above[0] == 0:
            raise spice.SpiceError(f"the pad never rises through {level:.4g} V")
        index = above[0]
        marks.append(np.interp(level, volts[index - 1:index + 1], time_s[index - 1:index + 1]))
    return marks[1] - marks[0]


def largest_rise(time_s, volts, width_s):
    """Largest rise of volts within any width_s."""
    grid_s = np.arange(time_s[0], time_s[-1], GRID_S)
    sampled = np.interp(grid_s, time_s, volts)
    lag = int(round(width_s / GRID_S))
    return float((sampled[lag:] - sampled[:-lag]).max())


def transmit(where, folder):
    """A pad edge from a 75 ohm source into the line, with the pin's clamped receiver and without it."""
    vdd_v = where.values()["vdd"]
    source = pwl(step(0.0, vdd_v, EDGE_AT_S))
    body = ""
    for pad in ("pad", "pad_alone"):
        body += (f"V{pad} {pad}_src 0 {source}\nR{pad} {pad}_src {pad} {LINE_OHM:g}\n"
                 f"Rline_{pad} {pad} vtt {LINE_OHM:g}\nXcell_{pad} {pad} vss pad\n")
    body += rxload.receiver_line("rx", "pad", clr="vdd", clamp="vdd", pads=0)
    wave, _ = transient(where, "transmitting pad", body, EDGE_STOP_S, ["v(pad)", "v(pad_alone)"], folder, "transmit")
    time_s = wave["time"]
    figures = {}
    for pad, label in (("pad", ""), ("pad_alone", "_alone")):
        volts = wave[f"v({pad})"]
        low_v, high_v = at(time_s, volts, 0.0), at(time_s, volts, EDGE_STOP_S)
        figures[f"edge{label}_ps"] = edge_time(time_s, volts, low_v, high_v) * 1e12
        figures[f"rise_in_pulse{label}_mv"] = largest_rise(time_s, volts, PULSE_WIDTH_S) * 1e3
    figures["pulse_loss_pct"] = (1 - figures["rise_in_pulse_mv"] / figures["rise_in_pulse_alone_mv"]) * 100
    return figures


def own_load(where, folder):
    """Series RC that a clamped receiver puts beside its own transmitting driver."""
    load, _, _ = rxload.measure(folder / "rxload_clamped", where, clamped=True)
    return {"series_ohm": load.ohm, "series_ff": load.farad * 1e15}


def report(label, figures):
    for key, value in figures.items():
        print(f"{label}.{key} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser(description="receiver input clamp at a corner")
    parser.add_argument("corner", nargs="?", choices=["tt", "ss", "ff"],
                        default=os.environ.get("SIGNOFF_CORNER") or "tt")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's own")
    args = parser.parse_args()
    overrides = {} if args.temp is None else {"temp": args.temp}
    where = condition.Condition(args.corner, overrides)
    hot = condition.Condition(args.corner, {"temp": HOT_C})
    label = args.corner if args.temp is None else f"{args.corner}_{args.temp:g}c"
    folder = WORKDIR / label
    cpu_start_s = sum(os.times()[2:4])

    report("turn_off", turn_off(where, folder, clamped=True))
    report("turn_off_unclamped", turn_off(where, folder, clamped=False))
    report(f"leakage_{HOT_C}c", leakage(hot, folder / "hot"))
    report("pulse", pulse(where, folder))
    report("capacitance", input_capacitance(where, folder))
    report("transmit", transmit(where, folder))
    report("own_load", own_load(where, folder))
    print(f"cpu_s = {sum(os.times()[2:4]) - cpu_start_s:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, rxload.LoadError, condition.ConditionError) as err:
        sys.exit(f"error: {err}")
