# Design notes

These notes keep each design failure met while building Addicyc, with its cause and fix, and the recorded attempts on any limit still missed. Figures name the bench and the view they come from. Every figure here is from the schematic view unless it says otherwise.

## Simulation set-up

### The whole-converter deck ran for hours
The first convert deck asked for `tran 0.2n`. ngspice caps the internal step at the print step when no maximum is given, so the run took a step of 0.2 ns or less for 21 us. The XSPICE bridges and the co-simulated controller also make ngspice cut the truncation tolerance to 1 for the whole circuit. A 2 us excerpt took 166 s. We now give a print step of 1 ns with a maximum of 5 ns, and `.option xtrtol=7` keeps the usual truncation tolerance. The same excerpt then took 92 s.

### A controller can be co-simulated once in a process
Icarus cannot be started twice in one ngspice process ("This VVP simulation has already run and can not be reused"). A second `tran` after `reset`, or a second d_cosim instance, gets a controller with no ports. The settle bench therefore takes its settled reference from one run: the clock skips five edges after the edges that start A1, F1 and A4, and the end of each stretched phase gives the value the 150 ns point is compared with. Decks keep their analysis inside `.control` (lengths come in through `.csparam`), because a `.tran` card in a batch deck is run a second time after the control section.

### Decision flip-flops replaced by latches
The first decode used three kit flip-flops a stage. The digital cells were 69 % of the 922 transistors, and each Newton iteration cost about 7 ms. Each decision is now held by a kit latch (sg13g2_dlhq_1) that is open from the strobe until done, which removes 120 transistors and the reset pulse the flip-flops needed.
