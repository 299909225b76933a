import os
import re
import subprocess
from pathlib import Path

import numpy as np

from addicyc import reading
from addicyc.reading import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
VCM = 0.55
VRP = 0.80
VRN = 0.30
VREF = 0.25
PERIOD = 166.6667e-9
BOLTZMANN = 1.380649e-23

# A failed analysis voids the model's figures: these lines in a log mean the run failed.
FAILED = re.compile(r"^\s*(Error\b|ERROR\b|Fatal\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                    r"^Too (few|many) parameters", re.I | re.M)


# DECKS
def run_deck(body, folder, header, netlist, name):
    # A deck body from benches/ behind the corner's header and netlist, one
    # ngspice thread (signoff's start-up file), in the given folder.
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}, from {Path(body).name}\n.include {header}\n.include {netlist}\n"
                    f".include {ROOT / body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILED.search(text)
    if result.returncode != 0 or failure:
        raise MeasurementError(f"{name}: ngspice failed ({failure.group(0).strip() if failure else f'exit {result.returncode}'}), see {log}")
    return text


def tagged(text, tag, names, source):
    # Lines "TAG NAME VALUE" that a deck echoes. Each name must appear once, with a number.
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == tag:
            if len(fields) != 3 or not reading.is_number(fields[2]):
                raise MeasurementError(f"{source}: unreadable line '{line.strip()}'")
            values[fields[1]] = float(fields[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{source} printed no {', '.join(missing)}")
    return values


# CAPACITOR RATIO
def capacitor_ratio(netlist, cell):
    # C1a and C1b over C2 from the cap_cmim units of a block in the netlist
    # that the run simulates: C2 joins x and bot2, C1a top1 and bot1a, C1b
    # top1 and bot1b. Units are compared by area.
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise MeasurementError(f"{netlist} holds no subcircuit {cell}")
    areas = {"c2": 0.0, "c1a": 0.0, "c1b": 0.0}
    roles = {frozenset(("x", "bot2")): "c2", frozenset(("top1", "bot1a")): "c1a",
             frozenset(("top1", "bot1b")): "c1b"}
    for line in match.group(0).replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or "cap_cmim" not in [f.lower() for f in fields]:
            continue
        role = roles.get(frozenset((fields[1].lower(), fields[2].lower())))
        size = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if role is None:
            continue
        try:
            areas[role] += parse_number(size["w"]) * parse_number(size["l"])
        except KeyError:
            raise MeasurementError(f"{netlist}: a cap_cmim of {cell} has no w or l")
    if not all(areas.values()):
        raise MeasurementError(f"{netlist}: {cell} lacks " + ", ".join(r for r, a in areas.items() if not a))
    return areas["c1a"] / areas["c2"], areas["c1b"] / areas["c2"]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match or not reading.is_number(match.group(1)):
        raise MeasurementError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# STATIC ERROR
def static_error(y, low, mid, high, level_low, level_high):
    # X - VCM that holds OUT at y less its mid-scale value, the parabola
    # through the three DC points, as in the model.
    a = (high - low) / (level_high - level_low)
    b = ((high - mid) / (level_high - VCM) - (mid - low) / (VCM - level_low)) / (level_high - level_low)
    d = y - VCM
    return a * d + b * (d - (level_high - VCM)) * (d - (level_low - VCM)) - b * (level_high - VCM) * (level_low - VCM)


# STAGE-1 SEQUENCE
# One conversion of VCM + Vref/3, whose residues stay within 83 mV of VCM and
# whose decisions alternate, then the sampling phases, A1 and a stretched F1
# of a full-scale input for the slew rate, the time constant and the droop.
# The phase driver's switch drivers are the real ones. Their inputs are ideal
# edges at the phase driver's typical timing, and the reference gates follow
# the decisions that these inputs give.
VIN_MID = VCM + VREF / 3
VIN_FULL = 0.795
FIRST_EDGE = 0.7e-6    # the bias is settled from discharged nodes by 0.35 us at every corner
STRETCH = 1.0e-6
DROOP_WINDOW = 0.5e-6
OUTPUT_DELAY = 0.5e-9  # the controller's clock-to-output in the transistor benches
STROBE = 1.2e-9        # bottom plates open after the comparators' strobe
GAP = 6.0e-9           # next phase's switches close after the gap
EDGE = 0.1e-9
READ_BEFORE = 0.1e-9


def controller_outputs(phase, holding):
    # adc_ctrl's decode of one phase: samp, fb, top, bot and cmp of each
    # stage. A holding stage 2 stays in its feedback configuration.
    s1_samp = phase == 11 or phase <= 2
    s1_amp = phase in (3, 5, 7, 9, 10)
    s1_fb = phase in (4, 6, 8)
    s2_samp = phase in (9, 10) and not holding
    s2_amp = phase in (11, 1, 3, 5, 7) and not holding
    s2_fb = phase in (0, 2, 4, 6, 8) or holding
    return {
        "s1_samp": s1_samp, "s1_fb": s1_fb, "s1_top": s1_samp or s1_amp, "s1_bot": s1_amp or s1_fb,
        "s1_cmp": phase in (3, 5, 7, 9),
        "s2_samp": s2_samp, "s2_fb": s2_fb, "s2_top": s2_samp or s2_amp, "s2_bot": s2_amp or s2_fb,
        "s2_cmp": s2_amp or (phase == 9 and not holding),
    }


def references(phase, decisions):
    # Closed reference switches of an amplification: C1a on VRP unless the
    # low comparator fired, C1b on VRN unless the high one did.
    if phase not in decisions:
        return set()
    hi, lo = decisions[phase]
    return {"a_n" if lo else "a_p", "b_p" if hi else "b_n"}


def sequence():
    # (phase, start, stage-1 decisions, stage-2 decisions) from t = 0. The
    # mid-scale input gives d1 to d4 = +1, -1, +1, -1, and stage 2, which
    # samples the last residue at VCM + 83 mV, resolves +1, -1, +1 in turn.
    # The full-scale input gives d1 = +1. Stage 2 holds in its feedback
    # configuration until it samples A4, since amplifying the discharged
    # start drove ota2 to its rail, and the shared bias lines then bent OUT1
    # by 0.3 mV within a phase. Every phase of the mid-scale conversion has
    # its normal length, since A2 after a stretched F1 read 0.06 to 0.15 mV
    # from A2 after a normal one.
    mid = {3: (True, False), 5: (False, True), 7: (True, False), 9: (False, True), 10: (False, True)}
    full = {3: (True, False)}
    second = {11: (True, False), 1: (False, True), 3: (True, False)}
    holding = None
    phases = [(1, 0.0, mid, holding), (2, FIRST_EDGE - PERIOD, mid, holding)]
    t = FIRST_EDGE
    for phase, length, decisions, stage2 in (
            (3, PERIOD, mid, holding), (4, PERIOD, mid, holding), (5, PERIOD, mid, holding),
            (6, PERIOD, mid, holding), (7, PERIOD, mid, holding), (8, PERIOD, mid, holding),
            (9, PERIOD, mid, second), (10, PERIOD, mid, second), (11, PERIOD, full, second),
            (0, PERIOD, full, second), (1, PERIOD, full, second), (2, PERIOD, full, second),
            (3, PERIOD, full, second), (4, STRETCH, full, second)):
        phases.append((phase, t, decisions, stage2))
        t += length
    return phases, t


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def step_points(states, vdd, delay):
    # A level that moves EDGE after each edge plus delay, where it changes.
    points = [(0.0, vdd if states[0][1] else 0.0)]
    for (start, level), (_, before) in zip(states[1:], states[:-1]):
        if level != before:
            points += [(start + delay, vdd if before else 0.0), (start + delay + EDGE, vdd if level else 0.0)]
    return points


def window_points(starts, vdd, begin, end, low_inside):
    # A level that leaves its rest from begin to end after every edge.
    rest, inside = (vdd, 0.0) if low_inside else (0.0, vdd)
    points = [(0.0, rest)]
    for start in starts:
        points += [(start + begin, rest), (start + begin + EDGE, inside),
                   (start + end, inside), (start + end + EDGE, rest)]
    return points


PHASE_NAMES = ("s", "a1", "f1", "a2", "f2", "a3", "f3", "a4", "a4_second", "s_full", "s_full_1", "s_full_2",
               "s_full_3", "a1_full", "f1_full")


def sequence_starts():
    phases, stop = sequence()
    return {name: start for name, (_, start, _, _) in zip(PHASE_NAMES, phases[1:])}, stop


def write_stimulus(path, vdd):
    phases, stop = sequence()
    edges = [start for _, start, _, _ in phases[1:]]
    lines = ["* Written by addicyc.characterise from its conversion sequence"]
    outputs = [controller_outputs(phase, second is None) for phase, _, _, second in phases]
    for name in outputs[0]:
        states = [(start, levels[name]) for (_, start, _, _), levels in zip(phases, outputs)]
        lines.append(f"v{name} {name} 0 {pwl(step_points(states, vdd, OUTPUT_DELAY))}")
    lines.append(f"vnbt nbt 0 {pwl(window_points(edges, vdd, 0.0, GAP, True))}")
    lines.append(f"vbt bt 0 {pwl(window_points(edges, vdd, 0.0, GAP, False))}")
    lines.append(f"vnbb nbb 0 {pwl(window_points(edges, vdd, STROBE, GAP, True))}")
    lines.append(f"vstrobe_ok strobe_ok 0 {pwl(window_points(edges, vdd, 0.0, STROBE, False))}")
    for stage in (1, 2):
        for switch in ("a_p", "a_n", "b_n", "b_p"):
            points = [(0.0, 0.0)]
            for phase, start, first, second in phases:
                decisions = first if stage == 1 else (second or {})
                points += [(start + STROBE, points[-1][1]), (start + STROBE + EDGE, 0.0)]
                if switch in references(phase, decisions):
                    points += [(start + GAP, 0.0), (start + GAP + EDGE, vdd)]
            node = f"s{stage}_{switch}"
            lines.append(f"v{node} {node} 0 {pwl(points)}")
            lines.append(f"v{node}b {node}b 0 {pwl([(t, vdd - v) for t, v in points])}")
    starts, stop = sequence_starts()
    lines += [f".param vin_mid = {VIN_MID:.9f}", f".param vin_full = {VIN_FULL:.9f}",
              f".param t_full = {starts['s_full'] + 10e-9:.6e}", f".csparam t_stop = {stop + 2e-9:.6e}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return starts, stop


def read_stage1(path):
    header, data = reading.read_columns(path)
    if header != ["time", "v(out1)"]:
        raise MeasurementError(f"{path} has columns {' '.join(header)}, not time and v(out1)")
    time, out = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    return time, out


def stage1_readings(time, out, starts, stop):
    # OUT1 just before each edge of the mid-scale conversion, the droop of the
    # stretched full-scale F1, and the full-scale A1's slew rate, time
    # constant and dead time.
    ends = dict(zip(("a1", "f1", "a2", "f2", "a3", "f3", "a4"),
                    (starts["f1"], starts["a2"], starts["f2"], starts["a3"], starts["f3"], starts["a4"],
                     starts["s_full"])))
    if time[-1] < stop:
        raise MeasurementError(f"the stage-1 run ends at {time[-1] * 1e6:.4f} us, before {stop * 1e6:.4f} us")
    values = {name: float(np.interp(end - READ_BEFORE, time, out)) for name, end in ends.items()}

    window = (time >= stop - DROOP_WINDOW) & (time <= stop - 1e-9)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("fewer than ten points in the droop window of the stretched F1")
    values["droop"] = -float(np.polyfit(time[window], out[window], 1)[0])

    start = starts["a1_full"]
    grid = np.arange(start, start + PERIOD - READ_BEFORE, 0.1e-9)
    wave = np.interp(grid, time, out)
    final = wave[-1]
    step = final - wave[0]
    if abs(step) < 0.1:
        raise MeasurementError(f"the full-scale A1 moves OUT1 by {step * 1e3:.1f} mV only")
    rate = np.abs(np.gradient(wave, grid))
    smooth = np.convolve(rate, np.ones(20) / 20, mode="same")
    peak = int(np.argmax(smooth))
    values["slew"] = float(smooth[peak])
    error = np.abs(final - wave)
    tail = (np.arange(grid.size) > peak) & (error < 5e-3) & (error > 2e-4)
    if np.count_nonzero(tail) < 10:
        raise MeasurementError("the full-scale A1 has no settling tail from 5 mV to 0.2 mV")
    slope = np.polyfit(grid[tail], np.log(error[tail]), 1)[0]
    if not slope < 0:
        raise MeasurementError("the full-scale A1 does not settle toward its final value")
    values["tau"] = -1.0 / float(slope)
    moved = np.flatnonzero(np.abs(wave - wave[0]) > 0.1 * abs(step))
    values["dead"] = max(0.0, float(grid[moved[0]] - start) - 0.1 * abs(step) / values["slew"])
    return values


def shifts(readings, c1a, c1b, error, vrp=VRP, vrn=VRN):
    # The fixed shift of each phase: what the transistors gave, less the
    # ideal residue from the references at the pins and the static error that
    # the model adds at that level, so that no effect is counted twice. A
    # later amplification and the feedback phase after it shift by a base
    # plus half their split times the decision, the split being the shift
    # after d = +1 less that after d = -1. A2 and A4 take d = -1, A3 d = +1.
    gain = 1.0 + c1a + c1b

    def ideal(v, hi, lo):
        return gain * v - c1a * (vrn if lo else vrp) - c1b * (vrp if hi else vrn)

    def later(name, held, hi, lo):
        return readings[name] - (ideal(readings[held], hi, lo) - error(readings[held]) + gain * error(readings[name]))

    low, high = later("a2", "f1", False, True), later("a3", "f2", True, False)
    after_high = ((readings["f1"] - readings["a1"]) + (readings["f3"] - readings["a3"])) / 2
    after_low = readings["f2"] - readings["a2"]
    droop = readings["droop"] * PERIOD
    return {
        "shift_first": readings["a1"] - (ideal(VIN_MID, True, False) + gain * error(readings["a1"])),
        "shift_feedback": (after_high + after_low) / 2 + droop,
        "shift_feedback_split": after_high - after_low,
        "shift_later": (low + high) / 2,
        "shift_later_split": high - low,
        "shift_last": later("a4", "f3", False, True) + (high - low) / 2,
    }


# CHARACTERISATION
def characterise(folder, header, netlist, temperature, vdd):
    # Every parameter of the model from this corner's decks, run here.
    folder = Path(folder)
    dc = run_deck("benches/model_dc.sp", folder, header, netlist, "model_dc")
    params = tagged(dc, "param", ["stage1.error_low", "stage1.error_mid", "stage1.error_high",
                                  "stage2.error_low", "stage2.error_mid", "stage2.error_high",
                                  "vthp", "vthn", "vrp", "vrn"], "model_dc")
    levels = tagged(dc, "level", ["stage1.low", "stage1.high", "stage2.low", "stage2.high"], "model_dc")
    for stage in (1, 2):
        params[f"stage{stage}.level_low"] = levels[f"stage{stage}.low"]
        params[f"stage{stage}.level_high"] = levels[f"stage{stage}.high"]
        params[f"stage{stage}.c1a"], params[f"stage{stage}.c1b"] = capacitor_ratio(netlist, f"s{stage}_caps")

    noise = tagged(run_deck("benches/model_noise.sp", folder, header, netlist, "model_noise"), "noise",
                   ["sample", "amp", "rppd_density", "rppd_resistance"], "model_noise")
    thermal = np.sqrt(4 * BOLTZMANN * (temperature + 273.15) * noise["rppd_resistance"])
    rppd_ratio = noise["rppd_density"] / thermal
    if not 0.8 < rppd_ratio < 1.25:
        raise MeasurementError(f"rppd shows {rppd_ratio:.3f} of its thermal noise, so .noise cannot be trusted")

    starts, stop = write_stimulus(folder / "stimulus.sp", vdd)
    run_deck("benches/model_stage1.sp", folder, header, netlist, "model_stage1")
    readings = stage1_readings(*read_stage1(folder / "stage1.dat"), starts, stop)

    def error(y):
        return static_error(y, params["stage1.error_low"], params["stage1.error_mid"], params["stage1.error_high"],
                            params["stage1.level_low"], params["stage1.level_high"])

    for name, value in shifts(readings, params["stage1.c1a"], params["stage1.c1b"], error,
                              params["vrp"], params["vrn"]).items():
        params[f"stage1.{name}"] = value
    # Stage 2 is characterised at DC only: its offset enters each later
    # amplification as (C1/C2) times the mid-scale error, as it does in stage 1.
    params["stage2.shift_later"] = (params["stage2.c1a"] + params["stage2.c1b"]) * params["stage2.error_mid"]
    params["stage1.slew"] = readings["slew"] * 1e-9
    params["stage1.tau"] = readings["tau"] * 1e9
    params["stage1.dead"] = readings["dead"] * 1e9
    params["stage1.droop"] = readings["droop"] * 1e-9
    params["stage1.sigma_sample"] = noise["sample"]
    params["stage1.sigma_amp"] = noise["amp"]
    # Stage 2's capacitors are a sixteenth of stage 1's, so its kT/C noise is four times larger.
    params["stage2.sigma_sample"] = 4 * noise["sample"]
    params["stage2.sigma_amp"] = 4 * noise["amp"]
    params["vcm"] = VCM
    return params, rppd_ratio


def corner_environment():
    # The corner as signoff gives it to a command bench.
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
