import math

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def require_positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value!r}")


def kelvin(temperature_c):
    temperature = temperature_c + ZERO_CELSIUS
    require_positive(temperature_kelvin=temperature)
    return temperature


# SLEW CURRENT
# Kitamura et al., "A 33 Mpixel, 120 fps CMOS Image Sensor for UDTV Application
# with Two-stage Column-Parallel Cyclic ADCs", section III.C, equation 2

def first_stage_current(m, c1, swing, conversion_time, first_stage_bits):
    require_positive(m=m, c1=c1, conversion_time=conversion_time)
    return m * c1 * swing / conversion_time * 2 * first_stage_bits


def second_stage_current(m, c1, swing, conversion_time, first_stage_bits, total_bits):
    require_positive(m=m, c1=c1, conversion_time=conversion_time)
    return m * c1 * swing / (2**first_stage_bits * conversion_time) * 2 * (total_bits - first_stage_bits)


def total_current(m, c1, swing, conversion_time, first_stage_bits, total_bits):
    return (first_stage_current(m, c1, swing, conversion_time, first_stage_bits)
            + second_stage_current(m, c1, swing, conversion_time, first_stage_bits, total_bits))


def tail_current_for_gm(gm, gm_over_id):
    require_positive(gm=gm, gm_over_id=gm_over_id)
    return 2 * gm / gm_over_id


# LOOP
# C_input is the OTA input and top-plate parasitic at X, C_load everything else on OUT.

def amplification_feedback_factor(c1, c2, c_input):
    require_positive(c1=c1, c2=c2)
    return c2 / (c1 + c2 + c_input)


def amplification_load(c1, c2, c_input, c_load):
    require_positive(c1=c1, c2=c2)
    return c_load + c2 * (c1 + c_input) / (c1 + c2 + c_input)


def feedback_phase_feedback_factor(c2, c_input):
    require_positive(c2=c2)
    return c2 / (c2 + c_input)


def feedback_phase_load(c1, c2, c_input, c_load):
    require_positive(c1=c1, c2=c2)
    return c_load + c1 + c2 * c_input / (c2 + c_input)


# NOISE
# Variances in V^2. An OTA closed around a single pole leaves noise_factor * kT / (beta * C_eff)
# on its output.

def kt_over_c(capacitance, temperature_c):
    require_positive(capacitance=capacitance)
    return BOLTZMANN * kelvin(temperature_c) / capacitance


def ota_output_noise(beta, load_capacitance, temperature_c, noise_factor):
    require_positive(beta=beta)
    return noise_factor * kt_over_c(load_capacitance, temperature_c) / beta


def sampling_noise(c1, c2, temperature_c, noise_factor):
    return (1 + noise_factor) * kt_over_c(c1 + c2, temperature_c)


def amplification_noise(c1, c2, c_input, c_load, temperature_c, noise_factor):
    beta = amplification_feedback_factor(c1, c2, c_input)
    load = amplification_load(c1, c2, c_input, c_load)
    reference_switch = (c1 / c2) ** 2 * kt_over_c(c1, temperature_c)
    return ota_output_noise(beta, load, temperature_c, noise_factor) + reference_switch


def feedback_phase_noise(c1, c2, c_input, c_load, temperature_c, noise_factor):
    beta = feedback_phase_feedback_factor(c2, c_input)
    load = feedback_phase_load(c1, c2, c_input, c_load)
    top_plate_switch = kt_over_c(c1, temperature_c)
    return ota_output_noise(beta, load, temperature_c, noise_factor) + top_plate_switch


def stage_noise(c1, c_input, c_load, temperature_c, noise_factor, gain_before,
                amplifications, feedbacks, name):
    contributions = [(name, sampling_noise(c1, c1, temperature_c, noise_factor) / gain_before**2)]
    first = round(math.log2(gain_before)) + 1
    for cycle in range(first, first + amplifications):
        gain = 2**cycle
        contributions.append((f"A{cycle}", amplification_noise(
            c1, c1, c_input, c_load, temperature_c, noise_factor) / gain**2))
        if cycle < first + feedbacks:
            # C1 carries it into the next amplification with gain C1/C2 = 1
            contributions.append((f"F{cycle}", feedback_phase_noise(
                c1, c1, c_input, c_load, temperature_c, noise_factor) / (2 * gain) ** 2))
    return contributions


