import math
import sys
from dataclasses import dataclass
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from enatune import kit  # noqa: E402
from enatune.netlist import NetlistError, logical_lines, scope_of, split_assignments, value  # noqa: E402


class LayoutError(Exception):
    """A netlist, placement or geometry that the generator cannot draw."""


# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
SALBLOCK = (28, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# sizes in nm, the database unit
CONT_HALF = 80
POLY_CONT_ENCLOSURE = 70
VIA_SIZE = 190
VIA_SIDE = 10
VIA_END = 50
PAD_WIDTH = VIA_SIZE + 2 * VIA_SIDE
PAD_LENGTH = VIA_SIZE + 2 * VIA_END
WIRE = 200
M2_SPACE = 210
PITCH = WIRE + M2_SPACE
MIN_WIRE_LENGTH = 720
DEVICE_GAP = 210

# a contact column shorter than this gets a pad long enough for the Metal1 area rule
SHORT_COLUMN = 500
MIN_PAD_AREA_LENGTH = 430

# gate contact above the device's first metal, whose top is y = 0 in a row
GATE_PAD = (180, 390)
GATE_PAD_HALF = 225
GATE_CONT = (205, 365)
GATE_BAR = (135, 435)
GATE_LEVEL0 = 285
SD_LEVEL0 = -145

# spacing between stacked rows: (lower layer, upper layer, space)
STACK_SPACES = [
    (ACTIV, ACTIV, 210),
    (GATPOLY, GATPOLY, 180),
    (GATPOLY, ACTIV, 70),
    (ACTIV, GATPOLY, 70),
    (CONT, CONT, 180),
    (METAL1, METAL1, 220),
    (METAL2, METAL2, 210),
    (VIA1, VIA1, 220),
    (PSD, ACTIV, 300),
    (ACTIV, PSD, 300),
    (NBULAY, ACTIV, 500),
    (ACTIV, NBULAY, 500),
    (NWELL, ACTIV, 310),
    (ACTIV, NWELL, 310),
    (SALBLOCK, ACTIV, 300),
    (ACTIV, SALBLOCK, 300),
    (SALBLOCK, GATPOLY, 300),
    (GATPOLY, SALBLOCK, 300),
]
LAYERS = [ACTIV, GATPOLY, CONT, METAL1, METAL2, VIA1, PSD, NWELL, NBULAY, SALBLOCK]


# netlist

# sizes are read with enatune.netlist, as the sizer and the testbenches read them, and an expression
# takes the defaults of the subcircuit's parameters


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int
    finger: float = 0.0

    @property
    def kind(self):
        return "nmos" if self.model == kit.NMOS else "pmos"


def read_lines(path):
    """(line number, text) of a netlist with continuations joined and comments removed."""
    try:
        return logical_lines(Path(path).read_text(), str(path))
    except NetlistError as error:
        raise LayoutError(str(error)) from None


def assignments(tokens, path, number):
    """Positional tokens and key=value pairs of a card, read as enatune.netlist reads them."""
    try:
        return split_assignments(tokens, str(path), number)
    except NetlistError as error:
        raise LayoutError(str(error)) from None


def read_subckt(path, cell):
    """Ports, MOS devices and poly resistors of subcircuit `cell` in a SPICE netlist, in file order.

    Instance values are evaluated with the defaults of the subcircuit's parameters."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"netlist {path} is missing")
    ports = None
    defaults = {}
    defaults_line = 0
    cards = []
    ended = False
    for number, line in read_lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if ports is None:
            if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
                positional, defaults = assignments(tokens[1:], path, number)
                ports = positional[1:]
                defaults_line = number
            continue
        if head == ".ends":
            ended = True
            break
        if head.startswith("."):
            raise LayoutError(f"{path}:{number}: '{tokens[0]}' inside subcircuit {cell} is not drawn")
        if head[0] != "x":
            raise LayoutError(f"{path}:{number}: element {tokens[0]} is not a transistor that the generator can draw")
        cards.append((number, tokens))
    if ports is None:
        raise LayoutError(f"{path}: no .subckt {cell}")
    if not ended:
        raise LayoutError(f"{path}: subcircuit {cell} has no .ends")
    try:
        scope = scope_of(defaults, {}, f"{path}:{defaults_line}: .subckt {cell}")
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    except ArithmeticError as error:
        raise LayoutError(f"{path}:{defaults_line}: .subckt {cell}: a default cannot be evaluated: {error}") from None
    devices = {}
    for number, tokens in cards:
        device = read_device(tokens, scope, path, number)
        if device.name in devices:
            raise LayoutError(f"{path}: instance {device.name} appears twice")
        devices[device.name] = device
    if not devices:
        raise LayoutError(f"{path}: subcircuit {cell} has no transistors")
    return ports, devices


@dataclass
class Resistor:
    name: str
    model: str
    first: str
    second: str
    body: str
    width: float
    length: float
    kind: str = "resistor"


def evaluate(name, key, text, scope, path, number):
    """The value of one instance parameter, a number or an expression of the subcircuit's parameters."""
    where = f"{path}:{number}: {name} {key}"
    try:
        result = value(text, scope, where)
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    except ArithmeticError as error:
        raise LayoutError(f"{where}: {text} cannot be evaluated: {error}") from None
    if not math.isfinite(result):
        raise LayoutError(f"{where}: {text} is not a finite number")
    return result


def read_size(name, params, drawn, scope, path, number):
    """W and L in um of an instance whose parameters must all be among `drawn`."""
    unknown = set(params) - set(drawn)
    if unknown:
        raise LayoutError(f"{path}: {name}: parameters {', '.join(sorted(unknown))} are not drawn")
    for key in ("w", "l"):
        if key not in params:
            raise LayoutError(f"{path}: {name}: no {key}=")
    return tuple(round(evaluate(name, key, params[key], scope, path, number) * 1e6, 6) for key in ("w", "l"))


def read_resistor(name, nets, params, scope, path, number):
    width, length = read_size(name, params, ("w", "l"), scope, path, number)
    if width < kit.RESISTOR_MIN or length < kit.RESISTOR_MIN:
        raise LayoutError(f"{name}: {kit.RESISTOR} of {width:g} x {length:g} um is below the PCell's {kit.RESISTOR_MIN:g} um")
    return Resistor(name, kit.RESISTOR, *nets, width, length)


def read_device(tokens, scope, path, number):
    name = tokens[0]
    positional, params = assignments(tokens[1:], path, number)
    if positional and positional[-1] == kit.RESISTOR:
        if len(positional) != 4:
            raise LayoutError(f"{path}: {name}: expected two ends, a body and {kit.RESISTOR}, found {' '.join(positional)}")
        return read_resistor(name, positional[:3], params, scope, path, number)
    if len(positional) != 5:
        raise LayoutError(f"{path}: {name}: expected drain, gate, source, body and a model, found {' '.join(positional)}")
    *nets, model = positional
    if model not in kit.DEVICES:
        raise LayoutError(f"{path}: {name}: model {model} is not one of {', '.join(kit.DEVICES)}")
    width, length = read_size(name, params, ("w", "l", "ng"), scope, path, number)
    fingers_value = evaluate(name, "ng", params["ng"], scope, path, number) if "ng" in params else 1.0
    if fingers_value < 1 or fingers_value != int(fingers_value):
        raise LayoutError(f"{path}: {name}: ng={params['ng']} gives {fingers_value:g}, not a whole number of at least 1")
    device = Device(name, model, *nets, width, length, int(fingers_value))
    try:
        device.finger = kit.finger_width(width, device.fingers)
        kit.check_length(length)
    except kit.KitError as error:
        raise LayoutError(f"{name}: {error}") from None
    return device


# geometry

def box(x0, y0, x1, y1):
    return pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


@dataclass
class Pin:
    net: str
    x: int
    bottom: int
    top: int
    channel: str


class Builder:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer_index = {}
        self.pcells = {}

    def layer(self, spec):
        if spec not in self.layer_index:
            self.layer_index[spec] = self.layout.layer(*spec)
        return self.layer_index[spec]

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit's SG13_dev library has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, spec):
        return [shape.box for shape in cell.each_shape(self.layer(spec)) if shape.is_box()]

    def cell_bbox(self, cell, spec):
        return cell.bbox_per_layer(self.layer(spec))


class Group:
    """Shapes and instances in a row's own coordinates, moved and mirrored as one."""

    def __init__(self, builder):
        self.builder = builder
        self.shapes = []
        self.instances = []
        self.reserved = []

    def add(self, spec, shape):
        self.shapes.append((spec, shape))

    def reserve(self, spec, shape):
        self.reserved.append((spec, shape))

    def place(self, cell, trans, props=None):
        self.instances.append((cell, trans, props or {}))

    def bbox(self, spec):
        result = pya.Box()
        for layer, shape in self.shapes + self.reserved:
            if layer == spec:
                result += shape
        for cell, trans, _ in self.instances:
            result += self.builder.cell_bbox(cell, spec).transformed(trans)
        return result

    def emit(self, trans):
        builder = self.builder
        for spec, shape in self.shapes:
            builder.top.shapes(builder.layer(spec)).insert(shape.transformed(trans))
        for cell, local, props in self.instances:
            instance = builder.top.insert(pya.CellInstArray(cell.cell_index(), trans * local))
            for key, value in props.items():
                instance.set_property(key, value)


def via1(group, x, y):
    half = VIA_SIZE // 2
    group.add(VIA1, box(x - half, y - half, x + half, y + half))


def via2(group, x, y):
    half = VIA_SIZE // 2
    group.add(VIA2, box(x - half, y - half, x + half, y + half))


def stack_offset(lower, upper):
    """Least shift of `upper` above `lower`, both given as boxes per layer, that keeps every stacking space."""
    shift = None
    for below, above, space in STACK_SPACES:
        top = lower.get(below)
        bottom = upper.get(above)
        if top is None or bottom is None or top.empty() or bottom.empty():
            continue
        need = top.top + space - bottom.bottom
        shift = need if shift is None else max(shift, need)
    return shift
