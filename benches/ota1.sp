Stage-1 OTA: open-loop gain and loop phase margins

* Each measurement has its own bias instance and references, so no AC signal
* couples between them through shared bias nodes.

vdd vdd 0 {vdd}
vpd pd 0 0
venable on 0 {vdd}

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

* AMPLIFICATION LOOP WITH STAGE 2 AS LOAD
xbias_amp pd amp_vbn amp_vbp amp_vbcn amp_vbcp vdd 0 bias
vcm_amp amp_cm_source 0 0.55
rcm_amp amp_cm_source amp_cm 100
xcm_amp_decouple amp_cm 0 cap_cmim w=81.6u l=81.6u
vrp_amp amp_rp_source 0 0.8
rrp_amp amp_rp_source amp_rp 100
xrp_amp_decouple amp_rp 0 cap_cmim w=81.6u l=81.6u
vrn_amp amp_rn_source 0 0.3
rrn_amp amp_rn_source amp_rn 100
xrn_amp_decouple amp_rn 0 cap_cmim w=81.6u l=81.6u
xota_amp amp_cm amp_x amp_probe amp_vbn amp_vbp amp_vbcn amp_vbcp vdd 0 ota1
* loop probe: series voltage and shunt current injection at the OTA output
vprobe_amp amp_out amp_probe dc 0 ac 1
iprobe_amp 0 amp_probe dc 0 ac 0
xc2_amp amp_x amp_c2_bottom cap_cmim w=36.46u l=36.46u
xs2_amp amp_c2_bottom amp_out on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xc1a_amp amp_top amp_c1a_bottom cap_cmim w=25.77u l=25.77u
xc1b_amp amp_top amp_c1b_bottom cap_cmim w=25.77u l=25.77u
xs1_top_amp amp_top amp_x on 0 vdd 0 tgate wn=10u wp=10u l=0.4u
xs1a_amp amp_c1a_bottom amp_rp on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xs1b_amp amp_c1b_bottom amp_rn on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xwire_x_amp amp_x 0 cparasitic c=20f
xwire_out_amp amp_out 0 cparasitic c=50f
* stage 2 sampling OUT, its OTA in unity gain
xc3a_amp amp_x2 amp_c3a_bottom cap_cmim w=6.4u l=6.4u
xc3b_amp amp_x2 amp_c3b_bottom cap_cmim w=6.4u l=6.4u
xc4_amp amp_x2 amp_c4_bottom cap_cmim w=9.076u l=9.076u
xs3a_amp amp_c3a_bottom amp_out on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xs3b_amp amp_c3b_bottom amp_out on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xs4_amp amp_c4_bottom amp_out on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xota2_amp amp_cm amp_x2 amp_out2 amp_vbn amp_vbp amp_vbcn amp_vbcp vdd 0 ota2
xs4_top_amp amp_x2 amp_out2 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
* comparator inputs
xq1_amp amp_out amp_q1 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xcq1_amp amp_q1 0 cap_cmim w=6.27u l=6.27u
xq2_amp amp_out amp_q2 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xcq2_amp amp_q2 0 cap_cmim w=6.27u l=6.27u
* X has no DC path of its own. A current of 1 uA/V times the low-passed
* difference OUT - X holds it at the output level in DC and is gone above 1 uHz.
ediff_amp amp_diff 0 amp_out amp_x 1
rlow_amp amp_diff amp_slow 1meg
clow_amp amp_slow 0 1
ghold_amp 0 amp_x amp_slow 0 1u

