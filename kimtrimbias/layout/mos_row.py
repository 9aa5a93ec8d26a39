import klayout.db as db

from .draw import cut_array, rect, snap
from .hv_mirror import (BAR, BAR_CONTACT_ENCLOSURE, BAR_METAL, BUS_MIN, GATE_BUS, STRIP_PAD, THICK_OXIDE,
                        VERTICAL_MIN, Unit, _metal, _via, box_width, cuts_needed, metal_width)
from .kit import box, um

VERTICAL_GAP = 0.6    # from the end dummy to a vertical beside the row
RAIL_GAP = 0.3        # from the Activ bottom to the source rail
ROW_SPACE = 0.4       # from a gate bar's Metal1 to the next row's source rail
PAD_HEIGHT = 0.5      # Metal2 landing of a drain strip, above the Metal2 least area


class Block:
    """Rows of repeated kit units, each row between two shorted dummies. Sources meet a Metal1 rail under
    the row, drains a Metal3 bus over the fingers on Metal2 landings, so that no source metal runs beside
the drain bus and the bus keeps two levels above the source strips and the gates.
    Rows are joined by Metal3 verticals. The compact core draws its injection and sink units with it."""

    def __init__(self, layout, device, w, l, ng, units, rows, unit_ma):
        if units % rows:
            raise ValueError(f"{units} units do not split into {rows} equal rows")
        self.unit = Unit(layout, device, w, l, ng)
        self.ng = ng
        self.device = device
        self.per_row = units // rows
        self.rows = rows
        self.unit_ma = unit_ma
        self.row_ma = self.per_row * unit_ma
        self.bus = metal_width("Metal3", self.row_ma, BUS_MIN)
        self.rail = metal_width("Metal1", self.row_ma, 0.3)
        need = cuts_needed("Via2", self.row_ma)
        self.vertical = {"D": box_width("Via2", need, self.bus, VERTICAL_MIN),
                         "S": box_width("Via2", need, self.rail, VERTICAL_MIN), "G": VERTICAL_MIN}
        unit = self.unit
        self.row_length = (self.per_row + 1) * unit.pitch + unit.width
        self.row_pitch = snap(unit.top - unit.bottom + BAR_METAL[1] + ROW_SPACE + self.rail + RAIL_GAP)
        self.width = (self.row_length + 2 * VERTICAL_GAP + self.vertical["D"] + self.vertical["S"]
                      + VERTICAL_GAP + self.vertical["G"])
        self.below = snap(max(unit.bottom - unit.outline[1], RAIL_GAP + self.rail))
        self.height = snap((rows - 1) * self.row_pitch + self.below + unit.outline[3] - unit.bottom)

    def draw(self, cell, x0, y0, drain_side="left"):
        """Draws the block with its outline's lower left corner at (x0, y0); returns the verticals (Metal3
        boxes by key S, D and G), the outline and the straps."""
        unit = self.unit
        left_side = ["D"] if drain_side == "left" else ["G", "S"]
        right_side = ["S", "G"] if drain_side == "left" else ["D"]
        x = x0
        verticals = {}
        for key in left_side:
            verticals[key] = [x, snap(x + self.vertical[key])]
            x = snap(x + self.vertical[key] + VERTICAL_GAP)
        row_x1 = x
        row_x2 = snap(row_x1 + self.row_length)
        x = snap(row_x2 + VERTICAL_GAP)
        for key in right_side:
            verticals[key] = [x, snap(x + self.vertical[key])]
            x = snap(x + self.vertical[key] + VERTICAL_GAP)

        straps = []
        middle = (unit.bottom + unit.top) / 2
        bus_y = (snap(middle - self.bus / 2), snap(middle - self.bus / 2 + self.bus))
        rail_y = (snap(unit.bottom - RAIL_GAP - self.rail), snap(unit.bottom - RAIL_GAP))

        row_y = [snap(y0 + self.below - unit.bottom + row * self.row_pitch) for row in range(self.rows)]
        column_x = [snap(row_x1 - unit.left + column * unit.pitch) for column in range(self.per_row + 2)]
        spans = {key: [] for key in "SDG"}
        for row, y in enumerate(row_y):
            top = y + unit.top
            for column, x in enumerate(column_x):
                cell.insert(db.CellInstArray(unit.pcell.cell_index(), db.Trans(db.Vector(um(x), um(y)))))
                gate_x1, gate_x2 = x + unit.gates[0][0], x + unit.gates[-1][1]
                rect(cell, "GatPoly", gate_x1, top + BAR[0], gate_x2, top + BAR[1])
                cut_array(cell, "Cont", gate_x1, top + BAR[0], gate_x2, top + BAR[1], enclosure=BAR_CONTACT_ENCLOSURE)
                dummy = column in (0, self.per_row + 1)
                if dummy:
                    # gate, drains and sources on one Metal1 comb down to the rail
                    rect(cell, "Metal1", x + unit.strips[0][0], top + BAR_METAL[0], x + unit.strips[-1][1],
                         top + BAR_METAL[1])
                    for strip_x1, strip_x2 in unit.strips:
                        rect(cell, "Metal1", x + strip_x1, y + rail_y[0], x + strip_x2, top + BAR_METAL[1])
                    continue
                rect(cell, "Metal1", gate_x1, top + BAR_METAL[0], gate_x2, top + BAR_METAL[1])
                cut_array(cell, "Via1", gate_x1, top + BAR_METAL[0], gate_x2, top + BAR_METAL[1])
                for index, (strip_x1, strip_x2) in enumerate(unit.strips):
                    if index % 2 == 0:
                        rect(cell, "Metal1", x + strip_x1, y + rail_y[0], x + strip_x2, y + unit.bottom + 0.1)
                        continue
                    centre = x + (strip_x1 + strip_x2) / 2
                    pad = (centre - STRIP_PAD, y + bus_y[0], centre + STRIP_PAD, y + bus_y[1])
                    landing = (pad[0], snap(y + middle - PAD_HEIGHT / 2), pad[2], snap(y + middle + PAD_HEIGHT / 2))
                    rect(cell, "Metal1", *landing)
                    rect(cell, "Metal2", *landing)
                    cut_array(cell, "Via1", *pad)
                    cut_array(cell, "Via2", *pad)
                    for cut in ("Via1", "Via2"):
                        straps.append(_via(f"r{row}c{column}_d{index}_{cut.lower()}", cut, pad,
                                           self.unit_ma / ((self.ng + 1) // 2)))

            # ROW BUSES
            first = column_x[0] + sum(unit.strips[0]) / 2 - STRIP_PAD
            last = column_x[-1] + sum(unit.strips[-1]) / 2 + STRIP_PAD
            lines = {"D": ("Metal3", bus_y), "S": ("Metal1", rail_y), "G": ("Metal2", (unit.top + GATE_BUS[0],
                                                                                      unit.top + GATE_BUS[1]))}
            for key, (metal, (b1, b2)) in lines.items():
                y1, y2 = snap(y + b1), snap(y + b2)
                v1, v2 = verticals[key]
                if key == "S":
                    rect(cell, "Metal1", min(column_x[0] + unit.strips[0][0], v1), y1, max(last, v2), y2)
                    rect(cell, "Metal2", v1, y1, v2, y2)
                    cut_array(cell, "Via1", v1, y1, v2, y2)
                elif key == "G":
                    rect(cell, "Metal2", min(first, v1), y1, max(last, v2), y2)
                if key == "D":
                    rect(cell, "Metal3", min(first, v1), y1, max(last, v2), y2)
                else:
                    rect(cell, "Metal3", v1, y1, v2, y2)
                    cut_array(cell, "Via2", v1, y1, v2, y2)
                spans[key] += [y1, y2]
                if key != "G":
                    if key == "S":
                        straps.append(_via(f"r{row}_s_via1", "Via1", (v1, y1, v2, y2), self.row_ma))
                        straps.append(_via(f"r{row}_s_via2", "Via2", (v1, y1, v2, y2), self.row_ma))
                    edge = v2 + 0.1 if v1 < first else v1 - 0.1
                    straps.append(_metal(f"r{row}_{key.lower()}_{'rail' if key == 'S' else 'bus'}", metal,
                                         [[edge, y1 - 0.1], [edge, y2 + 0.1]], self.row_ma))

        # VERTICALS
        for key, (v1, v2) in verticals.items():
            rect(cell, "Metal3", v1, min(spans[key]), v2, max(spans[key]))
            verticals[key] = (v1, min(spans[key]), v2, max(spans[key]))
        self.rails = [(snap(y + rail_y[0]), snap(y + rail_y[1])) for y in row_y]

        # OXIDE AND IMPLANT
        x1 = column_x[0] + unit.outline[0]
        x2 = column_x[-1] + unit.outline[2]
        y1, y2 = row_y[0] + unit.outline[1], row_y[-1] + unit.outline[3]
        cell.shapes(cell.layout().layer(*THICK_OXIDE)).insert(box(x1, y1, x2, y2))
        if unit.implant:
            rect(cell, "pSD", column_x[0] + unit.implant[0], row_y[0] + unit.implant[1],
                 column_x[-1] + unit.implant[2], row_y[-1] + unit.implant[3])
        outline = (min(x0, x1), y0, max(snap(x0 + self.width), x2), max(y2, y0 + self.height))
        return verticals, outline, straps
