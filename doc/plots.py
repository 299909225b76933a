# Makes the datasheet's plots from a run's files
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# The package beside doc/, for a run from any folder
sys.path.insert(0, str(ROOT))

from addicyc import convert, loop, model, reading  # noqa: E402
from addicyc.reading import MeasurementError  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    plt = None

SIZE = (6.4, 4.0)
DPI = 100
SAMPLE_RATE = 500e3
FULL_SCALE = 512  # code amplitude of a full-scale sine
WAKE_WINDOW = (-0.25e-6, 5e-6)
PHASE = 1 / 6e6
CONFIGURATIONS = [("sample", "C0"), ("amp", "C1"), ("stage2", "C2"), ("feedback", "C3")]
LEVELS = {"low": ":", "mid": "-", "high": "--"}


def style():
    plt.rcParams.update({"font.size": 10, "axes.labelsize": 10, "legend.fontsize": 8,
                         "xtick.labelsize": 9, "ytick.labelsize": 9, "axes.grid": True,
                         "grid.alpha": 0.3, "lines.linewidth": 1.0})


def save(figure, path, right=1.0):
    figure.tight_layout(rect=(0, 0, right, 1))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"plots: wrote {path}")


def required(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    return path


# MODEL SPECTRUM
def model_spectrum(folder, out):
    codes = np.array(model.read_codes(required(folder, "sine.codes"), model.POINTS), dtype=float)
    sndr = model.sndr_db(codes, model.CYCLES)
    amplitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE)
    frequency = np.arange(level.size) * SAMPLE_RATE / codes.size
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e3, level[1:], color="C0", label=f"SNDR {sndr:.1f} dB")
    axes.set_xlim(0, SAMPLE_RATE / 2e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.legend(loc="upper right", fontsize=9)
    save(figure, out / "model_spectrum.png")


# MODEL LINEARITY
def model_linearity(folder, out):
    path = required(folder, "linearity.dat")
    header, data = reading.read_columns(path)
    missing = [name for name in ("code", "dnl", "inl") if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks columns {', '.join(missing)}")
    code, dnl, inl = (data[:, header.index(name)] for name in ("code", "dnl", "inl"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(code, dnl, color="C0", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(code, inl, color="C1", linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, 1023)
    for axes, values in ((upper, dnl), (lower, inl)):
        reach = max(0.5, 1.2 * float(np.max(np.abs(values))))
        axes.set_ylim(-reach, reach)
    save(figure, out / "model_linearity.png")


# WAKE-UP
def wake_up(folder, out):
    table = convert.read_table(required(folder, "convert.dat"))
    time = table["time"]
    half_supply = table["vdd"] / 2
    releases = convert.crossings(time, table["pd"], half_supply, rising=False)
    if releases.size == 0:
        raise MeasurementError("PD never falls through vdd/2: no power-down release")
    release = releases[0]
    rises = convert.crossings(time, table["dvalid"], half_supply, rising=True)
    falls = convert.crossings(time, table["dvalid"], half_supply, rising=False)
    rises = rises[rises > release]
    if rises.size == 0 or not np.any(falls > rises[0]):
        raise MeasurementError("no whole DVALID pulse after the power-down release")
    arrival = rises[0]
    code = convert.read_code(table, (arrival + falls[falls > arrival][0]) / 2)
    start, stop = release + WAKE_WINDOW[0], release + WAKE_WINDOW[1]
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"convert.dat does not cover {WAKE_WINDOW[1] * 1e6:g} us after the release")

    shown = (time >= start) & (time <= stop)
    elapsed = (time[shown] - release) * 1e6
    current = table["p_supply"][shown] / table["vdd"][shown] * 1e6
    # The switching spikes reach ten times the mean, so the mean over each
    # clock phase is drawn over the instantaneous current, whose peaks are cut.
    # The phases count from the release, which lies 5 ns before a clock edge.
    edges = release + PHASE * np.arange(np.floor(WAKE_WINDOW[0] / PHASE), np.ceil(WAKE_WINDOW[1] / PHASE) + 1)
    means = [convert.trapezoid_mean(time, table["p_supply"] / table["vdd"], low, high) * 1e6
             for low, high in zip(edges[:-1], edges[1:])]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1.4]})
    upper.plot(elapsed, table["pd"][shown], color="C3", label="PD")
    upper.plot(elapsed, table["dvalid"][shown], color="C0", label="DVALID")
    upper.set_ylabel("Voltage (V)")
    upper.set_ylim(-0.1, 1.45)
    upper.legend(loc="upper center", ncol=2)
    lower.plot(elapsed, current, color="0.7", linewidth=0.6,
               label=f"instantaneous, peaks to {np.max(current):.0f} uA")
    lower.step((edges - release) * 1e6, means + means[-1:], where="post", color="C2", linewidth=1.4,
               label="mean over a clock phase")
    lower.set_ylim(0, 2.0 * max(means))
    lower.set_ylabel("Supply current (uA)")
    lower.set_xlabel("Time from PD release (us)")
    lower.set_xlim(WAKE_WINDOW[0] * 1e6, WAKE_WINDOW[1] * 1e6)
    lower.legend(loc="lower right")
    moment = (arrival - release) * 1e6
    for axes in (upper, lower):
        axes.axvline(moment, color="k", linestyle="--", linewidth=0.8)
    upper.annotate(f"first code {code} at {moment:.2f} us", (moment, 0.6), xytext=(-8, 0),
                   textcoords="offset points", ha="right", va="center", fontsize=9)
    save(figure, out / "wake_up.png")


# OTA1 LOOPS
def ota1_loops(folder, out):
    path = required(folder, "loops.dat")
    frequency, loops = loop.read_loops(path)
    band = frequency >= loop.BAND_START
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for configuration, colour in CONFIGURATIONS:
        for level, line in ([("", "-")] if configuration == "sample" else LEVELS.items()):
            name = f"out_{configuration}_{level}" if level else f"out_{configuration}"
            if name not in loops:
                raise MeasurementError(f"{path} holds no {name} return ratio")
            ratio = loops[name][band]
            phase = np.degrees(np.unwrap(np.angle(ratio)))
            # The unwrapped phase starts within half a turn of zero at the band's start.
            phase -= 360 * np.round(phase[0] / 360)
            label = name[len("out_"):].replace("_", " ")
            upper.semilogx(frequency[band], 20 * np.log10(np.abs(ratio)), color=colour, linestyle=line, label=label)
            lower.semilogx(frequency[band], phase, color=colour, linestyle=line)
    extra = sorted(name for name in loops if name.startswith("out_")
                   and name[len("out_"):].split("_")[0] not in dict(CONFIGURATIONS))
    if extra:
        raise MeasurementError(f"{path} holds return ratios this plot does not draw: {', '.join(extra)}")
    upper.axhline(0, color="k", linewidth=0.6)
    upper.set_ylabel("Loop gain (dB)")
    lower.axhline(-180, color="k", linewidth=0.6)
    lower.set_ylabel("Phase (degrees)")
    lower.set_ylim(-360, 90)
    lower.set_yticks([-360, -270, -180, -90, 0, 90])
    lower.set_xlabel("Frequency (Hz)")
    lower.set_xlim(frequency[band][0], frequency[band][-1])
    figure.legend(*upper.get_legend_handles_labels(), loc="center right", fontsize=8)
    save(figure, out / "ota1_loops.png", right=0.8)


PLOTS = [("model", model_spectrum, "model bench run folder with sine.codes"),
         ("linearity", model_linearity, "folder with linearity.dat"),
         ("convert", wake_up, "convert bench run folder with convert.dat"),
         ("ota1", ota1_loops, "ota1 bench run folder with loops.dat")]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Makes the datasheet's plots; each given folder makes its plot.")
    for name, _, text in PLOTS:
        parser.add_argument(f"--{name}", metavar="FOLDER", help=text)
    parser.add_argument("--out", default=str(ROOT / "doc"), metavar="FOLDER", help="where the PNGs go")
    options = parser.parse_args(arguments)
    chosen = [(function, getattr(options, name)) for name, function, _ in PLOTS if getattr(options, name)]
    if not chosen:
        parser.error("give at least one run folder")
    if plt is None:
        print("plots: matplotlib is not installed in this Python", file=sys.stderr)
        return 1
    out = Path(options.out)
    if not out.is_dir():
        print(f"plots: {out} is not a folder", file=sys.stderr)
        return 1
    style()
    try:
        for function, folder in chosen:
            function(folder, out)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
