"""The comparators held at their trip points in the receiver, for the model's thresholds, trim, noise and offsets."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from heath import offset, rxload, spice
from heath.block_deck import ROOT, BlockError, deck, finite_array

TRIM_CODES = (-8, 8)
NOISE_BAND_HZ = (1e6, 1e12)
NOISE_NODE = "o3"
NOISE_NETWORK = ("Cac", "Rac", "Ccm_hold", "Cref_up", "Cref_dn", "Cw_tap_ac", "Cw_cm", "Cw_ref_up", "Cw_ref_dn")
RAW_OFFSET_SEEDS = range(1, 19)


# at code 0 and zero mismatch both comparators of the idle receiver sit within 0.2 mV of
# their trip points, where Newton cycles through their gain (ff with the passives 20% high
# found no operating point). The DAC runs hold both trips this far above with the trims, as
# a positive threshold does, which moves the references by a few nanovolts of gate current.
DAC_RUN_TRIM = 8


def dac_runs(workdir, vdd_v):
    """Code-0 threshold and step of both DACs inside the receiver, at zero mismatch."""
    settings = rxload.RxCodes(trim_p=DAC_RUN_TRIM, trim_n=DAC_RUN_TRIM, threshold_up=15, threshold_dn=15)
    body = [
        "Vpad pad_src 0 {vdd/2}", "Rpad pad_src pad 75", "Vclr clr 0 {vdd}",
        rxload.receiver_line("rx", "pad", settings, clr="clr", sck="0", sckb="vdd_rx", out="rx", vdd="vdd_rx",
                             vss="0", high="vdd_codes", low="0", trim_high="vdd", clamp="0").rstrip(),
        rxload.disabled_driver_line("rx", "pad", vdd="vdd", vss="0").rstrip(),
    ]
    text = deck("threshold dac", body, ("slice/rx.sp",), ".dc Vcodes 0 {vdd} {vdd}")
    plots, _ = spice.run(text, workdir, "dac")
    sweep = plots[0]
    if sweep["v(xrx.cm)"].size != 2:
        raise BlockError("the DAC sweep did not give codes 0 and 15")
    up_v = sweep["v(xrx.ref_up)"] - sweep["v(xrx.cm)"]
    dn_v = sweep["v(xrx.cm)"] - sweep["v(xrx.ref_dn)"]
    return {
        "dac_zero_up_v": float(up_v[0]), "dac_zero_dn_v": float(dn_v[0]),
        "dac_step_up_v": float(up_v[1] - up_v[0]) / 15, "dac_step_dn_v": float(dn_v[1] - dn_v[0]) / 15,
    }


def comparator_body(trims, inputs):
    """rxbias and both DACs at code 0, with comparator P at each trim code on its own bias output.

    inputs gives the line that sets each comparator's input, inp{index} against cm.
    """
    if len(trims) > 2:
        raise BlockError("rxbias has two comparator bias outputs")
    body = [
        "Xbias cm ibias0 ibias1 ibias2 ibias3 vdd 0 rxbias",
        "Xdac_up cm ref_up 0 0 0 0 ibias2 vdd 0 thdac_up",
        "Xdac_dn cm ref_dn 0 0 0 0 ibias3 vdd 0 thdac_dn",
        "Vmid mid 0 {vdd/2}",
    ]
    for index, trim in enumerate(trims):
        rails = rxload.trim_nets(trim, "vdd", "0")
        body.append(inputs.format(index=index))
        body.append(f"Xcomp{index} inp{index} cm {rails} ibias{index} out{index} vdd 0 comparator")
        body.append(f"Cload{index} out{index} 0 1f")
    for index in range(len(trims), 2):
        body.append(f"Ndummy{index} ibias{index} ibias{index} 0 0 nmos_lvt l=21e-9 nfin=4")
    return body


# each comparator's input is driven from its own output in negative feedback, so one
# operating point settles it at its trip point. A .dc sweep through the trip point needs
# many Newton iterations a point because of the comparator's gain.
TRIP_LOOP = "Efeedback{index} inp{index} cm out{index} mid -1"


def trip_points(workdir, trims, vdd_v, name):
    """Input offset of comparator P at each trim code, at the operating point of a feedback loop."""
    text = deck("comparator trip points", comparator_body(trims, TRIP_LOOP), (), ".op")
    plots, _ = spice.run(text, workdir, name)
    point = plots[0]
    trips_v = []
    for index, trim in enumerate(trims):
        residual_v = abs(float(point[f"v(out{index})"][0]) - vdd_v / 2)
        if residual_v > 0.1 * vdd_v:
            raise BlockError(f"comparator at trim {trim:+d} settled {residual_v:.3f} V from mid-rail, off its trip point")
        trips_v.append(float(point[f"v(inp{index})"][0] - point["v(cm)"][0]))
    return trips_v


def trim_step_v(codes, trips_v):
    """Least-squares slope of trip point against signed trim code."""
    codes = finite_array(codes, "trim codes")
    trips_v = finite_array(trips_v, "trip points")
    if codes.size != trips_v.size or codes.size < 2 or np.ptp(codes) == 0:
        raise BlockError("a trim step needs trip points at two different codes at least")
    slope, _ = np.polyfit(codes, trips_v, 1)
    return float(slope)


def trim_run(workdir, vdd_v):
    """Trim step, fitted through the trip points at the trim codes of TRIM_CODES."""
    return trim_step_v(TRIM_CODES, trip_points(workdir, TRIM_CODES, vdd_v, "trim"))


def integrated_noise_v(freq_hz, output_density_v, input_density_v):
    """Input-referred rms noise: output noise integrated over the sweep, over the gain at its low end."""
    freq_hz = finite_array(freq_hz, "freq_hz")
    output_v = finite_array(output_density_v, "output noise density")
    input_v = finite_array(input_density_v, "input noise density")
    if not freq_hz.size == output_v.size == input_v.size or freq_hz.size < 10:
        raise BlockError("the noise sweep needs at least 10 points of frequency, output and input density")
    if np.any(np.diff(freq_hz) <= 0) or freq_hz[0] <= 0:
        raise BlockError("noise frequencies must be positive and rising")
    if np.any(output_v < 0) or np.any(input_v <= 0):
        raise BlockError("noise densities must be positive")
    gain = output_v[0] / input_v[0]
    total_v = math.sqrt(float(np.sum((output_v[1:] ** 2 + output_v[:-1] ** 2) * np.diff(freq_hz)) / 2))
    return total_v / gain


def run_spectrum(text, workdir, name):
    """Run a .noise deck and return its spectrum plot.

    spice.run writes only the last plot, which for .noise holds the integrals, so this run
    asks for the spectrum plot by name. The log gets the same checks as spice.run's.
    """
    body = re.sub(r"(?im)^\s*\.end\s*$", "", text.rstrip())
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spice.spiceinit())
    raw_path = workdir / f"{name}.raw"
    raw_path.unlink(missing_ok=True)
    control = f".control\nset filetype=binary\nrun\nsetplot noise1\nwrite {raw_path.name}\nquit\n.endc\n"
    (workdir / f"{name}.sp").write_text(body + "\n" + control + ".end\n")
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (workdir / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode}; see {workdir / name}.log")
    for line in text.splitlines():
        if not line.startswith("Circuit:") and any(pattern.search(line) for pattern in spice.FATAL_PATTERNS):
            raise BlockError(f"ngspice: {line.strip()} (see {workdir / name}.log)")
    if re.search(r"(?i)using klu", text):
        raise BlockError("the noise run used KLU, which gives wrong .noise results")
    for plot in spice.read_raw(raw_path):
        if "onoise_spectrum" in plot and "inoise_spectrum" in plot:
            return plot
    raise BlockError(f"{raw_path} holds no noise spectrum")


def receiver_network(netlist=None):
    """Coupling, reference and wire capacitors of the receiver, with Rac returned to acbias."""
    netlist = Path(netlist) if netlist is not None else ROOT / "slice" / "rx.sp"
    try:
        text = netlist.read_text()
    except OSError as err:
        raise BlockError(f"{netlist}: {err}") from err
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in NOISE_NETWORK:
            if len(words) != 4:
                raise BlockError(f"{netlist}: cannot read {line.strip()!r}")
            found[words[0]] = words
    missing = [name for name in NOISE_NETWORK if name not in found]
    if missing:
        raise BlockError(f"{netlist} has no {', '.join(missing)}")
    if found["Rac"][1:3] != ["tap_ac", "cm"]:
        raise BlockError(f"{netlist}: Rac no longer runs from tap_ac to cm")
    found["Rac"][2] = "acbias"
    return [" ".join("0" if word == "vss" else word for word in found[name]) for name in NOISE_NETWORK]


def noise_body(bias):
    """Both comparators at trim 0 on rxbias and the DACs at code 0, inside the receiver's network."""
    rails = rxload.trim_nets(0, "vdd", "0")
    return [
        "Xbias cm ibias0 ibias1 ibias2 ibias3 vdd 0 rxbias",
        "Xdac_up cm ref_up 0 0 0 0 ibias2 vdd 0 thdac_up",
        "Xdac_dn cm ref_dn 0 0 0 0 ibias3 vdd 0 thdac_dn",
        "Vmid mid 0 {vdd/2}",
        "Vpad pad 0 {vdd/2}",
        bias,
        f"Xcomp_p tap_ac ref_up {rails} ibias0 outp vdd 0 comparator",
        f"Xcomp_n ref_dn tap_ac {rails} ibias1 outn vdd 0 comparator",
        "Cload_p outp 0 1f",
        "Cload_n outn 0 1f",
        *receiver_network(),
    ]


