import numpy as np
import sympy as sp

from .half import HandError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

s, f = sp.symbols("s f")
k_B, q_e, T = sp.symbols("k_B q T", positive=True)

HBTS = ("q1", "q2", "q3")
FOLLOWER_HBTS = ("q1", "q2", "q3", "q5", "q4")
MOSFETS = ("mp", "mn")

# TERMINALS
# AC ground is None. Q1's collector sits on VCC or on a bypassed resistor, Q3's base on an ideal bias.
TERMINALS = {
    "q1": {"c": None, "b": "in", "e": "x"},
    "q2": {"c": "y", "b": "x", "e": None},
    "q3": {"c": "out", "b": None, "e": "y"},
}
# In the follower core the bases of Q3 and Q5 (vcas, vst) and the MOS gates (vbp, vbn) are shared by
# both halves, so they are AC grounds for the differential signal and for each half's own noise.
FOLLOWER_TERMINALS = {
    "q1": {"c": "c1", "b": "in", "e": "e1"},
    "q2": {"c": "y", "b": "x", "e": "e2"},
    "q3": {"c": "g", "b": None, "e": "y"},
    "q5": {"c": "in", "b": None, "e": "y"},
    "q4": {"c": "c4", "b": "g", "e": "out"},
}
MOS_DRAINS = {"mp": "y", "mn": "out"}  # HV PMOS injection units and HV NMOS follower sinks
INTERNAL = ("bx", "bi", "ei", "cx", "ci", "si", "s1")
MOS_INTERNAL = ("gp", "bp", "bi", "bd", "bs", "noi")
NODES = ("in", "out", "x", "y") + tuple(f"{device}.{node}" for device in HBTS for node in INTERNAL)
FOLLOWER_NODES = (("in", "g", "out", "x", "y", "c1", "c4", "e1", "e2", "rfg", "rfi")
                  + tuple(f"{device}.{node}" for device in FOLLOWER_HBTS for node in INTERNAL)
                  + tuple(f"{device}.{node}" for device in MOSFETS for node in MOS_INTERNAL))

DEVICE_VALUES = ("rbx", "gx", "re", "rcx", "rci", "rbp", "rs", "rsub", "csub", "gm", "go", "gpi", "gmu",
                 "cbe", "cbc", "cbcx", "cbex", "cbep", "cbcp", "cbeo", "cbco", "ic", "ib")
FLICKER_VALUES = ("kfn", "afn", "bfn")
CIRCUIT_VALUES = ("RF", "RC", "RE", "C_pd", "C_load", "C_win", "C_wout", "C_wy", "C_rf", "C_rc", "C_re")
MOS_VALUES = ("gm", "gmb", "gds", "gjd", "gjs", "cgg", "cgd", "cgb", "cdd", "cdg", "cdb", "cbb", "cbd", "cbg",
              "cgsol", "cgdol", "cgbov", "cjd", "cjs", "rg", "rbulk", "rwell", "rjund", "rjuns",
              "sid", "sfl", "ef", "cigid", "mig", "migid", "cgeff", "mult", "nt", "tk", "units")
FOLLOWER_RESISTORS = {
    # resistor: the two nodes of its body, AC ground as None
    "rf": ("rfg", "rfi"), "rc": ("g", None), "re1": ("x", None), "r1c": ("c1", None), "r4c": ("c4", None),
}
FOLLOWER_CAPACITORS = {"cf": ("g", "in"), "cb1": ("c1", None), "cb4": ("c4", None)}
# WIRING BUDGET
# Each series resistor of the budget (kind: its two nodes) and each capacitance (kind: its node).
WIRES = {"q2_emitter": ("e2", None), "q1_emitter": ("e1", "x"), "rf_gain": ("rfg", "g"), "rf_input": ("rfi", "in")}
WIRE_CAPACITANCE = {"x": "x", "y": "y", "gain": "g", "input": "in", "output": "out"}
SHORT = 1e-3  # Ohm, a budget resistance of zero


