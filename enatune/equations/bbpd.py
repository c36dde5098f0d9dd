"""StrongARM BBPD (designs/bbpd): sizes per functional group, the devices that they set, and one
equation per metric in the devices' .op quantities."""

from pathlib import Path

import numpy as np

from enatune import kit, netlist
from enatune.equations import EquationError, netlist_defaults, parameter, quantity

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


# the direct form's static reference: two PMOS in series with their gates on VSS, whose length
# ratio sets the level, and an NMOS gate capacitor on it; (type, w, l, fingers) by size name
REFERENCE = {
    "xmvt": (kit.PMOS, "w_reference", "l_reference_top", None),
    "xmvb": (kit.PMOS, "w_reference", "l_reference_bottom", None),
    "xmvc": (kit.NMOS, "fw_decouple", "l_decouple", "ng_decouple"),
}
REFERENCE_SIZES = ("w_reference", "l_reference_top", "l_reference_bottom", "ng_decouple", "fw_decouple", "l_decouple")


def kind_of(device):
    return REFERENCE[device][0] if device in REFERENCE else DEVICES[device][0]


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


def circuit(sizes, devices=None):
    """Sizes as float arrays (um and whole fingers), with each device's w, l, fingers and finger
    width added; `devices` names those of a form (all of the full netlist's when left out)."""
    devices = list(DEVICES) if devices is None else list(devices)
    groups = sorted({DEVICES[device][1] for device in devices if device in DEVICES}, key=list(GROUPS).index)
    names = [name for name in SIZES if name.split("_", 1)[1] in groups]
    if "w_trim" in sizes or "xbr1n" in devices:
        names += ["w_trim", "l_trim"]
    if any(device in REFERENCE for device in devices):
        names += list(REFERENCE_SIZES)
    values = {name: parameter(sizes, name) for name in names}
    for name in names:
        if name.startswith("ng_") and np.any(values[name] != np.round(values[name])):
            raise EquationError(f"finger count {name} is not a whole number: {values[name]}")
    for device in devices:
        if device in REFERENCE:
            _, width, length, fingers = REFERENCE[device]
            count = values[fingers] if fingers else 1.0
            values[f"fw_{device}"] = values[width] + 0 * count
            values[f"w_{device}"] = values[width] * count
            values[f"l_{device}"] = values[length]
            values[f"ng_{device}"] = count + 0 * values[width]
            continue
        if device not in DEVICES:
            raise EquationError(f"device {device} belongs to no group")
        group = DEVICES[device][1]
        values[f"fw_{device}"] = values[finger_width_name(device)]
        values[f"w_{device}"] = values[f"ng_{group}"] * values[finger_width_name(device)]
        values[f"l_{device}"] = values[f"l_{group}"]
        values[f"ng_{device}"] = values[f"ng_{group}"]
    return values


def netlist_sizes(path):
    """The default sizes on the .subckt line of the BBPD's netlist, in um and whole fingers."""
    return netlist_defaults(path, CELL, SIZES)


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


# profiles

# |VDS| and VSB at which a group's gm/ID and current density are read when it is sized
SIZING_BIAS = {group: (0.6, 0.0) for group in GROUPS} | {"pair": (0.5, 0.2)}


def size_profile(profile, corner, cache=None):
    """Sizes of one gm/ID profile: each group's finger count from its current over the density that
    the tables give at its gm/ID, L and (NMOS) finger width, at least one finger."""
    from enatune import lut

    cache = cache or lut.Cache(progress=False)
    process, temp = lut.corner_parts(corner)
    sizes = {}
    for group, kind in GROUPS.items():
        try:
            gm_id = float(profile["gm_id"][group])
            length = float(profile["length"][group])
            current = float(profile["current"][group])
            width = profile["finger_width"][group]
        except (KeyError, TypeError, ValueError) as error:
            raise EquationError(f"profile {profile.get('name', '?')} gives no usable gm_id, length, current or finger_width for {group}: {error}") from error
        if kind == "inverter":
            if not isinstance(width, list) or len(width) != 2:
                raise EquationError(f"profile {profile.get('name', '?')}: {group} needs an NMOS and a PMOS finger width, not {width!r}")
            sizes[f"fwn_{group}"], sizes[f"fwp_{group}"] = float(width[0]), float(width[1])
            device, finger = kit.NMOS, float(width[0])
        else:
            sizes[f"fw_{group}"] = float(width)
            device, finger = kind, float(width)
        if not current > 0:
            raise EquationError(f"profile {profile.get('name', '?')}: current of {group} must be positive, not {current}")
        vds, vsb = SIZING_BIAS[group]
        density = float(lut.lookup(device, length, finger, gm_id, vds, vsb, (process, temp), cache=cache)["id"])
        sizes[f"ng_{group}"] = max(1, round(current / (density * finger)))
        sizes[f"l_{group}"] = length
    try:
        sizes["w_trim"] = float(profile["trim"]["width"])
        sizes["l_trim"] = float(profile["trim"]["length"])
    except (KeyError, TypeError, ValueError) as error:
        raise EquationError(f"profile {profile.get('name', '?')} gives no trim width and length: {error}") from error
    return sizes


# operating point

NETLIST = Path(__file__).resolve().parents[2] / "designs" / "bbpd" / "bbpd.spice"
SUPPLIES = ("vdd", "vss")

# node voltages in the reset phase and after an EARLY and a LATE decision, as fractions of VDD;
# "tail" stands for the level that the tail node is charged to in reset, and "stack" for the level
# of the NAND2 stack node while EARLY is held. The snapshots follow an EARLY decision held into
# reset; the LATE side mirrors them, and its stack node SB is counted through SA
SNAPSHOTS = {
    "reset": {
        "clk": 0, "clkr": 0, "clkb": 1, "vref": 0, "ref": 0, "refb": 1, "refg": 0,
        "p": 1, "q": 1, "op": 1, "on": 1, "tail": "tail",
        "set": 0, "reset": 0, "setb": 1, "resetb": 1, "early": 1, "late": 0, "sa": "stack", "sb": 0,
    },
    "early": {
        "clk": 1, "clkr": 1, "clkb": 0, "vref": 1, "ref": 1, "refb": 0, "refg": 1,
        "p": 0, "q": 0, "op": 0, "on": 1, "tail": 0,
        "set": 1, "reset": 0, "setb": 0, "resetb": 1, "early": 1, "late": 0, "sa": "stack", "sb": 0,
    },
    "late": {
        "clk": 1, "clkr": 1, "clkb": 0, "vref": 1, "ref": 1, "refb": 0, "refg": 1,
        "p": 0, "q": 0, "op": 1, "on": 0, "tail": 0,
        "set": 0, "reset": 1, "setb": 1, "resetb": 0, "early": 0, "late": 1, "sa": 0, "sb": 0,
    },
}


def topology(path=NETLIST):
    """Terminal nets (d, g, s, b) of every transistor of the cell, lower case."""
    devices = netlist.flatten(netlist.read(path), CELL)
    return {device.name.lower(): {"d": device.d, "g": device.g, "s": device.s, "b": device.b} for device in devices}


def node_voltage(snapshot, net, vdd, levels):
    """A net's voltage in a snapshot; levels gives the named ones (tail, stack)."""
    if net == "vdd":
        return vdd
    if net == "vss":
        return np.zeros_like(vdd)
    if net in levels.get("static", {}):
        return levels["static"][net]
    level = SNAPSHOTS[snapshot][net]
    if isinstance(level, str):
        return levels[level]
    return level * vdd