def noise_spectrum(workdir, vdd_v, sign):
    """Frequency, output and input-referred noise density of comparator P (sign +1) or N (-1).

    The pad is held by an ideal source, so Rac's kT/C and the reference networks are seen as
    in the receiver. The input is set to the comparator's trip point by a source in series
    with Rac, whose value a loop from the comparator's own output finds first. The noise is
    read at o3, the last linear stage, because the output buffer's narrow band at mid-rail
    would hide most of it. The run uses Sparse.
    """
    label, out = ("p", "outp") if sign > 0 else ("n", "outn")
    loop = deck("receiver trip point", noise_body(f"Efeedback acbias cm {out} mid {-sign}"), (), ".op")
    plots, _ = spice.run(loop, workdir, f"noise_trip_{label}")
    point = plots[0]
    residual_v = abs(float(point[f"v({out})"][0]) - vdd_v / 2)
    if residual_v > 0.1 * vdd_v:
        raise BlockError(f"comparator {label.upper()} settled {residual_v:.3f} V from mid-rail, off its trip point")
    trip_v = float(point["v(acbias)"][0] - point["v(cm)"][0])

    low_hz, high_hz = NOISE_BAND_HZ
    body = noise_body(f"Vtrip acbias cm dc {trip_v:.9g} ac 1")
    text = deck("receiver noise", body, (), f".noise v(xcomp_{label}.{NOISE_NODE}) Vtrip dec 20 {low_hz:g} {high_hz:g}")
    plot = run_spectrum(text, workdir, f"noise_{label}")
    return np.real(plot["frequency"]), np.abs(plot["onoise_spectrum"]), np.abs(plot["inoise_spectrum"])


def noise_run(workdir, vdd_v):
    """The larger input-referred noise of the two comparators, which the model takes for both."""
    return max(integrated_noise_v(*noise_spectrum(workdir, vdd_v, sign)) for sign in (1, -1))


def raw_offsets(workdir, seeds=RAW_OFFSET_SEEDS):
    """Raw offset of comparator P at each of the comparator bench's fixed seeds, in seed order.

    This is the dearest part of the block runs (about 2.5 CPU seconds a seed), so a caller
    may run it once a corner and hand the values to blocks.measure().
    """
    bench = offset.OffsetBench(spice.corner_header(), spice.cell_netlist(), workdir)
    return np.array([bench.trip(seed, 0) for seed in seeds])
