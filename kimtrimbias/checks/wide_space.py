import klayout.db as db

from ..layout.kit import LAYERS

# WIDE-LINE SPACE RULES
# (rule, width, space, run) in um: two lines closer than the space fail when one of them is wider than the
# width and the two run side by side over more than the run.
RULES = {
    "Metal1": [("M1.e", 0.30, 0.22, 1.0), ("M1.f", 10.0, 0.60, 10.0)],
    "Metal2": [("M2.e", 0.39, 0.24, 1.0), ("M2.f", 10.0, 0.60, 10.0)],
    "Metal3": [("M3.e", 0.39, 0.24, 1.0), ("M3.f", 10.0, 0.60, 10.0)],
    "Metal4": [("M4.e", 0.39, 0.24, 1.0), ("M4.f", 10.0, 0.60, 10.0)],
    "Metal5": [("M5.e", 0.39, 0.24, 1.0), ("M5.f", 10.0, 0.60, 10.0)],
}


def overlap(part, other):
    """Length of the part's projection onto the other edge, in dbu."""
    direction = other.d()
    length = direction.length()
    if length == 0:
        return 0.0
    ends = [((point.x - other.p1.x) * direction.x + (point.y - other.p1.y) * direction.y) / length
            for point in (part.p1, part.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def beside_wide(pair, wide_edges, run):
    """True if one edge of the pair lies on a wide line over more than the run facing the other."""
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges([edge]) & wide_edges).each():
            if overlap(part, other) > run:
                return True
    return False


def check_metal(region, name, dbu):
    """Findings of one merged metal region against its wide-line rules, as (rule, message)."""
    found = []
    for rule, width, space, run in RULES[name]:
        half = int(round(width / 2 / dbu))
        wide = region.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        limit = int(round(space / dbu))
        least_run = int(round(run / dbu))
        pairs = region.space_check(limit, False, db.Metrics.Projection, None, least_run + 1, None)
        for pair in pairs.each():
            if not beside_wide(pair, wide_edges, least_run):
                continue
            centre = pair.bbox().center()
            side_by_side = overlap(pair.first, pair.second) * dbu
            found.append((rule, f"{name} lines {pair.distance() * dbu:.3f} um apart over {side_by_side:.3f} um "
                                f"beside a line wider than {width:g} um, under the {space:g} um space, at "
                                f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"))
    return found


def check(layout, top):
    """(rule, message) of every wide-line space under its rule in the cell, through its hierarchy."""
    found = []
    for name in RULES:
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        found += check_metal(region, name, layout.dbu)
    return found
