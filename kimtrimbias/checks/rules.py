import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..layout.kit import LABEL_PURPOSE, LAYERS, PIN_PURPOSE, KitError, pdk_klayout_path
from . import wide_space

ROW_TOLERANCE = 0.05  # um, spread of device centres in y within one row
RING_FILL = 0.5       # a contacted tap shape filling less of its box is taken as an open ring
RING_CORNERS = 8      # and has at least this many corners (a U or C shape)
VSS = "VSS"
THICK_OXIDE = (44, 0)  # ThickGateOx, not in the kit module's layer table
PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"

NET_STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
             "Metal5", "TopVia1", "TopMetal1"]
TERMINAL_METAL = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}  # npn13G2 text labels
HBT = "npn13G2"
WIRING = {LAYERS[name][0] for name in NET_STACK}  # layer numbers, any purpose, that may cross an HBT
KLAYOUT_TIMEOUT = 300  # s
ROOT = Path(__file__).resolve().parents[2]

# klayout runs this with -rd root, device, requests and out.
DRAW_SCRIPT = """\
import json
import sys

sys.path.insert(0, root)
import klayout.db as db
from kimtrimbias.layout.kit import new_layout, pcell

layout = new_layout()
with open(requests) as handle:
    for index, parameters in enumerate(json.load(handle)):
        holder = layout.create_cell(f"request{index}")
        holder.insert(db.CellInstArray(pcell(layout, device, parameters).cell_index(), db.Trans()))
layout.write(out)
"""

# FINDING CODES
CODES = {
    "input": "GDS missing, unreadable or without exactly one top cell",
    "ring_missing": "no closed guard ring in the cell, or a device outside every closed ring of its kind",
    "ring_open": "contacted ptap (Activ and pSD) or ntap (Activ in NWell) ring with a gap",
    "ring_vss": "ptap ring Metal1 not on the net of the VSS label",
    "ring_bulk": "ntap ring Metal1 not on a labelled net other than VSS that reaches a source or drain of "
                 "every pmos in it",
    "vss_label": "no VSS label in the top cell, or a VSS label off its metal",
    "dummy": "row of matched devices without a shorted dummy at one end",
    "device": "device that cannot be read (terminal label, head metal, gate oxide or contact missing)",
    "wide_space": "two Metal1 to Metal5 lines closer than the kit's wide-line space (M1.e to M5.e, M1.f to "
                  "M5.f), one wider than the rule's width and the two side by side over more than its run",
    "kit": "npn13G2 that differs from a fresh kit PCell of its parameters within its outline (a shape missing "
           "on any layer, or extra on a layer other than metal and via), an emitter window in no npn13G2, "
           "or kit PCells that cannot be drawn",
}


@dataclass(frozen=True)
class Finding:
    cell: str
    code: str
    message: str

    def __str__(self):
        return f"{self.cell}: {self.message}"


@dataclass
class Device:
    kind: str
    size: tuple
    label: str           # size as printed
    anchor: db.Box       # TRANS or PolyRes, gives the centre
    extent: db.Box       # must lie in a ring hole
    nets: list           # one per terminal, None where it has no metal
    diffusions: tuple = ()  # nets of a MOS source and drain

    @property
    def dummy(self):
        return None not in self.nets and len(set(self.nets)) == 1


@dataclass
class Result:
    cell: str
    findings: list = field(default_factory=list)
    rings: int = 0
    devices: int = 0
    rows: int = 0
    kit_devices: int = 0


