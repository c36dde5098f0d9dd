import importlib.util
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from enatune import kit
from enatune.netlist import flatten
from enatune.netlist import read as read_spice

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "layout" / "bbpd.py"
NETLIST = ROOT / "designs" / "bbpd" / "bbpd.spice"
CASES = Path(__file__).parent / "cases" / "layout"
PORTS = ["CLK", "REF", "EARLY", "LATE", "VDD", "VSS"]
AREA_LIMIT = 300.0

# text layer and the metal that a label on it must touch
LABEL_METALS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}
PROPERTY_NAME = 1
PROPERTY_ROW = 2


def generate(netlist, output):
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the layout generator cannot run")
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = str(kit.klayout_dir())
    # the kit's PCell library writes preprocessed modules under a fixed name in the temporary
    # folder, so runs that share one can read each other's half-written files
    command = [klayout, "-zz", "-rd", f"netlist={netlist}", "-rd", f"output={output}", "-r", str(GENERATOR)]
    with tempfile.TemporaryDirectory(prefix="klayout-") as scratch:
        env["TMPDIR"] = scratch
        return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT, timeout=300)


def variant(folder, name, edit):
    text = NETLIST.read_text()
    changed = edit(text)
    assert changed != text, f"the edit for {name} found nothing to change in {NETLIST}"
    path = folder / f"{name}.spice"
    path.write_text(changed)
    return path


def instance_line(text, name):
    match = re.search(rf"^{name}\s.*$", text, flags=re.MULTILINE)
    assert match, f"{NETLIST} has no instance {name}"
    return match


def with_params(text, name, **params):
    """The netlist with instance parameters of `name` set to values of its own, numbers or expressions."""
    match = instance_line(text, name)
    line = match.group(0)
    for key, value in params.items():
        line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
        if count == 0:
            line += f" {key}={value}"
    return text[:match.start()] + line + text[match.end():]


def header(text):
    """The .subckt bbpd card with its continuation lines, which hold the parameters' defaults."""
    match = re.search(r"^\.subckt bbpd\b.*(?:\n\+.*)*", text, flags=re.MULTILINE)
    assert match, f"{NETLIST} has no .subckt bbpd"
    return match


def with_defaults(text, **params):
    """The netlist with defaults of the subcircuit's parameters changed; each must be among them already."""
    match = header(text)
    card = match.group(0)
    for key, value in params.items():
        card, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", card)
        assert count == 1, f"{NETLIST}: .subckt bbpd has no parameter {key}"
    return text[:match.start()] + card + text[match.end():]


def gates():
    result = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            result[fields[0]] = fields[2]
    return result


def devices():
    result = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            result[fields[0]] = fields[1:]
    return result


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def rows(top):
    placed = {}
    for instance in top.each_inst():
        row = instance.property(PROPERTY_ROW)
        name = instance.property(PROPERTY_NAME)
        if row and name:
            placed.setdefault(row, []).append((instance.bbox().center().x, name))
    return {row: [name for _, name in sorted(items)] for row, items in placed.items()}


def fails(result, output, *words):
    assert result.returncode != 0, result.stdout
    for word in words:
        assert word in result.stderr, result.stderr
    assert not output.exists()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    output = tmp_path_factory.mktemp("layout") / "bbpd.gds"
    result = generate(NETLIST, output)
    assert result.returncode == 0, result.stderr + result.stdout
    assert output.is_file()
    return output


# the real netlist

def test_gds_has_one_top_cell_named_bbpd(built):
    layout, top = read(built)
    assert len(list(layout.top_cells())) == 1
    assert top.name == "bbpd"


def test_every_port_is_labelled_on_its_metal(built):
    layout, top = read(built)
    found = {}
    for text_layer, metal_layer in LABEL_METALS.items():
        text_index = layout.find_layer(*text_layer)
        metal_index = layout.find_layer(*metal_layer)
        if text_index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(metal_index)) if metal_index is not None else db.Region()
        for shape in top.shapes(text_index).each():
            if shape.is_text():
                point = shape.text_pos
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                found[shape.text_string] = not (probe & metal).is_empty()
    assert sorted(found) == sorted(PORTS)
    assert all(found.values()), found


def test_bounding_box_is_under_the_area_limit(built):
    layout, top = read(built)
    assert 0 < top.dbbox().area() < AREA_LIMIT


def centres(top, names):
    return {instance.property(PROPERTY_NAME): instance.bbox().center() for instance in top.each_inst() if instance.property(PROPERTY_NAME) in names}


