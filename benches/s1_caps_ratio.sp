Stage-1 capacitor ratio C2 / (C1a + C1b) in the amplification phase

* X is held as the OTA's virtual ground, and TX joins the C1 top plates to it.
* An AC step on OUT reaches X through C2 alone (BOUT closed), one on VRP through
* C1a and C1b (A_P and B_P closed), so the two charges at X give the ratio with
* every wire capacitance between the driven nodes and the summing node.
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vx x 0 0.55
vout out 0 dc 0.55 ac 1
vrp vrp 0 dc 0.8 ac 0
vrn vrn 0 0.3
vin vin 0 0.55
vcm vcm 0 0.55

* SWITCHES
* closed: tx, bout, a_p, b_p; open: sh, tc, bin, b1o, a_n, b_n
xdut vin out x vcm vrp vrn off on on off off on off on on off off on
+ on off off on off on on off vdd 0 s1_caps

.control
* 100 kHz keeps the 1 kOhm switches' phase error near 1e-3 of a 1.6 MOhm reactance
ac lin 1 100k 100k
alter @vout[acmag] = 0
alter @vrp[acmag] = 1
ac lin 1 100k 100k
let c2 = imag(ac1.i(vx))/(2*pi*100e3)
let c1 = imag(ac2.i(vx))/(2*pi*100e3)
let c2_pf = c2*1e12
let c1_pf = c1*1e12
if c1_pf > 0.5 & c2_pf > 0.5
  let ratio = c2_pf/c1_pf
  echo "c2_to_c1 = $&ratio"
  echo "c2_pf = $&c2_pf"
  echo "c1_pf = $&c1_pf"
end
.endc
.end
