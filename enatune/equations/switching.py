"""Supply energy of one CMOS stage per input edge, split into the net charge of its output and
the short-circuit part that the supply gives beyond it.

The net-charge part is C_out VDD^2 on the edge that charges the output (the falling input) and
zero on the other, with C_out the load, the next stage's input capacitance, both devices' cdd
(gate off, averaged over the drain swing) and their drain junction charge over the swing divided
by VDD. The short-circuit part is the rest of what the supply gives, and has three terms:

* the Miller charge. Both gates swing opposite to the output, so the output must also take
  VDD (cgd_n + cgd_p), with cgd read at VDS = 0 and averaged over the gate swing. cdd holds the
  gate-drain capacitance once, and this is its second VDD. It is drawn on the charging edge.
* the exchange with the capacitances to VDD. The PMOS gate's capacitance to its source and bulk
  (cgg - cgd) returns VDD (cgg_p - cgd_p) to the supply on the rising input and takes it on the
  falling one. The PMOS drain's capacitance to VDD (cdd_p - cgd_off_p plus its junction) does the
  opposite, because it is charged while the output falls. The two cancel over a cycle. Here
  cgd_p is read at VDS = 0 and cgd_off_p with the gate off, as in cdd_p.
* the crossing charge, which passes through the device that turns off while both conduct. It
  is the channel charge of that device over the edge, from integrating the output node

    C_node(Vin, Vout) dVout/dt = I_p(Vin, Vout) - I_n(Vin, Vout) + cgd(Vin, Vout) dVin/dt

  with the currents, cdd and cgd of both devices taken from the gm/ID tables on a grid of gate
  and drain voltages. The output follows the input through cgd past a rail on fast ramps, and
  the device whose drain is pushed past its source then conducts in reverse, which makes the
  crossing charge negative. Its threshold is then lowered by the forward bias of the swapped
  source times the body coefficient, which the tables give between VSB = 0 and 0.2 V.

The first two terms are differences of terminal charges between the stage's two static states,
so they do not depend on the ramp. They are found along a path on which the gate moves at
VDS = 0, where cdg equals cgd and the tables suffice.
"""

import numpy as np

from enatune import junction, kit, lut
from enatune.equations import EquationError, parameter, quantity

# bias grid of the channel currents, magnitudes in V
GATE = np.round(np.linspace(0.0, 1.2, 49), 6)
DRAIN = np.round(np.linspace(0.025, 1.2, 48), 6)

# capacitances are averaged over a swing on these points of the tables' capacitance grid
CAPACITANCE_SWEEP = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)

# steps of the output integration on the ramp and after it
RAMP_STEPS = 240
SETTLE_STEPS = 160
# newton iterations per step, the correction (V) below which a step has converged, and the
# bisection rounds of a step that has not, which close its bracket to a double's resolution
ITERATIONS = 3
TOLERANCE = 1e-12
ROUNDS = 52
# time after the ramp, in time constants C VDD / I_on of the output node
SETTLE_SPAN = 8.0
# bracket of the output's overshoot past a rail, in V
OVERSHOOT = 1.0

GRIDS = {"current": "id", "cdd_grid": "cdd", "cgd_grid": "cgd"}
AVERAGES = tuple(f"{name}_{side}" for name in ("cdd", "cgd_off", "cgd", "cgg", "junction", "body") for side in "np")
BODY_BIAS = 0.2


# stage quantities from the tables

