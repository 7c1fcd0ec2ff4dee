"""Plots for the datasheet, each drawn from a bench run, a block runs record or the channel model."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from heath import blocks, channel, lane, measure, model, results, spice

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
MV = 1e3
PS = 1e12

class PlotError(RuntimeError):
    pass


# tap pulse

@dataclass
class TapPulse:
    time_s: np.ndarray
    ngspice_v: np.ndarray
    fft_v: np.ndarray

    def peaks(self):
        """Peak of each polarity, ngspice and FFT, as ((time, volts) ngspice, (time, volts) FFT) by sign."""
        rising = self.time_s < channel.PULSE_START_S + channel.PULSE_LENGTH_S
        found = {}
        for sign, part in ((1, rising), (-1, ~rising)):
            time_s = self.time_s[part]
            spice_at = np.argmax(sign * self.ngspice_v[part])
            fft_at = np.argmax(sign * self.fft_v[part])
            found[sign] = ((time_s[spice_at], self.ngspice_v[part][spice_at]), (time_s[fft_at], self.fft_v[part][fft_at]))
        return found


def tap_pulse(workdir):
    return TapPulse(*channel.tap_pulse(workdir))


def plot_tap_pulse(pulse, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.plot(pulse.time_s * 1e9, pulse.ngspice_v * MV, color="tab:blue", linewidth=1.4, label="ngspice, channel netlist")
    axes.plot(pulse.time_s * 1e9, pulse.fft_v * MV, color="tab:red", linewidth=0.9, linestyle="--",
              label="FFT of the scikit-rf model's transfer")
    for sign, (spice_peak, _) in pulse.peaks().items():
        axes.annotate(f"{spice_peak[1] * MV:+.1f} mV", (spice_peak[0] * 1e9, spice_peak[1] * MV), xytext=(8, -10 if sign > 0 else 0),
                      textcoords="offset points", fontsize=8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("tap 4 less VTT (mV)")
    axes.set_title("Tap 4 pulse of the victim line, 0.35 V incident step from 75 ohm", fontsize=9)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path)


# comparator-input eye of a transistor lane

@dataclass
class LaneEye:
    corner: str
    ui_s: float
    segments: list
    trip_up_v: float
    trip_dn_v: float
    codes: dict


def lane_rate_gbps(bench):
    if bench in ("lane", "lane_read"):
        return 8.0
    if bench.startswith("lane") and bench.endswith("g"):
        return float(bench[4:-1])
    raise PlotError(f"{bench} is not a lane bench")


def lane_mode(bench):
    return "read" if bench.endswith("_read") else "write"


def fold(time_s, volts, centre_s, ui_s, first, last):
    """Two-UI traces centred on each bit's window centre centre_s + k ui, k from first to last."""
    time_s = np.asarray(time_s)
    volts = np.asarray(volts)
    segments = []
    for k in range(first, last + 1):
        middle_s = centre_s + k * ui_s
        inside = (time_s >= middle_s - ui_s) & (time_s <= middle_s + ui_s)
        if np.count_nonzero(inside) < 2:
            raise PlotError(f"bit {k}'s window at {middle_s * PS:.1f} ps lies outside the waveform")
        segments.append(((time_s[inside] - middle_s) / ui_s, volts[inside]))
    return segments


