Stage-1 OTA: open-loop gain and loop phase margins

* Each measurement has its own bias instance and references, so no AC signal
* couples between them through shared bias nodes.

vdd vdd 0 {vdd}
vpd pd 0 0
vhigh on 0 {vdd}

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
xbias_amp pd a_vbn a_vbp a_vbcn a_vbcp vdd 0 bias
va_cm a_cm_src 0 0.55
ra_cm a_cm_src a_cm 100
xa_cm_dec a_cm 0 cap_cmim w=81.6u l=81.6u
va_rp a_rp_src 0 0.8
ra_rp a_rp_src a_rp 100
xa_rp_dec a_rp 0 cap_cmim w=81.6u l=81.6u
va_rn a_rn_src 0 0.3
ra_rn a_rn_src a_rn 100
xa_rn_dec a_rn 0 cap_cmim w=81.6u l=81.6u
xa_ota a_cm a_x a_probe a_vbn a_vbp a_vbcn a_vbcp vdd 0 ota1
* loop probe: series voltage and shunt current injection at the OTA output
va_probe a_out a_probe dc 0 ac 1
ia_probe 0 a_probe dc 0 ac 0
xa_c2 a_x a_c2_bottom cap_cmim w=36.46u l=36.46u
xa_s2 a_c2_bottom a_out on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xa_c1a a_top a_c1a_bottom cap_cmim w=25.77u l=25.77u
xa_c1b a_top a_c1b_bottom cap_cmim w=25.77u l=25.77u
xa_s1t a_top a_x on 0 vdd 0 tgate wn=10u wp=10u l=0.4u
xa_s1a a_c1a_bottom a_rp on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xa_s1b a_c1b_bottom a_rn on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xa_wire_x a_x 0 cparasitic c=20f
xa_wire_out a_out 0 cparasitic c=50f
* stage 2 sampling OUT, its OTA in unity gain
xa_c3a a_x2 a_c3a_bottom cap_cmim w=6.4u l=6.4u
xa_c3b a_x2 a_c3b_bottom cap_cmim w=6.4u l=6.4u
xa_c4 a_x2 a_c4_bottom cap_cmim w=9.076u l=9.076u
xa_s3a a_c3a_bottom a_out on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_s3b a_c3b_bottom a_out on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_s4 a_c4_bottom a_out on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_ota2 a_cm a_x2 a_out2 a_vbn a_vbp a_vbcn a_vbcp vdd 0 ota2
xa_s2t a_x2 a_out2 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
* comparator inputs
xa_q1 a_out a_q1 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_cq1 a_q1 0 cap_cmim w=6.27u l=6.27u
xa_q2 a_out a_q2 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_cq2 a_q2 0 cap_cmim w=6.27u l=6.27u
* X has no DC path of its own. A current of 1 uA/V times the low-passed
* difference OUT - X holds it at the output level in DC and is gone above 1 uHz.
ea_diff a_diff 0 a_out a_x 1
ra_low a_diff a_slow 1meg
ca_low a_slow 0 1
ga_hold 0 a_x a_slow 0 1u

* FEEDBACK LOOP, C2 ALONE, C1 RETURNED TO VCM
xbias_fb pd f_vbn f_vbp f_vbcn f_vbcp vdd 0 bias
vf_cm f_cm_src 0 0.55
rf_cm f_cm_src f_cm 100
xf_cm_dec f_cm 0 cap_cmim w=81.6u l=81.6u
xf_ota f_cm f_x f_probe f_vbn f_vbp f_vbcn f_vbcp vdd 0 ota1
vf_probe f_out f_probe dc 0 ac 1
if_probe 0 f_probe dc 0 ac 0
xf_c2 f_x f_c2_bottom cap_cmim w=36.46u l=36.46u
xf_s2 f_c2_bottom f_out on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xf_c1a f_top f_c1a_bottom cap_cmim w=25.77u l=25.77u
xf_c1b f_top f_c1b_bottom cap_cmim w=25.77u l=25.77u
xf_s1t f_top f_cm on 0 vdd 0 tgate wn=10u wp=10u l=0.4u
xf_s1a f_c1a_bottom f_out on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xf_s1b f_c1b_bottom f_out on 0 vdd 0 tgate wn=20u wp=20u l=0.4u
xf_wire_x f_x 0 cparasitic c=20f
xf_wire_out f_out 0 cparasitic c=50f
xf_q1 f_out f_q1 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xf_cq1 f_q1 0 cap_cmim w=6.27u l=6.27u
xf_q2 f_out f_q2 on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xf_cq2 f_q2 0 cap_cmim w=6.27u l=6.27u
ef_diff f_diff 0 f_out f_x 1
rf_low f_diff f_slow 1meg
cf_low f_slow 0 1
gf_hold 0 f_x f_slow 0 1u

.control
* voltage injection, then current injection
ac dec 40 1 1g
alter @va_probe[acmag] = 0
alter @vf_probe[acmag] = 0
alter @ia_probe[acmag] = 1
alter @if_probe[acmag] = 1
ac dec 40 1 1g

* GAIN
let gain_lo_v = db(ac1.v(out_low))
let gain_v = db(ac1.v(out_mid))
let gain_hi_v = db(ac1.v(out_high))
let low_at_10hz = -1
let mid_at_10hz = -1
let high_at_10hz = -1
meas ac low_at_10hz find gain_lo_v at=10
meas ac mid_at_10hz find gain_v at=10
meas ac high_at_10hz find gain_hi_v at=10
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
let a1 = ac1.v(a_probe)
let b1 = ac1.v(a_out)
let i1 = -ac1.i(va_probe)
let a2 = v(a_probe)
let i2 = -i(va_probe)
let s_sum = (1 - i2)/a2
let g_loop = -(i1 + s_sum*a1)/(b1 - a1)
let t_amp = g_loop/(s_sum - g_loop + i2/a2)
let t_amp_db = db(t_amp)
let t_amp_deg = 180/pi*cph(t_amp)

let a1 = ac1.v(f_probe)
let b1 = ac1.v(f_out)
let i1 = -ac1.i(vf_probe)
let a2 = v(f_probe)
let i2 = -i(vf_probe)
let s_sum = (1 - i2)/a2
let g_loop = -(i1 + s_sum*a1)/(b1 - a1)
let t_fb = g_loop/(s_sum - g_loop + i2/a2)
let t_fb_db = db(t_fb)
let t_fb_deg = 180/pi*cph(t_fb)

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
