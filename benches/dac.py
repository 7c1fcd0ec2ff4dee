#!/usr/bin/env python3
"""Threshold DAC span and steps on rxbias, with and without mismatch."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heath import spice  # noqa: E402

SEEDS = range(1, 21)
CODES = range(16)
DACS = ("xup", "xdn")


def workdir():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "dev" / "dac" / "bench"


def deck(code, mis, seed=None, nodeset=None):
    # ngspice keeps the first seed option it reads, so the one in signoff's header is dropped
    header = [line for line in spice.corner_header().splitlines()
              if not re.match(r"\s*\.options?\s+seed\s*=", line, re.IGNORECASE)]
    lines = ["\n".join(header)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(spice.cell_netlist().rstrip())
    bits = "\n".join(f"Vbit{i} drive{i} 0 {{vdd*{(code >> i) & 1}}}\nRbit{i} drive{i} b{i} 50" for i in range(4))
    lines.append(f"""
Vsup vdd 0 {{vdd}}
{bits}

* dut
Xbias cm ibias0 ibias1 ibias2 ibias3 vdd 0 rxbias mis={mis}
Xup cm refup b0 b1 b2 b3 ibias2 vdd 0 thdac_up mis={mis}
Xdn cm refdn b0 b1 b2 b3 ibias3 vdd 0 thdac_dn mis={mis}

* comparator bias diodes and input gates
Ncompp_bias ibias0 ibias0 0 0 nmos_lvt l=21e-9 nfin=4
Ncompn_bias ibias1 ibias1 0 0 nmos_lvt l=21e-9 nfin=4
Ncompp_in drainp refup tailp 0 nmos_slvt l=21e-9 nfin=4
Ncompn_in drainn refdn tailn 0 nmos_slvt l=21e-9 nfin=4
Rcompp_drain vdd drainp 20k
Rcompn_drain vdd drainn 20k
Rcompp_tail tailp 0 20k
Rcompn_tail tailn 0 20k
""")
    if nodeset:
        lines += [f".nodeset {name}={value:.6g}" for name, value in nodeset.items()]
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def logic_levels(code, vdd):
    """Rail of every input and decoder net of both DACs at a code."""
    bit = [(code >> i) & 1 for i in range(4)]
    on = {"lsb1": bit[0], "lsb2": bit[1], "msb1": bit[2] | bit[3], "msb2": bit[3], "msb3": bit[2] & bit[3]}
    nets = {f"v(b{i})": vdd * bit[i] for i in range(4)}
    for dac in DACS:
        for cell, level in on.items():
            nets[f"v({dac}.{cell}_on)"] = vdd * level
            nets[f"v({dac}.{cell}_off)"] = vdd * (1 - level)
    return nets


def solve(name, code, mis, seed=None, nodeset=None):
    plots, _ = spice.run(deck(code, mis, seed, nodeset), workdir(), name)
    return {key: float(values[0]) for key, values in plots[0].items()
            if key.startswith("v(") and "#" not in key and key != "v(vdd)" and not key.startswith("v(drive")}


def thresholds(solutions):
    """Both thresholds in mV, one row a DAC, one column a code."""
    up_mv = [(point["v(refup)"] - point["v(cm)"]) * 1e3 for point in solutions]
    dn_mv = [(point["v(cm)"] - point["v(refdn)"]) * 1e3 for point in solutions]
    return np.array([up_mv, dn_mv])


def nominal_points():
    # Newton with these device models seldom converges from a wrong logic state, so each code
    # starts from the code-0 solution with the decoder nets moved to their new rails.
    vdd = spice.corner_values()["vdd"]
    points = [solve("nominal0", 0, 0)]
    for code in CODES[1:]:
        guess = dict(points[0])
        guess.update(logic_levels(code, vdd))
        points.append(solve(f"nominal{code}", code, 0, nodeset=guess))
    return points


def seed_run(seed, points, codes=CODES, tag=""):
    return thresholds([solve(f"seed{seed}_{code}{tag}", code, 1, seed, points[code]) for code in codes])


def main():
    points = nominal_points()
    nominal = thresholds(points)
    runs = np.array([seed_run(seed, points) for seed in SEEDS])

    # the draw must follow the seed and nothing else
    again = seed_run(SEEDS[0], points, (CODES[0], CODES[-1]), "_again")
    if not np.array_equal(again, runs[0][:, [0, -1]]):
        raise SystemExit(f"seed {SEEDS[0]} gave different thresholds on a second run")
    if len({run.tobytes() for run in runs}) != len(runs) or np.array_equal(runs[0], nominal):
        raise SystemExit("two seeds, or a seed and the nominal run, gave the same thresholds")

    spans = runs[:, :, -1] - runs[:, :, 0]
    steps = np.diff(runs, axis=2)
    nominal_steps = np.diff(nominal, axis=1)
    figures = {
        "span_mv": spans.min(),
        "step_max_mv": steps.max(),
        "step_min_mv": steps.min(),
        "span_nominal_mv": (nominal[:, -1] - nominal[:, 0]).min(),
        "step_nominal_mv": nominal_steps.mean(),
        "seeds": len(runs),
    }
    for value in figures.values():
        if not np.isfinite(value):
            raise SystemExit("a figure is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if name != "seeds" else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as err:
        raise SystemExit(f"dac bench: {err}")
