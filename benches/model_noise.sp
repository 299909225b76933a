* Model characterisation: noise of ota1 in its sampling and amplification loops, and a check of rppd's noise

vdd vdd 0 {vdd}
vpd pd 0 0
vvcm vcm 0 0.55
vvrp vrp 0 0.8
vvrn vrn 0 0.3
von on 0 {vdd}
voff off 0 0

* SAMPLING LOOP
* X shorted to OUT, C1 and C2 on VIN through their switches. The held
* sample is the charge across the capacitors, so the output is the noise of
* C2's bottom plate against X.
vin in_source 0 dc 0.55 ac 1
rin in_source in_s 1k
xbias_s pd vbn_s vbp_s vbcn_s vbcp_s vdd 0 bias
xota_s vcm x_s out_s vbn_s vbp_s vbcn_s vbcp_s vdd 0 ota1
xcaps_s in_s out_s x_s vcm vrp vrn on off on off off on on off off on off on
+ off on off on off on off on vdd 0 s1_caps

* AMPLIFICATION LOOP
* C2 across the OTA, C1a on VRP and C1b on VRN. A noiseless 1 TOhm from X to
* OUT sets the operating point and nothing above 1 Hz.
vamp in_a 0 dc 0.55 ac 1
xbias_a pd vbn_a vbp_a vbcn_a vbcp_a vdd 0 bias
xota_a vcm x_a out_a vbn_a vbp_a vbcn_a vbcp_a vdd 0 ota1
xcaps_a in_a out_a x_a vcm vrp vrn off on on off off on off on on off off on
+ on off off on off on on off vdd 0 s1_caps
rdc x_a out_a 1e12 noisy=0
xwout out_a 0 cparasitic c=50e-15

* RPPD CHECK
* One ladder segment driven by a current: its output noise must be that of
* 4kTR, with R read from the same analysis.
ichk 0 r_check dc 0 ac 1
xrcheck r_check 0 0 rppd w=1e-6 l=92e-6

.control
* Plots noise1 to noise4 hold the two loops, noise5 the resistor.
noise v(xcaps_s.bot2, x_s) vin dec 20 1e4 1e10
noise v(out_a) vamp dec 20 1e4 1e10
noise v(r_check) ichk lin 1 1e3 1e3
let sample_v = noise2.onoise_total
let amp_v = noise4.onoise_total
let density = noise5.onoise_spectrum
let resistance = noise5.onoise_spectrum / noise5.inoise_spectrum
echo "noise sample $&sample_v"
echo "noise amp $&amp_v"
echo "noise rppd_density $&density"
echo "noise rppd_resistance $&resistance"
.endc
