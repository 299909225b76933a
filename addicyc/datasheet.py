import argparse
import csv
import sys
import tomllib
from pathlib import Path

from addicyc import reading
from addicyc.reading import MeasurementError

HEADER = ["row", "where", "value", "unit", "netlist"]
BEGIN = "<!-- performance begin"
END = "<!-- performance end -->"
LONGEST_ABOUT = 120
NOT_RUN = "not run"
NOT_MEASURED = "not measured"

# The view of each bench's figures. The drawn core (ota1 and s1_caps) is
# simulated extracted in every bench that holds it.
VIEWS = {
    "convert": "extracted core",
    "ota1": "extracted core",
    "settle": "extracted core",
    "powerdown": "extracted core",
    "startup": "extracted ota1",
    "ota2": "schematic",
    "comparator": "schematic",
    "decode": "schematic",
    "model": "model (parameters from this corner's schematic and extracted-core decks)",
    "logic": "RTL and model",
    "flow": "routed controller",
}
# Figures whose view is not their bench's.
FIGURE_VIEWS = {
    "convert.code_diff_lsb": "noiseless model against the extracted-core converter",
}


# SPECIFICATION
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path} does not parse: {error}")


def read_specification(limits_path, config_path):
    # Corners from the limits file, rows from both files in their order.
    limits = read_toml(limits_path)
    config = read_toml(config_path)
    corners = []
    for corner in limits.get("corner", []) + config.get("corner", []):
        if not {"name", "vdd", "temp"} <= corner.keys():
            raise MeasurementError(f"a corner lacks its name, vdd or temp: {corner}")
        corners.append(corner)
    names = [corner["name"] for corner in corners]
    if not corners or len(set(names)) != len(names):
        raise MeasurementError(f"{limits_path} and {config_path} give no corners or a corner twice")

    rows = []
    for path, data in ((limits_path, limits), (config_path, config)):
        for spec in data.get("spec", []):
            rows.append(read_row(spec, path, names))
    if not rows:
        raise MeasurementError(f"{limits_path} and {config_path} hold no [[spec]] row")
    seen = set()
    for row in rows:
        if row["name"] in seen:
            raise MeasurementError(f"row {row['name']} is given twice")
        seen.add(row["name"])
    return corners, rows


def read_row(spec, path, corner_names):
    name = spec.get("name")
    figure = spec.get("figure", "")
    if not name or "." not in figure:
        raise MeasurementError(f"{path}: a [[spec]] row lacks a name or a BENCH.NAME figure: {spec}")
    if "min" not in spec and "max" not in spec:
        raise MeasurementError(f"{path}: row {name} has neither min nor max")
    for key in ("min", "max"):
        if key in spec and (isinstance(spec[key], bool) or not isinstance(spec[key], (int, float))):
            raise MeasurementError(f"{path}: row {name} has a {key} that is not a number")
    bench = figure.split(".", 1)[0]
    if bench not in VIEWS:
        raise MeasurementError(f"{path}: row {name} comes from bench {bench}, whose view is not known")
    corners = spec.get("corners", corner_names)
    unknown = [corner for corner in corners if corner not in corner_names]
    if unknown:
        raise MeasurementError(f"{path}: row {name} names unknown corners {', '.join(unknown)}")
    return {"name": name, "bench": bench, "min": spec.get("min"), "max": spec.get("max"),
            "unit": spec.get("unit", ""), "about": spec.get("about", ""), "corners": list(corners),
            "view": FIGURE_VIEWS.get(figure, VIEWS[bench]),
            "stretch": bool(spec.get("stretch", False)), "samples": spec.get("samples"),
            "statistic": spec.get("statistic")}


