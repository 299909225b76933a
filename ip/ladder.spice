* Threshold ladder from VRP to VRN
.subckt ladder vrp vrn pd vthp vthn vdd vss

* POWER-DOWN SWITCH
* Its body is tied to VRP, so it has no body effect.
xoff vrp pd top vrp sg13_lv_pmos w=20e-6 l=0.13e-6 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6

* SEGMENTS
* 8 x 23.5 kOhm takes 1.3 uW from 0.5 V. The area keeps the tap mismatch
* near 0.2 mV.
xr8 top n7 vss rppd w=1e-6 l=91e-6
xr7 n7 n6 vss rppd w=1e-6 l=92e-6
xr6 n6 vthp vss rppd w=1e-6 l=92e-6
xr5 vthp n4 vss rppd w=1e-6 l=92e-6
xr4 n4 vthn vss rppd w=1e-6 l=92e-6
xr3 vthn n2 vss rppd w=1e-6 l=92e-6
xr2 n2 n1 vss rppd w=1e-6 l=92e-6
xr1 n1 vrn vss rppd w=1e-6 l=92e-6

* TAP DECOUPLING
xcthp vthp vss cap_cmim w=19e-6 l=19e-6
xcthn vthn vss cap_cmim w=19e-6 l=19e-6
.ends ladder
