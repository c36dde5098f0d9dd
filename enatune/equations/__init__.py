"""Metric equations, one module per block, each metric a function of .op quantities that is
vectorised over candidates."""

import numpy as np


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
