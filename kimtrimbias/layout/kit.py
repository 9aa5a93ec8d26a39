import os

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
DBU = 0.001
USE = 0.8  # every wire and cut array is sized to this share of its current-density limit

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut between METALS[i] and METALS[i + 1]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"),
        "TopVia1": ("Metal5", "TopMetal1")}


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported, only {KIT}")


def pdk_klayout_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, KIT, "libs.tech", "klayout")
    if not os.path.isdir(path):
        raise KitError(f"no KLayout folder for {KIT} under PDK_ROOT")
    return path


def new_layout():
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = DBU
    return layout


def layer(layout, name, purpose=None):
    number, datatype = LAYERS[name]
    if purpose is not None:
        datatype = purpose
    return layout.layer(number, datatype)


def pcell(layout, device, params):
    if db.Library.library_by_name("SG13_dev") is None:
        raise KitError("the SG13_dev PCell library is not loaded, run inside klayout with KLAYOUT_PATH set")
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None:
        raise KitError(f"SG13_dev has no PCell {device}")
    return cell


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
