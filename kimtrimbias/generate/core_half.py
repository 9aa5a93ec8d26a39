import math

import klayout.db as db

from ..checks.current_density import LIMITS
from ..checks.wide_space import RULES as WIDE_RULES
from ..layout import mos_row, npn_pair
from ..layout.draw import CUT_ENCLOSURE, CUT_SIZE, CUT_SPACE, cut_array, rect, snap, via_stack
from ..layout.guard_ring import draw_ntap_ring, draw_ring
from ..layout.hv_mirror import _tap_strip, cuts_fit, cuts_needed
from ..layout.kit import DBU, USE, KitError, pcell, um

GAP = 0.6             # between device outlines
AXIS_CLEAR = 0.5      # from the ring's inner edge to the nearest device
WELL_SPACE = 1.2      # from an NWell edge to any other Activ
MOS_SPACE = 1.0       # from a MOS block outline to an HBT outline
GROWTH = 0.6          # Metal1 added to a bar or head, away from the device, for a second row of cuts
TOP_VIA_PAD = 1.7     # Metal5 pad that holds one TopVia1, at the TopMetal1 least width
SUPPLY_HEIGHT = 3.4   # TopMetal1 supply straps
INP_WIDTH = 1.0
TAP_WIDTH = 0.5       # substrate strip between row 1 and the resistor tier
LINE = 0.6            # signal lines that carry no more than a few mA on Metal2 to Metal4
_, _, WIDE_SPACE, _ = WIDE_RULES["Metal2"][0]  # M2.e
RPPD = {"b": "0", "ps": "0.18u"}


class HalfError(KitError):
    pass


# DEVICE GEOMETRY

