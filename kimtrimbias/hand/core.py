import math
import re
import tempfile
from pathlib import Path

import numpy as np

from .. import ngspice
from ..layout.res_array import segment_length
from .half import HandError, read_table, size_numbers
from . import budget, figures

# CORE SIZES
# One half: Q1 follower with RE1 and a collector drop R1C, Q2 with cascode Q3, Q5 steering part of Q2's
# collector current into the input, RC and RF on the gain node, Cf across RF, Q4 follower with its own
# collector drop R4C and an HV NMOS sink. HV PMOS units inject a bias current at the cascode emitter.
# Resistors are nominal Ohm of rppd at the stated width. Bias currents are per unit at 27 C and scale
# as absolute temperature to the power bias_exponent (1 is PTAT). The DAC current is always PTAT, so
# the vst offset keeps its ratio to VT.
SIZES = {
    "rf": 645.0, "rc": 325.0, "re1": 1200.0, "r1c": 623.0, "r4c": 762.0,
    "n1": 2, "n2": 4, "n3": 2, "n5": 1, "n4": 2, "q2_units": 2, "q3_units": 1,
    "cf": 8.25e-15, "cb": 1e-12,
    "sink_units": 6, "inject_units": 14, "unit_current": 100e-6,
    "bias_exponent": 0.0, "vcas": 1.85, "rt": 2000.0, "dac_offset_units": 9, "dac_lsb": 3.24e-6,
    "replica_scale": 1, "width": 2.0, "rc_width": 5.0,
}
WHOLE = ("n1", "n2", "n3", "n5", "n4", "q2_units", "q3_units", "sink_units", "inject_units", "dac_offset_units", "replica_scale")
RESISTORS = ("rf", "rc", "re1", "r1c", "r4c", "rt")
CODES = 32
MIM_DENSITY = 1.5e-15        # F per um2, kit cap_cmim
MIM_EDGE = 40e-18            # F per um of edge
MIM_MIN_SIDE = 1.14          # um
SINK = "w=4u l=0.45u ng=2"   # HV NMOS unit of the follower sinks and their reference
INJECT = "w=2u l=0.4u ng=1"  # HV PMOS unit of the cascode-emitter bias and its reference
DAC_UNIT = "w=1u l=4u ng=1"
DAC_SWITCH = "w=2u l=0.45u ng=1"
DAC_REFERENCE_UNITS = 8
NOMINAL_KELVIN = 300.15
WIRING = budget.load()      # per-node wiring of every half in benches of the bare schematic


def check_sizes(sizes):
    checked = size_numbers(sizes, SIZES)
    for key in WHOLE:
        if checked[key] < 1 or checked[key] != int(checked[key]):
            raise HandError(f"sizes: {key} = {sizes[key]!r} must be a whole number of at least 1")
        checked[key] = int(checked[key])
    for key in ("n1", "n2", "n3", "n5", "n4", "sink_units", "inject_units"):
        if checked[key] % checked["replica_scale"]:
            raise HandError(f"sizes: {key} = {checked[key]} does not divide by the replica scale")
    for key, count in (("n2", "q2_units"), ("n3", "q3_units")):
        if checked[key] % (checked[count] * checked["replica_scale"]):
            raise HandError(f"sizes: {key} = {checked[key]} does not divide into {checked[count]} equal units")
    return checked


def rppd(name, plus, minus, ohms, width):
    try:
        length = segment_length("rppd", ohms, width)
    except ValueError as error:
        raise HandError(f"sizes: {error}") from None
    return f"x{name} {plus} {minus} 0 rppd w={width:g}u l={length:.4f}u"


def mim(name, plus, minus, farads):
    """Square cap_cmim whose area and perimeter terms give the value, on the 5 nm grid."""
    perimeter = 4 * MIM_EDGE
    side = (-perimeter + math.sqrt(perimeter ** 2 + 4 * MIM_DENSITY * farads)) / (2 * MIM_DENSITY)
    side = round(side / 0.005) * 0.005
    if side < MIM_MIN_SIDE:
        raise HandError(f"sizes: {farads:g} F needs a cap_cmim side under {MIM_MIN_SIDE} um")
    return f"x{name} {plus} {minus} cap_cmim w={side:.3f}u l={side:.3f}u"