def stage_quantities(sizes, corner, vdd=kit.VDD, cache=None, junctions=None):
    """Table quantities of one inverter stage, vectorised over candidates.

    sizes holds fwn and fwp (finger widths, um), fingers and length (um), and may give the two
    devices their own finger counts and lengths (fingers_n, fingers_p, length_n, length_p). Returns for each device
    (suffix _n, _p) the channel current and its cdd and cgd on the GATE x DRAIN grid (A, F), the
    swing averages cdd and cgd_off (gate off, over the drain swing) and cgd and cgg (drain at the
    source, over the gate swing) in F, and the drain junction charge of a full swing (C).
    """
    names = ["fwn", "fwp", "fingers", "length"]
    names += [f"{name}_{side}" for name in ("fingers", "length") for side in "np" if f"{name}_{side}" in sizes]
    values = {name: parameter(sizes, name) for name in names}
    for side in "np":
        for name in ("fingers", "length"):
            values.setdefault(f"{name}_{side}", values[name])
    if any(np.any(values[name] != np.round(values[name])) for name in ("fingers", "fingers_n", "fingers_p")):
        raise EquationError(f"finger counts must be whole numbers: {values['fingers']}, {values['fingers_n']}, {values['fingers_p']}")
    supply = float(vdd)
    if not 0 < supply <= GATE[-1] + 1e-9:
        raise EquationError(f"VDD = {supply:g} V is outside the grid of the tables (up to {GATE[-1]:g} V)")
    shape = np.broadcast(*values.values()).shape
    values = {name: np.broadcast_to(value, shape).ravel() for name, value in values.items()}
    cache = cache or lut.Cache(progress=False)
    junctions = junctions or junction.Cache()
    process, temp = lut.corner_parts(corner)

    result = {}
    for side, device in (("n", kit.NMOS), ("p", kit.PMOS)):
        table = cache.table(device, process, temp)
        finger_width = values[f"fw{side}"]
        fingers = values[f"fingers_{side}"]
        length_of = values[f"length_{side}"]
        width = finger_width * fingers
        for name, grid in device_grids(table, length_of, finger_width, width).items():
            result[f"{name}_{side}"] = grid

        # swing averages
        sweep = np.asarray(CAPACITANCE_SWEEP)
        sweep = sweep[sweep <= supply + 1e-9]
        count = len(finger_width)
        swing = lambda value: np.broadcast_to(value, (count, len(sweep)))
        length = swing(length_of[:, None])
        fw = swing(finger_width[:, None])
        off = table.at_vgs(length, fw, 0.0, swing(np.maximum(sweep, table.vds[0])), 0.0)
        on = table.at_vgs(length, fw, swing(sweep), table.vds[0], 0.0)
        total = lambda read, name: read[name] * width[:, None] + read[f"{name}_fixed"]
        mean = lambda values: np.trapezoid(values, sweep, axis=-1) / (sweep[-1] - sweep[0])
        result[f"cdd_{side}"] = mean(total(off, "cdd"))
        result[f"cgd_off_{side}"] = mean(total(off, "cgd"))
        result[f"cgd_{side}"] = mean(total(on, "cgd"))
        result[f"cgg_{side}"] = mean(total(on, "cgg"))
        # threshold shift per volt of source-bulk bias, for the reverse conduction past a rail
        middle = np.full(count, 0.5 * supply)
        quarter = np.full(count, 0.25 * supply)
        shifted = table.at_vgs(length_of, finger_width, middle, quarter, BODY_BIAS)["vth"]
        result[f"body_{side}"] = (shifted - table.at_vgs(length_of, finger_width, middle, quarter, 0.0)["vth"]) / BODY_BIAS
        result[f"junction_{side}"] = junction.junction_charge(
            device, finger_width, fingers, 0.0, supply, (process, temp), cache=junctions
        )
    return {name: value.reshape(shape + value.shape[1:]) for name, value in result.items()}


def device_grids(table, length, finger_width, width):
    """Channel current, cdd and cgd of whole devices on the GATE x DRAIN grid, looked up once per
    (L, finger width)."""
    pairs, inverse = np.unique(np.stack([length, finger_width], axis=-1), axis=0, return_inverse=True)
    gate, drain = np.meshgrid(GATE, DRAIN, indexing="ij")
    reads = [table.at_vgs(pair_length, pair_width, gate, drain, 0.0) for pair_length, pair_width in pairs]
    inverse = np.ravel(inverse)
    grids = {}
    for name in GRIDS:
        read_name = GRIDS[name]
        per_width = np.stack([read[read_name] for read in reads])[inverse] * width[:, None, None]
        fixed = 0.0 if name == "current" else np.stack([read[f"{read_name}_fixed"] for read in reads])[inverse]
        grids[name] = per_width + fixed
    return grids


# energy per edge

