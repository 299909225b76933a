# Design notes

These notes keep each design failure met while building Addicyc, with its cause and fix, and the recorded attempts on any limit still missed. Figures name the bench and the view they come from. Every figure here is from the schematic view unless it says otherwise.

## Run time

The convert deck runs 19 us of the whole converter, with the controller co-simulated. It had 922 transistors at first, 808 before the compact phase driver and decode, and 638 after them, on the schematic. The plan allows 12 min a corner.

The last CI run (fresh clone of commit 7fa3ff3 beside a copy of shared/, `.ci/run` with an empty HOME and CI=true, on 8 cores with nothing else running) took 14.3 min of wall time and 93.5 CPU minutes of user time (0.4 of system time, as `.ci/run` prints at its end), with every bench taking 37 to 63 % less time than in the run of 6f45e16. The run of 7d92dfc before it took 17.7 min and 112.5 CPU minutes, and the run of 6f45e16 30.3 min and 193.4 CPU minutes (1.4 of system time). The circuits, benches and models of all three are those of commit 32405b1, whose run gave identical figures in 30.6 min and 190.7 CPU minutes, and a run at 27efa64 gave them again in 31.1 min and 201.1 CPU minutes. The run at commit 30f1cc1 did the same work with one shift for every later amplification of the model and took 35.7 min and 230.7 CPU minutes, every bench 10 to 25 % slower. The CI of 2507fc8, without the model, logic and flow benches, the characterisation inside convert and the model and logic faults, took 209.2 CPU minutes, and two more runs of its circuits 219.1 and 218.9. The CPU time of the same work on this machine therefore moved by up to 20 % between the earlier runs and was 42 and 52 % lower at 7d92dfc and 7fa3ff3, and the budget of 200 CPU minutes and 30 min is not held reliably. It is listed as ci_budget in signoff/pending after the attempts of "Levers for the CI budget" below. The times below are wall times of each run, from its command line to its last file, with one ngspice thread each:

| bench | runs | minutes a run, 6f45e16 | total, 6f45e16 | total, 32405b1 | total, 30f1cc1 | total, 7fa3ff3 |
|---|---|---|---|---|---|---|
| convert | 4 | tt 24.7, ss_hot 23.0, ss_cold 24.5, ff_cold 25.5, of which the characterisation 1.6 to 2.3 | 97.6 | 97.6 | 118.3 | 46.3 |
| settle | 4 | tt 6.9, ss_hot 6.8, ss_cold 7.4, ff_cold 8.3 | 29.4 | 28.1 | 36.0 | 13.1 |
| comparator | 120 | 0.15 to 0.33, mean 0.20 | 23.6 | 21.6 | 28.9 | 11.7 |
| ota1 | 4 | tt 3.4, ss_hot 4.3, ss_cold 5.3, ff_cold 4.6 | 17.6 | 20.9 | 23.7 | 11.1 |
| model | 4 | tt 1.61, ss_hot 1.38, ss_cold 1.89, ff_cold 1.84 | 6.7 | 6.1 | 6.9 | 2.9 |
| flow | 1 | 3.1 (two threads) | 3.1 | 2.8 | 3.0 | 1.2 |
| decode | 4 | 0.46 to 0.52 | 1.9 | 1.6 | 1.9 | 0.7 |
| ota2 | 4 | 0.37 to 0.50 | 1.6 | 1.2 | 1.8 | 0.7 |
| powerdown | 1 | 1.25 | 1.2 | 1.2 | 1.4 | 0.5 |
| startup | 4 | 0.24 to 0.39 | 1.2 | 0.9 | 1.3 | 0.5 |
| logic | 1 | 0.07 | 0.1 | 0.1 | 0.1 | 0.0 |

The three faults of signoff/addicyc.toml took 194 s of wall time together at 6f45e16 (175 s at 32405b1, 98 s at 7d92dfc, 75 s at 7fa3ff3): the model fault reruns the model bench at four corners, the logic fault the logic bench, and the start-up fault the startup bench at four corners. signoff/crossed.toml, signoff/ota1.toml and signoff/s1_caps.toml ran before the converter's configuration in under 3 min together, with the layout fault of s1_caps. By their wall times in the run of 30f1cc1 the new benches and faults take about 26 CPU minutes: the model bench about 7, the characterisation in convert about 8, the model fault about 7, and the flow about 4 with its two threads.



Most of the convert deck's time went into the kit's digital cells (596 of the 808 devices) and into the truncation tolerance of 1 that the event devices force. The section "Compact phase driver and decode" records what the rewritten logic and trapezoidal integration gained.

The clock breakpoints and the 1 ns maximum step (below) were measured with `.option acct` at tt on the usual inputs, each run directly in ngspice. About nine other runs shared the 8 cores during the first two runs and six to one during the third, so the analysis times compare poorly and the Newton iterations are the better measure. The codes were identical in all three, and power moved from 120.101 to 120.110 uW with the breakpoints. The 1 ns step adds 6 % of Newton iterations.

| convert at tt | accepted time points | rejected | Newton iterations | analysis time |
|---|---|---|---|---|
| 1 ns pulse clock | 52466 | 22071 | 332049 | 3925 s |
| clock with a breakpoint every 0.1 ns of each edge | 59257 | 19563 | 319503 | 3727 s |
| the same clock with the step held to 1 ns | 71199 | 18433 | 339611 | 3304 s |

### Levers for the CI budget
Each lever was measured on one thread against the same circuits, while other runs loaded the machine (8 to 12 on 8 cores), so the Newton iterations are the firmer measure. Times are user CPU.

| bench | lever | before | after | check |
|---|---|---|---|---|
| comparator | every halving starts from the operating point with the clock at 0.4 VDD (Comparator bench cost, below) | 31.9 to 36.7 s a sample | 14.3 to 17.3 s | trips within 0.25 mV of the old ones on samples 1 to 5 at four corners |
| convert | eight conversions, the wake-up sample the first of the eight DC inputs, 19.07 us in place of 21.07 us | 198025 Newton iterations, 31.7 min at tt | 179749, 26.1 min | tt: the same code for every shared input, dc_err_lsb 0.7134 and wake_code_us 4.0069 both times, power 118.2715 and 118.2479 uW |
| ota1 | the probe drives move by `alter` of the sources' AC magnitudes, one parse in place of four, and `noopiter` | 5.4 to 7.7 min a corner | 4.3 to 7.8 min | the eight checked figures unchanged at printed precision at four corners, return ratios within 0.003 dB and 0.009 deg above -60 dB |
| ota2 | one configuration at a time, as in Stage 2 below | about 1.5 min a corner | about 0.5 min | every printed figure identical at tt and ff_cold |
| convert, settle, ota1 | ota1's extraction with its fingers merged (Stage 1, ota1 drawn) | 24.8 % more than the schematic | 0.85 % more | signoff matches the netlist against the schematic |

With the wake-up input at code 729 and the second set's at 384, neither is an endpoint of the fit line, since an endpoint would always read zero error. addicyc.convert fails when the wake-up input is an endpoint. The power window now holds five whole conversions in place of six.

The model bench's stage-1 deck ran with trapezoidal integration at reltol = 1e-4. Against a reltol = 1e-5 run at tt, the shifts it measures were 2.6, 1.6, 12.8 and 13.3 uV off (A1, feedback, later A, A4), against 5.0, 2.5, 24.4 and 22.9 uV with gear, and it took 1.5 min against 1.75 min with four runs sharing the machine. reltol = 1e-3 was 40 to 83 uV off and was not kept.

We did not keep these:
- trapezoidal integration with KLU in settle, at reltol = 1e-4. It took 48550 to 37509 Newton iterations at tt and 46353 to 36239 at ss_cold, and against a reltol = 1e-5 reference at tt it was 0.056 uV off in err_uv against 0.061 uV for the deck as it is. It was further off in err_f1 (0.22 against 0.16 uV) and err_a4 (0.10 against 0.06 uV), so it fails the rule that a lever may be no further off.
- nodesets from a first solve in the ota1 bench. They converged in 30 to 45 iterations at tt and ss_hot against 2000, but failed at ss_cold, whose operating point lies up to 80 mV from ss_hot's at the same supply, and at ff_cold in the feedback loop.
- source stepping for the ota1 and ota2 operating points, which converged to a wrong state (the servo latched with OUT near 0 V), and gminsteps, gminfactor, itl1, itl2 and optran settings, which gave no gain.
- one bias instance shared between loops of the ota1 bench. A shared line loads the vbcn loop that bcn_peak_db measures.

## Comparator bench cost

The comparator bench finds both trip points with 11 transients of 365 ns and then runs one transient for kickback and currents and one for decision time. At 20 to 40 s a sample it is over the CI budget of 15 s. We looked for a cheaper bench that prints the same figures. The reference runs are `signoff sim signoff/addicyc.toml comparator --corner C --samples 10` at each corner (schematic, seeds 1 to 10, folders build/reference/old_C). Each candidate deck ran directly in ngspice on the headers that those runs wrote, one run a thread while other jobs shared the machine, and the old deck run that way printed the same figures as signoff sim. Times below are user CPU seconds of one sample.

One search step of the old deck at tt, sample 1, takes 1981 Newton iterations and about 2 s (`rusage all`), and device evaluation takes 90 % of the time. The strobe on VCM, the reset after it and the test strobe take about 60 % of the iterations, and the 1 ns step through the 167 ns hold and the 166 ns reset takes most of the rest. We measured each lever on one step. Where it saved iterations, a search of 9 more halvings (0.5 uV) around the printed trip gave its shift against the old step at tt sample 1 and at ss_hot sample 5.

| lever on one search step | iterations at tt | trip shift at tt, hi and lo | trip shift at ss_hot, hi and lo |
|---|---|---|---|
| none (old step) | 1981 | 0 | 0 |
| KLU | 2004 | not run | 0 and 0 |
| trap | 1833 | -84 and +29 uV | not run |
| maximum step 2 ns | 1661 | -11 and -19 uV | -11 and -1 uV |
| maximum step 20 ns | 1285 | +4 and -7 uV | +68 and +20 uV |
| reltol 1e-3, maximum step 20 ns | 803 | -36 and -99 uV | not run |
| hold after the VCM strobe cut to 20 ns | 1628 | -10 and -5 uV | -8 and -7 uV |
| the same with a maximum step of 2 ns | 1416 | not run | -31 and -6 uV |
| start at the operating point, strobe 2 ns later | 530 to 600 | -80 and -40 uV | not run |
| start at the operating point with the clock at 0.4 VDD, then 166 ns of reset, maximum step 20 ns | 890 | +19 and +8 uV | at least +97 and +51 uV |
| start at the operating point, 0.1 ns clock pulse, then 166 ns of reset | 1183 | -9 and -9 uV | +58 and -11 uV |

KLU changes nothing, and trap and reltol 1e-3 move a trip by up to 0.1 mV at tt. A 20 ns maximum step keeps tt but moves the hi trip at ss_hot by 68 uV. In the kickback run at tt sample 1 it also turns the held current from 1.04 into 1.39 nA and the kickback of the hi comparator from 2.792 into 2.760 mV, and in the decision run decision_hi_ns from 1.2924 into 1.2838 ns. Those two runs therefore keep the old settings, and they are 2 of the 13 runs. The row for the start 2 ns before the strobe had the SR latches preset by a nodeset. Without it the latches are still at their metastable operating point when the strobe comes, and at reltol 1e-3 such a step fired the hi comparator of tt sample 1 25 mV below its trip. A nodeset changes the operating point of the other runs too, and with it the held current (1.04 into 1.42 nA).

The starts at the operating point miss at ss_hot mostly because the tail is wrong at the strobe. Probed at the strobe at ss_hot sample 5, the tail of the hi comparator is at 561.44 mV in the old step and with the 20 ns hold, and at 562.2 mV after the 0.4 VDD start or the clock pulse, where the trip moves about 85 uV per mV of tail. In the old step the VCM strobe decides, the drains and the tail go to 0 V, and the tail then charges through the input pair for the 166 ns of reset. Without that decision it starts from 20 mV or more and ends 0.7 to 0.8 mV high. The 0.4 VDD start also leaves the tap 31 uV higher, since no decision kicks the reference hold before it reconnects. A faithful step therefore needs the VCM decision, its reset and a step of about 2 ns or less through the reset, which costs some 1400 iterations. A single transient that strobes many times needs the same events before every decision and saves only the operating point, 4 % of a step, so we did not build it. A bracket of +-32 mV saves one of the 13 runs.

We ran two whole candidates on samples 1 to 5 at every corner. The first runs all 11 halvings from the 0.4 VDD start. The second runs the halvings that way and then decides the two edges of the grid step on the old timeline, moving outwards until one edge fires and the other does not. The old deck ran beside the first candidate and the second candidate beside a slower variant of itself, so the second's times read high. Side by side with the old deck it took 21.9 s against 33.3 s at tt sample 1 and 29.6 s against 34.3 s at ss_cold sample 1, where it needed four edge runs.

