#!/usr/bin/env python3
"""Model bench: the peak-distortion margins at the corner in force, from block runs made in the same run."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heath import blocks, measure, model, plant, rxload, spice, zq  # noqa: E402
from heath.stimulus import unit_interval_s  # noqa: E402

MV = 1e3
PS = 1e12
MODES = ("write", "read")
PACKAGES = (1, 2, 3, 4)

# only the edge and aggressor runs differ between modes and packages, so these are copies of the write record
COPIES = [("read", 4)] + [(mode, package) for mode in ("write", "read") for package in PACKAGES[:-1]]


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures(channel, codes, windows, margins):
    """Every printed figure, in print order."""
    out = {
        "margin_mv": margins.margin_v * MV,
        "margin_ui": margins.margin_ui,
        "margin_ps": margins.margin_s * PS,
        "noise_mv": margins.noise_v_rms * MV,
        "noise_1e12_mv": margins.noise_v * MV,
        "offset_mv": margins.offset_v * MV,
        "rj_ps": margins.rj_s_rms * PS,
        "strobe_rj_ps": margins.strobe_rj_s_rms * PS,
        "rj_1e12_ps": margins.rj_s * PS,
        "setup_ps": margins.setup_s * PS,
        "hold_ps": margins.hold_s * PS,
        "duty_error_ps": margins.duty_error_s * PS,
        "deskew_step_ps": margins.deskew_step_s * PS,
        "edge_spread_ps": margins.edge_spread_s * PS,
        "eye_width_1e12_ui": margins.eye_width_s / margins.ui_s,
        "dq_margin_mv": margins.dq_margin_v * MV,
        "strobe_margin_mv": margins.strobe_margin_v * MV,
    }
    for sign, label in ((1, "rise"), (-1, "fall")):
        side = margins.sides[sign]
        out[f"{label}_threshold_mv"] = side.threshold_v * MV
        out[f"{label}_pulse_min_mv"] = side.pulse_min_v * MV
        out[f"{label}_pulse_max_mv"] = side.pulse_max_v * MV
        out[f"{label}_disturbance_mv"] = side.disturbance_v * MV
        out[f"{label}_width_ps"] = side.width_s * PS
        out[f"{label}_least_overdrive_mv"] = side.least_overdrive_v * MV
        out[f"{label}_above_mv"] = (side.above_v - margins.offset_v - margins.noise_v) * MV
        out[f"{label}_below_mv"] = (side.below_v - margins.offset_v - margins.noise_v) * MV
        out[f"{label}_eye_height_mv"] = side.eye_height_v * MV
        out[f"strobe_{label}_setup_ps"] = margins.setup_side_s[sign] * PS
        out[f"strobe_{label}_hold_ps"] = margins.hold_side_s[sign] * PS
    bands = channel.aggressor_bands()
    out["crosstalk_rise_mv"] = (bands[1][1] - bands[1][0]) / 2 * MV
    out["crosstalk_fall_mv"] = (bands[-1][1] - bands[-1][0]) / 2 * MV
    out.update(code_figures(codes, windows))
    return out


def code_figures(codes, windows, prefix=""):
    out = {}
    for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn"):
        out[f"code_{prefix}dq_{name}"] = int(getattr(codes, name)[0])
        out[f"code_{prefix}dqs_{name}"] = int(getattr(codes, name)[model.STROBE])
    out[f"code_{prefix}delay"] = int(codes.delay[0])
    for name, window in windows.items():
        out[f"window_{prefix}{name}_low"] = window.low
        out[f"window_{prefix}{name}_high"] = window.high
    return out


def read_figures(codes, windows, margins):
    """The read at package 4 on its own trained codes."""
    return {
        "read_margin_mv": margins.margin_v * MV,
        "read_margin_ui": margins.margin_ui,
        "read_dq_margin_mv": margins.dq_margin_v * MV,
        "read_strobe_margin_mv": margins.strobe_margin_v * MV,
        **code_figures(codes, windows, "read_"),
    }


def package_figures(trainings):
    """Margins of both modes at every package, each on the codes trained for that package.

    trainings maps (mode, package) to its model, codes, windows and stop reason (training()).
    """
    out = {}
    for mode in MODES:
        for package in PACKAGES:
            if (mode, package) not in trainings:
                raise model.ModelError(f"no block runs of a {mode} at package {package}")
            channel, codes, _, _ = trainings[(mode, package)]
            margins = channel.margins(codes)
            out[f"{mode}_margin_mv_p{package}"] = margins.margin_v * MV
            out[f"{mode}_margin_ui_p{package}"] = margins.margin_ui
    return out


def training(channel, label):
    """The model's trained codes and windows, or the codes where training stopped and why.

    A phase that finds no passing code stops the logic's training in Fail, which leaves the
    trims nulled, the thresholds at code 8 and the delays at code 0. The margins are then
    judged on those codes, so that a block that breaks training fails the margin rows rather
    than the bench.
    """
    try:
        codes, windows = channel.train()
        return codes, windows, None
    except model.ModelError as err:
        print(f"training stopped ({label}): {err}")
        return channel.trimmed(), {}, str(err)


def train_every(records):
    """Each record's model trained on its own, as a controller trains each package."""
    trainings = {}
    for (mode, package), runs in records.items():
        channel = model.Model(runs)
        trainings[(mode, package)] = (channel, *training(channel, f"{mode} at package {package}"))
    return trainings


def stopped(trainings, mode):
    """1 when any training of the mode stopped short of its codes."""
    return int(any(reason is not None for (each, _), (*_, reason) in trainings.items() if each == mode))


def main():
    parser = argparse.ArgumentParser(description="block runs and the peak-distortion margins at the corner in force")
    parser.add_argument("--corner", help="corner when run outside signoff")
    parser.add_argument("--save", help="write the block runs to this JSON file")
    parser.add_argument("--save-read", help="write the read's block runs at package 4 to this JSON file")
    parser.add_argument("--rate", type=float, default=8.0, help="Gb/s")
    parser.add_argument("--write-only", action="store_true", help="the write at package 4 alone, without the copies")
    args = parser.parse_args()
    if args.corner:
        plant.corner_environment(args.corner)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = "model" if args.rate == 8.0 else f"model{args.rate:g}g"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / folder / corner)

    start = cpu_s()
    try:
        tap_load, _, _ = rxload.measure(workdir / "rxload")
        own_load, _, _ = rxload.measure(workdir / "rxload_clamped", clamped=True)
        runs = blocks.measure(workdir, tap_load=tap_load, ui_s=unit_interval_s(args.rate), own_load=own_load)
        if args.save:
            runs.to_json(args.save)
        records = {("write", 4): runs}
        if not args.write_only:
            records.update(blocks.channel_copies(runs, workdir / "channels", COPIES, tap_load, own_load=own_load))
            if args.save_read:
                records[("read", 4)].to_json(args.save_read)
        middle = cpu_s()

        trainings = train_every(records)
        channel, codes, windows, _ = trainings[("write", 4)]
        margins = channel.margins(codes)
        printed = figures(channel, codes, windows, margins)
        printed["training_stopped"] = stopped(trainings, "write")
        if not args.write_only:
            reading, read_codes, read_windows, _ = trainings[("read", 4)]
            read_margins = reading.margins(read_codes)
            printed.update(read_figures(read_codes, read_windows, read_margins))
            printed["read_training_stopped"] = stopped(trainings, "read")
            printed.update(package_figures(trainings))
    except (spice.SpiceError, zq.ZQError, measure.MeasureError, model.ModelError, ValueError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_blocks_s = {middle - start:.1f}")
    print(f"cpu_model_s = {cpu_s() - middle:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
