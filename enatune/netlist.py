"""SPICE netlists of the kit's devices: subcircuits read and flattened to transistors."""

import ast
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

from enatune import kit

TERMINALS = ("d", "g", "s", "b")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])(?!\w)", re.IGNORECASE)
IGNORED_CARDS = (".end", ".global")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv, ast.Pow: operator.pow}


class NetlistError(ValueError):
    """A netlist that cannot be read or flattened."""


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    pins: list
    params: dict
    instances: list = field(default_factory=list)
    line: int = 0


@dataclass(frozen=True)
class Device:
    """One kit transistor after flattening: hierarchical name, type and the nets of d, g, s, b."""

    name: str
    type: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    fingers: int

    def net(self, terminal):
        return getattr(self, terminal)


@dataclass
class Netlist:
    source: str
    subcircuits: dict
    params: dict


def logical_lines(text, source):
    """(line number, text) with continuations joined and comments removed."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        for mark in (";", "$ "):
            if mark in stripped:
                stripped = stripped.split(mark, 1)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            first, text_so_far = lines[-1]
            lines[-1] = (first, text_so_far + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def split_assignments(tokens, source, number):
    """Leading positional tokens and the key=value pairs after them."""
    joined = " ".join(tokens)
    # spaces around '=' and inside braces belong to the value
    joined = re.sub(r"\s*=\s*", "=", joined)
    parts = re.findall(r"\{[^}]*\}|'[^']*'|\S+", joined)
    merged = []
    for part in parts:
        if merged and merged[-1].endswith("=") and not part.startswith("="):
            merged[-1] += part
        else:
            merged.append(part)
    positional, assignments = [], {}
    for part in merged:
        if "=" in part and not part.startswith("{"):
            key, value = part.split("=", 1)
            if not re.match(r"^[A-Za-z_]\w*$", key) or not value:
                raise NetlistError(f"{source}:{number}: cannot read parameter {part!r}")
            assignments[key.lower()] = value
        elif assignments:
            raise NetlistError(f"{source}:{number}: {part!r} follows the parameters")
        else:
            positional.append(part)
    return positional, assignments


def parse(text, source="netlist"):
    """Subcircuits and global parameters of a netlist."""
    subcircuits = {}
    params = {}
    current = None
    for number, line in logical_lines(text, source):
        tokens = line.split()
        card = tokens[0].lower()
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{number}: .subckt inside subcircuit {current.name}")
            positional, assignments = split_assignments(tokens[1:], source, number)
            if not positional:
                raise NetlistError(f"{source}:{number}: .subckt without a name")
            name = positional[0].lower()
            if name in subcircuits:
                raise NetlistError(f"{source}:{number}: subcircuit {name} is defined twice")
            current = Subcircuit(name, [pin.lower() for pin in positional[1:]], assignments, line=number)
            subcircuits[name] = current
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{number}: .ends without .subckt")
            current = None
        elif card == ".param":
            positional, assignments = split_assignments(tokens[1:], source, number)
            if positional or not assignments:
                raise NetlistError(f"{source}:{number}: cannot read {line!r}")
            (current.params if current is not None else params).update(assignments)
        elif card in IGNORED_CARDS:
            continue
        elif card.startswith("."):
            raise NetlistError(f"{source}:{number}: card {tokens[0]} is not read here: {line!r}")
        elif card.startswith("x"):
            if current is None:
                raise NetlistError(f"{source}:{number}: instance {tokens[0]} outside a subcircuit")
            positional, assignments = split_assignments(tokens[1:], source, number)
            if len(positional) < 2:
                raise NetlistError(f"{source}:{number}: instance {tokens[0]} has no nets or no cell")
            nets = [net.lower() for net in positional[:-1]]
            current.instances.append(Instance(tokens[0], nets, positional[-1].lower(), assignments, number))
        else:
            raise NetlistError(f"{source}:{number}: element {tokens[0]} is not an instance of a kit device or a subcircuit")
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current.name} has no .ends")
    return Netlist(source, subcircuits, params)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"netlist {path} cannot be read: {error}") from error
    return parse(text, str(path))


# values

def value(text, scope, where):
    """A number with an optional SPICE suffix, or a braced expression of numbers and parameters."""
    text = text.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    match = NUMBER.match(text)
    if match:
        return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    expression = SUFFIXED.sub(lambda found: repr(float(found.group(1)) * SUFFIXES[found.group(2).lower()]), text)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise NetlistError(f"{where}: cannot read value {text!r}") from error
    return evaluate(tree.body, scope, where, text)


def evaluate(node, scope, where, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        key = node.id.lower()
        if key not in scope:
            raise NetlistError(f"{where}: parameter {node.id} in {text!r} is not defined")
        return scope[key]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](evaluate(node.left, scope, where, text), evaluate(node.right, scope, where, text))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        inner = evaluate(node.operand, scope, where, text)
        return -inner if isinstance(node.op, ast.USub) else inner
    raise NetlistError(f"{where}: cannot read value {text!r}")


def scope_of(params, outer, where):
    scope = dict(outer)
    for key, text in params.items():
        scope[key] = value(text, scope, where)
    return scope


# flattening

def flatten(netlist, cell):
    """The kit transistors of `cell`, with nets named by the cell's pins or by their path."""
    cell = cell.lower()
    if cell not in netlist.subcircuits:
        raise NetlistError(f"{netlist.source}: subcircuit {cell} is not defined")
    top = netlist.subcircuits[cell]
    scope = scope_of(netlist.params, {}, netlist.source)
    scope = scope_of(top.params, scope, f"{netlist.source}:{top.line}")
    nets = {pin: pin for pin in top.pins}
    devices = []
    expand(netlist, top, nets, scope, "", devices, [cell])
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{netlist.source}: instance names repeat after flattening")
    return devices


