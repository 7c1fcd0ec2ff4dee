"""Junction areas and perimeters of cells/junction.inc and the capacitance that the FinFET model applies."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from heath import spice

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "junctions.rst"
CORNER = "tt"
FREQ_HZ = 1e9

# nmos_lvt devices of the record: total fins and fingers
DEVICES = ((1, 1), (8, 1), (96, 12))

# the cards set no CJS or CJSWS, so BSIM-CMG's own defaults apply
CJS_F_PER_M2 = 5e-4
CJSWS_F_PER_M = 5e-10

# layout figures of cells/junction.inc, for the known answers
FIN_PITCH_M = 27e-9
SHARED_M = 54e-9 - 20e-9
END_M = 25e-9


class JunctionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Junction:
    fins: int
    fingers: int
    source_area_m2: float
    drain_area_m2: float
    source_perimeter_m: float
    drain_perimeter_m: float
    drain_zero_bias_f: float = math.nan
    drain_reverse_vdd_f: float = math.nan

    @property
    def drain_default_f(self):
        """Zero-bias junction capacitance of the drain from the model's default CJS and CJSWS."""
        return CJS_F_PER_M2 * self.drain_area_m2 + CJSWS_F_PER_M * self.drain_perimeter_m


def strips(fingers):
    """Source and drain strips, each as (ends, shared)."""
    source = fingers // 2 + 1
    drain = (fingers + 1) // 2
    source_ends = 2 - fingers % 2
    drain_ends = fingers % 2
    return (source_ends, source - source_ends), (drain_ends, drain - drain_ends)


def area_m2(fins_a_finger, ends, shared):
    return fins_a_finger * FIN_PITCH_M * (ends * END_M + shared * SHARED_M)


def perimeter_m(fins_a_finger, ends, shared):
    return fins_a_finger * (ends * (2 * END_M + FIN_PITCH_M) + shared * 2 * SHARED_M)


def expected(fins, fingers):
    """Areas and perimeters by hand, as cells/junction.inc derives them."""
    if fins % fingers:
        raise JunctionError(f"{fins} fins do not split into {fingers} fingers")
    per_finger = fins // fingers
    source, drain = strips(fingers)
    return Junction(fins, fingers, area_m2(per_finger, *source), area_m2(per_finger, *drain),
                    perimeter_m(per_finger, *source), perimeter_m(per_finger, *drain))


