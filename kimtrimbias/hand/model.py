import numpy as np
import sympy as sp

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

s, f = sp.symbols("s f")
k_B, q_e, T = sp.symbols("k_B q T", positive=True)

HBTS = ("q1", "q2", "q3")

# TERMINALS
# AC ground is None. Q1's collector sits on VCC or on a bypassed resistor, Q3's base on an ideal bias.
TERMINALS = {
    "q1": {"c": None, "b": "in", "e": "x"},
    "q2": {"c": "y", "b": "x", "e": None},
    "q3": {"c": "out", "b": None, "e": "y"},
}
INTERNAL = ("bx", "bi", "ei", "cx", "ci", "si", "s1")
NODES = ("in", "out", "x", "y") + tuple(f"{device}.{node}" for device in HBTS for node in INTERNAL)

DEVICE_VALUES = ("rbx", "gx", "re", "rcx", "rci", "rbp", "rs", "rsub", "csub", "gm", "go", "gpi", "gmu",
                 "cbe", "cbc", "cbcx", "cbex", "cbep", "cbcp", "cbeo", "cbco", "ic", "ib")
CIRCUIT_VALUES = ("RF", "RC", "RE", "C_pd", "C_load", "C_win", "C_wout", "C_wy", "C_rf", "C_rc", "C_re")


def symbol(name, device=None):
    return sp.Symbol(f"{name}_{device}" if device else name, real=True)


class Network:
    def __init__(self):
        size = len(NODES)
        self.G = sp.zeros(size, size)
        self.C = sp.zeros(size, size)
        self.sources = {}

    def index(self, node):
        return None if node is None else NODES.index(node)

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

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        # current value * v(in_plus, in_minus) leaves node out_plus and enters out_minus
        for out_node, sign_out in ((out_plus, 1), (out_minus, -1)):
            row = self.index(out_node)
            if row is None:
                continue
            for in_node, sign_in in ((in_plus, 1), (in_minus, -1)):
                column = self.index(in_node)
                if column is not None:
                    self.G[row, column] += sign_out * sign_in * value

    def noise(self, name, a, b, density):
        self.sources[name] = (a, b, density)


# SMALL-SIGNAL MODEL

def hbt(network, device):
    """VBIC small-signal topology of ngspice, with the parasitic base node BP merged into CX."""
    ext = TERMINALS[device]
    node = {name: f"{device}.{name}" for name in INTERNAL}
    value = {name: symbol(name, device) for name in DEVICE_VALUES}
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


def build():
    network = Network()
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


NETWORK = build()
SYMBOLS = sorted(NETWORK.G.free_symbols | NETWORK.C.free_symbols
                 | set().union(*(density.free_symbols for *_, density in NETWORK.sources.values())),
                 key=str)
_G = sp.lambdify(SYMBOLS, NETWORK.G, "numpy")
_C = sp.lambdify(SYMBOLS, NETWORK.C, "numpy")
_DENSITY = {name: sp.lambdify(SYMBOLS, density, "numpy") for name, (*_, density) in NETWORK.sources.items()}


def values(point):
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
    return [table[str(name)] for name in SYMBOLS]


def nodal(point, frequencies):
    """Full nodal solution: transimpedance and the transfer of every noise source to OUT."""
    arguments = values(point)
    G = np.array(_G(*arguments), dtype=float)
    C = np.array(_C(*arguments), dtype=float)
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    matrices = G[None, :, :] + 1j * omega[:, None, None] * C[None, :, :]
    selector = np.zeros(len(NODES))
    selector[NODES.index("out")] = 1.0
    # adjoint solve: row w gives v(out) for a unit current injected at any node
    adjoint = np.linalg.solve(np.transpose(matrices, (0, 2, 1)),
                              np.broadcast_to(selector, (len(omega), len(NODES)))[..., None])[..., 0]

    def transfer(a, b):
        result = np.zeros(len(omega), dtype=complex)
        if a is not None:
            result += adjoint[:, NODES.index(a)]
        if b is not None:
            result -= adjoint[:, NODES.index(b)]
        return result

    zt = transfer("in", None)
    output = {}
    for name, (a, b, _) in NETWORK.sources.items():
        density = float(_DENSITY[name](*arguments))
        output[name] = density * np.abs(transfer(a, b)) ** 2
    return zt, output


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
