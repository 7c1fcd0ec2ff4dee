#!/usr/bin/env python3
"""Driver bench: ZQ calibration at the corner in force, then the impedance at both levels."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from heath.spice import SpiceError  # noqa: E402
from heath.zq import ZQError, calibrate  # noqa: E402


def main():
    try:
        result = calibrate()
    except (SpiceError, ZQError) as err:
        print(f"driver bench failed: {err}", file=sys.stderr)
        return 1
    print(f"pu_code = {result['pu_code']}")
    print(f"pd_code = {result['pd_code']}")
    print(f"pullup_ohm = {result['pullup_ohm']:.3f}")
    print(f"pulldown_ohm = {result['pulldown_ohm']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
