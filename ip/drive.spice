* Switch drivers of one stage
.subckt drive samp amp fb top bot cmp nbt nbb strobe_ok sh shb tx txb tc tcb bin binb bout boutb
+ b1o b1ob sel1 sel1b sel2 sel2b trk trkb cclk vdd vss

* TOP-PLATE GROUP, OPEN FROM THE EDGE
xshb shb samp nbt vdd vss sg13g2_nand2_1
xsh sh shb vdd vss sg13g2_inv_1
xtxb txb top nbt vdd vss sg13g2_nand2_1
xtx tx txb vdd vss sg13g2_inv_1
xtcb tcb fb nbt vdd vss sg13g2_nand2_1
xtc tc tcb vdd vss sg13g2_inv_1

* BOTTOM-PLATE GROUP, OPEN AFTER THE STROBE
xbinb binb samp nbb vdd vss sg13g2_nand2_1
xbin bin binb vdd vss sg13g2_inv_2
xboutb boutb bot nbb vdd vss sg13g2_nand2_1
xbout bout boutb vdd vss sg13g2_inv_2
xb1ob b1ob fb nbb vdd vss sg13g2_nand2_1
xb1o b1o b1ob vdd vss sg13g2_inv_2

* COMPARATOR SELECTS
* The selects open with the top plates and stay open while the pair is
* strobed, so nothing reaches a held input until the pair is reset.
xtrk trk cmp nbt vdd vss sg13g2_nor2b_1
xtrkb trkb trk vdd vss sg13g2_inv_1
xsel1b sel1b trk samp vdd vss sg13g2_nand2_1
xsel1 sel1 sel1b vdd vss sg13g2_inv_1
xsel2 sel2 samp trk vdd vss sg13g2_nor2b_1
xsel2b sel2b sel2 vdd vss sg13g2_inv_1

* STROBE
xcclk cclk cmp strobe_ok vdd vss sg13g2_and2_1
.ends drive
