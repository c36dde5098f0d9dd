"""Kickback of the BBPD at its reference pin, from the devices' .op quantities.

REF drives only the gates of the first REF inverter (XBR1N, XBR1P), held near its switching
point. Each clock edge moves the tail, P and Q, the pair couples that step into REFG, the second
inverter's gate-drain capacitance carries a part of it back to REFB, and the first inverter's
gate-drain capacitance turns the slew of REFB into a current through the 1 kohm source. The
rising edge discharges the tail through the tail switch, and the falling edge charges the tail,
P, Q and the low latch output through the reset switches, so the two edges kick REF in opposite
directions.
"""

import math

import numpy as np
from scipy.special import erfcx

from enatune import kit, lut
from enatune.equations import EquationError, parameter, quantity
from enatune.equations import bbpd

# the specification's testbench
SOURCE_OHM = 1e3
CLOCK_EDGE_S = 50e-12
PERIOD_S = 1e-9

# the edges are integrated from the tables in steps of a fiftieth of the clock edge, and the
# inverters' outputs and the tail's precharge are found by halving
STEPS = 50
SETTLE_STEPS = 40
ROUNDS = 40
# junction capacitance, which the tables leave out, from the kit's PSP juncap parameters (area
# F/m2, STI edge and gate edge F/m, built-in voltage V, grading) and the diffusions that its
# schematic subcircuit draws (z1, z2, m); the corner scales the area and edge terms
JUNCTIONS = {
    kit.NMOS: {"bottom": (0.97636e-3, 0.70829, 0.31309), "sti": (2.5279e-11, 0.70829, 0.27362), "gate": (3e-11, 2.0, 0.5424)},
    kit.PMOS: {"bottom": (0.86306e-3, 0.7686, 0.3618), "sti": (3.1915e-11, 0.7686, 0.2548), "gate": (2.7474e-11, 1.399, 0.6475)},
}
JUNCTION_CORNERS = {"tt": 1.0, "ss": 1.08, "ff": 0.92}
DIFFUSION = (0.34e-6, 0.38e-6)

# lowest VDS of the tables; a device whose drain and source move together is read there
VDS_LOW = 0.025


# equation

def couplings(op):
    """Capacitances of REF, REFB and REFG (F), and the parts of them that couple the next node."""
    def total(names, *keys):
        return sum(quantity(op, name, key) for name in names for key in keys)

    ref = total(("xbr1n", "xbr1p"), "cgg")
    ref_gd = total(("xbr1n", "xbr1p"), "cgd")
    refb = total(("xbr2n", "xbr2p"), "cgg") + total(("xbr1n", "xbr1p"), "cdd", "cjd")
    refb_gd = total(("xbr2n", "xbr2p"), "cgd")
    refg = total(("xm1a", "xm1b"), "cgg") + total(("xbr2n", "xbr2p"), "cdd", "cjd")
    return ref, ref_gd, refb, refb_gd, refg


def held_refg(op, coupled, displacement):
    """Slew of REFG (V/s) for a current `coupled` (A) from the pair, less what the second
    inverter returns once REFG has moved by `displacement` (V) and REFB with it."""
    ref, ref_gd, refb, refb_gd, refg = couplings(op)
    conductance = quantity(op, "xbr2n", "gds") + quantity(op, "xbr2p", "gds")
    conductance += (quantity(op, "xbr2n", "gm") + quantity(op, "xbr2p", "gm")) * refb_gd / refb
    return (coupled - conductance * displacement) / refg


def pin_excursion(op, refg_slew, width):
    """Excursion of REF (V) for a slew of REFG (V/s) that lasts about `width` (s).

    REFB follows REFG through the second inverter's gate-drain capacitance, and the current
    C_gd1 dV(REFB)/dt flows into the source resistance. The first inverter's transconductance
    works against REFB's slew, and REF's own capacitance delays the current, which lowers the
    peak of a pulse of that width."""
    resistance = quantity(op, "circuit", "source_ohm")
    ref, ref_gd, refb, refb_gd, refg = couplings(op)
    gm = quantity(op, "xbr1n", "gm") + quantity(op, "xbr1p", "gm")
    delay = resistance * ref
    held = peak_fraction(delay, width)
    refb_slew = refb_gd * refg_slew / (refb + gm * resistance * ref_gd * held)
    return resistance * ref_gd * refb_slew * held


