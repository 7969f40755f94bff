# ----------------------------------------------------------------------------
# results.py    sign-off figures as a results table
# ----------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from illstep import corners

ROOT = Path(__file__).resolve().parents[1]


def rows(limits_path=corners.LIMITS):
    limits = tomllib.loads(Path(limits_path).read_text())
    return {row["name"]: row for row in limits["spec"]}


def read_values(path):
    """Figures of a sign-off run's values.csv, keyed by row and corner."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no values from a sign-off run")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        wanted = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise ValueError(f"{path}: header lacks {sorted(wanted)}")
        values = {}
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: unreadable value {line['value']!r} for {line['row']}") from None
            values.setdefault((line["row"], line["where"]), []).append((value, line["netlist"]))
    return values


def worst(values, name, row, corner_name):
    """The row's worst (value, netlist) at a corner, or None when it was not measured."""
    found = values.get((name, corner_name))
    if found is None:
        found = [(value, netlist) for (row_name, where), items in values.items()
                 if row_name == name and where.startswith(corner_name) for value, netlist in items]
    if not found:
        return None
    return min(found) if "min" in row else max(found)


def table(values, corner_name, run, limits_path=corners.LIMITS, schematic=None, schematic_run=None):
    """Results table of one run; with schematic, a second run's figures on the schematic netlists beside them."""
    corners.corner(corner_name, limits_path)
    if schematic is not None and not schematic_run:
        raise ValueError("a schematic column needs the name of its run")
    head = "| Row | Limit | Figure | Unit | Source | Run |"
    rule = "|---|---|---|---|---|---|"
    if schematic is not None:
        head += " Schematic | Schematic run |"
        rule += "---|---|"
    lines = [head, rule]
    for name, row in rows(limits_path).items():
        bound = " and ".join(f"{word} {row[key]}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        found = worst(values, name, row, corner_name)
        figure, source = (f"{found[0]:.4g}", found[1]) if found else ("not measured", "")
        stretch = " (stretch)" if row.get("stretch") else ""
        line = f"| {name}{stretch} | {bound} | {figure} | {row.get('unit', '')} | {source} | {run} |"
        if schematic is not None:
            other = worst(schematic, name, row, corner_name)
            line += f" {other[0]:.4g} | {schematic_run} |" if other else f" not run | {schematic_run} |"
        lines.append(line)
    return "\n".join(lines)


def all_worst(values, name, row):
    """The row's worst (value, where) over every corner and sample of a run."""
    found = [(value, where) for (row_name, where), items in values.items() if row_name == name
             for value, _ in items]
    if not found:
        return None
    return min(found, key=lambda item: margin(item[0], row))


def margin(value, row):
    """Distance of a figure inside its limit, negative when the row is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise ValueError(f"row {row['name']} has neither a min nor a max")
    return min(distances)


@dataclass
class Item:
    key: str
    reason: str


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing (the pending list)")
    items = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise ValueError(f"{path}, line {line_number}: an item needs a key and a reason")
        items.append(Item(*parts))
    return items


def pending_reason(items, row_name, config="illstep"):
    key = f"{config}:spec:{row_name}"
    for item in items:
        if fnmatch.fnmatchcase(key, item.key):
            return item.reason
    return None



def release(values, pending_path, limits_path=corners.LIMITS):
    """Every row with its worst figure over the corners, its margin there, and its state in the pending list."""
    pending = read_pending(pending_path)
    lines = ["| Row | Limit | Worst figure | Unit | Where | Margin | State |", "|---|---|---|---|---|---|---|"]
    for name, row in rows(limits_path).items():
        limit = " and ".join(f"{word} {row[key]}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        label = f"{name} (stretch)" if row.get("stretch") else name
        listed = pending_reason(pending, name) is not None
        found = all_worst(values, name, row)
        if found is None:
            state = "pending, not measured" if listed else "not measured"
            lines.append(f"| {label} | {limit} | not measured | {row.get('unit', '')} | | | {state} |")
            continue
        value, where = found
        distance = margin(value, row)
        if distance >= 0:
            state = "met"
        else:
            state = "missed, pending" if listed else "missed, stretch" if row.get("stretch") else "missed"
        lines.append(f"| {label} | {limit} | {value:.4g} | {row.get('unit', '')} | {where} | {distance:+.4g} | {state} |")
    return "\n".join(lines)


def keep(values_path, run, out):
    """A copy of a run's values.csv with the run named on every line, for the records in runs/."""
    read_values(values_path)
    with Path(values_path).open() as handle, Path(out).open("w", newline="") as copy:
        reader = csv.DictReader(handle)
        writer = csv.DictWriter(copy, fieldnames=list(reader.fieldnames) + ["run"])
        writer.writeheader()
        for line in reader:
            writer.writerow({**line, "run": run})


def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off figures as a results table")
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="name of the run that made the figures")
    parser.add_argument("--schematic", help="values.csv of a run on the schematic netlists, as a second column")
    parser.add_argument("--schematic-run", help="name of that run")
    parser.add_argument("--release", metavar="PENDING", help="the release view against this pending list")
    parser.add_argument("--keep", metavar="CSV", help="write a copy of the values with the run named")
    args = parser.parse_args(argv)
    try:
        if args.keep:
            keep(args.values, args.run, args.keep)
        elif args.release:
            print(release(read_values(args.values), args.release))
        else:
            schematic = read_values(args.schematic) if args.schematic else None
            print(table(read_values(args.values), args.corner, args.run, schematic=schematic,
                        schematic_run=args.schematic_run))
    except ValueError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
