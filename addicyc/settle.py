import math

import numpy as np

from addicyc import reading
from addicyc.reading import MeasurementError

PHASES = ("a1", "f1", "a4")
TIMES = ("ta1", "tf1", "ta2", "ta4", "tlong", "vinput")
COLUMNS = ("time", "v(xadc.out1)", "v(vcm_pin)")
READ_AT = 150e-9
# Droop is read where every tail of the bias lines has decayed: the last
# 800 ns of a 2 us stretched phase. The short window of 400 to 1000 ns is
# printed beside it, since a tail that outlasts it reads there as droop.
LATE_WINDOW = 800e-9
SHORT_WINDOW = (400e-9, 1000e-9)
GRID = 0.1e-9
SETTLED_SHARE = 0.1  # of the largest error in the phase
RING_FLOOR = 5e-6    # extrema smaller than this are simulator noise
SPACING = 1.5        # times the first half period
# Three shrinking extrema are needed for a ring. A pole pair of Q below about
# 0.65 leaves fewer above the floor, and reads as 0.5, the bound of no overshoot.
NO_RING = 0.5
VCM = 0.55
VREF = 0.25
LSB = 0.5 / 1024


def read_numbers(path, names):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    values = {}
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number} is not a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number} does not parse")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


def read_wave(path):
    header, data = reading.read_columns(path)
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks columns {', '.join(missing)}")
    time = data[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return time, data[:, header.index("v(xadc.out1)")], data[:, header.index("v(vcm_pin)")]


def fitted_line(time, out, start, first, last):
    window = (time >= start + first) & (time <= start + last)
    if np.count_nonzero(window) < 10:
        raise MeasurementError(f"fewer than ten points from {first * 1e9:.0f} to {last * 1e9:.0f} ns "
                               f"of the phase at {start * 1e6:.4f} us")
    slope, offset = np.polyfit(time[window] - start, out[window], 1)
    return slope, offset


def leak_free_line(time, out, start, length):
    if length < LATE_WINDOW + SHORT_WINDOW[1]:
        raise MeasurementError(f"a stretched phase of {length * 1e9:.0f} ns leaves no late window after the short one")
    return fitted_line(time, out, start, length - LATE_WINDOW, length)


def ring_q(time, out, start, slope, offset):
    # The ring is read once the error stays below a tenth of its largest
    # value, past the slewing and the switches' kick at the edge, and starts
    # at the largest extremum left. Alternate extrema that shrink, evenly
    # spaced half a ring period apart, decay as exp(-sigma t), and
    # Q = |p| / (2 sigma) for the pole pair p. An extremum that grows or comes
    # late belongs to a disturbance from elsewhere and ends the ring.
    grid = np.arange(start, start + READ_AT + GRID / 2, GRID)
    error = np.interp(grid, time, out) - (offset + slope * (grid - start))
    large = np.flatnonzero(np.abs(error) >= SETTLED_SHARE * np.max(np.abs(error)))
    turns = [index for index in range(large[-1] + 1, len(grid) - 1)
             if (error[index] - error[index - 1]) * (error[index + 1] - error[index]) < 0
             and abs(error[index]) >= RING_FLOOR]
    if not turns:
        return NO_RING
    first = max(turns, key=lambda index: abs(error[index]))
    ring = [first]
    for index in turns[turns.index(first) + 1:]:
        last = ring[-1]
        if np.sign(error[index]) == np.sign(error[last]):
            if abs(error[index]) > abs(error[last]):
                break
            continue
        late = len(ring) > 1 and index - last > SPACING * (ring[1] - ring[0])
        if abs(error[index]) >= abs(error[last]) or late:
            break
        ring.append(index)
    if len(ring) < 3:
        return NO_RING
    times = grid[ring]
    sigma = -np.polyfit(times, np.log(np.abs(error[ring])), 1)[0]
    omega = math.pi / float(np.mean(np.diff(times)))
    return math.hypot(omega, sigma) / (2 * sigma)


def measure(time, out, vcm, times):
    length = times["tlong"]
    figures = []
    errors = []
    short_errors = []
    rings = []
    lines = {}
    for phase in PHASES:
        start = times["t" + phase]
        if not (time[0] < start and start + length <= time[-1]):
            raise MeasurementError(f"the phase {phase} is not inside the file")
        slope, offset = leak_free_line(time, out, start, length)
        short_slope, short_offset = fitted_line(time, out, start, *SHORT_WINDOW)
        lines[phase] = offset
        value = float(np.interp(start + READ_AT, time, out))
        error = abs(value - offset)
        q = ring_q(time, out, start, slope, offset)
        errors.append(error)
        short_errors.append(abs(value - short_offset))
        rings.append(q)
        figures += [
            (f"err_{phase}_uv", error * 1e6),
            (f"err_short_fit_{phase}_uv", abs(value - short_offset) * 1e6),
            (f"droop_{phase}_uv_per_us", slope),  # V/s is uV/us
            (f"droop_short_fit_{phase}_uv_per_us", short_slope),
            (f"ring_q_{phase}", q),
        ]
    step = abs(lines["a1"] - float(np.interp(times["ta1"] - 2e-9, time, out)))
    shift = (lines["a4"] - VCM - 16 * (times["vinput"] - VCM) + 15 * VREF) / 16 / LSB
    kick = abs(float(np.interp(times["ta2"] + READ_AT, time, vcm)) - VCM)
    window = (time >= times["tf1"]) & (time <= times["tf1"] + length)
    dip = VCM - float(np.min(vcm[window]))
    figures += [
        ("err_uv", max(errors) * 1e6),
        ("err_short_fit_uv", max(short_errors) * 1e6),
        ("ring_q", max(rings)),
        ("step_a1_v", step),
        ("shift_lsb", shift),
        ("vcm_dip_mv", dip * 1e3),
        ("vcm_kick_uv", kick * 1e6),
    ]
    return figures


def main(arguments=None):
    return reading.main("settle", arguments, ["settle.dat", "settle_times.txt"],
                        lambda wave, times: measure(*read_wave(wave), read_numbers(times, TIMES)))


if __name__ == "__main__":
    raise SystemExit(main())
