# Design notes

These notes keep each design failure met while building Addicyc, with its cause and fix, and the recorded attempts on any limit still missed. Figures name the bench and the view they come from. Every figure here is from the schematic view unless it says otherwise.

## Run time

The convert deck runs 21 us of the whole converter, 922 transistors at first and about 860 now, with the controller co-simulated. At tt it took 39.5 min on one thread while eight other ngspice runs shared the 8 cores. The plan allows 12 min a corner.

The last CI run (fresh clone of commit 86bb434, `.ci/run` with an empty HOME, nothing else running) took 65.4 min of wall time and 362 CPU minutes of user time, as `.ci/run` now prints at its end. The run of 9195229 had taken 305 CPU minutes with ss_cold stopping after 46 min, and the run of 9cb060f 304. The whole of CI is over its budget of 200 CPU minutes and 30 minutes of wall time, and the convert deck is the cause. The times below are wall times of each run, from the start of its deck to the end of its log:

| bench | runs | minutes a run |
|---|---|---|
| convert | 4 | tt 60.6, ss_hot 56.1, ss_cold 60.3, ff_cold 64.9 |
| settle | 4 | 12.1 to 14.1 |
| comparator | 120 | 0.4 to 0.6, mean 0.5 |
| powerdown | 1 | 2.5 |
| decode | 4 | 0.9 to 1.1 |
| startup, ota1, ota2 | 12 | at most 0.4 |

Most of the convert deck's time goes into the kit's digital cells (about two thirds of the devices) and into the truncation tolerance of 1 that the event devices force.

The clock breakpoints and the 1 ns maximum step (below) were measured with `.option acct` at tt on the usual inputs, each run directly in ngspice. About nine other runs shared the 8 cores during the first two runs and six to one during the third, so the analysis times compare poorly and the Newton iterations are the better measure. The codes were identical in all three, and power moved from 120.101 to 120.110 uW with the breakpoints. The 1 ns step adds 6 % of Newton iterations.

| convert at tt | accepted time points | rejected | Newton iterations | analysis time |
|---|---|---|---|---|
| 1 ns pulse clock | 52466 | 22071 | 332049 | 3925 s |
| clock with a breakpoint every 0.1 ns of each edge | 59257 | 19563 | 319503 | 3727 s |
| the same clock with the step held to 1 ns | 71199 | 18433 | 339611 | 3304 s |

## Simulation set-up

### The whole-converter deck ran for hours
The first convert deck asked for `tran 0.2n`. ngspice caps the internal step at the print step when no maximum is given, so the run took a step of 0.2 ns or less for 21 us. The XSPICE bridges and the co-simulated controller also make ngspice cut the truncation tolerance to 1 for the whole circuit. A 2 us excerpt took 166 s. We then gave a print step of 1 ns with a maximum of 5 ns, and `.option xtrtol=7` kept the usual truncation tolerance. The same excerpt then took 92 s, but see the next note. The maximum step is now 1 ns ("The step collapsed 0.3 ns into a clock edge").

### Closed latches flipped in one time step
With the truncation tolerance at 7, and again at 3, the settle bench showed a kit latch (sg13g2_dlhq_1) and a comparator's SR latch change state in a single 0.3 to 0.6 ns step while their gates were closed, at moments when a nearby RC delay switched. The residue then ran to the rail. The same deck with the tolerance at 1 (ngspice's own choice with event devices) or at 3 with reltol = 1e-4 kept every decision and agreed to 0.1 mV. We keep the tolerance at 1. The settle bench takes 3.9 min at tt with it, against 3.5 min at 3.

### A controller can be co-simulated once in a process
Icarus cannot be started twice in one ngspice process ("This VVP simulation has already run and can not be reused"). A second `tran` after `reset`, or a second d_cosim instance, gets a controller with no ports. The settle bench therefore takes its settled reference from one run: the clock skips five edges after the edges that start A1, F1 and A4, and the end of each stretched phase gives the value the 150 ns point is compared with. Decks keep their analysis inside `.control` (lengths come in through `.csparam`), because a `.tran` card in a batch deck is run a second time after the control section.