* FEEDBACK LOOP, C2 ALONE, C1 RETURNED TO VCM
* The comparators stay on OUT, since they strobe at the end of this phase.
xbias_fb pd fb_vbn fb_vbp fb_vbcn fb_vbcp vdd 0 bias
vcm_fb fb_cm_source 0 0.55
rcm_fb fb_cm_source fb_cm 100
xcm_fb_decouple fb_cm 0 cap_cmim w=81.6u l=81.6u
xota_fb fb_cm fb_x fb_probe fb_vbn fb_vbp fb_vbcn fb_vbcp vdd 0 ota1
vprobe_fb fb_out fb_probe dc 0 ac 1
iprobe_fb 0 fb_probe dc 0 ac 0
xc2_fb fb_x fb_c2_bottom cap_cmim w=36.46u l=36.46u
xs2_fb fb_c2_bottom fb_out on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xc1a_fb fb_top fb_c1a_bottom cap_cmim w=25.77u l=25.77u
xc1b_fb fb_top fb_c1b_bottom cap_cmim w=25.77u l=25.77u
xs1_top_fb fb_top fb_cm on 0 vdd 0 tgate wn=10u wp=10u l=0.4u
xs1a_fb fb_c1a_bottom fb_out on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xs1b_fb fb_c1b_bottom fb_out on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xwire_x_fb fb_x 0 cparasitic c=20f
xwire_out_fb fb_out 0 cparasitic c=50f
xq1_fb fb_out fb_q1 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xcq1_fb fb_q1 0 cap_cmim w=6.27u l=6.27u
xq2_fb fb_out fb_q2 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xcq2_fb fb_q2 0 cap_cmim w=6.27u l=6.27u
ediff_fb fb_diff 0 fb_out fb_x 1
rlow_fb fb_diff fb_slow 1meg
clow_fb fb_slow 0 1
ghold_fb 0 fb_x fb_slow 0 1u

.control
* voltage injection, then current injection
ac dec 40 1 1g
alter @vprobe_amp[acmag] = 0
alter @vprobe_fb[acmag] = 0
alter @iprobe_amp[acmag] = 1
alter @iprobe_fb[acmag] = 1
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

* LOOP GAIN FROM BOTH INJECTIONS
* With node a on the OTA side, b on the load side, run 1 driving b - a = 1 V and
* run 2 driving 1 A into a, the two unknown admittances and the controlled gain
* of the loop follow exactly, and T is the return ratio (Tian's method).
let a1 = ac1.v(amp_probe)
let b1 = ac1.v(amp_out)
let i1 = -ac1.i(vprobe_amp)
let a2 = v(amp_probe)
let i2 = -i(vprobe_amp)
let s_sum = (1 - i2)/a2
let g_loop = -(i1 + s_sum*a1)/(b1 - a1)
let t_amp = g_loop/(s_sum - g_loop + i2/a2)
let t_amp_db = db(t_amp)
let t_amp_deg = 180/pi*cph(t_amp)

let a1 = ac1.v(fb_probe)
let b1 = ac1.v(fb_out)
let i1 = -ac1.i(vprobe_fb)
let a2 = v(fb_probe)
let i2 = -i(vprobe_fb)
let s_sum = (1 - i2)/a2
let g_loop = -(i1 + s_sum*a1)/(b1 - a1)
let t_fb = g_loop/(s_sum - g_loop + i2/a2)
let t_fb_db = db(t_fb)
let t_fb_deg = 180/pi*cph(t_fb)

* PHASE MARGINS
let unity_hz = -1
let unity_fb_hz = -1
let phase_at_unity = 0
let phase_fb_at_unity = 0
meas ac unity_hz when t_amp_db=0 cross=1
meas ac phase_at_unity find t_amp_deg when t_amp_db=0 cross=1
meas ac unity_fb_hz when t_fb_db=0 cross=1
meas ac phase_fb_at_unity find t_fb_deg when t_fb_db=0 cross=1
let pm = 180 + phase_at_unity
let pm_fb = 180 + phase_fb_at_unity
let unity_mhz = unity_hz/1e6
let unity_fb_mhz = unity_fb_hz/1e6
if unity_hz > 0
  echo "pm_deg = $&pm"
  echo "unity_mhz = $&unity_mhz"
end
if unity_fb_hz > 0
  echo "pm_fb_deg = $&pm_fb"
  echo "unity_fb_mhz = $&unity_fb_mhz"
end
.endc