def test_pair_is_a_cross_quad_with_the_tail_on_the_axis(built):
    layout, top = read(built)
    placed = rows(top)
    assert placed["pair_a"] == ["dummy", "XM1A", "XM2A", "dummy"]
    assert placed["pair_b"] == ["dummy", "XM2B", "XMT", "XM1B", "dummy"]
    gate = gates()
    assert [gate[name] for name in placed["pair_b"][1:-1]] == ["VREF", "CLK", "REFG"]
    centre = centres(top, {"XM1A", "XM1B", "XM2A", "XM2B", "XMT"})
    assert centre["XMT"].x == 0
    # each leg's units sit on a diagonal, mirror images of the other leg's
    assert centre["XM1A"].x == -centre["XM2A"].x < 0
    assert centre["XM1B"].x == -centre["XM2B"].x > 0
    assert centre["XM1A"].y == centre["XM2A"].y != centre["XM1B"].y == centre["XM2B"].y


@pytest.mark.parametrize("row", ["front_n", "pair_a", "pair_b", "latch_n", "latch_p", "output_p", "output_n"])
def test_matched_rows_end_in_dummies(built, row):
    layout, top = read(built)
    names = rows(top)[row]
    assert names[0] == names[-1] == "dummy"
    assert "dummy" not in names[1:-1]


@pytest.mark.parametrize("row", ["front_n", "front_p"])
def test_buffers_are_mirror_images(built, row):
    layout, top = read(built)
    names = rows(top)[row]
    mirror = {"REF": "CLKR", "REFB": "CLKB", "REFG": "VREF"}
    mirror.update({right: left for left, right in mirror.items()})
    nets = devices()
    centre = centres(top, set(names))
    for left, right in zip(names, reversed(names)):
        if left == "dummy":
            assert right == "dummy"
            continue
        assert nets[left][3:] == nets[right][3:], (left, right)
        assert [mirror.get(net, net) for net in nets[left][:3]] == nets[right][:3], (left, right)
        assert centre[left].x == -centre[right].x, (left, right)


def test_clock_resistor_lies_in_a_row_of_its_own(built):
    layout, top = read(built)
    assert rows(top)["clock_resistor"] == ["XRC"]


@pytest.mark.parametrize("row", ["output_p", "output_n"])
def test_output_rows_are_mirror_images(built, row):
    layout, top = read(built)
    names = rows(top)[row]
    mirror = {"OP": "ON", "SET": "RESET", "SETB": "RESETB", "EARLY": "LATE", "SA": "SB"}
    mirror.update({right: left for left, right in mirror.items()})
    nets = devices()
    for left, right in zip(names, reversed(names)):
        if left == "dummy":
            assert right == "dummy"
            continue
        assert nets[left][3:] == nets[right][3:], (left, right)
        assert [mirror.get(net, net) for net in nets[left][:3]] == nets[right][:3], (left, right)


def test_every_netlist_device_is_placed_once(built):
    layout, top = read(built)
    placed = [name for names in rows(top).values() for name in names if name != "dummy"]
    assert sorted(placed) == sorted(gates())


def test_continuation_lines_give_the_same_layout(built, tmp_path):
    def split(text):
        line = instance_line(text, "XM1A").group(0)
        head, params = line.split(" sg13_lv_nmos ")
        return text.replace(line, f"{head}\n+ sg13_lv_nmos\n+ {params}")

    output = tmp_path / "continued.gds"
    result = generate(variant(tmp_path, "continued", split), output)
    assert result.returncode == 0, result.stderr
    layout, top = read(output)
    reference_layout, reference = read(built)
    assert top.bbox() == reference.bbox()
    assert rows(top) == rows(reference)


def widths(top, names):
    return {instance.property(PROPERTY_NAME): instance.bbox().width() for instance in top.each_inst()
            if instance.property(PROPERTY_NAME) in names}


def tail_width(path):
    layout, top = read(path)
    return widths(top, {"XMT"})["XMT"]


# a size reaches the layout through the subcircuit's default, which every instance of the group
# reads, or through a value on the instance itself; both give the tail four 1 um fingers
@pytest.mark.parametrize("route, edit", [
    ("default", lambda text: with_defaults(text, ng_tail="4")),
    ("instance", lambda text: with_params(text, "XMT", w="4u", ng="4")),
])
def test_size_change_reaches_the_layout(built, tmp_path, route, edit):
    output = tmp_path / "wider.gds"
    netlist = variant(tmp_path, f"wider_{route}", edit)
    result = generate(netlist, output)
    assert result.returncode == 0, result.stderr
    assert tail_width(output) > tail_width(built)


def test_default_reaches_every_instance_of_its_group(built, tmp_path):
    output = tmp_path / "pair.gds"
    netlist = variant(tmp_path, "pair", lambda text: with_defaults(text, ng_pair="4"))
    result = generate(netlist, output)
    assert result.returncode == 0, result.stderr
    layout, top = read(output)
    reference_layout, reference = read(built)
    units = {"XM1A", "XM1B", "XM2A", "XM2B"}
    wider = widths(top, units)
    before = widths(reference, units)
    assert sorted(wider) == sorted(units)
    assert all(wider[name] > before[name] for name in units), (wider, before)


