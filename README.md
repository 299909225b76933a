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

RESULTS_TABLE

## Use

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make convert` | runs the whole converter at the typical corner on its default inputs (wake-up sample and eight DC inputs) and prints its figures |
| `make test` | builds the controller, runs the Python tests and `signoff run signoff/addicyc.toml`; this is what CI runs |

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus Verilog (libvvp), Icarus Verilog 13, Python 3 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

## Files

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block: leaf blocks listed in signoff/addicyc.toml, and the levels phases, stage1, stage2 and addicyc |
| rtl/adc_ctrl.sv | the controller: phase sequence, decision capture and correction |
| benches/ | ngspice decks, one a bench |
| addicyc/ | the error budget (`python3 -m addicyc.budget`) and the convert measurement |
| tests/ | pytest tests of the Python code |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design notes and the design review table |