def shift(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def clear_of(bar, plate, space):
    """The bar cut back on the side that faces the plate, to the space from it."""
    x1, y1, x2, y2 = bar
    if y2 <= plate[1]:
        return (x1, y1, x2, min(y2, snap(plate[1] - space)))
    if y1 >= plate[3]:
        return (x1, max(y1, snap(plate[3] + space)), x2, y2)
    raise HalfError("a bar beside an emitter plate is neither above nor below it")


def grown(box, side, amount=GROWTH):
    x1, y1, x2, y2 = box
    return {"up": (x1, y1, x2, snap(y2 + amount)), "down": (x1, snap(y1 - amount), x2, y2),
            "left": (snap(x1 - amount), y1, x2, y2), "right": (x1, y1, snap(x2 + amount), y2)}[side]


class Hbt:
    """A placed npn13G2. Flipped units are mirrored about x and lifted so that their outline, and so the
    row the layout check sees, stays the same as the unflipped ones."""

    def __init__(self, cell, device, x, y, flip=False):
        layout = cell.layout()
        outline = device.dbbox()
        lift = snap(outline.top + outline.bottom) if flip else 0.0
        code = db.Trans.M0 if flip else db.Trans.R0
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(code, db.Vector(um(x), um(y + lift)))))
        collector, base, emitter = npn_pair._bars(layout, device)

        def place(box):
            x1, y1, x2, y2 = box
            if flip:
                y1, y2 = -y2, -y1
            return shift((x1, y1, x2, y2), x, y + lift)

        self.outline = place((outline.left, outline.bottom, outline.right, outline.top))
        self.emitter = place(emitter)
        self.collector = grown(place(collector), "down" if flip else "up")
        self.base = grown(place(base), "up" if flip else "down")
        # the kit's base pin sits 0.235 um from the emitter's Metal2, under the wide-line space
        self.base_metal2 = clear_of(self.base, self.emitter, WIDE_SPACE)
        self.centre = snap((self.emitter[0] + self.emitter[2]) / 2)
        self.windows = [shift(place((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)), 0, 0)
                        for b in (s.bbox() for s in device.shapes(layout.layer(33, 0)).each())]
        self.via1 = [place((b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
                     for b in (s.bbox() for s in device.shapes(layout.layer(19, 0)).each())]
        self.flip = flip


class Resistor:
    """A placed rppd, upright or turned a quarter; heads grown away from the body."""

    def __init__(self, cell, device, x, y, turned=False):
        layout = cell.layout()
        heads = sorted((s.box for s in device.shapes(layout.layer(8, 2)).each()), key=lambda b: b.center().y)
        body = next(device.shapes(layout.layer(128, 0)).each()).bbox()
        outline = device.dbbox()
        trans = db.Trans(db.Trans.R90 if turned else db.Trans.R0, db.Vector(um(x), um(y)))
        cell.insert(db.CellInstArray(device.cell_index(), trans))

        def place(b):
            moved = b.transformed(trans) if isinstance(b, db.Box) else db.Box(
                um(b.left), um(b.bottom), um(b.right), um(b.top)).transformed(trans)
            return tuple(snap(v * DBU) for v in (moved.left, moved.bottom, moved.right, moved.top))

        low, high = place(heads[0]), place(heads[1])
        self.body = place(body)
        self.outline = place(outline)
        if turned:
            # R90 carries the low head to the right
            self.low = grown(low, "right")
            self.high = grown(high, "left")
        else:
            self.low = grown(low, "down")
            self.high = grown(high, "up")


def rppd(layout, params):
    return pcell(layout, "rppd", dict(RPPD, w=f"{params['w'] * 1e6:.4g}u", l=f"{params['l'] * 1e6:.6g}u"))


# WIRING

def fits(name, box):
    """Cuts of one kind that a box holds, rows by columns."""
    return cuts_fit(name, box[2] - box[0]) * cuts_fit(name, box[3] - box[1])


def width_for(metal, current_ma, least=LINE):
    table = LIMITS[metal]
    return max(least, snap(math.ceil(current_ma / (table["ma_per_um"] * USE) / 0.1) * 0.1))


class Half:
    """One half of the core drawn as a compact cell; the replica halves and the other half are the same
    cell placed again, mirrored."""

    def __init__(self, layout, name, roles, currents):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.roles = roles
        self.currents = currents
        self.straps = []
        self.pins = {}
        self.netlist = []

    # STRAPS

    def via(self, name, cut, box, current):
        if fits(cut, box) * LIMITS[cut]["ma_each"] * USE < current - 1e-9:
            raise HalfError(f"{name}: {fits(cut, box)} {cut} cuts are too few for {current:.3f} mA")
        self.straps.append({"name": name, "kind": "via", "layer": cut, "box": [round(v, 4) for v in box],
                            "current_ma": round(current, 5)})

    def metal(self, name, layer, cut, current):
        self.straps.append({"name": name, "kind": "metal", "layer": layer,
                            "cut": [[round(v, 4) for v in point] for point in cut], "current_ma": round(current, 5)})

    def stack(self, name, bottom, top, box, current=0.0):
        counts = via_stack(self.cell, bottom, top, *box)
        if current > 0:
            for cut in counts:
                self.via(f"{name}_{cut.lower()}", cut, box, current)
        return box

    def top_via(self, name, x, y, current=0.0):
        """Metal5 pad and TopVia1 centred at (x, y), with TopMetal1 over it."""
        half = TOP_VIA_PAD / 2
        box = (snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        rect(self.cell, "Metal5", *box)
        rect(self.cell, "TopMetal1", *box)
        cut_array(self.cell, "TopVia1", *box)
        if current > 0:
            self.via(name, "TopVia1", box, current)
        return box

    def top_vias(self, name, box, current):
        """A row of TopVia1 pads along a Metal5 box, as many as the current needs."""
        count = cuts_needed("TopVia1", current)
        pitch = TOP_VIA_PAD + 0.5
        start = (box[0] + box[2]) / 2 - (count - 1) * pitch / 2
        middle = (box[1] + box[3]) / 2
        for index in range(count):
            self.top_via(f"{name}_{index}", start + index * pitch, middle, current / count)

    # DRAWING

    def draw(self):
        roles, layout, cell = self.roles, self.layout, self.cell
        ma = self.currents
        npn = {nx: pcell(layout, "npn13G2", {"Nx": nx}) for nx in sorted({roles[r]["nx"] for r in
                                                                           ("Q1", "Q2", "Q3", "Q4", "Q5")})}
        outline_of = {nx: device.dbbox() for nx, device in npn.items()}

        def width(nx):
            return snap(outline_of[nx].width())

        def origin_from_right(nx, right):
            return snap(right - outline_of[nx].right)

        row_height = snap(outline_of[roles["Q2"]["nx"]].height())
        row1_bottom = snap(outline_of[roles["Q2"]["nx"]].bottom)
        row2_y = snap(-(row_height + GAP))

        # INJECTION UNITS
        inj = roles["MI"]
        pmos = mos_row.Block(layout, "pmos", round(inj["w"] * 1e6, 4), round(inj["l"] * 1e6, 4), inj["ng"], inj["count"], 2, ma["MI"] / inj["count"])
        ring_inner = -0.5
        well_right = ring_inner - WELL_SPACE
        tap_right = well_right - 0.5
        pmos_right = tap_right - 1.0 - 0.5
        pmos_x0 = snap(pmos_right - pmos.width)
        pmos_top = snap(row2_y + row1_bottom + row_height - 0.5 - 1.0 - 0.5 - 0.5)
        pmos_y0 = snap(pmos_top - pmos.height)
        inj_vert, inj_box, straps = pmos.draw(cell, pmos_x0, pmos_y0, drain_side="left")
        self.injection = pmos
        self.straps += [dict(s, name=f"mi/{s['name']}") for s in straps]
        tap = draw_ntap_ring(cell, inj_box[0] - 0.5, inj_box[1] - 0.5, inj_box[2] + 0.5, inj_box[3] + 0.5)
        well_left = tap[0] - 0.5

        # ROW 2: Q2 UNITS AND Q1
        q2nx, q1nx = roles["Q2"]["nx"], roles["Q1"]["nx"]
        right = snap(well_left - WELL_SPACE)
        q2 = []
        for index in range(roles["Q2"]["count"]):
            q2.append(Hbt(cell, npn[q2nx], origin_from_right(q2nx, right), row2_y))
            right = snap(right - width(q2nx) - GAP)
        q1 = Hbt(cell, npn[q1nx], origin_from_right(q1nx, right), row2_y, flip=True)
        right = snap(right - width(q1nx) - GAP)
        dummy_row2 = Hbt(cell, npn[q1nx], origin_from_right(q1nx, right), row2_y)
        row2_left = dummy_row2.outline[0]

        # ROW 1: Q5 OVER Q1, Q3 AND Q4 INWARD OF IT, THE SINKS BESIDE Q4
        q3nx, q4nx, q5nx = roles["Q3"]["nx"], roles["Q4"]["nx"], roles["Q5"]["nx"]
        q5 = Hbt(cell, npn[q5nx], snap(q1.centre - self._emitter_centre(npn[q5nx])), 0.0)
        right = snap(q5.outline[2] + GAP + width(q3nx))
        q3 = Hbt(cell, npn[q3nx], origin_from_right(q3nx, right), 0.0)
        right = snap(right + GAP + width(q4nx))
        q4 = Hbt(cell, npn[q4nx], origin_from_right(q4nx, right), 0.0, flip=True)
        sink = roles["MS"]
        nmos = mos_row.Block(layout, "nmos", round(sink["w"] * 1e6, 4), round(sink["l"] * 1e6, 4), sink["ng"], sink["count"], 2,
                             ma["MS"] / sink["count"])
        sink_x0 = snap(q4.outline[2] + MOS_SPACE)
        if sink_x0 + nmos.width > ring_inner - AXIS_CLEAR:
            raise HalfError("the sink units do not fit between Q4 and the axis")
        sink_y0 = snap(row1_bottom + (row_height - nmos.height) / 2)
        sink_vert, sink_box, straps = nmos.draw(cell, sink_x0, sink_y0, drain_side="left")
        self.straps += [dict(s, name=f"ms/{s['name']}") for s in straps]
        left = snap(q5.outline[0] - GAP)
        dummy_q5 = Hbt(cell, npn[q5nx], origin_from_right(q5nx, left), 0.0)
        left = snap(dummy_q5.outline[0] - GAP)
        dummy_q3 = Hbt(cell, npn[q3nx], origin_from_right(q3nx, left), 0.0)
        row1_left = dummy_q3.outline[0]
        for unit in (dummy_row2, dummy_q5, dummy_q3):
            self._short(unit)
        self.hbt = {"Q1": q1, "Q3": q3, "Q4": q4, "Q5": q5}

        # SUBSTRATE TAP OVER ROW 1
        # Row 2 and the sinks reach VSS metal within a few um, row 1 and the tier through this strip.
        row1_top = max(u.outline[3] for u in (q3, q4, q5))
        strip = (snap(row1_top + 0.45), snap(row1_top + 0.45 + TAP_WIDTH))
        tier = snap(strip[1] + GAP + GROWTH - 0.18)

        # TOP TIER: RC OVER Q3, RF AND CF OVER Q5, R4C OVER Q4, R1C OUTSIDE
        rc_device = rppd(layout, roles["RC"])
        rc_box = rc_device.dbbox()
        rc = Resistor(cell, rc_device, snap(q3.centre - (rc_box.left + rc_box.right) / 2), snap(tier - rc_box.bottom))
        rf_device = rppd(layout, roles["RF"])
        turned = rf_device.dbbox().transformed(db.DTrans(db.DTrans.R90))
        rf = Resistor(cell, rf_device, snap(rc.outline[0] - GAP - turned.right), snap(tier - turned.bottom),
                      turned=True)
        r4c_device = rppd(layout, roles["R4C"])
        r4c_box = r4c_device.dbbox()
        r4c = Resistor(cell, r4c_device, snap(q4.centre + 0.6 - r4c_box.left), snap(tier - r4c_box.bottom))
        r1c_device = rppd(layout, roles["R1C"])
        r1c_box = r1c_device.dbbox()
        c1_x = snap(rf.outline[0] - 2.4)
        r1c = Resistor(cell, r1c_device, snap(c1_x - 2.0 - r1c_box.right), snap(tier - r1c_box.bottom))

        # resistor dummies close the rows at the outer end
        left = snap(r1c.outline[0] - GAP)
        dummies = []
        for device, turn in ((r1c_device, False), (r4c_device, False), (rc_device, False), (rf_device, True)):
            box = device.dbbox().transformed(db.DTrans(db.DTrans.R90)) if turn else device.dbbox()
            dummy = Resistor(cell, device, snap(left - box.right), snap(tier - box.bottom), turned=turn)
            dummies.append(dummy)
            left = snap(dummy.outline[0] - GAP)
        tier_left = dummies[-1].outline[0]

        # BOTTOM TIER: RE UNDER Q1 AND Q2
        re_device = rppd(layout, roles["RE"])
        re_box = re_device.dbbox()
        bottom = snap(min(u.outline[1] for u in q2 + [q1]) - GAP)
        re_x = snap((q1.outline[2] + q2[-1].outline[0]) / 2 - (re_box.left + re_box.right) / 2)
        re = Resistor(cell, re_device, re_x, snap(bottom - re_box.top))
        re_dummy = Resistor(cell, re_device, snap(re.outline[0] - GAP - re_box.right), snap(bottom - re_box.top))

        # GUARD RING
        x1 = snap(min([row1_left, row2_left] + [min(d.outline[0], d.low[0], d.high[0]) for d in dummies + [re_dummy]])
                  - AXIS_CLEAR)
        y1 = snap(min(re.low[1], re_dummy.low[1], tap[1] - 0.5 - WELL_SPACE) - AXIS_CLEAR)
        y2 = snap(max(max(d.outline[3], d.high[3]) for d in [rc, r4c, r1c] + dummies) + AXIS_CLEAR)
        self.ring = draw_ring(cell, x1, y1, ring_inner, y2, port=None)
        _tap_strip(cell, "nmos", x1, strip[0], ring_inner, strip[1])

        # one Metal2 band ties the resistor dummies of the tier, level with the turned one's plate
        turned_bottom = min(dummies[-1].low[1], dummies[-1].high[1])
        for index, dummy in enumerate(dummies):
            self._short_resistor(dummy, f"rd{index}", (turned_bottom, snap(turned_bottom + 0.4)))
        self._short_resistor(re_dummy, "re_dummy", (snap(re_dummy.low[3] + 0.2), snap(re_dummy.low[3] + 0.6)))
        self._wire(q1, q2, q3, q4, q5, rc, rf, r4c, r1c, re, inj_vert, sink_vert, tap, c1_x)
        return self.cell

    @staticmethod
    def _emitter_centre(device):
        emitter = next(device.shapes(device.layout().layer(10, 0)).each()).bbox()
        return (emitter.left + emitter.right) / 2 * DBU

    def _short(self, unit):
        """Collector, base and emitter of a dummy on one Metal2 plate, left for the VSS strap above."""
        x1 = min(unit.collector[0], unit.base[0])
        x2 = max(unit.collector[2], unit.base[2])
        y1 = min(unit.collector[1], unit.base[1])
        y2 = max(unit.collector[3], unit.base[3])
        for bar in (unit.collector, unit.base):
            rect(self.cell, "Metal1", *bar)
            cut_array(self.cell, "Via1", *bar)
        rect(self.cell, "Metal2", x1, y1, x2, y2)
        band = (snap(y2 - 1.1), snap(y2 - 0.7))
        self.dummy_plates = getattr(self, "dummy_plates", []) + [((x1, y1, x2, y2), band)]

    def _short_resistor(self, dummy, name, band):
        low, high = dummy.low, dummy.high
        rect(self.cell, "Metal1", *low)
        rect(self.cell, "Metal1", *high)
        box = (min(low[0], high[0]), min(low[1], high[1]), max(low[2], high[2]), max(low[3], high[3]))
        for head in (low, high):
            cut_array(self.cell, "Via1", *head)
        rect(self.cell, "Metal2", *box)
        self.dummy_plates = getattr(self, "dummy_plates", []) + [(box, band)]

    def _wire(self, q1, q2, q3, q4, q5, rc, rf, r4c, r1c, re, inj, sink, tap, c1_x):
        cell, ma = self.cell, self.currents
        ring_x1, ring_y1, ring_x2, ring_y2 = self.ring

        # GAIN NODE
        # Q3's collector and Q4's base share one Metal2 bar, which rises to the RC and RF heads.
        for bar in (q3.collector, q4.base, rc.low, rf.low):
            rect(cell, "Metal1", *bar)
        for bar in (q3.collector, q4.base_metal2):
            rect(cell, "Metal2", *bar)
            cut_array(cell, "Via1", *bar)
        cut_array(cell, "Via1", *rc.low)
        cut_array(cell, "Via1", *rf.low)
        self.via("q3_c_via1", "Via1", q3.collector, ma["Q3"])
        self.via("rc_low_via1", "Via1", rc.low, ma["RC"])
        gy1, gy2 = max(q3.collector[1], q4.base_metal2[1]), min(q3.collector[3], q4.base_metal2[3])
        if gy2 - gy1 < 0.4:
            raise HalfError("Q3's collector and Q4's base do not face each other")
        rect(cell, "Metal2", q3.collector[0], gy1, q4.base[2], gy2)
        rise = width_for("Metal2", ma["RC"])
        riser = (snap(q3.centre - rise / 2), gy1, snap(q3.centre + rise / 2), rc.low[3])
        rect(cell, "Metal2", *riser)
        rect(cell, "Metal2", rf.low[0], rc.low[1], rc.low[2], rc.low[3])
        rect(cell, "Metal2", *rf.low)
        self.metal("g_riser", "Metal2", [[riser[0] - 0.1, (gy2 + rc.low[1]) / 2], [riser[2] + 0.1, (gy2 + rc.low[1]) / 2]],
                   ma["RC"])

        # INPUT
        # One Metal4 line from Q1's base over Q5 to the RF head, where Cf's plate stacks on it.
        xi1 = snap(q5.centre - INP_WIDTH / 2)
        xi2 = snap(xi1 + INP_WIDTH)
        for bar in (q5.collector, q1.base, rf.high):
            rect(cell, "Metal1", *bar)
        low_stack = self.stack("inp_q1", "Metal1", "Metal4", (xi1, q1.base[1], xi2, q1.base[3]))
        self.stack("inp_q5", "Metal1", "Metal4", (xi1, q5.collector[1], xi2, q5.collector[3]))
        head = rf.high
        self.stack("inp_rf", "Metal1", "Metal5", head)
        rect(cell, "Metal4", xi1, low_stack[1], xi2, head[3])
        rect(cell, "Metal4", min(xi1, head[0]), head[1], max(xi2, head[2]), head[3])
        self.pins["INP"] = ("Metal4", (xi1, snap((q5.collector[3] + head[1]) / 2 - 0.5), xi2,
                                       snap((q5.collector[3] + head[1]) / 2 + 0.5)))

        # FEEDBACK CAPACITOR
        cf = pcell(self.layout, "cmim", {"w": f"{self.roles['CF']['w'] * 1e6:g}u", "l": f"{self.roles['CF']['l'] * 1e6:g}u"})
        plate = next(cf.shapes(self.layout.layer(67, 0)).each()).bbox()
        top = next(cf.shapes(self.layout.layer(126, 0)).each()).bbox()
        plate = tuple(v * DBU for v in (plate.left, plate.bottom, plate.right, plate.top))
        top = tuple(v * DBU for v in (top.left, top.bottom, top.right, top.top))
        hx = (head[0] + head[2]) / 2
        hy = (head[1] + head[3]) / 2
        cx = snap(hx - (plate[0] + plate[2]) / 2)
        cy = snap(hy - (plate[1] + plate[3]) / 2)
        cell.insert(db.CellInstArray(cf.cell_index(), db.Trans(db.Vector(um(cx), um(cy)))))
        plate = shift(plate, cx, cy)
        top = shift(top, cx, cy)
        # top plate over to a stack on the RF gain head
        lx, ly = (rf.low[0] + rf.low[2]) / 2, (rf.low[1] + rf.low[3]) / 2
        g_stack = (snap(lx - 0.82), snap(ly - 0.82), snap(lx + 0.82), snap(ly + 0.82))
        tm_y = snap((top[1] + top[3]) / 2)
        rect(cell, "TopMetal1", top[0], snap(tm_y - 0.82), g_stack[2], snap(tm_y + 0.82))
        rect(cell, "TopMetal1", g_stack[0], min(g_stack[1], snap(tm_y - 0.82)), g_stack[2], max(g_stack[3], snap(tm_y + 0.82)))
        self.stack("cf_g", "Metal2", "TopMetal1", g_stack)

        # Y NODE
        # Metal3 from Q5's emitter to Q3's, down to the Q2 collectors, along them to the injection drains.
        ym = (q5.emitter[1] + q5.emitter[3]) / 2
        y_link = (q5.emitter[0], snap(ym - LINE / 2), q3.emitter[2], snap(ym + LINE / 2))
        rect(cell, "Metal3", *y_link)
        box = (q5.emitter[0], y_link[1], q5.emitter[2], y_link[3])
        cut_array(cell, "Via2", *box)
        self.via("q5_e_via2", "Via2", box, ma["Q5"])
        rect(cell, "Metal3", *q3.emitter)
        cut_array(cell, "Via2", *q3.emitter)
        self.via("q3_e_via2", "Via2", q3.emitter, ma["Q3"])
        drop_x1 = snap(q3.emitter[0] + 0.05)
        drop = (drop_x1, q2[-1].collector[1], snap(drop_x1 + width_for("Metal3", ma["Q3"])), q3.emitter[3])
        rect(cell, "Metal3", *drop)
        self.metal("y_drop", "Metal3", [[drop[0] - 0.1, (drop[1] + drop[3]) / 2], [drop[2] + 0.1, (drop[1] + drop[3]) / 2]],
                   ma["Q3"])
        bus = (drop[0], q2[0].collector[1], inj["D"][2], q2[0].collector[3])
        rect(cell, "Metal3", *bus)
        for index, unit in enumerate(q2):
            rect(cell, "Metal1", *unit.collector)
            self.stack(f"q2_{index}_c", "Metal1", "Metal3", unit.collector, ma["Q2"] / len(q2))
        rect(cell, "Metal3", inj["D"][0], min(inj["D"][1], bus[1]), inj["D"][2], max(inj["D"][3], bus[3]))

        # X NODE
        # Metal2 under the Q2 bases, Q1's emitter plate reaching down to it, RE's head below.
        xb = (q2[0].base[1], snap(q2[0].base[1] + 0.4))
        for unit in q2:
            rect(cell, "Metal1", *unit.base)
            rect(cell, "Metal2", *unit.base_metal2)
            cut_array(cell, "Via1", *unit.base_metal2)
        x_leg = (snap(q1.emitter[2] - LINE), xb[0], q1.emitter[2], q1.emitter[3])
        rect(cell, "Metal2", *x_leg)
        rect(cell, "Metal2", x_leg[0], xb[0], q2[0].base[2], xb[1])
        rect(cell, "Metal1", *re.high)
        cut_array(cell, "Via1", *re.high)
        re_link = (re.high[0], re.high[1], re.high[2], xb[1])
        rect(cell, "Metal2", *re_link)

        # VSS AT THE Q2 EMITTERS
        # One plate over both Q2 units from Metal1 to Metal5, between their collector and base bars, more
        # Via1 beside the kit's own, and a TopVia1 array under a strap as tall as the units' bars.
        q2_ma = ma["Q2"]
        plate = (q2[-1].emitter[0], q2[0].emitter[1], q2[0].emitter[2], q2[0].emitter[3])
        rect(cell, "Metal1", *plate)
        self._fill_via1(plate, [box for unit in q2 for box in unit.via1])
        self.stack("q2_e", "Metal2", "Metal4", plate, q2_ma * len(q2))
        rect(cell, "Metal5", *plate)
        cut_array(cell, "Via4", *plate)
        self.via("q2_e_via4", "Via4", plate, q2_ma * len(q2))
        cut_array(cell, "TopVia1", *plate)
        self.via("q2_e_topvia1", "TopVia1", plate, q2_ma * len(q2))
        for index, unit in enumerate(q2):
            self.straps.append({"name": f"q2_{index}_emitters", "kind": "emitter",
                                "box": [round(v, 4) for v in unit.emitter], "current_ma": round(q2_ma, 5)})
        strap = (ring_x1 - 1.0, q2[0].base[1], 0.0, q2[0].collector[3])
        rect(cell, "TopMetal1", *strap)
        self.metal("vss_strap", "TopMetal1", [[strap[0] + 1.5, strap[1] - 0.1], [strap[0] + 1.5, strap[3] + 0.1]],
                   ma["VSS"])
        middle = snap((plate[0] + plate[2]) / 2)
        self.pins["VSS"] = ("TopMetal1", (snap(middle - 0.85), strap[1], snap(middle + 0.85), strap[3]))
        self.vss_end = (strap[0], strap[1], snap(strap[0] + 1.7), strap[3])
        # RE's foot and the sink sources reach the strap through branches
        rect(cell, "Metal1", *re.low)
        self.stack("re_low", "Metal1", "Metal5", re.low, ma["RE"])
        foot = (re.low[0], re.low[1], re.low[2], strap[1])
        rect(cell, "TopMetal1", foot[0], foot[1], foot[2], strap[1])
        self.top_via("re_low_topvia1", (re.low[0] + re.low[2]) / 2, (re.low[1] + re.low[3]) / 2, ma["RE"])
        s1, sy1, s2, sy2 = sink["S"]
        source_stack = (s1, snap(sy2 - 1.3), s2, sy2)
        self.stack("ms_s", "Metal3", "Metal5", source_stack, ma["MS"])
        rect(cell, "Metal5", snap(s1 - 0.4), source_stack[1], snap(s2 + 0.4), source_stack[3])
        pad = self.top_via("ms_s_topvia1", (s1 + s2) / 2, (source_stack[1] + source_stack[3]) / 2, ma["MS"])
        rect(cell, "TopMetal1", pad[0], strap[1], pad[2], pad[3])
        self._tie_dummies()

        # OUTPUT
        ox = (q4.emitter[0], snap((q4.emitter[1] + q4.emitter[3]) / 2 - LINE / 2), sink["D"][2],
              snap((q4.emitter[1] + q4.emitter[3]) / 2 + LINE / 2))
        rect(cell, "Metal3", *ox)
        out_via = (q4.emitter[0], ox[1], q4.emitter[2], ox[3])
        cut_array(cell, "Via2", *out_via)
        self.via("q4_e_via2", "Via2", out_via, ma["Q4"])
        self.pins["OUT"] = ("Metal3", (snap(q4.emitter[2] + 0.2), ox[1], sink["D"][0], ox[3]))

        # SUPPLY
        vcc = (ring_x1 - 1.0, snap(ring_y2 - 0.5 - SUPPLY_HEIGHT), 0.0, snap(ring_y2 - 0.5))
        rect(cell, "TopMetal1", *vcc)
        self.pins["VCC"] = ("TopMetal1", (vcc[0], vcc[1], vcc[0] + 1.7, vcc[3]))
        self.metal("vcc_strap", "TopMetal1", [[vcc[0] + 1.5, vcc[1] - 0.1], [vcc[0] + 1.5, vcc[3] + 0.1]], ma["VCC"])
        for resistor, name in ((rc, "RC"), (r4c, "R4C"), (r1c, "R1C")):
            rect(cell, "Metal1", *resistor.high)
            self.stack(f"{name.lower()}_high", "Metal1", "Metal5", resistor.high, ma[name])
            reach = (resistor.high[0], resistor.high[1], resistor.high[2], vcc[1] + 2.05)
            rect(cell, "Metal5", *reach)
            self.top_vias(f"{name.lower()}_high_topvia1", (reach[0], vcc[1] + 0.35, reach[2], vcc[1] + 2.05), ma[name])
        # injection sources and their ntap ring up a Metal5 line at the axis
        i1, iy1, i2, iy2 = inj["S"]
        feed = (-4.7, iy1, -0.6, vcc[3])
        rect(cell, "Metal5", *feed)
        self.top_vias("mi_s_topvia1", (feed[0], vcc[1] + 0.35, feed[2], vcc[1] + 2.05), ma["MI"])
        source = (i1, iy1, i2, snap(iy1 + 1.3))
        self.stack("mi_s", "Metal3", "Metal5", source, ma["MI"])
        rect(cell, "Metal5", i1, source[1], feed[2], source[3])
        # the lowest source rail runs on under the gate vertical into the ntap ring
        low_rail = self.injection.rails[0]
        rect(cell, "Metal1", i2, low_rail[0], tap[2], low_rail[1])

        # COLLECTOR NODES TO THE BYPASS CAPACITORS ABOVE
        rect(cell, "Metal1", *q4.collector)
        c4_foot = (q4.collector[0], q4.collector[1], snap(q4.collector[0] + 1.6), q4.collector[3])
        self.stack("c4_q4", "Metal1", "Metal5", c4_foot, ma["Q4"])
        c4_line = (c4_foot[0], c4_foot[1], c4_foot[2], snap(self.ring[3] + 1.0))
        rect(cell, "Metal5", *c4_line)
        rect(cell, "Metal1", *r4c.low)
        self.stack("r4c_low", "Metal1", "Metal5", r4c.low, ma["R4C"])
        rect(cell, "Metal5", c4_line[0], r4c.low[1], r4c.low[2], r4c.low[3])
        self.pins["C4"] = ("Metal5", (c4_line[0], c4_line[3] - 1.0, c4_line[2], c4_line[3]))

        rect(cell, "Metal1", *q1.collector)
        c1_foot = (q1.collector[0], q1.collector[1], snap(q1.collector[0] + 1.6), q1.collector[3])
        self.stack("c1_q1", "Metal1", "Metal5", c1_foot, ma["Q1"])
        c1_line = (snap(c1_x - 1.0), c1_foot[1], c1_x, snap(self.ring[3] + 1.0))
        rect(cell, "Metal5", c1_line[0], c1_foot[1], c1_foot[2], c1_foot[3])
        rect(cell, "Metal5", *c1_line)
        rect(cell, "Metal1", *r1c.low)
        self.stack("r1c_low", "Metal1", "Metal5", r1c.low, ma["R1C"])
        rect(cell, "Metal5", r1c.low[0], r1c.low[1], c1_line[2], r1c.low[3])
        self.pins["C1"] = ("Metal5", (c1_line[0], c1_line[3] - 1.0, c1_line[2], c1_line[3]))

        # BIAS LINES TO THE AXIS
        # VCAS and VST leave Q3's and Q5's bases on Metal4 below row 1, the gates on Metal3.
        rect(cell, "Metal1", *q3.base)
        foot = (snap(q3.base[2] - 1.0), q3.base[1], q3.base[2], q3.base[3])
        self.stack("vcas", "Metal1", "Metal4", foot)
        band = (snap(q3.base[1] - 1.0 - LINE), snap(q3.base[1] - 1.0))
        rect(cell, "Metal4", foot[0], band[0], foot[2], foot[3])
        rect(cell, "Metal4", foot[0], band[0], 0.0, band[1])
        self.pins["VCAS"] = ("Metal4", (-1.0, band[0], 0.0, band[1]))

        rect(cell, "Metal1", *q5.base)
        foot = (snap(q5.base[2] - 1.0), q5.base[1], q5.base[2], q5.base[3])
        self.stack("vst", "Metal1", "Metal2", foot)
        jog = (snap(q5.base[2] + 0.5), q5.base[1], snap(q5.base[2] + 1.5), q5.base[3])
        rect(cell, "Metal2", foot[0], foot[1], jog[2], foot[3])
        self.stack("vst_jog", "Metal2", "Metal4", jog)
        band = (snap(band[0] - 0.6 - LINE), snap(band[0] - 0.6))
        rect(cell, "Metal4", jog[0], band[0], jog[2], jog[3])
        rect(cell, "Metal4", jog[0], band[0], 0.0, band[1])
        self.pins["VST"] = ("Metal4", (-1.0, band[0], 0.0, band[1]))

        for block, name in ((inj, "VBP"), (sink, "VBN")):
            g1, gy1, g2, gy2 = block["G"]
            stub = (g1, snap(gy2 - LINE), 0.0, gy2)
            rect(cell, "Metal3", *stub)
            self.pins[name] = ("Metal3", (-1.0, stub[1], 0.0, stub[3]))

        # RING TO VSS
        vss_y = snap(strap[1] + 0.85)
        side = (ring_x1, snap(vss_y - 0.85), snap(ring_x1 + 0.5), snap(vss_y + 0.85))
        self.stack("ring_vss", "Metal1", "Metal5", side)
        self.top_via("ring_vss_topvia1", ring_x1 + 0.25, vss_y)

    def _fill_via1(self, box, taken):
        """Via1 cuts on a grid over the box, each at least a cut space from the kit's own; returns the count."""
        size, space, enclosure = CUT_SIZE["Via1"], CUT_SPACE["Via1"], CUT_ENCLOSURE["Via1"]
        pitch = size + space
        count = 0
        y = snap(box[1] + enclosure)
        while y + size <= box[3] - enclosure + 1e-9:
            x = snap(box[0] + enclosure)
            while x + size <= box[2] - enclosure + 1e-9:
                cut = (x, y, snap(x + size), snap(y + size))
                if all(cut[0] >= t[2] + space - 1e-9 or cut[2] <= t[0] - space + 1e-9 or
                       cut[1] >= t[3] + space - 1e-9 or cut[3] <= t[1] - space + 1e-9 for t in taken):
                    rect(self.cell, "Via1", *cut)
                    taken = taken + [cut]
                    count += 1
                    x = snap(x + pitch)
                else:
                    x = snap(x + 0.05)
            y = snap(y + pitch)
        return count

    def _tie_dummies(self):
        """Each dummy plate runs out on Metal2 to the ring's outer side."""
        ring_x1 = self.ring[0]
        bands = []
        for plate, band in self.dummy_plates:
            strip = (ring_x1, band[0], plate[0], band[1])
            rect(self.cell, "Metal2", *strip)
            bands.append([strip[1], strip[3]])
        merged = []
        for low, high in sorted(bands):
            if merged and low <= merged[-1][1] + 0.6:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        for low, high in merged:
            rect(self.cell, "Metal2", ring_x1, low, snap(ring_x1 + 0.5), high)
            cut_array(self.cell, "Via1", ring_x1, low, snap(ring_x1 + 0.5), high)