def switching_energy(stage, transition, load, vdd=kit.VDD, next_input=0.0, edges=("rise", "fall")):
    """Supply energy (J) per input edge of one stage, split into the net-charge and short-circuit
    parts, the output's 10-90% transition time (s), its delay from the input's 50% point to its
    own (s) and the 0-100% ramp of its slope between 40% and 60% (s), vectorised over candidates.

    stage is the dict of stage_quantities; transition is the input's 0-100% ramp time (s), load
    and next_input are capacitances (F) on the output. Keys end in _rise for the rising input
    (falling output) and _fall for the falling input (rising output), and only the edges named
    in edges are integrated and returned.
    """
    unknown = sorted(set(edges) - {"rise", "fall"})
    if unknown or not edges:
        raise EquationError(f"edges must name rise, fall or both, not {list(edges)}")
    grids = {}
    for name in GRIDS:
        for side in "np":
            key = f"{name}_{side}"
            array = quantity({"stage": stage}, "stage", key, positive=False)
            if array.shape[-2:] != (len(GATE), len(DRAIN)):
                raise EquationError(f"{key} is on a {array.shape[-2:]} grid, not the {len(GATE)} x {len(DRAIN)} grid of GATE and DRAIN")
            if np.any(array < 0):
                raise EquationError(f"{key} holds negative values")
            grids[key] = array
    c = {name: quantity({"stage": stage}, "stage", name) for name in AVERAGES}
    ramp = parameter({"transition": transition}, "transition")
    load = parameter({"load": load}, "load", positive=False)
    following = parameter({"next_input": next_input}, "next_input", positive=False)
    supply = parameter({"vdd": vdd}, "vdd")
    if np.any(load < 0) or np.any(following < 0):
        raise EquationError("load and next_input must not be negative")
    if np.any(supply > GATE[-1] + 1e-9):
        raise EquationError(f"VDD = {np.max(supply):g} V is past the grid of the tables (up to {GATE[-1]:g} V)")

    shape = np.broadcast(*[grid[..., 0, 0] for grid in grids.values()], ramp, load, following, supply, *c.values()).shape
    flat = lambda value: np.broadcast_to(value, shape).ravel().astype(float)
    grids = {key: np.broadcast_to(value, shape + value.shape[-2:]).reshape(-1, len(GATE), len(DRAIN)) for key, value in grids.items()}
    c = {name: flat(value) for name, value in c.items()}
    ramp, load, following, supply = flat(ramp), flat(load), flat(following), flat(supply)

    # charges of a full swing
    junctions = (c["junction_n"] + c["junction_p"]) / supply
    output = load + following + c["cdd_n"] + c["cdd_p"] + junctions
    swing = supply * (output + c["cgd_n"] + c["cgd_p"])
    to_supply = supply * (c["cdd_p"] - c["cgd_off_p"]) + c["junction_p"]
    gate_to_supply = supply * (c["cgg_p"] - c["cgd_p"])
    if np.any(to_supply < 0) or np.any(gate_to_supply < 0):
        raise EquationError("the PMOS's capacitances give a negative part to the supply")
    fixed = load + following + junctions

    result = {}
    for edge, rising in (("rise", True), ("fall", False)):
        if edge not in edges:
            continue
        crossing, moved, overshoot, delay, slope_ramp = crossing_charge(grids, {"n": c["body_n"], "p": c["body_p"]}, fixed, ramp, supply, rising)
        if rising:
            charge = crossing + to_supply - gate_to_supply
            net = np.zeros_like(charge)
        else:
            charge = swing + crossing - to_supply + gate_to_supply
            net = output * supply**2
        total = supply * charge
        result[f"energy_{edge}"] = total.reshape(shape)
        result[f"net_{edge}"] = net.reshape(shape)
        result[f"short_circuit_{edge}"] = (total - net).reshape(shape)
        result[f"crossing_{edge}"] = (supply * crossing).reshape(shape)
        result[f"output_transition_{edge}"] = moved.reshape(shape)
        result[f"overshoot_{edge}"] = overshoot.reshape(shape)
        result[f"delay_{edge}"] = delay.reshape(shape)
        result[f"slope_ramp_{edge}"] = slope_ramp.reshape(shape)
    result["output_capacitance"] = output.reshape(shape)
    return result


