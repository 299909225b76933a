* Model characterisation at DC: both OTAs on one bias at three output levels, and the ladder taps

vdd vdd 0 {vdd}
vpd pd 0 0

* OTA SERVOS
* Each inverting input is servoed through ideal buffers and a 1 MOhm, 1 F low
* pass, as in the ota1_gain bench, so the operating point gives the input
* that holds OUT at the level. Both OTAs share one bias, as in the converter.
.subckt servo_pair out1 inn1 out2 inn2 vdd vss pd level=0.55
xbias pd vbn vbp vbcn vbcp vdd vss bias
vcm inp vss dc 0.55
xota1 inp inn1 out1 vbn vbp vbcn vbcp vdd vss ota1
esense1 sense1 vss out1 vss 1
rlow1 sense1 slow1 1meg
clow1 slow1 vss 1
eservo1 servo1 vss slow1 vss 1
vlevel1 inn1 servo1 dc {0.55-level}
xota2 inp inn2 out2 vbn vbp vbcn vbcp vdd vss ota2
esense2 sense2 vss out2 vss 1
rlow2 sense2 slow2 1meg
clow2 slow2 vss 1
eservo2 servo2 vss slow2 vss 1
vlevel2 inn2 servo2 dc {0.55-level}
.ends servo_pair
xlow out1_low inn1_low out2_low inn2_low vdd 0 pd servo_pair level=0.30
xmid out1_mid inn1_mid out2_mid inn2_mid vdd 0 pd servo_pair level=0.55
xhigh out1_high inn1_high out2_high inn2_high vdd 0 pd servo_pair level=0.80

* LADDER
* Its 2.7 uA through the 100 Ohm sources narrows the references at the pins by 0.5 mV.
vvrp vrp 0 0.8
rvrp vrp vrp_pin 100
vvrn vrn 0 0.3
rvrn vrn vrn_pin 100
xladder vrp_pin vrn_pin pd vthp vthn vdd 0 ladder

.control
op
* Error: X - VCM that holds OUT at each level.
let e1_low = v(inn1_low) - 0.55
let e1_mid = v(inn1_mid) - 0.55
let e1_high = v(inn1_high) - 0.55
let e2_low = v(inn2_low) - 0.55
let e2_mid = v(inn2_mid) - 0.55
let e2_high = v(inn2_high) - 0.55
let o1_low = v(out1_low)
let o1_high = v(out1_high)
let o2_low = v(out2_low)
let o2_high = v(out2_high)
let taps_p = v(vthp)
let taps_n = v(vthn)
let reference_p = v(vrp_pin)
let reference_n = v(vrn_pin)
echo "param stage1.error_low $&e1_low"
echo "param stage1.error_mid $&e1_mid"
echo "param stage1.error_high $&e1_high"
echo "param stage2.error_low $&e2_low"
echo "param stage2.error_mid $&e2_mid"
echo "param stage2.error_high $&e2_high"
echo "param vthp $&taps_p"
echo "param vthn $&taps_n"
echo "param vrp $&reference_p"
echo "param vrn $&reference_n"
echo "level stage1.low $&o1_low"
echo "level stage1.high $&o1_high"
echo "level stage2.low $&o2_low"
echo "level stage2.high $&o2_high"
.endc
