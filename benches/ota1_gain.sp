Stage-1 OTA with its bias: open-loop DC gain and static error at three output levels

vdd vdd 0 {vdd}
vpd pd 0 0

* GAIN SETUP
* The inverting input is servoed through ideal buffers and a 1 MOhm, 1 F low
* pass, which sets the output level and leaves no loop gain above 1 uHz. At DC
* the servo holds OUT at the level, so the operating point gives the inverting
* input that holds it there.
.subckt gain_setup out inn vdd vss pd level=0.55
xbias pd vbn vbp vbcn vbcp vdd vss bias
vin inp vss dc 0.55 ac 1
xota inp inn out vbn vbp vbcn vbcp vdd vss ota1
esense sense vss out vss 1
rlow sense slow 1meg
clow slow vss 1
eservo servo vss slow vss 1
vlevel inn servo dc {0.55-level}
.ends gain_setup
xgain_low out_low inn_low vdd 0 pd gain_setup level=0.30
xgain_mid out_mid inn_mid vdd 0 pd gain_setup level=0.55
xgain_high out_high inn_high vdd 0 pd gain_setup level=0.80

.control
op
let static_lo_uv = abs(v(inn_low) - v(inn_mid))/1u
let static_hi_uv = abs(v(inn_high) - v(inn_mid))/1u
let level_lo = v(out_low)
let level_hi = v(out_high)
echo "output levels $&level_lo V and $&level_hi V"
* Static error: the move of the inverting input from its mid-scale value that holds OUT at each rail level.
echo "static_lo_uv = $&static_lo_uv"
echo "static_hi_uv = $&static_hi_uv"

ac lin 1 10 10
let gain_db = db(v(out_mid))
let gain_lo_db = db(v(out_low))
let gain_hi_db = db(v(out_high))
echo "gain_db = $&gain_db"
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
.endc