def noise_contributions(c1, c_input, c_load, temperature_c, noise_factor,
                        first_stage_bits=4, total_bits=10):
    # Every amplification is counted with its whole output noise, which is conservative:
    # only the charge at X is kept when C1 leaves it, except in A4, where stage 2 samples OUT1.
    # Stage 2 parasitics scale with its capacitors, the pessimistic case for noise.
    scale = 2**first_stage_bits
    second_stage_bits = total_bits - first_stage_bits
    return (stage_noise(c1, c_input, c_load, temperature_c, noise_factor, 1,
                        first_stage_bits, first_stage_bits - 1, "S1")
            + stage_noise(c1 / scale, c_input / scale, c_load / scale, temperature_c, noise_factor,
                          scale, second_stage_bits - 1, second_stage_bits - 2, "S2"))


def total_noise(contributions):
    return math.sqrt(sum(variance for _, variance in contributions))


# SNR

def quantisation_noise(lsb):
    require_positive(lsb=lsb)
    return lsb / math.sqrt(12)


def sine_rms(full_scale):
    require_positive(full_scale=full_scale)
    return full_scale / (2 * math.sqrt(2))


def snr_db(full_scale, noise_rms, lsb):
    total = math.hypot(noise_rms, quantisation_noise(lsb))
    return 20 * math.log10(sine_rms(full_scale) / total)


# GAIN ERROR

def gain_error_per_cycle(open_loop_gain, beta):
    require_positive(open_loop_gain=open_loop_gain, beta=beta)
    return 1 / (1 + open_loop_gain * beta)


def gain_error_lsb(error_per_cycle, residue_peak, cycles, lsb):
    require_positive(lsb=lsb)
    return sum(error_per_cycle * residue_peak / 2**cycle for cycle in range(1, cycles + 1)) / lsb


# SETTLING

def settling_error(time, tau):
    require_positive(tau=tau)
    return math.exp(-time / tau)


def time_constants_needed(step, error):
    require_positive(step=step, error=error)
    return math.log(step / error)


def loop_time_constant(load_capacitance, beta, gm):
    require_positive(load_capacitance=load_capacitance, beta=beta, gm=gm)
    return load_capacitance / (beta * gm)


def gm_for_time_constant(load_capacitance, beta, tau):
    require_positive(load_capacitance=load_capacitance, beta=beta, tau=tau)
    return load_capacitance / (beta * tau)


# equation 1 of the same section, SR = I / C, solved for the time
def slew_time(load_capacitance, voltage_step, current):
    require_positive(load_capacitance=load_capacitance, current=current)
    return load_capacitance * abs(voltage_step) / current


def switch_time(resistance, capacitance, switches_in_series):
    require_positive(resistance=resistance, capacitance=capacitance)
    return switches_in_series * resistance * capacitance


# PLAN
BITS = 10
FIRST_STAGE_BITS = 4
FULL_SCALE = 0.5  # V peak-to-peak, single-ended
REFERENCE = FULL_SCALE / 2
LSB = FULL_SCALE / 2**BITS
PHASE = 1 / 6e6
SLEW_SHARE = 4  # m: slewing takes 1/m of a phase
SWING = 0.5  # Vs, the residue range of 0.30 to 0.80 V

SETTLED_AT = 150e-9  # the specification's residue settling row
SETTLED_ERROR = 300e-6
GAP = 3e-9
DECISION = 5e-9
FIRST_AMPLIFICATION_STEP = 0.4
FEEDBACK_STEP = 0.5
SWITCH_RESISTANCE = 1e3
SWITCHES_IN_SERIES = 2  # reference or output switch, then top-plate switch

# First-cut parasitics, held fixed as C1 changes. They give beta = 0.48 and 1.3 pF at 2 pF.
INPUT_PARASITIC = 0.17e-12
LOAD_PARASITIC = 0.26e-12
NOISE_FACTOR = 3.0  # folded cascode with current sources at gm/Id 15
INPUT_GM_OVER_ID = 20
OPEN_LOOP_GAIN_DB = 66  # the specification's stage-1 OTA gain
TEMPERATURES = (27, 85)
SNR_GOAL = 59.0  # the specification's stretch SNDR
DISTORTION_ALLOWANCE = 0.3  # dB kept for distortion and settling
CANDIDATES = (0.5e-12, 1e-12, 1.5e-12, 2e-12, 3e-12)


