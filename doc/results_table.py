#!/usr/bin/env python3
"""The datasheet's results table, printed from a sign-off run's spec/values.csv and the rows' limits."""
import csv
import math
import sys
import tomllib

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
ROW_FILES = ["signoff/madrona.limits.toml", "signoff/madrona.toml"]


class TableError(ValueError):
    pass


def limits(paths):
    """{row: (min, max, unit)} of every [[spec]] row in the files."""
    out = {}
    for path in paths:
        with open(path, "rb") as f:
            for row in tomllib.load(f).get("spec", []):
                out[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return out


def read_values(path):
    """{row: {corner: [values]}} in the order of the file; the corner is the first word of 'where'."""
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (row, where, value)")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: garbled value {line['value']!r} of {line['row']}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: {line['row']} has no finite value")
            corner = line["where"].replace(",", " ").split()[0]
            out.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not out:
        raise TableError(f"{path}: no values")
    return out


def number(v):
    return f"{v:.4g}"


def cell(values):
    """One value, or the span of several (mismatch bounds, sweep points)."""
    if not values:
        return ""
    lo, hi = min(values), max(values)
    return number(lo) if lo == hi else f"{number(lo)} .. {number(hi)}"


def limit_text(lim):
    lo, hi, unit = lim
    if lo is not None and hi is not None:
        text = f"{number(lo)} .. {number(hi)}"
    elif lo is not None:
        text = f">= {number(lo)}"
    elif hi is not None:
        text = f"<= {number(hi)}"
    else:
        text = ""
    return f"{text} {unit}".strip()


def table(values, lims):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row, by_corner in values.items():
        if row not in lims:
            raise TableError(f"row {row} has no limit in {', '.join(ROW_FILES)}")
        lines.append(f"| `{row}` | {limit_text(lims[row])} | " + " | ".join(cell(by_corner.get(c, [])) for c in CORNERS) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: results_table.py RUN/spec/values.csv", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(read_values(argv[0]), limits(ROW_FILES)))
    except (TableError, OSError) as e:
        print(f"results_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
