"""The block runs that the peak-distortion model is built from, made at the corner in force, and their record."""

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from heath import rxload, spice, spine, zq
from heath.block_deck import GRID_S, ROOT, THRESHOLD_CODE, BlockError, cpu_seconds, finite_array, use_corner
from heath.comparator_runs import comparator_runs
from heath.edge_runs import Direction, aggressor_runs, check_terminations, edge_runs, starting_point
from heath.stimulus import UI_S, unit_interval_s
from heath.strobe_runs import STROBE_RUNS, aperture_search, strobe_runs
from heath.trip_runs import RAW_OFFSET_SEEDS, dac_runs, noise_run, raw_offsets, trim_run

WORKERS = 2


def _finite(value, name):
    if isinstance(value, bool):
        raise BlockError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise BlockError(f"{name} must be a number, not {value!r}") from err
    if not math.isfinite(number):
        raise BlockError(f"{name} is {number}")
    return number


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise BlockError(f"{name} must be an integer from {low} to {high}, not {value!r}")
    return int(value)


def read_record(path):
    """The fields of a block runs file, as written."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as err:
        raise BlockError(f"{path}: {err}") from err
    if not isinstance(record, dict):
        raise BlockError(f"{path} does not hold a record of block runs")
    return record


@dataclass
class BlockRuns:
    corner: str
    vdd_v: float
    ui_s: float
    codes: dict
    response_time_s: np.ndarray
    victim_rise_v: np.ndarray
    victim_fall_v: np.ndarray
    aggressor_rise_v: np.ndarray
    aggressor_fall_v: np.ndarray
    strobe_rise_v: np.ndarray
    strobe_fall_v: np.ndarray
    overdrive_v: np.ndarray
    delay_s: np.ndarray
    pulse_width_s: np.ndarray
    least_overdrive_v: np.ndarray
    noise_v_rms: float
    trim_step_v: float
    dac_step_up_v: float
    dac_step_dn_v: float
    dac_zero_up_v: float
    dac_zero_dn_v: float
    raw_offsets_v: np.ndarray
    strobe_codes: np.ndarray
    strobe_rise_delay_s: np.ndarray
    strobe_fall_delay_s: np.ndarray
    spine_rise_delay_s: np.ndarray
    spine_fall_delay_s: np.ndarray
    data_path_delay_s: float
    setup_s: float
    hold_s: float
    cpu_s: float
    mode: str = "write"
    package: int = 4

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise BlockError(f"corner must be a name, not {self.corner!r}")
        direction = Direction(self.mode, self.package)
        self.mode, self.package = direction.mode, int(direction.package)
        for name in ("vdd_v", "ui_s", "noise_v_rms", "trim_step_v", "dac_step_up_v", "dac_step_dn_v",
                     "dac_zero_up_v", "dac_zero_dn_v", "data_path_delay_s", "setup_s", "hold_s", "cpu_s"):
            setattr(self, name, _finite(getattr(self, name), name))
        for name in ("vdd_v", "ui_s", "noise_v_rms", "dac_step_up_v", "dac_step_dn_v"):
            if getattr(self, name) <= 0:
                raise BlockError(f"{name} must be positive, not {getattr(self, name)}")
        if self.trim_step_v <= 0:
            raise BlockError(f"trim_step_v is {self.trim_step_v}: a positive trim code must raise comparator P's trip point")
        if self.cpu_s < 0:
            raise BlockError(f"cpu_s is negative ({self.cpu_s})")
        self.codes = check_codes(self.codes)

        time_s = finite_array(self.response_time_s, "response_time_s")
        if time_s.size < 2 or time_s[0] != 0 or not np.allclose(np.diff(time_s), GRID_S, rtol=1e-6, atol=0):
            raise BlockError(f"response_time_s must start at 0 and step by {GRID_S:g} s")
        self.response_time_s = time_s
        for name in ("victim_rise_v", "victim_fall_v", "strobe_rise_v", "strobe_fall_v"):
            values = finite_array(getattr(self, name), name)
            if values.size != time_s.size:
                raise BlockError(f"{name} has {values.size} points, response_time_s has {time_s.size}")
            setattr(self, name, values)
        for name in ("aggressor_rise_v", "aggressor_fall_v"):
            values = finite_array(getattr(self, name), name, ndim=2)
            if values.shape != (2, time_s.size):
                raise BlockError(f"{name} has shape {values.shape}, not (2, {time_s.size})")
            setattr(self, name, values)

        self.overdrive_v, self.delay_s = _pair(self, "overdrive_v", "delay_s", 6)
        self.pulse_width_s, self.least_overdrive_v = _pair(self, "pulse_width_s", "least_overdrive_v", 3)
        for name in ("overdrive_v", "pulse_width_s"):
            values = getattr(self, name)
            if np.any(values <= 0) or np.any(np.diff(values) <= 0):
                raise BlockError(f"{name} must be positive and rising")
        for name in ("delay_s", "least_overdrive_v"):
            if np.any(getattr(self, name) <= 0):
                raise BlockError(f"{name} must be positive")

        self.raw_offsets_v = finite_array(self.raw_offsets_v, "raw_offsets_v")
        if self.raw_offsets_v.size < len(RAW_OFFSET_SEEDS):
            raise BlockError(f"raw_offsets_v holds {self.raw_offsets_v.size} values, fewer than {len(RAW_OFFSET_SEEDS)}")

        codes = np.asarray(self.strobe_codes)
        if codes.ndim != 1 or codes.size < 9 or not np.issubdtype(codes.dtype, np.integer):
            raise BlockError("strobe_codes must be at least 9 integer delay codes")
        if codes[0] != 0 or codes[-1] != 63 or np.any(np.diff(codes) <= 0):
            raise BlockError("strobe_codes must rise from 0 to 63")
        self.strobe_codes = codes.astype(int)
        for name in ("strobe_rise_delay_s", "strobe_fall_delay_s"):
            values = finite_array(getattr(self, name), name)
            if values.size != codes.size:
                raise BlockError(f"{name} has {values.size} values for {codes.size} codes")
            if np.any(values <= 0):
                raise BlockError(f"{name} must be positive")
            setattr(self, name, values)
        for name in ("spine_rise_delay_s", "spine_fall_delay_s"):
            values = finite_array(getattr(self, name), name)
            if values.size != spine.BITS or np.any(values <= 0):
                raise BlockError(f"{name} must hold {spine.BITS} positive delays, DQ0 to DQ7")
            setattr(self, name, values)

    def to_json(self, path):
        record = {}
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                value = value.tolist()
            record[item.name] = value
        Path(path).write_text(json.dumps(record, allow_nan=False) + "\n")

    @classmethod
    def from_json(cls, path):
        record = read_record(path)
        names = [item.name for item in fields(cls)]

        # a record written before the read runs holds a write to package 4 and neither field
        direction = [name for name in ("mode", "package") if name in record]
        if len(direction) == 1:
            raise BlockError(f"{path}: a record must give both mode and package or neither, not {direction[0]} alone")
        if not direction:
            record.update(mode="write", package=4)
        missing = [name for name in names if name not in record]
        unknown = [name for name in record if name not in names]
        if missing or unknown:
            raise BlockError(f"{path}: missing fields {missing}, unknown fields {unknown}")
        return cls(**record)


def _pair(runs, first, second, least):
    a = finite_array(getattr(runs, first), first)
    b = finite_array(getattr(runs, second), second)
    if a.size != b.size or a.size < least:
        raise BlockError(f"{first} and {second} must hold the same number of points, at least {least}")
    return a, b


def check_codes(codes):
    if not isinstance(codes, dict) or set(codes) != {"pu", "pd", "slew"}:
        raise BlockError(f"codes must hold exactly pu, pd and slew, not {codes!r}")
    slew = codes["slew"]
    return {
        "pu": _integer(codes["pu"], "pu code", 0, zq.CODE_MAX),
        "pd": _integer(codes["pd"], "pd code", 0, zq.CODE_MAX),
        "slew": None if slew is None else _integer(slew, "slew code", 0, zq.SLEW_MAX),
    }


def measure(workdir, raw_offsets_v=None, log=sys.stderr, tap_load=None, ui_s=UI_S, driver_codes=None,
            mode="write", package=4, own_load=None):
    """Every block run at the corner in force, with its CPU seconds.

    raw_offsets_v, when given, must come from trip_runs.raw_offsets() at the same corner, and its
    runs are then not counted in cpu_s. ui_s sets the strobe's and the sampler clock's high
    phase in the strobe and aperture runs, and the unit interval of the record. driver_codes
    (pu, pd and slew), when given, take the place of the calibration, for codes carried from
    another condition. mode and package set the edge and aggressor runs (heath.edge_runs), and
    the comparator runs take the victim's pulse of that mode. tap_load and own_load, the
    receiving pin's load on every idle port and the sending pin's own clamped receiver, are
    measured at the corner in force when not given.
    """
    workdir = Path(workdir)
    direction = Direction(mode, package)
    ui_s = _finite(ui_s, "ui_s")
    if ui_s <= 0 or abs(ui_s / GRID_S - round(ui_s / GRID_S)) > 1e-6:
        raise BlockError(f"the unit interval must be a whole number of {GRID_S:g} s response steps, not {ui_s:g} s")
    start_s = cpu_seconds()
    wall_start_s = time.monotonic()
    vdd_v = spice.corner_values()["vdd"]
    corner = os.environ.get("SIGNOFF_CORNER") or "tt"

    if driver_codes is None:
        calibration = zq.calibrate(workdir / "zq")
        driver_codes = {"pu": calibration["pu_code"], "pd": calibration["pd_code"], "slew": calibration.get("slew_code")}
    codes = check_codes(driver_codes)
    if tap_load is None:
        tap_load, _, _ = rxload.measure(workdir / "rxload")
    if own_load is None:
        own_load, _, _ = rxload.measure(workdir / "rxload_clamped", clamped=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        _, rise, fall, aggressors = _submit_channel(pool, workdir, codes, vdd_v, tap_load, direction,
                                                    own_load=own_load)
        dac = pool.submit(dac_runs, workdir / "dac", vdd_v)
        strobe = [pool.submit(strobe_runs, workdir / f"strobe_{index}", vdd_v, run_codes, wait_s, "strobe_path",
                              data_path=index == 0, ui_s=ui_s)
                  for index, (run_codes, wait_s) in enumerate(STROBE_RUNS)]
        spine_run = pool.submit(spine.run, workdir / "spine", vdd_v, ui_s)
        aperture = pool.submit(aperture_search, workdir / "aperture", vdd_v, ui_s)
        trim = pool.submit(trim_run, workdir / "trim", vdd_v)
        noise = pool.submit(noise_run, workdir / "noise", vdd_v)

        # the comparator runs use the victim's own pulse and the threshold at THRESHOLD_CODE
        dac_figures = dac.result()
        threshold_v = dac_figures["dac_zero_up_v"] + THRESHOLD_CODE * dac_figures["dac_step_up_v"]
        comparator = pool.submit(comparator_runs, workdir / "comparator", rise.result(), threshold_v, vdd_v)

        strobe_delays, data_path_s = {}, None
        for future in strobe:
            delays, data_path = future.result()
            strobe_delays.update(delays)
            data_path_s = data_path if data_path is not None else data_path_s
        results = {
            "rise": rise.result(), "fall": fall.result(), "aggressors": aggressors.result(),
            "aperture": aperture.result(), "trim": trim.result(), "noise": noise.result(),
            "comparator": comparator.result(), "spine": spine_run.result(),
        }
    blocks_cpu_s = cpu_seconds() - start_s
    if raw_offsets_v is None:
        raw_offsets_v = raw_offsets(workdir / "offsets")
        print(f"raw offsets of {len(RAW_OFFSET_SEEDS)} seeds: {cpu_seconds() - start_s - blocks_cpu_s:.1f} CPU s",
              file=log)

    code_list = sorted(strobe_delays)
    comparator_figures = results["comparator"]
    runs = BlockRuns(
        corner=corner,
        vdd_v=vdd_v,
        ui_s=ui_s,
        codes=codes,
        response_time_s=response_grid_s(direction),
        **_channel_fields(results["rise"], results["fall"], results["aggressors"]),
        overdrive_v=comparator_figures["overdrive_v"],
        delay_s=comparator_figures["delay_s"],
        pulse_width_s=comparator_figures["pulse_width_s"],
        least_overdrive_v=comparator_figures["least_overdrive_v"],
        noise_v_rms=results["noise"],
        trim_step_v=results["trim"],
        raw_offsets_v=raw_offsets_v,
        strobe_codes=np.array(code_list),
        strobe_rise_delay_s=np.array([strobe_delays[code][0] for code in code_list]),
        strobe_fall_delay_s=np.array([strobe_delays[code][1] for code in code_list]),
        spine_rise_delay_s=results["spine"].input_rise_delay_s,
        spine_fall_delay_s=results["spine"].input_fall_delay_s,
        data_path_delay_s=data_path_s,
        setup_s=results["aperture"][0],
        hold_s=results["aperture"][1],
        cpu_s=cpu_seconds() - start_s,
        mode=direction.mode,
        package=direction.package,
        **dac_figures,
    )
    spine_figures = spine.summary(results["spine"])
    print(f"strobe spine at {corner}: tap edges {spine_figures['edge_max_ps']:.1f} ps at most, wire to DQ0 "
          f"{spine_figures['dq0_wire_ps']:.1f} ps and to DQ7 {spine_figures['dq7_wire_ps']:.1f} ps", file=log)
    print(f"block runs at {corner}, {direction.mode} at package {direction.package}: {blocks_cpu_s:.1f} CPU s without "
          f"the raw offsets, {runs.cpu_s:.1f} CPU s in all, {time.monotonic() - wall_start_s:.0f} s wall", file=log)
    return runs


def _from_start(start, run, *args, **keywords):
    point, _ = start.result()
    return run(*args, start=point, **keywords)


def _submit_channel(pool, workdir, codes, vdd_v, tap_load, direction, starts=None, terminations=None, own_load=None):
    """The edge and aggressor runs of one mode and package, and the starting points that they start from.

    A task waits only on a starting point, which was submitted before it, so the pool never
    stalls. The aggressor run starts where the rising edge run does, with every line low.
    starts, when given, are the futures of another mode's or package's starting points, from
    which Newton's method converges in a few iterations as well. terminations, when given, go to
    every run (heath.edge_runs.Termination).
    """
    args = (codes, vdd_v, tap_load, direction.mode, direction.package)
    loads = {} if terminations is None else {"terminations": terminations}
    if own_load is not None:
        loads["own_load"] = own_load
    if starts is None:
        starts = [pool.submit(starting_point, workdir / "start", *args, rising=rising, **loads)
                  for rising in (True, False)]
    rise = pool.submit(_from_start, starts[0], edge_runs, workdir / "edges_rise", codes, True, *args[1:], **loads)
    fall = pool.submit(_from_start, starts[1], edge_runs, workdir / "edges_fall", codes, False, *args[1:], **loads)
    aggressors = pool.submit(_from_start, starts[0], aggressor_runs, workdir / "aggressors", *args, **loads)
    return starts, rise, fall, aggressors


def response_grid_s(direction):
    return GRID_S * np.arange(int(round(direction.response_s / GRID_S)))


def _channel_fields(rise, fall, aggressors):
    return {
        "victim_rise_v": rise["dq"], "victim_fall_v": fall["dq"],
        "aggressor_rise_v": aggressors[0], "aggressor_fall_v": aggressors[1],
        "strobe_rise_v": rise["dqs"], "strobe_fall_v": fall["dqs"],
    }


def channel_copies(runs, workdir, directions, tap_load=None, terminations=None, own_load=None):
    """Copies of a record with the edge and aggressor runs of other modes and packages, keyed by (mode, package).

    Every other field is the record's own, the comparator runs among them, so that a copy costs
    three runs, and every copy starts from the first one's two starting points. A copy's cpu_s
    is the record's plus those of its own runs and of the starting points. The runs are made at
    the corner in force, which must be the record's, into workdir/MODEPACKAGE (read4).
    terminations, when given, load ports of the lines in every run of every copy (a dict of
    port to heath.edge_runs.Termination), and directions that need other loads need calls of
    their own.
    """
    if not isinstance(runs, BlockRuns):
        raise BlockError(f"channel copies need a record of block runs, not {type(runs).__name__}")
    corner = os.environ.get("SIGNOFF_CORNER") or "tt"
    vdd_v = spice.corner_values()["vdd"]
    if corner != runs.corner or not math.isclose(vdd_v, runs.vdd_v, rel_tol=1e-9):
        raise BlockError(f"the record was made at {runs.corner} ({runs.vdd_v:g} V) and the corner in force is "
                         f"{corner} ({vdd_v:g} V)")
    if terminations is not None:
        check_terminations(terminations)
    targets = [Direction(*target) for target in directions]
    if not targets or len(set(targets)) != len(targets):
        raise BlockError(f"channel copies need distinct modes and packages, not {list(directions)!r}")
    workdir = Path(workdir)
    if tap_load is None:
        tap_load, _, _ = rxload.measure(workdir / "rxload")
    if own_load is None:
        own_load, _, _ = rxload.measure(workdir / "rxload_clamped", clamped=True)

    copies = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pending, starts = {}, None
        for target in targets:
            pending[target] = _submit_channel(pool, workdir / f"{target.mode}{target.package}", runs.codes, runs.vdd_v,
                                              tap_load, target, starts, terminations, own_load)
            starts = pending[target][0]
        for target, futures in pending.items():
            starts, rise, fall, aggressors = futures
            rise, fall, aggressors = rise.result(), fall.result(), aggressors.result()
            cpu_s = sum(start.result()[1] for start in starts) + rise["cpu_s"] + fall["cpu_s"] + aggressors[2]
            copies[(target.mode, target.package)] = replace(
                runs, mode=target.mode, package=target.package, cpu_s=runs.cpu_s + cpu_s,
                response_time_s=response_grid_s(target), **_channel_fields(rise, fall, aggressors))
    return copies


def channel_copy(runs, workdir, mode, package, tap_load=None, terminations=None, own_load=None):
    """One copy of channel_copies()."""
    return channel_copies(runs, workdir, [(mode, package)], tap_load, terminations, own_load)[(mode, package)]


def summary(runs):
    """Headline figures of a record, in the units of the datasheet."""
    figures = {
        "mode": runs.mode, "package": runs.package,
        "pu_code": runs.codes["pu"], "pd_code": runs.codes["pd"],
        "victim_rise_peak_mv": 1e3 * runs.victim_rise_v.max(),
        "victim_fall_peak_mv": -1e3 * runs.victim_fall_v.min(),
        "strobe_rise_peak_mv": 1e3 * runs.strobe_rise_v.max(),
        "strobe_fall_peak_mv": -1e3 * runs.strobe_fall_v.min(),
        "victim_peak_ps": 1e12 * runs.response_time_s[np.argmax(runs.victim_rise_v)],
    }
    for index in range(2):
        figures[f"aggressor{index + 1}_rise_peak_mv"] = 1e3 * np.abs(runs.aggressor_rise_v[index]).max()
        figures[f"aggressor{index + 1}_fall_peak_mv"] = 1e3 * np.abs(runs.aggressor_fall_v[index]).max()
    for overdrive_v, delay_s in zip(runs.overdrive_v, runs.delay_s):
        figures[f"delay_at_{1e3 * overdrive_v:.2f}_mv_ps"] = 1e12 * delay_s
    for width_s, least_v in zip(runs.pulse_width_s, runs.least_overdrive_v):
        figures[f"least_overdrive_at_{1e12 * width_s:.1f}_ps_mv"] = 1e3 * least_v
    figures.update({
        "noise_mv_rms": 1e3 * runs.noise_v_rms,
        "trim_step_mv": 1e3 * runs.trim_step_v,
        "dac_step_up_mv": 1e3 * runs.dac_step_up_v, "dac_step_dn_mv": 1e3 * runs.dac_step_dn_v,
        "dac_zero_up_mv": 1e3 * runs.dac_zero_up_v, "dac_zero_dn_mv": 1e3 * runs.dac_zero_dn_v,
        "raw_offset_sigma_mv": 1e3 * np.std(runs.raw_offsets_v, ddof=1),
        "raw_offset_worst_mv": 1e3 * np.abs(runs.raw_offsets_v).max(),
    })
    for code, rise_s, fall_s in zip(runs.strobe_codes, runs.strobe_rise_delay_s, runs.strobe_fall_delay_s):
        figures[f"strobe_code{code}_rise_ps"] = 1e12 * rise_s
        figures[f"strobe_code{code}_fall_ps"] = 1e12 * fall_s
    wires_s = spine.wire_delays_s(runs.spine_rise_delay_s, runs.spine_fall_delay_s)
    for bit, (rise_s, fall_s, wire_s) in enumerate(zip(runs.spine_rise_delay_s, runs.spine_fall_delay_s, wires_s)):
        figures[f"spine_dq{bit}_rise_ps"] = 1e12 * rise_s
        figures[f"spine_dq{bit}_fall_ps"] = 1e12 * fall_s
        figures[f"spine_dq{bit}_wire_ps"] = 1e12 * wire_s
    figures.update({
        "data_path_ps": 1e12 * runs.data_path_delay_s,
        "setup_ps": 1e12 * runs.setup_s, "hold_ps": 1e12 * runs.hold_s,
        "cpu_s": runs.cpu_s,
    })
    return figures


def main():
    parser = argparse.ArgumentParser(description="block runs for the peak-distortion model at one corner")
    parser.add_argument("output", type=Path, help="JSON file for the record")
    parser.add_argument("--corner", help="corner of signoff/heath.limits.toml, when run outside signoff")
    parser.add_argument("--rate", type=float, default=8.0, help="Gb/s")
    parser.add_argument("--mode", choices=("write", "read"), default="write")
    parser.add_argument("--package", type=int, choices=(1, 2, 3, 4), default=4)
    args = parser.parse_args()
    try:
        if args.corner:
            use_corner(args.corner)
        corner = os.environ.get("SIGNOFF_CORNER") or "tt"
        workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / "blocks" / corner)
        runs = measure(workdir, ui_s=unit_interval_s(args.rate), mode=args.mode, package=args.package)
        runs.to_json(args.output)
    except (spice.SpiceError, BlockError, zq.ZQError, ValueError) as err:
        print(f"block runs failed: {err}", file=sys.stderr)
        return 1
    for name, value in summary(runs).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
