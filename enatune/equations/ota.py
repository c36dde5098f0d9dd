"""Two-stage Miller OTA (designs/ota): its operating point from the gm/ID tables, and one equation
per metric in the devices' .op quantities.

Devices follow the netlist: M0 and M1 the NMOS input pair (M1 drives the first-stage output Y),
M2 and M3 the PMOS mirror load (M2 the diode), M4 the reference diode, M5 the tail, M6 the
second-stage sink and M7 the PMOS second stage.
"""

import math

import numpy as np

from enatune import kit, lut
from enatune.equations import EquationError, netlist_defaults, parameter, quantity

DEVICES = {
    "m0": (kit.NMOS, "pair", "ng_pair"),
    "m1": (kit.NMOS, "pair", "ng_pair"),
    "m2": (kit.PMOS, "load", "ng_load"),
    "m3": (kit.PMOS, "load", "ng_load"),
    "m4": (kit.NMOS, "bias", "ng_ref"),
    "m5": (kit.NMOS, "bias", "ng_tail"),
    "m6": (kit.NMOS, "bias", "ng_sink"),
    "m7": (kit.PMOS, "drive", "ng_drive"),
}
GROUPS = ("pair", "load", "bias", "drive")
FINGER_GROUPS = {fingers: group for _, group, fingers in DEVICES.values()}
GROUP_TYPES = {group: kind for kind, group, _ in DEVICES.values()}
SIZES = (
    "l_pair", "fw_pair", "ng_pair",
    "l_load", "fw_load", "ng_load",
    "l_bias", "fw_bias", "ng_ref", "ng_tail", "ng_sink",
    "l_drive", "fw_drive", "ng_drive",
    "cc_side",
)
BENCH = ("vdd", "vcm", "ibias", "cl", "low", "high")

# the tail node is found by halving its interval; 32 rounds narrow it to well under a microvolt
ROUNDS = 32
TOLERANCE = 1e-6


# operating point

def circuit(sizes, bench):
    """Sizes and bench values as float arrays, with each device's W and L in um and Cc in F."""
    values = {}
    for name in SIZES:
        values[name] = parameter(sizes, name)
    for name in BENCH:
        values[name] = parameter(bench, name)
    for name in FINGER_GROUPS:
        if np.any(values[name] != np.round(values[name])):
            raise EquationError(f"finger count {name} is not a whole number: {values[name]}")
    for device, (_, group, fingers) in DEVICES.items():
        values[f"w_{device}"] = values[fingers] * values[f"fw_{group}"]
        values[f"l_{device}"] = values[f"l_{group}"]
    values["cc"] = kit.mim_capacitance(values["cc_side"], values["cc_side"])
    return values


