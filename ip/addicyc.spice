* Addicyc analog top: both stages, references, bias and phase driver.
* The controller adc_ctrl attaches at the ports from gclk to lo2.
.subckt addicyc vdd vss vin vrp vrn vcm clk pd rst_n gclk ctrl_rst_n
+ s1_samp s1_amp s1_fb s1_top s1_bot s1_cmp s2_samp s2_amp s2_fb s2_top s2_bot s2_cmp hi1 lo1 hi2 lo2

* REFERENCES AND BIAS
* The feedback phase draws up to 1 pC from VCM. 10 pF on chip holds the
* step to 0.1 V and the 100 Ohm source restores it in about 10 ns. Each
* decoupler is four 2.5 pF units, inside the kit's size range, each behind
* about 40 Ohm of rppd. Without that resistance the 55 mOhm inside the kit's
* capacitor made the pin node so stiff that a run stopped at a reference
* switch edge (convert at ff_cold, node vrp_pin).
xrvcm1 vcm vcm_dec1 vss rppd w=5e-6 l=0.5e-6
xdvcm1 vcm_dec1 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvcm2 vcm vcm_dec2 vss rppd w=5e-6 l=0.5e-6
xdvcm2 vcm_dec2 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvcm3 vcm vcm_dec3 vss rppd w=5e-6 l=0.5e-6
xdvcm3 vcm_dec3 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvcm4 vcm vcm_dec4 vss rppd w=5e-6 l=0.5e-6
xdvcm4 vcm_dec4 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvrp1 vrp vrp_dec1 vss rppd w=5e-6 l=0.5e-6
xdvrp1 vrp_dec1 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvrp2 vrp vrp_dec2 vss rppd w=5e-6 l=0.5e-6
xdvrp2 vrp_dec2 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvrp3 vrp vrp_dec3 vss rppd w=5e-6 l=0.5e-6
xdvrp3 vrp_dec3 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvrp4 vrp vrp_dec4 vss rppd w=5e-6 l=0.5e-6
xdvrp4 vrp_dec4 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvrn1 vrn vrn_dec1 vss rppd w=5e-6 l=0.5e-6
xdvrn1 vrn_dec1 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvrn2 vrn vrn_dec2 vss rppd w=5e-6 l=0.5e-6
xdvrn2 vrn_dec2 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvrn3 vrn vrn_dec3 vss rppd w=5e-6 l=0.5e-6
xdvrn3 vrn_dec3 vss cap_cmim w=40.8e-6 l=40.8e-6
xrvrn4 vrn vrn_dec4 vss rppd w=5e-6 l=0.5e-6
xdvrn4 vrn_dec4 vss cap_cmim w=40.8e-6 l=40.8e-6
xladder vrp vrn pd vthp vthn vdd vss ladder
xbias pd vbn vbp vbcn vbcp vdd vss bias

* PHASE DRIVER
xphases clk pd rst_n s1_samp s1_amp s1_fb s1_top s1_bot s1_cmp s2_samp s2_amp s2_fb s2_top
+ s2_bot s2_cmp gclk ctrl_rst_n nbb tmo
+ s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb s1_bin s1_binb s1_bout s1_boutb s1_b1o s1_b1ob
+ s1_sel1 s1_sel1b s1_sel2 s1_sel2b s1_trk s1_trkb s1_cclk
+ s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb s2_bin s2_binb s2_bout s2_boutb s2_b1o s2_b1ob
+ s2_sel1 s2_sel1b s2_sel2 s2_sel2b s2_trk s2_trkb s2_cclk vdd vss phases

* STAGES
xs1 vin out1 vcm vrp vrn vthp vthn vbn vbp vbcn vbcp s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb
+ s1_bin s1_binb s1_bout s1_boutb s1_b1o s1_b1ob s1_sel1 s1_sel1b s1_sel2 s1_sel2b s1_trk s1_trkb
+ s1_cclk s1_amp s1_cmp nbb tmo hi1 lo1 vdd vss stage1
xs2 out1 out2 vcm vrp vrn vthp vthn vbn vbp vbcn vbcp s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb
+ s2_bin s2_binb s2_bout s2_boutb s2_b1o s2_b1ob s2_sel1 s2_sel1b s2_sel2 s2_sel2b s2_trk s2_trkb
+ s2_cclk s2_amp s2_cmp nbb tmo hi2 lo2 vdd vss stage2

* WIRE LOADS
xwvin vin vss cparasitic c=50e-15
xwbias vbn vss cparasitic c=30e-15
.ends addicyc