def check_kit_instance(instance, nets, params, count, where):
    """A kit device or resistor must have its own number of nets, W and L, and no multiplier."""
    if len(nets) != count:
        raise NetlistError(f"{where}: {instance.name} has {len(nets)} nets, a {instance.cell} has {count}")
    if "m" in params:
        raise NetlistError(f"{where}: {instance.name} has m=, which this project does not use")
    missing = [key for key in ("w", "l") if key not in params]
    if missing:
        raise NetlistError(f"{where}: {instance.name} has no {', '.join(missing)}")


def expand(netlist, subcircuit, nets, scope, prefix, devices, stack):
    for instance in subcircuit.instances:
        where = f"{netlist.source}:{instance.line}"
        local = [nets.get(net, prefix + net) for net in instance.nets]
        params = {}
        for key, text in instance.params.items():
            params[key] = value(text, scope, where)
        if instance.cell in kit.DEVICES:
            check_kit_instance(instance, local, params, 4, where)
            fingers = params.get("ng", 1.0)
            if fingers < 1 or fingers != int(fingers):
                raise NetlistError(f"{where}: {instance.name} has ng={fingers:g}")
            devices.append(
                Device(prefix + instance.name, instance.cell, *local, w=params["w"] * 1e6, l=params["l"] * 1e6, fingers=int(fingers))
            )
        elif instance.cell == kit.RESISTOR:
            # a poly resistor is checked here but joins no primitive, so it stays out of the device list
            check_kit_instance(instance, local, params, 3, where)
        elif instance.cell == kit.CAPACITOR:
            check_kit_instance(instance, local, params, 2, where)
        elif instance.cell in netlist.subcircuits:
            child = netlist.subcircuits[instance.cell]
            if instance.cell in stack:
                raise NetlistError(f"{where}: subcircuit {instance.cell} instantiates itself")
            if len(local) != len(child.pins):
                raise NetlistError(f"{where}: {instance.name} has {len(local)} nets, {child.name} has {len(child.pins)} pins")
            inner = scope_of(child.params, scope, f"{netlist.source}:{child.line}")
            inner.update(params)
            mapping = dict(zip(child.pins, local))
            expand(netlist, child, mapping, inner, f"{prefix}{instance.name}.", devices, stack + [instance.cell])
        else:
            raise NetlistError(f"{where}: {instance.name} uses {instance.cell}, which is neither a kit device nor a subcircuit here")
    if not math.isfinite(sum(device.w + device.l for device in devices)):
        raise NetlistError(f"{netlist.source}: a size is not a finite number")
