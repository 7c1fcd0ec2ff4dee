"""The byte as the model run bit by bit: the plant that the training logic runs against."""

import argparse
import json
import math
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from heath import blocks as block_runs
from heath import spice, spine
from heath.model import (
    BLOCK_FIELDS, DELAY_CODES, LANES, STROBE, THRESHOLD_CODES, Codes, Model, ModelError, passing_window, superpose,
    transitions_of,
)
from heath.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DQ_LANES = LANES - 1
LANE_NAMES = [f"DQ{index}" for index in range(DQ_LANES)] + ["DQS"]
SIDES = {"p": 1, "n": -1}

# bursts whose waveforms and pulse candidates are kept, because training repeats a few bit patterns
KEPT_BURSTS = 8


class PlantError(ValueError):
    pass


def byte_neighbours():
    """DQ i between DQ i-1 (aggressor row 0) and DQ i+1 (row 1); the edge bits and the strobe have fewer."""
    rows = []
    for lane in range(DQ_LANES):
        rows.append([[other, row] for other, row in ((lane - 1, 0), (lane + 1, 1)) if 0 <= other < DQ_LANES])
    rows.append([])
    return rows


def lane_neighbours():
    """Two neighbours for every DQ, as the transistor lane has, taken around the byte."""
    rows = [[[(lane - 1) % DQ_LANES, 0], [(lane + 1) % DQ_LANES, 1]] for lane in range(DQ_LANES)]
    rows.append([])
    return rows


