* Stage-1 capacitors C1a, C1b, C2 and their switches
.subckt s1_caps vin out x vcm vrp vrn sh shb tx txb tc tcb bin binb bout boutb b1o b1ob
+ a_p a_pb a_n a_nb b_n b_nb b_p b_pb vdd vss

* CAPACITORS
* Four 1 pF units, top plates (TopMetal1) on the summing side: C1a, C1b and C2 as two units.
xc1a top1 bot1a cap_cmim w=25.82e-6 l=25.82e-6
xc1b top1 bot1b cap_cmim w=25.82e-6 l=25.82e-6
xc2a x bot2 cap_cmim w=25.82e-6 l=25.82e-6
xc2b x bot2 cap_cmim w=25.82e-6 l=25.82e-6

* TOP-PLATE SWITCHES
* Small, because their injection is a fixed residue shift. Dummies, shorted
* and driven in antiphase, take back most of the channel charge. xshd is three
* quarters of xsh, since X takes more than half of xsh's charge: with a
* half-size dummy A1 ended 1.2 LSB high at ff_cold.
xsh x out sh shb vdd vss tgate wn=4e-6 wp=4e-6 l=0.4e-6
xshd x x shb sh vdd vss tgate wn=3e-6 wp=3e-6 l=0.4e-6
xtx top1 x tx txb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xtxd x x txb tx vdd vss tgate wn=5e-6 wp=5e-6 l=0.4e-6
xtc top1 vcm tc tcb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xtcd top1 top1 tcb tc vdd vss tgate wn=5e-6 wp=5e-6 l=0.4e-6

* C2 BOTTOM PLATE
xb2in vin bot2 bin binb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xb2out out bot2 bout boutb vdd vss tgate wn=20e-6 wp=20e-6 l=0.4e-6

* C1 BOTTOM PLATES
* Every switch in a C1 path is below 1 kOhm at the slow corners (10 um / 0.4 um).
xb1ain vin bot1a bin binb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xb1bin vin bot1b bin binb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xb1aout out bot1a b1o b1ob vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xb1bout out bot1b b1o b1ob vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xrap vrp bot1a a_p a_pb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xran vrn bot1a a_n a_nb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xrbn vrn bot1b b_n b_nb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
xrbp vrp bot1b b_p b_pb vdd vss tgate wn=10e-6 wp=10e-6 l=0.4e-6
.ends s1_caps
