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
from scipy.optimize import linear_sum_assignment

from ..layout.kit import KIT, LAYERS as KIT_LAYERS, LABEL_PURPOSE, PIN_PURPOSE

COMMAND = "python -m kimtrimbias.extract.wire_resistance"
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
MOVE = 1.0               # Ohm, a capacitor's resistance from its net's root against Magic's
MARGIN = 0.25            # um, Magic's place of a device terminal nearer the contacts it is given than any other
BESIDE = 0.5             # um, Magic's place of a device terminal to the device it is given
SNAP = 5.0               # um, Magic's place of a bulk terminal off the metal to the net's metal
NEAR = 1.0               # um, Magic's place of an npn13G2 to the drawn one
# Magic's tile types of the conductors
METALS = {**{f"{prefix}{number}": name for number, name in enumerate(CONDUCTORS[:5], 1)
             for prefix in ("m", "rm", "metal")},
          "m6": "TopMetal1", "metal6": "TopMetal1", "m7": "TopMetal2", "metal7": "TopMetal2"}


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


# MAGIC'S PLACES
# Magic's extraction gives each of its nodes a place: the `node` and `substrate` lines of its .ext
# (name, resistance, capacitance, x, y, tile type) and the `rnode` lines of its .res.ext (the pieces
# that signoff writes as NET__namenK and NET__nametK), in units of the third figure of the `scale`
# line, which is in centimicrons. An npn13G2's `device` line names its substrate, base, emitter
# and collector nodes.

@dataclass
class Places:
    source: str
    spots: dict               # Magic's node name, without its dot and '#' -> (um point, tile type or None)
    bipolars: list            # (um point, Magic's name of the base, of the collector) of each npn13G2


PLACE_LINE = re.compile(r'(node|substrate|rnode) "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)(?: (\S+))?(?:\s|$)')
DEVICE_LINE = re.compile(r'device \S+ (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)')


def magic_name(name):
    """Magic's node as signoff names its piece: label0x.n18 is INP__label0xn18, a_1_n2# is NET__a_1_n2."""
    base, piece = re.fullmatch(r"(.*?)(?:\.([nt]\d+))?", name).groups()
    return base.rstrip("#") + (piece or "")


def read_places(paths):
    paths = [Path(path) for path in paths]
    nodes, rnodes, bipolars = {}, {}, []
    for path in paths:
        if not path.is_file():
            raise WireError(f"no Magic extraction at {path}")
        unit = None
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            words = line.split()
            head = words[0] if words else ""
            if head == "scale":
                try:
                    unit = number_of(words[3]) / 100 if len(words) == 4 else None
                except ValueError:
                    unit = None
                if not unit or unit <= 0:
                    raise WireError(f"{path}:{number}: cannot read '{line[:80]}' as Magic's scale")
                continue
            if head not in ("node", "substrate", "rnode", "device"):
                continue
            if head == "device":
                found = DEVICE_LINE.match(line)
                if not found:
                    raise WireError(f"{path}:{number}: cannot read '{line[:80]}' as a device")
                if found[1].lower() != BIPOLAR:
                    continue
                names = re.findall(r'"([^"]*)"', found[4])
                if len(names) < 4:
                    raise WireError(f"{path}:{number}: the npn13G2 names {len(names)} nodes, not 4")
            else:
                found = PLACE_LINE.match(line)
                if not found:
                    raise WireError(f"{path}:{number}: cannot read '{line[:80]}' as a node")
            if unit is None:
                raise WireError(f"{path}:{number}: a place before Magic's scale line")
            if head == "device":
                bipolars.append((db.DPoint(int(found[2]) * unit, int(found[3]) * unit), names[1], names[3]))
                continue
            kind, name, x, y, tile = found.groups()
            spot = db.DPoint(int(x) * unit, int(y) * unit)
            table = rnodes if kind == "rnode" else nodes
            key = magic_name(name)
            if key in table and table[key][0] != spot:
                raise WireError(f"{path}:{number}: {name} has two places")
            table[key] = (spot, None if kind == "rnode" else tile)
    if not nodes and not rnodes:
        raise WireError(f"{', '.join(map(str, paths))} hold no node of Magic's")
    spots = {key: (rnodes.get(key, nodes.get(key))[0], nodes[key][1] if key in nodes else None)
             for key in {*nodes, *rnodes}}
    return Places(", ".join(map(str, paths)), spots, bipolars)