### Decision flip-flops replaced by latches
The first decode used three kit flip-flops a stage. The digital cells were 69 % of the 922 transistors, and each Newton iteration cost about 7 ms. Each decision is now held by a kit latch (sg13g2_dlhq_1) that is open from the strobe until done, which removes 120 transistors and the reset pulse the flip-flops needed.

### The step collapsed at a clock edge
With the tolerance at 1 the settle bench stopped at 2.1003 us and the convert deck once at 1.6003 us, both 0.3 ns into an A1-to-F1 clock edge, with "timestep too small" and no node named. The circuit had many inner nodes of off transistor stacks with no DC path. `rshunt=1e12` (1 TOhm from every node to ground) and a 0.5 ns maximum step each let the same deck run through. rshunt alone did not last: the settle bench at ff_cold then stopped the same way at 4.8503 us. The settle and powerdown decks now run with reltol = 1e-4 as well as rshunt, which costs about a third more time (settle at tt, 3.9 to 5.2 min). The convert deck cannot: at reltol = 1e-4 all four corners ran past 60 min. It keeps the default reltol with rshunt, and its clock and PD now come through 50 Ohm, as a bench source should. rshunt moves a held 150 fF comparator input by less than 5 uV over a conversion and the X node by far less.

### A reference pin stopped the run at ff_cold
The convert deck at ff_cold stopped at 3.6003 us with "timestep too small" and named the node vrp_pin. The reference switches open about 0.3 ns after a clock edge, and each 2.5 pF decoupling unit on VRP has only the 55 mOhm inside the kit's capacitor in series, a time constant of 0.14 ps. The comparator bench had met the same failure at vrp with 10 pF there. Each decoupling unit now sits behind about 40 Ohm of rppd, which leaves a 0.1 ns time constant and the 1 pC feedback charge no slower to supply. The run at ff_cold then went on to 6.8503 us and stopped the same way, 0.3 ns into a clock edge, with no node named. The next note gives the cause.

### The step collapsed 0.3 ns into a clock edge
Every collapse on record in the convert and settle decks came 0.3 ns after the start of a bench clock edge: settle at 2.1003 us and convert at 1.6003 and 3.6003 us in earlier runs, convert at 13.267 us at tt on the review's own inputs, at 6.8503 us at ff_cold on the usual inputs, and, with a second set of inputs (below), at 17.6003 us at tt and 8.18363 us at ff_cold. ngspice restarts its step at the corner where the clock source's edge begins, takes 0.1 ns and then 0.2 ns, and tries 0.4 ns next. That step spans the switching of the clock input, the clock gate and everything they drive, and its Newton solve fails. The step at the abort was 6.25e-21 s, an eighth of the minimum step, so every shorter retry failed to converge as well. Truncation error played no part. A retry of 50 ps from the last accepted point, where nothing has switched yet, should converge at once, and in a run with another first step (tstop 6.851 us) the same edge went through, with a 56 ps step after 6.8503 us.

The retries fail because of how the kit's transistors are simulated. They are PSP 103 compiled from Verilog-A and loaded through OSDI. In ngspice's OSDI interface, as we read its source, a device is evaluated at the previous Newton iterate, with no predictor, and dctran does not restore that iterate after a failed solve. PSP 103 has no voltage limiting. We therefore take it that every retry starts from the diverged iterate of the failed 0.4 ns solve, not from the last accepted solution. We have not seen that iterate, because ngspice prints nothing of a failed solve. The settings we tried did not remove the failure:

