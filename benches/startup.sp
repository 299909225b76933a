Bias start-up from discharged nodes, OTAs in unity gain

.option method=gear reltol=1e-4
.param ramp=0 release=1u
.param vdd_start={ramp > 0.5 ? 0 : vdd}
.param pd_start={ramp > 0.5 ? 0 : vdd}

* SUPPLY AND POWER-DOWN
* First run: supply up from t = 0, power-down held, released by a 1 ns edge.
* Second run: supply ramps from 0 in 10 us with power-down low throughout.
vsupply vdd 0 pwl(0 {vdd_start} 10u {vdd})
vpd pd 0 pwl(0 {pd_start} {release} {pd_start} {release+1n} 0)

* REFERENCES
vcm_src cm_src 0 0.55
rcm cm_src cm 100
xcm_dec cm 0 cap_cmim w=81.6u l=81.6u
vin_src in_src 0 0.55
rin in_src in 1k

* BLOCKS, EACH FED THROUGH ITS OWN 0 V SENSE SOURCE
* The OTAs' ground pins carry the tail and both mirror sinks. They stand for
* the tail currents, since a drawn OTA's devices are renamed and split.
* Each OTA sits in unity gain as in its sampling phase: ota1 with C1a, C1b and C2
* (4 pF) from X to the input, ota2 with C3a, C3b and C4 from X2 to OUT1.
vbias_sense vdd vdd_bias 0
xbias pd vbn vbp vbcn vbcp vdd_bias 0 bias
vota1_sense vdd vdd_ota1 0
vota1_ground vss_ota1 0 0
xota1 cm x1 out1 vbn vbp vbcn vbcp vdd_ota1 vss_ota1 ota1
xshort1 x1 out1 vdd 0 vdd 0 tgate wn=10u wp=10u l=0.4u
xsample1 x1 in cap_cmim w=51.6u l=51.6u
xwire1x x1 0 cparasitic c=20f
xwire1 out1 0 cparasitic c=50f
xq1 out1 q1 vdd 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xcq1 q1 0 cap_cmim w=8.87u l=8.87u
vota2_sense vdd vdd_ota2 0
vota2_ground vss_ota2 0 0
xota2 cm x2 out2 vbn vbp vbcn vbcp vdd_ota2 vss_ota2 ota2
xshort2 x2 out2 vdd 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xsample2 x2 bottom2 cap_cmim w=12.9u l=12.9u
xs2 bottom2 out1 vdd 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xwire2 out2 0 cparasitic c=30f

.save v(vdd) i(vbias_sense) i(vota1_sense) i(vota2_sense)
.save @n.xbias.xcore1.nsg13_lv_nmos[ids] @n.xbias.xcore2.nsg13_lv_nmos[ids]
.save @n.xbias.xpcassink.nsg13_lv_nmos[ids] @n.xbias.xncasrep.nsg13_lv_nmos[ids]
.save i(vota1_ground) i(vota2_ground)
.save @n.xbias.xkickn.nsg13_lv_pmos[ids] @n.xbias.xkickp.nsg13_lv_nmos[ids]
.save @n.xbias.xprechargen1.nsg13_lv_nmos[ids] @n.xbias.xprechargen2.nsg13_lv_nmos[ids]
.save @n.xbias.xprechargep1.nsg13_lv_pmos[ids] @n.xbias.xprechargep2.nsg13_lv_pmos[ids]

.control
* Every supply and bias-branch current, and each OTA's ground current, must stay within 1 % of
* its value at the end of the run from the reported time on. A current that ends
* below 0.1 uA means the loop never started, and no settling time is printed.
* At the end of each run the start-up aid's kick and precharge devices must be
* off, and each OTA's supply current within its design range. Both are printed
* even when the loop never started, so that a dead or stuck bias fails them.

* RELEASE FROM POWER-DOWN
tran 1n 6u uic
let start = 1u
let settle = 0
let dead = 0
foreach name i(vbias_sense) i(vota1_sense) i(vota2_sense) @n.xbias.xcore1.nsg13_lv_nmos[ids] @n.xbias.xcore2.nsg13_lv_nmos[ids] @n.xbias.xpcassink.nsg13_lv_nmos[ids] @n.xbias.xncasrep.nsg13_lv_nmos[ids] i(vota1_ground) i(vota2_ground)
  let current = abs($name)
  let final = current[length(current)-1]
  let outside = abs(current - final) gt 0.01*final
  let last = vecmax(time*outside*(time ge start)) - start
  echo "release: $name ends at $&final A, settled after $&last s"
  if final lt 1e-7
    let dead = 1
  end
  if last gt settle
    let settle = last
  end
end
let settle_us = settle/1u
if dead eq 0
  echo "settle_us = $&settle_us"
end
let aid = 0
foreach name @n.xbias.xkickn.nsg13_lv_pmos[ids] @n.xbias.xkickp.nsg13_lv_nmos[ids] @n.xbias.xprechargen1.nsg13_lv_nmos[ids] @n.xbias.xprechargen2.nsg13_lv_nmos[ids] @n.xbias.xprechargep1.nsg13_lv_pmos[ids] @n.xbias.xprechargep2.nsg13_lv_pmos[ids]
  let current = abs($name)
  let final = current[length(current)-1]
  echo "release: $name ends at $&final A"
  if final gt aid
    let aid = final
  end
end
let aid_na = aid/1n
let ota1_current = abs(i(vota1_sense))
let ota2_current = abs(i(vota2_sense))
let ota1_ua = ota1_current[length(ota1_current)-1]/1u
let ota2_ua = ota2_current[length(ota2_current)-1]/1u
echo "aid_na = $&aid_na"
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"

* SUPPLY RAMP WITH POWER-DOWN LOW
alterparam ramp=1
reset
tran 5n 25u uic
let start = 9.5u
let settle = 0
let dead = 0
foreach name i(vbias_sense) i(vota1_sense) i(vota2_sense) @n.xbias.xcore1.nsg13_lv_nmos[ids] @n.xbias.xcore2.nsg13_lv_nmos[ids] @n.xbias.xpcassink.nsg13_lv_nmos[ids] @n.xbias.xncasrep.nsg13_lv_nmos[ids] i(vota1_ground) i(vota2_ground)
  let current = abs($name)
  let final = current[length(current)-1]
  let outside = abs(current - final) gt 0.01*final
  let last = vecmax(time*outside*(time ge start)) - start
  echo "ramp: $name ends at $&final A, settled after $&last s"
  if final lt 1e-7
    let dead = 1
  end
  if last gt settle
    let settle = last
  end
end
let ramp_settle_us = settle/1u
if dead eq 0
  echo "ramp_settle_us = $&ramp_settle_us"
end
let aid = 0
foreach name @n.xbias.xkickn.nsg13_lv_pmos[ids] @n.xbias.xkickp.nsg13_lv_nmos[ids] @n.xbias.xprechargen1.nsg13_lv_nmos[ids] @n.xbias.xprechargen2.nsg13_lv_nmos[ids] @n.xbias.xprechargep1.nsg13_lv_pmos[ids] @n.xbias.xprechargep2.nsg13_lv_pmos[ids]
  let current = abs($name)
  let final = current[length(current)-1]
  echo "ramp: $name ends at $&final A"
  if final gt aid
    let aid = final
  end
end
let aid_na = aid/1n
let ota1_current = abs(i(vota1_sense))
let ota2_current = abs(i(vota2_sense))
let ota1_ua = ota1_current[length(ota1_current)-1]/1u
let ota2_ua = ota2_current[length(ota2_current)-1]/1u
echo "aid_na = $&aid_na"
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"
.endc
