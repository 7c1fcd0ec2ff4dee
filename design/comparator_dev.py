#!/usr/bin/env python3
"""Design bench for the comparator and the receiver assembly, run by hand and not by signoff."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heath import rxload, spice  # noqa: E402

WORKDIR = ROOT / "build" / "dev" / "rx"
UI_S = 125e-12
EDGE_S = 20e-12
PAD_OHM = 75
MAX_STEP = ["0.5p"]

# cells still held as port-only stubs, and those named with --stand-in, are replaced by these
# bench models. They sit in the bench, never in a cell or assembly.
STAND_INS = {
    "pad": """.subckt pad pad vss mis=0
Cpad pad vss {150f*cscale}
.ends pad
""",
    "rxbias": """.subckt rxbias cm ibias0 ibias1 ibias2 ibias3 vdd vss mis=0
Vcm cm_src vss {0.65*vdd}
Rcm cm_src cm 100
I0 vdd ibias0 {20u*vdd/0.7/rscale}
I1 vdd ibias1 {20u*vdd/0.7/rscale}
I2 vdd ibias2 {20u*vdd/0.7/rscale}
I3 vdd ibias3 {20u*vdd/0.7/rscale}
.ends rxbias
""",
    "thdac_up": """.subckt thdac_up cm ref b0 b1 b2 b3 ibias vdd vss mis=0
Bref ref_src vss v = v(cm) + 2.9m/0.7*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3))
Rref ref_src ref {2.9k*rscale}
Rload ibias vss 10k
.ends thdac_up
""",
    "thdac_dn": """.subckt thdac_dn cm ref b0 b1 b2 b3 ibias vdd vss mis=0
Bref ref_src vss v = v(cm) - 2.9m/0.7*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3))
Rref ref_src ref {2.9k*rscale}
Rload ibias vss 10k
.ends thdac_dn
""",
}
FORCED = set()

# the sampler input on q, the one next-stage load that heath_rx does not hold
LOADS = """Nsamp_n samp q 0 0 nmos_lvt l=21e-9 nfin=2
Nsamp_p samp q vdd_load vdd_load pmos_lvt l=21e-9 nfin=3
"""


def library():
    """The leaf cells, with bench models for those that are still stubs or named in FORCED."""
    text = spice.cell_netlist()
    used = []

    def replace(match):
        name = match.group(1).lower()
        body = [line for line in match.group(2).splitlines() if line.strip() and not line.strip().startswith("*")]
        if name not in STAND_INS or (body and name not in FORCED):
            return match.group(0)
        used.append(name)
        return STAND_INS[name]

    text = re.sub(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends[^\n]*\n?", replace, text,
                  flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return text, used


def trim_bits(value):
    """Sign-magnitude trim: t4 high moves the trip point down."""
    if not -15 <= value <= 15:
        raise ValueError(f"trim value {value} is outside -15..15")
    magnitude = abs(value)
    bits = [(magnitude >> k) & 1 for k in range(4)] + [1 if value < 0 else 0]
    return bits


def level(bit):
    return "vdd_ctl" if bit else "0"


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"threshold code {code} is outside 0..15")
    return [(code >> k) & 1 for k in range(4)]


def supplies():
    return """Vdd vdd 0 {vdd}
Vdd_ctl vdd_ctl 0 {vdd}
Vdd_load vdd_load 0 {vdd}
"""


def deck(corner, body, analysis):
    cells, used = library()
    header = spice.corner_header(corner)
    slice_rx = (ROOT / "slice" / "rx.sp").read_text()
    return f"comparator design bench\n{header}{cells}{slice_rx}{supplies()}{body}{analysis}\n.end\n", used


def comparator_alone(trim=0, seed=None):
    t = " ".join(level(b) for b in trim_bits(trim))
    mismatch = f"mis=1\n.option seed={seed}" if seed is not None else ""
    return f"""Vcm cm 0 {{0.65*vdd}}
