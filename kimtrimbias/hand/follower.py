import math
import tempfile
from pathlib import Path

import numpy as np

from .. import ngspice
from . import budget, core, model
from .half import HandError, hbt_lets, hbt_values, prints, read_table, rppd_lets, rppd_values, taker
from .model import BOLTZMANN, CHARGE

HBTS = ("q1", "q2", "q3", "q5", "q4")
RESISTORS = {"rf": "xrfp", "rc": "xrcp", "re1": "xrep", "r1c": "xr1cp", "r4c": "xr4cp", "rt": "xrt"}
CAPACITORS = {"cf": "xcfp", "cb1": "xcb1p", "cb4": "xcb4p"}
MOSFETS = {
    # label: first unit in half p, kit subcircuit, unit geometry, unit count in the sizes
    "mp": ("xmip_0", "sg13_hv_pmos", core.INJECT, "inject_units"),
    "mn": ("xmsp_0", "sg13_hv_nmos", core.SINK, "sink_units"),
}
MOS_OP = ("gm", "gmb", "gds", "gjd", "gjs", "cgg", "cgd", "cgb", "cdd", "cdg", "cdb", "cbb", "cbd", "cbg",
          "cgsol", "cgdol", "cjd", "cjs", "sid", "sig", "cigid", "sfl", "sidedge", "sfledge", "tk", "rg",
          "sdint", "ide", "vgs", "vds", "lp_rg", "lp_rbulk", "lp_rwell", "lp_rjund", "lp_rjuns", "lp_rse", "lp_rde",
          "lp_cox", "lp_cgbov", "lp_fnt", "lp_ef")
MOS_RESISTORS = ("rbulk", "rwell", "rjund", "rjuns")
SIG_FREQUENCY = 1e3  # Hz, PSP reports the induced gate noise at this frequency


# OPERATING POINT

UNITS = {"q2": "q2_units", "q3": "q3_units"}  # HBTs drawn as repeated equal units
SCALED_UP = ("ic", "ib", "gm", "go", "gpi", "gmu", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "cbeo",
             "cbco", "csub", "cbe_total", "cbc_total")
SCALED_DOWN = ("rbx", "re", "rcx", "rci", "rbp", "rs", "rsub", "rbi", "rb", "rpi")


def first_unit(device, sizes):
    return f"x{device}p_0" if sizes.get(UNITS.get(device), 1) > 1 else f"x{device}p"


def parallel(values, count):
    """One HBT standing for count equal units in parallel."""
    merged = dict(values)
    for name in SCALED_UP:
        merged[name] = values[name] * count
    for name in SCALED_DOWN:
        merged[name] = values[name] / count
    # flicker noise power adds over the units, each at 1/count of the current
    merged["kfn"] = values["kfn"] * count ** (1 - values["afn"])
    return merged


def op_control(sizes, replica=True):
    lines = []
    for device in HBTS:
        lines += hbt_lets(device, first_unit(device, sizes))
    for label, instance in RESISTORS.items():
        lines += rppd_lets(label, instance)
    for label, instance in CAPACITORS.items():
        lines.append(f"let {label}_capacitance = @c.{instance}.c1[capacitance]")
    for label, (instance, subcircuit, *_) in MOSFETS.items():
        lines += mos_lets(label, instance, subcircuit)
    return "\n".join([core.op_control(sizes, replica)] + lines + prints(lines))


def mos_lets(label, instance, subcircuit):
    # the kit subcircuit holds one PSP instance named after it
    return [f"let {label}_{name} = @n.{instance}.n{subcircuit}[{name}]" for name in MOS_OP]


def operating_point(sizes, corner, code, wiring=None, replica=True, calibrating=False):
    """One op of the core bench: small-signal values of half p and the bench's own DC figures."""
    sizes = core.check_sizes(sizes)
    core.dac_units(code)
    wiring = core.WIRING if wiring is None else wiring
    control = op_control(sizes, replica)
    printed = core.solve(lambda start: core.bench(sizes, corner, code, control, wiring, replica=replica,
                                                  start=start, calibrating=calibrating))
    return parse_op(printed, sizes, corner, code, wiring, replica and calibrating)


