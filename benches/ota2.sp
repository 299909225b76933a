Stage-2 OTA: open-loop gain, and the loop in every configuration it sees

* Each measurement has its own bias instance and references, so no AC signal
* couples between them through shared bias nodes.

* The comparator holds float behind open switches in the amplification
* loops. 1 TOhm from every node to ground gives them a DC level, as in the
* stage-1 bench.
.option rshunt=1e12

vdd vdd 0 {vdd}
vpd pd 0 0

* PARTS
* Every operating point here needs gmin stepping, and for the whole deck at
* once it took four times as long as for its parts one by one. The deck
* therefore holds one part at a time: part 0 the gain setups, parts 1 to 7
* the loops in the order of names in the control section. Going straight to
* the stepping, in steps of 2, keeps the rppd models' vmax warnings out of the
* log at ff_cold and cut that run from 38 to 33 s.
.param part = 0
.option noopiter gminfactor=2

* OPEN-LOOP GAIN AT 0.30, 0.55 AND 0.80 V OUTPUT
* The inverting input is servoed through ideal buffers and a 1 MOhm, 1 F low
* pass, which sets the output level and leaves no loop gain above 1 uHz.
.subckt gain_setup out vdd vss pd level=0.55
xbias pd vbn vbp vbcn vbcp vdd vss bias
vin inp vss dc 0.55 ac 1
xota inp inn out vbn vbp vbcn vbcp vdd vss ota2
esense sense vss out vss 1
rlow sense slow 1meg
clow slow vss 1
eservo servo vss slow vss 1
vlevel inn servo dc {0.55-level}
.ends gain_setup
.if (part == 0)
xgain_low out_low vdd 0 pd gain_setup level=0.30
xgain_mid out_mid vdd 0 pd gain_setup level=0.55
xgain_high out_high vdd 0 pd gain_setup level=0.80
.endif

* STAGE-2 LOOP WITH ITS REAL LOADS
* The switch states follow the controller's phase table. samp: C3 and C4 on
* OUT1, the OTA in unity gain, the selects tracking OUT1 as in the second half
* of S2. amp: C3a on VRP, C3b on VRN, C4 from OUT2 to X, the selects open.
* fb: C4 alone, C3 from OUT2 to VCM, the selects tracking OUT2. OUT2 drives
* nothing outside stage 2. OUT1 is ota1's output in its A4 loop, here a 0.55 V
* source through 1 kOhm with stage 1's 50 fF of wiring.
.subckt loop vdd vss pd samp=0 amp=0 fb=0 level=0.55
xbias pd vbn vbp vbcn vbcp vdd vss bias
vcm cm_source vss 0.55
rcm cm_source cm 100
xcm_decouple cm vss cap_cmim w=81.6u l=81.6u
vrp rp_source vss 0.8
rrp rp_source rp 100
xrp_decouple rp vss cap_cmim w=81.6u l=81.6u
vrn rn_source vss 0.3
rrn rn_source rn 100
xrn_decouple rn vss cap_cmim w=81.6u l=81.6u
vout1 out1_source vss 0.55
rout1 out1_source out1 1k
xwire_out1 out1 vss cparasitic c=50f

* probes: series voltage and shunt current at the OTA output and at its vbcn pin
xota cm x probe vbn vbp bcn_gate vbcp vdd vss ota2
vprobe out probe dc 0 ac 1
iprobe vss probe dc 0 ac 0
vprobe_bcn bcn_gate vbcn dc 0 ac 0
iprobe_bcn vss vbcn dc 0 ac 0

* stage 2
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
xcaps out1 out x cm rp rn sh shb tx txb tc tcb bin binb bout boutb b1o b1ob
+ ref refb vss vdd ref refb vss vdd vdd vss s2_caps
vsel1 sel1 vss {vdd*samp}
vsel1b sel1b vss {vdd*(1-samp)}
vsel2 sel2 vss {vdd*fb}
vsel2b sel2b vss {vdd*(1-fb)}
vtrk trk vss {vdd*max(samp,fb)}
vtrkb trkb vss {vdd*(1-max(samp,fb))}
xselhi out1 out vthp sel1 sel1b sel2 sel2b trk trkb hi_sig hi_ref vdd vss cmp_select
xsello out1 out vthn sel1 sel1b sel2 sel2b trk trkb lo_sig lo_ref vdd vss cmp_select
vthp vthp vss 0.6125
vthn vthn vss 0.4875
xwire_out out vss cparasitic c=30f