| deck, direct runs | tt | ss_hot | ss_cold | ff_cold | largest trip difference |
|---|---|---|---|---|---|
| old, samples 1 and 2 | 28.3 to 28.9 s | 25.8 to 25.9 s | 31.1 to 34.5 s | 26.4 to 31.0 s | |
| 0.4 VDD start for all halvings | 9.6 to 14.7 s | 10.5 to 14.8 s | 13.0 to 18.7 s | 10.0 to 15.2 s | 0.125 mV (ss_hot sample 5) |
| the same, then both edges on the old timeline | 18.0 to 25.5 s | 19.7 to 27.4 s | 25.1 to 33.8 s | 20.5 to 26.6 s | 0.0625 mV |

Where a trip moved by one grid step, kickback moved by up to 0.18 mV and decision time by up to 16 ps, which is the resolution that the trip's grid gives those figures. The old trips are themselves fixed only to a few microvolts near a grid edge. At tt sample 3 the hi comparator at 618.938 mV did not fire with the lo comparator at 487.188 mV, as in the old search, and fired with lo at 487.125 mV, since both comparators share the ladder and VCM. A search that pairs the two levels differently can move a trip by one grid step whatever it simulates.

We first kept the bench as it was, since no search came near 15 s a sample with the trips within 0.1 mV of the old ones. The offset row judges a 3 sigma of about 30 mV against 50 mV, so a trip known to 0.5 mV is accurate enough, and the bench now runs the first candidate: all 11 halvings start from the operating point with the clock at 0.4 VDD, then 166 ns of reset, with steps of up to 20 ns. The kickback and decision runs keep the old timeline. Against the old deck on samples 1 to 5 at every corner (schematic, one run a thread, `signoff sim ... comparator --samples 5`), the largest trip difference was 0.25 mV (ff_cold sample 3, hi comparator), four grid steps, kickback moved by at most 0.23 mV, decision time by at most 20 ps, and the 3 sigma of each corner by at most 0.1 mV. A sample took 14.4, 14.3, 17.3 and 14.7 s at tt, ss_hot, ss_cold and ff_cold, against 32.9, 32.4, 36.7 and 31.9 s with the old deck in the same conditions.

## Simulation set-up

### The whole-converter deck ran for hours
The first convert deck asked for `tran 0.2n`. ngspice caps the internal step at the print step when no maximum is given, so the run took a step of 0.2 ns or less for 21 us. The XSPICE bridges and the co-simulated controller also make ngspice cut the truncation tolerance to 1 for the whole circuit. A 2 us excerpt took 166 s. We then gave a print step of 1 ns with a maximum of 5 ns, and `.option xtrtol=7` kept the usual truncation tolerance. The same excerpt then took 92 s, but see the next note. The maximum step is now 1 ns ("The step collapsed 0.3 ns into a clock edge").

### Closed latches flipped in one time step
With the truncation tolerance at 7, and again at 3, the settle bench showed a kit latch (sg13g2_dlhq_1) and a comparator's SR latch change state in a single 0.3 to 0.6 ns step while their gates were closed, at moments when a nearby RC delay switched. The residue then ran to the rail. The same deck with the tolerance at 1 (ngspice's own choice with event devices) or at 3 with reltol = 1e-4 kept every decision and agreed to 0.1 mV. We keep the tolerance at 1. The settle bench takes 3.9 min at tt with it, against 3.5 min at 3.

### A controller can be co-simulated once in a process
Icarus cannot be started twice in one ngspice process ("This VVP simulation has already run and can not be reused"). A second `tran` after `reset`, or a second d_cosim instance, gets a controller with no ports. The settle bench therefore takes its settled reference from one run: the clock skips five edges after the edges that start A1, F1 and A4, and the end of each stretched phase gives the value the 150 ns point is compared with. Decks keep their analysis inside `.control` (lengths come in through `.csparam`), because a `.tran` card in a batch deck is run a second time after the control section.

### Decision flip-flops replaced by latches
The first decode used three kit flip-flops a stage. The digital cells were 69 % of the 922 transistors, and each Newton iteration cost about 7 ms. Each decision was then held by a kit latch (sg13g2_dlhq_1) that is open from the strobe until done, which removed 120 transistors and the reset pulse the flip-flops needed. The compact decode holds it in a latch of its own ("Compact phase driver and decode").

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
`make convert-edges` runs the convert deck with its inputs section replaced by tests/cases/convert_edges.sp. The second set had the wake-up sample at code 385, then codes 1, 383, 384, 511, 639, 640, 1000 and 1022, beside both stage-1 thresholds and next to both rails. Since the deck converts eight inputs with the wake-up sample as the first of them (Run time, below), the second set is code 384, then 1, 383, 511, 639, 640, 1000 and 1022. A change to the simulator settings or to the circuit is kept only when both sets run through at every corner. The runs for the 1 ns maximum step, each through `signoff sim` on the schematic while six other ngspice runs shared the 8 cores (ss_cold on the usual set is the attempt above):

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
The first phase driver strobed two delay cells (0.8 ns at tt, about 0.55 ns at ff_cold) after the edge, while the co-simulated controller moved its outputs 1 ns after the edge. At the end of a decision phase the strobe enable was therefore still high when the strobe window reopened. The pair was strobed again for a few hundred ps, the decision latches opened on a reset comparator, and A4's second phase lost d4 (OUT1 went from 0.737 V to 0.986 V in the settle bench). The strobe then came three delay cells after the edge (1.2 ns at tt, 0.8 ns at ff_cold), and the benches give the controller a clock-to-output of 0.5 ns. The compact phase driver makes the same delay with an RC (1.2 ns at tt, 0.9 ns at ff_cold, next section). This is a timing requirement on the controller, whose flow must keep its clock-to-output below the strobe delay at ff_cold.

### The decision timeout was 12.8 ns
With 120 kOhm and 130 fF the timeout came 12.8 ns after the strobe at tt. The capacitor is now 100 fF. The decode bench measured 8.9 ns at tt, 10.8 ns at ss_hot, 11.3 ns at ss_cold and 7.3 ns at ff_cold from the strobe to done with the kit cells, and measures 9.0 ns at tt, 11.6 ns at ss_cold and 7.3 ns at ff_cold with the compact logic.

### The bottom-plate group closes before the blanking
Reading the switch gates of the settle bench at ss_hot (a copy of its run in the CI of 2507fc8, stopped after A1) showed that a bottom-plate switch of the new phase closes for a moment at each edge. The controller moves its outputs 0.5 ns after the gated edge, and nbb falls only at the strobe, 1.9 ns after it. bout is bot and nbb, so C2's bottom plate closes on OUT1 0.9 ns after the gated edge and opens again when nbb falls. At the sampling edge bin is still closed until 1.5 ns, so VIN and OUT1 are joined through C2's bottom plate for about 0.55 ns. The top plates opened 0.6 ns after the edge, so the held charge does not see it, and OUT1 starts to move before the gap ends (0.61 V 2 ns after the gated edge of a full-scale A1). It is not fixed here. A fix must hold each switch that closes in the new phase open until the gap ends, while the switches that open still wait for the strobe, and the phase driver must then run again at every corner.

## Compact phase driver and decode

The kit's digital cells in the phase driver, the switch drivers and the two decodes were 524 of the 808 transistors of the convert deck, and the comparators' SR latches another 72. In the excerpt of the deck below, device evaluation took 516 s of the 590 s of analysis time. We rewrote the three blocks as static CMOS gates of sg13_lv transistors, each sized for its load, and kept every function and timing relation of the kit-cell version. The comparators were left as they are.

| block | kit cells | compact | what changed |
|---|---|---|---|
| clock gate, synchroniser, edge timing | 152 | 78 | latch of two AOI21 gates in place of lgcp_1, three set-reset latches in place of two dfrbpq_1 and the tie cell, an RC strobe delay in place of three dlygate4sd3_1, one inverter after each RC, no buffer on the timeout |
| switch drivers, two | 128 | 120 | the same NAND and inverter pairs, the tracking NOR fed with a shared blanking signal |
| decode, two | 244 | 156 | one AOI22 for done, a latch with the fired gate in its input stage in place of and2_1 and dlhq_1, a NAND3 for the reference enable, a NOR or NAND and an inverter for each reference switch |
| whole convert deck | 808 | 638 | |

### Timing relations kept
The clock gate still passes PD only while CLK is low, and the controller is still released at the second gated edge, so the first sample is taken at its fourth edge. The top-plate blanking starts one gate after the gated clock and ends with the gap, the bottom-plate blanking starts at the strobe delay, and the decision latches are open only from the strobe to done. The strobe delay is now an RC on rppd and cap_cmim like the gap and the timeout, since an RC spreads less over the corners than gate delays. We set the three resistors so that the edges fall where the kit cells put them at tt. The decode bench gave these times after the gated clock crosses VDD/2, measured by a copy of its deck with more measures, run in ngspice in the run folder of each `signoff sim` run:

| corner | logic | gated clock after the clock pin edge starts | strobe | end of the gap | timeout (tmo) | done | timeout_ns |
|---|---|---|---|---|---|---|---|
| tt | kit cells | 0.79 ns | 1.25 ns | 7.07 ns | 9.87 ns | 10.12 ns | 8.87 |
| tt | compact | 0.77 ns | 1.20 ns | 6.91 ns | 9.75 ns | 10.23 ns | 9.02 |
| ff_cold | kit cells | 0.62 ns | 0.85 ns | 5.56 ns | 7.94 ns | 8.17 ns | 7.32 |
| ff_cold | compact | 0.68 ns | 0.89 ns | 5.36 ns | 7.89 ns | 8.19 ns | 7.31 |
| ss_cold | kit cells | 0.95 ns | 1.73 ns | 9.44 ns | 12.76 ns | 13.06 ns | 11.33 |
| ss_cold | compact | 0.95 ns | 1.90 ns | 9.75 ns | 12.47 ns | 13.48 ns | 11.56 |

The strobe stays above the controller's 0.5 ns clock-to-output at ff_cold with 0.39 ns to spare, against 0.35 ns before. Our first gated clock came 0.14 ns later than the kit's at ss_cold, after the decode bench's fixed 1 ns controller delay, and the bench strobed its pair for 0.3 ns at the edge. A stronger NAND and inverter in the clock gate bring it back to the kit's timing.

### A closed latch flipped when one time step spanned its closing
The first compact decision latch had a clocked keeper. In the decode bench at tt, which runs with ngspice's truncation tolerance of 7, one 0.28 ns step spanned the latch's closing and the latch came out fired, so a late decision reached the references (late_fired = 3). With the step held to 10 ps the same circuit held its state, so the flip was numerical, as with the kit latch in "Closed latches flipped in one time step". The latch now has a weak keeper that is always on (0.42 um / 1 um), which its input stack overrides, so no step can close it without a holding path already in place. The input stack then settled only about 0.1 ns after ready, while done came four gates later, and the early decision was lost. Two long-channel inverters in done restore the setup time, 0.42 ns from the settled decision to the latch's closing at tt in a copy of the decode deck with more measures.

### Levers on a 3.5 us excerpt
We profiled an excerpt of the convert deck: the same deck ending at 3.5 us, with OUT1, the decisions and the strobes written out and `rusage all` after the transient. It holds the wake-up and the first conversion up to d5. Each run went through `signoff sim` at tt on the schematic, while other ngspice runs shared the 8 cores (load average 5 to 11), so the Newton iterations compare better than the analysis times. The tight reference of each circuit ran with reltol = 1e-4. The check compares OUT1 at the start of every clock pin edge, the end of each phase, and the latched decisions there:

| excerpt run | logic | method | accepted points | rejected points | Newton iterations | analysis time | largest OUT1 difference from the tight run of the same logic | decisions |
|---|---|---|---|---|---|---|---|---|
| tight reference | kit cells | gear, reltol = 1e-4 | 20836 | 7553 | 97074 | 1066 s | | |
| the deck before this change | kit cells | gear | 10995 | 2663 | 50897 | 590 s | 0.164 mV | identical |
| trap with KLU | kit cells | trap, KLU | 8832 | 1679 | 40612 | 531 s | 0.121 mV | identical |
| tight reference | compact | gear, reltol = 1e-4 | 15794 | 5029 | 70393 | 772 s | | identical to the kit cells |
| compact logic | compact | gear | 9195 | 1784 | 38567 | 446 s | 0.103 mV | identical |
| compact logic with trap and KLU | compact | trap, KLU | 7684 | 1091 | 31525 | 344 s | 0.032 mV | identical |

