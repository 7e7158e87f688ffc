#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# readme_table.py   README results table from a sign-off run
# -----------------------------------------------------------------------------
"""Usage: readme_table.py SPEC_FOLDER [--config signoff/hoap.toml] [--readme README.md]

SPEC_FOLDER is the spec folder of a signoff run (build/signoff/hoap/spec after
a whole run). The rows and limits are those of the configuration, the figures
those of SPEC_FOLDER/values.csv, and the netlists those of the run. The text
between the two marker lines of the README is replaced."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT         = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
START        = "<!-- results-table-start -->"
END          = "<!-- results-table-end -->"
HEADER       = ["row", "where", "value", "unit", "netlist"]

# block whose netlist each row's bench simulates; model_ and sar_ rows have none
BLOCKS = {
    "zt":                "hoap_core",
    "bw":                "hoap_core",
    "pm":                "hoap_core",
    "noise":             "hoap_core",
    "psrr":              "hoap_core",
    "psrr_held":         "hoap_core",
    "bias_settle":       "hoap_core",
    "startup_off":       "hoap_core",
    "bias_restart":      "hoap_core",
    "bias_settle_range": "hoap_core",
    "startup_off_range": "hoap_core",
    "cal_time":          "hoap_core",
    "cal_residual":      "hoap_core",
    "channel_typical":   "hoap_core",
    "channel_corners":   "hoap_core",
    "idd":               "hoap_core",
    "dual_cal_time":     "hoap_core",
    "dual_residual":     "hoap_core",
    "dual_settle":       "hoap_core",
    "dual_zt":           "hoap_core",
    "dac_dnl":           "hoap_idac",
    "comp_offset":       "hoap_comparator",
}
PREFIXES     = {"model_": "model", "sar_": "logic"}

# The benches of the core's rows hold the DAC too, and most of them the
# comparator, so such a row is on extracted blocks once all three are drawn.
DRAWN        = ("hoap_core", "hoap_idac", "hoap_comparator")
UNITS        = {"kohm": "kΩ", "us": "µs", "uA": "µA", "nA": "nA", "deg": "°", "pA/rtHz": "pA/√Hz"}


class TableError(Exception):
    pass


# =============================================================================
# Inputs
# =============================================================================

def read_config(path):
    """[[spec]] rows of a configuration and of the files it includes, the
    included ones first, as signoff lists them."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the configuration {path}: {error}") from None
    includes = config.get("include", [])
    rows = []
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_config(os.path.join(ROOT, include))
    rows += config.get("spec", [])
    return rows


def read_values(path, rows):
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing; a signoff run writes it into its spec folder")
    known = {row["name"]: row for row in rows}
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: the first line must be {','.join(HEADER)}")
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(words)} fields, expected {len(HEADER)}")
        name, where, text, unit, _ = words
        if name not in known:
            raise TableError(f"{path}:{number}: row {name!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {text} is not finite")
        if unit != known[name].get("unit", ""):
            raise TableError(f"{path}:{number}: unit {unit!r}, the configuration has {known[name].get('unit', '')!r}")
        if not where:
            raise TableError(f"{path}:{number}: the corner is empty")
        values.setdefault(name, []).append((value, where))
    if not values:
        raise TableError(f"{path} holds no figure")
    return values


def table_cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def check_table(path, rows, values):
    """Compares signoff's own table with the configuration's limits and the
    worst figures found here, so that a stale configuration shows."""
    with open(path) as stream:
        lines = [line for line in stream if line.startswith("|")][2:]
    waiting = {}
    for row in rows:
        waiting.setdefault(row.get("about") or row["name"], []).append(row)
    for line in lines:
        cells = table_cells(line)
        if len(cells) != 8:
            raise TableError(f"{path}: cannot read {line.strip()!r}")
        about, limit, worst = cells[:3]
        if not waiting.get(about):
            raise TableError(f"{path}: the row {about!r} is not in the configuration")
        row = waiting[about].pop(0)
        if limit != signoff_limits(row):
            raise TableError(f"{path}: {row['name']} was judged against {limit!r}, "
                             f"the configuration says {signoff_limits(row)!r}")
        found = f"{worst_of(row, values[row['name']])[0]:.5g}" if row["name"] in values else ""
        if worst != found:
            raise TableError(f"{path}: {row['name']} has worst {worst!r} there and {found!r} in values.csv")


# =============================================================================
# Rows
# =============================================================================

def margin(row, value):
    bars = [(1, row.get("min")), (-1, row.get("max"))]
    return min([sign * (value - bar) for sign, bar in bars if bar is not None], default=0)


