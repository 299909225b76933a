import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PHASE = 1 / 6e6
EDGE = 1e-9
VRP = 0.80
VRN = 0.30
LSB = (VRP - VRN) / 1024
RELEASE = 0.4e-6
FIRST_SAMPLE = RELEASE + 0.9e-6
WAKE_CODE_US = (0.9e-6 + 19 * PHASE) * 1e6
# The first DC input is also the wake-up sample.
INPUTS = [600, 16, 157, 299, 440, 724, 866, 1007]
COLUMNS = ["time", "vdd", "pd", "dvalid"] + [f"dout{bit}" for bit in range(10)] + [
    "vin", "vrp", "vrn", "p_supply"]


def step_wave(levels, start_level):
    # levels: (time, level) pairs, each reached by a linear edge centred on its time
    points = [(0.0, start_level)]
    for instant, level in levels:
        points += [(instant - EDGE / 2, points[-1][1]), (instant + EDGE / 2, level)]
    return points


def write_convert(path, inputs, codes, vdd=1.2, power=None, release=True, columns=None,
                  swap_msb_lsb=False, header=True, mutate=None, dout_change=-5e-9):
    """Synthetic convert.dat: one code per input, the first also the wake-up sample."""
    samples = [FIRST_SAMPLE + index * 12 * PHASE for index in range(len(inputs))]
    rises = [sample + 19 * PHASE for sample in samples]
    stop = rises[-1] + 2 * PHASE

    waves = {
        "vdd": [(0.0, vdd)],
        "pd": step_wave([(RELEASE, 0.0)] if release else [], vdd),
        "dvalid": step_wave([edge for rise in rises for edge in ((rise, vdd), (rise + PHASE, 0.0))], 0.0),
        "vrp": [(0.0, VRP)],
        "vrn": [(0.0, VRN)],
        "p_supply": power or [(0.0, 116e-6)],
    }

    # VIN holds each input across its sampling instant only, with an unrelated level between.
    other = VRN + 0.37 * (VRP - VRN)
    vin_levels = []
    for sample, position in zip(samples, inputs):
        vin_levels += [(sample - PHASE / 2, VRN + (position + 0.25) * LSB), (sample + PHASE / 2, other)]
    waves["vin"] = step_wave(vin_levels, other)

    for bit in range(10):
        column = 9 - bit if swap_msb_lsb and bit in (0, 9) else bit
        levels = [(rise + dout_change, vdd * ((code >> bit) & 1)) for rise, code in zip(rises, codes)]
        waves[f"dout{column}"] = step_wave(levels, 0.0)

    corners = sorted({instant for wave in waves.values() for instant, _ in wave} | {stop})
    generator = np.random.default_rng(7)
    coarse = np.cumsum(generator.uniform(2e-9, 40e-9, size=int(stop / 2e-9)))
    time = np.unique(np.concatenate((corners, coarse[coarse < stop])))
    time = time[time <= stop]

    table = {"time": time}
    for name, points in waves.items():
        instants, values = zip(*points)
        table[name] = np.interp(time, instants, values)
    if mutate:
        mutate(table)

    names = columns or COLUMNS
    lines = [" " + "  ".join(f"{name:<14}" for name in names)] if header else []
    for row in range(len(time)):
        lines.append(" " + "  ".join(f"{table[name][row]: .8e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, environment=None):
    result = subprocess.run([sys.executable, "-m", "addicyc.convert", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, **(environment or {})})
    figures = dict(re.findall(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def measured(tmp_path, inputs, codes, **options):
    code, figures = run(write_convert(tmp_path / "convert.dat", inputs, codes, **options))
    assert code == 0
    return figures


# IDEAL CONVERTER

def test_ideal_codes_give_zero_error_and_wake_time(tmp_path):
    figures = measured(tmp_path, INPUTS, INPUTS)
    for number, position in enumerate(INPUTS, 1):
        assert figures[f"code_{number}"] == position
        assert figures[f"ideal_code_{number}"] == pytest.approx(position, abs=1e-3)
    assert figures["dc_err_lsb"] == 0
    assert figures["wake_err_lsb"] == 0
    assert figures["wake_code_us"] == pytest.approx(WAKE_CODE_US, abs=1e-4)
    assert figures["phase_ns"] == pytest.approx(PHASE * 1e9, abs=1e-3)


def test_signoff_folder_is_read(tmp_path):
    write_convert(tmp_path / "convert.dat", INPUTS, INPUTS)
    code, figures = run(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert code == 0
    assert figures["dc_err_lsb"] == 0


def test_columns_are_found_by_name(tmp_path):
    codes = [INPUTS[0] + 1] + INPUTS[1:]
    shuffled = list(reversed(COLUMNS[1:])) + COLUMNS[:1]
    figures = measured(tmp_path, INPUTS, codes, columns=shuffled)
    assert figures["code_1"] == INPUTS[0] + 1
    assert figures["code_2"] == INPUTS[1]
    assert figures["wake_err_lsb"] == pytest.approx(1, abs=1e-9)
    assert figures["dc_err_lsb"] == pytest.approx(1, abs=1e-9)


def test_codes_are_read_in_the_middle_of_the_pulse(tmp_path):
    figures = measured(tmp_path, INPUTS, INPUTS, dout_change=PHASE / 4)
    assert figures["dc_err_lsb"] == 0
    assert figures["code_2"] == INPUTS[1]


def test_logic_threshold_follows_supply(tmp_path):
    figures = measured(tmp_path, INPUTS, INPUTS, vdd=1.08)
    assert figures["dc_err_lsb"] == 0
    assert figures["wake_code_us"] == pytest.approx(WAKE_CODE_US, abs=1e-4)


# FIT

def test_transition_errors_of_four_tenths_stay_within_one_lsb(tmp_path):
    # The inputs sit at code centres (k + 0.25 LSB), so transition errors below half an LSB
    # leave every code in place.
    shifts = [0.4, -0.4, 0.4, -0.4, 0.4, -0.4, 0.4, -0.4]
    codes = [math.floor(position + 0.25 + 0.25 + shift) for position, shift in zip(INPUTS, shifts)]
    figures = measured(tmp_path, INPUTS, codes)
    assert figures["dc_err_lsb"] <= 1
    assert figures["wake_err_lsb"] <= 1


def test_gain_and_offset_are_removed_exactly(tmp_path):
    inputs = [544, 16, 148, 280, 412, 676, 808, 1000]
    codes = [int(0.75 * position + 7) for position in inputs]
    figures = measured(tmp_path, inputs, codes)
    assert figures["dc_err_lsb"] == 0
    assert figures["wake_err_lsb"] == 0

    codes[0] += 2
    figures = measured(tmp_path, inputs, codes)
    assert figures["wake_err_lsb"] == pytest.approx(2, abs=1e-9)
    assert figures["dc_err_lsb"] == pytest.approx(2, abs=1e-9)


def test_endpoints_are_the_extreme_inputs_not_the_first_and_last(tmp_path):
    inputs = [280, 16, 544, 1000, 148, 676, 412, 808]
    codes = [int(0.75 * position + 7) for position in inputs]
    codes[inputs.index(16)] += 2
    figures = measured(tmp_path, inputs, codes)
    # Line through (16, 21) and (1000, 757); the next input up is furthest below it.
    assert figures["dc_err_lsb"] == pytest.approx(2 * (1000 - 148) / (1000 - 16), abs=1e-3)


@pytest.mark.parametrize("errors, worst", [
    ({3: 1}, 1),
    ({3: 3, 6: -1}, 3),
    ({3: -1, 6: 3}, 3),
    ({3: -3, 6: 1}, 3),
    ({3: 1, 6: -3}, 3),
])
def test_worst_middle_error(tmp_path, errors, worst):
    codes = list(INPUTS)
    for index, error in errors.items():
        codes[index] += error
    figures = measured(tmp_path, INPUTS, codes)
    assert figures["dc_err_lsb"] == pytest.approx(worst, abs=1e-9)
    assert figures["wake_err_lsb"] == 0


@pytest.mark.parametrize("error", [2, -2])
def test_wake_error_either_sign(tmp_path, error):
    codes = [INPUTS[0] + error] + INPUTS[1:]
    figures = measured(tmp_path, INPUTS, codes)
    assert figures["wake_err_lsb"] == pytest.approx(2, abs=1e-9)
    assert figures["dc_err_lsb"] == pytest.approx(2, abs=1e-9)


@pytest.mark.parametrize("inputs", [
    [16, 600, 157, 299, 440, 724, 866, 1007],
    [1007, 16, 157, 299, 440, 724, 866, 600],
])
def test_wake_sample_at_an_endpoint_fails(tmp_path, inputs):
    # An endpoint lies on the line by construction, so its error would read zero.
    assert_fails(write_convert(tmp_path / "convert.dat", inputs, inputs))


def test_msb_and_lsb_are_not_interchangeable(tmp_path):
    straight = measured(tmp_path, INPUTS, INPUTS)
    swapped = measured(tmp_path, INPUTS, INPUTS, swap_msb_lsb=True)
    assert straight["code_3"] == 157
    assert swapped["code_3"] == 157 - 1 + 512
    assert swapped["dc_err_lsb"] > 2


# POWER

def window():
    rises = [FIRST_SAMPLE + index * 12 * PHASE + 19 * PHASE for index in range(len(INPUTS))]
    return rises[2], rises[-1]


def test_constant_power(tmp_path):
    figures = measured(tmp_path, INPUTS, INPUTS, power=[(0.0, 87e-6)])
    assert figures["power_uw"] == pytest.approx(87, abs=1e-3)


def test_power_outside_the_window_is_ignored(tmp_path):
    start, stop = window()
    power = [(0.0, 400e-6), (start - PHASE, 400e-6), (start - PHASE + 1e-12, 116e-6),
             (stop + 10e-9, 116e-6), (stop + 10e-9 + 1e-12, 900e-6)]
    figures = measured(tmp_path, INPUTS, INPUTS, power=power)
    assert figures["power_uw"] == pytest.approx(116, abs=1e-3)


def test_unequal_power_inside_the_window(tmp_path):
    start, stop = window()
    middle = start + (stop - start) / 4
    power = [(0.0, 100e-6), (middle, 100e-6), (middle + 1e-12, 300e-6)]
    figures = measured(tmp_path, INPUTS, INPUTS, power=power)
    assert figures["power_uw"] == pytest.approx(100 / 4 + 300 * 3 / 4, abs=1e-3)


# FAILURES

def assert_fails(*arguments, environment=None):
    code, figures = run(*arguments, environment=environment)
    assert code != 0
    assert figures == {}


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "convert.dat")


def test_no_file_named_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "addicyc.convert"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / "convert.dat").write_text("\n")
    assert_fails(tmp_path / "convert.dat")


def test_missing_header_fails(tmp_path):
    assert_fails(write_convert(tmp_path / "convert.dat", INPUTS, INPUTS, header=False))


@pytest.mark.parametrize("column", ["p_supply", "dout9", "vin", "dvalid", "time"])
def test_missing_column_fails(tmp_path, column):
    columns = [name for name in COLUMNS if name != column]
    assert_fails(write_convert(tmp_path / "convert.dat", INPUTS, INPUTS, columns=columns))


@pytest.mark.parametrize("damage", [
    lambda fields: fields[:5] + ["1.0e-6x"] + fields[6:],
    lambda fields: fields[:-1],
    lambda fields: fields[:3] + ["nan"] + fields[4:],
])
def test_garbled_row_fails(tmp_path, damage):
    path = write_convert(tmp_path / "convert.dat", INPUTS, INPUTS)
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = " ".join(damage(lines[middle].split()))
    path.write_text("\n".join(lines) + "\n")
    assert_fails(path)


def test_no_release_fails(tmp_path):
    assert_fails(write_convert(tmp_path / "convert.dat", INPUTS, INPUTS, release=False))


def test_power_down_low_from_the_start_fails(tmp_path):
    def low(table):
        table["pd"][:] = 0.0
    assert_fails(write_convert(tmp_path / "convert.dat", INPUTS, INPUTS, mutate=low))


def test_seven_codes_fail(tmp_path):
    assert_fails(write_convert(tmp_path / "convert.dat", INPUTS[:7], INPUTS[:7]))


def test_codes_before_the_release_do_not_count(tmp_path):
    def late(table):
        release = FIRST_SAMPLE + 19 * PHASE + 2 * PHASE
        table["pd"] = np.where(table["time"] < release, table["vdd"], 0.0)
    assert_fails(write_convert(tmp_path / "convert.dat", INPUTS, INPUTS, mutate=late))


def test_dout_between_levels_fails(tmp_path):
    def weak(table):
        rise = FIRST_SAMPLE + 4 * 12 * PHASE + 19 * PHASE
        pulse = (table["time"] > rise) & (table["time"] < rise + PHASE)
        table["dout3"][pulse] = 0.55
    assert_fails(write_convert(tmp_path / "convert.dat", INPUTS, INPUTS, mutate=weak))
