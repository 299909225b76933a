Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it, working from the specification and the plan by hand. A second reading of the plan added cases 12 to 15. The first whole converter was then reviewed from its own benches and waveforms (cases 16 to 20), and the work that follows it was reviewed against the built converter (cases 21 to 25). The converter after its corners work was reviewed from its CI run, its waveforms and a DC sweep of ota1 (cases 26 to 35). Each row gives the failing case found, its severity, the fix, and the bench or test in this repository that covers it. A bench named here runs in ``signoff run signoff/addicyc.toml`` at every corner unless the row says otherwise. Figures are in the results table of the README and in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The C1 top plates returned to an internal bias node. At tt with VIN = 0.66 V, F1 drew 0.28 pC from a 25 kOhm, 10 pF node that was still 7.4 mV off at the end of A2, 7.6 LSB of INL.
     - high
     - Top plates and the OTA's positive input use the VCM pin, a bench reference with a 100 Ohm source, decoupled on chip by 10 pF.
     - convert (the real reference network at every corner); settle prints ``vcm_dip_mv`` during F1 and ``vcm_kick_uv`` 150 ns into A2.
   * - 2
     - A comparator's input moved before it had decided. With VIN = 0.63 V, d1 taken after the select moved to OUT1 gave code 511 instead of 676.
     - high
     - Each pair decides on a held input. The selects open with the top plates, the strobe follows three delay cells later, and the selects stay open until the pair is reset. Reference switches wait for done (both ready, or the timeout).
     - comparator (decision time at 1 mV on both taps); decode; settle and convert with the real comparators.
   * - 3
     - A minimum-length StrongARM pair at ss_cold integrated for about 300 ns at the 0.4875 V tap.
     - high
     - Input pair at L = 0.5 um, where the kit's NMOS threshold is lowest. Decision time is taken out of the settling budget.
     - comparator prints ``decision_hi_ns`` and ``decision_lo_ns`` at every corner.
   * - 4
     - Switch resistance was missing from the settling budget. At ss_hot two 10 kOhm switches pushed A1 to 255 ns.
     - high
     - Every switch in a C1 path is a 10 um / 0.4 um transmission gate, below 1 kOhm at the slow corners.
     - settle (A1 from the sampling level, F1, and A4 with stage 2, switches in place) at every corner.
   * - 5
     - The noise budget was optimistic: 168 uV at 85 C with C1 = 1 pF and a noise factor near 3.
     - medium
     - C1 = C2 = 2 pF, fixed by the error budget (``python3 -m addicyc.budget``).
     - tests/test_budget.py reproduces the plan's noise at 1 and 2 pF. The ``.noise`` estimate that feeds model_sndr comes with the model and is listed as pending.
   * - 6
     - The OTA had no headroom at the residue rails at ss, 1.08 V.
     - medium
     - Output stacks biased for the 0.30 to 0.80 V swing. ota1 prints the gain at 0.30 and 0.80 V.
     - ota1 (``gain_lo_db``, ``gain_hi_db``) at every corner; convert at every corner.
   * - 7
     - The first sample drifted to 1.0 to 1.33 us with an asynchronous release.
     - medium
     - A clock gate and a two-flop synchroniser in the phase driver. The controller samples at its fourth edge, 0.83 to 1.0 us after release for any clock phase.
     - convert (wake rows, earliest case); startup.
   * - 8
     - Power-down current left out the logic that runs in power-down.
     - medium
     - The kit clock gate stops the clock at the phase driver's input and the controller is held in reset.
     - powerdown, with the clock gate, synchroniser and phase driver as transistors and the bench clock running.
   * - 9
     - Redundancy closed only on the comparator target, and stage-2 injection was not counted.
     - medium
     - Comparator target 30 mV, half-size dummies on every top-plate switch, stage-2 top-plate switches at minimum size.
     - comparator (30 mismatch samples at every corner). The mismatch sample of the whole converter is listed as pending.
   * - 10
     - CI time rested on an unmeasured 6 minutes a corner.
     - medium
     - Four corners. The convert deck's run time is recorded in the design notes.
     - The CPU time of each bench in the signoff logs of every CI run.
   * - 11
     - Test inputs at k + 0.5 LSB sat 122 uV from the next code edge.
     - low
     - Inputs at VRN + (k + 0.25) LSB.
     - tests/test_convert.py (0 LSB on ideal codes, at most 1 LSB with 0.4 LSB added).
   * - 12
     - A comparator resolving after the 10 ns timeout gave the references one digit and the controller another (768 instead of 256).
     - high
     - decode holds each decision in a latch that is open only from the strobe to done, and both the reference gates and the controller read it.
     - decode bench, project rows late_decision and early_decision, at every corner.
   * - 13
     - Kickback on a floating comparator input could use up the redundancy, and a bench driving the input from a source would not see it.
     - high
     - cmp_select holds the signal and the threshold on equal capacitors through matched switches, so kickback is common-mode.
     - comparator, with cmp_select and the ladder in place (``offset_mv``, ``kickback_mv``).
   * - 14
     - Fixed residue shifts clipped full-scale inputs while the DC inputs stopped at code 1007.
     - medium
     - The outer DC inputs are codes 2 and 1021. The model must carry the shift without recentring its sine.
     - convert at every corner; the model's rule is in signoff/pending until the model is built.
   * - 15
     - The bias could stay at zero current when the supply rises with PD already low.
     - medium
     - The start-up aid acts whenever PD is low and the bias current is absent, not at a release edge.
     - startup prints ``ramp_settle_us`` for a 10 us supply ramp with PD low, held by the project row bias_ramp_startup.
   * - 16
     - An underdamped mode in the light configurations. At ff_cold OUT1 rings at 53 MHz with Q about 4.3 in A1, while the ota1 bench, which loads the OTA only as in A4 at mid-scale, reports 59.5 degrees.
     - high
     - Fixed. The mode came from the local loop of ota1's cascode mirror, through the 144 um2 gate of ncas1 on the sink node. ncas1 is now 18 um / 2 um at the same W/L, and a 1 pF unit on OUT1 holds the crossover near 20 MHz at ff_cold. The worst margin over every configuration is 60.4 degrees at ff_cold with a gain margin of 25.8 dB (design notes, "Stability in every configuration").
     - ota1 at every corner: every configuration the OTA sees with the real blocks as load, held by the project rows ota1_margin_every_phase, ota1_gain_margin, ota1_one_crossing and ota1_cascode_line. settle prints the ring's Q of each phase, held by residue_ring.
   * - 17
     - Hold droop counted as settling error. Gate tunnelling through the closed switches on X droops OUT1 by 0.37 mV/us at ff_cold, which carries 310 uV of the 397 uV that settle reports.
     - medium
     - Fixed in the bench. settle prints the droop of each phase and takes its error against a line fitted to the last 600 ns of the stretched phase, extrapolated to the phase's edge. The earlier design note that blamed the cascode gate lines is corrected.
     - settle at every corner (``err_uv``, ``droop_*_uv_per_us``), held by residue_settling; tests/test_settle.py checks the reading on waveforms with a known answer.
   * - 18
     - ota1 loses its gain at the residue rails at ss_hot (45.5 dB at 0.80 V output).
     - high
     - Not fixed. Three attempts (wider PMOS cascodes, longer sinks, smaller shift resistors) each bought rail gain with mid-scale gain or one rail with the other, and none reached 60 dB at 0.80 V at 1.08 V and 85 C with the mid-scale gain above its limit (design notes, "Gain at the residue rails"). Case 29 reads the loss as a cost in SNDR, and the model takes the static errors.
     - ota1 prints ``gain_lo_db`` and ``gain_hi_db`` at every corner, held by the project rows ota1_gain_low_rail and ota1_gain_high_rail, and signoff/crossed.toml holds them at ff_hot_low and ss_hot_bcs. All four rows stay in signoff/pending with their figures.
   * - 19
     - The convert deck ran through only on the inputs it was tuned with. With other DC inputs it stopped with "timestep too small" 0.3 ns into a clock edge, at tt as at ff_cold.
     - high
     - Fixed in the deck. Every collapse came 0.3 ns into a bench clock edge, where a failed 0.4 ns step left the kit's transistors at an iterate from which no shorter retry converged. The bench clock now has a breakpoint every 0.1 ns along each edge. The same failure then stopped ss_cold at the end of a gap, where the next phase's switches close, so the deck also holds its step to 1 ns (design notes, "The step collapsed 0.3 ns into a clock edge").
     - convert at every corner in CI. ``make convert-edges`` runs the deck on a second input set (codes beside both stage-1 thresholds and next to both rails), outside CI. Its runs at all four corners are recorded in the design notes.
   * - 20
     - The whole converter costs 40 minutes a corner on one thread, and a second whole-converter bench would double it.
     - high
     - Partly fixed. The phase driver, the switch drivers and the decode are compact static CMOS gates (808 to 638 transistors), and convert runs trap with KLU, each lever checked against a tight reference run of an excerpt (design notes, "Compact phase driver and decode"). The CI of 2507fc8, with ota1 and s1_caps extracted, took 26.4 to 30.3 min a convert corner against 12 in the plan.
     - The CPU time of each bench in the signoff logs of every CI run, and the run-time table of the design notes. The miss is listed as ci_budget in signoff/pending.
   * - 21
     - CI counts more whole-converter runs than planned, and the drawn core makes each dearer.
     - high
     - Partly fixed, with case 32. A budget for the whole of CI of 200 CPU minutes and 30 minutes of wall time on 8 cores, measured with ota1 and s1_caps drawn. ota1's extraction is simulated with its fingers merged, 0.85 % dearer than the schematic in convert.
     - ``.ci/run`` prints its CPU time. The figures of the final CI run are in the design notes, "Run time".
   * - 22
     - The stability exit test cannot see the ring. ``cross=1`` reads only the first 0 dB crossing.
     - high
     - Fixed. addicyc.loop reads every crossing, the margin at each, the gain margin and the loop-gain peak beyond twice the first crossing, and each loop has a second probe that breaks vbcn. settle prints the ring's Q from the transient. ota2's bench now builds every configuration of stage 2 with its real loads in the same way.
     - ota1 and ota2 at every corner, with the project rows named in case 16 and their ota2 counterparts; tests/test_loop.py checks the reading on loops with a known answer, a resonance past crossover among them.
   * - 23
     - The model needs parameters that its own bench never makes (the fixed shift, the droop and the slew rate).
     - high
     - Not fixed yet. The model bench runs its own stage-1 transient and a DC run of the ladder.
     - Comes with the model. model and agreement are listed in signoff/pending.
   * - 24
     - Two planted faults could not be caught as written.
     - medium
     - Fixed for the layout: one C2 unit's lead on C1a's bottom-plate track, which LVS sees. The model fault comes with the model.
     - The [[fault]] of signoff/s1_caps.toml (tests/faults/c2_unit_on_c1a.patch, build ``make layout``, caught by lvs). fault_model is listed in signoff/pending.
   * - 25
     - Drawing ota1 breaks the start-up bench, which probes a device inside ota1.
     - medium
     - Fixed. startup reads the current of each OTA's ground pin, which carries its tail and both mirror sinks, in place of a probe on ota1's tail device.
     - startup at every corner (bias_startup and bias_ramp_startup).
   * - 26
     - ota1 has no gain margin at ss_hot (66.997 dB against 66) and misses its locked row at ss_hot_bcs (65.88 dB), where the lower rppd raises the bias current by about 30 %.
     - high
     - Fixed. The PMOS cascodes are 108 um wide, at a lower density than the bias replica, so the folding sources leave their knee. ota1_gain is 67.93 dB at ss_hot and 66.95 dB at ss_hot_bcs on the extraction. The bias keeps its constant-gm core, since the kit's resistors all move the same way between corners (design notes, "Gain at mid-scale with margin").
     - ota1 (ota1_gain at every corner, extracted), signoff/ota1.toml (the gain of ota1 alone on its extraction) and signoff/crossed.toml (ota1_gain at ff_hot_low and ss_hot_bcs), all in CI.
   * - 27
     - The residue's slow tail comes from the shared bias lines. At ss_cold OUT1 undershoots by 410 uV at 90 ns and recovers with about 60 ns, leaving 158 uV at 150 ns.
     - high
     - Fixed. vbcn rose by 58 mV and vbcp by 5 mV in A1, and OUT1 followed vbcp. Decoupling slowed both the tail and the bias start-up (1.37 us with 2 pF a line), since the lines' resistance, not their capacitance, sets the recovery. Both cascode lines now run at twice the core current from half the shift resistance. A1 at ss_cold is 78.6 uV on the extracted core, where a 1.2 pF load unit on OUT1 also keeps the ring of A1 at ff_cold at Q 0.70 (design notes, "The slow tail of the residue" and "The settling reading and slow tails").
     - settle at every corner (residue_settling, err_uv of A1, F1 and A4), startup (bias_startup, bias_ramp_startup).
   * - 28
     - The settle bench's leak-free line can swallow a slow tail, which then reads as droop and passes.
     - medium
     - Fixed. The stretched phases last 2 us and the droop comes from their last 800 ns, where every tail of the bias lines has decayed. The old window of 400 to 1000 ns is printed beside it, so a tail shows as a difference between ``err_uv`` and ``err_short_fit_uv``.
     - settle at every corner; tests/test_settle.py holds a slow tail of known size in both signs and a phase too short for the late window.
   * - 29
     - The rail gain costs SNDR, not DC accuracy: holding OUT at 0.80 V takes 267 uV more at the inverting input than mid-scale at ss_hot.
     - medium
     - Fixed in the model. The model bench measures the static error of ota1 and ota2 at 0.30 V, VCM and 0.80 V at each corner, and every amplification of the model adds it at its output level. The rail rows stay open with three recorded attempts (case 18).
     - ota1 and benches/ota1_gain.sp print ``static_lo_uv`` and ``static_hi_uv`` at every corner (292 uV at 0.80 V at ss_hot on the extraction). model prints ``stage1_error_low_uv`` to ``stage2_error_high_uv`` at every corner, and model_sndr holds the SNDR that carries them.
   * - 30
     - A configuration in signoff/ that CI does not run: signoff/crossed.toml included the whole configuration and added four corners.
     - medium
     - Fixed. signoff/crossed.toml is a configuration of its own with ota1, its bias, the gain bench and the two crossed corners that carry rows. The sweep over all four crossings is sweeps/crossed.toml, run by ``make crossed-sweep``.
     - ``make test`` runs ``signoff run`` on every configuration in signoff/, crossed.toml among them. tests/test_make.py checks that each target that runs a bench builds what it needs.
   * - 31
     - The fixed residue shift clips the top of the range at ff_cold (1.33 LSB, the input at code 1021.25 reads 1023).
     - medium
     - Fixed. Most of the shift came from the sampling switch xsh at A1. Its dummy is now three quarters of its size, and shift_lsb is -0.45 at ss_cold and -0.19 at ff_cold on the extracted core (design notes, "Fixed residue shift").
     - settle prints ``shift_lsb`` at every corner; convert's codes next to the top of the range in ``make convert-edges``.
   * - 32
     - CI cannot finish in 120 minutes on a machine with 2 cores (232 CPU minutes, with more to come).
     - high
     - Partly fixed. The comparator search starts each halving at the operating point (about 15 s a sample against 33), the convert deck converts eight inputs with the wake-up sample as the first, the ota1 bench moves its probe drives with ``alter``, ota1's extraction is simulated with its fingers merged, the agreement is read inside convert, and the model bench's stage-1 deck runs with trapezoidal integration (design notes, "Run time").
     - ``.ci/run`` prints its CPU time. The CI of 7fa3ff3, with the model, logic and flow benches, the characterisation inside convert and all four faults, took 93.5 CPU minutes and 14.3 min of wall time, and the same work took 201.1 CPU minutes at 27efa64, so the budget is not held reliably and stays as ci_budget in signoff/pending, with each bench's minutes in the design notes, "Run time". The whole converter runs once a corner, the characterisation decks take 1.7 to 2.3 min a corner, and the model bench 1.5 to 2.0 min, so its fault costs about 7 CPU minutes.
   * - 33
     - A command bench loses what signoff does for a deck ($ROOT and the controller's .vvp), and a failed characterisation voids every figure of convert.
     - medium
     - Fixed. convert is a command bench (addicyc.convert_bench) whose cell list names every leaf block. It first runs the model bench's characterisation decks, which are about 1.5 min a corner and ran through at every corner, so a failed characterisation stops it before the long deck. It then runs benches/convert.sp with its settings unchanged, with the controller linked into its run folder and named by a relative path as signoff does for a deck.
     - convert at every corner (model_agreement from ``code_diff_lsb``, and the transistor rows as before); ``make convert-edges`` ran the second input set through the command at every corner; tests/test_convert_bench.py checks the deck's controller path and link.
   * - 34
     - The suggested start-up fault cannot be caught: a stuck aid lets the bias settle fast at several times its current.
     - medium
     - Fixed. The startup bench prints the aid's kick and precharge currents and each OTA's supply current at the end of both runs, held by startup_aid_off, ota1_supply_current and ota2_supply_current. The planted fault gives the vbn detector a load that never trips.
     - startup at every corner; the [[fault]] tests/faults/stuck_startup_aid.patch, which fails startup_aid_off at every corner.
   * - 35
     - The model would count the rail error twice, since a full-scale stage-1 run already holds the OTA's static error at 0.72 to 0.79 V.
     - medium
     - Fixed. The shifts come from a stage-1 run of VIN = VCM + Vref/3, whose residues stay within 83 mV of VCM, each less the ideal residue and the static error that the model adds at that level. The full-scale run gives only the slew rate, the time constant and the dead time.
     - model and convert at every corner; tests/test_model.py plants a shift and a rail error three times the measured one and fails if the shift does not come back, or if the static error is taken out twice.
   * - 36
     - The datasheet claimed start-up after any supply ramp and omitted adc_ctrl's output timing.
     - medium
     - Fixed. The datasheet and bias_ramp_startup name the 10 us ramp. The datasheet bounds adc_ctrl's outputs by the strobe delay.
     - startup (bias_ramp_startup), flow (logic_setup_slack).