Ibias vdd ibias {{20u*vdd/0.7/rscale}}
Vdiff inp cm dc 0 ac 1
Vref inn cm 0
Xdut inp inn {t} ibias outp vdd 0 comparator {mismatch}
Xlatch outp 0 0 q qb vdd_load 0 rslatch
Vz outn 0 0
{LOADS}"""


def crossings(time_s, wave, threshold, rising=None):
    """Times where wave crosses threshold, by linear interpolation."""
    above = wave > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in index:
        going_up = bool(above[i + 1])
        if rising is not None and going_up != rising:
            continue
        fraction = (threshold - wave[i]) / (wave[i + 1] - wave[i])
        times.append(time_s[i] + fraction * (time_s[i + 1] - time_s[i]))
    return np.array(times)


def trip_point(corner, trim=0, span_v=0.04, step_v=0.05e-3, seed=None):
    body = comparator_alone(trim, seed)
    text, _ = deck(corner, body, f".dc Vdiff {-span_v} {span_v} {step_v}")
    name = f"trim{trim:+d}".replace("+", "p").replace("-", "m")
    folder = WORKDIR / (f"dc_{corner}" if seed is None else f"mismatch_{corner}")
    plots, _ = spice.run(text, folder, name if seed is None else f"seed{seed}_{name}")
    plot = plots[0]
    vdiff = plot["v(inp)"] - plot["v(inn)"]
    vdd = spice.corner_values(corner)["vdd"]
    points = crossings(vdiff, plot["v(outp)"], vdd / 2)
    if len(points) != 1:
        raise spice.SpiceError(f"trim {trim}: output crosses vdd/2 {len(points)} times in the sweep")
    return points[0], plot


def run_dc(corner):
    trip, plot = trip_point(corner)
    vdiff = plot["v(inp)"] - plot["v(inn)"]
    vdd = spice.corner_values(corner)["vdd"]
    out = plot["v(outp)"]
    k = np.argmin(abs(vdiff - trip))
    print(f"trip_mv = {trip * 1e3:.3f}")
    print(f"out_low_v = {out[0]:.3f}")
    print(f"out_high_v = {out[-1]:.3f}")
    for node in ["o1p", "o1m", "o2p", "o2m", "o3", "tail1", "tail2", "tail3", "ibias"]:
        name = f"v(xdut.{node})" if node != "ibias" else "v(ibias)"
        print(f"bias_{node}_v = {plot[name][k]:.3f}")
    current = -plot["i(vdd)"][k]
    print(f"supply_ua = {current * 1e6:.1f}")
    print(f"power_uw = {current * vdd * 1e6:.1f}")


def run_trim(corner):
    values = list(range(-15, 16))
    trips = np.array([trip_point(corner, value)[0] for value in values])
    steps = np.diff(trips)
    if np.any(steps <= 0):
        raise spice.SpiceError(f"trim is not monotonic: steps {steps * 1e3}")
    zero = trips[values.index(0)]
    for value, trip in zip(values, trips):
        print(f"trip_trim{value:+d}_mv = {trip * 1e3:.3f}")
    print(f"trim_step_mv = {(trips[-1] - trips[0]) / 30 * 1e3:.3f}")
    print(f"trim_step_min_mv = {steps.min() * 1e3:.3f}")
    print(f"trim_step_max_mv = {steps.max() * 1e3:.3f}")
    print(f"trim_range_up_mv = {(trips[-1] - zero) * 1e3:.3f}")
    print(f"trim_range_down_mv = {(zero - trips[0]) * 1e3:.3f}")


def run_mismatch(corner, seeds=30):
    """Raw offset and offset after a trim search, over fixed seeds."""
    step = 1.8e-3
    raw, trimmed = [], []
    for seed in range(1, seeds + 1):
        offset = trip_point(corner, 0, seed=seed)[0]
        value = int(np.clip(round(-offset / step), -15, 15))
        best = (abs(trip_point(corner, value, seed=seed)[0]), value)

        # walk to the neighbour that lowers the residual
        for direction in (1, -1):
            while -15 <= best[1] + direction <= 15:
                trial = abs(trip_point(corner, best[1] + direction, seed=seed)[0])
                if trial >= best[0]:
                    break
                best = (trial, best[1] + direction)
        raw.append(offset)
        trimmed.append(best[0])
        print(f"seed {seed} raw_mv = {offset * 1e3:.3f} trim = {best[1]:+d} trimmed_mv = {best[0] * 1e3:.3f}")
    raw = np.array(raw)
    print(f"samples = {seeds}")
    print(f"raw_offset_sigma_mv = {np.std(raw, ddof=1) * 1e3:.3f}")
    print(f"raw_offset_mean_mv = {np.mean(raw) * 1e3:.3f}")
    print(f"raw_offset_mv = {np.max(np.abs(raw)) * 1e3:.3f}")
    print(f"trimmed_offset_mv = {np.max(trimmed) * 1e3:.3f}")


def run_noise(corner):
    trip, _ = trip_point(corner)
    body = comparator_alone().replace("Vdiff inp cm dc 0 ac 1", f"Vdiff inp cm dc {trip:.6e} ac 1")
    text, _ = deck(corner, body, ".noise v(xdut.o3) Vdiff dec 20 1e6 1e12")
    plots, _ = spice.run(text, WORKDIR / f"noise_{corner}", "noise")
    onoise = float(np.real(plots[0]["v(onoise_total)"][0]))
    # the corner frequency is the first point below -3 dB, so the grid sets its resolution (1.2%)
    text, _ = deck(corner, body, ".ac dec 200 1e6 1e12")
    plots, _ = spice.run(text, WORKDIR / f"noise_{corner}", "ac")
    plot = plots[0]
    freq_hz = np.real(plot["frequency"])
    node = {n: plot[f"v(xdut.{n})"] for n in ["o1p", "o1m", "o2p", "o2m", "o3"]}
    transfers = {
        "stage1": (node["o1p"] - node["o1m"]) / 1.0,
        "stage2": (node["o2p"] - node["o2m"]) / (node["o1p"] - node["o1m"]),
        "stage3": node["o3"] / (node["o2p"] - node["o2m"]),
        "chain": node["o3"],
    }
    for name, transfer in transfers.items():
        magnitude = np.abs(transfer)
        corner_hz = freq_hz[np.argmax(magnitude < magnitude[0] / np.sqrt(2))]
        print(f"{name}_gain = {magnitude[0]:.2f}")
        print(f"{name}_f3db_ghz = {corner_hz / 1e9:.2f}")
    gain = np.abs(node["o3"][0])
    print(f"noise_out_mv = {onoise * 1e3:.3f}")
    print(f"noise_in_mv = {onoise / gain * 1e3:.4f}")


def trapezoid(points, start_s, width_s, amplitude_v):
    """A pulse with EDGE_S ramps whose width at half amplitude is width_s."""
    top = width_s - EDGE_S
    if top < 0:
        raise ValueError(f"pulse width {width_s} is shorter than one edge")
    points += [(start_s, 0.0), (start_s + EDGE_S, amplitude_v),
               (start_s + EDGE_S + top, amplitude_v), (start_s + 2 * EDGE_S + top, 0.0)]


def pwl(points, offset):
    points = sorted(points) or [(0.0, 0.0)]
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 < t0:
            raise ValueError("pulses overlap")
    return " ".join(f"{t:.5e} {v + offset:.6f}" for t, v in points)


def rx_instance(code_up, code_dn, trim_p=0, trim_n=0):
    tp = " ".join(level(b) for b in trim_bits(trim_p))
    tn = " ".join(level(b) for b in trim_bits(trim_n))
    up = " ".join(level(b) for b in code_bits(code_up))
    dn = " ".join(level(b) for b in code_bits(code_dn))
    # the clamp is off and the trim synchronisers' clock rests low
    driver = rxload.disabled_driver_line("rx", "pad", vdd="vdd", vss="0")
    return f"Xrx pad clr 0 0 vdd {tp} {tn} {up} {dn} outp outn q qb syncp syncn vdd 0 heath_rx\n{driver}{LOADS}"


def pad_source(points, corner):
    vdd = spice.corner_values(corner)["vdd"]
    return f"Vsrc src 0 pwl({pwl(points, vdd / 2)})\nRsrc src pad {PAD_OHM}\n"


def clear_source(windows, stop_s, vdd):
    """clr high outside the given (release, assert) windows, with EDGE_S edges."""
    points = [(0.0, 1.0)]
    for release, again in windows:
        points += [(release, 1.0), (release + EDGE_S, 0.0)]
        if again < stop_s:
            points += [(again, 0.0), (again + EDGE_S, 1.0)]
    if points[-1][0] < stop_s:
        points.append((stop_s, points[-1][1]))
    text = " ".join(f"{t:.5e} {v * vdd:.4f}" for t, v in points)
    return f"Vclr clr_src 0 pwl({text})\nRclr clr_src clr 50\n"


def transient(corner, name, body, stop_s):
    text, used = deck(corner, body, f".tran {MAX_STEP[0]} {stop_s:.5e}")
    plots, _ = spice.run(text, WORKDIR / f"{name}_{corner}", name)
    plot = spice.transient(plots)
    spice.require_span(plot["time"], stop_s)
    return plot, used


def pad_gain(corner, width_s=50e-12):
    """Peak at the pad over the open-circuit source amplitude, for one isolated pulse."""
    points = []
    amplitude = 0.06
    trapezoid(points, 200e-12, width_s, amplitude)
    stop = 600e-12
    body = pad_source(points, corner) + clear_source([], stop, spice.corner_values(corner)["vdd"]) + rx_instance(10, 10)
    plot, _ = transient(corner, f"padgain{width_s * 1e12:.0f}", body, stop)
    vdd = spice.corner_values(corner)["vdd"]
    return (plot["v(pad)"].max() - vdd / 2) / amplitude


def threshold_of(corner, code):
    """Threshold of comparator P at a code, read from the DAC with the line idle."""
    stop = 300e-12
    vdd = spice.corner_values(corner)["vdd"]
    body = pad_source([], corner) + clear_source([], stop, vdd) + rx_instance(code, code)
    plot, _ = transient(corner, f"threshold{code}", body, stop)
    return plot["v(xrx.ref_up)"][-1] - plot["v(xrx.cm)"][-1]


def overdrive_sweep(corner, code, width_s, overdrives_v, name):
    """Positive pulses of rising overdrive, each from a cleared latch, with equal negative pulses between."""
    vdd = spice.corner_values(corner)["vdd"]
    threshold = threshold_of(corner, code)
    gain = pad_gain(corner, width_s) * 0.97
    period = 500e-12
    points, windows = [], []
    for k, overdrive in enumerate(overdrives_v):
        start = 400e-12 + k * period
        amplitude = (threshold + overdrive) / gain
        trapezoid(points, start, width_s, amplitude)
        trapezoid(points, start + period / 2, width_s, -amplitude)
        windows.append((start - 150e-12, start + 180e-12))
    stop = 400e-12 + len(overdrives_v) * period
    body = pad_source(points, corner) + clear_source(windows, stop, vdd) + rx_instance(code, code)
    plot, used = transient(corner, name, body, stop)
    time = plot["time"]
    excess = plot["v(xrx.tap_ac)"] - plot["v(xrx.ref_up)"]
    tap = plot["v(xrx.tap_ac)"] - plot["v(xrx.cm)"]
    records = []
    for k in range(len(overdrives_v)):
        start = 400e-12 + k * period
        window = (time > start - 50e-12) & (time < start + 150e-12)
        half = crossings(time[window], tap[window], tap[window].max() / 2)
        rise = crossings(time[window], plot["v(outp)"][window], vdd / 2, rising=True)
        out_width = np.sum(np.diff(time[window]) * (plot["v(outp)"][window][:-1] > vdd / 2))
        records.append({
            "overdrive": excess[window].max(),
            "fwhm": half[-1] - half[0] if len(half) >= 2 else float("nan"),
            "out_width": out_width,
            "delay": rise[0] - half[0] if len(rise) and len(half) else float("nan"),
            "set": np.interp(start + 170e-12, time, plot["v(q)"]) > vdd / 2,
        })
    return threshold, records, used


def least_set(records):
    """Index of the first pulse that set the latch; every larger pulse must set it too."""
    first = None
    for index, record in enumerate(records):
        if record["set"] and first is None:
            first = index
        if not record["set"] and first is not None:
            raise spice.SpiceError(f"latch missed {record['overdrive'] * 1e3:.2f} mV after setting on less")
    return first


def run_overdrive(corner, code=10, widths_s=(30e-12, 40e-12, 50e-12)):
    """Least overdrive that sets the latch at each pulse width."""
    for width in widths_s:
        label = f"w{width * 1e12:.0f}"
        targets = np.arange(0, 16.5, 1.0) * 1e-3
        threshold, records, used = overdrive_sweep(corner, code, width, targets, f"od{label}")
        first = least_set(records)
        if first is None:
            raise spice.SpiceError(f"no pulse of width {width * 1e12:.0f} ps set the latch")
        least = records[first]["overdrive"]

        # refine below the first pulse that set the latch
        if first > 0:
            fine = targets[first] - np.arange(0.8, 0.0, -0.2) * 1e-3
            _, fine_records, _ = overdrive_sweep(corner, code, width, fine, f"odfine{label}")
            found = least_set(fine_records)
            if found is not None:
                least = fine_records[found]["overdrive"]
            records += fine_records
        for record in sorted(records, key=lambda r: r["overdrive"]):
            print(f"pulse {label} od_mv = {record['overdrive'] * 1e3:.2f} fwhm_ps = {record['fwhm'] * 1e12:.1f} "
                  f"outp_width_ps = {record['out_width'] * 1e12:.1f} delay_ps = {record['delay'] * 1e12:.1f} "
                  f"set = {int(record['set'])}")
        print(f"least_overdrive_{label}_mv = {least * 1e3:.2f}")
        if round(width * 1e12) == 50:
            ods = np.array([r["overdrive"] for r in records])
            widths = np.array([r["out_width"] for r in records])
            order = np.argsort(ods)
            print(f"outp_width_at_10mv_ps = {np.interp(10e-3, ods[order], widths[order]) * 1e12:.1f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    if used:
        print("stand_ins = " + " ".join(used))


def run_train(corner, code=10):
    """Alternating pulses of 40 to 80 mV at the pad with 14 mV disturbances between them."""
    vdd = spice.corner_values(corner)["vdd"]
    gain = pad_gain(corner)
    amplitudes = [0.040, 0.050, 0.060, 0.070, 0.080, 0.056, 0.045, 0.068]
    period = 400e-12
    points, expected = [], []
    start = 500e-12
    sign = 1
    for amplitude in amplitudes:
        trapezoid(points, start, 50e-12, sign * amplitude / gain)
        expected.append((start + 150e-12, sign > 0, amplitude))
        trapezoid(points, start + period / 2, 50e-12, -sign * 0.014 / gain)
        expected.append((start + period / 2 + 150e-12, sign > 0, 0.014))
        start += period
        sign = -sign
    stop = start + 100e-12
    body = pad_source(points, corner) + clear_source([(300e-12, stop + 1e-9)], stop, vdd) + rx_instance(code, code)
    plot, used = transient(corner, f"train{code}", body, stop)
    failures = 0
    for at, high, amplitude in expected:
        q_high = np.interp(at, plot["time"], plot["v(q)"]) > vdd / 2
        ok = q_high == high
        failures += not ok
        print(f"pulse {amplitude * 1e3:.0f} mV q_{'high' if high else 'low'} {'ok' if ok else 'FAIL'}")
    print(f"train_code{code}_failures = {failures}")


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def run_prbs(corner, code=10, seed=7):
    """127 bits of PRBS7 at 8 Gb/s as pulses of 56 to 80 mV, with 14 mV disturbances."""
    vdd = spice.corner_values(corner)["vdd"]
    gain = pad_gain(corner)
    rng = np.random.default_rng(seed)
    data = prbs7(127)
    start = 1e-9
    points = []
    previous = 0
    edges = []
    for n, bit in enumerate(data):
        at = start + n * UI_S
        if bit != previous:
            amplitude = rng.uniform(0.056, 0.080)
            trapezoid(points, at, 50e-12, (1 if bit else -1) * amplitude / gain)
            edges.append((n, bit))
        else:
            trapezoid(points, at, 50e-12, (-1 if bit else 1) * 0.014 / gain)
        previous = bit
    stop = start + (len(data) + 2) * UI_S
    body = pad_source(points, corner) + clear_source([(0.6e-9, stop + 1e-9)], stop, vdd) + rx_instance(code, code)
    plot, used = transient(corner, f"prbs{code}", body, stop)
    time = plot["time"]
    q = plot["v(q)"]
    pad = plot["v(pad)"] - vdd / 2

    # edge times of q against the pad pulses that caused them
    q_edges = crossings(time, q, vdd / 2)
    if len(q_edges) != len(edges):
        raise spice.SpiceError(f"q made {len(q_edges)} edges for {len(edges)} pad transitions")
    delays = []
    for n, bit in edges:
        at = start + n * UI_S
        window = (time > at - 10e-12) & (time < at + 80e-12)
        wave = pad[window] if bit else -pad[window]
        half = crossings(time[window], wave, wave.max() / 2, rising=True)
        candidates = q_edges[(q_edges > at) & (q_edges < at + UI_S)]
        if not len(half):
            raise spice.SpiceError(f"the pad pulse of bit {n} has no half-height crossing")
        if not len(candidates):
            raise spice.SpiceError(f"the pad pulse of bit {n} made no latch edge within a UI")
        delays.append((candidates[0] - half[0], candidates[0] - at, bit))
    delays = np.array(delays)
    residual = delays[:, 1]
    latency = np.median(residual)
    errors = 0
    for n, bit in enumerate(data):
        sample = np.interp(start + n * UI_S + latency + UI_S / 2, time, q) > vdd / 2
        errors += int(sample) != bit
    supply = -plot["i(vdd)"]
    average = np.sum(0.5 * (supply[1:] + supply[:-1]) * np.diff(time)) / (time[-1] - time[0])
    print(f"bits = {len(data)}")
    print(f"errors = {errors}")
    print(f"transitions = {len(edges)}")
    print(f"delay_rise_ps = {np.mean(delays[delays[:, 2] == 1, 0]) * 1e12:.1f}")
    print(f"delay_fall_ps = {np.mean(delays[delays[:, 2] == 0, 0]) * 1e12:.1f}")
    print(f"edge_spread_ps = {(residual.max() - residual.min()) * 1e12:.1f}")
    print(f"eye_width_ui = {1 - (residual.max() - residual.min()) / UI_S:.3f}")
    print(f"rx_power_uw = {average * vdd * 1e6:.1f}")
    print(f"rx_energy_pj_per_bit = {average * vdd * UI_S * 1e12:.4f}")
    if used:
        print("stand_ins = " + " ".join(used))


def pulse_widths(text):
    """Pulse widths in seconds from a comma-separated list in ps.

    The latch is read 170 ps after each pulse starts, so a pulse must have ended by then.
    """
    try:
        widths_s = [float(width) * 1e-12 for width in text.split(",")]
    except ValueError:
        raise SystemExit(f"comparator design bench: pulse widths {text!r} are not numbers in ps")
    for width in widths_s:
        if not EDGE_S <= width <= 140e-12:
            raise SystemExit(f"comparator design bench: a pulse width of {width * 1e12:g} ps is outside 20 to 140 ps")
    return widths_s


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("test", choices=["dc", "trim", "mismatch", "noise", "overdrive", "train", "prbs", "all"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=10)
    parser.add_argument("--stand-in", default="", help="cells to replace by bench models, comma separated")
    parser.add_argument("--max-step", default=MAX_STEP[0], help="transient step, 0.5p unless the lane's 1p is wanted")
    parser.add_argument("--widths", default="30,40,50", help="overdrive pulse widths at half height (ps), comma separated")
    args = parser.parse_args()
    MAX_STEP[0] = args.max_step
    widths_s = pulse_widths(args.widths)
    for name in filter(None, args.stand_in.split(",")):
        if name not in STAND_INS:
            raise SystemExit(f"no bench model for {name}")
        FORCED.add(name)
    tests = {
        "dc": lambda: run_dc(args.corner),
        "trim": lambda: run_trim(args.corner),
        "mismatch": lambda: run_mismatch(args.corner),
        "noise": lambda: run_noise(args.corner),
        "overdrive": lambda: run_overdrive(args.corner, args.code, widths_s),
        "train": lambda: run_train(args.corner, args.code),
        "prbs": lambda: run_prbs(args.corner, args.code),
    }
    try:
        for name, test in tests.items():
            if args.test in (name, "all"):
                test()
    except (spice.SpiceError, ValueError) as err:
        raise SystemExit(f"comparator design bench: {err}")


if __name__ == "__main__":
    main()
