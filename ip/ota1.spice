.subckt ota1 inp inn out vbn vbp vbcn vbcp vdd vss

* INPUT PAIR AND TAIL
Xin1 fold1 inp tail vss sg13_lv_nmos w=152u l=1u ng=38 as=30.08p ad=28.88p ps=175u pd=166.4u ; 25 uA at 0.17 uA/um: weak inversion for gm; 1 um keeps the folding nodes light
Xin2 fold2 inn tail vss sg13_lv_nmos w=152u l=1u ng=38 as=30.08p ad=28.88p ps=175u pd=166.4u ; matched to in1
Xtail tail vbn vss vss sg13_lv_nmos w=54u l=2u ng=27 as=10.56p ad=10.56p ps=66.56u pd=66.56u ; 27 fingers of the 2 um bias unit, about 51 uA

* FOLDING SOURCES AND PMOS CASCODES
* The output branches carry a third of the input-pair current. The kit's NMOS
* output resistance is low, so the gain rests on this ratio, at the cost of a
* slew current of about 14 uA.
Xfold1 fold1 vbp vdd vdd sg13_lv_pmos w=68u l=1u ng=17 as=13.52p ad=13.52p ps=78.76u pd=78.76u ; 17 fingers of the 4 um bias unit, about 32 uA; 1 um keeps vbp light for start-up
Xfold2 fold2 vbp vdd vdd sg13_lv_pmos w=68u l=1u ng=17 as=13.52p ad=13.52p ps=78.76u pd=78.76u ; matched to fold1
Xpcas1 mirror vbcp fold1 vdd sg13_lv_pmos w=108u l=1u ng=27 as=21.11p ad=21.11p ps=122.56u pd=122.56u ; 7 uA at 0.07 uA/um: a lower source than the replica lifts the folding sources out of their knee, 1 dB of gain at ss_hot
Xpcas2 out vbcp fold2 vdd sg13_lv_pmos w=108u l=1u ng=27 as=21.11p ad=21.11p ps=122.56u pd=122.56u ; matched to pcas1

* LOW-VOLTAGE CASCODE MIRROR
Xncas1 mirror vbcn sink1 vss sg13_lv_nmos w=18u l=2u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u ; a quarter of ncas2's gate at its W/L: its source sits in the mirror's local loop, which rang at 50 MHz with 4 um
Xncas2 out vbcn sink2 vss sg13_lv_nmos w=36u l=4u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u ; 4 um: its intrinsic gain sets the NMOS half of the output resistance
Xsink1 sink1 mirror vss vss sg13_lv_nmos w=9u l=2u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u ; 2 um: a longer sink pulls the mirror pole toward the loop crossover
Xsink2 sink2 mirror vss vss sg13_lv_nmos w=9u l=2u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u ; matched to sink1

* OUTPUT LOAD
Xcomp out vss cap_cmim w=28.3u l=28.3u ; 1.2 pF: lowers the crossover so that A1 at ff_cold settles without a ring on the extracted core
.ends ota1
