* Decision latch and reference-switch gates of one stage
.subckt decode amp cmp cclk nbb tmo hi_outp hi_ready lo_outp lo_ready hi lo
+ a_p a_pb a_n a_nb b_n b_nb b_p b_pb vdd vss

* DONE AT READY OR TIMEOUT
* done stays high until the pair is reset at the next edge.
xpair pair hi_ready lo_ready vdd vss sg13g2_and2_1
xlate late cmp tmo vdd vss sg13g2_and2_1
xdone0 done0 pair late vdd vss sg13g2_or2_1
* One delay cell gives the fired inputs their setup time to the latches.
xdone done done0 vdd vss sg13g2_dlygate4sd3_1

* LATCH EACH DECISION ONCE
* The latches are open only from the strobe to done. A comparator still
* undecided at the timeout has ready low and is held as not fired. Its
* later resolution reaches neither the references nor the controller,
* because both read these latches.
xhfire hi_fire hi_outp hi_ready vdd vss sg13g2_and2_1
xlfire lo_fire lo_outp lo_ready vdd vss sg13g2_and2_1
xopen open done cclk vdd vss sg13g2_nor2b_1
xhi hi hi_fire open vdd vss sg13g2_dlhq_1
xlo lo lo_fire open vdd vss sg13g2_dlhq_1

* REFERENCE GATES
* An amplification with a strobe waits for done. The second half of the
* two-phase A4 has no strobe and keeps the decision the latches hold.
xgo go done cmp vdd vss sg13g2_nand2b_1
xok ok amp nbb go vdd vss sg13g2_and3_1
xapb a_pb lo ok vdd vss sg13g2_nand2b_1
xap a_p a_pb vdd vss sg13g2_inv_2
xanb a_nb ok lo vdd vss sg13g2_nand2_1
xan a_n a_nb vdd vss sg13g2_inv_2
xbnb b_nb hi ok vdd vss sg13g2_nand2b_1
xbn b_n b_nb vdd vss sg13g2_inv_2
xbpb b_pb ok hi vdd vss sg13g2_nand2_1
xbp b_p b_pb vdd vss sg13g2_inv_2
.ends decode
