# ============================================================================
# sweep_files.py  Reading the model sweep's CSV files
# ============================================================================

import csv
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_table(path):
    """Columns of a CSV file, numeric where every entry parses."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    table = {}
    for name in rows[0]:
        values = [row[name] for row in rows]
        if any(value is None or value == "" for value in values):
            raise ValueError(f"{path}: empty entry in {name}")
        try:
            table[name] = [float(value) for value in values]
        except ValueError:
            table[name] = values
    return table


def corner_folders(folder):
    """Each locked corner's run folder under the bench's folder."""
    folder = Path(folder)
    found = {corner: folder / corner for corner in CORNERS if (folder / corner).is_dir()}
    if not found:
        raise ValueError(f"{folder}: no corner folders ({', '.join(CORNERS)})")
    return found
