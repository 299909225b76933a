* Stage 2: sample, five amplifications and six decisions
.subckt stage2 vin out vcm vrp vrn vthp vthn vbn vbp vbcn vbcp sh shb tx txb tc tcb bin binb
+ bout boutb b1o b1ob sel1 sel1b sel2 sel2b trk trkb cclk amp cmp nbb tmo hi lo vdd vss

xcaps vin out x vcm vrp vrn sh shb tx txb tc tcb bin binb bout boutb b1o b1ob
+ a_p a_pb a_n a_nb b_n b_nb b_p b_pb vdd vss s2_caps
xota vcm x out vbn vbp vbcn vbcp vdd vss ota2

* DECISIONS
* The low comparator takes the tap on its positive input, so that its
* outp means fired for both.
xselhi vin out vthp sel1 sel1b sel2 sel2b trk trkb hi_sig hi_ref vdd vss cmp_select
xcmphi hi_sig hi_ref cclk hi_outp hi_outn hi_ready vdd vss comparator
xsello vin out vthn sel1 sel1b sel2 sel2b trk trkb lo_sig lo_ref vdd vss cmp_select
xcmplo lo_ref lo_sig cclk lo_outp lo_outn lo_ready vdd vss comparator
xdec amp cmp cclk nbb tmo hi_outp hi_ready lo_outp lo_ready hi lo
+ a_p a_pb a_n a_nb b_n b_nb b_p b_pb vdd vss decode

* WIRE LOADS
xwout out vss cparasitic c=30e-15
.ends stage2
