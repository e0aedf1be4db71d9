from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import PIN_DATATYPE, TEXT_DATATYPE, layer, new_layout, units
from .lef import macro
from .quantities import Typed

VIEWS = ("gds", "spice", "cdl", "lef")


def box(x1, y1, x2, y2):
    return db.Box(units(min(x1, x2)), units(min(y1, y2)), units(max(x1, x2)), units(max(y1, y2)))


# CDL ELEMENTS
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
POLY_RESISTORS = {"rsil", "rppd", "rhigh"}
MIM_CAPACITORS = {"cap_cmim"}


@dataclass
class Device:
    name: str
    model: str
    nets: dict  # terminal name to net name, in the model's pin order
    params: dict = field(default_factory=dict)
    value: str = None  # resistance or capacitance with its SPICE suffix, for the CDL line

    def spice(self):
        pins = " ".join(self.nets.values())
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"X{self.name} {pins} {self.model} {values}".rstrip()

    def cdl(self):
        """The device as a primitive element, in the form of the kit's CDL netlists."""
        nets = list(self.nets.values())
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        if self.model in MOS_MODELS:
            return f"M{self.name} {' '.join(nets)} {self.model} {values}".rstrip()
        if self.model in POLY_RESISTORS | MIM_CAPACITORS and self.value is None:
            raise ValueError(f"device {self.name}: a {self.model} needs its value for the CDL line")
        if self.model in POLY_RESISTORS:
            first, second, bulk = nets
            return f"R{self.name} {first} {second} {self.value} $SUB={bulk} $[{self.model}] m=1 {values}".rstrip()
        if self.model in MIM_CAPACITORS:
            return f"C{self.name} {' '.join(nets)} {self.value} $[{self.model}] m=1 {values}".rstrip()
        raise ValueError(f"device {self.name}: no CDL element for model {self.model}")


@dataclass
class Pin:
    net: str
    layer: str
    box: db.Box  # in database units
    direction: str = "INOUT"
    use: str = "SIGNAL"


class Primitive(Typed):
    """A typed object that writes a SPICE subcircuit, a GDS cell and a LEF macro."""

    ports = ()

    def __init__(self, name=None, **values):
        super().__init__(**values)
        self.name = name or type(self).__name__.lower()
        self._cell = None
        self.pins = []

    # NETLIST

    def devices(self):
        return []

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices()]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def cdl(self):
        lines = [f".SUBCKT {self.name} {' '.join(self.ports)}"]
        lines += [device.cdl() for device in self.devices()]
        lines.append(f".ENDS {self.name}")
        return "\n".join(lines) + "\n"

    # LAYOUT

    def draw(self, layout, cell):
        raise NotImplementedError

    def layout(self, layout=None):
        if self._cell is not None and (layout is None or self._cell.layout() is layout):
            return self._cell
        layout = layout or new_layout()
        self._layout = layout  # a cell dies with its layout
        cell = layout.create_cell(self.name)
        self.pins = []
        self.draw(layout, cell)
        self._cell = cell
        return cell

    def add_pin(self, cell, net, layer_name, shape_box, direction="INOUT", use="SIGNAL"):
        layout = cell.layout()
        cell.shapes(layer(layout, layer_name, PIN_DATATYPE)).insert(shape_box)
        center = shape_box.center()
        text = db.Text(net, db.Trans(center))
        cell.shapes(layer(layout, layer_name, PIN_DATATYPE)).insert(text)
        cell.shapes(layer(layout, layer_name, TEXT_DATATYPE)).insert(text)
        self.pins.append(Pin(net, layer_name, shape_box, direction, use))

    def write_gds(self, path):
        cell = self.layout()
        cell.layout().write(str(path))
        return path

    def write_views(self, root):
        """GDS, SPICE, CDL and LEF of the primitive, each in its own folder under root."""
        root = Path(root)
        for view in VIEWS:
            (root / view).mkdir(parents=True, exist_ok=True)
        self.write_gds(root / "gds" / f"{self.name}.gds")
        (root / "spice" / f"{self.name}.spice").write_text(self.spice())
        (root / "cdl" / f"{self.name}.cdl").write_text(self.cdl())
        (root / "lef" / f"{self.name}.lef").write_text(self.lef())

    # ABSTRACT

    def lef(self):
        return macro(self)


def rect(cell, layer_name, x1, y1, x2, y2):
    shape_box = box(x1, y1, x2, y2)
    cell.shapes(layer(cell.layout(), layer_name)).insert(shape_box)
    return shape_box
