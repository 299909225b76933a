import math

import numpy as np
import pytest

from addicyc import characterise, model
from addicyc.reading import MeasurementError

LSB = 0.5 / 1024


# SPECTRUM
def quantised(amplitude=model.AMPLITUDE, noise=0.0, seed=3):
    vin = model.sine(amplitude=amplitude)
    vin = vin + np.random.default_rng(seed).normal(0.0, noise, vin.size) if noise else vin
    return np.clip(np.floor((vin - 0.3) / LSB + 0.25), 0, 1023)


def test_ideal_quantiser_gives_its_textbook_sndr():
    assert model.sndr_db(quantised(), model.CYCLES) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_half_amplitude_costs_six_db():
    full = model.sndr_db(quantised(), model.CYCLES)
    half = model.sndr_db(quantised(amplitude=model.AMPLITUDE / 2), model.CYCLES)
    assert full - half == pytest.approx(6.0, abs=0.6)


def test_known_noise_sets_the_sndr():
    # 200 uV rms beside 141 uV of quantisation: 10 log10(P / (q^2/12 + 200u^2)).
    sigma = 200e-6
    expected = 10 * math.log10((model.AMPLITUDE ** 2 / 2) / (LSB ** 2 / 12 + sigma ** 2))
    assert model.sndr_db(quantised(noise=sigma), model.CYCLES) == pytest.approx(expected, abs=0.4)


def test_wrong_bin_or_record_fails():
    codes = quantised()
    with pytest.raises(MeasurementError):
        model.sndr_db(codes, 256)
    with pytest.raises(MeasurementError):
        model.sndr_db(codes[:-1], model.CYCLES)
    with pytest.raises(MeasurementError):
        model.sndr_db(np.full(2048, 512.0), model.CYCLES)


def test_codes_file_must_hold_every_code(tmp_path):
    path = tmp_path / "codes"
    path.write_text("1\n2\n3\n")
    assert model.read_codes(path, 3) == [1, 2, 3]
    with pytest.raises(MeasurementError):
        model.read_codes(path, 4)
    path.write_text("1\nx\n3\n")
    with pytest.raises(MeasurementError):
        model.read_codes(path, 3)
    with pytest.raises(MeasurementError):
        model.read_codes(tmp_path / "missing", 3)


def test_noise_estimate_weights_each_amplification():
    params = {"stage1.sigma_sample": 100e-6, "stage1.sigma_amp": 0.0,
              "stage2.sigma_sample": 0.0, "stage2.sigma_amp": 0.0}
    assert model.input_noise(params) == pytest.approx(100e-6)
    params.update({"stage1.sigma_sample": 0.0, "stage1.sigma_amp": 200e-6})
    # 200 uV at A1's output is 100 uV at the input, A2's 50 uV, and so on.
    assert model.input_noise(params) == pytest.approx(math.sqrt(100e-6 ** 2 + 50e-6 ** 2 + 25e-6 ** 2 + 12.5e-6 ** 2))


# CHARACTERISATION
LEVELS = dict(low=-100e-6, mid=-300e-6, high=-600e-6, level_low=0.30, level_high=0.80)


def error(y):
    return characterise.static_error(y, LEVELS["low"], LEVELS["mid"], LEVELS["high"],
                                     LEVELS["level_low"], LEVELS["level_high"])


def test_static_error_passes_through_its_points():
    assert error(characterise.VCM) == pytest.approx(0.0, abs=1e-12)
    assert error(0.80) == pytest.approx(LEVELS["high"] - LEVELS["mid"])
    assert error(0.30) == pytest.approx(LEVELS["low"] - LEVELS["mid"])


def transistor_readings(first, later, later_split, feedback, feedback_split, rail):
    # Residues as the stage gives them with known fixed shifts and a known
    # static error, rail times the curve above. Decisions alternate from
    # d1 = +1, and each later shift and feedback shift is its base plus half
    # its split times the decision.
    def static(y):
        return rail * error(y)

    def settle(ideal, held):
        y = ideal
        for _ in range(5):
            y = ideal - static(held) + 2 * static(y)
        return y

    readings = {"droop": 0.0}
    readings["a1"] = settle(2 * characterise.VIN_MID - characterise.VRP + first, characterise.VCM)
    readings["f1"] = readings["a1"] + feedback + feedback_split / 2
    readings["a2"] = settle(2 * readings["f1"] - characterise.VRN + later - later_split / 2, readings["f1"])
    readings["f2"] = readings["a2"] + feedback - feedback_split / 2
    readings["a3"] = settle(2 * readings["f2"] - characterise.VRP + later + later_split / 2, readings["f2"])
    readings["f3"] = readings["a3"] + feedback + feedback_split / 2
    readings["a4"] = settle(2 * readings["f3"] - characterise.VRN + later - later_split / 2, readings["f3"])
    return readings


