"""Reader of the figures that a sign-off run leaves in spec/values.csv."""

import csv
import math
from pathlib import Path

FIELDS = ["row", "where", "value", "unit", "netlist"]


class ValuesError(RuntimeError):
    pass


def read(path):
    """Every line as (row, where, value, unit, netlist), with the value a finite float."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != FIELDS:
            raise ValuesError(f"{path}: header {header} is not {FIELDS}")
        lines = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(FIELDS):
                raise ValuesError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, netlist = fields
            try:
                figure = float(value)
            except ValueError:
                raise ValuesError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(figure) or not row or not where or not netlist:
                raise ValuesError(f"{path}:{number}: garbled line {fields}")
            lines.append((row, where, figure, unit, netlist))
    if not lines:
        raise ValuesError(f"{path}: no figures")
    return lines