The compact logic takes 24 % fewer Newton iterations than the kit cells, and trapezoidal integration with KLU a further 18 %, 38 % in all. The analysis time falls from 590 s to 344 s. No decision differed and no latch output changed while its strobe was low in any run. Only trap with KLU on the compact logic stays within 0.1 mV of its tight reference at every phase end, and the deck before this change is 0.164 mV off its own. `.option klu` is accepted by ngspice 45, which then reports KLU as its solver.

The compact logic is itself a small change of the circuit. Its tight reference ends A4 0.43 mV lower in OUT1 than the tight reference of the kit cells, with every decision the same. The difference starts in F1 (0.03 mV) and doubles with each amplification, so it is a change of the charge on X when a top-plate switch opens, about 27 uV at the input or 0.06 LSB. The top-plate drivers keep the kit's nand2_1 and inv_1 strengths, and we have not found which edge moved.

### The whole converter
The convert deck now runs trap with KLU on the compact logic. These runs went through `signoff sim` on the schematic, three at a time with other work on the machine:

| run | logic and method | minutes | dc_err_lsb | wake_err_lsb | wake_code_us | codes |
|---|---|---|---|---|---|---|
| tt, usual inputs | kit cells, gear (the deck before this change) | 65.9 | 0 | 0 | 4.0069 | 701, 3, 148, 294, 439, 585, 730, 876, 1022 |
| tt, usual inputs | compact, trap with KLU | 34.9 | 0 | 0 | 4.0069 | 701, 3, 148, 294, 439, 585, 730, 876, 1022 |
| tt, second set (`make convert-edges`) | compact, trap with KLU | 34.9 | 0 | 0 | 4.0069 | 386, 2, 384, 385, 512, 640, 641, 1001, 1023 |
| ff_cold, usual inputs | compact, trap with KLU | 37.4 | 0.43 | 0.69 | 4.0068 | 701, 3, 148, 294, 439, 586, 731, 877, 1023 |

The minutes are wall time from the start of each deck to the end of its data, with ngspice on one thread and using about nine tenths of a core. At tt both sets of inputs give the codes that the kit cells gave with gear, here and in "Two sets of DC inputs". Supply power at tt fell from 120.1 to 117.7 uW. At ff_cold three codes of the usual set moved down by one against the run in "Two sets of DC inputs" (702 to 701, 149 to 148 and 440 to 439), and dc_err_lsb went from 0.86 to 0.43 and wake_err_lsb from 0.32 to 0.69. These inputs sit almost on a code transition at ff_cold ("The step collapsed 0.3 ns into a clock edge"), where the 0.06 LSB that the compact logic moves at tt is enough to pick the other code. We have no tight reference at ff_cold to say which is nearer the truth. The second set was not run at ff_cold, ss_hot or ss_cold with this change, so it is not yet shown to run through everywhere.

The deck now takes about 35 min a corner against 66 min, 1.9 times faster, and is still about three times over the 12 min the plan allows. In the excerpts the time per Newton iteration hardly fell with 170 fewer transistors, so the evaluation of the remaining devices and the number of iterations set the cost from here.

The benches that hold these blocks still meet their rows with the compact logic:

| bench | corner | figure | kit cells | compact |
|---|---|---|---|---|
| decode | tt | late_fired, early_fired, timeout_ns | 0, 1, 8.87 | 0, 1, 9.02 |
| decode | ff_cold | late_fired, early_fired, timeout_ns | 0, 1, 7.32 | 0, 1, 7.31 |
| decode | ss_cold | late_fired, early_fired, timeout_ns | 0, 1, 11.33 | 0, 1, 11.56 |
| powerdown | tt | idd_ua | 0.252 (CI run of 86bb434) | 0.076 |
| startup | tt | settle_us, ramp_settle_us | holds none of these blocks | 0.292, 0.317 |
| settle | tt | err_uv | 34 (CI run of 86bb434) | 33.9 |

The kit-cell decode figures come from `signoff sim` runs of commit e878268 on the schematic, the compact ones from this change. Both settle figures are read the old way, against the end of the stretched phase (see "Settling apart from hold droop"), with the OTA before its mirror was changed. We take the lower power-down current to come from the fewer and smaller gates that switch with the clock and leak while PD is held.

## Stage 1

### Fixed residue shift
The settle bench drives VIN 245 mV above VCM, so every stage-1 decision is +1 and the ideal A4 residue is 16 (VIN - VCM) - 15 Vref = 170 mV. With single-finger 10 um transmission gates on the top plates, A4 ended 17.4 mV high, which is 2.2 LSB at the input. Each amplification after A1 added about 2.1 mV, A1 only 0.3 mV. The kit's model gives a single wide finger too little conduction and too much channel charge, so the transmission gates are now split into fingers of at most 2.5 um. A4 then ends 9.3 mV high, 1.2 LSB at the input (settle at tt, ``shift_lsb``), which is about the 1 LSB that the redundancy budget allows for all fixed shifts together. We also tried PMOS 1.5 times wider than NMOS on the top-plate switches, to balance their channel charge at VCM. The shift grew to 1.8 LSB, so that change was not kept.

The review of the corners work found 1.33 LSB at ff_cold in CI, where the input at code 1021.25 read 1023. A private copy of the settle deck (schematic, 1 us stretch) at ff_cold put A1's leak-free value 1.16 mV high, 1.19 LSB at the input, so most of the shift comes from the sampling switch xsh, whose channel charge is large at 1.32 V and -40 C. Its dummy xshd was half its size. With xshd at three quarters of xsh (3 um) A1 read 0.67 LSB and A4 1.05 LSB at ff_cold, against 1.19 and 1.66 LSB with the half-size dummy, while ss_cold, where the switches carry little charge, stayed at 0.26 LSB. On the extracted ota1 and s1_caps, `signoff sim signoff/addicyc.toml settle` gives shift_lsb -0.45 at ss_cold and -0.19 at ff_cold with the final circuits, and 0.22 at tt with the 1 pF load unit of Stage 1, The settling reading and slow tails. s1_caps passes DRC, LVS and its capacitor ratio with the larger dummy.

### Residue settling at ff_cold
After the transmission gates were split into fingers, the settle bench missed the 300 uV limit at ff_cold: A1 was 397 uV from its settled value 150 ns after the edge (A4 319 uV, F1 102 uV), while the other corners were far inside (tt 34 uV, ss_hot 69 uV, ss_cold 44 uV). We first took the error for a slow tail from ota1's cascode gate lines. That reading was wrong. The review of the first whole converter plotted the same waveforms, the gate lines are within 30 uV of final by 300 ns, and most of the error was hold droop. Gate tunnelling through the thin-oxide NMOS of the closed switches on X leaks about 0.67 nA at ff_cold, OUT1 droops 0.37 mV/us, and the bench compared with the end of a 1 us stretched phase. The rest was a ring of Q about 4.3 in A1. The next two notes give the fixes: the bench now takes its error against a leak-free value, and the OTA's mode is gone.

### Settling apart from hold droop
The settle bench writes OUT1 and the VCM pin, and addicyc.settle fits a line to the last 600 ns of each stretched phase (400 to 998 ns after its edge), where only droop is left. At ff_cold the line fits that part within 1 uV. The slope is the droop of the phase, and the line at the phase's edge is the leak-free value. err_uv is the distance of OUT1 at 150 ns from that value, so droop inside the first 150 ns still counts. The fixed shift is now taken from the leak-free value of A4. The ring's Q of each phase comes from the extrema of OUT1 about the line. They are read once the error stays below a tenth of its largest value, past slewing and the switches' kick at the edge, from the largest extremum left, for as long as they alternate, shrink and stay evenly spaced. Their decay gives the damping and their spacing the ring frequency. A pole pair of Q below about 0.65 leaves fewer than three such extrema above 5 uV, and the bench then prints 0.5. Stretched phases also carry disturbances of 100 to 250 uV some 40 to 90 ns after the edge, at every corner, from the early falling clock edge of the stretch and the activity of stage 2. They neither alternate nor decay as a ring, and they end the reading.

Read this way, the runs of the OTA before this work (`signoff sim signoff/addicyc.toml settle`, schematic with the estimated wire loads of s1_caps) gave:

| corner | err_uv A1, F1, A4 | droop uV/us A1, F1, A4 | ring Q A1, F1, A4 | old err_uv |
|---|---|---|---|---|
| tt | 12.9, 32.2, 16.9 | -46.8, -20.2, -46.7 | 2.67, 1.76, 1.62 | 33.8 |
| ff_cold | 31.7, 56.4, 46.0 | -366, -158, -366 | 4.36, 1.85, 3.81 | 397 |

So the 397 uV at ff_cold were 366 uV/us of droop over most of a microsecond and 32 uV of settling in A1. The rings of Q 4.4 at ff_cold and 2.7 at tt in A1 are the ones the review saw.

### Stability in every configuration
The ota1 bench used to load the OTA only as in A4, with a stand-in comparator load, and read only the first 0 dB crossing. It now builds the stage-1 loop once for each configuration, each with its own bias instance and the real blocks as load: s1_caps, both comparator selects with their 216 fF holds, and stage 2 (s2_caps, ota2 and its selects). The switch states follow the controller's phase table. The configurations are sampling, A1 to A3, the first half of A4 with stage 2 sampling OUT1, and feedback with the holds on OUT1, each at 0.30, 0.55 and 0.80 V output where the phase lets the output move. Each loop has a Tian probe at the OTA output and a second one that breaks vbcn at ota1's cascode gates. addicyc.loop reads every 0 dB crossing and the phase margin at each, the gain margin at every phase crossover above the first crossing, and the highest loop gain beyond twice that crossing. The locked ota1.pm_deg is the A4 loop at mid-scale. The project rows hold the worst margin of all loops at 55 degrees or more, the gain margin at 10 dB or more, one crossing in every loop, and the vbcn loop 10 dB below unity. The holds float behind open switches in the amplification loops, and the operating point at 0.30 V failed until the deck got rshunt (1 TOhm). The runs below also had the second half of A4, with every hold on OUT1 as well. Its margin was above the first half's at every corner, so the bench leaves it out.

With the OTA as it was, the bench gave these worst loops (`signoff sim signoff/addicyc.toml ota1` at each corner, schematic with the estimated wire loads of s1_caps):

| corner | worst margin | its crossing | worst gain margin | A4 loop | vbcn loop peak |
|---|---|---|---|---|---|
| tt | 57.1 deg (A1 to A3, 0.80 V) | 28.3 MHz | 7.9 dB | 67.0 deg | -24.8 dB |
| ss_hot | 67.3 deg (A1 to A3, 0.55 V) | 20.9 MHz | 21.1 dB | 73.4 deg | -27.1 dB |
| ss_cold | 78.0 deg (A1 to A3, 0.80 V) | 25.8 MHz | 6.4 dB | 84.6 deg | -30.2 dB |
| ff_cold | 44.9 deg (A1 to A3, 0.30 V) | 38.1 MHz | 3.7 dB | 59.4 deg | -20.8 dB |

At tt the loop gain of A1 to A3 fell in phase from -123 degrees at its 28 MHz crossing to -192 degrees at 60 MHz, with a notch at 80 MHz and the gain rising again above it. That is a pole pair with a zero pair beside it, inside the OTA. The vbcn loop stayed 21 dB or more below unity at every corner, so the shared cascode line is not the cause. We tried these changes on six loops (sampling, A1 to A3 at 0.30 and 0.80 V, both halves of A4 at 0.55 V, feedback at 0.30 and 0.80 V) with the same deck, at ss_hot for gain and ff_cold for stability:

| ota1 change | worst margin at ff_cold | gain margin at ff_cold | gain at 0.55 V, ss_hot |
|---|---|---|---|
| none | 44.9 deg | 3.7 dB | 66.97 dB |
| ncas1 and ncas2 18 um / 2 um | 57.9 deg | 15.0 dB | 65.61 dB |
| both 24 um / 3 um | 54.1 deg | 9.7 dB | 66.37 dB |
| both 12 um / 4 um | 50.5 deg | 8.5 dB | 63.66 dB |
| both 18 um / 4 um | 49.9 deg | 6.3 dB | 66.22 dB |
| both 18 um / 2 um, input pair at 2 um | 60.6 deg | 14.1 dB | 65.10 dB |
| both 12 um / 1.33 um, input pair at 2 um | 61.6 deg | 14.5 dB | 63.84 dB |
| both 18 um / 2 um, sinks 13.5 um / 3 um | not run | not run | 66.12 dB |
| ncas1 alone 18 um / 2 um | 49.9 deg | 26.9 dB | 67.00 dB |
| ncas1 alone 9 um / 1 um | 48.5 deg | 27.2 dB | 67.10 dB |
| ncas1 18 um / 2 um, ncas2 24 um / 3 um | 54.0 deg | 16.0 dB | 66.41 dB |
| the same with 0.4 pF on OUT1 | 59.8 deg | 16.8 dB | 66.41 dB |
| ncas1 alone 18 um / 2 um, sinks 6 um / 1.33 um | 53.4 deg | 14.8 dB | 66.47 dB |
| ncas1 alone 18 um / 2 um, 0.6 pF on OUT1 | 57.7 deg | 29.6 dB | 67.00 dB |
| ncas1 alone 18 um / 2 um, 0.9 pF on OUT1 | 59.2 deg | 30.7 dB | 67.00 dB |