def mosfet_values(take, label, units):
    values = {name: take(f"{label}_{name}") for name in MOS_OP}
    if values["sdint"] != 1:
        raise HandError(f"{label}: source and drain are interchanged at this bias")
    if values["lp_rse"] or values["lp_rde"]:
        raise HandError(f"{label}: source or drain series resistance is not in the hand model")
    if values["sidedge"] or values["sfledge"]:
        raise HandError(f"{label}: edge transistor noise is not in the hand model")
    if values["rg"] <= 0 or values["sig"] <= 0 or values["sid"] <= 0:
        raise HandError(f"{label}: gate resistance or channel noise is not positive")
    mult = values["lp_rg"] / values["rg"]
    if abs(mult - round(mult)) > 1e-6 or round(mult) < 1:
        raise HandError(f"{label}: finger count {mult:g} from the gate resistance is not whole")
    mult = float(round(mult))
    for name in MOS_RESISTORS:
        if values[f"lp_{name}"] <= 0:
            raise HandError(f"{label}: {name} is collapsed, which the hand model does not handle")
        values[name] = values[f"lp_{name}"] / mult
    values["mult"] = mult
    values["units"] = units
    values["ef"] = values["lp_ef"]
    values["cgbov"] = values["lp_cgbov"] * mult
    values["nt"] = values["lp_fnt"] * 4 * BOLTZMANN * values["tk"]
    # PSP's CGeff is COX times velocity saturation, poly depletion and quantum corrections that it
    # does not report. We take the oxide capacitance of one finger for it. Only the pole of the
    # NOI node depends on this choice, because sig fixes CGeff^2 mig.
    values["cgeff"] = values["lp_cox"]
    omega = 2 * math.pi * SIG_FREQUENCY
    a = (omega * values["cgeff"]) ** 2
    product = mult * values["nt"] * a
    # smaller root of sig a mig^2 - M nt a mig + sig = 0, from sig = M nt a mig / (1 + a mig^2)
    discriminant = product ** 2 - 4 * values["sig"] ** 2 * a
    if discriminant <= 0:
        raise HandError(f"{label}: sig = {values['sig']:g} gives no induced gate noise resistance")
    values["mig"] = 2 * values["sig"] / (product + math.sqrt(discriminant))
    root_sid = math.sqrt(values["sid"] / mult)
    values["migid"] = values["cigid"] * root_sid / math.sqrt(values["nt"] / values["mig"])
    return values


def parse_op(printed, sizes, corner, code, wiring=None, replica=False):
    """replica says whether the replica halves drew current, as they do only with CAL_EN high."""
    take = taker(printed)
    wiring = core.as_budget(core.WIRING if wiring is None else wiring) or budget.Budget()
    sizes = core.check_sizes(sizes)
    temperature = corner.temp + 273.15
    vce = {device: take(f"vce_{device}p") for device in HBTS}
    return {
        "topology": "follower",
        "devices": {device: parallel(hbt_values(take, device, temperature), sizes.get(UNITS.get(device), 1))
                    for device in HBTS},
        "resistors": {label: rppd_values(take, label) for label in RESISTORS},
        "capacitors": {label: take(f"{label}_capacitance") for label in CAPACITORS},
        "mosfets": {label: mosfet_values(take, label, sizes[count]) for label, (*_, count) in MOSFETS.items()},
        "temperature": temperature, "sizes": sizes, "code": code, "vdd": corner.vdd, "replica": replica,
        "cpd": corner.cpd, "cload": corner.cload, "wiring": wiring, "corner": corner.name,
        "ngspice": {"power_mw": take("power") * 1e3, "vce": vce, "vce_max_v": max(vce.values())},
    }


# DC ESTIMATE

DC_STEPS = 50


