* Phase driver: clock gate, power-down synchroniser, edge timing and switch drivers
.subckt phases clk pd rst_n s1_samp s1_amp s1_fb s1_top s1_bot s1_cmp s2_samp s2_amp s2_fb s2_top
+ s2_bot s2_cmp gclk ctrl_rst_n nbb tmo
+ s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb s1_bin s1_binb s1_bout s1_boutb s1_b1o s1_b1ob
+ s1_sel1 s1_sel1b s1_sel2 s1_sel2b s1_trk s1_trkb s1_cclk
+ s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb s2_bin s2_binb s2_bout s2_boutb s2_b1o s2_b1ob
+ s2_sel1 s2_sel1b s2_sel2 s2_sel2b s2_trk s2_trkb s2_cclk vdd vss

* CLOCK GATE
* The enable q follows pd_n only while CLK is low and holds while it is high,
* so a release or a power-down never makes a short clock pulse. The latch is
* two cross-coupled AOI21 gates, fully static and never in contention.
xclkbn clkb clk vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6             ; two AOI inputs
xclkbp clkb clk vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6             ; two AOI inputs
xpdnn pd_n pd vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6               ; one AOI input
xpdnp pd_n pd vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6               ; one AOI input
xqbn1 q_b pd_n q_bs vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6             ; set stack, minimum
xqbn2 q_bs clkb vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6             ; set stack, minimum
xqbn3 q_b q vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                 ; hold, minimum
xqbp1 q_bp pd_n vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6             ; in series with the hold device
xqbp2 q_bp clkb vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6             ; in series with the hold device
xqbp3 q_b q q_bp vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6                ; in series with the set devices
xqn1 q pd q_s vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                   ; reset stack, minimum
xqn2 q_s clkb vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6               ; reset stack, minimum
xqn3 q q_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                  ; hold, minimum
xqp1 q_p pd vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6                 ; in series with the hold device
xqp2 q_p clkb vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6               ; in series with the hold device
xqp3 q q_b q_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6                  ; in series with the reset devices
xgcbn1 gclk_b clk gclk_bs vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6  ; stack of two, wide for a low threshold on the 1 ns clock edge
xgcbn2 gclk_bs q vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6       ; stack of two
xgcbp1 gclk_b clk vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6           ; inverter, AOI and RC load
xgcbp2 gclk_b q vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6             ; inverter, AOI and RC load
xgcn gclk gclk_b vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6       ; four gate inputs and two RC delays, as inv_2
xgcp gclk gclk_b vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6       ; four gate inputs and two RC delays, as inv_2

* POWER-DOWN SYNCHRONISER
* Three set-reset latches, all cleared by PD: wake1 is set by the first gated
* edge, armed while the clock is low after it, and run by the second edge,
* which releases the controller. The controller samples at its fourth edge:
* 0.83 to 1.0 us after release for any clock phase.
xw1bn1 wake1_b gclk vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6         ; minimum, latch
xw1bn2 wake1_b wake1 vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6        ; minimum, latch
xw1bp1 wake1_bp gclk vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6        ; series pair
xw1bp2 wake1_b wake1 wake1_bp vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6   ; series pair
xw1n1 wake1 pd vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6              ; minimum, latch
xw1n2 wake1 wake1_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6         ; minimum, latch
xw1p1 wake1_p pd vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6            ; series pair
xw1p2 wake1 wake1_b wake1_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6     ; series pair
xarbn1 armed_b wake1 armed_bs vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6   ; set stack, minimum
xarbn2 armed_bs gclk_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6      ; set stack, minimum
xarbn3 armed_b armed vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6        ; hold, minimum
xarbp1 armed_bp wake1 vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6       ; in series with the hold device
xarbp2 armed_bp gclk_b vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6      ; in series with the hold device
xarbp3 armed_b armed armed_bp vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6   ; in series with the set devices
xarn1 armed pd vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6              ; minimum, latch
xarn2 armed armed_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6         ; minimum, latch
xarp1 armed_p pd vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6            ; series pair
xarp2 armed armed_b armed_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6     ; series pair
xrnbn1 run_b armed run_bs vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6       ; set stack, minimum
xrnbn2 run_bs gclk vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6          ; set stack, minimum
xrnbn3 run_b run vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6            ; hold, minimum
xrnbp1 run_bp armed vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6         ; in series with the hold device
xrnbp2 run_bp gclk vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; in series with the hold device
xrnbp3 run_b run run_bp vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6         ; in series with the set devices
xrnn1 run pd vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                ; minimum, latch
xrnn2 run run_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6             ; minimum, latch
xrnp1 run_p pd vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6              ; series pair
xrnp2 run run_b run_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6           ; series pair
xcrbn1 ctrl_rst_nb rst_n ctrl_rst_ns vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6 ; stack of two, one inverter load
xcrbn2 ctrl_rst_ns run vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6      ; stack of two, one inverter load
xcrbp1 ctrl_rst_nb rst_n vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6    ; one inverter load
xcrbp2 ctrl_rst_nb run vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6      ; one inverter load
xcrn ctrl_rst_n ctrl_rst_nb vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6 ; bridge input only
xcrp ctrl_rst_n ctrl_rst_nb vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6 ; bridge input only

