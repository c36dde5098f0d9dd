import pytest

from enatune import kit
from enatune.kit import KitError


# wrong kit

def test_require_refuses_other_kit():
    kit.require(kit.KIT)
    with pytest.raises(KitError, match="kit 'nokit' is not supported.*ihp-sg13g2"):
        kit.require("nokit")


def test_deck_header_refuses_other_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.deck_header(kit="nokit")


def test_copy_spiceinit_refuses_other_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        kit.copy_spiceinit(tmp_path, kit="nokit")
    assert not (tmp_path / ".spiceinit").exists()


def test_environment_refuses_other_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.environment("nokit")


def test_environment_sets_kit_over_caller(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert kit.environment()["PDK"] == kit.KIT


def test_missing_kit_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="is missing"):
        kit.kit_root()


# deck header

@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
@pytest.mark.parametrize("mismatch", [False, True])
def test_deck_header_section(process, mismatch):
    section = f"mos_{process}" + ("_mismatch" if mismatch else "")
    lines = kit.deck_header(process, temp=-40, vdd=1.2, seed=3, mismatch=mismatch).splitlines()
    library = kit.models_dir() / kit.MODEL_LIBRARY
    assert lines[0] == f".lib {library} {section}"
    assert f".LIB {section}\n" in library.read_text()
    resistors = kit.models_dir() / kit.RESISTOR_LIBRARY
    resistor_section = "res_typ" + ("_mismatch" if mismatch else "")
    assert lines[1] == f".lib {resistors} {resistor_section}"
    assert f".LIB {resistor_section}\n" in resistors.read_text()
    capacitors = kit.models_dir() / kit.CAPACITOR_LIBRARY
    capacitor_section = "cap_typ" + ("_mismatch" if mismatch else "")
    assert lines[2] == f".lib {capacitors} {capacitor_section}"
    assert f".LIB {capacitor_section}\n" in capacitors.read_text()
    assert ".temp -40" in lines
    assert ".param vdd=1.2" in lines
    assert ".option seed=3" in lines


def test_deck_header_without_seed():
    assert "seed" not in kit.deck_header("tt")


def test_deck_header_refuses_unknown_corner():
    with pytest.raises(KitError, match="process corner 'xx'"):
        kit.deck_header("xx")


# sizes

@pytest.mark.parametrize("finger", kit.FINGER_WIDTHS)
def test_finger_width_allowed(finger):
    assert kit.finger_width(finger, 1) == pytest.approx(finger)
    assert kit.finger_width(4 * finger, 4) == pytest.approx(finger)


@pytest.mark.parametrize("width, fingers", [(0.255, 1), (0.225, 1), (0.45, 2), (0.145, 1)])
def test_finger_width_undrawable(width, fingers):
    with pytest.raises(KitError, match="not one of the drawable widths"):
        kit.finger_width(width, fingers)


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_finger_count(fingers):
    with pytest.raises(KitError, match="finger count"):
        kit.finger_width(1.0, fingers)


@pytest.mark.parametrize("length", [0.13, 0.135, 0.18, 2.0])
def test_length_allowed(length):
    assert kit.check_length(length) == length


def test_length_below_minimum():
    with pytest.raises(KitError, match="below the kit's minimum"):
        kit.check_length(0.12)


@pytest.mark.parametrize("length", [0.1301, 0.1325])
def test_length_off_grid(length):
    with pytest.raises(KitError, match="off the 0.005 um grid"):
        kit.check_length(length)


# spiceinit

def test_copy_spiceinit(tmp_path):
    target = kit.copy_spiceinit(tmp_path)
    assert target == tmp_path / ".spiceinit"
    lines = [line.strip() for line in target.read_text().splitlines()]
    assert "set num_threads=1" in lines
    osdi = [line for line in lines if line.startswith("osdi ")]
    assert any("psp103.osdi" in line for line in osdi)
    assert all("$PDK_ROOT/$PDK/" in line for line in osdi)


# mim capacitor

@pytest.mark.parametrize("width, length", [(16.3, 16.3), (20.0, 5.0)])
def test_mim_capacitance_matches_the_kit_model(tmp_path, width, length):
    from enatune import spice

    deck = "\n".join([
        "mim capacitance at 1 MHz",
        kit.deck_header("tt").rstrip("\n"),
        "vplate top 0 dc 0 ac 1",
        f"xc top 0 {kit.CAPACITOR} w={width}u l={length}u",
        ".control",
        "ac lin 1 1meg 1meg",
        "let capacitance = imag(-i(vplate)) / (2 * pi * 1e6)",
        "print capacitance",
        ".endc",
        ".end",
    ])
    figures = spice.run_deck(deck, tmp_path, name="mim", expect=["capacitance"])
    expected = kit.mim_capacitance(width, length)
    assert abs(figures["capacitance"][0] / expected - 1) < 0.005

    # the edge term is large enough to be caught if it went missing
    assert abs(kit.MIM_AREA * width * length / figures["capacitance"][0] - 1) > 0.005
