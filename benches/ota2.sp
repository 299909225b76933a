Stage-2 OTA: loop phase margin and open-loop gain

vdd vdd 0 {vdd}
vpd pd 0 0
venable on 0 {vdd}

* OPEN-LOOP GAIN AT 0.55 V OUTPUT
* The inverting input is servoed through ideal buffers and a 1 MOhm, 1 F low
* pass, which leaves no loop gain above 1 uHz.
xbias_gain pd gain_vbn gain_vbp gain_vbcn gain_vbcp vdd 0 bias
vin_gain gain_inp 0 dc 0.55 ac 1
xota_gain gain_inp gain_inn gain_out gain_vbn gain_vbp gain_vbcn gain_vbcp vdd 0 ota2
esense_gain gain_sense 0 gain_out 0 1
rlow_gain gain_sense gain_slow 1meg
clow_gain gain_slow 0 1
eservo_gain gain_inn 0 gain_slow 0 1

* AMPLIFICATION LOOP WITH THE STAGE-2 COMPARATORS AS LOAD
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
xota_amp amp_cm amp_x amp_probe amp_vbn amp_vbp amp_vbcn amp_vbcp vdd 0 ota2
* loop probe: series voltage and shunt current injection at the OTA output
vprobe_amp amp_out amp_probe dc 0 ac 1
iprobe_amp 0 amp_probe dc 0 ac 0
xc4_amp amp_x amp_c4_bottom cap_cmim w=9.076u l=9.076u
xs4_amp amp_c4_bottom amp_out on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xc3a_amp amp_top amp_c3a_bottom cap_cmim w=6.4u l=6.4u
xc3b_amp amp_top amp_c3b_bottom cap_cmim w=6.4u l=6.4u
xs3_top_amp amp_top amp_x on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xs3a_amp amp_c3a_bottom amp_rp on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xs3b_amp amp_c3b_bottom amp_rn on 0 vdd 0 tgate wn=2u wp=2u l=0.4u
xwire_x_amp amp_x 0 cparasitic c=5f
xwire_out_amp amp_out 0 cparasitic c=30f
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

.control
* voltage injection, then current injection
ac dec 40 1 1g
alter @vprobe_amp[acmag] = 0
alter @iprobe_amp[acmag] = 1
ac dec 40 1 1g

* GAIN
let gain_curve = db(ac1.v(gain_out))
let mid_at_10hz = -1
meas ac mid_at_10hz find gain_curve at=10
if mid_at_10hz > 0
  echo "gain_db = $&mid_at_10hz"
end

* LOOP GAIN FROM BOTH INJECTIONS (Tian's method, as in the stage-1 bench)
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

* PHASE MARGIN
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