def device_state(kind, nets, snapshot, vdd, levels):
    """|VGS|, |VDS|, VSB magnitudes and which netlist terminal acts as the drain (the one further
    from the bulk's rail) in a snapshot."""
    volts = {terminal: node_voltage(snapshot, net, vdd, levels) for terminal, net in nets.items()}
    if kind == kit.PMOS:
        volts = {terminal: vdd - value for terminal, value in volts.items()}
    drain_is_d = volts["d"] >= volts["s"]
    source = np.where(drain_is_d, volts["s"], volts["d"])
    drain = np.where(drain_is_d, volts["d"], volts["s"])
    return volts["g"] - source, drain - source, source - volts["b"], drain_is_d


def follower_level(c, group, table, vdd):
    """Level that a node charged through an NMOS of `group` with its gate at VDD reaches (the tail
    through the input device, the NAND2 stack node): one threshold below VDD, read at the highest
    VSB of the tables."""
    vsb = table.vsb[-1]
    finger = c[f"fw_{group}"] if f"fw_{group}" in c else c[f"fwn_{group}"]
    values = table.at_vgs(c[f"l_{group}"], finger, np.clip(vdd - vsb, 0, table.vgs[-1]), np.clip(vdd - vsb, table.vds[0], table.vds[-1]), vsb)
    return vdd - values["vth"]


def terminal_charges(c, nets, tables, junctions, corner, vdd, levels, devices):
    """Charge (C) that each net takes from its low to its high snapshot, summed over the device
    terminals on it, and its low and high levels. Gates count cgg, a terminal acting as drain
    counts cdd and one acting as source cgs, each the mean of its two snapshots, plus the junction
    charge of its diffusion over the swing."""
    charges = {}
    for net in nets:
        voltages = {name: node_voltage(name, net, vdd, levels) for name in SNAPSHOTS}
        low_name = min(voltages, key=lambda name: float(np.mean(voltages[name])))
        high_name = max(voltages, key=lambda name: float(np.mean(voltages[name])))
        low, high = voltages[low_name], voltages[high_name]
        swing = high - low
        total = np.zeros_like(np.asarray(vdd, dtype=float))
        if np.all(swing == 0):
            charges[net] = {"charge": total, "swing": swing, "low": low, "high": high}
            continue
        for device, terminals in devices.items():
            kind = kind_of(device)
            touched = [terminal for terminal in ("g", "d", "s") if terminals[terminal] == net]
            if not touched:
                continue
            table = tables[kind]
            length, finger = c[f"l_{device}"], c[f"fw_{device}"] + 0 * vdd
            width, fingers = c[f"w_{device}"], c[f"ng_{device}"]
            mean = {terminal: 0.0 for terminal in touched}
            for snapshot in (low_name, high_name):
                vgs, vds, vsb, drain_is_d = device_state(kind, terminals, snapshot, vdd, levels)
                values = table.at_vgs(length, finger, np.clip(vgs, 0, table.vgs[-1]), np.clip(vds, table.vds[0], table.vds[-1]), np.clip(vsb, 0, table.vsb[-1]))
                total_of = {name: values[name] * width + values[f"{name}_fixed"] for name in ("cgg", "cdd", "cgs")}
                for terminal in touched:
                    if terminal == "g":
                        value = total_of["cgg"]
                    else:
                        acts_as_drain = drain_is_d if terminal == "d" else ~drain_is_d
                        value = np.where(acts_as_drain, total_of["cdd"], total_of["cgs"])
                    mean[terminal] = mean[terminal] + value / 2
            for terminal in touched:
                total = total + mean[terminal] * swing
                if terminal != "g":
                    bulk_low = node_voltage(low_name, terminals["b"], vdd, levels)
                    bulk_high = node_voltage(high_name, terminals["b"], vdd, levels)
                    sign = 1 if kind == kit.NMOS else -1
                    start, stop = sign * (low - bulk_low), sign * (high - bulk_high)
                    side = "drain" if terminal == "d" else "source"
                    charge = junctions(kind, finger, fingers, np.minimum(start, stop), np.maximum(start, stop), corner, side)
                    total = total + charge
        charges[net] = {"charge": total, "swing": swing, "low": low, "high": high}
    return charges


def current_at_length(table, length, finger_width, vgs, vds, vsb):
    """Drain current per um of width at any L inside the tables, linear in 1/L between the two
    tabulated lengths around it, because the reference's lengths are its trim."""
    lengths = np.asarray(table.sweep.lengths)
    length = np.asarray(length, dtype=float)
    if np.any(length < lengths[0] - 1e-9) or np.any(length > lengths[-1] + 1e-9):
        raise EquationError(f"L {length} um is outside the tables ({lengths[0]:g} to {lengths[-1]:g} um)")
    upper = np.clip(np.searchsorted(lengths, length - 1e-9), 1, len(lengths) - 1)
    short, long = lengths[upper - 1], lengths[upper]
    share = (1 / length - 1 / short) / (1 / long - 1 / short)
    first = table.at_vgs(short, finger_width, vgs, vds, vsb)["id"]
    second = table.at_vgs(long, finger_width, vgs, vds, vsb)["id"]
    return first + share * (second - first)


def reference_level(c, tables, vdd, rounds=40):
    """Level of the direct form's reference and the current of its two series PMOS (A), by
    bisection on their currents: the upper one at VSG = VDD, the lower one a diode to VSS."""
    table = tables[kit.PMOS]
    low, high = np.zeros_like(vdd), vdd.copy()
    for _ in range(rounds):
        level = 0.5 * (low + high)
        top = current_at_length(table, c["l_xmvt"], c["fw_xmvt"], vdd, np.clip(vdd - level, table.vds[0], table.vds[-1]), 0.0) * c["w_xmvt"]
        bottom = current_at_length(table, c["l_xmvb"], c["fw_xmvb"], level, np.clip(level, table.vds[0], table.vds[-1]),
                                   np.clip(vdd - level, 0, table.vsb[-1])) * c["w_xmvb"]
        higher = top > bottom
        low = np.where(higher, level, low)
        high = np.where(higher, high, level)
    return 0.5 * (low + high), 0.5 * (top + bottom)


# nets charged from VDD once per decision (the REF and CLK buffers switch every cycle, P and Q
# are both discharged in evaluation, one of each output pair rises); OP and ON, SET and RESET,
# SETB and RESETB, EARLY and LATE each count half, because REF alternates. The clock source
# charges CLK and CLKR
ACTIVITY = {
    "refb": 1.0, "refg": 1.0, "clkb": 1.0, "vref": 1.0, "p": 1.0, "q": 1.0, "tail": 1.0,
    "op": 0.5, "on": 0.5, "set": 0.5, "reset": 0.5, "setb": 0.5, "resetb": 0.5, "early": 0.5, "late": 0.5, "sa": 1.0,
}
CLOCK_NETS = ("clk", "clkr")
# nets that a front-end form may leave out or hold static
FRONT_END_NETS = ("refb", "refg", "clkb", "vref", "clkr")
# stage that charges each net, for the breakdown
STAGE_OF = {
    "refb": "buffer1", "clkb": "buffer1", "refg": "buffer2", "vref": "buffer2",
    "p": "reset", "q": "reset", "tail": "reset", "op": "reset", "on": "reset",
    "set": "inverter1", "reset": "inverter1", "setb": "inverter2", "resetb": "inverter2", "early": "sr", "late": "sr", "sa": "sr",
}
LOAD = 5e-15
PERIOD = 1e-9
# a device whose |VGS| in a snapshot is below this is held off, in V
OFF_VGS = 1e-3


