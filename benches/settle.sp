* Stage-1 residue settling: A1 from the sampling level, F1, and A4 with stage 2

* TIMING
* The clock skips eleven edges after the edges that start A1, F1 and A4, so
* each of these phases lasts 2 us. The circuit cannot tell a stretched
* phase from a normal one during its first 150 ns. addicyc.settle takes the
* droop from the last 800 ns of each stretched phase, where every tail of the
* bias lines has decayed and only leakage is left, and compares the value at
* 150 ns with that line at the phase's start.
.param tper = 166.6667n
.param stretch = 12
.param t0 = 100n
.param trel = {t0 + tper - 5n}
.param ta1 = {t0 + 6*tper}
.param tf1 = {ta1 + stretch*tper}
.param ta2 = {tf1 + stretch*tper}
.param ta4 = {ta2 + 4*tper}
.param tstop = {ta4 + (stretch + 1)*tper}
.param skip_on = 30n
.param skip_off = {(stretch - 0.5)*tper + 10n}

* Full-scale input: d1 = +1 and every stage-1 residue between 0.17 and 0.24 V above VCM.
.param vinput = 0.795

* SUPPLY, REFERENCES, INPUT
vvdd vdd 0 {vdd}
vvrp vrp 0 0.8
rvrp vrp vrp_pin 100
vvrn vrn 0 0.3
rvrn vrn vrn_pin 100
vvcm vcm 0 0.55
rvcm vcm vcm_pin 100
vvin vin 0 {vinput}
rvin vin vin_pin 1k

* CONTROL PINS
vclkp clkp 0 pulse(0 {vdd} {t0} 1n 1n {0.5*tper-1n} {tper})
vskip skip 0 pwl(0 0
+ {ta1+skip_on} 0 {ta1+skip_on+1n} {vdd} {ta1+skip_off} {vdd} {ta1+skip_off+1n} 0
+ {tf1+skip_on} 0 {tf1+skip_on+1n} {vdd} {tf1+skip_off} {vdd} {tf1+skip_off+1n} 0
+ {ta4+skip_on} 0 {ta4+skip_on+1n} {vdd} {ta4+skip_off} {vdd} {ta4+skip_off+1n} 0)
bclk clk_source 0 v = v(clkp) * (1 - v(skip)/{vdd})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} {trel-1n} {vdd} {trel} 0)
rpd pd_source pd 50
vrst rst_n 0 {vdd}
ven en 0 {vdd}

* CONVERTER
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
.csparam tstop = {tstop}
.csparam ta1 = {ta1}
.csparam tf1 = {tf1}
.csparam ta2 = {ta2}
.csparam ta4 = {ta4}
.csparam tlong = {stretch*tper - 2n}
.csparam vinput = {vinput}

.control
save xadc.out1 vcm_pin
tran 1n $&tstop 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(xadc.out1) v(vcm_pin)
echo "ta1 $&ta1" > settle_times.txt
echo "tf1 $&tf1" >> settle_times.txt
echo "ta2 $&ta2" >> settle_times.txt
echo "ta4 $&ta4" >> settle_times.txt
echo "tlong $&tlong" >> settle_times.txt
echo "vinput $&vinput" >> settle_times.txt
.endc
.end