def deck(header, devices=DEVICES):
    """Each device twice at each drain bias, with its junction terms and with them at zero, gate, source and bulk at 0 V."""
    lines = ["* junction capacitance of nmos_lvt from the functions of cells/junction.inc", header]
    for fins, fingers in devices:
        junctions = f"asej={{jas({fins},{fingers})}} adej={{jad({fins},{fingers})}} " \
                    f"psej={{jps({fins},{fingers})}} pdej={{jpd({fins},{fingers})}}"
        for bias, level in (("zero", "0"), ("vdd", "{vdd}")):
            for kind, terms in (("with", junctions), ("without", "asej=0 adej=0 psej=0 pdej=0")):
                name = f"{kind}_{bias}_{fins}_{fingers}"
                lines.append(f"Vd_{name} d_{name} 0 dc {level} ac 1")
                lines.append(f"N_{name} d_{name} 0 0 0 nmos_lvt l=21e-9 nfin={fins} {terms}")
    lines.append(f".ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


SCALES = {"jas": 1e18, "jad": 1e18, "jps": 1e9, "jpd": 1e9}


def functions_deck(devices=DEVICES):
    """An operating point whose node voltages are the four functions of each device, in nm2 and nm."""
    lines = ["* junction functions of cells/junction.inc", f".include {spice.JUNCTIONS}"]
    for fins, fingers in devices:
        for name, scale in SCALES.items():
            lines.append(f"V_{name}_{fins}_{fingers} {name}_{fins}_{fingers} 0 dc {{{name}({fins},{fingers})*{scale:g}}}")
            lines.append(f"R_{name}_{fins}_{fingers} {name}_{fins}_{fingers} 0 1e6")
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def read_functions(plot, devices=DEVICES):
    """Areas in m2 and perimeters in m of each device, from the operating point."""
    junctions = {}
    for fins, fingers in devices:
        values = []
        for name, scale in SCALES.items():
            key = f"v({name}_{fins}_{fingers})"
            if key not in plot:
                key = f"{name}_{fins}_{fingers}"
            if key not in plot:
                raise JunctionError(f"the operating point holds no {name}_{fins}_{fingers}")
            value = float(np.atleast_1d(plot[key])[0].real) / scale
            if not math.isfinite(value) or value <= 0:
                raise JunctionError(f"{name}({fins},{fingers}) is {value}")
            values.append(value)
        junctions[fins, fingers] = values
    return junctions


def capacitance_f(current, freq_hz=FREQ_HZ):
    """Capacitance that a 1 V ac source sees from the imaginary part of its current."""
    current = np.atleast_1d(np.asarray(current))
    if current.size != 1:
        raise JunctionError(f"{current.size} ac points, not one")
    return abs(current[0].imag) / (2 * math.pi * freq_hz)


def drain_capacitance(plot, fins, fingers):
    """Junction capacitance of the drain at zero bias and at VDD, with less without the terms."""
    figures = []
    for bias in ("zero", "vdd"):
        values = {}
        for kind in ("with", "without"):
            key = f"i(vd_{kind}_{bias}_{fins}_{fingers})"
            alternative = f"vd_{kind}_{bias}_{fins}_{fingers}#branch"
            if key in plot:
                values[kind] = capacitance_f(plot[key])
            elif alternative in plot:
                values[kind] = capacitance_f(plot[alternative])
            else:
                raise JunctionError(f"the ac run holds no current of vd_{kind}_{bias}_{fins}_{fingers}")
        figures.append(values["with"] - values["without"])
    return figures


def measure(workdir, corner=CORNER, devices=DEVICES):
    plots, _ = spice.run(functions_deck(devices), workdir, "functions")
    functions = read_functions(plots[0], devices)

    header = spice.corner_header(corner)
    plots, _ = spice.run(deck(header, devices), workdir, "capacitance")
    ac = next((plot for plot in plots if plot["__name__"].lower().startswith("ac")), None)
    if ac is None:
        raise JunctionError("the raw file holds no ac analysis")
    junctions = []
    for fins, fingers in devices:
        zero_f, reverse_f = drain_capacitance(ac, fins, fingers)
        junctions.append(Junction(fins, fingers, *functions[fins, fingers], zero_f, reverse_f))
    return junctions


def check(junctions):
    """The functions must give the hand derivation of every device."""
    for found in junctions:
        hand = expected(found.fins, found.fingers)
        for name in ("source_area_m2", "drain_area_m2", "source_perimeter_m", "drain_perimeter_m"):
            if not math.isclose(getattr(found, name), getattr(hand, name), rel_tol=1e-9):
                raise JunctionError(f"{found.fins} fins, {found.fingers} fingers: {name} is "
                                    f"{getattr(found, name):.4g} against {getattr(hand, name):.4g} by hand")
        if not found.drain_zero_bias_f > 0 or not found.drain_reverse_vdd_f > 0:
            raise JunctionError(f"{found.fins} fins: the drain junction capacitance is not positive")
        if not found.drain_reverse_vdd_f < found.drain_zero_bias_f:
            raise JunctionError(f"{found.fins} fins: reverse bias does not lower the junction capacitance")


def print_figures(junctions):
    for found in junctions:
        tag = f"{found.fins}fin_{found.fingers}nf"
        print(f"asej_{tag}_nm2 = {found.source_area_m2 * 1e18:.6g}")
        print(f"adej_{tag}_nm2 = {found.drain_area_m2 * 1e18:.6g}")
        print(f"psej_{tag}_nm = {found.source_perimeter_m * 1e9:.6g}")
        print(f"pdej_{tag}_nm = {found.drain_perimeter_m * 1e9:.6g}")
        print(f"cdj_zero_{tag}_af = {found.drain_zero_bias_f * 1e18:.6g}")
        print(f"cdj_vdd_{tag}_af = {found.drain_reverse_vdd_f * 1e18:.6g}")


def rst(junctions, corner=CORNER):
    vdd = spice.corner_values(corner)["vdd"]
    out = [".. generated by heath/junction.py (make junctions); do not edit", "",
           f"The areas and perimeters are those that the functions of cells/junction.inc give, read from an operating point "
           f"of ngspice. "
           f"The capacitances come from one ac run at {corner} ({FREQ_HZ / 1e9:g} GHz) of each nmos_lvt device with "
           f"its gate, source and bulk at 0 V, as the drain's capacitance with the four junction terms less the same "
           f"device's with them at zero, at a drain bias of 0 V and of {vdd:g} V. The last column is "
           f"CJS times the drain area plus CJSWS times its perimeter at the model's defaults "
           f"(5e-4 F/m2 and 5e-10 F/m), which the model cards leave in place.", "",
           ".. list-table:: Junctions of nmos_lvt devices (make junctions)", "   :header-rows: 1", ""]
    header = ["Fins, fingers", "Source area (nm2)", "Drain area (nm2)", "Source perimeter (nm)",
              "Drain perimeter (nm)", "Drain junction at 0 V (aF)", f"Drain junction at {vdd:g} V reverse (aF)",
              "Defaults, zero bias (aF)"]
    body = [[f"{found.fins}, {found.fingers}", f"{found.source_area_m2 * 1e18:.0f}", f"{found.drain_area_m2 * 1e18:.0f}",
             f"{found.source_perimeter_m * 1e9:.0f}", f"{found.drain_perimeter_m * 1e9:.0f}",
             f"{found.drain_zero_bias_f * 1e18:.2f}", f"{found.drain_reverse_vdd_f * 1e18:.2f}",
             f"{found.drain_default_f * 1e18:.2f}"] for found in junctions]
    for cells in [header, *body]:
        out += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="junction areas and the model's junction capacitance at tt")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "junctions"))
    parser.add_argument("--output", default=str(RECORD))
    args = parser.parse_args()
    junctions = measure(args.workdir)
    check(junctions)
    print_figures(junctions)
    Path(args.output).write_text(rst(junctions))


if __name__ == "__main__":
    try:
        main()
    except (JunctionError, spice.SpiceError) as err:
        sys.exit(f"junction: {err}")
