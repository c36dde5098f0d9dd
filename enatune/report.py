"""Short CSV reports of the project's own checks."""

import csv
from pathlib import Path


def write_csv(rows, path, columns):
    """Rows as CSV with `columns` in order; floats with six significant digits."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
