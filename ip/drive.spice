* Switch drivers of one stage
.subckt drive samp fb top bot cmp nbt bt nbb strobe_ok sh shb tx txb tc tcb bin binb bout boutb
+ b1o b1ob sel1 sel1b sel2 sel2b trk trkb cclk vdd vss

* TOP-PLATE GROUP, OPEN FROM THE EDGE
* Each pair drives one switch and its half-size dummy (stage 1: 4 to 15 um of
* gate at 0.4 um). The NAND and the inverter keep the strength of the kit's
* nand2_1 and inv_1, because the edge sets how the switches' charge splits.
xshbn1 shb samp shb_s vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6           ; stack of two, as nand2_1
xshbn2 shb_s nbt vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6            ; stack of two
xshbp1 shb samp vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6             ; switch PMOS and dummy NMOS, as nand2_1
xshbp2 shb nbt vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; switch PMOS and dummy NMOS, as nand2_1
xshn sh shb vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6                 ; switch NMOS and dummy PMOS, as inv_1
xshp sh shb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6                 ; switch NMOS and dummy PMOS, as inv_1
xtxbn1 txb top txb_s vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6            ; stack of two, as nand2_1
xtxbn2 txb_s nbt vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6            ; stack of two
xtxbp1 txb top vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; 15 um of gate in stage 1, as nand2_1
xtxbp2 txb nbt vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; 15 um of gate in stage 1, as nand2_1
xtxn tx txb vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6                 ; 15 um of gate in stage 1, as inv_1
xtxp tx txb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6                 ; 15 um of gate in stage 1, as inv_1
xtcbn1 tcb fb tcb_s vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6             ; stack of two, as nand2_1
xtcbn2 tcb_s nbt vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6            ; stack of two
xtcbp1 tcb fb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6               ; 15 um of gate in stage 1, as nand2_1
xtcbp2 tcb nbt vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6              ; 15 um of gate in stage 1, as nand2_1
xtcn tc tcb vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6                 ; 15 um of gate in stage 1, as inv_1
xtcp tc tcb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6                 ; 15 um of gate in stage 1, as inv_1

* BOTTOM-PLATE GROUP, OPEN AFTER THE STROBE
* Up to three 10 um switches a line in stage 1 (about 100 fF). Their edges
* set no charge on the top plates, which are open by then.
xbinbn1 binb samp binb_s vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6   ; stack of two, closes 30 um of PMOS gate at the gap end
xbinbn2 binb_s nbb vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6     ; stack of two
xbinbp1 binb samp vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6           ; 30 um of PMOS gate, opening edge as nand2_1
xbinbp2 binb nbb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6            ; 30 um of PMOS gate, opening edge as nand2_1
xbinn bin binb vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6         ; 30 um of NMOS gate, as inv_2
xbinp bin binb vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6         ; 30 um of NMOS gate, as inv_2
xboutbn1 boutb bot boutb_s vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6 ; stack of two, closes 20 um of PMOS gate at the gap end
xboutbn2 boutb_s nbb vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6   ; stack of two
xboutbp1 boutb bot vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6          ; 20 um of PMOS gate, opening edge as nand2_1
xboutbp2 boutb nbb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6          ; 20 um of PMOS gate, opening edge as nand2_1
xboutn bout boutb vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6      ; 20 um of NMOS gate, as inv_2
xboutp bout boutb vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6      ; 20 um of NMOS gate, as inv_2
xb1obn1 b1ob fb b1ob_s vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6     ; stack of two, closes 20 um of PMOS gate at the gap end
xb1obn2 b1ob_s nbb vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6     ; stack of two
xb1obp1 b1ob fb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6             ; 20 um of PMOS gate, opening edge as nand2_1
xb1obp2 b1ob nbb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6            ; 20 um of PMOS gate, opening edge as nand2_1
xb1on b1o b1ob vss vss sg13_lv_nmos w=1.48e-6 l=0.13e-6 ng=2 as=0.5032e-12 ad=0.2516e-12 ps=4.32e-6 pd=2.16e-6         ; 20 um of NMOS gate, as inv_2
xb1op b1o b1ob vdd vdd sg13_lv_pmos w=2.24e-6 l=0.13e-6 ng=2 as=0.7616e-12 ad=0.3808e-12 ps=5.84e-6 pd=2.92e-6         ; 20 um of NMOS gate, as inv_2

* COMPARATOR SELECTS
* The selects open with the top plates and stay open while the pair is
* strobed, so nothing reaches a held input until the pair is reset. Each line
* drives two 0.5 um switches.
xtrkn1 trk cmp vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6              ; minimum
xtrkn2 trk bt vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6               ; minimum
xtrkp1 trk_p cmp vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6            ; series pair
xtrkp2 trk bt trk_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6             ; series pair
xtrkbn trkb trk vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6             ; two switches and a NOR input
xtrkbp trkb trk vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6             ; two switches and a NOR input
xsel1bn1 sel1b trk sel1b_s vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6      ; stack of two, minimum
xsel1bn2 sel1b_s samp vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6       ; stack of two, minimum
xsel1bp1 sel1b trk vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6          ; two switches and an inverter
xsel1bp2 sel1b samp vdd vdd sg13_lv_pmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6         ; two switches and an inverter
xsel1n sel1 sel1b vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6           ; two switches
xsel1p sel1 sel1b vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6           ; two switches
xsel2n1 sel2 trkb vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6           ; minimum
xsel2n2 sel2 samp vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6           ; minimum
xsel2p1 sel2_p trkb vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6         ; series pair
xsel2p2 sel2 samp sel2_p vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6        ; series pair
xsel2bn sel2b sel2 vss vss sg13_lv_nmos w=0.42e-6 l=0.13e-6 as=0.1428e-12 ad=0.1428e-12 ps=1.52e-6 pd=1.52e-6          ; two switches
xsel2bp sel2b sel2 vdd vdd sg13_lv_pmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6          ; two switches

* STROBE
* Two comparator clocks and the decision latch gate, as and2_1.
xcclkbn1 cclkb cmp cclkb_s vss sg13_lv_nmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6      ; stack of two, one inverter load
xcclkbn2 cclkb_s strobe_ok vss vss sg13_lv_nmos w=0.64e-6 l=0.13e-6 as=0.2176e-12 ad=0.2176e-12 ps=1.96e-6 pd=1.96e-6  ; stack of two
xcclkbp1 cclkb cmp vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6          ; one inverter load
xcclkbp2 cclkb strobe_ok vdd vdd sg13_lv_pmos w=0.84e-6 l=0.13e-6 as=0.2856e-12 ad=0.2856e-12 ps=2.36e-6 pd=2.36e-6    ; one inverter load
xcclkn cclk cclkb vss vss sg13_lv_nmos w=0.74e-6 l=0.13e-6 as=0.2516e-12 ad=0.2516e-12 ps=2.16e-6 pd=2.16e-6           ; two comparator tails and eight reset gates, as and2_1
xcclkp cclk cclkb vdd vdd sg13_lv_pmos w=1.12e-6 l=0.13e-6 as=0.3808e-12 ad=0.3808e-12 ps=2.92e-6 pd=2.92e-6           ; two comparator tails and eight reset gates, as and2_1
.ends drive
