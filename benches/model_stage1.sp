* Model characterisation: stage 1 with its switch drivers, one conversion near mid-scale with a stretched F1, then a full-scale A1

* The drivers' inputs, the reference gates and VIN's timing come from
* stimulus.sp, which the model bench writes into the run folder from the
* conversion sequence.
.include stimulus.sp

vdd vdd 0 {vdd}
vpd pd 0 0
vvin vin_source 0 pwl(0 {vin_mid} {t_full} {vin_mid} {t_full + 1n} {vin_full})
rvin vin_source vin 1k

* REFERENCES
* 100 Ohm sources and the converter's on-chip decoupling, four 2.5 pF units
* behind 40 Ohm each, drawn here as one unit of four times the size.
vvrp vrp_source 0 0.8
rvrp vrp_source vrp 100
xrvrp vrp vrp_dec 0 rppd w=20e-6 l=0.5e-6
xdvrp vrp_dec 0 cap_cmim w=81.6e-6 l=81.6e-6
vvrn vrn_source 0 0.3
rvrn vrn_source vrn 100
xrvrn vrn vrn_dec 0 rppd w=20e-6 l=0.5e-6
xdvrn vrn_dec 0 cap_cmim w=81.6e-6 l=81.6e-6
vvcm vcm_source 0 0.55
rvcm vcm_source vcm 100
xrvcm vcm vcm_dec 0 rppd w=20e-6 l=0.5e-6
xdvcm vcm_dec 0 cap_cmim w=81.6e-6 l=81.6e-6
xladder vrp vrn pd vthp vthn vdd 0 ladder

* SWITCH DRIVERS
xdrive1 s1_samp s1_fb s1_top s1_bot s1_cmp nbt bt nbb strobe_ok s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb
+ s1_bin s1_binb s1_bout s1_boutb s1_b1o s1_b1ob s1_sel1 s1_sel1b s1_sel2 s1_sel2b s1_trk s1_trkb s1_cclk
+ vdd 0 drive
xdrive2 s2_samp s2_fb s2_top s2_bot s2_cmp nbt bt nbb strobe_ok s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb
+ s2_bin s2_binb s2_bout s2_boutb s2_b1o s2_b1ob s2_sel1 s2_sel1b s2_sel2 s2_sel2b s2_trk s2_trkb s2_cclk
+ vdd 0 drive

* STAGE 1
xbias pd vbn vbp vbcn vbcp vdd 0 bias
xota1 vcm x1 out1 vbn vbp vbcn vbcp vdd 0 ota1
xcaps1 vin out1 x1 vcm vrp vrn s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb s1_bin s1_binb s1_bout s1_boutb
+ s1_b1o s1_b1ob s1_a_p s1_a_pb s1_a_n s1_a_nb s1_b_n s1_b_nb s1_b_p s1_b_pb vdd 0 s1_caps
xwout1 out1 0 cparasitic c=50e-15

* STAGE 2 AS THE LOAD OF A4
xota2 vcm x2 out2 vbn vbp vbcn vbcp vdd 0 ota2
xcaps2 out1 out2 x2 vcm vrp vrn s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb s2_bin s2_binb s2_bout s2_boutb
+ s2_b1o s2_b1ob s2_a_p s2_a_pb s2_a_n s2_a_nb s2_b_n s2_b_nb s2_b_p s2_b_pb vdd 0 s2_caps
xwout2 out2 0 cparasitic c=30e-15

* rshunt gives the floating inner nodes of open switches a path to ground,
* as in the settle deck. Trapezoidal integration took 14 % less time than
* gear at tt and came closer to a reltol = 1e-5 run: 13 against 24 uV in the
* shift of the later amplifications, 3 against 5 uV in A1's.
.option reltol=1e-4 rshunt=1e12 method=trap

.control
save out1
tran 0.5n $&t_stop 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata stage1.dat v(out1)
.endc
