"""Differential pairs, current mirrors, cross-coupled pairs and matched groups, found by structure."""

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

import networkx as nx

from enatune import netlist as netlists
from enatune.netlist import TERMINALS

ROLES = ("supply", "ground", "clock", "input", "output", "bias")
RAILS = ("supply", "ground")


class PrimitiveError(ValueError):
    """A design whose pins or netlist cannot be read for detection."""


@dataclass(frozen=True)
class Logical:
    """Parallel units of one type on the same four nets, taken as one device."""

    names: tuple
    type: str
    d: str
    g: str
    s: str
    b: str

    def net(self, terminal):
        return getattr(self, terminal)

    @property
    def diode(self):
        return self.g == self.d


@dataclass(frozen=True)
class Group:
    """kind is pair, mirror, cross_coupled or matched; members are legs of instance names."""

    kind: str
    members: tuple
    nets: tuple = ()

    def key(self, rename=None):
        rename = rename or {}
        return (self.kind, frozenset(frozenset(rename.get(name, name) for name in leg) for leg in self.members))


# design

def read_spec(folder):
    """The cell, its netlist path and its pin roles (pin names in lower case)."""
    folder = Path(folder)
    path = folder / "spec.toml"
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PrimitiveError(f"design spec {path} cannot be read: {error}") from error
    for key in ("cell", "netlist", "pins"):
        if key not in spec:
            raise PrimitiveError(f"design spec {path} has no {key}")
    roles = {}
    for pin, role in spec["pins"].items():
        if role not in ROLES:
            raise PrimitiveError(f"design spec {path}: pin {pin} has role {role!r}, not one of {', '.join(ROLES)}")
        roles[pin.lower()] = role
    return spec["cell"], folder / spec["netlist"], roles


def load(folder):
    cell, path, roles = read_spec(folder)
    devices = netlists.flatten(netlists.read(path), cell)
    pins = set(netlists.read(path).subcircuits[cell.lower()].pins)
    unknown = sorted(set(roles) - pins)
    if unknown:
        raise PrimitiveError(f"{folder}: pins {', '.join(unknown)} of the spec are not pins of {cell}")
    return devices, roles


# graph

def graph(devices, roles):
    """Bipartite device-net graph: devices labelled by type, nets by pin role or nothing, edges by terminal.

    Node keys are running numbers, so no instance or net name is kept.
    """
    result = nx.MultiGraph()
    nets = {}
    for index, device in enumerate(devices):
        node = ("device", index)
        result.add_node(node, label=device.type)
        for terminal in TERMINALS:
            net = device.net(terminal)
            if net not in nets:
                nets[net] = ("net", len(nets))
                result.add_node(nets[net], label=roles.get(net, "net"))
            result.add_edge(node, nets[net], label=terminal)
    return result


def fingerprint(devices, roles):
    """A hash of the graph that does not change when nets and instances are renamed."""
    labelled = nx.Graph()
    for node, data in graph(devices, roles).nodes(data=True):
        labelled.add_node(node, label=data["label"])
    for first, second, data in graph(devices, roles).edges(data=True):
        middle = (first, second, data["label"])
        labelled.add_node(middle, label=data["label"])
        labelled.add_edge(first, middle)
        labelled.add_edge(middle, second)
    return nx.weisfeiler_lehman_graph_hash(labelled, node_attr="label", iterations=6)


# detection

def merge_units(devices):
    found = {}
    for device in devices:
        key = (device.type, device.d, device.g, device.s, device.b)
        found.setdefault(key, []).append(device.name)
    return [Logical(tuple(sorted(names)), *key) for key, names in found.items()]


def pairs(logicals, roles):
    """Two devices of one type on a common source that is not a rail, with distinct gates and drains."""
    found = []
    for first, second in itertools.combinations(logicals, 2):
        if first.type != second.type or first.s != second.s or roles.get(first.s) in RAILS:
            continue
        if first.g != second.g and first.d != second.d:
            found.append((first, second))
    return found


def mirrors(logicals):
    """Devices of one type on a shared gate and source, at least one of them diode-connected."""
    found = {}
    for device in logicals:
        found.setdefault((device.type, device.g, device.s), []).append(device)
    return [members for members in found.values() if len(members) >= 2 and any(member.diode for member in members)]


