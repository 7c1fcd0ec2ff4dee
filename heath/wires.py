"""Every bench at tt, ss and ff with its estimated wire loads and with every wire load doubled."""

import argparse
import csv
import io
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import tomllib

import numpy as np

from heath import crossings, spice

ROOT = spice.ROOT
CONFIG = crossings.CONFIG
OUT = ROOT / "build" / "wires"
RESULTS = ROOT / "doc" / "wires.csv"
TABLE = ROOT / "doc" / "wires.rst"
PENDING = ROOT / "signoff" / "pending"
MARGIN_PLOT = ROOT / "doc" / "plots" / "wires_margins.png"
EYE_PLOT = ROOT / "doc" / "plots" / "wires_eye_ss.png"
CORNERS = ("tt", "ss", "ff")
LOADS = ("estimated", "doubled")
WORKERS = 3
FIGURE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>[-+0-9.eEinfa]+)\s*$")

# figures besides the rows that show how the margins and the agreement move
LANE_FIGURES = ("margin_mv", "margin_ui", "eye_height_mv", "edge_spread_ps", "sampling_position_ps",
                "energy_pj", "cpu_lane_s")


class WiresError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    corner: str
    load: str
    bench: str

    @property
    def folder(self):
        return OUT / f"{self.corner}_{self.load}" / self.bench

    @property
    def log(self):
        return OUT / f"{self.corner}_{self.load}_{self.bench}.log"


def wire_load_f(corner, load):
    """The corner's own cwire, or twice it."""
    cwire_f = float(spice.corners()[corner]["params"]["cwire"])
    if not cwire_f > 0:
        raise WiresError(f"corner {corner} has no wire load to double")
    return cwire_f if load == "estimated" else 2 * cwire_f


def command(run):
    args = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), run.bench, "--corner", run.corner,
            "--out", str(run.folder), "-j", "1"]
    if run.load == "doubled":
        args += ["--at", f"cwire={wire_load_f(run.corner, run.load):g}"]
    return args