class Geometry:
    """Flattened, merged layers of one top cell and the metal nets on them."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        # a VSS port may be labelled on any metal, as a block labels it on its upper wiring
        self.top_labels = []
        for metal in NET_STACK[0::2]:
            number = LAYERS[metal][0]
            self.top_labels += [(text, point, metal) for text, point in
                                labels(layout, top, [(number, LABEL_PURPOSE), (number, PIN_PURPOSE)], top_only=True)]
        self.layout = layout.dup()
        self.top = self.layout.cell(top.name)
        self.top.flatten(True)
        self.layers = {(info.layer, info.datatype) for info in map(self.layout.get_info, self.layout.layer_indexes())}
        self.regions = {}
        self._nets()

    def region(self, name):
        if name not in self.regions:
            number, datatype = THICK_OXIDE if name == "ThickGateOx" else LAYERS[name]
            index = self.layout.layer(number, datatype)
            self.regions[name] = db.Region(self.top.begin_shapes_rec(index)).merged()
        return self.regions[name]

    def gates(self):
        """GatPoly but the heads and bodies of poly resistors."""
        return self.region("GatPoly").not_interacting(self.region("PolyRes"))

    def texts(self, name):
        return labels(self.layout, self.top, [LAYERS[name]])

    def window(self, info, box):
        """Merged shapes of one layer, given as (number, datatype), cut to the box."""
        index = self.layout.find_layer(*info)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec_touching(index, box)) & db.Region(box)

    def _nets(self):
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.net_layers = {}
        for name in NET_STACK:
            number, datatype = LAYERS[name]
            self.net_layers[name] = self.netlist.make_layer(self.layout.layer(number, datatype), name)
            self.netlist.connect(self.net_layers[name])
        for lower, cut, upper in zip(NET_STACK[0::2], NET_STACK[1::2], NET_STACK[2::2]):
            self.netlist.connect(self.net_layers[lower], self.net_layers[cut])
            self.netlist.connect(self.net_layers[cut], self.net_layers[upper])
        self.netlist.extract_netlist()

    def net_of_polygon(self, metal, polygon):
        net = self.netlist.probe_net(self.net_layers[metal], interior_point(polygon, self.dbu))
        return None if net is None else net.cluster_id

    def net_at(self, metal, point):
        """Net of the metal shape that contains or touches the point, None if there is none."""
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        for polygon in self.region(metal).interacting(probe).each():
            return self.net_of_polygon(metal, polygon)
        return None

    def um(self, value):
        return value * self.dbu

    def where(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f})"

    def span(self, box):
        return (f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f})"
                f"..({self.um(box.right):.3f}, {self.um(box.top):.3f})")


def labels(layout, top, layers, top_only=False):
    """Text strings and positions on the layers, from the top cell alone or through the hierarchy."""
    found = []
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        if top_only:
            found += [(shape.text_string, db.Point(shape.text.x, shape.text.y))
                      for shape in top.shapes(index).each(db.Shapes.STexts)]
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, db.Point(text.x, text.y)))
            shapes.next()
    return found


def interior_point(polygon, dbu):
    """A point strictly inside the polygon, in um."""
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        if piece.area() > 0:
            x = sum(point.x for point in points) / len(points)
            y = sum(point.y for point in points) / len(points)
            return db.DPoint(x * dbu, y * dbu)
    raise ValueError(f"polygon {polygon} has no area")


def centre(box, dbu):
    return (box.left + box.right) * dbu / 2, (box.bottom + box.top) * dbu / 2


# DEVICES

def npn_devices(geometry, findings, cell):
    devices = []
    windows = geometry.region("EmWind")
    labels = [(text, point) for text, point in geometry.texts("TEXT") if text in TERMINAL_METAL]
    for polygon in geometry.region("TRANS").each():
        body = db.Region(polygon)
        anchor = polygon.bbox()
        x, y = centre(anchor, geometry.dbu)
        inside = list(windows.inside(body).each())
        emitters = tuple(sorted({(w.bbox().width(), w.bbox().height()) for w in inside}))
        nets = []
        for terminal, metal in TERMINAL_METAL.items():
            points = [point for text, point in labels if text == terminal and polygon.inside(point)]
            if not points:
                findings.append(Finding(cell, "device", f"npn13G2 at ({x:.3f}, {y:.3f}) has no '{terminal}' label"))
                nets.append(None)
                continue
            net = geometry.net_at(metal, points[0])
            if net is None:
                findings.append(Finding(cell, "device", f"npn13G2 at ({x:.3f}, {y:.3f}): '{terminal}' label at "
                                        f"{geometry.where(points[0])} is on no {metal}"))
            nets.append(net)
        devices.append(Device("npn13G2", (len(inside), emitters), f"Nx={len(inside)}", anchor, anchor, nets))
    return devices


def resistor_devices(geometry, findings, cell):
    devices = []
    heads = geometry.region("GatPoly") - geometry.region("PolyRes")
    metal = geometry.region("Metal1")
    for polygon in geometry.region("PolyRes").each():
        body = db.Region(polygon)
        anchor = polygon.bbox()
        x, y = centre(anchor, geometry.dbu)
        if not geometry.region("RES").interacting(body).is_empty():
            kind = "rsil"
        elif not (geometry.region("SalBlock").interacting(body).is_empty()
                  or geometry.region("pSD").interacting(body).is_empty()):
            kind = "rppd"
        else:
            findings.append(Finding(cell, "device", f"PolyRes at ({x:.3f}, {y:.3f}) is neither rsil (RES) "
                                    "nor rppd (SalBlock and pSD)"))
            continue

        ends = list(heads.interacting(body).each())
        if len(ends) != 2:
            findings.append(Finding(cell, "device", f"{kind} at ({x:.3f}, {y:.3f}) has {len(ends)} GatPoly "
                                    "heads, expected 2"))
            continue
        first, second = sorted((end.bbox() for end in ends), key=lambda b: (b.center().y, b.center().x))
        if first.top <= anchor.bottom and second.bottom >= anchor.top:
            width, length = anchor.width(), anchor.height()
        elif first.right <= anchor.left and second.left >= anchor.right:
            width, length = anchor.height(), anchor.width()
        elif second.right <= anchor.left and first.left >= anchor.right:
            width, length = anchor.height(), anchor.width()
        else:
            findings.append(Finding(cell, "device", f"{kind} at ({x:.3f}, {y:.3f}) has its GatPoly heads "
                                    "not at opposite ends"))
            continue

        nets = []
        for end in ends:
            pieces = list(metal.interacting(db.Region(end)).each())
            if not pieces:
                where = geometry.where(end.bbox().center())
                findings.append(Finding(cell, "device", f"{kind} at ({x:.3f}, {y:.3f}) has no Metal1 on its "
                                        f"head at {where}"))
                nets.append(None)
                continue
            nets.append(geometry.net_of_polygon("Metal1", pieces[0]))
        extent = anchor + first + second
        label = f"w={geometry.um(width):g}, l={geometry.um(length):g}"
        devices.append(Device(kind, (width, length), label, anchor, extent, nets))
    return devices


def mos_devices(geometry, findings, cell):
    """Thick-oxide MOS, one for each Activ crossed by GatPoly; terminals are the gates and the diffusions."""
    devices = []
    active = geometry.region("Activ")
    gates = geometry.gates()
    contacts = geometry.region("Cont")
    metal = geometry.region("Metal1")
    implant = geometry.region("pSD")
    channels = active & gates
    for polygon in active.interacting(channels).each():
        body = db.Region(polygon)
        anchor = polygon.bbox()
        x, y = centre(anchor, geometry.dbu)
        where = f"({x:.3f}, {y:.3f})"
        inner = channels & body
        if not (inner - geometry.region("ThickGateOx")).is_empty():
            findings.append(Finding(cell, "device", f"MOS at {where} has a gate outside ThickGateOx, only "
                                    "sg13_hv devices are read"))
            continue
        if (inner - implant).is_empty():
            kind = PMOS
        elif (inner & implant).is_empty():
            kind = NMOS
        else:
            findings.append(Finding(cell, "device", f"MOS at {where} has its gates partly under pSD"))
            continue

        widths, lengths = 0, set()
        for channel in inner.each():
            extent = channel.bbox()
            if extent.bottom == anchor.bottom and extent.top == anchor.top:
                widths += extent.height()
                lengths.add(extent.width())
            elif extent.left == anchor.left and extent.right == anchor.right:
                widths += extent.width()
                lengths.add(extent.height())
            else:
                lengths = None
                break
        if not lengths or len(lengths) > 1:
            findings.append(Finding(cell, "device", f"{kind} at {where} has gates that do not cross its Activ "
                                    "or differ in length"))
            continue
        length = lengths.pop()
        fingers = inner.count()

        nets, diffusions = [], []
        for gate in gates.interacting(inner).each():
            ties = contacts.inside(db.Region(gate)).not_interacting(active)
            pieces = list(metal.interacting(ties).each())
            if not pieces:
                findings.append(Finding(cell, "device", f"{kind} at {where} has no contacted Metal1 on its gate "
                                        f"at {geometry.span(gate.bbox())}"))
                nets.append(None)
            nets += [geometry.net_of_polygon("Metal1", piece) for piece in pieces]
        for piece in (body - gates).each():
            pieces = list(metal.interacting(contacts.inside(db.Region(piece))).each())
            if not pieces:
                findings.append(Finding(cell, "device", f"{kind} at {where} has no contacted Metal1 on its "
                                        f"diffusion at {geometry.span(piece.bbox())}"))
                nets.append(None)
            diffusions += [geometry.net_of_polygon("Metal1", metal_piece) for metal_piece in pieces]
        label = f"w={geometry.um(widths):g}, l={geometry.um(length):g}, ng={fingers}"
        devices.append(Device(kind, (widths, length, fingers), label, anchor, anchor, nets + diffusions,
                              tuple(diffusions)))
    return devices


# KIT DEVICES

@dataclass
class Reference:
    """Shapes of one fresh kit PCell by (number, datatype), in its own coordinates."""
    regions: dict
    outline: db.Box
    body: db.Box  # TRANS

    @classmethod
    def of_cell(cls, cell):
        layout = cell.layout()
        regions = {}
        for index in layout.layer_indexes():
            region = db.Region(cell.begin_shapes_rec(index)).merged()
            if not region.is_empty():
                info = layout.get_info(index)
                regions[(info.layer, info.datatype)] = region
        body = regions.get(LAYERS["TRANS"])
        if body is None:
            raise KitError(f"the kit's {HBT} {cell.name} has no TRANS")
        return cls(regions, cell.bbox(), body.bbox())


def parameter_key(parameters):
    return tuple(sorted((name, str(value)) for name, value in parameters.items()))


class KitDevices:
    """Fresh npn13G2 PCells of SG13_dev, drawn by klayout in its own process and kept for the run."""

    def __init__(self):
        self.references = {}

    def draw(self, parameter_sets):
        """References by parameter key; raises KitError when klayout cannot draw them."""
        wanted = {parameter_key(parameters): parameters for parameters in parameter_sets}
        missing = [parameters for key, parameters in wanted.items() if key not in self.references]
        if missing:
            self._draw(missing)
        return {key: self.references[key] for key in wanted}

    def _draw(self, parameter_sets):
        program = os.environ.get("KLAYOUT", "klayout")
        klayout = shutil.which(program)
        if klayout is None:
            raise KitError(f"klayout ({program}) is not on PATH")
        # The kit's PCell library writes fixed-name modules into the temporary folder, so it gets its own.
        with tempfile.TemporaryDirectory() as folder:
            script = os.path.join(folder, "draw.py")
            requests = os.path.join(folder, "requests.json")
            out = os.path.join(folder, "kit.gds")
            Path(script).write_text(DRAW_SCRIPT)
            Path(requests).write_text(json.dumps(parameter_sets))
            environment = dict(os.environ, KLAYOUT_PATH=pdk_klayout_path(), TMPDIR=folder)
            command = [klayout, "-zz", "-r", script, "-rd", f"root={ROOT}", "-rd", f"device={HBT}",
                       "-rd", f"requests={requests}", "-rd", f"out={out}"]
            try:
                run = subprocess.run(command, env=environment, capture_output=True, text=True,
                                     timeout=KLAYOUT_TIMEOUT)
            except subprocess.TimeoutExpired:
                raise KitError(f"klayout did not draw the kit's {HBT} within {KLAYOUT_TIMEOUT} s") from None
            lines = [line.strip() for line in (run.stderr + run.stdout).splitlines() if line.strip()]
            if run.returncode != 0 or not os.path.isfile(out):
                errors = [line for line in lines if line.startswith("ERROR")] or lines
                reason = errors[-1] if errors else f"exit status {run.returncode}"
                raise KitError(f"klayout did not draw the kit's {HBT} ({reason})")
            layout = db.Layout()
            layout.read(out)
        for index, parameters in enumerate(parameter_sets):
            holder = layout.cell(f"request{index}")
            if holder is None or holder.bbox().empty():
                raise KitError(f"klayout drew no {HBT} for {parameters}")
            self.references[parameter_key(parameters)] = Reference.of_cell(holder)


KIT = KitDevices()


@dataclass
class Placement:
    parameters: dict
    transformation: db.ICplxTrans = None
    extent: db.Box = None
    body: db.Polygon = None  # TRANS of a device drawn without a PCell instance


def hbt_placements(layout, top, geometry):
    """npn13G2 PCell variants placed below the top cell, then TRANS shapes that no variant holds."""
    variants = [cell.cell_index() for cell in layout.each_cell() if cell.is_proxy() and cell.basic_name() == HBT]
    placements = []
    if variants:
        instances = top.begin_instances_rec()
        instances.targets = variants
        while not instances.at_end():
            transformation = instances.trans() * instances.inst_trans()
            variant = instances.inst_cell()
            placements.append(Placement(dict(variant.pcell_parameters_by_name()), transformation,
                                        variant.bbox().transformed(transformation)))
            instances.next()
    held = db.Region([placement.extent for placement in placements])
    windows = geometry.region("EmWind")
    for polygon in geometry.region("TRANS").not_overlapping(held).each():
        emitters = windows.inside(db.Region(polygon)).count()
        placements.append(Placement({"Nx": max(emitters, 1)}, extent=polygon.bbox(), body=polygon))
    return placements


def layer_name(info):
    names = [name for name, pair in LAYERS.items() if pair[0] == info[0]]
    return f"{names[0]} {info[0]}/{info[1]}" if names else f"{info[0]}/{info[1]}"


def differences(geometry, reference, transformation):
    """(layer, 'missing' or 'extra', region) where the placed shapes differ from the reference's."""
    outline = reference.outline.transformed(transformation)
    found = []
    for info in sorted(set(reference.regions) | geometry.layers):
        expected = reference.regions.get(info, db.Region()).transformed(transformation)
        placed = geometry.window(info, outline)
        missing = expected - placed
        if not missing.is_empty():
            found.append((info, "missing", missing))
        if info[0] not in WIRING:
            extra = placed - expected
            if not extra.is_empty():
                found.append((info, "extra", extra))
    return found