def read_wiring(path):
    """Wiring capacitance per net in F from a generated wiring file's [total] table (fF)."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)["total"]
        return {net.lower(): float(value) * 1e-15 for net, value in table.items()}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise EquationError(f"wiring file {path} cannot be read: {error}") from error


def read_wiring_fit(path):
    """The wiring line a + b * terminals (F and F per terminal) of a generated wiring file's [fit]."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            fit = tomllib.load(handle)["fit"]
        a, b = float(fit["a"]) * 1e-15, float(fit["b"]) * 1e-15
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise EquationError(f"wiring file {path} has no readable [fit]: {error}") from error
    if not (np.isfinite(a) and np.isfinite(b)) or a < 0 or b < 0:
        raise EquationError(f"wiring fit of {path} is not two non-negative numbers: a {a}, b {b}")
    return a, b


def fitted_wiring(sizes, fit, path=NETLIST):
    """Wiring capacitance per net (F) from the line of `fit` (a, b) over the net's device terminals,
    each device counting its fingers as the extraction splits them, and each resistor end one."""
    a, b = fit
    devices = topology(path)
    c = circuit(sizes, devices)
    counts = {}
    for device, terminals in devices.items():
        for terminal in ("d", "g", "s"):
            net = terminals[terminal]
            if net not in SUPPLIES:
                counts[net] = counts.get(net, 0) + c[f"ng_{device}"]
    for ends in resistor_ends(path):
        for net in ends:
            counts[net] = counts.get(net, 0) + 1
    return {net: a + b * count for net, count in counts.items()}


def resistor_ends(path=NETLIST):
    """The two nets of every poly resistor of the cell, lower case."""
    cell = netlist.read(path).subcircuits.get(CELL)
    if cell is None:
        raise EquationError(f"{path} holds no subcircuit {CELL}")
    return [tuple(instance.nets[:2]) for instance in cell.instances if instance.cell == kit.RESISTOR]


def prepare(sizes, corner, vdd, cache, junctions, path, wiring):
    """What the operating and timing points share at one corner: the netlist's devices and the
    candidates' sizes broadcast together, the tables, the tail and stack levels (and the direct
    form's reference), and each net's charge with its wiring."""
    from enatune import junction, lut

    cache = cache or lut.Cache(progress=False)
    junction_cache = junctions or junction.Cache()
    process, temp = lut.corner_parts(corner)
    devices = topology(path)
    unknown = sorted(set(devices) - set(DEVICES) - set(REFERENCE))
    if unknown:
        raise EquationError(f"{path}: devices {', '.join(unknown)} belong to no group")
    c = circuit(sizes, devices)
    shape = np.broadcast_shapes(*[np.shape(value) for value in c.values()])
    c = {key: np.broadcast_to(value, shape).astype(float) for key, value in c.items()}
    supply = np.full(shape, float(vdd))
    tables = {kind: cache.table(kind, process, temp) for kind in kit.DEVICES}
    levels = {"tail": follower_level(c, "pair", tables[kit.NMOS], supply), "stack": follower_level(c, "sr", tables[kit.NMOS], supply)}
    reference, reference_current = None, np.zeros(shape)
    if "xmvt" in devices:
        reference, reference_current = reference_level(c, tables, supply)
        levels["static"] = {"vref": reference}

    def junction_charge(kind, finger, fingers, start, stop, where, side):
        return junction.junction_charge(kind, finger, fingers, start, stop, where, side=side, cache=junction_cache)

    nets = sorted({net for terminals in devices.values() for net in terminals.values()} - set(SUPPLIES) - {"ref"})
    charges = terminal_charges(c, nets, tables, junction_charge, (process, temp), supply, levels, devices)
    wiring = {} if wiring is None else wiring
    for net, entry in charges.items():
        entry["wiring"] = np.broadcast_to(np.asarray(wiring.get(net, 0.0), dtype=float), shape).copy()
    return {
        "cache": cache, "junctions": junction_cache, "process": process, "temp": temp, "devices": devices, "c": c,
        "shape": shape, "supply": supply, "tables": tables, "levels": levels, "reference": reference,
        "reference_current": reference_current, "junction_charge": junction_charge, "charges": charges, "wiring": wiring,
    }


def operating_point(sizes, corner, vdd=kit.VDD, cache=None, wiring=None, junctions=None, path=NETLIST, level=None):
    """The quantities that the energy, kickback and area equations read, vectorised over
    candidates. wiring maps a net (lower case) to its wiring capacitance in F; none is schematic.
    level is the REF level at which the latch balances (V), which the kickback equation needs."""
    setup = prepare(sizes, corner, vdd, cache, junctions, path, wiring)
    cache, junction_cache, process, temp = setup["cache"], setup["junctions"], setup["process"], setup["temp"]
    devices, c, shape, supply, tables, levels = (setup[name] for name in ("devices", "c", "shape", "supply", "tables", "levels"))
    charges, reference_current = setup["charges"], setup["reference_current"]

    # inverter stages, for their short-circuit terms
    from enatune.equations import switching

    stages = {}
    for group in INVERTER_STAGES:
        if f"ng_{group}" not in c:
            continue
        sizes_of = {"fwn": c[f"fwn_{group}"], "fwp": c[f"fwp_{group}"], "fingers": c[f"ng_{group}"], "length": c[f"l_{group}"]}
        stages[group] = switching.stage_quantities(sizes_of, (process, temp), vdd=float(vdd), cache=cache, junctions=junction_cache)

    # each half of the latch is an inverter (XM5 over XM3) while the other half's output falls
    latch = {"fwn": c["fw_latchn"], "fwp": c["fw_latchp"], "fingers": c["ng_latchn"], "length": c["l_latchn"],
             "fingers_p": c["ng_latchp"], "length_p": c["l_latchp"]}
    stages["latch"] = switching.stage_quantities(latch, (process, temp), vdd=float(vdd), cache=cache, junctions=junction_cache)
    # gate-drain capacitance of the reset switches and input devices over a falling gate, their drains
    # held high (reset switches at VSD near 0, input devices above the charged tail)
    sweep = np.linspace(0.0, 1.0, 11).reshape((-1,) + (1,) * supply.ndim) * supply
    feedthrough = {}
    static = levels.get("static", {})
    swinging = sum(1 for device in ("xm1a", "xm1b", "xm2a", "xm2b") if devices[device]["g"] not in static)
    for name, kind, group, device, count, vds, vsb in (("reset", kit.PMOS, "reset", "xm7", 4, tables[kit.PMOS].vds[0], 0.0),
                                                       ("pair", kit.NMOS, "pair", "xm1a", swinging, supply - levels["tail"], levels["tail"])):
        values = tables[kind].at_vgs(c[f"l_{group}"], c[f"fw_{group}"], np.clip(sweep - (vsb if kind == kit.NMOS else 0), 0, None),
                                     np.clip(vds, tables[kind].vds[0], tables[kind].vds[-1]), np.clip(vsb, 0, tables[kind].vsb[-1]))
        per_device = values["cgd"] * c[f"w_{device}"] + values["cgd_fixed"]
        feedthrough[name] = count * np.mean(per_device, axis=0)

    # leakage: every device held off with the whole supply across it, over half a period in reset
    # and half after the decision
    leakage = np.zeros(shape)
    for snapshot, weight in (("reset", 0.5), ("early", 0.25), ("late", 0.25)):
        for device, terminals in devices.items():
            if device in REFERENCE:
                continue
            kind = kind_of(device)
            vgs, vds, vsb, _ = device_state(kind, terminals, snapshot, supply, levels)
            off = (vgs < OFF_VGS) & (vds > 0.9 * supply)
            if not np.any(off):
                continue
            table = tables[kind]
            values = table.at_vgs(c[f"l_{device}"], c[f"fw_{device}"], 0.0, np.clip(vds, table.vds[0], table.vds[-1]), np.clip(vsb, 0, table.vsb[-1]))
            leakage = leakage + weight * np.where(off, values["id"] * c[f"w_{device}"], 0.0)

    on = {
        name: tables[kind].at_vgs(c[f"l_{group}"], c[f"fw_{group}"], supply, 0.5 * supply, 0.0)["id"] * c[f"w_{device}"]
        for name, kind, group, device in (("latchn", kit.NMOS, "latchn", "xm3"), ("pair", kit.NMOS, "pair", "xm1a"),
                                          ("tail", kit.NMOS, "tail", "xmt"), ("reset", kit.PMOS, "reset", "xm7"))
    }

    # the losing latch node dips by about one PMOS threshold before the cross-coupled PMOS turns on
    pmos = tables[kit.PMOS].at_vgs(c["l_latchp"], c["fw_latchp"], 0.5 * supply, 0.5 * supply, 0.0)
    op = {
        "net": charges,
        "circuit": {"vdd": supply, "tail": levels["tail"], "stack": levels["stack"], "dip": pmos["vth"], "load": np.full(shape, LOAD)},
        "sizes": c,
        "stage": stages,
        "on": on,
        "feedthrough": feedthrough,
        "leakage": leakage,
        "reference_current": reference_current,
    }
    if level is not None:
        from enatune.equations import kickback

        # a bias past the tables' edge is read at the edge and flagged, not refused
        kick, inside = kickback.operating_point(sizes, (process, temp), level, cache=cache, vdd=float(vdd))
        op["kickback"] = kick
        op["circuit"]["kickback_inside"] = inside
    return op