def operating_point(sizes, bench, corner, cache=None):
    """.op quantities of every device, from the tables of `corner` (process, temp).

    The bench holds the output at vcm through its dc loop, so M6 and M7 are solved at that output,
    and the input pair shares the tail current equally. Returns (op, inside): op maps a device to
    its quantities (A, S, F, V; sizes in um), and inside is False for a candidate whose bias left the
    tables or whose tail node did not settle.
    """
    cache = cache or lut.Cache(progress=False)
    process, temp = lut.corner_parts(corner)
    nmos = cache.table(kit.NMOS, process, temp)
    pmos = cache.table(kit.PMOS, process, temp)
    c = circuit(sizes, bench)
    shape = np.broadcast(*[np.asarray(value) for value in c.values()]).shape
    c = {key: np.broadcast_to(value, shape).astype(float) for key, value in c.items()}
    vdd, vcm, vout = c["vdd"], c["vcm"], c["vcm"]
    inside = np.ones(shape, dtype=bool)

    def size(device, table, current, vds, vsb, diode=False):
        group = DEVICES[device][1]
        return table.at_current(c[f"l_{group}"], c[f"fw_{group}"], current / c[f"w_{device}"], vds, vsb, diode=diode)

    def bias(device, table, vgs, vds, vsb):
        group = DEVICES[device][1]
        (low_vds, high_vds), (low_vsb, high_vsb) = (table.vds[0], table.vds[-1]), (table.vsb[0], table.vsb[-1])
        within = (vds >= low_vds) & (vds <= high_vds) & (vsb >= low_vsb) & (vsb <= high_vsb)
        values = table.at_vgs(c[f"l_{group}"], c[f"fw_{group}"], vgs, np.clip(vds, low_vds, high_vds), np.clip(vsb, low_vsb, high_vsb))
        values["inside"] = within
        return values

    def tail_node(gate, share):
        """M5 and the tail voltage at which M5's current, `share` of it through one input, gives
        that input a VGS (with its body effect) that puts its source there; by bisection."""
        low = np.zeros(shape)
        high = gate.copy()
        for _ in range(ROUNDS):
            tail_v = 0.5 * (low + high)
            tail = bias("m5", nmos, vgs_bias, tail_v, 0.0)["id"] * c["w_m5"]
            pair = size("m1", nmos, share * tail, first_stage - tail_v, tail_v)
            higher = gate - pair["vgs"] > tail_v
            low = np.where(higher, tail_v, low)
            high = np.where(higher, high, tail_v)
        tail_v = 0.5 * (low + high)
        return bias("m5", nmos, vgs_bias, tail_v, 0.0), tail_v, high - low

    # reference diode, sink and second stage
    m4 = size("m4", nmos, c["ibias"], 0.0, 0.0, diode=True)
    vgs_bias = m4["vgs"]
    m6 = bias("m6", nmos, vgs_bias, vout, 0.0)
    sink = m6["id"] * c["w_m6"]
    m7 = size("m7", pmos, sink, vdd - vout, 0.0)
    first_stage = vdd - m7["vgs"]

    # tail node, input pair and mirror
    m5, tail_v, spread = tail_node(vcm, 0.5)
    inside &= spread < TOLERANCE
    tail = m5["id"] * c["w_m5"]
    m1 = size("m1", nmos, tail / 2, first_stage - tail_v, tail_v)
    m2 = size("m2", pmos, tail / 2, 0.0, 0.0, diode=True)
    mirror_v = vdd - m2["vgs"]
    m0 = size("m0", nmos, tail / 2, mirror_v - tail_v, tail_v)
    m3 = size("m3", pmos, tail / 2, vdd - first_stage, 0.0)

    # tail current while the pair slews, as the output crosses the middle of the step. On a rising
    # step the conducting gate is the input, at the high level; on a falling step it is the output
    m5_rise, rise_v, _ = tail_node(c["high"], 1.0)
    m5_fall, fall_v, _ = tail_node(0.5 * (c["high"] + c["low"]), 1.0)

    states = {
        "m0": (m0, mirror_v - tail_v, tail_v),
        "m1": (m1, first_stage - tail_v, tail_v),
        "m2": (m2, m2["vgs"], 0.0),
        "m3": (m3, vdd - first_stage, 0.0),
        "m4": (m4, vgs_bias, 0.0),
        "m5": (m5, tail_v, 0.0),
        "m6": (m6, vout, 0.0),
        "m7": (m7, vdd - vout, 0.0),
        "m5_rise": (m5_rise, rise_v, 0.0),
        "m5_fall": (m5_fall, fall_v, 0.0),
    }
    op = {}
    for device, (values, vds, vsb) in states.items():
        name = device.split("_")[0]
        width = c[f"w_{name}"]
        entry = {key: values[key] * width for key in ("id", "gm", "gds")}
        for key in lut.GATE_CAPACITANCES:
            entry[key] = values[key] * width + values[f"{key}_fixed"]
        entry.update(
            vgs=values["vgs"], vds=np.broadcast_to(vds, shape).astype(float), vsb=np.broadcast_to(vsb, shape).astype(float),
            vdsat=values["vdsat"], vth=values["vth"], w=width, l=c[f"l_{name}"],
        )
        inside &= values["inside"]
        op[device] = entry
    op["circuit"] = {key: c[key] for key in ("vdd", "ibias", "cl", "cc")}
    return op, inside


