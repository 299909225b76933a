from pathlib import Path

import numpy as np

from addicyc import model, reading
from addicyc.reading import MeasurementError

BITS = 10
CODES = 2 ** BITS
LSB = model.LSB
VRN = 0.30
VRP = 0.80
PER_CODE = 8


# RAMP
def ramp(per_code=PER_CODE):
    # From 1 LSB below VRN to 1 LSB above VRP. The inputs sit half a step off
    # the ideal transitions, so that an ideal converter gives every inner code
    # exactly per_code inputs rather than a tie decided by rounding.
    step = LSB / per_code
    count = round((VRP - VRN + 2 * LSB) / step)
    return VRN - LSB + (np.arange(count) + 0.5) * step


# PARAMETERS
def read_parameters(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    params = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not reading.is_number(fields[1]):
            raise MeasurementError(f"{path}:{number} is not a 'name value' line")
        if fields[0] in params:
            raise MeasurementError(f"{path}:{number} sets {fields[0]} a second time")
        params[fields[0]] = float(fields[1])
    if not params:
        raise MeasurementError(f"{path} holds no parameter")
    return params


# HISTOGRAM
def linearity(codes):
    # DNL of each inner code from its share of a linear ramp, against the mean
    # width of codes 1 to 1022; the end codes are open-ended and left out.
    # INL of code k is the running sum of DNL up to k: the error of the
    # transition at the top of code k from the line through the first and last
    # transitions, negative where the converter reads high. The mean width
    # makes that sum return to zero at code 1022, and the line is still taken
    # out so that rounding leaves no tilt.
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasurementError("no codes")
    if codes.dtype.kind not in "iu":
        raise MeasurementError("the codes are not integers")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise MeasurementError(f"a code lies outside 0 to {CODES - 1}")
    hits = np.bincount(codes, minlength=CODES)
    # A ramp that never reaches an end code cuts its neighbour short.
    for end in (0, CODES - 1):
        if hits[end] == 0:
            raise MeasurementError(f"the ramp never gives code {end}, so code {1 if end == 0 else CODES - 2} is cut short")
    inner = hits[1:CODES - 1].astype(float)
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    inl -= inl[-1] * np.arange(1, inl.size + 1) / inl.size
    return np.arange(1, CODES - 1), dnl, inl


def figures(dnl, inl):
    return [
        ("dnl_max_lsb", float(np.max(dnl))),
        ("dnl_min_lsb", float(np.min(dnl))),
        ("inl_max_lsb", float(np.max(inl))),
        ("inl_min_lsb", float(np.min(inl))),
        ("missing_codes", int(np.count_nonzero(dnl <= -1.0))),
    ]


def write_table(path, codes, dnl, inl):
    rows = "".join(f"{code:d} {d:.6f} {i:.6f}\n" for code, d, i in zip(codes, dnl, inl))
    Path(path).write_text("code dnl inl\n" + rows)


# RUN
def measure(params_path, folder, per_code=PER_CODE):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = read_parameters(params_path)
    codes = model.run_model(folder, params, ramp(per_code), False, "ramp")
    code_numbers, dnl, inl = linearity(codes)
    write_table(folder / "linearity.dat", code_numbers, dnl, inl)
    return figures(dnl, inl)


def main(arguments=None):
    # PARAMS_FILE OUT_FOLDER, or a model bench's run folder as $SIGNOFF_DIR.
    return reading.main("linearity", arguments, ["sine.params", "linearity"], measure)


if __name__ == "__main__":
    raise SystemExit(main())