Two changes of the PMOS cascodes ran at tt only, where the unchanged OTA gives 70.85 dB at 0.55 V. pcas1 and pcas2 at 24 um / 1 um gave 67.31 dB, and the same with ncas1 and ncas2 at 18 um / 2 um gave 66.47 dB, so we dropped them. At three times the replica's current density the narrower cascodes should raise the folding nodes by about 40 mV (n kT/q ln 3, an estimate we did not simulate) and squeeze the folding sources.

Shrinking both cascodes of the mirror removes the pole pair but costs gain, since ncas2's intrinsic gain sets the NMOS half of the output resistance. ncas1 does not load the output. Its source node sits inside the local loop of the low-voltage cascode mirror, with the 144 um2 gate of the 4 um device on it, and that loop made the pole pair. Shrinking ncas1 alone to 18 um / 2 um, at the same W/L so that sink1 and sink2 keep equal drain voltages, lifted the gain margin at ff_cold from 3.7 to 27 dB and kept the gain at ss_hot. The margin left at ff_cold came from the remaining cascode poles with the crossover at 30 MHz. One 1 pF unit on OUT1 brings that crossover down to about 20 MHz, and ota1 now has both changes. With the bench as it now stands but the second half of A4 still in, and the extracted s1_caps:

| corner | worst margin | its crossing | worst gain margin | A4 loop | vbcn loop peak | gain at 0.30, 0.55, 0.80 V |
|---|---|---|---|---|---|---|
| tt | 66.5 deg (feedback, 0.55 V) | 15.4 MHz | 27.2 dB | 72.4 deg | -37.5 dB | 66.6, 70.9, 67.9 dB |
| ss_hot | 71.9 deg (sampling) | 13.0 MHz | 19.2 dB | 77.4 deg | -32.0 dB | 55.6, 67.0, 45.6 dB |
| ss_cold | 72.3 deg (sampling) | 13.6 MHz | 16.5 dB | 80.2 deg | -45.6 dB | 68.5, 68.8, 64.3 dB |
| ff_cold | 60.4 deg (feedback, 0.30 V) | 19.6 MHz | 25.8 dB | 67.6 deg | -38.4 dB | 73.8, 74.5, 73.4 dB |

Every loop crosses 0 dB once at every corner. The gain at mid-scale is unchanged, 66.997 dB at ss_hot, which is 3 mdB short of the 1 dB margin the plan asks above the 66 dB limit. The gain at the residue rails is not fixed by this (next note). The settle bench with this OTA, the extracted s1_caps and the reading above:

| corner | err_uv A1, F1, A4 | droop uV/us A1, F1, A4 | ring Q, every phase | shift_lsb |
|---|---|---|---|---|
| tt | 74.2, 25.8, 20.2 | -47.9, -20.4, -47.4 | 0.5 | 0.85 |
| ss_hot | 100.3, 21.5, 0.8 | -70.4, -33.3, -69.4 | 0.5 | -0.17 |
| ss_cold | 153.7, 59.6, 11.4 | -1.4, -0.1, 0.6 | 0.5 | -0.27 |
| ff_cold | 97.0, 59.2, 71.4 | -364, -157, -364 | 0.5 | 1.43 |

residue_settling is met at every corner on the schematic, and no phase rings at any corner. A1 settles later than before, since the 1 pF unit slows its slewing, and at ss_cold its error of 153.7 uV is 3.7 uV above the 150 uV that we design for on the schematic, to leave room for the extraction of ota1. These runs printed the first form of the ring reading (from the end of slewing, with no rule on growth or spacing), which took the stretch disturbances for rings of Q 1.3 to 1.8 at tt, ss_hot and ff_cold. The table gives the form now committed, run by `python3 -m addicyc.settle` on the same waveforms.

The CI run of 930b915 has the compact logic of "Compact phase driver and decode" as well, and its settle runs read:

| corner | err_uv A1, F1, A4 | droop uV/us A1, F1, A4 | ring Q A1, F1, A4 | shift_lsb |
|---|---|---|---|---|
| tt | 73.7, 34.3, 20.2 | -47.9, -20.4, -47.4 | 0.5, 0.5, 0.5 | 0.80 |
| ss_hot | 101.2, 26.4, 0.0 | -70.4, -33.3, -69.4 | 0.5, 0.5, 0.5 | -0.26 |
| ss_cold | 158.1, 73.0, 6.4 | -1.5, -0.3, 0.6 | 0.5, 0.5, 0.5 | -0.30 |
| ff_cold | 98.2, 75.6, 65.8 | -364, -158, -364 | 0.5, 0.5, 0.86 | 1.33 |

residue_settling and residue_ring are met at every corner. Two figures miss margins the plan asks for on the schematic. A1 at ss_cold is 158 uV from its leak-free value against the 150 uV we design for, and A4 at ff_cold reads Q 0.86 against 0.8, from three extrema of -2.78 mV, 0.24 mV and -9 uV at 27, 39 and 45 ns, the last already on the stretch disturbance. Both stay in signoff/pending under design_targets.

### Gain at mid-scale with margin
ota1_gain was 66.997 dB at ss_hot, 3 mdB above the plan's 1 dB margin over its 66 dB limit, and 65.88 dB at the crossed corner ss_hot_bcs. The operating point of ota1 with its bias at ss_hot (schematic, a private copy of benches/ota1_gain.sp printing each device's ids, vds, vdss, gm and gds) shows where the output resistance goes. fold2 sits at 0.187 V against a vdss of 0.166 V and has 14 uS of output conductance, and the input pair adds 21.6 uS on the same folding node, so the PMOS half of the output resistance (about 7.6 MOhm) is held down by that node. The NMOS half is about the same. With bcs passives the rppd degeneration is 18 % lower and the bias current about 30 % higher, which moves every device toward moderate inversion and costs 1.1 dB at every sizing we tried. A constant-gm bias ties its current to the resistor by design, and the kit's rppd, rsil and rhigh all move the same way between res_bcs and res_wcs, so we kept the bias and bought the margin in the output stack.

Each variant ran through benches/ota1_gain.sp (ota1 with its bias block, schematic) at every corner in seconds, from copies of ip/ under build/:

| change | ss_hot | ss_hot_bcs | tt | ss_cold | ff_cold |
|---|---|---|---|---|---|
| none | 66.998 | 65.876 | 70.857 | 68.762 | 74.454 |
| sinks 18 um / 2 um | 66.225 | 65.181 | 70.056 | 68.468 | not run |
| sinks 13.5 um / 3 um | 67.480 | 66.300 | 71.401 | 69.225 | not run |
| sinks 18 um / 4 um | 67.807 | 66.586 | 71.778 | 69.540 | 75.371 |
| input pair at 1.5 um | 66.826 | 65.666 | 70.621 | not run | not run |
| input pair at 2 um | 66.615 | 65.433 | 70.344 | not run | not run |
| ncas2 54 um / 4 um | 67.112 | 66.011 | 70.981 | 69.323 | not run |
| pcas1 and pcas2 90 um / 1 um | 67.502 | 66.452 | 71.280 | not run | not run |
| pcas1 and pcas2 108 um / 1 um | 67.924 | 66.933 | 71.643 | 69.913 | not run |
| pcas1 and pcas2 144 um / 1 um | 68.449 | 67.538 | 72.110 | 70.512 | not run |

Wider PMOS cascodes run at a lower density than the bias replica, so their sources, the folding nodes, sit lower and the folding sources leave their knee. Longer sinks gain about as much, but they put four times the gate area on the mirror node, whose pole the stability note above already placed close to the crossover. We took pcas1 and pcas2 at 108 um / 1 um. 144 um gained 0.5 dB more, and its worst phase margin at ff_cold (ota1 bench, schematic) was 56.2 degrees against 57.6 degrees at 108 um and 60.4 degrees before. With the cascode lines of the next note, the final ota1 gives on its extraction (benches/ota1_gain.sp through signoff/addicyc.toml, `signoff sim`):

| corner | gain at 0.30, 0.55, 0.80 V | static error at 0.30 and 0.80 V |
|---|---|---|
| tt | 66.93, 71.65, 68.94 dB | 69.2, 71.9 uV |
| ss_hot | 55.73, 67.93, 43.58 dB | 132.4, 292.0 uV |
| ss_cold | 69.11, 69.95, 66.11 dB | 82.1, 91.4 uV |
| ff_cold | 74.21, 75.16, 74.43 dB | 45.9, 44.3 uV |

The schematic gives the same gains within 4 mdB. signoff/crossed.toml gives 66.95 dB at ss_hot_bcs and 68.57 dB at ff_hot_low on the extraction. The static error is how far the inverting input moves from its mid-scale value to hold the output at 0.30 or 0.80 V, read from the servoed operating point. It includes the linear part of the finite gain.

### Gain at the residue rails
At ss_hot ota1 gave 55.6 dB at 0.30 V and 45.6 dB at 0.80 V output against 67 dB at mid-scale, and the project rows ota1_gain_low_rail and ota1_gain_high_rail ask for 60 dB. At 1.08 V the swing leaves about 0.28 V above 0.80 V for the folding source and the PMOS cascode, and 0.30 V below 0.30 V for the sink and the NMOS cascode. At 85 C the kit's vdss is 0.13 to 0.17 V for each of these devices at their densities, so one of each pair leaves saturation at the rail. We made three attempts, each at every corner with benches/ota1_gain.sp on the schematic:

| attempt | ss_hot 0.30 / 0.55 / 0.80 V | ss_hot_bcs 0.30 / 0.55 / 0.80 V | ff_hot_low 0.30 / 0.80 V |
|---|---|---|---|
| before | 55.56 / 67.00 / 45.65 | 52.35 / 65.88 / 42.57 | 53.03 / 38.23 |
| 1. PMOS cascodes 144 um, at half the replica's density | 55.91 / 68.45 / 42.13 | 52.63 / 67.54 / 39.56 | 53.33 / 35.03 |
| 2. sinks 18 um / 4 um, a lower vdss and more intrinsic gain | 57.12 / 67.81 / 45.68 | 53.89 / 66.59 / 42.59 | 54.65 / 38.25 |
| 3. shift resistors cut from 0.15 and 0.18 V to 0.11 and 0.14 V | 58.95 / 63.48 / 52.25 | 54.80 / 61.74 / 49.16 | 58.67 / 47.79 |
| 3 with attempts 1 and 2, shifts 0.12 and 0.15 V | 60.08 / 67.30 / 49.67 | 55.49 / 65.76 / 46.81 | 59.59 / 42.42 |

Attempt 1 moves headroom from the PMOS cascode to the folding source: mid-scale gains and the 0.80 V rail loses. Attempt 2 helps the low rail by 1.5 dB. Attempt 3 moves headroom from the current sources to the cascodes and buys rail gain with mid-scale gain, below the locked 66 dB at ss_hot_bcs. No sizing reaches 60 dB at 0.80 V at ss_hot with the mid-scale gain held, because the two PMOS devices need about 0.30 V and get 0.28 V. The rows stay in signoff/pending with the figures of the final OTA (55.7 and 43.6 dB at ss_hot). Reaching them needs another output stage or a narrower residue swing at low supply, which we leave as an open change of the plan. Finding 4 of the review of the corners work reads the rail loss as a cost in SNDR, not in DC accuracy, and the model is to take the static errors of the table above.

### The slow tail of the residue
The review of the corners work found OUT1 0.41 mV under its final value 90 ns into A1 at ss_cold, recovering with a time constant near 60 ns. We saved the four bias lines beside OUT1 in a private copy of the settle deck (schematic) at ss_cold. 10 to 30 ns into A1, vbcn rose by 58 mV and vbcp moved by 5 mV, while vbn and vbp moved by under 4 mV. OUT1's error at 90 to 200 ns followed vbcp at about -105 uV per mV. At 0.79 V, A1's full-scale residue sits at ota1's high rail, where pcas2 is close to its knee and passes a move of its gate to the output. Each cascode line is a diode-connected replica over an rppd shift resistor, about 50 to 60 kOhm in all, with 0.6 pF of cascode gates on it.

Decoupling made the tail slower. With 2 pF from each of ota1's lines to its rail (0.5 pF at ota2), A1's settle figure read 30 uV at ss_cold, but its fitted droop was -246 uV/us where the leakage gives about -1 uV/us. The line had swallowed a tail of a few hundred nanoseconds. The same caps slowed the bias start-up to 1.37 us at ss_hot (0.5 us allowed), and 1 pF and 0.5 pF still gave 0.81 and 0.64 us. A kick of charge Q into a line of resistance R and capacitance C leaves (Q/C) exp(-t/RC) at time t, which at 150 ns grows with C for any C under about 100 pF at these resistances. So the line's resistance must fall, not its capacitance rise.

