import math
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pya  # noqa: E402

from common import (  # noqa: E402
    ACTIV, CONT, CONT_HALF, DEVICE_GAP, GATE_BAR, GATE_CONT, GATE_LEVEL0, GATE_PAD, GATE_PAD_HALF, GATPOLY, LAYERS,
    METAL1, METAL2, METAL3, M2_SPACE, MIN_PAD_AREA_LENGTH, MIN_WIRE_LENGTH, NWELL, PAD_LENGTH, PAD_WIDTH, PITCH,
    POLY_CONT_ENCLOSURE, ROOT, SD_LEVEL0, SHORT_COLUMN, TEXT, VIA_END, VIA_SIZE, WIRE, Builder, Group, LayoutError,
    Pin, box, read_subckt, stack_offset, um, via1, via2,
)

CELL = "bbpd"
DUMMY = "dummy"
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
RAIL_NET = {"ring": "VSS", "ptap": "VSS", "ntap": "VDD"}
RAIL_KIND = {"ring": "nmos", "ptap": "nmos", "ntap": "pmos"}
RAIL_HEIGHT = {"ring": 780, "ptap": 780, "ntap": 1000}
RAIL_MARGIN = 300
RING_METAL_INSET = 140

# bottom to top; a flipped row has its gates below and its rail above. the right half of a row is
# drawn mirrored, so the REF and CLK buffers, the two gate nets and the latch halves are mirror
# images about x = 0. the pair is a cross-quad of two-finger units, so every unit has its drain
# between two sources, with the tail switch on the axis between the lower two. the clock's resistor lies below the NMOS buffers, the buffers' PMOS sit
# below the latch PMOS, so that the output rows stand next to the latch and the OP and ON trunks
# stay short
STACK = [
    ("row", "clock_resistor", ["XRC"], True),
    ("row", "front_n", [DUMMY, "XBR2N", "XBR1N", "XBC1N", "XBC2N", DUMMY], True),
    ("rail", "ring_bottom", "ring"),
    ("row", "pair_b", [DUMMY, "XM2B", "XMT", "XM1B", DUMMY], False),
    ("row", "pair_a", [DUMMY, "XM1A", "XM2A", DUMMY], False),
    ("row", "latch_n", [DUMMY, "XM3", "XM4", DUMMY], False),
    ("rail", "ring_top", "ring"),
    ("row", "front_p", ["XBR2P", "XBR1P", "XBC1P", "XBC2P"], True),
    ("row", "latch_p", [DUMMY, "XM9", "XM7", "XM5", "XM6", "XM8", "XM10", DUMMY], True),
    ("rail", "well_tap", "ntap"),
    ("row", "output_p", [DUMMY, "XNA2", "XNA1", "XMIF", "XMIB", "XMID", "XMIH", "XNB1", "XNB2", DUMMY], False),
    ("rail", "output_tap", "ptap"),
    ("row", "output_n", [DUMMY, "XNA4", "XNA3", "XMIE", "XMIA", "XMIC", "XMIG", "XNB3", "XNB4", DUMMY], False),
]

# left net first; each pair is drawn as mirror images about x = 0
MIRRORED = [
    ("REF", "CLKR"), ("REFB", "CLKB"), ("REFG", "VREF"), ("P", "Q"), ("OP", "ON"), ("SET", "RESET"), ("SETB", "RESETB"),
    ("EARLY", "LATE"), ("SA", "SB"),
]

# trunks run long and side by side, so they keep twice the Metal3 space to cut their coupling
TRUNK_PITCH = 620

# the clock's trunk runs on the axis, so it couples equally into both halves of the latch
CENTRED = ["CLK"]

PROPERTY_NAME = 1
PROPERTY_ROW = 2


class Row:
    def __init__(self, builder, index, name, flip, mirror):
        self.index = index
        self.name = name
        self.flip = flip
        self.mirror = mirror
        self.group = Group(builder)
        self.kind = None
        self.rail = None
        self.pins = []
        self.rail_columns = []
        self.blobs = []
        self.wires = {}
        self.shields = []
        self.y = 0

    @property
    def trans(self):
        return pya.Trans(0, self.flip, 0, self.y)


