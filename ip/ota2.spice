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
Xncas1 mirror vbcn sink1 vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA near the bias replica density
Xncas2 out vbcn sink2 vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to ncas1
Xsink1 sink1 mirror vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same density and length as ota1
Xsink2 sink2 mirror vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to sink1
.ends ota2