def dc_estimate(point):
    """Hand DC levels of one half, every HBT VCE and the supply power of the core bench.

    Taken from the op: the junction VBE (vbe, between the internal base and emitter) and the current
    gain of each HBT, its ohmic emitter and base resistances, and the rppd values at the corner.
    Computed here: the bias currents from the sizes with their temperature scaling, vst from the DAC current
    and the Q5 base currents through RT, the split of the cascode current between Q3 and Q5, the node
    levels, the VCEs and the power. Self-heating is left out of the Q3 and Q5 split, and the mirrors
    are taken as exact.
    """
    sizes, devices = point["sizes"], point["devices"]
    ohms = {name: values["ohms"] for name, values in point["resistors"].items()}
    vdd, vcas = point["vdd"], sizes["vcas"]
    thermal = BOLTZMANN * point["temperature"] / CHARGE
    ptat = point["temperature"] / core.NOMINAL_KELVIN
    unit = sizes["unit_current"] * ptat ** sizes["bias_exponent"]
    inject, sink = sizes["inject_units"] * unit, sizes["sink_units"] * unit
    dac = (sizes["dac_offset_units"] + core.dac_units(point["code"])) * sizes["dac_lsb"] * ptat
    reference = sizes["dac_lsb"] * core.DAC_REFERENCE_UNITS * ptat
    # main halves plus replica halves at 1/replica_scale of the current, in units of one main half
    halves = 2 * (1 + 1 / sizes["replica_scale"]) if point["replica"] else 2
    beta = {name: devices[name]["beta"] for name in HBTS}
    alpha = {name: value / (value + 1) for name, value in beta.items()}

    def ohmic(name, emitter):
        return emitter * devices[name]["re"] + emitter / (beta[name] + 1) * devices[name]["rb"]

    def vbe(name, emitter):
        return devices[name]["vbe"] + ohmic(name, emitter)

    wiring = point["wiring"]
    feedback = ohms["rf"] + wiring.ohms("rf_gain") + wiring.ohms("rf_input")

    # FOLLOWER
    emitter = {"q4": sink}

    # LOOP
    emitter.update({"q1": 0.0, "q2": 0.0, "q3": 0.0, "q5": 0.0})
    for _ in range(DC_STEPS):
        x = vbe("q2", emitter["q2"]) + wiring.ohms("q2_emitter") * emitter["q2"]
        level_in = x + vbe("q1", emitter["q1"]) + wiring.ohms("q1_emitter") * emitter["q1"]
        emitter["q1"] = x / ohms["re1"] + emitter["q2"] / (beta["q2"] + 1)
        base_1 = emitter["q1"] / (beta["q1"] + 1)
        base_4 = emitter["q4"] / (beta["q4"] + 1)
        vst = vcas - ohms["rt"] * (dac + halves * emitter["q5"] / (beta["q5"] + 1))
        # Q3 and Q5 share the emitter node y, so their junctions differ by vcas - vst less the ohmic drops
        split = (sizes["n5"] / sizes["n3"]) * math.exp(
            -(vcas - vst - ohmic("q3", emitter["q3"]) + ohmic("q5", emitter["q5"])) / thermal)
        # gain node: RC feeds Q3, RF (into Q1's base and Q5's collector) and Q4's base
        collector_3 = ((vdd - level_in - feedback * base_1 - ohms["rc"] * (base_1 + base_4))
                       / (feedback * split + ohms["rc"] * (1 + split)))
        if collector_3 <= 0:
            raise HandError(f"dc estimate: no collector current left for Q3 ({collector_3:g} A)")
        emitter["q3"] = collector_3 / alpha["q3"]
        emitter["q5"] = split * collector_3 / alpha["q5"]
        # the HV PMOS units inject into y, so Q2 carries the cascode current and the injection
        emitter["q2"] = (emitter["q3"] + emitter["q5"] + inject) / alpha["q2"]
    gain = level_in + feedback * (base_1 + split * collector_3)

    # LEVELS AND VCE
    y = vcas - vbe("q3", emitter["q3"])
    out = gain - vbe("q4", emitter["q4"])
    collector_1 = vdd - ohms["r1c"] * alpha["q1"] * emitter["q1"]
    collector_4 = vdd - ohms["r4c"] * alpha["q4"] * emitter["q4"]
    # as the bench reads them, across the nets and so across any budget resistor at an emitter
    vce = {"q1": collector_1 - x, "q2": y, "q3": gain - y, "q5": level_in - y, "q4": collector_4 - out}

    # POWER
    half_current = ((vdd - gain) / ohms["rc"] + alpha["q1"] * emitter["q1"] + alpha["q4"] * emitter["q4"]
                    + inject)
    cascode_bias = dac + halves * (emitter["q3"] / (beta["q3"] + 1) + emitter["q5"] / (beta["q5"] + 1))
    power = vdd * (halves * half_current + 2 * unit + reference + cascode_bias)
    replica = vdd * (halves - 2) * half_current
    return {"power_mw": power * 1e3, "replica_mw": replica * 1e3, "vce": vce, "vce_max_v": max(vce.values()),
            "vin": level_in, "vout": out, "vst": vst, "gain": gain,
            "ic": {name: alpha[name] * current for name, current in emitter.items()}}