def magic_files(gds, extracted, cell):
    """Magic's .ext and .res.ext of the run that wrote the netlist: CELL.ext and CELL.res.ext beside it,
    else those that signoff extract leaves in build/signoff/*.extract.CELL, whose copy of the netlist
    must equal it."""
    extracted, gds = Path(extracted), Path(gds)
    beside = [extracted.parent / f"{cell}{suffix}" for suffix in (".ext", ".res.ext")]
    if any(path.is_file() for path in beside):
        return [path for path in beside if path.is_file()]
    text = extracted.read_bytes()
    looked = []
    for build in dict.fromkeys(path.resolve().parent.parent / "signoff" for path in (extracted, gds)):
        for folder in sorted(build.glob(f"*.extract.{cell}")):
            looked.append(str(folder))
            written = folder / "netlists" / f"{cell}.spice"
            if written.is_file() and written.read_bytes() == text:
                return [folder / "cells" / cell / "rc" / name for name in ("flat.ext", "flat.res.ext")]
    raise WireError(f"no Magic extraction of {cell} wrote {extracted}: none beside it"
                    + (f", none of {', '.join(looked)} (run signoff extract again)" if looked else ""))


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
    body: db.Polygon = None   # npn13G2 only
    area: list = field(default_factory=list)   # channel and diffusions, resistor body and heads, MIM plate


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
        self.net_shapes = {}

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
        if (net_id, name) not in self.net_shapes:
            self.net_shapes[net_id, name] = self.l2n.shapes_of_net(self.nets[net_id], self.net_layers[name], True)
        return self.net_shapes[net_id, name]

    def point(self, place):
        """A place in um as a point in database units."""
        return db.Point(round(place.x / self.dbu), round(place.y / self.dbu))

    def conductors_at(self, net_id, point):
        """The conductors of a net that hold a point, from the bottom up."""
        probe = db.Region(db.Box(point, point).enlarged(1))
        return [name for name in CONDUCTORS
                if any(polygon.inside(point) for polygon in self.shapes(net_id, name).interacting(probe).each())]

    def nearest_metal(self, net_id, point, limit):
        """(conductor, point) of the net's metal nearest to a point, at most limit away, else None."""
        window = db.Region(db.Box(point, point).enlarged(limit))
        best = None
        for name in CONDUCTORS:
            for polygon in self.shapes(net_id, name).interacting(window).each():
                for edge in polygon.each_edge():
                    gap = edge.euclidian_distance(point)
                    if best is None or gap < best[0]:
                        best = (gap, name, polygon, edge)
        if best is None or best[0] > limit:
            return None
        _, name, polygon, edge = best
        # The point on the edge, rounded to the grid, may lie just outside.
        spot = closest(edge, point)
        inside = [spot + db.Vector(*step) for step in itertools.product(range(-2, 3), repeat=2)
                  if polygon.inside(spot + db.Vector(*step))]
        return (name, min(inside, key=lambda moved: (moved.distance(point), moved.x, moved.y))) if inside else None


def closest(edge, point):
    """The point of an edge nearest to a point."""
    run = edge.p2 - edge.p1
    length = run.sq_length()
    share = 0.0 if length == 0 else min(1.0, max(0.0, (point - edge.p1).sprod(run) / length))
    return db.Point(round(edge.p1.x + share * run.x), round(edge.p1.y + share * run.y))


def distance(polygons, point):
    """From a point to the nearest of some polygons, 0 inside one, in database units."""
    gaps = [0.0 if polygon.inside(point) else min(edge.euclidian_distance(point) for edge in polygon.each_edge())
            for polygon in polygons]
    return min(gaps) if gaps else math.inf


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
        devices.append(Device(BIPOLAR, (len(emitters),), terminals, where, len(emitters), body))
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
        devices.append(Device(model, (layout.nm(width),), terminals, where, area=[body, *ends]))
    return devices


def capacitors(layout):
    devices = []
    cuts = layout.region("Vmim")
    for plate in layout.region("MIM").each():
        extent = plate.bbox()
        terminals = [Terminal("top", "TopMetal1", list(cuts.inside(db.Region(plate)).each())),
                     Terminal("bottom", "Metal5", [plate])]
        size = tuple(sorted((layout.nm(extent.width()), layout.nm(extent.height()))))
        devices.append(Device(CAPACITOR, size, terminals, extent.center(), area=[plate]))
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
                              [ends[0], Terminal("g", "Metal1", list(ties.each())), ends[1]], where,
                              area=[channel, *touching]))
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


