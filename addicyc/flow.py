import os
import re
import sys

from addicyc import reading
from addicyc.reading import MeasurementError

TIMING_REPORT = "7_final_timing.rpt"
ROUTE_REPORT = "5_route_drc.rpt"
CORNERS = ("slow", "fast")
COUNTS = ("max slew", "max capacitance", "max fanout", "antenna")

CORNER_LINE = re.compile(r"corner (\S+)")
SLACK_LINE = re.compile(r"worst slack (\S+) (\S+)")
COUNT_LINE = re.compile(r"(.+) violation count (\S+)")


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")


def read_timing(path):
    # Worst setup and hold slack of each corner, and the violation counts of the whole layout.
    # Other lines are the path reports, for reading by hand.
    slacks = {}
    counts = {}
    corner = None
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        if line.startswith("corner"):
            match = CORNER_LINE.fullmatch(line)
            if not match or match[1] in slacks:
                raise MeasurementError(f"{where}: corner line does not parse or repeats a corner")
            corner = match[1]
            slacks[corner] = {}
        elif line.startswith("worst slack"):
            match = SLACK_LINE.fullmatch(line)
            if not match or match[1] not in ("max", "min") or corner is None:
                raise MeasurementError(f"{where}: slack line does not parse or has no corner")
            if match[1] in slacks[corner]:
                raise MeasurementError(f"{where}: second {match[1]} slack at corner {corner}")
            slacks[corner][match[1]] = reading.finite_number(match[2], where)
        elif any(line.startswith(f"{name} violation count") for name in COUNTS):
            match = COUNT_LINE.fullmatch(line)
            if not match or not match[2].isdigit() or match[1] in counts:
                raise MeasurementError(f"{where}: count line does not parse or repeats")
            counts[match[1]] = int(match[2])
    for corner in CORNERS:
        if corner not in slacks:
            raise MeasurementError(f"{path} has no {corner} corner")
    for corner, values in slacks.items():
        if set(values) != {"max", "min"}:
            raise MeasurementError(f"{path} lacks a setup or hold slack at corner {corner}")
    for name in COUNTS:
        if name not in counts:
            raise MeasurementError(f"{path} has no {name} violation count")
    return slacks, counts




def read_route_violations(path):
    # Detailed routing writes one entry a violation, and an empty file when there is none.
    violations = 0
    for number, line in enumerate(read_lines(path), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            violations += 1
        elif not violations or not text.startswith(("srcs:", "bbox =")):
            raise MeasurementError(f"{path}:{number} does not parse")
    return violations


def measure(timing_path, route_path):
    slacks, counts = read_timing(timing_path)
    return [
        ("setup_slack_ns", min(values["max"] for values in slacks.values())),
        ("hold_slack_ns", min(values["min"] for values in slacks.values())),
        ("violations", read_route_violations(route_path) + sum(counts.values())),
    ]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("flow: give the flow's report folder", file=sys.stderr)
        return 2
    folder = arguments[0]
    paths = [os.path.join(folder, TIMING_REPORT), os.path.join(folder, ROUTE_REPORT)]
    return reading.main("flow", paths, [TIMING_REPORT, ROUTE_REPORT], measure)


if __name__ == "__main__":
    raise SystemExit(main())
