"""gm/ID and inverter delay tables of the ASAP7 devices, written to doc/tables/."""

import argparse
import csv
import math

import numpy as np

from heath.spice import ROOT, SpiceError, corner_header, corner_values, require_span, run, transient

DEVICES = ["nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
CORNERS = ["tt", "ss", "ff"]
LENGTH = "21e-9"
BOLTZMANN_OVER_Q = 8.617333e-5

TABLE_DIR = ROOT / "doc" / "tables"
RUN_DIR = ROOT / "build" / "dev" / "tables"

SWEEP_STEP_V = 1e-3
TABLE_STEP_V = 25e-3
VDS_LOW_V = 0.2

GMID_COLUMNS = [
    "vds_v", "vgs_v", "id_per_fin_a", "gm_per_fin_s", "gm_over_id_per_v",
    "gds_per_fin_s", "gm_over_gds", "cgg_per_fin_f", "ft_hz",
]

FO4_NFIN_N = 4
FO4_NFIN_P = [2, 3, 4, 5, 6]
CAP_NFIN = 2
CAP_LOADS_FF = [0.0, 1.0, 2.0, 4.0, 8.0]
DELAY_COLUMNS = [
    "vt", "corner", "nfin_n", "nfin_p", "load", "load_ff", "tpd_rise_ps", "tpd_fall_ps",
    "tpd_ps", "slew_rise_ps", "slew_fall_ps", "cin_per_fin_ff",
]

EDGE_S = 15e-12
RISE_AT_S = 50e-12
FALL_AT_S = 450e-12
STOP_S = 850e-12
MAX_STEP_S = 0.25e-12


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


# gm/ID sweep

def gmid_deck(device, corner):
    vdd = corner_values(corner)["vdd"]
    sign = -1 if device.startswith("pmos") else 1
    lines = [
        f"gm/id sweep of {device} at {corner}",
        corner_header(corner).rstrip(),
        f"Vhalf dh 0 {sign * vdd / 2:.6g}",
        f"Vlow dl 0 {sign * VDS_LOW_V:.6g}",
        "Vg g 0 0",
        f"Nhalf dh g 0 0 {device} l={LENGTH} nfin=1",
        f"Nlow dl g 0 0 {device} l={LENGTH} nfin=1",
        ".save v(g) i(vhalf) i(vlow) @nhalf[gds] @nhalf[gm] @nhalf[cgg] @nlow[gds] @nlow[gm] @nlow[cgg]",
        f".dc vg 0 {sign * vdd:.6g} {sign * SWEEP_STEP_V:.6g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dc_plot(plots):
    for plot in plots:
        if plot["__name__"].lower().startswith("dc transfer"):
            return plot
    raise SpiceError("the raw file holds no dc sweep")


def vector(plot, name):
    if name not in plot:
        raise SpiceError(f"vector {name} is missing from the {plot['__name__'] or 'unnamed'} plot")
    return np.asarray(plot[name], dtype=float)


def derivative(y, x):
    """dy/dx of a sampled curve, central differences inside and one-sided at the ends."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise SpiceError(f"cannot differentiate {y.size} points against {x.size}")
    step = np.diff(x)
    if np.any(step <= 0):
        raise SpiceError("the sweep axis is not strictly increasing")
    return np.gradient(y, x, edge_order=2)


def device_curves(plot, tag, vdd, sign):
    """Magnitudes of one device's sweep.

    gm is the model's own. Below about 1 nA the drain current is only as good as abstol
    (1 pA), so a numeric gm there is noise. Above 0.1% of the full current the numeric
    gm of the drain current must agree with the model's, which catches a sweep or a
    vector that is not what it claims to be.
    """
    vgs = sign * vector(plot, "v(g)")
    current = -sign * vector(plot, f"i(v{tag})")
    gm = vector(plot, f"@n{tag}[gm]")
    gds = vector(plot, f"@n{tag}[gds]")
    cgg = vector(plot, f"@n{tag}[cgg]")

    if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vdd) > 1e-6:
        raise SpiceError(f"sweep runs from {vgs[0]:.4g} to {vgs[-1]:.4g} V, not 0 to {vdd:.4g} V")
    if np.any(current <= 0) or np.any(gm <= 0):
        raise SpiceError(f"drain current or gm of {tag} changes sign or vanishes")

    numeric_gm = derivative(current, vgs)
    inside = current > 1e-3 * current[-1]
    error = np.abs(numeric_gm[inside] - gm[inside]) / gm[inside]
    if error.size < 10 or error.max() > 0.02:
        raise SpiceError(f"numeric gm of {tag} differs from the model's by {error.max():.1%}")

    return {"vgs": vgs, "id": current, "gm": gm, "gds": np.abs(gds), "cgg": np.abs(cgg)}


def table_grid(vdd):
    count = int(math.floor(vdd / TABLE_STEP_V + 1e-9))
    grid = [index * TABLE_STEP_V for index in range(count + 1)]
    if vdd - grid[-1] > 1e-9:
        grid.append(vdd)
    return np.array(grid)


def gmid_rows(curves, vds):
    grid = table_grid(curves["vgs"][-1])
    rows = []
    for vgs in grid:
        point = {key: float(np.interp(vgs, curves["vgs"], values)) for key, values in curves.items()}
        rows.append({
            "vds_v": vds,
            "vgs_v": vgs,
            "id_per_fin_a": point["id"],
            "gm_per_fin_s": point["gm"],
            "gm_over_id_per_v": point["gm"] / point["id"],
            "gds_per_fin_s": point["gds"],
            "gm_over_gds": point["gm"] / point["gds"],
            "cgg_per_fin_f": point["cgg"],
            "ft_hz": point["gm"] / (2 * math.pi * point["cgg"]),
        })
    return rows


def check_gmid(curves, temp_c, name):
    """Catch a sweep that ran but cannot be right."""
    ratio = curves["gm"] / curves["id"]
    limit = 1 / thermal_voltage(temp_c)
    if ratio.max() > 1.02 * limit or ratio.max() < 0.6 * limit:
        raise SpiceError(f"{name}: peak gm/ID {ratio.max():.1f}/V against kT/q limit {limit:.1f}/V")
    ft_top = curves["gm"][-1] / (2 * math.pi * curves["cgg"][-1])
    if not 50e9 < ft_top < 2e12:
        raise SpiceError(f"{name}: ft {ft_top / 1e9:.0f} GHz at full gate drive")


def gmid_table(device, corner):
    values = corner_values(corner)
    vdd = values["vdd"]
    sign = -1 if device.startswith("pmos") else 1
    name = f"gmid_{device}_{corner}"
    plots, _ = run(gmid_deck(device, corner), RUN_DIR / "gmid", name)
    plot = dc_plot(plots)

    rows = []
    for tag, vds in (("half", vdd / 2), ("low", VDS_LOW_V)):
        curves = device_curves(plot, tag, vdd, sign)
        check_gmid(curves, values["temp"], f"{name} vds={vds:g}")
        rows += gmid_rows(curves, vds)

    comment = (
        f"generated by heath/tables.py: {device} l={LENGTH} per fin at {corner} "
        f"({values['temp']:g} C and vdd {vdd:g} V) as magnitudes"
    )
    write_csv(TABLE_DIR / f"{name}.csv", comment, GMID_COLUMNS, rows)
    return rows


# inverter delay

def inverter_subckt(vt):
    return "\n".join([
        ".subckt inv a y vdd vss nn=1 np=1",
        f"Nn y a vss vss nmos_{vt} l={LENGTH} nfin={{nn}}",
        f"Np y a vdd vdd pmos_{vt} l={LENGTH} nfin={{np}}",
        ".ends inv",
    ])


def chain(label, nn, np_, load_ff=None):
    """Shaper with a fanout of four, then the stage under test with a fanout of four or a capacitor.

    Copies driven from one node switch together, so their outputs share one node that
    carries the fanout of all of them.
    """
    size = f"nn={nn} np={np_}"
    lines = [
        f"Xs_{label} in a_{label} vdd 0 inv {size}",
        f"Vq_{label} a_{label} b_{label} 0",
        f"Xdut_{label} b_{label} o_{label} vdd 0 inv {size}",
    ]
    lines += [f"Xd{k}_{label} a_{label} d_{label} vdd 0 inv {size}" for k in range(3)]
    lines += [f"Xe{k}_{label} d_{label} e_{label} vdd 0 inv {size}" for k in range(12)]
    if load_ff is None:
        lines.append(f"Vl_{label} o_{label} p_{label} 0")
        lines += [f"Xl{k}_{label} p_{label} l_{label} vdd 0 inv {size}" for k in range(4)]
        lines += [f"Xf{k}_{label} l_{label} f_{label} vdd 0 inv {size}" for k in range(16)]
    elif load_ff > 0:
        lines.append(f"Cl_{label} o_{label} 0 {load_ff:g}f")
    return lines


def delay_cases():
    cases = [(f"fo4p{np_}", FO4_NFIN_N, np_, None) for np_ in FO4_NFIN_P]
    cases += [(f"cap{index}", CAP_NFIN, CAP_NFIN, load) for index, load in enumerate(CAP_LOADS_FF)]
    return cases


def delay_deck(vt, corner):
    vdd = corner_values(corner)["vdd"]
    width = FALL_AT_S - RISE_AT_S - EDGE_S
    lines = [
        f"inverter delay of {vt} at {corner}",
        corner_header(corner).rstrip(),
        inverter_subckt(vt),
        f"Vdd vdd 0 {vdd:g}",
        f"Vin src 0 pulse(0 {vdd:g} {RISE_AT_S:g} {EDGE_S:g} {EDGE_S:g} {width:g} 1)",
        "Rin src in 50",
    ]
    for label, nn, np_, load in delay_cases():
        lines += chain(label, nn, np_, load)
    lines += [f".tran 0.05p {STOP_S:g} 0 {MAX_STEP_S:g}", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time_s, wave, level, rising, after_s):
    """First time after after_s at which wave crosses level in the given direction."""
    above = wave >= level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (time_s[1:] > after_s))
    for index in edges:
        if above[index + 1] == rising:
            x0, x1 = time_s[index], time_s[index + 1]
            y0, y1 = wave[index], wave[index + 1]
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    direction = "rising" if rising else "falling"
    raise SpiceError(f"no {direction} crossing of {level:.4g} V after {after_s:.4g} s")


def edge_charge(time_s, current, start_s, stop_s):
    inside = (time_s >= start_s) & (time_s <= stop_s)
    if inside.sum() < 10:
        raise SpiceError(f"only {inside.sum()} points between {start_s:.4g} and {stop_s:.4g} s")
    return abs(np.trapezoid(current[inside], time_s[inside]))


def measure_stage(tran, label, vdd):
    time_s = tran["time"]
    vin = tran[f"v(b_{label})"]
    vout = tran[f"v(o_{label})"]
    half = vdd / 2

    # the shaper inverts, so the stage input falls on the source's rising edge
    in_fall = crossing(time_s, vin, half, False, RISE_AT_S)
    in_rise = crossing(time_s, vin, half, True, FALL_AT_S)
    out_rise = crossing(time_s, vout, half, True, in_fall - 20e-12)
    out_fall = crossing(time_s, vout, half, False, in_rise - 20e-12)
    slew_rise = (crossing(time_s, vout, 0.8 * vdd, True, in_fall - 20e-12)
                 - crossing(time_s, vout, 0.2 * vdd, True, in_fall - 20e-12))
    slew_fall = (crossing(time_s, vout, 0.2 * vdd, False, in_rise - 20e-12)
                 - crossing(time_s, vout, 0.8 * vdd, False, in_rise - 20e-12))
    if min(out_rise - in_fall, out_fall - in_rise) <= 0:
        raise SpiceError(f"{label}: output crosses before its input")

    # gate charge over a whole edge gives the switching capacitance, Miller share included
    def capacitance(vector_name):
        current = tran[vector_name]
        rise = edge_charge(time_s, current, RISE_AT_S, FALL_AT_S - 10e-12)
        fall = edge_charge(time_s, current, FALL_AT_S, STOP_S)
        return (rise + fall) / 2 / vdd

    return {
        "tpd_rise": out_rise - in_fall,
        "tpd_fall": out_fall - in_rise,
        "slew_rise": slew_rise,
        "slew_fall": slew_fall,
        "cin": capacitance(f"i(vq_{label})"),
        "cload": capacitance(f"i(vl_{label})") if f"i(vl_{label})" in tran else None,
    }


def delay_table(vt, corner):
    vdd = corner_values(corner)["vdd"]
    name = f"delay_{vt}_{corner}"
    plots, _ = run(delay_deck(vt, corner), RUN_DIR / "delay", name)
    tran = transient(plots)
    require_span(tran["time"], STOP_S, name)

    rows = []
    for label, nn, np_, load in delay_cases():
        stage = measure_stage(tran, label, vdd)
        rows.append({
            "vt": vt,
            "corner": corner,
            "nfin_n": nn,
            "nfin_p": np_,
            "load": "fo4" if load is None else "cap",
            "load_ff": stage["cload"] * 1e15 if load is None else load,
            "tpd_rise_ps": stage["tpd_rise"] * 1e12,
            "tpd_fall_ps": stage["tpd_fall"] * 1e12,
            "tpd_ps": (stage["tpd_rise"] + stage["tpd_fall"]) * 0.5e12,
            "slew_rise_ps": stage["slew_rise"] * 1e12,
            "slew_fall_ps": stage["slew_fall"] * 1e12,
            "cin_per_fin_ff": stage["cin"] * 1e15 / (nn + np_),
        })
    return rows


def balanced_ratio(rows):
    """p/n fin ratio at which rise and fall delay of the fanout-of-four stage are equal."""
    fo4 = sorted((row for row in rows if row["load"] == "fo4"), key=lambda row: row["nfin_p"])
    ratio = np.array([row["nfin_p"] / row["nfin_n"] for row in fo4])
    skew = np.array([row["tpd_rise_ps"] - row["tpd_fall_ps"] for row in fo4])
    if not (skew[0] > 0 > skew[-1]):
        raise SpiceError(f"rise minus fall delay {skew[0]:.2f} to {skew[-1]:.2f} ps does not change sign")
    return float(np.interp(0.0, skew[::-1], ratio[::-1]))


def delay_per_ff(rows):
    """Slope of delay against load from 1 fF up. Below that the output follows the input ramp."""
    loaded = [row for row in rows if row["load"] == "cap" and row["load_ff"] >= 1.0]
    load = np.array([row["load_ff"] for row in loaded])
    delay = np.array([row["tpd_ps"] for row in loaded])
    return float(np.polyfit(load, delay, 1)[0])


# output

def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(value)
    return f"{value:.4g}"


def write_csv(path, comment, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format_value(row[column]) for column in columns])


def read_csv(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def summary_gmid(device, corner, rows):
    half = [row for row in rows if row["vds_v"] != VDS_LOW_V]
    gmid = np.array([row["gm_over_id_per_v"] for row in half])
    current = np.array([row["id_per_fin_a"] for row in half])
    ft = np.array([row["ft_hz"] for row in half])
    order = np.argsort(gmid)
    at_10 = np.interp(10.0, gmid[order], current[order]), np.interp(10.0, gmid[order], ft[order])
    print(f"{device:10s} {corner}: peak gm/ID {gmid.max():5.1f}/V, at gm/ID 10: "
          f"{at_10[0] * 1e6:6.2f} uA/fin, ft {at_10[1] / 1e9:5.0f} GHz, "
          f"ft at vdd {ft[-1] / 1e9:5.0f} GHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--tables", nargs="+", default=["gmid", "delay"], choices=["gmid", "delay"])
    args = parser.parse_args(argv)

    if "gmid" in args.tables:
        for corner in args.corners:
            for device in DEVICES:
                summary_gmid(device, corner, gmid_table(device, corner))

    if "delay" in args.tables:
        path = TABLE_DIR / "delay.csv"
        kept = [row for row in read_csv(path) if row["corner"] not in args.corners] if path.is_file() else []
        rows = []
        for corner in args.corners:
            for vt in ("lvt", "slvt"):
                table = delay_table(vt, corner)
                fo4 = next(row for row in table if row["load"] == "fo4" and row["nfin_p"] == FO4_NFIN_N)
                print(f"{vt:4s} {corner}: fo4 {fo4['tpd_ps']:5.2f} ps (rise {fo4['tpd_rise_ps']:.2f}, "
                      f"fall {fo4['tpd_fall_ps']:.2f}), cin {fo4['cin_per_fin_ff']:.3f} fF/fin, "
                      f"balanced p/n {balanced_ratio(table):.2f}, "
                      f"{CAP_NFIN}-fin inverter {delay_per_ff(table):.2f} ps/fF")
                rows += table
        rows = kept + rows
        rows.sort(key=lambda row: (row["vt"], CORNERS.index(row["corner"])))
        comment = ("generated by heath/tables.py: inverters with a fanout of four "
                   "or an ideal load capacitor")
        write_csv(path, comment, DELAY_COLUMNS, rows)


if __name__ == "__main__":
    main()