def pair_devices(layout, devices, netlist, mapping, colour, spot, report=None):
    """Magic element index -> (device, [terminal for each of its metal roles]) for the devices on HBT nets.
    Identical devices go by the places that Magic's extraction gives their terminals; spot(node) is the
    place of a node in database units, None where it has none. report, if given, gets model -> (largest
    distance of a place from the contacts it is given, least lead of those over any other), in um."""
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
        fits = [[fit(device, netlist.elements[index], colour, spot) for device in ours] for index in theirs]
        for row, index in zip(fits, theirs):
            element = netlist.elements[index]
            if all(found is None for found in row):
                raise WireError(f"{element.name}: its terminals fit no {model} drawn on its nets")
            if len(ours) > 1 and all(found is None or found[2] is None for found in row):
                raise WireError(f"{element.name}: Magic's extraction gives none of its terminals a place, "
                                f"so which of {len(ours)} drawn {model} it is cannot be told")
        cost = np.array([[math.inf if found is None else found[0] for found in row] for row in fits])
        rows, columns = linear_sum_assignment(np.where(np.isinf(cost), 1e18, cost))
        chosen = []
        for row, column in zip(rows, columns):
            element, found = netlist.elements[theirs[row]], fits[row][column]
            if found is None:
                raise WireError(f"{element.name}: its terminals fit no {model} drawn on its nets that is left")
            chosen.append((element, ours[column], found[1]))
            paired[theirs[row]] = (ours[column], found[1])
        largest, least = check_places(layout, chosen, ours, colour, spot)
        if report is not None:
            before = report.get(model, (0.0, math.inf))
            report[model] = (max(before[0], largest), min(before[1], least))
    return paired


def fit(device, element, colour, spot):
    """(sum, order, largest) of the distances from Magic's places of the element's terminals to the contacts
    of the device's terminals, in their best order; None where no order fits the element's roles and nets."""
    wanted = [(role, colour.get(("found", net_of(node)), "?"), spot(node)) for role, node in magic_terminals(element)]
    best = None
    for order in itertools.permutations(device.terminals):
        if not all(terminal.role == role and colour.get(("drawn", terminal.net), "?") == value
                   for terminal, (role, value, _) in zip(order, wanted)):
            continue
        gaps = [distance(terminal.polygons, point) for terminal, (_, _, point) in zip(order, wanted)
                if point is not None and terminal.polygons]
        found = (sum(gaps), list(order), max(gaps) if gaps else None)
        if best is None or found[0] < best[0]:
            best = found
    return best


def check_places(layout, chosen, ours, colour, spot):
    """Refuses a pairing that Magic's places leave in doubt. chosen: (element, device, order) of one group of
    identical devices, ours. Each place of a terminal lies MARGIN nearer the contacts that its node is given
    than those of any other terminal of the group with its role and net, and within BESIDE of a device its
    node is given. A terminal without a place must be the only one of its role and net on its device.
    Returns the largest distance from a place to the contacts it is given and the least lead, in um."""
    keys = {id(terminal): terminal.key() for device in ours for terminal in device.terminals}
    given = defaultdict(list)          # Magic node -> (device, terminal)
    for element, device, order in chosen:
        for (_, node), terminal in zip(magic_terminals(element), order):
            given[node].append((device, terminal))

    def rivals(terminal, devices, taken):
        value = colour.get(("drawn", terminal.net), "?")
        return [(device, other) for device in devices for other in device.terminals
                if other.role == terminal.role and colour.get(("drawn", other.net), "?") == value
                and keys[id(other)] not in taken]

    largest, least = 0.0, math.inf
    for element, device, order in chosen:
        model, drawn = device.model, layout.where(device.where)
        for (role, node), terminal in zip(magic_terminals(element), order):
            point = spot(node)
            if point is None:
                if rivals(terminal, [device], {keys[id(terminal)]}):
                    raise WireError(f"{element.name}: Magic's extraction gives its {role} terminal {node} no place, so "
                                    f"which {role} terminal on {net_of(node)} of the {model} drawn at {drawn} it is "
                                    f"cannot be told")
                continue
            holders = given[node]
            if not all(held.polygons for _, held in holders):
                raise WireError(f"{element.name}: its {role} terminal has no contact to measure Magic's place of "
                                f"{node} against")
            near = min(distance(held.polygons, point) for _, held in holders)
            lead = math.inf
            others = rivals(terminal, ours, {keys[id(held)] for _, held in holders})
            if others:
                gap, other = min(((distance(held.polygons, point), rival) for rival, held in others),
                                 key=lambda item: item[0])
                lead = gap - near
                if lead < MARGIN / layout.dbu:
                    raise WireError(f"{element.name}: Magic puts its {role} terminal {node} at {layout.where(point)}, "
                                    f"{near * layout.dbu:.3f} um from the contacts it is given on the {model} drawn "
                                    f"at {drawn} and {gap * layout.dbu:.3f} um from those of the {model} drawn at "
                                    f"{layout.where(other.where)}, less than {MARGIN} um nearer, so which it is "
                                    f"cannot be told")
            off = min(off_device(held_device, point) for held_device, _ in holders)
            if off > BESIDE / layout.dbu:
                raise WireError(f"{element.name}: Magic puts its {role} terminal {node} at {layout.where(point)}, "
                                f"{off * layout.dbu:.3f} um off the {model} drawn at {drawn}, more than {BESIDE} um")
            largest, least = max(largest, near * layout.dbu), min(least, lead * layout.dbu)
    return largest, least