def saturation_margin(op):
    """Least |VDS| - VDSAT over the devices that are not diodes, in V."""
    margins = [quantity(op, device, "vds", positive=False) - quantity(op, device, "vdsat") for device in ("m0", "m1", "m3", "m5", "m6", "m7")]
    return np.min(np.stack(margins), axis=0)


def select(op, index):
    """The .op quantities of the candidates at `index`."""
    return {device: {key: np.asarray(value)[index] for key, value in values.items()} for device, values in op.items()}


# small-signal model

def stage_gains(op):
    gm1, gds1, gds3 = (quantity(op, device, name) for device, name in (("m1", "gm"), ("m1", "gds"), ("m3", "gds")))
    gm7, gds6, gds7 = (quantity(op, device, name) for device, name in (("m7", "gm"), ("m6", "gds"), ("m7", "gds")))
    return gm1 / (gds1 + gds3), gm7 / (gds6 + gds7)


def node_capacitances(op):
    """Capacitance at the first-stage output, at the output, across the two, and at the mirror node, in F.
    Drain junctions are not in the tables and are left out."""
    cl = quantity(op, "circuit", "cl")
    cc = quantity(op, "circuit", "cc")
    cgd7 = quantity(op, "m7", "cgd")
    first = quantity(op, "m1", "cdd") + quantity(op, "m3", "cdd") + quantity(op, "m7", "cgg") - cgd7
    output = cl + quantity(op, "m6", "cdd") + quantity(op, "m7", "cdd") - cgd7
    mirror = quantity(op, "m2", "cgg") + quantity(op, "m3", "cgg") + quantity(op, "m2", "cdd") + quantity(op, "m0", "cdd")
    return first, output, cc + cgd7, mirror


def poles(op):
    """Dominant and second pole, right-half-plane zero and mirror pole, in rad/s."""
    gain1, gain2 = stage_gains(op)
    r1 = gain1 / quantity(op, "m1", "gm")
    r2 = gain2 / quantity(op, "m7", "gm")
    gm7 = quantity(op, "m7", "gm")
    first, output, miller, mirror = node_capacitances(op)
    dominant = 1 / (r1 * (first + miller * (1 + gm7 * r2)) + r2 * (output + miller))
    second = gm7 * miller / (first * output + miller * (first + output))
    zero = gm7 / miller
    mirror_pole = quantity(op, "m2", "gm") / mirror
    return dominant, second, zero, mirror_pole


def magnitude(op, omega):
    gain1, gain2 = stage_gains(op)
    dominant, second, zero, mirror_pole = poles(op)
    numerator = (1 + (omega / zero) ** 2) * (1 + (omega / (2 * mirror_pole)) ** 2)
    denominator = (1 + (omega / dominant) ** 2) * (1 + (omega / second) ** 2) * (1 + (omega / mirror_pole) ** 2)
    return gain1 * gain2 * np.sqrt(numerator / denominator)


def unity_omega(op, steps=80):
    """The angular frequency at which the model's gain falls to one, by bisection in log frequency."""
    dominant = poles(op)[0]
    low = np.log(dominant)
    high = np.log(dominant) + np.log(1e9)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = magnitude(op, np.exp(middle)) > 1
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return np.exp(0.5 * (low + high))


# metrics

def dc_gain_db(op):
    gain1, gain2 = stage_gains(op)
    return 20 * np.log10(gain1 * gain2)


def bandwidth_hz(op):
    return poles(op)[0] / (2 * math.pi)


def ugf_hz(op):
    return unity_omega(op) / (2 * math.pi)


def phase_margin_deg(op):
    omega = unity_omega(op)
    dominant, second, zero, mirror_pole = poles(op)
    lag = np.arctan(omega / dominant) + np.arctan(omega / second) + np.arctan(omega / zero)
    lag += np.arctan(omega / mirror_pole) - np.arctan(omega / (2 * mirror_pole))
    return 180 - np.degrees(lag)


