"""Bits that the plant files give for fixed-seed bursts, kept so that a faster plant can be held to them.

Run `python3 tests/plant_record.py` to write tests/cases/plant_bits.json.
"""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from heath import plant  # noqa: E402
from heath.model import DELAY_CODES, THRESHOLD_CODES, TRIM_RANGE  # noqa: E402

CASES = ROOT / "tests" / "cases"
RECORD = CASES / "plant_bits.json"
CORNERS = ("tt", "ss", "ff")
DQ_LANES = plant.DQ_LANES
STROBE = plant.STROBE


def bursts():
    """A training burst, a short one, one with a late strobe and a gap, and random data under a toggling strobe."""
    training = plant.prbs_burst(256, 32)[:2]
    short = plant.prbs_burst(128, 9, 32)[:2]

    dq, dqs = plant.prbs_burst(64, 20)[:2]
    dqs = dqs.copy()
    dqs[60:70] = dqs[59]

    rng = np.random.default_rng(2024)
    noisy = rng.integers(0, 2, (DQ_LANES, 200), dtype=np.uint8)
    noisy[:, :12] = 0
    toggling = np.zeros(200, dtype=np.uint8)
    toggling[12:190] = (np.arange(178) + 1) % 2
    return {"training": training, "short": short, "gap": (dq, dqs), "random": (noisy, toggling)}


def clipped(value, low, high):
    return int(min(max(value, low), high))


def code_sets(channel):
    """Centre codes and codes at and just past the edges of every lane's windows."""
    centre = plant.centre_codes(channel)
    windows = channel.notes["windows"]
    sets = {"centre": centre}

    for label, pick in (("delay_low", lambda w: w[0]), ("delay_high", lambda w: w[1]),
                        ("delay_below", lambda w: w[0] - 1), ("delay_above", lambda w: w[1] + 1)):
        codes = centre.copy()
        for lane in range(DQ_LANES):
            codes.delay[lane] = clipped(pick(windows[lane]["delay"]), 0, DELAY_CODES - 1)
        sets[label] = codes
    for code in (0, DELAY_CODES - 1):
        codes = centre.copy()
        codes.delay[:] = code
        sets[f"delay_{code}"] = codes

    for name in ("threshold_up", "threshold_dn"):
        for label, shift in (("low", 0), ("below", -1)):
            codes = centre.copy()
            for lane in range(DQ_LANES):
                getattr(codes, name)[lane] = clipped(windows[lane][f"dq_{name}"][0] + shift, 0, THRESHOLD_CODES - 1)
            getattr(codes, name)[STROBE] = clipped(windows[0][f"dqs_{name}"][0] + shift, 0, THRESHOLD_CODES - 1)
            sets[f"{name}_{label}"] = codes
        for code in (0, THRESHOLD_CODES - 1):
            codes = centre.copy()
            getattr(codes, name)[:] = code
            sets[f"{name}_{code}"] = codes

    for shift in (-2, 2):
        codes = centre.copy()
        codes.trim_p = np.clip(codes.trim_p + shift, *TRIM_RANGE)
        codes.trim_n = np.clip(codes.trim_n - shift, *TRIM_RANGE)
        sets[f"trim_{shift:+d}"] = codes
    codes = centre.copy()
    codes.trim_p[:] = TRIM_RANGE[0]
    codes.trim_n[:] = TRIM_RANGE[1]
    sets["trim_rails"] = codes

    codes = plant.Codes.uniform()
    codes.delay[:] = [clipped(entry["coarse"][0] + lane % 3, 0, DELAY_CODES - 1) for lane, entry in enumerate(windows)]
    sets["coarse"] = codes
    return sets


def plants(corner):
    channel = plant.BytePlant.from_file(CASES / f"plant_{corner}.json")
    yield "byte", channel
    if corner == "tt":
        lane = plant.BytePlant(channel.blocks, np.zeros((plant.LANES, 2)), np.zeros(DQ_LANES), plant.lane_neighbours())
        lane.notes = channel.notes
        yield "lane", lane


def cases():
    """(name, plant, dq, dqs, [codes of each burst]) in a fixed order; each case draws from its own seed."""
    patterns = bursts()
    names = list(patterns)
    for corner in CORNERS:
        for kind, channel in plants(corner):
            sets = code_sets(channel)
            for index, (label, codes) in enumerate(sets.items()):
                if kind == "lane" and index % 4:
                    continue
                pattern = names[index % len(names)]
                yield f"{corner}/{kind}/{label}/{pattern}", channel, *patterns[pattern], [codes]
            chain = [sets[label] for label in ("centre", "delay_below", "threshold_up_below", "trim_+2", "delay_above")]
            yield f"{corner}/{kind}/chain/training", channel, *patterns["training"], chain


def seed(name):
    return sum((index + 1) * ord(character) for index, character in enumerate(name))


def run(channel, dq, dqs, chain, name):
    """Received bits of every burst, packed, and the next draw of the rng, which counts its draws."""
    rng = np.random.default_rng(seed(name))
    results = []
    for codes in chain:
        received = channel.receive(dq, dqs, codes, rng)
        results.append([[int(bits.size), np.packbits(bits).tobytes().hex()] for bits in received])
    return {"bursts": results, "next_draw": int(rng.integers(0, 2**62))}


def main():
    record = {name: run(channel, dq, dqs, chain, name) for name, channel, dq, dqs, chain in cases()}
    text = json.dumps(record, separators=(",", ":"))
    RECORD.write_text('{"generated":"generated by `python3 tests/plant_record.py` from heath.plant; do not edit",\n'
                      + text[1:] + "\n")
    print(f"wrote {RECORD.relative_to(ROOT)} with {len(record)} cases")


if __name__ == "__main__":
    main()