def symbol(name, device=None):
    return sp.Symbol(f"{name}_{device}" if device else name, real=True)


class Network:
    def __init__(self, nodes=NODES):
        self.nodes = tuple(nodes)
        size = len(self.nodes)
        self.G = sp.zeros(size, size)
        self.C = sp.zeros(size, size)
        self.sources = {}
        self.exponents = {}

    def index(self, node):
        return None if node is None else self.nodes.index(node)

    def stamp(self, matrix, a, b, value):
        a, b = self.index(a), self.index(b)
        if a is not None:
            matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
        if a is not None and b is not None:
            matrix[a, b] -= value
            matrix[b, a] -= value

    def conductance(self, a, b, value):
        self.stamp(self.G, a, b, value)

    def capacitance(self, a, b, value):
        self.stamp(self.C, a, b, value)

    def controlled(self, matrix, out_plus, out_minus, in_plus, in_minus, value):
        # current value * v(in_plus, in_minus) leaves node out_plus and enters out_minus
        for out_node, sign_out in ((out_plus, 1), (out_minus, -1)):
            row = self.index(out_node)
            if row is None:
                continue
            for in_node, sign_in in ((in_plus, 1), (in_minus, -1)):
                column = self.index(in_node)
                if column is not None:
                    matrix[row, column] += sign_out * sign_in * value

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        self.controlled(self.G, out_plus, out_minus, in_plus, in_minus, value)

    def transcapacitance(self, out_plus, out_minus, in_plus, in_minus, value):
        # current j w value * v(in_plus, in_minus) leaves node out_plus and enters out_minus
        self.controlled(self.C, out_plus, out_minus, in_plus, in_minus, value)

    def noise(self, name, a, b, density, exponent=None):
        """Current noise from a to b, white or with density / f**exponent."""
        self.sources[name] = (a, b, density)
        if exponent is not None:
            self.exponents[name] = exponent


# SMALL-SIGNAL MODEL

def hbt(network, device, ext=None, flicker=False):
    """VBIC small-signal topology of ngspice, with the parasitic base node BP merged into CX."""
    ext = TERMINALS[device] if ext is None else ext
    node = {name: f"{device}.{name}" for name in INTERNAL}
    value = {name: symbol(name, device) for name in DEVICE_VALUES + FLICKER_VALUES}
    thermal = 4 * k_B * T

    network.conductance(ext["b"], node["bx"], 1 / value["rbx"])
    network.conductance(node["bx"], node["bi"], value["gx"])
    network.conductance(ext["e"], node["ei"], 1 / value["re"])
    network.conductance(ext["c"], node["cx"], 1 / value["rcx"])
    network.conductance(node["cx"], node["ci"], 1 / value["rci"])
    network.conductance(node["bi"], node["ei"], value["gpi"])
    network.conductance(node["bi"], node["ci"], value["gmu"])
    network.conductance(node["si"], node["s1"], 1 / value["rs"])
    network.conductance(node["s1"], None, 1 / value["rsub"])
    network.transconductance(node["ci"], node["ei"], node["bi"], node["ei"], value["gm"])
    network.transconductance(node["ci"], node["ei"], node["bi"], node["ci"], value["go"])

    network.capacitance(node["bi"], node["ei"], value["cbe"])
    network.capacitance(node["bi"], node["ci"], value["cbc"])
    network.capacitance(node["bi"], node["cx"], value["cbcx"])
    network.capacitance(node["bx"], node["ei"], value["cbex"])
    network.capacitance(node["bx"], node["cx"], value["cbep"])
    network.capacitance(node["cx"], node["si"], value["cbcp"])
    network.capacitance(ext["b"], ext["e"], value["cbeo"])
    network.capacitance(ext["b"], ext["c"], value["cbco"])
    network.capacitance(node["s1"], None, value["csub"])

    network.noise(f"{device}.rbx", ext["b"], node["bx"], thermal / value["rbx"])
    network.noise(f"{device}.rbi", node["bx"], node["bi"], thermal * value["gx"])
    network.noise(f"{device}.re", ext["e"], node["ei"], thermal / value["re"])
    # ngspice stamps the thermal noise of RBP across the emitter resistance, not from BP to CX,
    # so it is placed there to agree with .noise.
    network.noise(f"{device}.rbp", node["ei"], ext["e"], thermal / value["rbp"])
    network.noise(f"{device}.rcx", ext["c"], node["cx"], thermal / value["rcx"])
    network.noise(f"{device}.rci", node["cx"], node["ci"], thermal / value["rci"])
    network.noise(f"{device}.rs", node["si"], node["s1"], thermal / value["rs"])
    network.noise(f"{device}.rsub", node["s1"], None, thermal / value["rsub"])
    network.noise(f"{device}.ic", node["ci"], node["ei"], 2 * q_e * value["ic"])
    network.noise(f"{device}.ib", node["bi"], node["ei"], 2 * q_e * value["ib"])
    if flicker:
        network.noise(f"{device}.flicker", node["bi"], node["ei"],
                      value["kfn"] * sp.Abs(value["ib"]) ** value["afn"], value["bfn"])