def drawn_placement(geometry, reference, body):
    """Transformation of a device drawn without a PCell instance, centred on its TRANS in the orientation its
    shapes fit best, and its differences there."""
    box = body.bbox()
    turns = [db.ICplxTrans(db.Trans(rotation, mirror, db.Vector()))
             for mirror in (False, True) for rotation in range(4)]
    fitting = [turn for turn in turns if reference.body.transformed(turn).width() == box.width()
               and reference.body.transformed(turn).height() == box.height()]
    best = None
    for turn in fitting or turns:
        transformation = db.ICplxTrans(db.Trans(box.center() - reference.body.transformed(turn).center())) * turn
        found = differences(geometry, reference, transformation)
        area = sum(region.area() for _, _, region in found)
        if not area:
            return transformation, found
        if best is None or area < best[2]:
            best = (transformation, found, area)
    return best[0], best[1]


def check_kit_devices(layout, top, geometry, findings, cell, kit):
    """Every npn13G2 must hold the shapes of a fresh kit PCell of its parameters within its outline; returns
    the number of those that do."""
    placements = hbt_placements(layout, top, geometry)
    outlines = db.Region()
    matching = 0
    if placements:
        try:
            references = kit.draw([placement.parameters for placement in placements])
        except KitError as error:
            findings.append(Finding(cell, "kit", f"cannot compare the {HBT} with the kit's PCell: {error}"))
            return 0
        for placement in placements:
            reference = references[parameter_key(placement.parameters)]
            if placement.body is None:
                transformation = placement.transformation
                found = differences(geometry, reference, transformation)
            else:
                transformation, found = drawn_placement(geometry, reference, placement.body)
            outlines.insert(reference.outline.transformed(transformation))
            if not found:
                matching += 1
                continue
            x, y = centre(reference.body.transformed(transformation), geometry.dbu)
            parts = [f"{layer_name(info)} {what} over {geometry.span(region.bbox())}" for info, what, region in found]
            findings.append(Finding(cell, "kit", f"{HBT} (Nx={placement.parameters.get('Nx')}) at "
                                    f"({x:.3f}, {y:.3f}) differs from the kit's PCell: {', '.join(parts)}"))

    # LOOSE EMITTERS
    for polygon in geometry.region("EmWind").not_inside(outlines).each():
        findings.append(Finding(cell, "kit", f"emitter window at {geometry.where(polygon.bbox().center())} is in "
                                f"no {HBT}"))
    return matching