class BytePlant:
    """Eight DQ lanes and the strobe, each with its own offsets, neighbours and strobe wire."""

    lanes = LANES

    def __init__(self, blocks, offsets_v, wire_delay_s, neighbours, aggressor_offset_s=None, notes=None):
        self.model = Model(blocks)
        self.blocks = SimpleNamespace(**{name: getattr(blocks, name) for name in BLOCK_FIELDS})
        self.offsets_v = np.array(offsets_v, dtype=float)
        if self.offsets_v.shape != (LANES, 2) or not np.all(np.isfinite(self.offsets_v)):
            raise PlantError(f"offsets_v must be a finite array of shape ({LANES}, 2)")
        self.wire_delay_s = np.array(wire_delay_s, dtype=float)
        if self.wire_delay_s.shape != (DQ_LANES,) or not np.all(np.isfinite(self.wire_delay_s)):
            raise PlantError(f"wire_delay_s must be a finite array of {DQ_LANES} values")
        if len(neighbours) != LANES:
            raise PlantError(f"neighbours must list {LANES} lanes")
        self.neighbours = []
        for lane, pairs in enumerate(neighbours):
            pairs = [(int(other), int(row)) for other, row in pairs]
            if lane == STROBE and pairs:
                raise PlantError("the strobe line has no neighbours")
            for other, row in pairs:
                if not (0 <= other < DQ_LANES and other != lane and row in (0, 1)):
                    raise PlantError(f"lane {lane} lists a bad neighbour ({other}, {row})")
            if len({row for _, row in pairs}) != len(pairs):
                raise PlantError(f"lane {lane} uses one aggressor row twice")
            self.neighbours.append(pairs)
        if aggressor_offset_s is None:
            aggressor_offset_s = self.model.aggressor_alignment_s()
        self.aggressor_offset_s = float(aggressor_offset_s)
        if not math.isfinite(self.aggressor_offset_s):
            raise PlantError("aggressor_offset_s is not finite")
        self.notes = dict(notes or {})

        # the kept bursts hold waveforms of this plant's responses, neighbours and alignment.
        # A copy shares them, so a copy may change offsets, codes or wires but not those.
        self._bursts = {}

    @property
    def ui_s(self):
        return self.model.ui_s

    @property
    def corner(self):
        return self.model.corner

    @classmethod
    def from_blocks(cls, blocks, offsets_v, wire_delay_s, neighbours, aggressor_offset_s=None, notes=None):
        return cls(blocks, offsets_v, wire_delay_s, neighbours, aggressor_offset_s, notes)

    @classmethod
    def from_file(cls, path):
        path = Path(path)
        try:
            table = json.loads(path.read_text())
        except FileNotFoundError as err:
            raise PlantError(f"plant file {path} is missing") from err
        except json.JSONDecodeError as err:
            raise PlantError(f"plant file {path} is not valid JSON: {err}") from err
        for key in ("blocks", "lanes", "aggressor_offset_s"):
            if key not in table:
                raise PlantError(f"plant file {path} has no {key!r}")
        missing = [name for name in BLOCK_FIELDS if name not in table["blocks"]]
        if missing:
            raise PlantError(f"plant file {path} lacks block fields {', '.join(missing)}")
        lanes = table["lanes"]
        if len(lanes) != LANES:
            raise PlantError(f"plant file {path} holds {len(lanes)} lanes, not {LANES}")
        try:
            offsets_v = [lane["offsets_v"] for lane in lanes]
            wire_delay_s = [lane["wire_delay_s"] for lane in lanes[:DQ_LANES]]
            neighbours = [lane["neighbours"] for lane in lanes]
        except KeyError as err:
            raise PlantError(f"plant file {path} has a lane without {err}") from err
        try:
            return cls(SimpleNamespace(**table["blocks"]), offsets_v, wire_delay_s, neighbours,
                       table["aggressor_offset_s"], table.get("notes"))
        except ModelError as err:
            raise PlantError(f"plant file {path}: {err}") from err

    def to_file(self, path, generator):
        body = {
            "corner": self.corner,
            "aggressor_offset_s": self.aggressor_offset_s,
            "notes": self.notes,
            "lanes": [
                {
                    "name": LANE_NAMES[lane],
                    "offsets_v": [round(float(value), 9) for value in self.offsets_v[lane]],
                    "wire_delay_s": round(float(self.wire_delay_s[lane]), 15) if lane < DQ_LANES else 0.0,
                    "neighbours": [list(pair) for pair in self.neighbours[lane]],
                }
                for lane in range(LANES)
            ],
            "blocks": {name: _plain(getattr(self.blocks, name)) for name in BLOCK_FIELDS},
        }
        text = json.dumps(body, indent=1)
        Path(path).write_text('{"generated": ' + json.dumps(generator) + ",\n" + text[1:].lstrip("\n"))

    def lane_model(self, lane):
        """The peak-distortion model of one DQ lane at the plant's own parameters."""
        if not 0 <= lane < DQ_LANES:
            raise PlantError(f"lane {lane} is not a DQ lane")
        return Model(self.blocks, neighbours=[row for _, row in self.neighbours[lane]],
                     offsets_v=self.offsets_v[lane], strobe_offsets_v=self.offsets_v[STROBE],
                     wire_delay_s=self.wire_delay_s[lane])

    def windows(self):
        """Passing windows and centre codes of every DQ lane, each trained alone."""
        result = []
        for lane in range(DQ_LANES):
            codes, windows = self.lane_model(lane).train(lane)
            result.append({"codes": codes, "windows": windows})
        return result

    # one lane's comparator, read with the line idle

    def _threshold_v(self, lane, sign, code, trim):
        model = self.model
        return model.threshold_v(sign, code, trim, self.offsets_v[lane, 0 if sign > 0 else 1])

    def comparator_high(self, lane, side, trim, rng):
        return bool(self.comparators_high([lane], side, [trim], rng)[0])

    def comparators_high(self, lanes, side, trims, rng):
        """comparator_high of several lanes on one side, drawn in the order given."""
        if side not in SIDES:
            raise PlantError(f"side must be 'p' or 'n', not {side!r}")
        for lane, trim in zip(lanes, trims, strict=True):
            if not 0 <= lane < LANES:
                raise PlantError(f"lane {lane} is outside 0..{LANES - 1}")
            if isinstance(trim, bool) or int(trim) != trim or not -15 <= trim <= 15:
                raise PlantError(f"trim {trim!r} is outside -15..15")
        sign = SIDES[side]
        trips_v = self.model.threshold_v(sign, 0, np.asarray(trims, dtype=int),
                                         self.offsets_v[np.asarray(lanes, dtype=int), 0 if sign > 0 else 1])
        return rng.normal(0.0, self.model.noise_v_rms, len(lanes)) > trips_v

    # the byte, bit by bit

    def tap_waveforms(self, dq_bits, dqs_bits):
        model = self.model
        slots = dq_bits.shape[1]
        length = slots * model.samples_per_ui + model.rise_v.size
        shift = int(round(self.aggressor_offset_s / model.step_s))
        transitions = [transitions_of(bits) for bits in dq_bits]
        waves = []
        crosstalk = {}
        for lane in range(DQ_LANES):
            wave_v = superpose(transitions[lane], model.rise_v, model.fall_v, model.samples_per_ui, length=length)
            for other, row in self.neighbours[lane]:
                if (other, row) not in crosstalk:
                    crosstalk[(other, row)] = superpose(transitions[other], model.aggressor_rise_v[row],
                                                        model.aggressor_fall_v[row], model.samples_per_ui, shift, length)
                wave_v = wave_v + crosstalk[(other, row)]
            waves.append(wave_v)
        waves.append(superpose(transitions_of(dqs_bits), model.strobe_rise_v, model.strobe_fall_v,
                               model.samples_per_ui, length=length))
        time_s = model.first_s + np.arange(length) * model.step_s
        return time_s, waves

    def _kept(self, dq_bits, dqs_bits):
        """Tap waveforms of a burst and a store for each lane's pulse candidates, kept while its bits recur."""
        key = (dq_bits.shape, dq_bits.tobytes(), dqs_bits.tobytes())
        if key not in self._bursts:
            if len(self._bursts) == KEPT_BURSTS:
                del self._bursts[next(iter(self._bursts))]
            self._bursts[key] = (*self.tap_waveforms(dq_bits, dqs_bits), [{} for _ in range(LANES)])
        return self._bursts[key]

    def receive(self, dq_bits, dqs_bits, codes, rng):
        dq_bits = np.asarray(dq_bits)
        dqs_bits = np.asarray(dqs_bits)
        if dq_bits.ndim != 2 or dq_bits.shape[0] != DQ_LANES or dq_bits.shape[1] == 0:
            raise PlantError(f"dq_bits must have shape ({DQ_LANES}, n), not {dq_bits.shape}")
        if dqs_bits.shape != (dq_bits.shape[1],):
            raise PlantError(f"dqs_bits must hold {dq_bits.shape[1]} bits, not shape {dqs_bits.shape}")
        for name, bits in (("dq_bits", dq_bits), ("dqs_bits", dqs_bits)):
            if not np.all((bits == 0) | (bits == 1)):
                raise PlantError(f"{name} must hold only 0 and 1")
        if not isinstance(codes, Codes):
            raise PlantError("codes must be a heath.plant.Codes")

        model = self.model
        time_s, waves, known = self._kept(dq_bits.astype(np.uint8), dqs_bits.astype(np.uint8))

        def noise(count):
            return rng.normal(0.0, model.noise_v_rms, count)

        def latch(lane):
            thresholds = {
                1: self._threshold_v(lane, 1, codes.threshold_up[lane], codes.trim_p[lane]),
                -1: self._threshold_v(lane, -1, codes.threshold_dn[lane], codes.trim_n[lane]),
            }
            return model.latch_edges(time_s, waves[lane], thresholds, noise, known[lane])

        strobe_s, strobe_directions = latch(STROBE)
        received = []
        for lane in range(DQ_LANES):
            data_s, data_directions = latch(lane)
            data_s = data_s + model.data_path_delay_s
            path_s = {sign: model.strobe_path_delay(sign, int(codes.delay[lane])) for sign in (1, -1)}
            clock_s = strobe_s + np.where(strobe_directions > 0, path_s[1], path_s[-1]) + self.wire_delay_s[lane]
            received.append(sample(data_s, data_directions, clock_s, model.setup_s, model.hold_s, rng))
        return received