def test_generator_reads_the_sizes_that_the_netlist_flattens_to():
    spec = importlib.util.spec_from_file_location("layout_common", GENERATOR.parent / "common.py")
    common = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(common)
    _, drawn = common.read_subckt(NETLIST, "bbpd")
    flat = {device.name: device for device in flatten(read_spice(NETLIST), "bbpd")}
    transistors = {name: device for name, device in drawn.items() if device.kind != "resistor"}
    assert sorted(transistors) == sorted(flat)
    for name, device in transistors.items():
        assert device.model == flat[name].type, name
        assert device.width == pytest.approx(flat[name].w, abs=1e-9), name
        assert device.length == pytest.approx(flat[name].l, abs=1e-9), name
        assert device.fingers == flat[name].fingers, name


# netlists that must stop the generator

def test_undrawable_finger_stops_before_drawing(tmp_path):
    output = tmp_path / "bbpd.gds"
    netlist = variant(tmp_path, "finger", lambda text: with_defaults(text, fw_latchn="0.255u"))
    fails(generate(netlist, output), output, "XM3", "finger width 0.255 um")


def test_undrawable_finger_on_an_instance_stops_before_drawing(tmp_path):
    output = tmp_path / "bbpd.gds"
    netlist = variant(tmp_path, "finger_instance", lambda text: with_params(text, "XM4", w="0.255u", ng="1"))
    fails(generate(netlist, output), output, "XM4", "finger width 0.255 um")


def test_fractional_finger_count_fails(tmp_path):
    output = tmp_path / "bbpd.gds"
    netlist = variant(tmp_path, "fractional", lambda text: with_defaults(text, ng_pair="1.5"))
    fails(generate(netlist, output), output, "XM1A", "ng={ng_pair} gives 1.5, not a whole number")


def test_missing_instance_fails(tmp_path):
    output = tmp_path / "bbpd.gds"
    netlist = variant(tmp_path, "missing", lambda text: text.replace(instance_line(text, "XM2B").group(0) + "\n", ""))
    fails(generate(netlist, output), output, "does not have: XM2B")


def test_unknown_instance_fails(tmp_path):
    output = tmp_path / "bbpd.gds"
    extra = "XM11 Q CLK VDD VDD sg13_lv_pmos w={ng_reset*fw_reset} l={l_reset} ng={ng_reset}\n"
    netlist = variant(tmp_path, "extra", lambda text: text.replace(".ends bbpd", extra + ".ends bbpd"))
    fails(generate(netlist, output), output, "no place in the layout: XM11")


@pytest.mark.parametrize("name, edit, words", [
    ("garbled", lambda text: with_params(text, "XM4", w="1.2.3u"), ("XM4", "cannot read value '1.2.3u'")),
    ("garbled_expression", lambda text: with_params(text, "XM4", w="{ng_latchn*}"), ("XM4", "cannot read value 'ng_latchn*'")),
    ("undefined", lambda text: with_params(text, "XM4", w="{ng_latchn*fw_latch}"),
     ("XM4", "parameter fw_latch in 'ng_latchn*fw_latch' is not defined")),
    ("undefined_default", lambda text: with_defaults(text, fw_pair="{fw_unit/2}"),
     (".subckt bbpd", "parameter fw_unit in 'fw_unit/2' is not defined")),
    ("zero", lambda text: with_params(text, "XM4", w="{fw_latchn/(ng_latchn-1)}"), ("XM4", "cannot be evaluated")),
])
def test_size_that_cannot_be_read_fails(tmp_path, name, edit, words):
    output = tmp_path / "bbpd.gds"
    netlist = variant(tmp_path, name, edit)
    fails(generate(netlist, output), output, *words)


def test_netlist_without_the_cell_fails(tmp_path):
    output = tmp_path / "bbpd.gds"
    fails(generate(CASES / "other_cell.spice", output), output, "no .subckt bbpd")


def test_netlist_cut_short_fails(tmp_path):
    output = tmp_path / "bbpd.gds"
    fails(generate(CASES / "no_ends.spice", output), output, "has no .ends")


def test_resistor_below_the_pcell_minimum_fails(tmp_path):
    output = tmp_path / "bbpd.gds"
    netlist = variant(tmp_path, "short", lambda text: with_defaults(text, l_trim="0.3u"))
    fails(generate(netlist, output), output, "XRC", "below the PCell's 0.5 um")


def test_resistor_with_a_multiplier_fails(tmp_path):
    output = tmp_path / "bbpd.gds"
    netlist = variant(tmp_path, "multiplied", lambda text: with_params(text, "XRC", m="2"))
    fails(generate(netlist, output), output, "XRC", "parameters m are not drawn")


def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "bbpd.gds"
    fails(generate(tmp_path / "absent.spice", output), output, "absent.spice is missing")
