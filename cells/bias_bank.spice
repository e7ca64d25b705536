* Bias bank: gate lines for the cascoded sources, from the bench reference IREF

.subckt bias_bank VDD VSS IREF VBN VBNC VBP VBPC

* NMOS reference
XMNREFC IREF VBNC nref VSS sg13_lv_nmos w=5.6u l=1u ng=4 as=1.484p ad=1.064p ps=10.52u pd=7.12u $ fingers 12% wider than a unit cascode, so its sink sits at the units' drain voltage although the pin leaves it little room
XMNREF nref IREF VSS VSS sg13_lv_nmos w=10u l=4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ four unit sink fingers take the 10 uA
XNLINK IREF VDD VBN VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always on, joins the pin to the line with no DC current

* PMOS reference
XMNPC VBP VBNC npref VSS sg13_lv_nmos w=5u l=1u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u $ unit cascode fingers
XMNP npref IREF VSS VSS sg13_lv_nmos w=10u l=4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ 10 uA in unit sink fingers
XMPREFC VBP VBPC ppref VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ unit cascode fingers
XMPREF ppref VBP VDD VDD sg13_lv_pmos w=40u l=6u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ unit source fingers

* NMOS cascode line
XMNFEED pfeed IREF VSS VSS sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ plain, so no loop runs through VBNC
XMPFEED pfeed pfeed VDD VDD sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ mirror input
XMPCOPY VBNC pfeed VDD VDD sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ about 2.7 uA into the level below
XMPLEVEL VSS VSS VBNC VBNC sg13_lv_pmos w=1.8u l=1u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u $ in its own well, its Vsg is a unit cascode's Vgs plus 0.15 to 0.17 V at every corner

* PMOS cascode line
XMNFEEDP VBPC IREF VSS VSS sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ plain feed
XMPLEVELP VBPC VBPC VDD VDD sg13_lv_pmos w=2u l=7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long diode that leaves 0.28 to 0.35 V across the unit sources

.ends bias_bank
