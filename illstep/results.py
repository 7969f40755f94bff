# ----------------------------------------------------------------------------
# results.py    sign-off figures as a results table
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
import tomllib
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off figures as a results table")
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="name of the run that made the figures")
    parser.add_argument("--schematic", help="values.csv of a run on the schematic netlists, as a second column")
    parser.add_argument("--schematic-run", help="name of that run")
    args = parser.parse_args(argv)
    try:
        schematic = read_values(args.schematic) if args.schematic else None
        print(table(read_values(args.values), args.corner, args.run, schematic=schematic,
                    schematic_run=args.schematic_run))
    except ValueError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