def net_energies(op):
    """Energy per decision (J) of each net charged from VDD, the clock's charge as 'clock'."""
    vdd = quantity(op, "circuit", "vdd")
    energies = {}
    for net, activity in ACTIVITY.items():
        entry = op["net"].get(net)
        if entry is None and net in FRONT_END_NETS:
            continue
        if entry is None:
            raise EquationError(f"net {net} is not in the operating point")
        if np.all(entry["swing"] == 0):
            continue
        charge = entry["charge"] + entry["wiring"] * entry["swing"]
        if net in ("early", "late"):
            charge = charge + quantity(op, "circuit", "load") * entry["swing"]
        energies[net] = activity * vdd * charge

    # the node that loses the decision dips and is pulled back by the latch PMOS
    for net in ("op", "on"):
        entry = op["net"][net]
        capacitance = (entry["charge"] + entry["wiring"] * entry["swing"]) / entry["swing"]
        energies[f"{net}_dip"] = 0.5 * vdd * capacitance * quantity(op, "circuit", "dip")

    # a falling gate pulls the drains that a conducting switch holds high, and the switch restores
    # them from VDD: CLK through the reset switches every cycle, REFG and VREF through the input
    # devices, whose gates fall while P and Q are held in reset
    for name in ("reset", "pair"):
        energies[f"{name}_feedthrough"] = vdd * vdd * op["feedthrough"][name]

    energies["leakage"] = vdd * op["leakage"] * PERIOD
    energies["reference"] = vdd * op["reference_current"] * PERIOD

    clock = 0
    for net in CLOCK_NETS:
        if net not in op["net"]:
            continue
        entry = op["net"][net]
        clock = clock + vdd * (entry["charge"] + entry["wiring"] * entry["swing"])
    energies["clock"] = clock
    return energies


# groups that are inverter stages, with a short-circuit term each
INVERTER_STAGES = ("buffer1", "buffer2", "inverter1", "inverter2")
# the specification's input edges, 0-100%
REF_RAMP = 83.333e-12
CLK_RAMP = 50e-12
# a 10-90% time is 80% of a linear ramp's 0-100% time
RAMP_SHARE = 0.8


def stage_loads(op):
    """Load (wiring and the inverter's own part of the next stage) of each inverter stage's output,
    taken from the net charges, so that the stage terms see what the nets see."""
    loads = {}
    # the one-stage form's only buffer stage drives the pair's gate
    first = "refb" if "refb" in op["net"] else "refg"
    for group, net in (("buffer1", first), ("buffer2", "refg"), ("inverter1", "set"), ("inverter2", "setb")):
        if group not in op["stage"]:
            continue
        entry = op["net"][net]
        total = (entry["charge"] + entry["wiring"] * entry["swing"]) / entry["swing"]
        own = op["stage"][group]
        drains = own["cdd_n"] + own["cdd_p"] + (own["junction_n"] + own["junction_p"]) / quantity(op, "circuit", "vdd")
        loads[group] = np.maximum(total - drains, 0.0)
    return loads


def short_circuit_energies(op):
    """Supply energy per decision beyond the net charge (J) of each inverter stage: the Miller
    charge, the exchange with the capacitances to VDD and the crossing charge, from the
    single-stage equation with each stage's input ramp. The REF and CLK buffers both switch
    every cycle, the output inverters of one side only."""
    from enatune.equations import switching

    vdd = quantity(op, "circuit", "vdd")
    loads = stage_loads(op)
    on = op["on"]
    energies = {}

    # buffers: REF through 1 kohm and CLK through the trim resistor keep their source ramps
    for side, ramp in (("ref", REF_RAMP), ("clk", CLK_RAMP)) if "buffer1" in op["stage"] else ():
        first = switching.switching_energy(op["stage"]["buffer1"], ramp, loads["buffer1"], vdd)
        energies[f"buffer1_{side}"] = first["short_circuit_rise"] + first["short_circuit_fall"]
        if "buffer2" not in op["stage"]:
            continue
        rise = switching.switching_energy(op["stage"]["buffer2"], first["output_transition_fall"] / RAMP_SHARE, loads["buffer2"], vdd, edges=("rise",))
        fall = switching.switching_energy(op["stage"]["buffer2"], first["output_transition_rise"] / RAMP_SHARE, loads["buffer2"], vdd, edges=("fall",))
        energies[f"buffer2_{side}"] = rise["short_circuit_rise"] + fall["short_circuit_fall"]

    # the latch output rises through a reset switch and falls through the latch NMOS, the input
    # device and the tail in series
    latch_node = op["net"]["op"]
    capacitance = (latch_node["charge"] + latch_node["wiring"] * latch_node["swing"]) / latch_node["swing"]
    rising = capacitance * vdd / on["reset"]
    falling = capacitance * vdd * (1 / on["latchn"] + 1 / (2 * on["pair"]) + 1 / on["tail"])
    rise = switching.switching_energy(op["stage"]["inverter1"], rising, loads["inverter1"], vdd, edges=("rise",))
    fall = switching.switching_energy(op["stage"]["inverter1"], falling, loads["inverter1"], vdd, edges=("fall",))
    energies["inverter1"] = rise["short_circuit_rise"] + fall["short_circuit_fall"]
    # the losing half turns on its PMOS and turns off its NMOS as the winning output falls
    latch = switching.switching_energy(op["stage"]["latch"], falling, capacitance, vdd, edges=("fall",))
    energies["latch"] = latch["short_circuit_fall"]

    second_rise = switching.switching_energy(op["stage"]["inverter2"], fall["output_transition_fall"] / RAMP_SHARE, loads["inverter2"], vdd, edges=("rise",))
    second_fall = switching.switching_energy(op["stage"]["inverter2"], rise["output_transition_rise"] / RAMP_SHARE, loads["inverter2"], vdd, edges=("fall",))
    energies["inverter2"] = second_rise["short_circuit_rise"] + second_fall["short_circuit_fall"]
    return energies