def off_device(device, point):
    """From a point to a device's area or its contacts, in database units."""
    gap = distance(device.area, point)
    if gap > 0:
        gap = min(gap, distance([polygon for terminal in device.terminals for polygon in terminal.polygons], point))
    return gap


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
    places: str = ""          # Magic's extraction that gave the places of its nodes
    devices: dict = field(default_factory=dict)   # model -> (largest place to contacts, least lead), um


@dataclass
class NetReport:
    name: str
    ports: int
    resistors: int
    terminals: dict           # HBT terminal node -> Ohm to the net's bare node
    moves: dict = field(default_factory=dict)   # capacitor node -> Ohm off Magic's resistance from the root
    root: str = None          # the node at Magic's root of the net


def safe(text):
    return re.sub(r"\W+", "_", text).strip("_").lower()


WIRE_NODE = re.compile(r"__.+n\d+$")    # Magic's node on a wire, not at a device terminal


def annotate(gds, extracted, cell, tech=None, magic=None):
    """magic: Magic's .ext and .res.ext of the run that wrote the netlist (default: magic_files)."""
    tech = tech or read_itf()
    layout = Layout(gds, cell)
    netlist = read_netlist(extracted, cell)
    devices = read_devices(layout)
    if not any(device.model == BIPOLAR for device in devices):
        raise WireError(f"{gds} holds no npn13G2")
    mapping, colour = match_nets(layout, devices, netlist)
    hbt_nets = set(mapping.values())
    inverse = {name: net_id for net_id, name in mapping.items()}
    strangers = [element for element in netlist.elements if element.model and element.model not in SUPPORTED
                 and any(net_of(node) in hbt_nets for node in element.nodes)]
    if strangers:
        raise WireError(f"{strangers[0].name} is a {strangers[0].model} on an HBT net, which the stand-in cannot place")
    for element in netlist.elements:
        if magic_wire(element, hbt_nets) and net_of(element.nodes[1]) != net_of(element.nodes[0]):
            raise WireError(f"{element.name} joins {element.nodes[0]} and {element.nodes[1]} of two nets")
    places = read_places(magic if magic else magic_files(gds, extracted, cell))

    def spot(node):
        found = places.spots.get(node.partition("__")[2]) if "__" in node else None
        return layout.point(found[0]) if found else None

    device_places = {}
    paired = pair_devices(layout, devices, netlist, mapping, colour, spot, device_places)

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

    def at(net, conductor, point):
        """The node of a net's network at a point: a label, a port that holds it, else a place of its own."""
        for node, spots in points[net].items():
            if (conductor, point) in spots:
                return node
        for node, pieces in ports[net].items():
            if any(layer == conductor and polygon.inside(point) for layer, polygon in pieces):
                return node
        return ("place", conductor, point.x, point.y)

    # ROOTS
    # Magic hangs every HBT terminal of a net on one node, the net's root, which keeps its bare name.
    named = magic_roots(layout, devices, netlist, mapping, places)
    roots = {}
    for net in sorted(hbt_nets):
        found = sorted(named[net])
        if len(found) > 1:
            raise WireError(f"Magic's extraction gives {net} several roots: {', '.join(found[:3])}")
        if not found:
            if len(points[net].get(net, [])) != 1:
                raise WireError(f"the place of the root of {net} cannot be read: {places.source} names none, "
                                f"and {net} has {len(points[net].get(net, []))} labels")
            roots[net] = net
            continue
        if found[0] not in places.spots:
            raise WireError(f"the place of the root of {net}, Magic's {found[0]}, is not in {places.source}")
        place, tile = places.spots[found[0]]
        point = layout.point(place)
        if tile is not None and tile.lower() not in METALS:
            # Magic puts the one node of a net that it leaves whole at a corner of its first tile, on a device.
            gap, nearest = min((distance([polygon for _, polygon in pieces], point), node)
                               for node, pieces in ports[net].items())
            if gap > SNAP / layout.dbu:
                raise WireError(f"the root of {net}, Magic's {found[0]} on {tile} at {layout.where(point)}, lies "
                                f"{gap * layout.dbu:.2f} um from the nearest terminal of {net}, more than {SNAP} um")
            roots[net] = nearest
            continue
        cover = layout.conductors_at(inverse[net], point)
        if tile is not None:
            conductor = METALS[tile.lower()]
        else:
            labelled = [layer for spots in points[net].values() for layer, spot in spots if spot == point]
            conductor = (labelled or cover)[0] if len(labelled or cover) == 1 else None
        if conductor not in cover:
            raise WireError(f"the root of {net}, Magic's {found[0]} at {layout.where(point)}, is not on "
                            f"{conductor or 'one conductor'} of {net}")
        roots[net] = at(net, conductor, point)

    # MAGIC'S NODES
    # Every other node of an HBT net that an element keeps goes where Magic's extraction puts it.
    magic_nodes = defaultdict(dict)    # net -> Magic node -> whether a capacitor holds it
    root_used = set()
    for index, element in enumerate(elements):
        if magic_wire(element, hbt_nets):
            continue
        for written in bipolar_lines.get(index, [element]):
            nodes = written.nodes[3:] if written.model == BIPOLAR else written.nodes
            for node in nodes:
                net = net_of(node)
                if net not in hbt_nets or node in ports[net] or node in renamed:
                    continue
                if node == net:
                    root_used.add(net)
                elif node not in points[net]:
                    magic_nodes[net][node] = magic_nodes[net].get(node, False) or is_capacitor(written)
    candidates = {}                    # Magic node -> network nodes at its place, from the bottom up
    for net, nodes in sorted(magic_nodes.items()):
        for node, capacitor in sorted(nodes.items()):
            point = spot(node)
            if point is None:
                raise WireError(f"the place of {node} cannot be read from {places.source}")
            cover = layout.conductors_at(inverse[net], point)
            if not cover and capacitor:
                raise WireError(f"{node}, which holds a capacitor, lies at {layout.where(point)}, off the metal of {net}")
            if not cover:
                near = layout.nearest_metal(inverse[net], point, SNAP / layout.dbu)
                if near is None:
                    raise WireError(f"{node}, a bulk terminal at {layout.where(point)}, lies more than {SNAP} um "
                                    f"from the metal of {net}")
                cover, point = [near[0]], near[1]
            candidates[node] = list(dict.fromkeys(at(net, conductor, point) for conductor in cover))

    # WIRES
    wires, reports, target = [], {}, {}
    for net in sorted(hbt_nets):
        own = {node: names for node, names in candidates.items() if net_of(node) == net}
        vertex = dict(points[net])
        for name in [roots[net], *(name for names in own.values() for name in names)]:
            if isinstance(name, tuple):
                vertex[name] = [(name[1], db.Point(name[2], name[3]))]
        found = extract_network(layout, tech, inverse[net], ports[net], vertex)
        kept = set(ports[net]) | set(vertex)
        links = reduce(found, kept)
        lost = sorted(shown(node, layout) for node in kept - connected(links, anchors[net]))
        if lost:
            raise WireError(f"on {net}, {', '.join(lost[:3])} are not joined to {anchors[net]} by metal")

        # CONDUCTOR AT A VIA STACK
        # Magic gives a node on a via stack no conductor: it is the one whose resistance from the
        # root agrees with Magic's resistors, which also bound how far a capacitor moves.
        chosen = {node: names[0] for node, names in own.items()}
        checked = sorted(node for node in own if magic_nodes[net][node] and WIRE_NODE.search(node))
        moves = {}
        if checked:
            theirs = magic_distances(netlist, net)
            ours = to_ground(links, [roots[net]])
            for node in checked:
                if node not in theirs:
                    raise WireError(f"Magic's resistors do not join {node} to {net}")
                chosen[node] = min(own[node], key=lambda name: abs(ours[name] - theirs[node]))
                moves[node] = abs(ours[chosen[node]] - theirs[node])
                if moves[node] > MOVE:
                    raise WireError(f"{node} would move {moves[node]:.2f} Ohm of wire from where Magic has it: "
                                    f"{ours[chosen[node]]:.2f} Ohm from the root of {net} here, {theirs[node]:.2f} "
                                    f"in Magic's netlist, more than {MOVE} Ohm")
        # A place of its own keeps the name of Magic's node there.
        called = {}
        for node in sorted(chosen):
            if isinstance(chosen[node], tuple):
                called.setdefault(chosen[node], node)
        if isinstance(roots[net], tuple):
            called[roots[net]] = f"{net}__root"
        target.update({node: called.get(name, name) for node, name in chosen.items()})
        target[net] = called.get(roots[net], roots[net])
        keep = set(ports[net]) | set(points[net]) | {target[node] for node in chosen}
        if net in root_used:
            keep.add(target[net])
        links = reduce(wires_of(links, called), keep)

        inner = {}
        for a, around in sorted(links.items(), key=lambda item: str(item[0])):
            for b, siemens in sorted(around.items(), key=lambda item: str(item[0])):
                if str(a) < str(b):
                    ends = [inner.setdefault(node, f"{net}__w{len(inner)}") if isinstance(node, tuple) else node
                            for node in (a, b)]
                    wires.append((*ends, 1 / siemens))
        distances = to_ground(links, [anchors[net]])
        terminals = {node: distances[node] for node in ports[net] if node != anchors[net] and is_bipolar_node(node)}
        reports[net] = NetReport(net, len(keep), sum(len(around) for around in links.values()) // 2, terminals, moves,
                                 target[net] if target[net] in links else None)

    # REST OF THE NETLIST
    rename = {**renamed, **target}
    final = []
    for index, element in enumerate(elements):
        if magic_wire(element, hbt_nets):
            continue
        for written in bipolar_lines.get(index, [element]):
            nodes = [rename.get(node, node) if net_of(node) in hbt_nets else node for node in written.nodes]
            final.append(Element(written.name, nodes, written.model, written.value, written.params, written.line,
                                 written.raw))

    # BARE NAMES
    # An unlabelled net's bare name, which benches probe, goes to the HBT terminal chosen as its anchor.
    bare = {anchor: net for net, anchor in anchors.items() if anchor != net}
    for element in final:
        element.nodes = [bare.get(node, node) for node in element.nodes]
    wires = [(bare.get(a, a), bare.get(b, b), ohms) for a, b, ohms in wires]
    for report in reports.values():
        report.terminals = {bare.get(node, node): ohms for node, ohms in report.terminals.items()}
        report.root = bare.get(report.root, report.root)
    result = Netlist(netlist.name, netlist.ports, final, netlist.cards, netlist.path)
    return Result(result, wires, reports, places.source, device_places)


