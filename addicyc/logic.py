import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = "rtl/adc_ctrl.sv"
MODEL = "model/addicyc_model.sv"
BENCH = "benches/logic_tb.sv"
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"logic\.(\w+) = (\S*)")
COMPLETION = re.compile(r"logic bench complete: (\d+) cases, (\d+) codes")
FINISH = re.compile(r".*: \$finish called at \d+ \(\w+\)")


class BenchError(Exception):
    pass


def read_figures(text):
    # The figures count only in a run that printed each once and then its completion line.
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    ends = [number for number, line in enumerate(lines) if COMPLETION.fullmatch(line)]
    if not ends:
        raise BenchError("the run has no completion line")
    if len(ends) > 1:
        raise BenchError("the run has more than one completion line")
    end = ends[0]
    if not all(FINISH.fullmatch(line) for line in lines[end + 1:]):
        raise BenchError(f"the run goes on after its completion line: {lines[end + 1]}")

    figures = {}
    for line in lines[:end]:
        if not line.startswith("logic."):
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"figure line does not parse: {line}")
        name, value = match.groups()
        if name not in FIGURES:
            raise BenchError(f"unknown figure logic.{name}")
        if name in figures:
            raise BenchError(f"logic.{name} is printed twice")
        if not value.isdigit():
            raise BenchError(f"logic.{name} is not a count: {value}")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the run lacks {', '.join('logic.' + name for name in missing)}")

    cases = int(COMPLETION.fullmatch(lines[end]).group(1))
    reported = sum(1 for line in lines[:end] if line.startswith("case "))
    if reported != cases:
        raise BenchError(f"the completion line counts {cases} cases, the run reports {reported}")
    return [(name, figures[name]) for name in FIGURES]


def run(directory, sources):
    directory.mkdir(parents=True, exist_ok=True)
    program = directory / "logic_tb.vvp"
    log = directory / "logic.log"
    program.unlink(missing_ok=True)
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program)] + [str(source) for source in sources],
                                  capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run iverilog: {error.strerror}")
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed:\n{compiled.stderr.strip()}")

    try:
        simulated = subprocess.run(["vvp", "-n", str(program)], cwd=directory, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run vvp: {error.strerror}")
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}, see {log}")
    return read_figures(simulated.stdout)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m addicyc.logic",
                                     description="Compile and run the logic bench, then print its figures.")
    parser.add_argument("--model", type=pathlib.Path, default=ROOT / MODEL,
                        help=f"model source in place of {MODEL}")
    options = parser.parse_args(arguments)

    directory = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    sources = [ROOT / CONTROLLER, options.model, ROOT / BENCH]
    try:
        figures = run(directory, sources)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