def energy_fj(op):
    return (sum(net_energies(op).values()) + sum(short_circuit_energies(op).values())) * 1e15


def area_um2(op):
    c = op["sizes"]
    devices = [name[2:] for name in c if name.startswith("w_x")]
    if not devices:
        raise EquationError("the operating point holds no device sizes")
    return sum(c[f"w_{device}"] * c[f"l_{device}"] for device in devices)


def kickback_parts(op):
    """Excursions of the REF pin in mV at the rising clock edge (down, negative) and at the falling
    one (up, positive), from the kickback operating point."""
    from enatune.equations import kickback

    if "kickback" not in op:
        raise EquationError("the operating point was built without the balance level, so it has no kickback quantities")
    return {"down": kickback.rising_v(op["kickback"]) * 1e3, "up": kickback.falling_v(op["kickback"]) * 1e3}


def kickback_mv(op):
    """The specification's kickback: the larger excursion of the REF pin in magnitude, in mV."""
    parts = kickback_parts(op)
    return np.maximum(np.abs(parts["down"]), np.abs(parts["up"]))


def kickback_down_mv(op):
    return kickback_parts(op)["down"]


def kickback_up_mv(op):
    return kickback_parts(op)["up"]


# timing

# REF is placed this far either side of the flip in the clock-to-output testbench (ps)
SKEW_PS = 5.0
# the rppd trim resistor from the kit's res_typ card: sheet resistance (ohm/sq), width added by
# the subcircuit and the model (um), end resistance (ohm um per end), and the temperature
# coefficients of the body and the ends about 27 C
RPPD = {"sheet": 260.0, "width_bias": 0.012, "end": 35.0, "tc1": 170e-6, "tc2": 0.4e-6, "tc_end": -950e-6, "tnom": 27.0}
# the output chain's delay is taken at these latch output ramps (s, 0-100%); the evaluation's
# steps are its span over STEPS_PER_SPAN, and it ends after EVALUATION_STEPS
OUTPUT_RAMPS = (40e-12, 160e-12)
# the CLK path is also integrated with its input ramp this much longer (s), for its slope
TRIM_RAMP_STEP = 10e-12
REGENERATION_SPAN = 8.0
STEPS_PER_SPAN = 200
EVALUATION_STEPS = 400
LOW_MARK = 0.1
# the least imbalance (ps) that the evaluation starts from
IMBALANCE_LEAST_PS = 1e-3
# points of the gate sweep over which a pair device's current is averaged, and Newton and
# bisection rounds of the bias solves
SWEEP_POINTS = 25
NEWTON_ROUNDS = 5
BALANCE_ROUNDS = 24
BALANCE_PASSES = 3
BODY_STEP = 0.05


def trim_resistance(width, length, temp):
    """Resistance (ohm) of an rppd resistor of `width` by `length` um at `temp` C."""
    dt = np.asarray(temp, dtype=float) - RPPD["tnom"]
    body = RPPD["sheet"] * length / (width + RPPD["width_bias"]) * (1 + RPPD["tc1"] * dt + RPPD["tc2"] * dt**2)
    return body + 2 * RPPD["end"] / width * (1 + RPPD["tc_end"] * dt)


def form_of(devices):
    """'buffered', 'one_stage' or 'direct', from the devices of a netlist."""
    if "xmvt" in devices:
        return "direct"
    if "xbr2n" in devices:
        return "buffered"
    if "xbr1n" in devices:
        return "one_stage"
    raise EquationError("the netlist has neither input buffers nor a static reference, so its front end is not one of the three forms")


def device_values(c, tables, device, vgs, vds, vsb):
    """Current, gm and gds (A, S) and capacitances (F) of one device at bias magnitudes; below the
    tables' least VDS the channel is taken as a resistor."""
    table = tables[kind_of(device)]
    least = table.vds[0]
    vds = np.asarray(vds, dtype=float)
    values = table.at_vgs(c[f"l_{device}"], c[f"fw_{device}"], np.clip(vgs, 0, table.vgs[-1]), np.clip(vds, least, table.vds[-1]),
                          np.clip(vsb, 0, table.vsb[-1]))
    width = c[f"w_{device}"]
    share = np.where(vds < least, np.maximum(vds, 0.0) / least, 1.0)
    result = {"id": values["id"] * width * share, "gm": values["gm"] * width * share,
              "gds": np.where(vds < least, values["id"] * width / least, values["gds"] * width),
              "vth": values["vth"], "vdsat": values["vdsat"]}
    for name in ("cgg", "cgs", "cgd", "cdd"):
        result[name] = values[name] * width + values[f"{name}_fixed"]
    return result


def drain_voltage(c, tables, device, current, vgs_of, vsb_of, vdd, start):
    """|VDS| at which `device` carries `current`, by Newton steps from `start`; its |VGS| and VSB
    are functions of that VDS's source level, given by vgs_of and vsb_of."""
    vds = np.asarray(start, dtype=float) + 0 * current
    for _ in range(NEWTON_ROUNDS):
        values = device_values(c, tables, device, vgs_of(vds), vds, vsb_of(vds))
        step = (values["id"] - current) / np.maximum(values["gds"], 1e-12)
        vds = np.clip(vds - step, 1e-5, vdd)
    return vds


def current_share(c, tables, device, vdd, source, drain):
    """Mean of a device's current over a gate ramp from 0 to VDD, over its current at VDD: the
    share that sets where a ramp's charge falls against a step's."""
    sweep = np.linspace(0.0, 1.0, SWEEP_POINTS).reshape((-1,) + (1,) * np.ndim(vdd)) * vdd
    values = device_values(c, tables, device, np.clip(sweep - source, 0, None), drain - source, source)["id"]
    return np.trapezoid(values, axis=0) / (SWEEP_POINTS - 1) / values[-1]


def net_capacitance(charges, net):
    entry = charges[net]
    return (entry["charge"] + entry["wiring"] * entry["swing"]) / entry["swing"]


def evaluation_current(c, tables, gate, vdd):
    """Current (A) of each half of the latch with both pair gates at `gate` and P and Q still high,
    and the tail level: the tail switch and the two pair devices of a side in series."""
    low, high = np.zeros_like(vdd), 0.5 * vdd
    for _ in range(BALANCE_ROUNDS):
        tail = 0.5 * (low + high)
        through_tail = device_values(c, tables, "xmt", vdd, tail, 0.0)["id"]
        through_pair = 2 * device_values(c, tables, "xm1a", gate - tail, vdd - tail, tail)["id"]
        more = through_pair > through_tail
        low = np.where(more, tail, low)
        high = np.where(more, high, tail)
    return 0.5 * device_values(c, tables, "xmt", vdd, 0.5 * (low + high), 0.0)["id"], 0.5 * (low + high)


def balance_point(c, tables, gate, vdd):
    """The latch at its balanced metastable point with both pair gates at `gate`: the level of OP
    and ON, of P and Q and of the tail (V) and the current of each half (A). OP is found by
    bisection on the PMOS against the NMOS current, and the tail and P by Newton steps on the
    tail switch and the pair for that current, repeated BALANCE_PASSES times."""
    tail = np.zeros_like(vdd)
    source = np.zeros_like(vdd)
    for _ in range(BALANCE_PASSES):
        low, high = source.copy(), vdd.copy()
        for _ in range(BALANCE_ROUNDS):
            level = 0.5 * (low + high)
            pmos = device_values(c, tables, "xm5", vdd - level, vdd - level, 0.0)["id"]
            nmos = device_values(c, tables, "xm3", level - source, level - source, source)["id"]
            higher = pmos > nmos
            low = np.where(higher, level, low)
            high = np.where(higher, high, level)
        level = 0.5 * (low + high)
        current = device_values(c, tables, "xm5", vdd - level, vdd - level, 0.0)["id"]
        tail = drain_voltage(c, tables, "xmt", 2 * current, lambda _: vdd, lambda _: 0.0, vdd, np.maximum(tail, 0.01))
        drop = drain_voltage(c, tables, "xm1a", 0.5 * current, lambda _: gate - tail, lambda _: tail, vdd,
                             np.maximum(source - tail, 0.01))
        source = np.minimum(tail + drop, level)
    return {"level": level, "p": source, "tail": tail, "current": current}


