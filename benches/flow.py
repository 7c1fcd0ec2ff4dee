#!/usr/bin/env python3
"""Flow bench: the byte's logic from SystemVerilog to a routed layout on ASAP7, timed at the slow and fast corners."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from heath import flow  # noqa: E402

if __name__ == "__main__":
    sys.exit(flow.main(["bench", *sys.argv[1:]]))
