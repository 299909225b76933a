* Power-down supply current with the bench clock running

* PD is high from the start. The average is taken over twelve clock
* periods after the discharged nodes have charged up.
.param tper = 166.6667n
.param tstart = 1u
.param tstop = {tstart + 12*tper}

vvdd vdd 0 {vdd}
vvrp vrp 0 0.8
rvrp vrp vrp_pin 100
vvrn vrn 0 0.3
rvrn vrn vrn_pin 100
vvcm vcm 0 0.55
rvcm vcm vcm_pin 100
vvin vin 0 0.55
rvin vin vin_pin 1k
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n {0.5*tper-1n} {tper})
rclk clk_source clk 50
vpd pd 0 {vdd}
vrst rst_n 0 {vdd}
ven en 0 {vdd}

xadc vdd 0 vin_pin vrp_pin vrn_pin vcm_pin clk pd rst_n gclk ctrl_rst_n
+ s1_samp s1_amp s1_fb s1_top s1_bot s1_cmp s2_samp s2_amp s2_fb s2_top s2_bot s2_cmp
+ hi1 lo1 hi2 lo2 addicyc

* CONTROLLER
aadc [gclk ctrl_rst_n en hi1 lo1 hi2 lo2]
+ [d_clk d_rst_n d_en d_hi1 d_lo1 d_hi2 d_lo2] to_logic
actl [d_clk d_rst_n d_en d_hi1 d_lo1 d_hi2 d_lo2]
+ [d_s1_samp d_s1_amp d_s1_fb d_s1_top d_s1_bot d_s1_cmp
+  d_s2_samp d_s2_amp d_s2_fb d_s2_top d_s2_bot d_s2_cmp
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ null controller
adac [d_s1_samp d_s1_amp d_s1_fb d_s1_top d_s1_bot d_s1_cmp
+  d_s2_samp d_s2_amp d_s2_fb d_s2_top d_s2_bot d_s2_cmp]
+ [s1_samp s1_amp s1_fb s1_top s1_bot s1_cmp s2_samp s2_amp s2_fb s2_top s2_bot s2_cmp] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"] delay=0.5n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.include ip/addicyc.spice
.include ip/stage1.spice
.include ip/stage2.spice
.include ip/phases.spice

* The event devices cut the truncation tolerance to 1 for the whole circuit.
* Keep it there: at 3 and 7 closed latches were seen to flip in one step.
* The step collapsed at clock edges with the default reltol, with or
* without rshunt. rshunt gives the floating inner nodes of off stacks a
* path to ground, and 1 TOhm moves a held 150 fF node by less than 5 uV in
* a conversion.
.option method=gear reltol=1e-4 rshunt=1e12
.csparam tstart = {tstart}
.csparam tstop = {tstop}

.control
save vvdd#branch vvrp#branch vvrn#branch vvcm#branch
tran 1n $&tstop 0 5n uic
meas tran idd avg i(vvdd) from=$&tstart to=$&tstop
let iref_total = i(vvrp) + i(vvrn) + i(vvcm)
meas tran iref avg iref_total from=$&tstart to=$&tstop
let idd_ua = -1e6*idd
let iref_ua = 1e6*abs(iref)
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
