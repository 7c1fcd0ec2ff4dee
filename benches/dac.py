#!/usr/bin/env python3
"""Threshold DAC span and steps on rxbias, with and without mismatch."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heath import dac, spice  # noqa: E402

SEEDS = range(1, 21)
CODES = range(dac.CODES)
REPEAT_CODES = (CODES[0], CODES[-1])


def workdir():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "dev" / "dac" / "bench"


def deck(code, mis, seed=None, start=None, supply="{vdd}", analysis=".op", corner=None):
    header = spice.corner_header(corner) if seed is None else spice.corner_header(corner, seed=seed)
    bits = "\n".join(f"Rbit{i} {'vdd' if (code >> i) & 1 else '0'} b{i} 50" for i in range(4))
    return f"""threshold dac, code {code}
{header.rstrip()}
{spice.cell_netlist().rstrip()}

Vsup vdd 0 {supply}
{bits}

* dut
Xbias cm ibias0 ibias1 ibias2 ibias3 vdd 0 rxbias mis={mis}
Xup cm refup b0 b1 b2 b3 ibias2 vdd 0 thdac_up mis={mis}
Xdn cm refdn b0 b1 b2 b3 ibias3 vdd 0 thdac_dn mis={mis}

* comparator bias diodes and input gates
Vcompp_bias ibias0 compp_bias 0
Ncompp_bias compp_bias compp_bias 0 0 nmos_lvt l=21e-9 nfin=4
Ncompn_bias ibias1 ibias1 0 0 nmos_lvt l=21e-9 nfin=4
Ncompp_in drainp refup tailp 0 nmos_slvt l=21e-9 nfin=4
Ncompn_in drainn refdn tailn 0 nmos_slvt l=21e-9 nfin=4
Rcompp_drain vdd drainp 20k
Rcompn_drain vdd drainn 20k
Rcompp_tail tailp 0 20k
Rcompn_tail tailn 0 20k
{nodesets(start)}
{analysis}
.end
"""


def nodesets(point):
    if not point:
        return ""
    return "\n".join(f".nodeset {name}={value:.9g}" for name, value in point.items()
                     if name.startswith("v(") and "#" not in name and name != "v(vdd)") + "\n"


def solve(name, code, mis, seed=None, start=None):
    plots, _ = spice.run(deck(code, mis, seed, start), workdir(), name)
    return {key: float(values[0]) for key, values in plots[0].items() if key != "__name__"}


def seed_run(seed, nominal_points, codes=CODES, tag=""):
    # starting from the nominal solution of the same code saves the gmin stepping that
    # a cold start needs, about two thirds of the bench's time
    return [solve(f"seed{seed}_{code}{tag}", code, 1, seed, nominal_points[code]) for code in codes]


def main():
    nominal_points = [solve(f"nominal_{code}", code, 0) for code in CODES]
    nominal = dac.staircase_mv(nominal_points)
    runs = [dac.staircase_mv(seed_run(seed, nominal_points)) for seed in SEEDS]

    again = seed_run(SEEDS[0], nominal_points, REPEAT_CODES, "_again")
    dac.check_draws(runs, nominal, [dac.thresholds_mv(point) for point in again], REPEAT_CODES)

    figures = dac.figures(runs, nominal)
    bias_a = nominal_points[0].get("i(vcompp_bias)")
    if bias_a is None or not bias_a > 0:
        raise dac.DacError(f"comparator bias current {bias_a} is missing or not positive")
    figures["comparator_bias_ua"] = bias_a * 1e6
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "seeds" else f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, dac.DacError) as err:
        raise SystemExit(f"dac bench: {err}")