def magic_wire(element, hbt_nets):
    """One of Magic's wire resistors on an HBT net, which the new wires replace."""
    return element.model is None and element.name.lower().startswith("rw") and net_of(element.nodes[0]) in hbt_nets


def is_capacitor(element):
    return element.model is None and element.name[0].lower() == "c"


def magic_distances(netlist, net):
    """Ohm from the net's bare node to each of its nodes along Magic's own resistors."""
    found = [(*element.nodes, element.value) for element in netlist.elements
             if magic_wire(element, {net})]
    links = defaultdict(dict)
    for a, b, ohms in found:
        if a != b:
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + 1 / max(ohms, 1e-6)
    return to_ground(links, [net]) if net in links else {}


def magic_roots(layout, devices, netlist, mapping, places):
    """HBT net -> Magic's names of its root, from the names of its pieces and from the base and collector
    of each npn13G2 of Magic's."""
    hbt_nets = set(mapping.values())
    names = defaultdict(set)
    for element in netlist.elements:
        for node in element.nodes:
            net, _, rest = node.partition("__")
            piece = re.fullmatch(r"(.+?)[nt]\d+", rest)
            if net in hbt_nets and piece:
                names[net].add(piece[1])
    units = [device for device in devices if device.model == BIPOLAR]
    for place, base, collector in places.bipolars:
        point = layout.point(place)
        unit = min(units, key=lambda unit: (distance([unit.body], point), unit.where.y, unit.where.x))
        if distance([unit.body], point) > NEAR / layout.dbu:
            raise WireError(f"the npn13G2 of {places.source} at ({place.x:.3f}, {place.y:.3f}) is drawn nowhere")
        collector_terminal, base_terminal, _ = unit.terminals
        for terminal, name in ((base_terminal, base), (collector_terminal, collector)):
            names[mapping[terminal.net]].add(magic_name(name))
    return names


