#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path


def load_rows(config):
    """Spec rows of a configuration and its includes, keyed by table label."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            label = spec.get("about") or spec["name"]
            if label in rows:
                raise ValueError(f"{path}: rows {rows[label]['name']} and {spec['name']} share the label '{label}'")
            rows[label] = spec
    return rows


COLUMNS = ("Row", "Limit", "Worst", "Unit", "Status")

# signoff escapes a pipe inside a cell as \|, as in the saturation row's |Vds|
CELL_EDGE = re.compile(r"(?<!\\)\|")


def split_cells(line):
    inner = line.strip().removeprefix("|")
    if inner.endswith("|") and not inner.endswith(r"\|"):
        inner = inner[:-1]
    return [cell.strip().replace(r"\|", "|") for cell in CELL_EDGE.split(inner)]


def read_table(path):
    """Lines of a spec/table.md that signoff sim wrote, as dictionaries."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} cannot be read: {error}") from error
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ValueError(f"{path} has no table of rows")
    header = split_cells(lines[0])
    if missing := [name for name in COLUMNS if name not in header]:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]) or len(split_cells(lines[1])) != len(header):
        raise ValueError(f"{path}: the header is not followed by its rule line")
    records = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(header):
            raise ValueError(f"{path}: cannot read the line '{line}'")
        records.append(dict(zip(header, cells)))
    return records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("runs", help="folder holding one run folder for each corner")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()

    rows = load_rows(args.config)
    out = ["| Corner | Row | Figure | Limit | Value | Status |", "|---|---|---|---|---|---|"]
    faults = []

    for corner in args.corners:
        table = Path(args.runs) / corner / "spec" / "table.md"
        if not table.is_file():
            faults.append(f"{corner}: no {table}")
            out.append(f"| {corner} | | | | | no run |")
            continue
        try:
            records = read_table(table)
        except ValueError as error:
            faults.append(str(error))
            out.append(f"| {corner} | | | | | unreadable table |")
            continue
        if not records:
            faults.append(f"{corner}: the run judged no row")
            out.append(f"| {corner} | | | | | no row |")

        for record in records:
            spec = rows.get(record["Row"])
            if spec is None:
                faults.append(f"{corner}: row '{record['Row']}' is not in {args.config}")
                name, figure = record["Row"].replace("|", r"\|"), ""
            else:
                name, figure = spec["name"], spec["figure"]
            status = record["Status"]
            if not status.startswith(("met", "missed")):
                faults.append(f"{corner}: {name} is '{status}'")
            value = f"{record['Worst']} {record['Unit']}".strip() if record["Worst"] else ""
            out.append(f"| {corner} | {name} | {figure} | {record['Limit']} | {value} | {status} |")

    print("\n".join(out))
    for fault in faults:
        print(f"error: {fault}", file=sys.stderr)
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
