#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

# The datasheet's table of rows is printed by this script from a sign-off run's values.csv.
CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_bcs", "ff_cold")


# ROWS OF THE CONFIGURATION

def read_rows(config):
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    included = data.get("include")
    for name in [included] if isinstance(included, str) else included or []:
        rows += read_rows(name)
    for row in data.get("spec", []):
        if "min" not in row and "max" not in row:
            raise ValueError(f"{config}: row {row.get('name')} has no limit")
        rows.append(row)
    return rows


# FORM OF THE NETLISTS
# A cell with a layout key is simulated from its extraction, and every other cell of the library
# from its schematic, which signoff prints as "met on the schematic".

def form_tag(config):
    config = Path(config)
    data = tomllib.loads(config.read_text())
    cells = list(data.get("library", {}).get("cells", []))
    if not cells:
        raise ValueError(f"{config}: no [library] cells")
    drawn = {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    extracted = [cell for cell in cells if cell in drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    if not schematic:
        return "extracted"
    if not extracted:
        return "schematic"
    return f"extracted {', '.join(extracted)}, schematic {', '.join(schematic)}"


# VALUES OF A RUN

def read_values(path):
    path = Path(path)
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: missing column {', '.join(sorted(missing))}")
        for number, record in enumerate(reader, start=2):
            if record["value"] in ("", None):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}:{number}: '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: '{record['value']}' is not finite")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


# SUMMARY OF ONE ROW

def summary(row, found):
    if not found:
        return None
    numbers = [value for _, value in found]
    sampled = all(" sample " in where for where, _ in found)
    nominal = [value for where, value in found if where == "tt"]
    if sampled:
        typical = sum(numbers) / len(numbers)
    elif nominal:
        typical = nominal[0]
    else:
        raise ValueError(f"row {row['name']}: no typical value")
    if "min" in row:
        worst = min(numbers)
        margin = worst - row["min"]
    else:
        worst = max(numbers)
        margin = row["max"] - worst
    where = [where for where, value in found if value == worst][0]
    return {
        "least": min(numbers),
        "typical": typical,
        "greatest": max(numbers),
        "margin": margin,
        "worst_at": where,
        "count": len(numbers),
        "sampled": sampled,
    }


def number(value):
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def table(rows, values, tag, run):
    lines = [
        "| Row | Limit | Min | Typ | Max | Margin | Worst at | Over | Tag |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        about = row.get("about", row["name"]).replace("|", "\\|")
        if row.get("stretch"):
            about = about if about.lower().startswith("stretch") else f"Stretch: {about}"
        limit = f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"
        unit = row.get("unit", "")
        limit = f"{limit} {unit}".strip()
        result = summary(row, values.get(row["name"], []))
        if result is None:
            lines.append(f"| {about} | {limit} | | | | not measured | | | |")
            continue
        over = f"{result['count']} samples at tt" if result["sampled"] else \
            ", ".join(corner for corner in CORNERS if any(where == corner for where, _ in values[row["name"]]))
        lines.append(
            f"| {about} | {limit} | {number(result['least'])} | {number(result['typical'])} | "
            f"{number(result['greatest'])} | {number(result['margin'])} | {result['worst_at']} | {over} | "
            f"{'model' if row['figure'].startswith('model.') else tag} |")
    lines.append("")
    lines.append(f"Printed by tools/datasheet_rows.py from {run}.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/datasheet_rows.py")
    parser.add_argument("config", type=Path)
    parser.add_argument("values", type=Path)
    parser.add_argument("--tag", help="tag of every row but the model's; by default the form of the configuration's cells")
    parser.add_argument("--run", help="the run that made the values; by default signoff run CONFIG")
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows(arguments.config)
        values = read_values(arguments.values)
        tag = arguments.tag or form_tag(arguments.config)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 1
    print(table(rows, values, tag, arguments.run or f"signoff run {arguments.config}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