def test_shift_holds_no_static_error():
    # With a rail error three times the curve, the shifts must still come out
    # as planted: subtracting the static error twice, or not at all, moves
    # them by tens of microvolts.
    readings = transistor_readings(-1.2e-3, -1.9e-3, 0.7e-3, 1.5e-3, -0.25e-3, rail=3.0)

    def tripled(y):
        return 3.0 * error(y)

    found = characterise.shifts(readings, 0.5, 0.5, tripled)
    assert found["shift_first"] == pytest.approx(-1.2e-3, abs=1e-7)
    assert found["shift_later"] == pytest.approx(-1.9e-3, abs=1e-7)
    assert found["shift_later_split"] == pytest.approx(0.7e-3, abs=1e-7)
    assert found["shift_last"] == pytest.approx(-1.9e-3, abs=1e-7)
    assert found["shift_feedback"] == pytest.approx(1.5e-3, abs=1e-9)
    assert found["shift_feedback_split"] == pytest.approx(-0.25e-3, abs=1e-9)
    doubled = characterise.shifts(readings, 0.5, 0.5, lambda y: 2 * tripled(y))
    assert abs(doubled["shift_first"] + 1.2e-3) > 10e-6


def test_split_takes_its_sign_from_the_decision():
    # A later shift larger after d = +1 than after d = -1 gives a positive split, and the reverse a negative one.
    def none(y):
        return 0.0

    positive = characterise.shifts(transistor_readings(0.0, 0.0, 0.4e-3, 0.0, 0.0, rail=0.0), 0.5, 0.5, none)
    negative = characterise.shifts(transistor_readings(0.0, 0.0, -0.4e-3, 0.0, 0.0, rail=0.0), 0.5, 0.5, none)
    assert positive["shift_later_split"] == pytest.approx(0.4e-3, abs=1e-9)
    assert negative["shift_later_split"] == pytest.approx(-0.4e-3, abs=1e-9)


def test_capacitor_ratio_reads_the_units(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt s1_caps vin out x top1 bot1a bot1b bot2\n"
        "xc1a top1 bot1a cap_cmim w=20u l=20u\n"
        "xc1b top1 bot1b cap_cmim w=20e-6 l=10e-6\n"
        "xc2a x bot2 cap_cmim w=20u l=20u\n"
        "xc2b x bot2 cap_cmim w=20u l=20u\n"
        "xd vss vss cap_cmim w=20u l=20u\n"
        ".ends s1_caps\n")
    c1a, c1b = characterise.capacitor_ratio(netlist, "s1_caps")
    assert c1a == pytest.approx(0.5)
    assert c1b == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        characterise.capacitor_ratio(netlist, "s2_caps")


def test_capacitor_ratio_needs_every_capacitor(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt s1_caps x top1 bot1a bot2\nxc1a top1 bot1a cap_cmim w=20u l=20u\n"
                       "xc2 x bot2 cap_cmim w=20u l=20u\n.ends\n")
    with pytest.raises(MeasurementError):
        characterise.capacitor_ratio(netlist, "s1_caps")


def test_tagged_lines_must_all_parse():
    text = "junk\nparam vthp 0.6125\nparam vthn 0.4875\n"
    assert characterise.tagged(text, "param", ["vthp", "vthn"], "deck") == {"vthp": 0.6125, "vthn": 0.4875}
    with pytest.raises(MeasurementError):
        characterise.tagged(text, "param", ["vthp", "vcm"], "deck")
    with pytest.raises(MeasurementError):
        characterise.tagged("param vthp \n", "param", ["vthp"], "deck")


def test_stage1_readings_find_slew_and_time_constant():
    # A ramp of 10 V/us to within 120 mV, then a pole of 12 ns.
    starts, stop = characterise.sequence_starts()
    time = np.arange(0.0, stop + 5e-9, 0.1e-9)
    out = np.full(time.size, characterise.VCM)
    start = starts["a1_full"]
    slew, tau, dead, final = 10e6, 12e-9, 6e-9, 0.79
    linear = slew * tau
    t_slew = (final - characterise.VCM - linear) / slew
    after = time - start - dead
    ramp = characterise.VCM + slew * after
    tail = final - linear * np.exp(-(after - t_slew) / tau)
    out = np.where(after > 0, np.where(after < t_slew, ramp, tail), out)
    held = starts["f1_full"]
    out = np.where(time > held, final - 20.0 * (time - held), out)
    found = characterise.stage1_readings(time, out, starts, stop)
    assert found["slew"] == pytest.approx(slew, rel=0.05)
    assert found["tau"] == pytest.approx(tau, rel=0.05)
    assert found["dead"] == pytest.approx(dead, abs=1e-9)
    assert found["droop"] == pytest.approx(20.0, rel=1e-3)
    assert stop - characterise.DROOP_WINDOW > held
