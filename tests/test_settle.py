import math

import numpy as np
import pytest

from addicyc import settle

PERIOD = 166.6667e-9
START = 100e-9
STRETCH = 12
TIMES = {
    "ta1": START + 6 * PERIOD,
    "tf1": START + (6 + STRETCH) * PERIOD,
    "ta2": START + (6 + 2 * STRETCH) * PERIOD,
    "ta4": START + (10 + 2 * STRETCH) * PERIOD,
    "tlong": STRETCH * PERIOD - 2e-9,
    "vinput": 0.795,
}
STOP = START + (11 + 3 * STRETCH) * PERIOD
SLEW = 5e-9
RING_HZ = 48e6


def ring(elapsed, size, q):
    omega = 2 * math.pi * RING_HZ
    sigma = omega / math.sqrt(4 * q * q - 1)
    return size * np.exp(-sigma * elapsed) * np.cos(omega * elapsed)


def wave(finals, droops, rings, vcm_dip=1e-3, bump=0.0, tail=(0.0, 1e-9)):
    # Each phase slews linearly for 5 ns from the level before it, then rings about a drooping line.
    time = np.arange(0, STOP, 0.25e-9)
    out = np.full_like(time, 0.55)
    level = 0.55
    for phase in settle.PHASES:
        start = TIMES["t" + phase]
        final, droop, (size, q) = finals[phase], droops[phase], rings[phase]
        inside = (time >= start) & (time < start + TIMES["tlong"])
        elapsed = time[inside] - start
        settled = final + droop * elapsed
        if q > 0.5:
            settled = settled + np.where(elapsed > SLEW, ring(elapsed - SLEW, size, q), size)
        else:
            settled = settled + np.where(elapsed > SLEW, size * np.exp(-(elapsed - SLEW) / 8e-9), size)
        # a disturbance from elsewhere, 70 ns after the edge
        settled = settled + bump * np.exp(-((elapsed - 70e-9) / 8e-9) ** 2)
        # a slow tail, given by its size at 150 ns and its time constant
        settled = settled + tail[0] * np.exp(-(elapsed - settle.READ_AT) / tail[1])
        slewing = level + (settled[elapsed <= SLEW][-1] - level) * elapsed / SLEW
        out[inside] = np.where(elapsed <= SLEW, slewing, settled)
        level = out[inside][-1]
        out[time >= start + TIMES["tlong"]] = level
    vcm = np.full_like(time, 0.55)
    vcm[(time > TIMES["tf1"] + 2e-9) & (time < TIMES["tf1"] + 10e-9)] -= vcm_dip
    return time, out, vcm


def a4_final(shift_lsb):
    return 0.55 + 16 * (TIMES["vinput"] - 0.55) - 15 * 0.25 + 16 * shift_lsb * settle.LSB


FINALS = {"a1": 0.79, "f1": 0.7904, "a4": a4_final(1.5)}
DROOPS = {"a1": -400.0, "f1": -150.0, "a4": -20.0}
RINGS = {"a1": (0.01, 2.0), "f1": (0.005, 4.0), "a4": (0.002, 0.5)}


def results(**changes):
    arguments = {"finals": FINALS, "droops": DROOPS, "rings": RINGS, "bump": 0.0, "tail": (0.0, 1e-9)}
    arguments.update(changes)
    return dict(settle.measure(*wave(**arguments), TIMES))


def test_droop_and_error_against_the_leak_free_line():
    figures = results()
    assert figures["droop_a1_uv_per_us"] == pytest.approx(-400, abs=1)
    assert figures["droop_f1_uv_per_us"] == pytest.approx(-150, abs=1)
    # The ring of Q 2 is gone by 150 ns, so the error is the droop over 150 ns.
    assert figures["err_a1_uv"] == pytest.approx(60, abs=1)
    assert figures["err_a4_uv"] == pytest.approx(3, abs=1)


def test_slow_tail_is_not_taken_for_droop():
    # 300 uV left at 150 ns, decaying with 150 ns: gone from the late window,
    # still 6 uV at 750 ns inside the short one.
    figures = results(droops={"a1": 0.0, "f1": 0.0, "a4": 0.0}, tail=(300e-6, 150e-9))
    assert figures["droop_a1_uv_per_us"] == pytest.approx(0, abs=0.5)
    assert figures["err_a1_uv"] == pytest.approx(300, abs=2)
    assert figures["droop_short_fit_a1_uv_per_us"] < -20
    assert figures["err_short_fit_a1_uv"] < 280


