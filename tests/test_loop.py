import math

import numpy as np
import pytest

from addicyc import loop

FREQUENCY = np.logspace(0, 9, 361)
CONFIGURATIONS = ("sample", "amp_mid", "stage2_mid", "feedback_mid")


def poles(gain, *corners):
    s = 1j * FREQUENCY
    ratio = gain * np.ones_like(s)
    for corner in corners:
        ratio = ratio / (1 + s / corner)
    return ratio


def exact_crossing(function, low, high):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def two_pole_margin(gain, first, second):
    def ratio(frequency):
        return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    crossing = exact_crossing(ratio, 1, 1e9)
    value = ratio(crossing)
    return crossing, 180 - abs(math.degrees(math.atan2(value.imag, value.real)))


def write(path, loops, columns=None):
    names = []
    values = [FREQUENCY]
    for name, ratio in loops.items():
        names += [f"{name}_re", f"{name}_im"]
        values += [ratio.real, ratio.imag]
    header = columns or ["frequency"] + names
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in np.array(values).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def base_loops():
    loops = {f"out_{name}": poles(3000, 1e4, 40e6) for name in CONFIGURATIONS}
    loops.update({f"bcn_{name}": poles(0.01, 1e6) for name in CONFIGURATIONS})
    return loops


def figures(loops, tmp_path):
    path = tmp_path / "loops.dat"
    write(path, loops)
    return dict(loop.measure(*loop.read_loops(path)))


