import math
import sys

import numpy as np

from addicyc import reading
from addicyc.reading import MeasurementError

LOCKED = "stage2_mid"  # the A4 loop of the locked ota1.pm_deg
PEAK_START = 2.0  # times the first crossing
# A phase lasts 167 ns. Below 1 kHz leakage at X shunts the capacitive
# feedback, which can pull the loop gain under 0 dB at a few hertz at hot
# corners, so crossings are read from 1 kHz up.
BAND_START = 1e3


def read_loops(path):
    header, data = reading.read_columns(path)
    if header[0] != "frequency":
        raise MeasurementError(f"{path} does not start with a frequency column")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: frequency does not rise from above zero")

    loops = {}
    for index, name in enumerate(header[1:], 1):
        if name.endswith("_re"):
            base = name[:-3]
            if base + "_im" not in header:
                raise MeasurementError(f"{path} has {name} without {base}_im")
            loops[base] = data[:, index] + 1j * data[:, header.index(base + "_im")]
        elif not name.endswith("_im"):
            raise MeasurementError(f"{path} has column {name}, neither real nor imaginary part")
    if not loops:
        raise MeasurementError(f"{path} holds no return ratio")
    return frequency, loops


def log_interpolate(frequency, index, fraction):
    low = math.log10(frequency[index])
    high = math.log10(frequency[index + 1])
    return 10 ** (low + fraction * (high - low))


def unity_crossings(frequency, ratio):
    # Each crossing of |T| = 1, interpolated in dB against log frequency,
    # with the phase margin there: the angle between T and -1.
    level = 20 * np.log10(np.abs(ratio))
    crossings = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        fraction = level[index] / (level[index] - level[index + 1])
        point = ratio[index] + fraction * (ratio[index + 1] - ratio[index])
        margin = 180 - abs(math.degrees(math.atan2(point.imag, point.real)))
        crossings.append((log_interpolate(frequency, index, fraction), margin))
    return crossings


def phase_crossings(frequency, ratio, start):
    # Frequencies above start where T passes the negative real axis, with -|T| in dB.
    margins = []
    for index in np.flatnonzero((np.sign(ratio.imag[:-1]) != np.sign(ratio.imag[1:]))):
        if frequency[index + 1] <= start:
            continue
        fraction = ratio.imag[index] / (ratio.imag[index] - ratio.imag[index + 1])
        point = ratio[index] + fraction * (ratio[index + 1] - ratio[index])
        if point.real < 0:
            margins.append(-20 * math.log10(abs(point.real)))
    return margins


def loop_figures(frequency, ratio):
    band = frequency >= BAND_START
    frequency, ratio = frequency[band], ratio[band]
    crossings = unity_crossings(frequency, ratio)
    level = 20 * np.log10(np.abs(ratio))
    figures = {"crossings": len(crossings), "peak_db": float(np.max(level))}
    if not crossings:
        return figures
    first = crossings[0][0]
    figures["unity_mhz"] = first / 1e6
    figures["pm_deg"] = min(margin for _, margin in crossings)
    above = frequency >= PEAK_START * first
    if np.any(above):
        figures["peak_db"] = float(np.max(level[above]))
    margins = phase_crossings(frequency, ratio, first)
    # With no phase crossover in the sweep the gain margin is read at its top.
    figures["gm_db"] = min(margins) if margins else float(-level[-1])
    return figures


def measure(frequency, loops, locked=LOCKED):
    out = {name[len("out_"):]: ratio for name, ratio in loops.items() if name.startswith("out_")}
    bcn = {name[len("bcn_"):]: ratio for name, ratio in loops.items() if name.startswith("bcn_")}
    if not out:
        raise MeasurementError("no return ratio at the OTA output")
    if locked not in out:
        raise MeasurementError(f"no return ratio for {locked}")
    missing = [name for name in out if name not in bcn]
    if missing:
        raise MeasurementError(f"no vbcn return ratio for {', '.join(missing)}")

    per_loop = {}
    for name, ratio in out.items():
        figures = loop_figures(frequency, ratio)
        if "pm_deg" not in figures:
            raise MeasurementError(f"the loop {name} never crosses 0 dB")
        per_loop[name] = figures

    results = []
    for name, figures in per_loop.items():
        results += [
            (f"pm_{name}_deg", figures["pm_deg"]),
            (f"unity_{name}_mhz", figures["unity_mhz"]),
            (f"gm_{name}_db", figures["gm_db"]),
            (f"peak_{name}_db", figures["peak_db"]),
        ]
    results += [
        ("pm_deg", per_loop[locked]["pm_deg"]),
        ("pm_min_deg", min(figures["pm_deg"] for figures in per_loop.values())),
        ("gm_min_db", min(figures["gm_db"] for figures in per_loop.values())),
        ("peak_max_db", max(figures["peak_db"] for figures in per_loop.values())),
        ("crossings_max", max(figures["crossings"] for figures in per_loop.values())),
    ]
    bcn_figures = {name: loop_figures(frequency, ratio) for name, ratio in bcn.items()}
    results.append(("bcn_peak_db", max(float(np.max(20 * np.log10(np.abs(ratio)))) for ratio in bcn.values())))
    results.append(("bcn_crossings_max", max(figures["crossings"] for figures in bcn_figures.values())))
    crossing = [figures["pm_deg"] for figures in bcn_figures.values() if "pm_deg" in figures]
    if crossing:
        results.append(("bcn_pm_min_deg", min(crossing)))
    return results


def main(arguments=None):
    # --locked NAME picks the loop of pm_deg: amp_mid for the stage-2 bench.
    arguments = list(sys.argv[1:] if arguments is None else arguments)
    locked = LOCKED
    if arguments[:1] == ["--locked"]:
        if len(arguments) < 2:
            print("loop: --locked needs a loop name", file=sys.stderr)
            return 2
        locked = arguments[1]
        arguments = arguments[2:]
    return reading.main("loop", arguments, ["loops.dat"], lambda path: measure(*read_loops(path), locked=locked))


if __name__ == "__main__":
    raise SystemExit(main())
