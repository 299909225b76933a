* Stage-2 capacitors C3a, C3b, C4 and their switches
.subckt s2_caps vin out x vcm vrp vrn sh shb tx txb tc tcb bin binb bout boutb b1o b1ob
+ a_p a_pb a_n a_nb b_n b_nb b_p b_pb vdd vss

* CAPACITORS
* Units of 62.5 fF, 1/16 of stage 1: C3a, C3b, and C4 as two units.
xc3a top1 bot1a cap_cmim w=6.455e-6 l=6.455e-6
xc3b top1 bot1b cap_cmim w=6.455e-6 l=6.455e-6
xc4a x bot2 cap_cmim w=6.455e-6 l=6.455e-6
xc4b x bot2 cap_cmim w=6.455e-6 l=6.455e-6

* TOP-PLATE SWITCHES
* Minimum useful size: injection lands on 125 fF here, sixteen times less
* capacitance than in stage 1 for the same charge.
xsh x out sh shb vdd vss tgate wn=0.5e-6 wp=0.5e-6 l=0.4e-6
xshd x x shb sh vdd vss tgate wn=0.25e-6 wp=0.25e-6 l=0.4e-6
xtx top1 x tx txb vdd vss tgate wn=1e-6 wp=1e-6 l=0.4e-6
xtxd x x txb tx vdd vss tgate wn=0.5e-6 wp=0.5e-6 l=0.4e-6
xtc top1 vcm tc tcb vdd vss tgate wn=1e-6 wp=1e-6 l=0.4e-6
xtcd top1 top1 tcb tc vdd vss tgate wn=0.5e-6 wp=0.5e-6 l=0.4e-6

* C4 BOTTOM PLATE
xb2in vin bot2 bin binb vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6
xb2out out bot2 bout boutb vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6

* C3 BOTTOM PLATES
* 2 um / 0.4 um gives under 5 kOhm at the slow corners, 0.3 ns on 62.5 fF.
xb1ain vin bot1a bin binb vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6
xb1bin vin bot1b bin binb vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6
xb1aout out bot1a b1o b1ob vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6
xb1bout out bot1b b1o b1ob vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6
xrap vrp bot1a a_p a_pb vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6
xran vrn bot1a a_n a_nb vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6
xrbn vrn bot1b b_n b_nb vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6
xrbp vrp bot1b b_p b_pb vdd vss tgate wn=2e-6 wp=2e-6 l=0.4e-6

* WIRE LOADS
xwx x vss cparasitic c=5e-15
xwt top1 vss cparasitic c=5e-15
xwb2 bot2 vss cparasitic c=5e-15
xwb1a bot1a vss cparasitic c=5e-15
xwb1b bot1b vss cparasitic c=5e-15
.ends s2_caps
