import pytest

from enatune import pending
from enatune.pending import PendingError


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_with_their_reasons(tmp_path):
    path = write(tmp_path, "# open items\nenatune:lut_check   3 points miss\n\nbbpd:spec:energy  measured 122 fJ\n")
    assert pending.rows(path) == {"enatune:lut_check": "3 points miss", "bbpd:spec:energy": "measured 122 fJ"}


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match="pending:2: row 'enatune:lut_check' gives no reason"):
        pending.rows(write(tmp_path, "# open items\nenatune:lut_check\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="cannot be read"):
        pending.rows(tmp_path / "none")


def test_verdict(tmp_path, capsys):
    listed = write(tmp_path, "enatune:lut_check   2 points miss 3%\n")
    empty = tmp_path / "empty"
    empty.write_text("# open items\n")
    assert pending.verdict("enatune:lut_check", 2, listed) == 0
    assert pending.verdict("enatune:lut_check", 1, empty) == 1
    assert pending.verdict("enatune:lut_check", 0, empty) == 0
    assert pending.verdict("enatune:lut_check", 0, listed) == 1
    assert "remove the row" in capsys.readouterr().out


def test_project_list_reads():
    assert "pi:*" in pending.rows()
