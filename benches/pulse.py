#!/usr/bin/env python3
"""Pulse bench: the smallest coupled pulse at the far tap's receiver in a write, and at the controller's in a read."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from heath import bench, pulse, rxload, zq  # noqa: E402

VICTIM_BITS = 128


def main():
    workdir = zq.workdir_default()
    try:
        codes, load = bench.codes_and_load(workdir)
        own_load, _, _ = rxload.measure(workdir / "clamped", clamped=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {mode: pool.submit(pulse.smallest_pulses, workdir / mode, codes, load, VICTIM_BITS, mode, own_load)
                    for mode in ("write", "read")}
            rise_v, fall_v = runs["write"].result()
            read_rise_v, read_fall_v = runs["read"].result()
    except bench.ERRORS as err:
        print(f"pulse bench failed: {err}", file=sys.stderr)
        return 1
    figures = {**bench.code_figures(codes, load), "rise_mv": rise_v * 1e3, "fall_mv": fall_v * 1e3,
               "read_rise_mv": read_rise_v * 1e3, "read_fall_mv": read_fall_v * 1e3,
               "rx_own_ff": own_load.farad * 1e15, "rx_own_ohm": own_load.ohm}
    bench.print_figures({**figures, "cpu_s": bench.cpu_s()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