def slew_loads(op):
    """Capacitance that the first stage's current and the sink's current each charge per volt of
    output, in F; the first-stage output moves by the output step over the second stage's gain."""
    gain2 = stage_gains(op)[1]
    first, output, miller, _ = node_capacitances(op)
    return miller * (1 + 1 / gain2) + first / gain2, output + miller * (1 + 1 / gain2)


def slew_rise_v_us(op):
    load, _ = slew_loads(op)
    return quantity(op, "m5_rise", "id") / load * 1e-6


def slew_fall_v_us(op):
    load, output = slew_loads(op)

    # the tail node follows the output down, so the tail's drain and the idle input's gate-source
    # capacitance give up charge that M5 would otherwise draw through the conducting input
    tail = quantity(op, "m5", "cdd") + quantity(op, "m1", "cgs")
    first_stage = quantity(op, "m5_fall", "id") / (load + tail)
    sink = quantity(op, "m6", "id") / output
    return np.minimum(first_stage, sink) * 1e-6


def power_w(op):
    vdd = quantity(op, "circuit", "vdd")
    return vdd * (quantity(op, "circuit", "ibias") + quantity(op, "m5", "id") + quantity(op, "m6", "id"))


def area_um2(op):
    return sum(quantity(op, device, "w") * quantity(op, device, "l") for device in DEVICES)


# sizes

def netlist_sizes(path):
    """The default sizes on the .subckt line of the OTA's netlist, in um and whole fingers."""
    return netlist_defaults(path, "ota2s", SIZES)


# bias guesses for sizing, |VDS| and VSB in V; the operating point is solved afterwards
SIZING_BIAS = {"pair": (0.3, 0.3), "load": (0.5, 0.0), "bias": (0.35, 0.0), "drive": (0.45, 0.0)}


def miller_side(capacitance):
    """Side in um of a square MIM plate of the given capacitance, on the kit's grid."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not capacitance > 0 or not math.isfinite(capacitance):
        raise EquationError(f"a Miller capacitance must be a positive number of farads, not {capacitance!r}")
    edge = 4 * kit.MIM_EDGE
    side = (-edge + math.sqrt(edge**2 + 4 * kit.MIM_AREA * capacitance)) / (2 * kit.MIM_AREA)
    side = round(side / kit.GRID) * kit.GRID
    if side < kit.MIM_MIN:
        raise EquationError(f"a Miller capacitor of {capacitance * 1e15:.1f} fF is below the least MIM plate ({kit.MIM_MIN:g} um)")
    return round(side, 4)


def size_profile(profile, corner, cache=None):
    """Sizes of one gm/ID profile: each group's width from its current density in the tables at
    its gm/ID, L and finger width, rounded to whole fingers."""
    cache = cache or lut.Cache(progress=False)
    process, temp = lut.corner_parts(corner)
    currents = {
        "ng_pair": profile["tail_current"] / 2,
        "ng_load": profile["tail_current"] / 2,
        "ng_ref": profile["reference_current"],
        "ng_tail": profile["tail_current"],
        "ng_sink": profile["sink_current"],
        "ng_drive": profile["sink_current"],
    }
    sizes = {}
    for group in GROUPS:
        length = float(profile["length"][group])
        finger = float(profile["finger_width"][group])
        vds, vsb = SIZING_BIAS[group]
        density = lut.lookup(GROUP_TYPES[group], length, finger, float(profile["gm_id"][group]), vds, vsb, (process, temp), cache=cache)["id"]
        sizes[f"l_{group}"] = length
        sizes[f"fw_{group}"] = finger
        for name, current in currents.items():
            if FINGER_GROUPS[name] == group:
                sizes[name] = max(1, round(current / (float(density) * finger)))
    sizes["cc_side"] = miller_side(profile["cc"])
    return sizes