def run_all(runs, workers=WORKERS):
    """One signoff sim for each corner, load and bench, each in its own folder."""

    def one(run):
        run.log.parent.mkdir(parents=True, exist_ok=True)
        with open(run.log, "w") as log:
            code = subprocess.run(command(run), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
        return f"{run.corner} {run.load} {run.bench} (exit {code})" if code else None

    # the lanes first, so that the short benches fill in behind them
    ordered = sorted(runs, key=lambda run: not run.bench.startswith("lane"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [result for result in pool.map(one, ordered) if result]


def printed_figures(run):
    """Every 'name = number' line that the bench printed in this run."""
    logs = sorted((run.folder / "spec" / run.bench).glob("*/command.log"))
    if len(logs) != 1:
        raise WiresError(f"{run.folder}: {len(logs)} command logs, not one")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match["value"])
            if not math.isfinite(value):
                raise WiresError(f"{logs[0]}: {match['name']} is {value}")
            figures[match["name"]] = value
    if not figures:
        raise WiresError(f"{logs[0]} holds no figure")
    return figures


def spec_names(config=CONFIG):
    """Row names of the configuration and its included limits, by their about text."""
    names = {}
    paths = [Path(config)]
    while paths:
        with open(paths.pop(), "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            names[row["about"]] = row["name"]
        if "include" in table:
            paths.append(ROOT / table["include"])
    return names


def pending_rows(path=None):
    path = Path(path or PENDING)
    if not path.is_file():
        raise WiresError(f"{path} is missing")
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.startswith("heath:spec:")}


def row_results(run, pending=None, names=None):
    """Rows judged in this run: name, value and unit from values.csv, limit and status from table.md.

    A row that signoff could not measure is carried without figures only if signoff/pending
    lists it, as it does for rows whose bench is not built yet.
    """
    values_path = run.folder / "spec" / "values.csv"
    if not values_path.is_file():
        raise WiresError(f"{values_path} is missing")
    values = list(csv.DictReader(io.StringIO(values_path.read_text())))
    table = crossings.read_table(run.folder / "spec" / "table.md")
    measured = [entry for entry in table if entry["Status"] != "not measured"]
    unmeasured = []
    for entry in table:
        if entry["Status"] == "not measured":
            pending = pending_rows() if pending is None else pending
            names = spec_names() if names is None else names
            name = names.get(entry["Row"])
            if name is None or name not in pending:
                raise WiresError(f"{run.folder}: row {entry['Row']!r} was not measured and is not on signoff/pending")
            unmeasured.append({"row": name, "value": None, "unit": entry["Unit"], "limit": entry["Limit"],
                               "status": entry["Status"]})
    if len(values) != len(measured) or not values:
        raise WiresError(f"{run.folder}: {len(values)} values against {len(measured)} measured table rows")
    rows = []
    for value, entry in zip(values, measured):
        number = float(value["value"])
        if value["unit"] != entry["Unit"] or not math.isclose(number, float(entry["Worst"]), rel_tol=2e-3, abs_tol=2e-3):
            raise WiresError(f"{run.folder}: values.csv row {value['row']} does not match table.md row {entry['Row']!r}")
        rows.append({"row": value["row"], "value": number, "unit": value["unit"], "limit": entry["Limit"],
                     "status": entry["Status"]})
    return rows + unmeasured


def moved(estimated, doubled):
    if estimated is None or doubled is None:
        return None
    return doubled - estimated


def corners_of(bench):
    return crossings.STRETCH.get(bench, CORNERS)


def collect(names):
    """Rows and printed figures of every bench at both loads, keyed by corner, bench and name."""
    rows, figures = [], []
    for corner in CORNERS:
        for bench in (name for name in names if corner in corners_of(name)):
            runs = {load: Run(corner, load, bench) for load in LOADS}
            judged = {load: row_results(run) for load, run in runs.items()}
            if [row["row"] for row in judged["estimated"]] != [row["row"] for row in judged["doubled"]]:
                raise WiresError(f"{corner} {bench}: the two loads judged different rows")
            for base, twice in zip(judged["estimated"], judged["doubled"]):
                rows.append({"corner": corner, "bench": bench, "row": base["row"], "unit": base["unit"],
                             "limit": base["limit"], "estimated": base["value"], "doubled": twice["value"],
                             "moved": moved(base["value"], twice["value"]), "status_estimated": base["status"],
                             "status_doubled": twice["status"]})
            printed = {load: printed_figures(run) for load, run in runs.items()}
            for name in sorted(set(printed["estimated"]) & set(printed["doubled"])):
                figures.append({"corner": corner, "bench": bench, "figure": name,
                                "estimated": printed["estimated"][name], "doubled": printed["doubled"][name],
                                "moved": moved(printed["estimated"][name], printed["doubled"][name])})
    return rows, figures


def write_results(figures, path=RESULTS):
    out = io.StringIO()
    out.write("# generated by heath/wires.py (make wires) from signoff sim at each corner and wire load; do not edit\n")
    writer = csv.DictWriter(out, fieldnames=["corner", "bench", "figure", "estimated", "doubled", "moved"],
                            lineterminator="\n")
    writer.writeheader()
    for entry in figures:
        writer.writerow({**entry, **{key: f"{entry[key]:.6g}" for key in ("estimated", "doubled", "moved")}})
    Path(path).write_text(out.getvalue())


def number(value):
    return "not measured" if value is None else f"{value:.4g}"


def rst_table(rows, figures):
    cwire = {load: wire_load_f("tt", load) * 1e15 for load in LOADS}
    out = [
        ".. generated by heath/wires.py (make wires) from signoff sim at each corner and wire load; do not edit",
        "",
        "Doubled wire loads",
        "------------------",
        "",
        f"Every bench was run at tt, ss and ff with the estimated wire load of every local net "
        f"(cwire = {cwire['estimated']:g} fF, as signed off) and with every wire load doubled "
        f"(cwire = {cwire['doubled']:g} fF). Each run is `signoff sim signoff/heath.toml BENCH --corner CORNER`, "
        f"with `--at cwire={wire_load_f('tt', 'doubled'):g}` for the doubled load. A row judged at other corners "
        "than its own is shown for how it moves. The 10 Gb/s stretch lane (lane10g) was run at tt alone, the "
        "one corner of its row. Figures come from ngspice on the schematic netlists.",
        "",
        ".. list-table:: Rows at both wire loads",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Corner",
        "     - Limit",
        f"     - {cwire['estimated']:g} fF",
        f"     - {cwire['doubled']:g} fF",
        "     - Moved",
        f"     - Status at {cwire['doubled']:g} fF",
    ]
    for row in rows:
        out += [
            f"   * - {row['row']}",
            f"     - {row['corner']}",
            f"     - {row['limit']} {row['unit']}",
            f"     - {number(row['estimated'])}",
            f"     - {number(row['doubled'])}",
            f"     - {'' if row['moved'] is None else format(row['moved'], '+.3g')}",
            f"     - {row['status_doubled']}",
        ]
    lanes = ("lane", "lane_read")
    lane = [entry for entry in figures if entry["bench"] in lanes and entry["figure"] in LANE_FIGURES]
    out += [
        "",
        ".. list-table:: Lane figures of both modes besides their rows (the model's margins at each lane's trained codes)",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Corner",
        f"     - {cwire['estimated']:g} fF",
        f"     - {cwire['doubled']:g} fF",
        "     - Moved",
    ]
    for entry in sorted(lane, key=lambda entry: (lanes.index(entry["bench"]), LANE_FIGURES.index(entry["figure"]),
                                                 CORNERS.index(entry["corner"]))):
        out += [
            f"   * - {entry['bench']}.{entry['figure']}",
            f"     - {entry['corner']}",
            f"     - {number(entry['estimated'])}",
            f"     - {number(entry['doubled'])}",
            f"     - {entry['moved']:+.3g}",
        ]
    out += ["", "Every printed figure of every bench at both loads is in doc/wires.csv."]
    return "\n".join(out) + "\n"


def plot_margins(figures, path=MARGIN_PLOT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def pick(bench, name):
        found = {entry["corner"]: entry for entry in figures if entry["bench"] == bench and entry["figure"] == name}
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            raise WiresError(f"{bench}.{name} is missing at {', '.join(missing)}")
        return np.array([[found[corner][load] for corner in CORNERS] for load in LOADS])

    panels = (("model", "margin_mv", "voltage margin (mV)", 6), ("model", "margin_ui", "timing margin (UI)", 0.15))
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.8))
    x = np.arange(len(CORNERS))
    for axis, (bench, name, label, limit) in zip(axes, panels):
        values = pick(bench, name)
        for index, load in enumerate(LOADS):
            axis.bar(x + (index - 0.5) * 0.38, values[index], 0.36,
                     label=f"cwire {wire_load_f('tt', load) * 1e15:g} fF")
        axis.axhline(limit, color="k", lw=0.8, ls="--")
        axis.set_xticks(x, CORNERS)
        axis.set_ylabel(label)
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("model bench margins at 1e-12, estimated and doubled wire loads (make wires)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def folded_eye(time_s, latch_v, clock_v, level, ui_s, start_s, stop_s):
    """Latch output folded on two UI, with the sampler clock's mean rising edge at one UI."""
    from heath import measure

    edges_s, directions = measure.crossings(time_s, clock_v, level)
    rising_s = edges_s[(directions > 0) & (edges_s > start_s) & (edges_s < stop_s)]
    if len(rising_s) < 2:
        raise WiresError(f"{len(rising_s)} rising sampler clock edges in the burst")

    # the sampler clock runs at half the bit rate, so its rising edges repeat every two UI
    phase_s = rising_s[0] + float(np.mean(measure.fold(rising_s - rising_s[0], 2 * ui_s)))
    inside = (time_s > start_s) & (time_s < stop_s)
    folded_s = np.mod(time_s[inside] - phase_s + ui_s, 2 * ui_s)
    return folded_s, latch_v[inside]


def plot_eye(path=EYE_PLOT):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from heath import lane

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.8), sharey=True)
    for axis, load in zip(axes, LOADS):
        run = Run("ss", load, "lane")
        raws = sorted((run.folder / "spec" / "lane").glob("*/lane.raw"))
        if len(raws) != 1:
            raise WiresError(f"{run.folder}: {len(raws)} lane waveforms, not one")
        trace = spice.transient(spice.read_raw(raws[0]))
        plan = lane.make_plan(spice.corner_values("ss"))
        vdd_v = spice.corner_values("ss")["vdd"]
        folded_s, volts = folded_eye(trace["time"], trace["v(dq_q)"], trace["v(xdeser.ck)"], vdd_v / 2, plan.ui_s,
                                     plan.release_s, plan.stop_s)
        breaks = np.flatnonzero(np.diff(folded_s) < 0) + 1
        for time_part, volt_part in zip(np.split(folded_s, breaks), np.split(volts, breaks)):
            axis.plot(time_part / plan.ui_s, volt_part, color="C0", lw=0.4, alpha=0.5)
        axis.axvline(1.0, color="k", lw=0.8, ls="--")
        axis.set_xlim(0, 2)
        axis.set_xlabel("UI (sampler clock at 1)")
        axis.set_title(f"cwire {wire_load_f('ss', load) * 1e15:g} fF", fontsize=8)
    axes[0].set_ylabel("latch output q (V)")
    figure.suptitle("lane at ss, DQ latch output at the sampler input folded on two UI (make wires)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="every bench at tt, ss and ff with estimated and doubled wire loads")
    parser.add_argument("action", choices=("run", "table"))
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args()
    names = crossings.benches(stretch=True)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    failed = []
    if args.action == "run":
        selected = args.bench or names
        failed = run_all([Run(corner, load, bench) for bench in selected for corner in corners_of(bench)
                          for load in LOADS], args.workers)
    # signoff sim also exits non-zero for a row missed away from its own corners, which the
    # table shows; a run that left no figure fails below, in collect()
    for entry in failed:
        print(f"wires: signoff sim ended non-zero at {entry}", file=sys.stderr)

    rows, figures = collect(names)
    write_results(figures)
    TABLE.write_text(rst_table(rows, figures))
    plot_margins(figures)
    plot_eye()


if __name__ == "__main__":
    try:
        main()
    except (WiresError, crossings.CrossingError, spice.SpiceError) as err:
        sys.exit(f"wires: {err}")
