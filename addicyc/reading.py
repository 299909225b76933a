import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def main(name, arguments, files, measure):
    # A bench's post script: its files from the arguments, or else from
    # $SIGNOFF_DIR under their usual names. Figures are printed as name = value.
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments and len(arguments) == len(files):
        paths = arguments
    elif not arguments and os.environ.get("SIGNOFF_DIR"):
        paths = [os.path.join(os.environ["SIGNOFF_DIR"], file) for file in files]
    else:
        print(f"{name}: give {' and '.join(files)}, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(*paths)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {value if isinstance(value, str) else format(value, '.6g')}")
    return 0


def finite_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text!r} is not finite")
    return value


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path):
    # A line of column names, then at least two rows of finite numbers.
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = [name.lower() for name in lines[0][1]]
    if any(is_number(name) for name in header):
        raise MeasurementError(f"{path} has no header line of column names")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number} has {len(fields)} values for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number} does not parse")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path} has fewer than two rows")
    return header, np.array(rows)
