* Threshold ladder from VRP to VRN
.subckt ladder vrp vrn pd vthp vthn vdd vss

* POWER-DOWN SWITCH
* Its body is tied to VRP, so it has no body effect. Eight fingers, since one
* finger this wide conducts far less than its width suggests. 70 to 130 Ohm
* over the corners lowers the taps by at most 0.2 mV.
xoff vrp pd top vrp sg13_lv_pmos w=40e-6 l=0.13e-6 ng=8 as=9.1e-12 ad=7.6e-12 ps=53.6e-6 pd=43e-6

* SEGMENTS
* 8 x 23.5 kOhm takes 1.3 uW from 0.5 V. 92 um2 each keeps the tap mismatch
* near 0.2 mV sigma.
xr8 top n7 vss rppd w=1e-6 l=92e-6
xr7 n7 n6 vss rppd w=1e-6 l=92e-6
xr6 n6 vthp vss rppd w=1e-6 l=92e-6
xr5 vthp n4 vss rppd w=1e-6 l=92e-6
xr4 n4 vthn vss rppd w=1e-6 l=92e-6
xr3 vthn n2 vss rppd w=1e-6 l=92e-6
xr2 n2 n1 vss rppd w=1e-6 l=92e-6
xr1 n1 vrn vss rppd w=1e-6 l=92e-6

* TAP DECOUPLING
* 0.54 pF each. Both taps move together through 3 x 23.5 kOhm, which gives
* 0.42 us to 0.1 mV from discharged nodes at the slow corners. More capacitance
* would miss the 0.5 us wake-up budget.
xcthp vthp vss cap_cmim w=19e-6 l=19e-6
xcthn vthn vss cap_cmim w=19e-6 l=19e-6
.ends ladder
