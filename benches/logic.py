#!/usr/bin/env python3
"""Logic bench: the SystemVerilog byte trained against the plant at tt, ss and ff, and its special cases."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from heath import logic  # noqa: E402

if __name__ == "__main__":
    sys.exit(logic.main(["bench", *sys.argv[1:]]))