def mosfet(network, device, drain):
    """PSP 103 small-signal model of `units` parallel HV MOS units, gate, source and bulk on AC ground.

    The access resistances (gate, bulk, well, both junctions) and the charge matrix are those the
    model stamps. The drain and induced gate noise follow PSP's own noise network: a node NOI with
    1/mig and CGeff to ground carries a white current nt/mig, its voltage drives gate current through
    CGeff/2 into source and drain, and the drain takes migid times the same current, so the gate
    and drain parts stay correlated. The rest of the channel noise, sid (1 - cigid^2), is uncorrelated.
    """
    node = {name: f"{device}.{name}" for name in MOS_INTERNAL}
    value = {name: symbol(name, device) for name in MOS_VALUES}
    units, root = value["units"], sp.sqrt(value["mult"])
    gate, bulk, noi = node["gp"], node["bp"], node["noi"]
    thermal = 4 * k_B * value["tk"]

    # ACCESS RESISTANCES
    for name, a, b in (("rg", None, gate), ("rbulk", bulk, node["bi"]), ("rwell", None, node["bi"]),
                       ("rjund", node["bd"], node["bi"]), ("rjuns", node["bs"], node["bi"])):
        network.conductance(a, b, units / value[name])
        network.noise(f"{device}.{name}", a, b, units * thermal / value[name])
    network.conductance(drain, node["bd"], units * value["gjd"])
    network.conductance(None, node["bs"], units * value["gjs"])

    # CHANNEL AND CHARGES
    network.transconductance(drain, None, gate, None, units * value["gm"])
    network.transconductance(drain, None, bulk, None, units * value["gmb"])
    network.conductance(drain, None, units * value["gds"])
    terminals = {"g": gate, "d": drain, "b": bulk}
    for row_name, row in terminals.items():
        for column_name, column in terminals.items():
            capacitance = value[f"c{row_name}{column_name}"]
            network.transcapacitance(row, None, column, None,
                                     units * (capacitance if row_name == column_name else -capacitance))
    network.capacitance(gate, None, units * value["cgsol"])
    network.capacitance(gate, drain, units * value["cgdol"])
    network.capacitance(gate, bulk, units * value["cgbov"])
    network.capacitance(drain, node["bd"], units * value["cjd"])
    network.capacitance(None, node["bs"], units * value["cjs"])

    # NOISE NETWORK
    network.conductance(noi, None, units / value["mig"])
    network.capacitance(noi, None, units * value["cgeff"])
    network.transcapacitance(gate, None, noi, None, -units * root * value["cgeff"])
    network.transcapacitance(drain, None, noi, None, units * root * value["cgeff"] / 2)
    # the noise current itself is -(1/mig + j w CGeff) v(NOI)
    correlated = units * root * value["migid"]
    network.transconductance(drain, None, noi, None, -correlated / value["mig"])
    network.transcapacitance(drain, None, noi, None, -correlated * value["cgeff"])
    network.noise(f"{device}.igig", noi, None, units * value["nt"] / value["mig"])
    network.noise(f"{device}.idid", drain, None, units * value["sid"] * (1 - value["cigid"] ** 2))
    network.noise(f"{device}.flicker", drain, None, units * value["sfl"], value["ef"])