def test_rising_tail_reads_as_positive_droop_only_in_the_short_window():
    figures = results(droops={"a1": 0.0, "f1": 0.0, "a4": 0.0}, tail=(-300e-6, 150e-9))
    assert figures["droop_a1_uv_per_us"] == pytest.approx(0, abs=0.5)
    assert figures["droop_short_fit_a1_uv_per_us"] > 20
    assert figures["err_a1_uv"] == pytest.approx(300, abs=2)


def test_phase_too_short_for_the_late_window_fails():
    times = dict(TIMES)
    times["tlong"] = 6 * PERIOD - 2e-9
    with pytest.raises(settle.MeasurementError):
        settle.measure(*wave(FINALS, DROOPS, RINGS), times)


def test_error_is_the_worst_phase_in_either_order():
    first = results(droops={"a1": -400.0, "f1": -100.0, "a4": -20.0})
    second = results(droops={"a1": -20.0, "f1": -100.0, "a4": -400.0})
    assert first["err_uv"] == pytest.approx(60, abs=1)
    assert second["err_uv"] == pytest.approx(60, abs=1)


def test_ring_q_of_each_phase():
    figures = results()
    assert figures["ring_q_a1"] == pytest.approx(2.0, rel=0.1)
    assert figures["ring_q_f1"] == pytest.approx(4.0, rel=0.1)
    assert figures["ring_q_a4"] == 0.5
    assert figures["ring_q"] == pytest.approx(figures["ring_q_f1"])


def test_a_later_disturbance_is_no_ring():
    figures = results(rings={"a1": (0.01, 3.0), "f1": (0.005, 0.5), "a4": (0.002, 0.5)}, bump=200e-6)
    assert figures["ring_q_f1"] == 0.5
    assert figures["ring_q_a4"] == 0.5
    assert figures["ring_q_a1"] == pytest.approx(3.0, rel=0.15)


def test_ring_still_present_at_150_ns_counts():
    figures = results(rings={"a1": (0.01, 2.0), "f1": (0.02, 6.0), "a4": (0.002, 0.5)}, droops={
        "a1": 0.0, "f1": 0.0, "a4": 0.0})
    expected = abs(ring(150e-9 - SLEW, 0.02, 6.0)) * 1e6
    assert figures["err_f1_uv"] == pytest.approx(expected, rel=0.05)
    assert figures["ring_q_f1"] == pytest.approx(6.0, rel=0.1)


def test_fixed_shift_and_reference_dip():
    figures = results()
    assert figures["shift_lsb"] == pytest.approx(1.5, abs=0.01)
    negative = results(finals={"a1": 0.79, "f1": 0.7904, "a4": a4_final(-1.5)})
    assert negative["shift_lsb"] == pytest.approx(-1.5, abs=0.01)
    assert figures["vcm_dip_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["step_a1_v"] == pytest.approx(0.24, abs=1e-3)


def write_files(tmp_path, time, out, vcm, header="time v(xadc.out1) v(vcm_pin)", times=TIMES):
    wave_path = tmp_path / "settle.dat"
    with open(wave_path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(time, out, vcm):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    times_path = tmp_path / "settle_times.txt"
    times_path.write_text("".join(f"{name} {value}\n" for name, value in times.items()))
    return str(wave_path), str(times_path)


def test_files_round_trip(tmp_path):
    paths = write_files(tmp_path, *wave(FINALS, DROOPS, RINGS))
    assert settle.main(list(paths)) == 0


def test_missing_column_fails(tmp_path):
    paths = write_files(tmp_path, *wave(FINALS, DROOPS, RINGS), header="time v(xadc.out1) v(vcm)")
    assert settle.main(list(paths)) == 1


def test_missing_time_fails(tmp_path):
    times = dict(TIMES)
    del times["ta4"]
    paths = write_files(tmp_path, *wave(FINALS, DROOPS, RINGS), times=times)
    assert settle.main(list(paths)) == 1


def test_garbled_value_fails(tmp_path):
    wave_path, times_path = write_files(tmp_path, *wave(FINALS, DROOPS, RINGS))
    lines = open(wave_path).read().splitlines()
    lines[100] = lines[100].replace("e", "q", 1)
    open(wave_path, "w").write("\n".join(lines) + "\n")
    assert settle.main([wave_path, times_path]) == 1


def test_short_file_fails(tmp_path):
    time, out, vcm = wave(FINALS, DROOPS, RINGS)
    keep = time < TIMES["ta4"] + 300e-9
    paths = write_files(tmp_path, time[keep], out[keep], vcm[keep])
    assert settle.main(list(paths)) == 1
