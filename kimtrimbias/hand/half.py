import math
import tempfile
from pathlib import Path

import numpy as np

from .. import ngspice
from ..layout.res_array import SHEET, segment_length

# HALF CIRCUIT SIZES
# Resistors are given in nominal Ohm and drawn as kit rppd of the given width (um). The drawn length
# follows from the typical sheet resistance, so a resistor corner moves the value as silicon would.
STATIC = {
    "rf": 550.0, "rc": 180.0, "re1": 800.0, "rq1": 0.0,
    "n1": 1, "n2": 4, "n3": 4, "vcas": 1.85,
    "cw_in": 5e-15, "cw_out": 5e-15, "cw_y": 5e-15, "width": 2.0,
}

RPPD_HEADS = 2 * SHEET["rppd"]["rz"] * 1e6  # Ohm um, both heads together
RPPD_AREA_CAP = 90e-18       # F per um2 of each head region
RPPD_PERIMETER_CAP = 25e-18  # F per um of each head region
BYPASS = 1e-6          # F, Q1 collector bypass when rq1 is used

HBTS = ("q1", "q2", "q3")
RESISTORS = ("rf", "rc", "re1")
INSTANCE = ("vbe", "vbc", "ic", "ib", "gm", "go", "gpi", "gmu", "gx",
            "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
MODEL = ("rbx", "re", "rcx", "rci", "rbp", "rs", "cbeo", "cbco",
         "xrbx", "xre", "xrcx", "xrci", "xrbp", "xrs", "tnom", "kfn", "afn", "bfn")
RESISTOR_OP = ("r_dc", "a1", "p1", "ibody", "leff_um", "weff_um")
RESISTOR_FLICKER = ("kfn", "afn", "bfn")


class HandError(Exception):
    pass


def size_numbers(sizes, keys):
    """Every size as a finite number that is not negative, with exactly the given keys."""
    if not isinstance(sizes, dict):
        raise HandError(f"sizes must be a dict, got {type(sizes).__name__}")
    missing = sorted(set(keys) - set(sizes))
    unknown = sorted(set(sizes) - set(keys))
    if missing or unknown:
        raise HandError(f"sizes: missing {missing}, unknown {unknown}")
    checked = {}
    for key, value in sizes.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise HandError(f"sizes: {key} = {value!r} is not a number") from None
        if not math.isfinite(number) or number < 0:
            raise HandError(f"sizes: {key} = {value!r} must be finite and not negative")
        checked[key] = number
    return checked


def check_sizes(sizes):
    checked = size_numbers(sizes, STATIC)
    for key in ("n1", "n2", "n3"):
        if checked[key] < 1 or checked[key] != int(checked[key]):
            raise HandError(f"sizes: {key} = {sizes[key]!r} must be a whole number of emitters")
        checked[key] = int(checked[key])
    width = checked["width"]
    for key in ("rf", "rc", "re1") + (("rq1",) if checked["rq1"] else ()):
        if checked[key] <= RPPD_HEADS / width:
            raise HandError(f"sizes: {key} = {sizes[key]!r} Ohm is below the heads of a {width:g} um rppd")
    return checked


def rppd_length(ohms, width):
    # the length the resistor array would draw, so hand, bench and layout agree
    try:
        return segment_length("rppd", ohms, width)
    except ValueError as error:
        raise HandError(f"sizes: {error}") from None


def rppd(name, plus, minus, ohms, width):
    return f"x{name} {plus} {minus} 0 rppd w={width:g}u l={rppd_length(ohms, width):.4f}u"


# DECKS

def netlist(sizes):
    sizes = check_sizes(sizes)
    width = sizes["width"]
    collector = "c1" if sizes["rq1"] else "vcc"
    lines = [
        "vcc vcc 0 {vdd}",
        "iin 0 in dc 0 ac 1",
        "cpd in 0 {cpd}",
        "cl out 0 {cload}",
        rppd("rf", "out", "in", sizes["rf"], width),
        f"xq1 {collector} in x 0 npn13G2 Nx={sizes['n1']}",
        rppd("re1", "x", "0", sizes["re1"], width),
        f"xq2 y x 0 0 npn13G2 Nx={sizes['n2']}",
        f"xq3 out cas y 0 npn13G2 Nx={sizes['n3']}",
        f"vcas cas 0 {sizes['vcas']:g}",
        rppd("rc", "vcc", "out", sizes["rc"], width),
    ]
    if sizes["rq1"]:
        lines += [rppd("rq1", "vcc", "c1", sizes["rq1"], width), f"cq1 c1 0 {BYPASS:g}"]
    for name, node in (("cw_in", "in"), ("cw_out", "out"), ("cw_y", "y")):
        if sizes[name]:
            lines.append(f"c{name.replace('_', '')} {node} 0 {sizes[name]:g}")
    return "\n".join(lines)


def deck(sizes, corner, control):
    return "\n".join([
        "* kimtrimbias half circuit",
        corner.header(),
        netlist(sizes),
        ".control",
        "op",
        control,
        ".endc",
        ".end",
        "",
    ])


def hbt_lets(label, instance):
    """ngspice lets for one npn13G2 instance (x name) under the label used in the printed names."""
    lines = [f"let {label}_{name} = @q.{instance}.qnpn13g2[{name}]" for name in INSTANCE]
    lines += [f"let {label}_m_{name} = @{instance}:npn13g2_nx_vbic[{name}]" for name in MODEL]
    lines += [f"let {label}_dtemp = v({instance}.t)",
              f"let {label}_rsub = @r.{instance}.rsub[resistance]",
              f"let {label}_csub = @c.{instance}.csub[capacitance]"]
    return lines


def rppd_lets(label, instance):
    lines = [f"let {label}_{name} = @n.{instance}.nr1[{name}]" for name in RESISTOR_OP]
    lines += [f"let {label}_m_{name} = @{instance}:res_rppd[{name}]" for name in RESISTOR_FLICKER]
    return lines


def prints(lines):
    names = [line.split()[1] for line in lines if line.startswith("let ")]
    return [f"print {' '.join(names[start:start + 8])}" for start in range(0, len(names), 8)]


def op_control():
    lines = []
    for device in HBTS:
        lines += hbt_lets(device, f"x{device}")
    for resistor in RESISTORS:
        lines += rppd_lets(resistor, f"x{resistor}")
    return "\n".join(lines + prints(lines))


# OPERATING POINT

def operating_point(sizes, corner):
    """One op of the half circuit: per-device small-signal values as the kit models have them."""
    figures = ngspice.run(deck(sizes, corner, op_control()))
    return parse_op(figures, sizes, corner)


def taker(figures):
    def take(name):
        if name not in figures:
            raise HandError(f"operating point: ngspice printed no {name}")
        return figures[name]
    return take


def hbt_values(take, label, temperature):
    values = {name: take(f"{label}_{name}") for name in INSTANCE}
    model = {name: take(f"{label}_m_{name}") for name in MODEL}
    values["dtemp"] = take(f"{label}_dtemp")
    values["rsub"] = take(f"{label}_rsub")
    values["csub"] = take(f"{label}_csub")
    # The self-heated device runs above ambient, and ngspice scales the ohmic resistances with it.
    ratio = (temperature + values["dtemp"]) / (model["tnom"] + 273.15)
    for name, exponent in (("rbx", "xrbx"), ("re", "xre"), ("rcx", "xrcx"),
                           ("rci", "xrci"), ("rbp", "xrbp"), ("rs", "xrs")):
        values[name] = model[name] * ratio ** model[exponent]
    for name in ("cbeo", "cbco", "kfn", "afn", "bfn"):
        values[name] = model[name]
    values["rbi"] = 1.0 / values["gx"]
    values["rb"] = values["rbx"] + values["rbi"]
    values["rpi"] = 1.0 / values["gpi"]
    values["beta"] = values["ic"] / values["ib"]
    values["cbe_total"] = values["cbe"] + values["cbex"] + values["cbeo"]
    values["cbc_total"] = values["cbc"] + values["cbcx"] + values["cbep"] + values["cbco"]
    return values


def rppd_values(take, label):
    values = {name: take(f"{label}_{name}") for name in RESISTOR_OP}
    for name in RESISTOR_FLICKER:
        values[name] = take(f"{label}_m_{name}")
    values["ohms"] = values["r_dc"]
    # Kit rppd puts its parasitic capacitance at both heads, from each end to the substrate.
    values["cend"] = RPPD_AREA_CAP * values["a1"] * 1e12 + RPPD_PERIMETER_CAP * values["p1"] * 1e6
    return values


def parse_op(figures, sizes, corner):
    take = taker(figures)
    temperature = corner.temp + 273.15
    devices = {device: hbt_values(take, device, temperature) for device in HBTS}
    resistors = {resistor: rppd_values(take, resistor) for resistor in RESISTORS}
    return {"devices": devices, "resistors": resistors, "temperature": temperature,
            "sizes": check_sizes(sizes), "cpd": corner.cpd, "cload": corner.cload, "corner": corner.name}


# SIMULATED FIGURES

AC_START = 1e7
AC_STOP = 2e11
AC_POINTS = 200        # per decade
NOISE_STEP = 1e7       # Hz, linear grid from 10 MHz


def read_table(path):
    if not path.is_file():
        raise HandError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    data = np.loadtxt(rows[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise HandError(f"{path.name}: {data.shape} does not match its header {header}")
    return header, data


def simulate(sizes, corner, control, table):
    with tempfile.TemporaryDirectory(prefix="hand-") as folder:
        figures = ngspice.run(deck(sizes, corner, control), folder=folder)
        return figures, read_table(Path(folder) / table)


def ac_response(sizes, corner):
    """Transimpedance V(out)/I(in) of the half from ngspice .ac, log grid 10 MHz to 200 GHz."""
    control = "\n".join([
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let points = length(frequency)",
        "print points",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata ac.txt v(out)",
    ])
    _, (header, data) = simulate(sizes, corner, control, "ac.txt")
    if len(header) != 3:
        raise HandError(f"ac.txt: expected frequency and a complex v(out), got {header}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def noise_grid(stop):
    count = max(2, int(math.floor(stop / NOISE_STEP)))
    return NOISE_STEP * np.arange(1, count + 1)


def noise_spectrum(sizes, corner, stop):
    """Input-referred noise current density (A/rtHz) from ngspice .noise on a 10 MHz step grid."""
    grid = noise_grid(stop)
    control = "\n".join([
        f"noise v(out) iin lin {len(grid)} {grid[0]:g} {grid[-1]:g}",
        "setplot noise1",
        "let points = length(frequency)",
        "print points",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata noise.txt inoise_spectrum onoise_spectrum",
    ])
    _, (header, data) = simulate(sizes, corner, control, "noise.txt")
    if header[1:] != ["inoise_spectrum", "onoise_spectrum"]:
        raise HandError(f"noise.txt: unexpected columns {header}")
    return data[:, 0], data[:, 1]
