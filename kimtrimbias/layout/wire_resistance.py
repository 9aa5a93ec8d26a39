import argparse
import heapq
import itertools
import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import klayout.db as db
import klayout.pex as pex

from .kit import KIT, LAYERS as KIT_LAYERS, LABEL_PURPOSE, PIN_PURPOSE

COMMAND = "python -m kimtrimbias.layout.wire_resistance"
ITF = ("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")

LAYERS = dict(KIT_LAYERS, **{
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "ThickGateOx": (44, 0), "nSD.block": (7, 21), "Activ.mask": (1, 20),
})
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
CONDUCTORS = STACK[0::2]
CUTS = STACK[1::2]

EMITTER = (70, 900)      # nm, the npn13G2 emitter window
GRID = 5                 # nm, sizes are compared on this grid
REDUCE_DEGREE = 3        # internal nodes up to this degree are always folded into their neighbours
BIPOLAR = "npn13g2"
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rsil", "rhigh"}
CAPACITOR = "cap_cmim"
SUPPORTED = {BIPOLAR, CAPACITOR} | MOS | RESISTORS
# terminals of each kit device in netlist order; a None is a bulk, which has no metal
ROLES = {BIPOLAR: ("c", "b", "e", None), CAPACITOR: ("top", "bottom"),
         **{model: ("sd", "g", "sd", None) for model in MOS},
         **{model: ("end", "end", None) for model in RESISTORS}}


class WireError(Exception):
    pass


# KIT SHEET AND VIA RESISTANCE

@dataclass
class Tech:
    sheet: dict          # conductor: Ohm per square
    via: dict            # cut: Ohm times um2 of cut
    source: str


def itf_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WireError("PDK_ROOT is not set, so the kit's parasitics file cannot be found")
    return Path(root, KIT, *ITF)


def read_itf(path=None):
    """Sheet resistance (RPSQ) of each conductor and RPV times AREA of each via, from the kit's ITF file."""
    path = Path(path) if path else itf_path()
    if not path.is_file():
        raise WireError(f"no parasitics file at {path}")
    text = path.read_text()
    sheet, via = {}, {}

    def value(name, body, key):
        found = re.search(rf"\b{key}\s*=\s*(\S+?)(?=[\s}}]|$)", body)
        if not found:
            return None
        try:
            return number_of(found[1])
        except ValueError:
            raise WireError(f"{path}: {key} of {name} is '{found[1]}', not a number") from None

    for kind, table in (("CONDUCTOR", sheet), ("VIA", via)):
        for name, body in re.findall(rf"^\s*{kind}\s+(\S+)\s*\{{([^}}]*)\}}", text, re.M):
            if name in table:
                raise WireError(f"{path}: {kind} {name} is given twice")
            if kind == "CONDUCTOR":
                table[name] = value(name, body, "RPSQ")
            else:
                area, ohms = value(name, body, "AREA"), value(name, body, "RPV")
                table[name] = None if area is None or ohms is None else area * ohms
    sheet = {name: figure for name, figure in sheet.items() if figure is not None}
    via = {name: figure for name, figure in via.items() if figure is not None}
    missing = [name for name in CONDUCTORS if name not in sheet] + [name for name in CUTS if name not in via]
    if missing:
        raise WireError(f"{path}: no RPSQ or RPV and AREA for {', '.join(missing)}")
    bad = [name for name, value in {**sheet, **via}.items() if name in STACK and not value > 0]
    if bad:
        raise WireError(f"{path}: resistance of {', '.join(bad)} is not positive")
    return Tech({name: sheet[name] for name in CONDUCTORS}, {name: via[name] for name in CUTS}, str(path))


# EXTRACTED NETLIST

@dataclass
class Element:
    name: str
    nodes: list
    model: str = None    # kit devices only
    value: float = None  # resistors and capacitors
    params: list = field(default_factory=list)
    line: int = 0
    raw: str = None      # the value as written

    def text(self):
        if self.model:
            return " ".join([self.name, *self.nodes, self.model, *self.params])
        return f"{self.name} {' '.join(self.nodes)} {self.raw or format(self.value, '.6g')}"


@dataclass
class Netlist:
    name: str
    ports: list
    elements: list
    cards: list          # .global and the like, kept as they are
    path: str = ""