def sample(data_s, directions, clock_s, setup_s, hold_s, rng):
    """Bits a sampler takes at each clock edge from a latch output that starts low.

    A data edge inside the clock's setup and hold window leaves the bit to the rng.
    """
    bits = np.zeros(clock_s.size, dtype=np.uint8)
    if clock_s.size == 0:
        return bits
    levels = np.concatenate(([0], (np.asarray(directions) > 0).astype(np.uint8)))
    before = np.searchsorted(data_s, clock_s, side="right")
    bits[:] = levels[before]
    if setup_s + hold_s > 0 and data_s.size:
        first = np.searchsorted(data_s, clock_s - setup_s, side="left")
        last = np.searchsorted(data_s, clock_s + hold_s, side="right")
        for index in np.flatnonzero(last > first):
            bits[index] = rng.integers(0, 2)
    return bits


def prbs_burst(bits=256, preamble=32, postamble=24, seeds=None):
    """PRBS7 on every DQ (each its own seed) after a low preamble and a word of toggling strobe."""
    if seeds is None:
        seeds = [1 + 13 * lane for lane in range(DQ_LANES)]
    if len(seeds) != DQ_LANES:
        raise PlantError(f"a burst needs {DQ_LANES} seeds, not {len(seeds)}")
    slots = preamble + 8 + bits + postamble
    dq_bits = np.zeros((DQ_LANES, slots), dtype=np.uint8)
    for lane in range(DQ_LANES):
        dq_bits[lane, preamble + 8:preamble + 8 + bits] = prbs7(bits, seeds[lane])
    dqs_bits = np.zeros(slots, dtype=np.uint8)
    dqs_bits[preamble:] = (np.arange(slots - preamble) + 1) % 2
    return dq_bits, dqs_bits, preamble