def crossing_charge(grids, body, fixed, ramp, supply, rising, record=None):
    """Channel charge (C) of the device that turns off over one input edge, which crosses from
    the supply to ground, the output's 10-90% time (s), how far (V) the output passes a rail on
    its way, the time from the input's 50% point to the output's (s) and the 0-100% ramp of the
    output's slope between 40% and 60% (s). The output node is integrated with implicit Euler steps in the currents, with its
    capacitances taken at the start of the step. Each step is solved by Newton iterations held
    inside a bracket of the root, and a candidate that has not converged after them is bisected
    within its bracket. A list given as record receives the gate and output voltages (V) at both
    ends of every step and the step's length (s)."""
    count = len(fixed)
    whole = slice(None)
    columns = len(DRAIN)
    gate_pitch = GATE[1] - GATE[0]
    drain_pitch = DRAIN[1] - DRAIN[0]
    base = np.arange(count) * (len(GATE) * columns)
    flat = {key: np.ascontiguousarray(grid).reshape(-1) for key, grid in grids.items()}
    slope = (1.0 if rising else -1.0) * supply / ramp

    def gate_cell(gate):
        position = np.clip(gate, GATE[0], GATE[-1]) / gate_pitch
        index = np.minimum(np.floor(position).astype(int), len(GATE) - 2)
        return index * columns, position - index

    def drain_cell(drain):
        position = (np.clip(drain, DRAIN[0], DRAIN[-1]) - DRAIN[0]) / drain_pitch
        index = np.minimum(np.floor(position).astype(int), len(DRAIN) - 2)
        return index, position - index

    def corners(grid, offset):
        return grid[offset], grid[offset + 1], grid[offset + columns], grid[offset + columns + 1]

    def weights(gate_share, drain_share):
        gate_rest, drain_rest = 1 - gate_share, 1 - drain_share
        return gate_rest * drain_rest, gate_rest * drain_share, gate_share * drain_rest, gate_share * drain_share

    def blend(grid, offset, weight):
        low_low, low_high, high_low, high_high = corners(grid, offset)
        return weight[0] * low_low + weight[1] * low_high + weight[2] * high_low + weight[3] * high_high

    def biased(gate):
        # each device's gate voltage, the offset of its grid row and its share of the next row
        cells = {}
        for side, voltage in (("n", gate), ("p", supply - gate)):
            row, share = gate_cell(voltage)
            cells[side] = (voltage, base + row, share, 1 - share)
        return cells

    def capacitances(gates, drains):
        node, feed = fixed, 0.0
        for side in "np":
            _, row, gate_share, _ = gates[side]
            index, drain_share = drains[side]
            weight = weights(gate_share, drain_share)
            node = node + blend(flat[f"cdd_grid_{side}"], row + index, weight)
            feed = feed + blend(flat[f"cgd_grid_{side}"], row + index, weight)
        return node, feed

    def channel(side, drain, subset):
        # current and its slope in the drain voltage, along the row of the step's gate voltage
        grid = flat[f"current_{side}"]
        gate, row, gate_share, gate_rest = (value[subset] for value in bias[side])
        index, share = drain_cell(drain)
        low_low, low_high, high_low, high_high = corners(grid, row + index)
        near = low_low * gate_rest + high_low * gate_share
        far = low_high * gate_rest + high_high * gate_share
        value = near * (1 - share) + far * share
        resistive = drain < DRAIN[0]
        negative = drain < 0
        value = np.where(resistive, value * np.maximum(drain, 0.0) / DRAIN[0], value)
        gradient = np.where(drain > DRAIN[-1], 0.0, (far - near) / drain_pitch)
        gradient = np.where(resistive, np.where(negative, 0.0, near / DRAIN[0]), gradient)

        # an output pushed past a rail swaps the device's source and drain, and the swapped
        # source forward-biases the body, which lowers the threshold by the body coefficient
        if negative.any():
            reverse = np.flatnonzero(negative)
            lift = 1 + body[side][subset][reverse]
            excess = -drain[reverse]
            shifted = gate[reverse] - drain[reverse] * lift
            shifted_row, shifted_share = gate_cell(shifted)
            excess_index, excess_share = drain_cell(excess)
            offset = base[subset][reverse] + shifted_row + excess_index
            low_low, low_high, high_low, high_high = corners(grid, offset)
            forward = blend(grid, offset, weights(shifted_share, excess_share))
            along_gate = ((high_low - low_low) * (1 - excess_share) + (high_high - low_high) * excess_share) / gate_pitch
            along_gate = np.where((shifted < GATE[0]) | (shifted > GATE[-1]), 0.0, along_gate * lift)
            along_drain = ((low_high - low_low) * (1 - shifted_share) + (high_high - high_low) * shifted_share) / drain_pitch
            along_drain = np.where(excess > DRAIN[-1], 0.0, along_drain)
            short = excess < DRAIN[0]
            value[reverse] -= np.where(short, forward * excess / DRAIN[0], forward)
            gradient[reverse] += np.where(short, forward / DRAIN[0] + excess / DRAIN[0] * along_gate, along_gate + along_drain)
        return value, gradient, (index, share)

    def residual(level, subset):
        pull_up, up_gradient, up_cell = channel("p", supply[subset] - level, subset)
        pull_down, down_gradient, down_cell = channel("n", level, subset)
        value = node[subset] * (level - output[subset]) - kick[subset] - step[subset] * (pull_up - pull_down)
        gradient = node[subset] + step[subset] * (up_gradient + down_gradient)
        return value, gradient, {"n": (pull_down, *down_cell), "p": (pull_up, *up_cell)}

    # time after the ramp, from the pulling device fully on
    pulling = grids["current_n"][:, -1, -1] if rising else grids["current_p"][:, -1, -1]
    half = {"n": drain_cell(0.5 * supply), "p": drain_cell(supply - 0.5 * supply)}
    settle = SETTLE_SPAN * capacitances(biased(supply), half)[0] * supply / pulling
    steps = [(ramp / RAMP_STEPS, True)] * RAMP_STEPS + [(settle / SETTLE_STEPS, False)] * SETTLE_STEPS

    output = supply.copy() if rising else np.zeros(count)
    gate = np.zeros(count) if rising else supply.copy()
    bias = biased(gate)
    drains = {"n": drain_cell(output), "p": drain_cell(supply - output)}
    crossing = np.zeros(count)
    overshoot = np.zeros(count)
    time = np.zeros(count)
    marks = (0.9 * supply, 0.1 * supply) if rising else (0.1 * supply, 0.9 * supply)
    crossed = [np.full(count, np.nan), np.full(count, np.nan)]
    marks += (0.5 * supply,) + ((0.6 * supply, 0.4 * supply) if rising else (0.4 * supply, 0.6 * supply))
    crossed += [np.full(count, np.nan) for _ in range(3)]
    previous = output
    for step, on_ramp in steps:
        gate_next = np.clip(gate + (slope * step if on_ramp else 0.0), 0.0, supply)
        node, feed = capacitances(bias, drains)
        kick = feed * (gate_next - gate)
        bias = biased(gate_next)

        # newton from the output extrapolated over the last step
        level = np.clip(2 * output - previous, -OVERSHOOT, supply + OVERSHOOT)
        low = np.full(count, -OVERSHOOT)
        high = supply + OVERSHOOT
        with np.errstate(divide="ignore", invalid="ignore"):
            for iteration in range(ITERATIONS):
                value, gradient, ends = residual(level, whole)
                above = value > 0
                high = np.where(above, level, high)
                low = np.where(above, low, level)
                trial = level - value / gradient
                if iteration < ITERATIONS - 1:
                    inside = (gradient > 0) & (trial >= low) & (trial <= high)
                    level = np.where(inside, trial, 0.5 * (low + high))
            stuck = np.flatnonzero(~((gradient > 0) & (np.abs(trial - level) <= TOLERANCE)))

        # the last point evaluated stands where its correction is below TOLERANCE, and the rest
        # are bisected within their brackets
        if len(stuck):
            low, high = low[stuck], high[stuck]
            for _ in range(ROUNDS):
                middle = 0.5 * (low + high)
                above = residual(middle, stuck)[0] > 0
                high = np.where(above, middle, high)
                low = np.where(above, low, middle)
            level[stuck] = 0.5 * (low + high)
            settled = residual(level[stuck], stuck)[2]
            for side in "np":
                for entry, fresh in zip(ends[side], settled[side]):
                    entry[stuck] = fresh
        output_next = level
        if np.any(np.abs(output_next - 0.5 * supply) > 0.5 * supply + OVERSHOOT - 1e-6):
            raise EquationError(f"the output left the bracket of {OVERSHOOT:g} V past the rails; the ramp is too fast for the stage")
        crossing += step * ends["p" if rising else "n"][0]
        drains = {side: ends[side][1:] for side in "np"}

        # 10%, 90%, 50%, and 40% and 60% crossings, interpolated inside the step
        for mark, store in zip(marks, crossed):
            passed = np.flatnonzero(np.isnan(store) & ((output - mark) * (output_next - mark) <= 0) & (output != output_next))
            share = (mark[passed] - output[passed]) / (output_next[passed] - output[passed])
            store[passed] = time[passed] + share * step[passed]
        overshoot = np.maximum(overshoot, np.maximum(output_next - supply, -output_next))
        previous = output
        if record is not None:
            record.append({"gate": gate, "gate_next": gate_next, "output": output, "output_next": output_next, "step": step})
        output, gate, time = output_next, gate_next, time + step

    if any(np.any(np.isnan(store)) for store in crossed):
        raise EquationError("the output did not cross 10%, 40%, 50%, 60% and 90% of the supply within the integration")
    return crossing, crossed[1] - crossed[0], overshoot, crossed[2] - 0.5 * ramp, (crossed[4] - crossed[3]) / 0.2