# RINGS

def ring_holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(hole)))) for hole in range(polygon.holes())]


def in_hole(box, holes):
    device = db.Region(box)
    return any((device - hole).is_empty() for hole in holes)


def ring_like(polygon, devices):
    if any(device.extent.inside(polygon.bbox()) for device in devices):
        return True
    return polygon.num_points() >= RING_CORNERS and polygon.area() < RING_FILL * polygon.bbox().area()


def taps(geometry, kind, devices):
    """Closed and open contacted tap shapes of one kind, MOS diffusions left out."""
    active = geometry.region("Activ")
    active = active.not_interacting(active & geometry.gates())
    if kind == "ptap":
        tap = (active & geometry.region("pSD")) - geometry.region("NWell")
    else:
        tap = (active & geometry.region("NWell")) - geometry.region("pSD")
    closed, open_rings = [], []
    for polygon in tap.interacting(geometry.region("Cont")).each():
        if polygon.holes():
            closed.append(polygon)
        elif ring_like(polygon, devices):
            open_rings.append(polygon)
    return closed, open_rings


def ring_nets(geometry, polygon):
    contacts = geometry.region("Cont").interacting(db.Region(polygon))
    pieces = geometry.region("Metal1").interacting(contacts).each()
    return {geometry.net_of_polygon("Metal1", piece) for piece in pieces}