Both cascode lines now run at twice the core current with half the shift resistance: two copies of core1 and core3 feed them, and their replicas are twice as wide at the same density. The DC levels and every gain above are unchanged. The start-up times are unchanged within 15 ns. At ss_cold A1 was 153 uV from final 150 ns into the phase with the old lines, 117 uV with vbcp at twice the current and 83 uV with both lines (schematic, private copy of the settle deck with the 1 us stretch). The two branches take about 7.8 uA more from the supply at tt, about 9.4 uW.

### The settling reading and slow tails
A line fitted to the late part of a stretched phase reads a tail that outlasts the window as droop. The stretched phases now last 2 us (the clock skips eleven edges), and addicyc.settle takes the droop from a line fitted to their last 800 ns, where a tail of 150 ns has decayed by e^-7. It also fits the old window of 400 to 1000 ns and prints that reading beside the first, as err_short_fit_uv and droop_short_fit_PHASE_uv_per_us, so a tail shows as a difference between the two. tests/test_settle.py holds a tail of 300 uV at 150 ns with a 150 ns time constant: the late line reads no droop and 300 uV of error, while the short fit reads more than 20 uV/us of droop and less error. A phase too short for the late window fails the reading.

With the wider cascodes and the new lines, the extracted core rang more in A1 at ff_cold. The settle bench (`signoff sim signoff/addicyc.toml settle`, extracted ota1 and s1_caps) read ring_q_a1 0.73 with the half-size xsh dummy and 0.99 with the final one, against the row's 1 and the 0.8 we design for. The extrema of both runs were alike (12.5 mV, -0.7 mV, then 34 and 62 uV), and the third one, which sets the reading, falls where the disturbances of the stretch and of stage 2 sit. We raised ota1's load unit from 1 pF to 1.2 pF to take the reading off its limit. On the schematic the ring then resolved no longer at ff_cold (0.5, against 0.77 with 1 pF), and A1 at ss_cold settled to 101 uV against 84 uV. The final circuits give, on the extracted ota1 and s1_caps (`signoff sim signoff/addicyc.toml settle` and `ota1`), with both readings within 0.5 uV:

| corner | err_uv A1, F1, A4 | short-window err_uv A1 | droop uV/us A1, F1, A4 | ring Q A1, F1, A4 | shift_lsb |
|---|---|---|---|---|---|
| ss_cold | 78.6, 27.2, 17.4 | 79.0 | 0.95, 0.84, 0.97 | 0.5, 0.5, 0.5 | -0.45 |
| ff_cold | 83.4, 26.5, 66.6 | 83.4 | -380, -173, -380 | 0.70, 0.5, 0.5 | -0.19 |

The ota1 bench with the 1.2 pF unit gives pm_deg 71.5 and 66.8 deg, pm_min_deg 65.1 and 59.2 deg and gm_min_db 28.0 and 22.8 dB at tt and ff_cold, with one crossing in every loop and the vbcn loop at -57.5 and -59.1 dB. The figures at every corner are in the README.

### Stage-1 capacitors drawn
The layout of s1_caps is drawn by layout/s1_caps.py from the kit's PCells, and `make layout` writes it to build/layout/s1_caps.gds. The four 1 pF units sit in the middle of a 4 x 4 array of equal units on a 32 um pitch, C1a and C1b on one diagonal and the two halves of C2 on the other. The twelve dummies around them have both plates on vss, so LVS drops them as shorted. A TopMetal1 strap in the middle channel joins the top plates of C2a and C2b to X, and a TopMetal2 bridge over that strap joins C1a and C1b. Each core unit has one top-plate strap beside one edge of its bottom plate, so the stray capacitance from each bottom plate to the summing side is alike. The sixteen transmission gates stand in one row under the array with the finger counts that the tgate subcircuit computes, NMOS over a substrate tie and PMOS under a well tie, and reach a channel of Metal3 tracks through Metal2 risers. doc/s1_caps_layout.png shows the layout.

The row cap_ratio of signoff/s1_caps.toml measures C2 / (C1a + C1b) on the extracted netlist in the amplification phase, from the AC charge that OUT and VRP each push into X while X is held. Its limits are 0.998 and 1.002. An error e of the ratio moves each stage-1 residue by up to 0.75 e VREF, and the four amplifications together move the converted input by at most 0.7 e VREF, which is 3.6 LSB for 1 % (VREF is 250 mV, 512 LSB). A 0.2 % error thus stays under 0.75 LSB of the 2 LSB that dc_inputs allows. The first layout had no strap beside C1a, whose bottom plate then had 0.9 fF less to the summing side than each other unit, and gave 1.00103 at tt and 1.00114 at ff_cold. With that strap, `signoff run signoff/s1_caps.toml -j 1` gave these figures, in 39 s of wall time on one core:

| check | result | view |
|---|---|---|
| DRC, the kit's KLayout decks | no violation | layout |
| LVS | 36 devices and 28 ports match | layout against schematic |
| C2 / (C1a + C1b) at tt, ss_hot, ss_cold, ff_cold | 1.00056, 1.00052, 1.00052, 1.00062 | extracted |
| C2 / (C1a + C1b) at tt (`signoff sim ... --schematic`) | 1.00000 | schematic |
| area | 20965 um2 | layout |
| wiring capacitance | 340.5 fF | extracted |

The remaining 0.06 % is mostly the 1.95 fF from OUT to X through the sampling switch xsh and its risers, against 0.34 fF from VRP to the summing side. It is part of the feedback capacitance in the converter as well.

The schematic lost its estimated wire loads on X, top1, bot2, bot1a and bot1b (20, 20, 15, 15 and 15 fF), since LVS refuses ideal elements. The extracted netlist has 47.5, 44.6, 64.8, 48.4 and 44.7 fF of wiring on those nets, counted to every other net, most of it from the Metal5 bottom plates and the switches' gates. s1_caps therefore has its layout key in signoff/addicyc.toml as well, ahead of ota1, and every bench of the converter that holds it (ota1, settle, convert and powerdown) simulates its extraction. `make test` builds the layout first.

### ota1 drawn
layout/ota1.py draws ota1 from the kit's PCells in three rows and reads every device of ip/ota1.spice when it runs. The input pair is interdigitated ABBA in one diffusion with a dummy finger at each end, whose gate and both sides are on the tail net, so LVS drops them. The tail is split into halves on either side of the pair. sink1, sink2, ncas1 and ncas2 stand side by side in the second row, and fold1, fold2, pcas1 and pcas2 in the NWell above, each pair in one orientation. Metal2 channels between the rows each hold a substrate tie, and a well tie runs along the top. The compensation unit stands to the right of the output devices. doc/ota1_layout.png shows it.

Four drawing failures were met on the way. The parser first read every transistor's type from the wrong part of the model name. LVS kept the dummies while their gates were on vss, because they were not shorted devices. DRC found off-grid shapes at the capacitor leads until every rectangle was snapped to 5 nm. fold2 carried 18 fF more wiring than fold1, mostly from lying next to the tail track, and a 0.8 um track pitch with a 1 um gap beside the folding tracks brought the difference to 6 fF.

Magic's extraction has one device a finger (about 190 for ota1). The convert deck at tt took 24.8 % more CPU time on it than on the schematic (1824.6 against 2277.9 s user time, two runs side by side on a loaded machine, the OTA before the changes of this work). `make layout` therefore extracts ota1 with `signoff extract` and merges parallel fingers into build/extracted/ota1_merged.spice (layout/merge_fingers.py, tested by tests/test_merge_fingers.py). signoff matches that netlist against the schematic and every bench that holds ota1 simulates it. With the wider PMOS cascodes and the new cascode lines, convert at tt then took 1941.2 s against 1924.9 s on the schematic, 0.85 % more, with identical codes and power.

`signoff run signoff/ota1.toml` gives no DRC violation, an LVS match of 12 devices and 9 ports on the merged netlist, 9944 um2 and its gain row on the extraction (Results in the README). The same gain at ss_hot is 67.931 dB on the schematic, on Magic's netlist and on the merged one. The ota1 bench at tt (before the 1.2 pF unit) gave pm_deg 70.43 deg extracted against 70.07 deg on the schematic, pm_min_deg 64.26 against 63.84 deg, and gain_db 71.652 against 71.651 dB.

## Stage 2

### Stability in every configuration
The ota2 bench loaded stage 2 in one configuration with a stand-in comparator load and read only its first crossing. It now builds every configuration stage 2 sees, each with its own bias and references and the real loads: s2_caps, both comparator selects with their 216 fF holds, and OUT2's 30 fF of wiring, with OUT1 as a 0.55 V source behind 1 kOhm and stage 1's 50 fF. The configurations are sampling from OUT1, amplification at 0.30, 0.55 and 0.80 V with the selects open, and feedback at the same levels with the selects tracking OUT2. Each loop has a Tian probe at the output and one at the vbcn pin, and addicyc.loop reads every crossing from 1 kHz up. The locked pm_deg is the amplification loop at mid-scale (`--locked amp_mid`). In the controller's logic the selects are open during amplification, so that loop sees them open, and the heavier feedback loop holds them. The project rows ota2_margin_every_phase, ota2_gain_margin, ota2_one_crossing and ota2_cascode_line hold ota2 as ota1's rows hold ota1, and ota2_gain with its two rail rows holds 42 dB: stage 2 works on residues amplified 16 times, so 42 dB costs about what 66 dB costs in stage 1.

The new bench found the mode that ota1 had. ncas1, 4 um / 4 um, sat on the source node inside the mirror's local loop, and the sampling loop's phase reached -180 degrees at 53 MHz at tt and 60 MHz at ff_cold, with a notch at 84 and 94 MHz. gm_min_db was 6.06 dB at ff_cold and 7.71 dB at tt against 10. ncas1 is now 2 um / 2 um at ncas2's W/L, and 150 fF on the output lowers the sampling loop's crossover from 22 to 16 MHz at ff_cold. On the schematic (`signoff sim signoff/addicyc.toml ota2`, private copies for the variants):

| ota2 change | gm_min ff_cold | gm_min tt | pm_min ff_cold | pm_min tt | gain at 0.55 V, tt and ff_cold |
|---|---|---|---|---|---|
| none | 6.06 dB | 7.71 dB | 64.74 deg | 69.11 deg | 65.13, 68.63 dB |
| ncas1 2 um / 2 um | 17.18 | 19.12 | 59.73 | 63.66 | 65.19, 68.67 |
| ncas1 1 um / 1 um | 28.79 | 29.41 | 56.90 | 60.37 | 65.39, 68.83 |
| ncas1 2 um / 2 um, 100 fF on the output | 16.90 | 17.34 | 63.63 | 65.90 | 65.19, 68.67 |
| ncas1 2 um / 2 um, 150 fF on the output | 17.17 | 17.47 | 65.35 | 67.13 | 65.19, 68.67 |
| ncas1 1 um / 1 um, 150 fF on the output | 19.29 | 18.48 | 62.81 | 64.32 | 65.39, 68.83 |

We took 2 um / 2 um with 150 fF, which stays further from short-channel effects than 1 um. The final ota2 gives pm_deg 74.8 to 80.2 deg, pm_min_deg 61.7 to 67.1 deg (sampling), gm_min_db 16.6 to 17.5 dB, one crossing in every loop, a vbcn loop at most -73.8 dB, and gains of 49.2, 61.4 and 44.7 dB at 0.30, 0.55 and 0.80 V at ss_hot.

The bench's first form took about 1.5 min a corner, since each AC run repeated an operating point of the whole deck found by dynamic gmin stepping (20.7 s and 1865 iterations at ff_cold, against 5.1 s for its parts solved one by one). It now simulates one configuration at a time (`.param part` with `.if`), runs its four probe drives by `alter` of the sources' AC magnitudes, and gathers every loop into one loops.dat, in about 30 s a corner. Every printed figure is identical to the first form's at tt and ff_cold.

## Model

### What the model holds
model/addicyc_model.sv is a real-number model of the analog core around the real controller, adc_ctrl. Each stage is one module, residue_stage, driven by the controller's phase outputs. It samples VIN at the end of its sampling phase and decides on the held sample with the ladder's taps. Each amplification gives OUT = (1 + C1/C2) v - (C1a Va + C1b Vb)/C2 plus the phase's fixed shift and the OTA's static error, then slews and settles with the measured time constant over the phase. Each feedback phase adds its own shift and the hold droop, and the comparators decide on the held residue. The shift of a later amplification, and of the feedback phase after it, is a base plus half a split times the decision d = hi - lo, the split being the shift after d = +1 less that after d = -1. The static error is the input that holds OUT at a level, less its value at mid-scale, as a parabola through the DC points at 0.30 V, VCM and 0.80 V. An amplification after a feedback phase takes (1 + C1/C2) times the error at its new level, less the error at the level it was held at, which is what charge conservation at X gives. A behavioural copy of the phase driver's clock gate and power-down synchroniser releases the controller at the second gated edge, as the transistors do. The noise is a seeded Gaussian on each sample and each amplification.