def cross_coupled(logicals):
    """Two devices of one type, each with its gate on the other's drain."""
    found = []
    for first, second in itertools.combinations(logicals, 2):
        if first.type == second.type and first.d != second.d and first.g == second.d and second.g == first.d:
            found.append((first, second))
    return found


def seed_nets(couples):
    """Mirrored nets of the pairs and cross-coupled pairs; a net claimed by two partners is dropped."""
    claims = {}
    for first, second in couples:
        for terminal in TERMINALS:
            one, other = first.net(terminal), second.net(terminal)
            if one != other:
                claims.setdefault(one, set()).add(other)
                claims.setdefault(other, set()).add(one)
    return {net: next(iter(partners)) for net, partners in claims.items() if len(partners) == 1}


def candidate(first, second, mirrored, roles):
    """New mirrored nets if the two devices match under `mirrored`, else None."""
    if first.type != second.type:
        return None
    anchored = False
    new = {}
    for terminal in TERMINALS:
        one, other = first.net(terminal), second.net(terminal)
        if one in mirrored or other in mirrored:
            if mirrored.get(one) != other:
                return None
            anchored = True
        elif one != other:
            if roles.get(one) in RAILS or roles.get(other) in RAILS:
                return None
            if new.get(one, other) != other or new.get(other, one) != one:
                return None
            new[one], new[other] = other, one
    return new if anchored else None


def grow(logicals, seeds, mirrored, roles):
    """Match devices outward from the seeds, one round at a time, taking only devices that have
    exactly one partner in the round, so that the result does not depend on names or order."""
    matched = set(seeds)
    mirrored = dict(mirrored)
    found = []
    while True:
        options = {}
        for first, second in itertools.combinations([device for device in logicals if device not in matched], 2):
            new = candidate(first, second, mirrored, roles)
            if new is not None:
                options.setdefault(first, []).append((second, new))
                options.setdefault(second, []).append((first, new))
        accepted = {}
        for device, partners in options.items():
            if len(partners) == 1:
                partner, new = partners[0]
                if len(options[partner]) == 1:
                    accepted[frozenset((device, partner))] = (device, partner, new)
        accepted = list(accepted.values())
        conflicts = {}
        for _, _, new in accepted:
            for net, partner in new.items():
                conflicts.setdefault(net, set()).add(partner)
        accepted = [item for item in accepted if all(len(conflicts[net]) == 1 for net in item[2])]
        if not accepted:
            return found, mirrored
        for first, second, new in accepted:
            matched.update((first, second))
            mirrored.update(new)
            found.append((first, second))


def detect(devices, roles):
    """Every group of a flattened netlist, in a fixed order."""
    roles = {net.lower(): role for net, role in roles.items()}
    logicals = merge_units(devices)
    found_pairs = pairs(logicals, roles)
    found_cross = cross_coupled(logicals)
    found_mirrors = mirrors(logicals)
    mirrored = seed_nets(found_pairs + found_cross)
    seeds = {device for couple in found_pairs + found_cross for device in couple}
    grown, mirrored = grow(logicals, seeds, mirrored, roles)

    def nets_of(first, second):
        return tuple(sorted({tuple(sorted((first.net(t), second.net(t)))) for t in TERMINALS if first.net(t) != second.net(t)}))

    groups = [Group("pair", (first.names, second.names), nets_of(first, second)) for first, second in found_pairs]
    groups += [Group("cross_coupled", (first.names, second.names), nets_of(first, second)) for first, second in found_cross]
    groups += [Group("mirror", tuple(member.names for member in members)) for members in found_mirrors]
    grown = [tuple(sorted(couple, key=lambda device: device.names)) for couple in grown]
    groups += [Group("matched", (first.names, second.names), nets_of(first, second)) for first, second in grown]
    order = {"pair": 0, "cross_coupled": 1, "mirror": 2, "matched": 3}
    return sorted(groups, key=lambda group: (order[group.kind], sorted(name for leg in group.members for name in leg)))


def table(groups):
    lines = [f"{'kind':14s} {'devices':40s} mirrored nets"]
    for group in groups:
        devices = " | ".join(" ".join(leg) for leg in group.members)
        nets = ", ".join(f"{one}/{other}" for one, other in group.nets)
        lines.append(f"{group.kind:14s} {devices:40s} {nets}")
    return "\n".join(lines)
