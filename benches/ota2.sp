Stage-2 OTA: loop phase margin and open-loop gain

vdd vdd 0 {vdd}
vpd pd 0 0
vhigh on 0 {vdd}

* OPEN-LOOP GAIN AT 0.55 V OUTPUT
* The inverting input is servoed through ideal buffers and a 1 MOhm, 1 F low
* pass, which leaves no loop gain above 1 uHz.
xbias_gain pd g_vbn g_vbp g_vbcn g_vbcp vdd 0 bias
vg_in g_inp 0 dc 0.55 ac 1
xg_ota g_inp g_inn g_out g_vbn g_vbp g_vbcn g_vbcp vdd 0 ota2
eg_sense g_sense 0 g_out 0 1
rg_low g_sense g_slow 1meg
cg_low g_slow 0 1
eg_servo g_inn 0 g_slow 0 1

* AMPLIFICATION LOOP WITH THE STAGE-2 COMPARATORS AS LOAD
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
xa_ota a_cm a_x a_probe a_vbn a_vbp a_vbcn a_vbcp vdd 0 ota2
* loop probe: series voltage and shunt current injection at the OTA output
va_probe a_out a_probe dc 0 ac 1
ia_probe 0 a_probe dc 0 ac 0
xa_c4 a_x a_c4_bottom cap_cmim w=9.076u l=9.076u
xa_s4 a_c4_bottom a_out on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_c3a a_top a_c3a_bottom cap_cmim w=6.4u l=6.4u
xa_c3b a_top a_c3b_bottom cap_cmim w=6.4u l=6.4u
xa_s3t a_top a_x on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_s3a a_c3a_bottom a_rp on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_s3b a_c3b_bottom a_rn on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xa_wire_x a_x 0 cparasitic c=5f
xa_wire_out a_out 0 cparasitic c=30f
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

.control
* voltage injection, then current injection
ac dec 40 1 1g
alter @va_probe[acmag] = 0
alter @ia_probe[acmag] = 1
ac dec 40 1 1g

let gain_v = db(ac1.v(g_out))
let mid_at_10hz = -1
meas ac mid_at_10hz find gain_v at=10
if mid_at_10hz > 0
  echo "gain_db = $&mid_at_10hz"
end

* LOOP GAIN FROM BOTH INJECTIONS (Tian's method, as in the stage-1 bench)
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
let unity_hz = -1
let phase_at_unity = 0
meas ac unity_hz when t_amp_db=0 cross=1
meas ac phase_at_unity find t_amp_deg when t_amp_db=0 cross=1
let pm = 180 + phase_at_unity
let unity_mhz = unity_hz/1e6
if unity_hz > 0
  echo "pm_deg = $&pm"
  echo "unity_mhz = $&unity_mhz"
end
.endc
