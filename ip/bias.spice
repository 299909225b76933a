.subckt bias pd vbn vbp vbcn vbcp vdd vss

* POWER-DOWN INVERTER
Xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size
Xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum size

* CONSTANT-GM CORE
Xcore1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; two 2 um fingers: the unit the OTA tails copy
Xcore2 vbp vbn degen vss sg13_lv_nmos w=32u l=2u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u ; K = 8
Xdegen degen vss vss rppd w=0.5u l=52.5u ; about 27 kOhm, 3.8 uA per branch at 27 C
Xcore3 top3 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two 4 um fingers: the unit the folding sources copy
* The core PMOS are cascoded at the OTA cascode density, so they see the
* drain voltage of the folding sources and their current ratio holds.
Xcore3c vbp vbcp top3 vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; OTA PMOS cascode density
Xcore4 top4 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; copy of core3
Xcore4c vbn vbcp top4 vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; copy of core3c

* PMOS CASCODE BIAS
* Both cascode lines run at twice the core current. A slewing OTA kicks them
* by up to 60 mV through its cascode gates, and at half the impedance they
* recover within the amplification phase (settle, A1 at ss_cold).
Xpshift vdd pshift vss rppd w=0.5u l=37.5u ; about 19 kOhm at twice the core current: the same 0.15 V across the folding sources at 27 C
Xpcasrep vbcp vbcp pshift vdd sg13_lv_pmos w=64u l=1u ng=16 as=13.1p ad=12.16p ps=78.55u pd=70.08u ; OTA PMOS cascode density at twice the core current
Xpcassink vbcp vbn vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.04p ad=1.52p ps=14.04u pd=9.52u ; two copies of core1: halves the impedance of vbcp

* NMOS CASCODE BIAS
Xncassrc top5 vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.08p ad=3.04p ps=26.04u pd=17.52u ; two copies of core3: halves the impedance of vbcn
Xncassrcc vbcn vbcp top5 vdd sg13_lv_pmos w=64u l=1u ng=16 as=13.1p ad=12.16p ps=78.55u pd=70.08u ; two copies of core3c
Xncasrep vbcn vbcn nshift vss sg13_lv_nmos w=32u l=4u ng=8 as=7.06p ad=6.08p ps=43.53u pd=35.04u ; OTA NMOS cascode density at twice the core current
Xnshift nshift vss vss rppd w=0.5u l=46.25u ; about 24 kOhm at twice the core current: 0.18 V across the mirror sinks at 27 C

* START-UP
* Two detectors compare a copy of the core current with a weak load, one on vbn
* and one on vbp. While a node sits at its zero-current level, a strong device
* pulls it toward its operating point and the cascode gates are tied to vbn and
* vbp. The aid follows levels, not the power-down edge, so it also restarts the
* loop after a supply ramp or dip with pd low.
Xsensen sensen vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of core1
Xsensenload sensen vss vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 0.1 uA: trips near 5 % of the final current
Xsensenbp sensenb sensen vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size
Xsensenbn sensenb sensen vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum size
Xkickn kickn sensenb vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 30 uA into vbn
Xkickngate vbn pd kickn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series switch, open in power-down

Xsensep sensep vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half of core3
Xsensepload sensep vdd vss vss sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 0.1 uA: trips near 5 % of the final current
Xsensepbp sensepb sensep vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum size
Xsensepbn sensepb sensep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum size
Xkickp kickp sensepb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 0.1 mA out of vbp
Xkickpgate vbp pdb kickp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series switch, open in power-down

* cascode gates tied to vbn and vbp while either detector sees no current
Xprechargen1 vbcn sensen vbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um: settles the cascode gates within a few ns
Xprechargen2 vbcn sensepb vbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same
Xprechargep1 vbcp sensep vbp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same
Xprechargep2 vbcp sensenb vbp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same

* POWER-DOWN CLAMPS
Xclampn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the gate against leakage only
Xclampcn vbcn pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
Xclampp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
Xclampcp vbcp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same
.ends bias