def peak_fraction(delay, width):
    """Peak of a Gaussian pulse of standard deviation `width` after a first-order lag `delay`,
    as a fraction of the pulse's own peak."""
    delay = np.asarray(delay, dtype=float)
    width = np.asarray(width, dtype=float)
    ratio = width / delay
    times = np.linspace(-1.0, 4.0, 501).reshape((-1,) + (1,) * ratio.ndim)
    shape = np.sqrt(np.pi / 2) * ratio * erfcx((ratio - times) / np.sqrt(2)) * np.exp(-0.5 * times**2)
    return np.max(shape, axis=0)


def rising_v(op):
    """REF's excursion at the rising clock edge (V, negative): the tail switch discharges the
    tail, and the pair's gate-source capacitance pulls REFG down."""
    slew, width = tail_fall(op)
    refg = couplings(op)[4]
    coupled = quantity(op, "xm1a_rise", "cgs") + quantity(op, "xm1b_rise", "cgs")
    drain = quantity(op, "xm1a_rise", "cgd") + quantity(op, "xm1b_rise", "cgd")
    p_fall = (quantity(op, "xm1a_rise", "id") + quantity(op, "xm1b_rise", "id")) / node_p(op, "_rise")
    displacement = -coupled / refg * quantity(op, "circuit", "tail_drop_v", positive=False)
    return pin_excursion(op, held_refg(op, -(coupled * slew + drain * p_fall), displacement), width)


def tail_fall(op):
    """Fastest fall of the tail (V/s, positive) and the width of its slew pulse (s)."""
    vdd = quantity(op, "circuit", "vdd")
    edge = quantity(op, "circuit", "clock_edge_s")
    tail = node_tail(op, "_rise")
    current = quantity(op, "xmt_rise", "id") - quantity(op, "xm1a_rise", "id") - quantity(op, "xm1b_rise", "id")
    current -= quantity(op, "xmt", "cgd") * vdd / edge
    if np.any(current <= 0):
        raise EquationError(f"the tail switch does not discharge the tail at its fastest point: {current}")
    slew = current / tail
    swing = quantity(op, "circuit", "tail_swing_v")
    return slew, swing / (slew * math.sqrt(2 * math.pi))


def node_tail(op, state):
    pair = sum(quantity(op, name + state, key) for name in ("xm1a", "xm1b", "xm2a", "xm2b") for key in ("cgs", "cjs"))
    return quantity(op, "xmt" + state, "cdd") + quantity(op, "xmt" + state, "cjd") + pair


def node_p(op, state):
    pair = sum(quantity(op, name + state, key) for name in ("xm1a", "xm1b") for key in ("cgd", "cjd"))
    return quantity(op, "xm9" + state, "cdd") + quantity(op, "xm9" + state, "cjd") + quantity(op, "xm3" + state, "cgs") + quantity(op, "xm3" + state, "cjs") + pair


def falling_v(op):
    """REF's excursion at the falling clock edge (V, positive): the reset switches charge the
    tail, P, Q and the low latch output together, and the pair, in triode, pushes REFG up
    through its gate-source and gate-drain capacitance."""
    slew, width = group_rise(op)
    refg = couplings(op)[4]
    coupled = sum(quantity(op, name, key) for name in ("xm1a_fall", "xm1b_fall") for key in ("cgs", "cgd"))
    displacement = coupled / refg * quantity(op, "circuit", "group_rise_v", positive=False)
    return pin_excursion(op, held_refg(op, coupled * slew, displacement), width)


def group_rise(op):
    """Slew of the nodes that the reset switches charge (V/s) once the clock is low, and the
    time for which it lasts (s)."""
    current = sum(quantity(op, name, "id") for name in ("xm7_fall", "xm9_fall", "xm10_fall"))
    swing = quantity(op, "circuit", "group_swing_v")
    slew = current / group_capacitance(op)
    return slew, swing / (slew * math.sqrt(2 * math.pi))


def group_capacitance(op):
    def c(name, key):
        return quantity(op, name + "_fall", key)

    output = c("xm7", "cdd") + c("xm5", "cdd") + c("xm3", "cgd") + c("xm4", "cgd") + c("xm6", "cgg") + c("xmia", "cgg") + c("xmib", "cgg")
    output += c("xm7", "cjd") + c("xm5", "cjd") + c("xm3", "cjd")
    p = c("xm9", "cdd") + c("xm9", "cjd") + c("xm3", "cgs") + c("xm3", "cjs") + c("xm1a", "cjd") + c("xm1b", "cjd")
    q = c("xm10", "cdd") + c("xm10", "cjd") + c("xm4", "cjs")
    q += sum(c(name, key) for name in ("xm2a", "xm2b") for key in ("cgd", "cjd"))
    tail = c("xmt", "cdd") + c("xmt", "cjd") + sum(c(name, "cjs") for name in ("xm1a", "xm1b", "xm2a", "xm2b"))
    tail += c("xm2a", "cgs") + c("xm2b", "cgs")
    return output + p + q + tail


