# Addicyc datasheet

Addicyc is a 10-bit, 500 kS/s two-stage cyclic ADC on IHP SG13G2, built from sg13_lv devices on a single 1.2 V supply. It digitises one I/Q baseband channel of a duty-cycled radio receiver, sleeps in power-down between packets, and gives a correct code for the first sample after power-down is released. The analog core is a set of SPICE subcircuits (ip/), and the conversion control adc_ctrl is synthesisable SystemVerilog (rtl/adc_ctrl.sv).

## Block diagram

Stage 1 samples VIN on a split capacitor (C1a, C1b, C2 = 1, 1, 2 pF) and resolves four three-state digits with two comparators. During its last amplification it hands the residue to stage 2, whose capacitors are 1/16 of stage 1's and which resolves six more digits while stage 1 takes the next sample. adc_ctrl runs the twelve phases of a conversion and corrects the redundant digits to a binary code.

```
 VIN ──►┌──────────── stage1 ─────────────┐ OUT1 ┌──────────── stage2 ─────────────┐
        │ s1_caps (C1a C1b C2) ──► ota1    ├─────►│ s2_caps (C3a C3b C4) ──► ota2    │
 VRP ──►│ cmp_select + comparator  hi1 lo1 │      │ cmp_select + comparator  hi2 lo2 │
 VRN ──►│ decode (decision latches, refs)  │      │ decode                           │
 VCM ──►└────────────────▲────────────────┘      └────────────────▲────────────────┘
        ladder: thresholds VCM ± 62.5 mV ───────┴──────────────────┘
        bias: self-biased reference with start-up aid, PD ──► ota1, ota2
        phases: clock gate, PD synchroniser, edge timing, drive x2 ◄──► adc_ctrl (rtl/) ──► DOUT[9:0], DVALID
 CLK  PD  EN  RST_N
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V | supply of the analog top |
| VSS | supply | 0 V | ground |
| VIN | input | 0.30 to 0.80 V (VCM ± 0.25 V) | single-ended analog input |
| VRP | input | 0.80 V | upper reference, decoupled on chip |
| VRN | input | 0.30 V | lower reference, decoupled on chip |
| VCM | input | 0.55 V | common mode, decoupled on chip. The C1 top plates return to it in every feedback phase. |
| CLK | input | 6 MHz, CMOS | conversion clock, one phase a period |
| PD | input | CMOS, 1 = power-down | asynchronous. It turns off the bias and the ladder, stops the clock at the input gate and holds adc_ctrl in reset. |
| EN | input | CMOS, 1 = convert | sampling enable, registered by adc_ctrl |
| RST_N | input | CMOS, 0 = reset | reset of adc_ctrl |
| DOUT[9:0] | output | CMOS | output code, straight binary |
| DVALID | output | CMOS | high for one clock period when DOUT holds a new code |

The analog top (subcircuit addicyc in ip/addicyc.spice) has the ports VDD, VSS, VIN, VRP, VRN, VCM, CLK, PD and RST_N. EN, DOUT and DVALID are ports of adc_ctrl, which attaches to the analog top at these nets:

| Net of addicyc | Port of adc_ctrl | Direction |
|---|---|---|
| gclk | clk | to adc_ctrl, the gated clock |
| ctrl_rst_n | rst_n | to adc_ctrl, RST_N combined with the power-down synchroniser |
| hi1, lo1, hi2, lo2 | hi1, lo1, hi2, lo2 | to adc_ctrl, the latched decisions of each stage |
| s1_samp, s1_amp, s1_fb, s1_top, s1_bot, s1_cmp | same names | to the phase driver, stage 1 |
| s2_samp, s2_amp, s2_fb, s2_top, s2_bot, s2_cmp | same names | to the phase driver, stage 2 |

Every output of adc_ctrl, clock tree included, must settle within the phase driver's strobe delay after the rising edge of gclk (0.89 ns at ff_cold), as the flow's constraints hold it at the slow and fast corners. A later output lets the phase driver strobe the comparators again at the end of a decision phase, and a decision can be lost.

## Operating conditions

We simulated the IP under the conditions below and under no others.

| Condition | Value |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.2 V nominal |
| temperature | -40 to 85 C |
| references VRP, VRN, VCM | 0.80, 0.30 and 0.55 V, each from a 100 Ohm source |
| on-chip decoupling | 10 pF on each reference (four 2.5 pF cap_cmim units, each behind about 40 Ohm of rppd) |
| VIN | 0.30 to 0.80 V (0.5 V peak-to-peak full scale) from a 1 kOhm source |
| CLK | 6 MHz with 1 ns edges |
| resolution | 1024 codes of 0.488 mV |

VIN is sampled on C1a, C1b and C2 together (4 pF) through the stage-1 switches, with an estimated 50 fF of wiring. VCM must supply up to 1 pC in each feedback phase, and the ladder draws about 2.7 uA from VRP to VRN while the converter is on.

The benches run at four corners:

| Corner | Transistors | VDD | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

The stage-1 OTA's gain rows are also run in CI at two crossed corners, ff_hot_low (ff, 1.08 V, 85 C, bcs) and ss_hot_bcs (ss, 1.08 V, 85 C, bcs). `make crossed-sweep` runs the shortest bench of each block at those two and at ss_cold_high (ss, 1.32 V, -40 C, wcs) and ff_cold_wcs (ff, 1.32 V, -40 C, wcs), outside CI.

## Operation

### Conversion

A conversion takes twelve phases of one clock period each (167 ns at 6 MHz), so the IP converts 500 kS/s. Stage 1 tracks VIN from phase 11 to phase 2 and samples it at the rising clock edge that ends phase 2 (the sampling edge). It then resolves d1 to d4 in four amplifications, each followed by a feedback phase that returns the C1 top plates to VCM. Stage 2 samples the last stage-1 residue in phases 9 and 10 and resolves d5 to d10 while stage 1 tracks the next sample.

Each digit di is hi − lo of its comparator pair and lies in {−1, 0, +1}. adc_ctrl forms D = Σ di·2^(10−i) and DOUT = (D + 1024) >> 1, one subtraction of two 10-bit words. With ideal comparators, code k spans VRN + (k − 0.25) LSB to VRN + (k + 0.75) LSB, so its centre lies at VRN + (k + 0.25) LSB. The redundancy lets each decision be wrong by up to ±62.5 mV without an error in the code.

| Timing | Value |
|---|---|
| conversion | 12 clock periods, 2 us |
| sampling edge | the rising edge that ends phase 2 |
| latency | 19 clock periods (3.17 us) from the sampling edge to DVALID |
| DVALID | high for one clock period for each code |
| first sample after PD release | 0.83 to 1.0 us, for any phase of the release to CLK |
| first code after PD release | by 4.2 us |
| first sample after RST_N release | at the fourth rising edge of the gated clock |

DOUT and DVALID are registered on the gated clock and change together shortly after a rising CLK edge. DOUT is loaded at the end of every phase 9, also when the sequence carries no real sample, so DVALID alone tells whether DOUT is valid.

### Power-down and wake-up

While PD is high, the bias and the ladder are off, the phase driver's clock gate holds the internal clock low and adc_ctrl is held in reset. The clock gate follows PD only while CLK is low, so neither a release nor a power-down makes a short clock pulse. After PD falls, a synchroniser of three latches releases adc_ctrl at the second gated clock edge, and adc_ctrl samples at its fourth edge. The first sample is therefore taken 0.83 to 1.0 us after the release, whatever its phase to CLK, and its code is out by 4.2 us. The bias must settle from discharged nodes within 0.5 us of the release, ahead of that sample's tracking (row bias_startup), and within 0.5 us after VDD reaches 95 % of a 10 us supply ramp with PD already low (row bias_ramp_startup). After a supply ramp of 1 us or faster it settles later than 0.5 us at ss_hot.

### Enable

EN is registered by adc_ctrl, and a sampling edge takes a sample only if EN was high at the edge before it. When EN falls, the samples already taken are converted and their codes given out with DVALID. The sequence then stops with every switch open and DVALID low. When EN rises again, the first sample is taken at the next sampling edge. From a stopped sequence that is the fifth rising gated edge, counting the first edge that sees EN high.

### Reset

PD and RST_N restart the sequence from any phase. Samples in flight are dropped and give no code, and the first code after a restart belongs to the first sample taken after it. After a reset DOUT reads 0 and DVALID is low.

RST_N should be released while CLK is low. RST_N reaches the reset of adc_ctrl through a gate of the phase driver, without the synchroniser that PD goes through, so a release close to a rising clock edge is not synchronised.

## Performance

Every figure names its view, and the caption names the run it comes from. A cell reads "not run" where the specification holds the row at fewer corners. Where a bench gives several values of a row at one corner, the cell shows the worst against a one-sided limit and the range against a two-sided one (the comparator offset's mean minus and plus 3 sigma of 30 mismatch samples). A stretch row is printed and gates nothing. Rows that are missed are explained under What is not covered.

The supply power row counts VDD and the three references in the convert deck. adc_ctrl is co-simulated there as logic, so its own power is not in that figure. The power-down current is measured with CLK running.

<!-- performance begin: generated by `make datasheet` from the values of the CI of commit 7fa3ff3 -->

Figures of the CI of commit 7fa3ff3, at the corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C), ff_cold (1.32 V, -40 C).

| Row | What it is | Limit | tt | ss_hot | ss_cold | ff_cold | View | Status |
|---|---|---|---|---|---|---|---|---|
| dc_inputs_tt | worst error of eight DC inputs across full scale, untrimmed, after endpoint gain and offset removal | at most 2 LSB | 0 | not run | not run | not run | extracted core | met |
| dc_inputs | worst error of eight DC inputs across full scale, untrimmed, after endpoint gain and offset removal | at most 2 LSB | 0 | 0.8567 | 1 | 0.8567 | extracted core | met |
| wake_sample | error of the sample taken 1 us after power-down release, from discharged nodes | at most 2 LSB | 0 | 0.7134 | 1 | 0.7134 | extracted core | met |
| wake_code_time | power-down release to the valid code of that first sample | at most 5 us | 4.0069 | 4.007 | 4.007 | 4.0068 | extracted core | met |
| ota1_gain | stage-1 OTA open-loop DC gain at mid-scale output | at least 66 dB | 71.652 | 67.931 | 69.947 | 75.156 | extracted core | met |
| ota1_phase_margin | stage-1 loop in its C1/C2 amplification configuration with stage 2 as load | at least 55 deg | 71.509 | 76.526 | 79.713 | 66.812 | extracted core | met |
| residue_settling | full-scale stage-1 residue, error 150 ns after the amplification phase starts | at most 300 uV | 45.017 | 59.182 | 78.573 | 83.413 | extracted core | met |
| ota2_phase_margin | stage-2 loop in its amplification configuration with its comparators as load | at least 55 deg | 77.223 | 79.56 | 80.184 | 74.793 | schematic | met |
| bias_startup | self-biased reference from discharged nodes to every bias current within 1 % of final, after power-down release | at most 0.5 us | 0.25541 | 0.31967 | 0.29823 | 0.20361 | extracted ota1 | met |
| comparator_offset | decision level against its ideal threshold, mean and 3 sigma of mismatch, inside the 62.5 mV redundancy (3sigma of 30 samples) | at least -50, at most 50 mV | -27.08 to 28.017 | -27.544 to 29.877 | -25.919 to 27.302 | -28.498 to 28.911 | schematic | met |
| power_converting | supply power while converting | at most 240 uW | 128.25 | not run | not run | not run | extracted core | met |
| power_down_current | supply current with power-down held, from a transient | at most 1 uA | 0.076558 | not run | not run | not run | extracted core | met |
| model_sndr | real-number model, full-scale sine, parameters from this corner's block benches, noise estimated from .noise | at least 56 dB | 60.351 | 59.573 | 60.34 | 60.712 | model (parameters from this corner's schematic and extracted-core decks) | met |
| model_sndr_stretch (stretch) | the same figure against the stretch goal | at least 59 dB | 60.351 | 59.573 | 60.34 | 60.712 | model (parameters from this corner's schematic and extracted-core decks) | met (stretch, gates nothing) |
| model_agreement | model against transistors, codes of the eight DC inputs | at most 1 LSB | 1 | 1 | 1 | 1 | noiseless model against the extracted-core converter | met |
| logic_bench | self-checking bench of the conversion control around the model | at most 0 | 0 | not run | not run | not run | RTL and model | met |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 | not run | not run | not run | RTL and model | met |
| logic_setup_slack | worst setup slack of the routed control at slow and fast corners with 5 % derate | at least 0 ns | 0.0614 | not run | not run | not run | routed controller | met |
| logic_hold_slack | worst hold slack of the routed control at slow and fast corners with 5 % derate | at least 0 ns | 0.1589 | not run | not run | not run | routed controller | met |
| logic_routing | routing and antenna violations of the routed control | at most 0 | 0 | not run | not run | not run | routed controller | met |
| late_decision | a comparator resolving after the 10 ns timeout reaches neither the reference gates nor the controller | at most 0 | 0 | 0 | 0 | 0 | schematic | met |
| early_decision | a comparator resolving before the timeout is latched as fired and connects its reference | at least 1 | 1 | 1 | 1 | 1 | schematic | met |
| bias_ramp_startup | 10 us supply ramp with power-down already low: every bias current within 1 % after VDD reaches 95 % | at most 0.5 us | 0.31577 | 0.32416 | 0.34643 | 0.30645 | extracted ota1 | met |
| ota1_margin_every_phase | worst phase margin of the stage-1 loop over its configurations and output levels, at every 0 dB crossing | at least 55 deg | 65.114 | 68.972 | 69.284 | 59.236 | extracted core | met |
| ota1_gain_margin | worst gain margin of the stage-1 loop over its configurations and output levels | at least 10 dB | 28.026 | 19.111 | 16.555 | 22.764 | extracted core | met |
| ota1_one_crossing | the stage-1 loop gain crosses 0 dB once in every configuration | at most 1 | 1 | 1 | 1 | 1 | extracted core | met |
| ota1_cascode_line | highest loop gain through the vbcn line, broken at ota1's cascode gates, in every configuration | at most -10 dB | -57.456 | -47.586 | -57.364 | -59.059 | extracted core | met |
| residue_ring | Q of the ring of OUT1 after slewing in A1, F1 and A4, from the decay of its extrema | at most 1 | 0.5 | 0.5 | 0.5 | 0.7023 | extracted core | met |
| ota1_gain_low_rail | stage-1 OTA open-loop DC gain at 0.30 V output | at least 60 dB | 66.931 | 55.733 | 69.113 | 74.207 | extracted core | missed |
| ota1_gain_high_rail | stage-1 OTA open-loop DC gain at 0.80 V output | at least 60 dB | 68.941 | 43.577 | 66.11 | 74.43 | extracted core | missed |
| startup_aid_off | largest current of the start-up aid's kick and precharge devices at the end of the release and the supply-ramp runs | at most 1 nA | 0.087755 | 0.19279 | 7.046e-05 | 0.014197 | extracted ota1 | met |
| ota1_supply_current | ota1's supply current at the end of the release and the supply-ramp runs | at least 26, at most 130 uA | 64.509 | 67.24 | 41.266 | 58.512 | extracted ota1 | met |
| ota2_supply_current | ota2's supply current at the end of the release and the supply-ramp runs | at least 3, at most 15 uA | 7.5128 | 7.8161 | 4.7764 | 6.8197 | extracted ota1 | met |
| ota2_margin_every_phase | worst phase margin of the stage-2 loop over its configurations and output levels, at every 0 dB crossing | at least 55 deg | 67.132 | 65.636 | 61.724 | 65.346 | schematic | met |
| ota2_gain_margin | worst gain margin of the stage-2 loop over its configurations and output levels | at least 10 dB | 17.473 | 17.27 | 16.63 | 17.169 | schematic | met |
| ota2_one_crossing | the stage-2 loop gain crosses 0 dB once in every configuration | at most 1 | 1 | 1 | 1 | 1 | schematic | met |
| ota2_cascode_line | highest loop gain through the vbcn line, broken at ota2's cascode gates, in every configuration | at most -10 dB | -77.41 | -76.179 | -73.806 | -78.108 | schematic | met |
| ota2_gain | stage-2 OTA open-loop DC gain at mid-scale output | at least 42 dB | 65.186 | 61.44 | 62.598 | 68.671 | schematic | met |
| ota2_gain_low_rail | stage-2 OTA open-loop DC gain at 0.30 V output | at least 42 dB | 61.177 | 49.178 | 61.335 | 67.441 | schematic | met |
| ota2_gain_high_rail | stage-2 OTA open-loop DC gain at 0.80 V output | at least 42 dB | 63.064 | 44.665 | 58.997 | 68.031 | schematic | met |

<!-- performance end -->

## Model

model/addicyc_model.sv is a real-number SystemVerilog model of the analog core with the IP's digital pins and VIN as a real. It holds both stages, the clock gate and the power-down synchroniser, and runs in Icarus around the real controller rtl/adc_ctrl.sv. Each stage is a flip-around stage whose comparators decide at the ladder taps. Stage 1 adds the OTA's static error at each output level, a fixed residue shift in each phase that depends on the decision after the first, slewing followed by single-pole settling, the droop of a held output and seeded Gaussian noise. Stage 2 has its static error, a shift in each later amplification and noise, and settles completely. The comparators' offset is not modelled.

The model bench takes every parameter from small decks of the blocks that it runs at the same corner, with ota1 and s1_caps extracted:

| Parameter | Source |
|---|---|
| references at the pins and the ladder taps | DC operating point of the ladder with its 100 Ohm sources |
| static error of each OTA at 0.30 V, VCM and 0.80 V output | DC servo of both OTAs on one bias |
| C1a/C2 and C1b/C2 of each stage | capacitor areas in the netlist that the run simulates |
| fixed shifts of the first amplification, the feedback phases, the later amplifications and A4, the latter three as a base and a split by decision | transient of stage 1 with its switch drivers, one conversion near mid-scale |
| slew rate, time constant, dead time and droop | the same transient, with a full-scale A1 and a stretched F1 |
| noise of stage 1's sampling and amplification | .noise of ota1 in its sampling and amplification loops |
| stage 2's shifts and noise | its mid-scale static error times C1/C2, and four times stage 1's noise for capacitors of 1/16 |

We take the parameters so that none is counted twice. Each shift is what the transistors gave, less the ideal residue and the static error that the model adds at that level.

ngspice has no periodic noise analysis and its devices are silent in transient. The noise in the model's SNDR is therefore an estimate from .noise of ota1 in its sampling and amplification loops, not a transient noise simulation. Before the estimate is used, the bench checks that .noise gives the thermal noise of one rppd ladder segment within 0.8 to 1.25 times 4kTR. The bench prints the input-referred noise estimate and the SNDR without noise beside the SNDR.

The SNDR is taken from a coherent 2048-point record of a full-scale sine (211 cycles, amplitude 0.25 V less half an LSB) with noise seed 1. The agreement row runs the noiseless model on the convert deck's own DC inputs, with parameters from the same convert run, and compares its codes with the transistor codes. DNL and INL of the model come from `make model-ramp`, a slow ramp of eight inputs a code at tt whose code histogram gives both.

## Plots

![Spectrum of the model's full-scale sine](model_spectrum.png)

The model's full-scale sine at tt with the noise estimate, from the model bench at tt in the CI of commit 32405b1, drawn by doc/plots.py.

![DNL and INL of the model](model_linearity.png)

DNL and INL of the noiseless model from the code histogram of the slow ramp of `make model-ramp`, with the model and decks of commit 32405b1, drawn by doc/plots.py.

![Wake-up after power-down release](wake_up.png)

PD, DVALID and the supply current of the convert deck at tt after power-down release (extracted core), from the CI of commit 32405b1, drawn by doc/plots.py.

![Stage-1 loop gain in every configuration](ota1_loops.png)

Loop gain and phase of the stage-1 loop in its sampling, amplification, stage-2 and feedback configurations at 0.30, 0.55 and 0.80 V output, from the ota1 bench at tt (extracted core) in the CI of commit 32405b1, drawn by doc/plots.py.

![Layout of ota1](ota1_layout.png)

ota1 as drawn by layout/ota1.py, pictured by `make layout-picture`.

![Layout of s1_caps](s1_caps_layout.png)

s1_caps with its switches as drawn by layout/s1_caps.py, pictured by `make layout-picture`.

## Layout

The stage-1 core is drawn: ota1, and s1_caps with C1a, C1b, C2 and the sixteen stage-1 transmission gates. Both are drawn by short KLayout scripts from the kit's PCells. The four 1 pF units of s1_caps form a common-centroid array inside a ring of dummies, and the input pair of ota1 is interdigitated with a dummy finger at each end. Both layouts have no DRC violation under the kit's KLayout decks and match their schematics in LVS, in configurations of their own that CI runs. Every bench that holds ota1 or s1_caps simulates its extracted netlist, ota1's with its parallel fingers merged.

## What is not covered

The rows below are open and listed in signoff/pending.

- The stage-1 OTA's gain at 0.30 V and 0.80 V output misses the specification's 60 dB at ss_hot. At 1.08 V and 85 C the NMOS sink and cascode cannot both stay in saturation at 0.30 V output, and the folding source and PMOS cascode need about 0.30 V where 0.28 V is left at 0.80 V output. Three recorded attempts in the design notes ("Gain at the residue rails") show that neither row can be met while the mid-scale gain holds its 66 dB. The model takes the OTA's static errors at those levels from the same corner, so its codes carry the effect. At the crossed corners in CI the gain is 52.5 dB (ss_hot_bcs) and 53.1 dB (ff_hot_low) at 0.30 V, and 40.8 dB (ss_hot_bcs) and 36.2 dB (ff_hot_low) at 0.80 V.
- The crossed-corner sweep outside CI misses two more rows. At ff_hot_low the start-up aid's xkickp leaks 5.44 nA with its gate low, against 1 nA for startup_aid_off. The stage-2 OTA's gain at 0.80 V output is 38.6 dB at ff_hot_low and 40.9 dB at ss_hot_bcs, against 42 dB.
- The whole of CI, faults included, took 93.5 CPU minutes and 14.3 min of wall time on 8 cores in the CI of commit 7fa3ff3, and 201.1 CPU minutes for the same work in the CI of 27efa64 (design notes, "Run time"), against 200 CPU minutes and 30 min. The convert bench takes about half of it.

Beyond these rows, we note the following about coverage:

- Only the stage-1 core is drawn. Stage 2, the comparators, the ladder, the bias, the phase driver, the decode and the reference decoupling are simulated as schematics with junction areas and estimated wire loads, so the IP has no layout and no area of its own yet.
- The transistor-level converter is run on DC inputs only. Sine spectra and linearity come from the model.
- Mismatch is run in CI for the comparators only (30 samples a corner). The whole converter was run with five mismatch seeds at tt outside CI (`make mismatch`), which is no yield figure.