* EDGE TIMING
* g_b must come after the controller's outputs have moved (its clock-to-output
* is 0.5 ns in the benches), or a strobe would reopen for the rest of a phase
* that ends. The strobe delay, the gap and the decision timeout are RC delays
* on rppd and cap_cmim, squared by one inverter each, because RC delays spread
* less over the corners than gate delays do.
xrstb gclk strobe_rc vss rppd w=0.5e-6 l=38e-6                                                                         ; 19.6 kOhm
xcstb strobe_rc vss cap_cmim w=6e-6 l=6e-6                                                                             ; 54 fF, strobe 1.2 ns after the edge at tt
xswn strobe_wait strobe_rc vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6  ; slow input, small crowbar current
xswp strobe_wait strobe_rc vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6  ; slow input, small crowbar current
xgbn g_b strobe_wait vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6        ; one NAND input
xgbp g_b strobe_wait vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6        ; one NAND input

xrgap gclk gap_rc vss rppd w=0.5e-6 l=104e-6                                                                           ; 53 kOhm
xcgap gap_rc vss cap_cmim w=10e-6 l=10e-6                                                                              ; 150 fF, gap about 6 ns at tt
xgapn gap_b gap_rc vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6          ; slow input, two NAND inputs
xgapp gap_b gap_rc vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6          ; slow input, two NAND inputs

xrtmo gclk_b tmo_rc vss rppd w=0.5e-6 l=238e-6                                                                         ; 122 kOhm
xctmo tmo_rc vss cap_cmim w=8.16e-6 l=8.16e-6                                                                          ; 100 fF, done about 9 ns after the strobe at tt (decode bench)
xtmon tmo tmo_rc vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6            ; slow input, two AOI inputs
xtmop tmo tmo_rc vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6            ; slow input, two AOI inputs

* BLANKING WINDOWS
* nbt is low from the edge to the end of the gap, nbb from g_b to the end of
* the gap, strobe_ok from the edge to g_b.
xnbtn1 nbt gclk nbt_s vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6           ; stack of two, six NAND inputs and an inverter
xnbtn2 nbt_s gap_b vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6          ; stack of two
xnbtp1 nbt gclk vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6             ; six NAND inputs and an inverter, as nand2_1
xnbtp2 nbt gap_b vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6            ; six NAND inputs and an inverter, as nand2_1
xbtn bt nbt vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                 ; two NOR inputs
xbtp bt nbt vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6                 ; two NOR inputs
xnbbn1 nbb g_b nbb_s vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6            ; stack of two, six NAND inputs and two NAND3 inputs
xnbbn2 nbb_s gap_b vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6          ; stack of two
xnbbp1 nbb g_b vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; eight gate inputs, as nand2_1
xnbbp2 nbb gap_b vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6            ; eight gate inputs, as nand2_1
xsokn1 strobe_ok gclk strobe_oks vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6 ; stack of two, two NAND inputs
xsokn2 strobe_oks strobe_wait vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6 ; stack of two
xsokp1 strobe_ok gclk vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6       ; two NAND inputs
xsokp2 strobe_ok strobe_wait vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6 ; two NAND inputs

* STAGE DRIVERS
xd1 s1_samp s1_fb s1_top s1_bot s1_cmp nbt bt nbb strobe_ok s1_sh s1_shb s1_tx s1_txb s1_tc s1_tcb
+ s1_bin s1_binb s1_bout s1_boutb s1_b1o s1_b1ob s1_sel1 s1_sel1b s1_sel2 s1_sel2b s1_trk s1_trkb s1_cclk
+ vdd vss drive
xd2 s2_samp s2_fb s2_top s2_bot s2_cmp nbt bt nbb strobe_ok s2_sh s2_shb s2_tx s2_txb s2_tc s2_tcb
+ s2_bin s2_binb s2_bout s2_boutb s2_b1o s2_b1ob s2_sel1 s2_sel1b s2_sel2 s2_sel2b s2_trk s2_trkb s2_cclk
+ vdd vss drive
.ends phases
