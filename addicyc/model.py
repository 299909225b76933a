import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from addicyc import characterise
from addicyc.reading import MeasurementError

ROOT = characterise.ROOT
SOURCES = ("rtl/adc_ctrl.sv", "model/addicyc_model.sv", "benches/model_tb.sv")
LSB = 0.5 / 1024
POINTS = 2048
CYCLES = 211           # prime, so every code of the sine is a new phase
AMPLITUDE = 0.25 - LSB / 2
SEED = 1
NOISE = ("stage1.sigma_sample", "stage1.sigma_amp", "stage2.sigma_sample", "stage2.sigma_amp")


# MODEL RUN
def write_parameters(path, params, noise):
    lines = [f"{name} {0.0 if name in NOISE and not noise else value:.10g}" for name, value in sorted(params.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, inputs, noise, name):
    # The model and the real controller in Icarus, from the earliest wake-up,
    # one code for each input.
    folder = Path(folder).resolve()
    binary = folder / "model.vvp"
    if not binary.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / s) for s in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    write_parameters(folder / f"{name}.params", params, noise)
    (folder / f"{name}.inputs").write_text("".join(f"{value:.9f}\n" for value in inputs))
    codes_path = folder / f"{name}.codes"
    result = subprocess.run(["vvp", "-n", str(binary), f"+inputs={name}.inputs", f"+codes={name}.codes",
                             f"+model_params={name}.params", f"+model_seed={SEED}"],
                            cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "codes" not in result.stdout:
        raise MeasurementError(f"the model run {name} failed, see {folder / (name + '.log')}")
    return read_codes(codes_path, len(inputs))


def read_codes(path, count):
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    if len(fields) != count or not all(field.isdigit() for field in fields):
        raise MeasurementError(f"{path} holds {len(fields)} entries, not {count} codes")
    codes = [int(field) for field in fields]
    if max(codes) > 1023:
        raise MeasurementError(f"{path} holds a code above 1023")
    return codes


# SPECTRUM
def sine(points=POINTS, cycles=CYCLES, amplitude=AMPLITUDE, centre=characterise.VCM):
    index = np.arange(points)
    return centre + amplitude * np.sin(2 * np.pi * cycles * index / points)


def sndr_db(codes, cycles):
    # Coherent sampling: the sine is one bin, and every other bin but DC is
    # noise and distortion.
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    if points < 16 or points % 2:
        raise MeasurementError(f"{points} codes: an even record of at least 16 is needed")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise MeasurementError(f"{cycles} cycles in {points} points is not coherent")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if not rest > 0:
        raise MeasurementError("the record has no noise or distortion at all")
    return 10 * math.log10(signal / rest)


def input_noise(params):
    # Input-referred estimate from .noise: the sample, then each stage-1
    # amplification's noise halved for every amplification before it, and
    # stage 2's behind the gain of 16.
    stage1 = params["stage1.sigma_sample"] ** 2 + params["stage1.sigma_amp"] ** 2 * sum(4.0 ** -k for k in range(1, 5))
    stage2 = (params["stage2.sigma_sample"] ** 2 + params["stage2.sigma_amp"] ** 2 * sum(4.0 ** -k for k in range(1, 6))) / 256
    return math.sqrt(stage1 + stage2)


# BENCH
def figures(params, rppd_ratio):
    shown = []
    for name in ("stage1.shift_first", "stage1.shift_feedback", "stage1.shift_feedback_split", "stage1.shift_later",
                 "stage1.shift_later_split", "stage1.shift_last",
                 "stage1.error_low", "stage1.error_mid", "stage1.error_high",
                 "stage2.error_low", "stage2.error_mid", "stage2.error_high"):
        shown.append((name.replace(".", "_") + "_uv", params[name] * 1e6))
    shown += [("vthp_mv", params["vthp"] * 1e3), ("vthn_mv", params["vthn"] * 1e3),
              ("slew_v_per_us", params["stage1.slew"] * 1e3), ("tau_ns", params["stage1.tau"]),
              ("dead_ns", params["stage1.dead"]), ("droop_uv_per_us", params["stage1.droop"] * 1e9),
              ("noise_sample_uv", params["stage1.sigma_sample"] * 1e6),
              ("noise_amp_uv", params["stage1.sigma_amp"] * 1e6),
              ("noise_input_uv", input_noise(params) * 1e6), ("rppd_noise_ratio", rppd_ratio)]
    return shown


def main():
    try:
        folder, header, netlist, temperature, vdd = characterise.corner_environment()
        params, rppd_ratio = characterise.characterise(folder, header, netlist, temperature, vdd)
        codes = run_model(folder, params, sine(), True, "sine")
        sndr = sndr_db(codes, CYCLES)
        quiet = sndr_db(run_model(folder, params, sine(), False, "sine_noiseless"), CYCLES)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("The noise is an estimate from .noise of ota1 in its sampling and amplification loops.")
    for name, value in figures(params, rppd_ratio):
        print(f"{name} = {value:.6g}")
    print(f"sndr_noiseless_db = {quiet:.4f}")
    print(f"sndr_db = {sndr:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