def phase_budget(c1, c_input, c_load, slew, accuracy, amplification):
    if amplification:
        beta = amplification_feedback_factor(c1, c1, c_input)
        load = amplification_load(c1, c1, c_input, c_load)
        step = FIRST_AMPLIFICATION_STEP
        decision = DECISION
    else:
        beta = feedback_phase_feedback_factor(c1, c_input)
        load = feedback_phase_load(c1, c1, c_input, c_load)
        step = FEEDBACK_STEP
        decision = 0.0
    # The switches' pole lies outside the loop, so it delays the response by about its own
    # time constant. Linear settling is counted from the whole swing, ignoring what slewing covered.
    switch = switch_time(SWITCH_RESISTANCE, c1, SWITCHES_IN_SERIES)
    slewing = slew_time(c1, step, slew)
    linear = SETTLED_AT - GAP - decision - switch - slewing
    tau = linear / time_constants_needed(SWING, accuracy)
    gm = gm_for_time_constant(load, beta, tau)
    return {
        "gap": GAP, "decision": decision, "switch": switch, "slew": slewing,
        "linear": linear, "spare": PHASE - SETTLED_AT, "tau": tau,
        "beta": beta, "load": load, "gm": gm,
        "tail": tail_current_for_gm(gm, INPUT_GM_OVER_ID),
    }


def noise_at(c1, temperature_c):
    return total_noise(noise_contributions(c1, INPUT_PARASITIC, LOAD_PARASITIC, temperature_c,
                                           NOISE_FACTOR, FIRST_STAGE_BITS, BITS))


def recommend(candidates):
    for c1 in candidates:
        if snr_db(FULL_SCALE, noise_at(c1, max(TEMPERATURES)), LSB) >= SNR_GOAL + DISTORTION_ALLOWANCE:
            return c1
    return None


def show(name, value, unit=""):
    print(f"{name} = {value:.4g}" + (f"  {unit}" if unit else ""))