def check(layout, top, kit=None):
    cell = top.name
    result = Result(cell)
    findings = result.findings
    geometry = Geometry(layout, top)
    devices = (npn_devices(geometry, findings, cell) + resistor_devices(geometry, findings, cell)
               + mos_devices(geometry, findings, cell))
    result.devices = len(devices)

    # GUARD RINGS
    # A pmos sits in an ntap ring, every other device in a ptap ring.
    rings = {kind: taps(geometry, kind, devices) for kind in ("ptap", "ntap")}
    closed = {kind: found[0] for kind, found in rings.items()}
    result.rings = len(closed["ptap"]) + len(closed["ntap"])
    if not result.rings:
        findings.append(Finding(cell, "ring_missing", "no closed guard ring (contacted ptap or ntap with a hole)"))
    for kind, (_, open_rings) in rings.items():
        for polygon in open_rings:
            findings.append(Finding(cell, "ring_open", f"guard ring not closed, the open ring spans "
                                    f"{geometry.span(polygon.bbox())}"))
    holes = {kind: [hole for polygon in found for hole in ring_holes(polygon)] for kind, found in closed.items()}
    for device in devices:
        kind = "ntap" if device.kind == PMOS else "ptap"
        if not in_hole(device.extent, holes[kind]):
            x, y = centre(device.anchor, geometry.dbu)
            findings.append(Finding(cell, "ring_missing", f"guard ring missing around {device.kind} at "
                                    f"({x:.3f}, {y:.3f})"))

    # VSS TIE
    # A cell of pmos and ntap rings alone has no VSS to tie.
    ptap_rings = rings["ptap"][0] + rings["ptap"][1]
    needs_vss = ptap_rings or any(device.kind != PMOS for device in devices) or not (devices or closed["ntap"])
    vss_nets = set()
    labels = [(point, label_metal) for text, point, label_metal in geometry.top_labels if text.strip() == VSS]
    if needs_vss and not labels:
        findings.append(Finding(cell, "vss_label", "no VSS text on a metal label or pin in the top cell"))
    for point, label_metal in labels:
        net = geometry.net_at(label_metal, point)
        if net is None:
            findings.append(Finding(cell, "vss_label", f"VSS label at {geometry.where(point)} is not on "
                                                       f"{label_metal}"))
        else:
            vss_nets.add(net)
    for polygon in ptap_rings:
        nets = ring_nets(geometry, polygon)
        where = geometry.span(polygon.bbox())
        if not nets:
            findings.append(Finding(cell, "ring_vss", f"guard ring not tied to VSS, no Metal1 on the contacts "
                                    f"of the ring at {where}"))
        elif not vss_nets:
            findings.append(Finding(cell, "ring_vss", f"guard ring not tied to VSS, the cell has no VSS net "
                                    f"for the ring at {where}"))
        elif not nets <= vss_nets:
            findings.append(Finding(cell, "ring_vss", f"guard ring not tied to VSS, Metal1 of the ring at "
                                    f"{where} is not on the net of the VSS label"))

    # BULK TIE
    # The bulk of a pmos row is its source rail. So an ntap ring must be on the
    # net of a top-cell label other than VSS, and that net must reach a source or
    # drain of every pmos in the ring. A ring on a drain or gate net, which reaches
    # only some of them, fails, and so does a cascode sharing the ring of its mirror.
    labelled = set()
    for text, point, label_metal in geometry.top_labels:
        net = geometry.net_at(label_metal, point)
        if net is not None and text.strip() != VSS:
            labelled.add(net)
    labelled -= vss_nets
    for polygon in rings["ntap"][0] + rings["ntap"][1]:
        nets = ring_nets(geometry, polygon)
        where = geometry.span(polygon.bbox())
        holes = ring_holes(polygon)
        inside = [device for device in devices if device.kind == PMOS and in_hole(device.extent, holes)]
        if not nets:
            message = f"no Metal1 on the contacts of the ring at {where}"
        elif len(nets) > 1:
            message = f"Metal1 of the ring at {where} is on {len(nets)} nets"
        elif nets <= vss_nets:
            message = f"Metal1 of the ring at {where} is on the net of the VSS label"
        elif not nets <= labelled:
            message = f"Metal1 of the ring at {where} is on no labelled net"
        else:
            apart = [device for device in inside if not nets <= set(device.diffusions)]
            if not apart:
                continue
            x, y = centre(apart[0].anchor, geometry.dbu)
            message = (f"Metal1 of the ring at {where} reaches no source or drain of {len(apart)} of the "
                       f"{len(inside)} {PMOS} in it, the first at ({x:.3f}, {y:.3f})")
        findings.append(Finding(cell, "ring_bulk", f"ntap ring not tied to the bulk net, {message}"))

    # DUMMIES
    result.rows = check_rows(geometry, devices, findings, cell)

    # WIDE-LINE SPACE
    # The kit deck checks these rules with a shielded separation, which misses a line beside a wide one.
    for rule, message in wide_space.check(geometry.layout, geometry.top):
        findings.append(Finding(cell, "wide_space", f"{rule}: {message}"))

    # KIT DEVICES
    result.kit_devices = check_kit_devices(layout, top, geometry, findings, cell, kit or KIT)
    return result


