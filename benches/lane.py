#!/usr/bin/env python3
"""Lane bench: PRBS7 through the transistor lane on codes trained in the same run, beside the model's figures."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from heath import block_deck, channel, lane, lane_bench, logic, measure, model, plant, rxload, spice, zq  # noqa: E402

ERRORS = (spice.SpiceError, zq.ZQError, measure.MeasureError, rxload.LoadError, block_deck.BlockError,
          model.ModelError, plant.PlantError, logic.LogicError, channel.ChannelError, ValueError)


def main():
    parser = argparse.ArgumentParser(description="the whole transistor lane at the corner in force")
    parser.add_argument("--rate", type=float, default=8.0, help="Gb/s")
    parser.add_argument("--bits", type=int, default=128, help="data bits in the burst")
    parser.add_argument("--mode", choices=lane.MODES, default="write",
                        help="write: the controller sends to package 4; read: package 4 sends to the controller")
    args = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = "lane" if args.rate == 8.0 else f"lane{args.rate:g}g"
    if args.mode == "read":
        folder += "_read"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "dev" / folder / corner)
    try:
        figures, codes = lane_bench.run(workdir, rate_gbps=args.rate, nbits=args.bits, mode=args.mode)
    except ERRORS as err:
        print(f"lane bench failed: {err}", file=sys.stderr)
        return 1

    for name, value in codes.figures().items():
        print(f"{name} = {value}")
    for name, value in codes.notes.items():
        print(f"{name} = {value:.4g}")
    figures["cpu_bench_s"] = lane_bench.cpu_s()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
