import klayout.db as db

from kimtrimbias.layout.kit import LAYERS, METALS, VIAS


class Connectivity:
    """Nets of a built cell's metals and vias, flattened; with gates, also GatPoly through Cont to Metal1."""

    def __init__(self, path, gates=False):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        below = ["GatPoly", "Cont"] if gates else []
        self.regions = {}
        for name in below + METALS + list(VIAS):
            self.regions[name] = self.l2n.make_layer(self.layout.layer(*LAYERS[name]), name)
        for name in below[:1] + METALS:
            self.l2n.connect(self.regions[name])
        if gates:
            self.l2n.connect(self.regions["GatPoly"], self.regions["Cont"])
            self.l2n.connect(self.regions["Cont"], self.regions["Metal1"])
        for via, (lower, upper) in VIAS.items():
            self.l2n.connect(self.regions[lower], self.regions[via])
            self.l2n.connect(self.regions[via], self.regions[upper])
        self.l2n.extract_netlist()

    def net(self, name, x, y):
        net = self.l2n.probe_net(self.regions[name], db.DPoint(x, y))
        return None if net is None else net.cluster_id