def build():
    network = Network(NODES)
    for device in HBTS:
        hbt(network, device)
    value = {name: symbol(name) for name in CIRCUIT_VALUES}
    thermal = 4 * k_B * T

    network.conductance("out", "in", 1 / value["RF"])
    network.conductance("out", None, 1 / value["RC"])
    network.conductance("x", None, 1 / value["RE"])
    network.capacitance("in", None, value["C_pd"] + value["C_win"] + value["C_rf"])
    network.capacitance("out", None, value["C_load"] + value["C_wout"] + value["C_rf"] + value["C_rc"])
    network.capacitance("x", None, value["C_re"])
    network.capacitance("y", None, value["C_wy"])

    network.noise("rf", "out", "in", thermal / value["RF"])
    network.noise("rc", "out", None, thermal / value["RC"])
    network.noise("re1", "x", None, thermal / value["RE"])
    return network


def build_follower():
    """One half of the follower core. Every noise source that ngspice models, flicker included."""
    network = Network(FOLLOWER_NODES)
    for device in FOLLOWER_HBTS:
        hbt(network, device, FOLLOWER_TERMINALS[device], flicker=True)
    for device, drain in MOS_DRAINS.items():
        mosfet(network, device, drain)
    thermal = 4 * k_B * T

    for resistor, (a, b) in FOLLOWER_RESISTORS.items():
        ohms = symbol("R", resistor)
        network.conductance(a, b, 1 / ohms)
        network.noise(resistor, a, b, thermal / ohms)
        network.noise(f"{resistor}.flicker", a, b, symbol("F", resistor), symbol("b", resistor))
        # rppd heads: each end to the substrate
        for end in (a, b):
            network.capacitance(end, None, symbol("C", resistor))
    for capacitor, (a, b) in FOLLOWER_CAPACITORS.items():
        network.capacitance(a, b, symbol("C", capacitor))
    for kind, (a, b) in WIRES.items():
        ohms = symbol("R_wire", kind)
        network.conductance(a, b, 1 / ohms)
        network.noise(f"wire.{kind}", a, b, thermal / ohms)
    for kind, node in WIRE_CAPACITANCE.items():
        network.capacitance(node, None, symbol("C_wire", kind))
    network.capacitance("in", None, symbol("C_pd"))
    network.capacitance("out", None, symbol("C_load"))
    return network


class Topology:
    """A network with its symbols ordered and its matrices and noise densities made numeric."""

    def __init__(self, network, table):
        self.network = network
        self.table = table
        densities = [density for *_, density in network.sources.values()]
        found = (network.G.free_symbols | network.C.free_symbols
                 | set().union(*(density.free_symbols for density in densities))
                 | set().union(*(sp.sympify(exponent).free_symbols for exponent in network.exponents.values())))
        self.symbols = sorted(found, key=str)
        self.G = sp.lambdify(self.symbols, network.G, "numpy")
        self.C = sp.lambdify(self.symbols, network.C, "numpy")
        self.density = {name: sp.lambdify(self.symbols, density, "numpy")
                        for name, (*_, density) in network.sources.items()}
        self.exponent = {name: sp.lambdify(self.symbols, exponent, "numpy")
                         for name, exponent in network.exponents.items()}

    def arguments(self, point):
        table = self.table(point)
        missing = sorted(str(name) for name in self.symbols if str(name) not in table)
        if missing:
            raise HandError(f"operating point gives no value for {missing}")
        return [table[str(name)] for name in self.symbols]