def lane_eye(run_folder, bench="lane", corner="ss"):
    """The DQ comparator input of a lane run's own transient, folded on its bit windows, with its trip points."""
    folder = Path(run_folder) / "spec" / bench / corner
    figures = results.read_figures(Path(run_folder), bench, corner)
    blocks_path = folder / "codes" / "blocks.json"
    raw_path = folder / "lane.raw"
    for path in (blocks_path, raw_path):
        if not path.is_file():
            raise PlotError(f"{path} is missing; the lane run has not finished")
    runs = blocks.BlockRuns.from_json(blocks_path)
    if runs.corner != corner:
        raise PlotError(f"{blocks_path} holds block runs at {runs.corner}, not {corner}")
    lane_model = model.Model(runs)
    trace = spice.transient(spice.read_raw(raw_path))
    plan = lane.make_plan(spice.corner_values(corner), lane_rate_gbps(bench), int(figures["bits"]), lane_mode(bench))
    time_s = trace["time"]
    edges_s, slots, _ = lane.pad_edges(plan, time_s, trace["v(xtx_dq.ser)"], plan.burst.dq(), "DQ serializer")
    first_edge_s = float(np.mean(edges_s - slots * plan.ui_s))
    comparator_v = trace["v(xrx_dq.tap_ac)"] - trace["v(xrx_dq.cm)"]
    segments = fold(time_s, comparator_v, first_edge_s + lane_model.peak_delay_s, plan.ui_s,
                    plan.burst.data_start_ui, plan.burst.data_stop_ui - 1)
    codes = {name: int(figures[f"code_dq_{name}"]) for name in ("threshold_up", "threshold_dn", "trim_p", "trim_n")}
    codes["delay"] = int(figures["code_delay"])
    trip_up_v = lane_model.threshold_v(1, codes["threshold_up"], codes["trim_p"])
    trip_dn_v = -lane_model.threshold_v(-1, codes["threshold_dn"], codes["trim_n"])
    return LaneEye(corner, plan.ui_s, segments, trip_up_v, trip_dn_v, codes)