def check_rows(geometry, devices, findings, cell):
    """Rows of equal devices along x must end in a shorted dummy on both sides; returns the row count."""
    tolerance = 2 * int(round(ROW_TOLERANCE / geometry.dbu))
    groups = {}
    for device in devices:
        groups.setdefault((device.kind, device.size), []).append(device)
    count = 0
    for members in groups.values():
        members.sort(key=lambda device: device.anchor.bottom + device.anchor.top)
        rows = [[members[0]]]
        for device in members[1:]:
            first = rows[-1][0].anchor
            if device.anchor.bottom + device.anchor.top - (first.bottom + first.top) <= tolerance:
                rows[-1].append(device)
            else:
                rows.append([device])
        for row in rows:
            if len(row) < 2:
                continue
            count += 1
            row.sort(key=lambda device: device.anchor.left + device.anchor.right)
            y = sum(centre(device.anchor, geometry.dbu)[1] for device in row) / len(row)
            for side, device in (("left", row[0]), ("right", row[-1])):
                if device.dummy:
                    continue
                x, device_y = centre(device.anchor, geometry.dbu)
                findings.append(Finding(cell, "dummy", f"row of {device.kind} ({device.label}) at y={y:.3f} "
                                        f"lacks its end dummy on the {side}, the {device.kind} at "
                                        f"({x:.3f}, {device_y:.3f}) is not shorted"))
    return count