def burst_errors(received, sent, first_slot, max_lag=40):
    """Errors at the word alignment that gives the fewest, the k-th sample against slot first_slot + k - lag.

    Only alignments that compare every slot from the first to the last 1 sent count, so a
    dead lane or a missing strobe can't pass; with none of them, every bit sent is an error.
    """
    ones = np.flatnonzero(sent)
    best = sent.size
    for lag in range(-8, max_lag):
        index = first_slot + np.arange(received.size) - lag
        inside = (index >= 0) & (index < sent.size)
        if ones.size and (received.size == 0 or index[0] > ones[0] or index[-1] < ones[-1]):
            continue
        best = min(best, int(np.count_nonzero(received[inside] != sent[index[inside]])))
    return best


def sweep(plant, codes, rng, bits=256):
    """Windows that PRBS7 bursts through the plant pass, for every DQ lane, each code moved alone."""
    dq_bits, dqs_bits, first = prbs_burst(bits)

    def passed(trial):
        received = plant.receive(dq_bits, dqs_bits, trial, rng)
        return [burst_errors(received[lane], dq_bits[lane], first) == 0 for lane in range(DQ_LANES)]

    delay = np.zeros((DQ_LANES, DELAY_CODES), dtype=bool)
    for code in range(DELAY_CODES):
        trial = codes.copy()
        trial.delay[:] = code
        delay[:, code] = passed(trial)
    thresholds = {name: np.zeros((DQ_LANES, THRESHOLD_CODES), dtype=bool) for name in ("threshold_up", "threshold_dn")}
    for name, table in thresholds.items():
        for code in range(THRESHOLD_CODES):
            trial = codes.copy()
            getattr(trial, name)[:DQ_LANES] = code
            table[:, code] = passed(trial)
    return [
        {"delay": passing_window(delay[lane]),
         **{name: passing_window(table[lane], prefer_closed=False) for name, table in thresholds.items()}}
        for lane in range(DQ_LANES)
    ]


def centre_codes(plant):
    """Every lane at the centre codes that the plant file's notes hold for it."""
    centres = plant.notes.get("centres")
    if not centres or len(centres) != DQ_LANES:
        raise PlantError("the plant file holds no centre codes for its lanes")
    codes = Codes.uniform()
    for lane, entry in enumerate(centres):
        for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay"):
            getattr(codes, name)[lane] = entry[name][lane]
    for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn"):
        getattr(codes, name)[STROBE] = centres[0][name][STROBE]
    return codes


