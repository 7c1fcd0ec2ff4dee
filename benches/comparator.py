#!/usr/bin/env python3
"""Comparator offset before and after trim over fixed mismatch seeds."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heath import offset, spice  # noqa: E402

SEEDS = range(1, 31)


def workdir(corner):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "dev" / "compbench" / (corner or os.environ.get("SIGNOFF_CORNER") or "tt")


def run(corner):
    bench = offset.OffsetBench(spice.corner_header(corner), spice.cell_netlist(), workdir(corner))
    results = []
    for seed in SEEDS:
        result = bench.measure(seed)
        results.append(result)
        print(f"seed {seed}: raw {result.raw_v * 1e3:+.3f} mV, trim {result.code:+d}, "
              f"trimmed {result.trimmed_v * 1e3:+.3f} mV", file=sys.stderr)

    # the draw must follow the seed and nothing else
    raw = np.array([result.raw_v for result in results])
    again = bench.repeat(SEEDS[0], 0)
    if abs(again - raw[0]) > 1e-9:
        raise offset.OffsetError(f"seed {SEEDS[0]} gave {raw[0] * 1e3:.4f} mV, then {again * 1e3:.4f} mV")
    if len(np.unique(raw)) != len(raw):
        raise offset.OffsetError("two seeds gave the same raw offset")

    print(f"raw_offset_mv = {offset.worst(raw) * 1e3:.3f}")
    print(f"raw_offset_sigma_mv = {np.std(raw, ddof=1) * 1e3:.3f}")
    print(f"trimmed_offset_mv = {offset.worst([result.trimmed_v for result in results]) * 1e3:.3f}")
    print(f"trim_step_mv = {offset.trim_step(results) * 1e3:.3f}")
    print(f"samples = {len(results)}")
    print(f"{bench.runs} runs, {bench.repeats} repeated with a shorter step, "
          f"largest ramp lag {bench.largest_lag_v * 1e3:.3f} mV", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner when run outside signoff (default tt)")
    args = parser.parse_args()
    try:
        run(args.corner)
    except (spice.SpiceError, ValueError) as err:
        raise SystemExit(f"comparator: {err}")


if __name__ == "__main__":
    main()
