"""The logic's trace file: one line per REF cycle (cycle phi_e k c fc fine otw)."""

from pathlib import Path

import numpy as np

FIELDS = 7


class TraceError(RuntimeError):
    pass


def read_trace(path):
    """phi_e (UI) of every traced REF cycle, and the whole rows as integers."""
    path = Path(path)
    if not path.exists():
        raise TraceError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != FIELDS:
                raise ValueError
            rows.append([int(field) for field in fields])
        except ValueError as err:
            raise TraceError(f"{path}:{number}: cannot read {line!r}") from err
    if not rows:
        raise TraceError(f"{path}: no cycles")
    rows = np.array(rows)
    if not np.array_equal(rows[:, 0], np.arange(len(rows))):
        raise TraceError(f"{path}: cycles missing, repeated or out of order")
    return rows[:, 1] / 65536, rows
