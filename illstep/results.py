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


def table(values, corner_name, run, limits_path=corners.LIMITS):
    corners.corner(corner_name, limits_path)
    lines = ["| Row | Limit | Figure | Unit | Source | Run |", "|---|---|---|---|---|---|"]
    for name, row in rows(limits_path).items():
        bound = " and ".join(f"{word} {row[key]}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        found = values.get((name, corner_name))
        if found is None:
            found = [(value, netlist) for (row_name, where), items in values.items()
                     if row_name == name and where.startswith(corner_name) for value, netlist in items]
        if found:
            worst = min(found) if "min" in row else max(found)
            figure, source = f"{worst[0]:.4g}", worst[1]
        else:
            figure, source = "not measured", ""
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {bound} | {figure} | {row.get('unit', '')} | {source} | {run} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off figures as a results table")
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="name of the run that made the figures")
    args = parser.parse_args(argv)
    try:
        print(table(read_values(args.values), args.corner, args.run))
    except ValueError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