def plain_table(point):
    """Numeric value of every model symbol from an operating point (see half.parse_op)."""
    devices, resistors = point["devices"], point["resistors"]
    table = {"k_B": BOLTZMANN, "q": CHARGE, "T": point["temperature"]}
    for device in HBTS:
        for name in DEVICE_VALUES:
            table[f"{name}_{device}"] = devices[device][name]
    table.update({
        "RF": resistors["rf"]["ohms"], "RC": resistors["rc"]["ohms"], "RE": resistors["re1"]["ohms"],
        "C_rf": resistors["rf"]["cend"], "C_rc": resistors["rc"]["cend"], "C_re": resistors["re1"]["cend"],
        "C_pd": point["cpd"], "C_load": point["cload"],
        "C_win": point["sizes"]["cw_in"], "C_wout": point["sizes"]["cw_out"], "C_wy": point["sizes"]["cw_y"],
    })
    return table


def follower_table(point):
    """Numeric value of every follower model symbol from an operating point (see follower.parse_op)."""
    table = {"k_B": BOLTZMANN, "q": CHARGE, "T": point["temperature"], "C_pd": point["cpd"],
             "C_load": point["cload"]}
    wiring = point["wiring"]
    for kind in WIRES:
        table[f"R_wire_{kind}"] = max(wiring.ohms(kind), SHORT)
    for kind in WIRE_CAPACITANCE:
        table[f"C_wire_{kind}"] = wiring.farads(kind)
    for device in FOLLOWER_HBTS:
        for name in DEVICE_VALUES + FLICKER_VALUES:
            table[f"{name}_{device}"] = point["devices"][device][name]
    for device in MOSFETS:
        for name in MOS_VALUES:
            table[f"{name}_{device}"] = point["mosfets"][device][name]
    for resistor in FOLLOWER_RESISTORS:
        values = point["resistors"][resistor]
        table[f"R_{resistor}"] = values["ohms"]
        table[f"C_{resistor}"] = values["cend"]
        # r3_cmc body flicker current scales with 1/(W L), both in um
        table[f"F_{resistor}"] = (values["kfn"] * abs(values["ibody"]) ** values["afn"]
                                  / (values["weff_um"] * values["leff_um"]))
        table[f"b_{resistor}"] = values["bfn"]
    for capacitor in FOLLOWER_CAPACITORS:
        table[f"C_{capacitor}"] = point["capacitors"][capacitor]
    return table


PLAIN = Topology(build(), plain_table)
NETWORK = PLAIN.network
SYMBOLS = PLAIN.symbols
_G, _C, _DENSITY = PLAIN.G, PLAIN.C, PLAIN.density
_FOLLOWER = []


def follower():
    # built on first use, since lambdifying the follower network takes a few seconds
    if not _FOLLOWER:
        _FOLLOWER.append(Topology(build_follower(), follower_table))
    return _FOLLOWER[0]


def topology_of(point):
    return follower() if point.get("topology") == "follower" else PLAIN


def values(point):
    return PLAIN.arguments(point)