def wires_of(links, names=None):
    """(a, b, ohms) of each resistor of a network, with some nodes renamed."""
    names, done, found = names or {}, set(), []
    for a, around in links.items():
        done.add(a)
        for b, siemens in around.items():
            if b not in done:
                found.append((names.get(a, a), names.get(b, b), 1 / siemens))
    return found


def shown(node, layout):
    """A node of a network, for a message."""
    if isinstance(node, tuple) and node[0] == "place":
        return f"the place on {node[1]} at {layout.where(db.Point(node[2], node[3]))}"
    return str(node)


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


def write(result, path, gds, extracted, tech):
    netlist = result.netlist
    lines = [f"* {netlist.name}, extracted by Magic, with the wire resistance of its HBT nets from the layout",
             f"* written by {COMMAND} from {gds} and {extracted}",
             f"* sheet and via resistance: {tech.source} (RPSQ of each CONDUCTOR, RPV times AREA of each VIA)",
             f"* places of Magic's nodes: {result.places}",
             *netlist.cards, f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [element.text() for element in netlist.elements]
    lines += [f"Rh{index} {a} {b} {max(ohms, 1e-3):.6g}" for index, (a, b, ohms) in enumerate(result.wires)]
    lines += [f".ends {netlist.name}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def summary(result):
    lines = [f"{'net':<10} {'ports':>5} {'resistors':>9} {'move':>6}  worst HBT terminal to the net's bare node"]
    for net, report in sorted(result.nets.items()):
        text = "-"
        if report.terminals:
            node, ohms = worst(report.terminals)
            text = f"{node} {ohms:.3f} Ohm"
        move = f"{worst(report.moves)[1]:.3f}" if report.moves else "-"
        lines.append(f"{net:<10} {report.ports:>5} {report.resistors:>9} {move:>6}  {text}")
    for model, (largest, least) in sorted(result.devices.items()):
        lead = "no other" if math.isinf(least) else f"{least:.3f} um nearer than any other"
        lines.append(f"{model}: terminal places up to {largest:.3f} um from the contacts they are given, {lead}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Adds the metal and via resistance of every net "
                                     "that touches an npn13G2 terminal to a netlist that signoff extract wrote.")
    parser.add_argument("gds", help="the cell's GDS")
    parser.add_argument("extracted", help="the netlist of signoff extract")
    parser.add_argument("--cell", help="top cell and subcircuit name (default: the GDS file's name)")
    parser.add_argument("--out", required=True, help="annotated netlist to write")
    parser.add_argument("--itf", help="parasitics file (default: the kit's typical ITF)")
    parser.add_argument("--magic", action="append", help="Magic's .ext or .res.ext of the run that wrote the netlist, "
                        "once for each (default: CELL.ext and CELL.res.ext beside the netlist, else those that "
                        "signoff extract left in build/signoff)")
    arguments = parser.parse_args(argv)
    cell = arguments.cell or Path(arguments.gds).stem
    try:
        tech = read_itf(arguments.itf)
        result = annotate(arguments.gds, arguments.extracted, cell, tech, arguments.magic)
        write(result, arguments.out, arguments.gds, arguments.extracted, tech)
    except WireError as error:
        print(f"wire_resistance: {error}", file=sys.stderr)
        return 1
    print(summary(result))
    print(f"wrote {arguments.out}: {len(result.wires)} resistors on {len(result.nets)} HBT nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