def kickback_v(op):
    """The larger in magnitude of the two edges' excursions of REF from its source (V), with its sign."""
    down = rising_v(op)
    up = falling_v(op)
    return np.where(np.abs(down) > np.abs(up), down, up)


# operating point from the tables

class Front:
    """Tables, sizes and supply of one evaluation, broadcast over candidates."""

    def __init__(self, sizes, corner, cache):
        process, temp = lut.corner_parts(corner)
        self.tables = {kit.NMOS: cache.table(kit.NMOS, process, temp), kit.PMOS: cache.table(kit.PMOS, process, temp)}
        circuit = bbpd.circuit(sizes)
        self.shape = np.broadcast_shapes(*[np.shape(value) for value in circuit.values()])
        self.circuit = {key: np.broadcast_to(value, self.shape).astype(float) for key, value in circuit.items()}
        self.inside = np.ones(self.shape, dtype=bool)
        if process not in JUNCTION_CORNERS:
            raise EquationError(f"no junction scale for process {process} ({', '.join(JUNCTION_CORNERS)})")
        self.junction_scale = JUNCTION_CORNERS[process]

    def values(self, device, vgs, vds, vsb, track=True):
        """Quantities of `device` at bias magnitudes (V), for its whole width."""
        kind, group = bbpd.DEVICES[device]
        table = self.tables[kind]
        vgs, vds, vsb = (np.broadcast_to(np.asarray(value, dtype=float), self.shape) for value in (vgs, vds, vsb))
        if track:
            self.inside &= (vgs >= table.vgs[0] - 1e-9) & (vgs <= table.vgs[-1] + 1e-9)
            self.inside &= (vds >= table.vds[0] - 1e-9) & (vds <= table.vds[-1] + 1e-9)
            self.inside &= (vsb >= table.vsb[0] - 1e-9) & (vsb <= table.vsb[-1] + 1e-9)
        width = self.circuit[f"w_{device}"]
        finger = self.circuit[bbpd.finger_width_name(device)]
        values = table.at_vgs(
            self.circuit[f"l_{device}"],
            finger,
            np.clip(vgs, table.vgs[0], table.vgs[-1]),
            np.clip(vds, table.vds[0], table.vds[-1]),
            np.clip(vsb, table.vsb[0], table.vsb[-1]),
        )
        entry = {key: values[key] * width for key in ("id", "gm", "gds")}
        for key in lut.GATE_CAPACITANCES:
            entry[key] = values[key] * width + values[f"{key}_fixed"]
        entry.update(vgs=vgs.copy(), vds=vds.copy(), vsb=vsb.copy(), vth=values["vth"], vdsat=values["vdsat"], w=width, l=self.circuit[f"l_{device}"])
        entry["cjd"], entry["cjs"] = self.junctions(device, vds + vsb, vsb)
        return entry

    def junctions(self, device, drain_v, source_v):
        """Drain and source junction capacitance (F) at reverse voltages in V, for the diffusions
        of the kit's schematic subcircuit."""
        kind, _ = bbpd.DEVICES[device]
        fingers = self.circuit[f"ng_{device}"]
        finger = np.maximum(self.circuit[bbpd.finger_width_name(device)], kit.MIN_W) * 1e-6
        near, far = DIFFUSION
        pairs = np.floor(fingers / 2 + 0.501) * 2 == fingers
        inner = np.maximum(fingers - 2, 0) / 2
        odd = (fingers - 1) / 2
        source_area = np.where(pairs, finger * (2 * near + inner * far), finger * (near + odd * far))
        drain_area = np.where(pairs, finger * far / 2 * fingers, source_area)
        source_edge = np.where(pairs, 2 * (finger * (2 + inner) + 2 * near + inner * far), 2 * (finger * (odd + 1) + near + odd * far))
        drain_edge = np.where(pairs, (finger + far) * fingers, source_edge)
        gate_edge = finger * fingers
        result = []
        for area, edge, volts in ((drain_area, drain_edge, drain_v), (source_area, source_edge, source_v)):
            volts = np.maximum(np.asarray(volts, dtype=float), 0.0)
            total = 0.0
            for part, size in (("bottom", area), ("sti", edge - gate_edge), ("gate", gate_edge)):
                unit, builtin, grading = JUNCTIONS[kind][part]
                total = total + unit * size * (1 + volts / builtin) ** -grading
            result.append(self.junction_scale * total)
        return result

    def current(self, device, vgs, vds, vsb=0.0):
        return self.values(device, vgs, vds, vsb, track=False)["id"]

    def inverter(self, nmos, pmos, vin, vdd):
        """Output of an inverter at input `vin`, where its NMOS and PMOS currents agree."""
        low = np.full(self.shape, VDS_LOW)
        high = vdd - VDS_LOW
        for _ in range(ROUNDS):
            middle = 0.5 * (low + high)
            rising = self.current(pmos, vdd - vin, vdd - middle) > self.current(nmos, vin, middle)
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        self.inside &= (high - low) < 1e-6
        return 0.5 * (low + high)