def responses(topology, point, frequencies, output="out"):
    """Transfer from any node pair to the output node, and each noise source's share of the output."""
    nodes = topology.network.nodes
    arguments = topology.arguments(point)
    G = np.array(topology.G(*arguments), dtype=float)
    C = np.array(topology.C(*arguments), dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    matrices = G[None, :, :] + 1j * omega[:, None, None] * C[None, :, :]
    selector = np.zeros(len(nodes))
    selector[nodes.index(output)] = 1.0
    # adjoint solve: row w gives the output voltage for a unit current injected at any node
    adjoint = np.linalg.solve(np.transpose(matrices, (0, 2, 1)),
                              np.broadcast_to(selector, (len(omega), len(nodes)))[..., None])[..., 0]

    def transfer(a, b):
        result = np.zeros(len(omega), dtype=complex)
        if a is not None:
            result += adjoint[:, nodes.index(a)]
        if b is not None:
            result -= adjoint[:, nodes.index(b)]
        return result

    noise = {}
    for name, (a, b, _) in topology.network.sources.items():
        density = float(topology.density[name](*arguments))
        if name in topology.exponent:
            density = density / frequencies ** float(topology.exponent[name](*arguments))
        noise[name] = density * np.abs(transfer(a, b)) ** 2
    return transfer, noise


def nodal(point, frequencies):
    """Full nodal solution: transimpedance and the transfer of every noise source to OUT."""
    transfer, noise = responses(topology_of(point), point, frequencies)
    return transfer("in", None), noise


def input_noise(point, frequencies):
    """Input-referred noise current density (A/rtHz) of the full model and the per-source shares."""
    zt, output = nodal(point, frequencies)
    total = sum(output.values())
    return np.sqrt(total) / np.abs(zt), {name: part / total for name, part in output.items()}


# PAPER EQUATIONS
# Equations 1 to 3 of "A 63.74 dBOhm Gain 60.84 GHz Bandwidth Power-Efficient Transimpedance Amplifier
# in 130 nm SiGe BiCMOS Technology", Section 2. The paper leaves Ic_eff open, and we take Q2's collector
# current for it.

beta1, gm2, R_E, R_C, R_F, C_in, C_out, Ic_eff, beta2 = sp.symbols(
    "beta_1 g_m2 R_E R_C R_F C_in C_out I_ceff beta_2", positive=True)
R_L = R_C * R_F / (R_C + R_F)

EQUATION_1 = beta1 * R_E * gm2 * R_L
LOOP_GAIN = gm2 * R_L
POLE_1 = 1 / (2 * sp.pi * beta1 * R_E * C_in)
POLE_2 = 1 / (2 * sp.pi * R_L * C_out)
EQUATION_3 = (4 * k_B * T / R_F + 4 * k_B * T / R_C + 4 * k_B * T / R_E + 2 * q_e * Ic_eff / (beta1 * beta2)
              + 2 * q_e * Ic_eff * (2 * sp.pi * C_in) ** 2 * f ** 2 / gm2 ** 2)

# Closed loop: IN sees Zb (Darlington input, loaded by Cin) and RF to an output at -A times v(in).
A_s = LOOP_GAIN / (1 + s * R_L * C_out)
Z_b = 1 / (1 / (beta1 * R_E) + s * C_in)
CLOSED_LOOP = sp.simplify(A_s / (1 / Z_b + (1 + A_s) / R_F))
CLOSED_LOOP_DC = sp.limit(CLOSED_LOOP, s, 0)


def paper_values(point):
    """Numbers for the paper symbols from an operating point. Cin and Cout are node totals.

    The follower bootstraps Q1's base-emitter capacitance, so it counts divided by 1 + gm1 RE.
    """
    if point.get("topology") == "follower":
        return follower_paper_values(point)
    q1, q2, q3 = (point["devices"][name] for name in HBTS)
    resistors, sizes = point["resistors"], point["sizes"]
    follower = 1 + q1["gm"] * resistors["re1"]["ohms"]
    c_in = (point["cpd"] + sizes["cw_in"] + resistors["rf"]["cend"] + q1["cbc_total"]
            + (q1["cbe"] + q1["cbeo"]) / follower)
    c_out = (point["cload"] + sizes["cw_out"] + resistors["rf"]["cend"] + resistors["rc"]["cend"]
             + q3["cbc_total"] + q3["cbcp"])
    return {
        beta1: q1["beta"], beta2: q2["beta"], gm2: q2["gm"], Ic_eff: q2["ic"],
        R_E: resistors["re1"]["ohms"], R_C: resistors["rc"]["ohms"], R_F: resistors["rf"]["ohms"],
        C_in: c_in, C_out: c_out, k_B: BOLTZMANN, q_e: CHARGE, T: point["temperature"],
    }


def follower_paper_values(point):
    """Paper symbols for the follower core. Its output node in the paper's sense is the gain node.

    Q5's collector adds its base and substrate capacitance at the input, and Q4's base adds its
    base-collector capacitance at the gain node. Cf is left out of both, as the paper has none.
    """
    q1, q2, q3, q5, q4 = (point["devices"][name] for name in FOLLOWER_HBTS)
    resistors = point["resistors"]
    follower = 1 + q1["gm"] * resistors["re1"]["ohms"]
    c_in = (point["cpd"] + point["wiring"].farads("input") + resistors["rf"]["cend"] + q1["cbc_total"]
            + (q1["cbe"] + q1["cbeo"]) / follower + q5["cbc_total"] + q5["cbcp"])
    c_out = (point["wiring"].farads("gain") + resistors["rf"]["cend"] + resistors["rc"]["cend"]
             + q3["cbc_total"] + q3["cbcp"] + q4["cbc_total"])
    return {
        beta1: q1["beta"], beta2: q2["beta"], gm2: q2["gm"], Ic_eff: q2["ic"],
        R_E: resistors["re1"]["ohms"], R_C: resistors["rc"]["ohms"], R_F: resistors["rf"]["ohms"],
        C_in: c_in, C_out: c_out, k_B: BOLTZMANN, q_e: CHARGE, T: point["temperature"],
    }


def paper(point, frequencies):
    """Equations 1 to 3 and the two-pole closed loop evaluated at an operating point."""
    numbers = paper_values(point)
    frequencies = np.asarray(frequencies, dtype=float)
    closed = sp.lambdify(s, CLOSED_LOOP.subs(numbers), "numpy")
    noise = sp.lambdify(f, EQUATION_3.subs(numbers), "numpy")
    return {
        "equation_1": float(EQUATION_1.subs(numbers)),
        "loop_gain": float(LOOP_GAIN.subs(numbers)),
        "pole_1": float(POLE_1.subs(numbers)),
        "pole_2": float(POLE_2.subs(numbers)),
        "closed_loop_dc": float(CLOSED_LOOP_DC.subs(numbers)),
        "c_in": float(numbers[C_in]),
        "c_out": float(numbers[C_out]),
        "closed_loop": np.asarray(closed(2j * np.pi * frequencies), dtype=complex) * np.ones_like(frequencies),
        "equation_3": np.sqrt(np.asarray(noise(frequencies), dtype=float) * np.ones_like(frequencies)),
    }


def flicker_share(point, frequency):
    """Flicker noise of the HBT base-emitter diodes and the rppd bodies against the rest, at one frequency."""
    _, output = nodal(point, [frequency])
    if point.get("topology") == "follower":
        # the follower model carries its flicker sources, MOS channels included
        return sum(output[name][0] for name in follower().exponent) / sum(part[0] for part in output.values())
    arguments = values(point)
    gain = {name: output[name][0] / float(_DENSITY[name](*arguments)) for name in NETWORK.sources}
    flicker = 0.0
    for device in HBTS:
        value = point["devices"][device]
        flicker += gain[f"{device}.ib"] * value["kfn"] * abs(value["ib"]) ** value["afn"] / frequency ** value["bfn"]
    for resistor in ("rf", "rc", "re1"):
        value = point["resistors"][resistor]
        # r3_cmc scales the body flicker current with 1/(W L), both in um
        density = (value["kfn"] * abs(value["ibody"]) ** value["afn"]
                   / (frequency ** value["bfn"] * value["weff_um"] * value["leff_um"]))
        flicker += gain[resistor] * density
    return flicker / sum(part[0] for part in output.values())