### Where each parameter comes from
The model bench (`python3 -m addicyc.model`, a command bench) and the convert command run the same characterisation at each corner through the corner's header and netlist. Nothing is read from another bench's files.

| parameter | deck | how |
|---|---|---|
| C1a/C2, C1b/C2 of each stage | none | areas of the cap_cmim units in the netlist the run simulates |
| static errors of ota1 and ota2 at 0.30 V, VCM, 0.80 V | benches/model_dc.sp | both OTAs on one bias, each inverting input servoed so that OUT sits at the level, operating point |
| ladder taps, VRP and VRN at the pins | benches/model_dc.sp | the ladder on the 100 Ohm reference sources, operating point |
| fixed shifts of A1, of the feedback phases after d = +1 (F1, F3) and d = -1 (F2), of A2 (d = -1) and A3 (d = +1), and of A4 | benches/model_stage1.sp | one conversion of VCM + Vref/3, whose residues stay within 83 mV of VCM and whose decisions alternate, every phase of normal length, read just before each edge |
| hold droop | benches/model_stage1.sp | the full-scale F1 stretched to 1 us, line through its last 0.5 us |
| slew rate, time constant, dead time | benches/model_stage1.sp | the full-scale A1 after the first conversion |
| noise of the sample and of each amplification | benches/model_noise.sp | .noise of ota1 with its bias and s1_caps in the sampling loop (C2's bottom plate against X) and in the amplification loop (OUT), 10 kHz to 10 GHz, no KLU |
| rppd noise check | benches/model_noise.sp | one ladder segment's output noise over the thermal noise of the resistance that the same analysis gives; the bench stops outside 0.8 to 1.25 |

The stage-1 deck holds the bias, ota1, ota2, s1_caps, s2_caps, the ladder and both stages' switch drivers (drive). The drivers' inputs are ideal edges from the conversion sequence at the phase driver's typical timing (controller outputs 0.5 ns after the edge, strobe at 1.2 ns, gap of 6 ns), and the reference gates follow the decisions that the input gives. It runs 3.9 us in about 1.5 min a corner on one thread. Each shift is what the deck gave less the ideal residue and the static error that the model adds at that level, so the static error enters the model once (finding 10 of the review of the corners work). tests/test_model.py plants a shift and a rail error three times the measured one, and checks that the shift comes back unchanged and that a double subtraction moves it by more than 10 uV.

Stage 2 is characterised at DC only. Its offset enters each later amplification as (C1/C2) times its mid-scale error, as in stage 1, and its noise is four times stage 1's, since its capacitors are a sixteenth.

### Three differences between the deck and the converter
Against the settle bench's full-scale A1 (CI of 2507fc8), the deck first read OUT1 0.34 mV low at ss_hot, and 0.37 to 0.40 mV low at tt, ss_cold and ff_cold. Reading the real converter's switch gates at ss_hot (a copy of that settle run, stopped after A1) gave the cause in three steps.

- The phase driver's timing is not the cause. With the gap and strobe of the real ss_hot run (9.1 and 1.9 ns after the gated edge) the deck read the same 0.78786 V.
- Stage 2 started from discharged nodes and amplified them with fixed references, so ota2 sat at 1.04 V. Its rail current moved the shared cascode lines (vbcn 0.486 to 0.490 V over the second half of the phase) and bent OUT1 down by 0.3 mV from 100 ns on. Stage 2 now holds in its feedback configuration until it samples A4, and then resolves its input as stage 1 did.
- The ladder draws 2.7 uA through the 100 Ohm reference sources, so the references at the pins are 0.26 mV inside 0.80 and 0.30 V. Without the ladder in the deck, the A1 residue 2 VIN - VRP read 0.3 mV low at every corner. The ladder is now in the deck, and the DC deck gives the model the pin levels.

With both fixes the deck's full-scale A1 is 68, 38 and 83 uV below the settle bench's at tt, ss_hot and ff_cold at the end of the phase.

### A shift that depends on the decision
The first model took one shift for every later amplification, the mean of A2 and A3, with F1 stretched to 1 us for the droop. Taking the settle bench's own residues as the held values, its A2, A3 and A4 at full scale came out 0.37 to 0.70 mV below that bench's, and the convert codes of the model one code low on most inputs (CI of 30f1cc1). The stage-1 run itself showed why. At tt A2 (d = -1, after the stretched F1) shifted by -2302 uV, A3 (d = +1) by -1536 uV and A4 (d = -1) by -2151 uV, and the feedback phase after d = -1 by 1716 uV against 1470 uV after d = +1. Every full-scale residue of the settle bench follows d = +1, and there the later shifts were about -1.42 mV, close to A3's. The shift depends on the decision, and A2 after a stretched F1 read 0.06 to 0.15 mV further from A3 than A2 after a normal F1 does.

The mid-scale conversion now runs every phase at its normal length, and the droop comes from a stretched F1 after the full-scale A1. The later amplifications take a base and a split from A2 and A3, the feedback phases from F2 against F1 and F3, and A4 its own base with the same split. A decision of 0 takes the base. A1 keeps one shift, measured with d = +1. A characterisation at each corner outside CI (the same decks, signoff's header and netlist, commit 32405b1) gave splits of +675, +409, +743 and +672 uV for the later amplifications at tt, ss_hot, ss_cold and ff_cold, and -252, -68, -18 and -101 uV for the feedback phases. On the inputs of the CI of 30f1cc1 and of the second input set below, the model's codes then moved up to -0.38 to +0.12 codes from the transistors' on average (from about -0.75), with 1 LSB still the largest difference.
### Agreement on the second input set
Before the convert bench became a command, `make convert-edges` ran the second set of DC inputs (tests/cases/convert_edges.sp: the wake-up input at code 384, then codes 1, 383, 511, 639, 640, 1000 and 1022) through the command at every corner, one run a corner with the characterisation first. Every run went through. The first model's codes lay within 1 LSB of the transistors' at every corner, one code low on most inputs. The model with the decision-dependent shifts, characterised again at each corner outside CI and run on the same inputs, reads (extracted core, schematic elsewhere, model noiseless):

| corner | transistor codes | first model | decision-dependent shifts | dc_err_lsb, wake_err_lsb |
|---|---|---|---|---|
| tt | 384, 1, 383, 511, 639, 640, 1000, 1022 | 383, 0, 382, 510, 638, 640, 999, 1021 | 384, 1, 383, 511, 639, 640, 1000, 1022 | 0, 0 |
| ss_hot | 384, 1, 383, 511, 639, 640, 1000, 1021 | 384, 0, 382, 510, 638, 640, 999, 1021 | 384, 0, 382, 511, 639, 640, 1000, 1021 | 0.98, 0.38 |
| ss_cold | 383, 0, 382, 511, 639, 640, 1000, 1021 | 383, 0, 382, 510, 638, 640, 1000, 1022 | 383, 0, 382, 510, 639, 639, 1000, 1022 | 1.00, 0 |
| ff_cold | 384, 1, 383, 511, 639, 640, 1001, 1023 | 384, 0, 382, 511, 639, 640, 1000, 1022 | 384, 0, 383, 511, 639, 640, 1001, 1023 | 0.63, 0.38 |

The agreement row holds at 1 LSB on both input sets, now with the model's codes spread on both sides of the transistors'.

### Model SNDR
The model bench runs the model on a coherent 2048-point full-scale sine (211 cycles, amplitude 0.25 V less half an LSB, not recentred for the fixed shift) with noise seed 1, and once without noise. The noise is an estimate from .noise, and the input-referred figure beside it weights each amplification's noise by the gain ahead of it. CI of 32405b1, parameters from each corner's own decks (extracted core, the rest on their schematics):

| corner | sndr_db | noiseless | input noise estimate (uV) | sample, amplification noise (uV) | shift of A1, F, later A, A4 at d = 0 (uV) | split of F, later A (uV) | time constant (ns) | droop (uV/us) |
|---|---|---|---|---|---|---|---|---|
| tt | 60.35 | 61.91 | 91.0 | 63.2, 106.9 | -1420, +1598, -1874, -1813 | -252, +675 | 24.3 | 21.7 |
| ss_hot | 59.57 | 60.96 | 97.2 | 67.5, 114.3 | -1369, +1206, -1219, -1159 | -68, +409 | 19.1 | 35.1 |
| ss_cold | 60.34 | 61.51 | 88.8 | 54.2, 116.2 | -1304, +1207, -1492, -1344 | -18, +743 | 17.3 | -0.8 |
| ff_cold | 60.71 | 61.47 | 67.1 | 57.2, 53.7 | -1601, +2346, -2927, -2918 | -101, +672 | 15.5 | 173.1 |

Every corner meets the 56 dB row, and the 59 dB stretch as well, ss_hot by 0.57 dB. The first model, with one shift for every later amplification (CI of 30f1cc1), gave 59.69, 59.07, 60.05 and 60.94 dB. The estimate of the review of the corners work, 57.6 dB at ss_hot with 124 uV of noise, assumed more noise than .noise gives. The time constant is that of the tail after the A1 overshoot, so it describes the last few millivolts only. The droop at ff_cold matches the settle bench's F1 droop (-173 uV/us), and rppd gave its thermal noise at every corner (ratio 1.000).

### Linearity of the model
`make model-ramp` runs the model bench at tt and then the noiseless model on a slow ramp of eight inputs a code, from VRN - 1 LSB to VRP + 1 LSB (8208 conversions). DNL is each inner code's count over the mean, less 1, and INL its running sum with the line through the first and last transitions removed, so both are resolved to 1/8 LSB. With the model and decks of commit 32405b1 it gave DNL from -0.125 to +0.125 LSB, INL from -0.27 to +0.27 LSB, and no missing code. The first model, with one shift for every later amplification (commit 30f1cc1), gave DNL from -0.25 to +0.125 LSB and INL within plus and minus 0.375 LSB. doc/model_linearity.png is drawn from the ramp of 32405b1.

### The planted model fault
tests/faults/c4_unit_typo.patch types the length of one C4 unit in stage 2 as 4.565 um in place of 6.455 um. C4 is then 15 % short and stage 2 amplifies by 2.17 in place of 2. s2_caps stays a schematic, and the model bench reads its capacitor ratio from the netlist it simulates. Before choosing it we ran the model on the ss_hot parameters with stage 2's C4 cut: 56.6 dB with 90 % of one unit, 53.4 dB with 80 % and 50.6 dB with 70 %, against 58.8 dB unpatched. Halving ota1's gain would leave about 57 dB at ss_hot by estimate, above the limit, while a gain error of a later stage, which redundancy does not absorb, shows at once. In a patched copy the model bench gave 51.35 dB at tt (`signoff sim`, noiseless 51.41 dB), and in the CI of 32405b1 the [[fault]] gave 50.92 to 51.48 dB at the four corners.

## Controller and logic

### Enable, power-down and reset
adc_ctrl registers EN at each rising edge of the gated clock. A sample is taken at a sampling edge only while the registered EN is high. When EN falls, the samples already taken are still converted and come out with DVALID, and the sequence then stops in an idle state with every switch open and DVALID low. EN returning before the stop lets the next sampling edge take a sample. EN returning after the stop restarts the sequence as after reset, with the first sample at the fifth rising edge counting the first that sees EN high. PD and RST_N reset the controller asynchronously from any phase, PD through the phase driver's synchroniser. Samples in flight are dropped, and no DVALID follows until a new sample has been converted. DVALID is high for one clock a code, 19 phases after the code's sampling edge, and never for a dropped, partial or earlier sample. With EN held high from reset the sequence is the same cycle for cycle as before. A side-by-side run of the two versions over 300,000 cycles with random comparator inputs and 763 random resets found no difference in any of the 24 outputs, and a bounded check of a Yosys miter over 60 cycles passed. The controller has 56 flip-flops, against 55 before.

RST_N reaches the controller's reset through the phase driver's gate without the synchroniser that PD passes, so an RST_N release next to a rising clock edge can leave the flip-flops in different states. The datasheet asks that RST_N be released while CLK is low. Clearing the synchroniser's latches from RST_N too would remove the condition, and was not done here because the phase driver would have to be run again through every corner.

### Logic bench
benches/logic_tb.sv runs adc_ctrl inside the noiseless real-number model with ideal parameters, where DOUT = floor((VIN - VRN)/LSB + 0.25). It checks 77 cases and 3114 codes: the eight DC inputs, a ramp in half-code steps, 500 random inputs, PD asserted in each of the 12 phases and released at 12 positions in the clock period, RST_N pulsed in each phase, EN low in each phase for one phase, for twelve and until the sequence stops, and a comparator pair that never becomes ready. At every mid-phase it also checks the switch pattern against the phase table, that DVALID comes exactly when a code is due, and the first-sample timing after PD, RST_N and EN. A pair that never becomes ready counts as not fired, as the transistor decode does. Redundancy then keeps the code within 1 LSB while the residue stays within plus or minus Vref/2. Outside that window one lost decision di moves the code by at most 2^(9-i) codes, and a stage-2 pair lost for a whole conversion by at most 32. The bench allows exactly these bounds, which the run reached for d5 and d7 to d10. It prints logic.failures and, from reset to the first code, logic.unknown_outputs, and prints nothing unless every case ran. It takes about 5 s with compilation.

tests/faults/late_decision.patch loads d10 and the corrected code into DOUT one phase late, while DVALID still rises at the end of phase 9, so DOUT holds its earlier value while DVALID is high. A decision captured one phase late in d1 to d9 is harmless, since the comparators hold their outputs until their next strobe two phases later, and moving d2's capture gave only 18 failures inside the forced windows. The patched copy gives 2072 failures.

### Failures met in the model and the logic bench
- The model read its parameter file through a `case` on a string, which Icarus 13 compiled and then stopped on at run time with "%cmp/u operand width mismatch". The reader is an if-else chain of string comparisons.
- The model's sample, amplification and feedback blocks ran once at reset, because the controller's outputs going from X to 0 count as a negative edge. Each block now acts only on an edge that ends a phase it saw begin, and model_tb counts sampling edges the same way. Before that the wake-up code came out one input late.
- In the logic bench, a helper that tells which inputs lie inside the redundancy window took a low decision as +1 through a subtraction of two 1-bit values. The check that each forced case moved a code caught it, and the helper uses explicit branches.
- `fork ... join_none` inside an automatic task shares its variables between calls in Icarus, so overlapping force windows overwrote each other. The bench queues the windows and serves them from one process a stage.

## Flow

flow/run.sh runs the kit's stock OpenROAD flow for ihp-sg13g2 on adc_ctrl with CORNERS = slow fast, then loads the routed layout with the flow's own extraction and reports each corner alone. addicyc/flow.py reads those reports and prints setup_slack_ns, hold_slack_ns and violations, which signoff reads as the flow bench's figures, and fails on a missing corner, report or line. The core is square at 35 % utilisation (155 um a side), with the pins on the top and bottom edges. The SDC sets 5 % derate early and late on cells and nets, and holds every output's clock-to-output, tree latency included, under the phase driver's strobe delay of 0.89 ns at ff_cold: each output has an output delay of the period less 0.89 ns against clk, with a 10 fF load. The inputs hi1, lo1, hi2, lo2, en and rst_n arrive half a period late at most, from sg13g2_buf_2.

| corner | setup slack | hold slack |
|---|---|---|
| slow (1.08 V, 125 C) | 0.061 ns | 0.353 ns |
| fast (1.32 V, -40 C) | 0.549 ns | 0.159 ns |

Routing, antenna, slew, capacitance and fanout violations are 0. The worst path at the slow corner is 0.38 ns of clock tree, 0.32 ns of clock-to-output (dfrbpq_2) and 0.12 ns through a buf_8 output buffer. The slow corner is held to the fast corner's strobe delay, though the strobe at ss_cold comes 1.90 ns after the edge, and the slow Liberty is at 125 C. A run takes about 3.3 min of wall time and 4.2 CPU minutes.

### Failures met
- Setup missed by 0.03 ns at the slow corner on 21 outputs: two levels of buf_4 in the clock tree (0.47 ns), 0.31 ns of clock-to-output and a 0.14 ns output buffer. Clock buffers of buf_8 and buf_16 (0.38 ns) and a setup margin of 0.1 ns, which made repair upsize the output flip-flops and buffers, gave +0.06 ns.
- Detailed routing took 19 rounds (275 s) on one spacing error between clk and VDD beside a pin on the left edge, where the ring's via stacks come within 1.3 um of Metal3 pins. Pins on the top and bottom edges cut it to 4 rounds.
- report_worst_slack has no corner option in this OpenROAD, and the first report stopped with STA-0562. The script reads sta::worst_slack_scene for each corner.

## Start-up and planted faults

### Rows that a stuck start-up aid fails
The review of the corners work showed that a start-up aid stuck on passes both start-up rows: it drives about 30 uA into vbn, ties vbcn to vbn, and the bias settles fast at several times its current. The startup bench now prints, at the end of both runs, aid_na, the largest current of the aid's kick devices (xkickn, xkickp) and its four precharge devices, and ota1_ua and ota2_ua, each OTA's supply current from its sense source. The bias stays a schematic, so these are device probes inside it, and nothing inside ota1 is probed. The rows are startup_aid_off (at most 1 nA), ota1_supply_current (26 to 130 uA) and ota2_supply_current (3 to 15 uA). The OTAs draw 64.6 and 7.6 uA at the 3.8 uA core current of 27 C (2 x 17 and 2 x 2 folding fingers of 1.9 uA), the core moves from 0.63 to 1.37 times that over the locked and crossed corners, and the ranges are 0.4 to 2 times the design current. The cascode lines of Stage 1, The slow tail of the residue, draw from the supply beside the OTAs and do not change these figures. On the schematic (`signoff sim signoff/addicyc.toml startup`, with the half-current cascode lines):

| corner | aid_na | ota1_ua | ota2_ua | settle_us, ramp_settle_us |
|---|---|---|---|---|
| tt | 0.088 | 64.20 | 7.51 | 0.250, 0.312 |
| ss_hot | 0.193 | 66.87 | 7.82 | 0.332, 0.325 |
| ss_cold | 7.0e-5 | 40.90 | 4.78 | 0.309, 0.345 |
| ff_cold | 0.014 | 58.24 | 6.82 | 0.278, 0.304 |

The largest aid current is xkickp's leakage at ss_hot. With the final lines the same bench gives settle_us of 0.189 to 0.321 us and ramp_settle_us of 0.311 to 0.346 us at the four corners (private configuration, schematic).

### Start-up after a fast supply ramp
The startup bench runs one supply ramp, 10 us from 0 V with PD low. Its deck at ss_hot, run outside the project's configuration with only the ramp shortened to 1 us and to 20 ns, settled later than the 0.5 us of bias_ramp_startup, although the bias started in every case. We have not found which node sets the slower settling. No row of the specification binds a supply ramp, and bias_startup holds at every corner, so the circuit stays as it is and the datasheet states the 10 us ramp and the slower settling after faster ramps at ss_hot.

### The planted faults
tests/faults/stuck_startup_aid.patch gives the vbn detector's load a size of 2 um / 0.13 um, so the detector never trips. Its [[fault]] fails startup_aid_off. In a patched copy the aid drove 20533 nA at tt and 14198 nA at ss_cold, ota1 drew 372.6 and 111.4 uA, and bias_ramp_startup missed as well (0.558 and 0.513 us), while the unpatched copy passed every row. At ss_cold only the aid row catches it, since 111.4 uA is inside ota1's range.

tests/faults/c2_unit_on_c1a.patch points the Metal4 lead of C2b at the bot1a track of layout/s1_caps.py, with `build = "make layout"`. LVS catches it (four cap_cmim in the layout against three in the schematic, bot1a and bot1b unmatched) and the clean layout still passes.

## Corners

### Crossed corners
The locked corners pair slow transistors with low supply, fast transistors with high supply and cold, and passives that follow the transistors. The specification's ranges also allow the crossings below, and we ran the shortest bench of each block once at each of them. The sweep's configuration, which includes the project's and adds these four corners, is now sweeps/crossed.toml, outside signoff/, and `make crossed-sweep` runs it. The rows that missed there are judged in CI by signoff/crossed.toml, a configuration of its own with ota1 and its bias, benches/ota1_gain.sp and the two corners ff_hot_low and ss_hot_bcs, where ota1_gain (66 dB) and the two rail gains (60 dB) are held. The first sweep, before the changes of Stage 1 above, is recorded here, and the sweep with the final circuits follows it.

| corner | transistors | VDD | temperature | passives (res, cap, hbt) |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs |

Each run was `signoff sim signoff/crossed.toml BENCH --corner NAME -j 1 --out build/crossed/BENCH_NAME` with the sweep configuration, then at that path, one ngspice thread each. The comparator ran with `--samples 0`, so its figures are one nominal sample and the row comparator_offset, which takes 3 sigma of 30 samples, was not judged by signoff. We compare its nominal offset_mv with the row's limits by hand. The ota1 and powerdown benches hold s1_caps and simulated its extraction with every other block as schematic. The startup, ota2, comparator and decode benches hold no s1_caps and are all schematic. These are single runs at crossed corners, not a sign-off. The rows, each from the run build/crossed/BENCH_CORNER of its bench:

| row | limit | ff_hot_low | ss_cold_high | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|---|
| ota1_gain | at least 66 dB | 67.70 | 71.92 | 75.37 | 65.88, missed |
| ota1_phase_margin | at least 55 deg | 66.24 | 75.11 | 72.06 | 73.41 |
| ota1_margin_every_phase | at least 55 deg | 61.01 | 67.68 | 64.99 | 64.69 |
| ota1_gain_margin | at least 10 dB | 23.85 | 28.88 | 27.90 | 16.29 |
| ota1_one_crossing | at most 1 | 2, missed as run; 1 read from 1 kHz | 1 | 1 | 1 |
| ota1_cascode_line | at most -10 dB | -44.77 | -45.63 | -42.88 | -26.15 |
| ota1_gain_low_rail | at least 60 dB | 53.03, missed | 70.66 | 74.54 | 52.35, missed |
| ota1_gain_high_rail | at least 60 dB | 38.23, missed | 71.51 | 74.60 | 42.57, missed |
| ota2_phase_margin | at least 55 deg | 71.04 | 81.29 | 80.05 | 80.21 |
| bias_startup | at most 0.5 us | 0.300 | 0.332 | 0.343 | 0.309 |
| bias_ramp_startup | at most 0.5 us | 0.294 | 0.332 | 0.305 | 0.325 |
| comparator_offset, nominal offset_mv | -50 to 50 mV | -0.22 | -0.22 | 0.22 | -0.28 |
| late_decision | at most 0 | 0 | 0 | 0 | 0 |
| early_decision | at least 1 | 1 | 1 | 1 | 1 |
| power_down_current | at most 1 uA | 1.126, missed | 0.222 | 0.342 | 0.234 |

Every run completed without an ngspice error. The bias started in every startup run, since no current ended below 0.1 uA. Both comparators resolved at every crossing, and the decode latched the early decision and blocked the late one. No block stopped working. Four rows were missed as run. ota1_gain at ss_hot_bcs is a locked row at a corner outside the locked set, and it stays open in signoff/pending until the OTA is re-biased. power_down_current is a row of the typical corner alone.

ota1_gain, a locked row, is 65.88 dB at ss_hot_bcs, 0.12 dB under its limit. The same transistors with wcs passives gave 66.997 dB at ss_hot in Stage 1, Stability in every configuration. The bias current is set by the rppd degeneration resistor, which is lower with bcs. The startup runs show the core branch at 5.08 uA and ota1's supply at 86.7 uA at ss_hot_bcs, against 3.92 uA and 66.9 uA in a reference run at ss_hot (`signoff sim signoff/addicyc.toml startup --corner ss_hot -j 1 --out build/crossed/reference_startup_ss_hot`, schematic). We read the lost gain as the lower output resistance at about 30 % more current.

ota1_one_crossing counts 2 at ff_hot_low. The three loops at 0.80 V output (A1 to A3, the first half of A4 and feedback) cross 0 dB a second time at 4.9 to 7.1 Hz, which the bench prints as their unity_mhz. In every loop but sampling, X has no DC path, and the return ratio falls at 20 dB per decade below a corner of about 180 Hz at ff_hot_low, against about 100 Hz at ff_cold_wcs, 20 Hz at ss_hot_bcs and 9 Hz at ss_cold_high. At ff_hot_low the OTA gives only 38.2 dB at 0.80 V, the return ratio of those loops has a plateau of 28.6 to 32.5 dB, and that fall takes it below 0 dB inside the sweep, which starts at 1 Hz. Their peak figures (28.7, 28.7 and 32.5 dB) are that plateau above the low crossing, not a resonance. Their main crossings are 13.7 to 15.3 MHz with 63.8 to 68.1 degrees of margin, read from the same return ratios with the bench's crossing reader, and the low crossings have 97 to 99 degrees. We take the fall for leakage at X, the gate tunnelling of the switches that Stage 1, Residue settling at ff_cold describes, but we have not traced it. A phase lasts 167 ns, so the loop's behaviour below a kilohertz does not bear on settling, and addicyc.loop now reads crossings, margins and peaks from 1 kHz up. Read that way, the same loops.dat at ff_hot_low gives one crossing in every loop and a worst margin of 61.0 degrees.

ota1_gain_low_rail and ota1_gain_high_rail miss at both crossings with 1.08 V and 85 C, as they do at ss_hot, where they stand in the pending list. At ff_hot_low the high rail is 38.2 dB, 7.4 dB below ss_hot's 45.6 dB. The crossings at 1.32 V and -40 C meet both rows with more than 10 dB to spare.

power_down_current is 1.126 uA at ff_hot_low. The specification gives this row at the typical corner alone, and we ran it here by naming the corner. The bench prints only the total supply current and the reference pins' 0.166 uA, so the log does not show which devices leak.

The remaining figures of these runs follow. From the ota1 runs (build/crossed/ota1_CORNER, schematic with the extracted s1_caps), per loop, phase margin at the worst crossing, first crossing, gain margin and highest loop gain above twice the first crossing:

| loop | ff_hot_low | ss_cold_high | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|
| sampling | 63.7 deg, 16.96 MHz, 23.9 dB, -8.4 dB | 78.3 deg, 14.84 MHz, 28.9 dB, -5.8 dB | 76.3 deg, 15.37 MHz, 27.9 dB, -6.2 dB | 64.7 deg, 18.55 MHz, 16.3 dB, -7.2 dB |
| A1 to A3, 0.30 V | 70.0 deg, 14.35 MHz, 29.1 dB, -7.9 dB | 70.9 deg, 13.77 MHz, 32.9 dB, -7.2 dB | 67.2 deg, 14.07 MHz, 33.5 dB, -7.3 dB | 79.0 deg, 15.85 MHz, 27.2 dB, -6.5 dB |
| A1 to A3, 0.55 V | 62.1 deg, 15.14 MHz, 28.2 dB, -9.0 dB | 71.0 deg, 13.74 MHz, 32.9 dB, -7.2 dB | 67.9 deg, 13.88 MHz, 33.6 dB, -7.3 dB | 69.3 deg, 16.64 MHz, 27.1 dB, -7.1 dB |
| A1 to A3, 0.80 V | 64.3 deg, 7.1 Hz, 28.1 dB, 28.7 dB | 70.3 deg, 13.70 MHz, 32.8 dB, -7.2 dB | 67.8 deg, 13.92 MHz, 33.4 dB, -7.2 dB | 69.9 deg, 16.46 MHz, 27.2 dB, -7.3 dB |
| A4 first half, 0.30 V | 73.5 deg, 13.13 MHz, 29.7 dB, -7.0 dB | 74.9 deg, 12.57 MHz, 33.4 dB, -7.1 dB | 71.4 deg, 12.81 MHz, 34.0 dB, -7.2 dB | 82.4 deg, 14.29 MHz, 27.7 dB, -6.1 dB |
| A4 first half, 0.55 V | 66.2 deg, 13.91 MHz, 28.9 dB, -8.1 dB | 75.1 deg, 12.51 MHz, 33.4 dB, -6.5 dB | 72.1 deg, 12.57 MHz, 34.1 dB, -7.3 dB | 73.4 deg, 15.15 MHz, 27.8 dB, -7.0 dB |
| A4 first half, 0.80 V | 68.1 deg, 7.1 Hz, 28.7 dB, 28.7 dB | 74.5 deg, 12.46 MHz, 33.4 dB, -6.5 dB | 72.0 deg, 12.61 MHz, 33.9 dB, -7.2 dB | 73.8 deg, 15.09 MHz, 27.9 dB, -7.1 dB |
| feedback, 0.30 V | 65.9 deg, 15.06 MHz, 30.1 dB, -8.4 dB | 67.7 deg, 14.32 MHz, 34.5 dB, -7.7 dB | 65.0 deg, 14.54 MHz, 34.4 dB, -7.7 dB | 74.4 deg, 16.40 MHz, 28.2 dB, -6.7 dB |
| feedback, 0.55 V | 61.0 deg, 15.15 MHz, 28.7 dB, -9.2 dB | 68.8 deg, 14.29 MHz, 33.5 dB, -7.6 dB | 66.2 deg, 14.31 MHz, 34.1 dB, -7.8 dB | 68.7 deg, 16.90 MHz, 27.0 dB, -7.7 dB |
| feedback, 0.80 V | 63.8 deg, 4.9 Hz, 27.2 dB, 32.5 dB | 71.3 deg, 14.44 MHz, 31.1 dB, -7.2 dB | 67.3 deg, 14.38 MHz, 32.9 dB, -7.6 dB | 70.0 deg, 17.20 MHz, 26.4 dB, -7.4 dB |
| open-loop gain at 0.30, 0.55, 0.80 V | 53.03, 67.70, 38.23 dB | 70.66, 71.92, 71.51 dB | 74.54, 75.37, 74.60 dB | 52.35, 65.88, 42.57 dB |
| vbcn loop crossings | 0 | 0 | 0 | 0 |

From the runs of the other benches (build/crossed/BENCH_CORNER, schematic, powerdown with the extracted s1_caps):

| bench | figure | ff_hot_low | ss_cold_high | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|---|
| ota2 | gain_db | 63.10 | 65.67 | 69.84 | 59.74 |
| ota2 | unity_mhz | 9.30 | 8.32 | 8.72 | 9.28 |
| comparator | offset_hi_mv, offset_lo_mv | -0.22, 0.03 | -0.22, 0.09 | -0.09, 0.22 | -0.28, -0.03 |
| comparator | decision_hi_ns, decision_lo_ns | 1.28, 1.49 | 1.30, 2.57 | 0.85, 1.25 | 1.98, 2.44 |
| comparator | kickback_mv | 3.07 | 2.71 | 3.22 | 2.59 |
| comparator | comparator_held_na, comparator_reset_na | 41.4, 22.6 | 0.16, 1.41 | 2.02, 3.44 | 0.98, 2.58 |
| comparator | ladder_ua | 2.89 | 2.42 | 2.42 | 2.89 |
| decode | timeout_ns | 7.21 | 10.68 | 10.61 | 7.28 |
| powerdown | iref_ua | 0.166 | 0.003 | 0.003 | 0.017 |
| startup | ota1 supply current after release | 89.1 uA | 43.8 uA | 45.3 uA | 86.7 uA |
| startup | bias core branch after release | 5.22 uA | 2.58 uA | 2.65 uA | 5.08 uA |

The decode timeout of 7.21 ns at ff_hot_low is the shortest we have seen, under the 7.3 ns at ff_cold, and still 4.6 ns longer than the slowest decision at these corners (2.57 ns, 1 mV beyond the trip point). The bias core current and ota1's supply current at the hot crossings with bcs passives are about twice those at the cold crossings with wcs passives.

The sweep with the final circuits (`make crossed-sweep`, one nominal run of each bench at each crossing, five at once on one thread each) held ota1's extraction, the extracted s1_caps in the benches that hold it, and every other block on its schematic:

| row | limit | ff_hot_low | ss_cold_high | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|---|
| ota1_gain | at least 66 dB | 68.57 | 72.57 | 76.00 | 66.94 |
| ota1_phase_margin | at least 55 deg | 65.02 | 74.53 | 71.30 | 72.51 |
| ota1_margin_every_phase | at least 55 deg | 59.60 | 66.99 | 64.01 | 61.34 |
| ota1_gain_margin | at least 10 dB | 24.81 | 29.75 | 28.95 | 15.83 |
| ota1_one_crossing | at most 1 | 1 | 1 | 1 | 1 |
| ota1_cascode_line | at most -10 dB | -45.01 | -60.71 | -61.83 | -42.61 |
| ota1_gain_low_rail | at least 60 dB | 53.14, missed | 71.00 | 74.91 | 52.49, missed |
| ota1_gain_high_rail | at least 60 dB | 36.22, missed | 72.59 | 75.60 | 40.78, missed |
| ota1 static error at 0.30 and 0.80 V | none | 156.0, 621.2 uV | 64.2, 57.5 uV | 42.2, 39.6 uV | 172.4, 389.0 uV |
| ota2_phase_margin | at least 55 deg | 73.97 | 78.19 | 77.14 | 77.49 |
| ota2_margin_every_phase | at least 55 deg | 61.14 | 70.16 | 69.73 | 60.89 |
| ota2_gain_margin | at least 10 dB | 19.16 | 19.01 | 19.23 | 15.30 |
| ota2_gain, low and high rail | at least 42 dB | 63.17, 47.25, 38.58 missed | 65.91, 63.79, 66.10 | 69.89, 68.58, 69.53 | 59.89, 44.69, 40.95 missed |
| bias_startup | at most 0.5 us | 0.265 | 0.239 | 0.269 | 0.301 |
| bias_ramp_startup | at most 0.5 us | 0.292 | 0.327 | 0.298 | 0.329 |
| startup_aid_off | at most 1 nA | 5.44, missed | 8.3e-5 | 0.014 | 0.190 |
| ota1_supply_current | 26 to 130 uA | 89.5 | 44.1 | 45.5 | 87.2 |
| ota2_supply_current | 3 to 15 uA | 10.4 | 5.1 | 5.3 | 10.1 |
| comparator_offset, nominal offset_mv | -50 to 50 mV | -0.16 | -0.22 | 0.22 | -0.28 |
| late_decision, early_decision | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| power_down_current | at most 1 uA | 0.780 | 0.044 | 0.117 | 0.093 |

No block stopped working and every run completed. ota1_gain now holds 66 dB at every crossing, and signoff/crossed.toml holds it in CI at ff_hot_low and ss_hot_bcs with both rail gains, which stay open with the locked corners' rail rows. ota2's high rail misses its 42 dB at the two hot crossings with 1.08 V, for the same lack of headroom as ota1's. startup_aid_off misses at ff_hot_low: xkickp, the 0.5 um / 0.5 um device that pulls vbp at start-up, leaks 5.44 nA out of vbp with its gate at 0 V at 85 C in the fast corner, 0.1 % of the core current. A stuck aid drives 14 to 20 uA, so the row still separates the two by three orders, but its 1 nA does not hold at this crossing. A longer kick device would cut the leakage and weaken the kick, and we list the miss in signoff/pending (crossed_sweep) without a change. power_down_current at ff_hot_low is 0.78 uA, under 1 uA where the first sweep gave 1.126 uA.

### Mismatch of the whole converter
`make mismatch` runs the convert deck at tt for five fixed mismatch seeds (`signoff sim signoff/addicyc.toml convert --corner tt --samples 5 -j 6`), with the kit's mismatch models and seeds 1 to 5, beside the nominal run, six runs at once on one thread each. It is not part of CI. The run on the tree of commit 89cee7b, whose circuits are those of 930b915 (schematic with the extracted s1_caps, compact logic), took 31.8 min of wall time and gave:

| run | dc_err_lsb | wake_err_lsb | power_uw | codes, wake-up first |
|---|---|---|---|---|
| nominal | 0.71 | 0.69 | 118.3 | 700, 2, 147, 293, 438, 584, 729, 876, 1022 |
| seed 1 | 0 | 0 | 113.9 | 701, 3, 148, 294, 439, 585, 730, 876, 1022 |
| seed 2 | 0 | 0 | 120.8 | 700, 2, 147, 293, 438, 584, 729, 875, 1021 |
| seed 3 | 0.57 | 0.69 | 119.9 | 700, 2, 147, 293, 439, 585, 730, 876, 1022 |
| seed 4 | 0 | 0 | 117.2 | 702, 4, 149, 295, 440, 586, 731, 877, 1023 |
| seed 5 | 0 | 0 | 120.5 | 701, 3, 148, 294, 439, 585, 730, 876, 1022 |

Every seed stays inside the 2 LSB of dc_inputs and wake_sample. The draws move the whole transfer by up to two codes (seed 4), which the endpoint fit takes out, and leave at most 0.69 LSB after it. Five draws show no outlier, and they are not a yield figure.

## CI

### pip refused to install the Python packages
In a fresh clone run with only the system's PATH, `.ci/run` stopped at `pip install numpy pytest` with "externally-managed-environment". The distribution's Python 3.13 refuses pip installs into its own site-packages. `.ci/run` now makes a virtual environment in build/venv, installs numpy and pytest there and puts it first on PATH, so the tests and the benches' post scripts use it. It installs python3-venv through apt when the venv module is missing.

## Open clean-up

The convert, settle and powerdown decks each carry the same co-simulation block for adc_ctrl (bridges, d_cosim instance and models). It should move into one included file once it is known that signoff substitutes `$ROOT` inside included files as it does in a deck. That change was not made here because it could not be rerun through every corner in this work.
