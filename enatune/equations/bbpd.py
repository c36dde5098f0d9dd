"""StrongARM BBPD (designs/bbpd): sizes per functional group, the devices that they set, and one
equation per metric in the devices' .op quantities."""

import numpy as np

from enatune import kit, netlist
from enatune.equations import EquationError, parameter

CELL = "bbpd"

# functional groups: (kind, finger width parameters); an inverter or gate group has an NMOS and a
# PMOS finger width and shares its finger count and L
GROUPS = {
    "buffer1": "inverter",
    "buffer2": "inverter",
    "tail": kit.NMOS,
    "pair": kit.NMOS,
    "latchn": kit.NMOS,
    "latchp": kit.PMOS,
    "reset": kit.PMOS,
    "inverter1": "inverter",
    "inverter2": "inverter",
    "sr": "inverter",
}

# instance, type, group; the REF path is listed before the CLK path
DEVICES = {
    "xbr1n": (kit.NMOS, "buffer1"),
    "xbr1p": (kit.PMOS, "buffer1"),
    "xbr2n": (kit.NMOS, "buffer2"),
    "xbr2p": (kit.PMOS, "buffer2"),
    "xbc1n": (kit.NMOS, "buffer1"),
    "xbc1p": (kit.PMOS, "buffer1"),
    "xbc2n": (kit.NMOS, "buffer2"),
    "xbc2p": (kit.PMOS, "buffer2"),
    "xmt": (kit.NMOS, "tail"),
    "xm1a": (kit.NMOS, "pair"),
    "xm2a": (kit.NMOS, "pair"),
    "xm2b": (kit.NMOS, "pair"),
    "xm1b": (kit.NMOS, "pair"),
    "xm3": (kit.NMOS, "latchn"),
    "xm4": (kit.NMOS, "latchn"),
    "xm5": (kit.PMOS, "latchp"),
    "xm6": (kit.PMOS, "latchp"),
    "xm7": (kit.PMOS, "reset"),
    "xm8": (kit.PMOS, "reset"),
    "xm9": (kit.PMOS, "reset"),
    "xm10": (kit.PMOS, "reset"),
    "xmia": (kit.NMOS, "inverter1"),
    "xmib": (kit.PMOS, "inverter1"),
    "xmic": (kit.NMOS, "inverter1"),
    "xmid": (kit.PMOS, "inverter1"),
    "xmie": (kit.NMOS, "inverter2"),
    "xmif": (kit.PMOS, "inverter2"),
    "xmig": (kit.NMOS, "inverter2"),
    "xmih": (kit.PMOS, "inverter2"),
    "xna1": (kit.PMOS, "sr"),
    "xna2": (kit.PMOS, "sr"),
    "xna3": (kit.NMOS, "sr"),
    "xna4": (kit.NMOS, "sr"),
    "xnb1": (kit.PMOS, "sr"),
    "xnb2": (kit.PMOS, "sr"),
    "xnb3": (kit.NMOS, "sr"),
    "xnb4": (kit.NMOS, "sr"),
}


def size_names():
    names = []
    for group, kind in GROUPS.items():
        widths = [f"fwn_{group}", f"fwp_{group}"] if kind == "inverter" else [f"fw_{group}"]
        names += [f"ng_{group}", *widths, f"l_{group}"]
    return tuple(names + ["w_trim", "l_trim"])


SIZES = size_names()


def finger_width_name(device):
    kind, group = DEVICES[device]
    if GROUPS[group] != "inverter":
        return f"fw_{group}"
    return f"fwn_{group}" if kind == kit.NMOS else f"fwp_{group}"


def circuit(sizes):
    """Sizes as float arrays (um and whole fingers), with each device's w, l and fingers added."""
    values = {name: parameter(sizes, name) for name in SIZES}
    for group in GROUPS:
        fingers = values[f"ng_{group}"]
        if np.any(fingers != np.round(fingers)):
            raise EquationError(f"finger count ng_{group} is not a whole number: {fingers}")
    for device, (_, group) in DEVICES.items():
        values[f"w_{device}"] = values[f"ng_{group}"] * values[finger_width_name(device)]
        values[f"l_{device}"] = values[f"l_{group}"]
        values[f"ng_{device}"] = values[f"ng_{group}"]
    return values


def netlist_sizes(path):
    """The default sizes on the .subckt line of the BBPD's netlist, in um and whole fingers."""
    cell = netlist.read(path).subcircuits.get(CELL)
    if cell is None:
        raise EquationError(f"{path} holds no subcircuit {CELL}")
    missing = [name for name in SIZES if name not in cell.params]
    if missing:
        raise EquationError(f"{path}: {CELL} gives no default for {', '.join(missing)}")
    sizes = {}
    for name in SIZES:
        value = netlist.value(cell.params[name], {}, f"{path}:{cell.line}")
        sizes[name] = int(round(value)) if name.startswith("ng_") else round(value * 1e6, 6)
    return sizes


def sized_netlist(path, sizes):
    """The netlist's text with the .subckt defaults replaced by `sizes` (um and whole fingers), so
    that the testbenches, which instantiate the cell without parameters, run that candidate."""
    text = path.read_text() if hasattr(path, "read_text") else str(path)
    cell = netlist.parse(text, str(path)).subcircuits.get(CELL)
    if cell is None:
        raise EquationError(f"{path} holds no subcircuit {CELL}")
    unknown = sorted(set(sizes) - set(SIZES))
    if unknown:
        raise EquationError(f"sizes {', '.join(unknown)} are not parameters of {CELL}")
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL}"))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    values = dict(netlist_sizes(path) if hasattr(path, "read_text") else {}, **sizes)
    missing = [name for name in SIZES if name not in values]
    if missing:
        raise EquationError(f"no size given for {', '.join(missing)}")
    head = lines[start].split()
    ports = " ".join(token for token in head[1:] if "=" not in token)
    defaults = [f"+ {name}={size_text(name, values[name])}" for name in SIZES]
    return "\n".join(lines[:start] + [f".subckt {ports}"] + defaults + lines[end:]) + "\n"


def size_text(name, value):
    if isinstance(value, bool) or not np.isfinite(float(value)) or not float(value) > 0:
        raise EquationError(f"size {name} = {value!r} is not a positive number")
    if name.startswith("ng_"):
        if float(value) != int(value):
            raise EquationError(f"finger count {name} = {value!r} is not a whole number")
        return str(int(value))
    return f"{float(value):.6g}u"