def plot_lane_eye(eye, path, title):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    # one solid colour keeps the PNG small; blended traces cost a colour a pixel
    for offset_ui, volts in eye.segments:
        axes.plot(offset_ui, volts * MV, color="#6b9bd1", linewidth=0.3)
    for trip_v, label in ((eye.trip_up_v, f"comparator P, code {eye.codes['threshold_up']}, trim {eye.codes['trim_p']:+d}"),
                          (eye.trip_dn_v, f"comparator N, code {eye.codes['threshold_dn']}, trim {eye.codes['trim_n']:+d}")):
        axes.axhline(trip_v * MV, color="tab:red", linewidth=1.0)
        axes.annotate(f"{label}: {trip_v * MV:+.1f} mV", (-0.97, trip_v * MV), xytext=(0, 4), textcoords="offset points",
                      fontsize=7, color="tab:red", bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the bit window's centre (UI)")
    axes.set_ylabel("tap_ac less cm (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, alpha=0.4)
    save(figure, path)


# margin scan of the model

@dataclass
class Scan:
    corner: str
    ui_s: float
    codes: model.Codes
    delay_margin_s: list
    threshold_margin_v: dict


def margin_scan(runs):
    """Margins of the model trained on one set of block runs, one code moved at a time."""
    lane_model = model.Model(runs)
    codes, _ = lane_model.train()
    delay = []
    for code in range(model.DELAY_CODES):
        trial = codes.copy()
        trial.delay[0] = code
        delay.append(lane_model.margins(trial).margin_s)
    thresholds = {}
    for name in ("threshold_up", "threshold_dn"):
        values = []
        for code in range(model.THRESHOLD_CODES):
            trial = codes.copy()
            getattr(trial, name)[0] = code
            values.append(lane_model.margins(trial).margin_v)
        thresholds[name] = values
    return Scan(runs.corner, lane_model.ui_s, codes, delay, thresholds)


def plot_margin_scan(scan, path, title):
    plt = pyplot()
    figure, (timing, voltage) = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=100)
    timing.plot(range(len(scan.delay_margin_s)), [value / scan.ui_s for value in scan.delay_margin_s], ".-",
                color="tab:blue")
    timing.axhline(0.15, color="grey", linestyle="--", linewidth=0.8)
    timing.axvline(scan.codes.delay[0], color="tab:red", linewidth=0.8)
    timing.set_ylim(bottom=-0.3)
    timing.set_xlabel("delay code")
    timing.set_ylabel("timing margin (UI)")
    for name, label in (("threshold_up", "comparator P"), ("threshold_dn", "comparator N")):
        voltage.plot(range(len(scan.threshold_margin_v[name])), [value * MV for value in scan.threshold_margin_v[name]],
                     ".-", label=label)
    voltage.axhline(6, color="grey", linestyle="--", linewidth=0.8)
    voltage.axvline(scan.codes.threshold_up[0], color="tab:red", linewidth=0.8)
    voltage.set_xlabel("threshold code")
    voltage.set_ylabel("voltage margin (mV)")
    voltage.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    save(figure, path)


# common

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path, colours=64):
    """The figure as a palette PNG, which keeps a plot of many antialiased traces well under 80 kB."""
    import io

    from PIL import Image

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    pyplot().close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=colours).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m heath.plots", description="datasheet plots")
    commands = parser.add_subparsers(dest="command", required=True)
    pulse = commands.add_parser("tap-pulse", help="tap 4 pulse from ngspice against the FFT of the model")
    pulse.add_argument("--workdir", default=str(ROOT / "build" / "plots" / "tap_pulse"))
    pulse.add_argument("--output", default=str(PLOTS / "tap_pulse.png"))
    eye = commands.add_parser("eye", help="comparator-input eye of a lane run with its trained trip points")
    eye.add_argument("run_folder", help="a signoff folder holding spec/BENCH/CORNER of a finished lane run")
    eye.add_argument("--bench", default="lane")
    eye.add_argument("--corner", default="ss")
    eye.add_argument("--output", default=str(PLOTS / "lane_eye_ss.png"))
    bathtub = commands.add_parser("margins", help="the model's margin scan on a lane run's own block runs, or on a "
                                                  "block runs file of benches/model.py --save")
    bathtub.add_argument("run_folder", help="a signoff folder of a finished lane run, or a block runs JSON file")
    bathtub.add_argument("--bench", default="lane")
    bathtub.add_argument("--corner", default="ss")
    bathtub.add_argument("--output", default=str(PLOTS / "model_margins_ss.png"))
    args = parser.parse_args(argv)

    if args.command == "tap-pulse":
        found = tap_pulse(args.workdir)
        plot_tap_pulse(found, args.output)
        for sign, (spice_peak, fft_peak) in found.peaks().items():
            name = "rise" if sign > 0 else "fall"
            print(f"{name}_peak_mv = {spice_peak[1] * MV:.4g}")
            print(f"{name}_fft_peak_mv = {fft_peak[1] * MV:.4g}")
            print(f"{name}_peak_shift_ps = {(spice_peak[0] - fft_peak[0]) * PS:.3g}")
    elif args.command == "eye":
        found = lane_eye(args.run_folder, args.bench, args.corner)
        run = Path(args.run_folder).name
        plot_lane_eye(found, args.output, f"DQ comparator input, {args.bench} at {args.corner} ({run}), "
                                          f"{len(found.segments)} bits, delay code {found.codes['delay']}")
        print(f"trip_up_mv = {found.trip_up_v * MV:.4g}")
        print(f"trip_dn_mv = {found.trip_dn_v * MV:.4g}")
    else:
        source = Path(args.run_folder)
        if source.suffix == ".json":
            blocks_path, origin = source, f"block runs {source.name}"
        else:
            blocks_path = source / "spec" / args.bench / args.corner / "codes" / "blocks.json"
            origin = f"block runs of the {args.bench} bench, {source.name}"
        if not blocks_path.is_file():
            raise PlotError(f"{blocks_path} is missing; the run has not finished")
        found = margin_scan(blocks.BlockRuns.from_json(blocks_path))
        rate = f"{1e-9 / found.ui_s:g} Gb/s"
        plot_margin_scan(found, args.output, f"model at {rate}, {found.corner} ({origin}), one code moved at a time")
        print(f"delay_code = {int(found.codes.delay[0])}")
        print(f"margin_ui = {found.delay_margin_s[int(found.codes.delay[0])] / found.ui_s:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, results.ResultsError, spice.SpiceError, measure.MeasureError, model.ModelError,
            channel.ChannelError) as err:
        sys.exit(f"plots: {err}")