# ENTRY POINTS

def check_layout(layout, top=None, kit=None):
    """Findings for the top cell of a layout (or the given cell); an empty list is a pass. kit draws the
    reference npn13G2, the SG13_dev PCells by default."""
    return inspect(layout, top, kit).findings


def check_gds(path, kit=None):
    return inspect_gds(path, kit).findings


def inspect_gds(path, kit=None):
    name = os.path.basename(path)
    if not os.path.isfile(path):
        return Result(name, [Finding(name, "input", f"no GDS file at {path}")])
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown reader error"
        return Result(name, [Finding(name, "input", f"cannot read {path} as GDS ({reason})")])
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        return Result(name, [Finding(name, "input", f"{path} has {len(tops)} top cells, expected exactly one")])
    return inspect(layout, layout.cell(tops[0]), kit)


def inspect(layout, top=None, kit=None):
    if top is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            return Result("layout", [Finding("layout", "input", f"layout has {len(tops)} top cells, "
                                             "expected exactly one")])
        top = layout.cell(tops[0])
    return check(layout, top, kit)


def main(argv=None):
    codes = "\n".join(f"  {code:13} {meaning}" for code, meaning in CODES.items())
    parser = argparse.ArgumentParser(prog="python -m kimtrimbias.checks.rules",
                                     description="Guard ring, VSS tie, end dummy, kit npn13G2 and wide-line space "
                                                 "check of SG13G2 primitive cells.",
                                     epilog=f"finding codes:\n{codes}",
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", nargs="+", help="GDS file with one top cell")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.gds:
        try:
            result = inspect_gds(path)
        except Exception as error:  # a crash is a failure of that cell, never a pass
            result = Result(os.path.basename(path), [Finding(os.path.basename(path), "input",
                                                             f"check crashed on {path}: {error!r}")])
        for finding in result.findings:
            print(finding)
        if result.findings:
            failed = True
        else:
            kit = f", {result.kit_devices} {HBT} equal to the kit's PCell" if result.kit_devices else ""
            print(f"{result.cell}: OK, {result.rings} guard ring(s), {result.devices} device(s), "
                  f"{result.rows} row(s) of matched devices{kit}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