def _plain(value):
    if isinstance(value, np.ndarray):
        return _plain(value.tolist())
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (np.floating, float)):
        return float(f"{float(value):.7g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


def spine_wires_s(blocks):
    """Each bit's strobe wire from the block runs' spine: its delay less that of the bit the strobe path was measured at."""
    try:
        return spine.wire_delays_s(blocks.spine_rise_delay_s, blocks.spine_fall_delay_s)
    except (AttributeError, ValueError) as err:
        raise PlantError(f"the block runs give no strobe spine: {err}") from err


def lane_plant(blocks):
    """The plant that the lane bench trains on: zero offsets, two neighbours for every DQ, the spine's wires."""
    return BytePlant(blocks, np.zeros((LANES, 2)), spine_wires_s(blocks), lane_neighbours())


def byte_plant(blocks):
    """The byte at a corner: offsets from the comparator bench's seeds, strobe wires from the spine run."""
    raw_v = np.asarray(blocks.raw_offsets_v, dtype=float)
    if raw_v.size < 2 * LANES:
        raise PlantError(f"the block runs hold {raw_v.size} raw offsets, {2 * LANES} are needed")
    notes = {
        "offsets": "lane i takes the comparator bench's seeds 2i+1 (p) and 2i+2 (n)",
        "spine": (f"strobe wires from the block runs' spine run (heath_spine), each bit's delay to its delay line's "
                  f"input stage less DQ{spine.STROBE_BIT}'s, the mean of both strobe edges"),
    }
    return BytePlant(blocks, raw_v[:2 * LANES].reshape(LANES, 2), spine_wires_s(blocks), byte_neighbours(), notes=notes)


def corner_environment(corner):
    """Set the corner as signoff would, so that the block runs use it."""
    table = spice.corners()
    if corner not in table:
        raise PlantError(f"unknown corner {corner!r}; corners are {', '.join(table)}")
    entry = table[corner]
    os.environ.pop("SIGNOFF_HEADER", None)
    os.environ.pop("SIGNOFF_NETLIST", None)
    os.environ["SIGNOFF_CORNER"] = corner
    os.environ["SIGNOFF_PROCESS"] = entry["process"]
    os.environ["SIGNOFF_VDD"] = str(entry["vdd"])
    os.environ["SIGNOFF_TEMP"] = str(entry["temp"])
    for key, value in entry.get("params", {}).items():
        os.environ[f"SIGNOFF_{key.upper()}"] = str(value)
    return spice.corner_values()


def write(corner, workdir=None, blocks_json=None):
    corner_environment(corner)
    workdir = Path(workdir or ROOT / "build" / "dev" / "plant" / corner)
    runs = block_runs.measure(workdir)
    if blocks_json:
        runs.to_json(blocks_json)
    path = CASES / f"plant_{corner}.json"
    plant, windows = write_plant(runs, corner, path,
                                 f"generated by `python3 -m heath.plant write {corner}` from the block runs at {corner}; do not edit")
    return path, plant, windows, runs


def write_plant(runs, corner, path, generator, notes=None):
    """The byte plant of these block runs, with each lane's windows and centre codes, written to path."""
    if runs.corner != corner:
        raise PlantError(f"the block runs were made at {runs.corner}, not {corner}")
    plant = byte_plant(runs)
    plant.notes.update(notes or {})
    windows = plant.windows()
    plant.notes["windows"] = [
        {name: [window.low, window.high] for name, window in entry["windows"].items()} for entry in windows
    ]
    plant.notes["centres"] = [entry["codes"].to_dict() for entry in windows]
    plant.to_file(path, generator)
    return plant, windows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m heath.plant")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="run the block runs at a corner and write tests/cases/plant_CORNER.json")
    writer.add_argument("corner")
    writer.add_argument("--workdir")
    sweeper = commands.add_parser("sweep", help="windows that PRBS7 bursts pass through tests/cases/plant_CORNER.json")
    sweeper.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            plant = BytePlant.from_file(CASES / f"plant_{args.corner}.json")
            found = sweep(plant, centre_codes(plant), np.random.default_rng(1))
            for lane, windows in enumerate(found):
                parts = ", ".join(f"{name} {window.low}..{window.high}" if window else f"{name} none"
                                  for name, window in windows.items())
                print(f"{LANE_NAMES[lane]}: {parts}")
            return 0
        path, plant, windows, runs = write(args.corner, args.workdir)
    except (PlantError, ModelError) as err:
        print(f"plant: {err}", file=sys.stderr)
        return 1
    for lane, entry in enumerate(windows):
        parts = ", ".join(f"{name} {window.low}..{window.high}" for name, window in entry["windows"].items())
        print(f"{LANE_NAMES[lane]}: wire {plant.wire_delay_s[lane] * 1e12:.1f} ps, {parts}")
    print(f"wrote {path.relative_to(ROOT)}; block runs took {runs.cpu_s:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

