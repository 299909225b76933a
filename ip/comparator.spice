* StrongARM comparator with SR latch and ready
.subckt comparator inp inn clk outp outn ready vdd vss

* INPUT PAIR
* Separate instances, so each draws its own mismatch. At L = 0.5 um the NMOS
* threshold at ss_cold is 0.35 V against 0.52 V at 0.13 um, and the current
* per width at the 0.4875 V tap is near its best over length. 0.75 um2 gives
* the pair 6.4 mV sigma and keeps its gate charge small against the holds.
xinp drainp inp tail vss sg13_lv_nmos w=1.5e-6 l=0.5e-6 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6
xinn drainn inn tail vss sg13_lv_nmos w=1.5e-6 l=0.5e-6 as=0.51e-12 ad=0.51e-12 ps=3.68e-6 pd=3.68e-6

* TAIL
* Minimum length with the full clock on its gate, wider than the pair.
xtail tail clk vss vss sg13_lv_nmos w=2e-6 l=0.13e-6 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

* CROSS-COUPLED PAIRS
* latchp falls when inp is above inn. L = 0.2 um lowers the threshold from
* the minimum-length value so regeneration starts early at ss_cold.
xlatchnp latchp latchn drainp vss sg13_lv_nmos w=1e-6 l=0.2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xlatchnn latchn latchp drainn vss sg13_lv_nmos w=1e-6 l=0.2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xlatchpp latchp latchn vdd vdd sg13_lv_pmos w=1e-6 l=0.2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=1e-6 l=0.2e-6 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* RESET
* Small, since they have a whole phase to precharge.
xresetlp latchp clk vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xresetln latchn clk vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xresetdp drainp clk vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xresetdn drainn clk vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

* SET AND RESET DRIVES
* Both latch nodes first fall together, to about 0.52 V at ss_cold, and only
* then part. A strong NMOS and a weak PMOS put these inverters' threshold at
* 0.38 to 0.44 V over the corners, so that common dip sets neither side of
* the SR latch and cannot glitch ready.
xsetpn setp latchp vss vss sg13_lv_nmos w=0.8e-6 l=0.3e-6 as=0.27e-12 ad=0.27e-12 ps=2.28e-6 pd=2.28e-6
xsetpp setp latchp vdd vdd sg13_lv_pmos w=0.22e-6 l=0.4e-6 as=0.075e-12 ad=0.075e-12 ps=1.12e-6 pd=1.12e-6
xsetnn setn latchn vss vss sg13_lv_nmos w=0.8e-6 l=0.3e-6 as=0.27e-12 ad=0.27e-12 ps=2.28e-6 pd=2.28e-6
xsetnp setn latchn vdd vdd sg13_lv_pmos w=0.22e-6 l=0.4e-6 as=0.075e-12 ad=0.075e-12 ps=1.12e-6 pd=1.12e-6

* SR LATCH
xlatchq outp setn outn vdd vss sg13g2_nor2_1
xlatchqb outn setp outp vdd vss sg13g2_nor2_1

* READY
* Ready needs a set input and the latch output that agrees with it, so it
* cannot rise before outp and outn show the new decision.
xagree agree_b setp outp setn outn vdd vss sg13g2_a22oi_1
xready ready agree_b vdd vss sg13g2_inv_1
.ends comparator