def test_two_pole_margin_and_crossing(tmp_path):
    crossing, margin = two_pole_margin(3000, 1e4, 40e6)
    result = figures(base_loops(), tmp_path)
    assert result["pm_amp_mid_deg"] == pytest.approx(margin, abs=0.3)
    assert result["unity_amp_mid_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert result["crossings_max"] == 1


def test_sign_of_the_return_ratio_matters(tmp_path):
    loops = base_loops()
    loops["out_amp_mid"] = -loops["out_amp_mid"]
    _, margin = two_pole_margin(3000, 1e4, 40e6)
    result = figures(loops, tmp_path)
    assert result["pm_amp_mid_deg"] == pytest.approx(180 - margin, abs=0.3)
    assert result["pm_min_deg"] == pytest.approx(min(margin, 180 - margin), abs=0.3)


def test_third_pole_gives_the_gain_margin(tmp_path):
    loops = base_loops()
    loops["out_amp_mid"] = poles(3000, 1e4, 40e6, 40e6)
    # Three poles: the phase is -180 where each of the two equal poles gives -45 degrees more
    # than the first's -90, at f = 40 MHz, where |T| = 3000 / (4000 * 2) = 0.375.
    result = figures(loops, tmp_path)
    assert result["gm_amp_mid_db"] == pytest.approx(-20 * math.log10(3000 / 4000 / 2), abs=0.1)
    assert result["gm_min_db"] == pytest.approx(result["gm_amp_mid_db"])


def test_a_resonance_past_crossover_is_read(tmp_path):
    loops = base_loops()
    s = 1j * FREQUENCY
    # A bump of 10 times at 150 MHz, of Q 20, lifts |T| from about 0.2 to 2 there.
    resonance = (s / (20 * 150e6)) / (1 + s / (20 * 150e6) + (s / 150e6) ** 2)
    loops["out_amp_mid"] = poles(3000, 1e4, 1e9) * (1 + 10 * resonance)
    result = figures(loops, tmp_path)
    assert result["crossings_max"] >= 3
    assert result["peak_amp_mid_db"] > 0
    assert result["pm_min_deg"] < result["pm_sample_deg"]


def test_locked_margin_reads_the_stage2_loop_alone(tmp_path):
    _, heavy = two_pole_margin(3000, 1e4, 20e6)
    _, light = two_pole_margin(3000, 1e4, 40e6)
    loops = base_loops()
    loops["out_stage2_mid"] = poles(3000, 1e4, 20e6)
    result = figures(loops, tmp_path)
    assert result["pm_deg"] == pytest.approx(heavy, abs=0.3)
    assert result["pm_min_deg"] == pytest.approx(heavy, abs=0.3)
    loops = base_loops()
    loops["out_amp_mid"] = poles(3000, 1e4, 20e6)
    result = figures(loops, tmp_path)
    assert result["pm_deg"] == pytest.approx(light, abs=0.3)
    assert result["pm_min_deg"] == pytest.approx(heavy, abs=0.3)


def test_leakage_below_the_band_is_not_a_crossing(tmp_path):
    loops = base_loops()
    s = 1j * FREQUENCY
    # X leaks below 180 Hz: with 31 dB in band the loop gain falls through 0 dB near 5 Hz.
    leaky = poles(36, 1e4, 40e6) * (s / 180) / (1 + s / 180)
    loops["out_amp_mid"] = leaky
    assert len(loop.unity_crossings(FREQUENCY, leaky)) == 2
    _, margin = two_pole_margin(36, 1e4, 40e6)
    result = figures(loops, tmp_path)
    assert result["crossings_max"] == 1
    assert result["pm_amp_mid_deg"] == pytest.approx(margin, abs=0.3)


def test_vbcn_loop_below_unity(tmp_path):
    loops = base_loops()
    loops["bcn_amp_mid"] = poles(0.05, 1e6)
    loops["bcn_sample"] = poles(0.2, 1e6)
    result = figures(loops, tmp_path)
    assert result["bcn_peak_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
    assert result["bcn_crossings_max"] == 0
    assert "bcn_pm_min_deg" not in result


def test_missing_imaginary_part_fails(tmp_path):
    path = tmp_path / "loops.dat"
    write(path, base_loops())
    lines = path.read_text().splitlines()
    header = lines[0].split()
    header[2] = "out_sample_real"
    path.write_text("\n".join([" ".join(header)] + lines[1:]) + "\n")
    with pytest.raises(loop.MeasurementError):
        loop.read_loops(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "loops.dat"
    write(path, base_loops())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.MeasurementError):
        loop.read_loops(path)
    assert loop.main([str(path)]) == 1


def test_missing_configuration_fails(tmp_path):
    loops = base_loops()
    del loops["out_stage2_mid"]
    path = tmp_path / "loops.dat"
    write(path, loops)
    with pytest.raises(loop.MeasurementError):
        loop.measure(*loop.read_loops(path))


def test_missing_vbcn_loop_fails(tmp_path):
    loops = base_loops()
    del loops["bcn_feedback_mid"]
    path = tmp_path / "loops.dat"
    write(path, loops)
    with pytest.raises(loop.MeasurementError):
        loop.measure(*loop.read_loops(path))


def test_missing_file_fails(tmp_path):
    assert loop.main([str(tmp_path / "absent.dat")]) == 1


def test_locked_loop_is_chosen_by_name(tmp_path):
    _, heavy = two_pole_margin(3000, 1e4, 20e6)
    _, light = two_pole_margin(3000, 1e4, 40e6)
    loops = base_loops()
    loops["out_amp_mid"] = poles(3000, 1e4, 20e6)
    path = tmp_path / "loops.dat"
    write(path, loops)
    result = dict(loop.measure(*loop.read_loops(path), locked="amp_mid"))
    assert result["pm_deg"] == pytest.approx(heavy, abs=0.3)
    assert dict(loop.measure(*loop.read_loops(path)))["pm_deg"] == pytest.approx(light, abs=0.3)


def test_locked_option_of_the_post_script(tmp_path, capsys):
    _, heavy = two_pole_margin(3000, 1e4, 20e6)
    loops = base_loops()
    loops["out_amp_mid"] = poles(3000, 1e4, 20e6)
    path = tmp_path / "loops.dat"
    write(path, loops)
    assert loop.main(["--locked", "amp_mid", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(heavy, abs=0.3)


def test_unknown_locked_loop_fails(tmp_path):
    path = tmp_path / "loops.dat"
    write(path, base_loops())
    assert loop.main(["--locked", "amp_low", str(path)]) == 1
    assert loop.main(["--locked"]) == 2
