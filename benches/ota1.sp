Stage-1 OTA: open-loop gain, and the loop in every configuration it sees

* Each measurement has its own bias instance and references, so no AC signal
* couples between them through shared bias nodes.

* The comparator holds float behind open switches in the amplification
* loops. 1 TOhm from every node to ground gives them a DC level, without which
* the operating point of the loop at 0.30 V failed. It is 10^4 times the
* OTA's output resistance.
.option rshunt=1e12

* OPERATING POINT
* Each AC run solves the operating point again by dynamic gmin stepping from
* zero, about 2000 Newton iterations. noopiter skips the direct attempt
* before it, which never converged here. keepopinfo keeps the first
* operating point as a plot for the static errors.
.option noopiter keepopinfo

vdd vdd 0 {vdd}
vpd pd 0 0

* PROBE DRIVES
* Four AC runs drive one probe each: the OTA output by voltage, then by
* current, then the vbcn line at the OTA's cascode gates the same two ways.
* The control section moves the drive from probe to probe with alter, which
* keeps the circuit parsed once.

* OPEN-LOOP GAIN AT 0.30, 0.55 AND 0.80 V OUTPUT
* The inverting input is servoed through ideal buffers and a 1 MOhm, 1 F low
* pass, which sets the output level and leaves no loop gain above 1 uHz.
.subckt gain_setup out vdd vss pd level=0.55
xbias pd vbn vbp vbcn vbcp vdd vss bias
vin inp vss dc 0.55 ac 1
xota inp inn out vbn vbp vbcn vbcp vdd vss ota1
esense sense vss out vss 1
rlow sense slow 1meg
clow slow vss 1
eservo servo vss slow vss 1
vlevel inn servo dc {0.55-level}
.ends gain_setup
xgain_low out_low vdd 0 pd gain_setup level=0.30
xgain_mid out_mid vdd 0 pd gain_setup level=0.55
xgain_high out_high vdd 0 pd gain_setup level=0.80

* STAGE-1 LOOP WITH ITS REAL LOADS
* The switch states follow the controller's phase table. samp: C1 and C2 on
* VIN, the OTA in unity gain. amp: C1a on VRP, C1b on VRN, C2 from OUT1 to X.
* fb: C2 alone, C1 from OUT1 to VCM. hold1 puts the stage-1 comparator holds
* on OUT1, as in feedback. s2 puts stage 2 in its sampling phase on OUT1, as
* in the first half of A4, where the residue settles. Outside it stage 2
* hangs on OUT1 through its open input switches. The second half of A4, with
* every hold on OUT1 as well, is the heaviest load and was left out, since
* its margin was above the first half's at every corner.
.subckt loop vdd vss pd samp=0 amp=0 fb=0 hold1=0 s2=0 level=0.55
xbias pd vbn vbp vbcn vbcp_bias vdd vss bias
vcm cm_source vss 0.55
rcm cm_source cm 100
xcm_decouple cm vss cap_cmim w=81.6u l=81.6u
vrp rp_source vss 0.8
rrp rp_source rp 100
xrp_decouple rp vss cap_cmim w=81.6u l=81.6u
vrn rn_source vss 0.3
rrn rn_source rn 100
xrn_decouple rn vss cap_cmim w=81.6u l=81.6u
vin in_source vss 0.55
rin in_source in 1k
xwire_in in vss cparasitic c=50f

* probes: series voltage and shunt current at the OTA output and at its vbcn pin
xota cm x probe vbn vbp bcn_gate vbcp_bias vdd vss ota1
vprobe out probe dc 0 ac 1
iprobe vss probe dc 0 ac 0
vprobe_bcn bcn_gate vbcn dc 0 ac 0
iprobe_bcn vss vbcn dc 0 ac 0

* stage 1
vsh sh vss {vdd*samp}
vshb shb vss {vdd*(1-samp)}
vtx tx vss {vdd*max(samp,amp)}
vtxb txb vss {vdd*(1-max(samp,amp))}
vtc tc vss {vdd*fb}
vtcb tcb vss {vdd*(1-fb)}
vbin bin vss {vdd*samp}
vbinb binb vss {vdd*(1-samp)}
vbout bout vss {vdd*max(amp,fb)}
vboutb boutb vss {vdd*(1-max(amp,fb))}
vb1o b1o vss {vdd*fb}
vb1ob b1ob vss {vdd*(1-fb)}
vref ref vss {vdd*amp}
vrefb refb vss {vdd*(1-amp)}
xcaps in out x cm rp rn sh shb tx txb tc tcb bin binb bout boutb b1o b1ob
+ ref refb vss vdd ref refb vss vdd vdd vss s1_caps
vsel1 sel1 vss {vdd*samp}
vsel1b sel1b vss {vdd*(1-samp)}
vsel2 sel2 vss {vdd*hold1}
vsel2b sel2b vss {vdd*(1-hold1)}
vtrk trk vss {vdd*max(samp,hold1)}
vtrkb trkb vss {vdd*(1-max(samp,hold1))}
xselhi in out vthp sel1 sel1b sel2 sel2b trk trkb hi_sig hi_ref vdd vss cmp_select
xsello in out vthn sel1 sel1b sel2 sel2b trk trkb lo_sig lo_ref vdd vss cmp_select
vthp vthp vss 0.6125
vthn vthn vss 0.4875
xwire_out out vss cparasitic c=50f