# MOS UNIT NOISE
# One HV PMOS and one HV NMOS unit at the core's bias, each drain held by a source through an
# ammeter, and ngspice .noise of the sum of both drain currents. The same two units in the hand
# model give the same sum, so PSP's noise network is checked apart from the core, where its
# share of the input noise is small.

UNIT_NOISE = (1e8, 1e11, 10)  # Hz start, stop, points per decade


def unit_bench(point, corner, control):
    source = {"mp": point["vdd"], "mn": 0.0}
    sign = {"mp": -1.0, "mn": 1.0}  # PSP reports vgs and vds of a PMOS as positive
    lines = ["* kimtrimbias MOS unit noise", corner.header()]
    for label, (_, subcircuit, geometry, _) in MOSFETS.items():
        values = point["mosfets"][label]
        gate = source[label] + sign[label] * values["vgs"]
        drain = source[label] + sign[label] * values["vds"]
        lines += [f"vs{label} s{label} 0 {source[label]:.6g}", f"vg{label} g{label} 0 {gate:.6g} ac 1",
                  f"vd{label} a{label} 0 {drain:.6g}", f"va{label} a{label} d{label} 0",
                  f"x{label} d{label} g{label} s{label} s{label} {subcircuit} {geometry}"]
    lines += ["hmp hp 0 vamp 1", "hmn hsum hp vamn 1"]
    return "\n".join(lines + [".control", control, ".endc", ".end", ""])


def unit_noise(point, corner):
    """Drain noise density (A/rtHz) of one PMOS and one NMOS unit, from ngspice and from the hand model."""
    start, stop, points = UNIT_NOISE
    lets = []
    for label, (_, subcircuit, *_) in MOSFETS.items():
        lets += mos_lets(label, f"x{label}", subcircuit)
    control = "\n".join(["op"] + lets + prints(lets) + [
        f"noise v(hsum) vgmp dec {points} {start:g} {stop:g}",
        "setplot noise1", "set wr_singlescale", "set wr_vecnames", "wrdata noise.txt onoise_spectrum"])
    with tempfile.TemporaryDirectory(prefix="units-") as folder:
        printed = ngspice.run(unit_bench(point, corner, control), folder=folder)
        _, data = read_table(Path(folder) / "noise.txt")
    take = taker(printed)
    units = {label: mosfet_values(take, label, 1) for label in MOSFETS}
    return {"frequency": data[:, 0], "ngspice": data[:, 1], "printed": printed,
            "hand": unit_model(units, data[:, 0])}


_UNIT_TOPOLOGY = []


def unit_topology():
    """Hand network of one PMOS and one NMOS unit, drains shorted, output the sum of both drain currents."""
    if not _UNIT_TOPOLOGY:
        network = model.Network(("out", "dp", "dn") + tuple(f"{label}.{node}" for label in model.MOSFETS
                                                            for node in model.MOS_INTERNAL))
        for label, drain in (("mp", "dp"), ("mn", "dn")):
            model.mosfet(network, label, drain)
            # a 1 S load is a short against every drain admittance of a unit
            network.conductance(drain, None, 1.0)
            network.transconductance("out", None, drain, None, 1.0)
        network.conductance("out", None, 1.0)

        def table(units):
            numbers = {"k_B": BOLTZMANN}
            for label in model.MOSFETS:
                numbers.update({f"{name}_{label}": units[label][name] for name in model.MOS_VALUES})
            return numbers

        _UNIT_TOPOLOGY.append(model.Topology(network, table))
    return _UNIT_TOPOLOGY[0]


def unit_model(units, frequencies):
    """Hand drain noise (A/rtHz) of the units (label to mosfet_values), drains shorted and summed."""
    _, output = model.responses(unit_topology(), units, frequencies)
    return np.sqrt(sum(output.values()))
