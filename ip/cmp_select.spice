* Comparator input select with matched signal and threshold holds
.subckt cmp_select in1 in2 thr sel1 sel1b sel2 sel2b track trackb sig ref vdd vss

* SIGNAL SIDE
* Small switches for small injection into the holds and the taps. About 18 kOhm
* at mid-scale at ss_cold: a full-scale step through 1 kOhm settles to 0.1 mV
* in 57 ns at the slow corners.
xsel1 in1 sig sel1 sel1b vdd vss tgate wn=0.5e-6 wp=0.5e-6 l=0.4e-6
xsel2 in2 sig sel2 sel2b vdd vss tgate wn=0.5e-6 wp=0.5e-6 l=0.4e-6
* 216 fF holds the regeneration kickback to 4.2 mV at ff_cold, the worst corner.
xholdsig sig vss cap_cmim w=12e-6 l=12e-6

* THRESHOLD SIDE
* The dummy is never on. It gives ref the second switch that sig has, so the
* strobe's kickback and the opening's injection land equally on both holds.
xtrack thr ref track trackb vdd vss tgate wn=0.5e-6 wp=0.5e-6 l=0.4e-6
xdummy thr ref vss vdd vdd vss tgate wn=0.5e-6 wp=0.5e-6 l=0.4e-6
xholdref ref vss cap_cmim w=12e-6 l=12e-6
.ends cmp_select
