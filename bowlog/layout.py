# Cell drawing on klayout.db

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import magic
from .errors import BuildError, ParameterError
from .sky130 import METALS


@dataclass
class Terminal:
    """One terminal of a placed device: its net, layer and shape in um."""
    name: str
    layer: str
    box: db.DBox


@dataclass
class Device:
    """A placed device with the position and layer of each terminal."""
    name: str
    kind: str
    params: dict
    instance: db.Instance
    bbox: db.DBox
    terminals: dict = field(default_factory=dict)

    def terminal(self, name):
        try:
            return self.terminals[name]
        except KeyError:
            raise ParameterError(f"terminal: {self.name} has no terminal '{name}' "
                                 f"(it has {', '.join(self.terminals)})") from None


class Cell:
    """A top cell under construction, with its named ports."""

    def __init__(self, tech, name, device_folder="build/devices"):
        if not name or not name.replace("_", "").isalnum():
            raise ParameterError(f"name: '{name}' must be letters, digits and underscores")
        self.tech = tech
        self.name = name
        self.device_folder = Path(device_folder)
        self.layout = db.Layout()
        self.layout.dbu = tech.dbu
        self.top = self.layout.create_cell(name)
        self.ports = []
        self.rings = []
        self.dummies = []
        self.pattern = None
        self._device_cells = {}

    # Layers and shapes
    def layer_index(self, layer):
        number, datatype = self.tech.layer(layer)
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        dbu_box = db.Box(self.tech.to_dbu(left), self.tech.to_dbu(bottom),
                         self.tech.to_dbu(right), self.tech.to_dbu(top))
        if dbu_box.empty() or dbu_box.width() == 0 or dbu_box.height() == 0:
            raise ParameterError(f"box on {layer}: ({x1}, {y1}, {x2}, {y2}) has no area")
        self.top.shapes(self.layer_index(layer)).insert(dbu_box)
        return db.DBox(dbu_box.left * self.tech.dbu, dbu_box.bottom * self.tech.dbu,
                       dbu_box.right * self.tech.dbu, dbu_box.top * self.tech.dbu)

    def text(self, layer, label, x, y):
        text = db.Text(label, db.Trans(self.tech.to_dbu(x), self.tech.to_dbu(y)))
        self.top.shapes(self.layer_index(layer)).insert(text)

    # Devices from Magic
    def device_cell(self, kind, **params):
        rule = self.tech.check_device(kind, params.get("w"), params.get("l"), params.get("nf", 1))
        key = (kind, tuple(sorted(params.items())))
        if key in self._device_cells:
            return self._device_cells[key]

        full = {"w": float(params["w"]), "l": float(params["l"])}
        full.update({k: v for k, v in params.items() if k not in ("w", "l")})
        gds, cell_name = magic.generate(rule, full, self.device_folder)
        self.layout.read(str(gds))
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise BuildError(f"{gds} holds no cell named {cell_name}")
        self._device_cells[key] = (rule, full, cell)
        return self._device_cells[key]

    def place(self, name, kind, x, y, **params):
        rule, full, cell = self.device_cell(kind, **params)
        trans = db.DCplxTrans(1.0, 0, False, x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        bbox = cell.dbbox().transformed(trans)
        device = Device(name, kind, full, instance, bbox)
        device.terminals = self.mos_terminals(cell, trans) if rule.polarity in "np" else {}
        return device

    def mos_terminals(self, cell, trans=None):
        """Find gate and source-drain terminals on met1 of a generator's transistor."""
        trans = trans or db.DCplxTrans()
        met1 = cell.shapes(self.layer_index("met1"))
        diff = cell.shapes(self.layer_index("diff"))
        diff_box = db.DBox()
        for shape in diff.each():
            diff_box += shape.dbbox()
        if diff_box.empty():
            raise BuildError(f"device cell {cell.name} has no diffusion")

        strips, gates = [], []
        for shape in met1.each():
            box = shape.dbbox()
            if box.bottom >= diff_box.top:
                gates.append(box)
            elif box.top <= diff_box.bottom:
                gates.append(box)
            else:
                strips.append(box)
        if len(strips) < 2 or not gates:
            raise BuildError(f"device cell {cell.name}: expected source, drain and gate "
                             f"on met1, found {len(strips)} strips and {len(gates)} gate bars")
        strips.sort(key=lambda box: box.left)
        terminals = {}
        for index, box in enumerate(strips):
            terminals[f"sd{index}"] = Terminal(f"sd{index}", "met1", box.transformed(trans))
        gates.sort(key=lambda box: -box.top)
        terminals["gate"] = Terminal("gate", "met1", gates[0].transformed(trans))
        return terminals

    # Ports
    def port(self, net, metal, box):
        """Put a pin shape and a label for a port on metal in the top cell."""
        if metal not in METALS:
            raise ParameterError(f"metal: '{metal}' cannot carry a port label")
        self.box(f"{metal}_pin", box.left, box.bottom, box.right, box.top)
        centre = box.center()
        self.text(f"{metal}_label", net, centre.x, centre.y)
        self.ports.append(net)

    def bbox(self):
        return self.top.dbbox()
