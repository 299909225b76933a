* Decision latch and reference-switch gates of one stage
.subckt decode amp cmp cclk nbb tmo hi_outp hi_ready lo_outp lo_ready hi lo
+ a_p a_pb a_n a_nb b_n b_nb b_p b_pb vdd vss

* DONE AT READY OR TIMEOUT
* done stays high until the pair is reset at the next edge. done0_b is
* (hi_ready and lo_ready) or (cmp and tmo), inverted.
xd0n1 done0_b hi_ready d0_s1 vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6    ; minimum
xd0n2 d0_s1 lo_ready vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6        ; minimum
xd0n3 done0_b cmp d0_s2 vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6         ; minimum
xd0n4 d0_s2 tmo vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6             ; minimum
xd0p1 d0_p hi_ready vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6         ; parallel pair in series with the next
xd0p2 d0_p lo_ready vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6         ; parallel pair in series with the next
xd0p3 done0_b cmp d0_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; parallel pair
xd0p4 done0_b tmo d0_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; parallel pair
xdonen done done0_b vss vss sg13_lv_nmos w=0.42e-6 l=0.5e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6          ; long, half of the latches' setup delay
xdonep done done0_b vdd vdd sg13_lv_pmos w=0.84e-6 l=0.5e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; long, half of the latches' setup delay
xdonebn done_b done vss vss sg13_lv_nmos w=0.42e-6 l=0.5e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6          ; long, half of the latches' setup delay
xdonebp done_b done vdd vdd sg13_lv_pmos w=0.84e-6 l=0.5e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; long, half of the latches' setup delay

* LATCH EACH DECISION ONCE
* The latches are open only from the strobe to done. A comparator still
* undecided at the timeout has ready low and is held as not fired. Its
* later resolution reaches neither the references nor the controller,
* because both read these latches. The keeper is weak and always on,
* because a clocked keeper let a closed latch flip when one time step
* spanned its closing. Two long-channel inverters in done give each
* decision about 0.4 ns of setup time to its latch.
xopbn1 open_b cclk open_bs vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6      ; stack of two, minimum
xopbn2 open_bs done_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6       ; stack of two, minimum
xopbp1 open_b cclk vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6          ; two latch gates and an inverter
xopbp2 open_b done_b vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6        ; two latch gates and an inverter
xopn open open_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6            ; two latch gates
xopp open open_b vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6            ; two latch gates

xhin1 hi_b open hi_s1 vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6           ; input stack, about ten times the keeper
xhin2 hi_s1 hi_outp hi_s2 vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6       ; input stack
xhin3 hi_s2 hi_ready vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6        ; input stack
xhip1 hi_p hi_outp vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; input pair, about three times the keeper
xhip2 hi_p hi_ready vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6         ; input pair, about three times the keeper
xhip3 hi_b open_b hi_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; in series with the input pair
xhkn hi_b hi_q vss vss sg13_lv_nmos w=0.42e-6 l=1e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                 ; weak keeper
xhkp hi_b hi_q vdd vdd sg13_lv_pmos w=0.42e-6 l=1e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                 ; weak keeper
xhqn hi_q hi_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6              ; keeper input only
xhqp hi_q hi_b vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6              ; keeper input only
xhon hi hi_b vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6                ; bridge and two reference gates, as inv_1
xhop hi hi_b vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6                ; bridge and two reference gates, as inv_1

xlin1 lo_b open lo_s1 vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6           ; input stack, about ten times the keeper
xlin2 lo_s1 lo_outp lo_s2 vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6       ; input stack
xlin3 lo_s2 lo_ready vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6        ; input stack
xlip1 lo_p lo_outp vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; input pair, about three times the keeper
xlip2 lo_p lo_ready vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6         ; input pair, about three times the keeper
xlip3 lo_b open_b lo_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; in series with the input pair
xlkn lo_b lo_q vss vss sg13_lv_nmos w=0.42e-6 l=1e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                 ; weak keeper
xlkp lo_b lo_q vdd vdd sg13_lv_pmos w=0.42e-6 l=1e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                 ; weak keeper
xlqn lo_q lo_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6              ; keeper input only
xlqp lo_q lo_b vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6              ; keeper input only
xlon lo lo_b vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6                ; bridge and two reference gates, as inv_1
xlop lo lo_b vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6                ; bridge and two reference gates, as inv_1

* REFERENCE GATES
* An amplification with a strobe waits for done. The second half of the
* two-phase A4 has no strobe and keeps the decision the latches hold.
* ok is high in an amplification, outside the blanking, once done or with no
* strobe. Each switch takes a NOR or a NAND and an inverter, as the kit's
* nand2 and inv_2 did (stage 1: 10 um switches, about 40 fF a line).
xgon1 go cmp go_s vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6               ; stack of two, minimum
xgon2 go_s done_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6           ; stack of two, minimum
xgop1 go cmp vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                ; one NAND3 input
xgop2 go done_b vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6             ; one NAND3 input
xokbn1 ok_b amp ok_s1 vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6           ; stack of three, two NOR inputs and an inverter
xokbn2 ok_s1 nbb ok_s2 vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6          ; stack of three
xokbn3 ok_s2 go vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6             ; stack of three
xokbp1 ok_b amp vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6             ; two NOR inputs and an inverter
xokbp2 ok_b nbb vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6             ; two NOR inputs and an inverter
xokbp3 ok_b go vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6              ; two NOR inputs and an inverter
xokn ok ok_b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6                ; two NAND inputs
xokp ok ok_b vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6                ; two NAND inputs

xapn1 a_p ok_b vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6              ; switch NMOS, 40 fF
xapn2 a_p lo vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6                ; switch NMOS, 40 fF
xapp1 a_p_p ok_b vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6       ; series pair, switch NMOS
xapp2 a_p lo a_p_p vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6         ; series pair, switch NMOS
xapbn a_pb a_p vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6         ; switch PMOS, as inv_2
xapbp a_pb a_p vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6         ; switch PMOS, as inv_2
xanbn1 a_nb ok a_nb_s vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6      ; stack of two, switch PMOS
xanbn2 a_nb_s lo vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6       ; stack of two, switch PMOS
xanbp1 a_nb ok vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; switch PMOS, as nand2_1
xanbp2 a_nb lo vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; switch PMOS, as nand2_1
xann a_n a_nb vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6          ; switch NMOS, as inv_2
xanp a_n a_nb vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6          ; switch NMOS, as inv_2
xbnn1 b_n ok_b vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6              ; switch NMOS, 40 fF
xbnn2 b_n hi vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6                ; switch NMOS, 40 fF
xbnp1 b_n_p ok_b vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6       ; series pair, switch NMOS
xbnp2 b_n hi b_n_p vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6         ; series pair, switch NMOS
xbnbn b_nb b_n vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6         ; switch PMOS, as inv_2
xbnbp b_nb b_n vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6         ; switch PMOS, as inv_2
xbpbn1 b_pb ok b_pb_s vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6      ; stack of two, switch PMOS
xbpbn2 b_pb_s hi vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6       ; stack of two, switch PMOS
xbpbp1 b_pb ok vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; switch PMOS, as nand2_1
xbpbp2 b_pb hi vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; switch PMOS, as nand2_1
xbpn b_p b_pb vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6          ; switch NMOS, as inv_2
xbpp b_p b_pb vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6          ; switch NMOS, as inv_2
.ends decode
