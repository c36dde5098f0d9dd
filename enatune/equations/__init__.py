"""Metric equations, one module per block, each metric a function of .op quantities that is
vectorised over candidates."""

import numpy as np

from enatune import netlist


class EquationError(ValueError):
    """An equation given quantities that are missing, garbled or of the wrong sign."""


def quantity(op, device, name, positive=True):
    """One .op quantity of one device as a float array; missing, non-finite or (where it must be
    positive) non-positive entries are refused with the device and quantity named."""
    if device not in op:
        raise EquationError(f"no .op quantities for device {device}")
    values = op[device]
    if name not in values:
        raise EquationError(f"device {device} has no {name}")
    try:
        array = np.asarray(values[name], dtype=float)
    except (TypeError, ValueError) as error:
        raise EquationError(f"{name} of device {device} is not a number: {values[name]!r}") from error
    bad = ~np.isfinite(array)
    if positive:
        bad |= ~(array > 0)
    if np.any(bad):
        shown = np.atleast_1d(array)[np.atleast_1d(bad)][:3]
        rule = "a positive finite number" if positive else "a finite number"
        raise EquationError(f"{name} of device {device} is not {rule}: {shown}")
    return array


def parameter(values, name, positive=True):
    """A bench or size parameter as a float array, refused like a quantity."""
    return quantity({"bench": values}, "bench", name, positive=positive)


def netlist_defaults(path, cell_name, names):
    """The default sizes `names` on the .subckt line of `cell_name`, in um and whole fingers (ng_)."""
    cell = netlist.read(path).subcircuits.get(cell_name)
    if cell is None:
        raise EquationError(f"{path} holds no subcircuit {cell_name}")
    missing = [name for name in names if name not in cell.params]
    if missing:
        raise EquationError(f"{path}: {cell_name} gives no default for {', '.join(missing)}")
    sizes = {}
    for name in names:
        value = netlist.value(cell.params[name], {}, f"{path}:{cell.line}")
        sizes[name] = int(round(value)) if name.startswith("ng_") else round(value * 1e6, 6)
    return sizes
