"""Results table of the datasheet from the figures of a sign-off run (spec/values.csv)."""

import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGURATION = os.path.join(ROOT, "signoff", "stage.toml")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ResultsError(Exception):
    pass


def read_rows(configuration):
    """Every [[spec]] of a configuration and of the files it includes, in order."""
    try:
        with open(configuration, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{configuration}: {error}") from None
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows(os.path.join(ROOT, include))
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """{row: [(where, value, netlist)]} from a values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != COLUMNS:
                raise ResultsError(f"{path}: header is {header}, not {COLUMNS}")
            values = {}
            for number, record in enumerate(reader, start=2):
                if len(record) != len(COLUMNS):
                    raise ResultsError(f"{path}: line {number} has {len(record)} fields")
                row, where, value, _, netlist = record
                try:
                    number_value = float(value)
                except ValueError:
                    raise ResultsError(f"{path}: line {number}: '{value}' is not a number") from None
                if not math.isfinite(number_value):
                    raise ResultsError(f"{path}: line {number}: {value}")
                values.setdefault(row, []).append((where, number_value, netlist))
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    return values


def margin(spec, value):
    """How far a value lies inside its limits (negative outside), in the row's unit."""
    margins = []
    if "max" in spec:
        margins.append(spec["max"] - value)
    if "min" in spec:
        margins.append(value - spec["min"])
    if not margins:
        raise ResultsError(f"row {spec['name']} has no limit")
    return min(margins)


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        if spec["min"] == -spec["max"]:
            return f"within +/-{spec['max']:g} {unit}".strip()
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return f"at least {spec['min']:g} {unit}".strip()


def number(value):
    return f"{value:.4g}"


def summarise(spec, found):
    """(least, typical, worst, where of worst, status) of one row."""
    values = [value for _, value, _ in found]
    worst_where, worst, _ = min(found, key=lambda item: margin(spec, item[1]))
    typical = [value for where, value, _ in found if where.split()[0] == "tt"]
    met = margin(spec, worst) >= 0
    if met:
        status = "met"
    elif spec.get("stretch"):
        status = "missed (stretch)"
    else:
        status = "open"
    return {
        "least": number(min(values)),
        "typical": number(typical[0]) if len(typical) == 1 else "",
        "worst": number(worst),
        "where": worst_where,
        "status": status,
    }


def table(rows, values):
    """RST list-table of every row with a figure; a row without one is an error."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Least",
        "     - Typical (tt)",
        "     - Worst",
        "     - Worst at",
        "     - Status",
    ]
    missing = [spec["name"] for spec in rows if spec["name"] not in values]
    if missing:
        raise ResultsError(f"no figure for {', '.join(missing)}")
    for spec in rows:
        summary = summarise(spec, values[spec["name"]])
        lines += [
            f"   * - {spec['name']}",
            f"     - {limit_text(spec)}",
            f"     - {summary['least']}",
            f"     - {summary['typical']}",
            f"     - {summary['worst']}",
            f"     - {summary['where']}",
            f"     - {summary['status']}",
        ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="how the run is named in the table's note")
    args = parser.parse_args()
    try:
        text = table(read_rows(CONFIGURATION), read_values(args.values))
    except ResultsError as error:
        sys.exit(f"results.py: {error}")
    note = (f".. Generated by doc/results.py from {args.run}; do not edit.\n\n")
    with open(args.output, "w") as handle:
        handle.write(note + text)


if __name__ == "__main__":
    main()