* X has no DC path outside sampling. A current of 1 uA/V times the low-passed
* difference OUT - level sets the output level in DC and is gone above 1 uHz.
vlevel level_ref vss {level}
esense sense vss out level_ref 1
rlow sense slow 1meg
clow slow vss 1
ghold vss x slow vss {1u*(1-samp)}
.ends loop

.if (part == 1)
xsample vdd 0 pd loop samp=1
.elseif (part == 2)
xamp_low vdd 0 pd loop amp=1 level=0.30
.elseif (part == 3)
xamp_mid vdd 0 pd loop amp=1 level=0.55
.elseif (part == 4)
xamp_high vdd 0 pd loop amp=1 level=0.80
.elseif (part == 5)
xfeedback_low vdd 0 pd loop fb=1 level=0.30
.elseif (part == 6)
xfeedback_mid vdd 0 pd loop fb=1 level=0.55
.elseif (part == 7)
xfeedback_high vdd 0 pd loop fb=1 level=0.80
.endif

.control
* GAIN
ac dec 40 1 1g
let gain_lo_curve = db(v(out_low))
let gain_curve = db(v(out_mid))
let gain_hi_curve = db(v(out_high))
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
* Tian's method as in the stage-1 bench, with four AC runs that drive one
* probe each: the OTA output by voltage, then by current, then the vbcn line
* at the OTA's cascode gates the same two ways. The drives change by alter.
* addicyc.loop reads every crossing from these curves, and its locked pm_deg
* from the amplification loop at mid-scale.
set names = ( sample amp_low amp_mid amp_high feedback_low feedback_mid feedback_high )
set left = ( $names )
set lasts = ( )
foreach part 1 2 3 4 5 6 7
  set name = $left[1]
  shift left
  alterparam part = $part
  reset
  ac dec 40 1 1g
  set run1 = $curplot
  alter @v.x{$name}.vprobe[acmag] = 0
  alter @i.x{$name}.iprobe[acmag] = 1
  ac dec 40 1 1g
  set run2 = $curplot
  alter @i.x{$name}.iprobe[acmag] = 0
  alter @v.x{$name}.vprobe_bcn[acmag] = 1
  ac dec 40 1 1g
  set run3 = $curplot
  alter @v.x{$name}.vprobe_bcn[acmag] = 0
  alter @i.x{$name}.iprobe_bcn[acmag] = 1
  ac dec 40 1 1g
  let a1 = {$run1}.v(x{$name}.probe)
  let b1 = {$run1}.v(x{$name}.out)
  let i1 = -{$run1}.i(v.x{$name}.vprobe)
  let a2 = {$run2}.v(x{$name}.probe)
  let i2 = -{$run2}.i(v.x{$name}.vprobe)
  let s_sum = (1 - i2)/a2
  let g_loop = -(i1 + s_sum*a1)/(b1 - a1)
  let t = g_loop/(s_sum - g_loop + i2/a2)
  let out_re = real(t)
  let out_im = imag(t)
  let a1 = {$run3}.v(x{$name}.vbcn)
  let b1 = {$run3}.v(x{$name}.bcn_gate)
  let i1 = -{$run3}.i(v.x{$name}.vprobe_bcn)
  let a2 = v(x{$name}.vbcn)
  let i2 = -i(v.x{$name}.vprobe_bcn)
  let s_sum = (1 - i2)/a2
  let g_loop = -(i1 + s_sum*a1)/(b1 - a1)
  let t = g_loop/(s_sum - g_loop + i2/a2)
  let bcn_re = real(t)
  let bcn_im = imag(t)
  set lasts = ( $lasts $curplot )
end

* The last plot collects every loop's curves for wrdata.
set wr_singlescale
set wr_vecnames
set columns = ( )
foreach name $names
  set run = $lasts[1]
  shift lasts
  let out_{$name}_re = {$run}.out_re
  let out_{$name}_im = {$run}.out_im
  let bcn_{$name}_re = {$run}.bcn_re
  let bcn_{$name}_im = {$run}.bcn_im
  set columns = ( $columns out_{$name}_re out_{$name}_im bcn_{$name}_re bcn_{$name}_im )
end
wrdata loops.dat $columns
.endc
