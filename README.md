# Addicyc

Addicyc is a 10-bit, 500 kS/s two-stage cyclic ADC on IHP SG13G2 (sg13_lv devices, 1.2 V) for one I/Q baseband channel of a duty-cycled radio receiver. It sleeps between packets and gives a correct code for the first sample, taken 1 us after power-down is released.

Stage 1 samples VIN on a split capacitor (C1a, C1b, C2 = 1, 1, 2 pF) and resolves four three-state digits with two comparators, returning its top plates to VCM in every feedback phase. During its last amplification it hands the residue to stage 2, whose capacitors are 1/16 of stage 1 and which resolves six more digits while stage 1 takes the next sample. A SystemVerilog controller runs the twelve 167 ns phases and corrects the redundant digits to DOUT.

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

## Results

The table comes from `signoff run signoff/addicyc.toml` as CI runs it, in a fresh clone of commit 9195229, at the corners tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). Every figure is from the schematic view, since no block is drawn yet. Every row that is missed or not measured is in signoff/pending with its reason. The rows of the model, the agreement, the logic and the flow have no bench yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst error of eight DC inputs across full scale, untrimmed, after endpoint gain and offset removal | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| worst error of eight DC inputs across full scale, untrimmed, after endpoint gain and offset removal | at most 2 |  | LSB |  |  |  | not measured |
| error of the sample taken 1 us after power-down release, from discharged nodes | at most 2 |  | LSB |  |  |  | not measured |
| power-down release to the valid code of that first sample | at most 5 |  | us |  |  |  | not measured |
| stage-1 OTA open-loop DC gain at mid-scale output | at least 66 | 66.972 | dB | ss_hot | 66.972 | 74.45 | met on the schematic |
| stage-1 loop in its C1/C2 amplification configuration with stage 2 as load | at least 55 | 59.525 | deg | ff_cold | 59.525 | 83.806 | met on the schematic |
| full-scale stage-1 residue, error 150 ns after the amplification phase starts | at most 300 | 397 | uV | ff_cold | 33.8 | 397 | missed on the schematic |
| stage-2 loop in its amplification configuration with its comparators as load | at least 55 | 78.484 | deg | ff_cold | 78.484 | 82.539 | met on the schematic |
| self-biased reference from discharged nodes to every bias current within 1 % of final, after power-down release; the earliest first sample is 0.83 us after release | at most 0.5 | 0.36947 | us | ss_hot | 0.25011 | 0.36947 | met on the schematic |
| decision level against its ideal threshold, mean and 3 sigma of mismatch, inside the 62.5 mV redundancy | at least -50, at most 50 | 29.892 | mV | ss_hot, 3sigma of 30 samples | -28.435 | 29.892 | met on the schematic |
| supply power while converting | at most 240 | 120.11 | uW | tt | 120.11 | 120.11 | met on the schematic |
| supply current with power-down held, from a transient | at most 1 | 0.25168 | uA | tt | 0.25168 | 0.25168 | met on the schematic |
| real-number model, full-scale sine, parameters from this corner's block benches, noise estimated from .noise | at least 56 |  | dB |  |  |  | not measured |
| the same figure against the stretch goal | at least 59 |  | dB |  |  |  | not measured (stretch) |
| model against transistors, codes of the eight DC inputs | at most 1 |  | LSB |  |  |  | not measured |
| self-checking bench of the conversion control around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed control at slow and fast corners with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed control at slow and fast corners with 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| routing and antenna violations of the routed control | at most 0 |  |  |  |  |  | not measured |
| a comparator resolving after the 10 ns timeout reaches neither the reference gates nor the controller | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| a comparator resolving before the timeout is latched as fired and connects its reference | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| supply ramped with power-down already low: every bias current within 1 % after VDD reaches 95 % | at most 0.5 | 0.3476 | us | ss_cold | 0.31211 | 0.3476 | met on the schematic |

The convert deck stops at ss_cold with "timestep too small" at 13.9421 us, so the three convert rows at every corner show no worst figure. In the same run the other corners gave:

| corner | dc_err_lsb | wake_err_lsb | wake_code_us | power_uw |
|---|---|---|---|---|
| tt | 0.00 | 0.00 | 4.007 | 120.1 |
| ss_hot | 0.86 | 0.69 | 4.007 | 109.1 |
| ff_cold | 1.00 | 0.00 | 4.007 | 126.6 |

Power is a limit at tt only. The design notes give the cause of the stops and the runs on a second set of DC inputs. The other open items are listed in signoff/pending and in the design notes.

## Use

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make convert` | runs the whole converter at the typical corner on its default inputs (wake-up sample and eight DC inputs) and prints its figures |
| `make test` | builds the controller, runs the Python tests and `signoff run signoff/addicyc.toml`; this is what CI runs |

`make convert CORNER=ff_cold` runs the converter at another corner, and `make convert-edges CORNER=...` runs it on a second set of DC inputs (tests/cases/convert_edges.sp) beside both stage-1 thresholds and next to both rails. Neither runs in CI. Their results are recorded in the design notes.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus Verilog (libvvp), Icarus Verilog 13, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Files

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block: leaf blocks listed in signoff/addicyc.toml, and the levels phases, stage1, stage2 and addicyc |
| rtl/adc_ctrl.sv | the controller: phase sequence, decision capture and correction |
| benches/ | ngspice decks, one a bench |
| addicyc/ | the error budget (`python3 -m addicyc.budget`) and the convert measurement |
| tests/ | pytest tests of the Python code, and the second set of convert inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design notes and the design review table |
