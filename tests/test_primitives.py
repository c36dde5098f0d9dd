import random
import shutil
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from enatune import netlist, primitives
from enatune.primitives import PrimitiveError

ROOT = Path(__file__).parent.parent
BBPD = ROOT / "designs" / "bbpd"
CASES = Path(__file__).parent / "cases" / "primitives"

BBPD_GROUPS = {
    ("pair", (("XM1A", "XM1B"), ("XM2A", "XM2B"))),
    ("cross_coupled", (("XM3",), ("XM4",))),
    ("cross_coupled", (("XM5",), ("XM6",))),
    ("cross_coupled", (("XNA2",), ("XNB2",))),
    ("matched", (("XM7",), ("XM8",))),
    ("matched", (("XM9",), ("XM10",))),
    ("matched", (("XMIA",), ("XMIC",))),
    ("matched", (("XMIB",), ("XMID",))),
    ("matched", (("XMIE",), ("XMIG",))),
    ("matched", (("XMIF",), ("XMIH",))),
    ("matched", (("XNA1",), ("XNB1",))),
    ("matched", (("XNA3",), ("XNB3",))),
    ("matched", (("XNA4",), ("XNB4",))),
    ("matched", (("XBR1N",), ("XBC1N",))),
    ("matched", (("XBR1P",), ("XBC1P",))),
    ("matched", (("XBR2N",), ("XBC2N",))),
    ("matched", (("XBR2P",), ("XBC2P",))),
}


def keys(groups, rename=None):
    return {group.key(rename) for group in groups}


def expected_keys(entries):
    return {(kind, frozenset(frozenset(leg) for leg in legs)) for kind, legs in entries}


def test_bbpd_groups():
    devices, roles = primitives.load(BBPD)
    groups = primitives.detect(devices, roles)
    assert keys(groups) == expected_keys(BBPD_GROUPS)


def renamed(devices, roles, seed):
    """Every net and instance renamed at random and the devices shuffled; returns the map back."""
    rng = random.Random(seed)
    nets = sorted({device.net(terminal) for device in devices for terminal in netlist.TERMINALS})
    new_nets = dict(zip(nets, rng.sample([f"n{index}" for index in range(len(nets))], len(nets))))
    names = [device.name for device in devices]
    new_names = dict(zip(names, rng.sample([f"XU{index}" for index in range(len(names))], len(names))))
    moved = [
        replace(device, name=new_names[device.name], **{terminal: new_nets[device.net(terminal)] for terminal in netlist.TERMINALS})
        for device in devices
    ]
    rng.shuffle(moved)
    back = {new: old for old, new in new_names.items()}
    return moved, {new_nets[net]: role for net, role in roles.items()}, back


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_renaming_every_net_and_instance_keeps_the_groups(seed):
    devices, roles = primitives.load(BBPD)
    moved, moved_roles, back = renamed(devices, roles, seed)
    assert keys(primitives.detect(moved, moved_roles), back) == keys(primitives.detect(devices, roles))
    assert primitives.fingerprint(moved, moved_roles) == primitives.fingerprint(devices, roles)


def test_fingerprint_sees_a_moved_terminal():
    devices, roles = primitives.load(BBPD)
    moved = [replace(device, s="tail2") if device.name in ("XM2A", "XM2B") else device for device in devices]
    assert primitives.fingerprint(moved, roles) != primitives.fingerprint(devices, roles)


def test_pair_with_a_leg_moved_to_another_source_is_not_a_pair(tmp_path):
    design = tmp_path / "bbpd"
    shutil.copytree(BBPD, design)
    text = (design / "bbpd.spice").read_text()
    text = text.replace("XM2A Q VREF TAIL VSS", "XM2A Q VREF TAIL2 VSS").replace("XM2B Q VREF TAIL VSS", "XM2B Q VREF TAIL2 VSS")
    text = text.replace("* input pair", "XMT2 TAIL2 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2\n* input pair")
    (design / "bbpd.spice").write_text(text)
    devices, roles = primitives.load(design)
    groups = primitives.detect(devices, roles)
    assert not [group for group in groups if group.kind == "pair"]
    assert ("pair", frozenset({frozenset({"XM1A", "XM1B"}), frozenset({"XM2A", "XM2B"})})) not in keys(groups)


def case_names():
    return sorted(path.stem for path in CASES.glob("*.spice"))


def load_case(name):
    with open(CASES / f"{name}.toml", "rb") as handle:
        case = tomllib.load(handle)
    devices = netlist.flatten(netlist.read(CASES / f"{name}.spice"), case["cell"])
    return devices, case["pins"], case["expected"]


@pytest.mark.parametrize("name", case_names())
def test_case_pairs_mirrors_and_cross_coupled_pairs(name):
    devices, roles, expected = load_case(name)
    groups = primitives.detect(devices, roles)
    found = {kind: keys([group for group in groups if group.kind == kind]) for kind in ("pair", "mirror", "cross_coupled")}
    assert found["pair"] == expected_keys(("pair", legs) for legs in expected["pairs"])
    assert found["mirror"] == expected_keys(("mirror", [[name] for name in members]) for members in expected["mirrors"])
    assert found["cross_coupled"] == expected_keys(("cross_coupled", legs) for legs in expected["cross_coupled"])


@pytest.mark.parametrize("name", case_names())
def test_case_groups_survive_renaming(name):
    devices, roles, _ = load_case(name)
    roles = {pin.lower(): role for pin, role in roles.items()}
    moved, moved_roles, back = renamed(devices, roles, 5)
    assert keys(primitives.detect(moved, moved_roles), back) == keys(primitives.detect(devices, roles))


def test_mirror_needs_its_diode():
    devices, roles, _ = load_case("ota5t")
    cut, cut_roles, _ = load_case("ota5t_diode_cut")
    mirror = ("mirror", frozenset({frozenset({"XM3"}), frozenset({"XM4"})}))
    assert mirror in keys(primitives.detect(devices, roles))
    assert mirror not in keys(primitives.detect(cut, cut_roles))


def write_spec(folder, pins, cell="bbpd"):
    shutil.copy(BBPD / "bbpd.spice", folder / "bbpd.spice")
    lines = [f'cell = "{cell}"', 'netlist = "bbpd.spice"', "[pins]"] + [f'{pin} = "{role}"' for pin, role in pins.items()]
    (folder / "spec.toml").write_text("\n".join(lines) + "\n")


def test_spec_with_unknown_role_or_pin_fails(tmp_path):
    write_spec(tmp_path, {"VDD": "supply", "CLK": "strobe"})
    with pytest.raises(PrimitiveError, match="pin CLK has role 'strobe'"):
        primitives.load(tmp_path)
    write_spec(tmp_path, {"VDD": "supply", "NOPIN": "input"})
    with pytest.raises(PrimitiveError, match="pins nopin of the spec are not pins of bbpd"):
        primitives.load(tmp_path)
    with pytest.raises(PrimitiveError, match="cannot be read"):
        primitives.load(tmp_path / "none")


def test_detect_command_prints_the_table(capsys):
    from enatune import cli

    assert cli.main(["detect", str(BBPD)]) == 0
    out = capsys.readouterr().out
    assert "pair           XM1A XM1B | XM2A XM2B" in out