class Rail:
    def __init__(self, builder, index, name, kind):
        self.index = index
        self.name = name
        self.kind = kind
        self.net = RAIL_NET[kind]
        self.flip = False
        self.group = Group(builder)
        self.metal = None
        self.y = 0

    @property
    def trans(self):
        return pya.Trans(0, False, 0, self.y)


def snap(value, grid=5):
    return grid * round(value / grid)


def dummy_size(items, position, devices):
    step = 1 if position == 0 else -1
    index = position + step
    while 0 <= index < len(items):
        if items[index] != DUMMY:
            device = devices[items[index]]
            return device.finger, device.length
        index += step
    raise LayoutError("a dummy needs a real device in its row")


def build_resistor_row(builder, row, resistor):
    """A poly resistor laid along the row, its first pad on the axis under the clock trunk, and its pads at the gate pads' height."""
    row.kind = "resistor"
    cell = builder.pcell(resistor.model, w=um(resistor.width), l=um(resistor.length))
    pads = sorted({(b.left, b.bottom, b.right, b.top) for b in builder.shapes_of(cell, METAL1)}, key=lambda pad: pad[1])
    if len(pads) != 2:
        raise LayoutError(f"{resistor.name}: the {resistor.model} PCell drew {len(pads)} first-metal pads, not 2")

    if resistor.body != "VSS":
        raise LayoutError(f"{resistor.name}: body {resistor.body} is not VSS, the substrate under the resistor")

    # turned three quarters, the PCell's first pad lies left
    turn = pya.Trans(3, False, 0, 0)
    first, second = (box(*pad).transformed(turn) for pad in pads)
    dx = snap(-first.center().x)
    dy = snap((GATE_PAD[0] + GATE_PAD[1]) / 2 - first.center().y)
    trans = pya.Trans(3, False, dx, dy)
    row.group.place(cell, trans, {PROPERTY_NAME: resistor.name, PROPERTY_ROW: row.name})
    first, second = (box(*pad).transformed(trans) for pad in pads)
    if not (first.bottom <= GATE_PAD[0] and first.top >= GATE_PAD[1]):
        raise LayoutError(f"{resistor.name}: its pads do not cover the gate pad band")
    for pad, net in ((first, resistor.first), (second, resistor.second)):
        row.pins.append(Pin(net, snap(pad.center().x), GATE_PAD[0], GATE_PAD[1], "gate"))