# HALVES

def half(sizes, tag, inp, out, supply, scale=1, bias_nets=("vcas", "vst", "vbn")):
    """One half, its devices divided by scale and its resistors multiplied by it. bias_nets are the
    cascode base, the steering base and the sink gate."""
    width = sizes["width"]
    cascode, steering, sink = bias_nets
    n = {key: sizes[key] // scale for key in ("n1", "n2", "n3", "n5", "n4", "sink_units", "inject_units")}
    lines = [
        rppd(f"r1c{tag}", supply, f"c1{tag}", sizes["r1c"] * scale, width),
        mim(f"cb1{tag}", f"c1{tag}", "0", sizes["cb"] / scale),
        f"xq1{tag} c1{tag} {inp} x{tag} 0 npn13G2 Nx={n['n1']}",
        rppd(f"re{tag}", f"x{tag}", "0", sizes["re1"] * scale, width),
        *units("xq2", tag, f"y{tag} x{tag} 0 0", n["n2"], sizes["q2_units"]),
        *units("xq3", tag, f"g{tag} {cascode} y{tag} 0", n["n3"], sizes["q3_units"]),
        f"xq5{tag} {inp} {steering} y{tag} 0 npn13G2 Nx={n['n5']}",
        rppd(f"rc{tag}", supply, f"g{tag}", sizes["rc"] * scale, sizes["rc_width"]),
        rppd(f"rf{tag}", f"g{tag}", inp, sizes["rf"] * scale, width),
        mim(f"cf{tag}", f"g{tag}", inp, sizes["cf"] / scale),
        rppd(f"r4c{tag}", supply, f"c4{tag}", sizes["r4c"] * scale, width),
        mim(f"cb4{tag}", f"c4{tag}", "0", sizes["cb"] / scale),
        f"xq4{tag} c4{tag} g{tag} {out} 0 npn13G2 Nx={n['n4']}",
    ]
    lines += [f"xmi{tag}_{unit} y{tag} vbp {supply} {supply} sg13_hv_pmos {INJECT}"
              for unit in range(n["inject_units"])]
    lines += [f"xms{tag}_{unit} {out} {sink} 0 0 sg13_hv_nmos {SINK}" for unit in range(n["sink_units"])]
    return lines


def units(name, tag, nodes, nx, count):
    """Q2 and Q3 as repeated equal units, so the layout can place them in common centroid."""
    if count == 1:
        return [f"{name}{tag} {nodes} npn13G2 Nx={nx}"]
    return [f"{name}{tag}_{unit} {nodes} npn13G2 Nx={nx // count}" for unit in range(count)]


HBT_NODES = {
    # device: collector, base, emitter, with {t} for the half tag and {i} for its input
    "q1": ("c1{t}", "{i}", "x{t}"), "q2": ("y{t}", "x{t}", "0"), "q3": ("g{t}", "vcas", "y{t}"),
    "q5": ("{i}", "vst", "y{t}"), "q4": ("c4{t}", "g{t}", "{o}"),
}
HALVES = {"p": ("inp", "outp"), "n": ("inn", "outn"), "rp": ("rinp", "routp"), "rn": ("rinn", "routn")}


def core(sizes, with_replica=True):
    """Both halves on vcc and the two replica halves on vccr, with vbp shared and the replica's own
    cascode base, steering base and sink gate (vcasr, vstr, vbnr), which the bias block switches."""
    sizes = check_sizes(sizes)
    lines = []
    for tag, (inp, out) in HALVES.items():
        replica = tag.startswith("r")
        if replica and not with_replica:
            continue
        lines += half(sizes, tag, inp, out, "vccr" if replica else "vcc",
                      sizes["replica_scale"] if replica else 1,
                      REPLICA_BIAS if replica else ("vcas", "vst", "vbn"))
    return lines


REPLICA_BIAS = ("vcasr", "vstr", "vbnr")
# replica node: the core node that CAL_EN ties it to, and the name of the source between them
CAL_EN = {"vccr": ("vcc", "vccr"), "vcasr": ("vcas", "vrcas"), "vstr": ("vst", "vrst"), "vbnr": ("vbn", "vrbn")}


def replica_switch(calibrating):
    """CAL_EN high ties the replica's supply and bias to the core's, CAL_EN low holds them at VSS."""
    if calibrating:
        return [f"{source} {node} {replica} 0" for replica, (node, source) in CAL_EN.items()]
    return [f"{source} {replica} 0 0" for replica, (_, source) in CAL_EN.items()]


# BENCH BIAS
# Ideal reference currents into real HV mirror diodes, flat over temperature at the bias_exponent of
# SIZES (0), and a PTAT DAC reference; the DAC as switched HV NMOS units pulling vst down from vcas
# through RT, and the TRIM bits as ideal logic levels.

def dac_units(code):
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise HandError(f"trim code {code!r} is not a whole number from 0 to {CODES - 1}")
    return code


def bias(sizes, corner, code, delta=None):
    """Bench bias. A given delta replaces the DAC and RT by an ideal vst = vcas - delta, for sizing only."""
    sizes = check_sizes(sizes)
    scale = (corner.temp + 273.15) / NOMINAL_KELVIN
    unit = sizes["unit_current"] * scale ** sizes["bias_exponent"]
    reference = sizes["dac_lsb"] * DAC_REFERENCE_UNITS * scale
    lines = [
        "vcc vcc 0 {vdd}",
        "vcas vcasin 0 " + f"{sizes['vcas']:g}",
        "vmcas vcasin vcas 0",
        f"iref_n vcc vbn {unit:.6g}",
        f"xmbn vbn vbn 0 0 sg13_hv_nmos {SINK}",
        f"iref_p vbp 0 {unit:.6g}",
        f"xmbp vbp vbp vcc vcc sg13_hv_pmos {INJECT}",
        f"iref_d vcc vbd {reference:.6g}",
    ]
    if delta is not None:
        return lines + [f"vdelta vcas vst {delta:g}"]
    lines += [f"xmbd{index} vbd vbd 0 0 sg13_hv_nmos {DAC_UNIT}" for index in range(DAC_REFERENCE_UNITS)]
    lines.append(rppd("rt", "vcas", "vst", sizes["rt"], sizes["width"]))
    units = sizes["dac_offset_units"] + dac_units(code)
    for index in range(sizes["dac_offset_units"] + CODES - 1):
        gate = "vcc" if index < units else "0"
        lines += [f"xsw{index} vst {gate} d{index} 0 sg13_hv_nmos {DAC_SWITCH}",
                  f"xdac{index} d{index} vbd 0 0 sg13_hv_nmos {DAC_UNIT}"]
    return lines


def nodeset(sizes, corner, replica=True, delta=None, calibrating=False):
    """Starting levels from VBE alone, a fallback where the seeded start fails. The replica halves
    sit at VSS unless they calibrate."""
    vbe = 0.85 - 0.00095 * (corner.temp - 27)
    # never on a node that a voltage source drives, which crashes ngspice
    levels = {"vbn": 1.1, "vbp": corner.vdd - 1.2}
    if delta is None:
        levels["vst"] = sizes["vcas"] - 0.1
    for tag, (inp, out) in HALVES.items():
        if tag.startswith("r") and not (replica and calibrating):
            continue
        levels.update({inp: 2 * vbe, f"x{tag}": vbe, f"y{tag}": sizes["vcas"] - vbe, f"g{tag}": 2 * vbe + 0.05,
                       out: vbe + 0.05, f"c1{tag}": corner.vdd - 0.4, f"c4{tag}": corner.vdd - 0.4})
    return ".nodeset " + " ".join(f"v({node})={level:.3f}" for node, level in levels.items())


LEVEL = re.compile(r"^([\w.]+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$", re.M)
DRIVEN = {"vcc", "vccr", "vcasin", "vcas", "vst", "vcasr", "vstr", "vbnr"}


HBT_LINE = re.compile(r"\snpn13g2\s", re.IGNORECASE)  # an extraction writes the model in lower case


def cold_levels(text, skip=(), leak=False):
    """A .nodeset of every node level of a bench (its lines without a control block), solved with the
    self-heating of every npn13G2 off. Started from zero, the self-heated op often ends in NaN through
    an HBT's thermal node, and then every homotopy ngspice tries fails too."""
    lines = [line + " selft=0" if HBT_LINE.search(line) else line for line in text.split("\n")]
    if leak:
        lines.append(LEAK)
    with tempfile.TemporaryDirectory(prefix="core-seed-") as folder:
        ngspice.run("\n".join(lines + [".control", "op", "print all", ".endc", ".end", ""]), folder=folder)
        found = LEVEL.findall((Path(folder) / "deck.out").read_text())
    levels = [(node, level) for node, level in found if node not in skip]
    if not levels:
        raise ngspice.SimulationError("the op without self-heating printed no node levels")
    return ".nodeset " + " ".join(f"v({node})={float(level):.7g}" for node, level in levels)


def seeded(arguments, leak):
    text = bench(**dict(arguments, control="", start=None))
    return cold_levels(text.partition("\n.control\n")[0], DRIVEN, leak)


# STARTS
# A leak of 1e8 Ohm from every node helps the op at -40 C converge, but it also drains the DAC reference
# and lowers the DAC current by about 1.5 % at tt. It is therefore added to the seed run only and never to
# a measured deck. Without it, the VBE nodeset and the bare start often fail at the cold corners.
# The last start keeps a floor of 1e12 Ohm in the measured deck, 1e4 times above the leak, where a
# few points with the wiring budget (Q2's emitter resistor and heavy steering at passive_fast_cold)
# find no operating point at all. It drains about 1 pA a volt, a millionth of the DAC current.
LEAK = ".option rshunt=1e8"
FLOOR = ".option rshunt=1e12"
STARTS = (
    lambda arguments: seeded(arguments, leak=True),
    lambda arguments: seeded(arguments, leak=False),
    lambda arguments: nodeset(arguments["sizes"], arguments["corner"], arguments["replica"], arguments["delta"],
                              arguments["calibrating"]),
    lambda arguments: "",
    lambda arguments: seeded(arguments, leak=True) + "\n" + FLOOR,
)


def solve(make, folder=None):
    """Runs the deck of each start in turn until one converges, and notes which one did."""
    errors = []
    for start in range(len(STARTS)):
        try:
            result = ngspice.run(make(start), folder=folder)
        except ngspice.SimulationError as error:
            errors.append(str(error)[-160:])
            continue
        result["start"] = start
        return result
    raise ngspice.SimulationError(f"no start converged: {errors}")


def as_budget(wiring):
    """A bench's wiring: a budget, a capacitance in F on each input, gain node and output, or none."""
    if isinstance(wiring, budget.Budget):
        return wiring
    return budget.uniform(wiring) if wiring else None


def schematic_text(path, wiring):
    """The tia_core subcircuit of the schematic, with the bench's wiring cut in inside it."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"no schematic at {path}")
    lines = path.read_text().splitlines()
    allowance = as_budget(wiring)
    if allowance is None:
        return lines
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "tia_core"]]
    if not starts:
        raise HandError(f"{path.name}: no .subckt tia_core")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends") and index > starts[0]]
    if not ends:
        raise HandError(f"{path.name}: no .ends")
    inside = [line for line in lines[starts[0] + 1:ends[0]]]
    devices = [index for index, line in enumerate(inside) if line[:1] in ("x", "X")]
    changed, added = budget.apply([inside[index] for index in devices], allowance, "vss")
    for index, line in zip(devices, changed):
        inside[index] = line
    return lines[:starts[0] + 1] + inside + added + lines[ends[0]:]


SCHEMATIC_PORTS = "inp inn outp outn rinp rinn routp routn vcc vccr vcas vst vbp vbn vcasr vstr vbnr 0"
TOP_NODES = ("vbn", "vbp", "vst", "vcas", "vccr", "vcasr", "vstr", "vbnr",
             "inp", "inn", "outp", "outn", "rinp", "rinn", "routp", "routn")


def bench(sizes, corner, code, control, wiring=WIRING, ical=0.0, replica=True, delta=None, start=0,
          schematic=None, calibrating=False):
    """Bench of the core at a trim code. With a schematic file, its tia_core stands in for the built halves.
    calibrating is CAL_EN: the replica halves draw current only while it is high."""
    if schematic is not None and not replica:
        raise HandError("a schematic bench always holds the replica halves")
    if calibrating and not replica:
        raise HandError("a bench without the replica halves cannot calibrate")
    arguments = {"sizes": sizes, "corner": corner, "code": code, "wiring": wiring, "ical": ical,
                 "replica": replica, "delta": delta, "schematic": schematic, "calibrating": calibrating}
    start_line = "" if start is None else STARTS[start](arguments)
    if schematic is not None and start_line.startswith(".nodeset") and "xcore." not in start_line:
        start_line = start_line.replace("v(", "v(xcore.")
        for node in TOP_NODES:
            start_line = start_line.replace(f"v(xcore.{node})", f"v({node})")
    lines = ["* kimtrimbias core bench", corner.header(), start_line]
    lines += bias(sizes, corner, code, delta)
    if schematic is None:
        allowance = as_budget(wiring)
        devices = core(sizes, replica)
        if allowance is not None:
            halves = budget.HALVES if replica else {tag: budget.HALVES[tag] for tag in ("p", "n")}
            devices, added = budget.apply(devices, allowance, "0", halves)
            devices += added
        lines += devices
    else:
        lines += schematic_text(schematic, wiring) + [f"xcore {SCHEMATIC_PORTS} tia_core"]
    lines += [
        "iin inn inp dc 0 ac 1",
        "cpdp inp 0 {cpd}", "cpdn inn 0 {cpd}",
        "clp outp 0 {cload}", "cln outn 0 {cload}",
    ]
    if replica:
        lines.append(f"ical rinn rinp dc {ical:g}")
        lines += replica_switch(calibrating)
        if not calibrating:
            lines = idle_replica(lines)
    return "\n".join(lines + [".control", control, ".endc", ".end", ""])


REPLICA_NETS = ({f"{node}{tag}" for node in ("c1", "x", "y", "g", "c4") for tag in ("rp", "rn")}
                | {"rinp", "rinn", "routp", "routn"} | set(REPLICA_BIAS))


def idle_replica(lines):
    """Self-heating off in every replica HBT while CAL_EN is low. They carry no current then, so they
    heat nothing, and the VBIC thermal node of an unbiased HBT with an emitter resistor turns NaN."""
    idle = []
    for line in lines:
        words = line.split()
        if len(words) > 4 and HBT_LINE.search(line) and words[0][:1] in ("x", "X") and any(
                word.split("__")[0].lower() in REPLICA_NETS for word in words[1:4]):
            line += " selft=0"
        idle.append(line)
    return idle


# MEASUREMENTS

def op_control(sizes, replica=True, schematic=None):
    prefix = "" if schematic is None else "xcore."
    lines = ["op", "let power = (-i(vcc) - i(vcas)) * v(vcc)"]
    names = ["power"]
    if replica:
        lines.append("let replica_current = i(vccr)")
        names.append("replica_current")
    for tag in HALVES if replica else ("p", "n"):
        inp, out = HALVES[tag]
        for device, nodes in HBT_NODES.items():
            collector, _, emitter = (inside(node.format(t=tag, i=inp, o=out), prefix) for node in nodes)
            name = f"vce_{device}{tag}"
            lines.append(f"let {name} = v({collector})" + ("" if emitter == "0" else f" - v({emitter})"))
            names.append(name)
    lines += ["let vst_level = v(vst)", "let vcas_level = v(vcas)", "let vout_p = v(outp)", "let vin_p = v(inp)"]
    names += ["vst_level", "vcas_level", "vout_p", "vin_p"]
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    return "\n".join(lines)


def inside(node, prefix):
    ports = ("0", "vcc") + TOP_NODES
    return node if node in ports else prefix + node


def operating(sizes, corner, code, replica=True, delta=None, schematic=None, calibrating=False, wiring=WIRING):
    figures_ = solve(lambda start: bench(sizes, corner, code, op_control(sizes, replica, schematic),
                                         wiring=wiring, replica=replica, delta=delta, start=start,
                                         schematic=schematic, calibrating=calibrating))
    vce = {name[4:]: value for name, value in figures_.items() if name.startswith("vce_")}
    if len(vce) != (len(HALVES) if replica else 2) * len(HBT_NODES):
        raise HandError(f"operating point: {len(vce)} HBT voltages printed")
    replica_mw = figures_["replica_current"] * corner.vdd * 1e3 if replica else 0.0
    return {"power_mw": figures_["power"] * 1e3, "replica_mw": replica_mw,
            "vce": vce, "vce_max_v": max(vce.values()), "vst": figures_["vst_level"],
            "vcas": figures_["vcas_level"], "vout": figures_["vout_p"], "vin": figures_["vin_p"]}


AC_START, AC_STOP, AC_POINTS = 1e7, 2e11, 100


def response(sizes, corner, code, wiring=WIRING, replica=True, delta=None, schematic=None, calibrating=False):
    control = "\n".join([
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let zd = v(outp) - v(outn)",
        "let points = length(frequency)", "print points",
        "set wr_singlescale", "set wr_vecnames", "wrdata ac.txt zd",
    ])
    with tempfile.TemporaryDirectory(prefix="core-") as folder:
        solve(lambda start: bench(sizes, corner, code, control, wiring, replica=replica, delta=delta,
                                  start=start, schematic=schematic, calibrating=calibrating), folder)
        header, data = read_table(Path(folder) / "ac.txt")
    if len(header) != 3:
        raise HandError(f"ac.txt: expected frequency and a complex zd, got {header}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def noise(sizes, corner, code, stop, wiring=WIRING, replica=True, delta=None, schematic=None, calibrating=False):
    count = max(2, int(stop // figures.half.NOISE_STEP))
    step = figures.half.NOISE_STEP
    control = "\n".join([
        f"noise v(outp,outn) iin lin {count} {step:g} {count * step:g}",
        "setplot noise1", "let points = length(frequency)", "print points",
        "set wr_singlescale", "set wr_vecnames", "wrdata noise.txt inoise_spectrum",
    ])
    with tempfile.TemporaryDirectory(prefix="core-") as folder:
        solve(lambda start: bench(sizes, corner, code, control, wiring, replica=replica, delta=delta,
                                  start=start, schematic=schematic, calibrating=calibrating), folder)
        header, data = read_table(Path(folder) / "noise.txt")
    return data[:, 0], data[:, 1]


def replica_zt(sizes, corner, code, ical, schematic=None, wiring=WIRING):
    """Replica DC transimpedance from ICAL at plus and minus its value, in dBOhm, with CAL_EN high."""
    levels = []
    for sign in (1, -1):
        control = "op\nlet vrep = v(routp) - v(routn)\nprint vrep"
        levels.append(solve(lambda start: bench(sizes, corner, code, control, wiring=wiring, ical=sign * ical,
                                                start=start, schematic=schematic, calibrating=True))["vrep"])
    # inverting, like the core: current into RINP pulls ROUTP down
    slope = (levels[1] - levels[0]) / (2 * ical)
    if slope <= 0:
        raise HandError(f"replica: differential output rises with ICAL ({-slope:g} Ohm)")
    return 20 * math.log10(slope)


def spot_zt(sizes, corner, code, replica=True, delta=None, schematic=None, wiring=WIRING, calibrating=False):
    """Differential transimpedance at 1 GHz alone, in dBOhm."""
    control = f"ac lin 1 {figures.REFERENCE:g} {figures.REFERENCE:g}\nlet zt = vdb(outp, outn)\nprint zt"
    return solve(lambda start: bench(sizes, corner, code, control, wiring=wiring, replica=replica, delta=delta,
                                     start=start, schematic=schematic, calibrating=calibrating))["zt"]


def characterise(sizes, corner, code, wiring=WIRING, with_noise=True, replica=True, delta=None, schematic=None,
                 calibrating=False):
    frequency, zd = response(sizes, corner, code, wiring, replica, delta, schematic, calibrating)
    result = {"zt_db": 20 * math.log10(figures.spot(frequency, zd, figures.REFERENCE)),
              "bw_ghz": figures.bandwidth(frequency, zd) / 1e9, "peaking_db": figures.peaking(frequency, zd)}
    if with_noise:
        grid, density = noise(sizes, corner, code, result["bw_ghz"] * 1e9, wiring, replica, delta, schematic,
                              calibrating)
        result["irn_pa"] = figures.rms_average(grid, density, result["bw_ghz"] * 1e9) * 1e12
    return result
