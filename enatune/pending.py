"""The open-items list, signoff/pending, as the project's own checks read it."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"


class PendingError(RuntimeError):
    """A pending list that cannot be read."""


def rows(path=PENDING):
    """Row names of the pending list, in order, with their reasons."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PendingError(f"pending list {path} cannot be read: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} gives no reason")
        found[parts[0]] = parts[1]
    return found


def verdict(row, misses, path=PENDING):
    """Exit status of an own check: a miss passes only while `row` stands in the pending list,
    and a row that no longer has a miss is stale."""
    listed = row in rows(path)
    if misses and listed:
        print(f"{misses} missed; listed in signoff/pending as {row}")
        return 0
    if misses:
        print(f"{misses} missed and {row} is not in signoff/pending")
        return 1
    if listed:
        print(f"nothing missed, but {row} still stands in signoff/pending; remove the row")
        return 1
    return 0