def build_row(builder, row, items, devices, rail_net):
    if any(item != DUMMY and devices[item].kind == "resistor" for item in items):
        if len(items) != 1:
            raise LayoutError(f"row {row.name}: a resistor stands in a row of its own")
        build_resistor_row(builder, row, devices[items[0]])
        return
    kinds = {devices[item].kind for item in items if item != DUMMY}
    if len(kinds) != 1:
        raise LayoutError(f"row {row.name} mixes NMOS and PMOS or has no device")
    row.kind = kinds.pop()

    cells = []
    for position, item in enumerate(items):
        if item == DUMMY:
            if position not in (0, len(items) - 1):
                raise LayoutError(f"row {row.name}: a dummy may stand only at an end")
            finger, length = dummy_size(items, position, devices)
            cells.append((item, None, builder.pcell(row.kind, w=um(finger), l=um(length), ng="1"), 1))
        else:
            device = devices[item]
            if device.body != SUPPLY[device.kind]:
                raise LayoutError(f"{item}: body {device.body} is not {SUPPLY[device.kind]}, the only body net drawn")
            cell = builder.pcell(device.kind, w=um(device.width), l=um(device.length), ng=str(device.fingers))
            cells.append((item, device, cell, device.fingers))

    total = sum(builder.cell_bbox(cell, ACTIV).width() for _, _, cell, _ in cells) + DEVICE_GAP * (len(cells) - 1)
    x = -(total // 2)
    for item, device, cell, fingers in cells:
        activ = builder.cell_bbox(cell, ACTIV)
        columns = sorted({(b.left, b.bottom, b.right, b.top) for b in builder.shapes_of(cell, METAL1)})
        poly = sorted({(b.left, b.bottom, b.right, b.top) for b in builder.shapes_of(cell, GATPOLY)})
        if len(columns) != fingers + 1 or len(poly) != fingers:
            raise LayoutError(f"{item}: the {row.kind} PCell drew {len(columns)} contact columns and "
                              f"{len(poly)} gates for ng={fingers}")
        top = max(column[3] for column in columns)

        # a device right of the axis is drawn mirrored, so that an odd finger count keeps its source outside
        if row.mirror and x + activ.width() // 2 > 0:
            trans = pya.Trans(2, True, x + activ.right, -top)
        else:
            trans = pya.Trans(x - activ.left, -top)
        row.group.place(cell, trans, {PROPERTY_NAME: item if device else DUMMY, PROPERTY_ROW: row.name})
        columns = [box(*c).transformed(trans) for c in columns]
        poly = [box(*p).transformed(trans) for p in poly]

        left = min(p.left for p in poly)
        right = max(p.right for p in poly)
        gate_x = snap((left + right) / 2)
        half_bar = CONT_HALF + POLY_CONT_ENCLOSURE
        row.group.add(GATPOLY, box(min(left, gate_x - half_bar), GATE_BAR[0], max(right, gate_x + half_bar), GATE_BAR[1]))
        for finger in poly:
            row.group.add(GATPOLY, box(finger.left, min(finger.top, GATE_BAR[0]), finger.right, GATE_BAR[1]))
        row.group.add(CONT, box(gate_x - CONT_HALF, GATE_CONT[0], gate_x + CONT_HALF, GATE_CONT[1]))
        row.group.add(METAL1, box(gate_x - GATE_PAD_HALF, GATE_PAD[0], gate_x + GATE_PAD_HALF, GATE_PAD[1]))

        if device is None:
            blob = box(min(c.left for c in columns), min(c.bottom for c in columns), max(c.right for c in columns),
                       GATE_PAD[1])
            row.group.add(METAL1, blob)
            row.blobs.append(blob)
            if rail_net is not None:
                row.rail_columns.extend(columns)
        else:
            for index, column in enumerate(columns):
                net = device.source if index % 2 == 0 else device.drain
                if net == rail_net:
                    row.rail_columns.append(column)
                else:
                    row.pins.append(Pin(net, column.center().x, column.bottom, column.top, "sd"))
            row.pins.append(Pin(device.gate, gate_x, GATE_PAD[0], GATE_PAD[1], "gate"))
        x += activ.width() + DEVICE_GAP


def level_y(channel, level):
    if channel == "sd":
        return SD_LEVEL0 - PITCH * level
    return GATE_LEVEL0 + PITCH * level


def plan_trunks(rows, rails):
    """Metal3 trunks, symmetric about x = 0: a mirrored pair at -x and x, any other net at 0 or at both."""
    nodes = defaultdict(set)
    xs = defaultdict(list)
    for row in rows:
        for pin in row.pins:
            nodes[pin.net].add((row.index, pin.channel))
            xs[pin.net].append(pin.x)
    for rail in rails:
        if rail.net in nodes or any(other.net == rail.net and other is not rail for other in rails):
            nodes[rail.net].add((rail.index, "rail"))
    trunks = {}
    for net, places in nodes.items():
        if len(places) > 1:
            indexes = [index for index, _ in places]
            trunks[net] = {"span": (min(indexes), max(indexes)), "xs": None}

    units = []
    paired = set()
    for left, right in MIRRORED:
        if left in trunks and right in trunks:
            span = (min(trunks[left]["span"][0], trunks[right]["span"][0]),
                    max(trunks[left]["span"][1], trunks[right]["span"][1]))
            trunks[left]["span"] = trunks[right]["span"] = span
            desired = (sum(xs[right]) / len(xs[right]) - sum(xs[left]) / len(xs[left])) / 2
            units.append(((left, right), span, max(desired, TRUNK_PITCH / 2)))
            paired.update((left, right))
    for net in trunks:
        if net not in paired:
            units.append(((net,), trunks[net]["span"], 0.0))
    units.sort(key=lambda unit: (unit[0][0] not in CENTRED, -(unit[1][1] - unit[1][0]), len(unit[0]), unit[0]))

    taken = []

    def free(positions, span):
        return all(
            span[1] < other_span[0] or other_span[1] < span[0] or abs(other - x) >= TRUNK_PITCH
            for x in positions for other, other_span in taken)

    def candidates(desired, single):
        if single:
            yield [0]
        for step in range(4000):
            for x in (snap(desired - 5 * step), snap(desired + 5 * step)):
                if x >= TRUNK_PITCH / 2:
                    yield [-x, x]

    for nets, span, desired in units:
        positions = next((positions for positions in candidates(desired, len(nets) == 1) if free(positions, span)), None)
        if positions is None:
            raise LayoutError(f"no room for the trunks of {', '.join(nets)}")
        taken.extend((x, span) for x in positions)
        if len(nets) == 2:
            trunks[nets[0]]["xs"] = [positions[0]]
            trunks[nets[1]]["xs"] = [positions[1]]
        else:
            trunks[nets[0]]["xs"] = positions
    return trunks


def wire_extent(xs):
    low = min(xs) - VIA_SIZE // 2 - VIA_END
    high = max(xs) + VIA_SIZE // 2 + VIA_END
    if high - low < MIN_WIRE_LENGTH:
        grow = snap((MIN_WIRE_LENGTH - (high - low)) / 2 + 2.5)
        low, high = low - grow, high + grow
    return low, high


def pack_channel(row, channel, trunks, turns):
    """Level of each net's wire in one channel: nets share a level where their wires keep the M2 space."""
    extents = {}
    for pin in row.pins:
        if pin.channel == channel:
            extents.setdefault(pin.net, []).append(pin.x)
    for net in extents:
        if net in trunks:
            extents[net].extend(trunks[net]["xs"])
        extents[net] = wire_extent(extents[net])
    mates = {}
    for left, right in MIRRORED:
        if left in extents and right in extents:
            low = min(extents[left][0], -extents[right][1])
            high = max(extents[left][1], -extents[right][0])
            extents[left] = (low, high)
            extents[right] = (-high, -low)
            mates[left] = right

    def together(a, b):
        return a[1] + M2_SPACE <= b[0] or b[1] + M2_SPACE <= a[0]

    def fits(level_wires, extent):
        return all(together(extent, other) for other in level_wires)

    levels = []
    placed = {}
    units = []
    seen = set()
    for net in sorted(extents, key=lambda n: (extents[n][0], n)):
        if net in seen:
            continue
        if net in mates:
            units.append((net, mates[net]))
            seen.update((net, mates[net]))
        elif net in mates.values():
            left = next(key for key, value in mates.items() if value == net)
            units.append((left, net))
            seen.update((left, net))
        else:
            units.append((net,))
            seen.add(net)
    # pairs that need two levels go last, above the rest, where a shield can be added on their far side
    units.sort(key=lambda unit: len(unit) == 2 and not together(extents[unit[0]], extents[unit[1]]))
    for unit in units:
        if len(unit) == 2 and together(extents[unit[0]], extents[unit[1]]):
            level = 0
            while True:
                if level == len(levels):
                    levels.append([])
                if fits(levels[level], extents[unit[0]]) and fits(levels[level], extents[unit[1]]):
                    break
                level += 1
            for net in unit:
                levels[level].append(extents[net])
                placed[net] = level
        else:
            # a pair that needs two levels takes them in turn, left net first in every other channel
            if len(unit) == 2:
                turns[unit] = turns.get(unit, 0) + 1
                if turns[unit] % 2 == 0:
                    unit = unit[::-1]
            for net in unit:
                level = 0
                while True:
                    if level == len(levels):
                        levels.append([])
                    if fits(levels[level], extents[net]):
                        break
                    level += 1
                levels[level].append(extents[net])
                placed[net] = level

    # a wire beside a mirrored pair on two levels is repeated on the pair's other side
    shields = []
    for left, right in MIRRORED:
        if left in placed and right in placed and abs(placed[left] - placed[right]) == 1:
            near = min(placed[left], placed[right]) - 1
            far = near + 3
            beside = [net for net, level in placed.items() if level == near]
            if len(beside) == 1 and beside[0] in trunks:
                covered = [extents[left][0], extents[left][1], extents[right][0], extents[right][1]]
                covered += [x + sign * (VIA_SIZE // 2 + VIA_END) for x in trunks[beside[0]]["xs"] for sign in (-1, 1)]
                extent = (max(min(covered), extents[beside[0]][0]), min(max(covered), extents[beside[0]][1]))
                if far == len(levels) or (far < len(levels) and fits(levels[far], extent)):
                    if far == len(levels):
                        levels.append([])
                    levels[far].append(extent)
                    shields.append((beside[0], far, extent))
    return {net: (placed[net], extents[net]) for net in extents}, shields


def draw_channels(row, trunks, turns):
    group = row.group
    for channel in ("sd", "gate"):
        levels, shields = pack_channel(row, channel, trunks, turns)
        for pin in row.pins:
            if pin.channel != channel:
                continue
            level, _ = levels[pin.net]
            y = level_y(channel, level)
            x = pin.x
            if channel == "sd":
                low = min(y - PAD_LENGTH // 2, pin.bottom)
                high = max(y + PAD_LENGTH // 2, min(pin.top, pin.bottom + 50))
                if pin.top - pin.bottom < SHORT_COLUMN:
                    low = min(low, high - MIN_PAD_AREA_LENGTH)
                group.add(METAL1, box(x - PAD_WIDTH // 2, low, x + PAD_WIDTH // 2, high))
            elif level > 0:
                group.add(METAL1, box(x - PAD_WIDTH // 2, GATE_PAD[0], x + PAD_WIDTH // 2, y + PAD_LENGTH // 2))
            via1(group, x, y)
        for net, (level, (low, high)) in levels.items():
            y = level_y(channel, level)
            group.add(METAL2, box(low, y - WIRE // 2, high, y + WIRE // 2))
            for x in trunks.get(net, {}).get("xs", []):
                via2(group, x, y)
            row.wires[(net, channel)] = (y, low, high)
        for net, level, (low, high) in shields:
            y = level_y(channel, level)
            group.add(METAL2, box(low, y - WIRE // 2, high, y + WIRE // 2))
            for x in trunks[net]["xs"]:
                via2(group, x, y)
            row.shields.append((net, y))


def layer_boxes(entry):
    trans = entry.trans
    return {spec: entry.group.bbox(spec).transformed(trans) for spec in LAYERS}


def build_rail(builder, rail, width):
    height = RAIL_HEIGHT[rail.kind]
    name = "ntap1" if rail.kind == "ntap" else "ptap1"
    cell = builder.pcell(name, w=um(width / 1000), l=um(height / 1000))
    left = -(width // 2)
    rail.group.place(cell, pya.Trans(left, 0), {PROPERTY_ROW: rail.name})
    rail.metal = builder.cell_bbox(cell, METAL1).moved(left, 0)
    centre = rail.metal.center().y
    rail.group.reserve(METAL2, box(left, centre - VIA_SIZE, left + width, centre + VIA_SIZE))


def ring_half_width(rows):
    half = 0
    for row in rows:
        for spec, space in ((ACTIV, 210), (GATPOLY, 70), (METAL1, 220 - RING_METAL_INSET)):
            shape = row.group.bbox(spec)
            if not shape.empty():
                half = max(half, -shape.left + space, shape.right + space)
    return 10 * math.ceil(half / 10)


def stack(entries):
    placed = []
    for entry in entries:
        entry.y = 0
        if placed:
            boxes = layer_boxes(entry)
            shift = None
            for lower in placed:
                need = stack_offset(layer_boxes(lower), boxes)
                if need is not None:
                    shift = need if shift is None else max(shift, need)
            entry.y = 5 * math.ceil((shift or 0) / 5)
        placed.append(entry)


def rail_extensions(builder, row, rail):
    group = builder.top.shapes(builder.layer(METAL1))
    metal = rail.metal.moved(0, rail.y)
    for column in row.rail_columns:
        column = column.transformed(row.trans)
        if metal.bottom >= column.top:
            group.insert(box(column.left, column.top - 50, column.right, metal.bottom + 50))
        else:
            group.insert(box(column.left, metal.top - 50, column.right, column.bottom + 50))


def via_stack(builder, x, y):
    shapes = Group(builder)
    via1(shapes, x, y)
    shapes.add(METAL2, box(x - VIA_SIZE, y - VIA_SIZE, x + VIA_SIZE, y + VIA_SIZE))
    via2(shapes, x, y)
    shapes.emit(pya.Trans())


def label(builder, spec, text, x, y):
    builder.top.shapes(builder.layer(TEXT[spec])).insert(pya.Text(text, pya.Trans(x, y)))


def generate(netlist, output):
    ports, devices = read_subckt(netlist, CELL)
    placed = [item for entry in STACK if entry[0] == "row" for item in entry[2] if item != DUMMY]
    missing = [name for name in devices if name not in placed]
    if missing:
        raise LayoutError(f"{netlist}: instances with no place in the layout: {', '.join(missing)}")
    unknown = [name for name in placed if name not in devices]
    if unknown:
        raise LayoutError(f"{netlist}: placed instances that the netlist does not have: {', '.join(unknown)}")
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if twice:
        raise LayoutError(f"instances placed twice: {', '.join(twice)}")

    builder = Builder(CELL)
    entries = []
    for index, entry in enumerate(STACK):
        if entry[0] == "row":
            entries.append(Row(builder, index, entry[1], entry[3], "unmirrored" not in entry[4:]))
        else:
            entries.append(Rail(builder, index, entry[1], entry[2]))
    rows = [entry for entry in entries if isinstance(entry, Row)]
    rails = [entry for entry in entries if isinstance(entry, Rail)]

    # rows and their rails
    for index, row in enumerate(entries):
        if not isinstance(row, Row):
            continue
        neighbour = index + 1 if row.flip else index - 1
        if 0 <= neighbour < len(entries) and isinstance(entries[neighbour], Rail):
            row.rail = entries[neighbour]
        items = STACK[index][2]
        build_row(builder, row, items, devices, row.rail.net if row.rail else None)
        if row.rail and RAIL_KIND[row.rail.kind] != row.kind:
            raise LayoutError(f"row {row.name} ({row.kind}) sits on a {row.rail.kind} rail")

    ring = [entry for entry in rails if entry.kind == "ring"]
    if len(ring) != 2:
        raise LayoutError("the guard ring needs exactly a bottom and a top strip")
    inside = [row for row in rows if ring[0].index < row.index < ring[1].index]
    if any(row.kind != "nmos" for row in inside):
        raise LayoutError("only NMOS rows may stand inside the guard ring")
    ring_inner = ring_half_width(inside)
    ring_outer = ring_inner + RAIL_HEIGHT["ring"]

    # wiring inside each row
    trunks = plan_trunks(rows, rails)
    turns = {}
    for row in rows:
        draw_channels(row, trunks, turns)

    for rail in rails:
        users = [row for row in rows if row.rail is rail]
        width = max([row.group.bbox(ACTIV).width() for row in users] + [0]) + 2 * RAIL_MARGIN
        if rail.kind == "ring":
            width = max(width, 2 * ring_outer)
        build_rail(builder, rail, snap(width, 10))

    stack(entries)

    for entry in entries:
        entry.group.emit(entry.trans)

    # guard ring sides and its closed first metal
    bottom, top = ring[0], ring[1]
    low = bottom.y + RAIL_HEIGHT["ring"]
    high = top.y
    side = builder.pcell("ptap1", w=um(RAIL_HEIGHT["ring"] / 1000), l=um((high - low) / 1000))
    for x in (-ring_outer, ring_inner):
        instance = builder.top.insert(pya.CellInstArray(side.cell_index(), pya.Trans(x, low)))
        instance.set_property(PROPERTY_ROW, "ring_side")
    metal = builder.top.shapes(builder.layer(METAL1))
    outer = box(-ring_outer, bottom.y, ring_outer, top.y + RAIL_HEIGHT["ring"])
    inset, band = RING_METAL_INSET, RAIL_HEIGHT["ring"] - 2 * RING_METAL_INSET
    metal.insert(box(outer.left + inset, outer.bottom + inset, outer.right - inset, outer.bottom + inset + band))
    metal.insert(box(outer.left + inset, outer.top - inset - band, outer.right - inset, outer.top - inset))
    metal.insert(box(outer.left + inset, outer.bottom + inset, outer.left + inset + band, outer.top - inset))
    metal.insert(box(outer.right - inset - band, outer.bottom + inset, outer.right - inset, outer.top - inset))
    ring_metal_left = outer.left + inset + band
    ring_metal_right = outer.right - inset - band

    for row in inside:
        if row.rail is None:
            for blob in row.blobs:
                blob = blob.transformed(row.trans)
                if blob.center().x < 0:
                    metal.insert(box(ring_metal_left - 50, blob.bottom, blob.left + 50, blob.top))
                else:
                    metal.insert(box(blob.right - 50, blob.bottom, ring_metal_right + 50, blob.top))

    for row in rows:
        if row.rail is not None:
            rail_extensions(builder, row, row.rail)

    # trunks
    for net, trunk in trunks.items():
        ys = []
        for row in rows:
            for channel in ("sd", "gate"):
                if (net, channel) in row.wires:
                    ys.append(row.trans.trans(pya.Point(0, row.wires[(net, channel)][0])).y)
            ys.extend(row.trans.trans(pya.Point(0, y)).y for shield, y in row.shields if shield == net)
        for rail in rails:
            if rail.net == net:
                metal_box = rail.metal.moved(0, rail.y)
                for x in trunk["xs"]:
                    if not (metal_box.left + PAD_WIDTH // 2 <= x <= metal_box.right - PAD_WIDTH // 2):
                        raise LayoutError(f"the trunk of {net} at x = {x / 1000:g} um misses the rail {rail.name}")
                    via_stack(builder, x, metal_box.center().y)
                ys.append(metal_box.center().y)
        trunk["ys"] = (min(ys), max(ys))
        for x in trunk["xs"]:
            builder.top.shapes(builder.layer(METAL3)).insert(
                box(x - WIRE // 2, min(ys) - VIA_SIZE // 2 - VIA_END, x + WIRE // 2, max(ys) + VIA_SIZE // 2 + VIA_END))

    # one n-well for every PMOS
    well = pya.Box()
    for entry in entries:
        if (isinstance(entry, Row) and entry.kind == "pmos") or (isinstance(entry, Rail) and entry.kind == "ntap"):
            well += layer_boxes(entry)[NWELL]
    if not well.empty():
        builder.top.shapes(builder.layer(NWELL)).insert(well)

    # port labels
    for port in ports:
        if port in trunks:
            trunk = trunks[port]
            label(builder, METAL3, port, trunk["xs"][-1], (trunk["ys"][0] + trunk["ys"][1]) // 2)
            continue
        wire = next(((row, row.wires[key]) for row in rows for key in row.wires if key[0] == port), None)
        if wire:
            row, (y, low, high) = wire
            point = row.trans.trans(pya.Point((low + high) // 2, y))
            label(builder, METAL2, port, point.x, point.y)
            continue
        rail = next((rail for rail in rails if rail.net == port), None)
        if rail:
            centre = rail.metal.moved(0, rail.y).center()
            label(builder, METAL1, port, centre.x, centre.y)
            continue
        raise LayoutError(f"port {port} has no metal to carry its label")

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    builder.layout.write(str(output))
    area = builder.top.dbbox().area()
    print(f"bbpd: {output} written, {builder.top.dbbox().width():.3f} x {builder.top.dbbox().height():.3f} um, {area:.1f} um2")


def main():
    variables = globals()
    netlist = Path(variables.get("netlist") or ROOT / "designs" / "bbpd" / "bbpd.spice")
    output = Path(variables.get("output") or ROOT / "build" / "gds" / "bbpd.gds")
    if not netlist.is_absolute():
        netlist = Path.cwd() / netlist
    if not output.is_absolute():
        output = Path.cwd() / output
    try:
        generate(netlist, output)
    except LayoutError as error:
        sys.stderr.write(f"bbpd: {error}\n")
        sys.exit(1)


main()
