* Transmission gate. Sizes are set by each instance.
.subckt tgate a b en enb vdd vss wn=10u wp=10u l=0.4u
* Lengths near 0.4 um sit at the kit's lowest threshold, which keeps mid-scale
* conduction at ss_cold, 1.08 V (10 um / 0.4 um pair: about 0.9 kOhm at 0.55 V).
XN a en b vss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*wn+0.68e-6} pd={2*wn+0.68e-6}
XP a enb b vdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*wp+0.68e-6} pd={2*wp+0.68e-6}
.ends tgate
