import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "energy"))

import floor_equation  # noqa: E402
from enatune.equations import EquationError  # noqa: E402

HEADER = "# command: made by hand for a test\n"
COLUMNS = "form,decides,reason,ng_pair,fw_pair,l_pair,energy_fj\n"


def write(tmp_path, rows):
    path = tmp_path / "floor.csv"
    path.write_text(HEADER + COLUMNS + "".join(rows))
    return path


def test_forms_that_decide_are_read(tmp_path):
    path = write(tmp_path, ["buffered,yes,,1,0.15,0.13,27.4\n", "one_stage,no,does not decide,,,,\n"])
    forms = floor_equation.read_floor(path)
    assert list(forms) == ["buffered"]
    sizes, energy = forms["buffered"]
    assert sizes == {"ng_pair": 1.0, "fw_pair": 0.15, "l_pair": 0.13}
    assert energy == pytest.approx(27.4)


@pytest.mark.parametrize("rows, message", [
    ([], "no form that decides"),
    (["one_stage,no,does not decide,,,,\n"], "no form that decides"),
    (["buffered,yes,,1,garbled,0.13,27.4\n"], "garbled"),
    (["mystery,yes,,1,0.15,0.13,27.4\n"], "no netlist"),
])
def test_unusable_floor_file_fails(tmp_path, rows, message):
    with pytest.raises(EquationError, match=message):
        floor_equation.read_floor(write(tmp_path, rows))


def test_missing_floor_file_fails(tmp_path):
    with pytest.raises(EquationError, match="cannot be read"):
        floor_equation.read_floor(tmp_path / "none.csv")


def test_every_term_lands_in_one_part(monkeypatch):
    monkeypatch.setattr(floor_equation.bbpd, "net_energies", lambda op: {"refb": 1e-15, "p": 2e-15, "set": 3e-15, "clock": 4e-15})
    monkeypatch.setattr(floor_equation.bbpd, "short_circuit_energies", lambda op: {"latch": 5e-15})
    split = floor_equation.parts({})
    assert split == pytest.approx({"front end": 1.0, "StrongARM": 7.0, "output stage": 3.0, "clock": 4.0})


def test_a_term_of_no_part_fails(monkeypatch):
    monkeypatch.setattr(floor_equation.bbpd, "net_energies", lambda op: {"mystery": 1e-15})
    monkeypatch.setattr(floor_equation.bbpd, "short_circuit_energies", lambda op: {})
    with pytest.raises(EquationError, match="mystery"):
        floor_equation.parts({})