def worst_of(row, values):
    return min(values, key=lambda pair: margin(row, pair[0]))


def signoff_limits(row):
    words = [f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(words) or "no limit"


def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def with_unit(text, unit):
    unit = UNITS.get(unit, unit)
    if not unit:
        return text
    return f"{text}{unit}" if unit == "°" else f"{text} {unit}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:.7g} to {high:.7g}"
    elif low is not None:
        text = f"≥ {low:.7g}"
    elif high is not None:
        text = f"≤ {high:.7g}"
    else:
        return "none"
    return with_unit(text, row.get("unit", ""))


def source(row, netlists, measured):
    for prefix, word in PREFIXES.items():
        if row["name"].startswith(prefix):
            return word
    block = BLOCKS.get(row["name"])
    if block is None:
        raise TableError(f"row {row['name']} has no block in BLOCKS, so its source is not known")
    if os.path.isfile(os.path.join(netlists, f"{block}.spice")):
        if block != "hoap_core":
            return f"extracted {block}"
        drawn = [name for name in DRAWN if os.path.isfile(os.path.join(netlists, f"{name}.spice"))]
        return "extracted blocks" if len(drawn) == len(DRAWN) else "extracted core"
    if os.path.isfile(os.path.join(netlists, f"{block}.schematic.spice")):
        return "schematic"
    if measured:
        raise TableError(f"the run has no netlist of {block} in {netlists}, which {row['name']} was measured on")
    return ""


def status(row, values):
    if not values:
        word = "not measured"
    elif "min" not in row and "max" not in row:
        word = "measured"
    else:
        word = "met" if margin(row, worst_of(row, values)[0]) >= 0 else "not met"
    return word + " (stretch)" * bool(row.get("stretch"))


def escape(text):
    return str(text).replace("|", r"\|")


def make_table(rows, values, netlists, shown_folder):
    lines = [
        f"The table below is generated by scripts/readme_table.py from the sign-off run in "
        f"{shown_folder}. Each figure is the worst over the corners, conditions and samples "
        f"of its row, and the next column gives where it was found.",
        "",
        "| Row | Limit | Worst | Where | Source | Status |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        found = values.get(row["name"], [])
        worst, where = (with_unit(number(worst_of(row, found)[0]), row.get("unit", "")),
                        worst_of(row, found)[1]) if found else ("", "")
        origin = source(row, netlists, bool(found))

        # The logic's commands run once, at no corner, although the table
        # files them under the typical one.
        if origin == "logic" and found:
            where = "one run, no corner"
        cells = [row["name"], limit_text(row), worst, where, origin, status(row, found)]
        lines.append("| " + " | ".join(escape(cell) for cell in cells) + " |")
    return "\n".join(lines) + "\n"


# =============================================================================
# README
# =============================================================================

def replace_between_markers(text, block, path):
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.strip() == START]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        raise TableError(f"{path} needs one line {START} and, below it, one line {END}")
    return "".join(lines[:starts[0] + 1]) + "\n" + block + "\n" + "".join(lines[ends[0]:])


def main(argv):
    parser = argparse.ArgumentParser(description="Writes the README's results table from a sign-off run.")
    parser.add_argument("spec_folder", help="spec folder of a signoff run, such as build/signoff/hoap/spec")
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "hoap.toml"))
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"))
    args = parser.parse_args(argv[1:])

    try:
        rows = read_config(args.config)
        if not rows:
            raise TableError(f"{args.config} has no [[spec]] row")
        values = read_values(os.path.join(args.spec_folder, "values.csv"), rows)
        table = os.path.join(args.spec_folder, "table.md")
        if os.path.isfile(table):
            check_table(table, rows, values)
        else:
            print(f"readme_table: no {table}, so the limits are not compared with the run's")

        folder = os.path.abspath(args.spec_folder)
        shown = os.path.relpath(folder, ROOT) if folder.startswith(ROOT + os.sep) else folder
        netlists = os.path.join(os.path.dirname(folder), "netlists")
        block = make_table(rows, values, netlists, shown)

        with open(args.readme) as stream:
            text = stream.read()
        text = replace_between_markers(text, block, args.readme)
    except (TableError, OSError) as error:
        sys.exit(f"readme_table: {error}")

    with open(args.readme, "w") as stream:
        stream.write(text)
    measured = sum(row["name"] in values for row in rows)
    print(f"readme_table: {args.readme}: {len(rows)} rows, {measured} measured, from {shown}")


if __name__ == "__main__":
    main(sys.argv)
