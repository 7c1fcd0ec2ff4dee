#!/usr/bin/env python3
"""Design bench for terminations on the lines in a read or a write, run by hand and not by signoff.

The loads are ideal resistors to vtt, stand-ins for circuits that are not built.
"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heath import blocks, model, rxload, spice  # noqa: E402
from heath.block_deck import BlockError, use_corner  # noqa: E402
from heath.channel import AGGRESSORS, STROBE, VICTIM  # noqa: E402
from heath.edge_runs import PACKAGES, Termination  # noqa: E402

MV = 1e3
TRAINED_PACKAGE = 4
LINES = (VICTIM, *AGGRESSORS, STROBE)


def parse_loading(text):
    """One loading, PLACE:OHM or PLACE:OHM:FARAD, where PLACE is controller or idle."""
    parts = text.split(":")
    if len(parts) not in (2, 3) or parts[0] not in ("controller", "idle"):
        raise argparse.ArgumentTypeError(f"a loading is PLACE:OHM or PLACE:OHM:FARAD, PLACE being controller or idle, "
                                         f"not {text!r}")
    try:
        values = [float(part) for part in parts[1:]]
        termination = Termination(*values)
    except (ValueError, BlockError) as err:
        raise argparse.ArgumentTypeError(f"loading {text!r}: {err}") from err
    return parts[0], termination


def terminations(loadings, mode, package):
    """Ports and their loads for one mode and package.

    controller loads the controller end of every line of the byte, which receives in a read.
    idle loads every tap of every line at the packages other than the one in use.
    """
    ports = {}
    for place, termination in loadings:
        if place == "controller":
            if mode != "read":
                raise BlockError("the controller ends are driven in a write, so only a read takes a controller loading")
            chosen = list(LINES)
        else:
            chosen = [f"{line}_tap{tap}" for line in LINES for tap in PACKAGES if tap != package]
        for port in chosen:
            if port in ports:
                raise BlockError(f"port {port} is given two loadings")
            ports[port] = termination
    return ports


def reused(path, runs, mode, package):
    """A copy left by an earlier run, which must be of the record given and of this mode and package."""
    copy = blocks.BlockRuns.from_json(path)
    if (copy.mode, copy.package) != (mode, package):
        raise BlockError(f"{path} holds a {copy.mode} at package {copy.package}, not a {mode} at package {package}")
    if copy.corner != runs.corner or not np.array_equal(copy.raw_offsets_v, runs.raw_offsets_v) \
            or not np.array_equal(copy.overdrive_v, runs.overdrive_v):
        raise BlockError(f"{path} is not a copy of the record given")
    return copy


def quiet(runs):
    return replace(runs, aggressor_rise_v=np.zeros_like(runs.aggressor_rise_v),
                   aggressor_fall_v=np.zeros_like(runs.aggressor_fall_v))


def figures(records, mode):
    trained = model.Model(records[TRAINED_PACKAGE])
    codes, _ = trained.train()
    margins = trained.margins(codes)
    bands = trained.aggressor_bands()
    runs = records[TRAINED_PACKAGE]
    out = {
        f"{mode}_margin_mv": margins.margin_v * MV,
        f"{mode}_margin_ui": margins.margin_ui,
        f"{mode}_dq_margin_mv": margins.dq_margin_v * MV,
        f"{mode}_strobe_margin_mv": margins.strobe_margin_v * MV,
    }
    for sign, label in ((1, "rise"), (-1, "fall")):
        side = margins.sides[sign]
        out[f"{label}_eye_height_mv"] = side.eye_height_v * MV
        out[f"{label}_pulse_min_mv"] = side.pulse_min_v * MV
        out[f"{label}_disturbance_mv"] = side.disturbance_v * MV
        out[f"crosstalk_band_{label}_mv"] = (bands[sign][1] - bands[sign][0]) * MV
    out["victim_rise_peak_mv"] = runs.victim_rise_v.max() * MV
    out["victim_fall_peak_mv"] = -runs.victim_fall_v.min() * MV
    out["strobe_rise_peak_mv"] = runs.strobe_rise_v.max() * MV

    # aggressors removed, codes trained again
    silent = model.Model(quiet(runs))
    silent_margins = silent.margins(silent.train()[0])
    out["quiet_rise_eye_height_mv"] = silent_margins.sides[1].eye_height_v * MV
    out["quiet_fall_eye_height_mv"] = silent_margins.sides[-1].eye_height_v * MV

    for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn"):
        out[f"code_dq_{name}"] = int(getattr(codes, name)[0])
    out["code_delay"] = int(codes.delay[0])
    for package, package_runs in sorted(records.items()):
        package_model = model.Model(package_runs)
        package_margins = package_model.margins(codes)
        out[f"{mode}_margin_mv_p{package}"] = package_margins.margin_v * MV
        out[f"{mode}_margin_ui_p{package}"] = package_margins.margin_ui
        out[f"{mode}_dq_margin_mv_p{package}"] = package_margins.dq_margin_v * MV
        out[f"{mode}_strobe_margin_mv_p{package}"] = package_margins.strobe_margin_v * MV

        # the package's own codes, as a code set for each package would give
        own_codes = package_model.train()[0]
        own_margins = package_model.margins(own_codes)
        out[f"{mode}_own_margin_mv_p{package}"] = own_margins.margin_v * MV
        out[f"{mode}_own_margin_ui_p{package}"] = own_margins.margin_ui
        out[f"code_own_dq_threshold_up_p{package}"] = int(own_codes.threshold_up[0])
        out[f"code_own_dq_threshold_dn_p{package}"] = int(own_codes.threshold_dn[0])
        out[f"code_own_delay_p{package}"] = int(own_codes.delay[0])
    return out


def main():
    parser = argparse.ArgumentParser(description="margins with ideal terminations, from copies of a record")
    parser.add_argument("record", type=Path, help="block runs (JSON) made at the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--mode", choices=("read", "write"), default="read")
    parser.add_argument("--loading", type=parse_loading, action="append", default=[],
                        help="PLACE:OHM or PLACE:OHM:FARAD (series RC), PLACE being controller or idle; repeat to "
                             "combine, leave out for none")
    parser.add_argument("--packages", type=int, nargs="+", choices=PACKAGES, default=[TRAINED_PACKAGE])
    parser.add_argument("--out", type=Path, required=True, help="folder for the runs and the copies")
    parser.add_argument("--reuse", action="store_true",
                        help="read the copies that an earlier run left in --out (MODEPACKAGE.json) instead of running")
    args = parser.parse_args()

    if args.reuse and args.loading:
        parser.error("--reuse reads copies whose loading is already made, so it takes no --loading")
    packages = sorted(set(args.packages))
    if TRAINED_PACKAGE not in packages:
        parser.error(f"the codes are trained at package {TRAINED_PACKAGE}, so --packages must hold it")
    try:
        use_corner(args.corner)
        runs = blocks.BlockRuns.from_json(args.record)
        records, cpu_s = {}, 0.0
        if args.reuse:
            records = {package: reused(args.out / f"{args.mode}{package}.json", runs, args.mode, package)
                       for package in packages}
        else:
            loads = {package: terminations(args.loading, args.mode, package) for package in packages}
            args.out.mkdir(parents=True, exist_ok=True)
            tap_load, _, _ = rxload.measure(args.out / "rxload")
            for package in packages:
                copy = blocks.channel_copy(runs, args.out, args.mode, package, tap_load, loads[package])
                copy.to_json(args.out / f"{args.mode}{package}.json")
                records[package] = copy
                cpu_s += copy.cpu_s - runs.cpu_s
        printed = figures(records, args.mode)
    except (spice.SpiceError, BlockError, model.ModelError, ValueError) as err:
        print(f"read termination bench failed: {err}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if not args.reuse:
        print(f"cpu_copies_s = {cpu_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
