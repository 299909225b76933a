* Transmission gate. Sizes are set by each instance.
.subckt tgate a b en enb vdd vss wn=10u wp=10u l=0.4u
* Lengths near 0.4 um sit at the kit's lowest threshold, which keeps mid-scale
* conduction at ss_cold, 1.08 V (10 um / 0.4 um pair: about 0.9 kOhm at 0.55 V).
* Fingers of at most 2.5 um, because the kit's model conducts too little in a
* single wide finger (a 40 um PMOS finger gave three times the resistance).
.param ngn = {max(1, ceil(wn/2.5e-6 - 1e-3))}
.param ngp = {max(1, ceil(wp/2.5e-6 - 1e-3))}
XN a en b vss sg13_lv_nmos w={wn} l={l} ng={ngn} as={wn*0.34e-6/ngn*(floor(ngn/2)+1)} ad={wn*0.34e-6/ngn*ceil(ngn/2)}
+ ps={2*(wn/ngn+0.34e-6)*(floor(ngn/2)+1)} pd={2*(wn/ngn+0.34e-6)*ceil(ngn/2)}
XP a enb b vdd sg13_lv_pmos w={wp} l={l} ng={ngp} as={wp*0.34e-6/ngp*(floor(ngp/2)+1)} ad={wp*0.34e-6/ngp*ceil(ngp/2)}
+ ps={2*(wp/ngp+0.34e-6)*(floor(ngp/2)+1)} pd={2*(wp/ngp+0.34e-6)*ceil(ngp/2)}
.ends tgate
