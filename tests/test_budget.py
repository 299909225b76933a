import math
import subprocess
import sys
from pathlib import Path

import pytest

from addicyc import budget

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.5 / 1024
PHASE = 1 / 6e6


# NOISE

def test_kt_over_c_by_hand():
    # 1.380649e-23 J/K * 300.15 K / 1 pF
    assert budget.kt_over_c(1e-12, 27) == pytest.approx(4.144018e-9, rel=1e-6)
    # 1.380649e-23 J/K * 358.15 K / 2 pF
    assert budget.kt_over_c(2e-12, 85) == pytest.approx(2.472397e-9, rel=1e-6)


def test_sampling_noise_by_hand():
    # (1 + 3) kT / (1 pF + 1 pF) at 85 C
    assert math.sqrt(budget.sampling_noise(1e-12, 1e-12, 85, 3.0)) == pytest.approx(99.45e-6, rel=1e-3)


def test_noise_scales_with_capacitance_without_parasitics():
    small = budget.total_noise(budget.noise_contributions(1e-12, 0.0, 0.0, 85, 3.0))
    large = budget.total_noise(budget.noise_contributions(2e-12, 0.0, 0.0, 85, 3.0))
    assert small / large == pytest.approx(math.sqrt(2), rel=1e-9)


def test_noise_grows_with_temperature_and_noise_factor():
    cold = budget.noise_at(2e-12, 27)
    hot = budget.noise_at(2e-12, 85)
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 300.15), rel=1e-9)
    quiet = budget.total_noise(budget.noise_contributions(2e-12, 0.17e-12, 0.26e-12, 85, 1.0))
    assert quiet < hot


@pytest.mark.parametrize("c1, total, parts, snr", [
    (1e-12, 168e-6, {"S1": 100e-6, "A1": 106e-6, "F1": 34e-6}, 58.1),
    (2e-12, 119e-6, {}, 59.6),
])
def test_plan_noise_is_reproduced(c1, total, parts, snr):
    contributions = budget.noise_contributions(c1, budget.INPUT_PARASITIC, budget.LOAD_PARASITIC,
                                               85, budget.NOISE_FACTOR)
    assert budget.total_noise(contributions) == pytest.approx(total, rel=0.10)
    by_phase = dict(contributions)
    for phase, value in parts.items():
        assert math.sqrt(by_phase[phase]) == pytest.approx(value, rel=0.10)
    assert budget.snr_db(0.5, budget.total_noise(contributions), LSB) == pytest.approx(snr, abs=0.3)


# SNR

def test_quantisation_alone_gives_ideal_snr():
    assert budget.quantisation_noise(LSB) == pytest.approx(141e-6, rel=2e-3)
    assert budget.snr_db(0.5, 0.0, LSB) == pytest.approx(6.02 * 10 + 1.76, abs=0.01)


def test_equal_noise_costs_three_decibels():
    alone = budget.snr_db(0.5, 0.0, LSB)
    doubled = budget.snr_db(0.5, budget.quantisation_noise(LSB), LSB)
    assert alone - doubled == pytest.approx(10 * math.log10(2), abs=1e-9)


# CURRENTS

def test_total_current_by_hand():
    # 4 * 1 pF * 0.5 V / 1.333 us * 8 = 12 uA, and 4 * 1 pF * 0.5 V / (16 * 1.333 us) * 12 = 1.125 uA
    conversion_time = 8 * PHASE
    assert budget.first_stage_current(4, 1e-12, 0.5, conversion_time, 4) == pytest.approx(12e-6, rel=1e-9)
    assert budget.second_stage_current(4, 1e-12, 0.5, conversion_time, 4, 10) == pytest.approx(
        1.125e-6, rel=1e-9)
    assert budget.total_current(4, 1e-12, 0.5, conversion_time, 4, 10) == pytest.approx(
        13.125e-6, rel=1e-9)


def test_total_current_at_the_paper_setting():
    # 1 pF, 1 V, 1.92 us, 12 bits, N = 4, m = 4: 16.667 uA + 2.083 uA
    assert budget.total_current(4, 1e-12, 1.0, 1.92e-6, 4, 12) == pytest.approx(18.75e-6, rel=1e-9)


