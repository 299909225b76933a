.subckt ota2 inp inn out vbn vbp vbcn vbcp vdd vss

* INPUT PAIR AND TAIL
Xin1 fold1 inp tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 4 um finger: a small gm and input keep the unity-gain sampling loop stable
Xin2 fold2 inn tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to in1
Xtail tail vbn vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u ; 3 fingers of the 2 um bias unit, about 5.6 uA, one ninth of ota1

* FOLDING SOURCES AND PMOS CASCODES
Xfold1 fold1 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 2 fingers of the 4 um bias unit, about 3.8 uA, leaving 1 uA for the output branch
Xfold2 fold2 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to fold1
Xpcas1 mirror vbcp fold1 vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 1 uA near the bias replica density
Xpcas2 out vbcp fold2 vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to pcas1

* LOW-VOLTAGE CASCODE MIRROR
Xncas1 mirror vbcn sink1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a quarter of ncas2's gate at its W/L: its source sits in the mirror's local loop, which put a pole and zero pair at 50 to 90 MHz with 4 um
Xncas2 out vbcn sink2 vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 um: its intrinsic gain sets the NMOS half of the output resistance
Xsink1 sink1 mirror vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same density and length as ota1
Xsink2 sink2 mirror vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to sink1

* OUTPUT LOAD
Xload out vss cap_cmim w=10u l=10u ; about 150 fF: lowers the sampling loop's crossover from 22 to 16 MHz at ff_cold, which lifts its margin from 60 to 65 degrees
.ends ota2
