import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from gauvra.errors import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWN = {"gauvra_ota": "OTA", "gauvra_bias": "bias", "gauvra_rc": "RC"}  # drawn cells, as the table names them
MODEL_BENCH = "model"  # its figures come from the Verilog-A model, held against the transistors
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)


def limits(config):
    """Rows of a configuration and of the files it includes, keyed by name."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None
    rows = limits(data["include"]) if "include" in data else {}
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def worst(values, low, high):
    """The value furthest outside, or nearest to leaving, the band [low, high]."""
    if not values:
        raise MeasureError("no value to judge")
    if low is None and high is None:
        raise MeasureError("a row needs a lower or an upper limit")
    if low is None:
        return max(values)
    if high is None:
        return min(values)
    middle = (low + high) / 2
    return max(values, key=lambda value: abs(value - middle))


def read_values(path):
    """Figures of values.csv, grouped by row and corner."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not records or set(records[0]) < {"row", "where", "value", "netlist"}:
        raise MeasureError(f"{path} has no row, where, value and netlist columns")
    table = {}
    for record in records:
        corner = record["where"].split()[0]
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {record['row']} at {record['where']} is not finite")
        entry = table.setdefault(record["row"], {}).setdefault(corner, [])
        entry.append((value, record["netlist"]))
    return table


def source(spec_folder, bench, corner, label):
    """The drawn blocks that every run of the bench at the corner simulated from their
    extraction ('OTA, bias, RC extracted'), or label where it simulated none.

    signoff labels a run 'schematic' as soon as one cell in it is, so the cells
    that each run simulated are read from its own cells.spice.
    """
    runs = sorted(Path(spec_folder, bench).glob(f"{corner}*/cells.spice"))
    if not runs:
        return label
    drawn = {tuple(name for name in DRAWN if name in EXTRACTED.findall(run.read_text(errors="replace")))
             for run in runs}
    if len(drawn) > 1:
        raise MeasureError(f"{bench} at {corner}: its runs simulated different extracted cells")
    names = drawn.pop()
    return ", ".join(DRAWN[name] for name in names) + " extracted" if names else label


def table(config, values_path):
    """Rows of the configuration with their worst figure at each corner and where the figures come from."""
    rows = limits(config)
    values = read_values(values_path)
    spec_folder = Path(values_path).parent
    entries = []
    for name, row in rows.items():
        low, high = row.get("min"), row.get("max")
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        if low is None:
            limit = f"at most {high:g}"
        elif high is None:
            limit = f"at least {low:g}"
        bench = row["figure"].split(".")[0]
        cells, sources = [], set()
        for corner in CORNERS:
            if corner not in row.get("corners", CORNERS):
                cells.append("-")
                continue
            found = values.get(name, {}).get(corner)
            if not found:
                cells.append("not run")
                continue
            cells.append(f"{worst([value for value, _ in found], low, high):.4g}")
            labels = {source(spec_folder, bench, corner, netlist) for _, netlist in found}
            sources.update(f"model against {label}" if bench == MODEL_BENCH else label for label in labels)
        entries.append({"name": name + (" stretch" if row.get("stretch") else ""), "limit": limit,
                        "unit": row.get("unit", ""), "cells": cells,
                        "from": ", ".join(sorted(sources)) or "not measured"})
    return entries


def markdown(config, values_path):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | From |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for entry in table(config, values_path):
        lines.append(f"| {entry['name']} | {entry['limit']} | {entry['unit']} | " + " | ".join(entry["cells"])
                     + f" | {entry['from']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m gauvra.results CONFIG VALUES_CSV", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(markdown(*argv))
    except MeasureError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