def test_tail_current():
    assert budget.tail_current_for_gm(200e-6, 20) == pytest.approx(20e-6, rel=1e-9)


# GAIN ERROR

def test_gain_error_by_hand():
    assert budget.gain_error_per_cycle(1000, 0.5) == pytest.approx(1 / 501, rel=1e-12)
    # 0.1 % of a 0.25 V residue, halved at the input: 125 uV
    assert budget.gain_error_lsb(1e-3, 0.25, 1, LSB) == pytest.approx(125e-6 / LSB, rel=1e-12)
    assert budget.gain_error_lsb(1e-3, 0.25, 2, LSB) == pytest.approx(187.5e-6 / LSB, rel=1e-12)


def test_plan_gain_error():
    error = budget.gain_error_per_cycle(10 ** (66 / 20), 0.48)
    assert error == pytest.approx(1e-3, rel=0.05)
    assert budget.gain_error_lsb(error, 0.25, 1, LSB) == pytest.approx(0.27, rel=0.05)


# SETTLING

@pytest.mark.parametrize("count", [1.0, 4.0, 7.4])
def test_settling_error_after_whole_time_constants(count):
    tau = 13e-9
    assert budget.settling_error(count * tau, tau) == pytest.approx(math.exp(-count), rel=1e-12)


def test_time_constants_and_gm():
    assert budget.time_constants_needed(0.5, 300e-6) == pytest.approx(math.log(0.5 / 300e-6), rel=1e-12)
    assert budget.loop_time_constant(1.3e-12, 0.48, 200e-6) == pytest.approx(13.542e-9, rel=1e-4)
    assert budget.gm_for_time_constant(1.3e-12, 0.48, 13.542e-9) == pytest.approx(200e-6, rel=1e-4)
    assert budget.slew_time(2e-12, -0.4, 24e-6) == pytest.approx(33.333e-9, rel=1e-4)
    assert budget.switch_time(1e3, 2e-12, 2) == pytest.approx(4e-9, rel=1e-12)


def test_plan_settling():
    stage1 = budget.first_stage_current(4, 2e-12, 0.5, 8 * PHASE, 4)
    amplification = budget.phase_budget(2e-12, budget.INPUT_PARASITIC, budget.LOAD_PARASITIC,
                                        stage1, 300e-6, amplification=True)
    assert amplification["beta"] == pytest.approx(0.48, abs=0.01)
    assert amplification["load"] == pytest.approx(1.3e-12, rel=0.02)
    assert amplification["slew"] == pytest.approx(33.3e-9, rel=0.01)
    assert 13e-9 < amplification["tau"] < 14.5e-9
    assert 180e-6 < amplification["gm"] <= 200e-6
    residue = 0.5 * budget.settling_error(amplification["linear"], amplification["tau"])
    assert residue == pytest.approx(300e-6, rel=1e-9)


# INPUT CHECKS

@pytest.mark.parametrize("capacitance", [0.0, -1e-12])
def test_capacitance_must_be_positive(capacitance):
    with pytest.raises(ValueError):
        budget.kt_over_c(capacitance, 27)
    with pytest.raises(ValueError):
        budget.sampling_noise(capacitance, capacitance, 27, 3.0)
    with pytest.raises(ValueError):
        budget.amplification_noise(capacitance, 1e-12, 0.1e-12, 0.2e-12, 27, 3.0)
    with pytest.raises(ValueError):
        budget.first_stage_current(4, capacitance, 0.5, 1e-6, 4)
    with pytest.raises(ValueError):
        budget.loop_time_constant(capacitance, 0.5, 200e-6)
    with pytest.raises(ValueError):
        budget.slew_time(capacitance, 0.4, 24e-6)


def test_temperature_below_absolute_zero_fails():
    with pytest.raises(ValueError):
        budget.kt_over_c(1e-12, -300)


# MAIN

def test_main_recommends_two_picofarads():
    result = subprocess.run([sys.executable, "-m", "addicyc.budget"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "c1_pf = 2 " in result.stdout
    assert "snr_85c_db = " in result.stdout
