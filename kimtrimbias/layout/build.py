import json
import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(here)))

from kimtrimbias.generate import core_layout  # noqa: E402
from kimtrimbias.layout import cmim_array, guard_ring, hv_mirror, npn_pair, res_array  # noqa: E402
from kimtrimbias.layout.kit import KitError, check_kit, new_layout  # noqa: E402


def _rppd(layout):
    cell, netlist, straps, ohms = res_array.build(layout, "res_array_rppd", device="rppd", resistors=2,
                                                  ohms=550.0, segments=2, width=2.0, current_ma=1.0)
    return cell, netlist, straps


def _rsil(layout):
    cell, netlist, straps, ohms = res_array.build(layout, "res_array_rsil", device="rsil", resistors=2,
                                                  ohms=100.0, segments=2, width=1.0, current_ma=0.5)
    return cell, netlist, straps


def _mirror(device, gate, source, w, l, ng, units, columns):
    # One leg only: a 2 um finger holds three Metal2 buses, the source, the reference and one leg.
    return lambda layout: hv_mirror.build(layout, f"hv_mirror_{device}", device=device, w=w, l=l, ng=ng,
                                          legs=[("YA", units, units * 0.1)], reference=(1, 0.1), gate=gate,
                                          source=source, columns=columns)


CELLS = {
    "npn_pair": lambda layout: npn_pair.build(layout, "npn_pair", nx=4, unit_nx=2, ic_ma=4.0),
    "res_array_rppd": _rppd,
    "res_array_rsil": _rsil,
    "guard_ring": lambda layout: guard_ring.build(layout, "guard_ring", region=(20.0, 20.0)),
    "cmim_array": lambda layout: cmim_array.build(layout, "cmim_array", units=[("VCC", "VSS")] * 4, w=12.91, l=12.91,
                                                  columns=2, ripple_ma=1.0),
    "hv_mirror_nmos": _mirror("nmos", "VBN", "VSS", w=4.0, l=0.45, ng=2, units=6, columns=7),
    "hv_mirror_pmos": _mirror("pmos", "VBP", "VCC", w=2.0, l=0.4, ng=1, units=14, columns=5),
    "tia_core": lambda layout: core_layout.build(layout, PLAN),
}


PLAN = "build/cells/tia_core.plan.json"


def write(name, out):
    layout = new_layout()
    cell, netlist, straps = CELLS[name](layout)
    os.makedirs(out, exist_ok=True)
    layout.write(os.path.join(out, f"{name}.gds"))
    if netlist is not None:
        with open(os.path.join(out, f"{name}.spice"), "w") as handle:
            handle.write(f"* {name}, written by kimtrimbias.layout.build from what it drew\n")
            handle.write("\n".join(netlist) + "\n")
    with open(os.path.join(out, f"{name}.straps.json"), "w") as handle:
        json.dump({"cell": name, "straps": straps}, handle, indent=1)
        handle.write("\n")


def main():
    settings = globals()
    kit = settings.get("kit", "ihp-sg13g2")
    out = settings.get("out", "build/cells")
    wanted = settings.get("cells", ",".join(name for name in CELLS if name != "tia_core")).split(",")
    try:
        check_kit(kit)
        for name in wanted:
            if name not in CELLS:
                raise KitError(f"no primitive cell named {name}")
            write(name, out)
            print(f"wrote {out}/{name}.gds")
    except (KitError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        sys.exit(1)


main()