def main():
    # Stage 1 spends one phase on each amplification and feedback, so the equation's time is
    # 2N phases. Stage 2 is then given shorter phases than it has, which leaves it margin.
    conversion_time = 2 * FIRST_STAGE_BITS * PHASE

    # CANDIDATES
    print("C1 = C2 [pF]  noise 27 C [uV]  noise 85 C [uV]  SNR 27 C [dB]  SNR 85 C [dB]  I_ALL [uA]")
    for c1 in CANDIDATES:
        noise = [noise_at(c1, temperature) for temperature in TEMPERATURES]
        snr = [snr_db(FULL_SCALE, value, LSB) for value in noise]
        current = total_current(SLEW_SHARE, c1, SWING, conversion_time, FIRST_STAGE_BITS, BITS)
        print(f"{c1 * 1e12:12.2f}  {noise[0] * 1e6:15.1f}  {noise[1] * 1e6:15.1f}  "
              f"{snr[0]:13.2f}  {snr[1]:13.2f}  {current * 1e6:10.2f}")
    print()

    c1 = recommend(CANDIDATES)
    if c1 is None:
        print("no candidate C1 reaches the SNR goal")
        return 1
    show("c1_pf", c1 * 1e12, "pF, C1a = C1b = C1/2, C2 = C1")
    show("c2_pf", c1 * 1e12, "pF")
    show("c3_ff", c1 / 2 / 2**FIRST_STAGE_BITS * 1e15, "fF, C3a = C3b, C4 = 2 C3")
    print()

    # CURRENTS
    stage1_slew = first_stage_current(SLEW_SHARE, c1, SWING, conversion_time, FIRST_STAGE_BITS)
    stage2_slew = second_stage_current(SLEW_SHARE, c1, SWING, conversion_time, FIRST_STAGE_BITS, BITS)
    amplification = phase_budget(c1, INPUT_PARASITIC, LOAD_PARASITIC, stage1_slew,
                                 SETTLED_ERROR, amplification=True)
    feedback = phase_budget(c1, INPUT_PARASITIC, LOAD_PARASITIC, stage1_slew,
                            SETTLED_ERROR, amplification=False)
    gm1 = max(amplification["gm"], feedback["gm"])
    tail1 = max(stage1_slew, tail_current_for_gm(gm1, INPUT_GM_OVER_ID))

    # Stage 2 is referred to the input through 2^N, so it may settle 2^N times less exactly.
    scale = 2**FIRST_STAGE_BITS
    stage2 = phase_budget(c1 / scale, INPUT_PARASITIC / scale, LOAD_PARASITIC / scale,
                          stage2_slew, SETTLED_ERROR * scale, amplification=True)
    tail2 = max(stage2_slew, stage2["tail"])

    show("i_all_ua", (stage1_slew + stage2_slew) * 1e6, "uA, equation 2 at m = 4")
    show("ota1_slew_ua", stage1_slew * 1e6, "uA")
    show("ota1_gm_us", gm1 * 1e6, "uS, worst of amplification and feedback")
    show("ota1_gm_tail_ua", tail_current_for_gm(gm1, INPUT_GM_OVER_ID) * 1e6,
         f"uA at gm/Id {INPUT_GM_OVER_ID}")
    show("ota1_tail_ua", tail1 * 1e6, "uA")
    show("ota2_slew_ua", stage2_slew * 1e6, "uA")
    show("ota2_gm_us", stage2["gm"] * 1e6, "uS")
    show("ota2_gm_tail_ua", stage2["tail"] * 1e6, "uA")
    show("ota2_tail_ua", tail2 * 1e6, "uA")
    print()

    # PHASE TIMES
    for name, budget in (("a1", amplification), ("f", feedback), ("a_stage2", stage2)):
        for part in ("gap", "decision", "switch", "slew", "linear", "spare", "tau"):
            show(f"{name}_{part}_ns", budget[part] * 1e9, "ns")
        show(f"{name}_beta", budget["beta"])
        show(f"{name}_load_pf", budget["load"] * 1e12, "pF")
        show(f"{name}_gm_us", budget["gm"] * 1e6, "uS")
    tau1 = loop_time_constant(amplification["load"], amplification["beta"], gm1)
    residue_error = SWING * settling_error(amplification["linear"], tau1)
    show("a1_settling_error_uv", residue_error * 1e6, "uV at OUT1")
    show("a1_settling_error_lsb", residue_error / 2 / LSB, "LSB at the input")
    print()

    # GAIN ERROR
    open_loop_gain = 10 ** (OPEN_LOOP_GAIN_DB / 20)
    per_cycle = gain_error_per_cycle(open_loop_gain, amplification["beta"])
    show("gain_error_per_cycle_pct", per_cycle * 100, "%")
    show("gain_error_first_cycle_lsb", gain_error_lsb(per_cycle, REFERENCE, 1, LSB), "LSB")
    show("gain_error_stage1_lsb", gain_error_lsb(per_cycle, REFERENCE, FIRST_STAGE_BITS, LSB), "LSB")
    print()

    # NOISE AND SNR
    for temperature in TEMPERATURES:
        contributions = noise_contributions(c1, INPUT_PARASITIC, LOAD_PARASITIC, temperature,
                                            NOISE_FACTOR, FIRST_STAGE_BITS, BITS)
        for phase, variance in contributions[:4]:
            show(f"noise_{phase.lower()}_{temperature}c_uv", math.sqrt(variance) * 1e6, "uV")
        noise = total_noise(contributions)
        show(f"noise_{temperature}c_uv", noise * 1e6, "uV input-referred")
        show(f"snr_{temperature}c_db", snr_db(FULL_SCALE, noise, LSB), "dB")
    show("quantisation_noise_uv", quantisation_noise(LSB) * 1e6, "uV")
    print()
    print(f"recommended: C1 = C2 = {c1 * 1e12:g} pF, the smallest candidate whose SNR at "
          f"{max(TEMPERATURES)} C clears {SNR_GOAL:g} dB by {DISTORTION_ALLOWANCE:g} dB")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
