#!/usr/bin/env python3
"""Results of signoff sim runs as reStructuredText tables: a line per run folder, a column per row."""

import re
import sys
import tomllib
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


def row_names(config, root="."):
    """Map the about text of every row to its name and limit, following the includes."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            with open(Path(root) / path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from error
        include = data.get("include", [])
        pending += [Path(item) for item in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            rows[spec.get("about", spec["name"])] = spec["name"]
    if not rows:
        raise TableError(f"{config}: no rows")
    return rows


def split_line(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(folder):
    """Rows of the spec/table.md that signoff sim leaves in its output folder."""
    path = Path(folder) / "spec" / "table.md"
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if len(lines) < 3 or split_line(lines[0]) != HEADER:
        raise TableError(f"{path}: not a results table")
    if not all(set(cell) <= {"-", ":"} and cell for cell in split_line(lines[1])):
        raise TableError(f"{path}: no rule under the header")
    entries = []
    for line in lines[2:]:
        cells = split_line(line)
        if len(cells) != len(HEADER):
            raise TableError(f"{path}: {len(cells)} cells in {line!r}")
        entries.append(dict(zip(HEADER, cells)))
    return entries


def cell_text(entry):
    """The worst figure, the sample that gave it, and the row's status as signoff judged it."""
    status = entry["Status"]
    if status.startswith("not measured"):
        return "no value"
    sample = re.search(r"sample (\d+)", entry["Where"])
    text = entry["Worst"] + (f" at sample {sample.group(1)}" if sample else "")
    if status.startswith("met"):
        return text
    if status.startswith("missed"):
        return text + ", missed"
    raise TableError(f"unknown status {status!r} of {entry['Row']!r}")


def simple_table(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return "\n".join([rule, text(lines[0]), rule, *map(text, lines[1:]), rule])


def tables(config, folders, root="."):
    names = row_names(config, root)
    columns, limits, results = [], {}, []
    for folder in folders:
        cells = {}
        for entry in read_table(folder):
            if entry["Row"] not in names:
                raise TableError(f"{folder}: row {entry['Row']!r} is not in {config}")
            name = names[entry["Row"]]
            if name not in columns:
                columns.append(name)
                limits[name] = (entry["Limit"], entry["Unit"])
            cells[name] = cell_text(entry)
        results.append([Path(folder).name] + [cells.get(name, "") for name in columns])
    if not results:
        raise TableError("no run folders")
    figures = [["Corner"] + columns] + [line + [""] * (len(columns) + 1 - len(line)) for line in results]
    legend = [["Row", "Limit", "Unit"]] + [[name, *limits[name]] for name in columns]
    return simple_table(figures) + "\n\n" + simple_table(legend) + "\n"


def main(arguments):
    if len(arguments) < 2:
        print("usage: sweep_table.py CONFIG FOLDER...", file=sys.stderr)
        return 2
    try:
        print(tables(arguments[0], arguments[1:]), end="")
    except TableError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