def operating_point(sizes, corner, level, cache=None, vdd=kit.VDD, source_ohm=SOURCE_OHM, clock_edge_s=CLOCK_EDGE_S, period_s=PERIOD_S):
    """.op quantities for kickback_v from the tables of `corner` (process, temp), with REF's
    source at `level` (V), the balance level that enatune.level finds.

    Returns (op, inside): op maps a device to its quantities in the reset phase, and a device with
    _rise or _fall to its quantities where the rising edge's tail or the falling edge's nodes move
    fastest. inside is False for a candidate whose bias left the tables."""
    front = Front(sizes, corner, cache or lut.Cache(progress=False))
    shape = front.shape
    level = np.broadcast_to(parameter({"level": level}, "level"), shape).astype(float)
    vdd_v = float(vdd)

    # reset phase: REF, REFB and REFG through the inverters, P and Q at VDD
    refb = front.inverter("xbr1n", "xbr1p", level, vdd_v)
    refg = front.inverter("xbr2n", "xbr2p", refb, vdd_v)
    tail = tail_precharge(front, refg, vdd_v, period_s / 2)
    states = {
        "xbr1n": (level, refb, 0.0),
        "xbr1p": (vdd_v - level, vdd_v - refb, 0.0),
        "xbr2n": (refb, refg, 0.0),
        "xbr2p": (vdd_v - refb, vdd_v - refg, 0.0),
        "xmt": (0.0, tail, 0.0),
        "xm1a": (refg - tail, vdd_v - tail, tail),
        "xm1b": (refg - tail, vdd_v - tail, tail),
        "xm2a": (0.0, vdd_v - tail, tail),
        "xm2b": (0.0, vdd_v - tail, tail),
    }
    op = {device: front.values(device, *bias) for device, bias in states.items()}
    refg_c = couplings_from(op)

    # rising edge, twice: the second pass takes the tail's capacitance where the first found the peak
    tail_c = node_tail(op, "")
    for _ in range(2):
        peak, swing = rising_edge(front, op, tail, refg, tail_c, refg_c, vdd_v, clock_edge_s)
        clock, node, gate = peak
        rise = rise_states(clock, node, gate, vdd_v)

        # XM3's source sits at VDD, past the tables' VSB, so its capacitance is read at their edge
        op.update({f"{device}_rise": front.values(device, *bias, track=device != "xm3") for device, bias in rise.items()})
        tail_c = node_tail(op, "_rise")
    tail_swing = swing

    # falling edge, likewise
    fall = fall_states(np.zeros(shape), refg, vdd_v)
    op.update({f"{device}_fall": front.values(device, *bias) for device, bias in fall.items()})
    for _ in range(2):
        level_end = falling_edge(front, op, group_capacitance(op), vdd_v, clock_edge_s)
        fall = fall_states(level_end, refg, vdd_v)
        op.update({f"{device}_fall": front.values(device, *bias) for device, bias in fall.items()})

    op["circuit"] = {
        "vdd": np.full(shape, vdd_v),
        "source_ohm": np.full(shape, float(source_ohm)),
        "clock_edge_s": np.full(shape, float(clock_edge_s)),
        "tail_swing_v": tail_swing,
        "tail_drop_v": tail - node,
        "group_rise_v": level_end,
        "group_swing_v": np.maximum(tail - level_end, VDS_LOW),
        "level_v": level,
        "refb_v": refb,
        "refg_v": refg,
        "tail_v": tail,
    }
    return op, front.inside


def couplings_from(op):
    ref_side = quantity(op, "xm1a", "cgs") + quantity(op, "xm1b", "cgs")
    return ref_side / couplings(op)[4]


