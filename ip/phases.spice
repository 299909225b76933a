* Phase driver: clock gate, power-down synchroniser, edge timing and switch drivers
.subckt phases clk pd rst_n s1_samp s1_amp s1_fb s1_top s1_bot s1_cmp s2_samp s2_amp s2_fb s2_top
+ s2_bot s2_cmp gclk ctrl_rst_n nbb tmo
+ s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb s1_bin s1_binb s1_bout s1_boutb s1_b1o s1_b1ob
+ s1_sel1 s1_sel1b s1_sel2 s1_sel2b s1_trk s1_trkb s1_cclk
+ s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb s2_bin s2_binb s2_bout s2_boutb s2_b1o s2_b1ob
+ s2_sel1 s2_sel1b s2_sel2 s2_sel2b s2_trk s2_trkb s2_cclk vdd vss

* CLOCK GATE AND POWER-DOWN SYNCHRONISER
* The gate's latch only passes pd_n while CLK is low, so a release never
* makes a short clock pulse. The first gated edge after release sets the
* first flop, the second releases the controller, which samples at its
* fourth edge: 0.83 to 1.0 us after release for any clock phase.
xclkb clkb clk vdd vss sg13g2_inv_1
xclki clki clkb vdd vss sg13g2_inv_2
xpdn pd_n pd vdd vss sg13g2_inv_1
xicg gclk clki pd_n vdd vss sg13g2_lgcp_1
xtie one vdd vss sg13g2_tiehi
xsync1 wake1 gclk one pd_n vdd vss sg13g2_dfrbpq_1
xsync2 run gclk wake1 pd_n vdd vss sg13g2_dfrbpq_1
xrst ctrl_rst_n rst_n run vdd vss sg13g2_and2_1

* EDGE TIMING
* g_b, three delay cells after the edge, must come after the controller's
* outputs have moved (its clock-to-output is 0.5 ns in the benches), or a
* strobe would reopen for the rest of a phase that ends. The gap and the
* decision timeout are RC delays on rppd and cap_cmim, because a chain of
* delay cells would be long and their spread is no better.
xga g_a gclk vdd vss sg13g2_dlygate4sd3_1
xgm g_m g_a vdd vss sg13g2_dlygate4sd3_1
xgb g_b g_m vdd vss sg13g2_dlygate4sd3_1

xgapi gap_in gclk vdd vss sg13g2_inv_1
xrgap gap_in gap_rc vss rppd w=0.5e-6 l=115e-6  ; 60 kOhm
xcgap gap_rc vss cap_cmim w=10e-6 l=10e-6       ; 150 fF, gap about 6 ns at tt
xgapo g_gap gap_rc vdd vss sg13g2_inv_1
xgapd gap_b g_gap vdd vss sg13g2_inv_1

xtmoi tmo_in gclk vdd vss sg13g2_inv_1
xrtmo tmo_in tmo_rc vss rppd w=0.5e-6 l=230e-6  ; 120 kOhm
xctmo tmo_rc vss cap_cmim w=8.16e-6 l=8.16e-6   ; 100 fF, done 8.9 ns after the strobe at tt (decode bench)
xtmoo g_tmo tmo_rc vdd vss sg13g2_inv_1
xtmod tmo g_tmo vdd vss sg13g2_buf_1

* BLANKING WINDOWS
xnbt nbt gclk gap_b vdd vss sg13g2_nand2_1
xnbb nbb g_b gap_b vdd vss sg13g2_nand2_1
xsok strobe_ok g_b gclk vdd vss sg13g2_nand2b_1

* STAGE DRIVERS
xd1 s1_samp s1_amp s1_fb s1_top s1_bot s1_cmp nbt nbb strobe_ok s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb
+ s1_bin s1_binb s1_bout s1_boutb s1_b1o s1_b1ob s1_sel1 s1_sel1b s1_sel2 s1_sel2b s1_trk s1_trkb s1_cclk
+ vdd vss drive
xd2 s2_samp s2_amp s2_fb s2_top s2_bot s2_cmp nbt nbb strobe_ok s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb
+ s2_bin s2_binb s2_bout s2_boutb s2_b1o s2_b1ob s2_sel1 s2_sel1b s2_sel2 s2_sel2b s2_trk s2_trkb s2_cclk
+ vdd vss drive
.ends phases
