import re
from pathlib import Path

import numpy as np

from gauvra.errors import MeasureError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_wrdata(path, names, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    names[0] must be the scale (time or frequency). Every column of the file is
    returned as a float array keyed by its vector name.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no column names asked")

    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every line with a newline, so a missing one means the write was cut
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is unterminated, file truncated")
    lines = text[:-1].split("\n")

    # HEADER
    header = lines[0].split()
    if not header:
        raise MeasureError(f"{path}:1: blank line where the names should be")
    if NUMBER.fullmatch(header[0]):
        raise MeasureError(f"{path}: first line holds numbers, not names (wr_vecnames not set)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise MeasureError(
            f"{path}: repeated column {', '.join(repeated)} "
            "(a complex vector, or wr_singlescale not set)")
    if header[0] != names[0]:
        raise MeasureError(f"{path}: scale column is {header[0]}, expected {names[0]}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line")
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: '{field}' is not a finite number")
        rows.append(fields)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} expected (truncated run?)")

    table = np.array(rows, dtype=float)
    overflow = np.argwhere(~np.isfinite(table))
    if overflow.size:
        row, column = overflow[0]
        raise MeasureError(f"{path}:{row + 2}: {header[column]} overflows a double")
    return {name: table[:, index] for index, name in enumerate(header)}
