* Whole converter: eight DC inputs, the first also the wake-up sample, from discharged nodes

* TIMING
* Clock edges start at t0 + n*tper. PD is released 5 ns before the third
* edge, so the first gated edge is that edge and the first sample is taken
* at the eighth, the earliest case (0.838 us after release).
.param tper = 166.6667n
.param t0 = 100n
.param trel = {t0 + 3*tper - 5n}
.param ts0 = {t0 + 8*tper}
.param tconv = {12*tper}
.param tstop = {ts0 + 7*tconv + 21*tper}

* INPUTS
* Eight DC inputs at code centres VRN + (k + 0.25) LSB, codes 2 to 1021.
* The first is also the wake-up sample. It lies inside the range, since an
* endpoint of the line would read no error.
* make convert-edges replaces this section with a second set of inputs.
.param lsb = {0.5/1024}
.param vk0 = {0.3 + 729.25*lsb}
.param vk1 = {0.3 + 2.25*lsb}
.param vk2 = {0.3 + 147.25*lsb}
.param vk3 = {0.3 + 293.25*lsb}
.param vk4 = {0.3 + 438.25*lsb}
.param vk5 = {0.3 + 584.25*lsb}
.param vk6 = {0.3 + 875.25*lsb}
.param vk7 = {0.3 + 1021.25*lsb}

* SUPPLY, REFERENCES, INPUT
vvdd vdd 0 {vdd}
vvrp vrp 0 0.8
rvrp vrp vrp_pin 100
vvrn vrn 0 0.3
rvrn vrn vrn_pin 100
vvcm vcm 0 0.55
rvcm vcm vcm_pin 100
* VIN steps half a conversion before each sampling edge.
vvin vin 0 pwl(0 {vk0}
+ {ts0+0.5*tconv} {vk0} {ts0+0.5*tconv+1n} {vk1}
+ {ts0+1.5*tconv} {vk1} {ts0+1.5*tconv+1n} {vk2}
+ {ts0+2.5*tconv} {vk2} {ts0+2.5*tconv+1n} {vk3}
+ {ts0+3.5*tconv} {vk3} {ts0+3.5*tconv+1n} {vk4}
+ {ts0+4.5*tconv} {vk4} {ts0+4.5*tconv+1n} {vk5}
+ {ts0+5.5*tconv} {vk5} {ts0+5.5*tconv+1n} {vk6}
+ {ts0+6.5*tconv} {vk6} {ts0+6.5*tconv+1n} {vk7})
rvin vin vin_pin 1k

* CONTROL PINS
* A straight 1 ns edge with a corner every 0.1 ns. Each corner is a breakpoint,
* so no time step spans the clock input's switching, because no shorter retry
* ever recovered from a failed 0.4 ns step there.
vclk clk_source 0 pwl(0 0 0.1n {0.1*vdd} 0.2n {0.2*vdd} 0.3n {0.3*vdd} 0.4n {0.4*vdd} 0.5n {0.5*vdd}
+ 0.6n {0.6*vdd} 0.7n {0.7*vdd} 0.8n {0.8*vdd} 0.9n {0.9*vdd} 1n {vdd} {0.5*tper} {vdd}
+ {0.5*tper+0.1n} {0.9*vdd} {0.5*tper+0.2n} {0.8*vdd} {0.5*tper+0.3n} {0.7*vdd} {0.5*tper+0.4n} {0.6*vdd}
+ {0.5*tper+0.5n} {0.5*vdd} {0.5*tper+0.6n} {0.4*vdd} {0.5*tper+0.7n} {0.3*vdd} {0.5*tper+0.8n} {0.2*vdd}
+ {0.5*tper+0.9n} {0.1*vdd} {0.5*tper+1n} 0 {tper} 0) r=0 td={t0}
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
* adc_ctrl runs in Icarus. Its 0.5 ns output delay stands for the
* flip-flops' clock-to-output, which must end inside the phase driver's
* blanking window and before its strobe.
aadc [gclk ctrl_rst_n en hi1 lo1 hi2 lo2]
+ [d_clk d_rst_n d_en d_hi1 d_lo1 d_hi2 d_lo2] to_logic
actl [d_clk d_rst_n d_en d_hi1 d_lo1 d_hi2 d_lo2]
+ [d_s1_samp d_s1_amp d_s1_fb d_s1_top d_s1_bot d_s1_cmp
+  d_s2_samp d_s2_amp d_s2_fb d_s2_top d_s2_bot d_s2_cmp
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ null controller
adac [d_s1_samp d_s1_amp d_s1_fb d_s1_top d_s1_bot d_s1_cmp
+  d_s2_samp d_s2_amp d_s2_fb d_s2_top d_s2_bot d_s2_cmp
+  d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ [s1_samp s1_amp s1_fb s1_top s1_bot s1_cmp s2_samp s2_amp s2_fb s2_top s2_bot s2_cmp
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"] delay=0.5n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.include ip/addicyc.spice
.include ip/stage1.spice
.include ip/stage2.spice
.include ip/phases.spice

* The event devices cut the truncation tolerance to 1 for the whole circuit.
* Keep it there: at 3 and 7 closed latches were seen to flip in one step.
* rshunt gives the floating inner nodes of off stacks a path to ground.
* 1 TOhm moves a held 150 fF node by less than 5 uV in a conversion.
* reltol = 1e-4, which the shorter decks use, takes this deck past an hour
* a corner.
* The step is held to 1 ns. Longer steps across the end of a phase gap,
* where every switch of the next phase closes at once, were seen to end
* in "timestep too small" at ss_cold.
* Trapezoidal integration with the KLU solver takes 18 % fewer Newton
* iterations than gear and stays closer to a reltol = 1e-4 run (design
* notes, "Compact phase driver and decode").
.option method=trap rshunt=1e12
.option klu
.csparam tstop = {tstop}

.control
save vdd pd vin vrp vrn vcm dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vvdd#branch vvrp#branch vvrn#branch vvcm#branch
tran 1n $&tstop 0 1n uic
let p_supply = -(v(vdd)*i(vvdd) + v(vrp)*i(vvrp) + v(vrn)*i(vvrn) + v(vcm)*i(vvcm))
set wr_singlescale
set wr_vecnames
wrdata convert.dat vdd pd dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vin vrp vrn p_supply
.endc
.end