def inverter_level(c, tables, nmos, pmos, vin, vdd):
    """Output level (V) of an inverter whose input is held at `vin`, by bisection on its currents."""
    low, high = np.zeros_like(vdd), vdd.copy()
    for _ in range(BALANCE_ROUNDS):
        level = 0.5 * (low + high)
        pull_down = device_values(c, tables, nmos, vin, level, 0.0)["id"]
        pull_up = device_values(c, tables, pmos, vdd - vin, vdd - level, 0.0)["id"]
        higher = pull_up > pull_down
        low = np.where(higher, level, low)
        high = np.where(higher, high, level)
    return 0.5 * (low + high)


def regeneration(c, tables, junction_charge, corner, vdd, gate, wiring):
    """Time constant (s) of the latch's differential growth at its balance point. One half is three
    nodes, OP, P and the first output inverter's output SET, with ON, Q and RESET mirrored; the
    growth rate is the largest eigenvalue of the capacitance matrix's inverse times the
    conductances. The inverter sits near its switching point there, so its gate-drain
    capacitance is multiplied by a gain that its own output node limits."""
    point = balance_point(c, tables, gate, vdd)
    level, source, tail = point["level"], point["p"], point["tail"]
    nmos = device_values(c, tables, "xm3", level - source, level - source, source)
    pmos = device_values(c, tables, "xm5", vdd - level, vdd - level, 0.0)
    across = device_values(c, tables, "xm4", level - source, level - source, source)
    across_p = device_values(c, tables, "xm6", vdd - level, vdd - level, 0.0)
    pair = device_values(c, tables, "xm1a", gate - tail, source - tail, tail)
    reset = device_values(c, tables, "xm7", 0.0, vdd - level, 0.0)
    reset_p = device_values(c, tables, "xm9", 0.0, vdd - source, 0.0)
    out = inverter_level(c, tables, "xmia", "xmib", level, vdd)
    inverter_n = device_values(c, tables, "xmia", level, out, 0.0)
    inverter_p = device_values(c, tables, "xmib", vdd - level, vdd - out, 0.0)
    next_n = device_values(c, tables, "xmie", out, 0.5 * vdd, 0.0)
    next_p = device_values(c, tables, "xmif", vdd - out, 0.5 * vdd, 0.0)

    def junction(kind, device, bias, side="drain"):
        return junction_charge(kind, c[f"fw_{device}"], c[f"ng_{device}"], np.maximum(bias - 0.05, 0.0), bias + 0.05, corner, side) / 0.1

    # OP: the drains on it, the gates of the other half and of the inverter; the four gate-drain
    # capacitances between OP and ON count twice in the differential mode
    between = nmos["cgd"] + across["cgd"] + pmos["cgd"] + across_p["cgd"]
    output = (nmos["cdd"] + pmos["cdd"] + reset["cdd"] + across["cgg"] + across_p["cgg"] + between
              + inverter_n["cgg"] + inverter_p["cgg"]
              + junction(kit.NMOS, "xm3", level) + junction(kit.PMOS, "xm5", vdd - level) + junction(kit.PMOS, "xm7", vdd - level)
              + wiring.get("op", 0.0))
    # P: the two pair drains, the latch NMOS's source, the reset switch's drain
    node_p = (2 * pair["cdd"] + nmos["cgs"] + reset_p["cdd"] + 2 * junction(kit.NMOS, "xm1a", source)
              + junction(kit.NMOS, "xm3", source, "source") + junction(kit.PMOS, "xm9", vdd - source) + wiring.get("p", 0.0))
    # SET: the inverter's drains and the next inverter's gates
    node_set = (inverter_n["cdd"] + inverter_p["cdd"] + next_n["cgg"] + next_p["cgg"] + junction(kit.NMOS, "xmia", out)
                + junction(kit.PMOS, "xmib", vdd - out) + wiring.get("set", 0.0))
    miller = inverter_n["cgd"] + inverter_p["cgd"]

    # body transconductance of the latch NMOS from a step of VSB in the tables
    raised = device_values(c, tables, "xm3", level - source, level - source, source + BODY_STEP)
    gm_b = np.maximum(nmos["id"] - raised["id"], 0.0) / BODY_STEP

    # small-signal half circuit: v1 at OP, v2 at P, v3 at SET, with ON at -v1
    zero = np.zeros_like(output)
    conductance = np.stack([
        np.stack([pmos["gm"] - pmos["gds"] + nmos["gm"] - nmos["gds"] - reset["gds"], nmos["gm"] + nmos["gds"] + gm_b, zero], -1),
        np.stack([nmos["gds"] - nmos["gm"], -(nmos["gm"] + nmos["gds"] + gm_b + 2 * pair["gds"] + reset_p["gds"]), zero], -1),
        np.stack([-(inverter_n["gm"] + inverter_p["gm"]), zero, -(inverter_n["gds"] + inverter_p["gds"])], -1),
    ], -2)
    capacitance = np.stack([
        np.stack([output, zero, -miller], -1),
        np.stack([zero, node_p, zero], -1),
        np.stack([-miller, zero, node_set], -1),
    ], -2)
    rates = np.linalg.eigvals(np.linalg.solve(capacitance, conductance))
    rate = np.max(np.real(rates), axis=-1)
    tau = np.where(rate > 0, 1 / np.where(rate > 0, rate, 1.0), np.inf)
    return {"tau": tau, "output": output, "node_p": node_p, "node_set": node_set, **point}


def stage_path(stages, ramp, loads, vdd, rising):
    """Delay (s) through inverter stages in series from an input ramp (s, 0-100%), and the ramp of
    the last output, from the single-stage equation; stages are stage_quantities, and loads the
    nets' capacitances (F), of which each stage's own drains are taken out. A stage passes on the
    slope of its output about 50%, where the next stage switches, since the 10-90% time holds
    the slow tails that the next stage's gate-drain capacitance gives its input."""
    from enatune.equations import switching

    delay = 0.0
    for stage, load in zip(stages, loads):
        own = stage["cdd_n"] + stage["cdd_p"] + (stage["junction_n"] + stage["junction_p"]) / vdd
        name = "rise" if rising else "fall"
        edge = switching.switching_energy(stage, ramp, np.maximum(load - own, 0.0), vdd, edges=(name,))
        delay = delay + edge[f"delay_{name}"]
        ramp = edge[f"slope_ramp_{name}"]
        rising = not rising
    return delay, ramp