# VALUES
def read_values(path, rows, corner_names):
    # {(row, corner): [values]} from signoff's values.csv. A row's corner may
    # carry a note after a comma (the statistic of a mismatch row).
    by_name = {row["name"]: row for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    except csv.Error as error:
        raise MeasurementError(f"{path} does not parse: {error}")
    if not lines or lines[0] != HEADER:
        raise MeasurementError(f"{path} does not start with the header {','.join(HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise MeasurementError(f"{path}:{number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = (field.strip() for field in fields)
        row = by_name.get(name)
        if row is None:
            raise MeasurementError(f"{path}:{number} gives row {name!r}, which the specification lacks")
        corner = where.split(",", 1)[0].strip()
        if corner not in corner_names:
            raise MeasurementError(f"{path}:{number} gives the unknown corner {corner!r}")
        if corner not in row["corners"]:
            raise MeasurementError(f"{path}:{number} gives {name} at {corner}, a corner the row is not held at")
        value = reading.finite_number(text, f"{path}:{number}")
        if unit != row["unit"]:
            raise MeasurementError(f"{path}:{number} gives {name} in {unit!r}, the specification in {row['unit']!r}")
        if not netlist:
            raise MeasurementError(f"{path}:{number} names no netlist")
        values.setdefault((name, corner), []).append(value)
    return values


# TABLE
def number(value):
    text = format(value, ".5g")
    return "0" if text == "-0" else text


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {number(row['min'])}")
    if row["max"] is not None:
        parts.append(f"at most {number(row['max'])}")
    text = ", ".join(parts)
    return f"{text} {row['unit']}" if row["unit"] else text


def about_text(row):
    # A long description keeps its part before the first colon or semicolon.
    about = row["about"]
    if len(about) > LONGEST_ABOUT:
        cuts = [about.find(mark) for mark in ("; ", ": ") if mark in about]
        if cuts:
            about = about[:min(cuts)]
    if row["samples"] and row["statistic"]:
        about += f" ({row['statistic']} of {row['samples']} samples)"
    return about


def shown(row, found):
    # The worst value against a one-sided limit, the range against a two-sided one.
    if row["min"] is not None and row["max"] is not None:
        low, high = min(found), max(found)
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    return number(max(found) if row["max"] is not None else min(found))


def meets(row, value):
    return ((row["min"] is None or value >= row["min"]) and
            (row["max"] is None or value <= row["max"]))


def cell(text):
    return text.replace("|", "\\|")


def table(corners, rows, values, allow_missing=False):
    names = [corner["name"] for corner in corners]
    lines = ["| Row | What it is | Limit | " + " | ".join(names) + " | View | Status |",
             "|" + "---|" * (len(names) + 5)]
    missing = []
    for row in rows:
        cells = []
        measured = []
        for corner in names:
            if corner not in row["corners"]:
                cells.append(NOT_RUN)
            elif (row["name"], corner) in values:
                found = values[(row["name"], corner)]
                measured += found
                cells.append(shown(row, found))
            else:
                missing.append(f"{row['name']} at {corner}")
                cells.append(NOT_MEASURED)
        if NOT_MEASURED in cells:
            status = NOT_MEASURED
        else:
            status = "met" if all(meets(row, value) for value in measured) else "missed"
        if row["stretch"]:
            status += " (stretch, gates nothing)"
        name = f"{row['name']} (stretch)" if row["stretch"] else row["name"]
        lines.append("| " + " | ".join(cell(text) for text in
                                        [name, about_text(row), limit_text(row)] + cells +
                                        [row["view"], status]) + " |")
    if missing and not allow_missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    return lines, missing


def caption(corners, run_name, missing):
    conditions = ", ".join(f"{corner['name']} ({number(corner['vdd'])} V, {number(corner['temp'])} C)"
                           for corner in corners)
    text = f"Figures of {run_name}, at the corners {conditions}."
    if missing:
        text += " Rows marked not measured have no value in that run."
    return text


# PAGE
def replace_section(text, run_name, lines):
    page = text.splitlines()
    begins = [index for index, line in enumerate(page) if line.startswith(BEGIN)]
    ends = [index for index, line in enumerate(page) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1:
        raise MeasurementError(f"the page needs one begin marker ({BEGIN} ...) and one end marker ({END}), "
                               f"and has {len(begins)} and {len(ends)}")
    begin, end = begins[0], ends[0]
    if end < begin:
        raise MeasurementError("the performance end marker stands before its begin marker")
    first = f"{BEGIN}: generated by `make datasheet` from the values of {run_name} -->"
    section = [first, ""] + lines + [""]
    return "\n".join(page[:begin] + section + page[end:]) + "\n"


def generate(values_path, limits_path, config_path, run_name, page_path, allow_missing=False):
    if not run_name.strip() or "--" in run_name or "\n" in run_name:
        raise MeasurementError(f"the run name {run_name!r} cannot stand in a markdown comment")
    corners, rows = read_specification(limits_path, config_path)
    values = read_values(values_path, rows, [corner["name"] for corner in corners])
    lines, missing = table(corners, rows, values, allow_missing)
    try:
        text = Path(page_path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {page_path}: {error.strerror}")
    page = replace_section(text, run_name, [caption(corners, run_name, missing), ""] + lines)
    Path(page_path).write_text(page)
    return missing


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Writes the performance table of the datasheet from a signoff run.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("limits", help="the locked limits file")
    parser.add_argument("config", help="the project's configuration")
    parser.add_argument("run_name", help="the run, as the caption names it (e.g. 'CI of commit abc1234')")
    parser.add_argument("page", help="the markdown page with the performance markers")
    parser.add_argument("--allow-missing", action="store_true",
                        help="print rows without a value as not measured instead of failing")
    options = parser.parse_args(arguments)
    try:
        missing = generate(options.values, options.limits, options.config, options.run_name, options.page,
                           options.allow_missing)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"datasheet: not measured: {', '.join(missing)}", file=sys.stderr)
    print(f"datasheet: wrote the performance table of {options.page}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
