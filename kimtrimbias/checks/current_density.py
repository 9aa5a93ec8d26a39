import argparse
import json
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from ..layout.kit import CUTS, LAYERS, METALS

# DC LIMITS
# Maximum DC current for 11 years at 105 C, from the SG13G2 Process Specification, Section 2.15 (metals,
# contacts, vias), Section 2.8 (rppd) and Section 3.1 (npn13g2 emitter). Minimum widths are the SG13G2
# Layout Rules M1.a, Mn.a, TM1.a, Rppd.a and Rsil.a. A line up to "narrow" um wide carries "narrow_ma",
# a wider one "ma_per_um" times its width.
# Section 2.7 gives no rsil figure (contact limited), so the rsil heads are checked as Cont straps and
# the body uses the rsil PCell default Imax of 1 mA at 0.5 um.
LIMITS = {
    "Metal1":    {"minimum": 0.16, "narrow": 0.36, "narrow_ma": 0.36, "ma_per_um": 1.0},
    "Metal2":    {"minimum": 0.20, "narrow": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal3":    {"minimum": 0.20, "narrow": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal4":    {"minimum": 0.20, "narrow": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "Metal5":    {"minimum": 0.20, "narrow": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0},
    "TopMetal1": {"minimum": 1.64, "ma_per_um": 15.0},
    "rppd":      {"minimum": 0.50, "ma_per_um": 1.2},
    "rsil":      {"minimum": 0.50, "ma_per_um": 2.0},
    "Cont":      {"ma_each": 0.3},
    "Via1":      {"ma_each": 0.4},
    "Via2":      {"ma_each": 0.4},
    "Via3":      {"ma_each": 0.4},
    "Via4":      {"ma_each": 0.4},
    "TopVia1":   {"ma_each": 1.4},
    "emitter":   {"ma_each": 3.5, "emitter_um": (0.07, 0.9)},
}

CONTACT_SIZE = 0.16   # Cnt.a
CONTACT_SPACE = 0.18  # Cnt.b

KINDS = ("metal", "via", "emitter", "rppd", "rsil")
FIXED_LAYER = {"emitter": "EmWind", "rppd": "PolyRes", "rsil": "PolyRes"}


class DensityError(Exception):
    pass


@dataclass
class Result:
    cell: str
    name: str
    kind: str
    layer: str
    drawn: float          # um of width, or number of cuts or emitters
    unit: str             # "um", "cuts" or "emitters"
    current_ma: float
    limit_ma: float
    ratio: float
    area_um2: float = 0.0  # emitters only

    @property
    def passed(self):
        return self.ratio <= 1.0


# STRAPS FILE

def load_straps(path):
    if not os.path.isfile(path):
        raise DensityError(f"straps file not found: {path}")
    with open(path, encoding="utf-8") as stream:
        text = stream.read()
    try:
        straps = json.loads(text)
    except json.JSONDecodeError as error:
        raise DensityError(f"{path} is not valid JSON: {error}") from None
    return straps


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _points(strap, where):
    cut = strap.get("cut")
    if (not isinstance(cut, list) or len(cut) != 2
            or not all(isinstance(point, list) and len(point) == 2 and all(map(_number, point)) for point in cut)):
        raise DensityError(f"{where}: 'cut' must be [[x1, y1], [x2, y2]] in um, got {cut!r}")
    if cut[0] == cut[1]:
        raise DensityError(f"{where}: 'cut' has zero length")
    return cut


def _box(strap, where):
    area = strap.get("box")
    if not isinstance(area, list) or len(area) != 4 or not all(map(_number, area)):
        raise DensityError(f"{where}: 'box' must be [x1, y1, x2, y2] in um, got {area!r}")
    if area[0] == area[2] or area[1] == area[3]:
        raise DensityError(f"{where}: 'box' has zero area")
    return area


def _validate(straps):
    if not isinstance(straps, dict):
        raise DensityError("straps must be an object with 'cell' and 'straps'")
    cell = straps.get("cell")
    if not isinstance(cell, str) or not cell:
        raise DensityError("straps have no 'cell' name")
    entries = straps.get("straps")
    if not isinstance(entries, list):
        raise DensityError(f"{cell}: 'straps' must be a list")
    if not entries:
        raise DensityError(f"{cell}: no straps to check")

    names = set()
    for index, strap in enumerate(entries):
        if not isinstance(strap, dict):
            raise DensityError(f"{cell}: strap {index} is not an object")
        name = strap.get("name")
        if not isinstance(name, str) or not name:
            raise DensityError(f"{cell}: strap {index} has no name")
        where = f"{cell} strap {name}"
        if name in names:
            raise DensityError(f"{where}: name used twice")
        names.add(name)

        if "current_ma" not in strap:
            raise DensityError(f"{where}: no current_ma")
        current = strap["current_ma"]
        if not _number(current) or current <= 0:
            raise DensityError(f"{where}: current_ma must be a positive number of mA, got {current!r}")

        kind = strap.get("kind")
        if kind not in KINDS:
            raise DensityError(f"{where}: unknown kind {kind!r}, expected one of {', '.join(KINDS)}")
        layer = strap.get("layer")
        if kind == "metal" and layer not in METALS:
            raise DensityError(f"{where}: unknown layer {layer!r} for kind metal, expected one of {', '.join(METALS)}")
        if kind == "via" and layer not in CUTS:
            raise DensityError(f"{where}: unknown layer {layer!r} for kind via, expected one of {', '.join(CUTS)}")
        if kind in FIXED_LAYER and layer not in (None, FIXED_LAYER[kind]):
            raise DensityError(f"{where}: unknown layer {layer!r} for kind {kind}, expected {FIXED_LAYER[kind]}")

        if kind in ("via", "emitter"):
            _box(strap, where)
        else:
            _points(strap, where)
    return cell, entries


# GEOMETRY

class _Flat:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def edge(self, cut):
        (x1, y1), (x2, y2) = cut
        return db.Edges([db.Edge(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))])

    def box(self, area):
        x1, y1, x2, y2 = area
        return db.Region(db.Box(self.dbu(min(x1, x2)), self.dbu(min(y1, y2)),
                                self.dbu(max(x1, x2)), self.dbu(max(y1, y2))))


def _line(flat, strap, where, region, layer, table):
    # inside_part leaves out a cut running along a shape edge, which has no width
    width_dbu = flat.edge(strap["cut"]).inside_part(region).length()
    if width_dbu == 0:
        raise DensityError(f"{where}: cut meets no {layer}")
    width = width_dbu * flat.layout.dbu
    if width_dbu < flat.dbu(table["minimum"]):
        raise DensityError(f"{where}: drawn width {width:.3f} um is under the {layer} minimum width {table['minimum']:.2f} um")
    if "narrow" in table and width_dbu <= flat.dbu(table["narrow"]):
        limit = table["narrow_ma"]
    else:
        limit = table["ma_per_um"] * width
    return width, "um", limit, 0.0


def _cuts(flat, strap, where, layer):
    cuts = flat.region(layer).inside(flat.box(strap["box"]))
    if cuts.count() == 0:
        raise DensityError(f"{where}: box holds no {layer} cuts")
    count = sum(_contacts(flat, polygon) if layer == "Cont" else 1 for polygon in cuts.each())
    return count, "cuts", LIMITS[layer]["ma_each"] * count, 0.0


def _contacts(flat, polygon):
    # The specification rates square contacts only. A contact bar (resistor heads)
    # counts as the square contacts that would fit its length at the least pitch.
    size = flat.dbu(CONTACT_SIZE)
    length = max(polygon.bbox().width(), polygon.bbox().height())
    return max(1, (length + flat.dbu(CONTACT_SPACE)) // (size + flat.dbu(CONTACT_SPACE)))


def _emitters(flat, strap, where):
    table = LIMITS["emitter"]
    emitters = flat.region("EmWind").inside(flat.box(strap["box"]))
    count = emitters.count()
    if count == 0:
        raise DensityError(f"{where}: box holds no EmWind emitters")
    width, length = table["emitter_um"]
    nominal_dbu2 = flat.dbu(width) * flat.dbu(length)
    area_dbu2 = emitters.area()
    limit = table["ma_each"] * area_dbu2 / nominal_dbu2
    return count, "emitters", limit, area_dbu2 * flat.layout.dbu ** 2


def _measure(flat, strap, where):
    kind = strap["kind"]
    if kind == "metal":
        layer = strap["layer"]
        return layer, _line(flat, strap, where, flat.region(layer), layer, LIMITS[layer])
    if kind == "via":
        layer = strap["layer"]
        return layer, _cuts(flat, strap, where, layer)
    if kind == "emitter":
        return "EmWind", _emitters(flat, strap, where)
    if kind == "rppd":
        return "PolyRes", _line(flat, strap, where, flat.region("PolyRes"), "PolyRes", LIMITS["rppd"])
    # rsil body is PolyRes under RES, which keeps an rppd body from passing as rsil
    body = flat.region("PolyRes") & flat.region("RES")
    return "PolyRes", _line(flat, strap, where, body, "PolyRes inside RES", LIMITS["rsil"])


# CHECK

def check(gds_path, straps):
    cell, entries = _validate(straps)
    if not os.path.isfile(gds_path):
        raise DensityError(f"GDS file not found: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise DensityError(f"cannot read GDS file {gds_path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise DensityError(f"top cell '{cell}' not in {gds_path}")

    flat = _Flat(layout, top)
    results = []
    for strap in entries:
        layer, (drawn, unit, limit, area) = _measure(flat, strap, f"{cell} strap {strap['name']}")
        current = float(strap["current_ma"])
        results.append(Result(cell, strap["name"], strap["kind"], layer, drawn, unit,
                              current, limit, current / limit, area))
    return results


def check_files(gds_path, straps_path):
    return check(gds_path, load_straps(straps_path))


def worst(results):
    if not results:
        raise DensityError("no results to pick a worst strap from")
    return max(results, key=lambda result: result.ratio)


# REPORT

HEADER = (f"{'cell':<16} {'strap':<20} {'kind':<8} {'layer':<10} {'drawn':<26}"
          f" {'current_ma':>10} {'limit_ma':>10} {'ratio':>7}")


def _drawn(result):
    if result.unit == "um":
        return f"{result.drawn:.3f} um"
    noun = result.unit if result.drawn != 1 else result.unit[:-1]
    if result.unit == "emitters":
        return f"{result.drawn} {noun} {result.area_um2:.4f} um2"
    return f"{result.drawn} {noun}"


def format_result(result):
    verdict = "ok" if result.passed else "OVER"
    return (f"{result.cell:<16} {result.name:<20} {result.kind:<8} {result.layer:<10} {_drawn(result):<26}"
            f" {result.current_ma:>10.4f} {result.limit_ma:>10.4f} {result.ratio:>7.4f}  {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kimtrimbias.checks.current_density",
        description="Check the DC current of every strap against its drawn width or cut count.")
    parser.add_argument("files", nargs="+", metavar="CELL.gds CELL.straps.json",
                        help="one or more pairs of a GDS file and its straps file")
    arguments = parser.parse_args(argv)
    if len(arguments.files) % 2:
        parser.error("files must come in pairs of CELL.gds and CELL.straps.json")

    pairs = list(zip(arguments.files[0::2], arguments.files[1::2]))
    failed = False
    over = False
    print(HEADER)
    summary = []
    for gds_path, straps_path in pairs:
        try:
            results = check_files(gds_path, straps_path)
        except DensityError as error:
            print(f"current_density: error: {error}", file=sys.stderr)
            failed = True
            continue
        for result in results:
            print(format_result(result))
        highest = worst(results)
        over = over or not highest.passed
        summary.append(highest)

    for highest in summary:
        verdict = "ok" if highest.passed else "OVER"
        print(f"worst {highest.cell} {highest.name} ratio {highest.ratio:.4f} {verdict}")
    if failed:
        return 2
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