def timing_point(sizes, corner, vdd=kit.VDD, cache=None, path=NETLIST, wiring=None, junctions=None):
    """The quantities that the regeneration, clock-to-output and aperture equations read, for one
    corner, vectorised over candidates. wiring maps a net (lower case) to its wiring capacitance
    in F; none is schematic."""
    setup = prepare(sizes, corner, vdd, cache, junctions, path, wiring)
    cache, junction_cache, process, temp = setup["cache"], setup["junctions"], setup["process"], setup["temp"]
    devices, c, shape, supply, tables, charges = (setup[name] for name in ("devices", "c", "shape", "supply", "tables", "charges"))
    junction_charge, reference, wiring = setup["junction_charge"], setup["reference"], setup["wiring"]
    form = form_of(devices)
    load = {net: net_capacitance(charges, net) for net, entry in charges.items() if np.all(entry["swing"] > 0)}
    load["early"] = load["early"] + LOAD
    load["late"] = load["late"] + LOAD

    from enatune.equations import switching

    def stage(group):
        sizes_of = {"fwn": c[f"fwn_{group}"], "fwp": c[f"fwp_{group}"], "fingers": c[f"ng_{group}"], "length": c[f"l_{group}"]}
        return switching.stage_quantities(sizes_of, (process, temp), vdd=float(vdd), cache=cache, junctions=junction_cache)

    # front end: each pair gate's 50% time after its pin's 50% point, and its ramp
    clock_chain = None
    if form == "direct":
        gates = {"ref": (np.zeros(shape), np.full(shape, REF_RAMP)), "clk": (np.zeros(shape), np.full(shape, REF_RAMP))}
        level = reference
        rising = True
    else:
        chain = [stage("buffer1"), stage("buffer2")] if form == "buffered" else [stage("buffer1")]
        ref_loads = [load["refb"], load["refg"]] if form == "buffered" else [load["refg"]]
        clock_loads = [load["clkb"], load["vref"]] if form == "buffered" else [load["vref"]]
        ref_delay, ref_ramp = stage_path(chain, REF_RAMP, ref_loads, supply, True)
        # the trim resistor and CLKR's capacitance delay the clock edge by their product and
        # slow its ramp by their 10-90% time
        rc = trim_resistance(c["w_trim"], c["l_trim"], temp) * load["clkr"]
        ramp = np.hypot(CLK_RAMP, 2.2 * rc / RAMP_SHARE)
        clock_delay, clock_ramp = stage_path(chain, ramp, clock_loads, supply, True)
        # a second ramp gives the path's slope in its input ramp, so that the trim can be moved
        # without integrating the stages again
        wider = ramp + TRIM_RAMP_STEP
        wider_delay, wider_ramp = stage_path(chain, wider, clock_loads, supply, True)
        clock_chain = {"ramp": ramp, "delay": clock_delay, "out": clock_ramp,
                       "delay_slope": (wider_delay - clock_delay) / TRIM_RAMP_STEP, "out_slope": (wider_ramp - clock_ramp) / TRIM_RAMP_STEP}
        gates = {"ref": (ref_delay, ref_ramp), "clk": (rc + clock_delay, clock_ramp)}
        level = supply
        rising = form == "buffered"

    # the tail switch's clock edge and the pair's current share over a gate ramp
    tail_share = current_share(c, tables, "xmt", supply, 0.0, 0.5 * supply)
    current, tail_level = evaluation_current(c, tables, supply if form != "direct" else reference, supply)
    pair_share = current_share(c, tables, "xm1a", supply, tail_level, supply)

    # regeneration at the balance with both pair gates at their level after the edges
    regen = regeneration(c, tables, junction_charge, (process, temp), supply, level if form != "one_stage" else np.zeros(shape), wiring)

    # P and Q fall alone until the latch NMOS conducts, and the direct form's imbalance builds then
    latch_n = device_values(c, tables, "xm3", supply, 0.5 * supply, 0.0)
    sampling = load["p"] * latch_n["vth"] / current
    gm_pair = 2 * device_values(c, tables, "xm1a", level - tail_level, supply - tail_level, tail_level)["gm"]
    # once P and Q are low the pair and the tail switch conduct in triode, as resistors in series,
    # the tail's shared by the two halves
    least = tables[kit.NMOS].vds[0]
    stack_resistance = (least / (2 * device_values(c, tables, "xm1a", level, least, 0.0)["id"])
                        + 2 * least / device_values(c, tables, "xmt", supply, least, 0.0)["id"])

    # output chain: the falling latch output through the two inverters, then the NAND2's PMOS;
    # its delay is affine in the latch output's ramp, so it is taken at two ramps
    chain = [stage("inverter1"), stage("inverter2"), stage("sr")]
    loads = [load["set"], load["setb"], load["early"]]
    output_delay = [stage_path(chain, np.full(shape, ramp), loads, supply, False)[0] for ramp in OUTPUT_RAMPS]
    return {
        "form": form, "vdd": supply, "gates": gates, "gate_rising": rising, "reference": reference, "gate_level": level,
        "tail_share": tail_share, "pair_share": pair_share, "current": current, "tail_level": tail_level,
        "sampling": sampling, "gm_pair": gm_pair, "capacitance": load["p"] + load["op"], "tau": regen["tau"],
        "stack_resistance": stack_resistance, "output_delay": output_delay, "regen": regen, "load": load,
        "circuit": c, "tables": tables, "clock_chain": clock_chain, "temp": temp, "latch_n_vth": latch_n["vth"],
        "junction_charge": junction_charge, "corner": (process, temp), "wiring": wiring,
    }


def evaluation(tp, start):
    """The latch's evaluation from REF's imbalance `start` (V on the latch nodes), integrated in
    EVALUATION_STEPS steps. P and Q share one level, which the pair and tail discharge (their
    saturated current, or in triode a resistor) and the latch NMOS recharges. OP and ON share
    another, which the latch NMOS discharges against the latch PMOS. Their difference grows with
    the balance point's time constant. Returns the time (s) at which the falling output crosses
    half the supply and its 0-100% equivalent ramp (s) from its fall from 50% to 10%, over which
    the first output inverter switches."""
    c, tables, vdd = tp["circuit"], tp["tables"], tp["vdd"]
    node_p, node_o = tp["load"]["p"], tp["load"]["op"]
    half = 0.5 * vdd
    # the steps span the discharge's time scale C VDD / I and a regeneration of several time
    # constants, so that a slow latch still falls within them
    # a latch that does not regenerate (an infinite time constant) is stepped over the discharge
    # alone, and its difference stays where it started
    regenerating = np.isfinite(tp["tau"]) & (tp["tau"] > 0)
    tau = np.where(regenerating, tp["tau"], np.inf)
    step = ((node_p + node_o) * vdd / tp["current"] + REGENERATION_SPAN * np.where(regenerating, tau, 0.0)) / STEPS_PER_SPAN
    p, o = vdd.copy(), vdd.copy()
    difference = np.asarray(start, dtype=float) + 0 * vdd
    time = np.zeros_like(vdd)
    crossing = np.full(vdd.shape, np.nan)
    low = np.full(vdd.shape, np.nan)
    for _ in range(EVALUATION_STEPS):
        nmos = device_values(c, tables, "xm3", o - p, o - p, p)
        pmos = device_values(c, tables, "xm5", vdd - o, vdd - o, 0.0)
        stack = np.minimum(tp["current"], p / tp["stack_resistance"])
        p_next = np.clip(p + step * (nmos["id"] - stack) / node_p, 0.0, vdd)
        o_next = np.clip(o + step * (pmos["id"] - nmos["id"]) / node_o, 0.0, vdd)
        difference_next = difference * np.exp(np.minimum(step / tau, 50.0))
        falling, falling_next = o - 0.5 * difference, o_next - 0.5 * difference_next
        for mark, store in ((half, crossing), (LOW_MARK * vdd, low)):
            passed = np.isnan(store) & (falling > mark) & (falling_next <= mark)
            share = np.where(passed, (falling - mark) / np.where(passed, falling - falling_next, 1.0), 0.0)
            store[passed] = (time + share * step)[passed]
        p, o, difference, time = p_next, o_next, difference_next, time + step
        if not np.any(np.isnan(low)):
            break
    # an output that has not fallen to LOW_MARK within the steps has not decided, and its times
    # are infinite
    undecided = np.isnan(low) | np.isnan(crossing)
    crossing = np.where(undecided, np.inf, crossing)
    return crossing, np.where(undecided, np.inf, (low - crossing) / (0.5 - LOW_MARK))


