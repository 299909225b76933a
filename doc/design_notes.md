# Design notes

These notes keep each design failure met while building Addicyc, with its cause and fix, and the recorded attempts on any limit still missed. Figures name the bench and the view they come from. Every figure here is from the schematic view unless it says otherwise.

## Run time

The convert deck runs 21 us of the whole converter, 922 transistors at first and about 860 now, with the controller co-simulated. At tt it took 39.5 min on one thread while eight other ngspice runs shared the 8 cores. In the CI run the four corners took about 40 min each in parallel, and the whole `signoff run` took 41 min of wall time (the spec check 2450 s). The plan allowed 10 min a corner. Most of the time goes into the kit's digital cells (about two thirds of the devices) and into the truncation tolerance of 1 that the event devices force.

## Simulation set-up

### The whole-converter deck ran for hours
The first convert deck asked for `tran 0.2n`. ngspice caps the internal step at the print step when no maximum is given, so the run took a step of 0.2 ns or less for 21 us. The XSPICE bridges and the co-simulated controller also make ngspice cut the truncation tolerance to 1 for the whole circuit. A 2 us excerpt took 166 s. We now give a print step of 1 ns with a maximum of 5 ns, and `.option xtrtol=7` keeps the usual truncation tolerance. The same excerpt then took 92 s, but see the next note.

### Closed latches flipped in one time step
With the truncation tolerance at 7, and again at 3, the settle bench showed a kit latch (sg13g2_dlhq_1) and a comparator's SR latch change state in a single 0.3 to 0.6 ns step while their gates were closed, at moments when a nearby RC delay switched. The residue then ran to the rail. The same deck with the tolerance at 1 (ngspice's own choice with event devices) or at 3 with reltol = 1e-4 kept every decision and agreed to 0.1 mV. We keep the tolerance at 1. The settle bench takes 3.9 min at tt with it, against 3.5 min at 3.

### A controller can be co-simulated once in a process
Icarus cannot be started twice in one ngspice process ("This VVP simulation has already run and can not be reused"). A second `tran` after `reset`, or a second d_cosim instance, gets a controller with no ports. The settle bench therefore takes its settled reference from one run: the clock skips five edges after the edges that start A1, F1 and A4, and the end of each stretched phase gives the value the 150 ns point is compared with. Decks keep their analysis inside `.control` (lengths come in through `.csparam`), because a `.tran` card in a batch deck is run a second time after the control section.

### Decision flip-flops replaced by latches
The first decode used three kit flip-flops a stage. The digital cells were 69 % of the 922 transistors, and each Newton iteration cost about 7 ms. Each decision is now held by a kit latch (sg13g2_dlhq_1) that is open from the strobe until done, which removes 120 transistors and the reset pulse the flip-flops needed.

### The step collapsed at a clock edge
With the tolerance at 1 the settle bench stopped at 2.1003 us and the convert deck once at 1.6003 us, both 0.3 ns into an A1-to-F1 clock edge, with "timestep too small" and no node named. The circuit had many inner nodes of off transistor stacks with no DC path. `rshunt=1e12` (1 TOhm from every node to ground) and a 0.5 ns maximum step each let the same deck run through. rshunt alone did not last: the settle bench at ff_cold then stopped the same way at 4.8503 us. The settle and powerdown decks now run with reltol = 1e-4 as well as rshunt, which costs about a third more time (settle at tt, 3.9 to 5.2 min). The convert deck cannot: at reltol = 1e-4 all four corners ran past 60 min. It keeps the default reltol with rshunt, and its clock and PD now come through 50 Ohm, as a bench source should. rshunt moves a held 150 fF comparator input by less than 5 uV over a conversion and the X node by far less.