| attempt | corner, inputs | result |
|---|---|---|
| itl4 = 100 | ff_cold, usual | same stop at 6.8503 us after exactly the same 18128 time points |
| KLU with gear | ff_cold, second | stop at 6.8503 us |
| trap with KLU | ff_cold, second | stop at 6.6003 us, node vrn_pin named |
| trap with KLU | tt, second | stop at 16.6003 us |
| induced gate noise off (swign = 0 in a private copy of the kit's model cards, not kept) | ff_cold, both | stops at 6.26697 and 6.6003 us (vrp_pin) |

The last attempt tested whether the noise node of PSP 103, whose conductance jumps to 1e40 S when a device is driven into accumulation, turned a diverged iterate into one that cannot recover. It moved the stops but did not remove them.

The bench clock is now a piecewise-linear source with a corner every 0.1 ns along each 1 ns edge. The waveform is the same straight 1 ns edge, but each corner is a breakpoint, where ngspice cuts its step to a tenth of the segment, so no step crosses the clock input's switching in more than 0.1 ns. With it and the 5 ns step the deck ran through at tt and ff_cold on both sets of inputs and at ss_hot on the usual set. At tt the usual set gave the same codes as with the pulse clock, and the second set gave 0 and 0 LSB. At ff_cold the second set gave 0.98 and 0.38 LSB, with codes 387, 3, 385, 386, 513, 640, 642, 1002 and 1023.

The same failure then appeared at ss_cold, away from the clock edge. The run stopped at 13.9421 us, 8.8 ns after a rising edge, with the same abort step. After the decisions the step had grown to 1.8 ns, and the next step spanned the end of the gap (about 9.2 ns after the edge at ss_cold in a separate run of the gap's RC and inverters), where every switch of the next phase closes at once. With the plain 1 ns pulse the same corner had run through. The clock breakpoints remove only the failures at the clock's own edges. Any large step across one of the circuit's own switching events can still end the run.

Three attempts at ss_cold on the usual inputs ran with the clock breakpoints and one more setting each, while other runs shared the cores. With a maximum step of 1 ns in place of 5 ns the deck ran through (codes 701, 2, 147, 293, 438, 585, 730, 876, 1021, dc_err_lsb 1, wake_err_lsb 1, wake_code_us 4.0071, 70.9 uW, 59 min of CPU). With 0.5 ns it ran through too, with the same codes, in 65 min of CPU. With reltol = 1e-4 the run had not ended after 72 min of CPU and was stopped, so it has no result.

The deck now holds its step to 1 ns, about a ninth of the gap at ss_cold. With it the deck ran through at every corner on both sets of inputs (next note). At tt and ss_hot every code was the same as with the 5 ns step. At ff_cold three codes moved by one: code 4 became 3 on the usual set, and on the second set 3 became 2 and 642 became 641. At ff_cold the fixed residue shift of about 1.75 LSB puts the inputs at (k + 0.25) LSB almost exactly on a code transition, so a difference of a small part of an LSB in OUT1 picks the code there. Which of the two settings is nearer the truth needs the tight reference run that the logic rework brings. Its cost is in the run-time section.

### Two sets of DC inputs
`make convert-edges` runs the convert deck with its inputs section replaced by tests/cases/convert_edges.sp. The second set has the wake-up sample at code 385, then codes 1, 383, 384, 511, 639, 640, 1000 and 1022, beside both stage-1 thresholds and next to both rails. A change to the simulator settings or to the circuit is kept only when both sets run through at every corner. The runs for the 1 ns maximum step, each through `signoff sim` on the schematic while six other ngspice runs shared the 8 cores (ss_cold on the usual set is the attempt above):

| corner | inputs | dc_err_lsb | wake_err_lsb | wake_code_us | codes | CPU time |
|---|---|---|---|---|---|---|
| tt | usual | 0 | 0 | 4.0069 | 701, 3, 148, 294, 439, 585, 730, 876, 1022 | 57 min |
| tt | second | 0 | 0 | 4.0069 | 386, 2, 384, 385, 512, 640, 641, 1001, 1023 | 57 min |
| ss_hot | usual | 0.86 | 0.69 | 4.0071 | 701, 3, 148, 294, 439, 585, 730, 876, 1021 | 53 min |
| ss_hot | second | 0.98 | 0.38 | 4.0071 | 386, 2, 384, 385, 512, 640, 641, 1001, 1022 | 52 min |
| ss_cold | usual | 1 | 1 | 4.0071 | 701, 2, 147, 293, 438, 585, 730, 876, 1021 | 59 min |
| ss_cold | second | 0.63 | 0.62 | 4.0071 | 386, 1, 384, 385, 512, 640, 640, 1001, 1023 | 56 min |
| ff_cold | usual | 0.86 | 0.32 | 4.0068 | 702, 3, 149, 294, 440, 586, 731, 877, 1023 | 60 min |
| ff_cold | second | 1 | 1 | 4.0068 | 387, 2, 385, 386, 513, 640, 641, 1002, 1023 | 60 min |

The usual set at every corner comes again from the CI run in the README.

Without the clock breakpoints the second set stopped at 17.6003 us at tt and at 8.18363 us at ff_cold. At ff_cold most codes read two high, the fixed residue shift of about 1.75 LSB there, so the input at code 1022 reaches the top code 1023 and clips. It still converts within 1 LSB after the endpoint fit, but the top of the range has no margin left at ff_cold. The model must carry that shift (design review, case 14).

## Phase driver and decode

### A strobe reopened at the end of each decision phase
The first phase driver strobed two delay cells (0.8 ns at tt, about 0.55 ns at ff_cold) after the edge, while the co-simulated controller moved its outputs 1 ns after the edge. At the end of a decision phase the strobe enable was therefore still high when the strobe window reopened. The pair was strobed again for a few hundred ps, the decision latches opened on a reset comparator, and A4's second phase lost d4 (OUT1 went from 0.737 V to 0.986 V in the settle bench). The strobe now comes three delay cells after the edge (1.2 ns at tt, 0.8 ns at ff_cold), and the benches give the controller a clock-to-output of 0.5 ns. This is a timing requirement on the controller, whose flow must keep its clock-to-output below the phase driver's three delay cells.

### The decision timeout was 12.8 ns
With 120 kOhm and 130 fF the timeout came 12.8 ns after the strobe at tt. The capacitor is now 100 fF. The decode bench measures 8.9 ns at tt, 10.8 ns at ss_hot, 11.3 ns at ss_cold and 7.3 ns at ff_cold from the strobe to done.

## Stage 1

### Fixed residue shift
The settle bench drives VIN 245 mV above VCM, so every stage-1 decision is +1 and the ideal A4 residue is 16 (VIN - VCM) - 15 Vref = 170 mV. With single-finger 10 um transmission gates on the top plates, A4 ended 17.4 mV high, which is 2.2 LSB at the input. Each amplification after A1 added about 2.1 mV, A1 only 0.3 mV. The kit's model gives a single wide finger too little conduction and too much channel charge, so the transmission gates are now split into fingers of at most 2.5 um. A4 then ends 9.3 mV high, 1.2 LSB at the input (settle at tt, ``shift_lsb``), which is about the 1 LSB that the redundancy budget allows for all fixed shifts together. We also tried PMOS 1.5 times wider than NMOS on the top-plate switches, to balance their channel charge at VCM. The shift grew to 1.8 LSB, so that change was not kept.

### Residue settling at ff_cold
After the transmission gates were split into fingers, the settle bench misses the 300 uV limit at ff_cold: A1 is 397 uV from its settled value 150 ns after the edge (A4 319 uV, F1 102 uV). The other corners are far inside (tt 34 uV, ss_hot 69 uV, ss_cold 44 uV). We first took the error for a slow tail from ota1's cascode gate lines. The review of the first whole converter plotted the same waveforms and does not support that reading, since the gate lines are within 30 uV of final by 300 ns. By its reading about 310 uV of the 397 uV is hold droop. Gate tunnelling through the thin-oxide NMOS of the closed switches on X leaks about 0.67 nA at ff_cold, OUT1 droops 0.37 mV/us, and the bench compares with the end of a 1 us stretched phase. Another 87 uV is left by a ring of Q about 4.3 in A1. The bench must take its error against a leak-free value and the OTA's mode must be fixed (design review, cases 16 and 17). No attempt on this row has been recorded yet, and it stays in signoff/pending with its figure.

## CI

### pip refused to install the Python packages
In a fresh clone run with only the system's PATH, `.ci/run` stopped at `pip install numpy pytest` with "externally-managed-environment". The distribution's Python 3.13 refuses pip installs into its own site-packages. `.ci/run` now makes a virtual environment in build/venv, installs numpy and pytest there and puts it first on PATH, so the tests and the benches' post scripts use it. It installs python3-venv through apt when the venv module is missing.

## Open clean-up

The convert, settle and powerdown decks each carry the same co-simulation block for adc_ctrl (bridges, d_cosim instance and models). It should move into one included file once it is known that signoff substitutes `$ROOT` inside included files as it does in a deck. That change was not made here because it could not be rerun through every corner in this work.