* stage 2, in amplification with C4 shorted outside its sampling phase,
* its holds off OUT1 in the first half of A4
vs2in s2in vss {vdd*s2}
vs2inb s2inb vss {vdd*(1-s2)}
xcaps2 out out2 x2 cm rp rn vdd vss vdd vss vss vdd s2in s2inb s2inb s2in vss vdd
+ s2inb s2in vss vdd s2inb s2in vss vdd vdd vss s2_caps
xota2 cm x2 out2 vbn vbp vbcn vbcp_bias vdd vss ota2
xselhi2 out out2 vthp vss vdd vss vdd vss vdd hi_sig2 hi_ref2 vdd vss cmp_select
xsello2 out out2 vthn vss vdd vss vdd vss vdd lo_sig2 lo_ref2 vdd vss cmp_select
xwire_out2 out2 vss cparasitic c=30f

* X has no DC path outside sampling. A current of 1 uA/V times the low-passed
* difference OUT - level sets the output level in DC and is gone above 1 uHz.
vlevel level_ref vss {level}
esense sense vss out level_ref 1
rlow sense slow 1meg
clow slow vss 1
ghold vss x slow vss {1u*(1-samp)}
.ends loop

xsample vdd 0 pd loop samp=1
xamp_low vdd 0 pd loop amp=1 level=0.30
xamp_mid vdd 0 pd loop amp=1 level=0.55
xamp_high vdd 0 pd loop amp=1 level=0.80
xstage2_low vdd 0 pd loop amp=1 s2=1 level=0.30
xstage2_mid vdd 0 pd loop amp=1 s2=1 level=0.55
xstage2_high vdd 0 pd loop amp=1 s2=1 level=0.80
xfeedback_low vdd 0 pd loop fb=1 hold1=1 level=0.30
xfeedback_mid vdd 0 pd loop fb=1 hold1=1 level=0.55
xfeedback_high vdd 0 pd loop fb=1 hold1=1 level=0.80

.control
set names = ( sample amp_low amp_mid amp_high stage2_low stage2_mid stage2_high feedback_low feedback_mid feedback_high )
ac dec 40 1 1g

* STATIC ERROR
* How far the inverting input moves from its mid-scale value to hold OUT at
* 0.30 and at 0.80 V, from the servoed operating point of the gain setups.
let static_lo_uv = abs(op1.v(xgain_low.inn) - op1.v(xgain_mid.inn)) / 1u
let static_hi_uv = abs(op1.v(xgain_high.inn) - op1.v(xgain_mid.inn)) / 1u
let level_lo = op1.v(out_low)
let level_hi = op1.v(out_high)
echo "output levels $&level_lo V and $&level_hi V"
echo "static_lo_uv = $&static_lo_uv"
echo "static_hi_uv = $&static_hi_uv"

foreach name $names
  alter @v.x{$name}.vprobe[acmag] = 0
  alter @i.x{$name}.iprobe[acmag] = 1
end
ac dec 40 1 1g
foreach name $names
  alter @i.x{$name}.iprobe[acmag] = 0
  alter @v.x{$name}.vprobe_bcn[acmag] = 1
end
ac dec 40 1 1g
foreach name $names
  alter @v.x{$name}.vprobe_bcn[acmag] = 0
  alter @i.x{$name}.iprobe_bcn[acmag] = 1
end
ac dec 40 1 1g

* GAIN
let gain_lo_curve = db(ac1.v(out_low))
let gain_curve = db(ac1.v(out_mid))
let gain_hi_curve = db(ac1.v(out_high))
let low_at_10hz = -1
let mid_at_10hz = -1
let high_at_10hz = -1
meas ac low_at_10hz find gain_lo_curve at=10
meas ac mid_at_10hz find gain_curve at=10
meas ac high_at_10hz find gain_hi_curve at=10
if mid_at_10hz > 0
  echo "gain_db = $&mid_at_10hz"
end
if low_at_10hz > 0
  echo "gain_lo_db = $&low_at_10hz"
end
if high_at_10hz > 0
  echo "gain_hi_db = $&high_at_10hz"
end

* RETURN RATIOS
* With node a on the driving side, b on the load side, one run driving
* b - a = 1 V and one driving 1 A into a, the two unknown admittances and the
* controlled gain of the loop follow exactly, and T is the return ratio
* (Tian's method). addicyc.loop reads every crossing from these curves.
set wr_singlescale
set wr_vecnames
set columns = ( )
foreach name $names
  let a1 = ac1.v(x{$name}.probe)
  let b1 = ac1.v(x{$name}.out)
  let i1 = -ac1.i(v.x{$name}.vprobe)
  let a2 = ac2.v(x{$name}.probe)
  let i2 = -ac2.i(v.x{$name}.vprobe)
  let s_sum = (1 - i2)/a2
  let g_loop = -(i1 + s_sum*a1)/(b1 - a1)
  let t = g_loop/(s_sum - g_loop + i2/a2)
  let out_{$name}_re = real(t)
  let out_{$name}_im = imag(t)
  let a1 = ac3.v(x{$name}.vbcn)
  let b1 = ac3.v(x{$name}.bcn_gate)
  let i1 = -ac3.i(v.x{$name}.vprobe_bcn)
  let a2 = ac4.v(x{$name}.vbcn)
  let i2 = -ac4.i(v.x{$name}.vprobe_bcn)
  let s_sum = (1 - i2)/a2
  let g_loop = -(i1 + s_sum*a1)/(b1 - a1)
  let t = g_loop/(s_sum - g_loop + i2/a2)
  let bcn_{$name}_re = real(t)
  let bcn_{$name}_im = imag(t)
  set columns = ( $columns out_{$name}_re out_{$name}_im bcn_{$name}_re bcn_{$name}_im )
end
wrdata loops.dat $columns
.endc