### A reference pin stopped the run at ff_cold
The convert deck at ff_cold stopped at 3.6003 us with "timestep too small" and named the node vrp_pin. The reference switches open about 0.3 ns after a clock edge, and each 2.5 pF decoupling unit on VRP has only the 55 mOhm inside the kit's capacitor in series, a time constant of 0.14 ps. The comparator bench had met the same failure at vrp with 10 pF there. Each decoupling unit now sits behind about 40 Ohm of rppd, which leaves a 0.1 ns time constant and the 1 pC feedback charge no slower to supply. The run at ff_cold then went on to 6.8503 us and stopped the same way, 0.3 ns into a clock edge, with no node named. The convert rows therefore have no figure at ff_cold, and they stay in signoff/pending until the deck runs through there. reltol = 1e-4 would probably carry it (it carried the settle bench at every corner) but takes the deck past an hour a corner, and a 0.5 ns maximum step is the other candidate.

## Phase driver and decode

### A strobe reopened at the end of each decision phase
The first phase driver strobed two delay cells (0.8 ns at tt, about 0.55 ns at ff_cold) after the edge, while the co-simulated controller moved its outputs 1 ns after the edge. At the end of a decision phase the strobe enable was therefore still high when the strobe window reopened. The pair was strobed again for a few hundred ps, the decision latches opened on a reset comparator, and A4's second phase lost d4 (OUT1 went from 0.737 V to 0.986 V in the settle bench). The strobe now comes three delay cells after the edge (1.2 ns at tt, 0.8 ns at ff_cold), and the benches give the controller a clock-to-output of 0.5 ns. This is a timing requirement on the controller, whose flow must keep its clock-to-output below the phase driver's three delay cells.

### The decision timeout was 12.8 ns
With 120 kOhm and 130 fF the timeout came 12.8 ns after the strobe at tt. The capacitor is now 100 fF. The decode bench measures 8.9 ns at tt, 10.8 ns at ss_hot, 11.3 ns at ss_cold and 7.3 ns at ff_cold from the strobe to done.

## Stage 1

### Fixed residue shift
The settle bench drives VIN 245 mV above VCM, so every stage-1 decision is +1 and the ideal A4 residue is 16 (VIN - VCM) - 15 Vref = 170 mV. With single-finger 10 um transmission gates on the top plates, A4 ended 17.4 mV high, which is 2.2 LSB at the input. Each amplification after A1 added about 2.1 mV, A1 only 0.3 mV. The kit's model gives a single wide finger too little conduction and too much channel charge, so the transmission gates are now split into fingers of at most 2.5 um. A4 then ends 9.3 mV high, 1.2 LSB at the input (settle at tt, ``shift_lsb``), which is about the 1 LSB that the redundancy budget allows for all fixed shifts together. We also tried PMOS 1.5 times wider than NMOS on the top-plate switches, to balance their channel charge at VCM. The shift grew to 1.8 LSB, so that change was not kept.

### Residue settling at ff_cold
After the transmission gates were split into fingers, the settle bench misses the 300 uV limit at ff_cold: A1 is 397 uV from its settled value 150 ns after the edge (A4 319 uV, F1 102 uV). The other corners are far inside (tt 34 uV, ss_hot 69 uV, ss_cold 44 uV). The error is a slow tail, not slewing. During the A1 step the folding nodes of ota1 swing and kick its cascode gate lines, which the bias drives from about 40 kOhm and which recover with a time constant of 60 to 70 ns. ff_cold has the least phase margin (59.5 deg) and the largest kick. Decoupling the gate lines at the OTA would not help at 150 ns, because a smaller kick then recovers more slowly. The fix to try is a lower source impedance for vbcp and vbcn, for example replica branches at twice the current, which costs about 8 uW and must keep bias_startup within 0.5 us. The row stays in signoff/pending with its figure until then. No attempt at this fix has been recorded yet.

## Open clean-up

The convert, settle and powerdown decks each carry the same co-simulation block for adc_ctrl (bridges, d_cosim instance and models). It should move into one included file once it is known that signoff substitutes `$ROOT` inside included files as it does in a deck. That change was not made here because it could not be rerun through every corner in this work.