# the trim of each form: the CLK path's resistor, or the upper PMOS of the direct form's reference
TRIMS = {"buffered": "l_trim", "one_stage": "l_trim", "direct": "l_reference_top"}


def retrimmed(tp, length, regenerate=True):
    """The timing point with the form's trim set to `length` (um) without integrating the stages
    again: the CLK path's delay and output ramp are affine in its input ramp, and the direct
    form's reference level, evaluation current and balance point are solved again from the
    tables (the balance point only with regenerate)."""
    c = dict(tp["circuit"])
    vdd = tp["vdd"]
    length = np.broadcast_to(np.asarray(length, dtype=float), vdd.shape)
    result = dict(tp)
    if tp["form"] != "direct":
        chain = tp["clock_chain"]
        rc = trim_resistance(c["w_trim"], length, tp["temp"]) * tp["load"]["clkr"]
        shift = np.hypot(CLK_RAMP, 2.2 * rc / RAMP_SHARE) - chain["ramp"]
        delay = chain["delay"] + chain["delay_slope"] * shift
        result["gates"] = dict(tp["gates"], clk=(rc + delay, chain["out"] + chain["out_slope"] * shift))
        result["circuit"] = c | {"l_trim": length}
        return result

    tables = tp["tables"]
    c["l_reference_top"] = length
    c["l_xmvt"] = length
    reference, _ = reference_level(c, tables, vdd)
    current, tail_level = evaluation_current(c, tables, reference, vdd)
    sampling = tp["load"]["p"] * tp["latch_n_vth"] / current
    result.update({
        "circuit": c, "reference": reference, "gate_level": reference, "current": current, "tail_level": tail_level,
        "sampling": sampling,
        "gm_pair": 2 * device_values(c, tables, "xm1a", reference - tail_level, vdd - tail_level, tail_level)["gm"],
    })
    if regenerate:
        regen = regeneration(c, tables, tp["junction_charge"], tp["corner"], vdd, reference, tp["wiring"])
        result.update({"regen": regen, "tau": regen["tau"]})
    return result


def regen_tau_ps(tp):
    return np.asarray(tp["tau"]) * 1e12


def flip_ps(tp):
    """The nominal flip skew at the pins (ps). With both pair gates driven by edges it is the CLK
    path's delay less the REF path's, moved by the two gates' unequal ramps, since a ramp's
    current falls later than a step's by its length times (1/2 - share). With a static
    reference, REF is compared with that level in the middle of the time in which P and Q fall
    alone, before the latch NMOS conducts, because the difference that the pair leaves there is
    what the latch then amplifies."""
    vdd = tp["vdd"]
    if tp["form"] == "direct":
        start = (0.5 - tp["tail_share"]) * CLK_RAMP
        return (start + 0.5 * tp["sampling"] - (tp["reference"] - 0.5 * vdd) / vdd * REF_RAMP) * 1e12
    ref_delay, ref_ramp = tp["gates"]["ref"]
    clock_delay, clock_ramp = tp["gates"]["clk"]
    sign = 1.0 if tp["gate_rising"] else -1.0
    return (clock_delay - ref_delay + sign * (tp["pair_share"] - 0.5) * (ref_ramp - clock_ramp)) * 1e12


def evaluation_start(tp):
    """Time (s) after the CLK pin's 50% point at which the pair's current starts as a step would."""
    if tp["form"] == "direct" or not tp["gate_rising"]:
        return (0.5 - tp["tail_share"]) * CLK_RAMP
    clock_delay, clock_ramp = tp["gates"]["clk"]
    return clock_delay + (0.5 - tp["pair_share"]) * clock_ramp


def initial_imbalance(tp, imbalance_ps):
    """Differential voltage (V) on the latch nodes when it starts to regenerate, from REF's lead
    or lag over the flip (ps): a step's current lead for gates driven by edges, the pair's gm
    times REF's slope over the time in which P and Q fall alone for a static reference."""
    seconds = np.asarray(imbalance_ps, dtype=float) * 1e-12
    if tp["form"] == "direct":
        charge = tp["gm_pair"] * tp["vdd"] / REF_RAMP * seconds * tp["sampling"]
    else:
        charge = tp["current"] * seconds
    return charge / tp["capacitance"]


def output_delay(tp, ramp):
    """Delay (s) of the output inverters and the SR latch for a latch output ramp (s, 0-100%),
    between the two ramps at which the chain was evaluated."""
    low, high = OUTPUT_RAMPS
    first, second = tp["output_delay"]
    return first + (second - first) * (ramp - low) / (high - low)


def clk_to_q_ps(tp, centre_ps=0.0, skew_ps=SKEW_PS):
    """Clock-to-output (ps) with REF at centre - skew ("early") and centre + skew ("late") at the
    pins: the start of evaluation, the evaluation from the imbalance that the skew leaves over
    the candidate's own flip until the falling latch output crosses half the supply, and the
    output inverters and SR latch. Where REF falls on the wrong side of the flip the output is
    wrong, and where the latch has not decided within the evaluation's steps it is late; both
    figures are infinite."""
    flip = flip_ps(tp)
    result = {}
    for name, imbalance in (("early", flip - (centre_ps - skew_ps)), ("late", (centre_ps + skew_ps) - flip)):
        start = initial_imbalance(tp, np.maximum(np.abs(imbalance), IMBALANCE_LEAST_PS))
        crossing, ramp = evaluation(tp, start)
        decided = np.isfinite(crossing) & (imbalance > 0)
        total = evaluation_start(tp) + np.where(decided, crossing + output_delay(tp, np.where(decided, ramp, OUTPUT_RAMPS[0])), 0.0)
        result[name] = np.where(decided, total * 1e12, np.inf)
    return result


def worst_over_corners(values, magnitude=False):
    """The worst of {corner: array} per candidate, the largest value or, with magnitude, the
    largest in magnitude with its sign kept, and the corner that gave it."""
    if not values:
        raise EquationError("no corner to take the worst of")
    names = list(values)
    stacked = np.stack([np.asarray(values[name], dtype=float) for name in names])
    if np.any(np.isnan(stacked)):
        raise EquationError(f"a corner's value is not a number: {', '.join(name for name, row in zip(names, stacked) if np.any(np.isnan(row)))}")
    index = np.argmax(np.abs(stacked) if magnitude else stacked, axis=0)
    worst = np.take_along_axis(stacked, index[None], axis=0)[0]
    return worst, np.asarray(names)[index]


def aperture_over_corners(sizes, corners, cache=None, path=NETLIST, wiring=None, junctions=None):
    """The nominal flip (ps) at each corner, {name: array}, and the one furthest from zero with
    its corner; corners maps a name to (process, temp) or a corner of the limits file."""
    flips = {}
    for name, corner in corners.items():
        vdd = corner["vdd"] if isinstance(corner, dict) else kit.VDD
        flips[name] = flip_ps(timing_point(sizes, corner, vdd=vdd, cache=cache, path=path, wiring=wiring, junctions=junctions))
    worst, where = worst_over_corners(flips, magnitude=True)
    return flips, worst, where
