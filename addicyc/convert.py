import numpy as np

from addicyc import reading
from addicyc.reading import MeasurementError

BITS = 10
PHASES_PER_CONVERSION = 12
LATENCY_PHASES = 19
DC_INPUTS = 8
LOW_LEVEL = 0.3  # of vdd
HIGH_LEVEL = 0.7
COLUMNS = ["time", "vdd", "pd", "dvalid"] + [f"dout{bit}" for bit in range(BITS)] + [
    "vin", "vrp", "vrn", "p_supply"]


def read_table(path):
    header, data = reading.read_columns(path)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks columns {', '.join(missing)}")
    table = {name: data[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(table["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table


def crossings(time, signal, threshold, rising):
    # Linear interpolation between samples; a sample exactly on the threshold counts as below.
    above = signal - threshold > 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before = signal[index] - threshold[index]
    after = signal[index + 1] - threshold[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(table, name, instant):
    return float(np.interp(instant, table["time"], table[name]))


def trapezoid_mean(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def read_code(table, instant):
    supply = value_at(table, "vdd", instant)
    code = 0
    for bit in range(BITS):
        level = value_at(table, f"dout{bit}", instant)
        if LOW_LEVEL * supply <= level <= HIGH_LEVEL * supply:
            raise MeasurementError(
                f"dout{bit} is {level:.3f} V with vdd {supply:.3f} V at {instant * 1e6:.4f} us")
        if level > supply / 2:
            code |= 1 << bit
    return code


def ideal_code(table, instant):
    vin = value_at(table, "vin", instant)
    vrp = value_at(table, "vrp", instant)
    vrn = value_at(table, "vrn", instant)
    lsb = (vrp - vrn) / 2**BITS
    if not lsb > 0:
        raise MeasurementError(f"vrp {vrp} V is not above vrn {vrn} V at {instant * 1e6:.4f} us")
    return (vin - vrn) / lsb - 0.25


def measure(table):
    time = table["time"]
    half_supply = table["vdd"] / 2

    releases = crossings(time, table["pd"], half_supply, rising=False)
    if releases.size == 0:
        raise MeasurementError("PD never falls through vdd/2: no power-down release")
    release = releases[0]

    rises = crossings(time, table["dvalid"], half_supply, rising=True)
    rises = rises[rises > release]
    falls = crossings(time, table["dvalid"], half_supply, rising=False)

    # A DVALID pulse still high at the end of the file has no middle to read.
    pulses = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            pulses.append((rise, (rise + after[0]) / 2))
    if len(pulses) < DC_INPUTS:
        raise MeasurementError(
            f"{len(pulses)} codes after the power-down release, {DC_INPUTS} needed")

    phase = float(np.median(np.diff(rises))) / PHASES_PER_CONVERSION
    codes = []
    ideals = []
    inputs = []
    for rise, middle in pulses:
        sampled = rise - LATENCY_PHASES * phase
        if sampled < time[0]:
            raise MeasurementError(f"the sample of the code at {rise * 1e6:.4f} us precedes the file")
        codes.append(read_code(table, middle))
        ideals.append(ideal_code(table, sampled))
        inputs.append(value_at(table, "vin", sampled))

    # The first DC input is also the wake-up sample.
    dc = range(DC_INPUTS)
    wake = 0
    low = min(dc, key=lambda index: ideals[index])
    high = max(dc, key=lambda index: ideals[index])
    if ideals[high] - ideals[low] < 1:
        raise MeasurementError("the DC inputs do not span a code: no endpoint line")
    if wake in (low, high):
        raise MeasurementError("the wake-up sample is an endpoint of the line, so its error reads zero")
    slope = (codes[high] - codes[low]) / (ideals[high] - ideals[low])

    def error(index):
        return codes[index] - (codes[low] + slope * (ideals[index] - ideals[low]))

    window_start = rises[2]
    window_stop = rises[-1]
    if not window_stop > window_start:
        raise MeasurementError("no whole conversion after the third for the power window")

    figures = []
    for number, (code, ideal, vin) in enumerate(zip(codes, ideals, inputs), 1):
        figures.append((f"code_{number}", str(code)))
        figures.append((f"ideal_code_{number}", f"{ideal:.3f}"))
        figures.append((f"input_{number}_v", f"{vin:.9f}"))
    figures += [
        ("phase_ns", f"{phase * 1e9:.4f}"),
        ("dc_err_lsb", f"{max(abs(error(index)) for index in dc):.4f}"),
        ("wake_err_lsb", f"{abs(error(wake)):.4f}"),
        ("wake_code_us", f"{(rises[0] - release) * 1e6:.4f}"),
        ("power_uw", f"{trapezoid_mean(time, table['p_supply'], window_start, window_stop) * 1e6:.4f}"),
    ]
    return figures


def main(arguments=None):
    return reading.main("convert", arguments, ["convert.dat"], lambda path: measure(read_table(path)))


if __name__ == "__main__":
    raise SystemExit(main())
