#!/usr/bin/env python3
"""Pulse bench: the calibrated driver sends PRBS7 into the channel, the far tap is measured."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from heath import measure, pulse, spice, zq  # noqa: E402

VICTIM_BITS = 128


def main():
    workdir = zq.workdir_default()
    try:
        codes = zq.calibrate(workdir)
        rise_v, fall_v = pulse.smallest_pulses(workdir, codes["pu_code"], codes["pd_code"], VICTIM_BITS)
    except (spice.SpiceError, zq.ZQError, measure.MeasureError) as err:
        print(f"pulse bench failed: {err}", file=sys.stderr)
        return 1

    print(f"rise_mv = {rise_v * 1e3:.2f}")
    print(f"fall_mv = {fall_v * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