def tail_precharge(front, refg, vdd, reset_s):
    """Tail level at the end of the reset phase. The pair charges the floating tail in weak
    inversion, and a node charged through an exponential device for a time t stops where the
    device's gm t equals the node's capacitance."""
    low = np.zeros(front.shape)
    high = np.maximum(refg - VDS_LOW, VDS_LOW)
    for _ in range(ROUNDS):
        middle = 0.5 * (low + high)
        pair = [front.values(name, refg - middle, vdd - middle, middle, track=False) for name in ("xm1a", "xm1b")]
        other = [front.values(name, 0.0, vdd - middle, middle, track=False) for name in ("xm2a", "xm2b")]
        switch = front.values("xmt", 0.0, middle, 0.0, track=False)
        capacitance = switch["cdd"] + switch["cjd"] + sum(values["cgs"] + values["cjs"] for values in pair + other)
        charging = sum(values["gm"] for values in pair) * reset_s > capacitance
        low = np.where(charging, middle, low)
        high = np.where(charging, high, middle)
    return 0.5 * (low + high)


def rising_edge(front, op, tail, refg, capacitance, coupling, vdd, edge):
    """The clock, tail and REFG levels where the tail falls fastest, by stepping the tail's charge
    through the clock edge and one edge after it, and the tail's swing from its highest to its
    lowest level."""
    step = edge / STEPS
    feedthrough = quantity(op, "xmt", "cgd")
    node = tail.copy()
    fastest = np.zeros(front.shape)
    peak = (np.zeros(front.shape), tail.copy(), refg.copy())
    highest, lowest = tail.copy(), tail.copy()
    for index in range(STEPS + SETTLE_STEPS):
        clock = vdd * min((index + 0.5) / STEPS, 1.0)
        ramp = vdd / edge if index < STEPS else 0.0
        gate = refg + coupling * (node - tail)
        drawn = front.current("xmt", clock, np.maximum(node, VDS_LOW))
        drawn -= front.current("xm1a", np.maximum(gate - node, 0.0), vdd - node, np.maximum(node, 0.0))
        drawn -= front.current("xm1b", np.maximum(gate - node, 0.0), vdd - node, np.maximum(node, 0.0))
        slew = (feedthrough * ramp - drawn) / capacitance
        faster = -slew > fastest
        fastest = np.where(faster, -slew, fastest)
        peak = tuple(np.where(faster, value, old) for value, old in zip((np.full(front.shape, clock), node, gate), peak))
        node = node + slew * step
        highest = np.maximum(highest, node)
        lowest = np.minimum(lowest, node)
    return peak, highest - lowest


def rise_states(clock, node, gate, vdd):
    return {
        "xmt": (clock, node, 0.0),
        "xm1a": (gate - node, vdd - node, node),
        "xm1b": (gate - node, vdd - node, node),
        "xm2a": (0.0, vdd - node, node),
        "xm2b": (0.0, vdd - node, node),
        "xm9": (vdd - clock, VDS_LOW, 0.0),
        "xm3": (0.0, VDS_LOW, vdd),
    }


def falling_edge(front, op, capacitance, vdd, edge):
    """Level of the nodes that the reset switches charge when the clock reaches zero, by stepping
    their charge through the clock edge; the tail switch works against them until it turns off."""
    step = edge / STEPS
    feedthrough = sum(quantity(op, name, "cgd") for name in ("xm7_fall", "xm9_fall", "xm10_fall", "xmt_fall"))
    node = np.zeros(front.shape)
    for index in range(STEPS):
        clock = vdd * (1 - (index + 0.5) / STEPS)
        charging = sum(front.current(name, vdd - clock, vdd - node) for name in ("xm7", "xm9", "xm10"))
        charging -= front.current("xmt", clock, np.maximum(node, VDS_LOW))
        node = node + (charging - feedthrough * vdd / edge) / capacitance * step
        node = np.maximum(node, 0.0)
    return node


def fall_states(node, refg, vdd):
    """Biases with the clock low and the low latch output, P, Q and the tail at `node`; OP is
    taken as the low output, and the other side is its mirror image."""
    return {
        "xm7": (vdd, vdd - node, 0.0),
        "xm9": (vdd, vdd - node, 0.0),
        "xm10": (vdd, vdd - node, 0.0),
        "xm5": (0.0, vdd - node, 0.0),
        "xm6": (vdd - node, VDS_LOW, 0.0),
        "xm3": (vdd - node, VDS_LOW, node),
        "xm4": (0.0, vdd - node, node),
        "xmia": (node, vdd, 0.0),
        "xmib": (vdd - node, VDS_LOW, 0.0),
        "xmt": (0.0, np.maximum(node, VDS_LOW), 0.0),
        "xm1a": (refg - node, VDS_LOW, node),
        "xm1b": (refg - node, VDS_LOW, node),
        "xm2a": (vdd - node, VDS_LOW, node),
        "xm2b": (vdd - node, VDS_LOW, node),
    }