def net_of(node):
    """Magic's pieces of a net are NET__piece; the net's root keeps the bare name."""
    return node.split("__")[0]


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"no extracted netlist at {path}")
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joined:
                raise WireError(f"{path}:{number}: continuation line without a line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            joined.append((number, line))
    name, ports, elements, cards, inside, ended = None, None, [], [], False, False
    for number, line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside or len(words) < 2:
                raise WireError(f"{path}:{number}: unexpected .subckt line")
            inside = words[1].lower() == cell.lower()
            if inside:
                name, ports = words[1], words[2:]
            continue
        if head == ".ends":
            ended = ended or inside
            inside = False
            continue
        if head in (".global", ".param", ".option", ".options"):
            cards.append(line)
            continue
        if not inside:
            continue
        if head[0] in "rc":
            if len(words) != 4 or "=" in words[3]:
                raise WireError(f"{path}:{number}: cannot read '{line[:80]}' as a resistor or capacitor")
            try:
                value = number_of(words[3])
            except ValueError:
                raise WireError(f"{path}:{number}: '{words[3]}' is not a value") from None
            elements.append(Element(words[0], words[1:3], value=value, line=number, raw=words[3]))
        elif head[0] == "x":
            split = next((index for index in range(len(words) - 1, 0, -1) if "=" not in words[index]), None)
            if split is None or split < 2:
                raise WireError(f"{path}:{number}: cannot read '{line[:80]}' as a device")
            model = words[split].lower()
            if any("=" not in word for word in words[split + 1:]):
                raise WireError(f"{path}:{number}: cannot read '{line[:80]}' as a device")
            for word in words[split + 1:]:
                key, _, value = word.partition("=")
                if key.lower() in READ:
                    try:
                        number_of(value)
                    except ValueError:
                        raise WireError(f"{path}:{number}: {words[0]} has {word}, which is not a number") from None
            elements.append(Element(words[0], words[1:split], model, params=words[split + 1:], line=number))
        else:
            raise WireError(f"{path}:{number}: cannot read '{line[:80]}'")
    if name is None:
        raise WireError(f"{path}: no .subckt {cell}")
    if not ended:
        raise WireError(f"{path}: .subckt {cell} has no .ends")
    for element in elements:
        roles = ROLES.get(element.model)
        if roles and len(element.nodes) != len(roles):
            raise WireError(f"{path}:{element.line}: {element.name} has {len(element.nodes)} nodes, "
                            f"{element.model} has {len(roles)}")
    return Netlist(name, ports, elements, cards, str(path))


READ = ("w", "l", "nx")   # device parameters that the stand-in reads
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number_of(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def parameter(element, key):
    for word in element.params:
        name, _, value = word.partition("=")
        if name.lower() == key:
            try:
                return number_of(value)
            except ValueError:
                raise WireError(f"line {element.line}: {element.name} has {word}, which is not a number") from None
    return None


# LAYOUT

@dataclass
class Terminal:
    role: str
    layer: str                 # conductor that the ports sit on
    polygons: list             # one port each, all joined
    net: int = None

    def key(self):
        return (self.layer, tuple(sorted(str(polygon) for polygon in self.polygons)))


@dataclass
class Device:
    model: str
    size: tuple               # um, rounded
    terminals: list
    where: db.Point
    emitters: int = 0


class Layout:
    """The flattened top cell of a GDS, its metal nets (metals and vias only) and its kit devices."""

    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise WireError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise WireError(f"cannot read {path} as GDS ({str(error).splitlines()[0] if str(error) else error})")
        tops = [self.layout.cell(index) for index in self.layout.each_top_cell()]
        if cell is not None:
            tops = [top for top in tops if top.name == cell]
        if len(tops) != 1:
            raise WireError(f"{path} has {len(tops)} top cells{' named ' + cell if cell else ''}, expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.labels = self._labels()
        self.top.flatten(True)
        self.regions = {}
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.net_layers = {name: self.l2n.make_layer(self.layout.layer(*LAYERS[name]), name) for name in STACK}
        for name in CONDUCTORS:
            self.l2n.connect(self.net_layers[name])
        for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            self.l2n.connect(self.net_layers[lower], self.net_layers[cut])
            self.l2n.connect(self.net_layers[cut], self.net_layers[upper])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        self.nets = {net.cluster_id: net for net in self.circuit.each_net()} if self.circuit else {}

    def _labels(self):
        """Top-cell texts on a metal's label or pin purpose, as (text, conductor, point)."""
        found = []
        for name in CONDUCTORS:
            number = LAYERS[name][0]
            for purpose in (LABEL_PURPOSE, PIN_PURPOSE):
                index = self.layout.find_layer(number, purpose)
                if index is None:
                    continue
                for shape in self.top.shapes(index).each(db.Shapes.STexts):
                    found.append((shape.text_string.strip(), name, db.Point(shape.text.x, shape.text.y)))
        return found

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            self.regions[name] = (db.Region(self.top.begin_shapes_rec(index)).merged() if index is not None
                                  else db.Region())
        return self.regions[name]

    def net_at(self, conductor, point):
        net = self.l2n.probe_net(self.net_layers[conductor], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return None if net is None else net.cluster_id

    def net_under(self, conductor, polygons):
        """The one net whose conductor holds every port polygon, None where one lies off the metal."""
        ports = db.Region(polygons)
        if not (ports - self.region(conductor).interacting(ports)).is_empty():
            return None
        nets = {self.net_at(conductor, inner_point(polygon)) for polygon in polygons}
        return nets.pop() if len(nets) == 1 and None not in nets else None

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def nm(self, value):
        return grid(value * self.dbu * 1e-6)

    def shapes(self, net_id, name):
        return self.l2n.shapes_of_net(self.nets[net_id], self.net_layers[name], True)


def grid(metres):
    """A size in nm on the comparison grid."""
    return int(round(metres * 1e9 / GRID)) * GRID


def inner_point(polygon):
    """A point inside a polygon, clear of its edges."""
    for piece in polygon.decompose_trapezoids():
        if piece.area() > 0:
            return piece.bbox().center()
    raise WireError(f"polygon {polygon} has no area")


def bipolars(layout):
    devices = []
    windows = layout.region("EmWind") & layout.region("Activ.mask") & layout.region("nSD.block")
    contacts = layout.region("Cont")
    for body in layout.region("TRANS").each():
        inside = db.Region(body)
        emitters = list(windows.inside(inside).each())
        if not emitters:
            continue
        where = body.bbox().center()
        odd = [window for window in emitters if sorted((window.bbox().width(), window.bbox().height())) != list(EMITTER)]
        if odd:
            raise WireError(f"the HBT at {layout.where(where)} has an emitter of {odd[0].bbox().width()} x "
                            f"{odd[0].bbox().height()} nm; only npn13G2 ({EMITTER[0]} x {EMITTER[1]} nm) is read")
        base = layout.region("nSD.block") & inside
        terminals = [
            Terminal("c", "Metal1", list((contacts.inside(inside) & layout.region("Activ")).not_interacting(base).each())),
            Terminal("b", "Metal1", list(contacts.inside(base).each())),
            Terminal("e", "Metal1", emitters),
        ]
        devices.append(Device(BIPOLAR, (len(emitters),), terminals, where, len(emitters)))
    return devices


def resistors(layout):
    devices = []
    heads = layout.region("GatPoly") - layout.region("PolyRes")
    contacts = layout.region("Cont")
    for body in layout.region("PolyRes").each():
        inside = db.Region(body)
        where = body.bbox().center()
        if not (layout.region("RES") & inside).is_empty():
            model = "rsil"
        elif not (layout.region("SalBlock") & inside).is_empty() and not (layout.region("pSD") & inside).is_empty():
            model = "rhigh" if not (layout.region("nSD") & inside).is_empty() else "rppd"
        else:
            raise WireError(f"the poly resistor at {layout.where(where)} is neither rsil, rppd nor rhigh")
        ends = list(heads.interacting(inside).each())
        if len(ends) != 2:
            raise WireError(f"the {model} at {layout.where(where)} has {len(ends)} heads, expected 2")
        width = min(body.bbox().width(), body.bbox().height())
        terminals = [Terminal("end", "Metal1", list(contacts.inside(db.Region(end)).each())) for end in ends]
        devices.append(Device(model, (layout.nm(width),), terminals, where))
    return devices


def capacitors(layout):
    devices = []
    cuts = layout.region("Vmim")
    for plate in layout.region("MIM").each():
        extent = plate.bbox()
        terminals = [Terminal("top", "TopMetal1", list(cuts.inside(db.Region(plate)).each())),
                     Terminal("bottom", "Metal5", [plate])]
        size = tuple(sorted((layout.nm(extent.width()), layout.nm(extent.height()))))
        devices.append(Device(CAPACITOR, size, terminals, extent.center()))
    return devices


def transistors(layout):
    """One device for each gate finger, as the extraction writes them."""
    devices = []
    poly = layout.region("GatPoly").not_interacting(layout.region("PolyRes"))
    active = layout.region("Activ") - layout.region("TRANS")
    contacts = layout.region("Cont")
    diffusions = list((active - poly).each())
    sides = db.Region(diffusions)
    for channel in (active & poly).each():
        box, where = channel.bbox(), channel.bbox().center()
        gate = next(poly.interacting(db.Region(channel)).each())
        vertical = gate.bbox().bottom < box.bottom or gate.bbox().top > box.top
        width, length = (box.height(), box.width()) if vertical else (box.width(), box.height())
        thick = not (layout.region("ThickGateOx") & db.Region(channel)).is_empty()
        kind = "p" if not (layout.region("pSD") & db.Region(channel)).is_empty() else "n"
        model = f"sg13_{'hv' if thick else 'lv'}_{kind}mos"
        touching = [piece for piece in sides.interacting(db.Region(channel).sized(1)).each()]
        if len(touching) != 2:
            raise WireError(f"the {model} finger at {layout.where(where)} has {len(touching)} diffusions beside it")
        ends = [Terminal("sd", "Metal1", list(contacts.inside(db.Region(piece)).each())) for piece in touching]
        ties = contacts.inside(db.Region(gate)).not_interacting(layout.region("Activ"))
        devices.append(Device(model, (layout.nm(width), layout.nm(length)),
                              [ends[0], Terminal("g", "Metal1", list(ties.each())), ends[1]], where))
    return devices


def read_devices(layout):
    devices = bipolars(layout) + resistors(layout) + capacitors(layout) + transistors(layout)
    for device in devices:
        for terminal in device.terminals:
            terminal.net = layout.net_under(terminal.layer, terminal.polygons) if terminal.polygons else None
            if device.model == BIPOLAR and terminal.net is None:
                raise WireError(f"the npn13G2 at {layout.where(device.where)} has no metal net on its "
                                f"{terminal.role} terminal")
    return devices


# NET MATCHING
# Magic's netlist names every HBT net as the schematic does, the layout does not, so both graphs are
# coloured alike from the port labels out through the devices until the colours settle.

def magic_terminals(element):
    return [(role, node) for role, node in zip(ROLES[element.model], element.nodes) if role]


def colours(graph, seeds, rounds=50):
    """graph: net -> list of (model, role, ((role, net), ...)). Returns net -> colour, a whole number.
    Colours are numbered in the order they first turn up, so a run never depends on string hashing."""
    table = {}
    colour = {net: table.setdefault(("seed", seeds.get(net, "?")), len(table)) for net in sorted(graph, key=str)}
    count = len(set(colour.values()))
    for _ in range(rounds):
        table, fresh = {}, {}
        for net in sorted(graph, key=str):
            signature = tuple(sorted({(model, role, tuple(sorted((other, colour[far]) for other, far in rest)))
                                      for model, role, rest in graph[net]}))
            fresh[net] = table.setdefault((colour[net], signature), len(table))
        if len(table) == count:
            return colour
        colour, count = fresh, len(table)
    raise WireError("the net colouring did not settle")


def graph_of(devices):
    """devices: list of (model, [(role, net), ...])."""
    graph = defaultdict(list)
    for model, terminals in devices:
        for index, (role, net) in enumerate(terminals):
            rest = tuple(pair for other, pair in enumerate(terminals) if other != index)
            graph[net].append((model, role, rest))
    return graph


def match_nets(layout, devices, netlist):
    """Layout net id -> Magic net name for every net that an HBT terminal touches."""
    ports = {port for port in netlist.ports}
    drawn = []
    loose = itertools.count(-1, -1)
    for device in devices:
        drawn.append((device.model, [(terminal.role, terminal.net if terminal.net is not None else next(loose))
                                     for terminal in device.terminals]))
    found = [(element.model, [(role, net_of(node)) for role, node in magic_terminals(element)])
             for element in netlist.elements if element.model in SUPPORTED]
    seeds_drawn = {}
    for text, conductor, point in layout.labels:
        net = layout.net_at(conductor, point)
        if net is not None and text in ports:
            if seeds_drawn.setdefault(net, text) != text:
                seeds_drawn[net] = "+".join(sorted({seeds_drawn[net], text}))
    seeds_found = {port: port for port in ports}
    # Both sides are coloured as one graph, so that a colour means the same on each.
    graph = graph_of([(model, [(role, ("drawn", net)) for role, net in terminals]) for model, terminals in drawn]
                     + [(model, [(role, ("found", net)) for role, net in terminals]) for model, terminals in found])
    seeds = {("drawn", net): text for net, text in seeds_drawn.items()}
    seeds.update({("found", net): text for net, text in seeds_found.items() if ("found", net) in graph})
    colour = colours(graph, seeds)
    by_colour = defaultdict(lambda: ([], []))
    for (side, net), value in colour.items():
        by_colour[value][side == "found"].append(net)
    wanted = {terminal.net for device in devices if device.model == BIPOLAR for terminal in device.terminals}
    mapping = {}
    for net in sorted(wanted):
        ours, theirs = by_colour[colour[("drawn", net)]]
        if len(ours) != 1 or len(theirs) != 1:
            named = ", ".join(sorted(theirs)[:4]) or "none"
            raise WireError(f"the HBT net at {layout.where(first_point(layout, net))} matches {len(ours)} nets of "
                            f"the layout and {len(theirs)} of the netlist ({named})")
        mapping[net] = theirs[0]
    used = {net_of(node) for element in netlist.elements if element.model == BIPOLAR
            for role, node in magic_terminals(element)}
    absent = sorted(used - set(mapping.values()))
    if absent:
        raise WireError(f"the netlist's HBT nets {', '.join(absent[:5])} are absent from the layout")
    return mapping, {key: value for key, value in colour.items()}


def first_point(layout, net):
    for name in CONDUCTORS:
        shapes = layout.shapes(net, name)
        if not shapes.is_empty():
            return next(shapes.each()).bbox().center()
    return db.Point()


# DEVICE MATCHING

def size_of(element):
    values = {key: parameter(element, key) for key in ("w", "l")}
    if None in values.values():
        raise WireError(f"{element.name}: its w or l is missing")
    if element.model in MOS:
        return (grid(values["w"]), grid(values["l"]))
    if element.model in RESISTORS:
        return (grid(values["w"]),)
    if element.model == CAPACITOR:
        return tuple(sorted(grid(value) for value in values.values()))
    raise WireError(f"{element.name}: no size for {element.model}")


def pair_devices(layout, devices, netlist, mapping, colour):
    """Magic element index -> (device, [terminal for each of its metal roles]) for the devices on HBT nets."""
    hbt_nets = set(mapping.values())
    groups = defaultdict(lambda: ([], []))

    def key(model, size, coloured):
        return model, size, tuple(sorted(coloured))

    for device in devices:
        if device.model == BIPOLAR or not any(terminal.net in mapping for terminal in device.terminals):
            continue
        coloured = [(terminal.role, colour.get(("drawn", terminal.net), "?")) for terminal in device.terminals]
        groups[key(device.model, device.size, coloured)][0].append(device)
    for index, element in enumerate(netlist.elements):
        if element.model not in SUPPORTED or element.model == BIPOLAR:
            continue
        terminals = magic_terminals(element)
        if not any(net_of(node) in hbt_nets for _, node in terminals):
            continue
        coloured = [(role, colour.get(("found", net_of(node)), "?")) for role, node in terminals]
        groups[key(element.model, size_of(element), coloured)][1].append(index)
    paired = {}
    for (model, size, _), (ours, theirs) in groups.items():
        if len(ours) != len(theirs):
            sample = ours[0].where if ours else None
            raise WireError(f"{len(ours)} {model} of size {size} on HBT nets in the layout"
                            f"{' near ' + layout.where(sample) if sample else ''} against {len(theirs)} in the netlist")
        ours = sorted(ours, key=lambda device: (device.where.y, device.where.x))
        for device, index in zip(ours, theirs):
            paired[index] = (device, orient(device, netlist.elements[index], colour))
    return paired


def orient(device, element, colour):
    """The device's terminals in the order of the element's metal roles."""
    wanted = [(role, colour.get(("found", net_of(node)), "?")) for role, node in magic_terminals(element)]
    for order in itertools.permutations(device.terminals):
        if all(terminal.role == role and colour.get(("drawn", terminal.net), "?") == value
               for terminal, (role, value) in zip(order, wanted)):
            return list(order)
    raise WireError(f"{element.name}: its terminals do not fit the {device.model} drawn at {device.where}")


# NETWORKS

def extract_network(layout, tech, net, ports, points):
    """Resistors (a, b, ohms) of one metal net. ports: name -> [(conductor, polygon)]; points: name -> [(conductor, point)]."""
    index = {name: number for number, name in enumerate(STACK)}
    stack = pex.RExtractorTech()
    for name in CONDUCTORS:
        conductor = pex.RExtractorTechConductor()
        conductor.layer, conductor.resistance = index[name], tech.sheet[name]
        stack.add_conductor(conductor)
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        via = pex.RExtractorTechVia()
        via.cut_layer, via.bottom_conductor, via.top_conductor = index[cut], index[lower], index[upper]
        via.resistance, via.merge_distance = tech.via[cut], 0.0
        stack.add_via(via)
    geometry = {index[name]: layout.shapes(net, name) for name in STACK}
    polygon_ports, owners = defaultdict(list), defaultdict(list)
    for name, pieces in ports.items():
        for conductor, polygon in pieces:
            owners[index[conductor]].append(name)
            polygon_ports[index[conductor]].append(polygon)
    vertex_ports, vertex_owners = defaultdict(list), defaultdict(list)
    for name, spots in points.items():
        for conductor, point in spots:
            vertex_owners[index[conductor]].append(name)
            vertex_ports[index[conductor]].append(point)
    network = pex.RNetExtractor(layout.dbu).extract(stack, geometry, dict(vertex_ports), dict(polygon_ports))
    names, taken = {}, defaultdict(int)
    for node in network.each_node():
        kind = node.type()
        if kind == pex.RNode.PolygonPort:
            names[node.object_id()] = owners[node.layer()][node.port_index()]
        elif kind == pex.RNode.VertexPort:
            names[node.object_id()] = vertex_owners[node.layer()][node.port_index()]
        else:
            # named by place, which stays the same from run to run where object ids do not
            spot = node.location()
            key = ("inner", node.layer(), spot.left, spot.bottom, spot.right, spot.top)
            taken[key] += 1
            names[node.object_id()] = (*key, taken[key])
    wires = []
    for element in network.each_element():
        a, b = names[element.a().object_id()], names[element.b().object_id()]
        if a != b:
            wires.append((a, b, element.resistance()))
    return wires


def reduce(wires, kept, limit=REDUCE_DEGREE):
    """Fold internal nodes into their neighbours (star to mesh, which is exact) while that adds no
    resistors; returns conductances {a: {b: siemens}}."""
    links = defaultdict(dict)
    for a, b, ohms in wires:
        if a == b:
            continue
        siemens = 1 / max(ohms, 1e-6)
        links[a][b] = links[b][a] = links[a].get(b, 0.0) + siemens
    queue = [(len(around), str(node), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, _, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree:
            continue
        around = links[node]
        added = sum(b not in links[a] for a, b in itertools.combinations(around, 2))
        if degree > limit and added > degree:
            continue
        total = sum(around.values())
        del links[node]
        for other in around:
            del links[other][node]
        for a, b in itertools.combinations(around, 2):
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + around[a] * around[b] / total
        for other in around:
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), str(other), other))
    return links


def effective(links, first, second):
    """Resistance between two groups of nodes, each group shorted, in Ohm."""
    first, second = set(first), set(second)
    if not first or not second or first & second:
        raise WireError("effective resistance needs two disjoint, non-empty node groups")
    missing = (first | second) - set(links)
    if missing:
        raise WireError(f"no resistor reaches {', '.join(sorted(map(str, missing))[:3])}")
    source = next(iter(first))
    joined = connected(links, source)
    apart = sorted(str(node) for node in first | second if node not in joined)
    if apart:
        raise WireError(f"{apart[0]} is not joined to {source} by resistors")
    merged = {node: source for node in first}
    return to_ground(links, sorted(second, key=str), merged)[source]


def to_ground(links, ground, merged=None):
    """Resistance from every node joined to the ground nodes, with those shorted, in Ohm."""
    merged = dict(merged or {})
    missing = [node for node in ground if node not in links]
    if not ground or missing:
        raise WireError(f"no resistor reaches the ground node {missing[0] if missing else '(none given)'}")
    merged.update({node: None for node in ground})
    reach = set()
    for node in ground:
        reach |= connected(links, node)
    apart = sorted((str(node) for node in merged if node not in reach))
    if apart:
        raise WireError(f"{apart[0]} is not joined to {ground[0]} by resistors")
    nodes = sorted({merged.get(node, node) for node in reach} - {None}, key=str)
    order = {node: index for index, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, around in links.items():
        for b, siemens in around.items():
            if a not in reach or str(a) >= str(b):
                continue
            i, j = (order.get(merged.get(node, node)) for node in (a, b))
            if i == j:
                continue
            for p, q in ((i, j), (j, i)):
                if p is not None:
                    matrix[p, p] += siemens
                    if q is not None:
                        matrix[p, q] -= siemens
    try:
        inverse = np.linalg.inv(matrix) if nodes else matrix
    except np.linalg.LinAlgError:
        raise WireError("the resistor network is singular") from None
    return {node: float(inverse[index, index]) for node, index in order.items()}


def worst(table):
    """(name, ohms) of the largest resistance in a {name: ohms} table."""
    if not table:
        raise WireError("no path to pick the worst of")
    return max(table.items(), key=lambda item: (item[1], item[0]))


# ANNOTATION

@dataclass
class Result:
    netlist: Netlist
    wires: list               # (a, b, ohms), the HBT nets' new resistors
    nets: dict                # Magic name -> NetReport


@dataclass
class NetReport:
    name: str
    ports: int
    resistors: int
    terminals: dict           # HBT terminal node -> Ohm to the net's bare node


def safe(text):
    return re.sub(r"\W+", "_", text).strip("_").lower()


def annotate(gds, extracted, cell, tech=None):
    tech = tech or read_itf()
    layout = Layout(gds, cell)
    netlist = read_netlist(extracted, cell)
    devices = read_devices(layout)
    if not any(device.model == BIPOLAR for device in devices):
        raise WireError(f"{gds} holds no npn13G2")
    mapping, colour = match_nets(layout, devices, netlist)
    hbt_nets = set(mapping.values())
    strangers = [element for element in netlist.elements if element.model and element.model not in SUPPORTED
                 and any(net_of(node) in hbt_nets for node in element.nodes)]
    if strangers:
        raise WireError(f"{strangers[0].name} is a {strangers[0].model} on an HBT net, which the stand-in cannot place")
    paired = pair_devices(layout, devices, netlist, mapping, colour)

    # PORT NODES
    ports = defaultdict(dict)          # Magic net -> port node -> [(conductor, polygon)]
    renamed = {}                       # Magic node -> port node
    placed = {}                        # (net, terminal key) -> port node
    elements = list(netlist.elements)

    def port(net, terminal, wanted):
        spot = (net, terminal.key())
        if spot in placed:
            return placed[spot]
        placed[spot] = wanted
        ports[net].setdefault(wanted, []).extend((terminal.layer, polygon) for polygon in terminal.polygons)
        return wanted

    for index, (device, order) in sorted(paired.items()):
        element = elements[index]
        nodes = list(element.nodes)
        metal = [position for position, role in enumerate(ROLES[element.model]) if role]
        for position, terminal in zip(metal, order):
            node = nodes[position]
            net = net_of(node)
            if net not in hbt_nets:
                continue
            if not terminal.polygons:
                raise WireError(f"{element.name}: its {terminal.role} terminal on {net} has no contact")
            given = port(net, terminal, f"{net}__{safe(element.name)}_{position}")
            # Magic may join several drawn terminals in one piece, which keeps the first of them.
            if "__" in node:
                renamed.setdefault(node, given)
            nodes[position] = given
        elements[index] = Element(element.name, nodes, element.model, params=without_postsim(element), line=element.line)

    # BIPOLAR LINES
    groups = defaultdict(list)
    for device in devices:
        if device.model == BIPOLAR:
            groups[tuple(mapping[terminal.net] for terminal in device.terminals)].append(device)
    lines = defaultdict(list)
    for index, element in enumerate(elements):
        if element.model == BIPOLAR:
            lines[tuple(net_of(node) for node in element.nodes[:3])].append(index)
    if set(groups) != set(lines):
        extra = sorted(set(groups) ^ set(lines))
        raise WireError(f"the HBTs on nets {extra[0]} are in {'the layout' if extra[0] in groups else 'the netlist'} only")
    bipolar_lines = {}
    for nets, units in groups.items():
        found = [elements[index] for index in lines[nets]]
        drawn_total = sum(unit.emitters for unit in units)
        listed_total = sum(int(round(parameter(element, "nx") or 1)) for element in found)
        if drawn_total != listed_total:
            raise WireError(f"the HBTs on {', '.join(nets)} have {drawn_total} emitters in the layout and "
                            f"{listed_total} in the netlist")
        substrates = {element.nodes[3] for element in found}
        if len(substrates) != 1:
            raise WireError(f"the HBTs on {', '.join(nets)} sit on several substrate nodes")
        substrate = substrates.pop()
        units = sorted(units, key=lambda unit: (unit.where.y, unit.where.x))
        widths = sorted(int(round(parameter(element, "nx") or 1)) for element in found)
        one_to_one = len(found) == len(units) and widths == sorted(unit.emitters for unit in units)
        if one_to_one:
            found = sorted(found, key=lambda element: int(round(parameter(element, "nx") or 1)))
            units = sorted(units, key=lambda unit: (unit.emitters, unit.where.y, unit.where.x))
        written = []
        for number, unit in enumerate(units):
            name = found[number].name if one_to_one else f"{found[0].name}_{number}"
            nodes = [port(net, terminal, f"{net}__{safe(name)}_{terminal.role}")
                     for net, terminal in zip(nets, unit.terminals)]
            written.append(Element(name, nodes + [substrate], BIPOLAR, params=[f"nx={unit.emitters}"]))
        bipolar_lines[lines[nets][0]] = written
        for index in lines[nets][1:]:
            bipolar_lines[index] = []

    # ANCHORS
    anchors, points = {}, defaultdict(dict)
    for text, conductor, point in layout.labels:
        net = layout.net_at(conductor, point)
        if net in mapping and text in netlist.ports:
            name = mapping[net]
            node = name if text == name else text
            # two labels of one port are joined, as the level above joins them
            points[name].setdefault(node, []).append((conductor, point))
            if text == name:
                anchors[name] = name
    for net in hbt_nets:
        if net not in anchors:
            anchors[net] = anchor_of(ports[net], net)

    # WIRES
    wires, reports = [], {}
    inverse = {name: net_id for net_id, name in mapping.items()}
    for net in sorted(hbt_nets):
        found = extract_network(layout, tech, inverse[net], ports[net], points[net])
        kept = set(ports[net]) | set(points[net])
        links = reduce(found, kept)
        lost = sorted(kept - connected(links, anchors[net]))
        if lost:
            raise WireError(f"on {net}, {', '.join(lost[:3])} are not joined to {anchors[net]} by metal")
        inner = {}
        for a, around in sorted(links.items(), key=lambda item: str(item[0])):
            for b, siemens in sorted(around.items(), key=lambda item: str(item[0])):
                if str(a) < str(b):
                    ends = [inner.setdefault(node, f"{net}__w{len(inner)}") if isinstance(node, tuple) else node
                            for node in (a, b)]
                    wires.append((*ends, 1 / siemens))
        distances = to_ground(links, [anchors[net]])
        terminals = {node: distances[node] for node in ports[net] if node != anchors[net] and is_bipolar_node(node)}
        reports[net] = NetReport(net, len(kept), sum(len(around) for around in links.values()) // 2, terminals)

    # REST OF THE NETLIST
    kept = {node for net in hbt_nets for node in ports[net]} | {node for net in hbt_nets for node in points[net]}
    rename = rehome(netlist, hbt_nets, renamed, kept, anchors)
    final = []
    for index, element in enumerate(elements):
        if index in bipolar_lines:
            final += bipolar_lines[index]
            continue
        if element.model is None and element.name.lower().startswith("rw") and net_of(element.nodes[0]) in hbt_nets:
            if net_of(element.nodes[1]) != net_of(element.nodes[0]):
                raise WireError(f"{element.name} joins {element.nodes[0]} and {element.nodes[1]} of two nets")
            continue
        nodes = [rename.get(node, node) if net_of(node) in hbt_nets else node for node in element.nodes]
        final.append(Element(element.name, nodes, element.model, element.value, element.params, element.line,
                             element.raw))

    # BARE NAMES
    # An unlabelled net's bare name, which benches probe, goes to the HBT terminal chosen as its anchor.
    bare = {anchor: net for net, anchor in anchors.items() if anchor != net}
    for element in final:
        element.nodes = [bare.get(node, node) for node in element.nodes]
    wires = [(bare.get(a, a), bare.get(b, b), ohms) for a, b, ohms in wires]
    for report in reports.values():
        report.terminals = {bare.get(node, node): ohms for node, ohms in report.terminals.items()}
    result = Netlist(netlist.name, netlist.ports, final, netlist.cards, netlist.path)
    return Result(result, wires, reports)


def anchor_of(ports, net):
    """The port that keeps an unlabelled net's bare name: an HBT emitter, else a collector, else a base."""
    for role in ("_e", "_c", "_b"):
        named = sorted(node for node in ports if node.endswith(role) and is_bipolar_node(node))
        if named:
            return named[0]
    raise WireError(f"{net} has no HBT terminal to keep its name")


def is_bipolar_node(node):
    return bool(re.search(r"__\w+_[cbe]$", node))


def without_postsim(element):
    """Our wires stop at the contacts, so a resistor keeps its own head resistance."""
    return [word for word in element.params if word.partition("=")[0].lower() != "postsim"]


def connected(links, start):
    seen, stack = {start}, [start]
    while stack:
        for other in links.get(stack.pop(), {}):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def rehome(netlist, hbt_nets, renamed, kept, anchors):
    """Every node of an HBT net that the new wires do not hold moves to the nearest kept node along
    Magic's own resistors, so a capacitor stays about where Magic put it. Magic's root, where it hung
    every HBT terminal, goes to the net's anchor."""
    start = {node: node for node in kept}
    start.update({net: anchors[net] for net in hbt_nets})
    links = defaultdict(list)
    for element in netlist.elements:
        if element.model is None and element.name.lower().startswith("rw") and net_of(element.nodes[0]) in hbt_nets:
            a, b = (renamed.get(node, node) for node in element.nodes)
            links[a].append((b, element.value))
            links[b].append((a, element.value))
    distance = {node: 0.0 for node in start}
    nearest = dict(start)
    queue = [(0.0, str(node), node) for node in start]
    heapq.heapify(queue)
    while queue:
        length, _, node = heapq.heappop(queue)
        if length > distance.get(node, math.inf):
            continue
        for other, ohms in links.get(node, ()):
            if length + ohms < distance.get(other, math.inf):
                distance[other], nearest[other] = length + ohms, nearest[node]
                heapq.heappush(queue, (length + ohms, str(other), other))
    rename = {}
    for element in netlist.elements:
        for node in element.nodes:
            net = net_of(node)
            if net in hbt_nets:
                moved = renamed.get(node, node)
                rename[node] = nearest.get(moved, anchors[net])
    return rename


def write(result, path, gds, extracted, tech):
    netlist = result.netlist
    lines = [f"* {netlist.name}, extracted by Magic, with the wire resistance of its HBT nets from the layout",
             f"* written by {COMMAND} from {gds} and {extracted}",
             f"* sheet and via resistance: {tech.source} (RPSQ of each CONDUCTOR, RPV times AREA of each VIA)",
             *netlist.cards, f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [element.text() for element in netlist.elements]
    lines += [f"Rh{index} {a} {b} {max(ohms, 1e-3):.6g}" for index, (a, b, ohms) in enumerate(result.wires)]
    lines += [f".ends {netlist.name}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def summary(result):
    lines = [f"{'net':<10} {'ports':>5} {'resistors':>9}  worst HBT terminal to the net's bare node"]
    for net, report in sorted(result.nets.items()):
        text = "-"
        if report.terminals:
            node, ohms = worst(report.terminals)
            text = f"{node} {ohms:.3f} Ohm"
        lines.append(f"{net:<10} {report.ports:>5} {report.resistors:>9}  {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Adds the metal and via resistance of every net "
                                     "that touches an npn13G2 terminal to a netlist that signoff extract wrote.")
    parser.add_argument("gds", help="the cell's GDS")
    parser.add_argument("extracted", help="the netlist of signoff extract")
    parser.add_argument("--cell", help="top cell and subcircuit name (default: the GDS file's name)")
    parser.add_argument("--out", required=True, help="annotated netlist to write")
    parser.add_argument("--itf", help="parasitics file (default: the kit's typical ITF)")
    arguments = parser.parse_args(argv)
    cell = arguments.cell or Path(arguments.gds).stem
    try:
        tech = read_itf(arguments.itf)
        result = annotate(arguments.gds, arguments.extracted, cell, tech)
        write(result, arguments.out, arguments.gds, arguments.extracted, tech)
    except WireError as error:
        print(f"wire_resistance: {error}", file=sys.stderr)
        return 1
    print(summary(result))
    print(f"wrote {arguments.out}: {len(result.wires)} resistors on {len(result.nets)} HBT nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
